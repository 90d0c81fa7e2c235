* global column bus and the pixel-supply line beside it, one met2 section per segment
* Each section is 224 um of wire_m2 at the drawn width w, so its R and C follow the corner; the
* default w is GBUS's 0.3 um in the drawn segment, and cnom its 0.146 fF/um from the extraction.
* The first DRAWN sections (segments 0 and 1 at the far end) hold no capacitance here, because the
* extracted segment there carries its own wire. G0 is the far end, NEAR the sink and CDS end beyond
* segment 31. The deck includes wires.sp.
.subckt bus_wire G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15
+ G16 G17 G18 G19 G20 G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 NEAR params: drawn=0 w=0.3 cnom=0.146f
X0 G0 G1 wire_m2 w={w} l=224 cnom={cnom*(drawn < 1)}
X1 G1 G2 wire_m2 w={w} l=224 cnom={cnom*(drawn < 2)}
X2 G2 G3 wire_m2 w={w} l=224 cnom={cnom*(drawn < 3)}
X3 G3 G4 wire_m2 w={w} l=224 cnom={cnom*(drawn < 4)}
X4 G4 G5 wire_m2 w={w} l=224 cnom={cnom*(drawn < 5)}
X5 G5 G6 wire_m2 w={w} l=224 cnom={cnom*(drawn < 6)}
X6 G6 G7 wire_m2 w={w} l=224 cnom={cnom*(drawn < 7)}
X7 G7 G8 wire_m2 w={w} l=224 cnom={cnom*(drawn < 8)}
X8 G8 G9 wire_m2 w={w} l=224 cnom={cnom*(drawn < 9)}
X9 G9 G10 wire_m2 w={w} l=224 cnom={cnom*(drawn < 10)}
X10 G10 G11 wire_m2 w={w} l=224 cnom={cnom*(drawn < 11)}
X11 G11 G12 wire_m2 w={w} l=224 cnom={cnom*(drawn < 12)}
X12 G12 G13 wire_m2 w={w} l=224 cnom={cnom*(drawn < 13)}
X13 G13 G14 wire_m2 w={w} l=224 cnom={cnom*(drawn < 14)}
X14 G14 G15 wire_m2 w={w} l=224 cnom={cnom*(drawn < 15)}
X15 G15 G16 wire_m2 w={w} l=224 cnom={cnom*(drawn < 16)}
X16 G16 G17 wire_m2 w={w} l=224 cnom={cnom*(drawn < 17)}
X17 G17 G18 wire_m2 w={w} l=224 cnom={cnom*(drawn < 18)}
X18 G18 G19 wire_m2 w={w} l=224 cnom={cnom*(drawn < 19)}
X19 G19 G20 wire_m2 w={w} l=224 cnom={cnom*(drawn < 20)}
X20 G20 G21 wire_m2 w={w} l=224 cnom={cnom*(drawn < 21)}
X21 G21 G22 wire_m2 w={w} l=224 cnom={cnom*(drawn < 22)}
X22 G22 G23 wire_m2 w={w} l=224 cnom={cnom*(drawn < 23)}
X23 G23 G24 wire_m2 w={w} l=224 cnom={cnom*(drawn < 24)}
X24 G24 G25 wire_m2 w={w} l=224 cnom={cnom*(drawn < 25)}
X25 G25 G26 wire_m2 w={w} l=224 cnom={cnom*(drawn < 26)}
X26 G26 G27 wire_m2 w={w} l=224 cnom={cnom*(drawn < 27)}
X27 G27 G28 wire_m2 w={w} l=224 cnom={cnom*(drawn < 28)}
X28 G28 G29 wire_m2 w={w} l=224 cnom={cnom*(drawn < 29)}
X29 G29 G30 wire_m2 w={w} l=224 cnom={cnom*(drawn < 30)}
X30 G30 G31 wire_m2 w={w} l=224 cnom={cnom*(drawn < 31)}
X31 G31 NEAR wire_m2 w={w} l=224 cnom={cnom*(drawn < 32)}
.ends bus_wire
