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
| setup and hold of D, rise and fall, on the 2 by 2 subgrid at three corners (48 points, 24 settled references) | 817 |
| total | 976 |

Of the 976 runs, 21 were read from the cache within the same run, because a settled reference at 0.7 V and a run at twice an offset can be the same job. The settled references take about 80 runs, 2 at tt and 4 at ff and ss for each (0.7 V and the corner's own supply). The searches take about 15 runs a point. That is more than the 12 that the architecture note counts from a neighbour's bracket, because on the 2 by 2 subgrid the neighbour in a row lies at the other end of the clock transition axis (5 and 320 ps), so its bracket rarely holds the edge and the search falls back to the first bracket (up to 15 halvings).

A constraint run holds one clock pulse, the measured edge and 2.5 windows after it. It costs about as much as a delay run.

The characterisation took 456 s of wall time with 8 workers, and the whole of `.ci/run` took 736 s on a clean clone with an empty HOME (run on 2026-12-19 at commit c9f89a9, with no other job on the machine). The tests took 160 s of it and signoff about 50 s.

On a 2-core machine the characterisation costs about 42 CPU minutes (measured by `time` on this machine for the same profile), about 21 minutes of wall time over 2 workers, and CI about 28 minutes. That is inside the 60 minutes of the CI limit, but the next cells cannot be added at this cost per run without shrinking the sample.
