* ------------------------------------------------------------------------------
* counter.sp    Programmable TSPC divider and injection window
* ------------------------------------------------------------------------------

.subckt counter vdd vss ck r0 r1 r2 rst win ld tc

* ==============================================================================
* Gates
* ==============================================================================

.subckt count_inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2        $ minimum fins, logic load only
Nn y a vss vss nmos_lvt l=20n nfin=2        $ matches the pmos strength
.ends count_inv

.subckt count_nand2 vdd vss a b y
Npa y a vdd vdd pmos_lvt l=20n nfin=2       $ minimum fins
Npb y b vdd vdd pmos_lvt l=20n nfin=2       $ minimum fins
Nna y a mid vss nmos_lvt l=20n nfin=2       $ stack of two, minimum fins
Nnb mid b vss vss nmos_lvt l=20n nfin=2     $ stack of two, minimum fins
Cw_mid mid vss {cwire}
.ends count_nand2

.subckt count_nand2w vdd vss a b y
Npa y a vdd vdd pmos_lvt l=20n nfin=6       $ drives the window net
Npb y b vdd vdd pmos_lvt l=20n nfin=6       $ drives the window net
Nna y a mid vss nmos_lvt l=20n nfin=9       $ stack of two at three halves the fins
Nnb mid b vss vss nmos_lvt l=20n nfin=9     $ stack of two at three halves the fins
Cw_mid mid vss {cwire}
.ends count_nand2w

.subckt count_nand3 vdd vss a b c y
Npa y a vdd vdd pmos_lvt l=20n nfin=2       $ minimum fins
Npb y b vdd vdd pmos_lvt l=20n nfin=2       $ minimum fins
Npc y c vdd vdd pmos_lvt l=20n nfin=2       $ minimum fins
Nna y a m1 vss nmos_lvt l=20n nfin=2        $ stack of three, minimum fins
Nnb m1 b m2 vss nmos_lvt l=20n nfin=2       $ stack of three, minimum fins
Nnc m2 c vss vss nmos_lvt l=20n nfin=2      $ stack of three, minimum fins
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
.ends count_nand3

.subckt count_nor2 vdd vss a b y
Npa m a vdd vdd pmos_lvt l=20n nfin=2       $ stack of two, minimum fins
Npb y b m vdd pmos_lvt l=20n nfin=2         $ stack of two, minimum fins
Nna y a vss vss nmos_lvt l=20n nfin=2       $ minimum fins
Nnb y b vss vss nmos_lvt l=20n nfin=2       $ minimum fins
Cw_m m vss {cwire}
.ends count_nor2

* y = !(a & b | c & d)
.subckt count_aoi22 vdd vss a b c d y
Npa m a vdd vdd pmos_lvt l=20n nfin=2       $ minimum fins
Npb m b vdd vdd pmos_lvt l=20n nfin=2       $ minimum fins
Npc y c m vdd pmos_lvt l=20n nfin=2         $ minimum fins
Npd y d m vdd pmos_lvt l=20n nfin=2         $ minimum fins
Nna y a na vss nmos_lvt l=20n nfin=2        $ minimum fins
Nnb na b vss vss nmos_lvt l=20n nfin=2      $ minimum fins
Nnc y c nc vss nmos_lvt l=20n nfin=2        $ minimum fins
Nnd nc d vss vss nmos_lvt l=20n nfin=2      $ minimum fins
Cw_m m vss {cwire}
Cw_na na vss {cwire}
Cw_nc nc vss {cwire}
.ends count_aoi22

* Static latch, transparent while en is high
.subckt count_latch vdd vss d en enb q qb
Nnt d en a vss nmos_lvt l=20n nfin=2        $ input gate, minimum fins
Npt d enb a vdd pmos_lvt l=20n nfin=2       $ input gate, minimum fins
Npi qb a vdd vdd pmos_lvt l=20n nfin=2      $ minimum fins
Nni qb a vss vss nmos_lvt l=20n nfin=2      $ minimum fins
Npo q qb vdd vdd pmos_lvt l=20n nfin=2      $ minimum fins
Nno q qb vss vss nmos_lvt l=20n nfin=2      $ minimum fins
Nnf q enb a vss nmos_lvt l=20n nfin=1       $ weak keeper, overridden by the input gate
Npf q en a vdd pmos_lvt l=20n nfin=1        $ weak keeper, overridden by the input gate
Cw_a a vss {cwire}
.ends count_latch

* TSPC flip-flop, rising edge, q follows d and qb is its complement
.subckt count_tspc vdd vss d ck q qb
Np1 n1 d vdd vdd pmos_lvt l=20n nfin=2      $ minimum fins
Np2 x ck n1 vdd pmos_lvt l=20n nfin=2       $ minimum fins
Nn1 x d vss vss nmos_lvt l=20n nfin=2       $ minimum fins
Np3 y ck vdd vdd pmos_lvt l=20n nfin=2      $ precharge, minimum fins
Nn2 y x n2 vss nmos_lvt l=20n nfin=2        $ minimum fins
Nn3 n2 ck vss vss nmos_lvt l=20n nfin=2     $ minimum fins
Np4 qb y vdd vdd pmos_lvt l=20n nfin=2      $ minimum fins
Nn4 qb ck n3 vss nmos_lvt l=20n nfin=2      $ minimum fins
Nn5 n3 y vss vss nmos_lvt l=20n nfin=2      $ minimum fins
Np5 q qb vdd vdd pmos_lvt l=20n nfin=2      $ static output, holds q between edges
Nn6 q qb vss vss nmos_lvt l=20n nfin=2      $ static output, holds q between edges
Cw_n1 n1 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
.ends count_tspc

* TSPC flip-flop with q held low while rstb is low, nout fins at q
.subckt count_tspcr vdd vss d ck rstb q qb nout=2
Np1 n1 d vdd vdd pmos_lvt l=20n nfin=2      $ minimum fins
Np2 x ck n1 vdd pmos_lvt l=20n nfin=2       $ minimum fins
Nn1 x d vss vss nmos_lvt l=20n nfin=2       $ minimum fins
Np3 y ck vdd vdd pmos_lvt l=20n nfin=2      $ precharge, minimum fins
Nn2 y x n2 vss nmos_lvt l=20n nfin=2        $ minimum fins
Nn3 n2 ck vss vss nmos_lvt l=20n nfin=2     $ minimum fins
Np4 qb y vdd vdd pmos_lvt l=20n nfin=2      $ minimum fins
Nn4 qb ck n3 vss nmos_lvt l=20n nfin=3      $ stack of three, one fin more
Nn5 n3 y n4 vss nmos_lvt l=20n nfin=3       $ stack of three, one fin more
Nnr n4 rstb vss vss nmos_lvt l=20n nfin=3   $ cuts the pull-down during reset
Npr qb rstb vdd vdd pmos_lvt l=20n nfin=2   $ holds qb high, so q is low, during reset
Np5 q qb vdd vdd pmos_lvt l=20n nfin={nout} $ static output, holds q between edges
Nn6 q qb vss vss nmos_lvt l=20n nfin={nout} $ static output, holds q between edges
Cw_n1 n1 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
.ends count_tspcr

* ==============================================================================
* Restart and ratio
* ==============================================================================
* rst holds win and ld high, so the mux passes ref and the codes load, and
* holds q2 and the count at zero inside their flops, whatever state they
* powered up in. The first ck edge after release reloads the count, which
* puts the first window on the Nth edge of the line.

xrstb vdd vss rst rstb count_inv
xckb  vdd vss ck ckb count_inv
xldb  vdd vss ld ldb count_inv
xrl0  vdd vss r0 ld ldb rl0 rl0b count_latch
xrl1  vdd vss r1 ld ldb rl1 rl1b count_latch
xrl2  vdd vss r2 ld ldb rl2 rl2b count_latch
Cw_rstb rstb vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ldb ldb vss {cwire}
Cw_rl0 rl0 vss {cwire}
Cw_rl1 rl1 vss {cwire}
Cw_rl2 rl2 vss {cwire}
Cw_rl0b rl0b vss {cwire}
Cw_rl1b rl1b vss {cwire}
Cw_rl2b rl2b vss {cwire}

* ==============================================================================
* Divide by 2 at full rate
* ==============================================================================

* q2 clocks the four count flops and feeds en. With a 2-fin output its edge
* was so slow at ss that en reached the window latch after the ck edge it
* must precede, and no window opened at 7.5 GHz, so it has 6 fins.
xq2d vdd vss q2 rst q2d count_nor2
xq2  vdd vss q2d ck rstb q2 q2b count_tspcr nout=6
Cw_q2d q2d vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q2b q2b vss {cwire}

* ==============================================================================
* Divide by N/2 at half rate
* ==============================================================================
* Down counter from L = N/2 - 1 = r + 4 to 0, so L3 = r2, L2 = !r2, L1 = r1,
* L0 = r0. Codes 5 to 7 are not decoded, the controller refuses them.

xs0  vdd vss n0 q2 rstb s0 s0b count_tspcr
xs1  vdd vss n1 q2 rstb s1 s1b count_tspcr
xs2  vdd vss n2 q2 rstb s2 s2b count_tspcr
xs3  vdd vss n3 q2 rstb s3 s3b count_tspcr

* zero detect
xa01  vdd vss s0 s1 a01 count_nor2
xa23  vdd vss s2 s3 a23 count_nor2
xzb   vdd vss a01 a23 zb count_nand2
xz    vdd vss zb z count_inv
xa01b vdd vss a01 a01b count_inv

* decrement
xd1  vdd vss s1 s0b s1b s0 d1 count_aoi22
xd2  vdd vss s2 a01 s2b a01b d2 count_aoi22
xc3  vdd vss a01b s2 c3 count_nor2
xc3b vdd vss c3 c3b count_inv
xd3  vdd vss s3 c3 s3b c3b d3 count_aoi22

* reload at zero, clear on restart
xm0 vdd vss z rl0 zb s0b m0 count_aoi22
xm1 vdd vss z rl1 zb d1 m1 count_aoi22
xm2 vdd vss z rl2b zb d2 m2 count_aoi22
xm3 vdd vss z rl2 zb d3 m3 count_aoi22
xn0 vdd vss m0 rst n0 count_nor2
xn1 vdd vss m1 rst n1 count_nor2
xn2 vdd vss m2 rst n2 count_nor2
xn3 vdd vss m3 rst n3 count_nor2

Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s0b s0b vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_s2b s2b vss {cwire}
Cw_s3b s3b vss {cwire}
Cw_a01 a01 vss {cwire}
Cw_a23 a23 vss {cwire}
Cw_zb zb vss {cwire}
Cw_z z vss {cwire}
Cw_a01b a01b vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_c3b c3b vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}

* ==============================================================================
* Window and load instant
* ==============================================================================
* en is taken while ck is low, so win is the ck pulse itself, once every N
* edges. ld rises on the ck fall that closes the window and stays high for one
* ck cycle. The two gates from ck to win are wide, because their delay does
* not scale with the line's period and moves the window's centre between the
* bands.

xenb vdd vss z q2 rstb enb count_nand3
xen  vdd vss enb en count_inv
xenl vdd vss en ckb ck enl enlb count_latch
xwa  vdd vss enl ck wa count_nand2w
xwin vdd vss wa rstb win count_nand2w
xldq vdd vss enl ck ldq ldqb count_tspc
xldl vdd vss ldq ckb ck ldl ldlb count_latch
xld  vdd vss ldlb rstb ld count_nand2
xtc  vdd vss zb tc count_inv

Cw_enb enb vss {cwire}
Cw_en en vss {cwire}
Cw_enl enl vss {cwire}
Cw_enlb enlb vss {cwire}
Cw_wa wa vss {cwire}
Cw_ldq ldq vss {cwire}
Cw_ldqb ldqb vss {cwire}
Cw_ldl ldl vss {cwire}
Cw_ldlb ldlb vss {cwire}

.ends counter
