* 1.8 V logic source and row-line estimate for the benches

* row drivers' own rails, held at these levels at every corner
* RST runs from 4.5 V, so the native reset is fully on and FD resets hard to the pixel supply
* whatever it held before. TX's high level in a read is 3.0 V, which keeps TX's channel below FD to
* the end of a transfer of the full well, and still above the emptied photodiode's 1.5 V, so no
* electron stays behind at ss_cold. From the 3.3 V supply, with a soft reset, 12,000 e- did not fit.
* In a shutter TX rides the RST rail for its first 10 ns (tx_driver below).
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

* gates of the TX row driver: the select NAND at 1.8 V, and the gate drive in the 4.5 V domain on
* thick-oxide devices, L 0.5 as in the line drivers
.subckt nand18 OUT A B VDDL VSS
* W 0.84 a series NMOS: the pair pulls down like driver18's 0.42 um first stage; PMOS as driver18's
Xna OUT A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpa OUT A VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xpb OUT B VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends nand18
.subckt inv45 OUT IN VDD VSS params: wn=0.42 wp=0.84
* widths from tx_driver, a quarter of the output device that it drives
Xn OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends inv45
.subckt nand45 OUT A B VDD VSS params: wn=0.84 wp=0.84
* widths from tx_driver: each series NMOS twice an inverter's, so the pair pulls down as one
Xna OUT A mid VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb mid B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa OUT A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb OUT B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends nand45

* TX's row driver: TX high at VTXH (3.0 V), and at VRSTH (4.5 V) while the sequencer's TX boost
* phase is high (10 to 20 ns of every row)
* The boost phase meets TX only in a shutter (TX 10 to 50 ns, inside RST 0 to 60 ns, with the pixel
* supply pulled to VLOW 10 to 30 ns), never in a read (TX 400 to 480 ns). With TX at 3.0 V through
* the shutter, the photodiode side of TX (its contacted diffusion, about 0.6 fF, of which TX's gate
* is nearly half) rose toward TX's channel in subthreshold and ended near where it started plus a
* logarithm of the time, so a pixel whose photodiode side was low before the shutter (after a
* saturated read, or with charge before the shutter) gave about 700 e- more to its next read (Design
* failures). At 4.5 V TX is on hard and ties the photodiode side to FD, which RST takes down with the
* pixel supply, whatever it held. The step to 3.0 V comes a clock before the pixel supply rises, and
* it couples the photodiode side down with it, so the side starts below TX's channel; as FD returns
* it climbs toward the channel for about 20 ns, and a read's longer TX at the same 3.0 V passes that
* level, so a read takes a small fixed pedestal (29 mV dark read at tt in the column bench) and no
* lag. At ss_cold the pedestal follows TX's mismatch (column offset 1.05 mV, Design failures). Holding 4.5 V to the end of the
* shutter left the photodiode side above a read's channel where FD came back before TX stepped
* down, so the first 900 e- of a read stayed there (model bench, tt).
* The step from 4.5 to 3.0 V returns the line's charge over 1.5 V to VTXH (about 3.3 pC a row on
* the line's 2.2 pF for 1,024 columns), less than a read's TX draws from it, so VTXH still sources
* on average.
* Two level shifters take TX (hn) and TX with the boost phase (hb, and its complement hbb) into the
* 4.5 V domain. The pull-down is on while hn is low; while hn is high exactly one pull-up is on,
* chosen by hb, so the two rails never meet through the output in any state of the shifters. Both
* PMOS have their n-well on VRSTH, the highest rail, so the 3.0 V pull-up's drain junction stays off
* while OUT is at 4.5 V. wn, wp and lp size the output stage: 0.84, 0.42 and 10 stand for a row
* line's slow edge in the one-segment benches (as TX's level shifter did there), 8, 16 and 0.5 drive
* the full row line; the gate drive is a quarter of the output stage, as in the line drivers.
.subckt tx_driver IN BOOST OUT VDDL VTXH VRSTH VSS params: wn=0.84 wp=0.42 lp=10
Xg_sel boostn IN BOOST VDDL VSS nand18
* the cell's own output stage: it drives only gate-drive inputs here
Xl_on IN hn nc_n VDDL VRSTH VSS level_shifter
Xl_boost boostn hbb hb VDDL VRSTH VSS level_shifter
* gate drive a quarter of the output device (series NMOS doubled), never under the kit's minimum
Xi_n gn hn VRSTH VSS inv45 wn={max(wn/4, 0.42)} wp={max(wp/4, 0.84)}
Xg_b gb hn hb VRSTH VSS nand45 wn={max(wn/2, 0.84)} wp={max(wp/4, 0.84)}
Xg_p gp hn hbb VRSTH VSS nand45 wn={max(wn/2, 0.84)} wp={max(wp/4, 0.84)}
* output stage: both pull-ups alike, so the 4.5 V and the 3.0 V edges have one strength; n-wells on VRSTH
Xpb OUT gb VRSTH VRSTH sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpp OUT gp VTXH VRSTH sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xn OUT gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tx_driver
