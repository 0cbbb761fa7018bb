* ------------------------------------------------------------------------------
* line.sp    Injection mux, starved delay line and band decoder
* ------------------------------------------------------------------------------

.subckt line vdd vss ref vctrl iline band0 band1 band2 band3 win ld inj clk fb
+ refpd hit tap

* ==============================================================================
* Gates
* ==============================================================================

.subckt line_inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 nf=1        $ minimum fins, logic load only
Nn y a vss vss nmos_lvt l=20n nfin=2 nf=1        $ matches the pmos strength
.ends line_inv

.subckt line_invw vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=1 nf=1        $ one fin, a slow delay stage on purpose
Nn y a vss vss nmos_lvt l=20n nfin=1 nf=1        $ one fin, a slow delay stage on purpose
.ends line_invw

.subckt line_inv4 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=4 nf=1        $ drives a fanout of several gates
Nn y a vss vss nmos_lvt l=20n nfin=4 nf=1        $ matches the pmos strength
.ends line_inv4

.subckt line_nand2 vdd vss a b y
Npa y a vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Npb y b vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Nna y a mid vss nmos_lvt l=20n nfin=2 nf=1       $ stack of two, minimum fins
Nnb mid b vss vss nmos_lvt l=20n nfin=2 nf=1     $ stack of two, minimum fins
Cw_mid mid vss {cwire}
.ends line_nand2

.subckt line_nand3f vdd vss a b c y
Npa y a vdd vdd pmos_lvt l=20n nfin=4 nf=1       $ mux gate inside the ring, kept fast
Npb y b vdd vdd pmos_lvt l=20n nfin=4 nf=1       $ mux gate inside the ring, kept fast
Npc y c vdd vdd pmos_lvt l=20n nfin=4 nf=1       $ mux gate inside the ring, kept fast
Nna y a m1 vss nmos_lvt l=20n nfin=6 nf=1        $ stack of three at three times the fins
Nnb m1 b m2 vss nmos_lvt l=20n nfin=6 nf=1       $ stack of three at three times the fins
Nnc m2 c vss vss nmos_lvt l=20n nfin=6 nf=1      $ stack of three at three times the fins
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
.ends line_nand3f

* Mux output: y = !(a & b & hold). hold only keeps y high while the mux
* changes sides, so its pmos is one fin and adds little to the edges of a and b.
* The pull-down is split into two half-width stacks with a and b swapped, so
* the injected and the own edge each charge one inner node as y rises. With a
* above b in a single stack the own edge alone charged m1, which held it
* behind the injected edge.
.subckt line_mux_out vdd vss a b hold y
Npa y a vdd vdd pmos_lvt l=20n nfin=4 nf=1       $ mux gate inside the ring, kept fast
Npb y b vdd vdd pmos_lvt l=20n nfin=4 nf=1       $ mux gate inside the ring, kept fast
Nph y hold vdd vdd pmos_lvt l=20n nfin=1 nf=1    $ one fin: holds a level, times no edge
Nna1 y a m1 vss nmos_lvt l=20n nfin=3 nf=1       $ half of the stack, a on top
Nnb1 m1 b m2 vss nmos_lvt l=20n nfin=3 nf=1      $ half of the stack, a on top
Nnb2 y b m3 vss nmos_lvt l=20n nfin=3 nf=1       $ half of the stack, b on top
Nna2 m3 a m2 vss nmos_lvt l=20n nfin=3 nf=1      $ half of the stack, b on top
Nnh m2 hold vss vss nmos_lvt l=20n nfin=6 nf=1   $ static during an edge, shared by both halves
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
.ends line_mux_out

.subckt line_nand3 vdd vss a b c y
Npa y a vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Npb y b vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Npc y c vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Nna y a m1 vss nmos_lvt l=20n nfin=2 nf=1        $ static decode, speed not needed
Nnb m1 b m2 vss nmos_lvt l=20n nfin=2 nf=1       $ static decode, speed not needed
Nnc m2 c vss vss nmos_lvt l=20n nfin=2 nf=1      $ static decode, speed not needed
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
.ends line_nand3

.subckt line_nand4 vdd vss a b c d y
Npa y a vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Npb y b vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Npc y c vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Npd y d vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Nna y a m1 vss nmos_lvt l=20n nfin=2 nf=1        $ static decode, speed not needed
Nnb m1 b m2 vss nmos_lvt l=20n nfin=2 nf=1       $ static decode, speed not needed
Nnc m2 c m3 vss nmos_lvt l=20n nfin=2 nf=1       $ static decode, speed not needed
Nnd m3 d vss vss nmos_lvt l=20n nfin=2 nf=1      $ static decode, speed not needed
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
.ends line_nand4

.subckt line_nor2 vdd vss a b y
Npa m a vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ stack of two, minimum fins
Npb y b m vdd pmos_lvt l=20n nfin=2 nf=1         $ stack of two, minimum fins
Nna y a vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Nnb y b vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Cw_m m vss {cwire}
.ends line_nor2

.subckt line_nor2f vdd vss a b y
Npa m a vdd vdd pmos_lvt l=20n nfin=4 nf=1       $ stacked pull-up sized up, it opens the window
Npb y b m vdd pmos_lvt l=20n nfin=4 nf=1         $ stacked pull-up sized up, it opens the window
Nna y a vss vss nmos_lvt l=20n nfin=4 nf=1       $ pull-downs doubled, they close the window
Nnb y b vss vss nmos_lvt l=20n nfin=4 nf=1       $ pull-downs doubled, they close the window
Cw_m m vss {cwire}
.ends line_nor2f

.subckt line_nor3 vdd vss a b c y
Npa m1 a vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ static decode, speed not needed
Npb m2 b m1 vdd pmos_lvt l=20n nfin=2 nf=1       $ static decode, speed not needed
Npc y c m2 vdd pmos_lvt l=20n nfin=2 nf=1        $ static decode, speed not needed
Nna y a vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Nnb y b vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Nnc y c vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
.ends line_nor3

.subckt line_nor4 vdd vss a b c d y
Npa m1 a vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ static decode, speed not needed
Npb m2 b m1 vdd pmos_lvt l=20n nfin=2 nf=1       $ static decode, speed not needed
Npc m3 c m2 vdd pmos_lvt l=20n nfin=2 nf=1       $ static decode, speed not needed
Npd y d m3 vdd pmos_lvt l=20n nfin=2 nf=1        $ static decode, speed not needed
Nna y a vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Nnb y b vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Nnc y c vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Nnd y d vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
.ends line_nor4

* y = !(a & b | c)
.subckt line_aoi21 vdd vss a b c y
Npa m a vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Npb m b vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Npc y c m vdd pmos_lvt l=20n nfin=2 nf=1         $ minimum fins
Nna y a n vss nmos_lvt l=20n nfin=2 nf=1         $ minimum fins
Nnb n b vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Nnc y c vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Cw_m m vss {cwire}
Cw_n n vss {cwire}
.ends line_aoi21

* y = !((a | b) & c)
.subckt line_oai21 vdd vss a b c y
Npa m a vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Npb y b m vdd pmos_lvt l=20n nfin=2 nf=1         $ minimum fins
Npc y c vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Nna y a n vss nmos_lvt l=20n nfin=2 nf=1         $ minimum fins
Nnb y b n vss nmos_lvt l=20n nfin=2 nf=1         $ minimum fins
Nnc n c vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Cw_m m vss {cwire}
Cw_n n vss {cwire}
.ends line_oai21

* Static latch, transparent while en is high
.subckt line_latch vdd vss d en enb q qb
Nnt d en a vss nmos_lvt l=20n nfin=2 nf=1        $ input gate, minimum fins
Npt d enb a vdd pmos_lvt l=20n nfin=2 nf=1       $ input gate, minimum fins
Npi qb a vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ minimum fins
Nni qb a vss vss nmos_lvt l=20n nfin=2 nf=1      $ minimum fins
Npo q qb vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ minimum fins
Nno q qb vss vss nmos_lvt l=20n nfin=2 nf=1      $ minimum fins
Nnf q enb a vss nmos_lvt l=20n nfin=1 nf=1       $ weak keeper, overridden by the input gate
Npf q en a vdd pmos_lvt l=20n nfin=1 nf=1        $ weak keeper, overridden by the input gate
Cw_a a vss {cwire}
.ends line_latch

* TSPC flip-flop, rising edge, q follows d
.subckt line_tspc vdd vss d ck q
Np1 n1 d vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ minimum fins
Np2 x ck n1 vdd pmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Nn1 x d vss vss nmos_lvt l=20n nfin=2 nf=1       $ minimum fins
Np3 y ck vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ precharge, minimum fins
Nn2 y x n2 vss nmos_lvt l=20n nfin=2 nf=1        $ minimum fins
Nn3 n2 ck vss vss nmos_lvt l=20n nfin=2 nf=1     $ minimum fins
Np4 qb y vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ minimum fins
Nn4 qb ck n3 vss nmos_lvt l=20n nfin=2 nf=1      $ minimum fins
Nn5 n3 y vss vss nmos_lvt l=20n nfin=2 nf=1      $ minimum fins
Np5 q qb vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ static output, holds q between edges
Nn6 q qb vss vss nmos_lvt l=20n nfin=2 nf=1      $ static output, holds q between edges
Cw_n1 n1 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_qb qb vss {cwire}
.ends line_tspc

* ==============================================================================
* Band segments
* ==============================================================================
* A segment is an nmos switch in series with its capacitor, so that an off
* segment loads the stage with the switch's own drain only. The clamp holds an
* off segment's node at vdd, because a floating node leaves the operating
* point singular and stops transients. Its drain adds to the segment's
* capacitance, and the segment values were tuned with it in place.

.subckt line_seg vdd vss y on c=0.1f
Ns y on m vss nmos_lvt l=20n nfin=1 nf=1         $ one fin, its channel is already a band step
Nc m on vdd vdd pmos_lvt l=20n nfin=1 nf=1       $ one fin, holds the node only
Cs m vss {c*cscale}
Cw_m m vss {cwire}
.ends line_seg

* Starved inverter, the delay element of the ring
.subckt line_cell vdd vss a y vbp vbn
Nps sp vbp vdd vdd pmos_lvt l=20n nfin=16 nf=1   $ starving source, half the bias diode
Npi y a sp vdd pmos_lvt l=20n nfin=4 nf=1        $ four fins, stays out of the starving source's way
Nni y a sn vss nmos_lvt l=20n nfin=4 nf=1        $ four fins, stays out of the starving source's way
Nns sn vbn vss vss nmos_lvt l=20n nfin=16 nf=1   $ starving sink, half the bias diode
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
.ends line_cell

* Segment k is on below code k and sets the step from band k - 1 to band k,
* 9.5% in frequency at vctrl 0.35 V and tt. Segments 9 to 15 sit on six, five
* or four stages, because an empty segment on all seven already adds more
* than their step.
.subckt line_stage4 vdd vss a y vbp vbn on1 on2 on3 on4 on5 on6 on7 on8 on9 on10
+ on11 on12 on13 on14 on15
xcell vdd vss a y vbp vbn line_cell
xs1  vdd vss y on1  line_seg c=0.224f
xs2  vdd vss y on2  line_seg c=0.187f
xs3  vdd vss y on3  line_seg c=0.153f
xs4  vdd vss y on4  line_seg c=0.121f
xs5  vdd vss y on5  line_seg c=0.093f
xs6  vdd vss y on6  line_seg c=0.067f
xs7  vdd vss y on7  line_seg c=0.045f
xs8  vdd vss y on8  line_seg c=0.025f
xs9  vdd vss y on9  line_seg c=0.045f
xs10 vdd vss y on10 line_seg c=0.027f
xs11 vdd vss y on11 line_seg c=0.050f
xs12 vdd vss y on12 line_seg c=0.033f
xs13 vdd vss y on13 line_seg c=0.078f
xs14 vdd vss y on14 line_seg c=0.066f
xs15 vdd vss y on15 line_seg c=0.062f
.ends line_stage4

.subckt line_stage5 vdd vss a y vbp vbn on1 on2 on3 on4 on5 on6 on7 on8 on9 on10
+ on11 on12
xcell vdd vss a y vbp vbn line_cell
xs1  vdd vss y on1  line_seg c=0.224f
xs2  vdd vss y on2  line_seg c=0.187f
xs3  vdd vss y on3  line_seg c=0.153f
xs4  vdd vss y on4  line_seg c=0.121f
xs5  vdd vss y on5  line_seg c=0.093f
xs6  vdd vss y on6  line_seg c=0.067f
xs7  vdd vss y on7  line_seg c=0.045f
xs8  vdd vss y on8  line_seg c=0.025f
xs9  vdd vss y on9  line_seg c=0.045f
xs10 vdd vss y on10 line_seg c=0.027f
xs11 vdd vss y on11 line_seg c=0.050f
xs12 vdd vss y on12 line_seg c=0.033f
.ends line_stage5

.subckt line_stage6 vdd vss a y vbp vbn on1 on2 on3 on4 on5 on6 on7 on8 on9 on10
xcell vdd vss a y vbp vbn line_cell
xs1  vdd vss y on1  line_seg c=0.224f
xs2  vdd vss y on2  line_seg c=0.187f
xs3  vdd vss y on3  line_seg c=0.153f
xs4  vdd vss y on4  line_seg c=0.121f
xs5  vdd vss y on5  line_seg c=0.093f
xs6  vdd vss y on6  line_seg c=0.067f
xs7  vdd vss y on7  line_seg c=0.045f
xs8  vdd vss y on8  line_seg c=0.025f
xs9  vdd vss y on9  line_seg c=0.045f
xs10 vdd vss y on10 line_seg c=0.027f
.ends line_stage6

.subckt line_stage7 vdd vss a y vbp vbn on1 on2 on3 on4 on5 on6 on7 on8
xcell vdd vss a y vbp vbn line_cell
xs1  vdd vss y on1  line_seg c=0.224f
xs2  vdd vss y on2  line_seg c=0.187f
xs3  vdd vss y on3  line_seg c=0.153f
xs4  vdd vss y on4  line_seg c=0.121f
xs5  vdd vss y on5  line_seg c=0.093f
xs6  vdd vss y on6  line_seg c=0.067f
xs7  vdd vss y on7  line_seg c=0.045f
xs8  vdd vss y on8  line_seg c=0.025f
.ends line_stage7

* Window replica stage. It carries the segments of stage 5, so that at the
* middle bands it is no heavier than the average line stage, and an extra
* segment on the low half of the codes, which holds the window's centre at
* band 0.
.subckt line_replica vdd vss a y vbp vbn on1 on2 on3 on4 on5 on6 on7 on8 on9
+ on10 on11 on12
xcell vdd vss a y vbp vbn line_cell
xs1   vdd vss y on1  line_seg c=0.224f
xs2   vdd vss y on2  line_seg c=0.187f
xs3   vdd vss y on3  line_seg c=0.153f
xs4   vdd vss y on4  line_seg c=0.121f
xs5   vdd vss y on5  line_seg c=0.093f
xs6   vdd vss y on6  line_seg c=0.067f
xs7   vdd vss y on7  line_seg c=0.045f
xs8   vdd vss y on8  line_seg c=0.025f
xs9   vdd vss y on9  line_seg c=0.045f
xs10  vdd vss y on10 line_seg c=0.027f
xs11  vdd vss y on11 line_seg c=0.050f
xs12  vdd vss y on12 line_seg c=0.033f
xslow vdd vss y on8  line_seg c=1.6f
.ends line_replica

* ==============================================================================
* Starving bias
* ==============================================================================
* The stage current is the sum of two like converters, vctrl over R and half
* of vdd over 1.47 R, so k_line is a ratio of like parts and the spread of
* thresholds, temperature and R leaves it. The vctrl share saturates at 0.55
* to 0.62 V, where the amplifier's output meets its tail, and that caps
* band 15 at vdd. An eighth of iline joins the stage current, so that extra
* current into iline still drives the ring faster at vdd.

.subckt line_conv vdd vss in tailg out res=10k
Nt   tail tailg vss vss nmos_lvt l=20n nfin=1 nf=1   $ 5 uA from the 20 uA input diode
Na   ga in tail vss nmos_lvt l=20n nfin=2 nf=1       $ pair in weak inversion, low input common mode
Nb   gb s tail vss nmos_lvt l=20n nfin=2 nf=1        $ matches its twin
Nla  ga gb vdd vdd pmos_lvt l=20n nfin=2 nf=1        $ mirror load, output side
Nlb  gb gb vdd vdd pmos_lvt l=20n nfin=2 nf=1        $ mirror load, diode side
Nsrc s ga vdd vdd pmos_lvt l=20n nfin=16 nf=1        $ forces in across R, wide for headroom at 0.40 V
Ncp  out ga vdd vdd pmos_lvt l=20n nfin=16 nf=1      $ equal copy into the stage diode
Rs   s vss {res*rscale}
Cc   ga vdd {4f*cscale}
Cw_tail tail vss {cwire}
Cw_ga ga vss {cwire}
Cw_gb gb vss {cwire}
Cw_s s vss {cwire}
.ends line_conv

* ---- Half of vdd ---------------------------------------------------------------

Rhtop vdd vhalf {100k*rscale}
Rhbot vhalf vss {100k*rscale}
Cw_vhalf vhalf vss {cwire}

* ---- Converters and the share of iline ---------------------------------------

Nil iline iline vss vss nmos_lvt l=20n nfin=4 nf=1    $ input diode, fixed by the bias block's output
xcv vdd vss vctrl iline vbn line_conv res=10k
xcf vdd vss vhalf iline vbn line_conv res=14.7k
Nis ishd iline vss vss nmos_lvt l=20n nfin=1 nf=1     $ a quarter of iline
Nid ishd ishd vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ diode of that quarter
Nic vbn ishd vdd vdd pmos_lvt l=20n nfin=1 nf=1       $ half of it, an eighth of iline
Cw_ishd ishd vss {cwire}

* ---- Stage diodes ------------------------------------------------------------

Nnd vbn vbn vss vss nmos_lvt l=20n nfin=32 nf=1       $ diode, twice each starving sink
Nnm vbp vbn vss vss nmos_lvt l=20n nfin=32 nf=1       $ copies the stage current to the pmos side
Npd vbp vbp vdd vdd pmos_lvt l=20n nfin=32 nf=1       $ diode, twice each starving source
Cw_vbp vbp vss {cwire}
Cw_vbn vbn vss {cwire}

* ==============================================================================
* Reference receiver and matched PFD reference
* ==============================================================================

xrcv1 vdd vss ref refb line_inv
xrcv2 vdd vss refb refr line_inv4
xrpd1 vdd vss refr vdd rpdb line_nand2
xrpd2 vdd vss rpdb refpd line_inv
Cw_refb refb vss {cwire}
Cw_refr refr vss {cwire}
Cw_rpdb rpdb vss {cwire}

* ==============================================================================
* Injection mux
* ==============================================================================
* inj is taken while win is low, so a change never cuts a window short. It is
* also taken while ld is high, because restart holds win and ld high together
* and the latch must not keep its power-up state then. In normal operation ld
* rises only as the window closes, so it never opens the latch inside one.
* While rst is high the latch follows inj, so with inj high the mux passes
* ref and the ring waits for each reference edge, and with inj low it passes
* lo and the ring runs free. The window taps play no part in this.
* Both mux inputs pass a three-input gate with the signal at the same place
* in the stack, so ref and lo see the same delay to clk.
* As win falls, the ref side turns off one gate before the line side turns
* on, so with ref and lo both high clk dropped for a gate delay (an 86 ps
* period at tt on a restart). The consensus term muxhold = !(ref & lo) holds
* clk high through the change. It is enabled by win delayed by two
* inverters, which outlasts the line side's turn-on, and is off outside the
* window, so the line's own edges never pass it.

xwinb vdd vss win winb line_inv
xinjen vdd vss win ldb injen line_nand2
xinjeb vdd vss injen injenb line_inv
xinjl vdd vss inj injen injenb injl injlb line_latch
xselb vdd vss win injl selb line_nand2
xmuxa vdd vss refr win injl muxa line_nand3f
xmuxb vdd vss lo selb vdd muxb line_nand3f
xwinh1 vdd vss win winhb line_inv
xwinh2 vdd vss winhb winhold line_inv
xmuxh vdd vss refr lo winhold muxhold line_nand3
xmuxo vdd vss muxa muxb muxhold clk line_mux_out
Cw_winb winb vss {cwire}
Cw_injen injen vss {cwire}
Cw_injenb injenb vss {cwire}
Cw_injl injl vss {cwire}
Cw_injlb injlb vss {cwire}
Cw_selb selb vss {cwire}
Cw_muxa muxa vss {cwire}
Cw_muxb muxb vss {cwire}
Cw_winhb winhb vss {cwire}
Cw_winhold winhold vss {cwire}
Cw_muxhold muxhold vss {cwire}

* ==============================================================================
* Delay line
* ==============================================================================

xst1 vdd vss clk s1 vbp vbn on1 on2 on3 on4 on5 on6 on7 b3b on9 on10 on11 on12
+ on13 on14 on15 line_stage4
xst2 vdd vss s1 s2 vbp vbn on1 on2 on3 on4 on5 on6 on7 b3b on9 on10 on11 on12
+ on13 on14 on15 line_stage4
xst3 vdd vss s2 s3 vbp vbn on1 on2 on3 on4 on5 on6 on7 b3b on9 on10 on11 on12
+ on13 on14 on15 line_stage4
xst4 vdd vss s3 s4 vbp vbn on1 on2 on3 on4 on5 on6 on7 b3b on9 on10 on11 on12
+ on13 on14 on15 line_stage4
xst5 vdd vss s4 s5 vbp vbn on1 on2 on3 on4 on5 on6 on7 b3b on9 on10 on11 on12
+ line_stage5
xst6 vdd vss s5 s6 vbp vbn on1 on2 on3 on4 on5 on6 on7 b3b on9 on10 line_stage6
xst7 vdd vss s6 lo vbp vbn on1 on2 on3 on4 on5 on6 on7 b3b line_stage7
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_lo lo vss {cwire}

* ==============================================================================
* Window tap, feedback gate and in-window sampler
* ==============================================================================
* Both edges of the tap pulse come from a replica of four line stages driven
* from s6, starved by vbp and vbn and loaded by the band segments, so the
* window follows the line's own edge and never waits for clk. The pulse is
* high while r2 and r4 are both low. It opens on r4's fall, which comes from
* s6's rise in the half period before the own edge, and closes on r2's rise,
* two stages after s6's fall. A reference that comes late or not at all is
* therefore clipped at the window's end, where the mux takes lo. The tap gate
* and the counter add a fixed delay that does not scale with the period, so
* the chain is cut at four stages, its first two carry lighter segments, and
* tap is driven by two inverters in parallel into the counter's clock net.
* fb is gated by win stretched by one slow inverter. A longer stretch caught
* the next own edge after a late reference, and the PFD took it for a new fb.
* hit is the sampler's bit and refseen, which samples refr as the window
* closes, so a window without a reference edge clears hit. The sampler's
* clock loads refpd, so a copy of it loads fb as well, and the PFD sees like
* edges on its two inputs.

xrb   vdd vss s6 rb line_inv
xr1   vdd vss rb r1 vbp vbn on1 on2 on3 on4 on5 on6 on7 b3b on9 on10 on11 on12
+ line_replica
xr2   vdd vss r1 r2 vbp vbn on1 on2 on3 on4 on5 on6 on7 b3b on9 on10 on11 on12
+ line_replica
xr3   vdd vss r2 r3 vbp vbn on1 on2 on3 on4 on5 on6 on7 b3b on9 on10 on11 on12
+ on13 on14 on15 line_stage4
xr4   vdd vss r3 r4 vbp vbn on1 on2 on3 on4 on5 on6 on7 b3b on9 on10 on11 on12
+ on13 on14 on15 line_stage4
xtapn vdd vss r2 r4 tapn line_nor2f
xtapb vdd vss tapn tapb line_inv4
xtapo1 vdd vss tapb tap line_inv4
xtapo2 vdd vss tapb tap line_inv4
xwd1  vdd vss win windb line_invw
xfbg  vdd vss winb windb fbgate line_nand2
xfbn  vdd vss lo fbgate fbn line_nand2
xfbo  vdd vss fbn fb line_inv
xhit  vdd vss win refpd hitq line_tspc
xfbld vdd vss win fb fbldq line_tspc
xseen vdd vss refr winb refseen line_tspc
xhitn vdd vss hitq refseen hitn line_nand2
xhito vdd vss hitn hit line_inv
Cw_rb      rb      vss {cwire}
Cw_r1      r1      vss {cwire}
Cw_r2      r2      vss {cwire}
Cw_r3      r3      vss {cwire}
Cw_r4      r4      vss {cwire}
Cw_tapn    tapn    vss {cwire}
Cw_tapb    tapb    vss {cwire}
Cw_fbn     fbn     vss {cwire}
Cw_windb   windb   vss {cwire}
Cd_windb   windb   vss {3f*cscale}
Cw_fbgate  fbgate  vss {cwire}
Cw_hitq    hitq    vss {cwire}
Cw_fbldq   fbldq   vss {cwire}
Cw_refseen refseen vss {cwire}
Cw_hitn    hitn    vss {cwire}

* ==============================================================================
* Band latches and segment decoder
* ==============================================================================
* on_k closes segment k while the code is below k, so code 0 is slowest.
* Segment 8 takes b3b straight from its latch.

xldb vdd vss ld ldb line_inv
xbl0 vdd vss band0 ld ldb b0 b0b line_latch
xbl1 vdd vss band1 ld ldb b1 b1b line_latch
xbl2 vdd vss band2 ld ldb b2 b2b line_latch
xbl3 vdd vss band3 ld ldb b3 b3b line_latch

xon2  vdd vss b3 b2 b1 on2 line_nor3
xon4  vdd vss b3 b2 on4 line_nor2
xon6  vdd vss b2 b1 b3 on6 line_aoi21
xon10 vdd vss b2 b1 b3 on10 line_oai21
xon12 vdd vss b3 b2 on12 line_nand2
xon14 vdd vss b3 b2 b1 on14 line_nand3
xt2   vdd vss on2 t2 line_inv
xt4   vdd vss on4 t4 line_inv
xt6   vdd vss on6 t6 line_inv
xt10  vdd vss on10 t10 line_inv
xt12  vdd vss on12 t12 line_inv
xt14  vdd vss on14 t14 line_inv
xon1  vdd vss b3 b2 b1 b0 on1 line_nor4
xon3  vdd vss t2 b0 t4 on3 line_aoi21
xon5  vdd vss t4 b0 t6 on5 line_aoi21
xon7  vdd vss t6 b0 b3 on7 line_aoi21
xon9  vdd vss b3 b0 t10 on9 line_aoi21
xon11 vdd vss t10 b0 t12 on11 line_aoi21
xon13 vdd vss t12 b0 t14 on13 line_aoi21
xon15 vdd vss b3 b2 b1 b0 on15 line_nand4
Cw_ldb ldb vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b0b b0b vss {cwire}
Cw_b1b b1b vss {cwire}
Cw_b2b b2b vss {cwire}
Cw_b3b b3b vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_on1 on1 vss {cwire}
Cw_on2 on2 vss {cwire}
Cw_on3 on3 vss {cwire}
Cw_on4 on4 vss {cwire}
Cw_on5 on5 vss {cwire}
Cw_on6 on6 vss {cwire}
Cw_on7 on7 vss {cwire}
Cw_on9 on9 vss {cwire}
Cw_on10 on10 vss {cwire}
Cw_on11 on11 vss {cwire}
Cw_on12 on12 vss {cwire}
Cw_on13 on13 vss {cwire}
Cw_on14 on14 vss {cwire}
Cw_on15 on15 vss {cwire}

.ends line
