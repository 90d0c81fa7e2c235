altseg sink: single and periodic wake against the held-on current, and disabled leakage

.include $ROOT/benches/lib/wires.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/ibias.sp

* VG filter of the sink (Rf 10 x w 0.35 l 100, Cf 28 x 5.5 x 5.5), at this corner's sheet values
.param rf_ohm = {10*(sw_sky130_fd_pr__res_high_po_rs*100.247/0.32615 + 345.8*sw_poly_head_res/0.48195)}
.param cf_farad = {28*sw_cap_mim_ca*(5.5 + 1e6*sw_cap_mim_dw)*(5.5 + 1e6*sw_cap_mim_dw)}

* EN input: a pulse of 890 ns every 1 us from twake, rows times, after 30 us off (more than ten
* filter time constants at every corner). The held run ramps it up with the supply instead.
* The bus end G0 steps from 1 V to vdd at tstep, 200 ns after the single wake's EN falls.
.param twake=30u rows=1 ten=30u tedge=1n width=889n period=1u tstep=31.09u
.csparam vdd_now={vdd}
.csparam twake_now={twake}
.csparam rf_now={rf_ohm}
.csparam cf_now={cf_farad}
Vdd vsup 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd_logic})
Ven in_en 0 pulse(0 {vdd_logic} {ten} {tedge} 1n {width} {period} {rows})
Vbus g0 0 pwl(0 0 100n 1 {tstep} 1 {tstep+10n} {vdd})

* EN path: 1.8 V driver and level shifter
Xd_en in_en l_en vddl 0 driver18
Xl_en l_en en enb vddl vsup 0 level_shifter

* bus wire, sink at the near end
Xwire g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 near bus_wire
Vsense near out 0
Xbias ibias vsup 0 ibias
Xsink out ibias en enb vsup 0 sink

.save i(vsense) v(en) v(near) v(xsink.vg)

* Trapezoidal integration rings by a few nA after the bus step, more than the leakage read.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let v_half = vdd_now/2

* single wake: EN low since the supply ramp, one row, then the bus at vdd for the leakage
tran 1n 32.99u 0 5n
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(en)=$&v_half rise=1 td=29u
meas tran t_fall when v(en)=$&v_half fall=1 td=29u
let single_ok = t_rise gt twake_now and t_rise lt (twake_now + 20n)
let single_ok = single_ok and t_fall gt (t_rise + 880n) and t_fall lt (t_rise + 900n)
set single_ok = "$&single_ok"
if $single_ok
  let t_wake = t_rise + 100n
  let t_leak = t_fall + 2u
  meas tran i_wake find i(vsense) at=$&t_wake
  meas tran i_leak find i(vsense) at=$&t_leak
  meas tran v_leak find v(near) at=$&t_leak
  let bus_ok = v_leak gt (vdd_now - 0.01)
  set bus_ok = "$&bus_ok"
  set i_wake = "$&i_wake"
  set i_leak = "$&i_leak"

  * datasheet record of the wake
  setplot new
  let time = tran1.t_rise - 100n + 1n*vector(981)
  settype time time
  setscale time
  let i_sink = interpolate(tran1.vsense#branch)
  let v_en = interpolate(tran1.en)
  wrdata sink_wake.txt i_sink v_en
  setplot tran1
else
  set bus_ok = 0
end

* 36 rows back to back after the same 30 us off; each row's EN edges must be where the
* timeline puts them, 890 ns apart
alterparam rows=36
alterparam tstep=1
reset
tran 1n 65.95u 0 5n
let i_rows = vector(36)
let vg_rows = vector(36)
let rows_ok = 1
let k = 1
while k le 36
  let t_on = -1
  let t_off = -1
  meas tran t_on when v(en)=$&v_half rise=$&k td=29u
  meas tran t_off when v(en)=$&v_half fall=$&k td=29u
  let t_row = twake_now + (k - 1)*1u
  if t_on lt t_row or t_on gt (t_row + 20n) or t_off lt (t_on + 880n) or t_off gt (t_on + 900n)
    let rows_ok = 0
    break
  end
  let t_sample = t_on + 100n
  meas tran i_row find i(vsense) at=$&t_sample
  meas tran vg_row find v(xsink.vg) at=$&t_sample
  let i_rows[k-1] = i_row
  let vg_rows[k-1] = vg_row
  if k eq 1
    let t_first = t_on
  end
  let k = k + 1
end
set rows_ok = "$&rows_ok"
if $rows_ok
  let t_before = t_first - 10n
  let t_settled = t_first + 100n
  meas tran vg_rest find v(xsink.vg) at=$&t_before
  meas tran vg_high max v(xsink.vg) from=$&t_first to=$&t_settled
  meas tran vg_low min v(xsink.vg) from=$&t_first to=$&t_settled
  let vg_periodic = vg_rows[35]
  let vg_first_mv = 1000*(vg_rows[0] - vg_periodic)
  let vg_row5_mv = 1000*(vg_rows[4] - vg_periodic)
  let vg_peak_mv = 1000*(vg_high - vg_rest)
  if vg_rest - vg_low gt vg_high - vg_rest
    let vg_peak_mv = 1000*(vg_low - vg_rest)
  end

  * recovery: the first row whose VG at 100 ns is within 10% of the first row's offset
  * from the periodic level, or within 10 uV (a few times the scatter between periodic rows)
  let band = 0.1*abs(vg_rows[0] - vg_periodic)
  if band lt 10u
    let band = 10u
  end
  let k = 1
  while abs(vg_rows[k-1] - vg_periodic) gt band
    let k = k + 1
  end
  let vg_recover_us = k - 1
  set vg_first_mv = "$&vg_first_mv"
  set vg_row5_mv = "$&vg_row5_mv"
  set vg_peak_mv = "$&vg_peak_mv"
  set vg_recover_us = "$&vg_recover_us"
  let i_periodic = vector(6)
  let k = 0
  while k lt 6
    let i_periodic[k] = i_rows[30 + k]
    let k = k + 1
  end
end

* held on: EN input ramps up with the supplies and stays high, read at the end
alterparam ten=0
alterparam tedge=100n
alterparam width=1
alterparam period=2
alterparam rows=1
reset
tran 1n 30u 0 5n
let en_low = -1
let i_final = 0
meas tran en_low min v(en) from=1u to=30u
meas tran i_final find i(vsense) at=30u
let held_ok = en_low gt (0.9*vdd_now) and i_final gt 1u
set held_ok = "$&held_ok"

* datasheet record of the held-on current
if $held_ok
  setplot new
  let time = 29u + 1n*vector(1001)
  settype time time
  setscale time
  let i_sink = interpolate(tran3.vsense#branch)
  let v_en = interpolate(tran3.en)
  wrdata sink_held.txt i_sink v_en
  setplot tran3
end

if $single_ok and $bus_ok and $rows_ok and $held_ok
  let wake_single_pct = 100*abs($i_wake - i_final)/i_final
  let wake_periodic_pct = 100*vecmax(abs(tran2.i_periodic - i_final))/i_final
  let wake_pct = wake_single_pct
  if wake_periodic_pct gt wake_single_pct
    let wake_pct = wake_periodic_pct
  end
  let wake_ua = 1e6*$i_wake
  let final_ua = 1e6*i_final
  let leak_na = 1e9*abs($i_leak)
  let vg_tau_us = 1e6*rf_now*cf_now
  echo "wake_pct = $&wake_pct"
  echo "wake_single_pct = $&wake_single_pct"
  echo "wake_periodic_pct = $&wake_periodic_pct"
  echo "wake_ua = $&wake_ua"
  echo "final_ua = $&final_ua"
  echo "leak_na = $&leak_na"
  echo "vg_tau_us = $&vg_tau_us"
  echo "vg_peak_mv = $vg_peak_mv"
  echo "vg_first_mv = $vg_first_mv"
  echo "vg_row5_mv = $vg_row5_mv"
  echo "vg_recover_us = $vg_recover_us"
else
  echo "sink bench: an expected event is missing, no figures"
  echo "single wake $single_ok, bus step $bus_ok, 36 rows $rows_ok, held on $held_ok"
end
.endc
.end
