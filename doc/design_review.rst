=========================
pelmdll design review
=========================

1 Scope
=======

The plan of pelmdll was reviewed before design work started, from the
specification and the architecture alone. Each finding below names the case
that fails, its severity, the fix taken into the design, and the test or run
that covers it. Where the covering part is not built yet, the entry says
"pending" with that part, and the part stands in signoff/pending.

Severity is *serious* where a binding row of the specification fails, and
*minor* where behaviour is wrong or undefined but no row fails.

2 Findings of the first review
==============================

The table lists the findings of the review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - Binary band capacitors make the period linear in the code, so the step
       between the fastest bands exceeds the span and leaves a gap near
       4.0 GHz at ss.
     - serious
     - The line decodes the 4-bit code into 15 graded segments, each adding
       the band step of 9.5%. The three smallest steps are taken on fewer
       stages, because one segment switch alone adds more than that step.
     - line bench (range_low, range_high, band_overlap) at tt, ss and ff,
       met; line2x at ss with doubled wire (CI run of commit 0ebaac0):
       overlap 3.12% and band 15 at 4.348 GHz, both missed and pending,
       because every segment's switched node carries its own wire load
       (design notes, 2.83); attempt 1 in doc/attempts/line_wire2x.rst
   * - DR-2
     - The band search rejects end bands that pass the range rows, never
       counts code 0 and can stop a step off.
     - serious
     - Fifth count and end-code rule, as in the plan.
     - logic bench, cases cold_start_n10 to cold_start_n18 and calibrate_all
       (the band found for each ratio locks at 0.30 to 0.40 V) and
       impossible_search (a target more than half a span beyond code 15 raises
       the error and leaves the loop open; the bound is half a band step
       since DR-47): 0 failures of 43 (signoff sim,
       commit 05a933e), in the model with synthetic tables; cases search_*
       (targets at code 0, within and just past half a span beyond codes 0
       and 15, the nearer code of the pair and the slower code on a tie): 0
       failures of 65 (signoff sim, commit 931de68)
   * - DR-3
     - A ratio change mixes the old count with the new band.
     - serious
     - The line latches the band and the counter the ratio at the same load
       instant ld, one line cycle after the injected edge.
     - counter bench (a change from N = 18 to 16 takes effect after one
       window); a change in the closed loop is pending with the model runs
   * - DR-4
     - Relock from an 11% error leaves the first-order region and takes up to
       236 ns.
     - serious
     - A ratio write presets vctrl to vmid, where the band table is searched.
     - logic bench, cases relock_n10_n12 to relock_n18_n10 (all 20 ratio
       changes relock within 200 ns with the stored band): 0 failures of 43
       (signoff sim, commit 05a933e), in the model with synthetic tables. No
       relock case reads vctrl at the preset, and the relock on each corner's
       tables is pending with the model bench. The transistor loop starts
       from a preset vctrl
   * - DR-5
     - A watchdog that samples ref with a clock locked to ref declares loss
       of reference after every lock.
     - serious
     - Gray count of reference edges read in the tc domain.
     - logic bench, cases cold_start_n10 to cold_start_n18 and calibrate_all
       (STATUS reads lock only at the end, so no loss of reference was
       declared) and reference_loss_low and reference_loss_high (a real loss
       raises ref_lost within 100 ns): 0 failures of 43 (signoff sim, commit
       05a933e), with the model's tc. The phase of the counter cell's tc is
       pending (gap_sample_phase)
   * - DR-6
     - The lock detector sampled an 83 ps window through the controller's
       clock tree.
     - serious
     - The line samples win with refpd beside the mux and sends one bit, hit.
     - loop bench (hit_in_lock); the controller's use of hit is pending
   * - DR-7
     - Pump output resistance of 100 kOhm gives 2.5% per side and 5 to 6% for
       the worst of 32 seeds.
     - serious
     - Regulated cascodes with opposite-type boosters, each side above
       1 MOhm.
     - pump bench (rout_up_mohm, rout_dn_mohm, mismatch_pct); pump_mc over
       32 seeds at tt, ss and ff: worst 2.29, 1.78 and 2.97% (CI run of
       commit 0ebaac0)
   * - DR-8
     - At 125 C the cascode and booster left too little headroom.
     - serious
     - Budget of Section 6 of the architecture, with the margins printed by
       the pump bench.
     - pump bench (x_up_mv, x_dn_mv and the cascode and booster margins) at
       tt; ss pending with the corners
   * - DR-9
     - Loss of lock armed at the close trips on the plan's own start errors.
     - serious
     - Armed only after lock is flagged; a 1 us lock timeout.
     - logic bench, cases cold_start_n10 to cold_start_n18 and calibrate_all
       (no loss of lock flagged through the close and acquisition, STATUS
       reads lock only): 0 failures of 43 (signoff sim, commit 05a933e), in
       the model; cases lock_loss (lock lost by missed hits, then a restart
       and relock), close_timeout, change_timeout and double_timeout (the
       timeout 1 us after a close or a ratio write): 0 failures of 65
       (signoff sim, commit 931de68); the planted fault
       logic_loss_armed_at_close, loss of lock armed at the close, fails
       151 checks in 44 of 66 cases (signoff sim on a patched copy of
       commit f33efb0, README, Section 2.9)
   * - DR-10
     - Loss of reference runs vctrl to vss; a reference stuck high shortens
       the injected period to 13T/16.
     - minor
     - Behaviour stated; shortest period to be reported.
     - logic bench, cases reference_loss_low and reference_loss_high (vctrl
       below 0.1 V within 12 ns, ref_lost within 100 ns, injection and pump
       off while lost, relock within 2 us of the return, shortest period
       179.3 ps against 0.97 x 13T/16 = 175.1 ps): 0 failures of 43 (signoff
       sim, commit 05a933e), in the model with synthetic tables. The
       datasheet entry is pending
   * - DR-11
     - Reserved ratio codes 5 to 7 were accepted.
     - minor
     - Refused by the controller. The counter does not decode them.
     - logic bench, cases reserved_ratio_5 to reserved_ratio_7 (error raised,
       ratio output, RATIO and lock kept, error cleared) and registers (a
       write of 7 is refused): 0 failures of 43; reset bench,
       readback_errors = 0 (both signoff sim, commit 05a933e)
   * - DR-12
     - A change of inj_en inside a window cuts it short.
     - minor
     - The line latches inj only while win is low.
     - pending: a line case that toggles inj inside a window
   * - DR-13
     - The model tables did not cover acquisition.
     - minor
     - Tables from 0 V to vdd.
     - pending: model
   * - DR-14
     - The spread of G used the whole upper margin.
     - minor
     - Design centre G = 0.30.
     - line bench prints k_line; the bandwidth rows are pending with the
       model
   * - DR-15
     - The loop bench exceeded its CPU budget.
     - minor
     - One ratio per run in this first loop, timed.
     - loop bench (cpu_s), recorded in the README
   * - DR-16
     - The window tolerance allowed a width of T/2.
     - minor
     - Width 3T/8 within T/16, centre within T/16.
     - loop bench (win_width_frac, win_centre_frac)
   * - DR-17
     - The loop closed at a random counter phase after the search.
     - minor
     - rst holds win high, so the ring passes ref, and the counter restarts
       on the first line edge after release.
     - counter bench (first_window_edge) and loop bench (start_error_ps)

3 Cases of the second review
============================

The second review of the plan found six more cases. Each is listed with the
state of the part it concerns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R2-1
     - After a reference loss the loop closes again without a counter
       restart, so the window can sit up to 9T from the reference edge and
       the tile clock can get a runt pulse.
     - serious
     - Rule for the controller: after a reference loss, keep injection and
       pump off, preset vctrl, load the codes, restart the counter on ref,
       then enable.
     - logic bench, cases reference_loss_low, reference_loss_high, outage_1 to
       outage_8 and outage_gate: 0 failures of 43 (signoff sim, commit
       05a933e), in the model. They check that injection and pump are off
       while the reference is lost (the two long losses) or fall within 20 ns
       of the first missed edge (outage_gate), and after the return no period
       below 0.97 x 13T/16 and a relock within 2 us. Cases recover_order_gap
       and recover_order_lost read the order of injection and pump off,
       preset, codes, counter restart and enable: 0 failures of 65 (signoff
       sim, commit 931de68). No transistor run covers the order, and no case
       runs into the lock timeout in RECOVER, so both are pending
   * - R2-2
     - Ratio and band codes launched from the reference edge can change at
       ld, which follows that edge by one line cycle.
     - serious
     - Rule for the controller: launch ratio and band on ref's falling edge
       and constrain their output delay in the flow.
     - logic bench, case codes_on_falling (28 ratio and band changes, each
       on a falling edge of ref): 0 failures of 65 (signoff sim, commit
       931de68). The flow constrains the output delay of ratio, band,
       pump_en, inj_en and preset at 1000 ps from the falling edge (flow
       bench, signoff sim of commit 22eb0ee: setup slack 0.426 ns at the
       slow corner). A transistor case with one code change at ld is
       pending
   * - R2-3
     - Enabling the PFD just after a reference edge makes it pair fb with
       the next reference edge and pump the wrong way.
     - serious
     - pump_en changes on ref's falling edge. The loop bench enables the PFD
       that way, and the PFD bench has a case with fb late at enable.
     - pfd bench (late_fb_first_up_ps, late_fb_first_dn_ps); the
       controller's timing is pending
   * - R2-4
     - The model-agreement row passes with a loop gain far from the model's.
     - serious
     - Rule for the model bench: extract G from the transistor loop's
       successive errors and hold it within 20% of the model's and inside
       0.222 to 0.395.
     - loop bench: a 30 ps phase step at N = 18 after lock, with the
       model's step from tables of the same band, prints gain_transistor
       and gain_model: 0.367 and 0.343 at tt, 0.488 and 0.504 at ff, and at
       ss the clipped first injection gives -0.201 against 0.186 (signoff
       sim runs of commit dd5c32e, design notes 2.47). No check holds the
       rule yet (model_gain_check)
   * - R2-5
     - A ratio change to a band that was never searched can stay unlocked
       with no error.
     - serious
     - Rule for the controller: search first when the valid bit is clear, and
       start the lock timeout on every ratio change.
     - logic bench, cases write_during_search (a write of an unsearched ratio
       during a search is searched and locks within 3 us) and registers (a
       valid stored code is used without a search): 0 failures of 43 (signoff
       sim, commit 05a933e), in the model; cases relock_unsearched_n10_n16
       and relock_unsearched_n18_n12 (from lock to an unsearched ratio, a
       search and lock within 3 us) and change_timeout: 0 failures of 65
       (signoff sim, commit 931de68)
   * - R2-6
     - A reference outage shorter than the watchdog leaves the loop closed at
       vctrl = 0.
     - serious
     - A gap detector in the tc domain turns injection and pump off one tc
       period after a missing reference edge in lock, and the return relocks
       through a preset, a restart and the timeout.
     - logic bench, cases outage_1 to outage_8 and outage_gate: 0 failures
       of 43 (signoff sim, commit 0f31010)

4 Findings of the review of the first transistor loop
=====================================================

The first transistor loop was reviewed from its netlists, benches, results
and notes. The table lists each finding with the run that shows its fix, or
the part that will. "Loop bench, tt" is the run of ``benches/loop.sh`` at the
typical corner named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-18
     - The loop deck set vmid to vdd/2 by .ic under uic, the supply step
       carried it to 0.70 V, the start-up device stayed on and the ring ran
       20% fast.
     - serious
     - No .ic on a node that a capacitor couples to a supply. The loop run
       starts from an operating point seeded by a settled bias run, the line
       decks ramp their supply, and the start-up device is turned off by a
       copy of the core once it runs.
     - loop bench, tt (first_period_error_pct, vctrl_lock_v); bias bench
       (startup_leak_na) at tt, ss and ff
   * - DR-19
     - The window closes on the mux output, so a late or missing reference
       holds the ring and is never clipped.
     - serious
     - Both window edges come from a replica of four line stages driven
       from s6, starved and loaded like the line, so a late reference is
       clipped at the window's end and a lost one leaves the ring, counter
       and tc running. hit also needs a reference edge inside the window
       (design notes, 2.49).
     - window bench at tt, ss and ff (signoff sim runs of commit 895032d):
       widths 0.333 to 0.378 T and centres -0.016 to +0.064 T at bands 0, 8
       and 15, a reference T/4 late clipped 15.5 to 25.4 ps after the own
       edge, hit 0 early, 1 inside and 0 late, and the ring and tc running
       with hit 0 through four missing reference periods; the centre at
       band 15 at ss is open (window_centre)
   * - DR-20
     - k_line follows threshold, temperature and resistor spread, so G
       leaves its window.
     - serious
     - The stage current is the sum of two like converters, vctrl across
       10 kOhm and vdd/2 across 14.7 kOhm, each forced by an amplifier
       (design notes, 2.48). k_line spans 1.050 to 1.565 /V over the bands
       in range at tt, ss and ff, and the overlap is 32.8%, 20.8% and
       43.3%. With the window of DR-19 merged as well the bandwidth is
       14.3 to 16.5 MHz at tt, 11.6 to 13.8 MHz at ss and 16.8 to 19.2 MHz
       at ff.
     - line bench (kline_min_per_v, kline_max_per_v, overlap_pct) at tt, ss
       and ff (signoff sim runs of commit 88ca3fe); line and model benches
       (bw_min_mhz, bw_max_mhz) in the CI run of commit 6caa0a1
   * - DR-21
     - Floating segment nodes and zero-state starts stop line and loop
       transients.
     - serious
     - Each off segment's node is clamped to vdd by a one-fin pmos gated by
       the segment's own select. The line bench ramps its supply and has no
       rshunt. The loop bench's first operating point still needs a shunt
       (design notes, 2.23).
     - line bench at tt, ss and ff; bandstep bench, band 7 to 8 and back
       at ld inside one transient at N = 18: the period holds within
       0.003% until ld and then steps by -8.5% and +9.4% (signoff sim at
       tt of the commit that adds the bench)
   * - DR-22
     - The loop bench costs about 1,700 s of CPU a corner.
     - serious
     - The loop decks save only the vectors used, the line table takes
       three bands, the pump reference settles in a run of the bias alone,
       and the run stops at 85 ns, with N = 18 and 10 side by side. The
       loop bench prints loop_cpu_s for each ratio and
       cpu_s, and the block benches print cpu_s, apart from the line bench.
     - loop bench, tt; pfd, counter, pump, bias, buffer and loopcap benches
       at tt, ss and ff; the line bench's CPU time pending
   * - DR-23
     - vctrl leaks about 20 nA against a 5 nA budget.
     - minor
     - Measured by the model bench on the pump, the loop capacitor and the
       preset switch with the pump off and preset low: 0.056, -0.012 and
       0.076 nA at tt, ss (125 C) and ff, positive discharging vctrl. The
       line's gate is left out, and its share was under 0.2 pA in a run that
       held it.
     - model bench at tt, ss and ff (signoff sim, commits 672c0e2 and
       f871f2a)
   * - DR-24
     - The PFD reset delay is 47 ps at ss and 27 ps at ff.
     - minor
     - Most of the delay is the rise of one node through a pmos at low gate
       drive, which runs faster hot, so it cancels the spread of the other
       gates (design notes, 2.36). 35.0, 36.8 and 33.3 ps at tt, ss and ff.
       The crossings still leave the range (pfd_reset_crossings).
     - pfd bench at tt, ss and ff (signoff sim, commit a154680)
   * - DR-25
     - The up cascode has 13 mV over 4kT/q at ss.
     - minor
     - Not fixed yet.
     - pump_mc prints the least margin over all draws (CI run of commit
       0ebaac0): 28.1, -7.0 and 11.9 mV at tt, ss and ff, the up cascode
       below zero in 7 of 32 seeds at ss with the bias's 11.24 uA
       (pump_headroom_mc pending); the crossings pending
   * - DR-26
     - The counter was checked only at tt with an ideal clock.
     - minor
     - The counter bench clocks the counter from the line's own tap at band
       15 and vdd, with iline raised to run faster, at N = 18 and 10. q2's
       output stage went from 2 to 6 fins, because its slow edge lost the
       window above 7.5 GHz at ss (design notes, 2.39). The highest input
       divided over the 1.1 x band-15 frequency is 1.26, 1.12 and 1.38 at
       tt, ss and ff.
     - counter bench at tt, ss and ff (signoff sim, commit 2f7394d)
   * - DR-27
     - rst was released at a fixed time, and the inj latch kept its
       power-up state during restart.
     - minor
     - rst falls 50 ps after a rising reference edge, as a flop of the
       controller launches it, and the inj latch is also transparent while
       ld is high, which rst holds. The mux still makes a short period at
       the release (restart_min_period_ps).
     - loop bench, tt; the runt is an open item (restart_runt)
   * - DR-28
     - The loop closed before the pump reference had settled.
     - minor
     - The bias settles in a 400 ns run of its own, and its slow nodes hold
       the loop run's operating point.
     - loop bench, tt (icp_close_ua, icp_settled_ua and the error trace);
       the errors after the phase step fall by the model's G within 7% at
       tt and 4% at ff, and not at ss (model_agreement, signoff sim runs of
       commit dd5c32e)

5 Findings of the review of the corners loop
============================================

The loop with the controller, the model and three corners was reviewed from
its cells, benches, controller, model and notes, with a rerun of the whole
CI. The table lists each finding with the run that shows its fix, or the
part that will.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-29
     - The sequencer holds inj_en low through restart, while the cells and
       the model let the mux pass ref then, so every close from LOAD starts
       at an arbitrary ring phase.
     - serious
     - inj_en is high whenever restart is, in one table of every
       controller output in every sequencer state (controller description,
       Section 4.1), followed by the RTL and the model. The cells pass ref
       while restart and inj are high (design notes, 2.50).
     - logic bench, the close rule checked at every output change in cases
       codes_on_falling, lock_loss and impossible_search: 0 failures of 65,
       and with the clk_en column 0 failures of 66 (CI run of commit
       f03a83f); model known-answer tests of a held ring with and without injection;
       the loop and close benches replay the controller's pins
       (benches/loop.sh), the loop bench in CI
   * - DR-30
     - The model's window is fixed at 13/16 to 19/16 of the ring's phase,
       while the cells close it on the mux output and centre it up to
       0.097 T late.
     - serious
     - Both window edges from line taps (DR-19). The model takes a window
       width and centre, and the loop bench's model step takes those that
       its own run measured. The model bench still uses the nominal window.
     - window bench (DR-19); loop bench at tt, ss and ff (model_error_pct,
       model_gain_error_pct); the window deck holds ref low for ten
       reference periods after its centred edges at band 13, and the ring
       and tc run on and hit reads 0 at tt, ss and ff (signoff sim runs of
       the window deck of commit a238e20). That deck has no pump, so vctrl
       is held and not in a locked loop. The model bench's window is
       pending (window_model_bench)
   * - DR-31
     - The transistor lock starts from a vctrl and band that the bench
       picks, not from the controller's close at vmid with the searched band.
     - serious
     - The loop bench (the split run) and the close bench
       (benches/loop.sh) take the searched band and every pin change from
       the controller's own cold start in Icarus (benches/close.sh), and
       pelmodel close starts the Verilated controller from the searched
       band as a stored entry. The whole close starts vctrl at vmid with
       preset on.
     - loop bench in CI (commit 8f4b904): start_error_ps 102.9 / 9.9 ps at
       tt, 153.1 / 64.7 ps at ss and 89.6 / 99.9 ps at ff (N = 18 / 10).
       The lock rows now come from the ratio change (DR-39). Whole
       close at N = 18 (signoff sim runs of commit a238e20): first error
       99.6 ps at tt and 165.6 ps at ss, lock 32 and 52 ns (README,
       Section 2.7)
   * - DR-32
     - model_agreement reads 100 times the difference of the loop gains, so
       it passes a transistor G from 0.14 to 0.54 against the model's 0.34.
     - serious
     - The locked row model_gain holds the two gains within 20%. The loop
       bench prints model_gain_error_pct from the same phase step.
     - loop bench at tt, ss and ff (model_gain_error_pct): 27.51%, 75.49%
       and 5.28% in the CI run of commit 8f4b904; with the late step and
       the carry (DR-37) 12.96%, 3.63% and 1.05% in the CI run of commit
       f03a83f, met (doc/attempts/model_gain.rst)
   * - DR-33
     - The loop bench takes 5,522 to 6,050 CPU seconds a corner.
     - serious
     - The loop bench is the split run (benches/loop.sh): the model's
       settling run from the close with the line fitted to the ring in the
       loop, and the transistors from the fitted lock point for 11
       injections at N = 10 and 20 at N = 18 with the step at the eleventh.
     - CI run of commit 8f4b904: the loop bench took 3,052, 2,776 and
       4,547 CPU seconds at tt, ss and ff, over 45 CPU-minutes at every
       corner (bench_cpu), and the signoff run's sum was 19,723 CPU seconds,
       5.48 CPU-hours. In the CI run of commit f03a83f the loop bench took
       3,829, 3,702 and 4,222 CPU seconds and the sum was 18,093 (DR-41)
   * - DR-34
     - Records cite branches and commits that are not in the repository.
     - minor
     - An attempt that is not merged is kept as a patch beside its record
       under doc/attempts/, and records cite commits of the main branch.
     - the attempt records and the README
   * - DR-35
     - The model bench prints line_slope_faults and line_order_faults but
       does not stop on them.
     - minor
     - The model refuses a line table whose period does not fall with
       vctrl, flat included, or whose band is not faster than the band below
       at a level where both run, and the model and loop benches stop on it.
     - known-answer tests line period rising with vctrl, line period flat
       with vctrl, line band slower than the band below and line one band
       alone, rising (make test)
   * - DR-36
     - The model's preset time constant is 1 ns at every corner.
     - minor
     - The model bench presets the loop capacitor from 0.1 V above vmid
       at its corner and gives the model the time to 1/e of that error
       (0.27 ns at tt in a hand run of the same deck).
     - model bench at tt, ss and ff (preset_tau_ns)

6 Findings of the review of the split run
=========================================

The split run as the loop bench and the whole close from the controller's
close were reviewed from their cells, benches, sequencer, model, README,
notes and attempt records, with a rerun of the whole CI. The table lists
each finding with the run that shows its fix, or the part that will.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-37
     - The 30 ps early step reaches the window's opening at ss, so
       model_gain reads the window, and the model's G was its static gain,
       not the fall of its own errors.
     - serious
     - A 20 ps late step at the seventh injection at N = 18 and 10, which
       the bench holds at least 10 ps inside the window's late half. The
       model's G is -e2/e1 of its own step. A pump-off run of the loop from
       the fitted lock point measures the carry c of the searched band at
       the corner, which the model adds at every injection. pelmeas fit
       fits G and c over the ten errors after the step, for the transistors
       and the model.
     - loop bench in CI (commit f03a83f): model_gain_error_pct 12.96, 3.63
       and 1.05% at tt, ss and ff, model_error_pct 3.22,
       4.27 and 2.56%, step margins to the window's edge of at
       least 19.6 ps. The model bench's bandwidth rows take no carry
       table yet (carry_model_bench); the loop bench prints the bandwidth of
       its two bands with the measured carry (bw_carry_mhz)
   * - DR-38
     - The settling run starts from another first error than the whole
       close.
     - serious
     - pelmodel close takes the counter's release step (the first error of
       the pump-off run), the settled offset (the run from lock's settled
       level) and the preset step as the switch opens (the preset deck, now
       shared by the model and loop benches).
     - whole close at tt against its settling run (README, Section 2.7):
       first error 99.0 ps on transistors against 103.8 ps
       in the model (signoff sim, commit eddd0fe), 165.0 against 159.6 ps
       at ss and 87.3 against 82.6 ps at ff (commit b3bfa43), so ss lies
       0.3 ps over the 5 ps aimed at (close_first_error)
   * - DR-39
     - The lock rows come from the cold close, which starts 9.9 ps from
       lock at tt and N = 10.
     - serious
     - The lock rows come from the model's ratio change with the
       controller's own SWITCH, into N = 18 and into N = 10 from lock at the
       other ratio, with the preset level half a band step either side of
       the new lock point and from vmid.
     - loop bench in CI: start_error_ps 179.4, 181.0 and
       190.2 ps, lock_ns 96, 116 and 92 ns at tt,
       ss and ff; natural_start_error_ps from vmid beside them. lock misses
       at ss (doc/attempts/lock.rst)
   * - DR-40
     - The tile clock runs up to 13% fast while the loop settles.
     - serious
     - The buffer gates the clock glitch-free: clk_en from the controller
       is retimed by two flip-flops on the gated clock and taken by a latch
       that is open while the clock is low. The controller's clk_en is the
       lock flag, low from reset, a ratio write, a close and a loss of lock
       or reference (controller description, Sections 4.1 and 4.6).
     - buffer bench at tt, ss and ff and at both crossings by hand: enable
       walked over 16 phases at 4.5 GHz, no fault, shortest period 222.2 ps
       (signoff sim runs of the buffer branch, commit dcc167c); logic bench
       checks clk_en in every state, 0 failures of 66; model bench
       clock_off_ns and shortest_clk_out_ps; whole close at tt with the
       lock flag of its own hits (README, Section 2.7)
   * - DR-41
     - The 8 CPU-hour budget breaks once the doubled-wire runs, the
       mismatch run, the flow and the faults are added.
     - serious
     - The ff stop at 1.5 ps is mended (wire load on the bench's tc and hit
       gates, design notes, 2.72), the step comes at the seventh injection,
       and the line and model benches take about half their CPU.
     - README, Section 2.5: the CI run's sum with every bench, the flow and
       the four faults. The loop bench stays over 45 CPU-minutes a corner
       (bench_cpu)
   * - DR-42
     - Lock at ss and N = 18 lies at 0.2974 V, outside the 0.30 to 0.40 V
       where the pump is held.
     - minor
     - The pump bench also prints the mismatch over vmid less and plus
       45 mV, half the largest band step over the lowest k_line.
     - pump bench in CI: mismatch_lock_range_pct 0.078, 0.163 and 0.097% at tt, ss and ff
   * - DR-43
     - doc/results.md labels model rows as schematic.
     - minor
     - doc/results.sh names each row's source from its own list and stops
       on a row it does not know.
     - doc/results.md generated from the CI run (commit f03a83f)
   * - DR-44
     - The shortest period is measured at the mux, not at clk_out.
     - minor
     - The loop and close benches read clk_out too.
     - close bench (shortest_clk_out_period_ps) at tt, ss and ff; the runs
       from lock no longer contain the release since DR-51
   * - DR-45
     - The counter has 2.4 to 2.8% speed margin at ss, and the hot fast
       crossing is not run.
     - minor
     - None yet. The counter bench runs at the crossings with the other
       blocks' shortest benches.
     - counter bench at the crossings (signoff sim of commit dda9bcb):
       speed margin 1.139 at ss, -40 C and at least 1.031 at ff, 125 C,
       0.665 V, where 9.06 GHz, the bench's highest clock, still divided
       (doc/crossings.md)
   * - DR-46
     - The line bench takes its first reading before the bias and ring
       settle at the slow-cold crossing.
     - minor
     - Every reading waits until two successive periods and iline agree
       within 0.2%, with at most 40 waits.
     - line bench at ss, 0.665 V and -40 C (signoff sim, commit d7f6224):
       1.132 to 5.000 GHz, overlap 34.17% (design notes, 2.58)

7 Findings of the review of the built specification
===================================================

The whole built specification was reviewed from its cells, sequencer, band
search, loop and model benches, model, fault patches, crossings and
datasheet, with runs of the model's ratio change, a reduced deck of the
phase-detector paths over 32 seeds and a rerun of the whole CI. The
findings concern margin. The table lists each with the run that shows its
fix, or the work that takes it and the pending key that holds it until
then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-47
     - The lock run's slow start presets the old band too, so the old
       ratio's last count runs 12.5% slow and the errors ring through zero
       (116 ns at ss), and the band search accepts an end band half a span
       beyond it.
     - serious
     - The band search takes an end code only within half a band step of
       it. SWITCH lasts one cycle: the codes change and the pump stops on
       the falling edge, and preset rises on the rising edge whose
       injection loads the codes, so the old ratio's last count runs at
       its own lock point. The loop bench starts each change at the
       search's own acceptance bound on both sides and prints
       lock_overshoots (design notes, 2.110 to 2.113).
     - logic bench: searches 0.4 of a step past codes 0 and 15 pass and
       0.6 raise the error, 0 failures of 69 cases (signoff sim, commit
       65abd4b); ratio changes at ss on the loop bench's inputs of commit
       d07349a rerun with commit 834e1d3: worst 92 ns; CI run of commit
       4c476eb: lock 80, 92 and 80 ns at tt, ss and ff, met, but up to three
       crossings of zero (lock_overshoots pending, three attempts in
       doc/attempts/lock.rst)
   * - DR-48
     - The bandwidth rows leave out the carry, which at ff would lift fast
       bands past 20 MHz.
     - serious
     - Taken by the line's rework for layout: the carry's source in the
       line is removed and what remains is tabled into the model bench.
     - pending: carry_model_bench
   * - DR-49
     - The static phase error has no room for path mismatch, and the
       mux's output gate adds 1.0 to 1.5 ps of its own.
     - serious
     - The mux's output gate is symmetric, and fb carries the load of the
       hit sampler's clock as refpd does (design notes, 2.151). The 32-seed
       run of the PFD, refpd, fb and mux devices is not built.
     - pending: path_mismatch_mc
   * - DR-50
     - With doubled wire the fast end of the line collapses, and N = 18
       gets no band at ss.
     - serious
     - Taken by the line's rework for layout: two-stage segments with
       capacitors large beside their wire, replica stages that copy their
       ring stage, the fixed tap delay compensated and the counter's
       margin restored.
     - pending: range_high_wire2x, band_overlap_wire2x,
       static_phase_error_wire2x, deterministic_jitter_wire2x
   * - DR-51
     - The sign-off's CPU overrun is structural: 32,349 CPU s against
       28,800, and the loop bench over 45 CPU-minutes a corner.
     - serious
     - The runs from lock start from a state saved at the end of a
       pump-off lead-in, with vctrl moved to the pump-on level, so no
       release step dies out: 14 injections in the split run and 10 in
       loop2x, and the N = 10 figures are read settled. line2x drops the
       vdd level that its rows never read, the model bench makes its
       noise runs at ss alone, and the line fault's reruns follow
       (design notes, 2.103 to 2.107 and 2.120 to 2.123). The loop
       bench still runs over 45 CPU-minutes a corner, because the
       lead-in grows as the runs from lock shrink.
     - loop bench at ss (signoff sim of commit 403630b): spe 4.14 and
       4.48 ps, G and c within 0.004 of the old run; the CI run of commit
       4c476eb took 30,086 CPU s for its benches, the loop bench 4,538 to
       5,093 s a corner (README Section 2.5, doc/attempts/bench_cpu.rst);
       bench_cpu and ci_time pending
   * - DR-52
     - A reference stuck high passes one 180.6 ps period to the tile.
     - minor
     - Taken by the line's rework: the mux arms its reference side only
       after the reference has fallen since the last injection.
     - pending: stuck_high_clk_out
   * - DR-53
     - The window bench's crossing miss comes from the bench, which
       stops band 15 before the ring starts.
     - minor
     - Every transient of the window bench holds rst and waits by the
       line bench's test until two periods and the bias current agree
       within 0.2% (design notes, 2.130).
     - window bench at ss, -40 C, 0.665 V, cscale 0.8 (signoff sim,
       commit ab0cdee): widths 0.337, 0.342, 0.377 and centres -0.011,
       +0.013, +0.046 at bands 0, 8 and 15, hits 0, 1, 0; tt, ss and ff
       as at commit 895032d
   * - DR-54
     - The random-jitter linearity check compares kicks at different
       phases and cannot fail, and the line's shared bias gives more
       jitter than the line.
     - minor
     - Each larger kick is placed four of the line's own periods after
       its small kick, at the same phase, and a pair ratio outside 0.8 to
       1.25 stops the estimate (design notes, 2.121 and 2.122). The quiet
       bias is taken by the line's rework.
     - model bench at ss, two runs of commit 03b1022 with identical
       figures: pair ratio 0.958, largest pair gap 0.0030 of a period;
       random_jitter_stretch pending
   * - DR-55
     - The datasheet omits the clock-off time and the basis of its
       stuck-reference figures, and passives.sh ran no post step.
     - minor
     - Datasheet Section 5.3 gives the clock-off time of the ratio
       changes and of the close, and Section 5.4 says its stuck-reference
       periods come from the logic bench's own tables. passives.sh runs
       each bench's own post step from signoff/pelmdll.toml.
     - datasheet from the CI run; passives.sh on the pump deck at ss,
       -40 C (commit ab0cdee): 0.056%

8 Faults found after the reviews
================================

The table lists a fault that a run found after the reviews.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F-1
     - Static phase error 4.945 ps at ss, -40 C, 0.665 V, 0.055 ps
       inside 5 ps.
     - minor
     - Matched PFD input loads and a symmetric mux output gate.
     - static_phase_error_ss_cold, loop bench (design notes, 2.151)
