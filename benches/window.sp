pelmdll window testbench
* ==============================================================================
* window.sp    Injection window, clipping, outage and hit
* ==============================================================================

.include ../cells/line.sp
.include ../cells/counter.sp
.include ../cells/buffer.sp
.include ../cells/pfd.sp
.include ../cells/bias.sp

.param cwire=0.15f
.options method=trap

* ---- Run settings ------------------------------------------------------------
* The control block sets these with alterparam before each transient. period
* is the ring's own period at band 13, and late and early are the times in
* periods from the own edge to the mux's edge after a clip at the window's
* end and at its opening, all three from the free run at band 13.

.param bit0=0 bit1=0 bit2=0 bit3=0 ratio2=0
.param injon=0 refon=0 release=1.2n
.param period=0.23n late=0.3 early=-0.1

* ---- Reference edges ---------------------------------------------------------
* Each edge is placed against the own edge that the ring makes after the
* previous edge: T/4 late, which is clipped, then 0.4 T early, also clipped,
* then centred, T/8 early and T/8 late. After that the reference stays low for
* ten reference periods.

.param tref={18*period}
.param th={tref/2}
.param t0=1.5n
.param t1={t0+tref+period/4}
.param t2={t1+tref+(late-0.25-0.4)*period}
.param t3={t2+tref+(early+0.4)*period}
.param t4={t3+tref-period/8}
.param t5={t4+tref+period/8}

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

.subckt clock vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 nf=1     $ logic-like first stage
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 nf=1     $ matches the pmos
Np2 out mid vdd vdd pmos_lvt l=20n nfin=3 nf=1    $ sets 30 ps edges at the receiver
Nn2 out mid vss vss nmos_lvt l=20n nfin=3 nf=1    $ matches the pmos
Cw_mid mid vss {cwire}
.ends clock

* Every transient starts with all nodes at 0 V and ramps the supply. Static
* pins follow the ramp as a gain of 0 or 1 on it.

vsup vdd 0 dc {vdd} pwl(0 0 150p {vdd})

ebit0 in0  0 vdd 0 {bit0}
ebit1 in1  0 vdd 0 {bit1}
ebit2 in2  0 vdd 0 {bit2}
ebit3 in3  0 vdd 0 {bit3}
einj  ininj 0 vdd 0 {injon}
vrst  inrst 0 pwl(0 0 150p {vdd} {release} {vdd} {release+20p} 0)

vrefs refs 0 pwl(0 0 {t0} 0 {t0+30p} {vdd} {t0+th} {vdd} {t0+th+30p} 0
+ {t1} 0 {t1+30p} {vdd} {t1+th} {vdd} {t1+th+30p} 0
+ {t2} 0 {t2+30p} {vdd} {t2+th} {vdd} {t2+th+30p} 0
+ {t3} 0 {t3+30p} {vdd} {t3+th} {vdd} {t3+th+30p} 0
+ {t4} 0 {t4+30p} {vdd} {t4+th} {vdd} {t4+th+30p} 0
+ {t5} 0 {t5+30p} {vdd} {t5+th} {vdd} {t5+th+30p} 0)
eref  inref 0 refs 0 {refon}
eratio inr2 0 vdd 0 {ratio2}

xdb0  vdd 0 in0   band0 driver
xdb1  vdd 0 in1   band1 driver
xdb2  vdd 0 in2   band2 driver
xdb3  vdd 0 in3   band3 driver
xdinj vdd 0 ininj inj   driver
xdrst vdd 0 inrst rst   driver
xdref vdd 0 inref ref   clock
xdr0  vdd 0 0     r0    driver
xdr1  vdd 0 0     r1    driver
xdr2  vdd 0 inr2  r2    driver
xdpd  vdd 0 0     pd    driver
xdcke vdd 0 vdd clk_en driver
xden  vdd 0 0     en    driver
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_band3 band3 0 {cwire}
Cw_inj   inj   0 {cwire}
Cw_rst   rst   0 {cwire}
Cw_ref   ref   0 {cwire}
Cw_r0    r0    0 {cwire}
Cw_r1    r1    0 {cwire}
Cw_r2    r2    0 {cwire}
Cw_pd    pd    0 {cwire}
Cw_clk_en clk_en 0 {cwire}
Cw_en    en    0 {cwire}

vctrl vctrl 0 0.35

* ==============================================================================
* Line, counter and loads
* ==============================================================================
* Wired as in the top level at N = 18, with the buffer and spine on clk, the
* PFD on fb and refpd and the controller's synchroniser on hit.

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
* Width and centre come from the free-running ring, inj low, at vctrl 0.35 V
* and bands 0, 8 and 15. These runs divide by 10, because the window does not
* depend on N and the first one comes N periods after release. The runs at
* band 13 divide by 18, with inj high and rst released 50 ps after the first
* reference edge, as the controller does. The first of them stops before the
* second reference edge and gives the window and the period from that edge to
* the first own edge. A free run read the period about 0.5% long, which moved
* the later edges by 0.09 T each. The second run takes the cases. Edges are
* read at vdd/2 and the window against lo's rise at the mux. After a clip the
* next own edge comes one reference period after the window's edge, plus the
* delay to clk and less the mux's delay, which came to 0.03 T at the end and
* -0.065 T at the opening in the first runs.

.control
set noaskquit
let supply = -1
let failed = 0
compose codes values 0 8 15 13
let widths = vector(4)
let centres = vector(4)
let periods = vector(4)
let opens = vector(4)
let closes = vector(4)
let row = 0
while row < 4
  let code = codes[row]
  let stop = 1.2e-9 + 11.5*0.8e-9/1.095^code
  if row = 3
    let stop = 1.5e-9 + 19.5*0.8e-9/1.095^code
    alterparam ratio2=1
    alterparam injon=1
    alterparam refon=1
    alterparam release=1.55n
    alterparam period=0.3n
  end
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam bit0=$&bit0
  alterparam bit1=$&bit1
  alterparam bit2=$&bit2
  alterparam bit3=$&bit3
  reset
  save vdd win v(xline.lo) v(xline.refr)
  tran 1p $&stop 0 2p uic
  let tend = time[length(time) - 1]
  if tend < stop - 1e-13
    echo "error: free run at band $&code stopped at $&tend s"
    let const.failed = 1
  end
  meas tran vsupply find v(vdd) at=1n
  let const.supply = vsupply
  let half = vsupply/2
  let lo_a = -1
  let lo_b = -1
  let lo_c = -1
  let open = -1
  let close = -1
  let own = -1
  meas tran lo_a when v(xline.lo)=$&half rise=1 from=1.5n
  meas tran lo_b when v(xline.lo)=$&half rise=3 from=1.5n
  let rough = (lo_b - lo_a)/2
  meas tran open when v(win)=$&half rise=1 from=1.4n
  meas tran close when v(win)=$&half fall=1 from=$&open
  let from = (open + close)/2 - rough/2
  meas tran own when v(xline.lo)=$&half rise=1 from=$&from
  let from = own - 6.5*rough
  meas tran lo_c when v(xline.lo)=$&half rise=1 from=$&from
  if lo_a > 0 and lo_b > lo_a and open > 0 and close > open and own > 0 and lo_c > 0
    let tper = (own - lo_c)/6
    if row = 3
      let refr0 = -1
      meas tran refr0 when v(xline.refr)=$&half rise=1 from=1.4n
      let tper = (own - refr0)/18
    end
    let const.periods[row] = tper
    let const.opens[row] = (open - own)/tper
    let const.closes[row] = (close - own)/tper
    let const.widths[row] = (close - open)/tper
    let const.centres[row] = ((open + close)/2 - own)/tper
  else
    echo "error: no window measured at band $&code"
    let const.failed = 1
  end
  destroy all
  let row = row + 1
end

* ---- Injected run at band 13 -------------------------------------------------

let period13 = periods[3]
let late13 = closes[3] + 0.03
let early13 = opens[3] - 0.065
if period13 < 0.1e-9
  let period13 = 0.23e-9
end
alterparam ratio2=1
alterparam injon=1
alterparam refon=1
alterparam release=1.55n
alterparam period=$&period13
alterparam late=$&late13
alterparam early=$&early13
reset
let tref = 18*period13
let tr = vector(6)
let tr[0] = 1.5e-9
let tr[1] = tr[0] + tref + period13/4
let tr[2] = tr[1] + tref + (late13 - 0.25 - 0.4)*period13
let tr[3] = tr[2] + tref + (early13 + 0.4)*period13
let tr[4] = tr[3] + tref - period13/8
let tr[5] = tr[4] + tref + period13/8
let stop = tr[5] + 10.6*tref
save win clk fb hit tc v(xline.refr) v(xline.lo)
tran 1p $&stop 0 2p uic
let tend = time[length(time) - 1]
if tend < stop - 1e-13
  echo "error: injected run stopped at $&tend s"
  let const.failed = 1
end
let half = supply/2
let tper = period13

* reference at the mux against the own edge
let offsets = vector(6)
let k = 1
while k < 6
  let at = tr[k] - tref/4
  let refk = -1
  let ownk = -1
  meas tran refk when v(xline.refr)=$&half rise=1 from=$&at
  let at = refk - tper/2
  meas tran ownk when v(xline.lo)=$&half rise=1 from=$&at
  if refk > 0 and ownk > 0
    let offsets[k] = (refk - ownk)/tper
  else
    echo "error: reference edge $&k or its own edge not found"
    let const.failed = 1
  end
  let k = k + 1
end

* one fb edge in each reference period
let fb_edges = vector(6)
let k = 3
while k < 6
  let at = tr[k] - tref/2
  let until = tr[k] + tref/2
  let fb_first = -1
  let fb_second = -1
  meas tran fb_first when v(fb)=$&half rise=1 from=$&at to=$&until
  meas tran fb_second when v(fb)=$&half rise=2 from=$&at
  let fb_edges[k] = 0
  if fb_first > 0
    let fb_edges[k] = 1
  end
  if fb_second > 0 and fb_second < until
    let fb_edges[k] = 2
  end
  let k = k + 1
end

* late reference clipped at the window's end
let at = tr[1] - tper/2
let clip_close = -1
let clip_own = -1
let clip_clk = -1
meas tran clip_close when v(win)=$&half fall=1 from=$&at
meas tran clip_own when v(xline.lo)=$&half rise=1 from=$&at
meas tran clip_clk when v(clk)=$&half rise=1 from=$&clip_own

* hit read half a reference period after each case
let hit_at = vector(6)
let k = 1
while k < 6
  let at = tr[k] + tref/2
  let hitk = -1
  meas tran hitk find v(hit) at=$&at
  let hit_at[k] = hitk
  let k = k + 1
end

* outage, ref low from tr[5] + tref/2 to the end
let at = tr[5] + 1.5*tref
let out_hit = -1
meas tran out_hit max v(hit) from=$&at to=$&stop
let at = stop - tref
let out_clk = -1
meas tran out_clk when v(clk)=$&half rise=17 from=$&at
let at = stop - 1.1*tref
let out_tc = -1
meas tran out_tc when v(tc)=$&half rise=1 from=$&at
let at = tr[5] + tref/2
let out_tc10 = -1
meas tran out_tc10 when v(tc)=$&half rise=10 from=$&at

* ---- Figures -----------------------------------------------------------------

if const.failed = 0
  let width_b0 = const.widths[0]
  let width_b8 = const.widths[1]
  let width_b15 = const.widths[2]
  let width_b13 = const.widths[3]
  let centre_b0 = const.centres[0]
  let centre_b8 = const.centres[1]
  let centre_b15 = const.centres[2]
  let centre_b13 = const.centres[3]
  let period_b0_ps = const.periods[0]*1e12
  let period_b8_ps = const.periods[1]*1e12
  let period_b15_ps = const.periods[2]*1e12
  let period_b13_ps = const.period13*1e12
  print width_b0 width_b8 width_b15 width_b13
  print centre_b0 centre_b8 centre_b15 centre_b13
  print period_b0_ps period_b8_ps period_b15_ps period_b13_ps
  let offset_late_out = offsets[1]
  let offset_early_out = offsets[2]
  let offset_centred = offsets[3]
  let offset_early = offsets[4]
  let offset_late = offsets[5]
  print offset_late_out offset_early_out offset_centred offset_early offset_late
  let fb_centred = fb_edges[3]
  let fb_early = fb_edges[4]
  let fb_late = fb_edges[5]
  print fb_centred fb_early fb_late
else
  echo "error: a window or offset measure failed"
end

if clip_close > 0 and clip_own > 0 and clip_clk > 0
  let late_clip_ps = (clip_clk - clip_close)*1e12
  let late_clip = (clip_clk - clip_close)/tper
  print late_clip_ps late_clip
else
  echo "error: the clipped edge was not found"
end

if hit_at[1] > -1 and hit_at[2] > -1 and hit_at[3] > -1 and hit_at[4] > -1 and hit_at[5] > -1
  let hit_late = 0
  if hit_at[1] > half
    let hit_late = 1
  end
  let hit_early = 0
  if hit_at[2] > half
    let hit_early = 1
  end
  let hit_inside = 0
  if hit_at[3] > half and hit_at[4] > half and hit_at[5] > half
    let hit_inside = 1
  end
  print hit_early hit_inside hit_late
else
  echo "error: a hit measure failed"
end

if out_hit > -1
  let outage_hit = 0
  if out_hit > half
    let outage_hit = 1
  end
  let outage_ring_ok = 0
  if out_clk > 0
    let outage_ring_ok = 1
  end
  let outage_tc_ok = 0
  if out_tc > 0 and out_tc10 > 0
    let outage_tc_ok = 1
  end
  print outage_ring_ok outage_tc_ok outage_hit
else
  echo "error: an outage measure failed"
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
