* pinned photodiode, bench model

* well with a light input
* The stored electrons are the voltage of node charge on 1.602 fF, so 1 V is 10,000 e-, and
* benches read them there. The well's potential is vpin less the charge over cpd, so the well holds
* no charge above vpin. PD is the PD-side end of TX's channel, not the well, and no source holds it:
* TX's coupling moves PD alone and never reaches the well.
* Electrons leave the well at the charge over ttr while PD lies above both the well's potential and
* vbar, so an emptied well supplies none. vbar stands for the barrier under TX when it is off: the
* floating PD sits at 0.3 to 1.0 V after TX falls (tt), so a well filled below vbar cannot spill into
* it during the exposure. With PD under 1.05 V the gate lets under 1e-7 of the charge leave in 1 ms,
* so nothing drains over a long exposure. FD must stay above vbar for a complete transfer.
* Rwell gives the charge a DC path; its time constant is 1,600 s.
.subckt ppd_light PD LIGHT VSS params: cpd=3f vpin=1.5 vbar=1.2 ttr=2n vsmooth=5m
Cwell charge VSS 1.602f
Rwell charge VSS 1e18
Vlight LIGHT VSS 0
Flight charge VSS Vlight 1
Btransfer PD sense I = {v(charge)*1.602f/ttr
+ /(1 + exp(min((vbar + vsmooth*ln(1 + exp(min((vpin - v(charge)*1.602f/cpd - vbar)/vsmooth, 60))) - v(PD))/vsmooth, 200)))}
Vsense sense VSS 0
Fempty charge VSS Vsense 1
.ends ppd_light

* well with its own photocurrent, a trapezoid with 1 ns ramps and an area of exactly ne electrons
.subckt ppd PD VSS params: ne=0 tstart=0 tlen=100n cpd=3f vpin=1.5
Xwell PD light VSS ppd_light cpd={cpd} vpin={vpin}
Iphoto light VSS PWL({tstart} 0 {tstart+1n} {ne*1.602e-19/(tlen-1n)}
+ {tstart+tlen-1n} {ne*1.602e-19/(tlen-1n)} {tstart+tlen} 0)
.ends ppd
