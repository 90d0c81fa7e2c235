* two-capacitor CDS sample-and-hold
.subckt cds IN SHR SHRB SHS SHSB OUTR OUTS VSS

* reset sample
* W 4u: R_on 1.4 kohm at 1.5 V in, tt (5.4 kohm um), 0.54 ns into 400 fF; 0.72 ns ss cold
Xsr IN SHR OUTR VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half-size dummy, source and drain on OUTR
Xdr OUTR SHRB OUTR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 300 fF as 5 units of 5.5u x 5.16u, 2 fF/um2 on (5.5+0.15) x (5.16+0.15) um2 = 60.0 fF each
* 5.5u is the widest capm at 7 um pitch; OUTR on the top plate, VSS on the met3 bottom plate
Xcr1 OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.16
Xcr2 OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.16
Xcr3 OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.16
Xcr4 OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.16
Xcr5 OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.16

* signal sample
Xss IN SHS OUTS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xds OUTS SHSB OUTS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcs1 OUTS VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.16
Xcs2 OUTS VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.16
Xcs3 OUTS VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.16
Xcs4 OUTS VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.16
Xcs5 OUTS VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.16
.ends cds
