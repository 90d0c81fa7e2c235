* shared bias generator output: 1 uA from VDD with 10 Mohm and 100 fF across the source
.subckt ibias OUT VDD VSS
I0 VDD OUT 1u
R0 VDD OUT 10meg
C0 VDD OUT 100f
.ends ibias
