* pinned photodiode, bench model
.subckt ppd PD VSS params: ne=0 tstart=0 tlen=100n cpd=3f cfloor=2f vpin=1.5 vsmooth=10m

* charge reservoir
* Charge is a softplus of the voltage below a knee 5 vsmooth under vpin: the capacitance is cpd
* below the knee and vanishes above it, so the empty well holds under 2 e- at 1.5 V and TX
* empties it completely. 3 fF takes 12,000 e- (1.92 fC) down to about 0.8 V. The charge form of
* the behavioural capacitor is used because a B-source with ddt() diverged in ngspice 45.
Cwell PD VSS Q='-cpd*vsmooth*ln(1+exp((vpin-5*vsmooth-v(PD))/vsmooth))'

* depleted-well floor
* The kit's TX couples its PD-side overlap (0.32 fF/um) into PD. With no capacitance above the
* knee, an empty PD rose with the TX gate and TX never turned on, so about 4,500 e- stayed behind.
* 2 fF holds the rise to about 0.45 V. Its charge moves with each transfer but comes back to the
* same level at TX's end, so every read after a shutter pulse delivers exactly the integrated
* charge. Benches pulse TX with RST high before integration, as a rolling shutter does.
Cfloor PD VSS {cfloor}

* pinning level, corner far below the band of interest
Rpin PD pin 1T
Vpin pin VSS {vpin}

* photocurrent, trapezoid with 1 ns ramps, area exactly ne electrons
Iphoto PD VSS PWL({tstart} 0 {tstart+1n} {ne*1.602e-19/(tlen-1n)}
+ {tstart+tlen-1n} {ne*1.602e-19/(tlen-1n)} {tstart+tlen} 0)
.ends ppd
