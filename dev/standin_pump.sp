* ------------------------------------------------------------------------------
* standin_pump.sp    Behavioural pump for development loops
* ------------------------------------------------------------------------------
* Used only by the development decks in this folder, never by cells/, top/ or
* the signed-off benches.

.subckt pump vdd vss up upb dn dnb icp vmid vctrl
Bpump vss vctrl i = 40u*(v(up,vss) - v(dn,vss))/v(vdd,vss)
Rdiode icp vss 40k
.ends pump
