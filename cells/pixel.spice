* 4T pixel with the segment's second switch
.subckt pixel PD TX RST SEL LBUS SWA SWB SWG VDD VSS

* transfer gate
* The PD side is the pinned photodiode, with no n+ junction, so as=0 ps=0: a junction there
* would hold charge that moves with the signal. FD is one diffusion shared with the reset
* source and counted here. At 2.4 um2 it brings C_FD to about 3.2 fF (50 uV/e-, tt), so that
* 12,000 e- leave FD above the level of the emptied photodiode and the transfer stays complete.
* At 2.5 fF the bright read lost charge to the photodiode in a way that followed the bus.
XTX FD TX PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=2.4 pd=6.6 as=0 ps=0

* native reset, drain on the pixel supply, which the column pulls to VDDL for a hard reset
* W 0.42 L 0.9: smallest native device, least feedthrough onto FD (0.13 V at tt)
XRST VDD RST FD VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.1218 pd=1.42 as=0 ps=0

* source follower, SFS shared with the select drain and counted here
* W 2: VGS 1.30 V at 12 uA with body effect, ss cold
XSF VDD FD SFS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58

* row select
* W 2.4: 2.0 kohm at 1.3 V, ss cold; junction with overlap 1.2 to 1.5 fF
XSEL SFS SEL LBUS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 ad=0 pd=0 as=0.696 ps=5.38

* second switch, the segment switch in pixel 0 and a dummy elsewhere
* W 2.4: as select, SEL and SEG drop 49 mV together at 12 uA, ss cold
XSW SWA SWG SWB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 ad=0.696 pd=5.38 as=0.696 ps=5.38
.ends pixel
