altseg read noise at the signal phase: an estimate from .noise plus kT/C

.include $ROOT/cells/segment.spice
.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/segment_off.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp
.include $ROOT/benches/lib/one_segment.sp

.param t0=24.4u ne=0 fd_hold=2.6 rhold=1e15

* dc values are the signal phase, for .op and .noise
Vsup vsup 0 dc {vdd} pwl(0 0 100n {vdd})
Vddl vddl 0 dc {vdd_logic} pwl(0 0 100n {vdd_logic})
Vrst in_rst 0 dc 0 pwl(0 0 100n {vdd_logic} {t0+60n} {vdd_logic} {t0+61n} 0)
Vtx in_tx 0 dc 0 pwl(0 0 {t0-250n} 0 {t0-249n} {vdd_logic} {t0-170n} {vdd_logic} {t0-169n} 0
+ {t0+400n} 0 {t0+401n} {vdd_logic} {t0+480n} {vdd_logic} {t0+481n} 0)
Vsel in_sel 0 dc {vdd_logic} pwl(0 0 {t0} 0 {t0+1n} {vdd_logic})
Vseg in_seg 0 dc {vdd_logic} pwl(0 0 {t0} 0 {t0+1n} {vdd_logic})
Vshr in_shr 0 dc 0 pwl(0 0 {t0} 0 {t0+1n} {vdd_logic} {t0+400n} {vdd_logic} {t0+401n} 0)
Vshs in_shs 0 dc {vdd_logic} pwl(0 0 {t0+410n} 0 {t0+411n} {vdd_logic} {t0+880n} {vdd_logic} {t0+881n} 0)
Ven in_en 0 dc {vdd_logic} pwl(0 0 {t0} 0 {t0+1n} {vdd_logic} {t0+890n} {vdd_logic} {t0+891n} 0)

Xpd pd 0 ppd ne={ne} tstart={t0-150n} tlen=100n
Xcol in_rst in_tx in_sel in_seg in_shr in_shs in_en pd outr outs near vsup vddl one_segment

* FD held at its signal-phase level for the operating point
* The operating point converges at every corner only with ngspice's own gmin of 1e-12 on
* FD's two junctions, so the hold must be 1 Gohm to keep FD within a few mV. With C_FD that
* puts the corner near 64 kHz, where the CDS weighting is 0.04. Its own noise is left out.
* The transients run with the hold open (1e15 ohm) so that FD floats as in the pixel.
Rhold_fd xcol.xseg0.xpix31.fd hold_fd {rhold}
Vhold_fd hold_fd 0 {fd_hold}

* probes across the on switches: their noise, scaled to 4kT/R_on, stands in for the switches
Rprobe_sel xcol.xseg0.xpix31.sfs xcol.xseg0.lbus 1G
Rprobe_seg xcol.xseg0.lbus xcol.g0 1G

* hold capacitance at OUTR, read in .ac
Itest 0 outr dc 0 ac 0

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outr) v(outs) v(near) v(xcol.xseg0.xpix31.fd)

.control
set num_threads=1

* conversion gain from a dark and a 2,000 e- read
tran 0.5n 25.37u 0 10n
let cds = v(outr) - v(outs)
meas tran dark find cds at=25.35u
meas tran fd_level find v(xcol.xseg0.xpix31.fd) at=25.26u
meas tran bus_level find v(near) at=25.26u
set fd_level = "$&fd_level"
set bus_level = "$&bus_level"
set dark = "$&dark"
alterparam ne=2000
reset
tran 0.5n 25.37u 0 10n
let cds = v(outr) - v(outs)
meas tran bright find cds at=25.35u
let gain = 1e6*(bright - $dark)/2000
set gain = "$&gain"
echo "gain_uv_per_e = $&gain"

* operating point of the dark signal phase, FD held at its transient level
alterparam ne=0
alterparam fd_hold=$fd_level
alterparam rhold=1e9
reset
option gmin=1e-12
op
let fd_error = abs(v(xcol.xseg0.xpix31.fd) - $fd_level)
let bus_error = abs(v(near) - $bus_level)
let op_check_mv = 1000*(fd_error + bus_error + abs(fd_error - bus_error))/2
echo "op_check_mv = $&op_check_mv"
let ron_sel = 1/@m.xcol.xseg0.xpix31.xsel.msky130_fd_pr__nfet_g5v0d10v5[gds]
let ron_seg = 1/@m.xcol.xseg0.xpix0.xsw.msky130_fd_pr__nfet_g5v0d10v5[gds]
set ron_sel = "$&ron_sel"
set ron_seg = "$&ron_seg"
echo "ron_sel_ohm = $&ron_sel"
echo "ron_seg_ohm = $&ron_seg"

* hold capacitance
alter @itest[acmag]=1
ac lin 1 1meg 1meg
let c_hold = 1/(2*pi*1e6*mag(v(outr)))
set c_hold = "$&c_hold"
let c_hold_ff = 1e15*c_hold
echo "c_hold_ff = $&c_hold_ff"
alter @itest[acmag]=0

* output noise at the tracking hold node
save all
noise v(outs) itest dec 20 1 10g 1
setplot previous
set filetype=ascii
write noise_spectra.raw
echo "gain_uv_per_e $gain" > noise_values.txt
echo "ron_sel $ron_sel" >> noise_values.txt
echo "ron_seg $ron_seg" >> noise_values.txt
echo "c_hold $c_hold" >> noise_values.txt
.endc
.end
