* column reset-drain driver: VPIX at VDD, pulled to the low rail VLOW for the hard part of each reset
.subckt reset_drain IN VPIX VLOW VDD VSS

* pull-up, also the pixels' follower supply through the read
* W 6u: 14 mV at 12 uA, and 1.5 V back onto 2.3 pF in about 10 ns, ss cold
XP VPIX IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pull-down to VLOW, a 1.8 V rail that sinks the pixel supply's charge
* A native device, because a g5v0d10v5 with its source at 1.8 V has a body-raised threshold
* near its 1.5 V of gate drive. W 8u L 0.9u: VPIX within 50 mV of VLOW in 15 ns, ss cold.
* With its gate at 0 V it still conducts, so VDD up with VLOW unpowered back-feeds VLOW from VPIX:
* VLOW comes up with or before VDD.
XN VPIX IN VLOW VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends reset_drain
