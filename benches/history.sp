altseg history: the same charges read after dark, bright and saturated rows, and after a saturated read of their own

.include $ROOT/cells/segment.spice
.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/segment_off.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp
.include $ROOT/benches/lib/one_segment.sp
.include $ROOT/benches/lib/row_phases.sp

.param nb=12000 ns=30000 t0=43.4u
.csparam supply={vdd}

Vsup vsup 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd_logic})

* rows in pairs: pixel 30 read and pixel 31 shuttered in row A, pixel 31 read in row B
Xphases in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_clamp row_phases t0={t0} pairs=13

* photodiodes, each charge collected in the 100 ns before 150 ns ahead of its row
Xpd30 pd30 0 ppd ne=0
Xpd31 pd31 0 ppd ne=0
Iq30 pd30 0 pwl(0 0
+ 26.25u 0 26.251u {nb*1.602e-19/99n} 26.349u {nb*1.602e-19/99n} 26.35u 0
+ 28.25u 0 28.251u {ns*1.602e-19/99n} 28.349u {ns*1.602e-19/99n} 28.35u 0
+ 34.25u 0 34.251u {nb*1.602e-19/99n} 34.349u {nb*1.602e-19/99n} 34.35u 0
+ 36.25u 0 36.251u {ns*1.602e-19/99n} 36.349u {ns*1.602e-19/99n} 36.35u 0
+ )
Iq31 pd31 0 pwl(0 0
+ 31.25u 0 31.251u {ns*1.602e-19/99n} 31.349u {ns*1.602e-19/99n} 31.35u 0
+ 33.25u 0 33.251u {nb*1.602e-19/99n} 33.349u {nb*1.602e-19/99n} 33.35u 0
+ 35.25u 0 35.251u {nb*1.602e-19/99n} 35.349u {nb*1.602e-19/99n} 35.35u 0
+ 37.25u 0 37.251u {nb*1.602e-19/99n} 37.349u {nb*1.602e-19/99n} 37.35u 0
+ 39.25u 0 39.251u {nb*1.602e-19/99n} 39.349u {nb*1.602e-19/99n} 39.35u 0
+ 41.25u 0 41.251u {ns*1.602e-19/99n} 41.349u {ns*1.602e-19/99n} 41.35u 0
+ )

Xcol in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_clamp pd30 pd31 outr outs near vsup vddl one_segment

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outr) v(outs) v(xcol.xseg0.xpix31.fd)

.control
set num_threads=1
tran 0.5n 44.4u 0 10n
let cds = v(outr) - v(outs)
meas tran read1 find cds at=26.35u
meas tran fd1 find v(xcol.xseg0.xpix31.fd) at=25.79u
meas tran read2 find cds at=28.35u
meas tran fd2 find v(xcol.xseg0.xpix31.fd) at=27.79u
meas tran read3 find cds at=30.35u
meas tran fd3 find v(xcol.xseg0.xpix31.fd) at=29.79u
meas tran read4 find cds at=32.35u
meas tran fd4 find v(xcol.xseg0.xpix31.fd) at=31.79u
meas tran read5 find cds at=34.35u
meas tran fd5 find v(xcol.xseg0.xpix31.fd) at=33.79u
meas tran read6 find cds at=36.35u
meas tran fd6 find v(xcol.xseg0.xpix31.fd) at=35.79u
meas tran read7 find cds at=38.35u
meas tran fd7 find v(xcol.xseg0.xpix31.fd) at=37.79u
meas tran read8 find cds at=40.35u
meas tran fd8 find v(xcol.xseg0.xpix31.fd) at=39.79u
meas tran read9 find cds at=42.35u
meas tran fd9 find v(xcol.xseg0.xpix31.fd) at=41.79u
meas tran read10 find cds at=44.35u
meas tran fd10 find v(xcol.xseg0.xpix31.fd) at=43.79u
rusage time
.endc
.end
