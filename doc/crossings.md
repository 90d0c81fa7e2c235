# Crossings

The locked corners move process, supply, temperature and passives together. Slow transistors meet the low 3.3 V supply and high resistance and capacitance, and fast transistors meet the high supply and low passives. The specification's ranges (3.135 to 3.465 V, 1.71 to 1.89 V, -20 to 85 C) also allow the combinations in between, so we run the shortest bench of every block once at five of them, outside CI. The sink bench covers the current sink with its enable level shifter. The start-up bench covers every level shifter, the reset drain, the bus clamp and the sink at both supply orders. The offset bench (fpn) covers the extracted segment, the CDS and the row timing in one dark row.

## Corners

| Crossing | Process | VDD (V) | vdd_logic (V) | Temperature (C) | res and cap |
|---|---|---|---|---|---|
| ff_hot_low_supply | ff | 3.135 | 1.71 | 85 | low |
| ff_cold_high_supply | ff | 3.465 | 1.71 | -20 | low |
| ss_cold_high_supply | ss | 3.465 | 1.71 | -20 | high |
| ss_hot_low_passives | ss | 3.135 | 1.71 | 85 | low |
| ff_hot_high_passives | ff | 3.465 | 1.71 | 85 | high |

The first three keep the passives of their process, as the locked corners do. The specification asks for passives against transistors without naming a supply or a temperature, so the last two take the supply and temperature of the locked ss_hot and ff_hot corners and swap only the passives. Any difference from those corners then comes from the resistors and capacitors alone. Every extreme corner of the lock holds the logic supply at 1.71 V, the low end of its range, and the crossings do likewise. The 1.89 V end was not run.

The corners are `[[corner]]` entries in tools/crossings.toml, which includes signoff/altseg.toml, so the benches, cells and rows are the ones that CI runs.

## Runs

`make crossings` redraws the segment and runs tools/crossings.py. The script starts 20 `signoff sim` runs, three at a time with one ngspice thread each, and gives each run its own folder under build/crossings/. At every crossing, sink and startup run once on nominal devices, and fpn runs once on nominal devices and once over 10 fixed-seed mismatch samples (seeds 1 to 10). The command of each run is

    signoff sim tools/crossings.toml sink --corner CROSSING -j 1 --out build/crossings/CROSSING_sink
    signoff sim tools/crossings.toml startup --corner CROSSING -j 1 --out build/crossings/CROSSING_startup
    signoff sim tools/crossings.toml fpn --corner CROSSING -j 1 --out build/crossings/CROSSING_fpn --samples 0
    signoff sim tools/crossings.toml fpn --corner CROSSING -j 1 --out build/crossings/CROSSING_fpn_mismatch --samples 10

with CROSSING one of the five names above. Every figure below comes from one `make crossings` run on 2026-12-23, from 03:15 to 03:44 UTC, at commit 6fc598a with uncommitted changes. At the start those changes were this target in the Makefile and the two new files in tools/. During the run benches/history.sp, doc/failures.md and two layout plots were edited. None of these is read by the three benches, and no bench, cell, layout script or configuration that they read was modified between the start and the end of the run. Those edits became commit c745b75, which changes none of the files that the three benches read.

The sink and start-up benches simulate schematics. The fpn bench simulates the segment as extracted (capacitance only) with the other blocks on their schematics, as in CI. The mismatch rows hold 30 samples, and 10 is a shorter run. A sigma from 10 samples is a rough estimate: nine in ten such estimates fall between 0.61 and 1.37 times the true sigma.

Not run here: the column, noise, swing, compare and history benches, the locked corners themselves, the full 30 samples, and a logic supply of 1.89 V.

## Sink

| Crossing | Figure | Limit | Value | Result |
|---|---|---|---|---|
| ff_hot_low_supply | wake_pct | at most 2 % | 0.035 % | pass |
| ff_cold_high_supply | wake_pct | at most 2 % | 0.669 % | pass |
| ss_cold_high_supply | wake_pct | at most 2 % | 0.082 % | pass |
| ss_hot_low_passives | wake_pct | at most 2 % | 0.051 % | pass |
| ff_hot_high_passives | wake_pct | at most 2 % | 0.289 % | pass |
| ff_hot_low_supply | leak_na | at most 10 nA | 0.426 nA | pass |
| ff_cold_high_supply | leak_na | at most 10 nA | 0.035 nA | pass |
| ss_cold_high_supply | leak_na | at most 10 nA | 0.035 nA | pass |
| ss_hot_low_passives | leak_na | at most 10 nA | 0.170 nA | pass |
| ff_hot_high_passives | leak_na | at most 10 nA | 0.436 nA | pass |

The specification sets the leakage row at 85 C on the fast corner, which binds ff_hot_low_supply and ff_hot_high_passives. At the other three crossings the same limit is shown for comparison. The largest wake-up error is the single wake at ff_cold_high_supply, where the mirror gate (VG) sits 0.38 mV below its periodic level 100 ns into the first row.

The other figures of the sink bench have no limit.

| Crossing | wake_single_pct | wake_periodic_pct | wake_ua | final_ua | vg_tau_us | vg_peak_mv | vg_first_mv | vg_row5_mv | vg_recover_us |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low_supply | 0.0047 | 0.035 | 13.326 | 13.325 | 1.32 | -2.14 | -0.026 | -0.001 | 2 |
| ff_cold_high_supply | 0.669 | 0.073 | 13.341 | 13.431 | 1.32 | -2.27 | -0.382 | -0.027 | 4 |
| ss_cold_high_supply | 0.082 | 0.040 | 13.203 | 13.192 | 2.36 | -1.59 | 0.027 | 0.007 | 3 |
| ss_hot_low_passives | 0.051 | 0.042 | 13.115 | 13.109 | 1.32 | -2.03 | 0.010 | 0.001 | 0 |
| ff_hot_high_passives | 0.289 | 0.074 | 13.712 | 13.673 | 2.36 | -1.74 | 0.183 | 0.043 | 7 |

## Start-up

| Crossing | Figure | Limit | Value | Result |
|---|---|---|---|---|
| ff_hot_low_supply | wrong_states | at most 0 | 0 | pass |
| ff_cold_high_supply | wrong_states | at most 0 | 0 | pass |
| ss_cold_high_supply | wrong_states | at most 0 | 0 | pass |
| ss_hot_low_passives | wrong_states | at most 0 | 0 | pass |
| ff_hot_high_passives | wrong_states | at most 0 | 0 | pass |

Every level shifter, the pixel supply and the sink came up as intended at both supply orders with 100 ns and 100 us ramps. The figures without a limit are the sink's error against the held-on current inside the row and that current itself.

| Crossing | sink_error_pct | held_ua |
|---|---|---|
| ff_hot_low_supply | 0.0003 | 13.325 |
| ff_cold_high_supply | 0.424 | 13.431 |
| ss_cold_high_supply | 0.060 | 13.192 |
| ss_hot_low_passives | 0.028 | 13.109 |
| ff_hot_high_passives | 0.221 | 13.673 |

## Offset

`signoff sim` judges the sigma rows and the TX order row over the 10 samples. The nominal TX margin is read against the same order row, because `signoff sim` with `--samples 0` leaves the rows with samples out and judges nothing itself.

| Crossing | Figure | Limit | Value | Result |
|---|---|---|---|---|
| ff_hot_low_supply | offset_mv, sigma of 10 samples | at most 3 mV | 0.245 mV | pass |
| ff_cold_high_supply | offset_mv, sigma of 10 samples | at most 3 mV | 0.222 mV | pass |
| ss_cold_high_supply | offset_mv, sigma of 10 samples | at most 3 mV | 0.505 mV | pass |
| ss_hot_low_passives | offset_mv, sigma of 10 samples | at most 3 mV | 0.208 mV | pass |
| ff_hot_high_passives | offset_mv, sigma of 10 samples | at most 3 mV | 0.295 mV | pass |
| ff_hot_low_supply | margin_tx_ns, least of 10 samples | at least 0 ns | 1.90 ns | pass |
| ff_cold_high_supply | margin_tx_ns, least of 10 samples | at least 0 ns | 1.17 ns | pass |
| ss_cold_high_supply | margin_tx_ns, least of 10 samples | at least 0 ns | 1.59 ns | pass |
| ss_hot_low_passives | margin_tx_ns, least of 10 samples | at least 0 ns | 2.55 ns | pass |
| ff_hot_high_passives | margin_tx_ns, least of 10 samples | at least 0 ns | 1.58 ns | pass |
| ff_hot_low_supply | margin_tx_ns, nominal | at least 0 ns | 1.94 ns | pass |
| ff_cold_high_supply | margin_tx_ns, nominal | at least 0 ns | 1.23 ns | pass |
| ss_cold_high_supply | margin_tx_ns, nominal | at least 0 ns | 1.66 ns | pass |
| ss_hot_low_passives | margin_tx_ns, nominal | at least 0 ns | 2.60 ns | pass |
| ff_hot_high_passives | margin_tx_ns, nominal | at least 0 ns | 1.63 ns | pass |
| ff_hot_low_supply | shr_dvt_mv, sigma of 10 samples | at least 4 mV | 1.67 mV | miss |
| ff_cold_high_supply | shr_dvt_mv, sigma of 10 samples | at least 4 mV | 1.67 mV | miss |
| ss_cold_high_supply | shr_dvt_mv, sigma of 10 samples | at least 4 mV | 1.67 mV | miss |
| ss_hot_low_passives | shr_dvt_mv, sigma of 10 samples | at least 4 mV | 1.67 mV | miss |
| ff_hot_high_passives | shr_dvt_mv, sigma of 10 samples | at least 4 mV | 1.67 mV | miss |

The smallest TX margin of the crossings is at fast, cold and high supply. The figures without a limit follow. The dark-row offset sits 32 to 41 mV above zero at every crossing and moves little with mismatch. The threshold shifts of the CDS switches are the corner's own shift plus the sample's draw.

| Crossing | offset_mv nominal | offset_mv, 10 samples | fd_reset_v nominal | fd_reset_v, 10 samples | shr_dvt_mv nominal | shs_dvt_mv nominal | shs_dvt_mv, sigma of 10 samples |
|---|---|---|---|---|---|---|---|
| ff_hot_low_supply | 36.94 | 36.78 to 37.51 | 2.517 | 2.505 to 2.539 | -50.71 | -50.71 | 6.71 |
| ff_cold_high_supply | 35.88 | 35.60 to 36.24 | 2.758 | 2.747 to 2.782 | -50.71 | -50.71 | 6.71 |
| ss_cold_high_supply | 31.97 | 32.00 to 33.45 | 2.661 | 2.643 to 2.679 | 50.71 | 50.71 | 6.71 |
| ss_hot_low_passives | 32.70 | 32.43 to 33.09 | 2.404 | 2.392 to 2.426 | 50.71 | 50.71 | 6.71 |
| ff_hot_high_passives | 41.08 | 41.03 to 41.94 | 2.885 | 2.877 to 2.908 | -50.71 | -50.71 | 6.71 |

## Misses

The only miss is the project's own check that the mismatch run draws mismatch (shr_dvt_mv, sigma at least 4 mV). Over seeds 1 to 10 the SHR switch's threshold draw spreads 1.67 mV at every crossing, against 5.8 mV expected for its W 4 L 0.5. The figure is the same at all five crossings because the draw depends on the seed alone and the corner only adds its fixed shift (plus or minus 50.71 mV). The SHS switch, of the same size, spreads 6.71 mV over the same samples, and the offset sigma passes with a wide margin, so no block stops working here.

The cause is the short run, not the circuit. We read the draws of seeds 1 to 30 from copies of the ss_cold_high_supply sample deck, with the transient replaced by `show m : delvto` (build/crossings/draws/). Note that these copies must run with the start-up file that `signoff sim` writes, because its HSPICE compatibility mode changes every draw. The SHR switch spreads 1.67 mV over seeds 1 to 10, 5.40 mV over seeds 11 to 30 and 4.53 mV over all 30, which meets the row as CI runs it. That margin is thin, so the row can also be missed by a change of seed. Reading the draw on both CDS switches (SHR and SHS, the same size) and judging their pooled spread would give the row twice the draws. That change is not made here.

After this run the row was changed as proposed, to the spread of the difference of the SHR and SHS
draws (cds_dvt_mv, 8.2 mV expected), which has no corner shift and sets the two switches'
charge-injection mismatch. The crossings were not run again for that change.
