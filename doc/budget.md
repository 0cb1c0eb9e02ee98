# Run budget

We count runs and measure what they cost. A run's cost is its count of accepted time points, about 1.1 to 2 ms each on the extracted cells with KLU and Gear on one thread once the extraction's 1e-5 ohm straps are floored (below), so runs get cheaper through fewer time points and CI through fewer runs. `unsure characterize` prints the runs, time points and CPU minutes of each cell and measurement, and the search runs of each constraint point. The figures below were measured on this project's development machine (8 cores) on 2026-12-20.

## Time step

The maximum step is the expected window over 200, never less than 0.5 ps and never more than a twentieth of the expected output transition. The floor binds where the window is short. It was chosen where it binds most, each point against a run at a quarter of its own step, all at 5 ps and 0.72 fF. The table is the output of `scripts/step_sample.py` on the measurement code of commit 879b064, and `tests/test_step.py` runs the same comparisons in CI.

| Point | Step | Time points (quarter step) | Delay rise, fall | Transition rise, fall |
| --- | --- | --- | --- | --- |
| ICGx2 CLK to GCLK, ff | 0.206 ps (transition ceiling) | 1,245 (4,111) | +0.001, +0.000 ps | +0.005, +0.011 ps |
| DHLx2 D to Q, ff | 0.364 ps (transition ceiling) | 442 (1,380) | +0.005, +0.002 ps | +0.021, +0.033 ps |
| DFFHQNx1 CLK to QN, tt | 0.500 ps (floor) | 1,456 (4,424) | +0.005, -0.000 ps | +0.024, +0.026 ps |
| ICGx2 ENA setup, enable rising, ff, 5 and 5 ps | 0.291 ps | | setup 27.011 ps at both steps | |

Every figure lies within 0.2% or 0.1 ps of the quarter-step run, and the constraint within 0.1 ps. A first sweep of fixed steps from 0.1 to 1.0 ps at the three delay points put the transition error at 0.14 to 0.25 ps with a 0.75 or 1.0 ps step on ICGx2 and DHLx2, so the floor was not set above 0.5 ps. The ICGx2 enabling setup came out at 27.041 ps by bisection at every step from 0.05 to 0.8 ps.

## CI profile

Until the five-cell sample below, the CI profile held DFFHQNx1, DHLx2 and ICGx2 at tt, ff and ss with every delay table on the shipped grid, and constraint tables on the 2 by 2 subgrid of the outer indices. Each column below is `.ci/run` on a clean clone with an empty HOME and a cold cache, on two cores of this machine. The first cut ran on cores 2 and 3 while the before run held cores 0 and 1, and the runs of the change described below took other cores for part of that time.

| | Before | First cut | After |
| --- | --- | --- | --- |
| commit | c0ba1e5 | 879b064 | ca89c54 |
| cores | `taskset -c 0,1` | `taskset -c 2,3` | `taskset -c 0,1` |
| constraint points measured | 192 | 96 | 32 |
| runs simulated | 5,093 | 2,306 | 1,555 |
| search runs a delay-judged point, mean and worst | 16.0, 17 (120 points) | 10.2, 13 (60 points) | 9.9, 12 (32 points) |
| search runs a level-judged point, mean and worst | 16.0, 17 (72 points) | 12.2, 15 (36 points) | none measured |
| CPU minutes of the characterisation | 267 | 94 | 57 |
| wall time of the characterisation | 8,261 s (138 min) | 2,906 s (48 min) | 1,726 s (29 min) |
| wall time of the whole `.ci/run` | 8,702 s (145 min), green | 3,247 s (54 min), failed at the timed path | 2,181 s (36 min), green, SIGNOFF PASS |

Search runs count both ends of every bracket tried and each step inside, and leave out the settled references, which points share. CPU minutes are the workers' own CPU time, summed from what `unsure characterize` prints.

The change came in three steps, measured in that order:

1. Seeded brackets, regula falsi and the step floor and ceiling. Measured with six workers on cores 2 to 7 on the whole sample of 192 points, they took the characterisation from 5,093 runs and 267 CPU minutes to 4,193 runs and 134 CPU minutes.
2. The CLK to GCLK groups of ICGx2 were sized from the group without `when`, so that a side state that two groups ask for is the same run, and the references of a kit corner were taken at its own supply only, as its shipped tables size the runs. That gave 2,843 runs and 87 CPU minutes, still about 45 minutes of characterisation on two cores.
3. The sample was cut by named counts in `profiles/ci.toml`. The first cut kept ICGx2 ENA setup and hold and the rise_constraint tables of DFFHQNx1 and DHLx2. On two cores it took 48 minutes of characterisation, because a point cost about 30% more CPU than in step 2, and OpenSTA found no path to the capture flop's D falling without the DFFHQNx1 fall_constraint tables, so the timed path failed. The sample that stands now:
   - DFFHQNx1 keeps both tables of its setup at tt and ss, where setup binds, and of its hold at tt and ff, where hold binds: 8 setup and 8 hold points at two corners each, 32 points against 48.
   - The setup and hold tables of DHLx2 (48 points at the three corners) and ICGx2 (ENA and SE, 96 measured points, and their derived tables without `when`) are left to the full profile. The latch and clock-gate searches keep real runs in the tests (`tests/test_step.py` searches an ICGx2 enabling setup at ff) and the made-waveform cases of `tests/test_latch_gate.py`.
   - Refinement runs are sized from the shipped tables, as grid runs are, so that the refined grids of the ICGx2 groups share their runs.

The full profile measures all of these.

The repairs that followed measure DHLx2 D to Q one edge a run (441 runs against 294) and add tests. At commit 5bfa8e6, under `taskset -c 0,1` on a clean clone, the whole `.ci/run` took 2,367 s (39 min) and was green with SIGNOFF PASS: 289 s of tests (249 passed), and 1,858 s of characterisation with 1,702 runs and 61 CPU minutes.

Constraint values of the new search against the old at the same CI points: 144 points of the first cut (DFFHQNx1 and DHLx2 rise_constraint and ICGx2 ENA, the derived tables included) differ by 0.118 ps at most, and the 32 points of the after run (DFFHQNx1 setup at tt and ss and hold at tt and ff, both tables) by 0.077 ps at most, against the bound of 0.2 ps, two resolutions. In all, 160 distinct points were compared, each against the before run's results.

## Five cells in CI

DFFLQx4 and SDFHx1 joined the CI profile at tt, ff and ss, with the pulse-width search. A first sample gave them every other index of the delay grid and their constraints on the outer 2 by 2 subgrid, and measured pulse widths at 5 and 320 ps on four cells. Its tt corner alone took 1,791 runs and 104 CPU minutes (six workers, before the straps were floored), 39 of them pulse widths and 22 the SDFHx1 select-pin constraints. The sample was then cut by name in `profiles/ci.toml`:

- Every constraint and pulse-width table of the CI sample holds one point, at the smallest transitions. DFFHQNx1 setup is measured at tt, where the timed path needs its tables, and hold at ff. The SDFHx1 constraints are those of its select pin SE (both `when` tables, so the table without `when` is derived), the DFFLQx4 constraints those of D, both at tt.
- Pulse widths are measured on DFFLQx4 only, at 5 ps at tt. The other cells' pulse widths are left to the full profile, and the search keeps a real DFFHQNx1 run in `tests/test_pulse_width.py`.
- DFFLQx4 takes every other shipped index, and SDFHx1 every third transition and every other load, at all three corners. The three cells of the timed path keep every shipped transition with every other load at tt, and take every other index of both at ff and ss. Refinement adds points on these subgrids where linear interpolation would miss, which nearly doubles the SDFHx1 runs.

Both columns are `.ci/run` on a clean clone with an empty HOME and a cold cache under `taskset -c 0,1`, while the full run kept cores 2 to 7 busy.

| | 3a02601 | 0967625 |
| --- | --- | --- |
| cells, corners | five, tt ff ss | five, tt ff ss |
| timed-path cells at tt | whole shipped grid | every other load |
| runs simulated | 1,636 | 1,483 |
| CPU minutes of the characterisation | 75 | 55 |
| tests | 476 s, 345 passed | 376 s, 348 passed |
| wall time of the characterisation | 2,404 s (40.1 min) | 1,689 s (28 min) |
| timed path at the endpoint, rise and fall | +4.80%, +4.75% | +5.34%, +5.41% |
| wall time of the whole `.ci/run` | 3,297 s (55 min), green, SIGNOFF PASS | 2,399 s (40 min), green, SIGNOFF PASS |

At 0967625 the largest costs are the SDFHx1 delay tables (284 runs, 14.4 CPU minutes) and the ICGx2 CLK to GCLK tables (408 runs, 12.5 CPU minutes). Every other load at tt moved the timed path by about 0.6% of the 10% bound, most of it in the transparent DHLx2 stage.

Commit 7af26f1 changed the pulse-width clock and the full-run searches and added no run to the CI profile. `.ci/run` at 283dfcd on a clean clone with an empty HOME under `taskset -c 0,1` was green with SIGNOFF PASS in 2,629 s: tests 350 s (385 passed), characterisation 1,938 s, 1,483 runs and 61.9 CPU minutes, the timed path at +5.34% and +5.41%. Core 1 was shared with the full run at ff on cores 1 to 7 for the whole run, so these times are longer than on two free cores.

## Floored straps

Every cell's extraction holds 11 to 22 resistors of 1e-5 ohm. At slow edges they made the Newton steps multiply: one SDFHx1 CLK to QN run at 320 ps and 46.08 fF at tt took 3,723 accepted time points at 13 ms each, against 1,500 points at 3 ms at 5 ps and 0.72 fF. The prepared netlists now raise every resistor below 0.05 ohm to 0.05 ohm, as signoff's decks do, and that run takes 1,930 points. The table is the output of `scripts/floor_compare.py` on the measurement code of commit 3a02601 at tt, one run of each point with the straps as extracted and floored (CPU seconds of the worker, with the other cores loaded).

| Run | CPU without, with the floor | Largest change |
| --- | --- | --- |
| SDFHx1 320 ps, 46.08 fF | 60.0 s, 4.3 s | 0.017 ps |
| SDFHx1 80 ps, 11.52 fF | 18.2 s, 4.4 s | 0.003 ps |
| DFFHQNx1 320 ps, 46.08 fF | 2.9 s, 2.9 s | 0.001 ps |
| DFFLQx4 320 ps, 184.32 fF | 3.9 s, 3.7 s | 0.002 ps |
| DHLx2 5 ps, 1.44 fF | 0.5 s, 0.5 s | 0.005 ps |
| DLLx1 5 ps, 0.72 fF | 0.5 s, 0.5 s | 0.005 ps |

The largest change is over the delays and transitions of the run. Only the scan flop gains much, and without the floor its delay tables alone would have cost more than the whole CI budget.

`tests/test_netlist_floor.py` repeats the SDFHx1 comparison at 5 ps and 0.72 fF in CI, to 0.05 ps.

## Search

Regula falsi on the pushout brings less than the plan expected. On the measured pushout curves of DFFHQNx1 at tt (setup and hold, both edges, 40 ps slews, swept in 0.5 ps steps), the output either captures within about 1 ps of the edge or not at all, so most failing ends carry no delay to interpolate on, and the pass edge is closed by halving. Replayed on these curves from 300 seeds spread over plus or minus 12 ps of each edge, the search took 10.2 to 11.0 runs on average and 14 at worst, against 11 for bisection from the same bracket (the 16 ps seed bracket, two ends and 9 halvings). The curves were swept by `scripts/pushout_sweep.py` and replayed by `scripts/search_replay.py`, both on the measurement code of commit 879b064. The seeded bracket itself is the larger saving, 11 runs against 15 to 16 from the first bracket. ICGx2 ENA hold with the enable rising came out 21 to 58 ps more negative than the shipped table at 11 of its 12 CI points (the first cold run of the change, 192 points), so those searches widen their bracket once.

## Full-run searches and the pulse clock

The full run at tt of commit 3a02601 (`doc/full_run_tt.md` before it was run again) spent about 11 search runs on each constraint and pulse width point, and its pulse-width runs cost several times a constraint run. Two changes of commit 7af26f1 cut both, and both leave every figure within the resolution of the search.

- A constraint table on the shipped grid is one search, and a point starts from the plane through its three earlier neighbours with a 0.375 ps half width (`doc/method.md`, "Setup and hold"). Replayed as bisection on the 16 measured constraint tables of that run by `scripts/seed_replay.py`, the plane seeds cost 6.1 runs a point on average and the line seeds 8.8, misses included, against 11 from the 16 ps bracket. The run counts of the new full run stand in its report.
- The clock of a pulse-width run is one PWL source computed for each run, in place of a behavioural source that took the min or max of two edge sources. One DLLx1 low pulse at 320 ps and tt, 95 ps wide, took 90,657 Newton iterations over 3,901 time points with the behavioural source, 28,929 when that source only copied one edge, and 5,380 over 2,337 time points from a plain PWL source (ngspice `rusage all` on the rendered deck in batch mode).

The pulse widths below were searched again by `scripts/pulse_compare.py` on the measurement code of commit 7af26f1, on two cores, seeded by the shipped value, and set against the values of the full run at tt on commit 3a02601 with the behavioural source. The CPU a run with the behavioural source is the same script on the code of commit 20a860b.

| Point | Behavioural source | PWL source | Difference | CPU a run, before and after |
| --- | --- | --- | --- | --- |
| DLLx1 low pulse, D=1, 5 ps | 19.473 ps | 19.473 ps | 0.000 ps | 7.98 s, 0.93 s |
| DLLx1 low pulse, D=1, 80 ps | 48.151 ps | 48.156 ps | +0.004 ps | 15.17 s, 0.97 s |
| DLLx1 low pulse, D=1, 320 ps | 91.477 ps | 91.507 ps | +0.031 ps | 22.73 s, 1.73 s |
| DFFHQNx1 high pulse, D=1, 5 ps | 36.275 ps | 36.275 ps | 0.000 ps | 2.09 s, 1.40 s |
| DFFHQNx1 high pulse, D=1, 320 ps | 99.167 ps | 99.156 ps | -0.011 ps | 5.46 s, 2.49 s |
| DFFLQx4 low pulse, D=0, 160 ps | 89.076 ps | 89.073 ps | -0.002 ps | 10.20 s, 2.63 s |
| DHLx2 high pulse, D=0, 40 ps | 37.701 ps | 37.721 ps | +0.020 ps | 1.94 s, 1.09 s |

Re-sourcing the deck for each pulse-width run costs 0.02 to 0.03 s.

A coarser step was measured and not taken. `scripts/step_factor.py` searched 13 constraint points of SDFHx1, DFFLQx4, DLLx1 and ICGx2 at tt with every maximum step scaled by one factor (the search code of that script on the measurement code of commit 20a860b, six or seven workers). Against a quarter of the step, the constraints moved by at most 0.063 ps at the step as built, 0.13 ps at twice it and 0.32 ps at four times it. Twice the step saved only 15 to 25% of the CPU of each measurement, because the Newton iterations a time point rose as the points thinned, and four times saved about 2.3 times. Neither is worth a constraint error above the 0.1 ps resolution.

## Findings, repairs and use case 2 in CI

Three changes came after 156729a. `unsure check` reads the CI profile back from the cache (1,004 runs, none simulated, 31 s on two cores). The repairs of the build folder, the cache key and the workers add tests that run small characterisations in subprocesses. `unsure scale` runs DFFHQNx1 CLK to QN at the 29 conditions of the `[scaling]` table (17 points, 493 runs, `doc/scaling_ci.md`) and gates its fits. Both columns are `.ci/run` on a clean clone with an empty HOME and a cold cache under `taskset -c 0,1`.

| | 6baae18 | a484250 |
| --- | --- | --- |
| adds | `unsure check`, the repairs | `unsure scale` |
| other load | the full run at ff on all eight cores at nice 10, and test runs | the full run at ff pinned to cores 2 to 7 |
| tests | 533 s, 513 passed | 542 s, 708 passed |
| characterisation | 2,080 s, 1,483 runs | 1,917 s, 1,483 runs, 60.3 CPU minutes |
| `unsure check` | 31 s, all from the cache | 31 s, all from the cache |
| `unsure scale` | | 521 s, 493 runs, 16.8 CPU minutes, gate worst -3.07% |
| whole `.ci/run` | 2,961 s (49 min), green, SIGNOFF PASS | 3,323 s (55.4 min), green, SIGNOFF PASS |

At a484250 CI ends 4.6 minutes inside the 60-minute bound on two cores. The slowest tests are the linear sweeps that check the constraint search (57, 54 and 46 s) and the quarter-step check of an ICGx2 enabling setup (52 s), which stand for figures that signoff does not simulate again. The next sample that adds runs must cut elsewhere first, and fewer training conditions come before fewer delay points (0.275 V at 25 C trains only the refused subthreshold form).

## Scaled libraries and setup and hold over supply and temperature

`unsure scale` now writes the scaled libraries of the two named uses (4 capacitance runs each) and `signoff run signoff/unsure-uses.toml` judges them, and the tests run under pytest-xdist, one worker a core. Both columns are `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, while the full run at ss kept cores 2 to 7 busy, with runs of use case 2 beside it.

| | d9ac0bb | c14bf7a |
| --- | --- | --- |
| CI plan | with the setup and hold of DFFHQNx1 at 16 conditions | without them (a profile outside CI, `profiles/scaling.toml`, held them until commit d5958b3) |
| tests | 342 s, 883 passed | 344 s, 932 passed |
| characterisation | 2,179 s, 1,483 runs, 68.7 CPU minutes | 1,721 s, 1,483 runs, 56.0 CPU minutes |
| `unsure scale` | 920 s: 493 delay runs (520 s, 16.8 CPU minutes), 466 constraint runs (377 s, 12.5 CPU minutes), 8 capacitance runs | 508 s: 493 delay runs (477 s, 15.8 CPU minutes), 8 capacitance runs |
| signoff at the named uses | SIGNOFF PASS | SIGNOFF PASS, liberty 14 of 14, logic 2 of 2, arcs 20 of 20 (setup and hold noted as left out) |
| whole `.ci/run` | 3,818 s (63.6 min), green | 2,915 s (48.6 min), green, SIGNOFF PASS for both configurations |

The setup and hold campaign put CI 3.6 minutes past its bound, so from c14bf7a the CI plan named no constraint point and the campaign ran outside CI with `profiles/scaling.toml`, until the section below brought it back. The characterisation of the same 1,483 runs took 2,179 s at d9ac0bb, under a heavier load on the other cores, and 1,721 s at c14bf7a, against 1,917 s at a484250. Under xdist the tests took 342 to 344 s against 542 s for fewer tests before. At c14bf7a CI ends 11.4 minutes inside its bound on two cores. The setup and hold campaign took 377 s at d9ac0bb, so it may fit beside c14bf7a's run, but CI with it has not been timed under that load, and the inversion check would add its own runs. A two-core run with both decides whether they join CI.

## Setup and hold over supply and temperature, and the inversion, in CI

The CI plan names the setup and hold point of DFFHQNx1 again, `.ci/run` runs `unsure inversion` after `unsure scale` (8 confirming runs; its other 493 runs are read from the cache of `unsure scale`), and `signoff/unsure-uses.toml` plants the `flipped_k` fault, whose command reads the same cache. Every column is `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, green with SIGNOFF PASS for both configurations. The first two ran while the full run at tt kept cores 2 to 7 busy at nice 10 with six workers; the third ran on two free cores, the condition of the figures in *UNSURE architecture*, "CI", with nothing else on the machine but the one-core steps of the tt findings and, from 12:23 to 12:26 UTC, during the setup and hold searches, `signoff run signoff/unsure-full.toml` on cores 2 to 7.

| | d5958b3 | 83c2718 | c879474 |
| --- | --- | --- | --- |
| change | setup and hold and the inversion in CI | kept-out searches seeded by the fit; the kit netlist read once a version | start time of each step printed |
| other cores | busy | busy | free |
| tests | 376 s, 932 passed | 403 s, 939 passed | 357 s, 939 passed |
| characterisation | 1,751 s, 1,483 runs | 1,760 s, 1,483 runs | 1,435 s, 1,483 runs, 47 CPU minutes |
| `unsure check` | 40 s, all from the cache | 20 s, all from the cache | 22 s, all from the cache |
| `unsure scale`, delay runs | 493 runs, 18.6 CPU minutes | 493 runs, 463 s, 15.3 CPU minutes | 493 runs, 542 s, 18.0 CPU minutes |
| `unsure scale`, setup and hold | 432 runs, 494 s, 16.3 CPU minutes | 356 runs, 435 s, 14.3 CPU minutes | 356 runs, 481 s, 15.8 CPU minutes |
| `unsure scale` in all | 1,086 s | 925 s | 1,054 s |
| `unsure inversion` | 13 s, 8 runs | 12 s, 8 runs | 14 s, 8 runs |
| signoff, `signoff/unsure.toml` | logic 160 s, arcs 191 s, faults 37 s | logic 157 s, arcs 190 s, faults 31 s | logic 192 s, arcs 227 s, faults 36 s; 265 s in all |
| signoff at the named uses | faults 45 s | faults 33 s | faults 52 s; 70 s in all |
| whole `.ci/run` | 3,688 s (61.5 min) | 3,527 s (58.8 min) | 3,349 s (55.8 min) |

With the other cores busy, the first cut took CI 1.5 minutes past its bound, and the second, which saves 76 constraint runs and 20 s of reading the kit netlist in each command, ended 1.2 minutes inside it. The same 1,483 characterisation runs took 1,111 s on two free cores at fe60013 and 1,721 to 1,760 s beside the full runs, so the load of the other cores costs CI more than any one step. Yet the 493 delay runs of `unsure scale`, with nothing else running, took 542 s and 18.0 CPU minutes at c879474 against 463 s and 15.3 CPU minutes beside the full run at 83c2718, so the same runs vary by about 15% from one CI run to the next on this machine.

CI ends within its 60 minutes in the last two runs, but on two free cores it passes the 50 minutes at which *UNSURE architecture*, "CI", has a sample shrink by named counts. No sample has been shrunk yet, and `signoff/pending` says so (`brief:budget:ci-50-minutes`). The architecture prefers fewer training conditions to fewer delay points; 0.275 V at 25 C trains only the refused subthreshold form, and the largest costs of the use-case-1 sample are the SDFHx1 and ICGx2 delay tables (14.0 and 11.5 CPU minutes at c879474).

## Repairs of use case 2 and of the command line

The repairs add no run to CI. The cache key holds the source under `unsure/measure/`, which the repairs changed (each measurement names its figures), so every run of the CI sample was simulated again. The column is `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, green with SIGNOFF PASS for both configurations, while two development runs held cores 2 to 7 (test runs of four and two workers and one-core timing runs).

| | b3e8e1c |
| --- | --- |
| tests | 1,160 passed, 365 s (441 s with the install) |
| characterisation | 1,822 s, 1,483 runs, 58 CPU minutes (SDFHx1 23.0, ICGx2 16.7, DFFHQNx1 6.1, DFFLQx4 6.8, DHLx2 5.6) |
| project checks of use case 1 | 55 s |
| `unsure scale` | 929 s: 493 delay runs (582 s, 19.3 CPU minutes), 356 constraint runs (319 s, 10.6 CPU minutes), 8 capacitance runs |
| `unsure inversion`, mapping | 15 s, 8 runs |
| signoff, `signoff/unsure.toml` | 173 s |
| signoff at the named uses | 41 s |
| whole `.ci/run` | 3,476 s (57.9 min) |

CI stays inside its 60 minutes on two cores and past the 50 at which a sample shrinks by named counts, as at c879474 (`brief:budget:ci-50-minutes`). The figures of the characterisation, the gate, the constraint fits and the inversion equal those of the runs before to the last printed digit.

The set-up commands of the README were timed on a clean clone with an empty HOME and a cold cache, on one core (`taskset -c 1`) while other work held other cores. `python3.11 -m venv build/venv && build/venv/bin/pip install -q -e . && build/venv/bin/unsure characterize` took 584 s at 3cb8461, and the install with the test command took 661 s at 4f99146, where two tests failed that b3e8e1c repaired. At ecf070f, after the run sizes were bounded, the first command took 781 s on one core (`taskset -c 7`) for the same 231 runs and 523,144 time points, 11.5 CPU minutes against 8.4, beside the one-core test run on core 6, and the second took 1,108 s. On eight free cores they took 200 s and 283 s (README).

## Run sizes from the cell's own runs, and SDFHx1 at tt only

The run-size bound changes no run of a correct table, but it orders each arc's points in rings and makes the constraint, pulse-width and capacitance searches wait for their delay arc. `.ci/run` at 92fd37d (clean clone, empty HOME, `taskset -c 0,1`, the other cores idle) was green with SIGNOFF PASS for both configurations, and took 3,999 s (66.7 min), past the 60 minutes. Its runs and time points were those of b3e8e1c, but every step took longer, signoff too, whose runs no change of ours touches (238 s against 173 s), so most of the difference was the machine's speed that hour. The characterisation took 66.6 CPU minutes against 60 at b3e8e1c for the same 1,523 runs.

So the CI sample was cut by the named count that *UNSURE architecture*, "CI", gives first: SDFHx1 is measured at tt only, its tables go to the part library of tt, and `signoff/unsure-tt.toml` (on the locked `signoff/unsure-tt.limits.toml`) judges it there. Its delay and capacitance runs at ff and ss (192 and 20 runs) leave CI; its tt tables, its select-pin setup and hold and its findings stay.

| | 92fd37d | 0e91973 |
| --- | --- | --- |
| other cores | idle | idle |
| tests | 425 s, 1,253 passed (503 s with the install) | 508 s, 1,261 passed (587 s with the install) |
| characterisation | 2,040 s, 1,483 runs, 66.6 CPU minutes | 1,471 s, 1,271 runs, 47.8 CPU minutes (SDFHx1 10.6) |
| project checks of use case 1 | 51 s | 47 s |
| `unsure scale` | 1,096 s | 895 s: 493 delay runs (479 s, 15.9 CPU minutes), 356 constraint runs (388 s, 12.9 CPU minutes) |
| `unsure inversion`, mapping | 24 s | 23 s |
| signoff, `signoff/unsure.toml` | 238 s | 161 s |
| signoff, `signoff/unsure-tt.toml` | | 57 s |
| signoff at the named uses | 43 s | 50 s |
| whole `.ci/run` | 3,999 s (66.7 min) | 3,294 s (54.9 min), green, SIGNOFF PASS for all three configurations |

At 0e91973 CI ends 5.1 minutes inside its bound, while the tests alone took 83 s more than at 92fd37d for 8 more tests. It is still past 50 minutes (`brief:budget:ci-50-minutes`). The next cuts are cheaper runs where fewer time points give the same figures within 0.1%, then fewer training conditions of the scaling sample.

## Setup and hold between their points

A setup or hold table must now hold 5% or 2 ps between its points (`doc/method.md`, "Grid refinement"). The default profile measures DFFHQNx1 setup and hold at tt on the whole shipped grid: 196 points and 1,404 constraint runs, against 16 points and 178 runs on the outer 2 by 2 subgrid before (`unsure characterize --profile default` at 2e982ff, two workers, 231 runs in all). On a clean clone with an empty HOME and a cold cache, the default characterisation took 373 s on eight cores at 8af0677 (1,457 runs, 25.4 CPU minutes, with the install) and 1,501 s on one core at 7aecdd5.

The CI sample lost its one-point constraint and pulse-width tables (DFFHQNx1 hold at ff, DFFLQx4 setup, hold and pulse width and SDFHx1 select-pin setup and hold at tt) and measures DFFHQNx1 setup at tt from its outer 2 by 2 subgrid with the checks between table points. Each of its two tables took 26 checks and was written on 4 by 5 points, 747 constraint runs in all. The column for 7aecdd5 is `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, while the one-core runs of the default profile and of the tests held cores 7 and 6.

| | 0e91973 | 7aecdd5 |
| --- | --- | --- |
| other cores | idle | one-core runs on cores 6 and 7 |
| tests | 508 s, 1,261 passed (587 s with the install) | 280 s, 1,319 passed (331 s with the install) |
| characterisation | 1,471 s, 1,271 runs, 47.8 CPU minutes | 907 s, 1,773 runs, 29.7 CPU minutes (DFFHQNx1 setup 12.7) |
| project checks of use case 1 | 47 s | 25 s |
| `unsure scale` | 895 s | 483 s: 493 delay runs (261 s, 8.7 CPU minutes), 343 constraint runs (206 s, 6.8 CPU minutes) |
| `unsure inversion`, mapping | 23 s | 12 s |
| signoff, `signoff/unsure.toml` | 161 s | 61 s |
| signoff, `signoff/unsure-tt.toml` | 57 s | 19 s |
| signoff at the named uses | 50 s | 25 s |
| whole `.ci/run` | 3,294 s (54.9 min) | 1,865 s (31.1 min), green, SIGNOFF PASS for all three configurations |

The machine of this run simulated the same runs at about half the CPU of the machine of the earlier columns: the 408 ICGx2 CLK to GCLK runs took 6.8 CPU minutes against 11.5 at c879474, and the 493 delay runs of `unsure scale` 8.7 against 15.3 to 19.3. So the two columns do not compare the samples. On this machine with eight workers, the CI characterisation of 2e982ff (one-point tables, 1,271 runs) took 23.8 CPU minutes and that of 7aecdd5 27.7, so the change adds about 4 CPU minutes of characterisation (16%). At the earlier machine's speed that is about 8 CPU minutes, or 4 minutes on two cores, which would take the 54.9 minutes of 0e91973 to about 59. CI is inside its 60 minutes on both counts and past 50 on the second (`brief:budget:ci-50-minutes`).
