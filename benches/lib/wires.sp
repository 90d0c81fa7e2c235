* metal wires that follow the corner

* The kit's own wire resistors take met2's and met3's sheet resistance and width tolerance from the
* corner's resistor parameters, which the corner header includes. The capacitance per um is the
* nominal figure (extracted or estimated) times the dielectric factor of the cap corner: the
* ground capacitance at 1.4 um spacing in the kit's OpenRCX rules (calibre variant) at the cap
* corner over that at nominal, met2 0.894 (min) and 1.123 (max), met3 0.900 and 1.098. At the rules'
* widest spacing the factors are 0.930 and 1.049 (met2), so these lean to the slow side at cap high.
* The corner's r+c file does not name its cap corner, so it is read off its rm2, which differs in
* each of the kit's five files (0.125 typical, 0.139 and 0.105 with cap high, 0.145 and 0.111 with
* cap low). The temperature coefficients are the kit's tc1rm2, tc2rm2, tc1rm3 and tc2rm3, written
* out, because ngspice cannot substitute the kit's parameters in an instance line here. The kit's
* tref of 30 C is not an ngspice parameter and is dropped with a warning, so they count from
* ngspice's tnom of 27 C.
.param cap_high = {abs(rm2 - 0.139) < 1e-4 || abs(rm2 - 0.105) < 1e-4}
.param cap_low = {abs(rm2 - 0.145) < 1e-4 || abs(rm2 - 0.111) < 1e-4}
.param dielectric_m2 = {1 + 0.123*cap_high - 0.106*cap_low}
.param dielectric_m3 = {1 + 0.098*cap_high - 0.100*cap_low}

.param tc1_m2=3.161e-3 tc2_m2=-7.272e-7 tc1_m3=3.424e-3 tc2_m3=-7.739e-7
.csparam wire_tc1_m2={tc1_m2}
.csparam wire_tc2_m2={tc2_m2}

* one pi section of met2 or met3: drawn width w and length l in um, nominal capacitance cnom per um
.subckt wire_m2 A B params: w=0.3 l=7 cnom=0.17f
R A B sky130_fd_pr__res_generic_m2 w={w} l={l} tc1={tc1_m2} tc2={tc2_m2}
Ca A 0 {0.5*l*cnom*dielectric_m2}
Cb B 0 {0.5*l*cnom*dielectric_m2}
.ends wire_m2

.subckt wire_m3 A B params: w=0.3 l=7 cnom=0.17f
R A B sky130_fd_pr__res_generic_m3 w={w} l={l} tc1={tc1_m3} tc2={tc2_m3}
Ca A 0 {0.5*l*cnom*dielectric_m3}
Cb B 0 {0.5*l*cnom*dielectric_m3}
.ends wire_m3
