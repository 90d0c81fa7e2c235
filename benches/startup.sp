altseg start-up: both supply orders, the low rail first or last, fast and slow ramps, states once every supply is up

.include $ROOT/benches/lib/ppd.sp
.include $ROOT/benches/lib/wires.sp
.include $ROOT/benches/lib/bus_wire.sp
.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ibias.sp

* t33, t18 and tlow start the 3.3 V, 1.8 V and VLOW ramps, each tramp long. EN rises at ten for
* one row. hold keeps EN's input high from the ramp on, for the held-on reference.
.param tramp=100n t33=0 t18=1.1u tlow=0 ten=21.2u hold=0
.csparam vdd_now={vdd}
.csparam vddl_now={vdd_logic}
.csparam vtx_now={vtx_high}
.csparam vrst_now={vrst_high}

* supplies, and the bus held at 1 V through the wire once the 3.3 V supply is up
Vsup vsup 0 pwl(0 0 {t33+1p} 0 {t33+tramp} {vdd})
Vddl vddl 0 pwl(0 0 {t18+1p} 0 {t18+tramp} {vdd_logic})
* VLOW's regulator holds 0 V until its ramp, so a back-feed shows as its current
Vlow vlow 0 pwl(0 0 {tlow+1p} 0 {tlow+tramp} {vdd_logic})
* the row drivers' RST and TX rails come up with VLOW
Vrst_rail vrsth 0 pwl(0 0 {tlow+1p} 0 {tlow+tramp} {vrst_high})
Vtx_rail vtxh 0 pwl(0 0 {tlow+1p} 0 {tlow+tramp} {vtx_high})
Vbus g0 0 pwl(0 0 {t33+1p} 0 {t33+tramp} 1)

* 1.8 V inputs at their idle levels, EN high for one row
Vidle in_idle 0 0
Ven in_en 0 pwl(0 0 100n {hold*vdd_logic} {ten} {hold*vdd_logic} {ten+1n} {vdd_logic}
+ {ten+890n} {vdd_logic} {ten+891n} {hold*vdd_logic})

* drivers and level shifters, loaded as in the column
Xd_rst in_idle l_rst vddl 0 driver18
Xd_tx in_idle l_tx vddl 0 driver18
Xd_sel in_idle l_sel vddl 0 driver18
Xd_seg in_idle l_seg vddl 0 driver18
Xd_shr in_idle l_shr vddl 0 driver18
Xd_shs in_idle l_shs vddl 0 driver18
Xd_rd in_idle l_rd vddl 0 driver18
Xd_txb in_idle l_txb vddl 0 driver18
Xd_clamp in_idle l_clamp vddl 0 driver18
Xd_en in_en l_en vddl 0 driver18
Xl_rst l_rst o_rst b_rst vddl vrsth 0 level_shifter
* TX's row driver, whose three level shifters into the 4.5 V domain are checked below
Xt_tx l_tx l_txb o_tx vddl vtxh vrsth 0 tx_driver
Xl_sel l_sel o_sel b_sel vddl vsup 0 level_shifter
Xl_seg l_seg o_seg b_seg vddl vsup 0 level_shifter
Xl_shr l_shr o_shr b_shr vddl vsup 0 level_shifter
Xl_shs l_shs o_shs b_shs vddl vsup 0 level_shifter
Xl_rd l_rd o_rd b_rd vddl vsup 0 level_shifter
Xl_clamp l_clamp o_clamp b_clamp vddl vsup 0 level_shifter
Xl_en l_en o_en b_en vddl vsup 0 level_shifter
Xw_rst o_rst rst row_wire
Xw_tx o_tx tx row_wire
Xw_sel o_sel sel row_wire
Xw_seg o_seg seg row_wire

* one pixel carrying the segment switch, the CDS and the sink on the bus
Xpd pd 0 ppd ne=0
Xpix pd tx rst sel lbus lbus near seg p0 0 pixel
Xwire g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 near bus_wire
Xcds near o_shr b_shr o_shs b_shs outr outs 0 cds

* reset-drain line and driver, bus clamp
Xwire_pix p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 vpix bus_wire w=0.26 cnom=0.321f
Xrd o_rd vpix vlow vsup 0 reset_drain
Xclamp o_clamp near vlow 0 bus_clamp
Vsense near out 0
* The bias model's 1 uA flows from the start, also while the 3.3 V supply is still down.
Xbias ibias vsup 0 ibias
Xsink out ibias o_en b_en vsup 0 sink

.save i(vsense) i(vlow) v(vsup) v(vddl) v(vlow) v(vrsth) v(vtxh) v(l_en) v(vpix)
+ v(o_rst) v(o_tx) v(o_sel) v(o_seg) v(o_shr) v(o_shs) v(o_rd) v(o_clamp) v(o_en)
+ v(b_rst) v(xt_tx.gb) v(xt_tx.gp) v(xt_tx.gn) v(b_sel) v(b_seg) v(b_shr) v(b_shs) v(b_rd) v(b_clamp) v(b_en)
.options method=gear gmin=1e-15

.control
set num_threads=1

* held-on reference: both supplies together, EN's input high from the ramp on
alterparam tramp=100n
alterparam t33=0
alterparam t18=0
alterparam tlow=0
alterparam ten=1
alterparam hold=1
reset
tran 1n 30u 0 20n
let en_low = -1
let i_held = 0
meas tran en_low min v(o_en) from=1u to=30u
meas tran i_held find i(vsense) at=30u
let reference_ok = en_low gt (0.9*vdd_now) and i_held gt 1u
set reference_ok = "$&reference_ok"
set i_held = "$&i_held"

* the eight start-ups: 3.3 V first and 1.8 V first, VLOW and the row drivers' rails with the first supply (low 0)
* or after both (low 1), each with 100 ns and 100 us ramps.
* States are read before, inside and after the EN row: every OUT follows its input,
* every OUTB is its complement, and the sink is on within 2% or off below 10 nA.
* A new plot drops the vectors of the last one, so totals are carried in variables.
set wrong_total = 0
set runs_ok = 1
set sink_error = 0
set backfeed = 0
foreach ramp 100n 100u
  foreach first 33 18
   foreach low 0 1
    let second = $ramp + 1u
    let t_low = 0
    set low_order = "VLOW, VRSTH and VTXH with the first supply"
    if $low eq 1
      let t_low = 2*$ramp + 2u
      set low_order = "VLOW, VRSTH and VTXH last"
    end
    let t_en = 3*$ramp + 2u + 20u
    let t_stop = t_en + 3.2u
    set t_en = "$&t_en"
    set second = "$&second"
    set t_low = "$&t_low"
    alterparam tramp=$ramp
    alterparam tlow=$t_low
    if $first eq 33
      alterparam t33=0
      alterparam t18=$&second
    else
      alterparam t33=$&second
      alterparam t18=0
    end
    alterparam ten=$t_en
    alterparam hold=0
    reset
    tran 1n $&t_stop 0 20n

    let run_ok = 1
    let run_wrong = 0
    let error_pct = 0

    * for the power sequence only: outputs high while the second supply is still down
    let t_alone = $second - 10n
    let early_high = 0
    if $first eq 33
      foreach name rst tx sel seg shr shs rd clamp en
        let level = -1
        meas tran level find v(o_$name) at=$&t_alone
        let early_high = early_high + (level gt (0.5*vdd_now))
      end
      set order = "3.3 v first"
    else
      set order = "1.8 v first"
    end

    * R35: VDD up and VLOW still down, the reset drain's native pull-down feeds VLOW from VPIX
    let feed_ua = 0
    if $low eq 1
      let feed = 0
      meas tran feed find i(vlow) at=$t_low
      let feed_ua = 1e6*feed
    end
    foreach phase 0 1 2
      if $phase eq 0
        let t_check = $t_en - 100n
      end
      if $phase eq 1
        let t_check = $t_en + 800n
      end
      if $phase eq 2
        let t_check = $t_en + 2.89u
      end

      * bench inputs: supplies up and the EN driver where the timeline puts it
      let level = -1
      meas tran level find v(vsup) at=$&t_check
      let run_ok = run_ok and level gt (0.999*vdd_now)
      let level = -1
      meas tran level find v(vddl) at=$&t_check
      let run_ok = run_ok and level gt (0.999*vddl_now)
      let level = -1
      meas tran level find v(vlow) at=$&t_check
      let run_ok = run_ok and level gt (0.999*vddl_now)
      let level = -1
      meas tran level find v(vtxh) at=$&t_check
      let run_ok = run_ok and level gt (0.999*vtx_now)
      let level = -1
      meas tran level find v(vrsth) at=$&t_check
      let run_ok = run_ok and level gt (0.999*vrst_now)
      let level = -1
      meas tran level find v(l_en) at=$&t_check
      if $phase eq 1
        let run_ok = run_ok and level gt (0.9*vddl_now)
      else
        let run_ok = run_ok and level lt (0.1*vddl_now) and level gt -1
      end

      * level shifters: the eight idle ones low, EN high inside the row only
      foreach name rst sel seg shr shs rd clamp
        let level = -1
        meas tran level find v(o_$name) at=$&t_check
        let run_ok = run_ok and level gt -1
        let run_wrong = run_wrong + (level gt (0.1*vdd_now))
        let level = -1
        meas tran level find v(b_$name) at=$&t_check
        let run_ok = run_ok and level gt -1
        let run_wrong = run_wrong + (level lt (0.9*vdd_now))
      end
      * TX low, and its driver's three gate levels in the 4.5 V domain: both pull-ups' gates high
      * (off) and the pull-down's high (on)
      let level = -1
      meas tran level find v(o_tx) at=$&t_check
      let run_ok = run_ok and level gt -1
      let run_wrong = run_wrong + (level gt (0.1*vdd_now))
      foreach gate gb gp gn
        let level = -1
        meas tran level find v(xt_tx.$gate) at=$&t_check
        let run_ok = run_ok and level gt -1
        let run_wrong = run_wrong + (level lt (0.9*vrst_now))
      end
      let level = -1
      meas tran level find v(o_en) at=$&t_check
      let run_ok = run_ok and level gt -1
      let level_b = -1
      meas tran level_b find v(b_en) at=$&t_check
      let run_ok = run_ok and level_b gt -1
      if $phase eq 1
        let run_wrong = run_wrong + (level lt (0.9*vdd_now)) + (level_b gt (0.1*vdd_now))
      else
        let run_wrong = run_wrong + (level gt (0.1*vdd_now)) + (level_b lt (0.9*vdd_now))
      end

      * pixel supply at VDD
      let level = -1
      meas tran level find v(vpix) at=$&t_check
      let run_ok = run_ok and level gt -1
      let run_wrong = run_wrong + (level lt (0.99*vdd_now))

      * sink
      let current = 1
      meas tran current find i(vsense) at=$&t_check
      let run_ok = run_ok and current lt 1
      if $phase eq 1
        let error_pct = 100*abs(current - $i_held)/$i_held
        let run_wrong = run_wrong + (error_pct gt 2)
      else
        let run_wrong = run_wrong + (abs(current) gt 10n)
      end
    end

    echo "start-up with $ramp ramps, $order, $low_order: $&run_wrong wrong states, sink $&error_pct % from held on, $&early_high outputs high before the second supply, $&feed_ua uA into VLOW before its ramp"
    let total = $wrong_total + run_wrong
    let all_ok = $runs_ok and run_ok
    let worst = $sink_error
    if error_pct gt worst
      let worst = error_pct
    end
    set wrong_total = "$&total"
    set runs_ok = "$&all_ok"
    set sink_error = "$&worst"
    let worst_feed = $backfeed
    if feed_ua gt worst_feed
      let worst_feed = feed_ua
    end
    set backfeed = "$&worst_feed"
   end
  end
end

if $reference_ok and $runs_ok
  let held_ua = 1e6*$i_held
  echo "wrong_states = $wrong_total"
  echo "sink_error_pct = $sink_error"
  echo "held_ua = $&held_ua"
  echo "vlow_backfeed_ua = $backfeed"
else
  echo "startup bench: a run or a measure is missing, no figures"
  echo "reference $reference_ok, start-ups $runs_ok"
end
.endc
.end
