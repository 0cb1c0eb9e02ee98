# Use case 2 in CI: DFFHQNx1 over supply and temperature

We fit every table point of DFFHQNx1 CLK to QN (rising_edge, tt models) against supply and temperature and gate the fits at conditions kept out of the fit. A fitted value passes when its error against the direct run is at most 5% or 2 ps, whichever is larger. The alpha-power form serves from Vth(T) + 0.07 V up, and that is the only range `unsure scale` serves. The subthreshold form is still fitted below Vth(T) and compared at 0.225 V, but that range is refused because the form misses the gate there. The device threshold from the DC sweeps is 0.2787 V at 25 C, falling by 0.547 mV/K.

## Plan

The `[scaling]` table of the CI profile runs 17 points (index_1 5, 20, 80 and 320 ps by index_2 0.72, 2.88, 11.52 and 46.08 fF, and the centre point 40 ps 5.76 fF) at 29 conditions.

| Role | 25 C | 85 C | Other |
| --- | --- | --- | --- |
| training, subthreshold form | 0.20, 0.25, 0.275 V | 0.15, 0.20 V | |
| training, alpha-power form | 0.35, 0.40, 0.50, 0.60, 0.70, 0.80 V | 0.325, 0.40, 0.55, 0.80 V | 0.55 V at -40 and 125 C |
| kept out, gated | 0.475, 0.625 V | 0.35, 0.45 V | 0.40, 0.55 V at 55 and 105 C |
| kept out, refused range | 0.225 V | 0.225 V | |
| band, printed only | 0.30 V | 0.275 V | |

0.40 V at 85 C and 0.275 V at 25 C come from the full training table of the plan. The first CI sample lacked them.

## Run

| | |
| --- | --- |
| Command | `UNSURE_BUILD=<fresh folder> unsure scale --profile ci --jobs 4` |
| Commit | bff328c with the changes committed next, in the commit that adds this report |
| Date | 2026-12-21 |
| Runs | 493 simulated, none read from the cache, none failed, none unfinished, none run again with its measured window |
| Cost | 891,029 accepted time points, 18.2 CPU minutes, 303 s with 4 workers |

The same command on the default build folder read all 493 runs from the cache and wrote the same fits.csv and gate.csv. The tables below are the output of `scripts/scaling_report.py` on those files.

## Fits and gate

The gate compared 544 fitted values with their direct runs at the kept-out conditions of the served range, and 0 lay past their bound. The worst was rise_transition 80 ps 46.08 fF at 0.4 V 55 C, -47.74 ps (-3.07%) against a bound of 77.84 ps.

In the refused range the subthreshold form was compared 136 times, and 77 lay past the bound. The worst was fall_transition 80 ps 0.72 fF at 0.225 V 25 C, +13.99%.

| | cell_rise | rise_transition | cell_fall | fall_transition |
| --- | --- | --- | --- | --- |
| points fitted | 17 of 17 | 17 of 17 | 17 of 17 | 17 of 17 |
| alpha | 1.812 to 2.495 | 1.896 to 2.303 | 1.842 to 2.778 | 2.421 to 2.865 |
| m | 0.648 to 1.240 | 1.289 to 1.616 | 0.671 to 1.575 | 1.649 to 1.895 |
| Va at 25 C (V) | 0.1857 to 0.2603 | 0.2482 to 0.2587 | 0.1730 to 0.2529 | 0.2312 to 0.2372 |
| c (ps) | 0.00 to 96.34 | 8.17 to 110.83 | 0.00 to 128.46 | 7.81 to 226.36 |
| b (1/V) | -36.18 to -34.76 | -39.83 to -35.66 | -38.06 to -34.87 | -39.71 to -39.03 |
| boundary at 25 C (V) | 0.2855 to 0.3116 | 0.3051 to 0.3112 | 0.2792 to 0.3057 | 0.2971 to 0.3024 |
| jump at 25 C | +0.0% to +50.9% | +52.7% to +72.9% | +0.0% to +42.4% | +40.4% to +56.5% |
| slope ratio at 25 C | 0.52 to 1.51 | 1.53 to 1.73 | 0.50 to 1.42 | 1.40 to 1.56 |
| forms cross at 25 C | 2 of 17 | 0 of 17 | 2 of 17 | 0 of 17 |
| boundary at 85 C (V) | 0.2641 to 0.2901 | 0.2829 to 0.2888 | 0.2556 to 0.2857 | 0.2764 to 0.2831 |
| jump at 85 C | +0.0% to +53.8% | +65.6% to +76.5% | +0.0% to +49.2% | +62.0% to +79.7% |
| slope ratio at 85 C | 0.62 to 1.54 | 1.66 to 1.76 | 0.61 to 1.49 | 1.62 to 1.80 |
| forms cross at 85 C | 2 of 17 | 0 of 17 | 2 of 17 | 0 of 17 |
| worst gated error | -2.46% (5 ps 46.08 fF, 0.4 V 55 C) | -3.07% (80 ps 46.08 fF, 0.4 V 55 C) | -1.38% (320 ps 46.08 fF, 0.35 V 85 C) | -1.14% (320 ps 0.72 fF, 0.4 V 105 C) |
| gated, past the bound | 0 of 136 | 0 of 136 | 0 of 136 | 0 of 136 |
| simple model, worst | -13.43% (320 ps 0.72 fF, 0.45 V 85 C) | -5.45% (5 ps 0.72 fF, 0.35 V 85 C) | -14.63% (320 ps 0.72 fF, 0.45 V 85 C) | -9.15% (20 ps 46.08 fF, 0.35 V 85 C) |
| refused range, worst | +8.44% (5 ps 46.08 fF, 0.225 V 85 C) | +13.63% (5 ps 0.72 fF, 0.225 V 25 C) | +8.61% (320 ps 46.08 fF, 0.225 V 25 C) | +13.99% (80 ps 0.72 fF, 0.225 V 25 C) |
| refused range, past the bound | 6 of 34 | 21 of 34 | 16 of 34 | 34 of 34 |

The simple model (Va at Vth, c = 0) is compared at the gated conditions only and is not gated. The band points were run and printed, and neither form serves there. At 0.30 V and 25 C the alpha-power form is off by up to +41.6% and the subthreshold form by up to -23.4%. At 0.275 V and 85 C the figures are +55.8% and -29.4%.

## Refused range

The subthreshold form t = A Vdd exp(b (298.15/T) (Vdd - Vth(T))) has one A and one b at each point. Its training residuals reach 16.2% on the transition tables, and at 0.225 V it missed the bound at 77 of 136 comparisons.

| Condition | Worst error | Point | Past the bound |
| --- | --- | --- | --- |
| 0.225 V 25 C | +13.99% | fall_transition 80 ps 0.72 fF | 34 of 68 |
| 0.225 V 85 C | -11.43% | fall_transition 5 ps 46.08 fF | 43 of 68 |

The first CI sample, trained without 0.275 V at 25 C, missed at 60 of these comparisons with a worst of +13.5%. The extra training point made the misses more, not fewer, so the form does not reach the bound with the plan's own training. `unsure scale` therefore serves DFFHQNx1 delays and slews from Vth(T) + 0.07 V up only (0.3487 V at 25 C, 0.3159 V at 85 C). The decision is the constant `SUBTHRESHOLD_REFUSED` in `unsure/scaling/plan.py`, and each run prints the measured worst error at every refused condition beside the gate.

## Alpha-power range

In the first CI sample the alpha-power form missed at 0.40 V and 55 C (rise_transition at 46.08 fF, -5.04%). That sample trained at 85 C only at 0.325, 0.55 and 0.80 V. With 0.40 V at 85 C added, every gated comparison passes, and the worst is -3.07% against a bound of 5% (rise_transition 80 ps 46.08 fF at 0.40 V 55 C).

## Convergence and windows

The operating point at 0.55 V and -40 C fails within ngspice's default 100 iterations at every stepping of the session ladder, and converges on its last rung, which allows 1000. The decks carry no iteration limit of their own. We ran all 17 points at 0.55 V -40 C, 0.45 V 25 C, 0.80 V 85 C and 0.20 V 25 C both ways, with a limit of 1000 in every deck and with the new ladder, and every delay, transition and window was the same. In one session over two points of each condition, 0.55 V -40 C converged on the last rung and the other three conditions on the first.

An output that crosses after the clock's next edge is taken as a window too short for it, and the point runs again with 4 times the window. No point of this run needed that.

## Setup and hold

The `[scaling]` table of the CI profile also names setup and hold of DFFHQNx1 (D rising, `rise_constraint`) at 40 ps on D by 40 ps on CLK, searched at 9 training and 7 kept-out conditions, and CI runs them in `unsure scale`. Three runs made the figures below, all on 2026-12-21:

| | CI at d9ac0bb | `unsure scale` at d5958b3 | CI at 83c2718 |
| --- | --- | --- | --- |
| how | `.ci/run` on a clean clone under `taskset -c 0,1` | `UNSURE_BUILD=<fresh folder> unsure scale --profile ci --jobs 4`, a clone on cores 2 to 7 shared with the full run at tt | `.ci/run` on a clean clone under `taskset -c 0,1` |
| seeds | first bracket around the shipped value | shipped value scaled by the measured ratio | the same for training; kept-out from the fit |
| runs | 466 simulated, none failed | 432 simulated, none failed | 356 simulated, 8 read from the cache of the training searches, none failed |
| settled-reference runs | 178 | 124 | 124 |
| search runs a point | 10.7 on average, 14 at worst | 10.9 on average, 13 at worst | 8.5 on average, 13 at worst |
| accepted time points | 890,128 | 758,405 | 647,829 |
| CPU and wall time | 12.5 CPU minutes, 377 s | 15.8 CPU minutes, 254 s, on shared cores | 14.3 CPU minutes, 435 s |
| gate | 14 comparisons, none past 2 ps, worst +0.475 ps (setup, 0.45 V 85 C) | 14 comparisons, none past 2 ps, worst +0.452 ps (setup, 0.475 V 25 C: 33.15 ps fitted, 32.69 ps direct) | 14 comparisons, none past 2 ps, worst +0.415 ps (setup, 0.475 V 25 C: 33.15 ps fitted, 32.73 ps direct) |

The kept-out searches of the third run start from the fitted value with a 0.375 ps half width times the ratio (`doc/method.md`, "Setup and hold over supply and temperature"), and their direct values lie within 0.037 ps of those of the second run, inside the search's resolution of 0.1 ps. The fits of the second and third runs are the same, since their training searches are.

The second and third runs, like every run since commit 8cfe380, size the settled reference at a condition by the delay ratio that the window guess expects, and scale the shipped seed by the measured ratio. Their fits:

| Table | alpha | m | Va at 25 C | c | K | gain | worst training residual |
| --- | --- | --- | --- | --- | --- | --- | --- |
| setup | 2.436 | 1.120 | 0.2321 V | +0.28 ps | 2.203 | positive | -0.401 ps at 0.60 V 25 C |
| hold | 3.262 | 0.990 | 0.0846 V | -0.30 ps | 1.197 | negative | +0.297 ps at 0.60 V 25 C |

The hold at this point falls from -3.1 ps at 0.80 V to -21.1 ps at 0.40 V (25 C), so its gain is negative. With a positive gain only, the hold could not be fitted, and its training residual reached 11.0 ps. In the CI run at d9ac0bb the hold's Va came out at 0 V, the floor of the fit, and the gate still passed. A fit that ends on a bound now fails its point.

## Scaled libraries

`unsure scale --profile ci` writes the scaled DFFHQNx1 library of each named use from the fits above: CLK to QN on the 4 by 4 grid and the pin capacitances run at the use (4 runs a use). It writes them only when the delay gate compared every kept-out condition of the served range at every point and table and the constraint gate passed. The libraries hold no setup or hold table, because the constraint fits stand at one point, and STA applies a table of one point at every transition and, with no `fall_constraint`, checks no falling D at all. The constraint gate stays in CI. Both uses lie inside the training range of the alpha-power form, so neither is marked `extrapolated`: the supply of each lies within the training supplies at its own training temperature (0.35 to 0.80 V at 25 C, 0.325 to 0.80 V at 85 C). Of the gated kept-out conditions, 0.40 V at 105 C would be marked, since the 125 C training holds 0.55 V only, and the gate judges it all the same.

In the CI run at b3e8e1c (a clean clone under `taskset -c 0,1`), the gate printed that it compared 8 of 8 kept-out conditions in the served range and 17 of 17 points, 544 of 544 comparisons with none past the bound, the same figures as in the run above. No alpha-power fit and no simple fit ended on a bound. `signoff run signoff/unsure-uses.toml` ended with SIGNOFF PASS: liberty 14 of 14, logic 2 of 2, arcs 20 of 20 and faults 1 of 1 (the `flipped_k` fault of `doc/inversion_ci.md`). signoff compares no table of either use with the kit's, which ships none at 0.45 V or at 85 C.

`samples/unsure_seq_r_near_threshold_typ_sample.lib` and `samples/unsure_seq_r_hot_85c_sample.lib` are the libraries of that CI run, written by `scripts/liberty_sample.py`. Their CLK to QN tables and capacitances equal those of the run at 83c2718, which also held the two one-point constraint tables.
