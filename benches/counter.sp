* counter bench: division at speed and a ratio change at the load instant
* ------------------------------------------------------------------------------
* counter.sp    Division count, window width and ratio change
* ------------------------------------------------------------------------------
* ck runs at 8 GHz, 1.1 times the line's fastest band at vdd, with the line
* tap's duty of 3/8. The ratio starts at N = 18 and is changed to N = 16
* after the third window; it must take effect at a load instant only. rst
* rises at 0.17 ns, after power-up, and falls at 0.47 ns.

.include ../cells/counter.sp
.include ../cells/line.sp

.param cwire=0.15f
.param tck=125p duty=0.375 tr=12p
.options method=trap

.subckt driver vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
Nn2 out mid vss vss nmos_lvt l=20n nfin=4
Cw_mid mid vss {cwire}
.ends driver

vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vckin ckin 0 pulse(0 {vdd} 0.5n {tr} {tr} {duty*tck-tr} {tck})
vrstin rstin 0 pwl(0 0 0.15n 0 0.17n {vdd} 0.45n {vdd} 0.47n 0)
vr0in r0in 0 pwl(0 0 9n 0 9.02n {vdd})
vr1in r1in 0 pwl(0 0 9n 0 9.02n {vdd})
vr2in r2in 0 pwl(0 {vdd} 9n {vdd} 9.02n 0)
vlow low 0 0
vhigh high 0 {vdd}

xdck vdrv 0 ckin ck driver
xdrst vdrv 0 rstin rst driver
xdr0 vdrv 0 r0in r0 driver
xdr1 vdrv 0 r1in r1 driver
xdr2 vdrv 0 r2in r2 driver
xdref vdrv 0 low ref driver
xdinj vdrv 0 low inj driver
xdb vdrv 0 low band driver

* The line is the counter's load: win, ld and its own tap input
xcnt vdd 0 ck r0 r1 r2 rst win ld tc counter
xline vdd 0 ref vctrl iline band band band band win ld inj clk fb refpd hit tapl line
vvctrl vctrl 0 0.35
Nil iline iline 0 0 nmos_lvt l=20n nfin=4
Nilp iline iline vdd vdd pmos_lvt l=20n nfin=2
Ntcp tcb tc vdd vdd pmos_lvt l=20n nfin=2
Ntcn tcb tc 0 0 nmos_lvt l=20n nfin=2

.ic v(clk)=0 v(xline.s1)={vdd} v(xline.s2)=0 v(xline.s3)={vdd}
+ v(xline.s4)=0 v(xline.s5)={vdd} v(xline.s6)=0 v(xline.lo)={vdd}
.tran 1p 15n 0 2p uic

* ==============================================================================
* Measurement
* ==============================================================================
* The first window must come on the 18th ck edge after restart, counting the
* first edge after release as 1. Window periods in ck cycles: the first three
* at N = 18, the last two after the change, which the load instant after the
* third window takes.

.control
run
let half = v(vdd)[0]/2
meas tran w1 when v(win)=$&half rise=1 from=0.6n
meas tran w2 when v(win)=$&half rise=2 from=0.6n
meas tran w3 when v(win)=$&half rise=3 from=0.6n
meas tran w4 when v(win)=$&half rise=4 from=0.6n
meas tran w5 when v(win)=$&half rise=5 from=0.6n
meas tran w6 when v(win)=$&half rise=6 from=0.6n
meas tran w3f when v(win)=$&half fall=3 from=0.6n
meas tran c0 when v(ck)=$&half rise=1 from=0.47n
meas tran c1 when v(ck)=$&half rise=1 from=2n
meas tran c2 when v(ck)=$&half rise=41 from=2n
let period = (c2 - c1)/40
let first_window_edge = (w1 - c0)/period + 1
let count_first = (w2 - w1)/period
let count_second = (w3 - w2)/period
let count_third = (w4 - w3)/period
let count_after = (w6 - w5)/period
let win_width_frac = (w3f - w3)/period
let ck_ghz = 1e-9/period
print first_window_edge count_first count_second count_third count_after win_width_frac ck_ghz
.endc

.end
