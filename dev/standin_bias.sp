* ------------------------------------------------------------------------------
* standin_bias.sp    Ideal bias for development loops
* ------------------------------------------------------------------------------
* Used only by the development decks in this folder, never by cells/, top/ or
* the signed-off benches.

.subckt bias vdd vss ref pd icp iline vmid
Iicp vdd icp 10u
Iline vdd iline 20u
Evmid vmid vss vdd vss 0.5
.ends bias
