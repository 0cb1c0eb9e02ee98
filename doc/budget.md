# Run budget

We count runs and measure what they cost. A run's cost is its count of accepted time points, about 1.1 to 1.5 ms each on the extracted cells with KLU and Gear on one thread, so runs get cheaper only through fewer time points and CI only through fewer runs. `unsure characterize` prints the runs, time points and CPU minutes of each cell and measurement, and the search runs of each constraint point. The figures below were measured on this project's development machine (8 cores) on 2026-12-20.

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

The CI profile holds DFFHQNx1, DHLx2 and ICGx2 at tt, ff and ss, every delay table on the shipped grid, and constraint tables on the 2 by 2 subgrid of the outer indices.

Before and after the change, each on a cold cache in a clean clone with an empty HOME, by `.ci/run` on two cores:

| | Before | After |
| --- | --- | --- |
| commit | c0ba1e5 | 879b064 |
| cores | `taskset -c 0,1` | `taskset -c 2,3` (cores 0 and 1 held the before run) |
| constraint points measured | 192 | 96 |
| runs simulated | BEFORE_RUNS | AFTER_RUNS |
| search runs a delay-judged point, mean and worst | BEFORE_DELAY | AFTER_DELAY |
| search runs a level-judged point, mean and worst | BEFORE_LEVEL | AFTER_LEVEL |
| CPU minutes of the characterisation | BEFORE_CPU | AFTER_CPU |
| wall time of the characterisation | BEFORE_CHAR | AFTER_CHAR |
| wall time of the whole `.ci/run` | BEFORE_WALL | AFTER_WALL |

Search runs count both ends of every bracket tried and each step inside, and leave out the settled references, which points share.

The change has four parts, measured one after another with six workers on cores 2 to 7 (the same CI profile before it was cut, 192 constraint points):

| Step | Runs simulated | CPU minutes |
| --- | --- | --- |
| before (the run above) | BEFORE_RUNS | BEFORE_CPU |
| seeded brackets, regula falsi, step floor and ceiling | 4,193 | 134 |
| CLK to GCLK groups sized from the group without `when`, so that a side state two groups ask for runs once, and references at a kit corner's own supply only | 2,843 | 87 |

With the searches and the step alone, CI on two cores would still take about 45 minutes of characterisation, over the 40 minutes that use case 1 may have. The sample was therefore cut by named counts in `profiles/ci.toml`:

- ICGx2 SE setup and hold (16 points a corner, 48 in all). SE is ORed with ENA ahead of the same latch, and its shipped tables lie within a few ps of ENA's. ENA keeps both tables, because its falling-enable setup at ss is still under investigation.
- The fall_constraint tables of DFFHQNx1 and DHLx2 (8 points a corner for each cell, 48 in all). Their rise_constraint tables keep the delay-judged flop search, the delay-judged latch setup and the level-judged latch hold in CI.

The full profile measures all of these.

Constraint values of the new search against the old at the same CI points (PAIRS_COUNT points): the largest difference is MAX_DIFF ps, against the bound of 0.2 ps (two resolutions).

## Search

Regula falsi on the pushout brings less than the plan expected. On the measured pushout curves of DFFHQNx1 at tt (setup and hold, both edges, 40 ps slews, swept in 0.5 ps steps), the output either captures within about 1 ps of the edge or not at all, so most failing ends carry no delay to interpolate on, and the pass edge is closed by halving. Replayed on these curves from 300 seeds spread over plus or minus 12 ps of each edge, the search took 10.2 to 11.0 runs on average and 14 at worst, against 11 for bisection from the same bracket (the 16 ps seed bracket, two ends and 9 halvings). The curves were swept by `scripts/pushout_sweep.py` and replayed by `scripts/search_replay.py`, both on the measurement code of commit 879b064. The seeded bracket itself is the larger saving, 11 runs against 15 to 16 from the first bracket. ICGx2 ENA hold with the enable rising came out 21 to 58 ps more negative than the shipped table at 11 of its 12 CI points (the first cold run of the change, 192 points), so those searches widen their bracket once.
