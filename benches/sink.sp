altseg sink: wake-up against the settled current, and disabled leakage

.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/ibias.sp

* VG filter of the sink (Rf w 0.35 l 1000, Cf 30 x 30), at this corner's sheet values
.param rf_ohm = {sw_sky130_fd_pr__res_high_po_rs*1000.247/0.32615 + 345.8*sw_poly_head_res/0.48195}
.param cf_farad = {sw_cap_mim_ca*30*30}

* EN rises at twake, after 30 us off (more than 10 filter time constants at every corner).
* The bus end G0 steps from 1 V to vdd 200 ns after EN falls, for the leakage reading.
.param twake=30u hold=0
.csparam vdd_now={vdd}
.csparam rf_now={rf_ohm}
.csparam cf_now={cf_farad}
Vdd vdd 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd_logic})
Ven in_en 0 pwl(0 0 100n {hold*vdd_logic} {twake} {hold*vdd_logic} {twake+1n} {vdd_logic}
+ {twake+890n} {vdd_logic} {twake+891n} {hold*vdd_logic})
Vbus g0 0 pwl(0 0 100n 1 {twake+1090n} 1 {twake+1100n} {vdd})

* EN path: 1.8 V driver and level shifter
Xd_en in_en l_en vddl 0 driver18
Xl_en l_en en enb vddl vdd 0 level_shifter

* bus wire, sink at the near end
Xwire g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 near bus_wire
Vsense near out 0
Xbias ibias vdd 0 ibias
Xsink out ibias en enb vdd 0 sink

.save i(vsense) v(en) v(near)

* Trapezoidal integration rings by a few nA after the bus step, more than the leakage read.
.options method=gear

.control
set num_threads=1

* wake run: EN low since the supply ramp
tran 1n 32.99u 0 5n
let v_half = vdd_now/2
meas tran t_rise when v(en)=$&v_half rise=1 td=29u
meas tran t_fall when v(en)=$&v_half fall=1 td=29u
let t_wake = t_rise + 100n
let t_leak = t_fall + 2u
meas tran i_wake find i(vsense) at=$&t_wake
meas tran i_leak find i(vsense) at=$&t_leak
meas tran v_leak find v(near) at=$&t_leak
let rise_ok = t_rise gt 30u and t_rise lt 30.02u
let fall_ok = t_fall gt 30.89u and t_fall lt 30.91u
let bus_ok = v_leak gt vdd_now - 0.01

* final run: EN input high from the start, read at the end
alterparam hold=1
reset
tran 1n 30u 0 5n
meas tran en_low min v(en) from=1u to=30u
meas tran i_final find i(vsense) at=30u
let held_ok = en_low gt 0.9*vdd_now

if tran1.rise_ok and tran1.fall_ok and tran1.bus_ok and held_ok
  let wake_pct = 100*abs(tran1.i_wake - i_final)/i_final
  let wake_ua = 1e6*tran1.i_wake
  let final_ua = 1e6*i_final
  let leak_na = 1e9*abs(tran1.i_leak)
  let vg_tau_us = 1e6*rf_now*cf_now
  print wake_pct wake_ua final_ua leak_na vg_tau_us
else
  echo "sink bench: an expected event is missing, no figures"
  print tran1.rise_ok tran1.fall_ok tran1.bus_ok held_ok
end
.endc
.end
