pelmdll buffer testbench
* ==============================================================================
* buffer.sp    Edges, delay, duty and power into the spine
* ==============================================================================

.include ../cells/buffer.sp

.param cwire=0.15f

.options method=trap

* ---- Mux-like driver ----------------------------------------------------------

.subckt drv vdd vss in out
Np1  mid  in   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1  $ 2 fins: mux gate size
Nn1  mid  in   vss  vss  nmos_lvt l=20n nfin=2 nf=1  $ 2 fins: mux gate size
Np2  out  mid  vdd  vdd  pmos_lvt l=20n nfin=3 nf=1  $ 3 fins: mux output stage
Nn2  out  mid  vss  vss  nmos_lvt l=20n nfin=3 nf=1  $ 3 fins: mux output stage
Cw_mid mid vss {cwire}
.ends drv

* ---- Supplies ----------------------------------------------------------------
* The buffer has its own source so that its power, spine included, is read alone.

Vdd       vdd       0      {vdd}
Vbuf      vddbuf    0      {vdd}

* ---- Clock at 4.5 GHz --------------------------------------------------------

Vclk      clkin     0      pulse(0 {vdd} 0 50p 50p 61.1p 222.2p)
Xdrv      vdd 0 clkin in drv

* ---- Buffer and spine --------------------------------------------------------

Xdut      vddbuf 0 in out buffer
Cspine    out       0      {100f*cscale}

.save v(in) v(out) v(vdd) i(vbuf)

.control
set noaskquit
tran 0.5p 3.2n 0 0.5p

let vdd_v = -1
meas tran vdd_v find v(vdd) at=1n > /dev/null
let lo = 0.2*vdd_v
let mid = 0.5*vdd_v
let hi = 0.8*vdd_v

* tenth cycle, well after start-up
let t_rise = -1
let t_fall = -1
let d_rise = -1
let d_fall = -1
let t_high = -1
let i_buf = 1
meas tran t_rise trig v(out) val=$&lo rise=10 targ v(out) val=$&hi rise=10 > /dev/null
meas tran t_fall trig v(out) val=$&hi fall=10 targ v(out) val=$&lo fall=10 > /dev/null
meas tran d_rise trig v(in) val=$&mid rise=10 targ v(out) val=$&mid rise=10 > /dev/null
meas tran d_fall trig v(in) val=$&mid fall=10 targ v(out) val=$&mid fall=10 > /dev/null
meas tran t_high trig v(out) val=$&mid rise=10 targ v(out) val=$&mid fall=10 > /dev/null
meas tran i_buf avg i(Vbuf) from=1.1111n to=2.8889n > /dev/null

if vdd_v > 0 and t_rise > 0 and t_fall > 0 and d_rise > 0 and d_fall > 0 and t_high > 0 and i_buf < 0
  let rise_ps = t_rise*1e12
  let fall_ps = t_fall*1e12
  let delay_ps = (d_rise + d_fall)/2*1e12
  let duty_pct = t_high/222.2p*100
  let buffer_power_uw = -i_buf*vdd_v*1e6
  print rise_ps
  print fall_ps
  print delay_ps
  print duty_pct
  print buffer_power_uw
else
  echo error: a buffer measure failed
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
