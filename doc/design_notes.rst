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
       locked at any corner; its figures are in the README.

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
is the largest value that converged. It is set in every deck that holds the
line. Its leakage onto vctrl is negligible against the 5 nA budget.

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

3 Known limitations
===================

The whole transistor loop does not lock yet. In the last CI run the first
injection after restart came about three line periods early at tt (651 ps)
and ss, and the loop had not settled within 107 ns at any corner; at ff the
window grew to more than a period. The counter bench, driven by an ideal
clock, puts its first window on the 18th edge. The first lead is the ring's
speed: after release at tt it ran with 185 ps periods (5.4 GHz) at a vctrl
of 0.356 V, while the bench's own line measurement had given 4.42 GHz for
band 13 at 0.35 V, so the 18 counted periods ended about 650 ps before the
reference edge. The two decks start the bias differently: the loop deck
presets vmid to vdd/2, while the line measurement and the line bench start
vmid from 0 V, and the line reference's start-up device takes its gate from
vmid. The line tables may therefore have been measured with the line
reference not yet running. This is not checked yet.

The line bench's power-up transients stopped with ngspice's 'timestep too
small' at a band driver, once of 64 at tt and 35 times at ff in the last CI
run, although the same bench ran all 192 transients in the run before it.
Such stops were also met at band changes and in the loop bench's line
measurement, in decks that hold the whole line with its floating segment
nodes. The cause is not found yet; the loop bench retries a stopped line
measurement once with a smaller step.

The window's closing edge is derived from the mux output. When ref is late,
the ring waits for it, and the window stays open until it comes. The sampler
hit then reads 1 for any late reference, so it cannot tell a late reference
outside the nominal window from one inside it. In lock hit is correct. The
lock detector of the controller will need a late-side check, for example a
copy of the own edge delayed by three stages of the line.
