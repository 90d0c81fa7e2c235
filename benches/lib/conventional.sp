* conventional column: 32 pixels of the read group on the global bus, the other 992 select switches lumped
* Needs cells pixel, sink, cds, level_shifter and the driver, bus and photodiode models.

.subckt conventional in_rst in_tx in_sel in_shr in_shs in_en pd outr outs near vsup vddl params: vidle=1.9

* drivers and level shifters
Xd_rst in_rst l_rst vddl 0 driver18
Xd_tx in_tx l_tx vddl 0 driver18
Xd_sel in_sel l_sel vddl 0 driver18
Xd_shr in_shr l_shr vddl 0 driver18
Xd_shs in_shs l_shs vddl 0 driver18
Xd_en in_en l_en vddl 0 driver18
Xl_rst l_rst w_rst nc_rst vddl vsup 0 level_shifter
Xl_tx l_tx w_tx nc_tx vddl vsup 0 level_shifter wpo=0.42 lpo=10
Xl_sel l_sel w_sel nc_sel vddl vsup 0 level_shifter
Xl_shr l_shr shr shrb vddl vsup 0 level_shifter
Xl_shs l_shs shs shsb vddl vsup 0 level_shifter
Xl_en l_en en enb vddl vsup 0 level_shifter
Xw_rst w_rst rst row_wire
Xw_tx w_tx tx row_wire
Xw_sel w_sel sel row_wire

* the far 32 rows, each select switch straight on the global bus
Xpdidle pdidle 0 ppd ne=0
Xpix0 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix1 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix2 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix3 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix4 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix5 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix6 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix7 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix8 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix9 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix10 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix11 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix12 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix13 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix14 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix15 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix16 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix17 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix18 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix19 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix20 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix21 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix22 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix23 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix24 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix25 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix26 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix27 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix28 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix29 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix30 pdidle 0 vsup 0 g0 0 0 0 vsup 0 pixel
Xpix31 pd tx rst sel g0 0 0 0 vsup 0 pixel

* the other 992 select switches, one kit device in the middle of the bus
XSEL992 idle 0 g16 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 ad=0 pd=0 as=0.696 ps=5.38 m=992
Vidle idle 0 {vidle}

Xwire g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 near bus_wire

Xbias ibias vsup 0 ibias
Xsink near ibias en enb vsup 0 sink
Xcds near shr shrb shs shsb outr outs 0 cds
* ADC input, 100 fF: 2 fF/um2 on (6.92+0.15)^2 um2
Xadcr outr 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xadcs outs 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends conventional
