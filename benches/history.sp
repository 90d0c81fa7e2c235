altseg history: the same charges read after dark, bright and saturated rows, and from pixels that were refilled at their shutter

.include $ROOT/cells/segment.spice
.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/wires.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/segment_off.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp
.include $ROOT/benches/lib/one_segment.sp
.include $ROOT/benches/lib/row_phases.sp

.param nb=12000 ns=30000 t0=43.4u

Vsup vsup 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd_logic})

* rows in pairs: pixel 30 read in row A, pixel 31 in row B, each shuttered at the start of the row before
Xphases in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp row_phases t0={t0} pairs=13

* photodiodes
* A read's charge is collected from 150 to 250 ns into its row. Pairs 1 to 3 read 0 e- and pairs 5 to 7
* read 12,000 e- after a dark, a 12,000 e- and a saturated row; pairs 4 and 8 read the same after 12,000 e-
* collected 600 to 700 ns into the row before the shutter, which refills FD; pair 10 reads 0 e- after a saturated read.
Xpd30 pd30 light30 0 ppd_light
Xpd31 pd31 light31 0 ppd_light
Iq30 light30 0 pwl(0 0
+ 26.55u 0 26.551u {nb*1.602e-19/99n} 26.649u {nb*1.602e-19/99n} 26.65u 0
+ 28.55u 0 28.551u {ns*1.602e-19/99n} 28.649u {ns*1.602e-19/99n} 28.65u 0
+ 34.55u 0 34.551u {nb*1.602e-19/99n} 34.649u {nb*1.602e-19/99n} 34.65u 0
+ 36.55u 0 36.551u {ns*1.602e-19/99n} 36.649u {ns*1.602e-19/99n} 36.65u 0
+ )
Iq31 light31 0 pwl(0 0
+ 30.00u 0 30.001u {nb*1.602e-19/99n} 30.099u {nb*1.602e-19/99n} 30.10u 0
+ 33.55u 0 33.551u {nb*1.602e-19/99n} 33.649u {nb*1.602e-19/99n} 33.65u 0
+ 35.55u 0 35.551u {nb*1.602e-19/99n} 35.649u {nb*1.602e-19/99n} 35.65u 0
+ 37.55u 0 37.551u {nb*1.602e-19/99n} 37.649u {nb*1.602e-19/99n} 37.65u 0
+ 38.00u 0 38.001u {nb*1.602e-19/99n} 38.099u {nb*1.602e-19/99n} 38.10u 0
+ 39.55u 0 39.551u {nb*1.602e-19/99n} 39.649u {nb*1.602e-19/99n} 39.65u 0
+ 41.55u 0 41.551u {ns*1.602e-19/99n} 41.649u {ns*1.602e-19/99n} 41.65u 0
+ )

Xcol in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp pd30 pd31 outr outs near vsup vddl one_segment

* The soft reset ends in subthreshold, where the time step's error stays in FD. With reltol 1e-4
* the 12,000 e- reads after a dark and after a bright row differed by 1.2 mV, with 1e-5 by 0.4 mV,
* and the read itself moved 12 mV between the two (scratch copy of this deck, tt, extracted).
.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outr) v(outs) v(xcol.xseg0.xpix31_fd) v(xpd31.charge)

.control
set num_threads=1
tran 0.5n 44.4u 0 10n
set wire_instance = xcol.xwire
set wire_name = bus_wire
source $ROOT/benches/lib/wire_report.ngs
let cds = v(outr) - v(outs)

* each judged read of pixel 31, and FD at its reset sample
meas tran read1 find cds at=26.35u
meas tran fd1 find v(xcol.xseg0.xpix31_fd) at=25.79u
meas tran read2 find cds at=28.35u
meas tran fd2 find v(xcol.xseg0.xpix31_fd) at=27.79u
meas tran read3 find cds at=30.35u
meas tran fd3 find v(xcol.xseg0.xpix31_fd) at=29.79u
meas tran read4 find cds at=32.35u
meas tran fd4 find v(xcol.xseg0.xpix31_fd) at=31.79u
meas tran read5 find cds at=34.35u
meas tran fd5 find v(xcol.xseg0.xpix31_fd) at=33.79u
meas tran read6 find cds at=36.35u
meas tran fd6 find v(xcol.xseg0.xpix31_fd) at=35.79u
meas tran read7 find cds at=38.35u
meas tran fd7 find v(xcol.xseg0.xpix31_fd) at=37.79u
meas tran read8 find cds at=40.35u
meas tran fd8 find v(xcol.xseg0.xpix31_fd) at=39.79u
meas tran read9 find cds at=42.35u
meas tran fd9 find v(xcol.xseg0.xpix31_fd) at=41.79u
meas tran read10 find cds at=44.35u
meas tran fd10 find v(xcol.xseg0.xpix31_fd) at=43.79u

* electrons left in the photodiode after each judged read's TX, 1 V for 10,000 e-; the largest is
* taken over the reads of 0 and 12,000 e-
meas tran left1 find v(xpd31.charge) at=25.95u
meas tran left2 find v(xpd31.charge) at=27.95u
meas tran left3 find v(xpd31.charge) at=29.95u
meas tran left4 find v(xpd31.charge) at=31.95u
meas tran left5 find v(xpd31.charge) at=33.95u
meas tran left6 find v(xpd31.charge) at=35.95u
meas tran left7 find v(xpd31.charge) at=37.95u
meas tran left8 find v(xpd31.charge) at=39.95u
meas tran left9 find v(xpd31.charge) at=41.95u
meas tran left10 find v(xpd31.charge) at=43.95u

* the largest difference between reads of the same charge
let dark_reads = vector(4)
let dark_reads[0] = read1
let dark_reads[1] = read2
let dark_reads[2] = read3
let dark_reads[3] = read4
let bright_reads = vector(4)
let bright_reads[0] = read5
let bright_reads[1] = read6
let bright_reads[2] = read7
let bright_reads[3] = read8
let fd_levels = vector(8)
let fd_levels[0] = fd1
let fd_levels[1] = fd2
let fd_levels[2] = fd3
let fd_levels[3] = fd4
let fd_levels[4] = fd5
let fd_levels[5] = fd6
let fd_levels[6] = fd7
let fd_levels[7] = fd8
let lag_dark_mv = 1000*(vecmax(dark_reads) - vecmin(dark_reads))
let lag_bright_mv = 1000*(vecmax(bright_reads) - vecmin(bright_reads))
let lag_mv = 0.5*(lag_dark_mv + lag_bright_mv + abs(lag_dark_mv - lag_bright_mv))
let fd_spread_mv = 1000*(vecmax(fd_levels) - vecmin(fd_levels))

* the photodiode's own lag after a saturated read, printed apart
let lag_saturated_mv = 1000*(read10 - read1)
echo "lag_dark_mv = $&lag_dark_mv"
echo "lag_bright_mv = $&lag_bright_mv"
echo "lag_mv = $&lag_mv"
echo "fd_spread_mv = $&fd_spread_mv"
echo "lag_saturated_mv = $&lag_saturated_mv"
let left_reads = vector(9)
let left_reads[0] = 1e4*left1
let left_reads[1] = 1e4*left2
let left_reads[2] = 1e4*left3
let left_reads[3] = 1e4*left4
let left_reads[4] = 1e4*left5
let left_reads[5] = 1e4*left6
let left_reads[6] = 1e4*left7
let left_reads[7] = 1e4*left8
let left_reads[8] = 1e4*left10
let left_max_e = vecmax(abs(left_reads))
let left_bright_e = 1e4*left5
let left_saturated_e = 1e4*left9
echo "left_bright_e = $&left_bright_e"
echo "left_saturated_e = $&left_saturated_e"
echo "left_max_e = $&left_max_e"
.endc
.end
