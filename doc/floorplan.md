# Column-bottom floorplan

The sink, the CDS, the ADC load, the reset-drain driver and the bus clamp sit below the array in a
strip as wide as one pixel (7 um). Every device there is shaped to fit that width, and the blocks
are stacked along the column. The heights below are estimates from the netlists in `cells/` and
the ADC load in the benches, and they stay estimates until the column bottom is drawn.

Each MIM unit is at most 5.5 um wide and long, so its bottom plate (the capm grown by 0.14 um)
keeps 1.2 um from the next column's. Along the strip a unit then takes its capm length plus
1.48 um. The signals run on met1 and met2, and no met3 passes beside the plates. A transistor
finger takes its gate length plus one contacted diffusion strip of about 0.4 um, as in the drawn
pixel, and each group of devices adds about 1.5 um for its substrate tap and spacing.

| block | devices | arithmetic | height (um) |
|---|---|---|---|
| CDS | 10 MIM units 5.5 x 5.16 (60 fF each, 300 fF a side), two switches W 4 with their W 2 dummies | 10 x (5.16 + 1.48) = 66.4 for the capacitors; each switch and its dummy share one diffusion, 2.0 a side, with a tap 5.5 | 72 |
| ADC load | 4 MIM units 5.5 x 4.275 (50 fF each, 100 fF a side) | 4 x (4.275 + 1.48) | 23 |
| sink | 28 MIM units 5.5 x 5.5 (Cf), Rf and Rb as 10 side-by-side segments each, M1 as two columns of 6 fingers, M2 as 10 fingers of W 4.8, eight small devices | Cf 28 x 6.98 = 195.4, Rf 105, Rb 19, M1 6 x 1.4 = 8.6, M2 10 x 1.4 = 14.2, small devices in five rows 9.2, taps 4.5 | 356 |
| reset-drain driver | PMOS W 6 L 0.5 as 2 fingers, native NMOS W 8 L 0.9 as 2 fingers | 2.0 plus 0.7 of n-well enclosure, 2.8 plus 1.0 of native implant enclosure, 1.3 from the n-well to the NMOS, tap 1.5 | 9.5 |
| bus clamp | NMOS W 12 L 0.5 as 3 fingers | 3 x 0.5 + 2 x 0.4 + 0.6, tap 1.5 | 4.5 |
| total | | | 465 |

The level shifters are not in the strip. Those of the row lines (TX, RST, SEL, SEG) belong with
the row drivers at the side of the array, and the column phases (SHR, SHS, EN, RD and the clamp
enable) are common to every column. If a shifter were ever placed in the column, it would take
about 13 um (the 1.8 V inverter in its own n-well, the latch and driver NMOS in two rows, the 5 V
PMOS in two rows in a high-voltage n-well, with the well spacings), and about 23 um for TX, whose
pull-up is 10 um long.

The sink is the tallest block, and its filter capacitor alone takes 195 um. MIM capacitors lie
between met3 and met4, so Cf, whose bottom plate is VSS, can be placed over the sink's own
transistors and resistors when the bottom is drawn, which would bring the sink down to about 200 um.
The same holds for the CDS capacitors over their switches. The table does not count on either
overlap.
