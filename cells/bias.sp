* ==============================================================================
* bias.sp    Pump and line current references, mid-rail
* ==============================================================================

.subckt bias vdd vss ref pd icp iline vmid

* ==============================================================================
* Power-down
* ==============================================================================

Nrunp     run       pd        vdd       vdd   pmos_lvt l=20n nfin=1 nf=1  $ 1 fin: six clamp gates, no timing need
Nrunn     run       pd        vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: matches the pmos

* ==============================================================================
* Mid-rail
* ==============================================================================
* The divider stays on in power-down, so vmid is ready when the pump reference
* starts. The bypass is split between the rails to follow vdd/2 through a
* supply ramp, and is large enough that a preset event moves vmid by under
* 5 mV at once.

Rdivtop   vdd       vmid      {35k*rscale}
Rdivbot   vmid      vss       {35k*rscale}
Cmidtop   vdd       vmid      {10p*cscale}
Cmidbot   vmid      vss       {10p*cscale}

* ==============================================================================
* Line reference
* ==============================================================================

* ---- Beta multiplier ---------------------------------------------------------

Nrefa1    biasn     biasn     refmid    vss   nmos_lvt l=20n nfin=2 nf=2  $ 4 fins: weak inversion at 5 uA
Nrefa2    refmid    biasn     vss       vss   nmos_lvt l=20n nfin=2 nf=2  $ 4 fins: stack doubles the length
Nrefb1    biasp     biasn     refbmid   vss   nmos_lvt l=20n nfin=4 nf=4  $ 16 fins: ratio 4 sets the delta-Vgs
Nrefb2    refbmid   biasn     degen     vss   nmos_lvt l=20n nfin=4 nf=4  $ 16 fins: stack matches the unit
Rdegen    degen     vss       {11.7k*rscale}
Nmira1    biasn     biasp     mirmida   vdd   pmos_lvt l=20n nfin=2 nf=2  $ 4 fins: unit of the pmos mirror
Nmira2    mirmida   biasp     vdd       vdd   pmos_lvt l=20n nfin=2 nf=2  $ 4 fins: stack for output resistance
Nmirb1    biasp     biasp     mirmidb   vdd   pmos_lvt l=20n nfin=2 nf=2  $ 4 fins: diode, equal to the unit
Nmirb2    mirmidb   biasp     vdd       vdd   pmos_lvt l=20n nfin=2 nf=2  $ 4 fins: stack for output resistance

* ---- Start-up ----------------------------------------------------------------
* Rpull lifts startgate while the core is dead, and Nsense, a copy of the
* core's nmos, pulls it to within 5 mV of vss once the core carries current.
* The kick does not depend on vmid, so a vmid that starts at the supply cannot
* hold it on. In power-down the pull-up is cut and startgate sits at vss.

Nstart1   biasp     run       startmid  vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: blocks the path in power-down
Nstart2   startmid  startgate biasn     vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: full gate drive starts the core
Nstartoff startmid  pd        biasn     vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: holds the midpoint in power-down
Nsense    startgate biasn     vss       vss   nmos_lvt l=20n nfin=2 nf=1  $ 2 fins: sinks over five times the pull-up once running
Npullen   startpull pd        vdd       vdd   pmos_lvt l=20n nfin=1 nf=1  $ 1 fin: switch only
Rpull     startpull startgate {2meg*rscale}
Ngateclr  startgate pd        vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: holds the gate low in power-down

* ---- Power-down clamps -------------------------------------------------------

Noffp     biasp     run       vdd       vdd   pmos_lvt l=20n nfin=1 nf=1  $ 1 fin: holds a gate node only
Noffn     biasn     pd        vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: holds a gate node only
Nlinecut  linemid   pd        vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: sinks the upper device's leakage

* ---- Output ------------------------------------------------------------------

Nline1    iline     biasp     linemid   vdd   pmos_lvt l=20n nfin=4 nf=4  $ 16 fins: four units, 20 uA
Nline2    linemid   biasp     vdd       vdd   pmos_lvt l=20n nfin=4 nf=4  $ 16 fins: stack as in the unit

* ==============================================================================
* Pump reference
* ==============================================================================

* ---- Clock phases ------------------------------------------------------------
* Each NOR waits for the other phase at its switch gate, so charge and
* discharge never overlap. Both are held low in power-down.

Nrefbp    refb      ref       vdd       vdd   pmos_lvt l=20n nfin=1 nf=1  $ 1 fin: light load on the ref net
Nrefbn    refb      ref       vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: matches the pmos
Nrefdp    refd      refb      vdd       vdd   pmos_lvt l=20n nfin=2 nf=1  $ 2 fins: drives one NOR input
Nrefdn    refd      refb      vss       vss   nmos_lvt l=20n nfin=2 nf=1  $ 2 fins: matches the pmos

Nchnp1    chnor1    refb      vdd       vdd   pmos_lvt l=20n nfin=3 nf=1  $ 3 fins: three-high stack
Nchnp2    chnor2    pd        chnor1    vdd   pmos_lvt l=20n nfin=3 nf=1  $ 3 fins: three-high stack
Nchnp3    chargeraw discharge chnor2    vdd   pmos_lvt l=20n nfin=3 nf=1  $ 3 fins: three-high stack
Nchnn1    chargeraw refb      vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: parallel pull-down
Nchnn2    chargeraw pd        vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: parallel pull-down
Nchnn3    chargeraw discharge vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: parallel pull-down
Nchbp     chargeb   chargeraw vdd       vdd   pmos_lvt l=20n nfin=3 nf=1  $ 3 fins: drives the 8-fin pmos switch
Nchbn     chargeb   chargeraw vss       vss   nmos_lvt l=20n nfin=3 nf=1  $ 3 fins: matches the pmos
Nchp      charge    chargeb   vdd       vdd   pmos_lvt l=20n nfin=3 nf=1  $ 3 fins: drives the 8-fin nmos switch
Nchn      charge    chargeb   vss       vss   nmos_lvt l=20n nfin=3 nf=1  $ 3 fins: matches the pmos

Ndcnp1    dcnor1    refd      vdd       vdd   pmos_lvt l=20n nfin=3 nf=1  $ 3 fins: three-high stack
Ndcnp2    dcnor2    pd        dcnor1    vdd   pmos_lvt l=20n nfin=3 nf=1  $ 3 fins: three-high stack
Ndcnp3    dischraw  charge    dcnor2    vdd   pmos_lvt l=20n nfin=3 nf=1  $ 3 fins: three-high stack
Ndcnn1    dischraw  refd      vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: parallel pull-down
Ndcnn2    dischraw  pd        vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: parallel pull-down
Ndcnn3    dischraw  charge    vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: parallel pull-down
Ndcbp     dischb    dischraw  vdd       vdd   pmos_lvt l=20n nfin=2 nf=1  $ 2 fins: drives one inverter
Ndcbn     dischb    dischraw  vss       vss   nmos_lvt l=20n nfin=2 nf=1  $ 2 fins: matches the pmos
Ndcp      discharge dischb    vdd       vdd   pmos_lvt l=20n nfin=3 nf=1  $ 3 fins: drives the 4-fin discharge switch
Ndcn      discharge dischb    vss       vss   nmos_lvt l=20n nfin=3 nf=1  $ 3 fins: matches the pmos

* ---- Switched capacitor ------------------------------------------------------

Nchsn     regulated charge    captop    vss   nmos_lvt l=20n nfin=4 nf=2  $ 8 fins: with the pmos, settles Cref at mid-rail in 0.2 ns
Nchsp     regulated chargeb   captop    vdd   pmos_lvt l=20n nfin=4 nf=2  $ 8 fins: holds the switch conductance at mid-rail
Ndisch    captop    discharge vss       vss   nmos_lvt l=20n nfin=4 nf=1  $ 4 fins: empties Cref in under 0.3 ns
Cref      captop    vss       {114f*cscale}

* ---- Regulated node ----------------------------------------------------------
* The filter capacitor is the dominant pole of the loop. It is split between
* the rails like the vmid bypass, so the node follows vdd/2 through a supply
* ramp. Returned to vss alone, it would draw its charge from vmid through the
* precharge switches at power-up, and the divider takes microseconds to restore
* vmid. In power-down the node is tied to vmid, so it starts at its working
* voltage.

Cfilttop  regulated vdd       {3p*cscale}
Cfiltbot  regulated vss       {3p*cscale}
Nprecn    regulated pd        vmid      vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: precharge only
Nprecp    regulated run       vmid      vdd   pmos_lvt l=20n nfin=1 nf=1  $ 1 fin: precharge only

* ---- Amplifier ---------------------------------------------------------------
* The load is a quarter-size copy of the source at a quarter of its current,
* so a balanced amplifier already gives the source gate its working voltage.

Ntail1    tail      biasn     tailmid   vss   nmos_lvt l=20n nfin=2 nf=2  $ 4 fins: copies the 5 uA unit
Ntail2    tailmid   biasn     vss       vss   nmos_lvt l=20n nfin=2 nf=2  $ 4 fins: stack as in the unit
Ninp      mirror    regulated tail      vss   nmos_lvt l=20n nfin=2 nf=2  $ 4 fins: pair in weak inversion
Ninn      gate      vmid      tail      vss   nmos_lvt l=20n nfin=2 nf=2  $ 4 fins: matches its twin
Nloada1   mirror    mirror    loadamid  vdd   pmos_lvt l=20n nfin=2 nf=2  $ 4 fins: quarter of the source
Nloada2   loadamid  mirror    loadadeg  vdd   pmos_lvt l=20n nfin=2 nf=2  $ 4 fins: quarter of the source
Nloadb1   gate      mirror    loadbmid  vdd   pmos_lvt l=20n nfin=2 nf=2  $ 4 fins: matches its twin
Nloadb2   loadbmid  mirror    loadbdeg  vdd   pmos_lvt l=20n nfin=2 nf=2  $ 4 fins: matches its twin
Rloada    vdd       loadadeg  {40k*rscale}
Rloadb    vdd       loadbdeg  {40k*rscale}

* ---- Source and output -------------------------------------------------------
* The output copy takes its gate through two RC sections, which keep the
* reference-rate ripple of the amplifier off icp. They sit outside the loop
* and load the amplifier by a few femtofarads only.

Nsrc1     srcmid    gate      srcdeg    vdd   pmos_lvt l=20n nfin=4 nf=4  $ 16 fins: 10 uA in weak inversion
Nsrc2     regulated gate      srcmid    vdd   pmos_lvt l=20n nfin=4 nf=4  $ 16 fins: stack for output resistance
Rsrc      vdd       srcdeg    {10k*rscale}
Cgate     gate      vdd       {20f*cscale}
Rsmooth1  gate      gatemid   {300k*rscale}
Csmooth1  gatemid   vdd       {20f*cscale}
Rsmooth2  gatemid   gateout   {300k*rscale}
Csmooth2  gateout   vdd       {20f*cscale}
Nout1     outmid    gateout   outdeg    vdd   pmos_lvt l=20n nfin=4 nf=4  $ 16 fins: 1:1 copy of the source
Nout2     icp       gateout   outmid    vdd   pmos_lvt l=20n nfin=4 nf=4  $ 16 fins: 1:1 copy of the source
Rout      vdd       outdeg    {10k*rscale}

* ---- Power-down clamps -------------------------------------------------------
* The stack midpoints are pulled to vss, so each output device sees a reversed
* gate drive. An off 16-fin stack would otherwise leak 34 nA at ss 125 C.

Ngateoff  gate      run       vdd       vdd   pmos_lvt l=20n nfin=1 nf=1  $ 1 fin: holds a gate node only
Ngooff    gateout   run       vdd       vdd   pmos_lvt l=20n nfin=1 nf=1  $ 1 fin: holds a gate node only
Nmiroff   mirror    run       vdd       vdd   pmos_lvt l=20n nfin=1 nf=1  $ 1 fin: holds a gate node only
Nsrccut   srcmid    pd        vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: sinks the upper device's leakage
Noutcut   outmid    pd        vss       vss   nmos_lvt l=20n nfin=1 nf=1  $ 1 fin: sinks the upper device's leakage

* ==============================================================================
* Wire load
* ==============================================================================

Cw_run       run       vss  {cwire}
Cw_biasn     biasn     vss  {cwire}
Cw_biasp     biasp     vss  {cwire}
Cw_refmid    refmid    vss  {cwire}
Cw_refbmid   refbmid   vss  {cwire}
Cw_degen     degen     vss  {cwire}
Cw_mirmida   mirmida   vss  {cwire}
Cw_mirmidb   mirmidb   vss  {cwire}
Cw_startmid  startmid  vss  {cwire}
Cw_startgate startgate vss  {cwire}
Cw_startpull startpull vss  {cwire}
Cw_linemid   linemid   vss  {cwire}
Cw_refb      refb      vss  {cwire}
Cw_refd      refd      vss  {cwire}
Cw_chnor1    chnor1    vss  {cwire}
Cw_chnor2    chnor2    vss  {cwire}
Cw_chargeraw chargeraw vss  {cwire}
Cw_chargeb   chargeb   vss  {cwire}
Cw_charge    charge    vss  {cwire}
Cw_dcnor1    dcnor1    vss  {cwire}
Cw_dcnor2    dcnor2    vss  {cwire}
Cw_dischraw  dischraw  vss  {cwire}
Cw_dischb    dischb    vss  {cwire}
Cw_discharge discharge vss  {cwire}
Cw_captop    captop    vss  {cwire}
Cw_regulated regulated vss  {cwire}
Cw_tail      tail      vss  {cwire}
Cw_tailmid   tailmid   vss  {cwire}
Cw_mirror    mirror    vss  {cwire}
Cw_loadamid  loadamid  vss  {cwire}
Cw_loadadeg  loadadeg  vss  {cwire}
Cw_loadbmid  loadbmid  vss  {cwire}
Cw_loadbdeg  loadbdeg  vss  {cwire}
Cw_gate      gate      vss  {cwire}
Cw_srcmid    srcmid    vss  {cwire}
Cw_srcdeg    srcdeg    vss  {cwire}
Cw_gatemid   gatemid   vss  {cwire}
Cw_gateout   gateout   vss  {cwire}
Cw_outmid    outmid    vss  {cwire}
Cw_outdeg    outdeg    vss  {cwire}

.ends bias
