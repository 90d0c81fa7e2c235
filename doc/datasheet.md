# altseg readout column

altseg is one readout column for a high-frame-rate CMOS image sensor on SKY130 (sky130A). It reads
a column of 1,024 4T pixels at 7 um pitch in a 1 us row, and each CDS level is settled to 1 mV
before it is sampled. The column bus is segmented. Each group of 32 pixels has its own local bus,
and one pixel of the group carries a second select switch (SEG) that joins the local bus to the
global bus. The other 31 pixels carry the same switch as a dummy tied to VSS, so every pixel is
drawn alike and in one orientation. The selected pixel therefore drives about 64 switch junctions
instead of 1,024, and the bus settles sooner. The column current sink is on only inside each
row's read window, and a two-capacitor sample-and-hold hands the reset and
signal levels to the column ADC as OUTR and OUTS.

Every block is a transistor-level SPICE subcircuit on the kit's 5 V devices (nfet_g5v0d10v5,
pfet_g5v0d10v5 and the native nfet_05v0_nvt) with cap_mim_m3_1 capacitors. Only the input stages
of the level shifters use 1.8 V devices. The 32-pixel segment is drawn, and it is clean in DRC and
LVS alone and with three columns side by side at the pitch. The blocks below the array (sink, CDS, ADC load, reset-drain driver and bus clamp) are not
drawn yet, and their strip of 7 um by about 465 um is an estimate from the netlists.

## Block diagram

```
 PD ─ 4T pixel ×31 ─┐ local bus                       global bus (7.17 mm)
 PD ─ 4T pixel+SEG ─┴──[SEG]──┬──── ... 31 off SEG switches ... ──┬── CDS S/H ── OUTR, OUTS ── ADC 100 fF
                              │                                  ├── cascoded sink (EN, filtered mirror gate)
 pixel supply VPIX ───────────┴──────────────────────────────────┼── reset-drain driver (RD)
                                                                  └── bus clamp to VLOW (CLAMP)
 1.8 V TX RST SEL SEG SHR SHS EN RD CLAMP ── level shifters ── 3.3 V (RST 4.5 V, TX 3.0 V read / 4.5 V shutter)
```

The selected pixel's source follower drives its local bus through SEL, and the global bus through
SEG. The sink sits at the near end of the global bus, beside the CDS sample-and-hold, and segment
0 is the far end. The pixel supply VPIX feeds both the reset drains and the follower drains. The
reset-drain driver holds it at VDD and pulls it to VLOW during each reset, and the
bus clamp holds the bus at VLOW while the read row resets. The sink mirrors IBIAS 12 times through
a cascode whose gate EN switches, and its mirror gate stays biased behind a filter in every phase,
so the current returns quickly when EN rises.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.135 | 3.3 | 3.465 | V |
| VDDL | 1.71 | 1.8 | 1.89 | V |
| VLOW, a rail that sinks | 1.71 | 1.8 | 1.89 | V |
| VRSTH, the row drivers' RST rail, and TX's in a shutter | | 4.5 | | V |
| VTXH, the row drivers' TX rail in a read | | 3.0 | | V |
| temperature | -20 | 27 | 85 | C |
| IBIAS, from the sensor's bias generator | | 1 | | uA |
| row time, 100 clocks | | 1 | | us |
| clock of the row sequencer | | 100 | | MHz |
| ADC input on each of OUTR and OUTS | | 100 | | fF |

The figures below are judged at four corners. The slow corners take resistors and capacitors
high, and the fast one takes them low, for the kit's devices and for the bus and row wires, whose
sheet resistance, width tolerance, temperature coefficient and dielectric follow the corner. VLOW
follows VDDL's level at each corner, and VRSTH and VTXH are held at 4.5 and 3.0 V at every
corner.

| corner | process | VDD (V) | VDDL (V) | temperature (C) | what it bounds |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.8 | 27 | typical figures and power |
| ss_cold | ss | 3.135 | 1.71 | -20 | headroom and swing |
| ss_hot | ss | 3.135 | 1.71 | 85 | settling and noise |
| ff_hot | ff | 3.465 | 1.71 | 85 | leakage, and the level shifters' hardest ratio |

## Pins

| pin | type | level | function |
|---|---|---|---|
| VDD | supply | 3.3 V | pixels (through VPIX), sink, CDS and the level shifters' outputs |
| VDDL | supply | 1.8 V | level-shifter inputs |
| VLOW | supply, sinks | 1.8 V | the hard-reset level of VPIX and the bus clamp level; takes the reset's charge |
| VSS | ground | 0 V | substrate, hold and filter capacitor bottom plates |
| IBIAS | analog input | 1 uA into the pin | sink reference, mirrored 12 times |
| TX[1023:0] | row input | 1.8 V | transfer gate of each row, read and shutter |
| RST[1023:0] | row input | 1.8 V | reset of each row, read and shutter |
| SEL[1023:0] | row input | 1.8 V | row select |
| SEG[31:0] | segment input | 1.8 V | segment switch of each group of 32 rows, high with SEL of its rows |
| SHR | column input | 1.8 V | reset sample, taken as SHR falls |
| SHS | column input | 1.8 V | signal sample, taken as SHS falls |
| EN | column input | 1.8 V | sink enable, high in the read window |
| RD | column input | 1.8 V | pulls VPIX to VLOW for the hard reset |
| CLAMP | column input | 1.8 V | clamps the bus to VLOW through the reset |
| OUTR | analog output | 3.3 V domain | held reset level of the bus |
| OUTS | analog output | 3.3 V domain | held signal level of the bus |

Every 1.8 V input goes through a level shifter (a 1.8 V inverter, a cross-coupled 3.3 V latch and
an inverter driver) to its line. The row and segment lines are shared by every column, so
their level shifters belong with the row drivers at the side of the array, those of RST on
VRSTH (4.5 V) and those of TX on VTXH (3.0 V), except while the sequencer's TX boost phase is
high (10 to 20 ns, which TX meets only in a shutter), when TX's row driver takes it to VRSTH. The
benches' TX row driver (`tx_driver` in the driver library) has a pull-up on each rail, never on
together; the integrator's row driver must give TX these two levels in this order. The column bench drives them as full lines across
1,024 columns, with each column's gate load and the wire at the corner, from one side. The column
phases (SHR, SHS, EN, RD and CLAMP) are also common to every column, and SHR, SHS and EN run along
the bottom of the array as full lines in the column bench too. The CDS output is OUTR minus OUTS. Each output holds the bus on 300 fF, and the benches
load each with the ADC's 100 fF.

The photodiode is not part of the IP. Each pixel's transfer gate ends in a contacted diffusion
labelled PD, where the sensor's pinned photodiode is placed (4.6 by 3.3 um kept free, a fill
factor of 31%). The benches model it as a pinned photodiode that empties completely through TX.

## Row timing

A row is 100 clocks of 10 ns. RST runs from VRSTH, so FD resets hard to VPIX whatever it held
before, and VPIX is pulled to VLOW for 20 ns while RST is high. The shutter of the row an exposure
ahead runs inside the read's reset, so one VPIX pulse a row serves both, and the bus is clamped to
VLOW through the reset so that neither the bus nor the follower's source carries the last row into
FD. Times are from the start of the row in ns, and each signal is high over its interval.

| signal | rows | high |
|---|---|---|
| SEL, SEG | read row, its segment | 0 to 1000 |
| CLAMP | column | 0 to 70 |
| RST | read row and shutter row | 0 to 60 |
| RD (VPIX at VLOW) | column | 10 to 30 |
| TX | shutter row | 10 to 50 |
| TX at 4.5 V (TX boost phase) | shutter row | 10 to 20 |
| SHR | column | 0 to 370 |
| TX | read row | 400 to 480 |
| SHS | column | 490 to 880 |
| EN | column | 0 to 900 |

One character below is one 10 ns clock, with `-` high and `_` low.

```
ns           0                   200                 400                 600                 800                 1000
             |         |         |         |         |         |         |         |         |         |         |
SEL, SEG     ----------------------------------------------------------------------------------------------------
CLAMP        -------_____________________________________________________________________________________________
RST          ------______________________________________________________________________________________________
RD           _--_________________________________________________________________________________________________
SHR          -------------------------------------_______________________________________________________________
TX           ________________________________________--------____________________________________________________
SHS          _________________________________________________---------------------------------------____________
EN           ------------------------------------------------------------------------------------------__________
RST shutter  ------______________________________________________________________________________________________
TX shutter   _----_______________________________________________________________________________________________
                                                  ^                                                  ^
                                                  reset sampled                                      signal sampled
```

RST, TX and SEL of every row that is neither read nor shuttered stay low. In an array the row
lines come from the side and the column phases run along the bottom from one side, so over 1,024
columns SHR reaches the far column 12 to 17 ns after the near one, and TX about 0.6 ns. SHR
therefore falls three clocks before TX rises, so the reset is sampled at 370 ns rather than the
specification's 400 ns, and EN falls two clocks after SHS, because SHS's line is slower than EN's.
The integrator must hold at every pixel and its column: TX's rise (10% of its swing) after SHR's
switch has opened (50%), and EN's fall (90%) after SHS's switch has opened (50%). The column bench
prints both margins at the near and the far column and judges the worse (rows `sample_order_tx`
and `sample_order_en`). A pixel integrates from the fall of its shutter TX to the fall of its read
TX, so with an exposure of N rows (N at least 1) it integrates for N us plus 0.43 us.

The converter must take OUTR and OUTS together between 880 ns, when SHS opens, and the next row's
0 ns, when SHR closes again: a window of 120 ns a row.

## Power sequence

Either of VDD and VDDL may come up first, with ramps from 100 ns to 100 us, and VLOW, VRSTH and
VTXH come up with the first of them or after both. The 1.8 V inputs must stay low until every
supply is up. With VDD first, every level-shifter output stays low while VDDL is still down. With
VDD up and VLOW still down, each column's reset drain feeds VLOW from VPIX through its native pull-
down, so VLOW's regulator must hold it at 0 V until its ramp or come up with VDD. Once every supply
is up, every level-shifter output follows its input, and the sink is off, or within 2% of its held-
on current when EN is high. The sink's mirror gate charges from 0 V through its filter (1.0 Mohm
and 1.79 pF) after power-up, so the first row (the release of the sequencer's reset) must come at
least 20 us after the last supply is up, as in the startup bench. A row started sooner is read with
the sink's current still low, and its CDS levels are not settled to 1 mV.

The `startup` bench runs both orders of VDD and VDDL, each with VLOW, VRSTH and VTXH first and
last, with both ramps at every corner. EN first rises at least 20 us after the last supply is up,
and the bench counts every state that is not as intended (the specification's row `startup`).

## Row sequencer

The row sequencer (`rtl/row_sequencer.sv`) drives the row addresses, the read row's phases and the
column phases from the 100 MHz clock. It counts 100 clocks a row and steps the read and shutter
rows together at the end of every row, wrapping after row 1023. The first clock edge after
`rst_n` rises takes `start_row` and `exposure` from their inputs and begins the start row at clock
0. Every output and every row address is a flip-flop that `rst_n` clears asynchronously, so a reset
idles the row lines and the column phases at once and leaves nothing unknown, even if it sees no
clock edge. The minimum reset is `rst_n` low for 2 ns, with no clock edge needed, released a
recovery time before a rising edge of `clk`; `start_row` and `exposure` must be stable over that
first edge. `rst_n` has no synchroniser, because the first edge
after its release must begin the row, so its source must release it away from the rising edge
of `clk`.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | 100 MHz clock |
| rst_n | input | 1 | asynchronous reset, active low |
| start_row | input | 10 | first row read after reset |
| exposure | input | 10 | rows between the shutter and the read of a row |
| read_row | output | 10 | row being read |
| shutter_row | output | 10 | row being shuttered, read_row plus exposure |
| rst, tx, sel | output | 1 each | the read row's phases |
| shutter_rst, shutter_tx | output | 1 each | the shutter row's phases |
| tx_boost | output | 1 | to the row drivers: TX at VRSTH while high, 10 to 20 ns of each row |
| shr, shs, en, rd, clamp | output | 1 each | column phases |

The row decoder (`rtl/row_decoder.sv`, parameters ROWS = 1024 and SEGMENT_ROWS = 32) turns the two
addresses and the phases into the lines `rst_line[1023:0]`, `tx_line[1023:0]`, `sel_line[1023:0]`
and `seg_line[31:0]`. The read row takes RST, TX and SEL, the shutter row takes the shutter's RST
and TX (ORed where both name one row), and the read row's segment takes SEG with SEL. It belongs
with the pitch-matched row drivers, so the OpenROAD flow takes the sequencer alone, on sky130hd
with slow and fast corners and a 5% derate.

| sequencer after the flow (CI run of 63b1019) | value |
|---|---|
| standard cells, fill excluded | 386 |
| area, tap cells included (um2) | 2885 |
| worst slack, slow and fast corners with 5% derate (ns) | 0.13 |
| routing violations | 0 |

## Pixel transfer

The photodiode model holds no charge above its 1.5 V pinning level and empties completely through
TX; the figures below count every output from the dark read of the same pixel. They are from the
CI run of 63b1019 on a clean clone (`bash .ci/run`, SIGNOFF PASS on both configurations), with
the segment extracted and the other blocks as schematics.

| figure | value | corner, bench |
|---|---|---|
| full well, the charge where the gain from charge has fallen 10% | 17,684 e- | ss_cold, swing (the swing row's corner) |
| linear swing at the CDS output, from the dark read | 717.8 mV | ss_cold, swing |
| conversion gain at the CDS output, first 2,000 e- | 41.15 uV/e- | ss_cold, swing |
| read noise | 8.41 e- rms | ss_cold, noise |
| dynamic range, full well over read noise | 2,100 (66.5 dB) | ss_cold |
| electrons left in the photodiode after TX, worst of 12,000 e- and the full well | 3.8e-5 % | every corner, transfer (worst at ss_cold) |
| FD's move across a read's TX at 0 e-: TX's feedthrough and the shutter's pedestal | -36.7 mV | tt, transfer |

The model's INL over 0 to the full well is given under Results (stretch row `model_inl`), and
over 0 to 12,000 e- it is 0.55 % at tt (model bench, same run).

The dark read's pedestal: the shutter leaves TX's photodiode side (its contacted diffusion, about
0.6 fF) a little below the level that a read's 80 ns TX at 3.0 V brings it to, so every read carries
a few hundred electrons from it to FD with the photodiode's own charge. It is the same in every
row, and the output is counted from the dark read. Over the 30 mismatch samples of the offset
bench the dark read spans 33.8 to 34.3 mV at tt but 26.4 to 30.4 mV at ss_cold, where the
pedestal follows TX's threshold (column offset 1.05 mV at ss_cold against the row's 3 mV).

## Supplies

Each supply of the column bench comes through one column's share of a supply network: the
array's series resistance times 1,024 and its decoupling over 1,024. The figures are from the
column bench at tt in the CI run of 63b1019 (segment extracted, other blocks schematic).

| supply | network for the array | per column at tt (column bench) |
|---|---|---|
| VDD | 0.2 ohm, 10 nF | 62.27 uW gross, droop 66.9 mV |
| VDDL | 0.5 ohm, 2 nF | 0.12 uW gross |
| VLOW | 0.1 ohm, 10 nF | 1.98 uW sourced; takes 4.82 uA, 4.82 pC a pulse, 0.55 mA peak; rises 44.7 mV |
| array lines, VRSTH and VTXH | drivers' own rails | 0.41 uW, one column's share |

## Wires at the corners

The bus wire is 32 sections of met2 0.3 um, each 224 um, and the row wires are met3 0.34 um. Both
take the kit's sheet resistance, width tolerance and temperature coefficient at the corner, and
the cap corner's dielectric. The figures are the column bench's in the CI run of 63b1019 (`bus_wire_r_ohm`,
`bus_wire_c_ff`): R is the whole wire, and C leaves out the two drawn segments' sections, whose
wire is in their extracted netlist.

| corner | R (ohm) | C (fF) |
|---|---|---|
| tt | 3,405.5 | 981.1 |
| ss_cold | 3,691.1 | 1,101.8 |
| ss_hot | 5,129.0 | 1,101.8 |
| ff_hot | 3,107.6 | 877.1 |

## Results

The CI run of 899ae12 on a clean clone (`bash .ci/run` with an empty HOME, 39 minutes on 8 cores)
ended SIGNOFF PASS on `signoff/altseg.toml` and `signoff/segment.toml`, the latter with DRC and LVS
of the segment alone, of three segments side by side and of two segments stacked. The stretch row
`model_inl` is missed at ss_cold, ss_hot and ff_hot and stays listed in `signoff/pending`. In the
column benches the segment is extracted and the other blocks are schematics. The table below is that
run's.

Generated by `tools/datasheet_table.py` from `build/signoff/altseg` (signoff 1.6c, verdict PASS).

| row | what it holds | limit | unit | min | typ (tt) | max | view | status | run |
|---|---|---|---|---|---|---|---|---|---|
| `read_typical` | bright (12,000 e-) minus dark CDS output, consecutive rows in two segments | at least 300 | mV | 508.4 | 508.4 | 508.4 | schematic, segment extracted | met | altseg |
| `read` | bright (12,000 e-) minus dark CDS output, consecutive rows in two segments | at least 300 | mV | 473.2 | 508.4 | 522.7 | schematic, segment extracted | met | altseg |
| `settle_reset` | reset level error at its sample, 340 ns after RST falls | at most 1 | mV | 0.07 | 0.07 | 0.22 | schematic, segment extracted | met | altseg |
| `settle_signal` | signal level error at its sample, 400 ns after TX falls | at most 1 | mV | 0.03 | 0.07 | 0.13 | schematic, segment extracted | met | altseg |
| `sink_wakeup` | sink current error 100 ns after bias enable | at most 2 | % | 0.0401 | 0.0401 | 0.4171 | schematic | met | altseg |
| `cds_swing` | linear CDS output swing | at least 600 | mV | 717.6 |  | 717.6 | schematic, segment extracted | met | altseg |
| `read_noise` | temporal noise at the CDS output, an estimate from .noise plus kT/C | at most 700 | uV rms | 346 | 381.4 | 424.4 | schematic, segment extracted | met | altseg |
| `column_fpn` | column offset after CDS, untrimmed, fixed-seed mismatch | at most 3 | mV | 0.126 | 0.126 | 0.126 | schematic, segment extracted | met | altseg |
| `power` | average power per column over whole rows, level shifters included | at most 70 | uW | 64.78 | 64.78 | 64.78 | schematic, segment extracted | met | altseg |
| `sink_leakage` | disabled sink current | at most 10 | nA | 0.4359 |  | 0.4359 | schematic | met | altseg |
| `startup` | sink current or level-shifter output not as intended once both supplies are up, both supply orders, 100 ns and 100 us ramps | at most 0 |  | 0 | 0 | 0 | schematic | met | altseg |
| `model_settling` | model settling time against the transistors | at most 15 | % | 8.91 | 8.91 | 10.31 | model | met | altseg |
| `sequencer_bench` | self-checking bench of the row sequencer against its reference model | at most 0 |  | 0 | 0 | 0 | RTL in Icarus | met | altseg |
| `sequencer_reset` | outputs unknown after reset in Icarus | at most 0 |  | 0 | 0 | 0 | RTL in Icarus | met | altseg |
| `flow_routed` | routing violations after the stock OpenROAD flow | at most 0 |  | 0 | 0 | 0 | routed layout | met | altseg |
| `flow_slack` | worst setup or hold slack at slow and fast corners with a 5% derate | at least 0 | ns | 0.1304 | 0.1304 | 0.1304 | routed layout | met | altseg |
| `input_noise` | read noise referred to the floating diffusion | at most 20 (stretch) | e- rms | 8.405 | 9.048 | 9.901 | schematic, segment extracted | met (stretch) | altseg |
| `model_inl` | model INL over a 64-step charge ramp | at most 0.5 (stretch) | % | 0.323 | 0.323 | 1.227 | model | missed (stretch) | altseg |
| *project rows* | | | | | | | | | |
| `settle_step` | CDS step of the read on which signal settling is judged | at least 600 | mV | 698.9 | 736.5 | 738.6 | schematic, segment extracted | met | altseg |
| `sample_order_tx` | TX starts to rise after the SHR switch has opened | at least 0 | ns | 12.15 | 18.15 | 19.15 | schematic, segment extracted | met | altseg |
| `sample_order_en` | the sink starts to turn off after the SHS switch has opened | at least 0 | ns | 4.84 | 9.83 | 10.62 | schematic, segment extracted | met | altseg |
| `noise_operating_point` | FD and bus in the noise operating point against the transient's signal phase | at most 10 | mV | 5.101 | 5.585 | 6.626 | schematic, segment extracted | met | altseg |
| `sample_order_tx_mismatch` | TX starts to rise after the SHR switch has opened, in every mismatch sample | at least 0 | ns | 31.9 | 32.1 | 32.52 | schematic, segment extracted | met | altseg |
| `column_fpn_corners` | column offset after CDS, untrimmed, fixed-seed mismatch, at the slow cold and fast hot corners | at most 3 | mV | 0.2033 |  | 1.044 | schematic, segment extracted | met | altseg |
| `mismatch_drawn` | spread of the threshold difference of the SHR and SHS switches over the offset samples, 8.2 mV expected, so the run draws mismatch | at least 4 | mV | 10.44 | 10.44 | 10.44 | schematic, segment extracted | met | altseg |
| `segment_saving` | settling time of a conventional column over the segmented one | at least 1.5 (stretch) |  | 1.592 | 2.293 | 2.418 | schematic, segment extracted | met (stretch) | altseg |
| `pd_left` | electrons left in the photodiode after the read's TX, of the charge, the worse of 12,000 e- and the full well | at most 1 | % | 1.621e-05 | 3.242e-05 | 3.763e-05 | schematic, segment extracted | met | altseg |
| `converter_carry` | a dark row's CDS output after a bright row's conversion through a reset sampling switch, against the dark row before it | at most 1 | mV | 9.8e-07 | 3.3e-06 | 0.002994 | schematic | met | altseg |
| `history_lag` | largest difference between reads of the same charge (0 and 12,000 e-) after dark, 12,000 e- and saturated rows, and after a full or an empty shutter | at most 1 | mV | 0.01647 | 0.01647 | 0.7037 | schematic, segment extracted | met | altseg |
| `model_reset_settle` | the model's reset level error at its sample, 300 ns after CLAMP falls: the exponential tail of slew and one time constant alone, without the sink's recovery or FD's coupling | at most 1 | mV | 0.00016 | 0.005355 | 0.2112 | model | met | altseg |
| `model_signal_settle` | the model's signal level error at its sample, 400 ns after TX falls: the exponential tail of slew and one time constant alone, without the sink's recovery or FD's coupling | at most 1 | mV | 2e-05 | 2.2e-05 | 0.002574 | model | met | altseg |
| `model_wakeup` | the model's sink current error 100 ns after EN rises, against the held-on current, from M1's and Md's gate charges measured apart, Cf and the filter's time constant | at most 2 | % | 0.0527 | 0.0527 | 0.439 | model | met | altseg |
| `model_wake_against_transistors` | the model's signed wake error 100 ns after EN against the transistors' own in the sink block's transient after a long off time (the sink bench's single-wake definition), in percent of the held-on current | at most 0.1 | % | 0.0018 | 0.0121 | 0.0187 | model | met | altseg |
| `sequencer_edges` | RST, TX, SHR, SHS and EN edges from the sequencer more than 0.5 ns from the timeline, in every transient of the column bench | at most 0 |  | 0 | 0 | 0 | schematic, segment extracted | met | altseg |
| `sequencer_edges_checked` | edges that the column bench's six transients checked: 38 in each of the two reads and 26 to 38 in each reference | at least 194 |  | 200 | 200 | 200 | schematic, segment extracted | met | altseg |

## Curves

The plots are made by `tools/plot_datasheet.py` (it needs matplotlib) from the bench outputs that
a signoff run leaves in its folder, and each names its run, bench, corners and view in its bottom
line. The plots below are from the CI run of 63b1019 (its build/signoff/altseg folder), made by

```
tools/plot_datasheet.py build/signoff/altseg
```

### CDS transfer

The line is the model's CDS output over its 64-step charge ramp from 0 to the full well at
ss_cold, and the points are the transistor reads of the swing bench at ss_cold, each after a dark
and after a saturated row. The swing row judges the points counted from the dark read.
The lower panel shows the model minus the transistors at each point. The swing row (`cds_swing`)
is judged on the transistor points alone. 

![CDS transfer, model and transistors](datasheet_transfer.png)

### Bus settling against a conventional column

The compare bench reads the same bright-minus-dark difference on the segmented column and on a
conventional column whose 992 unselected select switches are one device. The plot shows both
after TX falls at tt and ss_hot, with the error against each final level and the 1 mV band. The
ratio of the two settling times is the stretch row `segment_saving`.

![bus settling, segmented and conventional](datasheet_settling.png)

### Read noise by part

The noise bench estimates the read noise from .noise at the signal phase plus kT/C, with the CDS
weighting, and prints each part on its own. The parts add in power to the read noise (row
`read_noise`). Note that ngspice has no periodic noise analysis, so this is an estimate.

![read noise by part](datasheet_noise.png)

### Sink wake-up

The sink bench enables the sink after 30 us off and compares its current with a run in which EN
has been held high since power-up. The plot shows the current and its error against the held-on
current after EN rises, with the 100 ns point of row `sink_wakeup` and its 2% limit. The row takes
the worse of this single wake and of 36 rows back to back, and the plot shows the single wake.

![sink wake-up](datasheet_wake.png)

### Drawn segment

The segment holds 32 pixels placed at 7 um pitch by translation alone. Pixel 0 wires its second
switch from the local bus to the global bus under SEG, and pixels 1 to 31 tie that switch's
terminals to VSS. The pixel's n+ and tip implants run across the whole pitch and merge with the
neighbouring columns', so columns abut at 7 um without a gap. GBUS, VPIX and VSS run through from
segment to segment, and each segment's local bus ends 0.14 um above its pixel 0's foot, so
segments stack at 224 um with their local buses apart. The picture is made by
`tools/plot_layout.py` from the GDS that `make layout` writes.

![the drawn segment](segment_layout.png)
