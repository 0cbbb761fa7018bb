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
       instant. Its branch was not kept.
     - overlap 31.3% (tt, 37 of 64 rows by signoff sim and the rest by
       hand with the same deck), 27.0% (ss, signoff sim until its time-out
       after the table) and 39.4% (ff, signoff sim); k_line 1.15 to 1.48 /V
       over the bands in range; loop at ss (signoff sim on that branch)
       locked in 20 ns from a start error of 29.1 ps
     - Row met at every corner, but the line bench took 31 to 35 CPU
       minutes a corner and ran into signoff's time-out at tt and ss, the
       band-change check's last fix was not run, the start error at ss fell
       below 30 ps, and band 15 at vdd reached 11.5 GHz at ff, above what
       the counter bench has shown it divides. Not merged, and its branch was not kept.
   * - 2
     - Attempt 1 on the present main branch, with a cap on the vctrl share:
       each converter has equal limiters above its source and its copy,
       and the vctrl converter's limiters take their gate from a third like
       converter (vdd/2 across R/1.4) plus half of iline, so the share stops
       near vctrl = 0.59 V. The line bench runs one transient a band with
       vctrl stepped through its four levels, and prints cpu_s. Its branch
       was not kept.
     - signoff sim on that branch: overlap 25.1% (tt), 20.0% (ss) and 34.0%
       (ff); k_line 1.157 to 1.326, 1.058 to 1.327 and 1.216 to 1.356 /V
       over the bands in range; band 15 at vdd 6.18, 5.23 and 7.16 GHz,
       and the counter bench divides 7.34, 5.84 and 8.86 GHz from that
       line; line bench 1,152, 1,086 and 1,149 CPU seconds
     - Row met at every corner, k_line within 12.3% of 1.21 /V, and band
       15 at vdd at least 10% below what the counter divides. The line
       bench still takes about 19 CPU minutes a corner against the 5
       planned, and the loop bench was not run with this line, so its
       start error at ss is not known. Not merged, and its branch was not kept.
   * - 3
     - The like converters on the present cells, without the limiters and
       the third converter: each source saturates by itself at 0.55 to
       0.62 V of vctrl, which caps band 15 at vdd, and an eighth of iline
       joins the stage current. The line bench runs one transient a band
       and prints cpu_s (design notes, 2.48).
     - signoff sim at 88ca3fe: overlap 32.76% (tt), 20.83% (ss) and
       43.32% (ff); fmin 1.342, 1.090 and 1.652 GHz; fmax 5.718, 4.955 and
       6.548 GHz; k_line 1.278 to 1.465, 1.050 to 1.327 and 1.405 to
       1.565 /V over the bands in range; band 15 at vdd 7.330, 6.096 and
       8.657 GHz; line bench 797, 790 and 835 CPU seconds; the counter
       bench at the same commit divides 8.854, 6.864 and 10.925 GHz
     - Row met at every corner, with range_low and range_high, and the
       counter divides at least 1.127 times band 15 at vdd. k_line lies
       within 19.7% of 1.31 /V over the bands in range, against the 15%
       aimed at, because it falls in the fast bands. Merged into the main branch at commit a9e32cc.
