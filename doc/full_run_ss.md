# Full run at ss

The full profile (`profiles/full.toml`) measures every shipped arc of the six R cells on the whole shipped grid: delay, transition and capacitance, setup and hold in every legal side state, and every `min_pulse_width` table. At ss all six cells have been measured, and no point failed. The runs at tt and ff are reported in `doc/full_run_tt.md` and `doc/full_run_ff.md`.

## Run

| | |
| --- | --- |
| Command | `UNSURE_BUILD=<run folder> unsure characterize --profile full --corners ss --cells DFFHQNx1 DFFLQx4 SDFHx1 DHLx2 DLLx1 ICGx2 --jobs 8` |
| Commit | b13be44, a clone with its own venv. The run folder lay outside the checkout. |
| Start and end | 2026-12-21 04:29:24 to 06:57:40 UTC (8,893 s) |
| Runs | 18,228 simulated, 2,426 read from the cache, none failed, 4,513 shared between searches |
| CPU | 823.6 CPU minutes (13.7 CPU hours) of the workers; 825.8 minutes of user and system time for the whole command, by `/usr/bin/time` |

The 2,426 runs read from the cache were written by a first start of the same command with six workers at 03:59 UTC, which was stopped after 30 minutes so that the run could take eight. For those 30 minutes a start of the full run at tt shared the machine, and was stopped too. The run itself ran at nice 10 and shared the machine with other work: a CI run on two cores, test runs and the runs of use case 2. From 05:31 UTC its workers were held to cores 2 to 7.

## Cost

CPU minutes are the workers' own CPU time, as `unsure characterize` prints it. The tables are the output of `scripts/full_run_report.py` on the log of the run. Measurements whose runs were all read from the cache (the capacitances of all six cells and the delay tables of every cell but ICGx2) print no cost line.

| Cell | Measurement | Runs | Accepted time points | CPU minutes |
| --- | --- | --- | --- | --- |
| DFFHQNx1 | setup and hold | 1,322 | 2,403,269 | 55.5 |
| DFFHQNx1 | pulse width | 295 | 515,271 | 10.6 |
| DFFLQx4 | setup and hold | 1,433 | 2,496,755 | 73.6 |
| DFFLQx4 | pulse width | 306 | 523,559 | 14.0 |
| DHLx2 | setup and hold (latch) | 1,424 | 1,754,673 | 31.1 |
| DHLx2 | pulse width | 148 | 270,669 | 4.0 |
| DLLx1 | setup and hold (latch) | 1,378 | 1,660,852 | 26.0 |
| DLLx1 | pulse width | 154 | 281,231 | 3.7 |
| ICGx2 | delay and transition | 32 | 57,177 | 1.1 |
| ICGx2 | setup and hold (clock gate) | 2,351 | 3,562,302 | 91.9 |
| ICGx2 | pulse width | 545 | 920,881 | 20.5 |
| SDFHx1 | setup and hold | 7,641 | 13,796,346 | 433.2 |
| SDFHx1 | pulse width | 1,199 | 2,080,150 | 58.4 |
| all | | 18,228 | 30,323,135 | 823.6 |

| Search | Points | Search runs a point, mean | Worst |
| --- | --- | --- | --- |
| constraint, delay-judged | 1,960 | 6.8 | 17 |
| constraint, level-judged | 392 | 6.8 | 15 |
| pulse width, delay-judged | 217 | 11.7 | 16 |
| pulse width, level-judged | 28 | 12.0 | 15 |

Settled-reference runs asked for: 4,704 for constraints, 476 for pulse widths.

A constraint point took 6.8 search runs on average, as at ff, and a pulse-width point 11.7 (10.9 at ff). SDFHx1 holds half the constraint points of the run (1,176 of 2,352) and 60% of the CPU printed above. The run wrote 5,435 measured values to its results, over the six cells.

## Failed points

None. Every point of the six cells was measured, and no table is left out of the library.

## Against the shipped tables

`UNSURE_BUILD=build/full unsure check-median --profile full`, on the results of the runs at ff and ss copied to `build/full`, gives a median error of 6.1% over the delay and transition tables at ss, against the bound of 25%. The median of each table lies between 3.4% and 8.3%, the largest on SDFHx1 CLK to QN `cell_fall`. The command fails at tt, which has no measured point in that folder. Every table, constraints and pulse widths included, is compared point by point in `doc/findings_ss.md`.

## Signoff

`signoff run signoff/unsure-full.toml` (signoff 1.6c) on the libraries of the six cells at ff and ss, copied to `build/full/lib/`, ended with SIGNOFF OPEN. The configuration lists ff and ss, and the corner without a library stands on `signoff/pending`:

| Check | Result |
| --- | --- |
| liberty | 44 of 45 items passed. `tt/present` is open: the library of the tt run is not in this build folder. |
| reference | 2 of 2 passed. signoff notes that the constraints are 14% from the kit's at the median at ss (16% at ff) and does not judge them. |
| logic | 12 of 12 passed |
| arcs | 346 of 346 passed, over both corners |

As at tt and ff, signoff notes that it does not simulate the ICGx2 high pulse width with `when` ENA + !ENA SE, because no allowed input sequence shows it, and that it compares setup, hold, pulse width and capacitance only roughly.

## Sample

`samples/unsure_seq_r_ss_sample.lib` holds DFFHQNx1 and DLLx1 from the library of this run, written by `scripts/liberty_sample.py`. Its top names the run.
