# pelmdll

pelmdll is a multiplying DLL that clocks one tile of a many-core accelerator at
2.5 to 4.5 GHz from a 250 MHz reference, at ratios N = 10, 12, 14, 16 and 18.
It is designed on the ASAP7 low-threshold FinFET models at 0.7 V. A
current-starved inverter ring is closed through an injection mux, which puts
the reference edge in place of every Nth edge of the ring, so the phase error
gathered over one reference period is cleared at each injection. A PFD
compares the reference with the line's own Nth edge, and a gain-boosted charge
pump integrates the difference on a single loop capacitor whose voltage vctrl
sets the delay of the line. The loop is first order.

## 1 Block diagram

```
 ref --> receiver --+----------------------> mux --> starved line --+--> buffer --> clk_out
                    |                        ^  ^   (16 bands)      |              (100 fF spine)
                    |          line edge     |  |  win              | tap
                    |                        |  +---- counter <-----+
                    v                        |        /N  |
                   PFD <--- fb (own edge, gated by win)   +--> tc, hit
                    | up, dn
                    v
  bias --> icp --> gain-boosted pump --> vctrl --> loop capacitor --> line delay
```

The seven blocks are hand-written SPICE subcircuits in `cells/`, one a file,
and `top/pelmdll.sp` instantiates them. The controller is synthesisable
SystemVerilog in `rtl/` (`doc/controller.rst`): it powers the bias up,
searches the band for each ratio, closes the loop on a reference edge,
detects lock, loss of lock and loss of reference, and holds the register
block. The loop model `pelmodel` in `src/model/` is an event-driven C++17
simulator of reference edges, line edges, the window, PFD pulses and pump
charge around the Verilated controller, fed with line and pump tables
measured by ngspice at each corner. The benches are in `benches/`, and the
C++17 measurement code `pelmeas` is in `src/`, with the known-answer tests
of both in `tests/`.

## 2 Results

The whole transistor loop locks at N = 18 and N = 10 at tt, ss and ff in the
CI run below, and the model follows its response to a phase step within 2%
at tt and ff but not at ss. In an earlier CI run (commit 7cf442e) the loop at N = 10 and
tt did not lock, after a runt of 88.6 ps at the counter's release from a
preset 2.9 mV lower, so the restart still depends on its start state (design
notes, 2.45).

The table lists every row of the specification's locked limits. "CI" is the
whole `signoff run` of `.ci/run` on a clean clone of commit 1fb826d on
2026-12-22, whose verdict was SIGNOFF OPEN: every failure stands in
`signoff/pending`. The loop rows take the
worst of N = 18 and N = 10. Figures marked "schematic" come from
transistors with 0.15 fF on each local net, "model" from pelmodel with
tables measured by ngspice at that corner. Nothing is extracted, because no
analog block is drawn on ASAP7.

| Row | Limit | tt | ss | ff | Source, run | State |
|---|---|---|---|---|---|---|
| range_low (line.fmin_ghz) | at most 2.5 GHz | 1.239 | 1.250 | 1.274 | schematic, CI line bench | met |
| range_high (line.fmax_ghz) | at least 4.5 GHz | 5.568 | 5.372 | 5.753 | schematic, CI line bench | met |
| band_overlap (line.overlap_pct) | at least 10% | 40.5 | 6.8 | 55.8 | schematic, CI line bench | pending: ss misses (DR-20) |
| pump_mismatch (pump.mismatch_pct) | at most 4% | 0.082 | 0.140 | 0.119 | schematic, CI pump bench | met |
| pump_mismatch_mc | at most 4% | | | | bench pump_mc not built | pending |
| static_phase_error (loop.spe_ps), N = 18 / 10 | at most 5 ps | 3.50 / 3.80 | 1.30 / 4.63 | 3.50 / 3.11 | schematic, CI loop bench | met |
| deterministic_jitter (loop.dj_pp_ps), N = 18 / 10 | at most 8 ps | 5.32 / 3.88 | 1.44 / 4.75 | 4.04 / 3.26 | schematic, CI loop bench | met |
| relock (model.relock_ns) | at most 200 ns | 96 | 96 | 96 | model, CI model bench | met |
| cold_start (model.coldstart_us) | at most 3 us | 1.93 | 1.93 | 1.92 | model, CI model bench | met |
| random_jitter (ss only) | at most 4 ps | | | | model, estimate not built | pending |
| power (loop.power_mw, tt only) | at most 6 mW | 0.594 | | | schematic, CI loop bench, N = 18 in lock | met |
| bandwidth_low (model.bw_min_mhz) | at least 10 MHz | 16.97 | 8.99 | 26.90 | model, CI model bench | pending: ss misses (DR-20) |
| bandwidth_high (model.bw_max_mhz) | at most 20 MHz | 21.63 | 11.18 | 31.39 | model, CI model bench | pending: tt and ff miss (DR-20) |
| lock_typical (tt only), N = 18 / 10 | at most 100 ns | 20.0 / 16.0 | | | schematic, CI loop bench | met |
| lock (loop.lock_ns), N = 18 / 10 | at most 100 ns | 20.0 / 16.0 | 44.0 / 28.0 | 12.0 / 8.0 | schematic, CI loop bench | met |
| lock_start_error (loop.start_error_ps), N = 18 / 10 | at least 30 ps | 39.3 / 66.9 | 35.2 / 64.2 | 36.0 / 61.5 | schematic, CI loop bench | met |
| model_agreement (loop.model_error_pct), N = 18 | at most 20% | 1.94 | 39.39 | 1.44 | schematic and model, CI loop bench | pending: ss misses (design notes, 2.47) |
| range_low_wire2x, range_high_wire2x, band_overlap_wire2x | as above | | | | bench line2x not built | pending |
| pump_mismatch_wire2x | at most 4% | | | | bench pump2x not built | pending |
| static_phase_error_wire2x, deterministic_jitter_wire2x | as above | | | | bench loop2x not built | pending |
| logic_bench, logic_bench_cases, logic_reset | 0 failures, at least 8 cases, 0 unknowns | 0, 65, 0 | | | CI logic and reset benches | met |
| flow_setup_slack, flow_hold_slack, flow_route | 0 ns, 0 ns, 0 | | | | flow not built | pending |
| relock_stretch, random_jitter_stretch | 100 ns, 3 ps | | | | not printed yet | stretch, not run |

The loop bench also prints its start state, the window and the sampler for
each ratio. The table gives them from the same CI run. The loop bench runs
both ratios side by side after one bias run, each from a line table of
three bands around its own band and a preset 60 ps from lock, for 85 ns.
At N = 18 the reference then comes 30 ps early from 89 ns on, and the run
goes on to 126 ns. The bench measures the line alone at that band from 0 V
to vdd, the pump and the leakage on vctrl as the model bench does, runs
pelmodel's phase step from them, and prints the largest difference of the
two responses over ten cycles as model_error_pct. A 60 ps step, outside the
window, runs in the model only and is recorded in the run's `step.txt`.

The model comparison below comes from the same CI run, whose figures equal
those of the signoff sim runs of commit dd5c32e. G is the fall of the
second error against the first.

| Figure, N = 18, 30 ps step | tt | ss | ff |
|---|---|---|---|
| largest difference, % of the step | 1.94 | 39.39 | 1.44 |
| second error, transistors / model, ps | -10.85 / -10.27 | +6.00 / -5.82 | -14.41 / -14.62 |
| G, transistors / model | 0.367 / 0.343 | -0.201 / 0.186 | 0.488 / 0.504 |
| loop bench `cpu_s`, s | 5736 | 5522 | 6050 |

| Figure, N = 18 / N = 10 | tt | ss | ff |
|---|---|---|---|
| band picked | 13 / 7 | 13 / 7 | 13 / 7 |
| vctrl preset, V | 0.360 / 0.329 | 0.367 / 0.315 | 0.355 / 0.327 |
| vctrl in lock, V | 0.367 / 0.335 | 0.379 / 0.326 | 0.359 / 0.332 |
| window width, of the period (3/8 wanted) | 0.379 / 0.384 | 0.388 / 0.385 | 0.382 / 0.388 |
| window centre, of the period (0 wanted) | 0.030 / -0.069 | 0.097 / -0.034 | -0.014 / -0.094 |
| first free-running period after release against the line table, % | -0.41 / -0.23 | -0.31 / -0.21 | -0.57 / -0.23 |
| shortest period between release and first injection, ps | 223.8 / 405.1 | 214.7 / 405.3 | 224.3 / 405.1 |
| power in lock, mW | 0.594 / 0.444 | 0.601 / 0.448 | 0.601 / 0.450 |
| transistor loop run alone `loop_cpu_s`, s (N = 18 to 126 ns) | 2652 / 1742 | 2529 / 1722 | 2797 / 1823 |

The model bench measures the line over 16 bands from 0 V to vdd in 50 mV
steps, the pump, the bias start-up and the leakage on vctrl at its corner,
and then runs pelmodel. The whole leakage on vctrl with the pump off is
0.056, -0.012 and 0.076 nA at tt, ss and ff (signoff sim runs of commits
672c0e2 and f871f2a), against 5 nA.

Each bench but the line bench prints its CPU seconds. In the CI run of
1fb826d the loop bench took 5,736, 5,522 and 6,050 s at tt, ss and ff (both
ratios with their tables, the bias run and the model comparison), and the
model bench 1,150, 1,050 and 1,498 s. These two benches alone come to 5.8
CPU-hours, above the 3 CPU-hours aimed at, and the line bench's time is not
counted. On 8 cores, shared with other runs of the machine, the whole
`.ci/run` took 68 minutes of wall time (23:37 to 00:45), 52 minutes inside
CI's two hours, while 2 cores would need well over three hours.

Each block also has a bench of its own, which carries no row of the
specification and so is not part of `signoff run`. Their figures come from
`signoff sim` runs at the commit named.

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| pfd | reset delay `reset_ps` (30 to 40 ps) | 35.0 | 36.8 | 33.3 | a154680 |
| pfd | first up pulse, fb 300 ps late at enable, `late_fb_first_up_ps` | 334.9 | 336.8 | 333.3 | a154680 |
| offset | zero of the PFD and pump's net charge, fb minus ref, `offset_ps` | +1.41 | +0.69 | +1.89 | 3d0dff6 |
| pump | output resistance up, down, MOhm | 6.22, 5.35 | 3.26, 3.09 | 3.11, 9.90 | f3dc976 |
| pump | cascode margin up, down, Vds less 4kT/q, mV | 108.7, 95.8 | 13.4, 29.8 | 183.2, 140.5 | f3dc976 |
| loopcap | preset switch leakage `leak_na` | 0.089 | 0.250 | 0.121 | 05a933e |
| loopcap | preset settling from below and above vmid, ns | 4.60, 4.92 | 6.35, 7.73 | 3.05, 2.85 | 05a933e |
| bias | pump reference `icp_ua`, line reference `iline_ua` | 10.10, 20.00 | 11.28, 21.73 | 8.57, 20.69 | b662d3d |
| bias | vctrl shift over the supply ramp `vctrl_ramp_mv` | -0.60 | -0.89 | -0.44 | 05a933e |
| counter | band 15 at vdd, and the highest input divided at N = 18 and 10, GHz | 7.12, 9.88 | 6.12, 7.55 | 8.17, 12.41 | 2f7394d |
| line | k_line over the bands, /V | 1.43 to 1.90 | 0.85 to 1.23 | 1.93 to 2.41 | CI of 16589a2 |

### What was not run

- The doubled-wire runs, the mismatch run, the random-jitter estimate, the
  flow and the planted faults are not built and stand in
  `signoff/pending`.
- The model comparison runs at N = 18 only, and the larger step in the
  model only.
- The like-converter lines of branches line-dr20 and line-dr20b, the second
  of which meets band_overlap at every corner and the bandwidth rows at tt
  and ss (`doc/attempts/`), are not merged, because the loop bench has not
  been run with them, so their figures are not in the table.
- The window of branch window-dr19, timed from a replica of four line
  stages so that a late or lost reference is clipped (DR-19), is not
  merged either, for the same reason.
- No bench has been run at the crossings of the ranges, apart from the hand
  runs named in `doc/design_notes.rst`.


## 3 Set-up and use

The project needs the ASAP7 kit under `$PDK_ROOT`, ngspice 45 with OSDI, g++
and make, Verilator, Yosys with its built-in read_slang, Icarus Verilog, and
the sign-off tool `signoff`, which the project needs but does not provide. signoff judges every figure against
the specification's limits; only its last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

The two commands below do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make loop` | builds the measurement code and runs the closed transistor loop at the typical corner, printing its figures |
| `make check` | builds, runs the known-answer tests (`make test`), lints and synthesises the controller (`make lint synth`) and then runs `signoff run signoff/pelmdll.toml` whole |

`.ci/run` installs what is missing, checks the kit and the tools, runs
`make check` and prints `signoff/pending`.

## 4 Files

| Path | Content |
|---|---|
| `cells/` | pfd, pump, loopcap, line, counter, bias, buffer |
| `top/pelmdll.sp` | top level, included by the benches |
| `rtl/` | controller, one SystemVerilog module a file, with its lint and synthesis scripts |
| `benches/` | block benches (plain ngspice decks), the command benches `model.sh`, `loop.sh`, `logic.sh` and `reset.sh`, and their shared shell parts `common.sh` and `tables.sh` |
| `src/`, `src/model/`, `tests/` | measurement code `pelmeas`, loop model `pelmodel`, and their known-answer tests |
| `signoff/` | sign-off configuration, the specification's locked limits, pending list |
| `doc/` | controller, design review, design notes, attempt records (`doc/attempts/`) |
| `dev/` | behavioural stand-ins used only while closing the first loop |
