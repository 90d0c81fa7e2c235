altseg segment: drop across SEL and SEG of the selected pixel at the bias current

* Pixel 31, the far end of the local bus from the segment switch, is read; unread rows hold RST,
* TX and SEL low. The drop is read where GBUS sits at the reset level of the headroom budget,
* vdd - 2.1 V (FD 0.6 V below vdd, follower VGS 1.5 V): a sweep of FD finds that point.
.param rrow=2k
.csparam vdd_now={vdd}

* supplies, photodiodes at the pinning voltage
* The supply node must not be called vdd: in an instance line of more than about 100 nodes,
* ngspice takes a node named like a parameter for that parameter's value.
Vsup vsup 0 {vdd}
Vpd pd 0 1.5

* segment, rows grouped by their level
Xseg pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd
+ pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd pd
+ txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff
+ txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff txoff
+ rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff
+ rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstoff rstread
+ seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff
+ seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff selread
+ seg gbus vsup 0 segment

* row drivers, through the level shifter's output resistance
Rtx txoff 0 {rrow}
Rrst rstoff 0 {rrow}
Rrstread rstread 0 {rrow}
Rsel seloff 0 {rrow}
Rselread selread vsup {rrow}
Rseg seg vsup {rrow}

* FD of the read pixel, and a 12 uA test current, the sink's nominal current, out of GBUS
Vfd xseg.xpix31.fd 0 {vdd-0.6}
Itest gbus 0 12u

.control
set num_threads=1
let fd_low = vdd_now - 2
let bus_reset = vdd_now - 2.1
dc vfd $&fd_low $&vdd_now 5m
let drop = v(xseg.xpix31.sfs) - v(gbus)
let sel = v(xseg.xpix31.sfs) - v(xseg.lbus)
meas dc drop_v find drop when v(gbus)=$&bus_reset
meas dc sel_v find sel when v(gbus)=$&bus_reset
meas dc fd_v find v(xseg.xpix31.fd) when v(gbus)=$&bus_reset
let drop_mv = 1000*drop_v
let sel_mv = 1000*sel_v
let seg_mv = drop_mv - sel_mv
print drop_mv sel_mv seg_mv fd_v
.endc
.end
