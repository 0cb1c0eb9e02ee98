# Run budget

We count runs and measure the time of one run at each supply that the code uses. The figures below were measured on this project's development machine (8 cores) on 2026-12-19.

## Time per run

One DFFHQNx1 CLK to QN transient measures both output edges. The maximum step is the window over 200, so the count of accepted time points hardly depends on the supply. Measured with one worker, the faster of two runs of the same point, by `unsure.spice.session.Session.run`:

| Corner model | Supply | Point (transition, load) | Accepted time points | Time per run |
| --- | --- | --- | --- | --- |
| TT | 0.70 V | 5 ps, 0.72 fF | 1,758 | 2.56 s |
| TT | 0.70 V | 40 ps, 11.52 fF | 1,772 | 2.35 s |
| TT | 0.70 V | 320 ps, 46.08 fF | 1,942 | 1.62 s |
| SS | 0.63 V | 5 ps, 0.72 fF | 1,775 | 2.48 s |
| SS | 0.63 V | 40 ps, 11.52 fF | 1,742 | 2.57 s |
| SS | 0.63 V | 320 ps, 46.08 fF | 1,840 | 1.94 s |
| TT | 0.55 V | 5 ps, 0.72 fF | 1,729 | 2.54 s |
| TT | 0.55 V | 40 ps, 11.52 fF | 1,731 | 2.35 s |
| TT | 0.55 V | 320 ps, 46.08 fF | 1,806 | 1.45 s |

0.55 V is the lowest supply that the code runs (`tests/test_simulation.py`), and 0.63 V (ss) the lowest of the CI profile. A run costs about 1.4 ms an accepted point, several times the 0.37 s that the architecture note measured for a shorter 1 ns transient, because each of our runs holds three clock pulses and both measured edges.

## CI profile

The CI profile holds DFFHQNx1, DHLx2 and ICGx2 at tt, ff and ss, every delay table on the shipped grid and the constraint tables on the 2 by 2 subgrid of the outer indices. Its run counts, from `unsure characterize --profile ci` on a cold cache (run on 2026-12-19):

| Part | Runs |
| --- | --- |
| delay grids, side states included, at three corners | about 1,500 (DFFHQNx1 49, DHLx2 98, ICGx2 196 a corner, less the runs that two timing groups share) |
| pin capacitance | 39 |
| constraint searches with their settled references | about 3,500 (DFFHQNx1 16, DHLx2 16, ICGx2 32 measured points a corner) |
| total simulated | 5,092 |
| shared between searches (the same job asked twice, run once) | 640 |

A search from the first bracket takes about 16 runs a point with its references. That is more than the 12 that the architecture note counts from a neighbour's bracket, because on the 2 by 2 subgrid the row neighbour lies at the other end of the clock transition axis (5 and 320 ps) and would only cost runs. CI therefore searches each subgrid point from the first bracket, and the full profile seeds each point from its grid neighbour.

A local characterisation of the same profile took 2,046 s of wall time with 8 workers and 226 CPU minutes (measured by `time`). A constraint run of ICGx2 costs the most, because its CLK to GCLK window is short (about 20 ps at 0.72 fF), so its maximum step is about 0.1 ps while the run must also hold the 100 ps setup allowance and the far end of the bracket.

The whole of `.ci/run` took 2,093 s (35 minutes) on a clean clone with an empty HOME, at commit cb04d15 on 2026-12-19, with nothing else running on the 8-core machine: 110 s of tests, 1,844 s of characterisation (5,093 runs simulated, 640 shared), and the project checks and signoff in the rest.

On a 2-core machine the same profile would take about 115 minutes, over the 60 minutes that the architecture note allows there and near the 120 minutes after which CI does not land. That stands on `signoff/pending` until runs get cheaper or the sample shrinks by named counts.
