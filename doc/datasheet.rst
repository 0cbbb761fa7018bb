=================
pelmdll datasheet
=================

pelmdll is a multiplying DLL that clocks one tile of a many-core accelerator
at 2.5 to 4.5 GHz from a 250 MHz reference, at ratios N = 10, 12, 14, 16 and
18. It is a pre-layout design on the ASAP7 low-threshold FinFET models at
0.7 V. A current-starved inverter ring is closed through an injection mux,
which puts the reference edge in place of every Nth edge of the ring, so the
phase error gathered over one reference period is cleared at each injection.
A PFD and a gain-boosted charge pump integrate the remaining error on a
single loop capacitor, whose voltage vctrl sets the delay of the line, and
the loop is first order with a bandwidth of 10 to 20 MHz. A SystemVerilog
controller presets a stored band code on every ratio change, searches the
bands at cold start, flags lock and loss of reference, and opens the tile
clock through a glitch-free gate once lock is flagged.

1 Block diagram
===============

The seven analog blocks are hand-written SPICE subcircuits, one a file in
``cells/``, instantiated by ``top/pelmdll.sp``. The controller is in
``rtl/`` with ``pelmdll_ctrl`` as its top level. The signal flow is shown
below.

::

   ref --> receiver --+----------------------> mux --> starved line --+--> buffer --> clk_out
                      |                        ^  ^   (16 bands)      |   (gate)     (100 fF spine)
                      |          line edge     |  |  win              | tap
                      |                        |  +---- counter <-----+
                      v                        |        /N  |
                     PFD <--- fb (own edge, gated by win)   +--> tc, hit --> controller
                      | up, dn                                   (ratio, band, enables)
                      v
    bias --> icp --> gain-boosted pump --> vctrl --> loop capacitor --> line delay

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - pfd
     - tri-state PFD of two NAND latches with a reset delay of 30 to 40 ps,
       both outputs held off while en is low
   * - pump
     - gain-boosted charge pump, Icp = 40 uA, up and down sources as
       regulated cascodes matched by sizing
   * - loopcap
     - 0.69 pF loop capacitor and the preset switch that ties vctrl to vmid
   * - line
     - reference receiver, injection mux, starved line with a 4-bit graded
       band capacitor, window gating of fb, in-window sampler hit
   * - counter
     - TSPC divider at output rate, ratio latched at its load instant, window
       retimed on the line's taps
   * - bias
     - switched-capacitor pump reference, line reference with start-up,
       vmid = vdd/2
   * - buffer
     - glitch-free clock gate and the inverter chain to the 100 fF spine

2 Pins
======

2.1 Pins of the IP
------------------

The pins that an integrator connects are listed below. Every digital pin
swings from vss to vdd.

.. list-table::
   :header-rows: 1
   :widths: 24 10 14 52

   * - Pin
     - Dir
     - Type
     - Range and function
   * - vdd
     - in
     - supply
     - 0.665 to 0.735 V
   * - vss
     - in
     - ground
     - 0 V
   * - ref
     - in
     - clock
     - 250 MHz CMOS reference, 30 ps 20 to 80% edges, clock of the controller
   * - rst_n
     - in
     - digital
     - asynchronous reset of the controller, active low
   * - paddr[3:0], psel, penable, pwrite, pwdata[7:0]
     - in
     - digital
     - APB-style register bus in the ref domain
   * - prdata[7:0]
     - out
     - digital
     - read data
   * - clk_out
     - out
     - clock
     - tile clock, 2.5 to 4.5 GHz into a 100 fF spine, low while clk_en is low
   * - lock
     - out
     - digital
     - lock flag
   * - error
     - out
     - digital
     - sticky error (search error, lock timeout or ratio refused)
   * - ref_lost
     - out
     - digital
     - reference lost, raised by the watchdog without waiting for ref

2.2 Pins of the analog top
--------------------------

The subcircuit ``pelmdll`` in ``top/pelmdll.sp`` has the pins below. All but
ref and clk_out are driven by or read by the controller, and each is a
static level between vss and vdd unless stated.

.. list-table::
   :header-rows: 1
   :widths: 22 10 20 48

   * - Pin
     - Dir
     - Controller port
     - Function
   * - vdd, vss
     - in
     -
     - supply and ground
   * - ref
     - in
     -
     - reference clock
   * - r0, r1, r2
     - in
     - ratio[2:0]
     - ratio code r = (N - 10)/2, taken at the counter's load instant
   * - band0 to band3
     - in
     - band[3:0]
     - band code, 0 slowest, taken at the same load instant
   * - inj
     - in
     - inj_en
     - injection enable, latched by the line only while win is low
   * - rst
     - in
     - restart
     - holds the counter until the reference edge that closes the loop
   * - pump_en
     - in
     - pump_en
     - PFD and pump active
   * - preset
     - in
     - preset
     - vctrl held at vmid
   * - pd
     - in
     - pd
     - bias power-down, all currents off
   * - clk_en
     - in
     - clk_en
     - tile clock gate, switched by the buffer in the clock's low phase
   * - clk_out
     - out
     -
     - tile clock
   * - tc
     - out
     - tc
     - terminal count of the counter, up to 800 MHz
   * - hit
     - out
     - hit
     - 1 when the reference edge fell inside the injection window

3 Registers
===========

The registers are 8 bits wide on the APB-style bus and are listed below. The
fields and the sequence are given in full in the controller's document
(pelmdll controller, Sections 3 and 4).

.. list-table::
   :header-rows: 1
   :widths: 12 16 8 64

   * - Address
     - Register
     - Access
     - Fields
   * - 0x0
     - CTRL
     - RW
     - bit 0 enable, bit 1 calibrate all, bit 2 clear error
   * - 0x1
     - RATIO
     - RW
     - bits 2:0 ratio code 0 to 4, whose write starts a ratio change; a code
       above 4 is refused
   * - 0x2 to 0x6
     - BAND0 to BAND4
     - RW
     - bits 3:0 band code and bit 7 valid, for ratio codes 0 to 4
   * - 0x7
     - STATUS
     - R
     - bit 0 lock, bit 1 busy, bit 2 search error, bit 3 reference lost,
       bit 4 lock lost, bit 5 ratio refused, bit 6 lock timeout
   * - 0x8
     - COUNT
     - R
     - last band-search count, saturated at 255

4 Operating conditions
======================

The IP is characterised under the default conditions below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Value
   * - Reference
     - 250 MHz, 30 ps 20 to 80% edges at the IP's input
   * - Ratios
     - 10, 12, 14, 16, 18
   * - Output load
     - 100 fF spine
   * - Supply
     - 0.700 V, 5% either way
   * - Temperature
     - -40 to 125 C
   * - Devices
     - ASAP7 nmos_lvt and pmos_lvt at l = 20 nm, longer channels as series
       stacks
   * - Passives
     - ideal, scaled by 0.8 to 1.2 over corners (cscale, rscale)
   * - Wire load
     - 0.15 fF on each local net, 0.3 fF in the doubled-wire runs
   * - Mismatch
     - threshold offset of 10 mV sigma for one fin over sqrt(fins), 32 fixed
       seeds

Every figure is taken at the three sign-off corners below, as set in
``signoff/pelmdll.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 18 40

   * - Corner
     - Process
     - Supply
     - Temperature
     - cscale, rscale
   * - tt
     - tt
     - 0.700 V
     - 25 C
     - 1.0
   * - ss
     - ss
     - 0.665 V
     - 125 C
     - 1.2
   * - ff
     - ff
     - 0.735 V
     - -40 C
     - 0.8

The other ends of each range (ss cold, ff hot at low supply, passives at the
opposite end) are covered for the block benches by the crossing runs in
``doc/crossings.md``. Of the loop rows, only the static phase error is also
judged at ss, -40 C, 0.665 V with cscale and rscale 1.2, by the loop bench
(row static_phase_error_ss_cold, Section 5). The loop was not run at ff,
125 C, 0.665 V.

5 Characteristics
=================

Each row of the specification is judged by ``signoff run`` at every corner
that it names. A figure comes from one of the following sources:

- schematic: ngspice on the transistor netlist with 0.15 fF (or 0.3 fF) on
  each local net;
- model: pelmodel, the event-driven loop model around the Verilated
  controller, with its line and pump tables measured by ngspice at the same
  corner in the same bench;
- RTL: the controller's self-checking bench around the model, or its reset
  test in Icarus;
- routed controller: the controller's OpenROAD flow.

No figure is extracted, because no analog block is drawn on ASAP7. The loop
rows take the worst of N = 18 and N = 10. Random jitter is an estimate from
simulated sensitivities and .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient.

.. Begin of the tables generated by doc/datasheet.sh

.. This part is generated by doc/datasheet.sh from the values of the CI run of commit 9a31218 on 2026-12-26. Do not edit it.

Every binding row of the specification is listed below with its figures from
the CI run of commit 9a31218 on 2026-12-26. The bench is named before the dot of the bench figure.
A figure that misses its limit is marked, and "no figure" means that the bench
printed none at that corner. A blank cell is a corner at which the row is not judged.

.. csv-table:: Binding rows
   :header: "Row", "Bench figure", "Limit", "tt", "ss", "ff", "Source", "State"
   :widths: 20, 20, 14, 9, 9, 9, 12, 14

   "range_low", "line.fmin_ghz", "at most 2.5 GHz", "1.345", "1.093", "1.656", "schematic", "met"
   "range_high", "line.fmax_ghz", "at least 4.5 GHz", "5.781", "5.034", "6.602", "schematic", "met"
   "band_overlap", "line.overlap_pct", "at least 10 %", "34.52", "23.61", "42.94", "schematic", "met"
   "pump_mismatch", "pump.mismatch_pct", "at most 4 %", "0.08233", "0.14", "0.119", "schematic", "met"
   "pump_mismatch_mc", "pump_mc.mismatch_pct", "at most 4 %", "2.288", "1.781", "2.966", "schematic, 32 seeds", "met"
   "static_phase_error", "loop.spe_ps", "at most 5 ps", "0.0133", "0.7085", "0.3011", "schematic", "met"
   "deterministic_jitter", "loop.dj_pp_ps", "at most 8 ps", "1.276", "1.227", "0.4258", "schematic", "met"
   "relock", "model.relock_ns", "at most 200 ns", "76", "92", "68", "model", "met"
   "cold_start", "model.coldstart_us", "at most 3 us", "1.922", "1.938", "1.914", "model", "met"
   "random_jitter", "model.rj_ps", "at most 4 ps", "", "3.027", "", "model, estimate", "met"
   "power", "loop.power_mw", "at most 6 mW", "0.6575", "", "", "schematic", "met"
   "bandwidth_low", "model.bw_min_mhz", "at least 10 MHz", "13.9", "11.85", "16.75", "model", "met"
   "bandwidth_high", "model.bw_max_mhz", "at most 20 MHz", "16.34", "13.9", "19.24", "model", "met"
   "lock_typical", "loop.lock_ns", "at most 100 ns", "84", "", "", "model", "met"
   "lock", "loop.lock_ns", "at most 100 ns", "84", "92", "84", "model", "met"
   "lock_start_error", "loop.start_error_ps", "at least 30 ps", "189.1", "176.9", "182.7", "model", "met"
   "model_agreement", "loop.model_error_pct", "at most 20 %", "2.44", "3.32", "3.95", "schematic and model", "met"
   "model_gain", "loop.model_gain_error_pct", "at most 20 %", "8.16", "3.87", "9.14", "schematic and model", "met"
   "range_low_wire2x", "line2x.fmin_ghz", "at most 2.5 GHz", "0.9603", "0.7782", "1.191", "schematic", "met"
   "range_high_wire2x", "line2x.fmax_ghz", "at least 4.5 GHz", "5.113", "4.374 (miss)", "5.947", "schematic", "missed at ss"
   "band_overlap_wire2x", "line2x.overlap_pct", "at least 10 %", "13.16", "3.222 (miss)", "24.82", "schematic", "missed at ss"
   "pump_mismatch_wire2x", "pump2x.mismatch_pct", "at most 4 %", "0.08233", "0.14", "0.119", "schematic", "met"
   "static_phase_error_wire2x", "loop2x.spe_ps", "at most 5 ps", "no figure", "no figure", "no figure", "schematic", "no figure at tt ss ff"
   "deterministic_jitter_wire2x", "loop2x.dj_pp_ps", "at most 8 ps", "no figure", "no figure", "no figure", "schematic", "no figure at tt ss ff"
   "logic_bench", "logic.failures", "at most 0", "0", "", "", "RTL with the model", "met"
   "logic_bench_cases", "logic.cases", "at least 8", "69", "", "", "RTL with the model", "met"
   "logic_reset", "reset.unknown_outputs", "at most 0", "0", "", "", "RTL", "met"
   "flow_setup_slack", "flow.setup_slack_ns", "at least 0 ns", "0.4123", "", "", "routed controller", "met"
   "flow_hold_slack", "flow.hold_slack_ns", "at least 0 ns", "0.0142", "", "", "routed controller", "met"
   "flow_route", "flow.route_violations", "at most 0", "0", "", "", "routed controller", "met"
   "static_phase_error_ss_cold", "loop.spe_ps", "at most 5 ps", "", "0.7685", "", "schematic", "met"

The stretch rows are printed and gate nothing. Their figures and margins from
the CI run of commit 9a31218 on 2026-12-26 are listed below, the margin being positive where the row is met.

.. csv-table:: Stretch rows
   :header: "Row", "Bench figure", "Limit", "tt", "ss", "ff", "Least margin", "State"
   :widths: 20, 18, 14, 9, 9, 9, 12, 14

   "relock_stretch", "model.relock_ns", "at most 100 ns", "76", "92", "68", "+8 ns", "met"
   "random_jitter_stretch", "model.rj_ps", "at most 3 ps", "", "3.027 (miss)", "", "-0.0274 ps", "missed at ss"

The margins of rows 1 to 4 at 0.15 fF and at the doubled 0.3 fF wire load, and
their move, are listed below from the CI run of commit 9a31218 on 2026-12-26. Each cell gives the margin at 0.15 fF,
the margin at 0.3 fF and the move in parentheses, in the unit of the row.

.. csv-table:: Margin moves under doubled wire
   :header: "Row", "Limit", "tt", "ss", "ff"
   :widths: 22, 18, 20, 20, 20

   "range_low", "at most 2.5 GHz", "1.155, 1.54 (+0.385)", "1.407, 1.722 (+0.315)", "0.8441, 1.309 (+0.465)"
   "range_high", "at least 4.5 GHz", "1.281, 0.6129 (-0.668)", "0.5337, -0.1262 (-0.66)", "2.102, 1.447 (-0.655)"
   "band_overlap", "at least 10 %", "24.52, 3.164 (-21.4)", "13.61, -6.778 (-20.4)", "32.94, 14.82 (-18.1)"
   "pump_mismatch", "at most 4 %", "3.918, 3.918 (+0)", "3.86, 3.86 (+0)", "3.881, 3.881 (+0)"
   "static_phase_error", "at most 5 ps", "4.987, no figure", "4.292, no figure", "4.699, no figure"
   "deterministic_jitter", "at most 8 ps", "6.724, no figure", "6.773, no figure", "7.574, no figure"

.. End of the tables generated by doc/datasheet.sh

static_phase_error_ss_cold is the loop bench at ss with the temperature at
-40 C, and its figure, the worse of N = 10 and 18, stands in the ss column.
signoff leaves a row out of the values file at every corner when one of its
runs printed no figure. The loop2x bench of the CI run of commit 9a31218
printed a static phase error of 1.37 and 1.05 ps and a deterministic jitter
of 1.78 and 1.07 ps at tt and ff, but none at ss, where the line with
0.3 fF has no band that reaches N = 18 at vdd/2, so both doubled-wire loop
rows stand as "no figure".

5.1 Doubled wire loads
----------------------

The doubled-wire runs stand in for layout. Doubling the wire load lowers
the whole tuning range by about 0.66 GHz at its top and cuts the band
overlap by 18.1 to 21.4 points, because the band steps grow and the fast bands
narrow. At ss this takes range_high_wire2x and band_overlap_wire2x below
their limits. The pump mismatch does not move, because the pump bench is a
DC sweep, in which wire capacitance plays no part. The margin table with
every figure of that run is in ``doc/margins.md``.

5.2 Stretch rows
----------------

relock_stretch is met at every corner by the model. random_jitter_stretch
reads 3.03 ps at ss, 0.03 ps over its limit: the line and its mux give
1.92 ps and the line's shared bias 2.32 ps, which is more than its budget
(design notes, Section 2.97), and the estimate's own spread from sampling
the line's sensitivity is larger than that miss (Section 2.122), so the row
stays listed as open. Random
jitter is estimated at ss alone, where its rows are judged, and not at tt
or ff. Stretch rows gate nothing.

5.3 Ratio change
----------------

A RATIO write clears the lock flag, and clk_en falls with it. The buffer
holds clk_out low from the next low phase of the clock until the loop has
relocked at the new ratio and lock is flagged, so the tile sees a
clock-off time instead of the acquisition. The clock-off time runs from the
write to the first clk_out edge after clk_en rises. The model bench takes
each of the 20 changes between the five ratios in turn, after
calibrate-all, and prints the longest clock-off time and the shortest
clk_out period over them, but not the clock-off time of each change. Those
figures are listed below, with those of the whole transistor close at
N = 18, timed from the controller's close to the first clk_out edge.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 36

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - clock-off time, longest of the 20 ratio changes
     - 76.3 ns
     - 92.2 ns
     - 68.3 ns
     - model bench (clock_off_ns), CI run of commit 9a31218
   * - shortest clk_out period over the 20 ratio changes
     - 221.8 ps
     - 222.2 ps
     - 222.1 ps
     - model bench (shortest_clk_out_ps), CI run of commit 9a31218
   * - clock-off time from the close, transistors, N = 18
     - 60.8 ns
     - 64.8 ns
     - 60.7 ns
     - close bench (clock_off_ns), signoff sim of commit eddd0fe at tt
       and b3bfa43 at ss and ff
   * - shortest clk_out period after the close, transistors
     - 218.2 ps
     - 216.7 ps
     - 218.8 ps
     - close bench, the same runs
   * - shortest period at the mux after the close, ungated
     - 207.6 ps
     - 193.0 ps
     - 199.5 ps
     - close bench, the same runs

The model bench's figures come from the model on the line and pump tables
that the same bench measures at its corner, with the one-cycle SWITCH that
presets vctrl from the load instant. The relock row of the same run (84,
88 and 76 ns) lies 0.2 to 0.3 ns below the clock-off times, the time that
clk_out takes to start once lock is flagged. The close bench was not rerun
with that SWITCH, which a close does not pass through. The mux periods
show what the tile would see with the gate held open in acquisition
(restart_runt in ``signoff/pending``).

5.4 Loss of reference
---------------------

A reference that stops low lets the PFD hold its down output, so vctrl
falls and the clock slows. A reference stuck high clips the first windows
early, which shortens the injected period towards 13T/16 until the gap
detector of the watchdog acts, about 14.5 ns after the first missed edge.
The shortest periods seen in the logic bench's case reference_loss_high at
N = 18, against 222.2 ps in lock, are given below. Both come from the model
with the Verilated controller, not from transistors, and both run on the
logic bench's own tables, not on those of a corner: a synthetic line of 16
bands 9.5% apart with k_line of 1.3 /V and a 40 uA pump, with the design's
0.69 pF loop capacitor, a 100 ns bias start and 5 nA of leakage
(``benches/logic.sh``). No bench at a corner runs a reference stuck high.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Period
     - Shortest
     - Run
   * - at the mux, injected period
     - 179.3 ps
     - signoff sim of the logic bench, commit 05a933e, against
       0.97 x 13T/16 = 175.1 ps
   * - at clk_out, with clk_en
     - 180.6 ps
     - pelmodel logic, commit 4c0a447

clk_out is gated only once the gap detector acts, so the tile sees the
short periods too (stuck_high_clk_out in ``signoff/pending``).

6 Plots
=======

6.1 Tuning curves
-----------------

The tuning curves of the 16 bands at tt, ss and ff are shown below, from
the line bench of the CI run of commit 0ebaac0. The bench measures each band
at vctrl = 0.30, 0.35 and 0.40 V and at vdd, and the lines only join those
points. The grey field is the pump's window of 0.30 to 0.40 V, in which the
bands must cover 2.5 to 4.5 GHz (dashed).

.. figure:: tuning_curves.png
   :alt: Frequency against vctrl for bands 0 to 15 at tt, ss and ff

   Tuning curves, made by ``doc/tuning_plot.gp`` (``make plots``).

6.2 Lock transient
------------------

The lock transient of the whole transistor close at N = 18 at tt is shown
below, from the controller's close with vctrl preset to vmid. It comes from
the close bench run by ``make loop`` (signoff sim of commit eddd0fe).

.. figure:: lock_tt.png
   :alt: vctrl and phase error against time during lock at tt

   Lock transient, made by ``doc/lock_plot.gp`` (``make lock-plot``).

6.3 Phase noise by source
-------------------------

The phase noise at 4.5 GHz at ss is shown below by source, from the model
bench of the CI run of commit 0ebaac0. It is an estimate from the line's
simulated impulse sensitivity and .noise at bias points along the cycle,
shaped by the injection and the loop. The dashed line is the free-running
line, whose noise the injection suppresses.

.. figure:: phase_noise_ss.png
   :alt: Phase noise by source against offset at ss

   Phase noise by source at ss, made by ``doc/phase_noise_plot.gp``
   (``make plots``).

7 Area
======

7.1 Analog blocks
-----------------

No analog block is drawn on ASAP7, so the area below is an estimate before
layout, summed from the fins and capacitors of each cell. The basis is the
following:

- A device takes 0.00243 um2 for each fin of each finger. This is one
  54 nm gate pitch by the 270 nm row of the kit's 7.5-track cells, which
  holds three active fins of each type.
- A designed capacitor is taken as a metal finger capacitor at an assumed
  5 fF/um2. ASAP7 has no capacitor device. A finger capacitor is assumed
  because the loop capacitor must not leak and the pump reference C_ref
  must stay linear, while a thin-oxide MOS capacitor would leak through its
  gate. The density is an assumption, not a kit figure.
- Wire loads are parasitics and are left out, and so are the resistors,
  because ASAP7 has no resistor device. Their sum is given for reference.
- No allowance is made for wells, guard rings or the wiring between
  devices, which layout will add.

The estimate is listed below, as printed by ``doc/area.sh`` at the commit
of this datasheet.

::

   | Block    | Devices |   Fins |  Fin area, um2 |     C, pF |  Cap area, um2 |  Area, um2 |       R, kOhm |
   |----------|---------|--------|----------------|-----------|----------------|------------|---------------|
   | pfd      |      71 |    224 |            0.5 |     0.005 |            1.0 |        1.5 |         200.0 |
   | pump     |     270 |  18172 |           44.2 |     0.300 |           60.0 |      104.2 |           0.0 |
   | loopcap  |       1 |     48 |            0.1 |     0.690 |          138.0 |      138.1 |           0.0 |
   | line     |     597 |   1461 |            3.6 |     0.027 |            5.4 |        8.9 |         224.7 |
   | counter  |     242 |    541 |            1.3 |     0.000 |            0.0 |        1.3 |           0.0 |
   | bias     |      67 |    275 |            0.7 |    26.174 |         5234.8 |     5235.5 |        2781.7 |
   | buffer   |      56 |    399 |            1.0 |     0.000 |            0.0 |        1.0 |           0.0 |
   | total    |    1304 |  21120 |           51.3 |    27.196 |         5439.2 |     5490.5 |        3206.4 |

The bias block dominates. Its vmid divider is bypassed by 2 x 10 pF and its
regulated node by 2 x 3 pF, which hold vmid within 5 mV on a preset and
through the supply ramp. Those rail capacitors could be MOS capacitors,
which would shrink them several times at the cost of gate leakage on nodes
that tolerate it. The pump's 18,172 fins are its long stacked sources,
sized for the mismatch row.

7.2 Controller
--------------

The controller's core is 666.2 um2 with 2,238 cells after routing on the
kit's LVT cells (flow bench of the CI run of commit 9a31218,
``doc/flow.rst``), with 0.412 ns of setup slack at the slow corner and
0.014 ns of hold slack at the fast one, and no routing violation. The
routed layout below is that of the flow run of commit 22eb0ee, with 619.7
um2 and 2,059 cells, before the one-cycle SWITCH added its cells.

.. figure:: controller_layout.png
   :alt: Routed layout of the controller

   Routed layout of the controller, from the flow of ``doc/flow.rst``.

8 What is not met
=================

The CI run of commit 9a31218 leaves the following rows unmet, and each stands in
``signoff/pending`` with its figures and attempts:

- range_high_wire2x and band_overlap_wire2x at ss, where the line with
  0.3 fF reaches 4.374 GHz with 3.22% overlap;
- static_phase_error_wire2x and deterministic_jitter_wire2x, which have no
  figure at ss.

The stretch row random_jitter_stretch reads 3.03 ps at ss, over its 3 ps,
and stays listed (Section 5.2). The lock row is met at every corner, but
its acquisition crosses zero up to three times (lock_overshoots). The same
run took 38,900 CPU seconds with its faults, over the 6 CPU-hours allowed,
and 123.2 minutes, over CI's two hours; the CI run of commit 4904fd7, with
the same cells and benches and the same figures, took 33,384 CPU seconds
and 107.7 minutes, within CI's two hours but over the 75 minutes aimed at
(bench_cpu and ci_time in ``signoff/pending``).

No release is cut while a binding row stands in ``signoff/pending``.
