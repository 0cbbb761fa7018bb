=====================
pelmdll design notes
=====================

1 Closing the first loop
========================

The loop was first closed at the typical corner with behavioural stand-ins
for the pump and the bias (``dev/standin_pump.sp``, ``dev/standin_bias.sp``)
and transistors for the other five blocks, whose first cuts were ready by
then. No behavioural stand-in was built for the line and counter, because
their timing sets the window and could only be judged on transistors. The
bias and then the pump were swapped for transistors, and the loop was run
again after each swap. With the transistor pump it does not lock yet
(Section 3). The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Run
     - Stand-ins
     - Result at tt, N = 18, band 11
   * - 1
     - pump, bias
     - Made with the deck of ``dev/loop_standin.sp`` before the script
       existed. After fix 2.7 the loop locked: the phase error went 80, 87,
       46, -19, -19, -7.6, -2.2 and -0.3 ps and settled at 0.8 ps. Static
       phase error 2.3 ps, deterministic jitter 2.3 ps, window 0.38 T wide
       and centred 0.016 T after the own edge.
   * - 2
     - pump
     - Locked within 5 ps by 53 ns, but the first window came 27 periods
       after release instead of 18, which showed failure 2.10.
   * - 3
     - none
     - The loop bench, ``benches/loop.sh``, which picks its own band. Not
       locked at any corner, because of failure 2.21.
   * - 4
     - none
     - The loop bench after failures 2.17 to 2.27, run by hand at tt and ss
       and in CI, with band 13. Locked at both: the errors at tt went 37.5, 27.9, 15.6,
       10.4, 5.9, 2.9 and 1.2 ps and settled at -0.9 ps, lock 20 ns. At ff
       the first operating point did not converge (2.23). Its figures are in
       the README.

2 Design failures
=================

Each failure met while closing the loop is listed with its cause and fix.

2.1 Band segments switched at the ground side
---------------------------------------------

The first segment put its capacitor on the stage output and its switch
between the capacitor and vss. An off segment then still loaded the stage
through the series wire capacitance of its middle node (0.15 fF), which came
to 30 to 70% of an on segment, and the band range collapsed. The switch now
sits between the stage output and the capacitor, so an off segment shows only
the drain of a one-fin switch.

2.2 One segment switch exceeds the top band step
------------------------------------------------

A fit of the ring period over codes showed that an on switch alone, with no
capacitor, adds about 21 ps to a 162 ps period, while the step between the
two fastest bands must be 15 ps. Segments 11 to 15 are therefore placed on
only six, five or four of the seven stages, and the measured steps came to
9 to 11% over all codes.

2.3 Operating point with floating segment nodes
-----------------------------------------------

With every segment off, the nodes behind the switches float, and ngspice's
operating point returned NaN. rshunt of 1e10 Ohm, about 35 pA at 0.35 V,
is the largest value that converged, and it was set in every deck that held
the line until the segment nodes were clamped (2.26).

2.4 Operating point of the whole ring
-------------------------------------

With the line, bias, PFD and buffer in one deck, gmin and source stepping
failed even with the ring's nodes set by .ic, although any three of the four
converged. The benches that hold the line now start from a power-up with
uic, with the ring's nodes set by .ic. The line reference settles within
1 ns of power-up.

2.5 Nested subcircuit names
---------------------------

The line and the counter each defined gates such as tspc with different
ports. ngspice does not keep nested subcircuit names local, so the later
definition replaced the earlier one. Every nested subcircuit now carries its
cell's prefix (``line_``, ``count_``).

2.6 Count not cleared during restart
------------------------------------

The half-rate count was clocked by q2, which restart holds low, so the count
kept its old state and the first window after release fell anywhere. While
rst is high the count is now clocked by ck through ``cks = q2 | (rst & ck)``,
and rst clears it.

2.7 Window closed before the line's own edge
--------------------------------------------

The window closes a fixed delay after the mux output rises. When ref was
early and the mux answered at the window's opening, the window closed 9 ps
after the own edge, fb became a runt, and the PFD paired each fb with the
previous reference edge. vctrl then ran to the supply. fb was first gated by
win stretched by about 80 ps. In the whole loop that stretch caught the
line's next own edge after a late reference, when the ring had waited for
ref and the window closed only after the injected edge, and the PFD took it
for a second fb in the same reference period. The stretch is now one slow
inverter on 3 fF.

2.8 Window centred late
-----------------------

The first tap, taken from s2, gave a window centred 20 ps (0.09 T) after the
own edge. The tap now starts at s1, the tap gate's stacked pull-up is doubled,
and win enters the mux in a three-input gate instead of a gate and an
inverter. The mux's line input passes a matching three-input gate, so ref and
lo see the same delay to the output.

2.9 Band changes inside one transient
-------------------------------------

The first line bench stepped the band code through one long transient per
vctrl, and runs stopped with 'timestep too small' at band changes, under
trap and gear alike, at different codes from run to run. The band changes
were the common factor. The bench now runs each band and vctrl as a
transient of its own from power-up.

2.10 Count not cleared from power-up
------------------------------------

After the fix of 2.6 the count still cleared only on a ck edge during rst,
and the ring in DLL mode gives at most one such edge per reference period.
From a power-up the TSPC outputs came up high, the count started from 15,
and the first window came 27 to 30 line periods after release instead of 18.
A second attempt clocked q2 and the count on the rising edge of rst, which
failed when q2 came up high and cks was already high. The /2 flop and the
four count flops now have a reset inside: while rst is high a pmos holds qb
high and an nmos cuts the pull-down, so q stays low whatever state the flop
powered up in, and the counter bench then puts the first window on the
18th edge. The loop still put its first window about 3 periods early with
this counter (Section 3), so the count was not the only fault.

2.11 Bench drivers with a bare inner node
-----------------------------------------

The inverter pairs that drive the benches' inputs had no capacitance on
their inner node, and runs stopped with 'timestep too small' at that node
when an ideal edge arrived. Every driver's inner node now carries the wire
load.

2.12 Constant-plot names in ngspice control
-------------------------------------------

A control variable made before the first run lives in ngspice's constant
plot and hides a later vector of the same name in another plot. The line
bench used band both as its loop variable and as a column of its table, and
wrdata then refused the table. The loop variable is now code.

2.13 Bias
---------

The beta multiplier of the bias first gave 82 uA instead of 20 uA, because
its core ran in moderate inversion and not in the weak inversion its 4 kOhm
resistor was sized for; a sweep over corners set the resistor to 11.7 kOhm.
A 50 kOhm, 0.2 pF filter inside the pump reference's loop put a pole near
its crossover and made icp overshoot by 50% at start-up; two 300 kOhm,
20 fF sections outside the loop replaced it. An off 16-fin pmos stack leaked
34 nA at ss 125 C in power-down; clamps on the stack midpoints cut this
below 1 pA. A pd-gated vmid divider let vmid drift by 25 to 60 mV, which its
0.36 us time constant carried into start-up, so the divider stays on in
power-down.

2.14 Pump
---------

The first booster tail carried no more than the two booster loads, so the
replica starved and x sat near the rail, with about 8 uA out; every bias
current is now a unit copy of icp from a 10-device stack, three units for a
tail and one for a load. An x reference built from a gate-voltage difference
put x 140 to 260 mV off; the replica's gate now sits on the rail, so x is the
difference of the replica's and booster's vgs. One-fin boosters left their
tail in triode at 125 C, with a booster gain of about 4 and 1.5 MOhm out;
longer, wider booster stacks and cascodes of 256 and 768 fins in weak
inversion keep 100 mV on the booster. A 25 uA dump follower could not take a
whole Icp, so dump sat near 0.65 V; its tail is now 54 uA. The first
mismatch draws gave about 2% sigma, set by 32 and 64-fin boosters and
160-fin loads; larger stacks brought it to 1.0 to 1.55%. Some draws left the
matrix singular at the models' thermal nodes; the pump bench sets rshunt and
a nodeset on 14 nodes, and pivtol was rejected because it gave wrong sweeps
that still converged.

2.15 PFD
--------

With coincident edges the classic 4-input NAND reset was about 2 ps slower
than with one late edge, because two stacked inputs switched at once; the
reset now comes from the buffered outputs through a mirrored NAND2, which
cut the gain error to 0.03 ps. upb lagged up by up to 3.4 ps until the pass
gate on up was cut to one fin and the inverter on upb raised to three. A
shared ref driver for five PFD inputs in the bench gave 6 ps of gain error,
so each input now has its own driver. The operating point of the PFD bench
failed at ff, and a supply ramp of 100 ps at the start of the run replaced
it.

2.16 Measurement code
---------------------

Tests that compared printed text broke where a value fell on a rounding
boundary; they now read each line as name = number and compare with a
tolerance. A test bug that skipped band pairs with only one band inside
2.5 to 4.5 GHz survived the first tests, and a case with the narrowest pair
across 4.5 GHz was added.

2.17 Start-up device gated by vmid
----------------------------------

The line reference's start-up device took its gate from vmid and conducted
whenever biasn sat more than a threshold below vmid. It leaked 0.5 nA at tt,
3.3 nA at ss and 30 nA at ff, 125 C and 0.665 V into the core, and with vmid
at the supply it carried 0.98 uA and raised iline by 50%. Its gate now sits
on a node that a 2 MOhm resistor lifts while the core is dead and a two-fin
copy of the core's nmos pulls to vss once the core carries current. The
start-up path now carries under 5 pA at every corner and at both crossings.

2.18 vmid pulled low by the filter capacitor at power-up
--------------------------------------------------------

With a supply ramp, the 6 pF filter capacitor of the pump reference started
at 0 V and charged from vmid through the precharge switches, which pulled
vmid from 0.350 to 0.318 V at tt. The divider restores vmid with a time
constant of about 0.45 us, and icp overshot to 26 uA. The capacitor is now
split between the rails, like the vmid bypass, so the regulated node follows
vdd/2 through a ramp.

2.19 Power-down currents read through diode loads
-------------------------------------------------

After a supply ramp the bias bench's diode loads discharge the charge that
the ramp coupled onto them, and the current falls roughly as 1/t, so the
power-down window read 0.29 nA instead of the block's 0.3 pA. The bench now
reads the output devices' own drain currents.

2.20 Averages past the end of a run
-----------------------------------

An ``avg`` measure over a window past the end of a run returns 0 without an
error. Only a ``when`` measure keeps its old value, so a sentinel cannot catch
a run that stopped early. The bias bench now checks that its transient
reached its stop time, as the loop bench already did.

2.21 Loop deck started vmid at the supply
-----------------------------------------

The loop deck ran under uic with an .ic of vdd/2 on vmid, the middle of a
10 pF divider from vdd. The supply itself started at 0 V, so its step carried
vmid to 0.70 V, the line reference's start-up device stayed on and the ring
ran 20% fast, which put the first injection 651 ps early. No loop deck now
sets an .ic on a node that a capacitor couples to a supply. The line decks
ramp the supply, and the loop run starts from an operating point (2.22).

2.22 Pump reference not settled at the close
--------------------------------------------

The pump reference takes 55 to 100 ns after pd falls to settle within 1%, and
the first loop closed 7 ns after power-up. The whole top level costs about
14 s of CPU a nanosecond at a 1 ps step even while the ring only follows ref,
and 5.7 s at a 5 ps step, so waiting for the bias in the loop run would
double its cost. The bias block now runs alone for 400 ns from a supply ramp,
with diodes as the pump's and the line's inputs, and its six slow nodes hold
the loop run's operating point. The loop run prints icp before the close and
over the settled span.

2.23 Operating point of the whole top level
-------------------------------------------

Newton, gmin stepping and source stepping failed on the whole top level from
a cold guess, and the failure went with the pump: without it, source stepping
converged. A first operating point with a 10 GOhm shunt on every node, 35 pA
at mid-rail, converges. Its node voltages are written out and serve only as
the nodesets of the loop run, which has no shunt and finds its own operating
point from them by source stepping. A nodeset taken with another vctrl than
the run's failed, so both runs take the same .ic lines.

At ff, -40 C, neither operating point converges, even with the shunt at
10 MOhm or 1 GOhm, with gmin raised, or under gear. The top level without
the line converges, and so does the line with the bias alone, while the line
with the bias and the counter, or with the bias, PFD, pump and loop
capacitor, does not. Holding the two TSPC nodes that float while their clock
rests (the hit sampler's and the counter's load flop's) did not help. The
cause is not found yet, so the loop bench gives no figure at ff.

2.24 Line table measured in other conditions than the loop
----------------------------------------------------------

With the first start repaired, the ring ran 1.15% faster after release than
the loop bench's own line table predicted at the same band and vctrl, so a
preset meant to give 45 ps gave a first error of -2 ps. The table was taken
with gear at a 2 ps step and with the counter held in reset. Trap at 1 ps
made the ring 0.44% faster, and a counting counter, whose flops load the tap
differently from flops held in reset, 0.7% more. The table is now taken with
the loop run's method and step and with the counter counting, and the ring's
first free-running period after release agrees with it within 0.1% at tt.

2.25 Runt on clk at restart
---------------------------

rst released together with the rising reference edge left a 36 ps runt on
clk. While win is high the mux passes ref, and win reaches the mux output
through one gate on the ref side and two on the line side, so a window that
closes while ref is still rising lets clk fall for a moment. rst now falls
50 ps after the reference edge, as a flop of the controller clocked by that
edge launches it, which puts the release after the ref edge has passed the
mux and before the line's answer. The mux itself still has this static
hazard whenever win falls on a rising ref.

2.26 Floating segment nodes
---------------------------

The node behind an off segment switch was held only by rshunt, which left
the operating point singular and stopped line transients on a time step too
small. Each segment now has a one-fin pmos from its node to vdd, gated by the
segment's own select, so an off segment's node sits at vdd and no line deck
needs rshunt.

The segment values already gave steps of 10.0 to 10.6% at tt against the
planned 9.5%, and the clamp's drain raised them to 10.9%, which left ss with
almost no overlap. Every segment capacitor was retuned at vctrl 0.35 V and
tt. Because an empty segment on all seven stages already adds more than the
steps from segment 9 upward, segments 9 and 10 now sit on six stages, 11 and
12 on five and 13 to 15 on four. The measured steps at tt are 9.46 to 9.54%.
At ss the fast bands' spans still fall to 8.9% against steps of 9.2 to 9.4%,
which is k_line's spread (DR-20), not the band plan.

2.27 inj latch kept its power-up state during restart
-----------------------------------------------------

The inj latch was transparent only while win was low, and rst holds win high,
so through a restart the latch kept whatever state it powered up in, and
with that state low the mux let the ring run free instead of passing ref.
The latch is now also transparent while ld is high, which rst holds too. In
operation ld rises only as a window closes, so a change of inj still cannot
cut a window short.

2.28 Line bench start state
---------------------------

The line bench set the ring's nodes by .ic under uic while its supply
started at 0 V and every source stepped at t = 0. The supply and the band
bits now ramp together over 150 ps from all-zero nodes with no .ic, and the
ring starts by itself.

2.29 Line transients stopping at ff
-----------------------------------

At ff, -40 C, about one line transient in eight stopped on a time step too
small at a counter clock edge with a 3 ps largest step, always at the same
row and time. The reported node changed when the deck was reordered, so the
whole solution failed at once rather than at one floating node. Shunts on
every node, rshunt of 1e12, gear, KLU, a tighter reltol and a smaller tstep
did not help, while a 2 ps largest step did. The line bench now runs at
2 ps, reruns a stopped transient with the step cut by a third at most twice,
and prints each stop. All 64 ff transients then ran. This may share its
cause with the loop bench's operating point at ff (2.23).

2.30 Retry counters lost in ngspice control
-------------------------------------------

A ``let`` made after a tran writes into the tran plot, which ``destroy all``
removes, so the line bench's reduced step was lost and its retry ran at the
same step. The counters are now made in the constant plot with ``const.``.

3 Known limitations
===================

The loop locks at tt and ss at N = 18 from the bench's start state. At ff
its first operating point does not converge (2.23), and N = 10 is not run.
At ss the first error after release is 19.3 ps, short of the 30 ps that the
lock run must start from, although the ring's free-running period agrees
with the line table within 0.01%.

The mux makes a short period on clk when rst is released while ref is high
(2.25): 86 ps at tt, none at ss. The window still closes on the mux output,
so a late reference holds the ring and hit cannot tell a late reference
outside the nominal window from one inside it. k_line still follows the
spread of thresholds and resistors. These are open items in
``signoff/pending``.

2.31 Shunt-free operating point at ff
-------------------------------------

At ff (-40 C) the whole top level has no shunt-free operating point that
ngspice finds, even from the converged solution with a 10 GOhm shunt, while
the shunted one converges from the same circuit's solution at -20 C. The
loop run now starts from the shunted solution at every corner, with every
node held by .ic while ngspice solves the devices' inner nodes, and runs
without a shunt. At ff it locked in 12 ns (single-bench run of commit
08306d0).

2.32 Mux consensus term
-----------------------

The runt on restart (2.25) came from the mux's static hazard. A consensus
gate !(ref & lo), enabled only by win delayed by two inverters, now holds
clk high while the mux changes sides. The shortest period after release at
tt is 223.8 ps. The added load made the ring 0.3 to 0.4% faster in the loop
than in its line table, so the preset error rose from 40 to 60 ps to keep
the first error above 30 ps. At ss the loop no longer locks within the 69 ns
run (last error -6.9 ps, window centre +0.11 T); the cause is not found yet.

2.33 Overclock after a short reference outage
---------------------------------------------

The logic bench failed its eight short-outage cases (reference stuck low for
1 to 8 periods at N = 18), with shortest periods of 124 to 127 ps against
175.1 ps (0.97 x 13T/16 of the 222.2 ps lock period). The model's trace of
the 4-period outage is listed below, one row a reference period from the
first missed edge, with the on-time of each PFD output in that period.

.. list-table::
   :header-rows: 1
   :widths: 10 16 9 9 6 12 38

   * - t (ns)
     - vctrl (V)
     - up (ns)
     - dn (ns)
     - hit
     - State
     - Note
   * - 0 to 12
     - 0.378 to 0.000
     - 0
     - 4.00
     - 1
     - RUN
     - no reference edge, dn held by the line's own edge
   * - 16
     - 0.000
     - 0.04
     - 2.24
     - 0
     - RUN
     - reference back, ring at 0.63 of its rate
   * - 24
     - 0.003 to 0.018
     - 0.28
     - 0.03
     - 0
     - RUN
     - the ring's own edge falls behind by 2 ns a period
   * - 28 to 32
     - 0.018 to 0.345
     - 2.4 to 3.3
     - 0.03
     - 0
     - RUN
     - up held for most of each period
   * - 36
     - 0.345 to 0.526
     - 3.16
     - 0.04
     - 0
     - RUN
     - lock flag cleared, shortest period 183 ps
   * - 40
     - 0.526 to 0.643
     - 2.29
     - 0.03
     - 0
     - OPEN
     - 158 ps
   * - 44
     - 0.643 to 0.393
     - 1.13
     - 0.04
     - 0
     - LOAD
     - 124 ps, then preset and restart

The watchdog never fired. With vctrl at vss the ring's tc period grew to
6.3 ns, so the quiet count reached 3 of its 8 tc periods before the
reference came back. The loop stayed closed, and the ungated PFD saw about
1.6 reference edges for each edge of the slow ring, so it held up for most
of every period. The phase that the clipped windows carry over kept up on
after vctrl had passed its lock point, so vctrl overshot to 0.64 V while the
early-clipped windows cut each period to 13/16 of an already short period.
Loss of lock opened the loop only 24 ns after the return, two samples of
synchroniser and four misses later, when the short periods had been made.

The tc domain now raises gap after one tc period without a reference edge
while lock is flagged. gap forces inj_en and pump_en low 14 ns after the
first missed edge. That is before the reference returns from an outage of 4
periods or more, and after shorter ones it comes while the slow ring's first
up pulses are still short. The ref domain takes the return as it takes the
end of a loss of reference: RECOVER, SETTLE, then a close with restart from
the preset. vctrl now stays at or below its lock value until the preset, and
the shortest period over the outage cases is 179.3 ps, made by the relock
from the preset as after a long loss. The logic bench case outage_gate (2
periods with the reference stuck high) checks the gate time, the absence of
pumping before the close and the status bits.

The detector needs each tc period in lock to hold exactly one change of the
reference count, so the count is sampled on tc's falling edge. The counter
cell's tc is high from about one line period before the Nth edge to about
one after it, while the model's tc rises at the Nth edge and falls half a
count later. With the model's tc shaped like the cell's for one run, all 43
cases passed as well.

2.34 Preset switch on during a supply ramp
------------------------------------------

The preset switch was an nmos gated by preset beside a pmos gated by its
complement. While the supply ramps with preset low, the pmos gate can rise
no higher than the supply, which stays below a charged vctrl for part of the
ramp, so the pmos conducted. In the bias bench, with the loop capacitor at
0.45 V through the 150 ps ramp, vctrl moved by -3.55 mV at tt, -3.58 mV at
ss and -3.02 mV at ff (commit b662d3d). The pmos and its inverter were
removed, and the nmos was widened from 24 to 48 fins, which brought the
shift to -0.60, -0.89 and -0.44 mV (commit 05a933e). The rest comes from
the bench's preset driver, whose output rises to about 0.29 V while the
supply is still below threshold (tt). With preset held at 0 V by a source,
vctrl moves by about 1 uV at tt.

The loopcap bench now also presets from 0.1 V above vmid, where the nmos has
its least gate drive. There the old switch took 8.32 ns at ss, more than the
two reference periods for which the controller holds preset on a ratio
change, and the 48-fin nmos takes 7.73 ns. Its off leakage at ss falls from
0.33 to 0.25 nA, while at tt and ff it doubles to 0.09 and 0.12 nA. Without
the pmos nothing cancels the channel charge of the nmos at the release, so
vctrl steps by -0.59 to -1.15 mV when preset falls, against -0.24 to
-0.51 mV before.

2.35 Floating vctrl nodes in the loopcap sweeps
-----------------------------------------------

A second preset instance in the loopcap bench left two loop capacitors held
only by off switches in the leakage sweep. At ff the operating point then
needed gmin and source stepping, and leak_na read 0.53 to 0.86 nA against
0.06 nA. Each transient instance's vctrl now has a
100 GOhm resistor to its start voltage, which carries under 1 pA, and the
sweep reads the same leakage as the bench with one instance.

2.36 PFD reset delay over corners
---------------------------------

The reset delay was a chain of seven full-swing gates, from the buffered
outputs through the reset NAND, two inverters, the enable gate and its
inverter to the output latches. It followed that logic from the slow hot
corner to the fast cold one, 47.3 ps at ss and 26.7 ps at ff against 30 to
40 ps, and no count of such gates fits both ends, because their ratio of
1.77 exceeds the 1.33 that the range allows.

Most of the delay now comes from the rise of one node whose pull-up is
starved by a 12-fin pmos with its gate 0.4 vdd below vdd, set by an 80 and
120 kOhm divider (3.5 uA). At 0.27 to 0.29 V of gate drive this device
carries more current at 125 C than at -40 C, so the starved share is
shorter at ss than at ff and offsets the rest of the loop. That rest was cut
to four fast gates: the mirrored NAND at 4 fins, the enable merged into one
NOR2 with 8-fin pull-downs, and 8-fin reset pmos in the output latches. Only
the assertion is starved, so the release is as fast as before. The pfd
bench then gave the figures below (single-bench runs of commit a154680), with
pump_en gating and the late-fb case as before.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - reset_ps, old chain
     - 34.9
     - 47.3
     - 26.7
   * - reset_ps, starved rise
     - 35.0
     - 36.8
     - 33.3
   * - gain_err_ps, starved rise
     - -0.20
     - -0.28
     - -0.11

The offset relies on temperature, so it works against the crossings. A deck
with the coincident case alone gave 75.2 ps at ss, -40 C and 27.1 ps at ff,
125 C (0.665 V), where the old chain gave 39.9 and 34.7 ps. A parallel
unstarved path that capped the delay brought ss at -40 C only to 58 ps and
shortened ff by 1.2 ps, so it was not kept.

2.37 Counter bench at an ideal 8 GHz clock
------------------------------------------

The counter bench clocked the counter from an ideal 8 GHz pulse and set .ic
on the ring's nodes under uic while its supply stepped from 0 V. At ss no
window came at all, although ss's own band 15 at vdd runs at 6.1 GHz, and at
ff the run stopped on a time step too small at a driver's inner node 3.6 ns
in. The bench now ramps the supply and every input from all-zero nodes over
150 ps with no .ic, and clocks the counter from the line's own tap at band
15 and vctrl at vdd. Extra current into iline drives the same ring faster,
so the bench can count above band 15.

2.38 Pump operating point without rshunt
----------------------------------------

With rshunt removed, the pump bench's first Newton solve fails at every
corner and ngspice's gmin stepping finds the operating point. At ff the
first gmin step reports a singular matrix at one device's thermal node,
which carries no conductance of its own because the models set shmod = 0,
and the stepping then completes. No circuit node floats. Without the
10 GOhm shunts, pump_mismatch moved from 0.0816 to 0.0823% at tt, 0.1393
to 0.1400% at ss and 0.1176 to 0.1190% at ff, and no margin moved by more
than 0.3 mV. The mismatch draws of note 2.14 have not been run without rshunt,
because the mismatch bench is not built yet.

2.39 Counter window lost at speed
---------------------------------

At ss, with the tap driven to 7.55 GHz by extra iline, the count still ran
(tc every ten taps at N = 10) but win never rose. en, which is z and q2,
must reach the window latch while ck is low, before the ck edge that opens
the window. q2's 2-fin output drove the clocks of the four count flops and
two gates, about 44 fins, and its slow edge delayed z and en past that ck
edge, so the latch saw en only after it had closed. In hand runs of the
counter bench the last level that divided at ss was 7.39 GHz against the
6.73 GHz required there. q2 now has a 6-fin output, and the same hand run
opened every window at 7.55 GHz. The count flops keep their 2-fin outputs,
because they run at half rate.

Hand runs of the counter bench at the crossings gave the figures below,
with every level divided at both ratios.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, -40 C, 0.665 V, passives 0.8
     - ff, 125 C, 0.665 V, passives 1.2
   * - Band 15 at vdd (f15_ghz)
     - 6.89 GHz
     - 6.85 GHz
   * - Required (required_ghz)
     - 7.58 GHz
     - 7.54 GHz
   * - Highest divided (fmax_div_ghz)
     - 8.77 GHz
     - 9.75 GHz

2.40 Static phase offset of the PFD and pump
--------------------------------------------

At ss the loop bench did not lock in 69 ns, and a 100 ns run of the same
deck did not lock either. Its phase error fell from 22 ps to -11.5 ps in two
cycles and then crept towards about -5 ps, so it never stayed within 5 ps
for eight cycles. A run with the mux of before its consensus term behaved
the same way, so the mux was not the cause.

A PFD and pump deck with vctrl held at the lock point, whose net charge over
one comparison was read at two input offsets, put the loop's zero at -2.7
ps at tt, -5.8 ps at ss and -1.5 ps at ff. The pump gave a net up charge with
equal up and down pulses from ideal drivers, and the charge grew with the
size of either output switch, but dummy switches with complementary gates
did not remove it. With dump held by an ideal source it fell from 0.107 fC
to -0.027 fC at tt. The dump follower cannot hold dump through a 40 ps
pulse, and the steered sources carry dump's error into vctrl at each
switch.

A 0.3 pF reservoir on dump (Cdump) holds it within about 5 mV through a
pulse. The offset bench (benches/offset.sp) now gives the zero at each
corner, from copies of the PFD and pump at 0 and -5 ps.

.. list-table::
   :header-rows: 1

   * - Offset bench, ps
     - tt
     - ss
     - ff
   * - before, without Cdump
     - -2.70
     - -5.82
     - -1.48
   * - Cdump, PFD of before its reset change
     - -0.30
     - -1.03
     - -0.04
   * - Cdump and the PFD of design notes 2.36
     - +1.41
     - +0.69
     - +1.89

The first row comes from the same two copies run by hand with the cells of
commit 43621fc, the second from the offset bench at commit fcd3bd9 and the
third from the offset bench at commit 3d0dff6, both by signoff sim.

2.41 Line table steps in the model bench
----------------------------------------

The model bench first sized the largest step of each line transient as a
fiftieth of the band's shortest period, 16 ps at band 0. That run stopped at
tt on a time step too small in the supply ramp, at the inner node of a
static pin driver, and so did runs at 8 ps. With the drivers replaced by
ideal sources the stop moved to the line's bias nodes (vbp, iline).
Trapezoidal damping (xmu 0.4) did not help, and a step held to 4 ps over the
first 0.8 ns only moved the stop to just after that time. 4 ps ran at tt
and ss, while at ff every band stopped at 4 ps and ran at 2.7 ps. The bench
now caps the step at 4 ps, reruns a stopped band with the step cut by a
third, at most twice, and keeps the cut step for the later bands. The
bench then took 1,292, 1,269 and 2,031 CPU seconds at tt, ss and ff, almost
all of it in the line table, against the 15 minutes planned for it.

2.42 Loop bandwidth outside 10 to 20 MHz
----------------------------------------

The model bench gives the bandwidths below at each ratio's searched band,
against 10 to 20 MHz.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Corner
     - N = 10
     - N = 12
     - N = 14
     - N = 16
     - N = 18
   * - tt
     - 21.5 MHz
     - 20.3 MHz
     - 20.0 MHz
     - 18.3 MHz
     - 17.0 MHz
   * - ss
     - 11.2 MHz
     - 10.5 MHz
     - 10.2 MHz
     - 9.1 MHz
     - 9.0 MHz
   * - ff
     - 31.4 MHz
     - 30.2 MHz
     - 29.5 MHz
     - 26.9 MHz
     - 26.9 MHz

The pump and the loop capacitor behave as planned. Both pump sides agree
within 0.1% at 0.35 V, and T_ref Icp / C_loop is 0.233 at tt, 0.218 at ss
and 0.243 at ff, where the switched-capacitor reference makes it nearly
constant. The spread therefore comes from the line alone. The gains give
k_line = 1.49 to 1.79 /V at tt, 0.93 to 1.13 /V at ss and 2.02 to 2.24 /V
at ff at the lock points, against 1.3 /V within 15%, and k_line is highest
in the slow bands. The fixed share of the stage current is still a
beta-multiplier copy and not a replica of the vctrl converter (design
review, finding DR-20), and that replica is the fix. The model's checks and
the limits stay as they are.

2.43 Line table of the loop bench at N = 10
-------------------------------------------

The loop bench's first run at N = 10 at ss stopped at its band pick, because
band 6 read 0 Hz at 0.30 V, and the CI run of commit 7cf442e stopped the
same way at ff on band 7. Each level of the table's transient must hold the
first rising edge after the start of its window and the edges that follow
it, so the window must be longer than one period more than it measures. The
1.15 ns window fitted no ring below about 2.6 GHz. A failed measure also
kept the value of the level before, and the failed pick went unnoticed
because the ratio's steps ran as one && list, in which bash does not stop on
an error. Each level now holds for 2.4 ns with a 1.6 ns window and two
periods, which reads bands down to 1.9 GHz, each level clears its measures
first and requires both edges inside its window, and the steps of a ratio
run as separate commands.

2.44 Loop at ss without its lock
--------------------------------

With the offset of 2.40 removed the loop at ss and N = 18 settled towards
-0.8 ps, but its errors stayed within 5 ps only from 49 ns, 44 ns after the
first injection, so the bench needs eight more reference cycles after that
to show lock. The 69 ns run was too short for it, and the run now stops at
85 ns. The errors of that run (signoff sim at ss, N = 18 alone, 100 ns, the
cells of commit 3d0dff6 with the counter of commit 1749336) were 34.9, 54.4, 62.6, 58.2, 42.1, 16.7, -8.7,
-10.3, -8.3, -6.6, -5.2 and -4.2 ps at the first twelve injections, and its
static phase error 1.82 ps.

2.45 Loop at N = 10 at tt
-------------------------

In the CI run of commit 7cf442e the loop at N = 10 locked at ss (28 ns, static
phase error 4.64 ps, deterministic jitter 4.75 ps) but not at tt. At tt its
first free-running period after the release was 20.9% short of the line
table's, the shortest period between the release and the first injection
was 88.6 ps, a runt, and the window measured 3.7 T wide. vctrl then ran to
vdd and the error stayed at -1384 ps. The runt at the release is the open
item restart_runt. That it upsets the counter's first count is likely but
was not read from the run, whose saved vectors do not include the counter.
In the CI run of commit 16589a2, whose line table reads the bands over
longer windows (design notes, 2.43), the preset at N = 10 and tt came out at
0.3286 V against 0.3257 V. There was no runt, the shortest period before the
first injection was 405.1 ps, and the loop locked in 16 ns with a static
phase error of 3.79 ps. The restart therefore still depends on the start
state, and no fix has been tried yet.

2.46 Model against the transistor loop from its start
------------------------------------------------------

The first comparison of the model with the transistor loop took the loop
run's own start, a preset vctrl released on a reference edge, as the step.
pelmodel's frequency step from the same first error, with the model bench's
tables of the CI run of commit 16589a2, differed from the transistor errors
of that run by 17% of the first error at tt and N = 18, 27% at tt and
N = 10, and 116% at ss and N = 18. Started from the same vctrl instead, the
model's first error was 70 to 94 ps where the transistors gave 35 to 67 ps.
Two things that the model leaves out set the loop's first cycles. The
ring's first periods after the release differ from its settled periods
(restart_runt), and the line alone, as the model's table measures it, runs
about 1% away from the line in the whole top level, which is 40 ps over 18
periods. A step from the release therefore measures the restart more than
the loop. The loop bench now moves the reference 30 ps early at 89 ns at
N = 18, after lock, runs ten more cycles, and compares the response with
the model's phase step from lock, which needs neither the start nor the
absolute lock point.
In the signoff sim run at tt (commit 4ed99b0 with this bench) the two
responses differed by at most 0.58 ps, 1.9% of the step, and the second
errors gave a loop gain of 0.367 on transistors against the model's 0.343.

2.47 Model against the transistor loop at ss
--------------------------------------------

In the signoff sim run at ss of commit dd5c32e the loop's response to the
30 ps phase step differed from the model's by 11.8 ps at the second cycle,
39.4% of the step, while the cycles after it agreed within 2.5 ps. The
transistors' second error was +6.0 ps where the model gave -5.8 ps, so the
first injection after the step took out only about 21 ps of the 30 ps.
The window at ss is centred 0.098 T, 21.8 ps, after the own edge and is
0.389 T wide, so it opens about 21 ps before the own edge, and a reference
30 ps early is clipped at the opening. The model's window is centred on the
own edge and takes the whole step. At tt (centre 0.030 T) and ff
(-0.014 T) the step falls inside the window and the two agree within 2%.
The remedy is the window of DR-19, timed from line taps and centred at
every corner, or a model window placed where the line puts it. Neither is
built yet.

2.48 Starving bias from like converters
---------------------------------------

The line's stage current is now the sum of two like converters, each an
amplifier that forces its input across a resistor through a pmos source, with
an equal pmos copy into the stage diode. One takes vctrl across 10 kOhm, the
other half of vdd, from a local divider, across 14.7 kOhm. k_line is then
about 1/(vctrl + 0.34 vdd) times the share of the period that the stage
current sets, so the threshold, temperature and resistor spread that made
DR-20 leave it. The figures below are from signoff sim of the line bench at
commit 88ca3fe. The k_line columns give all 16 bands, as the bench prints
them, and the bands whose span meets 2.5 to 4.5 GHz.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 18 18 12 10

   * - Corner
     - fmin (GHz)
     - fmax (GHz)
     - Overlap (%)
     - k_line, all bands (/V)
     - k_line, in range (/V)
     - Band 15 at vdd (GHz)
     - CPU (s)
   * - tt
     - 1.342
     - 5.718
     - 32.76
     - 1.179 to 1.554
     - 1.278 to 1.465
     - 7.330
     - 797
   * - ss
     - 1.090
     - 4.955
     - 20.83
     - 1.050 to 1.479
     - 1.050 to 1.327
     - 6.096
     - 790
   * - ff
     - 1.652
     - 6.548
     - 43.32
     - 1.284 to 1.611
     - 1.405 to 1.565
     - 8.657
     - 835

The first cut followed attempt 2 on band_overlap, with equal pmos limiters above
each 4-fin source and its copy and a third converter, half of vdd across
7.14 kOhm plus half of iline, setting the limiters' gate. In a DC deck of the
bias alone the vctrl share reached only 34.1 uA at 0.40 V and tt against
40 uA, and 24.6 uA against 33.3 uA at ss. vctrl across R leaves vdd - vctrl,
0.265 V at ss, for the limiter and the source together, and the amplifier's
output cannot fall below its tail. Sources and limiters of 16 and then 32
fins moved the knee only to 0.45 to 0.50 V, still set by the headroom and not
by the third converter, which drew 48 uA to no purpose. The limiters and the
third converter were therefore removed. A 16-fin source alone stays within
1% of vctrl/R up to 0.40 V at every corner, and it saturates by itself at an
equivalent of 0.55 V at ss, 0.59 V at tt and 0.62 V at ff, which is the cap
on band 15 at vdd.

Without the limiters the counter bench's extra current into iline reached
only the amplifiers' tails and no longer drove the ring faster. An eighth of
iline, 2.5 uA of about 61 uA at tt and 0.35 V, now joins the stage current.
The counter bench (signoff sim at 88ca3fe) divided every level at N = 18
and 10, up to the figures below.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Band 15 at vdd (GHz)
     - Highest divided (GHz)
     - Ratio
     - CPU (s)
   * - tt
     - 7.321
     - 8.854
     - 1.209
     - 878
   * - ss
     - 6.092
     - 6.864
     - 1.127
     - 1,015
   * - ff
     - 8.635
     - 10.925
     - 1.265
     - 788

At ss 200 uA of extra iline raises the ring by only 12.7%, so the bench
shows the 1.1 times that the counter must divide with 2.4% to spare.

The copy runs about 7% above its source at every corner, because its drain
sits at the stage diode's 0.28 V while the source's sits at vctrl. The
offset is alike at every corner and only scales the stage current.

The line bench ran 64 transients, each from power-up. It now runs one a
band, with vctrl stepped through its four levels and 0.25 ns of settling
after each step, which the converters need at ss, and prints cpu_s.

k_line still falls in the fast bands, most at ss (1.327 /V at band 8,
1.050 /V at band 15), because the mux and the unstarved part of each stage
take a larger share of a short period. The same band also reads about 7%
lower at ss and 6% higher at ff than at tt. Over the bands in range k_line
spans 1.050 to 1.565 /V, within 19.7% of 1.31 /V against the 15% aimed at.
The bias sets one current for every band, so it cannot take out a spread
that depends on the band.

The model bench on the same commit (signoff sim at each corner) gave the
loop gains and bandwidths below at each ratio's searched band.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 15 15

   * - Corner
     - bw_min (MHz), N, band, G
     - bw_max (MHz), N, band, G
     - Relock (ns)
     - Cold start (us)
   * - tt
     - 13.61, 16, 11, 0.290
     - 16.26, 10, 6, 0.335
     - 100
     - 1.934
   * - ss
     - 9.888, 16, 13, 0.220
     - 13.32, 10, 8, 0.284
     - 96
     - 1.930
   * - ff
     - 16.39, 16, 9, 0.338
     - 19.04, 10, 4, 0.380
     - 84
     - 1.922

bandwidth_low misses at ss by 1.1%. At N = 16 the band search there picks
band 13 with lock at 0.367 V, where k_line is lowest, both because the band
is fast and because k_line falls as vctrl rises. G spans 0.220 to 0.380 over
ratios and corners, a ratio of 1.73 against the 1.78 that 10 to 20 MHz
allows, so both rows can hold only with G close to the window's geometric
centre of 0.296. The present spread is centred on 0.289. Scaled from these
runs, a fixed share about 2.5% smaller (14.7 to about 15.7 kOhm) would give
about 10.2 MHz at ss and 19.7 MHz at ff, but the margin at each end stays
under 2% until the fall of k_line in the fast bands is reduced. The leakage
on vctrl is 0.016 to 0.101 nA, since vctrl now drives one 2-fin gate.

2.49 Window timed from a replica of the line
--------------------------------------------

The tap pulse was nor(s1b, clk), so the window closed only when the mux
output rose. A late reference held the ring, and a reference that stopped
low stopped the ring, the counter and tc (design review, findings DR-19 and
DR-30). Both edges of the tap pulse now come from a replica of four line
stages driven from s6 by a two-fin inverter, starved by vbp and vbn and
loaded by the band segments. The pulse is nor(r2, r4). It opens on r4's
fall, which follows s6's rise in the half period before the own edge, and
closes on r2's rise, two stages after s6's fall, so neither edge waits for
clk. At the window's end the mux takes lo, so a late or lost reference is
clipped there. hit is now the sampler's bit and a second flop that samples
refr as the window closes, so a window without a reference edge reads 0.
While rst is high the mux behaves as before: the inj latch follows inj, so
with inj high the mux passes ref and with inj low the ring runs free. The
failures met on the way are listed below. The hand runs were a deck of the
line, counter and loads as in the window bench, free-running at
vctrl 0.35 V and N = 18.

The fixed delay from the taps to win moved the centre with the band. The
present cells gave centres of -0.135 T, -0.058 T and +0.050 T at bands 0, 8
and 15 at tt, because the opening passed four gates after s1 and the
counter's two, and the close came 48 ps after clk at every band. The first
replica, four stage-4 copies behind a one-fin inverter with the old tap
gates, gave -0.021 T, +0.062 T and +0.059 T, with 39 to 51 ps from r4 to
win. The counter's two gates from ck to win are now 6 and 9 fins wide, the
tap's second inverter has 4 fins and its last one is doubled, and the nor's
pull-downs have 4 fins.

A replica of stage-4 copies was heavier than the line at the middle bands,
because segments 9 to 15, which are on at band 8, sit only on stages 1 to 4.
The centre at ss band 8 was +0.056 to +0.070 T. r1 and r2 now carry the
segments of stage 5, which gave +0.009 T there in a hand run. That moved
band 0 early (-0.054 T at ff with no further change), so r1 and r2 also
carry a 1.6 fF segment that is on for codes 0 to 7 only.

The load of the replica changed the ring's period. With the s1 tap inverter
and the tap gate's clk input removed and a one-fin inverter on s6, the ring
ran 0.6%, 1.0% and 2.0% fast at bands 0, 8 and 15 at tt. The replica's
input is now a two-fin inverter, the load that the s1 tap inverter was, and
the window bench's free runs give periods of 730.8, 357.1 and 191.5 ps
against 730.8, 356.3 and 191.3 ps for the present cells in the hand runs,
0.2% at most.

The first candidates had no wire load on the replica's nodes. With 0.15 fF
on rb and r1 to r4, r4's fall came 9 ps later at ss band 15, and the centre
there went from +0.047 T to +0.090 T in hand runs. The wider counter gates
and the doubled tap inverter took back 2 ps. ss band 15 still misses by
0.016 T, because the fixed delay of the tap gate and the counter is slowest
against the starved stages at ss.

The sampler holds its bit while refpd has no edges, so hit stayed 1 through
an outage. The second flop clears it at the first window without a
reference edge.

The window bench first placed its reference edges from a period read in a
free run, which was 0.5% longer than the ring's period in the injected run,
so each edge landed 0.09 T later than planned and the case at T/8 late was
clipped. The bench now reads the period from the first reference edge to
the first own edge of an injected run. The signoff tool also refuses a
measure that fails, so the count of fb edges no longer rests on one.

The figures below are from the signoff sim runs of the window bench at
commit e05a731. Width and centre are in T at vctrl 0.35 V. The offsets of
the reference edges from their own edges were +0.25 T for the clipped late
case, -0.39 to -0.42 T for the clipped early case, -0.05 to -0.07 T for the
centred case after it, and -0.12 T and +0.13 T for the early and late cases
inside.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - width at bands 0, 8, 15
     - 0.332, 0.336, 0.375
     - 0.330, 0.336, 0.374
     - 0.331, 0.337, 0.373
   * - centre at bands 0, 8, 15
     - -0.014, +0.007, +0.039
     - -0.003, +0.027, +0.078
     - -0.025, -0.009, +0.011
   * - late_clip, ps
     - 19.4
     - 25.4
     - 15.4
   * - fb edges a period, centred, early, late
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - hit_early, hit_inside, hit_late
     - 0, 1, 0
     - 0, 1, 0
     - 0, 1, 0
   * - outage_ring_ok, outage_tc_ok, outage_hit
     - 1, 1, 0
     - 1, 1, 0
     - 1, 1, 0
   * - cpu_s
     - 544
     - 558
     - 598

The line bench at tt on commit e05a731 gives 1.2408 to 5.6023 GHz with an
overlap of 42.0%, against 1.239 to 5.568 GHz and 40.5% in the CI run of
commit 1fb826d, so the band plan moved by 0.6% at most.

2.50 Restart with injection off
-------------------------------

The sequencer held inj_en low through LOAD, while restart held the counter.
In the line, restart holds win and ld high, so the inj latch was open and
took inj = 0, the mux passed the line's own edge, and the ring ran free
through the restart. The counter was then released at an arbitrary ring
phase, so the first own edge could fall anywhere in one output period. The
loop bench tied inj high and the model let the ring follow ref whenever
restart was held, so neither saw it.

inj_en is now high whenever restart is, from the falling edge after restart
rises, and falls on the rising edge that starts a search. The model's ring
follows ref during restart only while its inj latch is high, and runs free
and uncounted otherwise. The logic bench checks the rule at every output
change in three cases that together pass through every state, and the
model's known-answer tests hold a restarted ring with injection on to the
reference period and with it off to the line period (make test and the
logic bench run by hand at commit 8c01df2: 0 failures of 65 cases).

2.51 Starting point at tt with the window replica
-------------------------------------------------

With the window's replica stages in the line (2.49), the loop bench's
shunted starting point at tt and N = 18 stopped at its first time point,
with every node at NaN and ngspice naming xtop.xbias.run (whole CI run of
commit 2ec300e). The same deck run by hand converged at 15 C and at 35 C,
and at 25 C with the 35 C solution as nodesets, in 1.7 s. The loop bench now
solves a starting point that fails once more from the solution 10 C warmer,
as it already did at ff from -20 C (2.31), and says so on its error output.

2.52 Reset state of the controller
----------------------------------

The close rule (2.50) resets inj_en high, but the controller document still
gave it low in reset and the Icarus reset test counted a high inj_en as a
reset error, so the reset bench printed reset_value_errors = 1, a figure
that no row reads. The document and the test now give inj_en high in reset,
and the reset bench prints 0.

In the loop model the Verilated controller left every output at 0 until
the first reference edge. Verilator starts every flop at 0, so the reset
synchroniser's output was already low and asserting rst_n made no edge for
the flops behind it. pd was therefore low and the ring ran in band 0 for
the first 2 ns, which failed a close on a line table of one band. The
controller now takes two reference cycles with rst_n high before the model
asserts reset, so reset reaches every flop from the first instant. The
logic bench gives the same 0 failures of 65 cases before and after.

2.53 Line alone against the ring in the loop
--------------------------------------------

The model's line table is the line alone with its loads, fed with iline from
a source and vctrl from a source. In the loop at tt the ring runs faster
than that table at the same vctrl: the table's lock point in band 13 at
N = 18 is 0.3387 V, while the transistor loop locked at 0.330 V (CI run of
commit 6caa0a1). A hand run of the loop deck with the pump off and vctrl
held at the table's lock point gave a free-running period 1.04% shorter
than the table's in band 13 at N = 18, and 0.51% shorter in band 6 at
N = 10. Three such runs in band 6 at 0.3356, 0.3556 and 0.3756 V gave 409.9,
398.0 and 386.7 ps, a k_line of 1.457 /V against 1.40 to 1.47 /V in the
table, so the slope agrees and the scale does not. The cause is not found.
In the loop the line's current comes from the bias block's cascoded output
and vctrl sits on the loop capacitor, where the table has ideal sources.

A run started at the table's lock point would start 40 ps from lock at
N = 18, and the model's settling run would start from a first error 40 ps
off. The split run (now the loop bench, benches/loop.sh) therefore runs the ring in the
loop for 4.8 ns with the pump off from the table's lock point, scales the band's table by the ratio
of the free-running period to the table's, and takes the fitted table's
lock point as the start of its run from lock and as the model's line. In a
hand run at tt the fitted start gave a first error of 2.2 ps at N = 18 and
a free-running period within 0.03% of the reference over N at N = 10.

2.54 Largest step of the loop runs
----------------------------------

The loop runs took 23 CPU seconds a nanosecond at a largest step of 1 ps.
At 2 ps the run at N = 10 at tt stopped on a time step too small at
xtop.xbias.run, at 36.7 ns with trap and at 12.7 ns with gear. At 1.5 ps it
ran 40 ns at 16.4 s a nanosecond, and its phase errors from the second
injection on and its injected-period offsets agreed with those of the 1 ps
run within 0.03 ps (hand runs of the deck of commit 36950d2). At ff the
free-running run of the split run at N = 10 stopped at 1.5 ps near 4.6 ns,
with KLU or with abstol at 10 pA as well, and ran at 1.25 ps and at 1 ps.
The split run therefore tries 1.5, 1.25 and 1 ps in turn. KLU in place of
Sparse 1.3 saved 7% on the same deck, with mx crossings within 0.005 ps
over 8 ns, but in the free-running run it refused the starting point's .ic
on nodes that have no matrix element, and the ring never started, so KLU is
not taken.

2.55 Starting points of the run from lock
-----------------------------------------

The shunted starting point of the loop at N = 10 at tt, with vctrl at the
table's lock point of 0.3556 V, did not converge at 25 C, nor from the
solutions at 35 C and 45 C as nodesets, and converged from the solution at
15 C. The split run tried 10, 20 and 30 C warmer and 10 C cooler in turn,
and in a signoff sim run of the loop bench at tt (the split run of commit
963e4af run as the loop bench) the nominal try and the failed ones at 35 C
and 45 C took 213 s of one core's wall time before the try at 15 C. It now tries 10 C cooler first, then 10, 20
and 30 C warmer, and says on its error output which tries failed and which
served.

2.56 Time step too small at ff
------------------------------

In a signoff sim run of the split run as the loop bench at ff (commit
963e4af), the run from lock at N = 18 stopped on a time step too small at
xtop.xbias.run at 4.83 ns with a largest step of 1.5 ps and at 64.8 ns with
1.25 ps, and ran through at 1 ps. The run at 1.25 ps cost about 1,230 CPU
seconds before it stopped. Hand runs of the same deck at 1.5 ps stopped at
4.83 ns alike with rshunt at 1 TOhm, abstol at 100 pA, vntol at 10 uV,
itl4 at 50 and 100, trtol at 1 and 3, and Gear integration, at 4.89 ns with
cshunt at 10 aF and at 12.8 ns with xmu at 0.3. With 1 fF added on the run
net, the stop moved to pd, the gate of the inverter that drives it. In the
saved run up to the stop, the inner drain node of Nrunn, the inverter's off
device, alternates in sign from one step to the next by about 30 fV. Gear
integration stops at the same time, so that ringing alone does not explain
the stop, and its cause is not found.
The loop bench therefore falls back from 1.5 ps straight to 1 ps, and at
ff it runs over 45 CPU-minutes (bench_cpu). Note 2.72 gives the cause,
found later.

2.57 Leakage operating point at ff
----------------------------------

In the CI run of commit a238e20 the leakage deck of the loop bench at ff and
N = 10, with icp at 8.55789 uA from the run at 1 ps, gave NaN at every node
in the operating point at 0.35 V, and ngspice stopped, so the loop bench
failed at ff. The same deck with icp at 8.55792 uA, 8.558 uA or 8.56 uA
converged, and the points at 0.30 V and 0.40 V converged at every icp. A
reset before each point, gmin at 0.1 pS, abstol at 0.1 pA, itl1 at 500 or
reltol at 1e-4 left the NaN. vntol at 0.1 uV, ten times tighter than
ngspice's own, and noopiter each converged. With vntol at 0.1 uV the
leakage decks of that run's model bench at tt, ss and ff and of its loop
bench at tt and ss (both ratios) and at ff (N = 18) gave the currents of
the default within 0.12 pA and the same capacitances to six digits. The
deck now takes vntol at 0.1 uV.

2.58 Line bench start-up at the slow-cold crossing
--------------------------------------------------

The line bench took the first reading of each band 1 ns plus a fifth of the
hold after power-up. At ss, 0.665 V and -40 C the bias and the ring had not
started by then, bands 5 to 15 read 0 Hz at vctrl 0.30 V, and pelmeas
refused the table (design review, finding DR-46). Every reading now waits
for a measured criterion instead of a fixed time. After each change of band
or level the run stops at every expected rising edge of clk, and a reading
is taken once two successive periods, and the current of the line's input
diode (iline) averaged over each of them, agree within 0.2%. The reading is
the later period of that pair. A reading that has not settled after 40
stops raises an error, which voids the run, and its frequency stays 0 Hz.
The last two rising edges of the last reading are found again by meas, and
a difference of over 0.1 ps ends the bench. The two agreed within 0.005 ps
at tt and 0.0096 ps at the crossing (commit beb40dc), and with the falling
edge put in place of the rising one in a hand run the check read 680 ps.

The first run at the crossing (signoff sim of commit a857ca6) read bands 0
to 7 and then failed on band 8 at 0.30 V, which had not settled within 40
stops. With no period seen yet, the bench stopped every tenth of the guessed
period, so 40 stops covered only 1.8 ns of a start-up that takes about
3 ns there. Until two rising edges have been seen it now waits half the
guessed period between stops. The run of commit d7f6224 gave the figures
below. They agree with the hand run of the review with 15 ns of start-up
(1.13 to 5.00 GHz, at least 34.1% overlap at bands 14 and 15, band 4 at
1.651, 1.789 and 1.928 GHz against 1.650, 1.788 and 1.928 GHz here), so
the line meets row 1 at the crossing. Its first reading, band 0 at 0.30 V,
settled 4.75 ns after power-up, against 3.10 ns at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Figure
     - ss, 0.665 V, -40 C
   * - fmin (GHz)
     - 1.1317
   * - fmax (GHz)
     - 5.0002
   * - Overlap (%), bands 14 and 15
     - 34.17
   * - k_line, all bands (/V)
     - 1.244 to 1.616
   * - Span (%)
     - 13.27 to 17.57
   * - Band 15 at vdd (GHz)
     - 6.289
   * - CPU (s)
     - 679

2.59 CPU time of the line bench
-------------------------------

The line bench took 1,236, 1,184 and 1,271 CPU seconds at tt, ss and ff in
the CI run of commit 8f4b904. Its cost follows the number of time points:
about 21 ms a point, 88% of it in evaluating the devices (rusage of a run
of band 0), and at a largest step of 2 ps every band runs at that step. The
old bench ran 16 transients from power-up, 115 ns in all, of which each
band spent 1 ns starting, 0.25 ns after each step of vctrl and 2.6 periods
at each level for a single period read. The new bench runs one transient,
which starts once, steps the band at each level, and moves on as soon as a
reading has settled, about 2.3 periods a reading.

A larger step was tried first. At 5 ps and 10 ps a run of band 0 stopped
on a time step too small at xdb0.mid, at 2.2 ns and during the supply ramp,
and at 10 ps it stopped there with Gear integration and with trtol at 1 as
well. At 3 ps the runs went through, but band 15 at 0.30 V read a period of
196.5 to 196.7 ps, alternating from one period to the next, against
195.95 ps at 2 ps, and band 0 read 744.4 ps against 744.2 ps. A bench with
bands 0 to 7 at 3 ps in a transient of their own (commit cbb6f16) took
650 s at tt and 706 s at ss, no less than one transient at 2 ps, and at ff
its transient stopped on a time step too small at xdb0.mid at 15.5 ns,
which voids a signoff run. The step is therefore 2 ps for every band, as
before, and a stop ends the bench.

The signoff sim runs of commit d7f6224 gave the figures below, beside those
of the CI run of commit 8f4b904.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Corner
     - fmin (GHz), new and CI
     - fmax (GHz), new and CI
     - Overlap (%), new and CI
     - k_line (/V), new
     - CPU (s), new and CI
   * - tt
     - 1.3438, 1.3437
     - 5.7518, 5.7553
     - 34.32, 34.67
     - 1.200 to 1.558
     - 663, 1,236
   * - ss
     - 1.0920, 1.0920
     - 5.0052, 5.0030
     - 23.52, 23.24
     - 1.081 to 1.485
     - 653, 1,184
   * - ff
     - 1.6539, 1.6538
     - 6.5701, 6.5786
     - 42.69, 42.91
     - 1.303 to 1.612
     - 578, 1,271

fmin and fmax move by at most 0.13%, and the overlap by 1.0% of itself at
tt, 1.2% at ss and 0.5% at ff. The CPU time is 45% to 55% lower, but above
the 600 s aimed at for line and line2x at tt and ss. The same readings,
with only the edge check added, took 601 s at tt (commit beb40dc), 789 s
at ss and 629 s at ff (commit cf1e992), so the CPU time of one deck varies
by up to 20% from run to run on this shared machine.

The counter on tap loads the ring by its state. In a run of band 15 at
0.30 V at tt, one period in 18 was 1.3% long, and the periods after it
were about 0.1% long and came back over some ten periods. In band 13 the
periods before the counter's first count were 232.8 to 232.9 ps and those
after it 233.0 to 233.1 ps. A single period therefore depends on where it
falls in the count by up to 0.1%, which both benches read. Overlap
magnifies it, because it divides the shared part of two spans, about 5% of
the frequency, by the narrower span. The old bench read band 13 soon after
power-up, before the first count, and the new one reads it later: band 13
reads 0.03% lower at 0.30 V and 0.07% lower at 0.40 V, band 14 within
0.02%, so the overlap of bands 13 and 14 at tt moves from 34.67% to 34.32%.
A reading that averaged a whole count of 18 periods would remove this
spread at about eight times the cost.

2.60 Pump mismatch over the lock range
--------------------------------------

At ss and N = 18 the loop locked at vctrl = 0.2974 V, under the 0.30 V
where pump_mismatch is held (design review, finding DR-42). The band search
at vmid leaves lock within half a band step of vmid. A step is 9.5% of the
period at tt, and k_line is at least 1.05 /V over bands and corners (2.48),
so half a step is at most 45 mV of vctrl. The pump bench therefore also
prints the worst of abs(Iup - Idn) over their mean from vmid - 45 mV to
vmid + 45 mV (mismatch_lock_range_pct) and the two ends (lock_low_v and
lock_high_v). Both ends must be points of the 2.5 mV sweep, and with
current in both sides, or the bench ends with an error. The figure is
computed in the deck with the expression of deck_mismatch_pct, which
matches pelmeas's mismatch_pct at every corner, because pelmeas pump prints
a fixed set of figures. The search's resolution (1.6% at N = 10) is not in
the 45 mV and would widen the range to about 60 mV. The signoff sim runs of
commit d4d35d7 gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 22 12

   * - Corner
     - Lock range (V)
     - mismatch_lock_range_pct (%)
     - mismatch_pct, 0.30 to 0.40 V (%)
     - CPU (s)
   * - tt
     - 0.305 to 0.395
     - 0.078
     - 0.082
     - 2.9
   * - ss
     - 0.2875 to 0.3775
     - 0.163
     - 0.140
     - 2.6
   * - ff
     - 0.3225 to 0.4125
     - 0.097
     - 0.119
     - 5.3

2.61 Sources in the results table
---------------------------------

doc/results.sh labelled every row with the netlist column of the values
file, which is "schematic" for every command bench, so relock, cold start
and bandwidth read as schematic (design review, finding DR-43). The script
now takes each row's source from its own list: the line, pump and loop
transistor rows (spe, dj, power) are schematic, the model bench's rows and
the loop bench's lock and lock_start_error are model, and model_agreement
and model_gain are schematic and model. A row that is not in the list, or
a netlist other than the schematic, stops the script. It was run on a small
values file of its own and not on a sign-off run, so doc/results.md is
still the table of the CI run of commit 8f4b904.

2.62 Buffer delay read across the opening gate
----------------------------------------------

The buffer's gate opens two to three periods after power-up, so the tenth
rise of clk_out in the buffer bench belonged to the twelfth input edge, and
the delay read between the two tenth edges came out at 481 ps at tt. The
delay is now measured from the tenth input edge to the next clk_out edge.

2.63 Gate test window cut a clk_out edge
----------------------------------------

At ss a rise of clk_out crossed the start of the gate test's window at
3.2 ns, so the rises counted from the samples and those found by meas
differed by one, and one pulse could not be measured. The window now starts
at 14 periods plus 28 ps, which falls in a low phase of clk_out at every
corner and at both crossings.

2.64 The buffer bench's 9 GHz check printed nothing
---------------------------------------------------

Vectors made after the first transient belong to its plot and are gone
after the second, so the 9 GHz run found no supply level. It now reads its
own.

2.65 Gate without its latch
---------------------------

Two gates without the latch that is open while the clock is low were tried
in the buffer bench at tt by hand. The synchronised enable fed straight into
the NOR cut the first and last pulse of every burst (48 faults, shortest
high time 74.2 ps, shortest period 184.1 ps), and the raw enable with no
synchroniser gave 18 faults, a shortest high time of 20.1 ps and a shortest
period of 136.2 ps. The gate therefore has the latch, and the synchroniser
is clocked two inverters behind it, which leaves 11 to 20 ps of hold margin
at tt, ss, ff and both crossings (hand runs).

2.66 Line table CPU in the model bench
--------------------------------------

The model bench took 1,813 CPU seconds at tt in a signoff sim run of commit
fb7ce21, 1,759 s of them in the line table. Each line transient ran at its
largest step the whole way, so its CPU followed the simulated time. Each
level lasted 2.1 estimated periods of an estimate that band 0 took 1.3 to
1.7 times too long, there were 15 levels a band, and at tt band 0 stopped
at 4 ps, so every band ran at 2.667 ps after 150 s spent on the stopped
run. Each level now lasts 150 ps plus 1.6 estimated periods and is measured
over 1.5 periods from 150 ps plus 0.1 periods after its step, the line is
measured every 0.1 V below 0.2 V and only at vdd above 0.6 V (linear
interpolation across each dropped level stays within 1.7% at tt), a cut
step holds for the later bands only after a second stop, and the bias run
ends at 240 ns. In signoff sim runs of commit a521dd2 and 1fb5757 the bench
took 1,057 s at tt, 818 s at ss and 1,245 s at ff, with 44% fewer steps at
tt, and relock, cold start and the bandwidths moved by at most 4.5%
against the CI run of commit 8f4b904.

2.67 Line transients stop at 4 ps
---------------------------------

The band-0 line transient at tt stops at 34.83 ns with a largest step of
4 ps, reproducibly, with trouble at node xdband0.mid, the inner node of a
bench driver, and it stops at 0.161 ns with Gear integration at 8 ps.
Every stop in the model bench's runs at tt and ff names that node, whether
the band-0 pin is high or low, so the name may only be the first node that
ngspice checks. The cause is not found. The bench runs the band again with
its step cut by a fifth, at most three times.

2.68 The vctrl converter settles slowly below 0.15 V
----------------------------------------------------

After a step of vctrl from 0.35 V to 0.1 V the period of band 0 at tt creeps
from 1,014 ps to 1,107 ps over 10 ns, as the converter's source node falls
from 0.177 V to 0.098 V and its tail sits at 0.3 mV. A ring started at
0.15 V runs at 1,420 ps at every level down to 0 V, where the sweep down
from vdd reads 0.99 to 1.14 ns. The line table below 0.15 V therefore
depends on how long each level lasts, and the steady period at 0 V is about
25% longer than the table shows. Only acquisition and loss of reference
reach those levels.

2.69 A largest step of a fiftieth of the period was too coarse
--------------------------------------------------------------

Band 11 at tt ran 0.6% and 0.5% long at 0.40 V and 0.35 V with a 4 ps step
against a reference run at 1.33 ps, and 0.2 to 0.3% long at 2.667 ps. The
bandwidth comes from the slope between levels, so bw_min moved by -5.4%. The
largest step is now a 75th of the shortest estimated period, and bw_min
moves by -3.3%.

2.70 The period rings after each level's step
---------------------------------------------

After a step to 0.35 V the period of band 11 at tt runs 260.08, 260.61,
260.82, 260.47 and 260.15 ps and reaches 260.02 ps after about 3 ns, so a
reading over one and a half periods carries about 0.3%. That is the rest
of the -3.3% on bw_min at tt. A settling of 1 ns a level would cost about
half as much CPU again, so it is not taken.

2.71 Bias run step
------------------

At a 10 ps step the bias run stops at 1.03 ns at xbias.run, so it stays at
5 ps. The 300 ns runs cut at 240 ns gave the same icp, iline and start-up
time at tt, ss and ff, with a drift of at most 0.005% against the 0.1%
allowed, so the run ends at 240 ns.

2.72 Time step too small at ff, found
-------------------------------------

The stop of note 2.56 came as tc rose about 0.17 ns before the first
injection (4.833 ns at N = 18) at a largest step of 1.5 ps, and at 1 ps at
13.0 ns in the pump-off carry run. ngspice named xtop.xbias.run and
brefin#branch, but these are only the first unconverged unknowns in its
order. In the failed iterate the output of the loop bench's own input gate
on tc (tcb) stood at 10 V. The gates that stand for the controller's inputs
on tc and hit had bare outputs with no wire load. With cwire on both, every
run of the loop bench at ff ran at 1.5 ps (signoff sim run of commit
9b09867). With the kit's gate tunnelling turned off in both device types
the run also passed, with either type alone it did not. The bias cell is
not at fault.

2.73 Step into a loop still settling
------------------------------------

At N = 10 the release step of the run from lock (14 to 18 ps) has not died
out at the seventh injection, where the phase step now comes. Read about
the mean of injections 3 to 6, -e2/e1 was 0.516 at ff and 0.476 at ss,
where the step's own response gives 0.384 and 0.284. pelmeas fit therefore
takes the two errors before the step and fits the settled level's offset
together with G and c, gain_transistor is -e2/e1 of the step's own
response, and model_error_pct is read about the fitted level.

2.74 A largest step of 2 ps in the loop runs
--------------------------------------------

On the ff decks at N = 18 a largest step of 2 ps moved the carry from
0.0486 to 0.0592, the static phase error from 3.08 to 3.64 ps and the
jitter from 3.47 to 4.07 ps against 1.5 ps, so the loop runs stay at 1.5 ps.

2.75 Stage timer label
----------------------

The CPU of the loop bench's model-table stage printed as cpu_preset_s,
because table_leakage sets a variable name without local. The timer's own
variables now carry a prefix of their own.

2.76 Carry and the own edge's old phase
---------------------------------------

Starting the ring c times the error behind at an injection also moved the
own-edge event of the count that had just ended, which is timed on the old
phase, the new phase plus the offset of the injection. The offset is now
reduced by the new start phase, so only the next count is delayed.

2.77 Start error of a ratio change beyond half a band step
----------------------------------------------------------

SWITCH raises preset half a reference period into the last count at the
old ratio. The rest of that count runs at the preset level in the old band,
and beyond 3T/16 its edge is clipped, with the remainder carried into the
first count at the new ratio. On the synthetic table a change from 18 to 10
with the preset 5% slow starts at +347 ps and one from 10 to 18 at 5% fast
at -312 ps, not at 200 ps. This is how the circuit behaves, and the
model's known-answer test works the expected value out from the table.

2.78 The preset time constant moves a ratio change's first error
----------------------------------------------------------------

The first count at the new ratio starts about 2 ns after preset rises, so
with a preset time constant of 0.1 ns against 1 ps the first error of a
ratio change moved by up to 10 ps. The loop bench now gives the model the
time constant and the preset step that its own preset deck measures at the
corner, as the model bench does.

2.79 Line table of the searched bands alone
-------------------------------------------

The model bench took every band from 0 V to vdd, 1,117 to 1,372 CPU s of
its 1,176 to 1,426 s a corner (CI run of commit f03a83f), although the model
reads a band away from vdd/2 only where the loop runs in it. The table is
now taken in two passes. The first runs every band at vdd/2 alone, as the
loop bench's vmid_line does, and gave the same periods to the last printed
digit at tt. pelmodel bands runs the controller's cold-start search on that
table, and only the searched bands then get their rows from 0 V to vdd. A
search on the merged table must give the same bands. A band of one row
serves the search only, and pelmodel stops with an error naming the band on
a close, a ratio change or a bandwidth in it. The level is vdd/2 and not
the bias's vmid, because preset holds the model's vctrl at vdd/2.

The CPU of the line table and of the whole bench in signoff sim runs is
listed below, with the CI run of f03a83f beside it. The tt run is of commit
8a1972c and the ss and ff runs of 3e93e8f, which adds only tests to it.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - line_cpu_s, before and now
     - cpu_s, before and now
     - full bands
   * - tt
     - 1,207 and 426 (116 at vdd/2)
     - 1,270 and 481
     - 6, 8, 10, 11, 13
   * - ss
     - 1,118 and 422 (139 at vdd/2)
     - 1,176 and 477
     - 8, 10, 12, 13, 15
   * - ff
     - 1,372 and 567 (207 at vdd/2)
     - 1,426 and 629
     - 4, 6, 8, 9, 11

The searched bands, relock_ns, coldstart_us and clock_off_ns did not move
at any corner. At tt bw_min_mhz moved from 13.84 to 13.93 and bw_max_mhz
from 16.58 to 16.26 (gain at N = 10 from 0.341 to 0.335), and three ratio
changes into N = 12 and the cold start at N = 12 took one reference period
longer. At ss bw_max_mhz moved from 13.82 to 13.79 and every other figure
stayed within its rounding. At ff bw_min_mhz moved from 16.67 to 16.74 and
bw_max_mhz from 19.08 to 19.11, and three ratio changes into N = 10 took one
reference period less. The cause is the estimate that schedules each
band's run. Before, every band took the periods of the band below, and now
the first searched band takes the generic shape through its own period at
vdd/2, 30% longer, and each later one the shape of the searched band below
it, scaled and 10% longer. The level durations and the time step differ,
so single rows moved by up to 0.5%, within the 0.3% that a reading over one
and a half periods carries (note 2.70) and its neighbours'. Band 6 at tt
moved by +0.21% at 0.40 V against at most 0.03% at 0.35 and 0.45 V, and
k_line, the slope between rows 50 mV apart, fell by 2.9%. The bandwidth
figures are therefore known to about 2% whichever schedule is taken, which
matters at ff, where bw_max_mhz stands at 19.11 against the limit of 20 MHz.

2.80 Searched code read a cycle early
-------------------------------------

pelmodel bands first stopped at the first rising reference edge with
restart high after the search, and gave band 12 at N = 16 and 18 at tt
against the 11 and 13 of the controller's own close. restart leaves on the
rising edge and the codes on the falling edge after it, so the outputs
still held the last trial code. bands now stops at the second rising edge
with restart high, a cycle before restart is released and preset falls,
and the tests hold it to the rule's band at every ratio.

2.81 Stop time of the line bench rounded to six digits
------------------------------------------------------

The line bench stops its transient at the next expected edge and ends with
an error when the run has not reached that time. ngspice takes the stop
time through a substitution that keeps six digits, so beyond 100 ns the run
can stop up to 5e-6 of the intended time short of it, within one time step.
line2x at ss stopped this way at 102.31 ns (band 4 at vdd), although the
transient had not failed. The check now allows the rounding. No run of the
line bench at 0.15 fF reached the error, so its figures do not change.

2.82 First operating point of a drawn pump at ff
------------------------------------------------

In the mismatch run the first operating point of a pump sweep, at
vctrl = 0.25 V, failed at ff for some seeds after gmin stepping, source
stepping and the transient fallback, with singular matrices reported at
the dump follower and at the steering inputs. The failures met are listed
below, each with the first seed that showed it.

- An ideal source on icp at the seed's bias current and the deck's own
  nodesets: seed 23, at 8.50, 9.0 and 9.5 uA, but not at 8.3, 8.7 or 10 uA.
- The same source with the deck's nodes set from the seed's operating
  point at 0.35 V: seed 10, in the down sweep.
- The bias cell in the deck and the deck's own nodesets: seed 6.
- The bias cell in the deck and every node set from the up side's
  solution at 0.35 V: seed 1, in the down sweep.
- The same with each side's own solution at 0.35 V: seed 24.

A sweep from 0.45 V down reached 0.25 V, so the operating point exists and
only its search fails. Each seed now sweeps both sides from 0.35 V down to
0.25 V in a first deck, starting from the nominal cells' solution at
0.35 V, and the pump deck starts from nodesets of every node at 0.25 V,
each taking the side that up_on and dn_on select. No operating point of a
seed then needs gmin stepping, and the run costs 38 to 127 CPU s a corner.
The pump bench's own nodesets are as fragile at ff, which a change of the
pump can expose.

2.83 Bands of the line with doubled wire loads
----------------------------------------------

With 0.3 fF on each local net the steps between bands at 0.35 V grow from
8.6 to 9.4% to 9.2 to 12.1% at tt, and from 8.9 to 10.3% to 9.8 to 12.5%
at ss, while the spans change little (band 15 at ss 11.4% against 11.7%).
At ss bands 14 and 15 then overlap by 3.1%, and band 15 reaches 4.348 GHz
at 0.40 V, so band_overlap_wire2x and range_high_wire2x fail there (line2x,
commit ef521d5). At tt and ff the overlap is 13.1 and 25.1% against 34.3
and 42.7% at 0.15 fF (CI run of commit f03a83f). Each band segment's
switched node carries its own wire load beside a capacitor of 0.025 to
0.224 fF, so the doubled wire load adds 0.15 fF to every segment switched
on and nearly doubles the smallest ones, which set the steps of the fast
bands. The architecture asks for 15% at ss with doubled wire loads.
The line cell is not changed here, and the fix, steps sized with 0.3 fF
and more speed at band 15, stays open.

2.84 Pump current and up cascode margin in the mismatch run
-----------------------------------------------------------

The pump bench feeds icp from an ideal 10 uA at every corner, while the
bias gives f_ref Cref v(regulated), which follows cscale and vdd: 10.04,
11.25 and 8.51 uA at tt, ss and ff in the nominal run of pump_mc. At ss
the larger current takes the up cascode's margin over 4kT/q from 13.4 mV
to 7.3 mV, and over the 32 seeds down to -7.0 mV (seed 20), below zero in
7 seeds. The draws move x_up from its nominal 106.0 mV to 96.2 to
121.8 mV. The mismatch stays within 1.8% at ss. This is the case of
DR-25. The pump cell is not changed here, and more headroom
for the up cascode at ss stays open.

2.85 Doubled-wire and mismatch figures
--------------------------------------

The doubled-wire benches line2x and pump2x run the line and pump decks with
0.3 fF on each local net through ``benches/wire2x.sh``. pump_mc runs the pump
deck at 0.15 fF over seeds 1 to 32, with every device of the pump and bias
drawn by pelmeas draw (delvtrand of 10 mV over sqrt(nfin nf)) and the
bias cell at DC in place of the ideal icp. The figures below come from
signoff sim runs of line2x of commits fcbaeb6 (tt), ef521d5 (ss) and
d57107f (ff), and of pump2x and pump_mc of commit fbcac62, beside the line and pump benches
of the CI run of commit f03a83f at 0.15 fF. The command script was checked
against the deck bench with the pump alone: at 0.15 fF it gave a pump.dat
identical to the pump bench's at tt. The line was not run through it at
0.15 fF.

.. list-table::
   :header-rows: 1
   :widths: 25 12 13 12 13 12 13

   * - Figure, limit
     - tt, 0.15 fF
     - tt, 0.3 fF
     - ss, 0.15 fF
     - ss, 0.3 fF
     - ff, 0.15 fF
     - ff, 0.3 fF
   * - fmin (GHz), at most 2.5
     - 1.344
     - 0.960
     - 1.092
     - 0.778
     - 1.654
     - 1.190
   * - fmax (GHz), at least 4.5
     - 5.752
     - 5.087
     - 5.005
     - 4.348
     - 6.570
     - 5.917
   * - Overlap (%), at least 10
     - 34.31
     - 13.07
     - 23.5
     - 3.12
     - 42.7
     - 25.14
   * - k_line over the bands (/V)
     -
     - 1.158 to 1.586
     -
     - 1.034 to 1.511
     -
     - 1.263 to 1.643
   * - line2x CPU (s)
     -
     - 925
     -
     - 1,008
     -
     - 828

The pump's figures are DC sweeps, so the wire capacitors carry no current
and pump2x gives the same pump.dat as the pump bench at every corner:
mismatch 0.082, 0.140 and 0.119% at tt, ss and ff against the 4% limit, in
5.4, 2.5 and 4.1 CPU s.

The mismatch run gave the figures below. The mismatch is the worst of the
32 seeds over 0.30 to 0.40 V, and the signed mismatch is taken at 0.35 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - mismatch_pct, worst (seed), at most 4
     - 2.288 (30)
     - 1.781 (30)
     - 2.966 (12)
   * - Mean and sigma of the 32 (%)
     - 0.843, 0.602
     - 0.667, 0.453
     - 1.125, 0.765
   * - Signed mismatch at 0.35 V, mean and sigma (%)
     - -0.101, 1.005
     - -0.068, 0.748
     - -0.086, 1.325
   * - icp from the bias, nominal, mean and sigma (uA)
     - 10.04, 10.05, 0.234
     - 11.25, 11.24, 0.224
     - 8.51, 8.51, 0.254
   * - Nominal mismatch with the bias's icp (%)
     - 0.082
     - 0.121
     - 0.135
   * - Least cascode margin, up and down (mV)
     - 91.5, 80.1
     - -7.0, 12.1
     - 172.7, 130.3
   * - Least booster margin, up and down (mV)
     - 75.7, 28.1
     - 158.7, 54.5
     - 18.7, 11.9
   * - CPU (s)
     - 38
     - 39
     - 103

The signed sigma of 0.75 to 1.3% exceeds the 0.85% of the architecture's
budget at tt and ff, and the worst of 32 stays within 4% at every corner.

2.86 Settled cycles of the runs from lock
-----------------------------------------

With the pump on, the release step of the run from lock dies by about 0.5
a reference cycle at N = 18 and 0.65 at N = 10, far slower than the c^2 of
the pump-off run. In the split runs of the CI run of commit f03a83f the
offset of the injected period (the static phase error of one cycle) at
N = 10 read +1.07, -0.46, -1.53 and -2.23 ps over the cycles that end at
injections 3 to 6 at tt, and +1.81 to -2.69 ps at ss. Extrapolated from
those four, it settles near -3.6, -4.4 and -3.7 ps at tt, ss and ff, while
the cycles that end at injections 13 to 16 are still 0.1 to 0.6 ps above
their settled level after the step. The split run's spe_ps_n10 (2.38, 2.62
and 2.30 ps) is therefore the mean of cycles that have not settled, and at
ss the settled offset at N = 10 (about 4.4 ps) lies above the printed
worst of both ratios, 4.18 ps at N = 18.

The following table gives the mean offset that a run without the step
would read over two spans, projected from the same cycles.

.. list-table::
   :header-rows: 1

   * - Corner, ratio
     - Settled (ps)
     - Injections 3 to 10 (ps)
     - Injections 9 to 16 (ps)
   * - tt, N = 18
     - -3.95
     - -3.58
     - -3.94
   * - tt, N = 10
     - -3.56
     - -1.92
     - -3.43
   * - ss, N = 10
     - -4.42
     - -2.26
     - -4.25
   * - ff, N = 18
     - -3.09
     - -2.70
     - -3.09
   * - ff, N = 10
     - -3.67
     - -2.01
     - -3.52

The run at 0.3 fF (bench loop2x) therefore reads its eight settled cycles
over injections 9 to 16, not 3 to 10, and stops half a nanosecond after
injection 16. It prints the spread of the phase errors over those
injections (settled_spread_ps) and flags a spread over 0.5 ps. The split
run's own spans are unchanged, so its static phase error at N = 10 still
reads low.

2.87 A largest step of 2 ps in the loop runs at tt
--------------------------------------------------

The loop bench was run at tt with the largest steps 2, 1.5 and 1 ps (signoff
sim run of commit 4023e73, every run at 2 ps) and compared with the CI run
of commit f03a83f at 1.5 ps, whose decks are the same. The free-running
period rose by 0.085% at N = 18 (line_fit 0.99389 against 0.99305), so the
fitted lock point moved by 0.6 mV. The errors of the run from lock agreed
within 0.045 ps at N = 18, but at N = 10 the first two moved by 0.17 and
0.12 ps, the release step. The figures are compared below.

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps
     - 1.5 ps
   * - spe_ps (N = 18, N = 10)
     - 3.783, 2.378
     - 3.779, 2.381
   * - dj_pp_ps (N = 18, N = 10)
     - 5.577, 2.445
     - 5.565, 2.441
   * - model_gain_error_pct (N = 18, N = 10)
     - 12.09, 12.97
     - 10.86, 12.96
   * - model_error_pct (N = 18, N = 10)
     - 2.87, 3.10
     - 2.62, 3.22
   * - carry_bench (N = 18, N = 10)
     - 0.0812, -0.0217
     - 0.0816, -0.0218
   * - CPU of the runs from lock (s)
     - 979, 948
     - 1,221, 1,165
   * - CPU of the carry runs (s)
     - 338, 312
     - 422, 403
   * - cpu_s
     - 3,120
     - 3,829

The static phase error and the jitter agreed within 0.02 ps, but the first
errors at N = 10 and the model's gain error at N = 18 (1.2 points) did not
keep within 0.1 ps and 1 point, and on the ff decks of note 2.74 the
static phase error moved by 0.56 ps. The loop runs therefore stay at 1.5
ps. The bench stopping half a nanosecond after the last injection instead
of a whole one is kept, because no figure reads past it. Even at 2 ps the
bench took 3,120 CPU seconds, over the 2,700 allowed, and most of the gain
against the CI run was a lighter machine. The bench at 1.5 ps with that
stop (signoff sim run of commit 530c3d4 at tt) gave every error and figure
of the CI run unchanged and took 3,358 s, with 1,097 and 1,093 s in the
runs from lock and 326 and 317 s in the carry runs. Against it the 2 ps
runs from lock took 12% less CPU and the carry runs none less.

2.88 Cuts of the carry and free-running runs not taken
------------------------------------------------------

A phase step at the third injection instead of the fourth would save about
a fifth of the carry run. The pump-off errors do not settle by c^2 alone,
though: from the second to the third injection they moved by -0.10, +1.23,
-0.28, +0.33, -0.13 and +0.87 ps (tt, ss and ff, N = 18 and 10 in turn,
CI run of commit f03a83f), against the 0.4 ps that a carry of 0.02 to 0.04
leaves of the release step. With the step one injection earlier, the base
would carry up to 1.2 ps of this settling, a carry error of 0.06 against
carries of -0.02 to 0.08, so the step stays at the fourth injection.

The free-running fit cannot come from the carry run, because the carry run
starts at the fitted lock point. Started at the table's lock point instead,
the ring runs 0.4 to 0.7% fast (line_fit 0.9930 to 0.9962), so the pump-off
error drifts 15 to 28 ps a reference cycle, and the 20 ps step then leaves
the window's early side, 34 ps before the own edge at N = 18.

2.89 The loop at 0.3 fF wire load
---------------------------------

Bench loop2x runs the split run's runs from lock with cwire at 0.3 fF
(``bash benches/loop.sh wire2x``), with its own bias run, line at vdd/2,
controller's close, band table, starting point and free-running fit. It
has no step, no carry run, no model and no ratio change. Its figures at tt
(signoff sim run of commit c014dc4) and ff (commit 3663551, whose second
run at N = 18 is the same as c014dc4's) are given below beside the split
run's of the CI run of commit f03a83f. Both ratios read eight cycles over
injections 9 to 16, where the split run reads injections 3 to 6 and 13 to
16 around its step (note 2.86), so part of each move comes from the span.

.. list-table::
   :header-rows: 1

   * - Figure (N = 18, N = 10)
     - tt, 0.15 fF
     - tt, 0.3 fF
     - ff, 0.15 fF
     - ff, 0.3 fF
   * - Searched band
     - 13, 6
     - 14, 9
     - 11, 4
     - 13, 7
   * - Fitted lock point (V)
     - 0.3310, 0.3518
     - 0.3762, 0.3471
     - 0.3509, 0.3506
     - 0.3403, 0.3689
   * - spe_ps
     - 3.78, 2.38
     - 2.76, 3.26
     - 3.07, 2.30
     - 2.14, 2.44
   * - dj_pp_ps
     - 5.56, 2.44
     - 4.52, 3.31
     - 3.46, 2.36
     - 2.57, 2.48
   * - Window width (T)
     - 0.355, 0.339
     - 0.364, 0.333
     - 0.345, 0.339
     - 0.352, 0.335
   * - Window centre (T)
     - 0.023, 0.048
     - 0.040, 0.009
     - 0.007, 0.018
     - 0.010, 0.039
   * - cpu_s
     - 3,829
     - 2,932
     - 4,222
     - 3,803

The worst static phase error moved from 3.78 to 3.26 ps at tt (margin to
5 ps from 1.22 to 1.74 ps) and from 3.07 to 2.44 ps at ff (1.93 to 2.56
ps). The worst jitter moved from 5.56 to 4.52 ps at tt (margin to 8 ps
from 2.44 to 3.48 ps) and from 3.46 to 2.57 ps at ff (4.54 to 5.43 ps). At
ss the bench gives no figure (note 2.90). The cpu_s at ff holds 795 s of
the first run at N = 18 described below, and without it comes to about
3,000 s.

The line at vdd/2 is 12.9% slower in band 15 and 39.8% slower in band 0
at tt with the doubled load, so both ratios search one to three bands
higher. At N = 18 the release step was 3.4 ps and the errors of injections
3 to 16 kept within 0.05 ps, and injections 3 to 10 read spe and dj within
0.02 ps of injections 9 to 16 on the same run. At N = 10 the release step
was 16.1 ps and the offset of the injected period went from +3.34 ps at
injection 3 to -3.38 ps at 16, so injections 9 to 16 read 0.12 ps below
the last ones and injections 3 to 10 would have read 2.2 ps low. At ff the
mean over injections 9 to 16 lay 0.02 ps (N = 18) and 0.11 ps (N = 10)
below the last offset.

A run at N = 18 that stopped after injection 10, and ran again to
injection 16 only where the errors of injections 3 to 10 spread by more
than 0.1 ps, was tried to save about 400 CPU seconds a corner (commit
3663551). At ff the errors at N = 18 went from -2.85 ps at injection 3 to
-0.62 ps at 10, a spread of 2.2 ps, so the second run followed and the
first cost 795 s for nothing. Read over injections 3 to 10, that run gave
a static phase error of 1.46 ps. Both ratios therefore run to injection
16 and read injections 9 to 16.

2.90 No band for N = 18 at ss with 0.3 fF
-----------------------------------------

At ss with the doubled wire load the controller's close at N = 18 searched
bands 8, 12, 14 and 15 and raised error at 1,605 ns, so bench loop2x
stopped without figures (signoff sim run of commit c014dc4). Band 15 of
the line alone at vdd/2 (0.3325 V) runs at 247.0 ps against the 222.2 ps
of 4.5 GHz, 14.8% slower than the 215.2 ps it has at 0.15 fF, which
leaves the band plan 3.2% of margin there. At N = 10 the search found
band 11 (385.4 ps at vdd/2 against 400 ps). The wire load is a large share
of every stage's load, most of all in the slow bands, so the fast end of
the line needs about 11% more speed at vdd/2 for the controller to find a
band at ss with 0.3 fF, for example from stronger unstarved drive or fewer
stages in the top bands. A search that accepts the top band when the
band's table reaches the target above vdd/2 would instead lock about 0.08 V
above vdd/2 by a k_line of 1.3 /V (an estimate, near 0.41 V), above the
0.30 to 0.40 V where the pump's mismatch is held. The rows
static_phase_error_wire2x and deterministic_jitter_wire2x fail at ss until
then.

2.91 The counter's load hides the kicks of the impulse-sensitivity run
------------------------------------------------------------------------

The first kick run loaded the line as the line table does, with the counter
on tap. At ss in band 15 two periods in every 18 came out 1.5 and 2.1 ps
long, the counter's state-dependent load on the window taps, while a kick of
20 aC moved the later edges by 1 to 100 fs. The kick run now leaves the
counter out and holds win low through a driver, and its kicks carry 50 aC,
which moves the edges by up to about 2 ps against a spread of about 50 fs
between the periods of an unkicked stretch.

2.92 A floating win in the kick run
-----------------------------------

With the counter left out, win was held by its wire load alone, and the
periods still jumped by about 2 ps at irregular times. win now comes from a
driver at vss, as every static pin of the benches does.

2.93 .noise of the whole line is too slow for the model bench
-------------------------------------------------------------

A .noise run of the whole line at ss with the ring held at s2 and s3 took
35 CPU s, of which 16 s went to its operating point (dynamic gmin stepping)
and 18 s to eight frequencies. Twenty-four phase points would have cost
about 800 s. The noise decks now take only the kicked stage, built from the
line cell's own subcircuits line_stage4, line_cell and line_seg, which
costs about 0.1 s a point, and the line's shared bias from the cell's lines
between Rhtop and Cw_vbn. Both fail when the cell no longer holds them.

2.94 Power-law integral of a measured spectrum overflowed
----------------------------------------------------------

Between two neighbouring bins of a Welch estimate the power law through
them can have a slope of several hundred, and the area of jitter.cpp raised
the offset itself to that power, which overflowed and gave NaN. It now
raises the ratio of the offset to the segment's first offset.

2.95 Table::column leaves out the first column
-----------------------------------------------

The table reader takes the first column as the scale of a wrdata file and
never returns it by name, so the estimate's own tables, whose first column
is a key (time, source, point), failed with a missing column. The estimate
looks the first column up through the scale.

2.96 Random jitter is an estimate
---------------------------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the model bench gives random jitter as an estimate from
simulated sensitivities and device noise, at N = 18 and 4.5 GHz, and never
from the jitter of a run. The runs at commit 0ddb170 took the band whose
lock point at N = 18 lies nearest vdd/2, which was the band that the
controller's search picks at all three corners (15, 13 and 11 at ss, tt and
ff); the bench now takes the searched band from pelmodel bands. The parts
are listed below.

* Line. One transient of the line alone (noise.sh) kicks s3 with 20
  charges of 50 aC at phases a golden section of a period apart, and with 6
  of 100 aC four periods after every third of them. The shift of clk's later
  edges over the charge is the impulse sensitivity h. .noise at 24 DC
  states of stage 3 along one period, with s2, s3, vbn and vbp held at the
  kick run's voltages, gives the stage's noise current into s3, fitted as
  flicker over f plus white at 10 kHz and 100 MHz. The free-running line's
  fractional frequency noise is 9 <h^2 S_w> + 9 <h sqrt(S_f)>^2 / f, which
  counts the two mux gates as two more line stages.
* Shared bias. The line's converters and stage diodes, taken from the cell,
  are referred to vctrl through vbn - vbp, and the bias block's iline
  through the ratio of the two referrals. k_line turns both into frequency
  noise of the whole line at once. The difference weighs both sides of the
  stage current alike if the two stage diodes have like gm/I, so noise that
  moves only the pmos side (Npd, Nnm) counts half as much as a move of
  vctrl. With vbp alone as output it counted in full, and the bias share at
  ss came out 10% higher (2.53 ps, commit 9e3ab99).
* Pump. .noise of the pump with both sides on vctrl at the lock point,
  gated by the PFD's overlap (--pfd-reset, 35 ps) in each reference period:
  the white part by the duty and the flicker part by its square, over Icp.
  The noise of icp scales both sides alike and is left out.
* Reference path and buffer. Each gate that times the rising edge of
  clk_out is held with its output at vdd/2 and its input at the level that
  drives that edge. Its noise charge over the edge's half swing, taken from
  the kick run's slope, divided by its held current is its timing noise.
  The mux's reference gate takes the slope of its line-side twin muxb. The
  reference source is taken as clean.

pelmodel jitter runs each source through the injection and the loop in a
seeded Monte Carlo of 32,768 reference periods (seed 1). Each injection
starts the ring at the reference edge plus c times the last error (c = 0
in the model bench), the PFD sees the own Nth edge against the reference
edge, and each comparison moves every later period by -(G / N) times its
error, with G = T_ref k_line Icp / C_loop at the lock point. A numerically
exact time-averaged spectrum was not taken, because the injection's restart
makes the output cyclostationary with period N, and the per-edge recursion
takes the restart, the carry and the loop just as the model's own
equations do. Welch estimates with Hann windows of 16,384 edges give L(f) of
each source, integrated from 1 to 125 MHz. Seeds 1 to 3 gave rj_ps within
0.6% of each other, and 25 aC kicks gave h_rms within 2% of 50 aC kicks
(12,895 against 13,157 s/C, runs of the noise section alone at ss in band
15 with vctrl 0.2977 V). The pairs' linearity figure (isf_large_ratio)
also holds each pair's phase offset, four periods times the line's period
error, on the steep flanks of h, so it reads above 1 where the line runs
off the lock period. The kick run costs about 100 CPU s at ss and
the DC decks about 5 s.

The estimate of the model bench at ss (signoff sim of commit 0ddb170, band
15, vctrl 0.302 V) is listed below against the budget of the architecture.

=====================================  ==========  ========
Source                                 Estimate    Budget
=====================================  ==========  ========
Line and mux after the injection       1.98 ps     1.0 ps
Pump and bias through the loop         2.30 ps     0.5 ps
  of which the pump                    0.24 ps
  of which the line's shared bias      2.28 ps
Reference receiver and mux ref path    0.12 ps     0.5 ps
Buffer                                 0.03 ps     0.3 ps
Root sum of squares (rj_ps)            3.04 ps     1.3 ps
=====================================  ==========  ========

The free-running line has -67.5 dBc/Hz at 1 MHz, and the locked output
-110.0 dBc/Hz. The stage's flicker corner is 290 kHz, so the line's own
noise is white in the band, while the shared bias has a corner of 215 kHz.
The noise runs took 106 CPU s of the bench's 1,189 s. At tt (same commit,
band 13, vctrl 0.336 V) the estimate is 2.83 ps, of which the line gives
1.79 ps and the shared bias 2.18 ps, and the noise runs took 132 CPU s,
the kick run at a step of 2.4 ps after one stop (2.98). At ff (band 11,
vctrl 0.356 V) it is 2.59 ps, line 1.64 ps and shared bias 1.98 ps, but
the kick run stopped three times and ran at 1.54 ps, so the noise runs took
182 CPU s, over the 150 s aimed at, and the pairs' linearity ratio read
0.19, which is not traced.

2.97 The line's shared bias dominates the random jitter
---------------------------------------------------------

Row random_jitter is met at ss with 3.04 ps against 4 ps, but the stretch
row misses 3 ps, and the line's shared bias alone gives 2.28 ps against
the 0.5 ps budgeted for pump and bias. Noise on vbn and vbp moves all nine
stages at once, so it adds coherently, while each stage's own noise adds
with the others' in power. At 10 MHz the bias puts 12 nV/sqrt(Hz) on vbp,
81 nV/sqrt(Hz) referred to vctrl: 4.7, 4.7 and 4.2 nV/sqrt(Hz) on vbp from
the stage diodes Nnd, Nnm and Npd, and 2.4 to 2.9 nV/sqrt(Hz) each from the
converters' output devices and input pairs and from the half-supply
divider (.noise of the bias section at ss with vctrl 0.298 V and iline
20 uA, per device). A fix is not made here, because the line cell is not
part of the estimate: a capacitor from vbn and from vbp to their rails,
sized against the bias's settling at a band change, or quieter diodes and
converters would bring the bias share down. The stretch row needs it under
about 2.2 ps with the rest unchanged.

2.98 The kick run stops at tt
-----------------------------

In the model bench at tt (signoff sim of commit 5ca30e8) the kick run of
band 13 stopped at 1.62 ns on a time step too small at xdband0.mid with a
largest step of 3 ps, before its first kick, and the whole bench failed. A
wire load on every pin of the deck moved the stop to 2.29 ns, while a step
of 2.4 ps ran through. This is the stop of note 2.67, whose cause is not
found. The kick run is now retried with its step cut by a fifth, at most
three times, as the line table is, and the bench prints the step that ran
(noise_kick_step_ps) and the number of stops (noise_kick_stops).

2.99 Looser tolerances give the loop runs no cut
-------------------------------------------------

The deck of the run from lock at N = 18 of the CI run of commit 0ebaac0 at
tt was rerun by hand to 21.5 ns (five injections), side by side, with the
options below. A run that differs from the first only in trtol gave every
edge of the mux output, refpd and fb identical and still took 7% less CPU,
so differences under about 7% are the machine's spread.

.. list-table::
   :header-rows: 1

   * - Options
     - CPU (s)
     - Largest move of an fb edge (ps)
   * - largest step 1.5 ps, reltol 1e-3 (the bench's)
     - 422
     -
   * - reltol 2e-3
     - 380
     - 0.039
   * - reltol 3e-3
     - 396
     - 0.111
   * - trtol 14
     - 392
     - 0
   * - largest step 2 ps
     - 318
     - 3.52

The tolerances save nothing beyond the spread. The 2 ps step took a quarter
less CPU, but moved the fb edge of the first injection by 3.52 ps, and the
move decayed by about 0.7 a cycle to 0.66 ps at the fifth, as the release
step does, while refpd moved by at most 0.18 ps. The runs from lock stay at
1.5 ps (note 2.87), and the loop bench's CPU stays over the 45 minutes
allowed a bench at a corner (bench_cpu in the pending list).

2.100 inj_en and preset timed from the wrong edge in the flow
-------------------------------------------------------------

The first SDC of the controller's flow put inj_en and preset with the
outputs launched on the rising edge of ref, at an output delay of 1600 ps.
Both come from registers on the falling edge (inj_late and preset), so
they had only 400 and 114 ps of setup slack. They now sit with ratio, band
and pump_en in the falling-edge group, at 1000 ps (signoff sim of the flow
bench, commit 22eb0ee: setup slack 0.426 ns at the slow corner).

2.101 The Gray crossing into tc cannot be repaired
--------------------------------------------------

With the false path into the tc domain's synchroniser of lock removed, the
unrepaired path from the rising edge of ref to the falling edge of tc
125 ps later misses by 142 ps. Repair brings it only to -65 ps, because
the skew between the two clocks is not a path that repair can mend. The
crossing relies on its synchroniser and its exception, and the planted
flow fault removes exactly that exception (-0.067 ns, signoff sim of the
flow bench on a patched copy of commit 22eb0ee).

2.102 Falling-edge registers get a clock inverter each
------------------------------------------------------

Yosys maps each register on the falling edge of ref with a clock inverter
of its own. The clock-tree builder skips these one-sink nets (CTS-0041),
and the flow adds about 160 hold buffers after the tree. Timing is met
(hold slack 0.015 ns at the fast corner with the 5% derate), but the hold
margin is thin, so a shared inverted clock is the first change to make if
the controller grows.

2.103 Runs from lock started from a saved lock state
----------------------------------------------------

The runs from lock started at the fitted lock point as the controller's
close, so each carried the counter's release step: a first error of -8.72
and +9.93 ps at ss for N = 18 and 10, which the pump turned into a vctrl
offset that died by 0.5 to 0.7 a cycle. At N = 10 the errors still read
-9.11, -6.24, -4.08 and -2.67 ps at injections 2 to 5 (signoff sim of the
loop bench at ss, commit d07349a), and sixteen injections were needed to
read eight cycles around the step (note 2.86).

Each run from lock now starts from the state at the end of a lead-in, a
pump-off run of the same deck through the close. With the pump off, vctrl
holds and the release step dies by the carry c at each injection. The
split run's lead-in is its carry run, which now runs to one nanosecond
before the reference edge after injection 5 (24.02 ns, the step's 20 ps
included). loop2x has a lead-in of three injections without a step
(16 ns). The state is the value of every node of the starting point (838
at ss) at the lead-in's last point, read back as .ic lines, with every pin
at the level of the close's last pins line. The reference keeps its phase,
from 1 ns, and the errors count from injection 0, the first reference edge
of the run. The split run then runs injections 0 to 14 with the step at 5
and reads cycles 1 to 4 and 11 to 14, and loop2x runs injections 0 to 9
and reads cycles 2 to 9, because pelmeas needs ten errors.

ngspice keeps every vector of a transient unless .save lines restrict it,
so the lead-in saves refpd, fb and the 838 nodes alone (98 MB at ss), and
a foreach over the node names echoes each node at the last point. The
echo gives six digits, 1 uV or better on every node. XSPICE flops cannot
be set by .ic, so the whole close with its lock flag never starts from a
saved state.

A short run of the deck from the saved state at ss, N = 18, was checked by
hand before the long runs (decks of commit a932b65 on the inputs of the
run of commit d07349a above). vctrl, vmid, iline and icp held their saved
values within 1 uV over the first 0.9 ns, the bias's switched nodes
regulated and gate moved by 1.4 and 3.2 mV as they do in each reference
cycle, the ring's periods were 222.19 ps as in lock, and the error of
injection 0 was -2.505 ps against the lead-in's -2.524 ps at injection 3.
The lead-in's own errors (-8.708, -2.238 and -2.524 ps) agree with the
carry run of commit d07349a within 0.02 ps.

2.104 vctrl of the saved state at the pump-on level
---------------------------------------------------

With vctrl at the fitted table's lock point, the lead-in's errors settle at
-2.52 ps at ss for N = 18 and -5.39 ps for N = 10, while the pump-on loop
settles near +0.3 and -0.4 ps. The difference is the fit's own error of
about half a millivolt of vctrl. Run from that state with the pump on, the
errors at N = 18 went -2.51, -1.62, -1.03, -0.60, -0.29, -0.08, +0.07,
+0.17, +0.25 and +0.32 ps over injections 0 to 9, about 0.72 a cycle, so
cycles 2 to 9 spread over 1.34 ps (hand run of commit a932b65).

vctrl of the saved state is therefore moved by the lead-in's settled error
e at injection 3 over k_line T_ref, with k_line of the fitted table at its
lock point, so that an ideal phase detector would hold the state. The run
then starts within the detector's own offset of its level. With vctrl
moved by -0.486 mV by hand, the errors at N = 18 went -1.93 ps at
injection 0, whose cycle was already under way, then +0.50, +0.28 and
+0.36 ps (same inputs). The bench prints the error and the move
(lead_error_ps, vctrl_shift_mv) and the errors of every settled cycle
with the spread of each span (settled_error_ps_K, settled_spread_ps_A_B),
and flags a spread over 0.5 ps before the step or in loop2x.

2.105 The split run from the saved state at ss
----------------------------------------------

The loop bench at ss was run on commit 02da934 beside a run of the same
bench on commit d07349a, whose runs from lock start at the close. Both
decks and inputs are the same up to the lead-in: the bias, the line at
vdd/2, the searched bands (15 and 8), the band tables, the fitted lock
points, and the carry runs, whose figures agree to the last digit. The
table gives the figures of both runs, N = 18 and N = 10, and the CPU of
each stage.

.. list-table::
   :header-rows: 1

   * - Figure (N = 18, N = 10)
     - Commit d07349a, from the close
     - Commit 02da934, from the saved state
   * - Errors of the cycles before the step (ps)
     - -0.06 to +0.30, -6.24 to -1.76
     - +0.71 to +0.46, +1.35 to +0.24
   * - Errors of the cycles after the step (ps)
     - +1.34 to +0.81, +0.50 to +0.02
     - +1.36 to +0.82, +0.60 to +0.05
   * - spe_ps
     - 4.18, 2.62
     - 4.37, 4.88
   * - dj_pp_ps
     - 4.91, 2.71
     - 5.10, 4.97
   * - G, transistors, -e_2/e_1
     - 0.305, 0.284
     - 0.306, 0.286
   * - G, model
     - 0.295, 0.277
     - 0.295, 0.277
   * - G and c fitted, transistors
     - 0.242, -0.063; 0.303, 0.019
     - 0.241, -0.065; 0.303, 0.015
   * - G and c fitted, model
     - 0.280, -0.016; 0.309, 0.032
     - 0.280, -0.016; 0.309, 0.032
   * - model_gain_error_pct
     - 3.63, 2.47
     - 3.72, 3.35
   * - model_error_pct
     - 4.27, 3.69
     - 3.94, 3.43
   * - Margin of the step to the window's end (ps)
     - 35.1, 51.6
     - 35.5, 55.9
   * - CPU of the carry run or lead-in (s)
     - 425, 416
     - 525, 484
   * - CPU of the run from lock (s)
     - 1,389, 1,404
     - 1,201, 1,167
   * - cpu_s of the bench
     - 4,286
     - 4,051

The loop gains, carries and the model's agreement agree within 0.004 in G
and c and 0.9 points in the gain error. The four cycles after the step
are the same cycles of the step's tail in both runs (6 to 9 after it).
At N = 18 the release step of the old run died within a cycle and both
runs read nearly settled cycles before the step, so the static phase
error and jitter moved by 0.19 ps. At N = 10 the old run read cycles still
2 to 6 ps below their level, and the static phase error rose from 2.62 to
4.88 ps and the jitter from 2.71 to 4.97 ps: the old figures were low
because they were read before the loop settled, as note 2.86 found (about
4.4 ps settled). The new before-span still falls from +1.35 to +0.24 ps
(note 2.106), so 4.88 ps is itself about half a picosecond high. The
worst static phase error at ss is now 4.88 ps at N = 10, within the 5 ps
limit by 0.12 ps.

The runs from lock took 13 to 17% less CPU, but the lead-in ran 2.5 ns
longer than the old carry run and saves 838 nodes, and took 14 to 24%
more, so the bench fell by 235 s (5.5%) and stays over the 2,700 s
allowed a bench at a corner.

2.106 The pump enabled after injection 0 of a run from lock
-----------------------------------------------------------

The state is saved one nanosecond before a reference edge, so three
quarters of the cycle that ends at injection 0 ran at the lead-in's vctrl
and its error keeps three quarters of the pump-off error (-1.90 ps at
N = 18 and -4.06 ps at N = 10 at ss). With the pump on from the start, the
loop took that error as its own and moved vctrl by G times it, so the
errors overshot to +0.71 and +1.35 ps at injection 1 and fell from there
by 1 - G a cycle (note 2.105). pump_en now rises at pump_time, 2 ns after
injection 0 as after the controller's close, and stays high. Run by hand
from the saved states at ss with this deck (commit 02da934 with the change,
on the inputs of the loop bench's run of commit d07349a), the errors of
injections 1 to 3 were -0.02, -0.04 and +0.12 ps at N = 18 and +0.02,
-0.06 and -0.09 ps at N = 10, against +0.71, +0.41, +0.46 and +1.35,
+0.81, +0.47 ps with the pump on from the start in the bench run of
commit 02da934.

2.107 loop2x from the saved state at tt
---------------------------------------

loop2x was run at tt on the bench code of commit 6ffcba7, with the pump on
from the start of each run from lock (before note 2.106). Its lead-ins
settled at -1.31 and -4.44 ps at N = 18 and 10, and vctrl was moved by
-0.277 and -0.757 mV. The table gives its figures beside the CI run of
commit 15f971c, which read injections 9 to 16 of a run from the close.

.. list-table::
   :header-rows: 1

   * - Figure (N = 18, N = 10)
     - CI run of commit 15f971c
     - Commit 6ffcba7, from the saved state
   * - Searched band
     - 14, 9
     - 14, 9
   * - Errors of injections 0 to 9 (ps)
     -
     - -0.98, +0.20, -0.02 to -0.44; -3.29, +1.21, +0.70 to -0.13
   * - spe_ps
     - 2.76, 3.26
     - 2.94, 3.67
   * - dj_pp_ps
     - 4.52, 3.31
     - 4.70, 3.71
   * - CPU of the lead-in, and of the run from lock (s)
     -
     - 330 and 790, 313 and 739
   * - cpu_s of the bench
     - 3,410
     - 2,958

At N = 10 the overshoot of note 2.106 left the errors of cycles 2 to 9
falling from +0.70 to -0.13 ps, a spread of 0.83 ps, so 3.67 ps reads
about 0.4 ps high, as 4.88 ps does at ss. The CPU of a bench moves with
the machine's load (note 2.99). Against the CI run the bench took 452 s
less, and against a signoff sim run of the old bench on a lighter machine
(commit c014dc4, 2,932 s, note 2.89) about the same. The simulated time of
each ratio's transistor runs fell from 65.5 ns to 16 plus 37.5 ns, 18%
less, and loop2x stays over the 2,700 s allowed. The deck with the
pump enabled after injection 0 was not run through loop2x. Run by hand
from the saved state of the N = 10 run above for three injections with
that deck (commit c7d425c), it gave +0.07, +0.01 and -0.05 ps at
injections 1 to 3, against +1.21, +0.70 and +0.39 ps.

The loop bench at ss on commit 403630b, whose decks are those of commit
c7d425c, then read settled cycles before the step: the errors of
injections 1 to 4 were -0.02, -0.04, +0.13 and +0.22 ps at N = 18 and
+0.03, -0.06, -0.09 and -0.11 ps at N = 10 (spreads 0.25 and 0.13 ps).
It gave spe_ps 4.14 and 4.48 ps, dj_pp_ps 4.89 and 4.58 ps, G of the
transistors 0.305 and 0.285, G and c fitted 0.242, -0.063 and 0.302,
0.016, model_gain_error_pct 3.50 and 3.11 and model_error_pct 4.41 and
2.26, against 4.18, 2.62, 4.91, 2.71, 0.305, 0.284, 0.242, -0.063, 0.303,
0.019, 3.63, 2.47, 4.27 and 3.69 in the run of commit d07349a. The worst
static phase error at ss is 4.48 ps, at N = 10, the settled figure that
note 2.86 foresaw. The bench took 4,240 CPU s against 4,286 s, on a
heavier machine (the bias and vdd/2 line runs took 91 and 178 s against 67
and 155 s): the lead-ins 626 and 623 s, the runs from lock 1,104 and
1,103 s.

2.110 The old ratio's last count ran at the preset level
---------------------------------------------------------

SWITCH raised preset on the falling edge after a ratio write, half a cycle
before the injection that loads the new codes, so the last count at the old
ratio ran its second half at the preset level. With the slow start of the
change from N = 10 to 18 at ss that count ran 12.5% slow, and the first
error at N = 18 was +315.8 ps, which settled in 116 ns (loop bench at ss,
commit d07349a). Preset now rises on the rising edge that ends SWITCH,
whose injection loads the codes, and falls half a cycle later with the
pump's return, so the pump is off for one period. The last count at N = 10
now ends 0.15 ps from its reference edge, and the same change, started
further out at the search's bound, settles in 76 ns (ratio changes of the
loop bench rerun on those inputs with commit 834e1d3, doc/attempts/lock.rst).

2.111 The band search took an end code half a span out
-------------------------------------------------------

The search passed code 15 with its count up to HALF_SPAN_COUNTS (8 counts
at N = 18, 6.9%) below the target, and code 0 likewise, while between two
codes the target is never more than half their step from the nearer one.
At band 15 that let the target lie 7.46% beyond the band, from where the
model locked in 128 ns (design review, Section 7.1). The end code is now
held to half its step to the code beside, read from the two counts, and
code 14 is counted after a kept code 15, so every search takes five counts.
The logic cases search_below_code_0_n12 and search_beyond_code_15_n18
(0.4 of a step beyond) pass, and search_half_step_past_0_n12 and
search_half_step_past_15_n18 (0.6 of a step) raise the search error (logic
bench, commit b653791: 0 failures in 69 cases).

2.112 The clipped acquisition crosses zero twice
------------------------------------------------

From a start at the search's bound the errors of a ratio change cross zero
twice before they settle in four of the six changes at ss, and from vmid
into N = 18 as well (doc/attempts/lock.rst, attempt 2). While the error lies
outside the window each injection corrects only the window's reach, 28.7
and 55.0 ps at ss and N = 18, so the phase integrates the frequency error
and each crossing sheds about twice the reach. Neither the pump's gain nor
a window of 7T/16 changes the count. A restart without the preset two
counts after the change (attempt 3) drops the wound-up phase and leaves at
most one crossing with lock in 80 ns, but it changes the ratio change of
the architecture and is kept as a patch until it is reviewed.

2.113 A restart with the pump on pumps vctrl up
-----------------------------------------------

The first cut of attempt 3 raised restart from RUN on a rising edge while
pump_en fell only on the falling edge after it. The held ring gives the PFD
no own edge, so the up output stayed on for those 2 ns, which lifts vctrl
by about 0.11 V at 45 uA into 0.83 pF, and the first error after the restart was -503 ps from a start
of 1% (pelmodel switch into N = 18 at ss on the lines and pump of the loop
bench at ss of commit d07349a, nominal window, no carry). The pump now falls
half a cycle before the restart, as it does before every close.

2.120 line2x ran a level that its rows never read
-------------------------------------------------

line2x ran the whole line deck at 0.3 fF, 16 bands at each of 0.30, 0.35,
0.40 V and vdd, while range_low_wire2x, range_high_wire2x and
band_overlap_wire2x read each band only at 0.30 and 0.40 V. A run of those
two levels alone at ss (signoff sim of commit 889b8b2, 691 CPU s) gave
range_low 0.777586 GHz as before, but range_high 4.34874 against 4.3483 GHz
and band_overlap 3.246 against 3.116%. Its readings at 0.40 V started from
band 15 at 0.30 V instead of band 0 at 0.35 V, and earlier in the
transient. A reading ends once two periods agree within 0.2%, and the deck
carries the counter, whose load on the window taps moves some periods in
every N, so a reading can keep a trace of the run before it. Band 14 at
0.40 V read 0.014%
faster, which moved the overlap of bands 14 and 15, a difference of two
close frequencies, by 0.13 points.

The line deck now takes its levels and the direction of each level's band
sweep from one line each, and ``wire2x.sh --levels`` keeps the first levels
that it names. line2x keeps 0.30, 0.35 and 0.40 V and leaves out vdd, the
last level, so every reading that it takes has the history of a full run,
and ``pelmeas line --levels below-vdd`` gives every figure but ftop. The
line bench keeps its four levels, and at ss (signoff sim of commit
ab292d5) it gave 1.092, 5.00508 GHz and 23.5186% as before, at 948 CPU s.
The rows' figures are listed below, from the CI run of commit 15f971c with
all four levels and from signoff sims with three (commit 34614aa at ss,
ab292d5 at tt and ff, whose benches are the same). Every figure came out
the same, and k_line over the bands at ss spans 1.034 to 1.510 /V, as in
the CI run of commit 0ebaac0.

=========================  ====================  ====================  ====================
Figure, four / three       tt                    ss                    ff
=========================  ====================  ====================  ====================
range_low_wire2x, GHz      0.959516 / 0.959516   0.777586 / 0.777586   1.19019 / 1.19019
range_high_wire2x, GHz     5.08702 / 5.08702     4.3483 / 4.3483       5.91734 / 5.91734
band_overlap_wire2x, %     13.0655 / 13.0655     3.11617 / 3.11617     25.1372 / 25.1372
cpu_s                      1,097 / 1,078         1,263 / 1,081         969 / 766
=========================  ====================  ====================  ====================

The vdd level is the fastest of the four, so it saves less than a quarter
of the bench's CPU, 404 s over the three corners.

2.121 The kick pairs of the random-jitter estimate were compared across phases
-------------------------------------------------------------------------------

Each larger kick of the kick run came four lock periods after a small kick
and was compared with the small kick nearest to it in phase. The line in
the kick run does not run at the lock period, so the pair lay four times
the period error apart, plus the small kick's own shift, and on the flanks
of its peaks h changes by a factor of two or more within 0.07 of a period
(13,534 and 36,766 s/C at phases 0.096 and 0.164 at ss). The ratio
isf_large_ratio therefore measured the slope of h as much as any
nonlinearity, and nothing bounded it. At ss the line ran at 221.85 ps
against 222.22 ps, the pairs lay up to 0.0138 of a period apart, and the
ratio read 1.151 with a misfit of 25.7% (signoff sim of commit d07349a).

A ring run of the kick deck without kicks now measures the line's own
period over its last 8 periods before 3 ns, and each larger kick follows
its small kick by four of those periods. pelmodel compares each larger kick
with the small kick before it, refuses a pair more than 0.02 of a period
apart and a fitted ratio outside 0.8 to 1.25, and prints the largest gap
(isf_pair_gap). The gap left is the small kick's own shift. At ss (two
signoff sims of commit 03b1022) the ring ran at 221.860 ps, the largest gap
was 0.0030 of a period, the ratio 0.958 and the misfit 10.8%, and both runs
gave every one of their 114 figures, the kick run's waveform and the phase
noise table alike.

2.122 The linearity figures that moved came from runs of different code
-----------------------------------------------------------------------

The README gave isf_large_ratio as 1.10, 1.13 and 0.19 at ss, tt and ff,
and the CI run of commit 15f971c printed 1.151, 1.127 and 0.766 with the
same rj_ps. The model bench at ss of commit d07349a, whose cells, model
bench and pelmodel equal those of 15f971c, printed 1.15124 and rj_ps
3.02274 again. The 0.19 at ff is the figure of the runs of commit 0ddb170
(note 2.96), which took the band nearest vdd/2 from a line table of one
pass (8a1972c brought in the two passes) and ran the kick run at a largest
step of 1.54 ps after three stops. The old ratio followed the pairs' offset
on the flanks of h, so any change to the kick run's period moved it, while
rj_ps, an average of h over the period, moved by under 1%. No run of one
commit has been seen to differ.

Moving the larger kicks moved every later small kick by the change in the
larger kick's shift. Because 20 small kicks sample peaks of h about 0.05
of a period wide, h_rms fell from 13,036 to 12,274 s/C and rj_ps from
3.023 to 2.939 ps at ss with the line unchanged (commits d07349a and
03b1022). random_jitter_stretch (3 ps) now reads met, by the sampling of h
and not by any change in the design. A finer sampling of h with more small
kicks was not run.

2.123 The line fault reran the model bench at every corner
----------------------------------------------------------

line_kline_ratio is caught by bandwidth_high, which is judged at every
corner, so the faults check reran the whole model bench three times
(2,640 CPU s in the CI run of commit 15f971c). The noise runs of the
random-jitter estimate now run at ss alone, so the reruns at tt and ff
leave them out. The patched line gives rj_ps 2.84 ps at ss (signoff sim of
commit d07349a), so random_jitter, judged at ss alone, cannot catch this
fault. A noise slip in the line cell was tried for it: the half-vdd divider
of the starving bias at 10Meg a side instead of 100k, which keeps vhalf at
DC. The model bench stopped at ss (commit 03b1022), because vhalf, charged
through 5 MOhm, had not settled in the line table's runs, every period at
vdd/2 read 11 to 37% long, and the band search at N = 16 failed. A stop is
no catch, so the line fault stays on bandwidth_high.

The patched copy still fails bandwidth_high at tt and ff, as listed below
(signoff sims on patched copies of commit 1962abf at tt and ff and of
commit d07349a at ss, whose bandwidth figures do not depend on the noise
runs). The line table, not the noise runs, takes most of the bench's CPU,
so the three reruns fall only from 2,640 to about 2,330 CPU s.

==================  ===============  ===============  ===============
Figure              tt               ss               ff
==================  ===============  ===============  ===============
bw_max_mhz (clean)  23.80 (16.26)    19.84 (13.79)    28.08 (19.11)
cpu_s (CI rerun)    660 (869)        651 (703)        1,018 (1,068)
==================  ===============  ===============  ===============

2.124 A refused jitter estimate hid the line fault at ss
-------------------------------------------------------

In the faults check of the CI run of commit 4c476eb the patched line
(line_kline_ratio) read a ratio of 1.447 between its larger and small
kicks at ss, outside the 0.8 to 1.25 of note 2.121, so pelmodel refused
the random-jitter estimate. The model bench stopped on it before the
loop's figures, gave no bandwidth at ss, and signoff took the fault as not
caught, although bandwidth_high failed at tt and ff (23.80 and 28.08 MHz).
The bench now goes on to the loop's figures when the estimate is refused
and prints no random-jitter figure, so random_jitter and its stretch row
have no value and signoff fails them. The estimate's own checks are
unchanged. signoff sims of the model bench at ss on commit d4163b6 gave
the CI run's figures on the clean copy (rj_ps 2.939 ps, bw_max 13.79 MHz)
and bw_max 19.84 MHz with no rj figure on a patched one.

2.130 Window bench measured before its ring had settled
-------------------------------------------------------

The window bench released the counter at 1.2 ns, read the first window
from 1.4 ns, ended each free run 11.5 estimated periods after release, and
sent the first reference edge at 1.5 ns. At ss, 0.665 V and -40 C with
cscale 0.8 the ring settles later: band 0 at 4.06 ns, band 15 at 2.33 ns
and band 13 at 2.44 ns, taken as the line bench takes it (two successive
periods, and the current of the line's input diode averaged over each,
within 0.2%). The free run at band 15 therefore ended at 3.56 ns before
its first window, and the references of the injected run came while the
bias was still rising, which put its cases at the wrong phase (a hit
early and none inside). Every run now holds rst with inj low until that
test is met, then releases rst, or raises inj and sends the reference
three periods later. The crossing then gives every width and centre
inside its aim (signoff sim of the window bench at commit ab0cdee; block
benches at the crossings, Section 3.2). At tt (commit b11e0f0), ss and ff
(commit ab0cdee) the widths and centres at bands 0, 8 and 15, the clipped
edge and the hit and outage checks are those of commit 895032d within
0.001 T and 0.1 ps. The centre of band 15 at ss stays at +0.064 T, outside
T/16 as before (window_centre).

2.140 A clipped edge moves tc's fall ahead of the reference count
-----------------------------------------------------------------

The gap detector samples the reference count on the falling edge of tc,
about one line period after the Nth edge at the mux. In lock that edge is
the injected reference edge, and the routed controller leaves 76.1, 46.1 and
91.0 ps of margin at tt, ss and ff at N = 18 (gap-phase on the flow bench
run of commit d07349a with the tcphase runs of commit 729e85c). When the
reference falls after the window's end, the window clips the edge, so tc
falls earlier by the clip. After the ratio write of the codes run the ring
at N = 18 ran fast at vmid and tc fell 187.9 and 166.9 ps after the
reference edges at 25 and 29 ns, against about 228 ps in lock, the
tcphase lag at the locked period plus the 20.1 ps of the injected edge
(codes bench at tt, commit da702d3). There the lock flag was low and the detector
disarmed. With lock flagged, a miss whose reference arrives more than the
margin after the window's end would leave one tc period without a change of
the count, raise gap and open the loop for a whole recovery, although loss
of lock needs four misses. The cause is that the detector is armed by the
lock flag alone. Gating it with the last hit, or sampling the count a line
period later, would remove the case. Two silent tc periods would too, but
would let an outage of one period pass. The controller is not changed
here.

2.150 Line tables read the ring's start-up at ss, -40 C
-------------------------------------------------------

The loop bench run at ss, 0.665 V and -40 C with cscale and rscale 1.2
stopped before any loop run. Its line at vdd/2 read band 15 at 295.2 ps,
so the controller's search at N = 18 raised its error, and band 9 at
404.2 ps, where band 9's full table gave 386.9 and 358.7 ps at 0.30 and
0.35 V. Each table run starts the ring from a supply ramp, and at this corner the
first rising crossing of clk comes at 0.92 ns in band 9, where the level's
window opens at 0.79 ns. The first period (404.2 ps against 367.7 ps
settled) therefore fell inside the window, and the search table of vdd/2,
whose only level is also the first, read it in every band. In a full table
the first level is vdd, and band 15 read 174.8 ps there against 161.8 ps at
0.6 V, because its first two periods (215.1 and 171.2 ps against 159.1 ps)
fell inside the window. pelmodel refuses such a table, since the loop
would run the wrong way above 0.6 V.

A table run now takes no crossing before the first rising one whose period
lies within 0.5% of the next, or, where the record holds no such pair,
before the second rising one. A first level left with fewer than three
crossings is run again longer, as a level that misses them always was. At
the cold corner the search table then reads band 9 at 367.6 ps, band 8 at
402.1 ps and band 15 at 217.4 ps, so N = 10 searches band 8 and N = 18 band
15, and band 15 reads 159.7 ps at vdd. The search tables of all 16 bands at
tt, ss and ff and the full tables of bands 13, 15 and 11 there (the bench's
own table functions run alone on the cells of commit 466143e) are identical
with and without the change.

The starting point then stopped on its first warmer try, because the
header gives the temperature as -40.0 and the shell's integer arithmetic
refused it. The warmer temperatures are now summed in awk.

2.151 Static phase error at the slow corner's cold end
------------------------------------------------------

The static phase error grows with gate delay, and the gates are slowest at
ss, 0.665 V and -40 C, which none of the three corners takes. The loop
bench there (row static_phase_error_ss_cold, cscale and rscale 1.2) gave
4.945 and 4.521 ps at N = 10 and 18 with the cells of commit 43e7fdb, 0.055
ps inside the limit, with the injected period short at both ratios. Two
paths of the line were unlike their twins, and both made the injected
period short:

- The hit sampler's clock input, four devices of two fins, loaded refpd,
  while fb carried the PFD's input alone, so refpd's edge came later and
  slower than fb's for like edges at the line. The loop then placed the
  own edge late against the reference.
- In the mux's output gate the injected edge (a) sat at the top of the
  nmos stack and the own edge (b) in the middle. As the own edge raised
  clk, the top device was on and clk also charged the stack's inner node,
  so the own edge reached clk later than the injected edge did.

A copy of the sampler, clocked by fb, now loads fb as the sampler loads
refpd, and the output gate's pull-down is two half-width stacks with a and
b swapped around a shared hold device, so each edge charges one inner node
of half the width. From 0.2 V up the ring runs 0.3 to 0.8% faster (full
tables of bands 13, 15 and 11 at tt, ss and ff, the bench's own table
functions run alone), and line2x at ss gives
4.374 GHz and 3.22% against 4.348 GHz and 3.12% before (signoff sim of
line2x at ss with the new cells), so neither listed miss worsens. At the
cold end the loop bench on the cells and benches of commit 2bb9f73 gives
0.769 and 0.377 ps at N = 10 and 18, deterministic jitter 0.917 and
2.130 ps, lock 84 ns, model_agreement 2.03% and model_gain 7.12%, and the
CI run of commit 9a31218 gives the same figures there.

The two paths were unlike at every corner, so the fix moves the three
corners too. In the CI run of commit 9a31218 the worst static phase error
of N = 18 and 10 is 0.01, 0.71 and 0.30 ps at tt, ss and ff, against 4.12,
4.48 and 3.38 ps in the CI run of commit 4c476eb, and the deterministic
jitter 1.28, 1.23 and 0.43 ps against 5.94, 4.89 and 3.81 ps. The rows
that moved the other way stay inside their limits: lock at tt and ff
84 ns against 80 ns, relock at ss 92 ns against 88 ns, and bandwidth_high
at ff 19.24 MHz against 19.11 MHz. The random
jitter estimate at ss reads 3.03 ps against 2.94 ps, inside the 4 ps limit
but over the 3 ps of its stretch row (random_jitter_stretch).
