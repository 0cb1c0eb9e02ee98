# Use case 2 in CI: the temperature inversion of DFFHQNx1

Below some supply, a cell gets faster as it heats, because the device threshold falls; above it the falling mobility wins and the cell gets slower. `unsure inversion` finds the supply where the 25 C and 85 C fits of DFFHQNx1 CLK to QN cross at the centre point of the table (40 ps on CLK, 5.76 fF), for each output edge, and confirms it with direct runs (`doc/method.md`, "Temperature inversion").

## Run

| | |
| --- | --- |
| Command | `UNSURE_BUILD=<fresh folder> unsure scale --profile ci --jobs 4`, then `UNSURE_BUILD=<same folder> unsure inversion --profile ci --jobs 4` |
| Commit | d5958b3, a clone with its own venv, on cores 2 to 7 beside the full run at tt |
| Date | 2026-12-21 |
| Runs | the 493 runs of the conditions campaign, read from the cache that `unsure scale` had written, and 8 confirming runs, simulated, none failed |
| Time | 10 s with 4 workers, the confirming runs 6 s |

`.ci/run` runs the same command after `unsure scale`. The figures below are those printed by the run and written to `build/scaling/ci/inversion.csv`. `.ci/run` at commits d5958b3 and 83c2718, each on a clean clone under `taskset -c 0,1`, printed the same crossings and the same confirming figures to the last digit, and in both the faults check of `signoff run signoff/unsure-uses.toml` passed with the `flipped_k` fault below.

## Crossings

The fits are those of `doc/scaling_ci.md`. The crossing is searched from Vth(25 C) + 0.07 V (0.3487 V) to 0.80 V, the range that the alpha-power form serves at both temperatures.

| Table | Fits cross | Plan's figure | Direct runs change sign, in the plan |
| --- | --- | --- | --- |
| cell_rise | 0.5923 V | 0.585 V | between 0.55 and 0.60 V |
| cell_fall | 0.5663 V | 0.565 V | between 0.55 and 0.60 V |

The plan's figures are those of *UNSURE architecture*, "Fitted forms", from fits on fewer conditions.

## Confirming runs

Each edge is confirmed at 50 mV either side of its own crossing, by direct runs at 25 and 85 C. At each supply the direct 85 C minus 25 C difference must have the fitted sign.

| Table | Supply | Direct 25 C | Direct 85 C | Direct difference | Fitted difference | Sign |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 0.542 V | 144.374 ps | 140.929 ps | -3.445 ps | -3.683 ps | same |
| cell_rise | 0.642 V | 101.566 ps | 103.028 ps | +1.462 ps | +1.769 ps | same |
| cell_fall | 0.516 V | 164.130 ps | 159.820 ps | -4.310 ps | -5.050 ps | same |
| cell_fall | 0.616 V | 109.917 ps | 111.594 ps | +1.677 ps | +2.263 ps | same |

The fitted differences are 0.24 to 0.74 ps larger in size than the direct ones, and the fitted delays lie within 0.65 ps of the direct runs at all eight. Below the crossing the cell is faster hot, above it slower hot, at both edges.

At the boundary between the forms, the alpha-power form lies 41% to 46% above the subthreshold form at both temperatures and both edges, with 1.41 to 1.46 times its slope, and the forms do not cross there (25 C at 0.3084 V for the rise, 0.3038 V for the fall; 85 C at 0.2873 and 0.2830 V). That range is refused (`doc/scaling_ci.md`), so the kink is printed and not served.

## The flipped-k fault

`tests/faults/flipped_k.patch` flips the sign of the device slope k where the fitted forms apply the temperature shift. `signoff/unsure-uses.toml` plants it as the `[[fault]]` `flipped_k` and expects `unsure inversion --profile ci` to print `inversion: FAIL`. The same command, on a copy of the clone above with the patch applied and a copy of its build folder, read the 493 runs from the cache, simulated 8 confirming runs at the new crossings and exited 1:

| Table | Fits cross | Supply | Direct difference | Fitted difference | Sign |
| --- | --- | --- | --- | --- | --- |
| cell_rise | 0.4176 V | 0.368 V | -161.127 ps | +24.841 ps | other, FAIL |
| cell_rise | 0.4176 V | 0.468 V | -18.003 ps | -7.047 ps | same |
| cell_fall | 0.4413 V | 0.391 V | -83.340 ps | +17.402 ps | other, FAIL |
| cell_fall | 0.4413 V | 0.491 V | -8.378 ps | -5.201 ps | same |

With k flipped, the fitted forms make the cell slower hot just above 0.35 V, where the direct runs make it much faster, and the fits cross about 0.15 V below the true crossings. The check fails on the side below each false crossing, where the direct and fitted differences have opposite signs.

## Not built

The inversion is taken for DFFHQNx1 CLK to QN only. The other five cells wait for their fits over supply and temperature (`signoff/pending`, `brief:usecase:2-cells`).
