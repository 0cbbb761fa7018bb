pelmdll bias testbench
* ==============================================================================
* bias.sp    Pump and line references, start-up and vmid
* ==============================================================================

.include ../cells/bias.sp
.include ../cells/loopcap.sp

.param cwire=0.15f

.options method=trap

* ==============================================================================
* Drivers
* ==============================================================================

.subckt drv vdd vss in out
Np1  mid  in   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1  $ 2 fins: logic-like first stage
Nn1  mid  in   vss  vss  nmos_lvt l=20n nfin=2 nf=1  $ 2 fins: matches the pmos
Np2  out  mid  vdd  vdd  pmos_lvt l=20n nfin=2 nf=1  $ 2 fins: 30 ps edges into the ref route at tt
Nn2  out  mid  vss  vss  nmos_lvt l=20n nfin=2 nf=1  $ 2 fins: matches the pmos
Cw_mid mid vss {cwire}
.ends drv

* ==============================================================================
* Supplies
* ==============================================================================
* The block has its own supply source, so its current is read apart from the
* drivers and loads. Both supplies ramp from 0 V as at power-up, and under uic
* every node starts at 0 V. vmid and the pump reference's filter node follow
* the ramp on their split capacitors, so neither takes an .ic.

Vdd       vdd       0         pwl(0 0 150p {vdd})
Vddbias   vddbias   0         pwl(0 0 150p {vdd})

* ==============================================================================
* Stimulus
* ==============================================================================

* The route load sets 30 ps edges at the block at tt
Vrefin    refin     0         pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Xref      vdd 0 refin ref drv
Croute    ref       0         4f

Vpdin     pdin      0         pwl(0 0 150p {vdd} 20n {vdd} 20.05n 0)
Xpd       vdd 0 pdin pd drv

* Preset event after start-up, with the loop capacitor charged to 0.45 V
Vpresetin presetin  0         pwl(0 0 560n 0 560.05n {vdd} 568n {vdd} 568.05n 0)
Xpreset   vdd 0 presetin preset drv

* ==============================================================================
* Block and loads
* ==============================================================================

Xdut      vddbias 0 ref pd icp iline vmid bias

* A diode nmos stands in for the pump's icp input
Vicp      icp       icpload   0
Nicpload  icpload   icpload   0    0   nmos_lvt l=20n nfin=8 nf=1  $ 8 fins: pump input diode
Viline    iline     ilineload 0
Nlineload ilineload ilineload 0    0   nmos_lvt l=20n nfin=4 nf=1  $ 4 fins: line input diode

* Loop capacitor and its preset switch on vmid. The capacitor returns to
* ground, so vctrl can take an .ic. Preset is driven low through the supply
* ramp, and vctrl_ramp_mv shows the charge that the switch passes meanwhile.
* The driver's output still rises to about 0.29 V while the supply is below
* threshold.
Xloop     vdd 0 vctrl vmid preset loopcap
.ic v(vctrl)=0.45

* ==============================================================================
* Run
* ==============================================================================

.save v(vmid) v(vctrl) v(xdut.startgate) i(vicp) i(viline) i(vddbias)
.save @n.xdut.nstart2[ids] @n.xdut.nstartoff[ids]
.save @n.xdut.nout2[ideff] @n.xdut.nline1[ideff]
.tran 2p 600n 0 2p uic

.control
set noaskquit
run

* ---- Windows -----------------------------------------------------------------
* The forty reference cycles that set the final values end at the preset
* event, because the event moves vmid and with it icp.

let tpd     = 20n
let tevent  = 560n
let tstart  = tevent - 160n
let tstop   = 600n

* ngspice can stop a transient early and still exit 0, and an average over a
* window past the end reads 0 without an error.
let tend = time[length(time) - 1]
if tend < tstop - 1p
  echo error: the transient stopped at $&tend s
end

let icpv      = i(vicp)
let ilinev    = i(viline)
let supply    = -i(vddbias)
let startup   = @n.xdut.nstart2[ids] + @n.xdut.nstartoff[ids]
let startgate = v(xdut.startgate)

* In power-down the loads' nodes still discharge the charge that the supply
* ramp coupled onto them, so the block's own drain currents are read there.
let icpdrain   = -@n.xdut.nout2[ideff]
let ilinedrain = -@n.xdut.nline1[ideff]

let icp_mean    = -1
let iline_mean  = -1
let vmid_mean   = -1
let supply_mean = -1
let pd_icp      = -1
let pd_iline    = -1
let leak_mean   = -1
let gate_mean   = -1
let vctrl_ramp  = -1
meas tran icp_mean    avg icpv       from=$&tstart to=$&tevent > /dev/null
meas tran iline_mean  avg ilinev     from=$&tstart to=$&tevent > /dev/null
meas tran vmid_mean   avg v(vmid)    from=$&tstart to=$&tevent > /dev/null
meas tran supply_mean avg supply     from=$&tstart to=$&tevent > /dev/null
meas tran leak_mean   avg startup    from=$&tstart to=$&tevent > /dev/null
meas tran gate_mean   avg startgate  from=$&tstart to=$&tevent > /dev/null
meas tran pd_icp      avg icpdrain   from=5n to=19n > /dev/null
meas tran pd_iline    avg ilinedrain from=5n to=19n > /dev/null
meas tran vctrl_ramp  find v(vctrl)   at=10n > /dev/null
let vctrl_start = v(vctrl)[0]

* ---- Ripple ------------------------------------------------------------------
* Peak-to-peak over the last cycle before the event, of icp averaged over 50 ps.
* The average removes the solver's one-picosecond spikes at the phase edges,
* which no pump input could follow.

let ripple_max = -1
let ripple_min = 1
let cycle0     = tevent - 4n
let slot       = 0
while slot < 159
  let slot_start = cycle0 + slot * 25p
  let slot_stop  = slot_start + 50p
  let slot_avg   = -1
  meas tran slot_avg avg icpv from=$&slot_start to=$&slot_stop > /dev/null
  if slot_avg > ripple_max
    let ripple_max = slot_avg
  end
  if slot_avg < ripple_min
    let ripple_min = slot_avg
  end
  let slot = slot + 1
end

* ---- Start-up ----------------------------------------------------------------
* Last exit from the 1% band before the preset event

let tsettle = -1
let icperr  = abs(icpv - icp_mean) / abs(icp_mean) * (time lt tevent)
meas tran tsettle when icperr=0.01 cross=LAST > /dev/null

* ---- Preset event ------------------------------------------------------------
* Last exit from the 5 mV band after the event. A step that stays inside the
* band counts as restored at once.

let vmid_dev = -1
let vmiderr  = abs(v(vmid) - vmid_mean) * (time gt tevent)
meas tran vmid_dev max vmiderr from=$&tevent to=$&tstop > /dev/null

let trestore = -1
if vmid_dev > 0.005
  meas tran trestore when vmiderr=0.005 cross=LAST > /dev/null
end

* ---- Figures -----------------------------------------------------------------

if icp_mean > 0 and ripple_min > 0 and iline_mean > 0 and vmid_mean > 0 and supply_mean > 0
  let icp_ua         = icp_mean * 1e6
  let iline_ua       = iline_mean * 1e6
  let vmid_v         = vmid_mean
  let icp_ripple_pct = (ripple_max - ripple_min) / icp_mean * 100
  let bias_supply_ua = supply_mean * 1e6
  print icp_ua iline_ua vmid_v icp_ripple_pct bias_supply_ua
else
  echo error: a final-value measure failed
end

if tsettle > tpd
  let startup_ns = (tsettle - tpd) * 1e9
  print startup_ns
else
  echo error: icp never reached its final value
end

if gate_mean > 0
  let startup_leak_na = abs(leak_mean) * 1e9
  let startup_gate_mv = gate_mean * 1e3
  print startup_leak_na startup_gate_mv
else
  echo error: a start-up measure failed
end

if pd_icp > -1 and pd_iline > -1
  let pd_icp_na   = abs(pd_icp) * 1e9
  let pd_iline_na = abs(pd_iline) * 1e9
  print pd_icp_na pd_iline_na
else
  echo error: a power-down measure failed
end

if vmid_dev > 0
  let vmid_step_mv = vmid_dev * 1e3
  print vmid_step_mv
  if vmid_dev le 0.005
    let vmid_restore_ns = 0
    print vmid_restore_ns
  else
    if trestore > tevent
      let vmid_restore_ns = (trestore - tevent) * 1e9
      print vmid_restore_ns
    else
      echo error: vmid did not return within 5 mV
    end
  end
else
  echo error: the preset measure failed
end

* Charge that the preset switch moves while the supply ramps with preset low.
* It is read from the first point, because under uic the first step already
* charges the switch's own capacitance from vctrl.
if vctrl_ramp > 0 and vctrl_start > 0
  let vctrl_ramp_mv = (vctrl_ramp - vctrl_start) * 1e3
  print vctrl_ramp_mv
else
  echo error: the ramp measure failed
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
