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

| Step | Runs |
| --- | --- |
| CLK to QN on the shipped 7 by 7 grid at tt, ff and ss | 147 |
| window reruns (measured window outside 0.5 to 1.25 times the expected) | 0 |
| refinement centres | 0 |
| pin capacitance, CLK and D in two states each, three corners | 12 |
| total | 159 |

The characterisation took 115 s of wall time with 8 workers, and the whole of `.ci/run` took 265 s on a clean clone with an empty HOME (run on 2026-12-19, commit 58dd6e5). A second characterisation shared the cores for part of that run, so the figure is an upper bound for this machine. signoff's own part (its liberty, logic, reference and arcs checks and the planted fault) took about 50 s of it.

On a 2-core machine the 159 runs take about 159 times 2.4 s over 2 workers, about 3 minutes, and CI stays well inside 60 minutes.
