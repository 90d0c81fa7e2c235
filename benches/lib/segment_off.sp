* one off segment as the global bus sees it
.subckt segment_off GBUS VSS params: vidle=2.4

* segment switch, as in the pixel
XSEG GBUS VSS LOCAL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 ad=0.696 pd=5.38 as=0.696 ps=5.38

* 32 select switches of the off local bus
XSEL IDLE VSS LOCAL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 ad=0 pd=0 as=0.696 ps=5.38 m=32

* idle follower source
* An unselected follower under a held reset floats up to about 2.4 V at tt (2.0 V at ss cold),
* and 2.4 V is used at every corner: it only biases the far side of the off select switches.
Vidle IDLE VSS {vidle}
.ends segment_off
