altseg against a conventional column: settling of one bright read on each

.include $ROOT/cells/segment.spice
.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/segment_off.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp
.include $ROOT/benches/lib/one_segment.sp
.include $ROOT/benches/lib/conventional.sp

.param t0=24.4u

Vsup vsup 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd_logic})

* one row; SHS and EN stay on 2 us longer so that each bus reaches its final level
Vrst in_rst 0 pwl(0 0 100n {vdd_logic} {t0+60n} {vdd_logic} {t0+61n} 0)
Vtx in_tx 0 pwl(0 0 {t0-250n} 0 {t0-249n} {vdd_logic} {t0-170n} {vdd_logic} {t0-169n} 0 {t0+400n} 0 {t0+401n} {vdd_logic} {t0+480n} {vdd_logic} {t0+481n} 0)
Vsel in_sel 0 pwl(0 0 {t0} 0 {t0+1n} {vdd_logic})
Vshr in_shr 0 pwl(0 0 {t0} 0 {t0+1n} {vdd_logic} {t0+400n} {vdd_logic} {t0+401n} 0)
Vshs in_shs 0 pwl(0 0 {t0+410n} 0 {t0+411n} {vdd_logic})
Ven in_en 0 pwl(0 0 {t0} 0 {t0+1n} {vdd_logic})

Xpd_seg pd_seg 0 ppd ne=12000 tstart={t0-150n} tlen=100n
Xpd_conv pd_conv 0 ppd ne=12000 tstart={t0-150n} tlen=100n
Xseg in_rst in_tx in_sel in_sel in_shr in_shs in_en pd_seg outr_seg outs_seg near_seg vsup vddl one_segment
Xconv in_rst in_tx in_sel in_shr in_shs in_en pd_conv outr_conv outs_conv near_conv vsup vddl conventional

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outs_seg) v(outs_conv)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 27.40u 0 10n
wrdata compare_outs.txt v(outs_seg) v(outs_conv)
.endc
.end
