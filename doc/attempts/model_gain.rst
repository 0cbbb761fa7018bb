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
