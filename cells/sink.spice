* cascoded column current sink, 12 x IBIAS, gated by EN
.subckt sink OUT IBIAS EN ENB VDD VSS

* bias stack, one current: IBIAS - M5 - Rb - M0c/M0
* W 2u L 1u: 0.55 uA/um at 1.1 uA, near the density of M7, so VCF sits within 6 mV of P
XM5 IBIAS IBIAS P VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 150 kohm: 0.15 V across it puts VX and X0 at 0.15 V, best compliance at ss cold
* 10 segments of 14.1u side by side, like Rf's, in a row 19 um tall
XRb1 P rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
XRb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
XRb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
XRb4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
XRb5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
XRb6 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
XRb7 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
XRb8 rb7 rb8 VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
XRb9 rb8 rb9 VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
XRb10 rb9 D0 VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
* W 4u L 1u: the current density of M2, so X0 follows VX
XM0c D0 P X0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W 2u L 1u: 0.55 uA/um, gm/ID 15 (tables, L 1u); the unit finger of M1
XM0 X0 D0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias follower
* The follower sources the charge of M2's gate at each wake in a few ns.
* Driven from the stack directly, VC would dip by tens of mV and recover over microseconds.
XM7 VDD IBIAS VCF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1u L 1u: half of M0, 0.6 uA for the follower, about 2 uW
XM8 VCF D0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror gate filter, 1.0 Mohm and 1.79 pF: tau 1.8 us, corner 88 kHz below the CDS band
* A smaller capacitor behind a larger resistor would keep the corner but not the noise: above
* the corner the resistor's noise at VG grows with R at a fixed time constant.
* 10 segments of 100u: side by side at 0.56 um pitch they fill the strip, in a row 105 um tall
XRf1 D0 rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRf2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRf3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRf4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRf5 rf4 rf5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRf6 rf5 rf6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRf7 rf6 rf7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRf8 rf7 rf8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRf9 rf8 rf9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRf10 rf9 VG VSS sky130_fd_pr__res_high_po w=0.35 l=100
* 28 units of 5.5u x 5.5u (64 fF): the widest capm at 7 um pitch, one unit per 7 um of strip,
* VSS on the met3 bottom plate
XCf1 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf2 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf3 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf4 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf5 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf6 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf7 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf8 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf9 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf10 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf11 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf12 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf13 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf14 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf15 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf16 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf17 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf18 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf19 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf20 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf21 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf22 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf23 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf24 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf25 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf26 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf27 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCf28 VG VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* output mirror
* L 1u rather than longer: the channel charge M1 gives up on each wake moves VG by
* Q/Cf, and Q grows with gate area. After CDS the 1/f of L 1u costs little.
* 12 fingers of W 2u L 1u, the unit of M0 for 1:12, gm/ID 15; two columns of 6 fingers with
* the drains between fingers, so each finger takes half of a shared strip
XM1a1 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XM1a2 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1a3 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1a4 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1a5 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1a6 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XM1b1 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XM1b2 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1b3 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1b4 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1b5 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1b6 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58

* output cascode
* W 48u L 1u: 0.27 uA/um, gm/ID 17, within 1% down to 0.23 V at ss cold
* 10 fingers of 4.8u with OUT on the 5 inner strips: half the drain junction of one 48u finger
XM2f1 OUT VC VX VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=0.696 as=1.392 pd=5.09 ps=10.18
XM2f2 OUT VC VX VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=0.696 as=0.696 pd=5.09 ps=5.09
XM2f3 OUT VC VX VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=0.696 as=0.696 pd=5.09 ps=5.09
XM2f4 OUT VC VX VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=0.696 as=0.696 pd=5.09 ps=5.09
XM2f5 OUT VC VX VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=0.696 as=0.696 pd=5.09 ps=5.09
XM2f6 OUT VC VX VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=0.696 as=0.696 pd=5.09 ps=5.09
XM2f7 OUT VC VX VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=0.696 as=0.696 pd=5.09 ps=5.09
XM2f8 OUT VC VX VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=0.696 as=0.696 pd=5.09 ps=5.09
XM2f9 OUT VC VX VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=0.696 as=0.696 pd=5.09 ps=5.09
XM2f10 OUT VC VX VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=0.696 as=1.392 pd=5.09 ps=10.18

* wake charge cancel
* When EN rises, M1 leaves triode and its channel charge lifts VG by about 2 mV (3%).
* Md's channel forms as ENB falls and takes back about the same charge. Both scale with the
* inversion that the mirror sets, but not exactly: W 1.8u leaves at most 0.43 mV at 100 ns
* from ss hot to ff cold, where W 2u over-cancelled by 0.76 mV at ff cold.
XMd ENB VG ENB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* cascode gate switch
* W 1u L 0.5u: 3.4 kohm at 1 V (tables), 0.4 ns into M2's gate
XS1 VC EN VCF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 VC ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sink
