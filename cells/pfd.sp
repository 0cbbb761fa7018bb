* ==============================================================================
* pfd.sp    Tri-state NAND phase-frequency detector
* ==============================================================================

.subckt pfd vdd vss ref fb en up upb dn dnb

* ---- Input inverters ---------------------------------------------------------

Nrefn_p     refn       ref     vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: light load on ref
Nrefn_n     refn       ref     vss        vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: light load on ref
Nfbn_p      fbn        fb      vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: light load on fb
Nfbn_n      fbn        fb      vss        vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: light load on fb

* ---- Up channel --------------------------------------------------------------

* A rising ref sets upseen, which pulls upn low while uparm is high. The reset
* clears uparm, and it stays low until ref has fallen, so each edge sets the
* channel once.

Nupseen_p1  upseen     refn    vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: balances the stack
Nupseen_p2  upseen     upn     vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: balances the stack
Nupseen_n1  upseen     refn    upseen_s1  vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: input edge first in the stack
Nupseen_n2  upseen_s1  upn     vss        vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: input edge first in the stack
Nuparm_p1   uparm      upclr   vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: balances the stack
Nuparm_p2   uparm      upseen  vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: balances the stack
Nuparm_n1   uparm      upclr   uparm_s1   vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: latch, not timing critical
Nuparm_n2   uparm_s1   upseen  vss        vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: latch, not timing critical
Nupclr_p1   upclr      uparm   vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: balances the stack
Nupclr_p2   upclr      resetn  vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: balances the stack
Nupclr_n1   upclr      uparm   upclr_s1   vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: latch, not timing critical
Nupclr_n2   upclr_s1   resetn  vss        vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: latch, not timing critical
Nupn_p1     upn        upseen  vdd        vdd  pmos_lvt l=20n nfin=4  nf=1  $ 4 fins: fast release at reset
Nupn_p2     upn        uparm   vdd        vdd  pmos_lvt l=20n nfin=4  nf=1  $ 4 fins: fast release at reset
Nupn_p3     upn        resetn  vdd        vdd  pmos_lvt l=20n nfin=8  nf=1  $ 8 fins: the reset pulls upn up
Nupn_n1     upn        upseen  upn_s1     vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: upn settles well before the reset
Nupn_n2     upn_s1     uparm   upn_s2     vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: upn settles well before the reset
Nupn_n3     upn_s2     resetn  vss        vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: upn settles well before the reset

* ---- Down channel ------------------------------------------------------------

Ndnseen_p1  dnseen     fbn     vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: balances the stack
Ndnseen_p2  dnseen     dnn     vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: balances the stack
Ndnseen_n1  dnseen     fbn     dnseen_s1  vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: input edge first in the stack
Ndnseen_n2  dnseen_s1  dnn     vss        vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: input edge first in the stack
Ndnarm_p1   dnarm      dnclr   vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: balances the stack
Ndnarm_p2   dnarm      dnseen  vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: balances the stack
Ndnarm_n1   dnarm      dnclr   dnarm_s1   vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: latch, not timing critical
Ndnarm_n2   dnarm_s1   dnseen  vss        vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: latch, not timing critical
Ndnclr_p1   dnclr      dnarm   vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: balances the stack
Ndnclr_p2   dnclr      resetn  vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: balances the stack
Ndnclr_n1   dnclr      dnarm   dnclr_s1   vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: latch, not timing critical
Ndnclr_n2   dnclr_s1   resetn  vss        vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: latch, not timing critical
Ndnn_p1     dnn        dnseen  vdd        vdd  pmos_lvt l=20n nfin=4  nf=1  $ 4 fins: fast release at reset
Ndnn_p2     dnn        dnarm   vdd        vdd  pmos_lvt l=20n nfin=4  nf=1  $ 4 fins: fast release at reset
Ndnn_p3     dnn        resetn  vdd        vdd  pmos_lvt l=20n nfin=8  nf=1  $ 8 fins: the reset pulls dnn up
Ndnn_n1     dnn        dnseen  dnn_s1     vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: dnn settles well before the reset
Ndnn_n2     dnn_s1     dnarm   dnn_s2     vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: dnn settles well before the reset
Ndnn_n3     dnn_s2     resetn  vss        vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: dnn settles well before the reset

* ---- Reset -------------------------------------------------------------------

* The reset is taken from the buffered outputs, so that it fires only after both
* have switched, and the mirrored stacks treat up and down alike. en low holds
* the reset, which turns both outputs off and disarms a channel whose input is
* high, so after enable only a fresh rising edge counts.

Nboth_p1    bothn      upbuf   vdd        vdd  pmos_lvt l=20n nfin=1  nf=1  $ 1 fin: weak, so the pull-down is not held back
Nboth_p2    bothn      dnbuf   vdd        vdd  pmos_lvt l=20n nfin=1  nf=1  $ 1 fin: weak, so the pull-down is not held back
Nbotha_n1   bothn      upbuf   botha_s1   vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: half of the mirrored stack
Nbotha_n2   botha_s1   dnbuf   vss        vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: half of the mirrored stack
Nbothb_n1   bothn      dnbuf   bothb_s1   vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: half of the mirrored stack
Nbothb_n2   bothb_s1   upbuf   vss        vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: half of the mirrored stack

* Most of the reset delay is the rise of delay, whose pull-up is starved by a
* pmos held at 0.4 vdd below vdd. At that low drive the device is faster hot
* than cold, which offsets the slow hot corner and the fast cold one that the
* rest of the loop follows. Only the assertion is starved, the release is not.

Rstarve_top vdd        vstarve {80k*rscale}
Rstarve_bot vstarve    vss     {120k*rscale}
Cstarve     vstarve    vdd     {5f*cscale}
Nstarve     delay_s    vstarve vdd        vdd  pmos_lvt l=20n nfin=12 nf=1  $ 12 fins: sets the starved rise near 20 ps
Ndelay_p    delay      bothn   delay_s    vdd  pmos_lvt l=20n nfin=4  nf=1  $ 4 fins: switch only, the starving pmos limits
Ndelay_n    delay      bothn   vss        vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: release, not timed
Nenb_p      enb        en      vdd        vdd  pmos_lvt l=20n nfin=2  nf=1  $ 2 fins: static enable
Nenb_n      enb        en      vss        vss  nmos_lvt l=20n nfin=2  nf=1  $ 2 fins: static enable
Nresetn_p1  resetn_s1  delay   vdd        vdd  pmos_lvt l=20n nfin=4  nf=1  $ 4 fins: release, not timed
Nresetn_p2  resetn     enb     resetn_s1  vdd  pmos_lvt l=20n nfin=4  nf=1  $ 4 fins: release, not timed
Nresetn_n1  resetn     delay   vss        vss  nmos_lvt l=20n nfin=8  nf=1  $ 8 fins: drives eight gate inputs
Nresetn_n2  resetn     enb     vss        vss  nmos_lvt l=20n nfin=8  nf=1  $ 8 fins: drives eight gate inputs

* ---- Up outputs --------------------------------------------------------------

* The always-on pass gate stands in for an inverter, so that the true and
* complement outputs switch together.

Nuppass_p   uppass     vss     upn        vdd  pmos_lvt l=20n nfin=1  nf=1  $ 1 fin: same delay as the buffer inverter
Nuppass_n   uppass     vdd     upn        vss  nmos_lvt l=20n nfin=1  nf=1  $ 1 fin: same delay as the buffer inverter
Nupbuf_p    upbuf      upn     vdd        vdd  pmos_lvt l=20n nfin=3  nf=1  $ 3 fins: also drives the reset gate
Nupbuf_n    upbuf      upn     vss        vss  nmos_lvt l=20n nfin=3  nf=1  $ 3 fins: also drives the reset gate
Nup_p       up         uppass  vdd        vdd  pmos_lvt l=20n nfin=4  nf=1  $ 4 fins: drives the pump switch gates
Nup_n       up         uppass  vss        vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: drives the pump switch gates
Nupb_p      upb        upbuf   vdd        vdd  pmos_lvt l=20n nfin=4  nf=1  $ 4 fins: drives the pump switch gates
Nupb_n      upb        upbuf   vss        vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: drives the pump switch gates

* ---- Down outputs ------------------------------------------------------------

Ndnpass_p   dnpass     vss     dnn        vdd  pmos_lvt l=20n nfin=1  nf=1  $ 1 fin: same delay as the buffer inverter
Ndnpass_n   dnpass     vdd     dnn        vss  nmos_lvt l=20n nfin=1  nf=1  $ 1 fin: same delay as the buffer inverter
Ndnbuf_p    dnbuf      dnn     vdd        vdd  pmos_lvt l=20n nfin=3  nf=1  $ 3 fins: also drives the reset gate
Ndnbuf_n    dnbuf      dnn     vss        vss  nmos_lvt l=20n nfin=3  nf=1  $ 3 fins: also drives the reset gate
Ndn_p       dn         dnpass  vdd        vdd  pmos_lvt l=20n nfin=4  nf=1  $ 4 fins: drives the pump switch gates
Ndn_n       dn         dnpass  vss        vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: drives the pump switch gates
Ndnb_p      dnb        dnbuf   vdd        vdd  pmos_lvt l=20n nfin=4  nf=1  $ 4 fins: drives the pump switch gates
Ndnb_n      dnb        dnbuf   vss        vss  nmos_lvt l=20n nfin=4  nf=1  $ 4 fins: drives the pump switch gates

* ---- Wire load ---------------------------------------------------------------

Cw_refn       refn       vss  {cwire}
Cw_fbn        fbn        vss  {cwire}
Cw_upseen     upseen     vss  {cwire}
Cw_uparm      uparm      vss  {cwire}
Cw_upclr      upclr      vss  {cwire}
Cw_upn        upn        vss  {cwire}
Cw_dnseen     dnseen     vss  {cwire}
Cw_dnarm      dnarm      vss  {cwire}
Cw_dnclr      dnclr      vss  {cwire}
Cw_dnn        dnn        vss  {cwire}
Cw_bothn      bothn      vss  {cwire}
Cw_resetn     resetn     vss  {cwire}
Cw_delay      delay      vss  {cwire}
Cw_delay_s    delay_s    vss  {cwire}
Cw_enb        enb        vss  {cwire}
Cw_vstarve    vstarve    vss  {cwire}
Cw_uppass     uppass     vss  {cwire}
Cw_upbuf      upbuf      vss  {cwire}
Cw_dnpass     dnpass     vss  {cwire}
Cw_dnbuf      dnbuf      vss  {cwire}
Cw_upseen_s1  upseen_s1  vss  {cwire}
Cw_uparm_s1   uparm_s1   vss  {cwire}
Cw_upclr_s1   upclr_s1   vss  {cwire}
Cw_upn_s1     upn_s1     vss  {cwire}
Cw_upn_s2     upn_s2     vss  {cwire}
Cw_dnseen_s1  dnseen_s1  vss  {cwire}
Cw_dnarm_s1   dnarm_s1   vss  {cwire}
Cw_dnclr_s1   dnclr_s1   vss  {cwire}
Cw_dnn_s1     dnn_s1     vss  {cwire}
Cw_dnn_s2     dnn_s2     vss  {cwire}
Cw_botha_s1   botha_s1   vss  {cwire}
Cw_bothb_s1   bothb_s1   vss  {cwire}
Cw_resetn_s1  resetn_s1  vss  {cwire}

.ends pfd
