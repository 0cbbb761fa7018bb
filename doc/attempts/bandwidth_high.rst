Attempts on bandwidth_high at tt and ff
=======================================

The row asks for a loop bandwidth of at most 20 MHz at every ratio and
corner. The line of the main branch gives 21.46 MHz at tt and 31.42 MHz at
ff, both at N = 10 (model bench, signoff sim of commit f871f2a), because
its k_line rises to 1.79 and 2.24 /V in the slow bands (DR-20). It meets
the row at ss (11.18 MHz).

The table below gives each attempt.

.. list-table::
   :header-rows: 1
   :widths: 8 40 26 26

   * - Attempt
     - Change
     - Figures
     - Outcome
   * - 1
     - Line stage current from two like converters (attempt 1 of
       band_overlap). Its branch was not kept.
     - The model bench was not run with this line.
     - No figure.
   * - 2
     - The like converters with a cap on the vctrl share near 0.59 V
       (attempt 2 of band_overlap). Its branch was not kept.
     - signoff sim of the model bench: 14.02 MHz at tt (N = 10, band 6,
       G = 0.297) and 13.25 MHz at ss (N = 10, band 8); 1,289 and 1,369
       CPU seconds; ff not run
     - Met at tt and ss. At ff the line bench gives k_line of at most
       1.356 /V over the bands in range, against 2.24 /V before, but the
       row at ff stays open until the model bench runs there. The loop bench
       was not run with this line. Not merged, and its branch was not kept.
   * - 3
     - The like converters on the present cells, each source saturating by
       itself, with an eighth of iline in the stage current (attempt 3 of
       band_overlap, design notes, 2.48).
     - signoff sim of the model bench at 88ca3fe: 19.04 MHz at ff (N = 10,
       band 4, G = 0.380), 16.26 MHz at tt (N = 10, band 6, G = 0.335) and
       13.32 MHz at ss (N = 10, band 8, G = 0.284); 1,741, 1,305 and 1,231
       CPU seconds
     - Met at every corner, at ff by 4.8%. The same runs miss
       bandwidth_low at ss by 1.1% (attempt 3 there), and centring G
       would leave about 1.7% here. Merged into the main branch at commit a9e32cc.
       The CI run of commit 6caa0a1, with the window of design notes 2.49,
       gave 16.53, 13.82 and 19.19 MHz at tt, ss and ff.
