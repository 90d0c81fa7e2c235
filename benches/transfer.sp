altseg transfer: electrons left in the photodiode after TX at 0 e-, 12,000 e- and the full well

.include $ROOT/cells/segment.spice
.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/wires.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/segment_off.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp
.include $ROOT/benches/lib/one_segment.sp
.include $ROOT/benches/lib/row_phases.sp

* the full-well case reads 24,000 e-, above the full well at the swing's 10% gain point (ss_cold)
.param nb=12000 nfull=24000 t0=25.4u

Vsup vsup 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd_logic})

* rows in pairs from 18.4 us: pixel 30 read dark in rows A, pixel 31 read in rows B at 19.4 (warm),
* 21.4 (0 e-), 23.4 (12,000 e-) and 25.4 us (full well), each after its shutter
Xphases in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp row_phases t0={t0} pairs=4

* photodiodes, pixel 31 collecting from 150 to 250 ns into its read row
Xpd30 pd30 0 ppd ne=0
Xpd31 pd31 light31 0 ppd_light
Iq31 light31 0 pwl(0 0
+ 23.55u 0 23.551u {nb*1.602e-19/99n} 23.649u {nb*1.602e-19/99n} 23.65u 0
+ 25.55u 0 25.551u {nfull*1.602e-19/99n} 25.649u {nfull*1.602e-19/99n} 25.65u 0
+ )

Xcol in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp pd30 pd31 outr outs near vsup vddl one_segment

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outr) v(outs) v(xcol.xseg0.xpix31_fd) v(pd31) v(xpd31.charge) v(xcol.tx) v(vsup) i(v.xpd31.vsense)

.control
set num_threads=1
tran 0.5n 26.4u 0 10n
let cds = v(outr) - v(outs)
meas tran supply find v(vsup) at=20u
let half = supply/2

* TX pulsed in each judged row
meas tran tx_zero_rise when v(xcol.tx)=$&half rise=1 td=21.7u
meas tran tx_zero_fall when v(xcol.tx)=$&half fall=1 td=21.7u
meas tran tx_bright_rise when v(xcol.tx)=$&half rise=1 td=23.7u
meas tran tx_full_rise when v(xcol.tx)=$&half rise=1 td=25.7u
let tx_zero_ns = 1e9*(tx_zero_fall - tx_zero_rise)
echo "tx_zero_ns = $&tx_zero_ns"
if tx_bright_rise > 23.9u | tx_full_rise > 25.9u
  echo "transfer: TX did not rise in a judged row"
  quit 1
end

* 0 e-: FD moved by TX's own feedthrough
meas tran zero_fd_before find v(xcol.xseg0.xpix31_fd) at=21.79u
meas tran zero_fd_after find v(xcol.xseg0.xpix31_fd) at=21.95u
meas tran zero_fd_signal find v(xcol.xseg0.xpix31_fd) at=22.27u
meas tran zero_pd_before find v(pd31) at=21.79u
meas tran zero_pd_after find v(pd31) at=21.95u
meas tran zero_left find v(xpd31.charge) at=21.95u
meas tran zero_cds find cds at=22.35u
let zero_tx_move_mv = 1000*(zero_fd_after - zero_fd_before)
let zero_read_move_mv = 1000*(zero_fd_signal - zero_fd_before)
let zero_left_e = 1e4*zero_left
let zero_cds_mv = 1000*zero_cds
echo "zero_fd_before_v = $&zero_fd_before"
echo "zero_fd_after_v = $&zero_fd_after"
echo "zero_tx_move_mv = $&zero_tx_move_mv"
echo "zero_read_move_mv = $&zero_read_move_mv"
echo "zero_pd_before_v = $&zero_pd_before"
echo "zero_pd_after_v = $&zero_pd_after"
echo "zero_left_e = $&zero_left_e"
echo "zero_cds_mv = $&zero_cds_mv"

* 12,000 e-
meas tran bright_held find v(xpd31.charge) at=23.79u
meas tran bright_left find v(xpd31.charge) at=23.95u
meas tran bright_pd_after find v(pd31) at=23.95u
meas tran bright_cds find cds at=24.35u
let bright_held_e = 1e4*bright_held
let bright_left_e = 1e4*bright_left
let bright_read_mv = 1000*(bright_cds - zero_cds)
echo "bright_held_e = $&bright_held_e"
echo "bright_left_e = $&bright_left_e"
echo "bright_pd_after_v = $&bright_pd_after"
echo "bright_read_mv = $&bright_read_mv"

* full well, and what the well loses while TX is off: the transfer current before TX, over 1 ms
meas tran full_held find v(xpd31.charge) at=25.79u
meas tran full_left find v(xpd31.charge) at=25.95u
meas tran full_pd_before find v(pd31) at=25.79u
meas tran full_pd_after find v(pd31) at=25.95u
meas tran full_fd_lowest min v(xcol.xseg0.xpix31_fd) from=25.80u to=25.95u
meas tran full_drain avg i(v.xpd31.vsense) from=25.66u to=25.79u
meas tran full_cds find cds at=26.35u
let full_held_e = 1e4*full_held
let full_left_e = 1e4*full_left
let full_read_mv = 1000*(full_cds - zero_cds)
let drain_1ms_e = 1e-3*full_drain/1.602e-19
echo "full_held_e = $&full_held_e"
echo "full_left_e = $&full_left_e"
echo "full_pd_before_v = $&full_pd_before"
echo "full_pd_after_v = $&full_pd_after"
echo "full_fd_lowest_v = $&full_fd_lowest"
echo "full_read_mv = $&full_read_mv"
echo "drain_1ms_e = $&drain_1ms_e"

* the row: electrons left of the charge, the worse of 12,000 e- and the full well
let bright_pct = 100*abs(bright_left_e)/12000
let full_pct = 100*abs(full_left_e)/full_held_e
let pd_left_pct = 0.5*(bright_pct + full_pct + abs(bright_pct - full_pct))
echo "pd_left_pct = $&pd_left_pct"
.endc
.end
