altseg column offset: one dark row on segment 0, for the fixed-seed mismatch run

.include $ROOT/cells/segment.spice
.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/segment_off.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp
.include $ROOT/benches/lib/one_segment.sp
.include $ROOT/benches/lib/row_phases.sp

.param t0=24.4u
.csparam supply={vdd}

Vsup vsup 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd_logic})

Xphases in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_clamp row_phases t0={t0} pairs=2
Xpd30 pd30 0 ppd ne=0
Xpd pd 0 ppd ne=0
Xcol in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_clamp pd30 pd outr outs near vsup vddl one_segment

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outr) v(outs) v(xcol.shr) v(xcol.tx) v(xcol.xseg0.xpix31.fd) v(xcol.pnear)

.control
set num_threads=1
tran 0.5n 25.37u 0 10n
let cds = v(outr) - v(outs)
meas tran dark find cds at=25.35u
meas tran fd_reset find v(xcol.xseg0.xpix31.fd) at=24.79u
let half = supply/2
let tenth = supply/10
meas tran shr_open when v(xcol.shr)=$&half fall=1 td=24.7u
meas tran tx_start when v(xcol.tx)=$&tenth rise=1 td=24.7u
let offset_mv = 1000*dark
let margin_tx_ns = 1e9*(tx_start - shr_open)
echo "offset_mv = $&offset_mv"
echo "margin_tx_ns = $&margin_tx_ns"
echo "fd_reset_v = $&fd_reset"
rusage time
.endc
.end
