* ==============================================================================
* loopcap.sp    Loop capacitor and vctrl preset switch
* ==============================================================================

.subckt loopcap vdd vss vctrl vmid preset
* vdd stays a port for the top level's instance, though no device uses it

* ---- Loop capacitor ----------------------------------------------------------

Cloop     vctrl    vss      {0.69p*cscale}

* ---- Preset switch -----------------------------------------------------------
* An nmos alone, gated by preset. A pmos beside it would conduct while the
* supply ramps with preset low, because its gate cannot rise above a supply
* that is still below vctrl. The nmos has its least gate drive, vdd - vmid,
* when vctrl starts above vmid, so the width is set there. Off, its gate sits
* at least 0.2 V below both terminals over the 0.2 to 0.5 V window. Nothing
* cancels the channel charge that it releases when preset falls, which steps
* vctrl down by 0.6 to 1.2 mV.

Nswn      vctrl    preset   vmid  vss  nmos_lvt l=20n nfin=12 nf=4  $ 48 fins: 0.1 V above vmid to 1.2 mV in the 2 ns preset of a ratio change at ss

.ends loopcap
