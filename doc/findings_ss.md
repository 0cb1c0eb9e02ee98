# Findings against the shipped tables at ss

Run: UNSURE_BUILD=<run folder of doc/full_run_ss.md> unsure check --profile full --corners ss --jobs 6, at commit b13be44, 2026-12-21, all 20,622 runs read from the cache of the full run at ss

Each of the 123 measured tables is compared point by point with the shipped table of the same corner. The error is (shipped - measured) / measured for delay and transition and shipped - measured in ps for setup, hold and pulse width, so a positive error means the shipped value is the larger. The rules and their thresholds are in `doc/method.md`, "Findings".

The report below is the output of `scripts/findings_report.py` on the table listing of that run (`build/findings/ss/tables.csv`). The run also wrote the point errors, the histograms of each arc class and a note of each cell, which are not committed. At ss one table has a named cause, and 15 tables are `undecided`, all by the min-as-max rule, because their side states do not spread beyond twice the scatter of the shipped values about ours.

- Delay and transition tables are within 10% of ours at the median everywhere, and the shipped values are the faster in all 36 (3.4% to 8.3% at the median, by `unsure check-median`).
- The shipped `fall_constraint` of the SDFHx1 SI hold without `when` is named min written as max. It equals its `when (!D * SE)` table, -4.19 ps from ours at the median and -12.39 ps at worst, while the `when (D * SE)` state is the slower at 15 of the 29 points where the side states spread beyond twice the scatter (1.53 ps). The margin is one point past half, so the finding is weak, but the shipped table is the smaller, so its hold is optimistic. At ff the same table was `undecided`.
- The setup and hold tables of the flops and latches lie within 5.9 ps of ours at the median, and 16 of their 26 shipped hold tables are the larger. 51 of the 52 have their worst point on a 320 ps edge of the table.
- The ICGx2 hold tables are again the exception among the constraints. With the enable rising, the shipped ENA and SE holds are 33.7 and 32.7 ps larger than ours at the median, about twice the 16.8 and 17.3 ps at ff, and 8.1 and 7.8 ps with it falling.
- At 80 ps of clock transition and above, 17 of the 19 shipped `min_pulse_width` tables give the clock transition plus the same fixed amounts as at ff (80.57, 161.13 and 321.05 ps), while our widths at 320 ps are 85.6 to 148.3 ps. As at ff, none of the five rules describes this, so these tables have no named cause.

| Verdict | Tables |
| --- | --- |
| unit scale | 0 |
| rise/fall swap | 0 |
| transposed index | 0 |
| non-monotone row | 0 |
| min written as max | 1 |
| undecided | 15 |
| no cause | 107 |

## DFFHQNx1

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_rising | rise_constraint | +0.61 ps | +9.30 ps | 320, 5 | no cause |
| CLK->D hold_rising | fall_constraint | -2.44 ps | -10.44 ps | 80, 320 | no cause |
| CLK->D setup_rising | rise_constraint | +0.02 ps | -8.30 ps | 320, 5 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->QN rising_edge | cell_rise | 49 | -6.3% | no cause |
| CLK->QN rising_edge | rise_transition | 49 | -3.8% | no cause |
| CLK->QN rising_edge | cell_fall | 49 | -8.1% | no cause |
| CLK->QN rising_edge | fall_transition | 49 | -6.1% | no cause |
| CLK->D hold_rising | rise_constraint | 49 | +0.61 ps | no cause |
| CLK->D hold_rising | fall_constraint | 49 | -2.44 ps | no cause |
| CLK->D setup_rising | rise_constraint | 49 | +0.02 ps | no cause |
| CLK->D setup_rising | fall_constraint | 49 | +0.10 ps | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | 7 | -2.50 ps | no cause |
| CLK->CLK min_pulse_width when D | fall_constraint | 7 | -0.04 ps | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | 7 | +2.20 ps | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | 7 | -0.61 ps | no cause |

## DFFLQx4

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D setup_falling | rise_constraint | +2.41 ps | -6.74 ps | 320, 10 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->Q falling_edge | cell_rise | 49 | -6.7% | no cause |
| CLK->Q falling_edge | rise_transition | 49 | -3.4% | no cause |
| CLK->Q falling_edge | cell_fall | 49 | -7.1% | no cause |
| CLK->Q falling_edge | fall_transition | 49 | -6.2% | no cause |
| CLK->D hold_falling | rise_constraint | 49 | +0.31 ps | no cause |
| CLK->D hold_falling | fall_constraint | 49 | +0.76 ps | no cause |
| CLK->D setup_falling | rise_constraint | 49 | +2.41 ps | no cause |
| CLK->D setup_falling | fall_constraint | 49 | +0.92 ps | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | 7 | -0.14 ps | no cause |
| CLK->CLK min_pulse_width when D | fall_constraint | 7 | -4.24 ps | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | 7 | -0.95 ps | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | 7 | -3.56 ps | no cause |

## SDFHx1

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_rising when (!SE * SI) | rise_constraint | +2.46 ps | +11.89 ps | 320, 20 | no cause |
| CLK->D hold_rising when (!SE * SI) | fall_constraint | -5.53 ps | -14.27 ps | 320, 320 | no cause |
| CLK->D hold_rising when (!SE * !SI) | rise_constraint | +3.51 ps | +11.72 ps | 320, 5 | no cause |
| CLK->D hold_rising when (!SE * !SI) | fall_constraint | -5.87 ps | -12.24 ps | 5, 320 | no cause |
| CLK->D setup_rising when (!SE * !SI) | fall_constraint | -1.46 ps | +8.29 ps | 80, 320 | no cause |
| CLK->SE hold_rising when (D * !SI) | rise_constraint | -4.06 ps | -12.25 ps | 20, 320 | no cause |
| CLK->SE hold_rising when (!D * SI) | rise_constraint | +3.20 ps | +11.52 ps | 320, 5 | no cause |
| CLK->SE hold_rising when (!D * SI) | fall_constraint | -4.17 ps | -12.55 ps | 5, 320 | no cause |
| CLK->SE setup_rising when (D * !SI) | rise_constraint | -5.47 ps | -15.69 ps | 320, 20 | no cause |
| CLK->SE setup_rising when (!D * SI) | fall_constraint | -2.95 ps | +9.20 ps | 5, 320 | no cause |
| CLK->SI hold_rising when (D * SE) | rise_constraint | +2.82 ps | +9.91 ps | 320, 5 | no cause |
| CLK->SI hold_rising when (D * SE) | fall_constraint | -3.76 ps | -12.37 ps | 80, 320 | no cause |
| CLK->SI hold_rising when (!D * SE) | rise_constraint | +1.92 ps | +10.92 ps | 320, 5 | no cause |
| CLK->SI hold_rising when (!D * SE) | fall_constraint | -4.19 ps | -12.39 ps | 5, 320 | no cause |
| CLK->SI setup_rising when (D * SE) | fall_constraint | -3.50 ps | +8.34 ps | 5, 320 | no cause |
| CLK->SI setup_rising when (!D * SE) | rise_constraint | -0.64 ps | -9.21 ps | 320, 40 | no cause |
| CLK->SI setup_rising when (!D * SE) | fall_constraint | -2.05 ps | +9.99 ps | 5, 320 | no cause |
| CLK->D hold_rising | rise_constraint | +3.79 ps | +11.70 ps | 320, 20 | undecided |
| CLK->D hold_rising | fall_constraint | -5.23 ps | -12.24 ps | 5, 320 | undecided |
| CLK->SE hold_rising | rise_constraint | +0.83 ps | -12.25 ps | 20, 320 | no cause |
| CLK->SE hold_rising | fall_constraint | -4.17 ps | -12.55 ps | 5, 320 | no cause |
| CLK->SE setup_rising | rise_constraint | -5.47 ps | -15.69 ps | 320, 20 | no cause |
| CLK->SI hold_rising | rise_constraint | +2.42 ps | +10.92 ps | 320, 5 | no cause |
| CLK->SI hold_rising | fall_constraint | -4.19 ps | -12.39 ps | 5, 320 | min written as max |
| CLK->SI setup_rising | fall_constraint | -3.50 ps | +8.34 ps | 5, 320 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->QN rising_edge | cell_rise | 49 | -6.7% | undecided |
| CLK->QN rising_edge | rise_transition | 49 | -3.8% | no cause |
| CLK->QN rising_edge | cell_fall | 49 | -8.3% | undecided |
| CLK->QN rising_edge | fall_transition | 49 | -6.3% | no cause |
| CLK->D hold_rising when (!SE * SI) | rise_constraint | 49 | +2.46 ps | no cause |
| CLK->D hold_rising when (!SE * SI) | fall_constraint | 49 | -5.53 ps | no cause |
| CLK->D hold_rising when (!SE * !SI) | rise_constraint | 49 | +3.51 ps | no cause |
| CLK->D hold_rising when (!SE * !SI) | fall_constraint | 49 | -5.87 ps | no cause |
| CLK->D setup_rising when (!SE * SI) | rise_constraint | 49 | -0.68 ps | no cause |
| CLK->D setup_rising when (!SE * SI) | fall_constraint | 49 | -2.35 ps | no cause |
| CLK->D setup_rising when (!SE * !SI) | rise_constraint | 49 | -0.87 ps | no cause |
| CLK->D setup_rising when (!SE * !SI) | fall_constraint | 49 | -1.46 ps | no cause |
| CLK->SE hold_rising when (D * !SI) | rise_constraint | 49 | -4.06 ps | no cause |
| CLK->SE hold_rising when (D * !SI) | fall_constraint | 49 | +4.29 ps | no cause |
| CLK->SE hold_rising when (!D * SI) | rise_constraint | 49 | +3.20 ps | no cause |
| CLK->SE hold_rising when (!D * SI) | fall_constraint | 49 | -4.17 ps | no cause |
| CLK->SE setup_rising when (D * !SI) | rise_constraint | 49 | -5.47 ps | no cause |
| CLK->SE setup_rising when (D * !SI) | fall_constraint | 49 | -2.21 ps | no cause |
| CLK->SE setup_rising when (!D * SI) | rise_constraint | 49 | -0.76 ps | no cause |
| CLK->SE setup_rising when (!D * SI) | fall_constraint | 49 | -2.95 ps | no cause |
| CLK->SI hold_rising when (D * SE) | rise_constraint | 49 | +2.82 ps | no cause |
| CLK->SI hold_rising when (D * SE) | fall_constraint | 49 | -3.76 ps | no cause |
| CLK->SI hold_rising when (!D * SE) | rise_constraint | 49 | +1.92 ps | no cause |
| CLK->SI hold_rising when (!D * SE) | fall_constraint | 49 | -4.19 ps | no cause |
| CLK->SI setup_rising when (D * SE) | rise_constraint | 49 | -1.74 ps | no cause |
| CLK->SI setup_rising when (D * SE) | fall_constraint | 49 | -3.50 ps | no cause |
| CLK->SI setup_rising when (!D * SE) | rise_constraint | 49 | -0.64 ps | no cause |
| CLK->SI setup_rising when (!D * SE) | fall_constraint | 49 | -2.05 ps | no cause |
| CLK->D hold_rising | rise_constraint | 49 | +3.79 ps | undecided |
| CLK->D hold_rising | fall_constraint | 49 | -5.23 ps | undecided |
| CLK->D setup_rising | rise_constraint | 49 | -0.68 ps | undecided |
| CLK->D setup_rising | fall_constraint | 49 | -2.35 ps | undecided |
| CLK->SE hold_rising | rise_constraint | 49 | +0.83 ps | no cause |
| CLK->SE hold_rising | fall_constraint | 49 | -4.17 ps | no cause |
| CLK->SE setup_rising | rise_constraint | 49 | -5.47 ps | no cause |
| CLK->SE setup_rising | fall_constraint | 49 | -2.21 ps | no cause |
| CLK->SI hold_rising | rise_constraint | 49 | +2.42 ps | no cause |
| CLK->SI hold_rising | fall_constraint | 49 | -4.19 ps | min written as max |
| CLK->SI setup_rising | rise_constraint | 49 | -1.74 ps | undecided |
| CLK->SI setup_rising | fall_constraint | 49 | -3.50 ps | no cause |
| CLK->CLK min_pulse_width when (D * SE * SI) + (D * !SE) + (!D * SE * SI) | rise_constraint | 7 | -2.19 ps | undecided |
| CLK->CLK min_pulse_width when (D * SE * SI) + (D * !SE) + (!D * SE * SI) | fall_constraint | 7 | -4.44 ps | undecided |
| CLK->CLK min_pulse_width when (D * SE * !SI) + (!D * SE * !SI) + (!D * !SE) | rise_constraint | 7 | +1.07 ps | undecided |
| CLK->CLK min_pulse_width when (D * SE * !SI) + (!D * SE * !SI) + (!D * !SE) | fall_constraint | 7 | -0.08 ps | undecided |

## DHLx2

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_falling | fall_constraint | +3.31 ps | +6.69 ps | 320, 5 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->Q rising_edge | cell_rise | 49 | -6.6% | no cause |
| CLK->Q rising_edge | rise_transition | 49 | -3.6% | no cause |
| CLK->Q rising_edge | cell_fall | 49 | -8.2% | no cause |
| CLK->Q rising_edge | fall_transition | 49 | -6.1% | no cause |
| D->Q combinational | cell_rise | 49 | -6.7% | no cause |
| D->Q combinational | rise_transition | 49 | -3.4% | no cause |
| D->Q combinational | cell_fall | 49 | -6.4% | no cause |
| D->Q combinational | fall_transition | 49 | -5.8% | no cause |
| CLK->D hold_falling | rise_constraint | 49 | +1.95 ps | no cause |
| CLK->D hold_falling | fall_constraint | 49 | +3.31 ps | no cause |
| CLK->D setup_falling | rise_constraint | 49 | +0.91 ps | no cause |
| CLK->D setup_falling | fall_constraint | 49 | -1.37 ps | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | 7 | -0.96 ps | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | 7 | -2.00 ps | no cause |

## DLLx1

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_rising | rise_constraint | +1.08 ps | +10.44 ps | 320, 5 | no cause |
| CLK->D hold_rising | fall_constraint | +1.45 ps | +7.36 ps | 320, 5 | no cause |
| CLK->D setup_rising | fall_constraint | -1.49 ps | +8.97 ps | 5, 320 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->Q falling_edge | cell_rise | 49 | -5.6% | no cause |
| CLK->Q falling_edge | rise_transition | 49 | -3.5% | no cause |
| CLK->Q falling_edge | cell_fall | 49 | -7.1% | no cause |
| CLK->Q falling_edge | fall_transition | 49 | -6.2% | no cause |
| D->Q combinational | cell_rise | 49 | -6.6% | no cause |
| D->Q combinational | rise_transition | 49 | -3.4% | no cause |
| D->Q combinational | cell_fall | 49 | -6.3% | no cause |
| D->Q combinational | fall_transition | 49 | -5.9% | no cause |
| CLK->D hold_rising | rise_constraint | 49 | +1.08 ps | no cause |
| CLK->D hold_rising | fall_constraint | 49 | +1.45 ps | no cause |
| CLK->D setup_rising | rise_constraint | 49 | +1.07 ps | no cause |
| CLK->D setup_rising | fall_constraint | 49 | -1.49 ps | no cause |
| CLK->CLK min_pulse_width when D | fall_constraint | 7 | +0.62 ps | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | 7 | -1.06 ps | no cause |

## ICGx2

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->ENA hold_rising when !SE | rise_constraint | +33.73 ps | +58.32 ps | 320, 320 | no cause |
| CLK->ENA hold_rising when !SE | fall_constraint | +8.08 ps | +11.57 ps | 160, 160 | no cause |
| CLK->SE hold_rising when !ENA | rise_constraint | +32.68 ps | +56.54 ps | 320, 320 | no cause |
| CLK->SE hold_rising when !ENA | fall_constraint | +7.81 ps | +12.07 ps | 320, 80 | no cause |
| CLK->ENA hold_rising | rise_constraint | +33.73 ps | +58.32 ps | 320, 320 | no cause |
| CLK->ENA hold_rising | fall_constraint | +8.08 ps | +11.57 ps | 160, 160 | no cause |
| CLK->SE hold_rising | rise_constraint | +32.68 ps | +56.54 ps | 320, 320 | no cause |
| CLK->SE hold_rising | fall_constraint | +7.81 ps | +12.07 ps | 320, 80 | no cause |
| CLK->CLK min_pulse_width when (ENA) + (!ENA * SE) | rise_constraint | +5.79 ps | +235.40 ps | 320 | undecided |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->GCLK combinational_fall when (ENA) + (!ENA * SE) | cell_fall | 49 | -5.9% | undecided |
| CLK->GCLK combinational_fall when (ENA) + (!ENA * SE) | fall_transition | 49 | -6.3% | no cause |
| CLK->GCLK combinational_fall when (!ENA * !SE) | cell_fall | 49 | -6.6% | no cause |
| CLK->GCLK combinational_fall when (!ENA * !SE) | fall_transition | 49 | -6.4% | no cause |
| CLK->GCLK combinational | cell_rise | 49 | -5.9% | undecided |
| CLK->GCLK combinational | rise_transition | 49 | -3.4% | no cause |
| CLK->GCLK combinational | cell_fall | 49 | -7.3% | no cause |
| CLK->GCLK combinational | fall_transition | 49 | -6.2% | no cause |
| CLK->ENA hold_rising when !SE | rise_constraint | 49 | +33.73 ps | no cause |
| CLK->ENA hold_rising when !SE | fall_constraint | 49 | +8.08 ps | no cause |
| CLK->ENA setup_rising when !SE | rise_constraint | 49 | -4.06 ps | no cause |
| CLK->ENA setup_rising when !SE | fall_constraint | 49 | -1.38 ps | no cause |
| CLK->SE hold_rising when !ENA | rise_constraint | 49 | +32.68 ps | no cause |
| CLK->SE hold_rising when !ENA | fall_constraint | 49 | +7.81 ps | no cause |
| CLK->SE setup_rising when !ENA | rise_constraint | 49 | -3.53 ps | no cause |
| CLK->SE setup_rising when !ENA | fall_constraint | 49 | -1.63 ps | no cause |
| CLK->ENA hold_rising | rise_constraint | 49 | +33.73 ps | no cause |
| CLK->ENA hold_rising | fall_constraint | 49 | +8.08 ps | no cause |
| CLK->ENA setup_rising | rise_constraint | 49 | -4.06 ps | no cause |
| CLK->ENA setup_rising | fall_constraint | 49 | -1.38 ps | no cause |
| CLK->SE hold_rising | rise_constraint | 49 | +32.68 ps | no cause |
| CLK->SE hold_rising | fall_constraint | 49 | +7.81 ps | no cause |
| CLK->SE setup_rising | rise_constraint | 49 | -3.53 ps | no cause |
| CLK->SE setup_rising | fall_constraint | 49 | -1.63 ps | no cause |
| CLK->CLK min_pulse_width when (ENA) + (!ENA * SE) | rise_constraint | 7 | +5.79 ps | undecided |
| CLK->CLK min_pulse_width when (ENA) + (!ENA * SE) | fall_constraint | 7 | -1.63 ps | undecided |
| CLK->CLK min_pulse_width when (!ENA * !SE) | fall_constraint | 7 | -1.86 ps | no cause |
