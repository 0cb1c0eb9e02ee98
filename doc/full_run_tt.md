# Full run at tt

The full profile (`profiles/full.toml`) measures every shipped arc of the six R cells on the whole shipped grid: delay, transition and capacitance, setup and hold in every legal side state, and every `min_pulse_width` table. At tt all six cells have been measured, and no point failed. ff and ss are reported apart (`signoff/pending`, rows `brief:full-run:*`).

## Run

| | |
| --- | --- |
| Command | `UNSURE_BUILD=<run folder> unsure characterize --profile full --corners tt --cells DFFHQNx1 DFFLQx4 SDFHx1 DHLx2 DLLx1 ICGx2 --jobs 7` |
| Commit | 7af26f1, a worktree with its own venv, workers on cores 1 to 7 of the 8-core development machine. The run folder lay outside the checkout, and every later read of its cache used the same folder, because the decks name the prepared netlists by their path there. |
| Start and end | 2026-12-20, 15:06:13 to 17:13:52 UTC (7,656 s) |
| Runs | 20,505 simulated, none read from the cache, none failed, 4,512 shared between searches |
| CPU | 874 CPU minutes (14.6 CPU hours) |

The same command at commit dc0830d, which changes only the writer and the results file, then read all 20,505 runs from the cache with one worker in 88 s and wrote the library and results used below. Its library names commit dc0830d in its comment. The code under `unsure/measure/`, `unsure/decks/` and `unsure/check/`, which keys the cache, is the same at both commits.

An earlier run of DLLx1, DFFLQx4, DFFHQNx1 and DHLx2 at tt on commit 3a02601 is replaced by this one. Its constraint searches started from a 16 ps bracket around the previous point, and its pulse clock was a behavioural source, so it cost 430 CPU minutes for those four cells against 280 here (`doc/budget.md`, "Full-run searches and the pulse clock").

## Cost

CPU minutes are the workers' own CPU time, as `unsure characterize` prints it. The tables are the output of `scripts/full_run_report.py` on the log of the run.

| Cell | Measurement | Runs | Accepted time points | CPU minutes |
| --- | --- | --- | --- | --- |
| DFFHQNx1 | capacitance | 4 | 12,302 | 0.3 |
| DFFHQNx1 | setup and hold | 1,404 | 2,505,428 | 54.6 |
| DFFHQNx1 | delay and transition | 49 | 94,835 | 1.7 |
| DFFHQNx1 | pulse width | 375 | 630,402 | 13.1 |
| DFFLQx4 | capacitance | 4 | 11,906 | 0.3 |
| DFFLQx4 | setup and hold | 1,488 | 2,868,602 | 78.4 |
| DFFLQx4 | delay and transition | 49 | 95,115 | 2.4 |
| DFFLQx4 | pulse width | 380 | 695,024 | 17.9 |
| DHLx2 | capacitance | 4 | 12,644 | 0.2 |
| DHLx2 | setup and hold (latch) | 1,425 | 1,619,463 | 27.9 |
| DHLx2 | delay and transition | 147 | 154,661 | 2.6 |
| DHLx2 | pulse width | 193 | 317,199 | 4.9 |
| DLLx1 | capacitance | 4 | 12,600 | 0.2 |
| DLLx1 | setup and hold (latch) | 1,382 | 1,507,235 | 22.6 |
| DLLx1 | delay and transition | 147 | 154,057 | 2.5 |
| DLLx1 | pulse width | 190 | 314,240 | 4.2 |
| ICGx2 | capacitance | 7 | 25,282 | 0.6 |
| ICGx2 | delay and transition | 232 | 365,539 | 9.0 |
| ICGx2 | setup and hold (clock gate) | 2,506 | 3,599,539 | 86.9 |
| ICGx2 | pulse width | 624 | 931,664 | 20.9 |
| SDFHx1 | capacitance | 10 | 30,342 | 0.9 |
| SDFHx1 | setup and hold | 8,191 | 14,740,357 | 439.6 |
| SDFHx1 | delay and transition | 196 | 379,455 | 12.0 |
| SDFHx1 | pulse width | 1,494 | 2,519,285 | 70.7 |
| all | | 20,505 | 33,597,176 | 874.4 |

Search runs count both ends of every bracket and each step inside, and leave out the settled references.

| Search | Points | Search runs a point, mean | Worst |
| --- | --- | --- | --- |
| constraint, delay-judged | 1,960 | 6.9 | 15 |
| constraint, level-judged | 392 | 6.5 | 15 |
| pulse width, delay-judged | 217 | 11.5 | 17 |
| pulse width, level-judged | 28 | 11.0 | 11 |

Settled references asked for: 4,704 for the constraints and 476 for the pulse widths. A constraint point took 6.9 search runs on average against 10.7 in the run on commit 3a02601, because a table is now searched whole from plane seeds (`doc/method.md`, "Setup and hold"). The pulse widths keep the 16 ps bracket around the previous point and still take 11.5. SDFHx1 holds half the constraint points of the run (1,176 of 2,352) and 58% of its CPU.

## Failed points

None. Every point of the six cells was measured, and no table is left out of the library.

## Against the shipped tables

`UNSURE_BUILD=build/full unsure check-median --profile full`, on the results of the run copied to `build/full`, gives a median error of 3.9% over the delay and transition tables at tt, against the bound of 25%. The median of each table lies between 2.1% and 6.7%. The command fails at ff and ss, which have no measured point here. Constraint and pulse-width tables are compared point by point in the findings of use case 1, which are not built yet.

## Signoff

`signoff run signoff/unsure-full.toml` (signoff 1.6c) on the library of the six cells at tt, copied to `build/full/lib/tt/`, ended with SIGNOFF FAIL. Every miss is a corner without a library:

| Check | Result |
| --- | --- |
| liberty | 22 of 24 items passed. `ff/present` and `ss/present` fail, because the full profile has no library at those corners yet. |
| reference | 1 of 1 passed. signoff notes that the constraints are 16% from the kit's at the median and does not judge them. |
| logic | 6 of 6 passed |
| arcs | 173 of 173 passed |

signoff notes that it does not simulate the ICGx2 high pulse width with `when` ENA + !ENA SE, because no allowed input sequence shows it. Our own search measures that table in each of the three enabling states and writes the widest. signoff also notes that it compares setup, hold, pulse width and capacitance only roughly. The configuration lists a corner only once the full profile has run it, so that the cells at tt are judged.

## Sample

`samples/unsure_seq_r_tt_sample.lib` holds DLLx1 and DFFLQx4 from the library of this run, written by `scripts/liberty_sample.py`. Its top names the run.
