* Development loop: transistor blocks, with the stand-ins STANDINS
.include PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../cells/line.sp
.include ../cells/counter.sp
.include ../cells/pfd.sp
.include ../cells/loopcap.sp
.include ../cells/buffer.sp
STANDIN_INCLUDES
.include ../top/pelmdll.sp
.param cwire=0.15f vdd=0.7 cscale=1 rscale=1
.temp 25
.options method=trap rshunt=1e10
vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 0
vb3 b3 0 {vdd}
vinj inj 0 {vdd}
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 {vdd}
vrst rst 0 pwl(0 0 0.3n 0 0.32n {vdd} 5.1n {vdd} 5.12n 0)
ven en 0 pwl(0 0 7n 0 7.02n {vdd})
vpre preset 0 0
vpd pd 0 0
vclken clk_en 0 {vdd}
xtop vdd 0 ref r0 r1 r2 b0 b1 b2 b3 inj rst en preset pd clk_en clkout tc hit pelmdll
Cspine clkout 0 {100f*cscale}
* The .ic on vmid and regulated below is wrong under uic, because the supply
* starts at 0 V (design notes, failure 2.21). The deck is kept as it was run.
.ic v(xtop.vctrl)=0.36 v(xtop.vmid)={vdd/2} v(xtop.xbias.regulated)={vdd/2} v(xtop.clk)=0 v(xtop.xline.s1)={vdd} v(xtop.xline.s2)=0 v(xtop.xline.s3)={vdd}
+ v(xtop.xline.s4)=0 v(xtop.xline.s5)={vdd} v(xtop.xline.s6)=0 v(xtop.xline.lo)={vdd}
.tran 1p 75n 0 1p uic
.control
run
let mx = v(xtop.clk)
let refpd = v(xtop.refpd)
let fb = v(xtop.fb)
let win = v(xtop.win)
let lo = v(xtop.xline.lo)
let hitv = v(hit)
let vc = v(xtop.vctrl)
let ivdd = -i(vdd)
set wr_vecnames
set wr_singlescale
wrdata loop_standin.dat mx refpd fb win lo hitv vc ivdd
.endc
.end
