Attempts on model_gain at tt and ss
===================================

The row asks that the loop gain G of the transistor loop, read from the
fall of the second phase error against the first after a 30 ps phase step
at N = 18, lie within 20% of the model's G at every corner. The table below
gives each attempt.

.. list-table::
   :header-rows: 1
   :widths: 8 40 26 26

   * - Attempt
     - Change
     - Figures
     - Outcome
   * - 1
     - The loop bench prints model_gain_error_pct from its phase step, and
       the model's step takes the window width and centre that the run
       measured (commits 3984616 and 5772a96), with the like-converter line
       and the window timed from the line's replica.
     - CI run of commit 6caa0a1: G 0.398 against 0.305 at tt (30.4%), 0.308
       against 0.234 at ss (31.6%) and 0.342 against 0.350 at ff (2.3%).
       A signoff sim run at tt of the same line with the window of before
       gave 3.0%.
     - Met at ff, missed at tt and ss. The new window raises the
       transistors' gain at tt and ss, and the cause is not found yet.
   * - 2
     - The model's line is fitted to the ring in the loop, whose free-running
       period at tt is 1.04% shorter than the line alone's in band 13 and
       0.51% shorter in band 6 (design notes, 2.53), and the run starts from
       the fitted lock point.
     - Hand run at tt of the split run (benches/loop_split.sh) with the
       fitted line and the 30 ps step from settled lock at N = 18: G 0.396 against 0.310 (27.95%),
       model_error_pct 7.08. In the run from lock at N = 10, the release
       step of 17.6 ps moved vctrl by 1.067 mV against the model's 1.04 mV,
       and free runs of the ring in the loop at three levels gave k_line
       1.457 /V against the table's 1.40 to 1.47 /V, yet the second error
       fell 3.0 ps beyond what that change of vctrl explains.
     - Missed at tt. The charge and the static k_line agree, so the extra
       gain is in the injection itself: the cycle after an injection
       carries about 0.17 of the error back with the opposite sign, and the
       ratio of each transistor error to the one before falls from 0.66 to
       0.44 as the error shrinks (N = 18), where the model's stays near
       0.69. The model resets the phase fully at every injection.
   * - 3
     - The step comes 20 ps late at the seventh injection at N = 18 and 10,
       at least 10 ps inside the window's late half at every corner. The
       model's G is -e2/e1 of its own run, not its static gain. A pump-off
       run of the loop measures the carry of the searched band at the
       corner, which the model adds at every injection, and pelmeas fit
       fits G and c for both loops (commits a09a602, b421e54 and 25c484b).
     - CI run of commit f03a83f, N = 18 / 10: 10.86 / 12.96% at tt,
       3.63 / 2.47% at ss and 1.05 / 0.06% at ff. Without the model's
       carry, signoff sim runs of commit 9b09867 at ff and 07adeba at ss
       gave 13.18% and 12.49%.
     - Met at every corner. The early step of attempts 1 and 2 read the
       window's opening at ss, and the carry that the model lacked is
       0.082 in band 13 at tt, where the fitted carries of the transistors
       and the model are 0.114 and 0.082.


With the split run as the loop bench (CI runs of commits a238e20 and
8f4b904), G is 0.395 against 0.310 at tt (27.51%), 0.448 against 0.256
at ss (75.49%) and 0.335 against 0.353 at ff (5.28%). At ss the controller
searches band 15, where the 30 ps early step reaches the window's opening,
and the transistors' second error of -13.1 ps against the first of
29.2 ps overshoots further than at tt (`doc/attempts/model_agreement.rst`).
The row stood in `signoff/pending` with two attempts recorded until the
third, and is met since.
