altseg read noise at the signal phase: an estimate from .noise plus kT/C

.include $ROOT/cells/segment.spice
.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/wires.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/segment_off.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp
.include $ROOT/benches/lib/one_segment.sp
.include $ROOT/benches/lib/row_phases.sp

.param t0=12.4u ne=0 fd_hold=2.6 rhold=1e15 signal=0
.csparam start={t0}

* dc values are the signal phase, for .op and .noise
Vsup vsup 0 dc {vdd} pwl(0 0 100n {vdd})
Vddl vddl 0 dc {vdd_logic} pwl(0 0 100n {vdd_logic})

* row phases: pixel 30 read in row A, pixel 31 read in row B from t0
Xphases in_rst30 in_tx30 in_sel30 in_rst in_tx p_sel p_seg in_shr p_shs p_en in_rd in_txb in_clamp row_phases t0={t0} pairs=2

* signal-phase levels
* The phase sources hold their first value, 0 V, in .op. These add the signal phase's high
* inputs (SEL, SEG, SHS, EN) for .op and .noise only, and are 0 V through the transients.
Vop_sel in_sel p_sel dc {signal*vdd_logic}
Vop_seg in_seg p_seg dc {signal*vdd_logic}
Vop_shs in_shs p_shs dc {signal*vdd_logic}
Vop_en in_en p_en dc {signal*vdd_logic}

Xpd30 pd30 0 ppd ne=0
Xpd pd 0 ppd ne={ne} tstart={t0+250n} tlen=100n
Xcol in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp pd30 pd outr outs near vsup vddl one_segment

* FD held at its signal-phase level for the operating point
* The operating point converges at every corner only with ngspice's own gmin of 1e-12 on
* FD's two junctions, so the hold must be 1 Gohm to keep FD within a few mV. With C_FD that
* puts the corner near 64 kHz, where the CDS weighting is 0.04. Its own noise is left out.
* The transients run with the hold open (1e15 ohm) so that FD floats as in the pixel.
Rhold_fd xcol.xseg0.xpix31_fd hold_fd {rhold}
Vhold_fd hold_fd 0 {fd_hold}

* probes across the on switches: their noise, scaled to 4kT/R_on, stands in for the switches
* Nets inside the segment carry the extracted names.
Rprobe_sel xcol.xseg0.xpix31_sfs xcol.xseg0.lbus 1G
Rprobe_seg xcol.xseg0.lbus xcol.g0 1G

* probes across the level shifters' fully-on output NMOS (OUT low, or OUTB low), whose kit noise is nan
* Each row line carries one pixel's gate and 7 um of wire, the column's share of its row.
Rprobe_rst30 xcol.w_rst30 0 1G
Rprobe_tx30 xcol.w_tx30 0 1G
Rprobe_sel30 xcol.w_sel30 0 1G
Rprobe_rst31 xcol.w_rst 0 1G
Rprobe_tx31 xcol.w_tx 0 1G
Rprobe_shr xcol.shr 0 1G
Rprobe_rd xcol.rd 0 1G
Rprobe_clamp xcol.clamp 0 1G
Rprobe_selb xcol.nc_sel 0 1G
Rprobe_segb xcol.nc_seg 0 1G
Rprobe_shsb xcol.shsb 0 1G
Rprobe_enb xcol.enb 0 1G

* hold capacitance at OUTR, read in .ac
Itest 0 outr dc 0 ac 0

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outr) v(outs) v(near) v(xcol.xseg0.xpix31_fd) v(xpd.xwell.charge)
+ v(xcol.xseg0.xpix31_sfs) v(xcol.xseg0.lbus) v(xcol.g0) i(v.xcol.vsink)

.control
set num_threads=1

* conversion gain from a dark and a 2,000 e- read
let stop = start + 970n
let sample = start + 950n
let signal_phase = start + 860n
set stop = "$&stop"
set sample = "$&sample"
set signal_phase = "$&signal_phase"
tran 0.5n $stop 0 10n
set wire_instance = xcol.xwire
set wire_name = bus_wire
source $ROOT/benches/lib/wire_report.ngs
let cds = v(outr) - v(outs)
meas tran dark find cds at=$sample
meas tran fd_level find v(xcol.xseg0.xpix31_fd) at=$signal_phase
meas tran bus_level find v(near) at=$signal_phase
set fd_level = "$&fd_level"
set bus_level = "$&bus_level"
set dark = "$&dark"
alterparam ne=2000
reset
tran 0.5n $stop 0 10n
let cds = v(outr) - v(outs)
meas tran bright find cds at=$sample
let gain = 1e6*(bright - $dark)/2000
set gain = "$&gain"
echo "gain_uv_per_e = $&gain"
* electrons left in the photodiode after the bright read's TX, 1 V for 10,000 e-
let after_tx = start + 550n
meas tran bright_left find v(xpd.xwell.charge) at=$&after_tx
let bright_left_e = 1e4*bright_left
echo "bright_left_e = $&bright_left_e"

* operating point of the dark signal phase, FD held at its transient level
alterparam ne=0
alterparam signal=1
alterparam fd_hold=$fd_level
alterparam rhold=1e9
reset
option gmin=1e-12
op
let fd_error = abs(v(xcol.xseg0.xpix31_fd) - $fd_level)
let bus_error = abs(v(near) - $bus_level)
let op_check_mv = 1000*(fd_error + bus_error + abs(fd_error - bus_error))/2
echo "op_check_mv = $&op_check_mv"
* The two switches of the read path are drawn, and the extracted segment numbers its devices
* anew, so their on-resistance is the drop across each over the sink's current that they carry.
* In triode the channel's thermal noise is 4kT g_d0, and V/I = 1/(g_d0 (1 - Vds/(2 Vov))): with a
* drop of tens of mV against about 1 V of overdrive, V/I is within about 2% of 1/g_d0.
let i_read = i(v.xcol.vsink)
let ron_sel = (v(xcol.xseg0.xpix31_sfs) - v(xcol.xseg0.lbus))/i_read
let ron_seg = (v(xcol.xseg0.lbus) - v(xcol.g0))/i_read
let i_read_ua = 1e6*i_read
echo "i_read_ua = $&i_read_ua"
set ron_sel = "$&ron_sel"
set ron_seg = "$&ron_seg"
echo "ron_sel_ohm = $&ron_sel"
echo "ron_seg_ohm = $&ron_seg"
echo "gain_uv_per_e $gain" > noise_values.txt
foreach line rst30 sel30 rst shr rd clamp
  let ron = 1/@m.xcol.xl_{$line}.xno.msky130_fd_pr__nfet_g5v0d10v5[gds]
  echo "ron_ls_{$line} $&ron" >> noise_values.txt
end
* TX's row driver holds its line low through its own pull-down
foreach line tx30 tx
  let ron = 1/@m.xcol.xt_{$line}.xn.msky130_fd_pr__nfet_g5v0d10v5[gds]
  echo "ron_ls_{$line} $&ron" >> noise_values.txt
end
foreach line sel seg shs en
  let ron = 1/@m.xcol.xl_{$line}.xnob.msky130_fd_pr__nfet_g5v0d10v5[gds]
  echo "ron_ls_{$line}b $&ron" >> noise_values.txt
end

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
echo "ron_sel $ron_sel" >> noise_values.txt
echo "ron_seg $ron_seg" >> noise_values.txt
echo "c_hold $c_hold" >> noise_values.txt
.endc
.end
