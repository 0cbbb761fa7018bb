======================
pelmdll controller
======================

The controller is synthesisable SystemVerilog in ``rtl/``, one module a file,
with ``pelmdll_ctrl`` as its top level. It runs on the 250 MHz reference. It
powers the bias up, searches the band for each ratio, closes the loop on a
reference edge, detects lock and loss of lock, watches the reference, and
holds an 8-bit register block on an APB-style bus. A small second clock
domain runs on the counter's terminal count tc.

1 Ports
=======

The ports of ``pelmdll_ctrl`` are listed below. Because ``ref`` is a keyword
of SystemVerilog, the port is written as the escaped identifier ``\ref`` in
the source. Verilator still names it ``ref`` in the C++ model.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Function
   * - ref
     - in
     - reference clock, 250 MHz, clock of the ref domain
   * - rst_n
     - in
     - asynchronous reset, active low, released synchronously in each domain
   * - paddr[3:0], psel, penable, pwrite, pwdata[7:0]
     - in
     - APB-style bus in the ref domain
   * - prdata[7:0]
     - out
     - read data, combinational from paddr while psel is high, else 0
   * - tc
     - in
     - terminal count of the counter, up to 800 MHz, clock of the tc domain
   * - hit
     - in
     - line sampler, 1 when the reference edge fell inside the window
   * - ratio[2:0]
     - out
     - counter ratio code r = (N - 10)/2, 0 to 4
   * - band[3:0]
     - out
     - band code, 0 slowest and 15 fastest
   * - inj_en
     - out
     - injection enable
   * - restart
     - out
     - counter held while high, released on the reference edge that closes
       the loop
   * - pump_en
     - out
     - PFD and pump active
   * - preset
     - out
     - vctrl held at vmid
   * - pd
     - out
     - bias power-down, all currents off
   * - clk_en
     - out
     - tile clock enable, to the buffer's glitch-free gate
   * - lock
     - out
     - lock flag
   * - error
     - out
     - sticky error, the OR of search error, lock timeout and ratio refused
   * - ref_lost
     - out
     - reference lost, raised by the watchdog without waiting for ref

Reset puts every output at a defined level: pd, preset, restart and inj_en
high, pump_en, clk_en, lock, error and ref_lost low, ratio and band 0, and
prdata 0 while psel is low. inj_en is high in reset because restart is (Section 4.1).

2 Clock domains
===============

The ref domain holds the registers, the sequencer, the band search and the
lock detector. The tc domain holds a free-running 10-bit Gray count of tc
edges and the reference watchdog. Every signal that crosses passes a
two-flop synchroniser, and both counts cross in Gray code from a flop of
their own. The crossings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 18 58

   * - Signal
     - Direction
     - Use
   * - tc count, 10-bit Gray
     - tc to ref
     - band search counts
   * - reference count, 3-bit Gray
     - ref to tc
     - watchdog and gap detector
   * - lock
     - ref to tc
     - arms the gap detector
   * - lost
     - tc to ref
     - loss of reference, held until acknowledged
   * - gap
     - tc to ref
     - missing reference edge in lock, held until acknowledged
   * - ack
     - ref to tc
     - acknowledgement that clears lost and gap
   * - hit
     - analog to ref
     - lock detector

The tc domain samples the reference count on the falling edge of tc. The
counter cell holds tc high while its half-rate count is zero, from about one
line period before the Nth edge to about one after it. In lock the falling
edge of tc therefore comes about one line period (222 ps at N = 18) after
the reference edge and after the count has changed, so each tc period sees
exactly one change. The count changes after the reference edge by the ref
clock tree's insertion and a clock-to-output delay, so that delay, less the
tc tree's insertion, must stay well under one line period. In the loop model
tc rises at the Nth edge and falls half a count later, which leaves half a
reference period. The tc domain arms the watchdog at the first change of the
reference count after reset. From then on, 8 tc periods without a change
raise lost. lost drives ref_lost and forces inj_en, pump_en and clk_en low
through a gate after their flops, so no reference edge is needed. A reference that is
absent from reset on is not flagged, and the ref domain then stays in reset
with pd high.

While lock is flagged, a single tc period without a change raises gap, which
forces inj_en, pump_en and clk_en low through the same gate but leaves
ref_lost low.
The loop then runs at the reference rate within its window, so such a period
can only come from a missing reference edge. In the logic bench at N = 18,
gap acts 14 ns after the first missed edge, while lost follows after about
60 ns, because the held down output slows the ring and so stretches the
watchdog's 8 tc periods. Both lost and gap stay high until the ref domain
has seen them and answered with ack, because a short loss would otherwise
clear before the slower side saw it.

The architecture names only the watchdog as the detector of a missing
reference. The gap detector is added because an outage shorter than the
watchdog left the loop closed at vctrl near vss, and on the reference's
return the PFD held its up output on for whole periods while the ring caught
up, which overshot vctrl to about 0.65 V and gave periods down to 124 ps
against the 0.97 x 13T/16 bound.

The outputs leave on set edges of ref. restart and pd leave on the rising
edge, so the counter is released a flop delay after the reference edge that
closes the loop. ratio, band, inj_en, pump_en and preset leave on the falling
edge. The codes then settle well before the counter's load instant, which
follows a rising edge, and the PFD is enabled between reference edges. The
one exception is the preset of a ratio change, which rises on the rising
edge whose injection loads the new codes (Section 4.2).

3 Registers
===========

The registers are 8 bits wide. A write takes effect at the rising edge that
ends its access cycle (psel and penable high). Reads need no wait state.
The map is listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 10 64

   * - Address
     - Register
     - Access
     - Fields
   * - 0x0
     - CTRL
     - RW
     - bit 0 enable; bit 1 calibrate all, write 1 to start, reads 1 while a
       calibration is pending or running; bit 2 clear error, write 1, reads 0
   * - 0x1
     - RATIO
     - RW
     - bits 2:0 ratio code 0 to 4. A write of 0 to 4 starts a ratio change,
       also to the same code. A value above 4 is refused, the ratio is kept
       and ratio refused is set.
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

Other addresses read 0 and ignore writes. Bits 2 to 6 of STATUS are sticky
and are cleared together by CTRL bit 2. A flag set in the same cycle as the
clear stays set. busy is high from enable until lock, and low while disabled
or after a failure. Reset clears every band entry to code 0, not valid.

A band entry written by the bus is used at the next close or ratio change.
The codes on the outputs are held while the loop runs, so a write never
moves the band of a running loop. A search result for the same entry in the
same cycle overrides the bus write.

4 Sequence
==========

4.1 Start-up and lock
---------------------

A write of CTRL bit 0 starts the sequence. The bias is switched on (pd low)
and the controller waits BIAS_SETTLE_CYCLES with preset high and the counter
held. It then searches the band of the selected ratio (Section 5), unless
that entry is already valid. To close the loop it raises restart for two
cycles with the ratio and band of the entry on the outputs, releases restart
on a rising edge, and half a period later raises pump_en and drops preset.
The first window then falls on the next reference edge. Lock is flagged
after 8 consecutive hits (Section 6).

The close follows one rule in the RTL, the cells and the model: inj_en is
high whenever restart is, from the falling edge after restart rises. The
line's inj latch is open while restart holds win and ld high, so the mux
passes ref and the held ring follows each reference edge. The counter is
then released on a reference edge that the ring has just taken, and the
first own edge comes N periods of the line later. inj_en falls on the rising
edge that starts a search, so a search never runs injected, and otherwise
on the falling edge.

The outputs of each state are listed below, as they stand after the falling
edge in that state. The first half cycle of RUN after SWITCH has a row of
its own, because preset rises on the rising edge that ends SWITCH. inj_en,
pump_en and clk_en are also forced low while lost or gap is high. The logic bench checks the rule
of the restart, preset, inj_en, pump_en and clk_en columns at every output
change in the cases codes_on_falling (OFF, BIAS, SEARCH, LOAD, RUN, SWITCH,
RECOVER and SETTLE), lock_loss (OPEN) and impossible_search (FAIL).

.. list-table::
   :header-rows: 1
   :widths: 14 6 9 8 8 9 10 36

   * - State
     - pd
     - restart
     - preset
     - inj_en
     - pump_en
     - clk_en
     - ratio and band
   * - OFF
     - 1
     - 1
     - 1
     - 1
     - 0
     - 0
     - selected ratio and its stored code
   * - BIAS
     - 0
     - 1
     - 1
     - 1
     - 0
     - 0
     - selected ratio and its stored code
   * - SEARCH
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - ratio 0 (N = 10) and the trial code
   * - LOAD
     - 0
     - 1
     - 1
     - 1
     - 0
     - 0
     - selected ratio and its stored code
   * - RUN
     - 0
     - 0
     - 0
     - 1
     - 1
     - lock flag
     - held
   * - SWITCH
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
     - new ratio and its stored code
   * - RUN, first half cycle after SWITCH
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0
     - held
   * - OPEN, RECOVER, SETTLE, FAIL
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - selected ratio and its stored code

A cold start with the default parameters takes 100 cycles of bias, 355 of
search, 2 of restart and at least 11 to the lock flag, about 1.9 us.

4.2 Ratio change
----------------

A valid RATIO write while the loop runs clears the lock flag and clk_en and
enters SWITCH for one cycle. On its falling edge the pump is turned off and
the new ratio and its stored band are put on the outputs. Injection stays on,
because the analog top takes both codes together at its next load instant,
which follows the injection at the rising edge that ends SWITCH. preset
rises on that rising edge and falls half a cycle later, on the falling edge
that turns the pump on again. The pump is therefore off for one reference
period, and vctrl holds its lock point through the last count at the old
ratio. The first count at the new ratio starts from vmid, where the band
was searched, so its error is bounded by half a band step and the search's
resolution. The loop then runs with the lock timeout restarted. Every relock
case of the logic bench checks these pin times and that the last count at
the old ratio ends within 5 ps of its reference edge. If the entry
of the new ratio is not valid, the loop opens and that ratio is searched
first.

The preset switch settles vctrl with a time constant of 0.454 ns at ss
(preset run of the loop bench at ss, commit d07349a), so half a cycle
leaves about 1.2% of the distance from the old lock point to vmid.

A write during a single search abandons it. The new ratio is then closed
with its stored code, or searched if that entry is not valid. During a calibration, during the bias wait and during a recovery the
new ratio is kept and used when that step ends. While disabled the write
only selects the ratio.

4.3 Calibrate all
-----------------

CTRL bit 1 searches ratio codes 0 to 4 in turn and writes each result into
its band entry, valid on success and not valid on failure. A failure sets
search error and the calibration goes on with the next ratio. At the end the
loop is closed at the selected ratio, or left open if its entry failed. A
request while disabled waits for the enable.

4.4 Failures and loss of lock
-----------------------------

A search that fails sets search error and leaves the loop open (FAIL). If
lock is not flagged within LOCK_TIMEOUT_CYCLES of a close or ratio change,
lock timeout is set and the selected ratio is searched once more. A second
timeout leaves the loop open. The retry is rearmed by a lock, a RATIO write
or a new enable. The loop leaves FAIL on a RATIO write, a calibration or a
new enable.

Once lock has been flagged, 4 consecutive misses clear it and set lock lost.
The controller then turns injection and pump off (OPEN), presets vctrl, and
closes again with a restart and a new timeout. A reference outage is taken by
the gap detector before loss of lock can act (Section 4.5).

4.5 Loss of reference
---------------------

When gap or lost rises, inj_en and pump_en fall at once from the tc domain,
and the PFD's held down output has already taken vctrl low. An outage in
lock raises gap, even when it lasts one reference period, and an outage
longer than the watchdog raises lost as well. Once the reference returns,
the ref domain sees gap or lost, keeps injection and pump off, presets vctrl
and acknowledges (RECOVER). A lock ended this way sets lock lost, and only
lost sets reference lost. The counter keeps running there so that tc can
clear gap and lost. The controller then waits PUMP_SETTLE_CYCLES for the
pump reference, which is clocked by ref, and relocks as on a ratio change,
with a restart because the loop is open. A calibration cut by the loss
starts again from ratio 0. If gap and lost are not cleared within
LOCK_TIMEOUT_CYCLES, lock timeout is set and the loop stays open.

4.6 Tile clock
--------------

clk_en enables the tile clock through the buffer's glitch-free gate. It is
the lock flag, forced low by lost and gap without waiting for ref, as inj_en
and pump_en are. It is therefore low from reset and in every state but RUN.
It falls on the rising edge that leaves RUN or clears the lock flag in it,
which a valid ratio write, a loss of lock, a calibration and a disable all
do, stays low through every close (LOAD), and rises with the lock flag. A RATIO write reaches the sequencer one cycle after the edge
that completes it, so clk_en falls half a period before the new codes leave.
The buffer retimes clk_en in the line's clock domain and switches the gate
only while the clock is low, so clk_en needs no timing against the line.

The loop model gates its output edges the same way, taking clk_en at each
output edge. Over a ratio change no clk_out period may be shorter than the
locked period at the higher of the two ratios less the 8 ps
deterministic-jitter limit, which the logic bench checks in every relock
case and in gate_back_to_back. The model's figures on the project's
synthetic tables (those of the logic bench) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Figure
     - Value
     - Run
   * - clock_off_ns
     - 88.2
     - pelmodel figures at commit b653791, worst of the 20 ratio changes,
       RATIO write to the first clk_out edge after clk_en rises
   * - shortest_clk_out_ps
     - 221.2
     - pelmodel figures at commit b653791, over the same changes (176.9 ps
       without the gate at commit ecd1e18, not rerun since)
   * - loss_shortest_clk_out_ps
     - 180.6
     - pelmodel logic, reference lost low or stuck high
   * - outage_shortest_clk_out_ps
     - 221.7
     - pelmodel logic, outages of 1 to 8 periods

A reference stuck high clips the first windows early, and the gate closes
only when gap acts, about 14 ns after the first missed edge at N = 18. The
short periods of those first windows therefore reach clk_out, which is why
loss_shortest_clk_out_ps lies 42 ps below the locked period. Any outage in
lock also stops the clock until the relock after PUMP_SETTLE_CYCLES, about
0.5 us from the return.

5 Band search
=============

The search keeps injection and pump off and preset high, and runs the
counter at N = 10. A faster band gives a higher count. For ratio N the line
runs at N x 250 MHz when the band is right, so tc over 64 reference cycles
at N = 10 gives a target of 6.4 N counts (64 to 115.2). The comparison is
made in fifths of a count, where the target is 32 N.

Each trial waits 7 cycles and then counts tc over 64 cycles. The wait is
the 4 cycles of settling, plus two for the synchroniser of the count and
half a cycle for the falling-edge launch of the code, rounded up.

Four successive-approximation counts start at code 8. A trial bit is kept
when its count is at or below the target, so the four steps end on the
highest code whose count does not exceed the target. The last trial is
always odd. If it was kept, the code above it is counted next, otherwise the
code below it, and after a kept code 15 code 14. The nearer of the two to the target is taken, and the slower
one on a tie. Code 0 is counted whenever the target lies below code 1.

An end code passes only while the target lies within half a band step
beyond it, the same bound that holds between two codes. The step is the
difference of the two counts of the pair. When the last trial is 15 and
was kept there is no code above, so code 14 is counted as its partner. Code
15 fails when its count lies below the target by more than half its step to
code 14, and code 0 when its count lies above the target by more than half
its step to code 1. Every search therefore takes five counts. Interior codes
never fail, because a target between two codes is always within half their
step of the nearer one. With a count resolution of one count in either
count, an end code can still pass with the target up to two counts beyond
half its step, 1.7% at N = 18.

6 Lock detector
===============

hit comes from a sampler clocked by refpd, a copy of the reference beside
the mux, so it takes exactly one new value at every reference edge. The
controller passes it through a two-flop synchroniser and takes each
synchronised value as one sample. The skew between refpd and the
controller's clock is untimed, so a drift of it can repeat or drop one
sample, which moves the lock or loss flag by one reference cycle at most.
The first 3 samples after a close or ratio change are ignored, because the
synchroniser still holds values from the restart, when win is held high.

Lock is flagged after LOCK_HITS consecutive hits. Loss of lock is armed only
while lock is flagged and needs LOSS_MISSES consecutive misses.

7 Parameters
============

The parameters of ``pelmdll_ctrl`` are listed below. Times are in reference
cycles of 4 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Parameter
     - Default
     - Meaning
   * - BIAS_SETTLE_CYCLES
     - 100
     - bias settling after pd falls (400 ns, the bias bench's settling)
   * - PUMP_SETTLE_CYCLES
     - 100
     - pump reference settling after the reference returns
   * - SEARCH_SETTLE_CYCLES
     - 4
     - settling of each trial code before its count
   * - LOCK_HITS
     - 8
     - consecutive hits that flag lock
   * - LOSS_MISSES
     - 4
     - consecutive misses that clear lock
   * - LOCK_TIMEOUT_CYCLES
     - 250
     - lock timeout after a close or ratio change (1 us)
   * - WATCHDOG_PERIODS
     - 8
     - tc periods without a reference edge that raise ref_lost

8 Checks
========

``rtl/rtl.mk`` holds the file list RTL_SOURCES and two targets. ``make
lint`` runs Verilator's lint with -Wall on the whole controller, with no
waivers, and fails on any warning. ``make synth`` runs ``rtl/synth.sh``,
which reads the sources with read_slang, synthesises ``pelmdll_ctrl`` to
generic cells, and fails on any latch cell or Yosys error.

``benches/reset.sh`` compiles the controller with ``benches/reset_tb.sv`` in
Icarus and runs it. The testbench holds rst_n low for 8 cycles with every
input defined, then enables the controller and runs 8,000 cycles of
fixed-seed bus traffic, random hits, a toy line whose tc follows the codes,
and two reference outages of 3 and 12 cycles. At 3 ns into every reference
period it counts output bits that are X or Z. It also checks the reset
levels of the outputs and a few known register answers (a band read-back, a
refused ratio and its clear). The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - unknown_outputs
     - output bits that were X or Z, summed over the checked cycles
   * - cycles
     - reference periods checked, reset included
   * - reset_value_errors
     - outputs not at their reset level at the end of reset
   * - readback_errors
     - wrong answers of the known register checks
   * - locks, clock_enables, ref_losses
     - rising edges of lock, clk_en and ref_lost seen, to show how far the
       run got
   * - cpu_s
     - CPU seconds of the compile and the run

``benches/close.sh`` runs the controller's own cold start at one ratio in
Icarus with ``benches/close_tb.sv``, on a line given by its period in each
band at vdd/2, where preset holds vctrl through the search. tc runs at the
line frequency over N while pd and restart are low, and hit follows inj_en
and pump_en. The bench prints every change of pd, restart, preset, inj_en,
pump_en, ratio, band and clk_en from the release of reset, in that order on
each pins line, the searched band, and the times of the close, of pump_en,
of the lock flag (lock_ps) and of clk_en's rise (clk_en_ps), the last two
only when the run reaches them. The loop bench replays those pin
changes in its transistor decks, each a flop's clock-to-output of 50 ps
after its edge, so that the lock run starts on the controller's own
timeline. ``tests/close_test.sh`` holds the bench to the band that the
search's rule gives on a toy line at N = 18 and 10, to the order of the
close, to clk_en low until the lock flag and rising with it, and to
refusing a line file with a band missing, repeated or garbled.
