* global column bus, met2 0.3 um with row-line crossings
* 224 um a section: 0.42 ohm/um gives 94.08 ohm, 0.17 fF/um gives 38.08 fF, split half to each end.
* G0 is the far end, NEAR the sink and CDS end beyond segment 31.
.subckt bus_wire G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15
+ G16 G17 G18 G19 G20 G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 NEAR
.param rsection=94.08 csection=38.08f

* series resistance
R0 G0 G1 {rsection}
R1 G1 G2 {rsection}
R2 G2 G3 {rsection}
R3 G3 G4 {rsection}
R4 G4 G5 {rsection}
R5 G5 G6 {rsection}
R6 G6 G7 {rsection}
R7 G7 G8 {rsection}
R8 G8 G9 {rsection}
R9 G9 G10 {rsection}
R10 G10 G11 {rsection}
R11 G11 G12 {rsection}
R12 G12 G13 {rsection}
R13 G13 G14 {rsection}
R14 G14 G15 {rsection}
R15 G15 G16 {rsection}
R16 G16 G17 {rsection}
R17 G17 G18 {rsection}
R18 G18 G19 {rsection}
R19 G19 G20 {rsection}
R20 G20 G21 {rsection}
R21 G21 G22 {rsection}
R22 G22 G23 {rsection}
R23 G23 G24 {rsection}
R24 G24 G25 {rsection}
R25 G25 G26 {rsection}
R26 G26 G27 {rsection}
R27 G27 G28 {rsection}
R28 G28 G29 {rsection}
R29 G29 G30 {rsection}
R30 G30 G31 {rsection}
R31 G31 NEAR {rsection}

* capacitance to substrate
C0 G0 0 {csection/2}
C1 G1 0 {csection}
C2 G2 0 {csection}
C3 G3 0 {csection}
C4 G4 0 {csection}
C5 G5 0 {csection}
C6 G6 0 {csection}
C7 G7 0 {csection}
C8 G8 0 {csection}
C9 G9 0 {csection}
C10 G10 0 {csection}
C11 G11 0 {csection}
C12 G12 0 {csection}
C13 G13 0 {csection}
C14 G14 0 {csection}
C15 G15 0 {csection}
C16 G16 0 {csection}
C17 G17 0 {csection}
C18 G18 0 {csection}
C19 G19 0 {csection}
C20 G20 0 {csection}
C21 G21 0 {csection}
C22 G22 0 {csection}
C23 G23 0 {csection}
C24 G24 0 {csection}
C25 G25 0 {csection}
C26 G26 0 {csection}
C27 G27 0 {csection}
C28 G28 0 {csection}
C29 G29 0 {csection}
C30 G30 0 {csection}
C31 G31 0 {csection}
C32 NEAR 0 {csection/2}
.ends bus_wire
