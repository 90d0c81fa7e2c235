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
                              │                                  ├── cascoded sink (EN, filtered mirror gate)
 pixel supply VPIX ───────────┴──────────────────────────────────┼── reset-drain driver (RD)
                                                                  └── bus clamp to VLOW (CLAMP)
 1.8 V TX RST SEL SEG SHR SHS EN RD CLAMP ── level shifters ── 3.3 V (RST 4.5 V, TX 3.0 V read / 4.5 V shutter)
```

Every analog block is a hand-written SPICE subcircuit in `cells/`, on the kit's 5 V devices
(nfet_g5v0d10v5, pfet_g5v0d10v5, the native nfet_05v0_nvt) and cap_mim_m3_1. The sizes come from
the gm/ID, capacitance and on-resistance tables that `make tables` builds from ngspice sweeps
(`tools/tables.py`). The segment is also drawn (`layout/segment.py`), and every column bench
simulates its extracted netlist.

| block | file | what it is |
|---|---|---|
| pixel | `cells/pixel.spice` | TX, native reset, source follower, select, and the second switch |
| segment | `cells/segment.spice`, `layout/segment.py` | 32 pixels on one local bus, pixel 0 with the segment switch |
| sink | `cells/sink.spice` | cascoded 12:1 mirror of IBIAS, filtered mirror gate, cascode gated by EN |
| cds | `cells/cds.spice` | two 300 fF hold capacitors of five MIM units each, NMOS switches with half-size dummies |
| reset_drain | `cells/reset_drain.spice` | drives the pixel supply VPIX at VDD, or at VLOW for a hard reset |
| bus_clamp | `cells/bus_clamp.spice` | holds the bus at VLOW while the read row resets |
| level_shifter | `cells/level_shifter.spice` | 1.8 V to 3.3 V latch with inverter drivers; the benches' TX row driver (driver library) puts two into the 4.5 V domain, one for TX and one for TX with the boost phase |

## Results

The figures below are from the CI run of 2026-12-25 on a clean clone at commit 899ae12 (`bash
.ci/run` with an empty HOME), whose table is `build/signoff/altseg/spec/values.csv`. In that run
`signoff run --release` ended SIGNOFF PASS on `signoff/altseg.toml` and on `signoff/segment.toml`,
and the tests passed. The three planted faults of `signoff/altseg.toml` and the segment's three
layout faults (LVS of the segment, DRC of the three-column tile and LVS of two stacked segments)
were each caught. A second CI run, at e2387ee, whose changes are documents only, ended SIGNOFF PASS
on both configurations with the same table, byte for byte. The stretch row `model_inl` is printed
and is missed at ss_cold, ss_hot and ff_hot; it and the model's missing noise part are listed in
`signoff/pending`. In the column benches the segment is extracted (capacitance only) and the other
blocks are schematics; the sink and start-up benches hold no drawn block. The limits are the
specification's, and the rows under *project rows* are the project's own.

| row | limit | tt | ss_cold | ss_hot | ff_hot | view |
|---|---|---|---|---|---|---|
| bright minus dark read, 12,000 e- (mV) | at least 300 | 508.4 | 492.1 | 473.2 | 522.7 | segment extracted |
| reset level error at its sample (mV) | at most 1 | 0.07 | 0.08 | 0.22 | 0.08 | segment extracted |
| signal level error at its sample (mV) | at most 1 | 0.07 | 0.13 | 0.03 | 0.08 | segment extracted |
| sink current error 100 ns after EN, worse of single and periodic wake (%) | at most 2 | 0.0401 | 0.2425 | 0.4171 | 0.1598 | schematic |
| linear CDS swing in charge from the dark read, worse of dark and saturated row before (mV) | at least 600 |  | 717.6 |  |  | segment extracted |
| read noise, estimate from .noise plus kT/C (uV rms) | at most 700 | 381.4 | 346 | 376.3 | 424.4 | segment extracted |
| column offset, sigma of 30 mismatch samples (mV) | at most 3 | 0.126 |  |  |  | segment extracted |
| power per column, gross draw of every supply, array lines' share included (uW) | at most 70 | 64.78 |  |  |  | segment extracted |
| disabled sink current (nA) | at most 10 |  |  |  | 0.4359 | schematic |
| wrong states at start-up, every supply order (count) | 0 | 0 | 0 | 0 | 0 | schematic |
| model settling time against the transistors (%) | at most 15 | 8.91 | 9.5 | 10.16 | 10.31 | model |
| sequencer bench failures | 0 | 0 |  |  |  | RTL |
| unknown outputs after reset | 0 | 0 |  |  |  | RTL |
| routing violations after the flow | 0 | 0 |  |  |  | routed sequencer |
| worst slack, slow and fast with 5% derate (ns) | at least 0 | 0.1304 |  |  |  | routed sequencer |
| input-referred noise (e- rms, stretch) | at most 20 | 9.048 | 8.405 | 9.537 | 9.901 | segment extracted |
| model INL over a 64-step ramp, 0 to the 17,600 e- full well (%, stretch) | at most 0.5 | 0.323 | 0.5099 | 1.227 | 0.8509 | model |
| *project rows* | | | | | | |
| electrons left in the photodiode after TX, of the charge (%) | at most 1 | 3.242e-05 | 3.763e-05 | 2.935e-05 | 1.621e-05 | segment extracted |
| lag: same charge after other histories (mV) | at most 1 | 0.01647 | 0.5135 | 0.7037 | 0.02706 | segment extracted |
| CDS step on which signal settling is judged (mV) | at least 600 | 736.5 | 734.1 | 698.9 | 738.6 | segment extracted |
| TX starts after SHR opens, worse of near and far column (ns) | at least 0 | 18.15 | 17.15 | 12.15 | 19.15 | segment extracted |
| EN starts to fall after SHS opens, worse of near and far column (ns) | at least 0 | 9.83 | 9 | 4.84 | 10.62 | segment extracted |
| sequencer edges off the timeline, six transients (count) | 0 | 0 | 0 | 0 | 0 | segment extracted |
| sequencer edges checked, six transients (count) | at least 194 | 200 | 200 | 200 | 200 | segment extracted |
| noise operating point against the transient (mV) | at most 10 | 5.585 | 5.101 | 5.553 | 6.626 | segment extracted |
| TX after SHR, least of 30 mismatch samples (ns) | at least 0 | 32.1 | 32.31 |  | 31.9 | segment extracted |
| column offset, sigma of 30 mismatch samples (mV) | at most 3 |  | 1.044 |  | 0.2033 | segment extracted |
| CDS switches' threshold difference, sigma of 30 samples (mV) | at least 4 | 10.44 |  |  |  | segment extracted |
| conventional over segmented settling time (stretch) | at least 1.5 | 2.293 | 1.592 | 1.779 | 2.418 | segment extracted |
| dark read after a bright row's conversion through a reset sampler (mV) | at most 1 | 3.3e-06 | 9.8e-07 | 1.008e-05 | 0.002994 | schematic |
| model's reset level error at its sample, tail alone (mV) | at most 1 | 0.005355 | 0.01443 | 0.2112 | 0.00016 | model |
| model's signal level error at its sample, tail alone (mV) | at most 1 | 2.2e-05 | 4.8e-05 | 0.002574 | 2e-05 | model |
| model's sink current error 100 ns after EN (%) | at most 2 | 0.0527 | 0.265 | 0.439 | 0.1572 | model |
| model's wake against the transistors' (percentage points) | at most 0.1 | 0.0121 | 0.0018 | 0.0029 | 0.0187 | model |
| drop across SEL and SEG at 12 uA, segment alone (mV) | at most 50 | 39.46 | 35.47 |  | 44.68 | segment extracted |

The mismatch runs draw each device's threshold shift as a delvto per instance, which is how the
kit's combined models carry the mismatch of nfet_g5v0d10v5 and the native device. Their subcircuits
there hold no per-instance draw of voff or nfactor, and the one of toxe is commented out. The extracted pixel devices use the same
subcircuits. The offset bench prints the draw of the two CDS switches, and the spread of their
difference over the 30 samples (10.4 mV at tt, 8.2 mV expected) shows that the run moves them.

The dark read sits 29.0 mV above zero at tt (row 32 of the column bench). The bench's photodiode
holds no charge above its 1.5 V pinning level and an emptied one gives no electrons, so at 0 e- FD
moves by TX's own feedthrough and by the pedestal that the shutter leaves on TX's photodiode side:
the shutter ends that node a little below the level that a read's 80 ns TX at 3.0 V brings it to,
so each read carries a few hundred electrons from it to FD (the transfer bench's 0 e- case, FD
-36.7 mV across TX at tt). It is the same in every row, and the CDS output's range is counted
from the dark read. Row 30, whose pixel was read in every warm-up row and never shuttered, reads
1.4 mV. The column bench also prints FD's reset level in each of its three rows, the
bus level after the reset at the far and the near end, the electrons left in each read's
photodiode after TX, and the step on which signal settling is judged. The waveform of rows 30 to
32 at tt is in `doc/column_rows.png`, made by `tools/plot_column.py` from the column deck of the
CI run named above (63b1019), driven by the sequencer.

![column rows 30 to 32 at tt](doc/column_rows.png)

At ss_cold and in some benches at every corner the first operating point (all supplies at 0 V
before the ramp) converges only through ngspice's transient fallback, which signoff notes. The
ramp then sets every node, and the noise deck's own operating point at the signal phase is
checked against the transient (row `noise_operating_point`). Everything that is not met or not
built yet is listed in `signoff/pending`, which CI prints.

## Budgets

The plan's budgets against what was measured. Every measured figure is from the CI run named
under Results, on this project's machine (8 cores), with the segment extracted and the other
blocks as schematics.

| quantity | budget | limit | measured |
|---|---|---|---|
| power at tt, every supply's gross draw | 60 uW | 70 uW | 64.8 uW (tt) |
| signal settling to 1 mV at ss_hot | 250 ns | 400 ns | 188 ns (compare bench, segmented column) |
| swing in charge at ss_cold | 700 mV | 600 mV | 718 mV |
| read noise, worst corner | 500 uV | 700 uV | 424 uV (ff_hot) |
| column offset, sigma | 1 mV | 3 mV | 0.13 mV at tt, 1.04 and 0.20 mV at ss_cold and ff_hot |
| lag, every corner | 0.5 mV | 1 mV | 0.02, 0.51, 0.70 and 0.03 mV at tt, ss_cold, ss_hot and ff_hot |
| CI on 8 cores | 30 min, 200 CPU-min | 120 min | 39 min and 250 CPU-min for both configurations and the tests, over the aims |

## Supplies and power sequence

| supply | level | what it feeds | network, one column's share of 1,024 |
|---|---|---|---|
| VDD | 3.3 V | sink, CDS, reset-drain pull-up and VPIX, level shifters | 0.2 ohm and 10 nF for the array |
| VDDL | 1.8 V | 1.8 V inputs of the level shifters | 0.5 ohm and 2 nF |
| VLOW | 1.8 V, sinks | the reset drain's pull-down and the bus clamp | 0.1 ohm and 10 nF |
| VRSTH | 4.5 V | the row drivers of RST, and TX's in a shutter | row drivers' own rail |
| VTXH | 3.0 V | the row drivers of TX in a read | row drivers' own rail |

VLOW takes the hard reset's charge, so no reset charge reaches the 1.8 V logic supply. It must be
a rail that sinks: each pulse brings it about 4.8 pC a column, 0.55 mA peak a column (column bench,
tt). The power row counts each supply's gross draw and never a current back into a supply, with
the array lines' drivers (the full row lines and column phases, and their VRSTH and VTXH) at one
column's share.
When a shutter's TX steps from 4.5 to 3.0 V, VTXH takes back the TX line's charge over 1.5 V
(about 3.3 pC a row for 1,024 columns), less than a read's TX draws from it, so on average VTXH
still sources; its regulator must take that step.

Either of VDD and VDDL may come up first, with ramps from 100 ns to 100 us, and VLOW, VRSTH and
VTXH come up with the first of them or after both. The 1.8 V inputs must sit at their idle levels
(all low) until every supply is up. With VDD up and VLOW still down, each column's reset drain
feeds VLOW from VPIX through its native pull-down (the start-up bench prints `vlow_backfeed_ua`),
so VLOW's regulator must hold it at 0 V until its ramp, or VLOW must come up with VDD or before it.
Once every supply is up, every level-shifter output follows its input and the sink is off, or on
within 2% of its held-on current when EN is high. The sink's mirror gate charges from 0 V through
its filter (1.0 Mohm and 1.79 pF) after power-up, so the first row (the release of the sequencer's
reset) must come at least 20 us after the last supply is up, as in the startup bench. A row started
sooner is read with the sink's current still low, and its CDS levels are not settled to 1 mV. The
`startup` bench runs both orders of VDD and VDDL, each with VLOW, VRSTH and VTXH first and last and
with both ramps, and counts every state that is not as intended (the specification's row
`startup`).

## Drawn segment

`make layout` runs `layout/segment.py` (gdstk), which draws the pixel once and places it 32 times at
7 um pitch by translation alone, and writes `build/gds/segment.gds`. The second switch is drawn
alike in every pixel. Pixel 0 wires it from LBUS to GBUS under SEG, and pixels 1 to 31 tie its
terminals to VSS in metal. GBUS and VPIX run up the column on met2, the row lines cross each pixel
on met3, and every pixel has its substrate tap. The local bus (LBUS, also met2) starts 0.14 um above
each pixel's foot, and the metal option of pixels 1 to 31 bridges that gap to the pixel below. Pixel
0's option leaves it open, so each segment's local bus ends at the segment's own boundary while
GBUS, VPIX and VSS run on into the next segment. The photodiode's area (4.6 by 3.3 um) is kept free
of devices and wires and marked, which gives a fill factor of 31% (printed by `make layout`).

A sensor places these columns side by side, so each implant and marker of the pixel either reaches
the cell's edge, where it merges with the next column's, or stays at least half its spacing rule
inside it. The thick-oxide marker (hvi) covers the whole pixel, and the n+ and tip implants (nsdm,
hvntm) run across the whole pitch over the device chain, because the chain starts 0.26 um from the
left edge. The native implant (lvtn) and the tap's p+ implant lie more than 1 um inside. `make
layout` therefore also writes `build/gds/segment_tile.gds`, three copies of the segment placed
side by side at the pitch by translation alone. The tile's row lines, SEG and VSS run through all
three columns, and each column's GBUS and VDD are labelled apart (`cells/segment_tile.spice`).
The column places its segments one above the other, so `make layout` also writes
`build/gds/segment_stack.gds`, two segments with the second placed 224 um above the first by
translation. Its rows (0 to 63) and its two SEG lines are labelled apart, and GBUS, VDD and VSS
are shared. Its schematic (`cells/segment_stack.spice`) gives each segment its own local bus, so
LVS of the stack refuses a local bus that runs on into the next segment.

`signoff/segment.toml` runs DRC in KLayout and Magic on the segment, the tile and the stack, LVS of
all three against their schematics, and extraction of capacitance, and judges the drop across SEL
and SEG at 12 uA on the extracted segment at tt and two extremes. The photodiode itself is not
drawn: the transfer gate's source is a contacted diffusion that carries the PD label, so the
extracted PD node has a 0.29 um2 junction that a pinned photodiode would not have.

| extracted net | wiring capacitance |
|---|---|
| GBUS through one segment | 32.7 fF (0.146 fF/um) |
| LBUS | 53.9 fF |

The two figures are the sums of the wiring capacitors on each net in the extracted netlist of the
CI run named under Results; the devices' junctions are not included.

The bus model takes the drawn GBUS's 0.146 fF/um for the 30 undrawn segments, and the sections
and row wires that the drawn segments hold carry no capacitance of their own in the benches.
`tools/plot_layout.py` makes the two pictures from the GDS (`make layout-plots`).

![the drawn segment](doc/segment_layout.png)

![one pixel, enlarged](doc/pixel_layout.png)

## Floorplan of the column bottom

The sink, the CDS, the ADC load, the reset-drain driver and the bus clamp sit below the array in a
strip as wide as one pixel (7 um). Every device there is shaped to fit that width, and the blocks
are stacked along the column. The heights are estimates from the netlists until the bottom is
drawn. Each MIM unit is at most 5.5 um wide and long, so its bottom plate keeps 1.2 um from the
next column's, and along the strip a unit takes its length plus 1.48 um. The signals run on met1
and met2, with no met3 beside the plates. A transistor finger takes its gate length plus one
contacted diffusion strip of about 0.4 um, and each group of devices adds about 1.5 um for its
tap and spacing.

| block | devices | arithmetic | height (um) |
|---|---|---|---|
| CDS | 10 MIM units 5.5 x 5.16 (60 fF each, 300 fF a side), two switches W 4 with their W 2 dummies | 10 x (5.16 + 1.48) = 66.4 for the capacitors; each switch and its dummy share one diffusion, 2.0 a side, with a tap 5.5 | 72 |
| ADC load | 4 MIM units 5.5 x 4.275 (50 fF each, 100 fF a side) | 4 x (4.275 + 1.48) | 23 |
| sink | 28 MIM units 5.5 x 5.5 (Cf), Rf and Rb as 10 side-by-side segments each, M1 as two columns of 6 fingers, M2 as 10 fingers of W 4.8, eight small devices | Cf 28 x 6.98 = 195.4, Rf 105, Rb 19, M1 8.6, M2 14.2, small devices 9.2, taps 4.5 | 356 |
| reset-drain driver | PMOS W 6 L 0.5 as 2 fingers, native NMOS W 8 L 0.9 as 2 fingers | 2.0 plus 0.7 of n-well enclosure, 2.8 plus 1.0 of native implant enclosure, 1.3 from the n-well to the NMOS, tap 1.5 | 9.5 |
| bus clamp | NMOS W 12 L 0.5 as 3 fingers | 3 x 0.5 + 2 x 0.4 + 0.6, tap 1.5 | 4.5 |
| total | | | 465 |

The level shifters are not in the strip. Those of the row lines belong with the row drivers at
the side of the array, and the column phases (SHR, SHS, EN, RD, CLAMP) are common to every
column. The sink is the tallest block, and its filter capacitor alone takes 195 um. MIM
capacitors lie between met3 and met4, so Cf, whose bottom plate is VSS, can be placed over the
sink's own transistors and resistors when the bottom is drawn, which would bring the sink down to
about 200 um. The table does not count on that overlap.

## Row sequencer

`rtl/row_sequencer.sv` counts the 100 clocks of a row and the 1,024 rows of a frame, and drives
the read row, the shutter row an exposure ahead, and the phases of the row timeline from
flip-flops. A reset clears every phase at once, the start row and the exposure are taken while it
is held, and the first clock edge after its release begins the start row. `rtl/row_decoder.sv`
turns the two addresses and the phases into row lines and the segment selects, with every
unaddressed line low. The TX boost phase goes to the row drivers unaddressed: each TX row driver
takes TX to VRSTH while it is high, which TX meets only in a shutter. The decoder belongs with the
pitch-matched row drivers, so the flow takes the sequencer alone.

The column bench runs both through d_cosim as a Verilator library (`make logic`), because Icarus
under d_cosim runs only once per ngspice process and the deck runs six transients (R14). The
sequencer starts at row 30 with an exposure of one row, so each judged row is shuttered inside
the hard reset at the start of the row before it. Rows 24 to 29 read pixel 30 from pulse trains in series with the
sequencer's lines, which stay low while it is held in reset, so the sink wakes in every row before
the judged ones. The bench clock is a pulse source taken into the logic through a bridge, and the
reference runs stop it for 1 us just before their sample edge. Every transient checks the RST, TX,
SHR, SHS and EN edges that it should contain against the timeline (`edge_errors`,
`edges_checked`). The TX boost phase and TX's step from 4.5 to 3.0 V are not among the checked
edges; the sequencer bench checks the phase against its reference model.

`flow/run.sh` runs the stock OpenROAD flow on sky130hd with the slow view at 1.60 V and 100 C and
the fast view at 1.95 V and -40 C, both beyond the logic supply's 1.71 to 1.89 V and the
temperature range, because the kit has no views at their ends, and with a 5% derate.

| figure (CI run at 63b1019) | value |
|---|---|
| routing violations | 0 |
| worst setup slack (ns) | 3.36 |
| worst hold or removal slack (ns) | 0.13 |
| area, tap cells included (um2) | 2885 |
| cells, fill excluded | 386 |

## Model

The Python model in `model/` predicts the column's settling, the sink's wake-up, the read noise
and the CDS transfer from block simulations that `benches/model.py` runs at the same corner. The
same bench runs one transistor read, and the model's settling time must agree with it within 15%
(row `model_settling`).

Settling is slew at the sink current into the bus capacitance, then one Elmore time constant into
the 1 mV band, handed over where the exponential's slope equals the slew rate. In the source
resistance the follower counts as gm(1 - Cgs/C_FD) + gmb, because FD floats and follows the source
through Cgs (R15), and SEL and SEG each count their own gm + gmb, since a switch conducts more as
the bus falls. Capacitances come from AC test sources on the extracted segment and the column
bottom, the follower's and the switches' parameters from operating points of the schematic pixel
on the bus wire and the sink, and FD's charge-to-voltage curve from pixel 31 of the extracted
segment reading 0 to 20,000 e-. The levels between which each step settles come from the
transistor read, because FD floats and its reset level is not a model parameter, and the reset
step starts from the level that the clamp leaves as it opens: the charge that the clamp's release
puts on a held bus, measured on the clamp alone, over the bus and hold capacitance. Wake-up is
predicted from the charges that M1's fingers and the wake-charge cancel device Md push onto the
mirror gate, each simulated alone with the gate held by a source while its other node moves
between the sink's off and on levels, over the gate's own capacitance from an AC test, carried to
the EN edge through the filter's time constant, the mirror's gm/I and the cascode's recovery. The
model bench also runs the transistors' single wake and prints the difference
(`wake_difference_pct`, row `model_wake_against_transistors`). Noise is the follower, sink and wire parts of a .noise run of the
pixel block through the model's bus pole with the CDS weighting, SEL and SEG as 4kT R_on, and kT/C
of the hold capacitors; the level shifters' part is not in the model.

The judged row of the model's read holds its reset sample to 700 ns and SHS to 1.8 us, so both
levels settle fully even in a faulty column, and its charge arrives during the hard reset, because
a photodiode filling later couples into FD and moves the bus while the reset level settles. The
model's own errors are taken at the timeline's sample instants and held at the specification's
limits by project rows. They are the exponential tails of slew and one time constant alone, with
no slow term (the sink's recovery, FD's coupling), so those rows can fail only on a gross fault.
The INL ramp runs from 0 to the full well (17,600 e-, the swing's 10% gain point at ss_cold,
17,684 e- in the CI run of 2f69f83, rounded down). Over a full well set at 10% gain loss INL cannot
be held at 0.5% at every corner (design review, R34), so the stretch row `model_inl` stays listed
in `signoff/pending` with its figures.

| figure (CI run at 63b1019) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| settle_error_pct, worse of reset and signal (%) | 8.87 | 9.49 | 10.17 | 9.87 |
| model's read noise (uV rms) | 356.4 | 312.9 | 337.9 | 404.5 |
| model's INL, 0 to the 17,600 e- full well (%) | 0.32 | 0.50 | 1.23 | 0.85 |

## Running it

The project needs ngspice, Magic, netgen, KLayout, Icarus Verilog, Verilator, the stock OpenROAD
flow under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3 with pytest and gdstk, and
`signoff`, the sign-off command installed on this machine. Only a run of `signoff` whose last
line is SIGNOFF PASS is signed off. `signoff/pending` holds the stretch row `model_inl`, which gates
nothing and is not met at every corner, and the level shifters' part of the model's read noise,
which the model leaves out. The plot
scripts (`tools/plot_column.py`, `tools/plot_datasheet.py`) also need matplotlib, which CI does
not install.

On a fresh clone, the first two commands do all the set-up that they need, starting with the
pinned Python packages of `requirements.txt` in `build/venv` (`make venv`):

```
make column      # builds the tables, the layout and the logic, reads the column at typical (about
                 # 35 minutes) and prints the read, the settle errors and the power as a table
make test        # the project's own tests (pytest)
make layout      # draws the segment, the three-column tile and the two-segment stack into build/gds/
make logic       # builds the sequencer and decoder for the column bench's d_cosim (Verilator)
```

`bash .ci/run` is what CI runs: it installs the pinned Python packages with `make venv`, builds the
tables and the layout, prints the pending list, runs `signoff run --release` on every configuration in `signoff/`, and runs
`make test`. In the run named under Results it took 39 minutes on 8 cores and 250 CPU-minutes,
above the project's aims of 30 minutes and about 200 CPU-minutes. The same simulations have taken
up to 121 minutes and 773 CPU-minutes on a slower day of this machine (the CI run at d9dcf8a), and
on 2 cores they would take over 2 hours even at this run's speed. Most of it goes to the column
bench (six 27 us transients a corner, with full row lines and column-phase lines, 27 to 28 minutes
a corner in that run), the 90 offset samples and the history bench at reltol 1e-5.

`make convergence` runs the benches whose absolute level a row judges once more at ten times
tighter tolerance with a 1 ns step, outside CI, and writes the difference, the numerical
uncertainty of each figure (design review, R23). It was run on the model branch before the review
repairs were merged (column and history at tt at 53a6878, swing at ss_cold at 4fd9ae8), not on the
commit of the results above: the 12,000 e- read moved 1.0 mV, the settling step 1.6 mV, lag
0.05 mV, and the swing 28.4 mV (4%), the swing's search being the most sensitive to the time step.
Compare, noise, offset and sink had no tighter run, and no bench has had one since the shutter's
TX boost, so the lag of 0.71 mV at ss_hot (1 mV asked) has no measured numerical uncertainty.
One bench at one corner is `make bench BENCH=noise CORNER=ss_hot`. `make crossings` runs the
sink, start-up and offset benches at the supply, temperature and passive crossings beyond the
lock's corners, outside CI; its figures are in `doc/crossings.md`.

## Benches

| bench | deck | what it judges |
|---|---|---|
| column | `benches/column.sp` | dark row 30, bright row 31 on segment 0, dark row 32 on segment 1, after six rows of reads, driven by the sequencer and decoder through d_cosim, with full row lines and column-phase lines and each supply through its network; read, settling against per-sample reference runs with the bench clock stopped, power of gross draws, sample-order margins at the near and far column, FD's reset level of each row, electrons left after TX, the wire's R and C, and every run's logic edges |
| transfer | `benches/transfer.sp` | one column reading 0 e-, 12,000 e- and 24,000 e- after their shutters; TX's own feedthrough at 0 e- and the electrons left in the photodiode after TX (`pd_left_pct`) |
| converter | `benches/converter.sp` | a converter sampling switch with 100 fF, reset before each conversion, behind OUTR and OUTS; kickback and the carry into the next read |
| history | `benches/history.sp` | 0 and 12,000 e- read after dark, 12,000 e- and saturated rows, and after a full or an empty shutter; the largest difference is `lag_mv` |
| sink | `benches/sink.sp` | wake-up against a run with EN held on, one wake after a long off time and 36 rows back to back, and leakage |
| startup | `benches/startup.sp` | both supply orders with 100 ns and 100 us ramps; wrong states of the sink and of every level shifter |
| noise | `benches/noise.sp` | .noise at the signal phase of a row after a read row, FD held at its transient level, CDS weighting, kT/C; parts printed apart, level shifters included |
| fpn | `benches/fpn.sp` | one dark row, 30 fixed-seed mismatch samples; offset, TX margin of each sample, and the threshold draw of the CDS switches |
| swing | `benches/swing.py` | charge ramp at ss_cold after a dark and after a saturated row; the output from the dark read where the gain from charge has fallen 10%, the full well and the conversion gain |
| compare | `benches/compare.sp` | the bright-minus-dark read on a conventional column with 992 lumped select switches, each column with a dark twin |
| segment_drop | `benches/segment_drop.sp` | the drop across SEL and SEG at 12 uA, in `signoff/segment.toml` |
| model | `benches/model.py` | block simulations at the corner, the Python model, and a transistor read of 20,000 e- on segment 0; `settle_error_pct`, the model's own errors at both samples, its wake-up, INL and read noise |
| sequencer | `benches/sequencer.py` | Verilator lint of both modules, the Icarus bench against a model of the row timeline over 3.2 frames at 1,024 rows, and the reset test; `failures`, `reset_unknowns` |
| flow | `benches/flow.py` | the stock OpenROAD flow on the sequencer by `flow/run.sh`, slow and fast corners with a 5% derate; `route_violations`, `worst_slack_ns`, `area_um2`, `cell_count` |

The measurements the project writes itself are `benches/settle_time.py`, `benches/noise_post.py` and
the search in `benches/swing.py`, each with tests in `tests/`. Six planted faults are run by
`signoff run`: `tests/faults/wake_cancel_on_en.patch` (the sink's wake-charge cancel device with its
terminals on EN instead of ENB, caught by `sink_wakeup`), `tests/faults/sink_mirror_long.patch` (the
sink's output mirror lengthened to L 4u without its diode, so the sink gives about a quarter of its
current, caught by the model's `model_reset_settle`), `tests/faults/shs_falls_with_en.patch` (SHS
held one clock longer, so it falls with EN, caught by `sequencer_bench`),
`tests/faults/dummy_switch_to_gbus.patch` (one dummy switch tied to GBUS in the layout, refused by
LVS), `tests/faults/hvntm_inside_edge.patch` (the pixel's tip implant drawn 0.185 um around the
device chain instead of across the pitch, clean in the segment alone and refused by DRC of the tile
as hvntm.2) and `tests/faults/lbus_through_segment.patch` (LBUS drawn from every pixel's foot, so
the local buses of stacked segments join, refused by LVS of the stack). The design review of the
plan and the cases found since are in `doc/design_review.rst`, and the design failures met on the
way are in `doc/failures.md`.
