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
and `top/pelmdll.sp` instantiates them. The benches are in `benches/`, the
C++17 measurement code in `src/` with its known-answer tests in `tests/`.

## 2 Results

The loop has locked so far only with a behavioural stand-in for the pump and
the other six blocks as transistors (`doc/design_notes.rst`, Section 1). The whole transistor
loop does not lock yet: after restart its first injection comes about three
line periods early, and the error has not settled within the 107 ns run.

The table lists every row of the specification's locked limits with the
figure of its run. "CI" is the whole `signoff run` of `.ci/run` on a clean
clone of commit f3824dd on 2026-12-21; "CI-1" is the same run on the earlier
commit 4b12f4c, whose line differed only in the fb gate's stretch and whose
counter lacked the reset inside its flops. Every figure is from the schematic
(transistors with 0.15 fF on each local net); no figure comes from a model
yet, and nothing is extracted, because no analog block is drawn on ASAP7.

| Row | Limit | tt | ss | ff | Source, run | State |
|---|---|---|---|---|---|---|
| range_low (line.fmin_ghz) | at most 2.5 GHz | stopped (CI-1: 1.137) | 1.135 | stopped (CI-1: 1.189) | schematic, CI line bench | pending: ngspice stops at tt and ff |
| range_high (line.fmax_ghz) | at least 4.5 GHz | stopped (CI-1: 5.743) | 5.559 | stopped (CI-1: 5.933) | schematic, CI line bench | pending: as above |
| band_overlap (line.overlap_pct) | at least 10% | stopped (CI-1: 40.2) | 2.6 | stopped (CI-1: 55.4) | schematic, CI line bench | pending: ss misses |
| pump_mismatch (pump.mismatch_pct) | at most 4% | 0.082 | 0.139 | 0.119 | schematic, CI pump bench | met |
| pump_mismatch_mc | at most 4% | | | | bench pump_mc not built | pending |
| static_phase_error (loop.spe_ps) | at most 5 ps | 29.4 | 6.0 | 163.9 | schematic, CI loop bench, N = 18, not locked | pending |
| deterministic_jitter (loop.dj_pp_ps) | at most 8 ps | 30.0 | 6.6 | 164.8 | schematic, CI loop bench, N = 18, not locked | pending |
| relock | at most 200 ns | | | | model not built | pending |
| cold_start | at most 3 us | | | | model not built | pending |
| random_jitter (ss only) | at most 4 ps | | | | model not built | pending |
| power (tt only) | at most 6 mW | 0.642 | | | schematic, CI loop bench, loop not locked | met |
| bandwidth_low | at least 10 MHz | | | | model not built | pending |
| bandwidth_high | at most 20 MHz | | | | model not built | pending |
| lock_typical (tt only) | at most 100 ns | not locked | | | schematic, CI loop bench | pending |
| lock | at most 100 ns | not locked | not locked | not locked | schematic, CI loop bench | pending |
| lock_start_error (loop.start_error_ps) | at least 30 ps | 651 | 280 | 1053 | schematic, CI loop bench | met, but set by the early first window, not by the vctrl preset |
| model_agreement | at most 20% | | | | model not built | pending |
| range_low_wire2x, range_high_wire2x, band_overlap_wire2x | as above | | | | bench line2x not built | pending |
| pump_mismatch_wire2x | at most 4% | | | | bench pump2x not built | pending |
| static_phase_error_wire2x, deterministic_jitter_wire2x | as above | | | | bench loop2x not built | pending |
| logic_bench, logic_bench_cases, logic_reset | 0 failures, 8 cases, 0 unknowns | | | | controller not built | pending |
| flow_setup_slack, flow_hold_slack, flow_route | 0 ns, 0 ns, 0 | | | | flow not built | pending |
| relock_stretch, random_jitter_stretch | 100 ns, 3 ps | | | | model not built | stretch, not run |

The loop bench also prints the window and the sampler of the line, and the
CPU time of the transistor loop run itself (DR-15), on one thread while
other runs shared the machine. The table gives them from the same CI run;
the loop was not settled, so the window figures are not those of lock.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| band picked for 4.5 GHz | 13 | 13 | 13 | CI loop bench |
| window width `win_width_frac` (3/8 wanted) | 0.268 | 0.418 | 1.112 | CI loop bench |
| window centre `win_centre_frac` (0 wanted) | -0.041 | 0.097 | 0.353 | CI loop bench |
| hit high over the last 8 cycles `hit_in_lock` | 1 | 1 | 1 | CI loop bench |
| N = 18 periods between injections `count_ok` | 1 | 1 | 1 | CI loop bench |
| CPU time of the 107 ns transistor loop `cpu_s` | 1708 | 1671 | 1767 | CI loop bench |

Each block also has a bench of its own. These benches carry no row of the
specification, so `signoff run` does not run them; their figures come from
`signoff sim` runs.

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| pfd | reset delay `reset_ps` (30 to 40 ps) | 34.9 | 47.3 | 26.7 | sim |
| pfd | first up pulse, fb 300 ps late at enable, `late_fb_first_up_ps` | 335.1 | 347.3 | 327.0 | sim |
| pump | output resistance up, down `rout_up_mohm`, `rout_dn_mohm` | 6.25, 5.31 | 3.28, 3.07 | 3.14, 9.79 | sim |
| pump | node x from its rail, up and down `x_up_mv`, `x_dn_mv` | 79.5, 93.5 | 101.7, 120.4 | 64.9, 74.1 | sim |
| pump | cascode margin up, down, Vds magnitude less 4kT/q, in mV | 108.4, 95.9 | 13.2, 30.0 | 182.9, 140.6 | sim |
| loopcap | preset switch leakage `leak_na` | 0.045 | 0.330 | 0.061 | sim |
| loopcap | preset settling `preset_ns` | 5.0 | 6.9 | 3.3 | sim |
| bias | pump reference `icp_ua` | 10.10 | 11.29 | 8.58 | sim |
| bias | line reference `iline_ua` | 20.01 | 21.77 | 20.69 | sim |
| bias | start-up after pd `startup_ns` | 81.1 | 95.1 | 57.1 | sim |
| buffer | edge at the 100 fF spine `rise_ps` | 11.7 | 20.7 | 6.8 | sim |
| buffer | buffer and spine power `buffer_power_uw` | 290 | 297 | 281 | sim |
| counter | window periods at N = 18, then 16 after a change at ld | 18, 18, 18, 16 | | | sim, tt, 8 GHz ck |
| counter | window width `win_width_frac` | 0.378 | | | sim, tt |
| counter | first window after restart `first_window_edge` (18 wanted) | 18.1 | | | sim, tt |
| line | k_line over bands `kline_min_per_v` to `kline_max_per_v` | 1.43 to 1.92 | 0.86 to 1.26 | 1.97 to 2.42 | CI-1 line bench |

### What was not run

- The model, the controller, the doubled-wire runs, the mismatch run, the
  flow and the planted faults do not exist yet and stand in
  `signoff/pending`.
- The loop runs N = 18 only; N = 10 is not run.
- The changes made after the last CI run touch only documents and the
  pending list.
- The block benches of the PFD, loopcap, bias, buffer and counter are not
  part of `signoff run`; the counter's was run at tt only, by `signoff sim`.
- No bench has been run at the crossings of the ranges (ss cold, ff hot at
  low supply, passives at the opposite end), apart from the runs listed in
  `doc/design_notes.rst`.


## 3 Set-up and use

The project needs the ASAP7 kit under `$PDK_ROOT`, ngspice 45 with OSDI, g++
and make, and the sign-off tool `signoff`. signoff judges every figure against
the specification's limits; only its last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

The two commands below do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make loop` | builds the measurement code and runs the closed transistor loop at the typical corner, printing its figures |
| `make check` | builds, runs the known-answer tests (`make test`) and then `signoff run signoff/pelmdll.toml` whole |

`.ci/run` installs what is missing, checks the kit and the tools, runs
`make check` and prints `signoff/pending`.

## 4 Files

| Path | Content |
|---|---|
| `cells/` | pfd, pump, loopcap, line, counter, bias, buffer |
| `top/pelmdll.sp` | top level, included by the benches |
| `benches/` | block benches (plain ngspice decks) and the loop bench `loop.sh` |
| `src/`, `tests/` | measurement code `pelmeas` and its known-answer tests |
| `signoff/` | sign-off configuration, the specification's locked limits, pending list |
| `doc/` | design review, design notes, attempt records |
| `dev/` | behavioural stand-ins used only while closing the first loop |
