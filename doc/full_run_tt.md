# Full run at tt

The full profile (`profiles/full.toml`) measures every shipped arc of a cell on the whole shipped grid. At tt it has been run for DLLx1, DFFLQx4, DFFHQNx1 and DHLx2. ICGx2 and SDFHx1 have not been run on the whole grid yet, and ff and ss not at all (`signoff/pending`, rows `brief:full-run:*`).

## Runs

Every run below used the measurement code of commit 3a02601 (a worktree of it, with its own venv), workers on cores 2 to 7 of this project's 8-core development machine, and one cache folder, on 2026-12-20. The code under `unsure/measure/`, `unsure/decks/` and `unsure/check/`, which keys the cache, is the same at main.

| Run | Command (with `UNSURE_BUILD=/work/runs/full`) | Start and end (UTC) | Runs simulated | Failed |
| --- | --- | --- | --- | --- |
| DLLx1 | `unsure characterize --profile full --corners tt --cells DLLx1 --jobs 6` | 11:51:49 to 12:25:18 (2,006 s) | 2,504 | 0 |
| four cells, stopped | `... --cells DFFLQx4 DFFHQNx1 DHLx2 ICGx2 --jobs 6`, ended by SIGTERM after 4 minutes because the whole campaign would not have finished in the session | 12:25:18 to 12:28:51 | not printed | |
| two flops | `... --cells DFFLQx4 DFFHQNx1 --jobs 6` | 12:28:56 to 13:18:50 (2,992 s) | 5,007, and 129 read from the cache that the stopped run left | 0 |
| DHLx2 | `... --cells DHLx2 --jobs 3`, on cores 5 to 7 | 13:23:32 to 13:37:19 (826 s) | 2,292, and 179 read from the cache | 0 |
| library | `... --cells DLLx1 DFFLQx4 DFFHQNx1 DHLx2 --jobs 3` | 13:43:37 to 13:44:16 | 0, and 10,111 read from the cache | 0 |

The last run only reads the cache and writes one library of the four cells, `unsure_seq_r_tt.lib`. The delay, transition and capacitance runs of DFFLQx4, DFFHQNx1 and DHLx2 were simulated by the stopped run, which does not print its counts. Their cost is therefore missing from the table below.

## Cost

CPU minutes are the workers' own CPU time as `unsure characterize` prints it. Search runs count both ends of every bracket and each step inside, and leave out the settled references.

| Cell | Measurement | Runs | CPU minutes | Points | Search runs a point, mean and worst |
| --- | --- | --- | --- | --- | --- |
| DLLx1 | setup and hold (latch) | 2,162 | 38.2 | 98 delay-judged, 98 level-judged | 10.8 and 15, 11.0 and 15 |
| DLLx1 | pulse width | 191 | 61.8 | 14 | 11.7 and 15 |
| DLLx1 | delay and transition | 147 | 2.8 | 49 a group | |
| DLLx1 | capacitance | 4 | 0.2 | | |
| DFFHQNx1 | setup and hold | 2,102 | 83.5 | 196 | 10.7 and 17 over both flops |
| DFFHQNx1 | pulse width | 374 | 33.9 | 28 | 11.6 and 17 over both flops |
| DFFLQx4 | setup and hold | 2,157 | 119.7 | 196 | |
| DFFLQx4 | pulse width | 374 | 47.6 | 28 | |
| DHLx2 | setup and hold (latch) | 2,099 | 33.0 | 98 delay-judged, 98 level-judged | 10.3 and 16, 11.2 and 15 |
| DHLx2 | pulse width | 193 | 7.3 | 14 | 11.9 and 15 |

Settled references asked for: 392 for each latch's constraints, 784 for the two flops' constraints, 28 for each latch's pulse widths and 112 for the flops'. Pulse widths cost most for each point. One DLLx1 low pulse at 320 ps took 3,843 time points and 18.6 s, while the DHLx2 pulse widths cost an eighth of the DLLx1 ones for as many runs. The cause of that difference was not examined.

## Failed points

None. Every point of the four cells measured, and no table is left out of the library.

## Against the shipped tables

`UNSURE_BUILD=build/full unsure check-median --profile full` (the results of the library run, copied to `build/full`) gives a median error of 3.8% over the delay and transition tables at tt, against the bound of 25%. Per table the median lies between 2.1% and 6.7%, the largest DHLx2 CLK to Q cell_fall. It fails at ff and ss, which have no measured point. Constraint and pulse-width tables are compared point by point in the findings of use case 1, which are not built yet.

## Signoff

`signoff run signoff/unsure-full.toml` (signoff 1.6c) on the library of the four cells at tt, copied to `build/full/lib/tt/`, ended with SIGNOFF FAIL. The misses:

| Check | Result |
| --- | --- |
| liberty | 16 of 18 items passed. `ff/present` and `ss/present` fail, because the full profile has no library at those corners yet. |
| reference | 1 of 1 passed. signoff notes that the constraints are 15% from the kit's at the median, and does not judge them. |
| logic | 4 of 4 passed |
| arcs | 84 of 84 passed |

The configuration lists a corner and a cell only where the full profile has run them, so that the cells at tt are judged. With ff and ss listed and no library there, the liberty, reference and logic checks stop with an error on the missing file before they judge tt.

## Sample

`samples/unsure_seq_r_tt_sample.lib` holds DLLx1 and DFFLQx4, written by `scripts/liberty_sample.py` from the library of the three cells that the same runs wrote before DHLx2 (13:23, 19 s, every run read from the cache). Its top names that run.
