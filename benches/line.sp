* line bench: 16 bands at vctrl 0.30, 0.35, 0.40 V and vdd
* ------------------------------------------------------------------------------
* line.sp    Band frequencies of the free-running line
* ------------------------------------------------------------------------------
* ld is held high, so the band latches follow their inputs. The free-running
* ring sees its real loads: the counter on tap, the buffer and spine on clk
* and the PFD on fb and refpd. iline comes from the bias block.

.include ../cells/line.sp
.include ../cells/counter.sp
.include ../cells/buffer.sp
.include ../cells/pfd.sp
.include ../cells/bias.sp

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

* Every transient starts with all nodes at 0 V and ramps the supply. The band
* bits follow the same ramp, as a gain of 0 or 1 on it, so that no input
* stands above a rail that is still rising.

vsup vdd 0 dc {vdd} pwl(0 0 150p {vdd})

ebit0 in0 0 vdd 0 0
ebit1 in1 0 vdd 0 0
ebit2 in2 0 vdd 0 0
ebit3 in3 0 vdd 0 0

xdb0  vdd 0 in0 band0 driver
xdb1  vdd 0 in1 band1 driver
xdb2  vdd 0 in2 band2 driver
xdb3  vdd 0 in3 band3 driver
xdld  vdd 0 vdd ld    driver
xdinj vdd 0 0   inj   driver
xdref vdd 0 0   ref   driver
xdrst vdd 0 0   rst   driver
xdr0  vdd 0 0   r0    driver
xdr1  vdd 0 0   r1    driver
xdr2  vdd 0 vdd r2    driver
xdpd  vdd 0 0   pd    driver
xdcke vdd 0 vdd clk_en driver
xden  vdd 0 0   en    driver
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_band3 band3 0 {cwire}
Cw_ld    ld    0 {cwire}
Cw_inj   inj   0 {cwire}
Cw_ref   ref   0 {cwire}
Cw_rst   rst   0 {cwire}
Cw_r0    r0    0 {cwire}
Cw_r1    r1    0 {cwire}
Cw_r2    r2    0 {cwire}
Cw_pd    pd    0 {cwire}
Cw_clk_en clk_en 0 {cwire}
Cw_en    en    0 {cwire}

vctrl vctrl 0 pwl(0 0.30 1n 0.30)

* ==============================================================================
* Line and its loads
* ==============================================================================
* The counter's win and ld are left to the counter, except that ld into the
* line is held high here.

xbias vdd 0 ref pd icp iline vmid bias
Nicp icp icp 0 0 nmos_lvt l=20n nfin=8 nf=1       $ sinks icp, whose value does not matter here
xline vdd 0 ref vctrl iline band0 band1 band2 band3 win ld inj clk fb refpd hit
+ tap line
xcnt vdd 0 tap r0 r1 r2 rst win ldc tc counter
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
Cw_ldc   ldc   0 {cwire}
Cw_tap   tap   0 {cwire}
Cw_tc    tc    0 {cwire}
Cw_up    up    0 {cwire}
Cw_upb   upb   0 {cwire}
Cw_dn    dn    0 {cwire}
Cw_dnb   dnb   0 {cwire}

* ==============================================================================
* Measurement
* ==============================================================================
* The 64 readings are taken in one transient from power-up. vctrl holds each
* level while the band steps up through all 16 bands, or down at the next
* level, so every level after the first starts in the band where the last
* one ended. After each change the run stops at every expected rising edge
* of clk. A reading is taken once two successive periods, and the current of
* the line's input diode (iline) averaged over each of them, agree within
* 0.2%, and it is the later period of that pair. This holds the first reading
* until the bias and the ring have started, however long that takes at the
* corner. A reading that has not settled after 40 stops ends the bench with
* an error, and its frequency stays 0 Hz, which the table reader refuses.
* The largest step is 2 ps. At 3 ps band 15 read 0.3% slow, and the run
* stopped on a time step too small at ff. signoff voids a run on any such
* stop, so a stop ends the bench at once.

.control
let tb0        = 0.95e-9
let rstep      = 1.095
let tolerance  = 0.002
let most_stops = 40
let maxstep    = 2e-12
let supply = @vsup[dc]
let half   = supply/2

* ---- Level plan ----
* The band steps down at a level marked in downward, so that each level
* starts in the band where the last one ended. line2x keeps the first three
* levels through wire2x.sh, so both lists must stay on one line each.
compose levels   values 0.30 0.35 0.40 $&supply
compose downward values 0 1 0 1
let level_count = length(levels)
let readings    = 16*level_count
let results     = 0*vector(readings)

* Every name that outlives a stop is made here, in the constant plot, and
* is set through const. afterwards, because a vector of the same name made
* in the transient's plot would stand beside it.
let failed  = 0
let reading = 0
let startup = 0
let guess   = tb0
let level   = 0
let place   = 0
let code    = 0
let bit0    = 0
let bit1    = 0
let bit2    = 0
let bit3    = 0
let target  = 0
let row     = 0
let first   = 0
let tnext   = 0
let stops   = 0
let settled = 0

while reading < readings

  * ---- Band and level of this reading ----
  let const.level = floor(reading/16)
  let const.place = reading - 16*level
  let const.code  = place
  if downward[level] = 1
    let const.code = 15 - place
  end
  let const.bit0   = code - 2*floor(code/2)
  let const.bit1   = floor(code/2) - 2*floor(code/4)
  let const.bit2   = floor(code/4) - 2*floor(code/8)
  let const.bit3   = floor(code/8)
  let const.target = levels[level]
  let const.row    = 16*level + code

  * ---- Change ----
  alter ebit0 gain = $&bit0
  alter ebit1 gain = $&bit1
  alter ebit2 gain = $&bit2
  alter ebit3 gain = $&bit3

  * delete also drops the saves, so they are given before the start.
  delete all
  if reading = 0
    alter @vctrl[pwl] = [ 0 $&target 1 $&target ]
    let const.tnext = guess/2
    save clk vdd @n.xline.nil[ids]
    stop when time > $&tnext
    tran 1p 1u 0 $&maxstep uic
    let const.first = 0
  else
    let const.first = length(time) - 1
    let tnow = time[first]
    if place = 0
      let previous = levels[level - 1]
      let tramp    = tnow + 20e-12
      alter @vctrl[pwl] = [ 0 $&previous $&tnow $&previous $&tramp $&target ]
    end
    let const.tnext = tnow + guess/2
    stop when time > $&tnext
    resume
  end

  * ---- Wait for two periods that agree ----
  let const.stops   = 0
  let const.settled = 0
  while settled = 0
    let last = length(time) - 1
    let tnow = time[last]
    * A stop time goes to ngspice rounded to six digits, so a run that
    * reached its stop can end up to 5e-6 of tnext short of it.
    if tnow < tnext*(1 - 1e-5)
      echo error: line bench: the transient stopped at $&tnow s, at band $&code and vctrl $&target V
      let const.failed = 1
      break
    end
    let ts = time[first,last]
    let vs = v(clk)
    let vs = vs[first,last]
    let is = @n.xline.nil[ids]
    let is = is[first,last]
    let m  = length(ts)
    let ta = ts[0,m-2]
    let tb = ts[1,m-1]
    let va = vs[0,m-2]
    let vb = vs[1,m-1]
    let ia = is[0,m-2]
    let ib = is[1,m-1]
    let up = (va lt half) and (vb ge half)
    let rises = up*(ta + (half - va)/(vb - va + 1 - up)*(tb - ta))
    let r1 = vecmax(rises)
    let r2 = vecmax(rises*(rises lt r1))
    let r3 = vecmax(rises*(rises lt r2))
    if r3 > 0
      let p1 = r1 - r2
      let p2 = r2 - r3
      let w1 = (ta ge r2) and (tb le r1)
      let w2 = (ta ge r3) and (tb le r2)
      let a1 = mean(w1*(tb - ta)*(ia + ib))/mean(w1*(tb - ta))
      let a2 = mean(w2*(tb - ta)*(ia + ib))/mean(w2*(tb - ta))
      if abs(p1 - p2) <= tolerance*p1 and abs(a1 - a2) <= tolerance*abs(a1)
        let const.results[row] = 1/p1
        let const.guess   = p1
        let const.settled = 1
        if reading = 0
          let const.startup = r1
        end
        break
      end
    end

    * Stops fall just after the next expected edge, or every half of the
    * guessed period until the ring has run two periods.
    let const.tnext = tnow + guess/2
    if r2 > 0
      let const.guess = r1 - r2
      let const.tnext = tnow + guess/10
      if r1 + 1.02*guess > tnext
        let const.tnext = r1 + 1.02*guess
      end
    end
    let const.stops = stops + 1
    if stops > most_stops
      echo error: line bench: band $&code at vctrl $&target V did not settle within $&most_stops stops
      let const.failed = 1
      break
    end
    delete all
    stop when time > $&tnext
    resume
  end
  if failed = 1
    break
  end
  let const.reading = reading + 1
end

* ---- Edges against meas ----
* The last two rising edges of the last reading are found again by meas, so
* that an edge taken from the wrong side or the wrong sense ends the bench.
* The two interpolations differ by up to 0.01 ps, so 0.1 ps is allowed.
if failed = 0
  let edge_last = 0
  let edge_prev = 0
  let before = r1 - 1e-12
  meas tran edge_last when v(clk)=$&half rise=last > /dev/null
  meas tran edge_prev when v(clk)=$&half rise=last to=$&before > /dev/null
  let edge_error_ps = 1e12*(abs(edge_last - r1) + abs(edge_prev - r2))
  print edge_error_ps
  if edge_error_ps > 0.1
    echo error: line bench: meas finds the last edges at $&edge_last and $&edge_prev s against $&r1 and $&r2 s from the bench
  end
end
destroy all

let startup_ns = startup*1e9
print startup_ns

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

setplot new
let index = vector(const.readings)
setscale index
let band = index - 16*floor(index/16)
let vctrl = vector(const.readings)
let freq = const.results
let entry = 0
while entry < const.readings
  let vctrl[entry] = const.levels[floor(entry/16)]
  let entry = entry + 1
end
* A name first made before any run lives in the constant plot and hides a
* later vector of the same name, so the table's names are used only here.
set wr_vecnames
set wr_singlescale
wrdata line.dat band vctrl freq
.endc

.end
