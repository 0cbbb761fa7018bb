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
Np2  out  mid  vdd  vdd  pmos_lvt l=20n nfin=4 nf=1  $ 4 fins: drives 24 switch fins in tens of ps
Nn2  out  mid  vss  vss  nmos_lvt l=20n nfin=4 nf=1  $ 4 fins: matches the pmos
Cw_mid mid vss {cwire}
.ends drv

* ---- Supplies ----------------------------------------------------------------

Vdd       vdd       0      {vdd}

* ---- Preset transient --------------------------------------------------------
* The 2 kOhm resistor stands for the output impedance of the bias block's vmid.

Vmid      vmidsrc   0      {vdd/2}
Rmid      vmidsrc   vmid   {2k*rscale}
Vpreset   presetin  0      pulse(0 {vdd} 200p 50p 50p 30n 60n)
Xpreset   vdd 0 presetin preset drv
Xdut      vdd 0 vctrl vmid preset loopcap
.ic v(vctrl)=0.25

* ---- Leakage and capacitance copy --------------------------------------------

Vsweep    vsweep    0      dc 0.35 ac 1
Vmidl     vmidlsrc  0      {vdd/2}
Rmidl     vmidlsrc  vmidl  {2k*rscale}
Vpresetl  presetlin 0      0
Xpresetl  vdd 0 presetlin presetl drv
Xleak     vdd 0 vsweep vmidl presetl loopcap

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

* preset from 0.25 V
tran 1p 20n 0 1p
let vmid_v = -1
let t_preset = -1
let t_settle = -1
meas tran vmid_v find v(vmidsrc) at=1n > /dev/null
let target = vmid_v - 5m
meas tran t_preset when v(preset)=$&vmid_v rise=1 > /dev/null
meas tran t_settle when v(vctrl)=$&target rise=1 > /dev/null
if vmid_v > 0 and t_preset > 0 and t_settle > t_preset
  let preset_ns = (t_settle - t_preset)*1e9
  print preset_ns
else
  echo error: vctrl did not settle to vmid
end
.endc

.end
