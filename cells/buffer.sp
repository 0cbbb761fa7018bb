* ==============================================================================
* buffer.sp    Clock gate and buffer from the mux to the spine
* ==============================================================================

.subckt buffer vdd vss in en out

* Static latch, transparent while g is high, gb its complement
.subckt buffer_latch vdd vss d g gb q qb
Nnt d g a vss nmos_lvt l=20n nfin=1 nf=1         $ one fin, keeps the clock load small
Npt d gb a vdd pmos_lvt l=20n nfin=1 nf=1        $ one fin, keeps the clock load small
Npi qb a vdd vdd pmos_lvt l=20n nfin=1 nf=1      $ one fin, static logic load only
Nni qb a vss vss nmos_lvt l=20n nfin=1 nf=1      $ one fin, static logic load only
Npo q qb vdd vdd pmos_lvt l=20n nfin=1 nf=1      $ one fin, static logic load only
Nno q qb vss vss nmos_lvt l=20n nfin=1 nf=1      $ one fin, static logic load only
Nnf q gb a vss nmos_lvt l=20n nfin=1 nf=1        $ keeper, off while the input gate is on
Npf q g a vdd pmos_lvt l=20n nfin=1 nf=1         $ keeper, off while the input gate is on
Cw_a a vss {cwire}
.ends buffer_latch

* ---- Input stage -------------------------------------------------------------

Np1  inb  in   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1   $ 2 fins: the most the mux output may see
Nn1  inb  in   vss  vss  nmos_lvt l=20n nfin=2 nf=1   $ 2 fins: the most the mux output may see

* ---- Clock phases of the gate ------------------------------------------------
* The synchroniser runs two inverters behind ck, so its output changes well
* after the gate latch has closed on inb.

Npc  ck   inb  vdd  vdd  pmos_lvt l=20n nfin=1 nf=1   $ one fin, keeps the load on inb small
Nnc  ck   inb  vss  vss  nmos_lvt l=20n nfin=1 nf=1   $ one fin, keeps the load on inb small
Npcb ckb  ck   vdd  vdd  pmos_lvt l=20n nfin=2 nf=1   $ drives eight latch gates
Nncb ckb  ck   vss  vss  nmos_lvt l=20n nfin=2 nf=1   $ drives eight latch gates
Npcd ckd  ckb  vdd  vdd  pmos_lvt l=20n nfin=2 nf=1   $ drives eight latch gates
Nncd ckd  ckb  vss  vss  nmos_lvt l=20n nfin=2 nf=1   $ drives eight latch gates

* ---- Synchroniser ------------------------------------------------------------
* Two rising-edge flip-flops on the gated clock's own edges, because en is
* launched on a reference edge.

xm1  vdd vss en  ckb ckd m1 m1b buffer_latch
xs1  vdd vss m1  ckd ckb s1 s1b buffer_latch
xm2  vdd vss s1  ckb ckd m2 m2b buffer_latch
xs2  vdd vss m2  ckd ckb s2 s2b buffer_latch

* ---- Gate --------------------------------------------------------------------
* The latch is open while in is low, so enb changes only while inb holds the
* gate's output low, and every pulse that passes is whole.

xgl  vdd vss s2  inb ck  gq enb buffer_latch

Npge gm   enb  vdd  vdd  pmos_lvt l=20n nfin=4 nf=2   $ 8 fins: stack of two, static input at the rail
Npgc x    inb  gm   vdd  pmos_lvt l=20n nfin=4 nf=2   $ 8 fins: stack of two, rises as fast as x falls
Nngc x    inb  vss  vss  nmos_lvt l=20n nfin=4 nf=1   $ 4 fins: fanout 4 into y
Nnge x    enb  vss  vss  nmos_lvt l=20n nfin=1 nf=1   $ one fin, holds x low while the gate is shut

* ---- Spine driver ------------------------------------------------------------

Np3  y    x    vdd  vdd  pmos_lvt l=20n nfin=4 nf=7   $ 28 fins: fanout 5 into the driver
Nn3  y    x    vss  vss  nmos_lvt l=20n nfin=4 nf=6   $ 24 fins: fanout 5 into the driver
Np4  out  y    vdd  vdd  pmos_lvt l=20n nfin=4 nf=36  $ 144 fins: 12 ps rise into 100 fF at tt
Nn4  out  y    vss  vss  nmos_lvt l=20n nfin=4 nf=32  $ 128 fins: 11 ps fall into 100 fF at tt

* ---- Wire load ---------------------------------------------------------------

Cw_inb inb vss {cwire}
Cw_ck  ck  vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_m1  m1  vss {cwire}
Cw_m1b m1b vss {cwire}
Cw_s1  s1  vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_m2  m2  vss {cwire}
Cw_m2b m2b vss {cwire}
Cw_s2  s2  vss {cwire}
Cw_s2b s2b vss {cwire}
Cw_gq  gq  vss {cwire}
Cw_enb enb vss {cwire}
Cw_gm  gm  vss {cwire}
Cw_x   x   vss {cwire}
Cw_y   y   vss {cwire}

.ends buffer
