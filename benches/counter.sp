* counter bench: division at speed from the line's own tap
* ------------------------------------------------------------------------------
* counter.sp    Division from the line tap at band 15 and above
* ------------------------------------------------------------------------------
* The counter is clocked by the line's own tap, with the line wired as in the
* top level at band 15 and vctrl at vdd, and with its real loads on clk, fb
* and refpd (the PFD's input inverters). ref and inj are low, so the ring runs free. The first run at each
* ratio is at the bias block's own iline, which gives the band-15 frequency at
* vdd. Extra current into iline then drives the same ring and tap faster, to
* check the division above that frequency.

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

* Every transient starts with all nodes at 0 V and ramps the supply over
* 150 ps. The ratio bits and rst follow the same ramp, so that no input stands
* above a rail that is still rising. rst is released at 1.2 ns, once the bias
* and the ring run.

vsup vdd 0 dc {vdd} pwl(0 0 150p {vdd})

er0  in0 0 vdd 0 0
er1  in1 0 vdd 0 0
er2  in2 0 vdd 0 1
vrst inrst 0 pwl(0 0 150p {vdd} 1.2n {vdd} 1.22n 0)

xdr0  vdd 0 in0   r0    driver
xdr1  vdd 0 in1   r1    driver
xdr2  vdd 0 in2   r2    driver
xdrst vdd 0 inrst rst   driver
xdb0  vdd 0 vdd   band0 driver
xdb1  vdd 0 vdd   band1 driver
xdb2  vdd 0 vdd   band2 driver
xdb3  vdd 0 vdd   band3 driver
xdinj vdd 0 0     inj   driver
xdref vdd 0 0     ref   driver
xdpd  vdd 0 0     pd    driver
xdcke vdd 0 vdd clk_en driver
Cw_r0    r0    0 {cwire}
Cw_r1    r1    0 {cwire}
Cw_r2    r2    0 {cwire}
Cw_rst   rst   0 {cwire}
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_band3 band3 0 {cwire}
Cw_inj   inj   0 {cwire}
Cw_ref   ref   0 {cwire}
Cw_pd    pd    0 {cwire}
Cw_clk_en clk_en 0 {cwire}

* ==============================================================================
* Line, counter and loads
* ==============================================================================
* vctrl is the supply itself. iboost adds to the bias block's iline.

xbias vdd 0 ref pd icp iline vmid bias
Nicp icp icp 0 0 nmos_lvt l=20n nfin=8 nf=1       $ sinks icp, whose value does not matter here
iboost 0 iline dc 0
xline vdd 0 ref vdd iline band0 band1 band2 band3 win ld inj clk fb refpd hit
+ tap line
xcnt vdd 0 tap r0 r1 r2 rst win ld tc counter
xbuf vdd 0 clk clk_en spine buffer
Cspine spine 0 {100f*cscale}
Nrefp refn refpd vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ the PFD's input inverter
Nrefn refn refpd 0 0 nmos_lvt l=20n nfin=2 nf=1     $ the PFD's input inverter
Nfbp fbn fb vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ the PFD's input inverter
Nfbn fbn fb 0 0 nmos_lvt l=20n nfin=2 nf=1          $ the PFD's input inverter
Nhitp hitb hit vdd vdd pmos_lvt l=20n nfin=2 nf=1  $ the controller's synchroniser input
Nhitn hitb hit 0 0 nmos_lvt l=20n nfin=2 nf=1      $ the controller's synchroniser input
Ntcp tcb tc vdd vdd pmos_lvt l=20n nfin=2 nf=1     $ the controller's synchroniser input
Ntcn tcb tc 0 0 nmos_lvt l=20n nfin=2 nf=1         $ the controller's synchroniser input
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
* Each boost level runs N = 18 and then N = 10, each from power-up. The
* windows after the first are counted in tap periods, and each of the three
* intervals between the first four windows must be N within 0.2 periods. The
* first window is not counted, because rst is released at a fixed time that
* can race a tap edge. The first run sets the hold of the later ones, which
* are faster. A level counts only if it and every slower level divided
* correctly at both ratios.
* The largest step is 2 ps, about 1/60 of a tap period. A run that stops on
* a time step too small is run again with the step cut by a third, at most
* twice, as in the line bench.

.control
save vdd tap win
let release = 1.25e-9
let boosts = vector(4)
let boosts[0] = 0
let boosts[1] = 50e-6
let boosts[2] = 100e-6
let boosts[3] = 200e-6
let ratios = vector(2)
let ratios[0] = 18
let ratios[1] = 10
let freqs = vector(4)
let passed = vector(4)
let tbase = 200e-12
let fmax = 0
let chain = 1
let ok = 1
let which = 0
let maxstep = 2e-12
let tries = 0
let level = 0
while level < 4
  let boost = boosts[level]
  alter iboost dc = $&boost
  let const.ok = 1
  let const.which = 0
  while which < 2
    let ratio = ratios[which]
    let code = (ratio - 10)/2
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4)
    alter er0 gain = $&bit0
    alter er1 gain = $&bit1
    alter er2 gain = $&bit2
    let stop = release + (4*ratio + 4)*tbase
    let const.maxstep = 2e-12
    let const.tries = 0
    while tries < 3
      tran 1p $&stop 0 $&maxstep uic
      let const.tries = tries + 1
      let tend = time[length(time) - 1]
      if tend > stop - 1e-13
        break
      end
      echo "counter bench: N = $&ratio stopped at $&tend s with a largest step of $&maxstep s"
      if tries < 3
        destroy all
      end
      let const.maxstep = maxstep*2/3
    end
    let half = v(vdd)[length(time) - 1]/2
    let w1 = -1
    let w2 = -1
    let w3 = -1
    let w4 = -1
    let ta = -1
    let tb = -1
    meas tran w1 when v(win)=$&half rise=1 from=$&release > /dev/null
    meas tran w2 when v(win)=$&half rise=2 from=$&release > /dev/null
    meas tran w3 when v(win)=$&half rise=3 from=$&release > /dev/null
    meas tran w4 when v(win)=$&half rise=4 from=$&release > /dev/null
    meas tran ta when v(tap)=$&half rise=2 from=$&release > /dev/null
    let taps = 3*ratio + 2
    meas tran tb when v(tap)=$&half rise=$&taps from=$&release > /dev/null
    if tend > stop - 1e-13 and ta > 0 and tb > ta
      let period = (tb - ta)/(3*ratio)
      let fnow = 1e-9/period
      let const.freqs[level] = fnow
      if level = 0 and which = 0
        let const.tbase = 1.1*period
      end
      if w1 > 0 and w2 > w1 and w3 > w2 and w4 > w3
        let count1 = (w2 - w1)/period
        let count2 = (w3 - w2)/period
        let count3 = (w4 - w3)/period
        let worst = abs(count1 - ratio)
        if abs(count2 - ratio) > worst
          let worst = abs(count2 - ratio)
        end
        if abs(count3 - ratio) > worst
          let worst = abs(count3 - ratio)
        end
        if worst > 0.2
          let const.ok = 0
        end
        echo "counter bench: boost $&boost A, N = $&ratio, tap $&fnow GHz, counts $&count1 $&count2 $&count3"
      else
        let const.ok = 0
        echo "counter bench: boost $&boost A, N = $&ratio, tap $&fnow GHz, fewer than four windows"
      end
    else
      let const.ok = 0
      echo "counter bench: boost $&boost A, N = $&ratio, the tap did not run or the run stopped at $&tend s"
    end
    destroy all
    let const.which = which + 1
  end
  let const.passed[level] = ok
  if ok = 0
    let const.chain = 0
  end
  if chain = 1
    let const.fmax = freqs[level]
  end
  let const.level = level + 1
end

if freqs[0] > 0
  let f15_ghz = freqs[0]
  let required_ghz = 1.1*freqs[0]
  print f15_ghz required_ghz
else
  echo error: the tap did not run at band 15 and vdd
end
if passed[0] = 1 and fmax > 0
  let fmax_div_ghz = fmax
  let speed_margin = fmax/required_ghz
  print fmax_div_ghz speed_margin
else
  echo error: the counter did not divide at band 15 and vdd
end

* each level's tap frequency, where the tap ran, and its verdict
let tap1_ghz = freqs[1]
let tap2_ghz = freqs[2]
let tap3_ghz = freqs[3]
let divided0 = passed[0]
let divided1 = passed[1]
let divided2 = passed[2]
let divided3 = passed[3]
if tap1_ghz > 0
  print tap1_ghz
end
if tap2_ghz > 0
  print tap2_ghz
end
if tap3_ghz > 0
  print tap3_ghz
end
print divided0 divided1 divided2 divided3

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
