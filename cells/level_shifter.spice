* 1.8 V to 3.3 V level shifter
.subckt level_shifter IN OUT OUTB VDDL VDD VSS wpo=1 wno=0.84 lpo=0.5

* input inverter, 1.8 V
* minimum sizes: it drives only the gate of one latch pull-down
Xni inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi inb IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch
* W 1.5u: still flips with the 1.8 V side at 1.3 V, ss cold and ff hot
Xna a IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnb b inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* W 0.42u L 1u: weak against the pull-downs at 3.465 V
Xpa a b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpb b a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
* default: 0.2 ns fall into a 4u CDS switch gate
* TX uses wpo=0.42 lpo=10, a starved pull-up that rises in 9 to 10.5 ns (10-90%) into one pixel
* TX gate and its 7 um of row line at every corner, so the TX kick reaches FD after SHR has opened.
Xno OUT a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wno} l=0.5 ad={wno*0.29} as={wno*0.29} pd={2*(wno+0.29)} ps={2*(wno+0.29)}
Xpo OUT a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wpo} l={lpo} ad={wpo*0.29} as={wpo*0.29} pd={2*(wpo+0.29)} ps={2*(wpo+0.29)}

* complement
* OUTB follows OUT so that a CDS dummy turns on only after its switch has opened. From the latch
* node it rose 0.4 ns early and left 8 to 12 mV of injection on the hold capacitor. L 1u keeps the
* crowbar small under the slow TX ramp.
Xnob OUTB OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpob OUTB OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends level_shifter
