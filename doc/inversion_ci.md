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

`.ci/run` runs the same command after `unsure scale`. The figures below are those printed by the run and written to `build/scaling/ci/inversion.csv`. `.ci/run` at commits d5958b3, 83c2718 and b3e8e1c, each on a clean clone under `taskset -c 0,1`, printed the same crossings and the same confirming figures to the last digit, and in each the faults check of `signoff run signoff/unsure-uses.toml` passed with the `flipped_k` fault of its commit (below).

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

`tests/faults/flipped_k.patch` flips the sign of the device slope k where the fitted alpha-power form evaluates Va(T) (`AlphaPower._overdrive`). The fit, its bounds and its Va margin compute the temperature shift on their own and keep the right sign, so the fit is whole and only its values away from 25 C are wrong. `signoff/unsure-uses.toml` plants it as the `[[fault]]` `flipped_k` and expects `unsure inversion --profile ci` to print `fitted and direct 85 C minus 25 C of opposite sign`, a line that only the sign comparison prints. A failed run, a failed fit or a second crossing prints `inversion: FAIL` without it.

The first patch flipped k in the fit as well. Once a fit that ends on a bound fails its point, that patch was caught before the sign comparison: on the runs of the CI sample, both fits at the centre point ended with alpha at its top bound of 5 and the fall's Va at its floor of 0 V. In the CI run at b3e8e1c (a clean clone under `taskset -c 0,1`), signoff's faults check passed with the new patch. Its copy read the 493 runs and the 4 confirming runs from the cache and printed:

| Table | Fits cross | Supply | Direct difference | Fitted difference | Sign |
| --- | --- | --- | --- | --- | --- |
| cell_rise | none up to 0.80 V | 0.40 V | -75.113 ps | +389.314 ps | opposite, FAIL |
| cell_rise | none up to 0.80 V | 0.80 V | +2.975 ps | +17.046 ps | same |
| cell_fall | none up to 0.80 V | 0.40 V | -67.164 ps | +403.777 ps | opposite, FAIL |
| cell_fall | none up to 0.80 V | 0.80 V | +3.011 ps | +17.998 ps | same |

With k flipped, Va(85 C) lies 66 mV above its true value, so the fitted cell is slower hot at every supply of the range and the fits never cross. The check fails at 0.40 V, where the direct runs make the cell much faster hot.

## Not built

The inversion is taken for DFFHQNx1 CLK to QN only. The other five cells wait for their fits over supply and temperature (`signoff/pending`, `brief:usecase:2-cells`).
