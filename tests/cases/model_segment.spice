* extracted segment cut down to a few wiring capacitors
.subckt segment GBUS VDD VSS
Cw0 GBUS PD0 3.0e-17
Cw1 lbus VSS 2.5f
Cw2 GBUS lbus 4e-17
Cw3 VDD VSS 1e-15
.ends segment
.subckt segment_bad GBUS VSS
Cw0 GBUS VSS -3.0e-17
.ends segment_bad
.subckt segment_garbled GBUS VSS
Cw0 GBUS VSS 3.0e-1x
.ends segment_garbled
