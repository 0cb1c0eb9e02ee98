# Full run at tt

The full profile (`profiles/full.toml`) measures every shipped arc of the six R cells on the whole shipped grid: delay, transition and capacitance, setup and hold in every legal side state, and every `min_pulse_width` table. At tt all six cells have been measured, and no point failed. ff and ss are reported apart (`doc/full_run_ff.md`, `doc/full_run_ss.md`).

## Run

| | |
| --- | --- |
| Command | `UNSURE_BUILD=<run folder> unsure characterize --profile full --corners tt --cells DFFHQNx1 DFFLQx4 SDFHx1 DHLx2 DLLx1 ICGx2 --jobs 6` |
| Commit | 5707389, a clone with its own venv. The run folder lay outside the checkout, and the findings read its cache from the same clone and folder. |
| Start and end | 2026-12-21 09:05:21 to 11:33:59 UTC (8,918 s by `/usr/bin/time`, 8,915 s of runs) |
| Runs | 20,505 simulated, none read from the cache, none failed, 4,512 shared between searches |
| CPU | 827.4 CPU minutes (13.8 CPU hours) of the workers; 829.3 minutes of user and system time for the whole command, by `/usr/bin/time` |

The run ran at nice 10 with its six workers held to cores 2 to 7 of the 8-core development machine. For most of its length CI runs and test runs took cores 0 and 1, and from 09:10 to 09:25 UTC a run of `unsure scale` with four workers shared cores 2 to 7.

This run replaces the report of the run at commit 7af26f1 (2026-12-20), whose library and results were not kept. Both took the same 20,505 runs with the same 33,597,176 accepted time points, cell by cell and measurement by measurement; that run took 874.4 CPU minutes on seven workers.

## Cost

CPU minutes are the workers' own CPU time, as `unsure characterize` prints it. The tables are the output of `scripts/full_run_report.py` on the log of the run, with the lines of `/usr/bin/time` taken out.

| Cell | Measurement | Runs | Accepted time points | CPU minutes |
| --- | --- | --- | --- | --- |
| DFFHQNx1 | capacitance | 4 | 12,302 | 0.3 |
| DFFHQNx1 | setup and hold | 1,404 | 2,505,428 | 50.4 |
| DFFHQNx1 | delay and transition | 49 | 94,835 | 2.0 |
| DFFHQNx1 | pulse width | 375 | 630,402 | 12.6 |
| DFFLQx4 | capacitance | 4 | 11,906 | 0.4 |
| DFFLQx4 | setup and hold | 1,488 | 2,868,602 | 73.5 |
| DFFLQx4 | delay and transition | 49 | 95,115 | 2.6 |
| DFFLQx4 | pulse width | 380 | 695,024 | 17.8 |
| DHLx2 | capacitance | 4 | 12,644 | 0.2 |
| DHLx2 | setup and hold (latch) | 1,425 | 1,619,463 | 25.7 |
| DHLx2 | delay and transition | 147 | 154,661 | 2.6 |
| DHLx2 | pulse width | 193 | 317,199 | 4.7 |
| DLLx1 | capacitance | 4 | 12,600 | 0.2 |
| DLLx1 | setup and hold (latch) | 1,382 | 1,507,235 | 21.2 |
| DLLx1 | delay and transition | 147 | 154,057 | 2.2 |
| DLLx1 | pulse width | 190 | 314,240 | 4.1 |
| ICGx2 | capacitance | 7 | 25,282 | 0.6 |
| ICGx2 | delay and transition | 232 | 365,539 | 8.0 |
| ICGx2 | setup and hold (clock gate) | 2,506 | 3,599,539 | 82.3 |
| ICGx2 | pulse width | 624 | 931,664 | 20.3 |
| SDFHx1 | capacitance | 10 | 30,342 | 1.0 |
| SDFHx1 | setup and hold | 8,191 | 14,740,357 | 414.0 |
| SDFHx1 | delay and transition | 196 | 379,455 | 11.4 |
| SDFHx1 | pulse width | 1,494 | 2,519,285 | 69.3 |
| all | | 20,505 | 33,597,176 | 827.4 |

| Search | Points | Search runs a point, mean | Worst |
| --- | --- | --- | --- |
| constraint, delay-judged | 1,960 | 6.9 | 15 |
| constraint, level-judged | 392 | 6.5 | 15 |
| pulse width, delay-judged | 217 | 11.5 | 17 |
| pulse width, level-judged | 28 | 11.0 | 11 |

Settled-reference runs asked for: 4,704 for constraints, 476 for pulse widths.

A constraint point took 6.9 search runs on average, as at ff and ss, and a pulse-width point 11.5. SDFHx1 holds half the constraint points of the run (1,176 of 2,352) and 60% of its CPU. The run wrote 5,435 measured values to its results, over the six cells.

## Failed points

None. Every point of the six cells was measured, and no table is left out of the library.

## Against the shipped tables

`UNSURE_BUILD=build/full unsure check-median --profile full`, on the results of this run copied to `build/full`, gives a median error of 3.9% over the delay and transition tables at tt, against the bound of 25%. The median of each table lies between 2.1% and 6.7%, the largest on DHLx2 CLK to Q `cell_fall`. The command fails at ff and ss, which have no measured point in that folder. Every table, constraints and pulse widths included, is compared point by point in `doc/findings_tt.md`.

## Signoff

`signoff run signoff/unsure-full.toml` (signoff 1.6c) on the library of this run, copied to `build/full/lib/tt/`, ended with SIGNOFF OPEN on 2026-12-21. The configuration lists tt, the one corner whose library is in the build folder, and the corners without a library stand on `signoff/pending`:

| Check | Result |
| --- | --- |
| liberty | 22 of 24 items passed. `ff/present` and `ss/present` are open: the libraries of those runs (`doc/full_run_ff.md`, `doc/full_run_ss.md`, each with its own verdict) are not in this build folder. |
| reference | 1 of 1 passed. signoff notes that the constraints are 16% from the kit's at the median at tt and does not judge them. |
| logic | 6 of 6 passed |
| arcs | 173 of 173 passed |

As at ff and ss, signoff notes that it does not simulate the ICGx2 high pulse width with `when` ENA + !ENA SE, because no allowed input sequence shows it, and that it compares setup, hold, pulse width and capacitance only roughly. Our own search measures that table in each of the three enabling states and writes the widest.

## Sample

`samples/unsure_seq_r_tt_sample.lib` holds DLLx1 and DFFLQx4 from the library of this run, written by `scripts/liberty_sample.py`. Its top names the run. Written again from this run, the sample differs from the one of the run at 7af26f1 only in the commit that the library's comment names: every table of the two cells is the same, line for line.
