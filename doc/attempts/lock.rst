Attempts on lock at ss
======================

The row asks that the loop settle within 100 ns, until the phase error
enters and stays within 5 ps, at every corner, with at most one overshoot
through zero on the way (architecture, Section 5). The lock run is the
first use, a ratio change with stored band codes: the loop in lock at one
ratio takes a RATIO write, and the controller's own SWITCH presets vctrl and
applies both codes at the next load instant. vmid can lie as far from the
new band's lock point as the band search accepts, so the run starts from a
preset level at that bound on either side of it, the worst start that the
band plan allows, and the natural start from vmid is printed beside it.
An overshoot is a change of sign between successive errors beyond the
5 ps tolerance, counted up to lock (lock_overshoots). The table below gives
each attempt.

.. list-table::
   :header-rows: 1
   :widths: 8 40 26 26

   * - Attempt
     - Change
     - Figures
     - Outcome
   * - 1
     - The loop bench runs the model's ratio change (pelmodel switch) into
       N = 18 and into N = 10 from lock at the other ratio, with the fitted
       lines, carry, window, preset time constant, preset step and settled
       offset of the corner, from vmid and from half a band step either side
       (commit 25c484b).
     - CI run of commit f03a83f: at ss 116 ns into N = 18 from the slow
       side (first error +315.8 ps, band 15), 96 ns from the fast side and
       88 ns from vmid; the worst at tt is 96 ns and at ff 92 ns.
     - Missed at ss. Band 15 is the end band, so its half step is taken
       from the step to band 14, which is the largest at ss because the
       band capacitors grow with cscale 1.2. SWITCH raises preset half a
       reference period into the last count at the old ratio, so that count
       runs at the preset level too and its edge is clipped, and the first
       error at the new ratio reaches 7.8% of the reference period against
       the 6% from which the plan's clipped settling stays within 100 ns.
   * - 2
     - The band search takes an end code only within half its step to the
       code beside, as between two codes. SWITCH lasts one cycle: the pump
       falls with the new codes on its falling edge, and preset rises on
       the rising edge whose injection loads them and falls with the pump's
       return half a cycle later, so the old ratio's last count runs at its
       own lock point. The bench takes each start at the search's own
       acceptance bound with one count of resolution in either count
       (commits b653791 and 834e1d3).
     - Ratio changes of the loop bench rerun with this pelmodel on the
       inputs of the loop bench at ss of commit d07349a (Section 1): worst
       lock 92 ns (into N = 18 from the fast side, first error -198.7 ps),
       76 ns from the slow side, 60 and 32 ns from vmid; two overshoots in
       four of the six changes and one in a fifth. tt and ff were not run.
     - Kept. lock_ns is met at ss, with 8 ns to spare. The overshoot count
       is missed: even the start from vmid into N = 18 crosses zero twice.
       While the error lies outside the window each injection corrects only
       the window's reach, 28.7 ps on the early side and 55.0 ps on the
       late side at ss and N = 18, so the phase integrates the frequency
       error, and each crossing sheds about twice the reach. A start of 160
       to 260 ps therefore crosses about twice, whatever the pump's gain.
       The change into N = 18 with this run's lines and pump, the nominal
       window and no carry still crossed at least twice with the loop
       capacitor at 0.46, 1.0 and 1.4 pF and with the window at 7T/16.
   * - 3
     - As attempt 2, and two counts after a ratio change the controller
       restarts the counter for two cycles with the preset off (REPHASE).
       The pump falls half a cycle before the restart, because the held
       ring gives the PFD no own edge to end its pulse. The held counter
       drops the wound-up phase, while vctrl keeps the frequency that the
       pump has reached. The bench gives the model the release step of the
       corner (patch ``lock_3.patch`` on commit 834e1d3).
     - Same inputs as attempt 2: worst lock 80 ns (into N = 18 from the
       slow side, one overshoot), 56 and 64 ns from the fast sides, 64 and
       44 ns from vmid; no other change crosses zero. The lock flag rises
       by 92 ns in every change. tt and ff were not run.
     - Not kept. It meets both criteria at ss, but it adds a restart to
       the ratio change of architecture, Section 7, which keeps the pump
       off only for the load of the codes, so it needs a review first. The
       logic bench on it gave two failures: the close rule of
       codes_on_falling (restart without preset) and the lock timeout of
       change_timeout, 1028 ns after the write against 0.99 to 1.015 us,
       because the timer restarts after REPHASE.

1 Ratio changes at ss
---------------------

The figures below come from the ratio changes of ``benches/loop/switch.sh``
at ss, each run with the same transistor inputs: the fitted lines, pump,
leakage, window, carry, preset and settled offset of the loop bench at ss
of commit d07349a. "Old" is that run's own pelmodel and bench, which started
at half a band step and raised preset half a cycle before the load.
Attempts 2 and 3 start at the search's acceptance bound. Each change takes
under 0.01 CPU s.

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 10 10 10 10

   * - Change, start
     - Run
     - Start (period)
     - First error (ps)
     - Lock (ns)
     - Overshoots
     - Lock flag (ns)
   * - 10 to 18, slow
     - old
     - +4.52%
     - +315.8
     - 116
     - 3
     - 120
   * -
     - 2
     - +5.83%
     - +178.6
     - 76
     - 2
     - 116
   * -
     - 3
     - +5.83%
     - +178.6
     - 80
     - 1
     - 92
   * - 10 to 18, fast
     - old
     - -4.52%
     - -181.0
     - 96
     - 2
     - 108
   * -
     - 2
     - -4.99%
     - -198.7
     - 92
     - 2
     - 96
   * -
     - 3
     - -4.99%
     - -198.7
     - 56
     - 0
     - 84
   * - 10 to 18, vmid
     - old
     - vmid
     - -152.4
     - 88
     - 2
     - 96
   * -
     - 2
     - vmid
     - -157.1
     - 60
     - 2
     - 92
   * -
     - 3
     - vmid
     - -157.1
     - 64
     - 0
     - 80
   * - 18 to 10, slow
     - old
     - +4.72%
     - +188.1
     - 56
     - 1
     - 88
   * -
     - 2
     - +6.49%
     - +259.4
     - 68
     - 2
     - 88
   * -
     - 3
     - +6.49%
     - +259.4
     - 56
     - 0
     - 76
   * - 18 to 10, fast
     - old
     - -4.90%
     - -294.0
     - 84
     - 2
     - 88
   * -
     - 2
     - -5.90%
     - -178.7
     - 52
     - 1
     - 88
   * -
     - 3
     - -5.90%
     - -178.7
     - 64
     - 0
     - 80
   * - 18 to 10, vmid
     - old
     - vmid
     - +45.2
     - 44
     - 0
     - 60
   * -
     - 2
     - vmid
     - +88.5
     - 32
     - 0
     - 60
   * -
     - 3
     - vmid
     - +88.5
     - 44
     - 0
     - 72

The old overshoots were counted with the same rule from 45 errors of the old
pelmodel (commit d07349a) rerun on the same inputs, whose lock figures
matched the run's own. In attempts 2 and 3 the last count at the old ratio
ends 0.15 ps (N = 10) and -0.52 ps (N = 18) from its reference edge, at its
own lock point, where the old SWITCH left it 12.5% slow at N = 10 (design
review, Section 7.1).
