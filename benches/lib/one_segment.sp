* one-segment column: segment 0 with pixels 30 and 31 read, segments 1 to 31 off, wires, sink, CDS, ADC load
* Needs cells pixel, sink, cds, level_shifter, reset_drain, bus_clamp and the segment, driver, bus and photodiode models.

.subckt one_segment in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp
+ pd30 pd outr outs near vsup vddl

* drivers and level shifters, RST and TX from the row drivers' rails, TX's driver taking the TX boost phase
Vrst_rail vrsth 0 pwl(0 0 100n {vrst_high})
Vtx_rail vtxh 0 pwl(0 0 100n {vtx_high})
Xd_rst30 in_rst30 l_rst30 vddl 0 driver18
Xd_tx30 in_tx30 l_tx30 vddl 0 driver18
Xd_sel30 in_sel30 l_sel30 vddl 0 driver18
Xd_rst in_rst l_rst vddl 0 driver18
Xd_tx in_tx l_tx vddl 0 driver18
Xd_sel in_sel l_sel vddl 0 driver18
Xd_seg in_seg l_seg vddl 0 driver18
Xd_shr in_shr l_shr vddl 0 driver18
Xd_shs in_shs l_shs vddl 0 driver18
Xd_en in_en l_en vddl 0 driver18
Xd_rd in_rd l_rd vddl 0 driver18
Xd_txb in_txb l_txb vddl 0 driver18
Xd_clamp in_clamp l_clamp vddl 0 driver18
Xl_rst30 l_rst30 w_rst30 nc_rst30 vddl vrsth 0 level_shifter
Xt_tx30 l_tx30 l_txb w_tx30 vddl vtxh vrsth 0 tx_driver
Xl_sel30 l_sel30 w_sel30 nc_sel30 vddl vsup 0 level_shifter
Xl_rst l_rst w_rst nc_rst vddl vrsth 0 level_shifter
Xt_tx l_tx l_txb w_tx vddl vtxh vrsth 0 tx_driver
Xl_sel l_sel w_sel nc_sel vddl vsup 0 level_shifter
Xl_seg l_seg w_seg nc_seg vddl vsup 0 level_shifter
Xl_shr l_shr shr shrb vddl vsup 0 level_shifter
Xl_shs l_shs shs shsb vddl vsup 0 level_shifter
Xl_en l_en en enb vddl vsup 0 level_shifter
Xl_rd l_rd rd nc_rd vddl vsup 0 level_shifter
Xl_clamp l_clamp clamp nc_clamp vddl vsup 0 level_shifter
Xw_rst30 w_rst30 rst30 row_wire cnom=0
Xw_tx30 w_tx30 tx30 row_wire cnom=0
Xw_sel30 w_sel30 sel30 row_wire cnom=0
Xw_rst w_rst rst row_wire cnom=0
Xw_tx w_tx tx row_wire cnom=0
Xw_sel w_sel sel row_wire cnom=0
Xw_seg w_seg seg row_wire cnom=0

* idle pixels: one reset after power-up, then FD floats as in the array
Xpdidle pdidle 0 ppd ne=0
Vrst_idle rst_idle_in 0 pwl(0 0 200n 0 201n {vdd} 260n {vdd} 261n 0)
Rrst_idle rst_idle_in rst_idle 1k

Xseg0
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ pdidle pdidle pdidle pdidle pdidle pdidle pd30 pd
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 tx30 tx
+ rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle
+ rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle
+ rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle
+ rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst30 rst
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 sel30 sel
+ seg g0 p0 0 segment

* segments 1 to 31 as their off switches and drains
Xoff1 g1 p1 0 segment_off
Xoff2 g2 p2 0 segment_off
Xoff3 g3 p3 0 segment_off
Xoff4 g4 p4 0 segment_off
Xoff5 g5 p5 0 segment_off
Xoff6 g6 p6 0 segment_off
Xoff7 g7 p7 0 segment_off
Xoff8 g8 p8 0 segment_off
Xoff9 g9 p9 0 segment_off
Xoff10 g10 p10 0 segment_off
Xoff11 g11 p11 0 segment_off
Xoff12 g12 p12 0 segment_off
Xoff13 g13 p13 0 segment_off
Xoff14 g14 p14 0 segment_off
Xoff15 g15 p15 0 segment_off
Xoff16 g16 p16 0 segment_off
Xoff17 g17 p17 0 segment_off
Xoff18 g18 p18 0 segment_off
Xoff19 g19 p19 0 segment_off
Xoff20 g20 p20 0 segment_off
Xoff21 g21 p21 0 segment_off
Xoff22 g22 p22 0 segment_off
Xoff23 g23 p23 0 segment_off
Xoff24 g24 p24 0 segment_off
Xoff25 g25 p25 0 segment_off
Xoff26 g26 p26 0 segment_off
Xoff27 g27 p27 0 segment_off
Xoff28 g28 p28 0 segment_off
Xoff29 g29 p29 0 segment_off
Xoff30 g30 p30 0 segment_off
Xoff31 g31 p31 0 segment_off

* global bus and reset-drain line, segment 0 at the far end
Xwire g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 near bus_wire drawn=1
Xwire_pix p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 pnear bus_wire drawn=1 w=0.26 cnom=0.321f

Xbias ibias vsup 0 ibias
* the sink's current, read by the noise bench to find the on-resistance of the read path
Vsink near sink_out 0
Xsink sink_out ibias en enb vsup 0 sink
Xcds near shr shrb shs shsb outr outs 0 cds
* low rail that takes the hard reset's and the clamp's charge, ideal here
Vlow vlow 0 dc {vdd_logic} pwl(0 0 100n {vdd_logic})
Xrd rd pnear vlow vsup 0 reset_drain
Xclamp clamp near vlow 0 bus_clamp
* ADC input, 100 fF a side as two MIM units that fit the 7 um pitch, each 2 fF/um2 on (5.5+0.15)(4.275+0.15) um2 = 50 fF
Xadcr1 outr 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
Xadcr2 outr 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
Xadcs1 outs 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
Xadcs2 outs 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
.ends one_segment
