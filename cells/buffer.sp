* ==============================================================================
* buffer.sp    Clock buffer from the mux to the spine
* ==============================================================================

.subckt buffer vdd vss in out

* ---- Input stage --------------------------------------------------------------

Np1  a1   in   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1   $ 2 fins: the most the mux output may see
Nn1  a1   in   vss  vss  nmos_lvt l=20n nfin=2 nf=1   $ 2 fins: the most the mux output may see

* ---- Taper --------------------------------------------------------------------

Np2  a2   a1   vdd  vdd  pmos_lvt l=20n nfin=4 nf=2   $ 8 fins: fanout 4
Nn2  a2   a1   vss  vss  nmos_lvt l=20n nfin=4 nf=2   $ 8 fins: fanout 4
Np3  a3   a2   vdd  vdd  pmos_lvt l=20n nfin=4 nf=9   $ 36 fins: fanout 4, 12% extra for the weaker pmos
Nn3  a3   a2   vss  vss  nmos_lvt l=20n nfin=4 nf=8   $ 32 fins: fanout 4

* ---- Spine driver -------------------------------------------------------------

Np4  out  a3   vdd  vdd  pmos_lvt l=20n nfin=4 nf=36  $ 144 fins: 12 ps rise into 100 fF at tt
Nn4  out  a3   vss  vss  nmos_lvt l=20n nfin=4 nf=32  $ 128 fins: 11 ps fall into 100 fF at tt

* ---- Wire load ---------------------------------------------------------------

Cw_a1  a1  vss  {cwire}
Cw_a2  a2  vss  {cwire}
Cw_a3  a3  vss  {cwire}

.ends buffer
