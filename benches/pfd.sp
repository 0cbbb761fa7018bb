pelmdll pfd testbench
* ==============================================================================
* pfd.sp    Reset width, gain, disable and enable on a late fb
* ==============================================================================

.include ../cells/pfd.sp

.param cwire=0.15f

.options method=trap

* ---- Driver ------------------------------------------------------------------

.subckt drv vdd vss in out
Np1  mid  in   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1  $ 2 fins: logic-like first stage
Nn1  mid  in   vss  vss  nmos_lvt l=20n nfin=2 nf=1  $ 2 fins: matches the pmos
Np2  out  mid  vdd  vdd  pmos_lvt l=20n nfin=3 nf=1  $ 3 fins: sets 30 ps edges into the load
Nn2  out  mid  vss  vss  nmos_lvt l=20n nfin=3 nf=1  $ 3 fins: matches the pmos
Cw_mid mid vss {cwire}
.ends drv

* ---- Pump inputs -------------------------------------------------------------
* The pump is not yet available, so each output sees an inverter of 4 fins a side.

.subckt load vdd vss up upb dn dnb
Nupp   upo   up   vdd  vdd  pmos_lvt l=20n nfin=4 nf=1  $ 4 fins: stands for a pump switch gate
Nupn   upo   up   vss  vss  nmos_lvt l=20n nfin=4 nf=1  $ 4 fins: stands for a pump switch gate
Nupbp  upbo  upb  vdd  vdd  pmos_lvt l=20n nfin=4 nf=1  $ 4 fins: stands for a pump switch gate
Nupbn  upbo  upb  vss  vss  nmos_lvt l=20n nfin=4 nf=1  $ 4 fins: stands for a pump switch gate
Ndnp   dno   dn   vdd  vdd  pmos_lvt l=20n nfin=4 nf=1  $ 4 fins: stands for a pump switch gate
Ndnn   dno   dn   vss  vss  nmos_lvt l=20n nfin=4 nf=1  $ 4 fins: stands for a pump switch gate
Ndnbp  dnbo  dnb  vdd  vdd  pmos_lvt l=20n nfin=4 nf=1  $ 4 fins: stands for a pump switch gate
Ndnbn  dnbo  dnb  vss  vss  nmos_lvt l=20n nfin=4 nf=1  $ 4 fins: stands for a pump switch gate
Cw_upo  upo  vss {cwire}
Cw_upbo upbo vss {cwire}
Cw_dno  dno  vss {cwire}
Cw_dnbo dnbo vss {cwire}
.ends load

* ---- Supplies ----------------------------------------------------------------
* The supply ramps up from zero, because the operating point of the four latched
* pfds does not converge at -40 C. The static enable follows it.

Vdd       vdd       0       pwl(0 0 100p {vdd})

* ---- Stimulus ----------------------------------------------------------------
* Reference edges rise at 1, 5, 9 and 13 ns. The fixed cases are read on the
* 9 ns edge, and the enable case enables on the falling edge at 11 ns.

Vref      refin     0       pulse(0 {vdd} 1n    50p 50p 1.95n 4n)
Vfblate   fblatein  0       pulse(0 {vdd} 1.05n 50p 50p 1.95n 4n)
Vfbearly  fbearlyin 0       pulse(0 {vdd} 0.95n 50p 50p 1.95n 4n)
Vfbslow   fbslowin  0       pulse(0 {vdd} 1.3n  50p 50p 1.95n 4n)
Venon     enonin    0       pwl(0 0 100p {vdd})
Venable   enablein  0       pwl(0 0 11n 0 11.05n {vdd})

* ---- Coincident edges --------------------------------------------------------
* Every input has its own driver, so that the edges at each pfd are alike.

Xrefc     vdd 0 refin     refc    drv
Xfbc      vdd 0 refin     fbc     drv
Xenc      vdd 0 enonin    enc     drv
Xcoin     vdd 0 refc fbc enc upc upbc dnc dnbc pfd
Xcoinl    vdd 0 upc upbc dnc dnbc load

* ---- Feedback 50 ps late -----------------------------------------------------

Xrefl     vdd 0 refin     refl    drv
Xfbl      vdd 0 fblatein  fbl     drv
Xenl      vdd 0 enonin    enl     drv
Xlate     vdd 0 refl fbl enl upl upbl dnl dnbl pfd
Xlatel    vdd 0 upl upbl dnl dnbl load

* ---- Feedback 50 ps early ----------------------------------------------------

Xrefe     vdd 0 refin     refe    drv
Xfbe      vdd 0 fbearlyin fbe     drv
Xene      vdd 0 enonin    ene     drv
Xearly    vdd 0 refe fbe ene upe upbe dne dnbe pfd
Xearlyl   vdd 0 upe upbe dne dnbe load

* ---- Disabled, then enabled on a falling ref with fb 300 ps late -------------
* fb is still high when en rises, so the down channel starts disarmed.

Xrefs     vdd 0 refin     refs    drv
Xfbs      vdd 0 fbslowin  fbs     drv
Xens      vdd 0 enablein  enable  drv
Xslow     vdd 0 refs fbs enable ups upbs dns dnbs pfd
Xslowl    vdd 0 ups upbs dns dnbs load

.control
set noaskquit
save vdd upc dnc upl dne enable ups dns upbs dnbs
tran 1p 16n 0 1p

let vdd_v = -1
meas tran vdd_v find v(vdd) at=0.5n > /dev/null
let mid = vdd_v/2

* pulse widths on the 9 ns edge
let w_upc = -1
let w_dnc = -1
let w_upl = -1
let w_dne = -1
meas tran w_upc trig v(upc) val=$&mid td=8.5n rise=1 targ v(upc) val=$&mid td=8.5n fall=1 > /dev/null
meas tran w_dnc trig v(dnc) val=$&mid td=8.5n rise=1 targ v(dnc) val=$&mid td=8.5n fall=1 > /dev/null
meas tran w_upl trig v(upl) val=$&mid td=8.5n rise=1 targ v(upl) val=$&mid td=8.5n fall=1 > /dev/null
meas tran w_dne trig v(dne) val=$&mid td=8.5n rise=1 targ v(dne) val=$&mid td=8.5n fall=1 > /dev/null

* outputs while disabled
let t_enable = -1
let up_off = -1
let dn_off = -1
let upb_off = -1
let dnb_off = -1
meas tran t_enable when v(enable)=$&mid rise=1 > /dev/null
meas tran up_off max v(ups) from=0.5n to=$&t_enable > /dev/null
meas tran dn_off max v(dns) from=0.5n to=$&t_enable > /dev/null
meas tran upb_off min v(upbs) from=0.5n to=$&t_enable > /dev/null
meas tran dnb_off min v(dnbs) from=0.5n to=$&t_enable > /dev/null

* first pulses after enable
let w_ups = -1
let w_dns = -1
meas tran w_ups trig v(ups) val=$&mid td=$&t_enable rise=1 targ v(ups) val=$&mid td=$&t_enable fall=1 > /dev/null
meas tran w_dns trig v(dns) val=$&mid td=$&t_enable rise=1 targ v(dns) val=$&mid td=$&t_enable fall=1 > /dev/null

if vdd_v > 0 and w_upc > 0 and w_dnc > 0 and w_upl > 0 and w_dne > 0
  let reset_ps = (w_upc + w_dnc)/2*1e12
  let up_ps_50 = w_upl*1e12
  let dn_ps_50 = w_dne*1e12
  let gain_err_ps = up_ps_50 - reset_ps - 50
  print reset_ps
  print up_ps_50
  print dn_ps_50
  print gain_err_ps
else
  echo error: a pulse width measure failed
end

if t_enable > 10n and up_off > -1 and dn_off > -1 and upb_off > -1 and dnb_off > -1
  let en_off_ok = 0
  if up_off < vdd_v/10 and dn_off < vdd_v/10 and upb_off > 0.9*vdd_v and dnb_off > 0.9*vdd_v
    let en_off_ok = 1
  end
  print en_off_ok
else
  echo error: a disable measure failed
end

if w_ups > 0 and w_dns > 0
  let late_fb_first_up_ps = w_ups*1e12
  let late_fb_first_dn_ps = w_dns*1e12
  print late_fb_first_up_ps
  print late_fb_first_dn_ps
else
  echo error: no pulse after enable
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
