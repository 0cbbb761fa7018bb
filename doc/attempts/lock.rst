Attempts on lock at ss
======================

The row asks that the loop settle within 100 ns, until the phase error
enters and stays within 5 ps, at every corner. The lock run is the first
use, a ratio change with stored band codes: the loop in lock at one ratio
takes a RATIO write, and the controller's own SWITCH presets vctrl and
applies both codes at the next load instant. vmid can lie up to half a
band step from the new band's lock point, so the run starts from a preset
level half a band step to either side of it, the worst start that the band
plan allows, and the natural start from vmid is printed beside it. The
table below gives each attempt.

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
