* one off segment as the global bus and the pixel supply see it
.subckt segment_off GBUS VPIX VSS params: vfd=2.5

* segment switch, as in the pixel
XSEG GBUS VSS LOCAL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 ad=0.696 pd=5.38 as=0.696 ps=5.38

* 32 idle pixels, each device of the pixel with m=32
* An idle pixel loads VPIX with more than its drains' junctions: the follower's overlap couples into
* its floating FD, and its channel and source node follow FD. About 2.0 fC a pixel for a 1.5 V pulse
* against 1.06 fC for the junctions alone.
XRST VPIX VSS FD VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.1218 pd=1.42 as=0 ps=0 m=32
XSF VPIX FD SFS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58 m=32
XSEL SFS VSS LOCAL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 ad=0 pd=0 as=0.696 ps=5.38 m=32
XTX FD VSS PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=2.4 pd=6.6 as=0 ps=0 m=32
* the photodiodes are empty and TX is off, so their side is a fixed level here
Vpd PD VSS 1.5

* idle FD level
* An idle FD floats at the soft-reset level its shutter left, about 2.5 V at every corner. 100 Mohm
* sets it within the 24 us before the judged rows (10 us) and moves it by 0.2% of a kick in 20 ns.
* The level ramps with the supplies: held at 2.5 V while VPIX was at 0 V, the operating point failed.
* Its dc value is the level, for the noise bench's operating point with the supplies up.
Rfd FD fdlevel 100Meg
Vfd fdlevel VSS dc {vfd} pwl(0 0 100n {vfd})
.ends segment_off
