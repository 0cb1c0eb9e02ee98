# Full run at ff

The full profile (`profiles/full.toml`) measures every shipped arc of the six R cells on the whole shipped grid: delay, transition and capacitance, setup and hold in every legal side state, and every `min_pulse_width` table. At ff all six cells have been measured, and no point failed. The run at tt is reported in `doc/full_run_tt.md`, and the run at ss, made later, in `doc/full_run_ss.md`.

## Run

| | |
| --- | --- |
| Command | `UNSURE_BUILD=<run folder> unsure characterize --profile full --corners ff --cells DFFHQNx1 DFFLQx4 SDFHx1 DHLx2 DLLx1 ICGx2 --jobs 8` |
| Commit | fe60013, a clone with its own venv. The measurement code under `unsure/measure/`, `unsure/decks/` and `unsure/check/` is that of commit 7af26f1, the same as the run at tt. The run folder lay outside the checkout. |
| Start and end | 2026-12-20 23:55:50 to 2026-12-21 02:35:15 UTC (9,562 s) |
| Runs | 19,862 simulated, 322 read from the cache, none failed, 4,437 shared between searches |
| CPU | 835 CPU minutes (13.9 CPU hours) of the workers; 837 minutes of user and system time for the whole command, by `/usr/bin/time` |

The 322 runs read from the cache were written by a first start of the same command with four workers, which was stopped after five minutes so that the run could take eight. The workers shared the machine with other work for most of the run: the CI runs of this period, test runs, and for 18 minutes a start of the ss run at nice 19, which was stopped. The run itself ran at nice 10, and from 01:28 UTC its workers were held to cores 2 to 7.

## Cost

CPU minutes are the workers' own CPU time, as `unsure characterize` prints it. The tables are the output of `scripts/full_run_report.py` on the log of the run. Measurements whose runs were all read from the cache (the delay tables of DFFHQNx1 and DFFLQx4 and most of SDFHx1's) print no cost line.

| Cell | Measurement | Runs | Accepted time points | CPU minutes |
| --- | --- | --- | --- | --- |
| DFFHQNx1 | capacitance | 4 | 12,994 | 0.2 |
| DFFHQNx1 | setup and hold | 1,355 | 2,155,977 | 48.2 |
| DFFHQNx1 | pulse width | 361 | 540,660 | 12.2 |
| DFFLQx4 | capacitance | 4 | 12,435 | 0.3 |
| DFFLQx4 | setup and hold | 1,421 | 2,964,836 | 83.3 |
| DFFLQx4 | pulse width | 356 | 703,527 | 19.6 |
| DHLx2 | capacitance | 4 | 13,628 | 0.2 |
| DHLx2 | setup and hold (latch) | 1,329 | 1,425,779 | 24.9 |
| DHLx2 | delay and transition | 147 | 152,404 | 2.4 |
| DHLx2 | pulse width | 177 | 268,947 | 4.6 |
| DLLx1 | capacitance | 4 | 13,526 | 0.2 |
| DLLx1 | setup and hold (latch) | 1,327 | 1,443,283 | 22.3 |
| DLLx1 | delay and transition | 147 | 152,816 | 2.2 |
| DLLx1 | pulse width | 184 | 322,186 | 4.7 |
| ICGx2 | capacitance | 7 | 27,598 | 0.5 |
| ICGx2 | delay and transition | 260 | 422,148 | 9.7 |
| ICGx2 | setup and hold (clock gate) | 2,490 | 3,818,837 | 93.9 |
| ICGx2 | pulse width | 606 | 946,257 | 22.7 |
| SDFHx1 | capacitance | 10 | 32,008 | 0.8 |
| SDFHx1 | setup and hold | 8,159 | 13,228,638 | 409.5 |
| SDFHx1 | delay and transition | 52 | 133,008 | 3.7 |
| SDFHx1 | pulse width | 1,458 | 2,206,589 | 68.9 |
| all | | 19,862 | 30,998,081 | 835.0 |

| Search | Points | Search runs a point, mean | Worst |
| --- | --- | --- | --- |
| constraint, delay-judged | 1,960 | 6.8 | 14 |
| constraint, level-judged | 392 | 6.2 | 12 |
| pulse width, delay-judged | 217 | 10.9 | 15 |
| pulse width, level-judged | 28 | 10.9 | 11 |

Settled-reference runs asked for: 4,704 for constraints, 476 for pulse widths.

A constraint point took 6.8 search runs on average (6.9 at tt) and a pulse-width point 10.9 (11.5 at tt). SDFHx1 holds half the constraint points of the run (1,176 of 2,352) and 58% of its CPU, as at tt. The run wrote 5,467 measured values to its results, over the six cells.

## Failed points

None. Every point of the six cells was measured, and no table is left out of the library.

## Against the shipped tables

`UNSURE_BUILD=build/full unsure check-median --profile full`, on the results of the run copied to `build/full`, gives a median error of 2.4% over the delay and transition tables at ff, against the bound of 25%. The median of each table lies between 1.1% and 5.5%. The command fails at tt and ss, which have no measured point in that folder. Every table, constraints and pulse widths included, is compared point by point in `doc/findings_ff.md`.

## Signoff

`signoff run signoff/unsure-full.toml` (signoff 1.6c) on the library of the six cells at ff, copied to `build/full/lib/ff/`, ended with SIGNOFF OPEN. The configuration lists ff only, and the two corners without a library stand on `signoff/pending`:

| Check | Result |
| --- | --- |
| liberty | 22 of 24 items passed. `tt/present` and `ss/present` were open: the library of the tt run is not in this build folder, and ss had not been run then (`doc/full_run_ss.md` gives the verdict with both ff and ss listed). |
| reference | 1 of 1 passed. signoff notes that the constraints are 16% from the kit's at the median and does not judge them. |
| logic | 6 of 6 passed |
| arcs | 173 of 173 passed |

As at tt, signoff notes that it does not simulate the ICGx2 high pulse width with `when` ENA + !ENA SE, because no allowed input sequence shows it, and that it compares setup, hold, pulse width and capacitance only roughly. Our own search measures that table in each of the three enabling states and writes the widest.

## Sample

`samples/unsure_seq_r_ff_sample.lib` holds DFFHQNx1 and DHLx2 from the library of this run, written by `scripts/liberty_sample.py`. Its top names the run.
