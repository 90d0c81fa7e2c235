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
