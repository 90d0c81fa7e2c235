altseg column offset: one dark row on segment 0, for the fixed-seed mismatch run

.include $ROOT/cells/segment.spice
.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/wires.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/segment_off.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp
.include $ROOT/benches/lib/one_segment.sp
.include $ROOT/benches/lib/row_phases.sp

* Rows start 9.4 us after the supply ramp, about five mirror-filter time constants. In scratch runs
* of an earlier version of this deck, a 21.4 us start moved the offset of each of 8 samples by at
* most 0.07 mV at tt and 0.18 mV at ss_cold. Against a 3.4 us start the nominal offset of the
* current deck moves 1.0 mV at ss_cold (27.6 against 28.6 mV, signoff sim, extracted).
.param t0=12.4u pairs=2
.csparam supply={vdd}
.csparam start={t0}

Vsup vsup 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd_logic})

Xphases in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp row_phases t0={t0} pairs={pairs}
Xpd30 pd30 0 ppd ne=0
Xpd pd 0 ppd ne=0
Xcol in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp pd30 pd outr outs near vsup vddl one_segment

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outr) v(outs) v(xcol.shr) v(xcol.tx) v(xcol.xseg0.xpix31_fd) v(xpd.xwell.charge)

.control
set num_threads=1
let stop = start + 970n
let sample = start + 950n
let before_tx = start + 390n
let after_reset = start + 300n
tran 0.5n $&stop 0 10n
set wire_instance = xcol.xwire
set wire_name = bus_wire
source $ROOT/benches/lib/wire_report.ngs
let cds = v(outr) - v(outs)
meas tran dark find cds at=$&sample
meas tran fd_reset find v(xcol.xseg0.xpix31_fd) at=$&before_tx
let after_tx = start + 550n
meas tran left find v(xpd.xwell.charge) at=$&after_tx
let half = supply/2
let tenth = supply/10
meas tran shr_open when v(xcol.shr)=$&half fall=1 td=$&after_reset
meas tran tx_start when v(xcol.tx)=$&tenth rise=1 td=$&after_reset
let offset_mv = 1000*dark
let margin_tx_ns = 1e9*(tx_start - shr_open)
echo "offset_mv = $&offset_mv"
echo "margin_tx_ns = $&margin_tx_ns"
echo "fd_reset_v = $&fd_reset"
let left_e = 1e4*left
echo "left_e = $&left_e"

* threshold shifts that the sample drew
* The kit's combined models, which the sign-off simulates, draw mismatch of the 5 V devices and the
* native reset as a delvto per instance (8.2 mV um over sqrt(W L) for nfet_g5v0d10v5); they hold
* no per-instance draw of voff or nfactor, and the one of toxe is commented out. The drawn pixel's
* devices use the same subcircuits, but the extracted segment numbers them anew, so the draw is read
* on the CDS switches, which stay on the schematic: 5.8 mV expected for W 4 L 0.5 each, and 8.2 mV
* for the difference of the two, which sets their charge-injection mismatch and holds no corner shift.
let shr_dvt_mv = 1000*@m.xcol.xcds.xsr.msky130_fd_pr__nfet_g5v0d10v5[delvto]
let shs_dvt_mv = 1000*@m.xcol.xcds.xss.msky130_fd_pr__nfet_g5v0d10v5[delvto]
let cds_dvt_mv = shr_dvt_mv - shs_dvt_mv
echo "shr_dvt_mv = $&shr_dvt_mv"
echo "shs_dvt_mv = $&shs_dvt_mv"
echo "cds_dvt_mv = $&cds_dvt_mv"
rusage time
.endc
.end
