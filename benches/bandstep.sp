pelmdll band change testbench
* ==============================================================================
* bandstep.sp    Band code changed at the load instant
* ==============================================================================
* The ring runs free at N = 18 with the counter counting, and ld comes from
* the counter as in the top level. The band inputs change from 7 to 8 and
* back in the middle of a count, and the line must take each code only at
* the next ld. 7 to 8 flips all four bits and every segment select.

.include ../cells/line.sp
.include ../cells/counter.sp
.include ../cells/buffer.sp
.include ../cells/pfd.sp
.include ../cells/bias.sp

.param cwire=0.15f
.options method=trap

* ---- Drivers -----------------------------------------------------------------

.subckt driver vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 nf=1     $ logic-like input, minimum fins
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 nf=1     $ logic-like input, minimum fins
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2 nf=1    $ static inputs only, minimum fins
Nn2 out mid vss vss nmos_lvt l=20n nfin=2 nf=1    $ static inputs only, minimum fins
Cw_mid mid vss {cwire}
.ends driver

* ---- Supply and controller pins ----------------------------------------------
* The supply ramps from all-zero nodes. Band 7 is 0111, band 8 is 1000, so
* bits 0 to 2 share one input and bit 3 its complement. The code changes at
* 6.3 ns and 13.4 ns, far from any ld at this band.

vsup  vdd   0 pwl(0 0 150p {vdd})
vlow  bitlo 0 pwl(0 0 150p {vdd} 6.3n {vdd} 6.33n 0 13.4n 0 13.43n {vdd})
vhigh bithi 0 pwl(0 0 6.3n 0 6.33n {vdd} 13.4n {vdd} 13.43n 0)
vrst  rstin 0 pwl(0 0 150p {vdd} 1.5n {vdd} 1.55n 0)

xdb0  vdd 0 bitlo band0 driver
xdb1  vdd 0 bitlo band1 driver
xdb2  vdd 0 bitlo band2 driver
xdb3  vdd 0 bithi band3 driver
xdrst vdd 0 rstin rst   driver
xdinj vdd 0 0     inj   driver
xdref vdd 0 0     ref   driver
xdr0  vdd 0 0     r0    driver
xdr1  vdd 0 0     r1    driver
xdr2  vdd 0 vdd   r2    driver
xdpd  vdd 0 0     pd    driver
xdcke vdd 0 vdd clk_en driver
xden  vdd 0 0     en    driver
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_band3 band3 0 {cwire}
Cw_rst   rst   0 {cwire}
Cw_inj   inj   0 {cwire}
Cw_ref   ref   0 {cwire}
Cw_r0    r0    0 {cwire}
Cw_r1    r1    0 {cwire}
Cw_r2    r2    0 {cwire}
Cw_pd    pd    0 {cwire}
Cw_clk_en clk_en 0 {cwire}
Cw_en    en    0 {cwire}

vctrl vctrl 0 0.35

* ---- Line and its loads ------------------------------------------------------

xbias vdd 0 ref pd icp iline vmid bias
Nicp icp icp 0 0 nmos_lvt l=20n nfin=8 nf=1       $ sinks icp, whose value does not matter here
xline vdd 0 ref vctrl iline band0 band1 band2 band3 win ld inj clk fb refpd hit
+ tap line
xcnt vdd 0 tap r0 r1 r2 rst win ld tc counter
xbuf vdd 0 clk clk_en spine buffer
Cspine spine 0 {100f*cscale}
xpfd vdd 0 refpd fb en up upb dn dnb pfd
Nhitp hitb hit vdd vdd pmos_lvt l=20n nfin=2 nf=1  $ the controller's synchroniser input
Nhitn hitb hit 0 0 nmos_lvt l=20n nfin=2 nf=1      $ the controller's synchroniser input
Cw_icp   icp   0 {cwire}
Cw_iline iline 0 {cwire}
Cw_vmid  vmid  0 {cwire}
Cw_clk   clk   0 {cwire}
Cw_fb    fb    0 {cwire}
Cw_refpd refpd 0 {cwire}
Cw_hit   hit   0 {cwire}
Cw_hitb  hitb  0 {cwire}
Cw_win   win   0 {cwire}
Cw_ld    ld    0 {cwire}
Cw_tap   tap   0 {cwire}
Cw_tc    tc    0 {cwire}
Cw_up    up    0 {cwire}
Cw_upb   upb   0 {cwire}
Cw_dn    dn    0 {cwire}
Cw_dnb   dnb   0 {cwire}

* ==============================================================================
* Measurement
* ==============================================================================
* For each change: the period just before it, the period between it and the
* next ld (still the old band), and the period two cycles after that ld (the
* new band). The largest step is 2 ps, as in the line bench.

.control
save clk ld vdd
* Made before the run, so that they live in the constant plot
let changes = vector(2)
let changes[0] = 6.3e-9
let changes[1] = 13.4e-9
let figures = vector(8)
tran 1p 20n 0 2p uic
let tend = time[length(time) - 1]
if tend < 20e-9 - 1e-13
  echo error: the run stopped at $&tend s
end
let half = vdd[length(vdd) - 1]/2
let k = 0
while k < 2
  let at = changes[k]
  let lead = at - 0.8e-9
  meas tran b1 when v(clk)=$&half rise=1 from=$&lead
  meas tran b2 when v(clk)=$&half rise=2 from=$&lead
  meas tran h1 when v(clk)=$&half rise=1 from=$&at
  meas tran h2 when v(clk)=$&half rise=2 from=$&at
  meas tran load when v(ld)=$&half rise=1 from=$&at
  meas tran a1 when v(clk)=$&half rise=3 from=$&load
  meas tran a2 when v(clk)=$&half rise=4 from=$&load
  let const.figures[4*k] = 0
  if b2 > b1 and b1 > lead and h2 > h1 and h1 > at and load > h2 and a2 > a1 and a2 < tend
    let const.figures[4*k]     = (b2 - b1)*1e12
    let const.figures[4*k + 1] = (h2 - h1)*1e12
    let const.figures[4*k + 2] = (a2 - a1)*1e12
    let const.figures[4*k + 3] = (load - at)*1e9
  else
    echo error: the periods around change $&k could not be read
  end
  let k = k + 1
end

let up_before_ps   = figures[0]
let up_held_ps     = figures[1]
let up_after_ps    = figures[2]
let up_ld_ns       = figures[3]
let down_before_ps = figures[4]
let down_held_ps   = figures[5]
let down_after_ps  = figures[6]
let down_ld_ns     = figures[7]
if up_before_ps > 0 and down_before_ps > 0
  print up_before_ps up_held_ps up_after_ps up_ld_ns
  print down_before_ps down_held_ps down_after_ps down_ld_ns
  let held_shift_pct = abs(up_held_ps/up_before_ps - 1)*100
  let down_shift = abs(down_held_ps/down_before_ps - 1)*100
  if down_shift > held_shift_pct
    let held_shift_pct = down_shift
  end
  let up_step_pct    = (up_after_ps/up_before_ps - 1)*100
  let down_step_pct  = (down_after_ps/down_before_ps - 1)*100
  print held_shift_pct up_step_pct down_step_pct
end

* ---- CPU time ----------------------------------------------------------------
* rusage in ngspice 45 prints elapsed time only, so the simulator's own CPU
* time, user and system, is read from its schedstat entry in nanoseconds.

set schedstat = ( `cat /proc/$$/schedstat` )
if $#schedstat = 3
  let cpu_s = $schedstat[1] / 1e9
  print cpu_s
else
  echo error: no CPU time could be read from /proc
end
.endc

.end
