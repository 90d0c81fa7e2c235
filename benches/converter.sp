altseg converter case: a sampling switch with 100 fF, reset before each conversion, behind OUTR and OUTS

.include $ROOT/benches/lib/driver.sp

* Rows of 1 us from t0: dark, bright, dark. The CDS sees an ideal bus at the column's levels,
* because both of its switches are open through the conversion window (880 to 1,000 ns), so the
* bus plays no part in the kickback. The bright step is the 12,000 e- read, about 0.6 V at the bus.
.param t0=2u vbus=1.45 step=0.6 vreset=1.2
.csparam start={t0}

Vsup vsup 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd_logic})

* bus: the reset level to 480 ns, the signal level from 400 to 480 ns on, back at 1,000 ns
Vbus bus 0 pwl(0 {vbus} {t0+1u+400n} {vbus} {t0+1u+480n} {vbus-step} {t0+2u} {vbus-step} {t0+2u+20n} {vbus})

* column phases from the row timeline
Vshr in_shr 0 pulse(0 {vdd_logic} {t0-1u} 1n 1n 369n 1u 5)
Vshs in_shs 0 pulse(0 {vdd_logic} {t0-1u+490n} 1n 1n 389n 1u 5)
Xd_shr in_shr l_shr vddl 0 driver18
Xd_shs in_shs l_shs vddl 0 driver18
Xl_shr l_shr shr shrb vddl vsup 0 level_shifter
Xl_shs l_shs shs shsb vddl vsup 0 level_shifter
Xcds bus shr shrb shs shsb outr outs 0 cds

* converter's phases, 3.3 V: its capacitors reset from 885 to 895 ns, sampled from 900 to 990 ns
Vrstc rstc 0 pulse(0 {vdd} {t0-1u+885n} 1n 1n 9n 1u 5)
Vsmp smp 0 pulse(0 {vdd} {t0-1u+900n} 1n 1n 89n 1u 5)
Vsmpb smpb 0 pulse({vdd} 0 {t0-1u+900n} 1n 1n 89n 1u 5)
Vlevel level 0 {vreset}

* sampling switch and capacitor, each side
* CMOS switch W 2u and 4u: 1 kohm or less over 0.6 to 1.8 V, settled to 0.1 mV within 90 ns into
* 400 fF. 100 fF as two MIM units that fit the 7 um pitch, as the fixed load of the judged benches.
Xnr outr smp cr 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpr outr smpb cr vsup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrr cr rstc level 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcr1 cr 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
Xcr2 cr 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
Xns outs smp cs 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xps outs smpb cs vsup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrs cs rstc level 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcs1 cs 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275
Xcs2 cs 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275

.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15
.save v(outr) v(outs) v(cr) v(cs)

.control
set num_threads=1
tran 0.2n 5.1u 0 5n
let cds = v(outr) - v(outs)
let held = v(cr) - v(cs)
let kick_r = 0
let kick_s = 0
let kick_cds = 0
let gain_low = 0
let carry = 0

* rows 0 to 2 from t0: OUTR and OUTS before the sampler closes and at its end
foreach row 0 1 2
  let row_start = start + $row*1u
  let t_before = row_start + 895n
  let t_after = row_start + 985n
  let r0 = -1
  let r1 = -1
  let s0 = -1
  let s1 = -1
  let c1 = -1
  meas tran r0 find v(outr) at=$&t_before
  meas tran r1 find v(outr) at=$&t_after
  meas tran s0 find v(outs) at=$&t_before
  meas tran s1 find v(outs) at=$&t_after
  meas tran c1 find held at=$&t_after
  if r0 lt 0 or r1 lt 0 or s0 lt 0 or s1 lt 0
    echo "converter bench: a level of row $row is missing"
    let carry = 1e9
  end
  let k = 1000*abs(r1 - r0)
  let kick_r = 0.5*(kick_r + k + abs(kick_r - k))
  let k = 1000*abs(s1 - s0)
  let kick_s = 0.5*(kick_s + k + abs(kick_s - k))
  let k = 1000*abs((r1 - s1) - (r0 - s0))
  let kick_cds = 0.5*(kick_cds + k + abs(kick_cds - k))
  if $row eq 1
    let gain_low = c1/(r0 - s0)
  end
  echo "row $row: OUTR $&r0 to $&r1 V, OUTS $&s0 to $&s1 V, converter holds $&c1 V"
end

* carry: the CDS of the dark row after the bright conversion against the one before it
let dark_before = -1
let dark_after = -1
let t_first = start + 875n
let t_third = start + 2u + 875n
meas tran dark_before find cds at=$&t_first
meas tran dark_after find cds at=$&t_third
if dark_before lt -0.5 or dark_after lt -0.5 or c1 lt -0.5
  echo "converter bench: a dark read or the converter's level is missing"
  let carry = 1e9
end
let carry = carry + 1000*abs(dark_after - dark_before)
echo "kick_outr_mv = $&kick_r"
echo "kick_outs_mv = $&kick_s"
echo "kick_cds_mv = $&kick_cds"
echo "converter_gain = $&gain_low"
echo "carry_mv = $&carry"
.endc
.end
