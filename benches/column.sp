altseg column read: dark row 30, bright row 31 (segment 0), dark row 32 (segment 1)

.include $ROOT/cells/segment.spice
.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/wires.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/segment_off.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp
.include $ROOT/benches/lib/supply.sp
.include $ROOT/benches/lib/array_lines.sp

* row starts; t30 is the first clock of the start row
.param t30=24.4u t31=25.4u t32=26.4u
.param ne31=12000

* reference runs stop the bench clock for 1 us from tpause, between two rising edges
.param tpause=1

* supplies ramp so that the level shifters settle
* VLOW, the low rail that sinks the hard reset's charge, comes up with VDD. It is taken at the logic
* supply's level of the corner (1.8 V, 1.71 V at the extremes), the hard-reset and clamp level the
* column was sized for.
Vsup_src vsup_src 0 pwl(0 0 100n {vdd})
Vddl_src vddl_src 0 pwl(0 0 100n {vdd_logic})
Vlow_src vlow_src 0 pwl(0 0 100n {vdd_logic})

* supply networks, one column's share of 1,024
* VDD: eight pads and bond wires (about 0.1 ohm each with the pad) and the on-chip rail along the
* 7.2 mm bottom edge, 0.2 ohm in all, with 10 nF of on-chip MOS and MIM decoupling under the rail.
* VDDL: four pads and a narrower rail, 0.5 ohm, 2 nF; it feeds only level-shifter inputs here.
* VLOW: eight pads and a wide rail, 0.1 ohm, because it takes the hard reset's peak (about 0.6 mA a
* column, 0.6 A for the array within 20 ns), and 10 nF. The bond wires' inductance is left out: at
* these edges it is damped by the rails' resistance.
.param columns=1024
Xnet_dd vsup_src vsup_pin supply_share rtotal=0.2 ctotal=10n columns={columns}
Xnet_ddl vddl_src vddl_pin supply_share rtotal=0.5 ctotal=2n columns={columns}
Xnet_low vlow_src vlow_pin supply_share rtotal=0.1 ctotal=10n columns={columns}

* pin currents into the column, for the power row; VLOW's reset drain and clamp apart
Vs_dd vsup_pin vsup 0
Vs_ddl vddl_pin vddl 0
Vs_rd vlow_pin vlow_rd 0
Vs_clamp vlow_pin vlow_clamp 0

* the array lines' own drivers, counted at one column's share
Vline vline 0 pwl(0 0 100n {vdd})
Vlinel vlinel 0 pwl(0 0 100n {vdd_logic})
Vrst_line vrsth 0 pwl(0 0 100n {vrst_high})
Vtx_line vtxh 0 pwl(0 0 100n {vtx_high})

* bench clock, 100 MHz with 0.2 ns edges, rising on every 10 ns from 100 ns before row 30, and
* stopped for 1 us from tpause in the reference runs
* The clock waits through the 24 us that the bias filter takes, because its edges force about 46
* time steps a clock period. A clock in XSPICE logic (its oscillator, or a NAND ring) cost few
* steps, but when the transient stepped back over a clock edge, d_cosim took the edge again and
* the sequencer began row 32 a clock early; the sequencer takes its clock from this source
* through a bridge, and every run checks its edges.
Vclk_free clk_free 0 pulse(0 {vdd_logic} {t30-100n} 0.2n 0.2n 4.8n 10n)
Vclk_gate clk_gate 0 pwl(0 1 {tpause} 1 {tpause+0.1n} 0 {tpause+1u} 0 {tpause+1u+0.1n} 1)
Bclk clk 0 v=v(clk_free)*v(clk_gate)

* Reset is released 5 ns before t30, so the edge at t30 begins row 30, which is read dark; rows 31
* and 32 are judged. The exposure is one row, so each judged row is shuttered inside the hard
* reset at the start of the row before it.
Vrst_n rst_n 0 pwl(0 0 {t30-5n} 0 {t30-4.9n} {vdd_logic})
Vhi logic_hi 0 {vdd_logic}

* sequencer and decoder, start row 30 and exposure 1 on the inputs, most significant bit first
Aadc [clk rst_n
+ 0 0 0 0 0 logic_hi logic_hi logic_hi logic_hi 0
+ 0 0 0 0 0 0 0 0 0 logic_hi]
+ [d_clk d_rst_n d_start9 d_start8 d_start7 d_start6 d_start5 d_start4 d_start3 d_start2 d_start1 d_start0
+ d_exp9 d_exp8 d_exp7 d_exp6 d_exp5 d_exp4 d_exp3 d_exp2 d_exp1 d_exp0] logic_in
.model logic_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p
Alogic [d_clk d_rst_n d_start9 d_start8 d_start7 d_start6 d_start5 d_start4 d_start3 d_start2 d_start1 d_start0
+ d_exp9 d_exp8 d_exp7 d_exp6 d_exp5 d_exp4 d_exp3 d_exp2 d_exp1 d_exp0]
+ [d_rst30 d_rst31 d_rst32 d_tx30 d_tx31 d_tx32 d_sel30 d_sel31 d_sel32 d_seg0 d_seg1
+ d_shr d_shs d_en d_rd d_txb d_clamp] null column_logic
.model column_logic d_cosim simulation="$ROOT/build/logic/column_logic.so" delay=1p
Adac [d_rst30 d_rst31 d_rst32 d_tx30 d_tx31 d_tx32 d_sel30 d_sel31 d_sel32 d_seg0 d_seg1
+ d_shr d_shs d_en d_rd d_txb d_clamp]
+ [seq_rst30 in_rst31 in_rst32 seq_tx30 in_tx31 in_tx32 seq_sel30 in_sel31 in_sel32 seq_seg0 in_seg1
+ seq_shr seq_shs seq_en seq_rd seq_txb seq_clamp] logic_out
* 1 ns edges into the 1.8 V drivers, as the row drivers' inputs see them
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n

* warm-up: rows 24 to 29 read pixel 30 from pulse trains in series with the sequencer's lines,
* which are low until row 30, so the sink's enable runs in every row (R4) before the judged rows
Vwarm_rst30 in_rst30 seq_rst30 pulse(0 {vdd_logic} 18.4u 1n 1n 59n 1u 6)
Vwarm_tx30 in_tx30 seq_tx30 pulse(0 {vdd_logic} 18.8u 1n 1n 79n 1u 6)
Vwarm_sel30 in_sel30 seq_sel30 pulse(0 {vdd_logic} 18.4u 1n 1n 999n 1u 6)
Vwarm_seg0 in_seg0 seq_seg0 pulse(0 {vdd_logic} 18.4u 1n 1n 999n 1u 6)
Vwarm_shr in_shr seq_shr pulse(0 {vdd_logic} 18.4u 1n 1n 369n 1u 6)
Vwarm_shs in_shs seq_shs pulse(0 {vdd_logic} 18.89u 1n 1n 389n 1u 6)
Vwarm_en in_en seq_en pulse(0 {vdd_logic} 18.4u 1n 1n 899n 1u 6)
Vwarm_rd in_rd seq_rd pulse(0 {vdd_logic} 18.41u 1n 1n 19n 1u 6)
Vwarm_txb in_txb seq_txb pulse(0 {vdd_logic} 18.41u 1n 1n 9n 1u 6)
Vwarm_clamp in_clamp seq_clamp pulse(0 {vdd_logic} 18.4u 1n 1n 69n 1u 6)

* unread rows: one reset after power-up, then FD floats as in the array
Vrst_idle rst_idle_in 0 pwl(0 0 200n 0 201n {vdd} 260n {vdd} 261n 0)
Rrst_idle rst_idle_in rst_idle 1k

* 1.8 V drivers: the row lines' and column phases' at the array's side, RD's and CLAMP's in the column
Xd_rst30 in_rst30 l_rst30 vlinel 0 driver18
Xd_rst31 in_rst31 l_rst31 vlinel 0 driver18
Xd_rst32 in_rst32 l_rst32 vlinel 0 driver18
Xd_tx30 in_tx30 l_tx30 vlinel 0 driver18
Xd_tx31 in_tx31 l_tx31 vlinel 0 driver18
Xd_tx32 in_tx32 l_tx32 vlinel 0 driver18
Xd_sel30 in_sel30 l_sel30 vlinel 0 driver18
Xd_sel31 in_sel31 l_sel31 vlinel 0 driver18
Xd_sel32 in_sel32 l_sel32 vlinel 0 driver18
Xd_seg0 in_seg0 l_seg0 vlinel 0 driver18
Xd_seg1 in_seg1 l_seg1 vlinel 0 driver18
Xd_shr in_shr l_shr vlinel 0 driver18
Xd_shs in_shs l_shs vlinel 0 driver18
Xd_en in_en l_en vlinel 0 driver18
Xd_rd in_rd l_rd vddl 0 driver18
Xd_clamp in_clamp l_clamp vddl 0 driver18

* level shifters and line drivers of the array lines, between them nodes h_*, never d_*, which are
* the sequencer's digital nodes (a shared name tied the two, and the lines did not follow the
* warm-up rows' trains, Design failures); TX's row driver (driver library) takes the
* sequencer's TX boost phase and drives the line at 4.5 V while it is high (only in a shutter) and
* at 3.0 V otherwise
Xd_txb in_txb l_txb vlinel 0 driver18
* TX's row driver is not starved here: the full line's RC sets its edge, and SHR falls three clocks
* before TX rises (row timeline), so the order does not rest on a slow TX edge.
Xl_rst30 l_rst30 h_rst30 nc_rst30 vlinel vrsth 0 level_shifter
Xl_rst31 l_rst31 h_rst31 nc_rst31 vlinel vrsth 0 level_shifter
Xl_rst32 l_rst32 h_rst32 nc_rst32 vlinel vrsth 0 level_shifter
Xl_sel30 l_sel30 h_sel30 nc_sel30 vlinel vline 0 level_shifter
Xl_sel31 l_sel31 h_sel31 nc_sel31 vlinel vline 0 level_shifter
Xl_sel32 l_sel32 h_sel32 nc_sel32 vlinel vline 0 level_shifter
Xl_seg0 l_seg0 h_seg0 nc_seg0 vlinel vline 0 level_shifter
Xl_seg1 l_seg1 h_seg1 nc_seg1 vlinel vline 0 level_shifter
Xl_shr l_shr h_shr nc_shr vlinel vline 0 level_shifter
Xl_shs l_shs h_shs nc_shs vlinel vline 0 level_shifter
Xl_en l_en h_en nc_en vlinel vline 0 level_shifter
Xb_rst30 h_rst30 rst30_near vrsth 0 line_driver wn=8 wp=16
Xb_rst31 h_rst31 rst31_near vrsth 0 line_driver wn=8 wp=16
Xb_rst32 h_rst32 rst32_near vrsth 0 line_driver wn=8 wp=16
Xt_tx30 l_tx30 l_txb tx30_near vlinel vtxh vrsth 0 tx_driver wn=8 wp=16 lp=0.5
Xt_tx31 l_tx31 l_txb tx31_near vlinel vtxh vrsth 0 tx_driver wn=8 wp=16 lp=0.5
Xt_tx32 l_tx32 l_txb tx32_near vlinel vtxh vrsth 0 tx_driver wn=8 wp=16 lp=0.5
Xb_sel30 h_sel30 sel30_near vline 0 line_driver wn=8 wp=16
Xb_sel31 h_sel31 sel31_near vline 0 line_driver wn=8 wp=16
Xb_sel32 h_sel32 sel32_near vline 0 line_driver wn=8 wp=16
Xb_seg0 h_seg0 seg0_near vline 0 line_driver wn=8 wp=16
Xb_seg1 h_seg1 seg1_near vline 0 line_driver wn=8 wp=16
Xb_shr h_shr shr_near vline 0 line_driver wn=16 wp=32
Xb_shs h_shs shs_near vline 0 line_driver wn=16 wp=32
Xb_en h_en en_near vline 0 line_driver wn=16 wp=32

* full lines, the bench's column at the far end (column 1,023); each line's own column is the real
* pixel or column bottom on its far node
Xline_rst30 rst30_near rst30 row_line cgate=0.26f far=1
Xline_rst31 rst31_near rst31 row_line cgate=0.26f far=1
Xline_rst32 rst32_near rst32 row_line cgate=0.26f far=1
Xline_tx30 tx30_near tx30 row_line cgate=0.96f far=1
Xline_tx31 tx31_near tx31 row_line cgate=0.96f far=1
Xline_tx32 tx32_near tx32 row_line cgate=0.96f far=1
Xline_sel30 sel30_near sel30 row_line cgate=3.08f far=1
Xline_sel31 sel31_near sel31 row_line cgate=3.08f far=1
Xline_sel32 sel32_near sel32 row_line cgate=3.08f far=1
Xline_seg0 seg0_near seg0 row_line cgate=3.18f far=1
Xline_seg1 seg1_near seg1 row_line cgate=3.18f far=1
Xline_shr shr_near shr phase_line cgate=7.3f far=1
Xline_shs shs_near shs phase_line cgate=7.3f far=1
Xline_en en_near en phase_line cgate=3.6f far=1

* the column's complements of its phases, and its own RD and CLAMP level shifters
* RD and CLAMP keep a level shifter in the column, whose draw stands in for the column's share of
* those lines.
Xc_shr shr shrb vsup 0 phase_complement
Xc_shs shs shsb vsup 0 phase_complement
Xc_en en enb vsup 0 phase_complement
Xl_rd l_rd rd nc_rd vddl vsup 0 level_shifter
Xl_clamp l_clamp clamp nc_clamp vddl vsup 0 level_shifter

* photodiodes: row 31 collects 150 to 250 ns into its read row, after its shutter; idle pixels sit empty
Xpd30 pd30 0 ppd ne=0
Xpd31 pd31 0 ppd ne={ne31} tstart={t31+150n} tlen=100n
Xpd32 pd32 0 ppd ne=0
Xpdidle pdidle 0 ppd ne=0

* segment 0 at the far end, segment 1 next to it
Xseg0
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ pdidle pdidle pdidle pdidle pdidle pdidle pd30 pd31
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 tx30 tx31
+ rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle
+ rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle
+ rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle
+ rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst30 rst31
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 sel30 sel31
+ seg0 g0 p0 0 segment
Xseg1
+ pd32 pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ pdidle pdidle pdidle pdidle pdidle pdidle pdidle pdidle
+ tx32 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ rst32 rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle
+ rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle
+ rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle
+ rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle rst_idle
+ sel32 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ seg1 g1 p1 0 segment

* segments 2 to 31 as their off switches and drains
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
Xwire g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 near bus_wire drawn=2
* VPIX is met2 0.26 um in the drawn segment, 71.9 fF of wiring a segment (0.321 fF/um) in its extraction
Xwire_pix p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 pnear bus_wire drawn=2 w=0.26 cnom=0.321f

* sink and CDS at the near end, ADC input as the CDS load
Xbias ibias vsup 0 ibias
Xsink near ibias en enb vsup 0 sink
Xcds near shr shrb shs shsb outr outs 0 cds
Xrd rd pnear vlow_rd vsup 0 reset_drain
Xclamp clamp near vlow_clamp 0 bus_clamp
* ADC input, 100 fF a side as two MIM units that fit the 7 um pitch, each 2 fF/um2 on (5.5+0.15)(4.275+0.15) um2 = 50 fF
Xadcr1 outr 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
Xadcr2 outr 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
Xadcs1 outs 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
Xadcs2 outs 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outr) v(outs) v(near) v(g0) v(g1) v(shr) v(shs) v(en) v(tx31) v(tx32)
+ v(xseg0.xpix30_fd) v(xseg0.xpix31_fd) v(xseg1.xpix0_fd)
+ v(xpd30.xwell.charge) v(xpd31.xwell.charge) v(xpd32.xwell.charge)
+ i(vs_dd) i(vs_ddl) i(vs_rd) i(vs_clamp) i(vline) i(vlinel) i(vrst_line) i(vtx_line) v(vrsth) v(vtxh) v(vsup_src) v(vlow_src) v(vlinel) v(vline)
+ v(vddl_src) v(vsup_pin) v(vlow_pin) v(p0) v(tx31_near) v(tx32_near) v(shr_near) v(shs_near) v(en_near)
+ v(in_rst30) v(in_rst31) v(in_rst32) v(in_tx30) v(in_tx31) v(in_tx32) v(in_shr) v(in_shs) v(in_en)

.control
set num_threads=1
set edge_t30 = 24.4u
set edge_errors_total = 0
set edges_checked_total = 0

* nominal read at 12,000 e-
tran 0.5n 27.420u 0 10n
set wire_instance = xwire
set wire_name = bus_wire
source $ROOT/benches/lib/wire_report.ngs
meas tran logic_supply find v(vlinel) at=20u
let logichalf = logic_supply/2
set edge_half = "$&logichalf"
set edge_tstop = 27.420u
set edge_tpause = 1
source $ROOT/benches/lib/edge_check.ngs
let cds = v(outr) - v(outs)
meas tran cds30 find cds at=25.350u
meas tran cds31 find cds at=26.350u
meas tran cds32 find cds at=27.350u
meas tran left30 find v(xpd30.xwell.charge) at=24.950u
meas tran held31 find v(xpd31.xwell.charge) at=25.790u
meas tran left31 find v(xpd31.xwell.charge) at=25.950u
meas tran left32 find v(xpd32.xwell.charge) at=26.950u

* power: each supply's gross draw at the column's pin, at its source's level, over rows 31 and 32
* A current back into a supply counts as zero and is never taken off a draw. VLOW counts only what
* it sources (the clamp and the sink's current through it); the charge it takes from the reset
* drain and the clamp is what a sinking rail is for, and is printed apart. The array lines' drivers
* count one column's share, 1/1,024 of their gross draw.
meas tran level_dd find v(vsup_src) at=25u
meas tran level_ddl find v(vddl_src) at=25u
meas tran level_low find v(vlow_src) at=25u
let draw_dd = 0.5*(i(vs_dd) + abs(i(vs_dd)))
let draw_ddl = 0.5*(i(vs_ddl) + abs(i(vs_ddl)))
let draw_low = 0.5*(i(vs_rd) + abs(i(vs_rd))) + 0.5*(i(vs_clamp) + abs(i(vs_clamp)))
let sunk_low = 0.5*(abs(i(vs_rd)) - i(vs_rd)) + 0.5*(abs(i(vs_clamp)) - i(vs_clamp))
let sunk_rd = 0.5*(abs(i(vs_rd)) - i(vs_rd))
let sunk_clamp = 0.5*(abs(i(vs_clamp)) - i(vs_clamp))
let draw_line = 0.5*(abs(i(vline)) - i(vline))
let draw_linel = 0.5*(abs(i(vlinel)) - i(vlinel))
let draw_rst_line = 0.5*(abs(i(vrst_line)) - i(vrst_line))
let draw_tx_line = 0.5*(abs(i(vtx_line)) - i(vtx_line))
meas tran avg_dd avg draw_dd from=25.400u to=27.400u
meas tran avg_ddl avg draw_ddl from=25.400u to=27.400u
meas tran avg_low avg draw_low from=25.400u to=27.400u
meas tran avg_sunk avg sunk_low from=25.400u to=27.400u
meas tran avg_sunk_clamp avg sunk_clamp from=25.400u to=27.400u
meas tran avg_line avg draw_line from=25.400u to=27.400u
meas tran avg_linel avg draw_linel from=25.400u to=27.400u
meas tran avg_rst_line avg draw_rst_line from=25.400u to=27.400u
meas tran avg_tx_line avg draw_tx_line from=25.400u to=27.400u
meas tran peak_sunk max sunk_low from=25.400u to=27.400u
meas tran pulse_rd integ sunk_rd from=25.405u to=25.480u
meas tran vlow_top max v(vlow_pin) from=25.400u to=27.400u
meas tran vdd_bottom min v(vsup_pin) from=25.400u to=27.400u
meas tran vpix_far_rst find v(p0) at=25.460u
let vdd_uw = 1e6*level_dd*avg_dd
let vddl_uw = 1e6*level_ddl*avg_ddl
let vlow_uw = 1e6*level_low*avg_low
meas tran level_rst find v(vrsth) at=25u
meas tran level_tx find v(vtxh) at=25u
let lines_uw = 1e6*(level_dd*avg_line + level_ddl*avg_linel + level_rst*avg_rst_line + level_tx*avg_tx_line)/1024
let power_uw = vdd_uw + vddl_uw + vlow_uw + lines_uw
let vlow_sunk_ua = 1e6*avg_sunk
let vlow_sunk_clamp_ua = 1e6*avg_sunk_clamp
let vlow_peak_ma = 1e3*peak_sunk
let vlow_pulse_pc = 1e12*pulse_rd
let vlow_rise_mv = 1e3*(vlow_top - level_low)
let vdd_droop_mv = 1e3*(level_dd - vdd_bottom)
let vpix_far_drop_mv = 1e3*(level_dd - vpix_far_rst)
meas tran bus_far find v(g0) at=25.790u
meas tran bus_near find v(near) at=25.790u
meas tran fd_reset30 find v(xseg0.xpix30_fd) at=24.790u
meas tran fd_reset31 find v(xseg0.xpix31_fd) at=25.790u
meas tran fd_reset32 find v(xseg1.xpix0_fd) at=26.790u
meas tran supply find v(vline) at=25u
let half = supply/2
let tenth = level_tx/10
let ninety = 0.9*supply
meas tran shr_near31 when v(shr_near)=$&half fall=1 td=25.700u
meas tran tx_near31 when v(tx31_near)=$&tenth rise=1 td=25.700u
meas tran shs_near31 when v(shs_near)=$&half fall=1 td=26.200u
meas tran en_near31 when v(en_near)=$&ninety fall=1 td=26.200u
meas tran shr_near32 when v(shr_near)=$&half fall=1 td=26.700u
meas tran tx_near32 when v(tx32_near)=$&tenth rise=1 td=26.700u
meas tran shs_near32 when v(shs_near)=$&half fall=1 td=27.200u
meas tran en_near32 when v(en_near)=$&ninety fall=1 td=27.200u
meas tran shr_open31 when v(shr)=$&half fall=1 td=25.700u
meas tran tx_start31 when v(tx31)=$&tenth rise=1 td=25.700u
meas tran shs_open31 when v(shs)=$&half fall=1 td=26.200u
meas tran en_start31 when v(en)=$&ninety fall=1 td=26.200u
meas tran shr_open32 when v(shr)=$&half fall=1 td=26.700u
meas tran tx_start32 when v(tx32)=$&tenth rise=1 td=26.700u
meas tran shs_open32 when v(shs)=$&half fall=1 td=27.200u
meas tran en_start32 when v(en)=$&ninety fall=1 td=27.200u
let signal_mv = 1000*(cds31 - cds32)
let dark_mv = 1000*cds32

* sample order at the far column (the bench's own) and at the near column (the lines' first node),
* each the worse of rows 31 and 32; the row judges the worse of the two columns
let margin_tx31 = tx_start31 - shr_open31
let margin_tx32 = tx_start32 - shr_open32
let margin_tx_far_ns = 0.5e9*(margin_tx31 + margin_tx32 - abs(margin_tx31 - margin_tx32))
let margin_tx31 = tx_near31 - shr_near31
let margin_tx32 = tx_near32 - shr_near32
let margin_tx_near_ns = 0.5e9*(margin_tx31 + margin_tx32 - abs(margin_tx31 - margin_tx32))
let margin_tx_ns = 0.5*(margin_tx_far_ns + margin_tx_near_ns - abs(margin_tx_far_ns - margin_tx_near_ns))
let margin_en31 = en_start31 - shs_open31
let margin_en32 = en_start32 - shs_open32
let margin_en_far_ns = 0.5e9*(margin_en31 + margin_en32 - abs(margin_en31 - margin_en32))
let margin_en31 = en_near31 - shs_near31
let margin_en32 = en_near32 - shs_near32
let margin_en_near_ns = 0.5e9*(margin_en31 + margin_en32 - abs(margin_en31 - margin_en32))
let margin_en_ns = 0.5*(margin_en_far_ns + margin_en_near_ns - abs(margin_en_far_ns - margin_en_near_ns))
let shr_skew_ns = 1e9*(shr_open31 - shr_near31)
let tx_skew_ns = 1e9*(tx_start31 - tx_near31)
echo "signal_mv = $&signal_mv"
echo "dark_mv = $&dark_mv"
* photodiode charge node, 1 V for 10,000 e-
let held31_e = 1e4*held31
let left30_e = 1e4*left30
let left31_e = 1e4*left31
let left32_e = 1e4*left32
echo "held31_e = $&held31_e"
echo "left30_e = $&left30_e"
echo "left31_e = $&left31_e"
echo "left32_e = $&left32_e"
echo "power_uw = $&power_uw"
echo "vdd_uw = $&vdd_uw"
echo "vddl_uw = $&vddl_uw"
echo "vlow_uw = $&vlow_uw"
echo "lines_uw = $&lines_uw"
echo "vlow_sunk_ua = $&vlow_sunk_ua"
echo "vlow_sunk_clamp_ua = $&vlow_sunk_clamp_ua"
echo "vlow_peak_ma = $&vlow_peak_ma"
echo "vlow_pulse_pc = $&vlow_pulse_pc"
echo "vlow_rise_mv = $&vlow_rise_mv"
echo "vdd_droop_mv = $&vdd_droop_mv"
echo "vpix_far_drop_mv = $&vpix_far_drop_mv"
echo "bus_reset_far_v = $&bus_far"
echo "bus_reset_near_v = $&bus_near"
echo "fd_reset30_v = $&fd_reset30"
echo "fd_reset31_v = $&fd_reset31"
echo "fd_reset32_v = $&fd_reset32"
echo "margin_tx_ns = $&margin_tx_ns"
echo "margin_tx_near_ns = $&margin_tx_near_ns"
echo "margin_tx_far_ns = $&margin_tx_far_ns"
echo "margin_en_ns = $&margin_en_ns"
echo "margin_en_near_ns = $&margin_en_near_ns"
echo "margin_en_far_ns = $&margin_en_far_ns"
echo "shr_skew_ns = $&shr_skew_ns"
echo "tx_skew_ns = $&tx_skew_ns"

* settling read: the bright charge scaled to give at least 600 mV (740 mV aimed, since the transfer
* compresses above about 15,000 e-) at the CDS output
let ne_settle = 100*ceil(120*740/signal_mv)
echo "settle_charge_e = $&ne_settle"
alterparam ne31=$&ne_settle
reset
tran 0.5n 27.420u 0 10n
set edge_tstop = 27.420u
set edge_tpause = 1
source $ROOT/benches/lib/edge_check.ngs
let cds = v(outr) - v(outs)
meas tran cds31 find cds at=26.350u
meas tran cds32 find cds at=27.350u
let settle_step_mv = 1000*(cds31 - cds32)
echo "settle_step_mv = $&settle_step_mv"
meas tran settle_left31 find v(xpd31.xwell.charge) at=25.950u
let settle_left_e = 1e4*settle_left31
echo "settle_left_e = $&settle_left_e"
meas tran nominal_r31 find v(outr) at=25.820u
meas tran nominal_s31 find v(outs) at=26.300u
meas tran nominal_r32 find v(outr) at=26.820u
meas tran nominal_s32 find v(outs) at=27.300u
set nominal_r31 = "$&nominal_r31"
set nominal_s31 = "$&nominal_s31"
set nominal_r32 = "$&nominal_r32"
set nominal_s32 = "$&nominal_s32"

* references: the same read with the bench clock stopped for 1 us just before one sample edge,
* so that edge and every later one come 1 us later
alterparam tpause=25.769u
reset
tran 0.5n 26.840u 0 10n
set edge_tstop = 26.840u
set edge_tpause = 25.769u
source $ROOT/benches/lib/edge_check.ngs
meas tran reference find v(outr) at=26.820u
set reference_r31 = "$&reference"
alterparam tpause=26.279u
reset
tran 0.5n 27.320u 0 10n
set edge_tstop = 27.320u
set edge_tpause = 26.279u
source $ROOT/benches/lib/edge_check.ngs
meas tran reference find v(outs) at=27.300u
set reference_s31 = "$&reference"
alterparam tpause=26.769u
reset
tran 0.5n 27.840u 0 10n
set edge_tstop = 27.840u
set edge_tpause = 26.769u
source $ROOT/benches/lib/edge_check.ngs
meas tran reference find v(outr) at=27.820u
set reference_r32 = "$&reference"
alterparam tpause=27.279u
reset
tran 0.5n 28.320u 0 10n
set edge_tstop = 28.320u
set edge_tpause = 27.279u
source $ROOT/benches/lib/edge_check.ngs
meas tran reference find v(outs) at=28.300u
set reference_s32 = "$&reference"

let error_r31 = 1000*abs($nominal_r31 - $reference_r31)
let error_r32 = 1000*abs($nominal_r32 - $reference_r32)
let error_s31 = 1000*abs($nominal_s31 - $reference_s31)
let error_s32 = 1000*abs($nominal_s32 - $reference_s32)
print error_r31 error_r32 error_s31 error_s32
let reset_settle_mv = 0.5*(error_r31 + error_r32 + abs(error_r31 - error_r32))
let signal_settle_mv = 0.5*(error_s31 + error_s32 + abs(error_s31 - error_s32))
echo "reset_settle_mv = $&reset_settle_mv"
echo "signal_settle_mv = $&signal_settle_mv"
echo "edges_checked = $edges_checked_total"
echo "edge_errors = $edge_errors_total"
.endc
.end
