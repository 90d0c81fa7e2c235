* 1.8 V logic source and row-line estimate for the benches

* row drivers' own rails, held at these levels at every corner
* RST runs from 4.5 V, so the native reset is fully on and FD resets hard to the pixel supply
* whatever it held before. TX's high level is 3.0 V, which keeps TX's channel below FD to the end
* of a transfer of the full well, and still above the emptied photodiode's 1.5 V, so no electron
* stays behind at ss_cold. From the 3.3 V supply, with a soft reset, 12,000 e- did not fit.
.param vrst_high=4.5 vtx_high=3.0

* two inverters, sized like the kit's buf_2
.subckt driver18 IN OUT VDDL VSS
Xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1 mid IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp2 OUT mid VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver18

* 7 um of row line, met3 0.34 um wide as drawn, at 0.17 fF/um nominal, one pi section
* Rows of a drawn segment take cnom=0, since the extracted segment holds their line.
.subckt row_wire A B params: cnom=0.17f
Xw A B wire_m3 w=0.34 l=7 cnom={cnom}
.ends row_wire
