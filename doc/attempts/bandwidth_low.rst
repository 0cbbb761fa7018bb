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
       band_overlap). Its branch was not kept.
     - The model bench was not run with this line.
     - No figure.
   * - 2
     - The like converters with a cap on the vctrl share near 0.59 V
       (attempt 2 of band_overlap). Its branch was not kept.
     - signoff sim of the model bench: 10.18 MHz at ss (N = 18, band 15,
       G = 0.226) and 12.23 MHz at tt (N = 18, band 13, G = 0.265); 1,369
       and 1,289 CPU seconds; ff not run
     - Met at ss by 1.8% and at tt, in each case at N = 18, whose band has
       the lowest k_line. ff was not run, nor the loop bench with this
       line. Not merged, and its branch was not kept.
   * - 3
     - The like converters on the present cells, each source saturating by
       itself, with an eighth of iline in the stage current (attempt 3 of
       band_overlap, design notes, 2.48).
     - signoff sim of the model bench at 88ca3fe: 9.888 MHz at ss (N = 16,
       band 13, vctrl 0.367 V at lock, G = 0.220), 13.61 MHz at tt (N = 16,
       band 11, G = 0.290) and 16.39 MHz at ff (N = 16, band 9,
       G = 0.338); 1,231, 1,305 and 1,741 CPU seconds
     - Met at tt and ff, missed at ss by 1.1%. Over ratios and corners G
       spans 0.220 to 0.380, a ratio of 1.73 against the 1.78 of the
       window, so both bandwidth rows can hold only with G centred. Scaled
       from these runs, a fixed share about 2.5% smaller (14.7 to about
       15.7 kOhm) would give about 10.2 MHz at ss and 19.7 MHz at ff. That
       change has not been run. Merged into the main branch at commit a9e32cc. With the window of
       design notes 2.49 merged as well, the ring runs up to 1% faster
       and the search picks other bands, and the CI run of commit
       6caa0a1 gave 14.32 MHz at tt, 11.62 MHz at ss (N = 18) and
       16.81 MHz at ff, so the row is met.
