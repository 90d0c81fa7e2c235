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
