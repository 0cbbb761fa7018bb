Attempts on the sign-off's CPU
==============================

The whole signoff run, with its planted faults and the doubled-wire runs,
must take at most 6 CPU-hours (21,600 s), no bench may take over 45
CPU-minutes (2,700 s) at a corner, and .ci/run must end within 75 minutes
on 8 cores. The loop bench runs both ratios side by side, each with a
pump-off carry run and a run from lock of the whole top level at a largest
step of 1.5 ps, about 22 CPU s a nanosecond, and it takes most of the run.
The table below gives each attempt.

.. list-table::
   :header-rows: 1
   :widths: 8 40 26 26

   * - Attempt
     - Change
     - Figures
     - Outcome
   * - 1
     - Looser tolerances of the loop runs (reltol 2e-3 and 3e-3, trtol 14)
       and a largest step of 2 ps, tried on five injections of the run
       from lock (design notes, 2.99).
     - No CPU cut beyond the machine's spread of about 7%; the 2 ps step
       moved the first fb error by 3.5 ps.
     - Not kept.
   * - 2
     - The runs from lock start from the state saved at the end of the
       pump-off carry run (loop2x: a lead-in of three injections), with
       vctrl moved to the pump-on level, so that no release step has to
       die out: 15 injections in the split run instead of 16, 10 in loop2x
       instead of 16 (design notes, 2.103 to 2.107). line2x leaves out vdd,
       the one level that its rows never read, and the model bench makes
       the noise runs of the random-jitter estimate at ss alone (2.120 and
       2.123).
     - Loop bench at ss on a quiet machine: 4,240 s against 4,286 s of
       the same cells from the close (signoff sims of commits 403630b and
       d07349a); the runs from lock fell from 1,389 and 1,404 s to 1,104
       and 1,103 s, but the carry run grew from 425 and 416 s to 626 and
       623 s, because it runs 2.5 ns longer and saves every node. loop2x
       at tt: 2,958 s against 3,410 s. line2x: 978, 1,106 and 805 s
       against 1,097, 1,263 and 969 s. The CI run of commit 4c476eb:
       30,086 CPU s for the benches, the loop bench 4,724, 4,538 and
       5,093 s and loop2x 3,121 and 3,264 s, under up to 12 ngspice runs
       on 8 cores.
     - Kept, because the N = 10 figures are now read settled and the
       gains and carries did not move, but the budgets are still missed.
       The lead-in eats what the shorter runs save, and the machine's
       load inflates every CPU figure of a whole run by 10 to 20%.
   * - 3
     - signoff run with twice as many jobs as cores (16 here), so that the
       loop bench at ss, -40 C, whose row is the project's own and which
       signoff starts after every row of the locked limits, starts with
       the others, and each fault's rerun takes four jobs instead of two
       (``bench_cpu_3.patch``). The CI run of commit 9a31218 without it
       took 7,394 s, the spec check 5,646 s and the faults check 1,731 s.
     - CI run of commit b806265 (this change on commit 9a31218): the loop
       bench at ss, -40 C started 12 minutes in instead of 46, but up to
       22 ngspice runs shared the 8 cores, the loop bench at tt and ss
       printed 5,850 and 5,540 CPU s against 4,985 and 4,682 s, and at ff
       and at ss, -40 C it ran past its 90-minute time-out, so the spec
       check ended ERROR after 6,131 s. The run was stopped in its faults
       check.
     - Not kept. More jobs than cores only stretch every bench, and the
       loop bench's 90 minutes leave no room for that.
   * - 4
     - The row static_phase_error_ss_cold moved from signoff/pelmdll.toml
       into a rows file that the configuration includes ahead of the
       locked limits, so that its loop bench would start with the run
       (``bench_cpu_4.patch``). A toy configuration of three command
       benches that sleep, whose limits file was not named
       ``*.limits.toml``, started the row of the first included file first.
     - CI run of commit b34295a (this change on commit 2b15adf), stopped
       after 23 minutes: the benches started in the order of the locked
       rows, line, pump, pump_mc, loop at tt, ss and ff, model, line2x,
       pump2x and loop2x at tt, and no run at ss, -40 C had begun.
       signoff's configuration reader merges an included file whose name
       ends in ``.limits.toml`` ahead of the others, whatever the order of
       the includes.
     - Not kept. A row of the project's own starts after every locked row.

1 What is left
--------------

The bench is dominated by four transistor runs a corner, two carry runs
of about 600 s and two runs from lock of 1,100 to 1,400 s. A saved state
that a short pump-on run of the same deck writes after the carry run would
let the carry run stop at its own fifth injection, and running both ratios
in one deck would share the bias and starting point. Neither was tried.
