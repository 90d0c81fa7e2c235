# Design failures

Each failure met while building the column, with its cause and the fix. Figures are from the
scratch or bench run named in each note, on schematics.

## CDS dummy switch turned on before its switch opened

The dummy gate (SHRB, SHSB) was first driven straight from the level shifter's latch node, so
it rose about 0.4 ns before OUT fell. The dummy then drew its channel charge from the bus through
the switch that was still closed, and the held level was off by -7.7 mV at reset and -11.9 mV at
signal (CDS scratch deck, tt, bus stepping 1.3 V to 0.7 V). OUTB is now the inverse of OUT, so
the dummy turns on only after its switch has opened, and the errors fell to +0.3 and +1.2 mV.

## OUTB inverter loaded the TX ramp

With OUTB driven from OUT, its first inverter (L 0.5) slowed the starved TX rise to about 16 ns
and drew crowbar current through the whole ramp, 0.47 pJ a toggle at tt and 0.68 pJ at ff_hot
(level-shifter scratch deck). The OUTB inverter is now small with L 1, and the TX pull-up length
was tuned again, which gives a 9 to 10.5 ns rise at 0.21 to 0.32 pJ a toggle.

## Cascode gate dipped at every wake

Taken straight from the high-impedance bias stack, the sink's cascode gate dipped about 50 mV
each time EN switched it back, and the current was 11% low 100 ns after EN (sink scratch deck,
tt). A source follower (M7 over M8, 0.6 uA) now drives the cascode bias and recharges the gate in
about 10 ns.

## Mirror-gate kick from M1's channel charge

When the sink wakes, M1 leaves triode and its channel charge lifts the filtered mirror gate,
which the filter cannot absorb in 100 ns: +11% at 100 ns with M1 at L 2 um, +3.3% at L 1 um
(sink scratch deck, tt). M1 is now L 1 um, and Md, a device with source and drain on ENB, takes
back about the same charge, leaving 0.4 to 0.6% (1.2% at ff and -20 C).

## Second stable state in the bias stack

An early sink drove M0c's gate from the follower output. That closed a positive loop with a
second stable state, which one run found (IBIAS pin at 3.06 V, X0 at 0 V). M0c's gate now comes
from the stack node P, and every later run biased correctly at every corner.

## Trapezoidal ringing on the leakage reading

With the default trapezoidal integration the sink current rang by about 4 nA after the bus step,
more than the leakage being read. The sink bench, like every other bench, integrates with gear.

## Pinned-photodiode model lost 4,500 e- to TX overlap

The first photodiode model had no capacitance above its pinning level, as a pinned photodiode
should. The kit's TX device still couples its PD-side overlap (0.32 fF/um) into PD, so an empty
PD rose with the TX gate, TX never turned on, and the charge came back when TX fell. A 12,000 e-
pixel read as about 7,500 e-, and 1,000 e- read as nothing (pixel scratch deck, tt). A cancelling
twin of TX inside the model was accurate at tt but ran away at ff_hot. The model now has a 2 fF
floor capacitance, and every bench pulses TX with RST high before integration, as a rolling
shutter does, so each read starts from the level the previous transfer left.

## Photodiode servo lifted PD at ff_hot

The photodiode model first carried a slow servo that cancelled gmin on PD in the operating
point. The operating point of the column is solved with every supply at 0 V, where TX conducts
from PD into FD, so the servo froze a current of about 9 pA into PD for the whole run. At ff_hot
that lifted the empty PD to 2.8 V during the idle time, above TX's channel potential, and a
12,000 e- read gave 166 mV against 532 mV at tt (first whole signoff run). With gmin at 1e-15 the
1 Tohm pinning anchor holds PD alone, so the servo was removed, and ff_hot now reads 535 mV
(column bench, ff_hot). A one-sided clamp at the pinning level, tried first, only raised the
figure to 213 mV, because it did not touch the cause.

## gmin drained the floating diffusion

With ngspice's default gmin of 1e-12 S across each junction, FD lost about 5 pA through its two
junctions and drooped 2.2 mV/us, which the 1 us reference runs read as 1.9 mV of settling error
(column bench, tt). The benches now run their transients with gmin of 1e-15, and the droop fell
to 0.06 mV/us.

## Mirror-gate filter still charging when the rows began

The column bench first started row 30 0.4 us after the supply ramp. The sink's mirror-gate filter
(1.8 us) was still charging, so the sink current rose through every row and the bus drifted 4 to
7 mV/us, read as 5 to 7 mV of settling error (column bench, tt). Rows now start 24 us after the
ramp, more than ten filter time constants at every corner. ngspice's default maximum step equals
the print step, so the idle time is run with a 10 ns maximum step to keep it cheap.

## Noise operating point did not converge at ss_cold

With gmin at 1e-14 the operating point of the noise deck converged at tt but not at ss_cold,
where ngspice fell back and FD ended 2 V away from the transient. The operating-point check read
1,999 mV and the noise figure fell to kT/C alone, so the check did its job. The operating point
now runs at ngspice's own gmin, and FD is held through 1 Gohm (in the operating point only), which
keeps it within 6 to 7 mV of the transient.

## Behavioural photodiode capacitance diverged

The photodiode's charge reservoir was first a B-source current written with ddt(), which
diverged in ngspice 45 (pixel scratch deck, tt). It is now a charge-form behavioural capacitor
(`C ... Q='...'`), which converges at every corner.

## Supply node lost on a 132-port instance line

With a top-level node named `vdd` and the parameter `vdd` also defined, an X line of about 130
nodes (the segment's 132) turned that node into a separate node `{vdd}`, so every pixel was
unpowered with no error message. A generic subcircuit showed the same at 130 ports and not at
60 (pixel scratch decks). Every bench names its supply node `vsup`.

## Reset pulse alone let a dark pixel's reset keep ageing

With RST pulsed for 60 ns and FD floating otherwise, a pixel read in every row reset 28 mV
higher after 25 rows than after 11 (2.626 against 2.598 V, scratch column deck, tt). RST's rising
edge couples FD back up by what its fall took off, so each soft reset resumes where the last one
stopped and a dark pixel's reset keeps ageing. The pixel supply (VPIX) is now pulled to VDDL for
20 ns at the start of each reset, which resets FD hard to one level before the soft phase.

## Reset-drain pulse of 10 ns

Shortened to 10 ns, the VPIX pulse did not reach VDDL on the line's 2.3 pF, and FD's reset level
spread over 13 mV between reads with different histories (history bench, tt, schematic). The
pulse stays at 20 ns (10 to 30 ns of the row).

## Follower source carried the pixel's own history

With SEL one clock after RST falls and the hard reset in place, FD's reset level after the pixel's
own saturated read was 12 mV lower than after a dark one (2.438 against 2.450 V, history bench,
tt, schematic). The follower's floating source held the bus level of the pixel's last read and
loaded FD differently during the soft phase, and a second hard and soft cycle in the same reset
left 11 mV. SEL and SEG now close at the start of the row while a column switch holds the bus at
VDDL until 70 ns, so the source node has one level when RST falls, and the spread fell to 0.1 mV.

## Hold capacitor charge sharing reached the transfer

SHS closing at 410 ns shared the hold capacitor's level from the previous row with the bus while TX
was transferring. With 12,000 e- close to an incomplete transfer, the bright read moved 3.7 mV with
the previous row's level (history bench, tt, schematic). SHS now closes at 490 ns, after TX falls.

## Incomplete transfer at 2.5 fF

With C_FD at 2.5 fF and the lower reset level of the new scheme, 12,000 e- took FD to 1.92 V, just
below the level of the emptied photodiode in the bench model, so part of the charge shared back
into the photodiode. The ramp at ss_cold gave 60 mV of FD step per 2,000 e- above 9,000 e- against
113 mV below (swing bench), and the bright read followed the bus. FD's diffusion grew to 2.4 um2,
C_FD to about 3.2 fF, and 12,000 e- now transfer completely.

## Shutter inside the read's reset coupled into the read

With the shutter in the same 0 to 60 ns window as the read's reset, the charge that the shutter
empties flowed into the pixel supply while the read pixel's reset was in its soft phase, and that
FD's reset level moved 2.6 mV with the shutter pixel's charge (history bench, tt, schematic). The
shutter now comes after the signal sample (RST 890 to 990 ns, TX 900 to 980 ns).

## Soft-only shutter left charge in the photodiode

Moved to the end of the row without a hard phase, the shutter emptied 12,000 e- only partly: the
next dark read of that pixel rose 16 mV (history bench, tt, schematic), because the soft reset
alone could not hold FD up while the charge arrived. The shutter has its own VPIX pulse (890 to
910 ns), after which a read after a 12,000 e- shutter matches a read after an empty one within
0.03 mV.

## Segment bench supply taken for a parameter

The segment's own bench first named its supply node `vdd`, like the deck's parameter. On the
segment's 132-node instance line ngspice replaced that node with the parameter's value, the pixels
had no supply, the bus sat at -0.45 V through junctions, and the switch drop read 18 mV, a false
pass. The node is `vsup`, as in every column bench, and the drop is read where the bus crosses a
set level, so a bus that never gets there voids the run.

## GBUS coupled to its neighbours in the drawn segment

With the four met2 columns 0.29 um apart and GBUS between VSS and VDD, GBUS extracted at 51.6 fF a
segment (0.23 fF/um). GBUS now runs at the pixel's edge, 0.445 um from VDD, and the met1 pieces that
reach under LBUS and GBUS belong only to pixel 0's option: 32.7 fF (0.146 fF/um).

## FD wiring raised C_FD in the first drawing

Drawn at the schematic's diffusion area with the follower's gate contact above the chain, FD
extracted at 3.11 fF against 2.49 fF on the schematic (scratch AC probe, tt), a fifth less
conversion gain. FD's route now runs under the chain and the diffusion was drawn smaller by the
wiring's share.

## Wake cancel over-cancelled at ff

With the wake-charge cancel device Md at W 2 um, the first wake left the mirror gate 0.47 mV low at
ff_hot and 0.76 mV low at ff and -20 C, but 0.13 mV high at ss_hot (sink bench, single wake). The
filter then recovered over the first rows, which the column and compare benches read as a drift.
Md at W 1.8 um keeps the leftover within +0.36 to -0.43 mV.

## Smaller filter capacitor raised the noise

A sink filter of 0.9 pF and 2 Mohm, tried to save height, raised the resistor's part of the read
noise from 91 to 129 uV and the total from 350 to 362 uV (noise bench, tt), since at a fixed time
constant the resistor's noise in the CDS band grows with R. The filter kept 1.0 Mohm and 1.79 pF
and was only reshaped into 28 capacitor units and 10 resistor segments.

## Start-up deck lost its totals between runs

The start-up bench first kept its counts as vectors, which ngspice drops when each transient opens
a new plot, so every check after the first run failed and the deck printed no figure. The totals
now live in control variables.

## Periodic sink run ended before its last row

The sink bench's 36-row run first stopped at 65.3 us, before the last EN fall, and its event check
withheld the figure as intended. The run now ends at 65.95 us.

## Settle errors read as missing a unit prefix

After the wake cancel was trimmed, the column bench's settle errors at tt (0.03 mV) looked to
signoff like a figure missing its prefix, and the rows showed as not measured. The column bench
lists both settle figures under `as_printed`.

## Extracted TX edge left the shutter's photodiode level to history

On the extracted segment the history bench read a dark pixel 25.7 mV higher after its shutter had
emptied 12,000 e- than after an empty shutter (32.1 against 6.3 mV, history bench, tt, extracted),
and the bright reads moved 20 mV with the row before. The drawn TX line rises more slowly, so TX was
not yet on while the shutter held FD at VDDL (890 to 910 ns). The bench's photodiode model then kept
a floor level that followed the charge it had emptied, and the next read carried the difference.
The shutter's pixel-supply pulse now lasts until 930 ns, so TX is fully on while FD is held low and
the photodiode ends at one level. In a scratch copy of the history deck the two dark reads then
matched within 0.2 mV (33.09 against 32.87 mV), and the history bench's lag fell to 1.4 mV.

## Time-step error read as lag

After the shutter fix the history bench still read 12,000 e- 1.2 mV lower after a bright row than
after a dark one (scratch copy of the history deck, tt, extracted, reltol 1e-4). FD differed by
only 0.2 mV at the end of the hard reset and by 1.2 mV a few ns into the soft reset, where FD
follows VPIX up and then creeps in subthreshold, so the step-size error stayed in FD. With reltol
1e-5 the same two reads differed by 0.4 mV, and the read itself moved 12 mV between the two
tolerances. The history bench runs at reltol 1e-5, where it reads a lag of 0.44 mV at tt. FD's
reset level there is 2.497 V against 2.523 V at 1e-4, so the other benches, which stay at 1e-4
for their run time, carry an error of that order in FD's absolute level. Part of the remaining
0.4 mV comes from FD's signal level at 12,000 e- (1.97 V on the extracted segment), which lies
only 0.1 V above the emptied photodiode's level in the bench model, where it follows FD's reset
level only in part: a 1.7 mV lower reset level gave a 0.3 mV lower signal level (scratch copy,
tt, extracted, reltol 1e-4).

## Noise and offset benches named devices that extraction renumbers

With the segment extracted, the noise bench's probes of the select and segment switches
(`@m...xpix31.xsel...[gds]`) and its noise groups by device path (`xpix31.xsf.`) found nothing,
and the offset bench's threshold probes of the pixel's devices failed the same way (noise bench,
tt, extracted). The switches' on-resistance is now their drop over the sink's current through a
0 V source in the sink's lead, the noise post-processing finds the follower and both switches by
the net on their gate in the run's netlist, and the offset bench reads the threshold draw on the
CDS switches, which stay on the schematic. The first try also read the drop from nodes that the
deck did not save, which ngspice reported as invalid; they are saved now.

## Mismatch check on one switch missed in a short run

The check that the mismatch run draws mismatch first read the SHR switch alone. Over seeds 1 to 10
its draw spread 1.67 mV against 5.8 mV expected (make crossings, 10 samples), and over the 30 seeds
of CI 4.53 mV against the bound of 4. The check now reads the difference of the SHR and SHS draws,
8.2 mV expected, 8.76 mV over the 30 samples at tt (CI run named in the README).

## Column and swing benches ran past their allowance in CI

In the first CI run on a clean clone, with eight benches at once on eight cores, the column bench
at tt and ss_cold and the swing bench at ss_cold ran past 30 minutes and gave no figures, so the
sign-off failed. The column and swing benches now have 60 minutes and the compare and history
benches 45, and the next clean-clone run took 51 minutes in all.

## Bench clock edges doubled the column bench's run time

The first column deck driven by the sequencer took its 100 MHz bench clock from a 1.8 V pulse
source through an ADC bridge, running from time 0. Every clock edge is then a breakpoint of the
transient, and the first transient of `signoff sim signoff/altseg.toml column --corner tt` was
still running after 11 minutes, where all six transients of the deck with PWL phases had taken
16. Started 100 ns before row 30, the same clock still raised each transient's time points from
about 10,000 to 24,000 (about 46 a clock period) and the deck took 29.5 minutes at tt. A clock in XSPICE logic cut the time points (a deck of the logic and its bridges alone took
4,016 time points with a gated digital clock, 10,461 with the pulse source and 3,473 with no
clock), but it failed in the column. With XSPICE's oscillator (d_osc) and again with a NAND ring
of 5 ns gates, row 32 began 10 ns early and the shutter RST of row 31 lasted 90 ns, and the
deck's edge check counted 11 edges missed in the first transient. The log held 14 warnings from
d_cosim that XSPICE's time was behind the co-simulator's: the transient stepped back over a clock
edge and d_cosim fed it to the sequencer again, which counted it twice. The clock is again the
pulse source through a bridge, from 100 ns before row 30, and every transient checks its edges.
The column deck takes about twice its earlier time, and its allowance in `signoff/altseg.toml`
grew from 60 to 90 minutes.

## Judged rows read too soon after the sink's first wake

With the sequencer starting at row 30 and nothing before it, the sink woke for the first time in
row 30 and the judged rows 31 and 32 were its second and third wakes. The reference runs then read
the filtered mirror gate's recovery as settling error, as in R4: 0.27, 0.15, 0.17 and 0.13 mV
(r31, r32, s31, s32) at tt against at most 0.09 mV with six rows of reads before row 30 (column
deck at tt, segment extracted). Rows 24 to 29 again read pixel 30, now from pulse trains in series
with the sequencer's lines, which stay low until the sequencer's reset ends before row 30.

## FD's reset level moved with the clock's time steps

With the sequencer driving the column, FD's reset level came out about 30 mV lower in every row at
tt (2.488 to 2.494 V against 2.521 to 2.522 V) and the 12,000 e- read 406.0 mV against 420.5 mV.
The two decks' waveforms of row 30, written every 0.5 ns, agree to a few mV through the hard
reset (1.814 and 1.818 V at 30 ns) and part during the soft reset, when FD rises in subthreshold
through the native reset device (2.882 and 2.862 V at 60 ns), while every row line and the pixel
supply agree within 5 mV. The sequencer's edges come 0.1 to 0.3 ns later than the PWL edges and
the clock adds time steps, and the soft reset's end level is the same quantity that moved by
about 25 mV between reltol 1e-4 and 1e-5 in the history bench. No circuit was changed. The column
rows compare runs made on one time grid, and the read row holds with its margin.

## Transfer loses gain above about 10,000 e-

The model's CDS transfer, from pixel 31 of the extracted segment reading 0 to 20,000 e- in steps
of 2,500 e-, loses about 40% of its gain above about 10,000 e- at tt, so the stretch row
`model_inl` reads 11.3% at tt and 10.9 to 11.6% at the four corners over a 0 to 20,000 e- ramp
(3.3 to 9.4% over 0 to 12,000 e-), against 0.5% (model bench, `signoff sim` at each corner). The
column bench agrees: 12,000 e- read 406 mV and the 21,900 e- of its settling read 630 mV at tt.
While TX is on, a bright FD falls below the level at which the bench's photodiode model is empty
(about 2.35 V at tt in a scratch run of the model's block deck), so the photodiode keeps part of
its charge until the next shutter empties it. The history bench cannot see that charge, because
every read there follows a shutter. A larger FD swing needs a higher reset level or a smaller
C_FD, which the headroom at ss_cold and the transfer of 12,000 e- (R11 to R13) set. The cause was
the photodiode model's floor capacitance (design review, R17). The review repairs rebuilt the
photodiode model and the reset, and the next two notes give the outcome.

## Photodiode draft drained its well while TX was off

The first draft of the rebuilt photodiode model let electrons leave the well whenever TX's
PD-side node lay above the well's potential, whatever TX did. That node floats at 0.3 to 1.0 V
between pulses, so a well filled past about 11,600 e- spilled before its transfer (443 of 12,000 e-
and 3,861 of 24,000 e- gone before TX, tt, scratch deck on the extracted segment), and its rate,
clamped to a constant, drove the charge to -1,022 e- after a transfer. Electrons now leave at the
charge over 2 ns, so the rate falls with the charge and the well decays to zero and never below,
and only while the node lies above both the well's potential and a 1.2 V barrier that the node
never reaches with TX off. The well then holds 12,000 and 24,000 e- until TX and keeps under
0.01 e- after it.

## Swing in charge a third of the swing row once the transfer was complete

With complete transfer, the linear swing judged in charge at ss_cold was 238 mV against 600
(swing bench, ss_cold, the photodiode's branch before the reset change). FD's soft reset through
the native device from the 3.135 V supply left FD at 2.26 V, and once FD ends a transfer below
TX's channel potential (about 2.1 V with TX at 3.135 V), TX turns off with its channel inverted
and the kit's model returns part of that charge to the photodiode side, so the gain from charge
fell past 10% near 6,000 e-. Lowering TX's high level alone (2.6, 2.7 and 2.8 V) gave 649, 578
and 472 mV, but at 2.6 and 2.7 V about 600 e- of the first charge stayed on the photodiode side.
RST from a 4.5 V rail alone resets FD hard to the pixel supply and gave 592 mV; from 5.0 V,
540 mV, because the larger RST swing takes more charge off FD as it falls. RST from 4.5 V with TX
high at 3.0 V gave 683 mV, 16,831 e- and 40.25 uV/e- with no electron left after TX (each a
scratch swing run at ss_cold). RST and TX now run from row-driver rails of their own, VRSTH at
4.5 V and VTXH at 3.0 V. The hard reset also took the history bench's lag from 0.18 to 0.04 mV
(scratch history run, tt).

## A shutter without a hard reset left lag

Dropping the shutter's pixel-supply pulse, to cut the charge that VPIX moves, gave a lag of 27.1
mV at tt with the old photodiode model and 16.5 mV with the rebuilt one (history bench and a
scratch copy of it, tt). Without the hard reset, FD at the end of the shutter's TX depended on the
charge that the shutter dumped, so TX's photodiode side was left at a level that followed the
pixel's history. Keeping the shutter's own pulse held lag at 0.19 mV but cost about 16 uW, which
would take the power row to about 81 uW. The shutter now runs inside the read's hard reset (its
RST from 0 to 60 ns and TX from 10 to 50 ns, while VPIX is at VLOW from 10 to 30 ns), so one
pulse a row serves both (lag 0.13 mV, scratch history run, tt).

## Column phases along the array broke both sample orders at the far column

With full lines (1,024 columns of met2 0.3 um, each column's CDS switch and its complement
inverter, 7.3 fF a column on SHR and SHS), SHR reaches the far column 12.1 ns (tt) to 17.2 ns
(ss_hot) after the near one, and TX only 0.6 ns later (scratch line deck). With TX rising as SHR
fell, the TX margin at the far column was -12 ns at tt and -17 ns at ss_hot, and with EN falling
a clock after SHS the EN margin was -4.6 ns at ss_hot, because SHS's line is slower than EN's.
SHR now falls three clocks before TX rises (370 ns) and EN two clocks after SHS falls (900 ns).
The reset is therefore sampled at 370 ns instead of the timeline's 400 ns, as the review's
finding on SHR's delay allows, and its settling is judged 310 ns after RST falls, 30 ns sooner than
the specification's 340 ns.

## The idle pixels and VPIX's own wire doubled the pixel-supply pulse

One off segment's 32 idle pixels take 1.96 fC each for a 1.5 V pulse, against 1.05 fC for their
drain junctions alone (scratch deck, tt), and the drawn segment's VPIX carries 71.9 fF of wiring
a segment (the sum of the extracted net's capacitors), against the 32.7 fF that the bus model gave
it. The read's pulse moves 4.86 pC a column (column bench, tt, supply branch), not 2.7 pC, which is
why the shutter had to share it.

## Idle FD held at its level stopped the operating point

A 2.5 V source behind 100 Mohm on the idle pixels' FD, with VPIX at 0 V at time zero, stopped the
history bench's operating point with 'timestep too small' at an idle FD. The level now ramps with
the supplies.

## Sequencer's start row unknown after a reset with no clock edge

The start row and the exposure were copied into held registers at every clock edge while rst_n
was low, so a power-up reset that saw no clock edge (rst_n low from 0 to 2 ns, first edge at
5 ns) left both copies unknown, and the first read row with them (1,246 unknown samples in the new
reset test on the old RTL). The held registers are gone: every address and output is a flip-flop
cleared by rst_n without a clock, and the first edge after release takes the start row and the
exposure from their inputs. The routed sequencer's hold slack fell from 0.255 to 0.102 ns, because
the inputs now reach the row flip-flops directly.

## Model's read noise summed fewer parts when spectra were missing

With no per-device spectra in the pixel block's .noise output, every part summed to zero and the
model printed a smaller read noise with no error (144.9 uV against 355.9 uV). The model now needs
a device spectrum for each of its parts and fails naming the missing one.

## A resistor's resistance parameter is its value at the nominal temperature

The first report of the wire's R summed each section's `@r[resistance]`, which matched a DC
measurement at tt (3,405.5 ohm) but read 4,343 ohm against a measured 5,129 ohm at ss_hot, because
that parameter leaves out the temperature coefficients. The report now applies them itself, and
matched DC and AC measurements at the four corners. ngspice also drops the kit's tref (30 C) on
its metal resistors, so their coefficients count from 27 C, about 1% more resistance at 85 C
than the kit intends; this is left as the kit gives it.

## Logic edges parked mid-swing at the hot corners

With the full array lines in the column bench, the sequencer's edges at ss_hot and ff_hot (85 C,
1.71 V) arrived 0.9 to 1.3 ns late at the drivers' inputs, 98 of 200 checked in each corner
(column bench on the merged repairs, and on the supply branch). The waveforms showed each edge of
the bench's logic-to-analog bridge stop at exactly mid-swing for about 1.3 ns and then finish.
With the bridge's level for an unknown input set to 0.3 V instead of its mid-swing default, the
edges stopped at 0.3 V instead, rising and falling alike (scratch column runs at ss_hot to 24.6 us),
so the bridge saw an unknown input for that time, although the Verilator model is two-state and
its shim never sends one. Sharper bridge ramps (0.2 ns), a clock threshold at 45% of the logic
supply, and 100 ps of delay in the co-simulation or in the clock's input bridge each left the
edges late. The edge check now reads each edge a tenth of the way into the bridge's ramp (rising at
10%, falling at 90% of the logic supply), where the logic's own timing shows and the parked level
does not, with the same 0.5 ns tolerance. The parked edges still delay the drivers by up to
1.3 ns at those corners, and the sample-order margins, measured at the analog lines, include it.

## Lag after a shutter inside the read's reset with the row drivers' rails

The CI run of ab6bf7f on a clean clone (`bash .ci/run`, 33 minutes on 8 cores, 206 CPU-minutes)
ended SIGNOFF FAIL on two rows. The history bench read a lag of 30.4 mV at tt, 28.4 mV at ss_cold
and 32.3 mV at ss_hot, and 0.05 mV at ff_hot. A pixel whose 12,000 e- arrived before its shutter,
or that was read saturated, read about 700 e- high in its next read, while every read's TX left
the well empty. Each change was checked alone before the merge: the row drivers' rails with the
shutter after the signal sample (0.04 mV, scratch history at tt), and the shutter inside the
read's reset with RST and TX from the 3.3 V supply (0.13 mV, scratch at tt), but the two together
were checked only at ff_hot before CI, where they hold. Three scratch attempts at tt on the
shutter's edges read 41.7 mV (shutter TX from 30 to 55 ns, after the pixel supply is back), 31.7
mV (the pixel-supply pulse from 0 to 20 ns) and 23.5 mV (shutter RST to 80 ns and TX to 70 ns),
so FD's recovery before the shutter's TX falls is not the cause, and a shutter TX of 80 ns (RST to
100 ns) still read 20.0 mV. With TX's high level at 3.3 V instead of 3.0 V, and nothing else
changed, lag read 0.08 mV (scratch history at tt). A TX at 3.0 V conducts too weakly to empty the
photodiode within the shutter while FD is pulled to VLOW, and the read's 80 ns at a high FD still
empties it, which is why every read's TX leaves the well empty. A TX level of 3.3 V cost the swing
in charge at ss_cold (592 mV with RST from 4.5 V in a scratch swing run before the merge), so the
TX level, the shutter's place in the row, or both must move together. TX at 3.15 V read 0.26 mV of
lag at tt but 16.4 mV at ss_cold, and 505 mV of swing at ss_cold (scratch runs). With TX at 3.0 V
and the shutter back at the end of the row (RST 890 to 990 ns, TX 900 to 980 ns) without a pixel-
supply pulse of its own, FD being held at VPIX by the hard reset, lag read 20.4 mV at ss_cold, and
the run at tt stopped with 'timestep too small' at VLOW's source (scratch runs), so the shutter's
place is not the cause either: with TX at 3.0 V a shutter whose FD is held by RST leaves charge that
a read with FD floating does not.

The cause was found by saving the photodiode side of TX (the contacted diffusion at TX's source,
about 0.6 fF with its wiring, nearly half of it TX's gate) in a scratch history run at tt: every
read's TX and every shutter left the well empty, but the shutter left the photodiode side at
0.88 V after a dark row and at 0.69 V after a saturated one. With TX at 3.0 V that node only climbs
toward TX's channel in subthreshold, so it ends near where it started, plus a logarithm of the
time, and the next read's TX carried the difference (about 700 e-) to FD; a longer shutter TX helps
only by that logarithm, as the attempts above showed.

A TX at 4.5 V through the whole shutter, from a rail switched by the row's RST, read 0.36 mV at tt
and 0.14 mV at ss_cold (scratch history runs with an ideal switched rail), and 0.084 and 0.148 mV
with a row driver that has a pull-up on each rail (`signoff sim ... history` on the working tree).
But it left the photodiode side at FD's level as TX fell, and where FD was back at the pixel supply
by then that level lay above a read's channel: the model's charge-to-voltage deck, whose pixel
supply has no wire and recovers in 2 ns, lost the first 900 e- of every read (CDS 0.3 mV at 0 e-
and 48 mV at 2,012 e-, model bench at tt, INL 6.2%). Ending the 4.5 V level with RD (a version that
took the RD phase) failed the same way, because TX's slow step down overlapped FD's return.

Fix: a sequencer phase of its own, TX boost, high from 10 to 20 ns of every row, which meets TX
only in a shutter. TX's row driver (`tx_driver` in the benches' driver library) takes TX to 4.5 V
while it is high and to 3.0 V otherwise: TX is on hard while RST takes FD down with the pixel
supply, so the photodiode side follows FD whatever it held, and the step to 3.0 V a clock before
the supply returns couples it below TX's channel, from where it climbs for about 20 ns. A read's
80 ns TX at the same 3.0 V passes that level, so the read takes a small fixed pedestal and never
leaves charge on the photodiode side. Lag read 0.02 mV at tt, 0.51 mV at ss_cold, 0.71 mV at
ss_hot and 0.02 mV at ff_hot, the dark read 34.2 and 28.5 mV at tt and ss_cold (against 4.7 and
2.8 mV before), and the model's INL over 0 to 16,100 e- 0.38% at tt and 0.33% at
ss_cold (`signoff sim` of history and model on the working tree). The history bench now names
lag_mv as printed, because signoff took 0.02 mV against a 1 mV limit for a unit error.

## Model's reset settling at ff_hot after VPIX took its drawn wire

In the same CI run the model's reset settling at ff_hot was 56.0 ns against the transistors'
46.9 ns (19.4% against 15%). Before the one-segment column took VPIX's drawn width and wiring
capacitance, the model bench read 6.7% at ff_hot with the clamp's release kick in the model (a
scratch run on the merged repairs), and the transistors' reset settling was 84.9 ns. At ff_hot
the reset step is only about 10 mV, because the hard reset raises FD and the bus settles close to
the clamp level, so the settling time rests on small terms.

Cause: the transistors' read deck ran at reltol 1e-4, and at that tolerance the bus's final reset
level at ff_hot sat 2.4 mV above the level that reltol 1e-5 gives (1.6861 against 1.6837 V, the
same deck rerun by hand), which is a third of the 7 mV step, so the transistors' settling time was
short by 9 ns. Fix: the model's transistor read runs at reltol 1e-5, as the history bench does
(52 s at ff_hot). The model bench then read 8.8% at tt, 9.5% at ss_cold, 10.1% at ss_hot and 10.1%
at ff_hot (`signoff sim ... model` at each corner on the working tree).

## Model's reset settling started from the clamped level

With RST from 4.5 V the bus settles, after the clamp opens, only about 10 mV from the clamp level
at ff_hot, and the model's reset settling read 64.5 ns against the transistors' 84.9 ns (23.95%,
scratch model run at ff_hot on the merged repairs). The clamp's release leaves charge on the bus
that the model left out. The model now starts the reset step from the clamped level plus that
charge over the bus and hold capacitance, the charge measured on the clamp alone with the bus held
at the clamp's own level (-16.6 fC at tt, -20.3 fC at ff_hot), which gave 6.7% at ff_hot and 7.3%
at tt (scratch runs). A first version held the bus at the block's clamped level, a few mV from the
clamp's rail, and counted the clamp's DC current as kick (+41.8 fC at tt).

## Transfer bench without the wire library in CI

The transfer bench, written before the wires followed the corner, did not include the wire
library that the one-segment column's row wires need, so it gave no value at any corner in the CI
run of ab6bf7f. It includes it now; a `signoff sim` at tt read 2.8e-5% left.

## Array lines' drivers shared names with the sequencer's digital nodes

The column bench's level shifters of the array lines drove nodes named `d_rst30`, `d_shr` and so
on, the names of the sequencer's digital outputs into its DAC bridge. ngspice took no error, but
the analog node read 3 mV while its level shifter's latch said 3.3 V, so the lines did not follow
the warm-up rows' pulse trains: in doc/column_rows.png of the CI run of ab6bf7f, OUTR and OUTS sat
at 0 V until row 30, and row 30 read 155 mV dark. Found by reading the warm-up's nodes in a scratch
copy of that run's deck cut at 18.7 us (in_shr and the driver at 1.8 V, the shifter's output at
3 mV, SHR at 0 V); renaming the shifter's output alone gave SHR at 3.3 V there. The nodes between
the level shifters and the line drivers are now `h_*`. The judged rows' figures moved little once
mended (TX after SHR 18.27 against 18.15 ns, power 64.98 against 64.78 uW at tt, CI runs of ab6bf7f
and 63b1019), but only the second run's lines follow every row.


## Noise bench named TX's old level shifter

The CI run of 2b17369 ended SIGNOFF FAIL on the noise bench alone (read noise, its operating point
and the input-referred stretch row gave no value at any corner), because the bench reads each
line driver's on-resistance by device name and still named TX's level shifter, which TX's row
driver replaced. The bench and its post-processing now name the row driver's pull-down (and count
the driver's other devices with the level shifters); `signoff sim ... noise` then read 381.4,
346.0, 376.3 and 424.4 uV at tt, ss_cold, ss_hot and ff_hot on the working tree. Every other row
of `signoff/altseg.toml` was met in that run, lag at 0.02, 0.51, 0.71 and 0.02 mV. The column
offset at ss_cold (a project row, at most 3 mV) rose from 0.10 to 1.05 mV in it: the dark read's
pedestal from the shutter's photodiode side moves with mismatch at ss_cold (26.4 to 30.4 mV over
the 30 samples, against 33.8 to 34.3 mV at tt). This is not mended; it is left within the row.

## Segment not clean beside its neighbour columns

The drawn segment was clean in DRC alone, but three copies abutted at the 7 um pitch gave 64
hvntm.2 errors in the kit's KLayout deck (two at each pixel, 0.44 um against 0.7 um), and no
sign-off saw it because `signoff/segment.toml` judged one segment. The pixel's hvntm box, 0.185 um
around the device chain, stopped 0.075 um inside the left edge and 0.365 um inside the right; nsdm
kept 0.135 um at the left, less than half of its 0.38 um spacing. Magic showed nothing, because it
grows and bridges its own hvntm. The tile of three segments is now a cell of
`signoff/segment.toml`, and it failed as above on the old layout (`signoff run
signoff/segment.toml --only drc,lvs,pex` at eca2949). nsdm and hvntm now run as bands across the
whole pitch, which merge with the next column's. The extracted netlists of the segment and the
tile were the same before and after, comment lines aside, so the benches simulate the same netlist.

## Local bus ran on into the next segment

Every pixel drew its met2 column lines, LBUS included, from its foot to its top, so the segment's
local bus reached both of its edges and touched the next segment's. In a column of 32 segments
stacked at 224 um the 32 local buses join into one line of 1,024 select junctions, and every segment
switch ties it to GBUS, which undoes the segmentation. No sign-off saw it: the segment's LBUS is
internal, the tile has neighbours only at the side, and the column benches instantiate the extracted
segment as separate subcircuits. A stack of two segments with its own schematic is now a cell of
`signoff/segment.toml`, and its LVS failed on the old layout (390 nets against 391, one local-bus
net with 66 select junctions; `signoff run signoff/segment.toml --only drawn` at 2772221). LBUS now
starts 0.14 um (met2's spacing) above each pixel's foot, and the metal option of pixels 1 to 31
bridges the gap, so the local bus ends at pixel 0's foot. The stack matches and the segment and tile
stay clean. Between the segment's extracted netlists of 2772221 and 899ae12 (`signoff extract
signoff/segment.toml segment` on each) only three capacitors changed, by 0.02 fF at most, and LBUS
carries 53.9 fF of wiring as before (sum of its capacitors in the extracted netlist of the CI run of
899ae12).
