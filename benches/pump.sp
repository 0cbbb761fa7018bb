pelmdll pump testbench
* ==============================================================================
* pump.sp    DC sweeps of the gain-boosted charge pump
* ==============================================================================

.include ../cells/pump.sp

.param cwire=0.15f
.param up_on=1 dn_on=0

.options method=trap

* ---- Supplies ----------------------------------------------------------------

* The drivers have a supply of their own, so that Vdd carries the pump alone.
Vdd       vdd       0        {vdd}
Vdrv      vdrv      0        {vdd}
Vmid      vmid      0        {vdd/2}

* Ideal 10 uA in place of the bias block's nominal icp output
Iicp      0         icp      10u

* The sweep source stands in for the loop capacitor and the line.
Vctl      vctrl     0        0.35

* ---- Switch drivers ----------------------------------------------------------

* Each input is held by an inverter pair from a static level, as the PFD's
* output stage would hold it.
.subckt drv vdd vss in out
Np1   mid  in   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1  $ 2 fins: light first stage
Nn1   mid  in   vss  vss  nmos_lvt l=20n nfin=2 nf=1  $ 2 fins: as Np1
Np2   out  mid  vdd  vdd  pmos_lvt l=20n nfin=4 nf=1  $ 4 fins: as the PFD's output stage
Nn2   out  mid  vss  vss  nmos_lvt l=20n nfin=4 nf=1  $ 4 fins: as Np2
Cw_mid mid vss {cwire}
.ends drv

Vsup      sup       0        {vdd*up_on}
Vsupb     supb      0        {vdd*(1-up_on)}
Vsdn      sdn       0        {vdd*dn_on}
Vsdnb     sdnb      0        {vdd*(1-dn_on)}

Xup       vdrv 0 sup   up    drv
Xupb      vdrv 0 supb  upb   drv
Xdn       vdrv 0 sdn   dn    drv
Xdnb      vdrv 0 sdnb  dnb   drv

* ---- Device under test -------------------------------------------------------

Xdut      vdd 0 up upb dn dnb icp vmid vctrl  pump

* Newton starts from these nodes. Without them the operating point of the
* mirror branch is not found at -40 C.
.nodeset v(icp)=0.28 v(xdut.vbp)={vdd-0.30} v(xdut.vgp)={vdd-0.30}
+ v(xdut.xup)={vdd-0.08} v(xdut.xmp)={vdd-0.08} v(xdut.gup)={vdd-0.25}
+ v(xdut.gmp)={vdd-0.25} v(xdut.sup)={vdd-0.45} v(xdut.xdn)=0.09
+ v(xdut.xmn)=0.09 v(xdut.gdn)=0.29 v(xdut.gmn)=0.29 v(xdut.sdn)=0.45
+ v(xdut.dump)=0.35

* ---- Sweeps and figures ------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save vdd vctrl vdd#branch vctl#branch xdut.xup xdut.yup xdut.gup xdut.gmp xdut.sup xdut.xdn xdut.ydn xdut.gdn xdut.gmn xdut.sdn
let kt4_mv = 4*8.617333e-2*($temp + 273.15)

* up on, current into vctrl
dc Vctl 0.25 0.45 0.0025
let win    = (v(vctrl) ge 0.2999) and (v(vctrl) le 0.4001)
let off    = 1 - win
let iup    = i(Vctl)
let sup_up = vecmax(-i(Vdd)*win)
let x_up_mv = 1e3*vecmin(v(vdd) - v(xdut.xup) + off)
let casc_up_margin_mv = 1e3*vecmin(v(xdut.xup) - v(xdut.yup) + off) - kt4_mv
let boost_out = vecmin(v(xdut.gup) - v(xdut.sup) + off)
let boost_ref = vecmin(v(xdut.gmp) - v(xdut.sup) + off)
let boost_up_margin_mv = 1e3*(boost_out + boost_ref - abs(boost_out - boost_ref))/2 - 100
set upplot = $curplot

* down on, current out of vctrl
alterparam up_on=0
alterparam dn_on=1
reset
dc Vctl 0.25 0.45 0.0025
let win    = (v(vctrl) ge 0.2999) and (v(vctrl) le 0.4001)
let off    = 1 - win
let idn    = -i(Vctl)
let sup_dn = vecmax(-i(Vdd)*win)
let x_dn_mv = 1e3*vecmin(v(xdut.xdn) + off)
let casc_dn_margin_mv = 1e3*vecmin(v(xdut.ydn) - v(xdut.xdn) + off) - kt4_mv
let boost_out = vecmin(v(xdut.sdn) - v(xdut.gdn) + off)
let boost_ref = vecmin(v(xdut.sdn) - v(xdut.gmn) + off)
let boost_dn_margin_mv = 1e3*(boost_out + boost_ref - abs(boost_out - boost_ref))/2 - 100

* table for the post step
let iup = {$upplot}.iup
wrdata pump.dat iup idn

* own check, under names the post step does not use
* (points 20, 40 and 60 are vctrl 0.30, 0.35 and 0.40 V)
let vc  = v(vctrl)
let lo  = 20
let mid = 40
let hi  = 60
let deck_mismatch_pct = vecmax(200*abs(iup - idn)/(iup + idn)*win)
let deck_rout_up_mohm = 1e-6*(vc[hi] - vc[lo])/(iup[lo] - iup[hi])
let deck_rout_dn_mohm = 1e-6*(vc[hi] - vc[lo])/(idn[hi] - idn[lo])
let deck_iup_ua = 1e6*iup[mid]
let deck_idn_ua = 1e6*idn[mid]

* ---- Mismatch over the lock range --------------------------------------------
* The band search at vmid leaves lock within half a band step of vmid. A step
* is 9.5% of the period at tt, and k_line is at least 1.05 /V over bands and
* corners (design notes, 2.48), so half a step is at most 45 mV of vctrl. The
* figure uses the expression of deck_mismatch_pct, and both ends must be
* points of the sweep, so that no end is interpolated or left out.
let lock_half   = 0.045
let lock_low_v  = v(vdd)[0]/2 - lock_half
let lock_high_v = v(vdd)[0]/2 + lock_half
let lockwin     = (vc ge lock_low_v - 1e-4) and (vc le lock_high_v + 1e-4)
let lock_points = mean(lockwin)*length(lockwin)
let lock_ends   = 0
let point = 0
while point < length(vc)
  if abs(vc[point] - lock_low_v) < 1e-4 or abs(vc[point] - lock_high_v) < 1e-4
    let lock_ends = lock_ends + 1
  end
  let point = point + 1
end
let lock_sum = vecmin(iup + idn + 1 - lockwin)
if lock_ends = 2 and lock_sum > 0
  let mismatch_lock_range_pct = vecmax(200*abs(iup - idn)/(iup + idn)*lockwin)
  print lock_low_v lock_high_v lock_points mismatch_lock_range_pct
else
  echo error: the sweep does not hold the lock range $&lock_low_v to $&lock_high_v V with current in both sides
end

let x_up_mv            = {$upplot}.x_up_mv
let casc_up_margin_mv  = {$upplot}.casc_up_margin_mv
let boost_up_margin_mv = {$upplot}.boost_up_margin_mv
let sup_up             = {$upplot}.sup_up
let pump_supply_ua     = 1e6*(sup_up + sup_dn + abs(sup_up - sup_dn))/2

print x_up_mv x_dn_mv
print casc_up_margin_mv casc_dn_margin_mv
print boost_up_margin_mv boost_dn_margin_mv
print pump_supply_ua
print deck_mismatch_pct deck_rout_up_mohm deck_rout_dn_mohm deck_iup_ua deck_idn_ua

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
