* lines that span the array: row lines from the row drivers at the side, column phases along the bottom

* Each line crosses 1,024 columns at 7 um pitch (7,168 um), driven at column 0, as 16 sections of
* 64 columns with the other columns' gate loads lumped half to each section end. The bench's own
* column hangs on FAR (far=1, column 1,023) or on IN (far=0, column 0) with its real devices, so
* its load is left out there. cgate is one column's gate charge over the swing, from a scratch run of
* the pixel's and the column bottom's devices at tt: TX 0.96 fF, RST 0.26 fF, SEL 3.08 fF, SEG
* 3.18 fF, SHR and SHS 7.3 fF (switch and dummy inverter), EN 3.6 fF (cascode switch and inverter).
* The wire is 0.17 fF/um nominal, the row-wire estimate with its crossings.

* row line, met3 0.34 um as the drawn segment routes every row line
.subckt row_line IN FAR params: cgate=1f far=1
Xw1 IN n1 wire_m3 w=0.34 l=448 cnom=0.17f
Xw2 n1 n2 wire_m3 w=0.34 l=448 cnom=0.17f
Xw3 n2 n3 wire_m3 w=0.34 l=448 cnom=0.17f
Xw4 n3 n4 wire_m3 w=0.34 l=448 cnom=0.17f
Xw5 n4 n5 wire_m3 w=0.34 l=448 cnom=0.17f
Xw6 n5 n6 wire_m3 w=0.34 l=448 cnom=0.17f
Xw7 n6 n7 wire_m3 w=0.34 l=448 cnom=0.17f
Xw8 n7 n8 wire_m3 w=0.34 l=448 cnom=0.17f
Xw9 n8 n9 wire_m3 w=0.34 l=448 cnom=0.17f
Xw10 n9 n10 wire_m3 w=0.34 l=448 cnom=0.17f
Xw11 n10 n11 wire_m3 w=0.34 l=448 cnom=0.17f
Xw12 n11 n12 wire_m3 w=0.34 l=448 cnom=0.17f
Xw13 n12 n13 wire_m3 w=0.34 l=448 cnom=0.17f
Xw14 n13 n14 wire_m3 w=0.34 l=448 cnom=0.17f
Xw15 n14 n15 wire_m3 w=0.34 l=448 cnom=0.17f
Xw16 n15 FAR wire_m3 w=0.34 l=448 cnom=0.17f
Cg0 IN 0 {(32 - (far < 1))*cgate}
Cg1 n1 0 {64*cgate}
Cg2 n2 0 {64*cgate}
Cg3 n3 0 {64*cgate}
Cg4 n4 0 {64*cgate}
Cg5 n5 0 {64*cgate}
Cg6 n6 0 {64*cgate}
Cg7 n7 0 {64*cgate}
Cg8 n8 0 {64*cgate}
Cg9 n9 0 {64*cgate}
Cg10 n10 0 {64*cgate}
Cg11 n11 0 {64*cgate}
Cg12 n12 0 {64*cgate}
Cg13 n13 0 {64*cgate}
Cg14 n14 0 {64*cgate}
Cg15 n15 0 {64*cgate}
Cg16 FAR 0 {(32 - (far > 0))*cgate}
.ends row_line

* column phase, met2 0.3 um along the bottom
.subckt phase_line IN FAR params: cgate=1f far=1
Xw1 IN n1 wire_m2 w=0.3 l=448 cnom=0.17f
Xw2 n1 n2 wire_m2 w=0.3 l=448 cnom=0.17f
Xw3 n2 n3 wire_m2 w=0.3 l=448 cnom=0.17f
Xw4 n3 n4 wire_m2 w=0.3 l=448 cnom=0.17f
Xw5 n4 n5 wire_m2 w=0.3 l=448 cnom=0.17f
Xw6 n5 n6 wire_m2 w=0.3 l=448 cnom=0.17f
Xw7 n6 n7 wire_m2 w=0.3 l=448 cnom=0.17f
Xw8 n7 n8 wire_m2 w=0.3 l=448 cnom=0.17f
Xw9 n8 n9 wire_m2 w=0.3 l=448 cnom=0.17f
Xw10 n9 n10 wire_m2 w=0.3 l=448 cnom=0.17f
Xw11 n10 n11 wire_m2 w=0.3 l=448 cnom=0.17f
Xw12 n11 n12 wire_m2 w=0.3 l=448 cnom=0.17f
Xw13 n12 n13 wire_m2 w=0.3 l=448 cnom=0.17f
Xw14 n13 n14 wire_m2 w=0.3 l=448 cnom=0.17f
Xw15 n14 n15 wire_m2 w=0.3 l=448 cnom=0.17f
Xw16 n15 FAR wire_m2 w=0.3 l=448 cnom=0.17f
Cg0 IN 0 {(32 - (far < 1))*cgate}
Cg1 n1 0 {64*cgate}
Cg2 n2 0 {64*cgate}
Cg3 n3 0 {64*cgate}
Cg4 n4 0 {64*cgate}
Cg5 n5 0 {64*cgate}
Cg6 n6 0 {64*cgate}
Cg7 n7 0 {64*cgate}
Cg8 n8 0 {64*cgate}
Cg9 n9 0 {64*cgate}
Cg10 n10 0 {64*cgate}
Cg11 n11 0 {64*cgate}
Cg12 n12 0 {64*cgate}
Cg13 n13 0 {64*cgate}
Cg14 n14 0 {64*cgate}
Cg15 n15 0 {64*cgate}
Cg16 FAR 0 {(32 - (far > 0))*cgate}
.ends phase_line

* line driver after the row driver's level shifter, two 3.3 V inverters
* wn 8 wp 16 for a row line (about 300 ohm into 2.2 to 4.4 pF), 16 and 32 for a column phase (8.7 pF)
* first stage a quarter of the second, a fan-out of four from the level shifter's output
.subckt line_driver IN OUT VDD VSS params: wn=8 wp=16
Xn1 mid IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn/4} l=0.5 ad={wn/4*0.29} as={wn/4*0.29} pd={2*(wn/4+0.29)} ps={2*(wn/4+0.29)}
Xp1 mid IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp/4} l=0.5 ad={wp/4*0.29} as={wp/4*0.29} pd={2*(wp/4+0.29)} ps={2*(wp/4+0.29)}
Xn2 OUT mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp2 OUT mid VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends line_driver

* complement of a column phase, made in each column from the line
* The CDS dummies and the sink's ENB devices take it, so each dummy turns on only after its switch
* has opened at that column, whatever the line's delay there.
* W 0.42 and 1: smallest NMOS and a PMOS of about its strength, since it drives only one dummy
* switch's gate or ENB, a few fF; its input is counted in the line's gate load per column (cgate).
.subckt phase_complement IN OUTB VDD VSS
Xn OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp OUTB IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phase_complement
