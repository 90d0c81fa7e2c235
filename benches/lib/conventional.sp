* conventional column: 32 pixels of the read group on the global bus, the other 992 select switches lumped
* Needs cells pixel, sink, cds, level_shifter, reset_drain, bus_clamp and the driver, bus and photodiode models.

* Ports as one_segment, so that one row_phases drives both; in_seg has no switch to drive here.
.subckt conventional in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp
+ pd30 pd outr outs near vsup vddl params: vidle=1.9

* drivers and level shifters, RST and TX from the row drivers' rails, TX's driver taking the TX boost phase
Vrst_rail vrsth 0 pwl(0 0 100n {vrst_high})
Vtx_rail vtxh 0 pwl(0 0 100n {vtx_high})
Xd_rst30 in_rst30 l_rst30 vddl 0 driver18
Xd_tx30 in_tx30 l_tx30 vddl 0 driver18
Xd_sel30 in_sel30 l_sel30 vddl 0 driver18
Xd_rst in_rst l_rst vddl 0 driver18
Xd_tx in_tx l_tx vddl 0 driver18
Xd_sel in_sel l_sel vddl 0 driver18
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
Xl_shr l_shr shr shrb vddl vsup 0 level_shifter
Xl_shs l_shs shs shsb vddl vsup 0 level_shifter
Xl_en l_en en enb vddl vsup 0 level_shifter
Xl_rd l_rd rd nc_rd vddl vsup 0 level_shifter
Xl_clamp l_clamp clamp nc_clamp vddl vsup 0 level_shifter
Xw_rst30 w_rst30 rst30 row_wire
Xw_tx30 w_tx30 tx30 row_wire
Xw_sel30 w_sel30 sel30 row_wire
Xw_rst w_rst rst row_wire
Xw_tx w_tx tx row_wire
Xw_sel w_sel sel row_wire

* idle pixels: one reset after power-up, then FD floats as in the array
Xpdidle pdidle 0 ppd ne=0
Vrst_idle rst_idle_in 0 pwl(0 0 200n 0 201n {vdd} 260n {vdd} 261n 0)
Rrst_idle rst_idle_in rst_idle 1k

* the far 32 rows, each select switch straight on the global bus
Xpix0 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix1 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix2 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix3 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix4 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix5 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix6 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix7 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix8 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix9 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix10 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix11 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix12 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix13 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix14 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix15 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix16 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix17 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix18 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix19 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix20 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix21 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix22 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix23 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix24 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix25 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix26 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix27 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix28 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix29 pdidle 0 rst_idle 0 g0 0 0 0 p0 0 pixel
Xpix30 pd30 tx30 rst30 sel30 g0 0 0 0 p0 0 pixel
Xpix31 pd tx rst sel g0 0 0 0 p0 0 pixel

* the other 992 select switches, one kit device in the middle of the bus
XSEL992 idle 0 g16 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 ad=0 pd=0 as=0.696 ps=5.38 m=992
Vidle idle 0 {vidle}

* the other 992 rows' follower and reset drains on VPIX, 32 to a section
Xdrains1 0 p1 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains2 0 p2 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains3 0 p3 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains4 0 p4 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains5 0 p5 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains6 0 p6 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains7 0 p7 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains8 0 p8 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains9 0 p9 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains10 0 p10 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains11 0 p11 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains12 0 p12 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains13 0 p13 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains14 0 p14 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains15 0 p15 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains16 0 p16 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains17 0 p17 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains18 0 p18 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains19 0 p19 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains20 0 p20 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains21 0 p21 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains22 0 p22 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains23 0 p23 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains24 0 p24 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains25 0 p25 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains26 0 p26 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains27 0 p27 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains28 0 p28 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains29 0 p29 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains30 0 p30 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}
Xdrains31 0 p31 sky130_fd_pr__diode_pw2nd_05v5 area={32*(0.58+0.1218)} perim={32*(4.58+1.42)}

* global bus and reset-drain line, the read group at the far end
Xwire g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 near bus_wire
Xwire_pix p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 pnear bus_wire w=0.26 cnom=0.321f

Xbias ibias vsup 0 ibias
Xsink near ibias en enb vsup 0 sink
Xcds near shr shrb shs shsb outr outs 0 cds
* low rail that takes the hard reset's and the clamp's charge, ideal here
Vlow vlow 0 dc {vdd_logic} pwl(0 0 100n {vdd_logic})
Xrd rd pnear vlow vsup 0 reset_drain
Xclamp clamp near vlow 0 bus_clamp
* ADC input, 100 fF as 2 units of 5.5u x 4.275u, 2 fF/um2 on (5.5+0.15) x (4.275+0.15) um2 = 50.0 fF each
Xadcr1 outr 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
Xadcr2 outr 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
Xadcs1 outs 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
Xadcs2 outs 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
.ends conventional
