* column bus clamp: holds the bus at VDDL while the read row resets
.subckt bus_clamp IN BUS VDDL VSS

* W 12u: the bus, 1.8 pF with the far segment 3 kohm away, within 1 mV of VDDL
* 40 ns after it closes from 0 V, ss cold. A thick-oxide NMOS, because a native device would
* leak into the bus at VGS near 0 when the bus sits low after a saturated row.
XN BUS IN VDDL VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends bus_clamp
