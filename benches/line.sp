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
* Each band gets one transient from power-up, with vctrl stepped through its
* four levels. The first level starts after 1 ns for the supply ramp, the
* bias and the ring to start, every later one 0.25 ns after its step, which
* covers the settling of the starving bias. A level then holds 2.6 periods of
* an estimate that falls by the band step from 0.95 ns at band 0, and one
* period is taken after a fifth of the hold. A period that does not end inside
* its level stays 0 Hz, which the table reader refuses.
* The largest step is 2 ps. At 3 ps about one transient in eight stopped at
* ff on a time step too small at a counter edge, with no node of the deck
* floating. A transient that still stops is run again with the step cut by a
* third, at most twice, and the stop is printed.

.control
save clk vdd
let tb0 = 0.95e-9
let rstep = 1.095
let settle = 0.25e-9
let supply = @vsup[dc]
let half = supply/2
let levels = vector(4)
let levels[0] = 0.30
let levels[1] = 0.35
let levels[2] = 0.40
let levels[3] = supply
let starts = vector(4)
let results = vector(64)
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let hold = 2.6*tb0/rstep^code
  let starts[0] = 1e-9
  let starts[1] = starts[0] + hold + settle
  let starts[2] = starts[1] + hold + settle
  let starts[3] = starts[2] + hold + settle
  let stop = starts[3] + hold
  let step1 = starts[1] - settle
  let step2 = starts[2] - settle
  let step3 = starts[3] - settle
  let end1 = step1 + 20e-12
  let end2 = step2 + 20e-12
  let end3 = step3 + 20e-12
  let top = levels[3]
  alter @vctrl[pwl] = [ 0 0.30 $&step1 0.30 $&end1 0.35 $&step2 0.35 $&end2 0.40 $&step3 0.40 $&end3 $&top ]
  alter ebit0 gain = $&bit0
  alter ebit1 gain = $&bit1
  alter ebit2 gain = $&bit2
  alter ebit3 gain = $&bit3
  let maxstep = 2e-12
  let tries = 0
  while tries < 3
    tran 1p $&stop 0 $&maxstep uic
    let const.tries = const.tries + 1
    let tend = time[length(time) - 1]
    if tend > stop - 1e-13
      break
    end
    echo "line bench: band $&code stopped at $&tend s with a largest step of $&maxstep s"
    if tries < 3
      destroy all
    end
    let const.maxstep = const.maxstep*2/3
  end
  let level = 0
  while level < 4
    let from = starts[level] + hold/5
    let until = starts[level] + hold
    let ta = 1
    let tb = 1
    meas tran ta when v(clk)=$&half rise=1 from=$&from
    meas tran tb when v(clk)=$&half rise=2 from=$&from
    let row = 16*level + code
    let const.results[row] = 0
    if tb < until and tb > ta
      let const.results[row] = 1/(tb - ta)
    end
    let level = level + 1
  end
  destroy all
  let const.code = const.code + 1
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

setplot new
let index = vector(64)
setscale index
let band = index - 16*floor(index/16)
let vctrl = vector(64)
let freq = const.results
let row = 0
while row < 64
  let vctrl[row] = const.levels[floor(row/16)]
  let row = row + 1
end
* A name first made before any run lives in the constant plot and hides a
* later vector of the same name, so the table's names are used only here.
set wr_vecnames
set wr_singlescale
wrdata line.dat band vctrl freq
.endc

.end
