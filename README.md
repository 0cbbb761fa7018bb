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

RESULTS_TABLE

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
