altseg column offset: one dark row on segment 0, for the fixed-seed mismatch run

.include $ROOT/cells/segment.spice
.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/segment_off.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp
.include $ROOT/benches/lib/one_segment.sp

.param t0=24.4u

Vsup vsup 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd_logic})

* one row, read row RST high before it
Vrst in_rst 0 pwl(0 0 100n {vdd_logic} {t0+60n} {vdd_logic} {t0+61n} 0)
Vtx in_tx 0 pwl(0 0 {t0-250n} 0 {t0-249n} {vdd_logic} {t0-170n} {vdd_logic} {t0-169n} 0 {t0+400n} 0 {t0+401n} {vdd_logic} {t0+480n} {vdd_logic} {t0+481n} 0)
Vsel in_sel 0 pwl(0 0 {t0} 0 {t0+1n} {vdd_logic})
Vseg in_seg 0 pwl(0 0 {t0} 0 {t0+1n} {vdd_logic})
Vshr in_shr 0 pwl(0 0 {t0} 0 {t0+1n} {vdd_logic} {t0+400n} {vdd_logic} {t0+401n} 0)
Vshs in_shs 0 pwl(0 0 {t0+410n} 0 {t0+411n} {vdd_logic} {t0+880n} {vdd_logic} {t0+881n} 0)
Ven in_en 0 pwl(0 0 {t0} 0 {t0+1n} {vdd_logic} {t0+890n} {vdd_logic} {t0+891n} 0)

Xpd pd 0 ppd ne=0
Xcol in_rst in_tx in_sel in_seg in_shr in_shs in_en pd outr outs near vsup vddl one_segment

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outr) v(outs)

.control
set num_threads=1
tran 0.5n 25.37u 0 10n
let cds = v(outr) - v(outs)
meas tran dark find cds at=25.35u
let offset_mv = 1000*dark
echo "offset_mv = $&offset_mv"
.endc
.end
