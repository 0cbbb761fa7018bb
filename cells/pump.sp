* ==============================================================================
* pump.sp    Gain-boosted charge pump with steered sources
* ==============================================================================

.subckt pump vdd vss up upb dn dnb icp vmid vctrl

* ---- Bias --------------------------------------------------------------------

* vmid is not used inside the pump.
Nicp1   icp    icp    icp1   vss  nmos_lvt l=20n nfin=4  nf=15  $ 60 fins: 4.27 to 1 gives 40 uA with the sources at x
Nicp2   icp1   icp    icp2   vss  nmos_lvt l=20n nfin=4  nf=15  $ as Nicp1
Nicp3   icp2   icp    icp3   vss  nmos_lvt l=20n nfin=4  nf=15  $ as Nicp1
Nicp4   icp3   icp    icp4   vss  nmos_lvt l=20n nfin=4  nf=15  $ as Nicp1
Nicp5   icp4   icp    icp5   vss  nmos_lvt l=20n nfin=4  nf=15  $ as Nicp1
Nicp6   icp5   icp    icp6   vss  nmos_lvt l=20n nfin=4  nf=15  $ as Nicp1
Nicp7   icp6   icp    icp7   vss  nmos_lvt l=20n nfin=4  nf=15  $ as Nicp1
Nicp8   icp7   icp    icp8   vss  nmos_lvt l=20n nfin=4  nf=15  $ as Nicp1
Nicp9   icp8   icp    icp9   vss  nmos_lvt l=20n nfin=4  nf=15  $ as Nicp1
Nicp10  icp9   icp    vss    vss  nmos_lvt l=20n nfin=4  nf=15  $ as Nicp1

* The pmos loads and the down tail take their gate from a unit diode of
* their own. Taken from vgp, which can start high, they would starve the
* down boosters and hold the mirror branch off.
Nbs1    vbp    icp    bs1    vss  nmos_lvt l=20n nfin=4  nf=4   $ 16 fins: one 2.7 uA unit
Nbs2    bs1    icp    bs2    vss  nmos_lvt l=20n nfin=4  nf=4   $ as Nbs1
Nbs3    bs2    icp    bs3    vss  nmos_lvt l=20n nfin=4  nf=4   $ as Nbs1
Nbs4    bs3    icp    bs4    vss  nmos_lvt l=20n nfin=4  nf=4   $ as Nbs1
Nbs5    bs4    icp    bs5    vss  nmos_lvt l=20n nfin=4  nf=4   $ as Nbs1
Nbs6    bs5    icp    bs6    vss  nmos_lvt l=20n nfin=4  nf=4   $ as Nbs1
Nbs7    bs6    icp    bs7    vss  nmos_lvt l=20n nfin=4  nf=4   $ as Nbs1
Nbs8    bs7    icp    bs8    vss  nmos_lvt l=20n nfin=4  nf=4   $ as Nbs1
Nbs9    bs8    icp    bs9    vss  nmos_lvt l=20n nfin=4  nf=4   $ as Nbs1
Nbs10   bs9    icp    vss    vss  nmos_lvt l=20n nfin=4  nf=4   $ as Nbs1
Nbp1    vbp    vbp    bp1    vdd  pmos_lvt l=20n nfin=4  nf=4   $ 16 fins: unit diode for the pmos bias
Nbp2    bp1    vbp    bp2    vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbp1
Nbp3    bp2    vbp    bp3    vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbp1
Nbp4    bp3    vbp    bp4    vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbp1
Nbp5    bp4    vbp    bp5    vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbp1
Nbp6    bp5    vbp    bp6    vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbp1
Nbp7    bp6    vbp    bp7    vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbp1
Nbp8    bp7    vbp    bp8    vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbp1
Nbp9    bp8    vbp    bp9    vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbp1
Nbp10   bp9    vbp    vdd    vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbp1

* ---- Mirror branch -----------------------------------------------------------

* The mirror input runs at the same x as the up source, through a boosted
* cascode of its own, and vgp is taken from the cascode drain.
Nmp1    xmp    vgp    mp1    vdd  pmos_lvt l=20n nfin=4  nf=64  $ 256 fins: matched to Nup
Nmp2    mp1    vgp    mp2    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nmp1
Nmp3    mp2    vgp    mp3    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nmp1
Nmp4    mp3    vgp    mp4    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nmp1
Nmp5    mp4    vgp    mp5    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nmp1
Nmp6    mp5    vgp    mp6    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nmp1
Nmp7    mp6    vgp    mp7    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nmp1
Nmp8    mp7    vgp    mp8    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nmp1
Nmp9    mp8    vgp    mp9    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nmp1
Nmp10   mp9    vgp    vdd    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nmp1
Nmpc    vgp    gmp    xmp    vdd  pmos_lvt l=20n nfin=4  nf=192 $ 768 fins: matched to Nupc
Nmnc    vgp    gmn    xmn    vss  nmos_lvt l=20n nfin=4  nf=64  $ 256 fins: matched to Ndnc
Nmn1    xmn    icp    mn1    vss  nmos_lvt l=20n nfin=4  nf=64  $ 256 fins: matched to Ndn
Nmn2    mn1    icp    mn2    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Nmn1
Nmn3    mn2    icp    mn3    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Nmn1
Nmn4    mn3    icp    mn4    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Nmn1
Nmn5    mn4    icp    mn5    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Nmn1
Nmn6    mn5    icp    mn6    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Nmn1
Nmn7    mn6    icp    mn7    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Nmn1
Nmn8    mn7    icp    mn8    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Nmn1
Nmn9    mn8    icp    mn9    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Nmn1
Nmn10   mn9    icp    vss    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Nmn1

* ---- Up source ---------------------------------------------------------------

Nup1    xup    vgp    up1    vdd  pmos_lvt l=20n nfin=4  nf=64  $ 256 fins: 2560 in the stack, 0.2 mV sigma
Nup2    up1    vgp    up2    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nup1
Nup3    up2    vgp    up3    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nup1
Nup4    up3    vgp    up4    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nup1
Nup5    up4    vgp    up5    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nup1
Nup6    up5    vgp    up6    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nup1
Nup7    up6    vgp    up7    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nup1
Nup8    up7    vgp    up8    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nup1
Nup9    up8    vgp    up9    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nup1
Nup10   up9    vgp    vdd    vdd  pmos_lvt l=20n nfin=4  nf=64  $ as Nup1
Nupc    yup    gup    xup    vdd  pmos_lvt l=20n nfin=4  nf=192 $ 768 fins: low vsg leaves 100 mV on the booster
Nupo    vctrl  upb    yup    vdd  pmos_lvt l=20n nfin=4  nf=16  $ 64 fins: 13 mV at 40 uA, ss, vctrl 0.4 V
Nupd    dump   up     yup    vdd  pmos_lvt l=20n nfin=4  nf=16  $ as Nupo

* ---- Down source -------------------------------------------------------------

Ndn1    xdn    icp    dn1    vss  nmos_lvt l=20n nfin=4  nf=64  $ 256 fins: 2560 in the stack, 0.2 mV sigma
Ndn2    dn1    icp    dn2    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Ndn1
Ndn3    dn2    icp    dn3    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Ndn1
Ndn4    dn3    icp    dn4    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Ndn1
Ndn5    dn4    icp    dn5    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Ndn1
Ndn6    dn5    icp    dn6    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Ndn1
Ndn7    dn6    icp    dn7    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Ndn1
Ndn8    dn7    icp    dn8    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Ndn1
Ndn9    dn8    icp    dn9    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Ndn1
Ndn10   dn9    icp    vss    vss  nmos_lvt l=20n nfin=4  nf=64  $ as Ndn1
Ndnc    ydn    gdn    xdn    vss  nmos_lvt l=20n nfin=4  nf=64  $ 256 fins: low vgs leaves 100 mV on the booster
Ndno    vctrl  dn     ydn    vss  nmos_lvt l=20n nfin=4  nf=12  $ 48 fins: 12 mV at ss, vctrl 0.3 V, and injection balance
Ndnd    dump   dnb    ydn    vss  nmos_lvt l=20n nfin=4  nf=12  $ as Ndno

* ---- Up boosters -------------------------------------------------------------

* Each nmos booster senses x at its gate. Their common source sup sits one
* replica vgs below vdd, so x settles where the two vgs differ, about 80 mV
* below vdd at tt and 100 mV at ss.
Nbup1   gup    xup    bup1   vss  nmos_lvt l=20n nfin=4  nf=2   $ 8 fins: 128 in the stack for 0.9 mV sigma
Nbup2   bup1   xup    bup2   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup3   bup2   xup    bup3   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup4   bup3   xup    bup4   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup5   bup4   xup    bup5   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup6   bup5   xup    bup6   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup7   bup6   xup    bup7   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup8   bup7   xup    bup8   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup9   bup8   xup    bup9   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup10  bup9   xup    bup10  vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup11  bup10  xup    bup11  vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup12  bup11  xup    bup12  vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup13  bup12  xup    bup13  vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup14  bup13  xup    bup14  vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup15  bup14  xup    bup15  vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbup16  bup15  xup    sup    vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbmp1   gmp    xmp    bmp1   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbup1
Nbmp2   bmp1   xmp    bmp2   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp3   bmp2   xmp    bmp3   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp4   bmp3   xmp    bmp4   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp5   bmp4   xmp    bmp5   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp6   bmp5   xmp    bmp6   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp7   bmp6   xmp    bmp7   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp8   bmp7   xmp    bmp8   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp9   bmp8   xmp    bmp9   vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp10  bmp9   xmp    bmp10  vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp11  bmp10  xmp    bmp11  vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp12  bmp11  xmp    bmp12  vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp13  bmp12  xmp    bmp13  vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp14  bmp13  xmp    bmp14  vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp15  bmp14  xmp    bmp15  vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nbmp16  bmp15  xmp    sup    vss  nmos_lvt l=20n nfin=4  nf=2   $ as Nbmp1
Nrup1   vdd    vdd    rup1   vss  nmos_lvt l=20n nfin=2  nf=1   $ 2 fins: dense, its vgs sets x
Nrup2   rup1   vdd    rup2   vss  nmos_lvt l=20n nfin=2  nf=1   $ as Nrup1
Nrup3   rup2   vdd    rup3   vss  nmos_lvt l=20n nfin=2  nf=1   $ as Nrup1
Nrup4   rup3   vdd    rup4   vss  nmos_lvt l=20n nfin=2  nf=1   $ as Nrup1
Nrup5   rup4   vdd    rup5   vss  nmos_lvt l=20n nfin=2  nf=1   $ as Nrup1
Nrup6   rup5   vdd    rup6   vss  nmos_lvt l=20n nfin=2  nf=1   $ as Nrup1
Nrup7   rup6   vdd    rup7   vss  nmos_lvt l=20n nfin=2  nf=1   $ as Nrup1
Nrup8   rup7   vdd    rup8   vss  nmos_lvt l=20n nfin=2  nf=1   $ as Nrup1
Nrup9   rup8   vdd    rup9   vss  nmos_lvt l=20n nfin=2  nf=1   $ as Nrup1
Nrup10  rup9   vdd    sup    vss  nmos_lvt l=20n nfin=2  nf=1   $ as Nrup1
Ntup1   sup    icp    tup1   vss  nmos_lvt l=20n nfin=4  nf=12  $ 48 fins: three units
Ntup2   tup1   icp    tup2   vss  nmos_lvt l=20n nfin=4  nf=12  $ as Ntup1
Ntup3   tup2   icp    tup3   vss  nmos_lvt l=20n nfin=4  nf=12  $ as Ntup1
Ntup4   tup3   icp    tup4   vss  nmos_lvt l=20n nfin=4  nf=12  $ as Ntup1
Ntup5   tup4   icp    tup5   vss  nmos_lvt l=20n nfin=4  nf=12  $ as Ntup1
Ntup6   tup5   icp    tup6   vss  nmos_lvt l=20n nfin=4  nf=12  $ as Ntup1
Ntup7   tup6   icp    tup7   vss  nmos_lvt l=20n nfin=4  nf=12  $ as Ntup1
Ntup8   tup7   icp    tup8   vss  nmos_lvt l=20n nfin=4  nf=12  $ as Ntup1
Ntup9   tup8   icp    tup9   vss  nmos_lvt l=20n nfin=4  nf=12  $ as Ntup1
Ntup10  tup9   icp    vss    vss  nmos_lvt l=20n nfin=4  nf=12  $ as Ntup1
Nlup1   gup    vbp    lup1   vdd  pmos_lvt l=20n nfin=4  nf=8   $ 32 fins: one unit, 640 in the stack
Nlup2   lup1   vbp    lup2   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup3   lup2   vbp    lup3   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup4   lup3   vbp    lup4   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup5   lup4   vbp    lup5   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup6   lup5   vbp    lup6   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup7   lup6   vbp    lup7   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup8   lup7   vbp    lup8   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup9   lup8   vbp    lup9   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup10  lup9   vbp    lup10  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup11  lup10  vbp    lup11  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup12  lup11  vbp    lup12  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup13  lup12  vbp    lup13  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup14  lup13  vbp    lup14  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup15  lup14  vbp    lup15  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup16  lup15  vbp    lup16  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup17  lup16  vbp    lup17  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup18  lup17  vbp    lup18  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup19  lup18  vbp    lup19  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlup20  lup19  vbp    vdd    vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlmp1   gmp    vbp    lmp1   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlup1
Nlmp2   lmp1   vbp    lmp2   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp3   lmp2   vbp    lmp3   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp4   lmp3   vbp    lmp4   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp5   lmp4   vbp    lmp5   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp6   lmp5   vbp    lmp6   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp7   lmp6   vbp    lmp7   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp8   lmp7   vbp    lmp8   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp9   lmp8   vbp    lmp9   vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp10  lmp9   vbp    lmp10  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp11  lmp10  vbp    lmp11  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp12  lmp11  vbp    lmp12  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp13  lmp12  vbp    lmp13  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp14  lmp13  vbp    lmp14  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp15  lmp14  vbp    lmp15  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp16  lmp15  vbp    lmp16  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp17  lmp16  vbp    lmp17  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp18  lmp17  vbp    lmp18  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp19  lmp18  vbp    lmp19  vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1
Nlmp20  lmp19  vbp    vdd    vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nlmp1

* ---- Down boosters -----------------------------------------------------------

* The pmos boosters mirror the up side about vss, with x near 95 mV at tt.
Nbdn1   gdn    xdn    bdn1   vdd  pmos_lvt l=20n nfin=4  nf=4   $ 16 fins: 256 in the stack for 0.6 mV sigma
Nbdn2   bdn1   xdn    bdn2   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn3   bdn2   xdn    bdn3   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn4   bdn3   xdn    bdn4   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn5   bdn4   xdn    bdn5   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn6   bdn5   xdn    bdn6   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn7   bdn6   xdn    bdn7   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn8   bdn7   xdn    bdn8   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn9   bdn8   xdn    bdn9   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn10  bdn9   xdn    bdn10  vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn11  bdn10  xdn    bdn11  vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn12  bdn11  xdn    bdn12  vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn13  bdn12  xdn    bdn13  vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn14  bdn13  xdn    bdn14  vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn15  bdn14  xdn    bdn15  vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbdn16  bdn15  xdn    sdn    vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbmn1   gmn    xmn    bmn1   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbdn1
Nbmn2   bmn1   xmn    bmn2   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn3   bmn2   xmn    bmn3   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn4   bmn3   xmn    bmn4   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn5   bmn4   xmn    bmn5   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn6   bmn5   xmn    bmn6   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn7   bmn6   xmn    bmn7   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn8   bmn7   xmn    bmn8   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn9   bmn8   xmn    bmn9   vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn10  bmn9   xmn    bmn10  vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn11  bmn10  xmn    bmn11  vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn12  bmn11  xmn    bmn12  vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn13  bmn12  xmn    bmn13  vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn14  bmn13  xmn    bmn14  vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn15  bmn14  xmn    bmn15  vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nbmn16  bmn15  xmn    sdn    vdd  pmos_lvt l=20n nfin=4  nf=4   $ as Nbmn1
Nrdn1   vss    vss    rdn1   vdd  pmos_lvt l=20n nfin=4  nf=1   $ 4 fins: dense, its vsg sets x
Nrdn2   rdn1   vss    rdn2   vdd  pmos_lvt l=20n nfin=4  nf=1   $ as Nrdn1
Nrdn3   rdn2   vss    rdn3   vdd  pmos_lvt l=20n nfin=4  nf=1   $ as Nrdn1
Nrdn4   rdn3   vss    rdn4   vdd  pmos_lvt l=20n nfin=4  nf=1   $ as Nrdn1
Nrdn5   rdn4   vss    rdn5   vdd  pmos_lvt l=20n nfin=4  nf=1   $ as Nrdn1
Nrdn6   rdn5   vss    rdn6   vdd  pmos_lvt l=20n nfin=4  nf=1   $ as Nrdn1
Nrdn7   rdn6   vss    rdn7   vdd  pmos_lvt l=20n nfin=4  nf=1   $ as Nrdn1
Nrdn8   rdn7   vss    rdn8   vdd  pmos_lvt l=20n nfin=4  nf=1   $ as Nrdn1
Nrdn9   rdn8   vss    rdn9   vdd  pmos_lvt l=20n nfin=4  nf=1   $ as Nrdn1
Nrdn10  rdn9   vss    rdn10  vdd  pmos_lvt l=20n nfin=4  nf=1   $ as Nrdn1
Nrdn11  rdn10  vss    rdn11  vdd  pmos_lvt l=20n nfin=4  nf=1   $ as Nrdn1
Nrdn12  rdn11  vss    sdn    vdd  pmos_lvt l=20n nfin=4  nf=1   $ as Nrdn1
Ntdn1   sdn    vbp    tdn1   vdd  pmos_lvt l=20n nfin=4  nf=12  $ 48 fins: three units
Ntdn2   tdn1   vbp    tdn2   vdd  pmos_lvt l=20n nfin=4  nf=12  $ as Ntdn1
Ntdn3   tdn2   vbp    tdn3   vdd  pmos_lvt l=20n nfin=4  nf=12  $ as Ntdn1
Ntdn4   tdn3   vbp    tdn4   vdd  pmos_lvt l=20n nfin=4  nf=12  $ as Ntdn1
Ntdn5   tdn4   vbp    tdn5   vdd  pmos_lvt l=20n nfin=4  nf=12  $ as Ntdn1
Ntdn6   tdn5   vbp    tdn6   vdd  pmos_lvt l=20n nfin=4  nf=12  $ as Ntdn1
Ntdn7   tdn6   vbp    tdn7   vdd  pmos_lvt l=20n nfin=4  nf=12  $ as Ntdn1
Ntdn8   tdn7   vbp    tdn8   vdd  pmos_lvt l=20n nfin=4  nf=12  $ as Ntdn1
Ntdn9   tdn8   vbp    tdn9   vdd  pmos_lvt l=20n nfin=4  nf=12  $ as Ntdn1
Ntdn10  tdn9   vbp    vdd    vdd  pmos_lvt l=20n nfin=4  nf=12  $ as Ntdn1
Nldn1   gdn    icp    ldn1   vss  nmos_lvt l=20n nfin=4  nf=8   $ 32 fins: one unit, 640 in the stack
Nldn2   ldn1   icp    ldn2   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn3   ldn2   icp    ldn3   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn4   ldn3   icp    ldn4   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn5   ldn4   icp    ldn5   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn6   ldn5   icp    ldn6   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn7   ldn6   icp    ldn7   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn8   ldn7   icp    ldn8   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn9   ldn8   icp    ldn9   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn10  ldn9   icp    ldn10  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn11  ldn10  icp    ldn11  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn12  ldn11  icp    ldn12  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn13  ldn12  icp    ldn13  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn14  ldn13  icp    ldn14  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn15  ldn14  icp    ldn15  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn16  ldn15  icp    ldn16  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn17  ldn16  icp    ldn17  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn18  ldn17  icp    ldn18  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn19  ldn18  icp    ldn19  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nldn20  ldn19  icp    vss    vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nlmn1   gmn    icp    lmn1   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nldn1
Nlmn2   lmn1   icp    lmn2   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn3   lmn2   icp    lmn3   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn4   lmn3   icp    lmn4   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn5   lmn4   icp    lmn5   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn6   lmn5   icp    lmn6   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn7   lmn6   icp    lmn7   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn8   lmn7   icp    lmn8   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn9   lmn8   icp    lmn9   vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn10  lmn9   icp    lmn10  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn11  lmn10  icp    lmn11  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn12  lmn11  icp    lmn12  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn13  lmn12  icp    lmn13  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn14  lmn13  icp    lmn14  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn15  lmn14  icp    lmn15  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn16  lmn15  icp    lmn16  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn17  lmn16  icp    lmn17  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn18  lmn17  icp    lmn18  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn19  lmn18  icp    lmn19  vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1
Nlmn20  lmn19  icp    vss    vss  nmos_lvt l=20n nfin=4  nf=8   $ as Nlmn1

* ---- Dump follower -----------------------------------------------------------

* The follower must carry a whole Icp while one source is steered to vctrl
* and the other to dump.
Nfa     fm     vctrl  ft     vss  nmos_lvt l=20n nfin=4  nf=24  $ 96 fins: weak inversion, for tail headroom at vctrl 0.3 V
Nfb     dump   dump   ft     vss  nmos_lvt l=20n nfin=4  nf=24  $ as Nfa
Nfma    fm     fm     vdd    vdd  pmos_lvt l=20n nfin=4  nf=8   $ 32 fins: sources 45 uA with dump at 0.4 V
Nfmb    dump   fm     vdd    vdd  pmos_lvt l=20n nfin=4  nf=8   $ as Nfma
Nft1    ft     icp    ft1    vss  nmos_lvt l=20n nfin=4  nf=16  $ 64 fins: about 54 uA
Nft2    ft1    icp    vss    vss  nmos_lvt l=20n nfin=4  nf=16  $ as Nft1

* The follower is too slow to hold dump through a 40 ps pulse, and the
* steered sources then carry dump's error into vctrl at each switch. Without
* Cdump that left a net up charge in every comparison (design notes, 2.40).
Cdump   dump   vss    {0.3p*cscale}                                 $ 40 uA for 40 ps moves dump by 5 mV

* ---- Wire load ---------------------------------------------------------------

Cw_vbp    vbp   vss {cwire}
Cw_vgp    vgp   vss {cwire}
Cw_xmp    xmp   vss {cwire}
Cw_gmp    gmp   vss {cwire}
Cw_xmn    xmn   vss {cwire}
Cw_gmn    gmn   vss {cwire}
Cw_xup    xup   vss {cwire}
Cw_gup    gup   vss {cwire}
Cw_yup    yup   vss {cwire}
Cw_xdn    xdn   vss {cwire}
Cw_gdn    gdn   vss {cwire}
Cw_ydn    ydn   vss {cwire}
Cw_sup    sup   vss {cwire}
Cw_sdn    sdn   vss {cwire}
Cw_dump   dump  vss {cwire}
Cw_fm     fm    vss {cwire}
Cw_ft     ft    vss {cwire}
Cw_icp1   icp1  vss {cwire}
Cw_icp2   icp2  vss {cwire}
Cw_icp3   icp3  vss {cwire}
Cw_icp4   icp4  vss {cwire}
Cw_icp5   icp5  vss {cwire}
Cw_icp6   icp6  vss {cwire}
Cw_icp7   icp7  vss {cwire}
Cw_icp8   icp8  vss {cwire}
Cw_icp9   icp9  vss {cwire}
Cw_bs1    bs1   vss {cwire}
Cw_bs2    bs2   vss {cwire}
Cw_bs3    bs3   vss {cwire}
Cw_bs4    bs4   vss {cwire}
Cw_bs5    bs5   vss {cwire}
Cw_bs6    bs6   vss {cwire}
Cw_bs7    bs7   vss {cwire}
Cw_bs8    bs8   vss {cwire}
Cw_bs9    bs9   vss {cwire}
Cw_bp1    bp1   vss {cwire}
Cw_bp2    bp2   vss {cwire}
Cw_bp3    bp3   vss {cwire}
Cw_bp4    bp4   vss {cwire}
Cw_bp5    bp5   vss {cwire}
Cw_bp6    bp6   vss {cwire}
Cw_bp7    bp7   vss {cwire}
Cw_bp8    bp8   vss {cwire}
Cw_bp9    bp9   vss {cwire}
Cw_mp1    mp1   vss {cwire}
Cw_mp2    mp2   vss {cwire}
Cw_mp3    mp3   vss {cwire}
Cw_mp4    mp4   vss {cwire}
Cw_mp5    mp5   vss {cwire}
Cw_mp6    mp6   vss {cwire}
Cw_mp7    mp7   vss {cwire}
Cw_mp8    mp8   vss {cwire}
Cw_mp9    mp9   vss {cwire}
Cw_mn1    mn1   vss {cwire}
Cw_mn2    mn2   vss {cwire}
Cw_mn3    mn3   vss {cwire}
Cw_mn4    mn4   vss {cwire}
Cw_mn5    mn5   vss {cwire}
Cw_mn6    mn6   vss {cwire}
Cw_mn7    mn7   vss {cwire}
Cw_mn8    mn8   vss {cwire}
Cw_mn9    mn9   vss {cwire}
Cw_up1    up1   vss {cwire}
Cw_up2    up2   vss {cwire}
Cw_up3    up3   vss {cwire}
Cw_up4    up4   vss {cwire}
Cw_up5    up5   vss {cwire}
Cw_up6    up6   vss {cwire}
Cw_up7    up7   vss {cwire}
Cw_up8    up8   vss {cwire}
Cw_up9    up9   vss {cwire}
Cw_dn1    dn1   vss {cwire}
Cw_dn2    dn2   vss {cwire}
Cw_dn3    dn3   vss {cwire}
Cw_dn4    dn4   vss {cwire}
Cw_dn5    dn5   vss {cwire}
Cw_dn6    dn6   vss {cwire}
Cw_dn7    dn7   vss {cwire}
Cw_dn8    dn8   vss {cwire}
Cw_dn9    dn9   vss {cwire}
Cw_bup1   bup1  vss {cwire}
Cw_bup2   bup2  vss {cwire}
Cw_bup3   bup3  vss {cwire}
Cw_bup4   bup4  vss {cwire}
Cw_bup5   bup5  vss {cwire}
Cw_bup6   bup6  vss {cwire}
Cw_bup7   bup7  vss {cwire}
Cw_bup8   bup8  vss {cwire}
Cw_bup9   bup9  vss {cwire}
Cw_bup10  bup10 vss {cwire}
Cw_bup11  bup11 vss {cwire}
Cw_bup12  bup12 vss {cwire}
Cw_bup13  bup13 vss {cwire}
Cw_bup14  bup14 vss {cwire}
Cw_bup15  bup15 vss {cwire}
Cw_bmp1   bmp1  vss {cwire}
Cw_bmp2   bmp2  vss {cwire}
Cw_bmp3   bmp3  vss {cwire}
Cw_bmp4   bmp4  vss {cwire}
Cw_bmp5   bmp5  vss {cwire}
Cw_bmp6   bmp6  vss {cwire}
Cw_bmp7   bmp7  vss {cwire}
Cw_bmp8   bmp8  vss {cwire}
Cw_bmp9   bmp9  vss {cwire}
Cw_bmp10  bmp10 vss {cwire}
Cw_bmp11  bmp11 vss {cwire}
Cw_bmp12  bmp12 vss {cwire}
Cw_bmp13  bmp13 vss {cwire}
Cw_bmp14  bmp14 vss {cwire}
Cw_bmp15  bmp15 vss {cwire}
Cw_rup1   rup1  vss {cwire}
Cw_rup2   rup2  vss {cwire}
Cw_rup3   rup3  vss {cwire}
Cw_rup4   rup4  vss {cwire}
Cw_rup5   rup5  vss {cwire}
Cw_rup6   rup6  vss {cwire}
Cw_rup7   rup7  vss {cwire}
Cw_rup8   rup8  vss {cwire}
Cw_rup9   rup9  vss {cwire}
Cw_tup1   tup1  vss {cwire}
Cw_tup2   tup2  vss {cwire}
Cw_tup3   tup3  vss {cwire}
Cw_tup4   tup4  vss {cwire}
Cw_tup5   tup5  vss {cwire}
Cw_tup6   tup6  vss {cwire}
Cw_tup7   tup7  vss {cwire}
Cw_tup8   tup8  vss {cwire}
Cw_tup9   tup9  vss {cwire}
Cw_lup1   lup1  vss {cwire}
Cw_lup2   lup2  vss {cwire}
Cw_lup3   lup3  vss {cwire}
Cw_lup4   lup4  vss {cwire}
Cw_lup5   lup5  vss {cwire}
Cw_lup6   lup6  vss {cwire}
Cw_lup7   lup7  vss {cwire}
Cw_lup8   lup8  vss {cwire}
Cw_lup9   lup9  vss {cwire}
Cw_lup10  lup10 vss {cwire}
Cw_lup11  lup11 vss {cwire}
Cw_lup12  lup12 vss {cwire}
Cw_lup13  lup13 vss {cwire}
Cw_lup14  lup14 vss {cwire}
Cw_lup15  lup15 vss {cwire}
Cw_lup16  lup16 vss {cwire}
Cw_lup17  lup17 vss {cwire}
Cw_lup18  lup18 vss {cwire}
Cw_lup19  lup19 vss {cwire}
Cw_lmp1   lmp1  vss {cwire}
Cw_lmp2   lmp2  vss {cwire}
Cw_lmp3   lmp3  vss {cwire}
Cw_lmp4   lmp4  vss {cwire}
Cw_lmp5   lmp5  vss {cwire}
Cw_lmp6   lmp6  vss {cwire}
Cw_lmp7   lmp7  vss {cwire}
Cw_lmp8   lmp8  vss {cwire}
Cw_lmp9   lmp9  vss {cwire}
Cw_lmp10  lmp10 vss {cwire}
Cw_lmp11  lmp11 vss {cwire}
Cw_lmp12  lmp12 vss {cwire}
Cw_lmp13  lmp13 vss {cwire}
Cw_lmp14  lmp14 vss {cwire}
Cw_lmp15  lmp15 vss {cwire}
Cw_lmp16  lmp16 vss {cwire}
Cw_lmp17  lmp17 vss {cwire}
Cw_lmp18  lmp18 vss {cwire}
Cw_lmp19  lmp19 vss {cwire}
Cw_bdn1   bdn1  vss {cwire}
Cw_bdn2   bdn2  vss {cwire}
Cw_bdn3   bdn3  vss {cwire}
Cw_bdn4   bdn4  vss {cwire}
Cw_bdn5   bdn5  vss {cwire}
Cw_bdn6   bdn6  vss {cwire}
Cw_bdn7   bdn7  vss {cwire}
Cw_bdn8   bdn8  vss {cwire}
Cw_bdn9   bdn9  vss {cwire}
Cw_bdn10  bdn10 vss {cwire}
Cw_bdn11  bdn11 vss {cwire}
Cw_bdn12  bdn12 vss {cwire}
Cw_bdn13  bdn13 vss {cwire}
Cw_bdn14  bdn14 vss {cwire}
Cw_bdn15  bdn15 vss {cwire}
Cw_bmn1   bmn1  vss {cwire}
Cw_bmn2   bmn2  vss {cwire}
Cw_bmn3   bmn3  vss {cwire}
Cw_bmn4   bmn4  vss {cwire}
Cw_bmn5   bmn5  vss {cwire}
Cw_bmn6   bmn6  vss {cwire}
Cw_bmn7   bmn7  vss {cwire}
Cw_bmn8   bmn8  vss {cwire}
Cw_bmn9   bmn9  vss {cwire}
Cw_bmn10  bmn10 vss {cwire}
Cw_bmn11  bmn11 vss {cwire}
Cw_bmn12  bmn12 vss {cwire}
Cw_bmn13  bmn13 vss {cwire}
Cw_bmn14  bmn14 vss {cwire}
Cw_bmn15  bmn15 vss {cwire}
Cw_rdn1   rdn1  vss {cwire}
Cw_rdn2   rdn2  vss {cwire}
Cw_rdn3   rdn3  vss {cwire}
Cw_rdn4   rdn4  vss {cwire}
Cw_rdn5   rdn5  vss {cwire}
Cw_rdn6   rdn6  vss {cwire}
Cw_rdn7   rdn7  vss {cwire}
Cw_rdn8   rdn8  vss {cwire}
Cw_rdn9   rdn9  vss {cwire}
Cw_rdn10  rdn10 vss {cwire}
Cw_rdn11  rdn11 vss {cwire}
Cw_tdn1   tdn1  vss {cwire}
Cw_tdn2   tdn2  vss {cwire}
Cw_tdn3   tdn3  vss {cwire}
Cw_tdn4   tdn4  vss {cwire}
Cw_tdn5   tdn5  vss {cwire}
Cw_tdn6   tdn6  vss {cwire}
Cw_tdn7   tdn7  vss {cwire}
Cw_tdn8   tdn8  vss {cwire}
Cw_tdn9   tdn9  vss {cwire}
Cw_ldn1   ldn1  vss {cwire}
Cw_ldn2   ldn2  vss {cwire}
Cw_ldn3   ldn3  vss {cwire}
Cw_ldn4   ldn4  vss {cwire}
Cw_ldn5   ldn5  vss {cwire}
Cw_ldn6   ldn6  vss {cwire}
Cw_ldn7   ldn7  vss {cwire}
Cw_ldn8   ldn8  vss {cwire}
Cw_ldn9   ldn9  vss {cwire}
Cw_ldn10  ldn10 vss {cwire}
Cw_ldn11  ldn11 vss {cwire}
Cw_ldn12  ldn12 vss {cwire}
Cw_ldn13  ldn13 vss {cwire}
Cw_ldn14  ldn14 vss {cwire}
Cw_ldn15  ldn15 vss {cwire}
Cw_ldn16  ldn16 vss {cwire}
Cw_ldn17  ldn17 vss {cwire}
Cw_ldn18  ldn18 vss {cwire}
Cw_ldn19  ldn19 vss {cwire}
Cw_lmn1   lmn1  vss {cwire}
Cw_lmn2   lmn2  vss {cwire}
Cw_lmn3   lmn3  vss {cwire}
Cw_lmn4   lmn4  vss {cwire}
Cw_lmn5   lmn5  vss {cwire}
Cw_lmn6   lmn6  vss {cwire}
Cw_lmn7   lmn7  vss {cwire}
Cw_lmn8   lmn8  vss {cwire}
Cw_lmn9   lmn9  vss {cwire}
Cw_lmn10  lmn10 vss {cwire}
Cw_lmn11  lmn11 vss {cwire}
Cw_lmn12  lmn12 vss {cwire}
Cw_lmn13  lmn13 vss {cwire}
Cw_lmn14  lmn14 vss {cwire}
Cw_lmn15  lmn15 vss {cwire}
Cw_lmn16  lmn16 vss {cwire}
Cw_lmn17  lmn17 vss {cwire}
Cw_lmn18  lmn18 vss {cwire}
Cw_lmn19  lmn19 vss {cwire}
Cw_ft1    ft1   vss {cwire}

.ends pump
