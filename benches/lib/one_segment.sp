* one-segment column: segment 0 with pixel 31 read, segments 1 to 31 off, wire, sink, CDS, ADC load
* Needs cells pixel, sink, cds, level_shifter and the segment, driver, bus and photodiode models.

.subckt one_segment in_rst in_tx in_sel in_seg in_shr in_shs in_en pd outr outs near vsup vddl

* drivers and level shifters
Xd_rst in_rst l_rst vddl 0 driver18
Xd_tx in_tx l_tx vddl 0 driver18
Xd_sel in_sel l_sel vddl 0 driver18
Xd_seg in_seg l_seg vddl 0 driver18
Xd_shr in_shr l_shr vddl 0 driver18
Xd_shs in_shs l_shs vddl 0 driver18
Xd_en in_en l_en vddl 0 driver18
Xl_rst l_rst w_rst nc_rst vddl vsup 0 level_shifter
Xl_tx l_tx w_tx nc_tx vddl vsup 0 level_shifter wpo=0.42 lpo=10
Xl_sel l_sel w_sel nc_sel vddl vsup 0 level_shifter
Xl_seg l_seg w_seg nc_seg vddl vsup 0 level_shifter
Xl_shr l_shr shr shrb vddl vsup 0 level_shifter
Xl_shs l_shs shs shsb vddl vsup 0 level_shifter
Xl_en l_en en enb vddl vsup 0 level_shifter
Xw_rst w_rst rst row_wire
Xw_tx w_tx tx row_wire
Xw_sel w_sel sel row_wire
Xw_seg w_seg seg row_wire

* idle pixels sit empty with RST high
Xpdidle pdidle 0 ppd ne=0

Xseg0
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pd
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 tx
+ vsup vsup vsup vsup vsup vsup vsup vsup
+ vsup vsup vsup vsup vsup vsup vsup vsup
+ vsup vsup vsup vsup vsup vsup vsup vsup
+ vsup vsup vsup vsup vsup vsup vsup rst
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 sel
+ seg g0 vsup 0 segment

* segments 1 to 31 as their off switches
Xoff1 g1 0 segment_off
Xoff2 g2 0 segment_off
Xoff3 g3 0 segment_off
Xoff4 g4 0 segment_off
Xoff5 g5 0 segment_off
Xoff6 g6 0 segment_off
Xoff7 g7 0 segment_off
Xoff8 g8 0 segment_off
Xoff9 g9 0 segment_off
Xoff10 g10 0 segment_off
Xoff11 g11 0 segment_off
Xoff12 g12 0 segment_off
Xoff13 g13 0 segment_off
Xoff14 g14 0 segment_off
Xoff15 g15 0 segment_off
Xoff16 g16 0 segment_off
Xoff17 g17 0 segment_off
Xoff18 g18 0 segment_off
Xoff19 g19 0 segment_off
Xoff20 g20 0 segment_off
Xoff21 g21 0 segment_off
Xoff22 g22 0 segment_off
Xoff23 g23 0 segment_off
Xoff24 g24 0 segment_off
Xoff25 g25 0 segment_off
Xoff26 g26 0 segment_off
Xoff27 g27 0 segment_off
Xoff28 g28 0 segment_off
Xoff29 g29 0 segment_off
Xoff30 g30 0 segment_off
Xoff31 g31 0 segment_off

Xwire g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 near bus_wire

Xbias ibias vsup 0 ibias
Xsink near ibias en enb vsup 0 sink
Xcds near shr shrb shs shsb outr outs 0 cds
* ADC input, 100 fF: 2 fF/um2 on (6.92+0.15)^2 um2
Xadcr outr 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xadcs outs 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends one_segment
