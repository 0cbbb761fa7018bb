pelmdll pfd and pump offset testbench
* ==============================================================================
* offset.sp    Static phase offset of the PFD and pump
* ==============================================================================

.include ../cells/pfd.sp
.include ../cells/pump.sp

.param cwire=0.15f
.param vlock=0.38

.options method=trap

* ---- Supplies ----------------------------------------------------------------

Vdd       vdd       0        {vdd}
Vdrv      vdrv      0        {vdd}
Vmid      vmid      0        {vdd/2}
Ven       en        0        {vdd}

* The bias block's icp at tt, one source a copy. It is 12% higher at ss and
* 15% lower at ff, which moves the offset in ps by about as much the other way.
Iicpa     0         icpa     10.1u
Iicpb     0         icpb     10.1u

* ---- Inputs ------------------------------------------------------------------
* Both copies see the same reference. fb is on time in copy a and 5 ps early
* in copy b, so the net charge of the two gives the zero by interpolation.

.subckt drv vdd vss in out
Np1   mid  in   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1  $ 2 fins: as the line's receiver
Nn1   mid  in   vss  vss  nmos_lvt l=20n nfin=2 nf=1  $ 2 fins: as Np1
Np2   out  mid  vdd  vdd  pmos_lvt l=20n nfin=2 nf=1  $ 2 fins: as Np1
Nn2   out  mid  vss  vss  nmos_lvt l=20n nfin=2 nf=1  $ 2 fins: as Np1
Cw_mid mid vss {cwire}
.ends drv

Vrefin    refin     0        pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Vfbina    fbina     0        pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Vfbinb    fbinb     0        pulse(0 {vdd} 0.995n 30p 30p 1.97n 4n)

Xref      vdrv 0 refin ref   drv
Xfba      vdrv 0 fbina fba   drv
Xfbb      vdrv 0 fbinb fbb   drv

* ---- Devices under test ------------------------------------------------------
* Each vctrl is held at the lock point by a source, whose charge over one
* reference period is the net charge of one comparison.

Xpfda     vdd 0 ref fba en upa upba dna dnba pfd
Xpumpa    vdd 0 upa upba dna dnba icpa vmid vctrla pump
Vctla     vctrla    0        {vlock}

Xpfdb     vdd 0 ref fbb en upb upbb dnb dnbb pfd
Xpumpb    vdd 0 upb upbb dnb dnbb icpb vmid vctrlb pump
Vctlb     vctrlb    0        {vlock}

.nodeset v(icpa)=0.28 v(icpb)=0.28

* ---- Figures -----------------------------------------------------------------

.control
set noaskquit
save vctla#branch vctlb#branch
tran 1p 13n 0 1p

let qa = 0
let qb = 0
meas tran qa integ vctla#branch from=8.5n to=12.5n > /dev/null
meas tran qb integ vctlb#branch from=8.5n to=12.5n > /dev/null

if qa ne qb
  let charge_fc = qa*1e15
  let gain_ua = (qa - qb)/5e-12*1e6
  let offset_ps = -5*qa/(qa - qb)
  print charge_fc
  print gain_ua
  print offset_ps
else
  echo error: the two copies gave the same charge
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
