* ==============================================================================
* loopcap.sp    Loop capacitor and vctrl preset switch
* ==============================================================================

.subckt loopcap vdd vss vctrl vmid preset

* ---- Loop capacitor ----------------------------------------------------------

Cloop     vctrl    vss      {0.69p*cscale}

* ---- Preset complement -------------------------------------------------------

Npresetp  presetb  preset   vdd   vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: drives 8 switch fins only
Npresetn  presetb  preset   vss   vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: matches the pmos

* ---- Preset switch -----------------------------------------------------------
* One gate, not a stack. With its gates at the rails and vctrl in 0.2 to 0.5 V,
* each device stays at least 0.165 V past cut-off, which holds the off current
* near 0.3 nA at ss 125 C. A stack would need twice the fins for the same
* on-resistance and, with under 0.2 V across it, cuts the leakage by less than
* that. The nmos is the deeper off of the two over the window, so it takes most
* of the width.

Nswn      vctrl    preset   vmid  vss  nmos_lvt l=20n nfin=12 nf=2  $ 24 fins: 0.66 kOhm with the pmos at ss, preset under 8 ns
Nswp      vctrl    presetb  vmid  vdd  pmos_lvt l=20n nfin=4  nf=2  $ 8 fins: holds the on-resistance when vctrl starts high

* ---- Wire load ---------------------------------------------------------------

Cw_presetb presetb vss      {cwire}

.ends loopcap
