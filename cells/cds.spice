* two-capacitor CDS sample-and-hold
.subckt cds IN SHR SHRB SHS SHSB OUTR OUTS VSS

* reset sample
* W 4u: R_on 1.4 kohm at 1.5 V in, tt (5.4 kohm um), 0.54 ns into 400 fF; 0.72 ns ss cold
Xsr IN SHR OUTR VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half-size dummy, source and drain on OUTR
Xdr OUTR SHRB OUTR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 300 fF: 2 fF/um2 on (12.1+0.15)^2 um2
Xcr OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* signal sample
Xss IN SHS OUTS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xds OUTS SHSB OUTS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcs OUTS VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
.ends cds
