pelmdll buffer testbench
* ==============================================================================
* buffer.sp    Edges, power and clock gate into the spine
* ==============================================================================

.include ../cells/buffer.sp

.param cwire=0.15f

.options method=trap

* ---- Drivers -----------------------------------------------------------------

.subckt drv vdd vss in out
Np1  mid  in   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1  $ 2 fins: mux gate size
Nn1  mid  in   vss  vss  nmos_lvt l=20n nfin=2 nf=1  $ 2 fins: mux gate size
Np2  out  mid  vdd  vdd  pmos_lvt l=20n nfin=3 nf=1  $ 3 fins: mux output stage
Nn2  out  mid  vss  vss  nmos_lvt l=20n nfin=3 nf=1  $ 3 fins: mux output stage
Cw_mid mid vss {cwire}
.ends drv

.subckt driver vdd vss in out
Np1  mid  in   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1  $ logic-like input, minimum fins
Nn1  mid  in   vss  vss  nmos_lvt l=20n nfin=2 nf=1  $ logic-like input, minimum fins
Np2  out  mid  vdd  vdd  pmos_lvt l=20n nfin=2 nf=1  $ a flop's output stage
Nn2  out  mid  vss  vss  nmos_lvt l=20n nfin=2 nf=1  $ a flop's output stage
Cw_mid mid vss {cwire}
.ends driver

* ---- Supplies ----------------------------------------------------------------
* The buffer has its own source so that its power, spine included, is read alone.

Vdd       vdd       0      {vdd}
Vbuf      vddbuf    0      {vdd}

* ---- Clock at 4.5 GHz --------------------------------------------------------
* vsense carries the mux output's current into the buffer, which gives the
* input capacitance.

Vclk      clkin     0      pulse(0 {vdd} 0 50p 50p 61.1p 222.2p)
Xdrv      vdd 0 clkin in drv
Vsense    in        pin    0

* ---- Enable ------------------------------------------------------------------
* en is high for the first 3.3 ns, which hold the edge and power figures. It
* then falls and rises 16 times with a period of 12 1/16 clock periods, so
* its edges walk through one clock period in steps of T/16.

Ven       enin      0      pulse({vdd} 0 3.3n 30p 30p 1333.2p 2680.2875p)
Xden      vdd 0 enin en driver
Cw_en     en        0      {cwire}

* ---- Buffer and spine --------------------------------------------------------

Xdut      vddbuf 0 pin en out buffer
Cspine    out       0      {100f*cscale}

.save v(in) v(out) v(en) v(vdd) i(vbuf) i(vsense)

.control
set noaskquit

* Made before the runs, so that they live in the constant plot. The gate
* test starts in a low phase of clk_out at every corner, so that no crossing
* straddles its start.
let period = 222.2e-12
let gate_start = 3.1388e-9
let gate_stop = 46e-9
let edge_count = 16
let fall_times = vector(16)
let rise_times = vector(16)
let failed = 0

tran 0.5p 46n 0 0.5p

let tend = time[length(time) - 1]
if tend < gate_stop - 1e-13
  echo error: the gate run stopped at $&tend s
  let failed = 1
end

let vdd_v = -1
meas tran vdd_v find v(vdd) at=1n > /dev/null
let lo = 0.2*vdd_v
let mid = 0.5*vdd_v
let hi = 0.8*vdd_v

* ==============================================================================
* Edges, delay, duty and power with en high
* ==============================================================================
* tenth cycle, well after start-up

let t_rise = -1
let t_fall = -1
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
let t_high = -1
let t_next = -1
let i_buf = 1
let q_in = -1
meas tran t_rise trig v(out) val=$&lo rise=10 targ v(out) val=$&hi rise=10 > /dev/null
meas tran t_fall trig v(out) val=$&hi fall=10 targ v(out) val=$&lo fall=10 > /dev/null
meas tran in_rise when v(in)=$&mid rise=10 > /dev/null
meas tran in_fall when v(in)=$&mid fall=10 > /dev/null
meas tran out_rise when v(out)=$&mid rise=1 from=$&in_rise > /dev/null
meas tran out_fall when v(out)=$&mid fall=1 from=$&in_fall > /dev/null
meas tran t_high trig v(out) val=$&mid rise=10 targ v(out) val=$&mid fall=10 > /dev/null
meas tran t_next trig v(out) val=$&mid rise=10 targ v(out) val=$&mid rise=11 > /dev/null
meas tran i_buf avg i(Vbuf) from=1.1111n to=2.8889n > /dev/null
meas tran q_in integ i(vsense) from=1.9898n to=2.1098n > /dev/null

if vdd_v > 0 and t_rise > 0 and t_fall > 0 and in_rise > 0 and in_fall > 0 and out_rise > in_rise and out_fall > in_fall and t_high > 0 and t_next > t_high and i_buf < 0 and q_in > 0
  let rise_ps = t_rise*1e12
  let fall_ps = t_fall*1e12
  let delay_ps = (out_rise - in_rise + out_fall - in_fall)/2*1e12
  let duty_pct = t_high/period*100
  let buffer_power_uw = -i_buf*vdd_v*1e6
  let input_cap_ff = q_in/vdd_v*1e15
  print rise_ps
  print fall_ps
  print delay_ps
  print duty_pct
  print buffer_power_uw
  print input_cap_ff
else
  echo error: a buffer measure failed
  let failed = 1
end

* ==============================================================================
* Clock gate
* ==============================================================================
* Every crossing is counted from the samples, after gate_start. A pulse that
* crosses 20% of vdd but not 80%, or a notch that crosses 80% but not 20%,
* shows as a difference between the rises counted at the two levels.

let n = length(time)
let late = time[1,n-1] ge gate_start
let above = v(out) gt mid
let out_rises = floor(mean(((above[1,n-1] - above[0,n-2]) gt 0.5)*late)*(n - 1) + 0.5)
let above = v(out) gt lo
let low_rises = floor(mean(((above[1,n-1] - above[0,n-2]) gt 0.5)*late)*(n - 1) + 0.5)
let above = v(out) gt hi
let high_rises = floor(mean(((above[1,n-1] - above[0,n-2]) gt 0.5)*late)*(n - 1) + 0.5)
let above = v(en) gt mid
let gate_edges_on = floor(mean(((above[1,n-1] - above[0,n-2]) gt 0.5)*late)*(n - 1) + 0.5)
let gate_edges_off = floor(mean(((above[0,n-2] - above[1,n-1]) gt 0.5)*late)*(n - 1) + 0.5)

if gate_edges_on = edge_count and gate_edges_off = edge_count and out_rises > 2*edge_count and t_high > 0 and t_next > t_high
  print gate_edges_on
  print gate_edges_off
else
  echo error: the gate run saw $&gate_edges_on enable rises, $&gate_edges_off falls and $&out_rises clk_out rises
  let failed = 1
end

* ---- Enable edges ------------------------------------------------------------

if failed = 0
  let k = 0
  while k < edge_count
    let t_on = -1
    let t_off = -1
    let count = k + 1
    meas tran t_off when v(en)=$&mid fall=$&count from=$&gate_start > /dev/null
    meas tran t_on when v(en)=$&mid rise=$&count from=$&gate_start > /dev/null
    if t_off > gate_start and t_on > t_off
      let const.fall_times[k] = t_off
      let const.rise_times[k] = t_on
    else
      echo error: enable edge $&count was not found
      let failed = 1
    end
    let k = k + 1
  end
end

* ---- Periods, high and low times ---------------------------------------------
* A fault is a period under 214.2 ps, the 4.5 GHz period less 8 ps, or a high
* or low time 8 ps under the ungated ones of the tenth cycle.

if failed = 0
  let ungated_high = t_high
  let ungated_low = t_next - t_high
  let shortest_period = 1
  let shortest_high = 1
  let shortest_low = 1
  let faults = abs(low_rises - high_rises)
  let k = 1
  while k < out_rises
    let r1 = -1
    let r2 = -1
    let f1 = -1
    let count = k + 1
    meas tran r1 when v(out)=$&mid rise=$&k from=$&gate_start > /dev/null
    meas tran r2 when v(out)=$&mid rise=$&count from=$&gate_start > /dev/null
    meas tran f1 when v(out)=$&mid fall=1 from=$&r1 > /dev/null
    if r1 > gate_start and r2 > r1 and f1 > r1 and f1 < r2
      if r2 - r1 < shortest_period
        let shortest_period = r2 - r1
      end
      if f1 - r1 < shortest_high
        let shortest_high = f1 - r1
      end
      if r2 - f1 < shortest_low
        let shortest_low = r2 - f1
      end
      if r2 - r1 < period - 8e-12
        let faults = faults + 1
      end
      if f1 - r1 < ungated_high - 8e-12
        let faults = faults + 1
      end
      if r2 - f1 < ungated_low - 8e-12
        let faults = faults + 1
      end
    else
      echo error: clk_out pulse $&k of the gate run could not be measured
      let failed = 1
      let k = out_rises
    end
    let k = k + 1
  end
  if failed = 0
    let shortest_period_ps = shortest_period*1e12
    let shortest_high_ps = shortest_high*1e12
    let shortest_low_ps = shortest_low*1e12
    let gate_faults = faults
    print shortest_period_ps
    print shortest_high_ps
    print shortest_low_ps
    print gate_faults
  end
end

* ---- Latency -----------------------------------------------------------------
* From each enable rise to the first clk_out rise, and from each enable fall
* to the last clk_out fall before the next rise, in clock periods

if failed = 0
  let on_min = 100
  let on_max = 0
  let off_min = 100
  let off_max = 0
  let k = 0
  while k < edge_count
    let t_first = -1
    let t_last = -1
    let t_off = fall_times[k]
    let t_on = rise_times[k]
    meas tran t_last when v(out)=$&mid fall=last from=$&t_off to=$&t_on > /dev/null
    meas tran t_first when v(out)=$&mid rise=1 from=$&t_on > /dev/null
    let t_end = tend
    if k < edge_count - 1
      let t_end = fall_times[k + 1]
    end
    if t_last > t_off and t_last < t_on and t_first > t_on and t_first < t_end
      let on = (t_first - t_on)/period
      let off = (t_last - t_off)/period
      if on < on_min
        let on_min = on
      end
      if on > on_max
        let on_max = on
      end
      if off < off_min
        let off_min = off
      end
      if off > off_max
        let off_max = off
      end
    else
      let count = k + 1
      echo error: no clk_out edge around enable fall and rise $&count
      let failed = 1
      let k = edge_count
    end
    let k = k + 1
  end
end

if failed = 0
  let latency_on_min_periods = on_min
  let latency_on_max_periods = on_max
  let latency_off_min_periods = off_min
  let latency_off_max_periods = off_max
  print latency_on_min_periods
  print latency_on_max_periods
  print latency_off_min_periods
  print latency_off_max_periods
end

* ==============================================================================
* Clock at 9 GHz with en high
* ==============================================================================
* Above band 15 at vdd at every corner. The rises of clk_out through 80% of
* vdd are counted over 20 clock periods after 7 periods of start-up.

alter @vclk[pulse] = [ 0 $&vdd_v 0 20p 20p 35.55p 111.1p ]
alter @ven[pulse] = [ $&vdd_v $&vdd_v 0 30p 30p 1n 2n ]
tran 0.25p 3.1n 0 0.25p

let supply = -1
meas tran supply find v(vdd) at=1n > /dev/null
let fast_mid = 0.5*supply
let fast_high = 0.8*supply
let fast_start = 0.7777e-9
let fast_stop = 0.7777e-9 + 20*111.1e-12
let n = length(time)
let inside = (time[1,n-1] ge fast_start)*(time[1,n-1] lt fast_stop)
let above = v(in) gt fast_mid
let fast_in = floor(mean(((above[1,n-1] - above[0,n-2]) gt 0.5)*inside)*(n - 1) + 0.5)
let above = v(out) gt fast_high
let pass_9ghz_edges = floor(mean(((above[1,n-1] - above[0,n-2]) gt 0.5)*inside)*(n - 1) + 0.5)
let tend = time[length(time) - 1]
if supply > 0 and tend > 3.1e-9 - 1e-13 and fast_in = 20
  print pass_9ghz_edges
else
  echo error: the 9 GHz run stopped at $&tend s or drove $&fast_in clock edges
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
