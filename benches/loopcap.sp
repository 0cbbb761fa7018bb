pelmdll loopcap testbench
* ==============================================================================
* loopcap.sp    Preset time, off leakage and loop capacitance
* ==============================================================================

.include ../cells/loopcap.sp

.param cwire=0.15f

.options method=trap

* ---- Driver ------------------------------------------------------------------

.subckt drv vdd vss in out
Np1  mid  in   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1  $ 2 fins: controller-like first stage
Nn1  mid  in   vss  vss  nmos_lvt l=20n nfin=2 nf=1  $ 2 fins: matches the pmos
Np2  out  mid  vdd  vdd  pmos_lvt l=20n nfin=4 nf=1  $ 4 fins: drives 48 switch fins in tens of ps
Nn2  out  mid  vss  vss  nmos_lvt l=20n nfin=4 nf=1  $ 4 fins: matches the pmos
Cw_mid mid vss {cwire}
.ends drv

* ---- Supplies ----------------------------------------------------------------

Vdd       vdd       0      {vdd}

* ---- Preset transient --------------------------------------------------------
* The 2 kOhm resistor stands for the output impedance of the bias block's vmid.
* Each 100 GOhm resistor defines its vctrl node in the sweeps, where the switch
* is off, and carries under 1 pA in the transient.

Vmid      vmidsrc   0      {vdd/2}
Rmid      vmidsrc   vmid   {2k*rscale}
Vpreset   presetin  0      pulse(0 {vdd} 200p 50p 50p 30n 60n)
Xpreset   vdd 0 presetin preset drv
Xdut      vdd 0 vctrl vmid preset loopcap
Vstart    vstart    0      0.25
Rhold     vstart    vctrl  100G
.ic v(vctrl)=0.25

* ---- Preset from above vmid --------------------------------------------------
* The same distance from vmid as the start below it, where the nmos has the
* least gate drive.

Vmidh     vmidhsrc  0      {vdd/2}
Rmidh     vmidhsrc  vmidh  {2k*rscale}
Xpreseth  vdd 0 presetin preseth drv
Xhigh     vdd 0 vctrlh vmidh preseth loopcap
Vstarth   vstarth   0      0.45
Rholdh    vstarth   vctrlh 100G
.ic v(vctrlh)=0.45

* ---- Leakage and capacitance copy --------------------------------------------

Vsweep    vsweep    0      dc 0.35 ac 1
Vmidl     vmidlsrc  0      {vdd/2}
Rmidl     vmidlsrc  vmidl  {2k*rscale}
Vpresetl  presetlin 0      0
Xpresetl  vdd 0 presetlin presetl drv
Xleak     vdd 0 vsweep vmidl presetl loopcap

.save i(vsweep) v(vmidsrc) v(preset) v(vctrl) v(preseth) v(vctrlh)

.control
set noaskquit

* off leakage over the window
dc Vsweep 0.20 0.50 0.01
let ileak = abs(i(Vsweep))
let leak_na = vecmax(ileak)*1e9
print leak_na

* capacitance at 1 MHz
ac lin 1 1meg 1meg
let cloop_pf = abs(imag(i(Vsweep)))/(2*pi*1e6)*1e12
print cloop_pf

* ---- Preset and release ------------------------------------------------------
* The preset pulse falls at 30.25 ns, and the release step is read at 32.5 ns.

tran 1p 33n 0 1p
let tend = time[length(time) - 1]
if tend < 33n - 1p
  echo error: the transient stopped at $&tend s
end

let vmid_v = -1
let t_preset = -1
let t_settle = -1
let t_preseth = -1
let t_settleh = -1
let v_held = -1
let v_released = -1
meas tran vmid_v find v(vmidsrc) at=1n > /dev/null
let target = vmid_v - 5m
let targeth = vmid_v + 5m
meas tran t_preset when v(preset)=$&vmid_v rise=1 > /dev/null
meas tran t_settle when v(vctrl)=$&target rise=1 > /dev/null
meas tran t_preseth when v(preseth)=$&vmid_v rise=1 > /dev/null
meas tran t_settleh when v(vctrlh)=$&targeth fall=1 > /dev/null
meas tran v_held find v(vctrl) at=30n > /dev/null
meas tran v_released find v(vctrl) at=32.5n > /dev/null

if vmid_v > 0 and t_preset > 0 and t_settle > t_preset
  let preset_ns = (t_settle - t_preset)*1e9
  print preset_ns
else
  echo error: vctrl did not settle to vmid
end

if t_preseth > 0 and t_settleh > t_preseth
  let preset_high_ns = (t_settleh - t_preseth)*1e9
  print preset_high_ns
else
  echo error: vctrl did not settle to vmid from above
end

if v_held > 0 and v_released > 0
  let release_step_mv = (v_released - v_held)*1e3
  print release_step_mv
else
  echo error: the release step measure failed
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
