Attempts on band_overlap at ss
==============================

The row asks for at least 10% overlap of adjacent bands at every corner. The
line of the main branch gives 6.8% at ss (CI run of commit 8b3ae6f), because
its k_line falls to about 0.85 to 1.24 /V hot, so the band spans barely
exceed the band steps (DR-20). It meets the row at tt and ff.

.. list-table::
   :header-rows: 1
   :widths: 8 40 26 26

   * - Attempt
     - Change
     - Figures
     - Outcome
   * - 1
     - Stage current from two like converters, each an amplifier that forces
       its input across a resistor: vctrl across 10 kOhm and vdd/2 across
       13.3 kOhm, so threshold, temperature and resistor spread leave
       k_line. The line bench also changes the band at the counter's load
       instant. Branch line-dr20, commits f5fc865 to 8bc6a37.
     - overlap 31.3% (tt, 37 of 64 rows by signoff sim and the rest by
       hand with the same deck), 27.0% (ss, signoff sim until its time-out
       after the table) and 39.4% (ff, signoff sim); k_line 1.15 to 1.48 /V
       over the bands in range; loop at ss (signoff sim, commit 1a0fe45)
       locked in 20 ns from a start error of 29.1 ps
     - Row met at every corner, but the line bench took 31 to 35 CPU
       minutes a corner and ran into signoff's time-out at tt and ss, the
       band-change check's last fix was not run, the start error at ss fell
       below 30 ps, and band 15 at vdd reached 11.5 GHz at ff, above what
       the counter bench has shown it divides. Not merged yet.
