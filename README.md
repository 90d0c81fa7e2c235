# altseg

altseg is one readout column for a high-frame-rate CMOS image sensor on SKY130. It reads a
1,024-pixel column of 4T pixels at 7 um pitch in a 1 us row, with each CDS level settled to
1 mV. The column bus is segmented: every 32nd pixel carries a second switch (SEG) that joins its
group's local bus to the global bus, and the other 31 pixels carry the same switch as a dummy
tied to VSS. The selected pixel therefore drives about 64 switch junctions instead of 1,024. The
column current sink is on only inside each row's read window.

```
 PD ─ 4T pixel ×31 ─┐ local bus                       global bus (7.17 mm)
 PD ─ 4T pixel+SEG ─┴──[SEG]──┬──── ... 31 off SEG switches ... ──┬── CDS S/H ── OUTR, OUTS ── ADC 100 fF
                              │                                  └── cascoded sink (EN, filtered mirror gate)
 1.8 V TX RST SEL SEG SHR SHS EN ── level shifters ── 3.3 V
```

Every analog block is a hand-written SPICE subcircuit in `cells/`, on the kit's 5 V devices
(nfet_g5v0d10v5, pfet_g5v0d10v5, the native nfet_05v0_nvt for reset) and cap_mim_m3_1. The
sizes come from the gm/ID, capacitance and on-resistance tables that `make tables` builds from
ngspice sweeps (`tools/tables.py`).

| block | file | what it is |
|---|---|---|
| pixel | `cells/pixel.spice` | TX, native reset, source follower, select, and the second switch |
| segment | `cells/segment.spice` | 32 pixels on one local bus, pixel 0 with the segment switch |
| sink | `cells/sink.spice` | cascoded 12:1 mirror of IBIAS, filtered mirror gate, cascode gated by EN |
| cds | `cells/cds.spice` | two 300 fF MIM hold capacitors behind NMOS switches with half-size dummies |
| level_shifter | `cells/level_shifter.spice` | 1.8 V to 3.3 V latch with inverter drivers; TX uses a slow pull-up |

## Results

All figures are from the schematic (no layout yet), from `signoff run signoff/altseg.toml` in the CI run of
2026-12-22 on a clean clone (`bash .ci/run`), whose table is `build/signoff/altseg/spec/values.csv`.
The limits are the specification's.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| bright minus dark read, 12,000 e- (mV) | at least 300 | 532.0 | 528.0 | 503.1 | 535.3 |
| reset level error at its sample (mV) | at most 1 | 0.18 | 0.06 | 0.07 | 0.52 |
| signal level error at its sample (mV) | at most 1 | 0.14 | 0.06 | 0.10 | 0.41 |
| sink current error 100 ns after EN (%) | at most 2 | 0.35 | 0.11 | 0.15 | 0.57 |
| linear CDS swing (mV) | at least 600 | | 1247 | | |
| read noise, estimate from .noise plus kT/C (uV rms) | at most 700 | 350 | 342 | 343 | 341 |
| column offset, sigma of 30 mismatch samples (mV) | at most 3 | 0.82 | | | |
| power per column, level shifters included (uW) | at most 70 | 46.4 | | | |
| disabled sink current (nA) | at most 10 | | | | 0.31 |
| input-referred noise (e- rms, stretch) | at most 20 | 9.2 | 8.4 | 10.2 | 11.0 |
| conventional over segmented settling time (stretch) | at least 1.5 | 1.70 | 1.77 | 1.73 | 1.08, missed |

At ss_cold the first operating point of the column, compare and noise transients (all supplies
at 0 V before the ramp) converges only through ngspice's transient fallback, which signoff notes.
The ramp then sets every node, and the noise deck's own operating point at the signal phase is
checked against the transient (5.6 to 7.3 mV against the project's 10 mV row).

The stretch comparison misses at ff_hot. There both columns settle slowly into the 1 mV band
(409 ns segmented, 441 ns conventional, from TX falling, in the compare bench, which keeps SHS
closed for 2 us), while the column bench's own reference runs put the signal error at its
sample at 0.41 mV. The slow part at ff_hot has not been traced yet. Everything that is not met
or not built yet is listed in `signoff/pending`, which CI prints.

The column bench also prints the bus level after RST falls at the far segment (1.36 V at tt),
the two sample-order margins (TX starts 1.5 to 2.4 ns after SHR opens, EN starts to fall 9.8 ns
after SHS opens) and the step on which signal settling is judged (611 to 621 mV). The waveform
of rows 30 to 32 at tt is in `doc/column_rows.png`, made by `tools/plot_column.py` from the
column deck of that CI run.

![column rows 30 to 32 at tt](doc/column_rows.png)

## Running it

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with pytest, and
`signoff`, the sign-off command installed on this machine. Only a run of `signoff` whose last
line is SIGNOFF PASS is signed off; until the parts in `signoff/pending` are built, a whole run
ends SIGNOFF OPEN at best.

On a fresh clone:

```
make column      # builds the tables and runs the column read at typical, printing the bright and dark read
make test        # the project's own tests (pytest)
```

`bash .ci/run` is what CI runs: it installs pytest, builds the tables, prints the pending list,
runs `signoff run` on every configuration in `signoff/`, and runs `make test`. One bench at one
corner is `make bench BENCH=noise CORNER=ss_hot`.

## Benches

| bench | deck | what it judges |
|---|---|---|
| column | `benches/column.sp` | dark row 30, bright row 31 on segment 0, dark row 32 on segment 1; read, settling against per-sample reference runs, power, margins |
| sink | `benches/sink.sp` | wake-up against a run with EN on for more than ten filter time constants, and leakage |
| noise | `benches/noise.sp` | .noise at the signal phase with FD held at its transient level, CDS weighting, kT/C; parts printed apart |
| fpn | `benches/fpn.sp` | one dark row, 30 fixed-seed mismatch samples |
| swing | `benches/swing.py` | charge ramp at ss_cold on segment 0; the output where the gain from FD falls 10% |
| compare | `benches/compare.sp` | the same read on a conventional column with 992 lumped select switches |

The measurements the project writes itself are `benches/settle_time.py`, `benches/noise_post.py`
and the search in `benches/swing.py`, each with tests in `tests/`. The design review of the plan
and the cases found since are in `doc/design_review.rst`.
