* cascoded column current sink, 12 x IBIAS, gated by EN
.subckt sink OUT IBIAS EN ENB VDD VSS

* bias stack, one current: IBIAS - M5 - Rb - M0c/M0
* W 2u L 1u: 0.55 uA/um at 1.1 uA, near the density of M7, so VCF sits within 6 mV of P
XM5 IBIAS IBIAS P VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 140 kohm: 0.15 V across it puts VX and X0 at 0.15 V, best compliance at ss cold
XRb P D0 VSS sky130_fd_pr__res_high_po w=0.35 l=150
* W 4u L 1u: the current density of M2, so X0 follows VX
XM0c D0 P X0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W 2u L 1u: 0.55 uA/um, gm/ID 15 (tables, L 1u)
XM0 X0 D0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias follower
* The follower sources the charge of M2's gate at each wake in a few ns.
* Driven from the stack directly, VC would dip by tens of mV and recover over microseconds.
XM7 VDD IBIAS VCF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1u L 1u: half of M0, 0.6 uA for the follower, about 2 uW
XM8 VCF D0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror gate filter, 1.0 Mohm and 1.8 pF: tau 1.8 us, corner 90 kHz below the CDS band
XRf D0 VG VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCf VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output mirror and cascode
* L 1u rather than longer: the channel charge M1 gives up on each wake moves VG by
* Q/Cf, and Q grows with gate area. After CDS the 1/f of L 1u costs little.
* 12 x W 2u L 1u: 1:12 with M0, gm/ID 15
XM1 VX VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12
* W 48u L 1u: 0.27 uA/um, gm/ID 17, within 1% down to 0.23 V at ss cold; 37 fF on OUT
XM2 OUT VC VX VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* wake charge cancel
* When EN rises, M1 leaves triode and its channel charge lifts VG by about 2 mV (3%).
* Md's channel forms as ENB falls and takes back about the same charge; both scale
* with the inversion that the mirror sets, so the cancel holds over the corners.
XMd ENB VG ENB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate switch
* W 1u L 0.5u: 3.4 kohm at 1 V (tables), 0.4 ns into M2's gate
XS1 VC EN VCF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 VC ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sink
