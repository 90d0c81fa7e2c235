* column bus clamp: holds the bus at VLOW while the read row resets
.subckt bus_clamp IN BUS VLOW VSS

* It both takes charge from the bus (after a dark row) and gives it (after a bright row), so it sits
* on VLOW with the reset drain rather than on the logic supply, which can only source.
* W 12u: the bus, 1.8 pF with the far segment 3 kohm away, within 1 mV of VLOW
* 40 ns after it closes from 0 V, ss cold. A thick-oxide NMOS, because a native device would
* leak into the bus at VGS near 0 when the bus sits low after a saturated row.
XN BUS IN VLOW VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends bus_clamp
