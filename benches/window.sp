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
* The control block sets the codes with alterparam before each transient. rst
* is held until the ring has settled, and the reference stays low until then.

.param bit0=0 bit1=0 bit2=0 bit3=0 ratio2=0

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
* pins follow the ramp as a gain of 0 or 1 on it. rst, inj and the reference
* are set by the control block once the ring has settled.

vsup vdd 0 dc {vdd} pwl(0 0 150p {vdd})

ebit0 in0  0 vdd 0 {bit0}
ebit1 in1  0 vdd 0 {bit1}
ebit2 in2  0 vdd 0 {bit2}
ebit3 in3  0 vdd 0 {bit3}
einj  ininj 0 vdd 0 0
vrst  inrst 0 pwl(0 0 150p {vdd})
vrefs refs 0 pwl(0 0 1 0)
eref  inref 0 refs 0 0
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
* the later edges by 0.09 T each. The last run takes the cases. Edges are
* read at vdd/2 and the window against lo's rise at the mux. After a clip the
* next own edge comes one reference period after the window's edge, plus the
* delay to clk and less the mux's delay, which came to 0.03 T at the end and
* -0.065 T at the opening in the first runs.
*
* The run before the last divides by 10 at band 13 and takes a centred
* reference, then references T/8 late. inj falls inside the second of them
* and rises inside the fourth, before the reference reaches the mux, so the
* second and fifth must inject and the third and fourth must not (DR-12).
* The fifth reference comes 0.05 T inside the window's end, and the band
* pins step from 13 to 8 as it reaches the mux, so the injected edge and ld
* come almost together. The periods of the next two counts must then both
* show band 8, or the first one band 13 and the second band 8.

* ---- Start-up ----------------------------------------------------------------
* Every run starts with rst held and inj low, so the ring runs free, and waits
* by the line bench's own test: it stops at every expected rising edge of clk
* until two successive periods, and the current of the line's input diode
* averaged over each, agree within 0.2%. Only then is rst released, or inj
* raised and the reference started 3 periods later. At ss, 0.665 V and -40 C
* band 0 settles only after about 4 ns, so no fixed time would serve every
* corner. A run that has not settled after 40 stops ends with an error.

.control
set noaskquit
let tb0        = 0.95e-9
let tolerance  = 0.002
let most_stops = 40
let maxstep    = 2e-12
let supply = @vsup[dc]
let half   = supply/2
compose codes values 0 8 15 13 13 13
let widths   = 0*vector(4)
let centres  = 0*vector(4)
let periods  = 0*vector(4)
let opens    = 0*vector(4)
let closes   = 0*vector(4)
let settles  = 0*vector(6)
let tcase    = 0*vector(6)
let cases    = 0*vector(12)
let tr       = 0*vector(6)
let refshort  = 0*vector(10)
let refpoints = 0*vector(48)

* Every name that outlives a stop or a run is made here, in the constant
* plot, and is set through const. afterwards, because a vector of the same
* name made in a transient's plot would stand beside it.
let failed   = 0
let run      = 0
let code     = 0
let guess    = tb0
let tnext    = 0
let tsettle  = 0
let tstart   = 0
let tend     = 0
let stops    = 0
let settled  = 0
let injected = 0
let period13 = 0.23e-9
let tref     = 0
let drx      = 0
let toggled  = 0

while run < 6
  let const.code = codes[run]
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let ratio2 = 0
  if run = 3 or run = 5
    let ratio2 = 1
  end
  alterparam bit0=$&bit0
  alterparam bit1=$&bit1
  alterparam bit2=$&bit2
  alterparam bit3=$&bit3
  alterparam ratio2=$&ratio2
  reset

  * ---- Free run until settled ----
  * delete also drops the saves, so they are given before the start.
  delete all
  save clk win fb hit tc inj v(xline.lo) v(xline.refr) @n.xline.nil[ids]
  let const.guess = tb0
  let const.tnext = tb0/2
  stop when time > $&tnext
  tran 1p 1u 0 $&maxstep uic

  let const.stops   = 0
  let const.settled = 0
  while settled = 0
    let last = length(time) - 1
    let tnow = time[last]
    * A stop time goes to ngspice rounded to six digits, so a run that
    * reached its stop can end up to 5e-6 of tnext short of it.
    if tnow < tnext*(1 - 1e-5)
      echo error: window bench: the transient stopped at $&tnow s at band $&code before it settled
      let const.failed = 1
      break
    end
    let ts = time
    let vs = v(clk)
    let is = @n.xline.nil[ids]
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
        let const.guess   = p1
        let const.tsettle = r1
        let const.settled = 1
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
      echo error: window bench: band $&code did not settle within $&most_stops stops
      let const.failed = 1
      break
    end
    delete all
    stop when time > $&tnext
    resume
  end

  * ---- Release, and the reference for the injected runs ----
  if settled = 1
    let tnow = time[length(time) - 1]
    let const.settles[run] = tsettle
    if run < 3
      let const.tstart = tnow + 20e-12
      let const.tend = tstart + 11.5*guess
    end
    if run = 3
      let const.tstart = tnow + 3*guess
      let tfall = tstart + 9*guess
      let const.refshort[2] = tstart
      let const.refshort[4] = tstart + 30e-12
      let const.refshort[5] = supply
      let const.refshort[6] = tfall
      let const.refshort[7] = supply
      let const.refshort[8] = tfall + 30e-12
      alter @vrefs[pwl] = refshort
      let const.tend = tstart + 19.5*guess
    end
    if run = 4
      let tcount = 10*period13
      let const.tcase[0] = tnow + 3*guess
      let const.tcase[1] = tcase[0] + tcount
      let const.tcase[2] = tcase[1] + tcount + period13/8
      let const.tcase[3] = tcase[2] + tcount + period13/8
      let const.tcase[4] = tcase[3] + tcount
      let const.tcase[5] = tcase[4] + tcount + (closes[3] - 0.05 - 0.125)*period13
      let k = 0
      while k < 6
        let const.refpoints[8*k]     = tcase[k]
        let const.refpoints[8*k + 1] = 0
        let const.refpoints[8*k + 2] = tcase[k] + 30e-12
        let const.refpoints[8*k + 3] = supply
        let const.refpoints[8*k + 4] = tcase[k] + tcount/2
        let const.refpoints[8*k + 5] = supply
        let const.refpoints[8*k + 6] = tcase[k] + tcount/2 + 30e-12
        let const.refpoints[8*k + 7] = 0
        let k = k + 1
      end
      alter @vrefs[pwl] = refpoints
      let toff  = tcase[2] + drx - period13/4
      let ton   = tcase[4] + drx - period13/4
      let tcode = tcase[5] + drx
      let const.tstart = tcase[0]
      let const.tend = tcode + 20*periods[1]
    end
    if run = 5
      let const.tref = 18*period13
      let const.tr[0] = tnow + 3*guess
      let const.tr[1] = tr[0] + tref + period13/4
      let const.tr[2] = tr[1] + tref + (closes[3] + 0.03 - 0.25 - 0.4)*period13
      let const.tr[3] = tr[2] + tref + (opens[3] - 0.065 + 0.4)*period13
      let const.tr[4] = tr[3] + tref - period13/8
      let const.tr[5] = tr[4] + tref + period13/8
      let k = 0
      while k < 6
        let const.refpoints[8*k]     = tr[k]
        let const.refpoints[8*k + 1] = 0
        let const.refpoints[8*k + 2] = tr[k] + 30e-12
        let const.refpoints[8*k + 3] = supply
        let const.refpoints[8*k + 4] = tr[k] + tref/2
        let const.refpoints[8*k + 5] = supply
        let const.refpoints[8*k + 6] = tr[k] + tref/2 + 30e-12
        let const.refpoints[8*k + 7] = 0
        let k = k + 1
      end
      alter @vrefs[pwl] = refpoints
      let const.tstart = tr[0]
      let const.tend = tr[5] + 10.6*tref
    end
    let trelease = tstart
    if run > 2
      alter einj gain = 1
      alter eref gain = 1
      let trelease = tstart + 50e-12
    end
    let tlow = trelease + 20e-12
    alter @vrst[pwl] = [ 0 0 150e-12 $&supply $&trelease $&supply $&tlow 0 ]
    if run = 4
      delete all
      stop when time > $&toff
      resume
      alter einj gain = 0
      delete all
      stop when time > $&ton
      resume
      alter einj gain = 1
      delete all
      stop when time > $&tcode
      resume
      alter ebit0 gain = 0
      alter ebit2 gain = 0
    end
    delete all
    stop when time > $&tend
    resume
    let tnow = time[length(time) - 1]
    if tnow < tend*(1 - 1e-5)
      echo error: window bench: the run at band $&code stopped at $&tnow s
      let const.failed = 1
      let const.settled = 0
    end
  end

  * ---- Window of the free runs and the first injected run ----
  if settled = 1 and run < 4
    let open  = -1
    let close = -1
    let own   = -1
    let lo_c  = -1
    let rough = guess
    meas tran open when v(win)=$&half rise=1 from=$&tstart
    meas tran close when v(win)=$&half fall=1 from=$&open
    let from = (open + close)/2 - rough/2
    meas tran own when v(xline.lo)=$&half rise=1 from=$&from
    let from = own - 6.5*rough
    meas tran lo_c when v(xline.lo)=$&half rise=1 from=$&from
    if open > 0 and close > open and own > 0 and lo_c > 0
      let tper = (own - lo_c)/6
      if run = 3
        let refr0 = -1
        meas tran refr0 when v(xline.refr)=$&half rise=1 from=$&tsettle
        let tper = (own - refr0)/18
        let const.period13 = tper
        let const.drx = refr0 - tstart
      end
      let const.periods[run] = tper
      let const.opens[run] = (open - own)/tper
      let const.closes[run] = (close - own)/tper
      let const.widths[run] = (close - open)/tper
      let const.centres[run] = ((open + close)/2 - own)/tper
    else
      echo "error: no window measured at band $&code"
      let const.failed = 1
    end
  end
  * ---- inj toggled inside a window, codes changed at a late injection ----
  if settled = 1 and run = 4
    let tcount = 10*period13
    let refs  = 0*vector(6) - 1
    let owns  = 0*vector(6) - 1
    let clks  = 0*vector(6) - 1
    let k = 1
    while k < 6
      let at = tcase[k] - tcount/4
      let refk = -1
      let ownk = -1
      let clkk = -1
      meas tran refk when v(xline.refr)=$&half rise=1 from=$&at
      let at = refk - period13/2
      meas tran ownk when v(xline.lo)=$&half rise=1 from=$&at
      let at = ownk - period13/16
      if refk < ownk
        let at = refk - period13/16
      end
      meas tran clkk when v(clk)=$&half rise=1 from=$&at
      let refs[k] = refk
      let owns[k] = ownk
      let clks[k] = clkk
      let k = k + 1
    end
    let at = refs[4]
    let p0a = -1
    let p0b = -1
    meas tran p0a when v(xline.lo)=$&half rise=2 from=$&at
    meas tran p0b when v(xline.lo)=$&half rise=8 from=$&at
    let at = refs[5]
    let pa_a = -1
    let pa_b = -1
    let pb_a = -1
    let pb_b = -1
    meas tran pa_a when v(xline.lo)=$&half rise=2 from=$&at
    meas tran pa_b when v(xline.lo)=$&half rise=8 from=$&at
    meas tran pb_a when v(xline.lo)=$&half rise=12 from=$&at
    meas tran pb_b when v(xline.lo)=$&half rise=18 from=$&at
    let at = owns[5] - period13/4
    let close5 = -1
    meas tran close5 when v(win)=$&half fall=1 from=$&at

    * each inj change must reach the line inside its window
    let inside = 0
    let at = owns[2] - period13/2
    let open2 = -1
    let close2 = -1
    let inj_fall = -1
    meas tran open2 when v(win)=$&half rise=1 from=$&at
    meas tran close2 when v(win)=$&half fall=1 from=$&open2
    meas tran inj_fall when v(inj)=$&half fall=1 from=$&at
    let at = owns[4] - period13/2
    let open4 = -1
    let close4 = -1
    let inj_rise = -1
    meas tran open4 when v(win)=$&half rise=1 from=$&at
    meas tran close4 when v(win)=$&half fall=1 from=$&open4
    meas tran inj_rise when v(inj)=$&half rise=1 from=$&at
    if inj_fall > open2 and inj_fall < close2 and inj_rise > open4 and inj_rise < close4 and inj_fall < refs[2] and inj_rise < refs[4]
      let inside = 1
    end
    if vecmin(refs[1,5]) > 0 and vecmin(owns[1,5]) > 0 and vecmin(clks[1,5]) > 0 and p0a > 0 and p0b > p0a and pa_a > 0 and pa_b > pa_a and pb_a > 0 and pb_b > pb_a and close5 > 0
      * The mux edge follows whichever input it passed by the same delay,
      * taken from the centred case, so each case is read by the nearer.
      let delay = clks[1] - refs[1]
      let taken = 0*vector(6)
      let k = 1
      while k < 6
        if abs(clks[k] - refs[k] - delay) < abs(clks[k] - owns[k] - delay)
          let taken[k] = 1
        end
        let k = k + 1
      end

      * shortest clk periods, through the toggles and after the codes
      let shortest_inj  = 10
      let shortest_code = 10
      let p0 = (p0b - p0a)/6
      let previous = -1
      let at = refs[1] - period13
      let last_edge = tend - 1.5*periods[1]
      meas tran previous when v(clk)=$&half rise=1 from=$&at > /dev/null
      let edges = 0
      while previous > 0 and previous < last_edge and edges < 400
        let edge = -1
        let at = previous + 1e-12
        meas tran edge when v(clk)=$&half rise=1 from=$&at > /dev/null
        if edge <= previous
          break
        end
        if edge < refs[5] - period13/2
          if (edge - previous)/period13 < shortest_inj
            let shortest_inj = (edge - previous)/period13
          end
        else
          if (edge - previous)/p0 < shortest_code
            let shortest_code = (edge - previous)/p0
          end
        end
        let previous = edge
        let edges = edges + 1
      end

      let step_first = 100*((pa_b - pa_a)/6/p0 - 1)
      let step_next = 100*((pb_b - pb_a)/6/p0 - 1)
      let step_expected = 100*(periods[1]/p0 - 1)
      let clean = 0
      if abs(step_next - step_expected) <= 2 and (abs(step_first - step_next) <= 1 or abs(step_first) <= 1)
        let clean = 1
      end
      let const.cases[0] = taken[2]
      let const.cases[1] = 1 - taken[3]
      let const.cases[2] = 1 - taken[4]
      let const.cases[3] = taken[5]
      let const.cases[4] = shortest_inj
      let const.cases[5] = (close5 - refs[5])*1e12
      let const.cases[6] = step_first
      let const.cases[7] = step_next
      let const.cases[8] = step_expected
      let const.cases[9] = clean
      let const.cases[10] = shortest_code
      let const.cases[11] = inside
      let const.toggled = 1
    else
      echo "error: an edge of the inj and code cases was not found"
    end
  end
  if settled = 1 and run = 5
    let const.injected = 1
  end
  if run < 5
    destroy all
  end
  let const.run = run + 1
end

* ---- Injected run at band 13 -------------------------------------------------
* Every figure of this run keeps its failed value unless the run settled and
* reached its end.

let stop = tend
let tper = period13
let offsets    = 0*vector(6)
let fb_edges   = 0*vector(6)
let hit_at     = 0*vector(6) - 1
let clip_close = -1
let clip_own   = -1
let clip_clk   = -1
let out_hit    = -1
let out_clk    = -1
let out_tc     = -1
let out_tc10   = -1
if injected = 0
  echo "error: the injected run at band 13 did not reach its end"
  let const.failed = 1
end
if injected = 1

  * reference at the mux against the own edge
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
  meas tran clip_close when v(win)=$&half fall=1 from=$&at
  meas tran clip_own when v(xline.lo)=$&half rise=1 from=$&at
  meas tran clip_clk when v(clk)=$&half rise=1 from=$&clip_own

  * hit read half a reference period after each case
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
  meas tran out_hit max v(hit) from=$&at to=$&stop
  let at = stop - tref
  meas tran out_clk when v(clk)=$&half rise=17 from=$&at
  let at = stop - 1.1*tref
  meas tran out_tc when v(tc)=$&half rise=1 from=$&at
  let at = tr[5] + tref/2
  meas tran out_tc10 when v(tc)=$&half rise=10 from=$&at
end

* ---- Figures -----------------------------------------------------------------

if const.failed = 0
  let settle_b0_ns  = settles[0]*1e9
  let settle_b8_ns  = settles[1]*1e9
  let settle_b15_ns = settles[2]*1e9
  let settle_b13_ns = settles[3]*1e9
  print settle_b0_ns settle_b8_ns settle_b15_ns settle_b13_ns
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

if toggled = 1
  let inj_toggles_inside = cases[11]
  let inj_off_kept = cases[0]
  let inj_off_taken = cases[1]
  let inj_on_kept = cases[2]
  let inj_on_taken = cases[3]
  let inj_shortest = cases[4]
  print inj_toggles_inside inj_off_kept inj_off_taken inj_on_kept inj_on_taken inj_shortest
  let late_ld_margin_ps = cases[5]
  let late_ld_step_pct = cases[6]
  let late_ld_next_pct = cases[7]
  let late_ld_expected_pct = cases[8]
  let late_ld_clean = cases[9]
  let late_ld_shortest = cases[10]
  print late_ld_margin_ps late_ld_step_pct late_ld_next_pct late_ld_expected_pct
  print late_ld_clean late_ld_shortest
else
  echo "error: the run that toggles inj and changes the codes gave no figure"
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
