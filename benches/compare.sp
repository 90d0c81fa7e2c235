altseg against a conventional column: settling of the bright-minus-dark read on each

.include $ROOT/cells/segment.spice
.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/segment_off.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp
.include $ROOT/benches/lib/one_segment.sp
.include $ROOT/benches/lib/conventional.sp
.include $ROOT/benches/lib/row_phases.sp

.param t0=12.4u pairs=2
.csparam start={t0}
.csparam logic={vdd_logic}

Vsup vsup 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd_logic})

* row phases, one set for all four columns
Xphases in_rst30 in_tx30 in_sel30 in_rst in_tx p_sel p_seg in_shr p_shs p_en in_rd in_clamp row_phases t0={t0} pairs={pairs}

* judged row held 2 us longer
* Each hold source rises exactly as its phase falls, so the sum stays at the logic level and
* each bus keeps tracking until the difference has reached its final level. The deck checks
* that no input dipped at the hand-over.
Vhold_sel in_sel p_sel pwl(0 0 {t0+1000n} 0 {t0+1001n} {vdd_logic} {t0+3000n} {vdd_logic} {t0+3001n} 0)
Vhold_seg in_seg p_seg pwl(0 0 {t0+1000n} 0 {t0+1001n} {vdd_logic} {t0+3000n} {vdd_logic} {t0+3001n} 0)
Vhold_shs in_shs p_shs pwl(0 0 {t0+880n} 0 {t0+881n} {vdd_logic} {t0+3000n} {vdd_logic} {t0+3001n} 0)
Vhold_en in_en p_en pwl(0 0 {t0+890n} 0 {t0+891n} {vdd_logic} {t0+3000n} {vdd_logic} {t0+3001n} 0)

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
Xseg in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_clamp
+ pd30_seg pd_seg outr_seg outs_seg near_seg vsup vddl one_segment
Xseg_dark in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_clamp
+ pd30_seg_dark pd_seg_dark outr_seg_dark outs_seg_dark near_seg_dark vsup vddl one_segment
Xconv in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_clamp
+ pd30_conv pd_conv outr_conv outs_conv near_conv vsup vddl conventional
Xconv_dark in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_clamp
+ pd30_conv_dark pd_conv_dark outr_conv_dark outs_conv_dark near_conv_dark vsup vddl conventional

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outs_seg) v(outs_seg_dark) v(outs_conv) v(outs_conv_dark) v(in_sel) v(in_seg) v(in_shs) v(in_en)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let stop = start + 2950n
tran 0.5n $&stop 0 10n

* hand-over check: every held input stays above 90% of the logic level
let from = start + 500n
let until = start + 2900n
let floor = 0.9*logic
foreach line in_sel in_seg in_shs in_en
  meas tran low_{$line} min v({$line}) from=$&from to=$&until
  if low_{$line} < floor
    echo "Error: the held phase {$line} dipped to $&low_{$line} V in the judged row"
  end
end

let seg = v(outs_seg) - v(outs_seg_dark)
let conv = v(outs_conv) - v(outs_conv_dark)
wrdata compare_outs.txt seg conv
.endc
.end
