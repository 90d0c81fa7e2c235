altseg against a conventional column: settling of the bright-minus-dark read on each

.include $ROOT/cells/segment.spice
.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/wires.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/segment_off.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp
.include $ROOT/benches/lib/one_segment.sp
.include $ROOT/benches/lib/conventional.sp
.include $ROOT/benches/lib/row_phases.sp

.param t0=12.4u pairs=2
.csparam start={t0}

Vsup vsup 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd_logic})

* row phases, one set for all four columns
Xphases in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp row_phases t0={t0} pairs={pairs}

* photodiodes: pixel 31 of each bright column collects 12,000 e- in its read row, before TX
Xpd30_seg pd30_seg 0 ppd ne=0
Xpd30_seg_dark pd30_seg_dark 0 ppd ne=0
Xpd30_conv pd30_conv 0 ppd ne=0
Xpd30_conv_dark pd30_conv_dark 0 ppd ne=0
Xpd_seg pd_seg 0 ppd ne=12000 tstart={t0+250n} tlen=100n
Xpd_seg_dark pd_seg_dark 0 ppd ne=0
Xpd_conv pd_conv 0 ppd ne=12000 tstart={t0+250n} tlen=100n
Xpd_conv_dark pd_conv_dark 0 ppd ne=0

* segmented and conventional columns, each with its dark twin
Xseg in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp
+ pd30_seg pd_seg outr_seg outs_seg near_seg vsup vddl one_segment
Xseg_dark in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp
+ pd30_seg_dark pd_seg_dark outr_seg_dark outs_seg_dark near_seg_dark vsup vddl one_segment
Xconv in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp
+ pd30_conv pd_conv outr_conv outs_conv near_conv vsup vddl conventional
Xconv_dark in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp
+ pd30_conv_dark pd_conv_dark outr_conv_dark outs_conv_dark near_conv_dark vsup vddl conventional

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outs_seg) v(outs_seg_dark) v(outs_conv) v(outs_conv_dark) v(xpd_seg.xwell.charge) v(xpd_conv.xwell.charge)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The run ends as SHS starts to open, so the final level of each difference is the one
* that its signal sample takes.
let stop = start + 879n
tran 0.5n $&stop 0 10n
set wire_instance = xseg.xwire
set wire_name = bus_wire
source $ROOT/benches/lib/wire_report.ngs
set wire_instance = xconv.xwire
set wire_name = conventional_wire
source $ROOT/benches/lib/wire_report.ngs
let seg = v(outs_seg) - v(outs_seg_dark)
let conv = v(outs_conv) - v(outs_conv_dark)
wrdata compare_outs.txt seg conv

* electrons left in each bright photodiode after TX, 1 V for 10,000 e-
let after_tx = start + 550n
meas tran left_seg find v(xpd_seg.xwell.charge) at=$&after_tx
meas tran left_conv find v(xpd_conv.xwell.charge) at=$&after_tx
let left_seg_e = 1e4*left_seg
let left_conv_e = 1e4*left_conv
echo "left_seg_e = $&left_seg_e"
echo "left_conv_e = $&left_conv_e"
.endc
.end
