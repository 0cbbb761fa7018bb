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
bias and then the pump were swapped for transistors, and the loop was closed
again after each swap with ``dev/run_standin.sh``. The runs are listed below.

STANDIN_RUNS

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
previous reference edge. vctrl then ran to the supply. fb is now gated by win
stretched by about 80 ps (three one-fin inverters on 3 fF each), so the PFD
sees the own edge in every window, and the stretch still ends long before the
next own edge.

2.8 Window centred late
-----------------------

The first tap, taken from s2, gave a window centred 20 ps (0.09 T) after the
own edge. The tap now starts at s1, the tap gate's stacked pull-up is doubled,
and win enters the mux in a three-input gate instead of a gate and an
inverter. The mux's line input passes a matching three-input gate, so ref and
lo see the same delay to the output.

2.9 Repeat of a PWL source
--------------------------

The line bench repeats its band schedule with PWL r=0. A step at the repeat
point, and later the stop time placed exactly on a repeat point, both ended
the run with 'timestep too small'. The codes now ramp back to band 0 inside
each pass, and the run stops 10 ps short of the last pass's end.

3 Known limitation
==================

The window's closing edge is derived from the mux output. When ref is late,
the ring waits for it, and the window stays open until it comes. The sampler
hit then reads 1 for any late reference, so it cannot tell a late reference
outside the nominal window from one inside it. In lock hit is correct. The
lock detector of the controller will need a late-side check, for example a
copy of the own edge delayed by three stages of the line.
