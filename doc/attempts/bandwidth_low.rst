Attempts on bandwidth_low at ss
===============================

The row asks for a loop bandwidth of at least 10 MHz at every ratio and
corner. The line of the main branch gives 8.99 MHz at ss and N = 18 (model
bench, signoff sim of commit 672c0e2), because its k_line falls to
0.93 /V at band 14 hot (DR-20). It meets the row at tt (16.96 MHz) and ff
(26.92 MHz).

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
       band_overlap). Branch line-dr20, commits f5fc865 to 8bc6a37.
     - The model bench was not run with this line.
     - No figure.
   * - 2
     - The like converters with a cap on the vctrl share near 0.59 V
       (attempt 2 of band_overlap). Branch line-dr20b, commit e81f2fb.
     - signoff sim of the model bench: 10.18 MHz at ss (N = 18, band 15,
       G = 0.226) and 12.23 MHz at tt (N = 18, band 13, G = 0.265); 1,369
       and 1,289 CPU seconds; ff not run
     - Met at ss by 1.8% and at tt, in each case at N = 18, whose band has
       the lowest k_line. ff was not run, nor the loop bench with this
       line. Not merged yet.
