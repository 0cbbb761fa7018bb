* tc phase bench: tc edges against the line's Nth edge
* ------------------------------------------------------------------------------
* tcphase.sp    tc edges of the counter against the Nth edge at the mux
* ------------------------------------------------------------------------------
* The ring runs free at band 15 and N = 18, wired and loaded as in the
* counter bench, once with vctrl at vdd (the fastest the line runs) and once
* at vdd/2, the preset level at which the bands are searched. In lock the
* Nth rising edge at the mux is the injected reference edge, so the fall of
* tc after it is the earliest that the controller's gap detector can sample
* the reference count, less the path from the reference pin to the mux.

.include ../cells/counter.sp
.include ../cells/line.sp
.include ../cells/bias.sp
.include ../cells/buffer.sp

.param cwire=0.15f
.options method=trap

* ==============================================================================
* Drivers
* ==============================================================================

.subckt driver vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 nf=1     $ logic-like input, minimum fins
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 nf=1     $ logic-like input, minimum fins
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2 nf=1    $ static inputs only, minimum fins
Nn2 out mid vss vss nmos_lvt l=20n nfin=2 nf=1    $ static inputs only, minimum fins
Cw_mid mid vss {cwire}
.ends driver

* Every node starts at 0 V and the supply ramps over 150 ps, with the ratio
* bits, the band bits and vctrl on the same ramp. rst is released at 1.2 ns,
* once the bias and the ring run. N = 18 is ratio code 4.

vsup   vdd   0 dc {vdd} pwl(0 0 150p {vdd})
vhigh  inhi  0 dc {vdd} pwl(0 0 150p {vdd})
vrst   inrst 0 pwl(0 0 150p {vdd} 1.2n {vdd} 1.22n 0)
evctrl vctrl 0 inhi 0 1

xdr0  vdd 0 0     r0     driver
xdr1  vdd 0 0     r1     driver
xdr2  vdd 0 inhi  r2     driver
xdrst vdd 0 inrst rst    driver
xdb0  vdd 0 inhi  band0  driver
xdb1  vdd 0 inhi  band1  driver
xdb2  vdd 0 inhi  band2  driver
xdb3  vdd 0 inhi  band3  driver
xdinj vdd 0 0     inj    driver
xdref vdd 0 0     ref    driver
xdpd  vdd 0 0     pd     driver
xdcke vdd 0 inhi  clk_en driver
Cw_r0     r0     0 {cwire}
Cw_r1     r1     0 {cwire}
Cw_r2     r2     0 {cwire}
Cw_rst    rst    0 {cwire}
Cw_band0  band0  0 {cwire}
Cw_band1  band1  0 {cwire}
Cw_band2  band2  0 {cwire}
Cw_band3  band3  0 {cwire}
Cw_inj    inj    0 {cwire}
Cw_ref    ref    0 {cwire}
Cw_pd     pd     0 {cwire}
Cw_clk_en clk_en 0 {cwire}

* ==============================================================================
* Line, counter and loads
* ==============================================================================

xbias vdd 0 ref pd icp iline vmid bias
Nicp icp icp 0 0 nmos_lvt l=20n nfin=8 nf=1       $ sinks icp, whose value does not matter here
xline vdd 0 ref vctrl iline band0 band1 band2 band3 win ld inj clk fb refpd hit
+ tap line
xcnt vdd 0 tap r0 r1 r2 rst win ld tc counter
xbuf vdd 0 clk clk_en spine buffer
Cspine spine 0 {100f*cscale}
Nrefp refn refpd vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ the PFD's input inverter
Nrefn refn refpd 0 0 nmos_lvt l=20n nfin=2 nf=1     $ the PFD's input inverter
Nfbp fbn fb vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ the PFD's input inverter
Nfbn fbn fb 0 0 nmos_lvt l=20n nfin=2 nf=1          $ the PFD's input inverter
Nhitp hitb hit vdd vdd pmos_lvt l=20n nfin=2 nf=1   $ the controller's synchroniser input
Nhitn hitb hit 0 0 nmos_lvt l=20n nfin=2 nf=1       $ the controller's synchroniser input
Ntcp tcb tc vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ the controller's synchroniser input
Ntcn tcb tc 0 0 nmos_lvt l=20n nfin=2 nf=1          $ the controller's synchroniser input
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
Cw_tcb   tcb   0 {cwire}
Cw_refn  refn  0 {cwire}
Cw_fbn   fbn   0 {cwire}

* ==============================================================================
* Measurement
* ==============================================================================
* Windows 2 and 3 after the release are read, because the first may race
* the release.
* In each, the Nth edge is the first rising edge of clk after win rises. The
* lag is the fall of tc after it, and the lead the rise of tc before it.
* Each lag is also given in line periods, and the lag at the locked period
* of N = 18 (222.2 ps) is interpolated between the two levels. Each level
* runs 16 ns, which holds window 3 down to 3.5 GHz. The largest
* step is 1.5 ps, as in the loop runs, and a run that stops is run again at
* 1 ps.

.control
save vdd clk win tc tap
let release = 1.25e-9
let stop = 16e-9
let locked = 4e-9/18
let gains = vector(2)
let gains[0] = 1
let gains[1] = 0.5
let lags = vector(2)
let leads = vector(2)
let periods = vector(2)
let failed = 0
let which = 0
let maxstep = 1.5e-12
while which < 2
  let gain = gains[which]
  alter evctrl gain = $&gain
  let const.maxstep = 1.5e-12
  let tries = 0
  while tries < 2
    tran 1p $&stop 0 $&maxstep uic
    let const.tries = tries + 1
    let tend = time[length(time) - 1]
    if tend > stop - 1e-13
      break
    end
    echo "tcphase bench: vctrl gain $&gain stopped at $&tend s with a largest step of $&maxstep s"
    if tries < 2
      destroy all
    end
    let const.maxstep = 1e-12
  end
  if tend < stop - 1e-13
    let const.failed = 1
    echo "error: the run at vctrl level $&which did not reach its end"
  end
  let half = v(vdd)[length(time) - 1]/2
  let ta = -1
  let tb = -1
  meas tran ta when v(tap)=$&half rise=2 from=$&release > /dev/null
  meas tran tb when v(tap)=$&half rise=38 from=$&release > /dev/null
  let period = (tb - ta)/36
  let const.periods[which] = period
  let lagmin = 1
  let leadmin = 1
  let k = 2
  while k < 4
    let tw = -1
    let tn = -1
    let tf = -1
    let tr = -1
    meas tran tw when v(win)=$&half rise=$&k from=$&release > /dev/null
    meas tran tn when v(clk)=$&half rise=1 from=$&tw > /dev/null
    meas tran tf when v(tc)=$&half fall=1 from=$&tn > /dev/null
    let early = tn - 2*period
    meas tran tr when v(tc)=$&half rise=1 from=$&early > /dev/null
    if tw < 0 or tn < tw or tf < tn or tr < early or tr > tn or period <= 0
      let const.failed = 1
      echo "error: window $&k at vctrl level $&which gave no Nth edge or tc edge"
    else
      let lag = tf - tn
      let lead = tn - tr
      if lag < lagmin
        let lagmin = lag
      end
      if lead < leadmin
        let leadmin = lead
      end
    end
    let k = k + 1
  end
  let const.lags[which] = lagmin
  let const.leads[which] = leadmin
  destroy all
  let const.which = which + 1
end

if failed = 0
  let period_vdd_ps = periods[0]*1e12
  let lag_vdd_ps = lags[0]*1e12
  let lead_vdd_ps = leads[0]*1e12
  let lag_vdd_periods = lags[0]/periods[0]
  let period_mid_ps = periods[1]*1e12
  let lag_mid_ps = lags[1]*1e12
  let lead_mid_ps = leads[1]*1e12
  let lag_mid_periods = lags[1]/periods[1]
  print period_vdd_ps lag_vdd_ps lead_vdd_ps lag_vdd_periods
  print period_mid_ps lag_mid_ps lead_mid_ps lag_mid_periods
  let slope = (lags[1] - lags[0])/(periods[1] - periods[0])
  let lag_locked_ps = (lags[0] + slope*(locked - periods[0]))*1e12
  print lag_locked_ps
else
  echo error: the tc phase bench is incomplete
end

* ---- CPU time ----------------------------------------------------------------
* rusage in ngspice 45 prints elapsed time only, so the simulator's own CPU
* time is read from its schedstat entry in nanoseconds.

set schedstat = ( `cat /proc/$$/schedstat` )
if $#schedstat = 3
  let cpu_s = $schedstat[1] / 1e9
  print cpu_s
else
  echo error: no CPU time could be read from /proc
end
.endc

.end
