Attempts on the band plan with doubled wire loads
=================================================

The rows range_high_wire2x and band_overlap_wire2x ask that the line bench
run with 0.3 fF on each local net (line2x, ``benches/wire2x.sh`` on
``benches/line.sp``) still reach 4.5 GHz and overlap adjacent bands by at
least 10%. The architecture asks for 15% at ss with doubled wire loads. The
line of the main branch misses both rows at ss (design notes, 2.83).

1 Failure
---------

The figures below come from line2x runs of commits fcbaeb6 (tt), ef521d5
(ss) and d57107f (ff), beside the line bench of the CI run of commit
f03a83f at 0.15 fF.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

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

2 Analysis
----------

A band segment is a one-fin nmos switch in series with its capacitor, a
one-fin pmos clamp and the switched node with its own wire load. On the
main branch segments 1 to 8 sit on all seven stages, segments 9 to 15 on
six, five or four, with capacitors of 0.025 to 0.224 fF. What a segment
adds when it is switched on is its capacitor, the wire load of its node and
the junctions of the switch and clamp, repeated on four to seven stages.
The wire load is 0.15 fF beside capacitors of at most 0.224 fF, so it
makes up most of every step, and doubling it adds 0.6 to 1.05 fF to each
step of the ring. The fast bands have the smallest capacitors, so their
steps grow the most, and the overlap of bands 14 and 15 collapses first.

Band 15 has every switch off, but each of the first four stages still
carries the drains of 15 off switches, and the ring carries 90 in all.
That fixed load slows band 15 and takes a share of every band.

3 Attempt 1
-----------

Each segment sits on two neighbouring stages, taken round robin over the
seven stages (instance p, counted from 0, on stage p mod 7 + 1, and
segment k on instances 2k - 2 and 2k - 1), so every stage carries four or
five segments and the ring carries 30 switches. A segment on n stages with capacitor c before gets
n (c + 0.15 fF + 0.05 fF) / 2 - 0.2 fF on each of its two stages, which
keeps its step at 0.15 fF with an assumed 0.05 fF of junctions on the
switched node. The capacitors run from 1.284 fF (segment 1) to 0.324 fF
(segment 15). The window's replica stages r1 to r4 carry the segments of
ring stages 3, 4, 5 and 6, and r1 and r2 keep the extra 1.6 fF segment on
the low half of the codes. The switches, clamps, cell, bias and current
are unchanged. The change is commit a7f669d, and the patch against the
branch's start is ``doc/attempts/line_wire2x_1.patch``.

The runs of attempt 1 are listed below. The line2x runs at tt and ss and
the window runs at tt and ss were made by signoff sim at commit a7f669d.
The other line runs and the counter bench at ss are decks assembled as
signoff assembles line2x at that commit, run by hand with cwire at
0.15 fF (line at tt, ss and ff, counter at ss) or with the ff header
(line2x and line at ff), and the line tables were read by pelmeas line.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure, limit
     - tt, 0.15 fF
     - tt, 0.3 fF
     - ss, 0.15 fF
     - ss, 0.3 fF
     - ff, 0.15 fF
     - ff, 0.3 fF
   * - fmin (GHz), at most 2.5
     - 1.647
     - 1.416
     - 1.309
     - 1.129
     - 2.122
     - 1.815
   * - fmax (GHz), at least 4.5
     - 6.342
     - 5.536
     - 5.499
     - 4.713
     - 7.233
     - 6.438
   * - Overlap (%), at least 10
     - 46.29
     - 35.63
     - 32.20
     - 27.42
     - 54.76
     - 50.26
   * - Band 15 at vdd (GHz)
     - 8.112
     - 7.022
     - 6.746
     - 5.743
     - 9.546
     - 8.431
   * - k_line over the bands (/V)
     - 1.164 to 1.725
     - 1.127 to 1.714
     - 1.053 to 1.647
     - 1.012 to 1.630
     - 1.276 to 1.740
     - 1.251 to 1.741
   * - Span (%)
     - 12.4 to 18.9
     - 12.0 to 18.7
     - 11.1 to 17.9
     - 10.7 to 17.7
     - 13.6 to 19.0
     - 13.4 to 19.0
   * - CPU (s)
     - 428
     - 489
     - 543
     - 606
     - 369
     - 428

At ss with 0.3 fF the steps at 0.30 V run from 10.0% (band 1) down to
7.8 to 8.7% in bands 13 to 15, and the smallest overlap is that of bands
14 and 15 (27.4%). Removing 60 off drains from the ring raised band 15 at
0.40 V from 4.348 to 4.713 GHz, and every band with it, so band 0 at
0.30 V rose from 0.778 to 1.129 GHz. The line bench's CPU fell from 1,008
to 606 s at ss with 0.3 fF, because the ring has a third of its devices.

The window bench at tt (signoff sim, commit a7f669d, 609 CPU s) gave a
width of 0.351, 0.357 and 0.384 T and a centre of -0.014, -0.005 and
+0.055 T at bands 0, 8 and 15, with fb gated in all three cases, hit set
only for the reference inside the window, a late clip of 19.4 ps and the
outage checks passed.
The window bench at ss (signoff sim, commit a7f669d, 684 CPU s) gave a
width of 0.343, 0.353 and 0.382 T and a centre of -0.011, +0.003 and
+0.076 T at bands 0, 8 and 15, with the same gating, hit and outage
results and a late clip of 25.4 ps. The centre at band 15 lies outside
T/16 (0.0625 T), against +0.064 T on the main branch.

The counter bench at ss, assembled by hand from the same cells with
0.15 fF, divided at every level at N = 18 and 10 (723 CPU s): band 15 at
vdd 6.742 GHz, required 7.416 GHz, highest level tried and divided
7.592 GHz. The counter's limit lies above that level and was not sought.

4 Outcome
---------

Both rows are met with 0.3 fF at every corner, and the overlap at ss is
27.4% against the 15% that the architecture asks for. The line's own rows
are met at every corner with 0.15 fF. Four points stand against merging the
attempt as it is.

- k_line spreads from 1.012 to 1.630 /V over the bands at ss with
  0.3 fF, against 1.034 to 1.511 /V on the main branch, because it rises
  in the slow bands. Those carry the large capacitors (up to 1.284 fF) behind a
  one-fin switch, whose resistance is likely to shield more of the
  capacitor as the edges get faster. This cause was not checked by a
  run. The loop's gain, and with it the bandwidth rows, moves with
  k_line.
- Band 15 at vdd rises with every band, to 6.746 GHz at ss and 8.112 GHz
  at tt with 0.15 fF. The counter still divides 1.126 times it at ss, but
  tt and ff were not run.
- The window's centre at band 15 and ss is 0.076 T late, outside T/16.
  In band 15 r1 and r2 carry five off drains (with that of the extra
  segment) and r3 and r4 four, against 4.3 on the average ring stage, so
  the replica is heavier than the average stage in the fast bands.
- The loop, model and bandstep benches were not run with this line, so
  its effect on lock, the model's line table and the band change is not
  known. The window at ff was not run.

5 Next attempt
--------------

The next attempt should start from this patch and keep the two-stage,
round-robin placement, which is what fixes the rows. It should then:

1. give segments 1 to 8 (0.587 fF and up) a two-fin switch, or spread
   them over three or four stages, to bring k_line of the slow bands back
   towards that of the fast ones, and rerun the line at ss to compare;
2. refit the capacitors from the steps measured here rather than from the
   assumed 0.05 fF of junctions, aiming at 9.5% at 0.35 V and tt, with
   band 0 still below 2.5 GHz at ff (2.122 GHz with 0.15 fF now);
3. bring the window's centre at band 15 and ss back within T/16, for
   example by a lighter segment set on r3 and r4 or a smaller switch on
   the extra segment of r1 and r2;
4. run the counter bench at tt and ff and the window bench at ff,
   then the bandstep, model and loop benches at one corner before the
   others.
