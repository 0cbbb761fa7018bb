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

The whole transistor loop locks at the typical and slow corners at N = 18 in
the CI run below. From a first error of 37.5 ps at tt the error falls by 26
to 59% a cycle, stays within 5 ps from 20 ns after the first injection and
settles at -0.9 ps. At ff the bench's first operating point of the whole top level does
not converge yet, so ff gives no loop figure (`doc/design_notes.rst`,
failure 2.23).

The table lists every row of the specification's locked limits with the
figure of its run. "CI" is the whole `signoff run` of `.ci/run` on a clean
clone of commit d691b8d on 2026-12-22, which ended SIGNOFF OPEN. It took
48 minutes on 8 cores and 185 CPU minutes, while other runs shared the
machine. Every figure is from the schematic (transistors with 0.15 fF on each
local net). No figure comes from a model yet, and nothing is extracted,
because no analog block is drawn on ASAP7.

| Row | Limit | tt | ss | ff | Source, run | State |
|---|---|---|---|---|---|---|
| range_low (line.fmin_ghz) | at most 2.5 GHz | 1.251 | 1.261 | 1.287 | schematic, CI line bench | met |
| range_high (line.fmax_ghz) | at least 4.5 GHz | 5.779 | 5.569 | 5.968 | schematic, CI line bench | met |
| band_overlap (line.overlap_pct) | at least 10% | 41.6 | 4.7 | 54.4 | schematic, CI line bench | pending: ss misses (DR-20) |
| pump_mismatch (pump.mismatch_pct) | at most 4% | 0.082 | 0.139 | 0.118 | schematic, CI pump bench | met |
| pump_mismatch_mc | at most 4% | | | | bench pump_mc not built | pending |
| static_phase_error (loop.spe_ps) | at most 5 ps | 2.47 | 0.97 | no value | schematic, CI loop bench, N = 18 | pending: ff |
| deterministic_jitter (loop.dj_pp_ps) | at most 8 ps | 4.58 | 1.06 | no value | schematic, CI loop bench, N = 18 | pending: ff |
| relock | at most 200 ns | | | | model not built | pending |
| cold_start | at most 3 us | | | | model not built | pending |
| random_jitter (ss only) | at most 4 ps | | | | model not built | pending |
| power (tt only) | at most 6 mW | 0.585 | | | schematic, CI loop bench, in lock | met |
| bandwidth_low | at least 10 MHz | | | | model not built | pending |
| bandwidth_high | at most 20 MHz | | | | model not built | pending |
| lock_typical (tt only) | at most 100 ns | 20.0 | | | schematic, CI loop bench | met |
| lock | at most 100 ns | 20.0 | 24.0 | no value | schematic, CI loop bench | pending: ff |
| lock_start_error (loop.start_error_ps) | at least 30 ps | 37.5 | 19.3 | no value | schematic, CI loop bench | pending: ss, ff |
| model_agreement | at most 20% | | | | model not built | pending |
| range_low_wire2x, range_high_wire2x, band_overlap_wire2x | as above | | | | bench line2x not built | pending |
| pump_mismatch_wire2x | at most 4% | | | | bench pump2x not built | pending |
| static_phase_error_wire2x, deterministic_jitter_wire2x | as above | | | | bench loop2x not built | pending |
| logic_bench, logic_bench_cases, logic_reset | 0 failures, 8 cases, 0 unknowns | | | | controller not built | pending |
| flow_setup_slack, flow_hold_slack, flow_route | 0 ns, 0 ns, 0 | | | | flow not built | pending |
| relock_stretch, random_jitter_stretch | 100 ns, 3 ps | | | | model not built | stretch, not run |

The loop bench also prints its start state, the window and the sampler, and
its CPU time. The table gives them from the same CI run. `loop_cpu_s` is the
77 ns transistor loop run alone, `cpu_s` the whole bench with its line
table, bias run and starting point. The CI run spent 2,895 and 2,605 CPU
seconds on the loop bench at tt and ss, and its ff run stopped at its
starting point.

| Figure | tt | ss | Run |
|---|---|---|---|
| band picked for 4.5 GHz | 13 | 13 | CI loop bench |
| vctrl preset and in lock `vctrl_lock_v`, V | 0.343, 0.350 | 0.339, 0.350 | CI loop bench |
| ring's free-running period after release against the line table `first_period_error_pct` | +0.017 | +0.001 | CI loop bench |
| shortest clk period between release and first injection `restart_min_period_ps` | 85.6 | 206.5 | CI loop bench |
| icp before the close and in lock `icp_close_ua`, `icp_settled_ua` | 10.08, 10.08 | 11.25, 11.25 | CI loop bench |
| window width `win_width_frac` (3/8 wanted) | 0.375 | 0.382 | CI loop bench |
| window centre `win_centre_frac` (0 wanted) | 0.024 | 0.087 | CI loop bench |
| hit high over the last 8 cycles `hit_in_lock` | 1 | 1 | CI loop bench |
| N = 18 periods between injections `count_ok` | 1 | 1 | CI loop bench |
| CPU of the transistor loop run `loop_cpu_s`, s | 2240 | 1979 | CI loop bench |
| CPU of the whole bench `cpu_s`, s | 2895 | 2605 | CI loop bench |

Each block also has a bench of its own. These benches carry no row of the
specification, so `signoff run` does not run them; their figures come from
`signoff sim` runs. The bias figures are from 2026-12-22, after the start-up
path was changed (design notes, failure 2.17); the others are from the runs
of 2026-12-21.

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| pfd | reset delay `reset_ps` (30 to 40 ps) | 34.9 | 47.3 | 26.7 | sim |
| pfd | first up pulse, fb 300 ps late at enable, `late_fb_first_up_ps` | 335.1 | 347.3 | 327.0 | sim |
| pump | output resistance up, down `rout_up_mohm`, `rout_dn_mohm` | 6.25, 5.31 | 3.28, 3.07 | 3.14, 9.79 | sim |
| pump | node x from its rail, up and down `x_up_mv`, `x_dn_mv` | 79.5, 93.5 | 101.7, 120.4 | 64.9, 74.1 | sim |
| pump | cascode margin up, down, Vds magnitude less 4kT/q, in mV | 108.4, 95.9 | 13.2, 30.0 | 182.9, 140.6 | sim |
| loopcap | preset switch leakage `leak_na` | 0.045 | 0.330 | 0.061 | sim |
| loopcap | preset settling `preset_ns` | 5.0 | 6.9 | 3.3 | sim |
| bias | pump reference `icp_ua` | 10.10 | 11.28 | 8.57 | sim |
| bias | line reference `iline_ua` | 20.00 | 21.73 | 20.69 | sim |
| bias | start-up after pd `startup_ns` | 79.1 | 99.1 | 55.1 | sim |
| bias | start-up path current in operation `startup_leak_na` | 1.8e-6 | 5.4e-4 | 1.4e-6 | sim |
| buffer | edge at the 100 fF spine `rise_ps` | 11.7 | 20.7 | 6.8 | sim |
| buffer | buffer and spine power `buffer_power_uw` | 290 | 297 | 281 | sim |
| counter | window periods at N = 18, then 16 after a change at ld | 18, 18, 18, 16 | | | sim, tt, 8 GHz ck |
| counter | window width `win_width_frac` | 0.378 | | | sim, tt |
| counter | first window after restart `first_window_edge` (18 wanted) | 18.1 | | | sim, tt |
| line | k_line over bands `kline_min_per_v` to `kline_max_per_v` | 1.43 to 1.91 | 0.85 to 1.24 | 1.92 to 2.41 | CI line bench |

### What was not run

- The model, the controller, the doubled-wire runs, the mismatch run, the
  flow and the planted faults do not exist yet and stand in
  `signoff/pending`.
- The loop runs N = 18 only; N = 10 is not run. At ff it stops at its first
  operating point.
- The block benches of the PFD, loopcap, bias, buffer and counter are not
  part of `signoff run`; the counter's was run at tt only, by `signoff sim`.
- No bench has been run at the crossings of the ranges (ss cold, ff hot at
  low supply, passives at the opposite end), apart from the bias bench's
  start-up, whose core starts at both (design notes, failure 2.17), and the
  runs listed in `doc/design_notes.rst`.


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
| `benches/` | block benches (plain ngspice decks), the command benches `model.sh`, `loop.sh`, `logic.sh` and `reset.sh`, and their shared shell parts `common.sh` |
| `src/`, `src/model/`, `tests/` | measurement code `pelmeas`, loop model `pelmodel`, and their known-answer tests |
| `signoff/` | sign-off configuration, the specification's locked limits, pending list |
| `doc/` | controller, design review, design notes, attempt records (`doc/attempts/`) |
| `dev/` | behavioural stand-ins used only while closing the first loop |
