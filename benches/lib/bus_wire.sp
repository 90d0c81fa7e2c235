* global column bus and the reset-drain line beside it, one RC section per segment
* 224 um a section at 0.42 ohm/um gives 94.08 ohm. The capacitance per um, 0.146 fF/um, is the drawn
* segment's own GBUS from its extraction, 32.7 fF a section, split half to each end. The first
* DRAWN sections (segments 0 and 1 at the far end) hold no capacitance here, because the extracted
* segment there carries its own wire. G0 is the far end, NEAR the sink and CDS end beyond segment 31.
.subckt bus_wire G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15
+ G16 G17 G18 G19 G20 G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 NEAR params: drawn=0
.param rsection=94.08 csection=32.7f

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

* capacitance to substrate, half a section from each side of a node
C0 G0 0 {csection*(0 + (drawn < 1))/2}
C1 G1 0 {csection*((drawn < 1) + (drawn < 2))/2}
C2 G2 0 {csection*((drawn < 2) + (drawn < 3))/2}
C3 G3 0 {csection*((drawn < 3) + (drawn < 4))/2}
C4 G4 0 {csection*((drawn < 4) + (drawn < 5))/2}
C5 G5 0 {csection*((drawn < 5) + (drawn < 6))/2}
C6 G6 0 {csection*((drawn < 6) + (drawn < 7))/2}
C7 G7 0 {csection*((drawn < 7) + (drawn < 8))/2}
C8 G8 0 {csection*((drawn < 8) + (drawn < 9))/2}
C9 G9 0 {csection*((drawn < 9) + (drawn < 10))/2}
C10 G10 0 {csection*((drawn < 10) + (drawn < 11))/2}
C11 G11 0 {csection*((drawn < 11) + (drawn < 12))/2}
C12 G12 0 {csection*((drawn < 12) + (drawn < 13))/2}
C13 G13 0 {csection*((drawn < 13) + (drawn < 14))/2}
C14 G14 0 {csection*((drawn < 14) + (drawn < 15))/2}
C15 G15 0 {csection*((drawn < 15) + (drawn < 16))/2}
C16 G16 0 {csection*((drawn < 16) + (drawn < 17))/2}
C17 G17 0 {csection*((drawn < 17) + (drawn < 18))/2}
C18 G18 0 {csection*((drawn < 18) + (drawn < 19))/2}
C19 G19 0 {csection*((drawn < 19) + (drawn < 20))/2}
C20 G20 0 {csection*((drawn < 20) + (drawn < 21))/2}
C21 G21 0 {csection*((drawn < 21) + (drawn < 22))/2}
C22 G22 0 {csection*((drawn < 22) + (drawn < 23))/2}
C23 G23 0 {csection*((drawn < 23) + (drawn < 24))/2}
C24 G24 0 {csection*((drawn < 24) + (drawn < 25))/2}
C25 G25 0 {csection*((drawn < 25) + (drawn < 26))/2}
C26 G26 0 {csection*((drawn < 26) + (drawn < 27))/2}
C27 G27 0 {csection*((drawn < 27) + (drawn < 28))/2}
C28 G28 0 {csection*((drawn < 28) + (drawn < 29))/2}
C29 G29 0 {csection*((drawn < 29) + (drawn < 30))/2}
C30 G30 0 {csection*((drawn < 30) + (drawn < 31))/2}
C31 G31 0 {csection*((drawn < 31) + (drawn < 32))/2}
C32 NEAR 0 {csection*((drawn < 32) + 0)/2}
.ends bus_wire
