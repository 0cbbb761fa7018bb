==========================================
pelmdll controller timing on transistors
==========================================

The controller meets the analog top at three instants that its own benches
time only against the loop model and the flow's exceptions. The gap detector samples the reference count
on the falling edge of tc, which the counter cell sets. The counter and the
line take ratio and band at the load instant, from codes that the controller
launches on the falling edge of ref. After a reference outage the controller
presets vctrl, restarts the counter and closes the loop again in the order of
its close table (controller, Section 4.1). Each instant has a run of its own
on transistors, listed below, and none of them carries a row of the
specification.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Run
     - Source
     - Content
   * - tcphase
     - ``benches/tcphase.sp``
     - tc's edges against the line's Nth edge at band 15, N = 18, free
       running, at tt, ss and ff
   * - gap-phase
     - ``benches/gap_phase.sh``, ``flow/gap_phase.tcl``
     - OpenSTA on the routed controller of a flow bench run, with tc placed
       by the tcphase runs
   * - codes
     - ``benches/timing.sh codes``
     - the transistor loop from lock at N = 10, a RATIO write to N = 18 with
       ratio and band at their latest arrival
   * - recover, recover_check
     - ``benches/timing.sh recover``
     - the transistor loop from lock at N = 10, the reference held low for
       20 periods and returned, whole or cut to three periods past the
       outage's start

``make timing`` runs tcphase at the three corners and codes and recover at
tt, and ``make gap-phase FLOW_RUN=...`` times the routed controller of a flow
bench run with the tcphase figures. Both runs of ``benches/timing.sh`` build
the loop bench's deck (``benches/loop/``): the bias run, the controller's
search on the line at vdd/2, the band's table, the fitted ring and the start
at its lock point with the counter released on a reference edge. The
controller's pins come from ``benches/timing_tb.sv`` in Icarus, which stores
both band codes, closes at N = 10 and after its lock flag makes the write or
the outage. The deck replays the close and then the write or outage moved by
whole reference periods onto the second injection. Only clk_en changes
between the two, which the bench checks, and clk_en is replayed too.

1 Gap detector sampling
=======================

The tc domain samples the Gray count of reference edges with a two-flop
synchroniser on the falling edge of tc (controller, Section 2). In lock each
tc period must see exactly one change, so the count must reach the first
flop before that edge. The count leaves a flop on the ref tree, and the
synchroniser hangs on the tc tree, so the margin is

    lag + tc insertion - setup - uncertainty - (ref insertion + clock to Q + wire)

where lag is the fall of tc after the rising edge of ref at the pins.

The tcphase bench gives the lag behind the line's Nth rising edge at the mux,
which in lock is the injected reference edge. The line runs free at band 15
with the counter, loads and wiring of the counter bench, with vctrl at vdd
(the fastest the line runs) and at vdd/2, and the lag at the locked period of
N = 18 (222.2 ps) is interpolated between the two. Neither figure counts the
path from the reference pin to the mux, which only adds to the lag. N = 18
has the shortest lag of the five ratios, because tc falls about one line
period after the Nth edge. The figures are listed below (signoff sim of the
tcphase bench, commit 729e85c's deck, 474 to 628 CPU s a corner).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - line period at vdd, ps
     - 134.5
     - 161.4
     - 114.0
   * - tc fall after the Nth edge at vdd, ps (line periods)
     - 146.0 (1.09)
     - 181.5 (1.12)
     - 120.5 (1.06)
   * - line period at vdd/2, ps
     - 184.1
     - 214.5
     - 158.2
   * - tc fall after the Nth edge at vdd/2, ps (line periods)
     - 180.8 (0.98)
     - 218.8 (1.02)
     - 151.3 (0.96)
   * - tc fall at the locked period of N = 18, ps
     - 207.6
     - 224.3
     - 196.0
   * - tc rise before the Nth edge at vdd, ps
     - 102.3
     - 112.9
     - 91.2

``flow/gap_phase.tcl`` reads the routed database and parasitics of the flow
bench, each Liberty corner alone, with the 5% derate and the 25 ps clock
uncertainty of the flow's SDC. It defines ref and tc at 4 ns with tc falling
the lag after ref's rising edge and rising the lead before it, and times only
the three paths from the reference count into the first flop of the
synchroniser, without the SDC's exceptions, which cut that crossing. Each
Liberty corner takes the lag of the matching transistor corner. The worst of
the three paths is the count's top bit, whose figures are listed below (flow
bench run of commit d07349a, 542 CPU s of the flow, with the tcphase runs
above).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, ps
     - TT, tt
     - SS, ss
     - FF, ff
   * - ref insertion to the count flop
     - 76.9
     - 107.6
     - 60.0
   * - arrival at the synchroniser after ref at the pin
     - 138.9
     - 198.3
     - 105.9
   * - tc insertion to the synchroniser, its clock inverter included
     - 48.3
     - 69.1
     - 37.1
   * - setup of the synchroniser's first flop
     - 15.9
     - 24.1
     - 11.3
   * - margin with tc at the locked period of N = 18
     - 76.1
     - 46.1
     - 91.0
   * - margin with tc at band 15 and vdd
     - 14.5
     - 3.3
     - 15.5

The codes run (Section 2, commit da702d3) measures the lag on the whole top
level at tt. In
lock at N = 10 tc falls 393.3 to 395.6 ps after the reference pin, and the
injected edge reaches the mux 20.1 ps after it, a path that the figures
above leave out. After the write the ring at N = 18 takes clipped edges,
and tc falls 292.5, 236.6, 187.9 and 166.9 ps after the reference edges at
17, 21, 25 and 29 ns (design notes, 2.140).

The margin is met at every corner. The gap detector is armed only while lock
is flagged, when the line runs at the locked period, so the locked figures
are the ones that apply, and the ring only slows once the reference stops.
The band-15-at-vdd figures bound a line that no lock reaches. The reference
tree's insertion takes most of the lag at ss (107.6 of 224.3 ps), so a
controller grown to a deeper ref tree must move the sampling, for example to
a tap later in the counter.

2 Codes launched on the falling edge
====================================

ratio and band leave on the falling edge of ref, and the flow's SDC lets
them reach the analog top up to 1000 ps before the next rising edge
(output delay of 1000 ps). The counter latches the ratio, and the line the
band, while ld is high, from the fall of ck that closes the window for one
line period. The codes run starts in lock at N = 10 and replays a RATIO
write to N = 18 as the controller's SWITCH drives it today, with ratio and
band moved to their latest arrival and every other pin a flop's 50 ps after
its edge. The deck times of the pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Time, ns
     - Pins
   * - 1.05
     - restart falls, the counter is released on the reference edge at 1 ns
   * - 9
     - the bus edge that completes the RATIO write
   * - 13.05
     - clk_en falls
   * - 15.05
     - preset rises and pump_en falls, on the falling edge at 15 ns
   * - 16.0
     - r2, band0, band1 and band3 change (ratio code 0 to 4, band 6 to 13),
       1000 ps after the falling edge
   * - 17
     - the reference edge whose injection the new codes follow
   * - 23.05
     - preset falls and pump_en rises

The run ends at 29.5 ns, three reference periods after the load. Its figures
are listed below (signoff sim of the codes bench at tt, commit da702d3,
454 CPU s for the start in lock and 620 CPU s for the 29.5 ns run).

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Figure
     - Value
     - Meaning
   * - codes_before_ref_ps
     - 1000.0
     - last code pin at half the supply, before the next rising edge of ref
   * - ld_after_ref_ps, ld_width_ps
     - 106.6, 242.3
     - the load instant after that edge, and its width
   * - codes_to_ld_ps
     - 1106.7
     - setup of the codes to the load instant
   * - latches_changed, latch_first_after_ld_ps, latch_spread_ps
     - 4, 18.5, 18.2
     - rl2 in the counter and b0, b1 and b3 in the line, all inside the one
       ld pulse (same_load = 1)
   * - load_cycle_mux_shortest_ps
     - 216.7
     - shortest period at the mux in the reference period of the load
   * - mux_shortest_ps
     - 215.4
     - shortest period at the mux from the codes to the end
   * - clk_out_edges_after_write, clk_out_shortest_ps
     - 13, 399.8
     - clk_out from the write until the gate closed, all at N = 10
   * - no_short_period
     - 1
     - no period at the mux or clk_out below 4 ns / 18 - 8 ps = 214.2 ps

Both codes are taken at the same load instant, 1.1 ns after their latest
arrival, so the SDC's 1000 ps leaves that much margin again. The mux's
shortest period after the load, 215.4 ps, comes in the acquisition at
N = 18: the preset holds vctrl at vmid, where band 13 runs faster than lock,
and the pump is off for two periods, so the ring's own edges come early and
the window clips them. The gate closed on clk_en before the codes changed,
so clk_out passed no period of the new ratio. In the tile clock's view the
run with the gate open is the mux row.

The controller's SWITCH is being changed to apply the preset from the load
instant and to keep the pump off no longer than the load needs. The run must
then be made again, because its timeline is the SWITCH of today.

3 Relock after a reference outage
=================================

The recover run starts in lock at N = 10 and holds the reference low from
the rising edge at 9 ns for 20 periods. The controller's pins come from its
Icarus run, in which gap forces inj_en, pump_en and clk_en low 8.4 ns after
the first missed edge, ref_lost follows, and after the reference's return
the controller presets vctrl (RECOVER), waits PUMP_SETTLE_CYCLES (SETTLE),
raises restart with the stored codes and injection (LOAD), and releases the
counter on a reference edge with the pump on (RUN), as its close table
gives. The deck times are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Time, ns
     - Controller
   * - 9
     - first missed reference edge
   * - 17.45
     - gap: inj_en, pump_en and clk_en fall
   * - 45.4
     - ref_lost rises
   * - 89
     - first returned reference edge
   * - 99.05
     - preset rises (RECOVER)
   * - 521.05
     - restart rises (LOAD), inj_en rises 2 ns later
   * - 529.05
     - restart falls on the reference edge at 529 ns
   * - 531.05
     - pump_en rises and preset falls (RUN)
   * - 573
     - lock flag of the Icarus run, whose hit follows inj_en and pump_en

The whole run ends four periods after that lock flag, at 589 ns. It prints
the time of each pin's first change from the outage on, and whether hit is
high after each of the last eight reference edges. Only its first 21 ns were run (recover_check, three periods
past the outage's start). The figures of that run are listed below (signoff
sim of recover_check at tt, commit da702d3).

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Figure
     - Value
     - Meaning
   * - inj_fall_ns, pump_en_fall_ns, clk_en_fall_ns
     - 8.488, 8.487, 8.486
     - the gap's forced pins, after the first missed edge
   * - vctrl at 9, 13 and 17 ns, V
     - 0.353, 0.136, 0.007
     - the PFD's held down output takes vctrl to vss
   * - mux periods after 9 ns, ps
     - 409.6 to 707.9
     - the ring slows and runs on its own edge
   * - last rise of clk_out, ns
     - 18.589
     - the gate closes after clk_en falls
   * - setup_cpu_s, run_cpu_s
     - 399, 471
     - the start in lock, and 21 ns of the whole top level

The vctrl, mux and clk_out rows were read from the run's waveform after it
ended, not printed by the bench. The whole run needs 589 ns of the top
level, about 13,200 CPU s at the 22.4 CPU s a nanosecond of the check, and
the start in lock 400 s more, about 3.8 hours of one core.

The ring slows to a 708 ps period while the reference is away, so tc falls
at 9.5 and 14.7 ns and then not before 21 ns, while the Icarus run's tc keeps
the reference grid. The replayed gap therefore comes about 4 ns before the
one that the controller would raise on these transistors, and the times of
ack and of the clearing of gap and lost differ the same way. A run with the
controller in the deck through d_cosim would follow the transistors' tc.

4 Runs
======

The runs behind the figures above are listed below. Each ngspice run used
one thread.

.. list-table::
   :header-rows: 1
   :widths: 26 10 18 46

   * - Run
     - Corner
     - Commit
     - CPU
   * - tcphase
     - tt, ss, ff
     - 729e85c
     - 490, 473 and 628 s
   * - flow bench
     - one
     - d07349a
     - 542 s, slack 0.426 and 0.015 ns, no violation, as in CI
   * - gap-phase
     - SS, TT, FF
     - 729e85c
     - 17 s for the six timings
   * - codes
     - tt
     - da702d3
     - 1,074 s
   * - recover_check
     - tt
     - da702d3
     - 869 s
   * - recover, whole
     - tt
     - not run
     - about 13,600 s
