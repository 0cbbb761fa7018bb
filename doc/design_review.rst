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
     - line bench (range_low, range_high, band_overlap) at tt; ss, ff and
       line2x pending with the corners and doubled-wire runs
   * - DR-2
     - The band search rejects end bands that pass the range rows, never
       counts code 0 and can stop a step off.
     - serious
     - Fifth count and end-code rule, as in the plan.
     - pending: controller and logic bench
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
     - pending: controller and model; the transistor loop starts from a
       preset vctrl
   * - DR-5
     - A watchdog that samples ref with a clock locked to ref declares loss
       of reference after every lock.
     - serious
     - Gray count of reference edges read in the tc domain.
     - pending: controller and logic bench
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
     - pump bench (rout_up_mohm, rout_dn_mohm, mismatch_pct); pump_mc pending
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
     - pending: controller and logic bench
   * - DR-10
     - Loss of reference runs vctrl to vss; a reference stuck high shortens
       the injected period to 13T/16.
     - minor
     - Behaviour stated; shortest period to be reported.
     - pending: controller, model and datasheet
   * - DR-11
     - Reserved ratio codes 5 to 7 were accepted.
     - minor
     - Refused by the controller. The counter does not decode them.
     - pending: controller and logic bench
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
     - pending: controller and logic bench
   * - R2-2
     - Ratio and band codes launched from the reference edge can change at
       ld, which follows that edge by one line cycle.
     - serious
     - Rule for the controller: launch ratio and band on ref's falling edge
       and constrain their output delay in the flow.
     - pending: controller, flow, and a transistor case with one code
       change at ld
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
     - pending: model
   * - R2-5
     - A ratio change to a band that was never searched can stay unlocked
       with no error.
     - serious
     - Rule for the controller: search first when the valid bit is clear, and
       start the lock timeout on every ratio change.
     - pending: controller and logic bench
   * - R2-6
     - A reference outage shorter than the watchdog leaves the loop closed at
       vctrl = 0.
     - serious
     - Rule for the controller: on loss of lock, turn injection and pump
       off, preset vctrl and close again with a restart and the timeout.
     - pending: controller and logic bench, outages of 1 to 8 cycles
