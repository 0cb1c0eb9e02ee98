# UNSURE

UNSURE re-measures the timing of the ASAP7 sequential cells in ngspice, writes its own Liberty from those runs, and compares every measured point with the tables that the kit ships. Every number in a written library comes from the project's own runs on the kit's extracted R netlist and BSIM-CMG models. No table is copied from the shipped library, and a failed run is never given a value.

This release measures DFFHQNx1, DFFLQx4, SDFHx1, DHLx2 and ICGx2 at the three kit corners (tt, ff, ss): every delay and transition table, refined where linear interpolation would miss, with the slowest side state where a table has no `when`; the setup and hold tables by a bracketed search to 0.1 ps, with each `when` state of the scan flop; the `min_pulse_width` tables by the same search on the clock pulse, each constraint and pulse-width table on the shipped grid or on a subgrid that gains shipped indices until a direct run between its points lies within 5% or 2 ps of it; and the pin capacitance of every input. The full profile (`profiles/full.toml`) holds every shipped arc of the six cells, DLLx1 included, on the whole shipped grid. `unsure check` compares every measured table with the shipped one and gives each a named cause, `undecided` or no cause. `unsure scale` fits DFFHQNx1 CLK to QN and its setup and hold at one point over supply and temperature and gates the fits at conditions kept out of them. It serves supplies from Vth(T) + 0.07 V up and refuses the subthreshold range, where its form misses, and its scaled libraries of the two named uses hold CLK to QN and the pin capacitances of DFFHQNx1. What the design holds and this release does not is listed, row by row, in `signoff/pending`.

The CI profile (`profiles/ci.toml`) is a fixed sample of that, chosen by name. The three cells of the timed path (DFFHQNx1, DHLx2, ICGx2) keep every shipped transition with every other load at tt and take every other index of both at ff and ss. DFFLQx4 takes every other index at all three corners, and SDFHx1 every third transition and every other load at tt only, which `signoff/unsure-tt.toml` judges. Refinement adds points where linear interpolation would miss. The one constraint measured is DFFHQNx1 setup at tt, which the timed path needs, from the outer 2 by 2 subgrid with the points that its checks between table points add. `doc/budget.md` says why. Its `[scaling]` table holds the use-case-2 sample: 17 points of DFFHQNx1 CLK to QN at 29 conditions (`doc/scaling_ci.md`).

## Set-up

The stack is Python 3.11. On a machine with ngspice 45 (with libngspice), OpenSTA, Yosys, `$PDK_ROOT` holding asap7 and `$FLOW_HOME` holding the OpenROAD flow scripts, from a clone of this repository:

```
python3.11 -m venv build/venv && build/venv/bin/pip install -q -e . && build/venv/bin/unsure characterize
```

measures DFFHQNx1 at tt (setup and hold on the whole shipped grid) and writes `build/lib/tt/unsure_seq_r_tt.lib`, and

```
python3.11 -m venv build/venv && build/venv/bin/pip install -q -e ".[test]" && build/venv/bin/python -m pytest -q -n "$(nproc)"
```

installs and runs the tests, one pytest worker for each core that the command may run on (pytest-xdist). The package must be installed editable, because it finds the locked corners and its build folder beside its own source. `unsure` in the tables below is `build/venv/bin/unsure`.

On this project's development machine, from a clean clone with an empty HOME and a cold cache, the first command took 373 s on eight cores at commit 8af0677 (1,457 runs, most of them the setup and hold searches) and 1,501 s on one core (`taskset -c 7`) at 7aecdd5, which differs only in a sample. The second took 143 s on eight cores in the same clone after the first, whose venv it reused, and 599 s on one core (`taskset -c 6`) in a clone of its own (1,319 tests). The one-core runs shared the machine with a CI run on two other cores. Most of the test time is the simulation of their small characterisations and searches.

ngspice is driven only through its shared library, libngspice, never the `ngspice` program. The library is found by the system's loader, or at the path that `UNSURE_LIBNGSPICE` names. A library that cannot be loaded ends the command with one `unsure:` line that names the cause.

The build folder is `build/` beside the source unless `UNSURE_BUILD` names another, and a relative `UNSURE_BUILD` is resolved to an absolute path once, when the command starts. Neither the cache key nor the `deck_hash` column of the results holds a path of the build folder, so a build folder that has been copied or moved still reads its cache.

## Tools

| Tool | Used for |
| --- | --- |
| ngspice 45 (libngspice) | every measurement, through our own ctypes binding in `unsure/spice/ngspice.py` |
| `signoff` | the project's sign-off: it simulates the written libraries again and reads them with OpenSTA and Yosys |
| OpenSTA, Yosys | read by `signoff`, and run by the timed-path and mapping checks |

InSpice is not used, because it does not import on Python 3.11 (its 1.6 releases use Python 3.12 f-string syntax and 1.7 is not served for 3.11). libngspice is therefore driven through ctypes.

`signoff run signoff/unsure.toml` judges the written libraries of the CI profile at tt, ff and ss, `signoff run signoff/unsure-tt.toml` its part library of tt (the cells it measures at tt only), `signoff run signoff/unsure-uses.toml` the scaled libraries of the named uses, and `signoff run signoff/unsure-full.toml` those of the full profile, which CI does not run. Only a last line of `SIGNOFF PASS` is signed off. SIGNOFF OPEN, PARTIAL, FAIL or ERROR is not.

## Commands

| Command | Reads by default | Does |
| --- | --- | --- |
| `unsure characterize` | `profiles/default.toml` | measures the profile's cells at their corners, writes `build/lib/<corner>/unsure_seq_r_<corner>.lib` with the cells measured at every corner of the profile, `unsure_seq_r_<corner>_part.lib` beside it with the cells that a profile measures at some corners only, and `build/results/<profile>.csv` (with `UNSURE_BUILD=build/full` for the full profile, which `signoff/unsure-full.toml` reads) |
| `unsure check-median` | `profiles/ci.toml` | median error of the measured tables against the shipped tables as our reader parsed them, at each corner, against the 25% bound of `signoff/unsure.limits.toml` |
| `unsure check` | `profiles/ci.toml` | each measured table against the shipped one: signed error at every point, a histogram of each arc class and one verdict a table (a named cause, `swap cannot be seen`, `undecided` or no cause). A shipped table sizes the runs only within four times of what the cell's own runs predict, so a table in the wrong unit costs runs and is still measured and named, written under `build/findings/<corner>/` (`doc/method.md`, "Findings") |
| `unsure scale` | `profiles/ci.toml`, its `[scaling]` table | use case 2 on DFFHQNx1 (below) |
| `unsure inversion` | `profiles/ci.toml`, its `[scaling]` table | use case 2: the supply where the 25 C and 85 C fits of DFFHQNx1 CLK to QN cross at the centre point of the table, for each output edge, confirmed by direct runs at both temperatures 50 mV either side; fails when a direct 85 C minus 25 C difference has the other sign than the fitted one (`doc/inversion_ci.md`) |
| `unsure check-path` | the tt library, `build/lib/tt/unsure_seq_r_tt.lib` | arrival at the end of the timed path (ICGx2, DFFHQNx1, transparent DHLx2, DFFHQNx1) in OpenSTA with the written library, against the same chain of kit netlists in ngspice, within 10%, with each stage's delay and input slew from both (`doc/timed_path.md`) |
| `unsure check-mapping` | `profiles/ci.toml` and the libraries it writes | Yosys maps a small design with the library of each corner, the scaled libraries of the named uses included (not the part library, whose one CI cell is the scan flop SDFHx1, which `dfflibmap` cannot take for a plain flop): every flop and latch to a written cell, and `clockgate` converts flops where an ICG is held |

`--profile` names another profile in `profiles/` or a `.toml` path, and `check-path` takes `--corner`. Each command prints how many runs were simulated, read from the cache and failed, and exits non-zero when any point failed. `unsure characterize` also prints the runs, accepted time points and CPU minutes of each cell and measurement, the runs that each constraint point's search took, the indices, misses and worst check of each constraint or pulse-width table measured on a subgrid, every failed run with its reason, and every cache entry that could not be read or lacked a figure of its measurement and was run again. SIGTERM or SIGINT ends the workers, leaves no partial cache entry and exits with 128 plus the signal number. `--jobs` sets the number of ngspice workers, at least one (by default one for each core that the command may run on, which a CPU set can make fewer than the machine has), and the summary says how many were started. A bad argument or profile ends the command with one `unsure:` line and exit code 2.

### unsure scale

`unsure scale` measures the device thresholds, runs DFFHQNx1 CLK to QN at the `[scaling]` conditions of the profile and setup and hold (`rise_constraint` at 40 by 40 ps) at its constraint conditions, and fits each point with the forms of `doc/method.md`. A fit that ends on a bound of alpha, m or Va fails its point. The gate compares the fits with direct runs at the kept-out conditions (5% or 2 ps, 2 ps for setup and hold). It passes only when every kept-out condition of the served range was compared at every point and table and none missed, and it prints the conditions and points it compared. The subthreshold range of DFFHQNx1 is refused and its measured error printed.

Only when both gates pass does it write the scaled libraries of the named uses under `build/lib/<use>/`, and with `--vdd` and `--temp` one more at that condition (`doc/scaling_ci.md`). They hold CLK to QN and the pin capacitances run at the condition, and no setup or hold table, because a table of one point is never written. A condition is checked against the plan before the campaign, after the device sweeps that place the band: a supply in the band or in a refused range exits 2, and a garbled supply or temperature exits 2 at parsing. A library is marked `extrapolated` unless its supply lies within the training supplies of the form at the training temperatures on each side of it. A condition where a run fails is refused with that run named. A profile whose training holds a named use is refused, so that signoff judges the uses at conditions the fits never saw.

## Method

The method is described in `doc/method.md`, the measured run times and CI time in `doc/budget.md`, and the findings of the design review with what covers each in `doc/design_review.rst`.

The full profile's runs and their signoff verdict are reported corner by corner (`doc/full_run_tt.md`, `doc/full_run_ff.md`, `doc/full_run_ss.md`), the findings of each table against the shipped one likewise (`doc/findings_tt.md`, `doc/findings_ff.md`, `doc/findings_ss.md`), and `samples/` holds a small Liberty sample of each reported corner, written by `scripts/liberty_sample.py`. `samples/unsure_seq_r_tt_default_sample.lib` is DFFHQNx1 from the library of the default profile, whose setup and hold tables `tests/test_default_constraints.py` compares with direct searches between grid points and `scripts/between_replay.py` replays the checks between table points on.

## CI

`.ci/run` looks for `python3.11`, ngspice, signoff, OpenSTA and Yosys and stops with a message naming any that is missing, prints `signoff/pending`, runs the test command above, characterises `profiles/ci.toml`, runs `unsure check-median`, `unsure check`, `unsure check-path`, `unsure scale`, `unsure inversion` and `unsure check-mapping`, and runs `signoff run` on `signoff/unsure.toml`, `signoff/unsure-tt.toml` and `signoff/unsure-uses.toml`, whose last lines must all be `SIGNOFF PASS`.
