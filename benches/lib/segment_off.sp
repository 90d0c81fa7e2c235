* one off segment as the global bus and the reset-drain line see it
.subckt segment_off GBUS VPIX VSS params: vidle=2.4

* segment switch, as in the pixel
XSEG GBUS VSS LOCAL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 ad=0.696 pd=5.38 as=0.696 ps=5.38

* 32 select switches of the off local bus
XSEL IDLE VSS LOCAL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 ad=0 pd=0 as=0.696 ps=5.38 m=32

* idle follower source
* An unselected follower under a floating FD sits near 1.4 to 2.4 V; 2.4 V is used at every
* corner, since it only biases the far side of the off select switches.
Vidle IDLE VSS {vidle}

* 32 follower and reset drains on VPIX, as one junction of their total area and perimeter
Xdrains VSS VPIX sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
.ends segment_off
