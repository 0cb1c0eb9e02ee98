# Findings against the shipped tables at tt

Run: UNSURE_BUILD=<run folder of doc/full_run_tt.md> unsure check --profile full --corners tt --jobs 2, at commit 5707389, 2026-12-21, all 20,469 runs read from the cache of the full run at tt

Each of the 123 measured tables is compared point by point with the shipped table of the same corner. The error is (shipped - measured) / measured for delay and transition and shipped - measured in ps for setup, hold and pulse width, so a positive error means the shipped value is the larger. The rules and their thresholds are in `doc/method.md`, "Findings".

The report below is the output of `scripts/findings_report.py` on the table listing of that run (`build/findings/tt/tables.csv`). The run also wrote the point errors, the histograms of each arc class and a note of each cell, which are not committed. No rule named a cause at tt. 16 tables are `undecided`, all by the min-as-max rule: at 14 the side states do not spread beyond twice the scatter of the shipped values about ours, and at 2 (SDFHx1 SI hold `fall_constraint` and SI setup `rise_constraint`, both without `when`) the spread varies over the table by less than twice the scatter.

- Delay and transition tables are within 10% of ours at the median everywhere, and the shipped values are the faster in all 36 (2.1% to 6.7% at the median, 3.9% over the corner, by `unsure check-median`).
- The setup and hold tables of the flops and latches lie within 4.32 ps of ours at the median, and 16 of their 26 shipped hold tables are the larger. 51 of the 52 have their worst point on a 320 ps edge of the table, and 65 of all 68 setup and hold tables.
- The SDFHx1 SI hold without `when`, `fall_constraint`, which was named min written as max at ss, is `undecided` at tt: its side-state spread varies by only 3.86 ps over the table, within twice the scatter of 2.37 ps.
- The ICGx2 hold tables are again the exception among the constraints. With the enable rising, the shipped ENA and SE holds are 22.1 and 23.0 ps larger than ours at the median (16.8 and 17.3 ps at ff, 33.7 and 32.7 ps at ss), and 6.5 and 6.9 ps with it falling. The derived tables without `when` follow their `when` tables.
- At 80 ps of clock transition and above, all 19 shipped `min_pulse_width` tables give the clock transition plus the same fixed amounts as at ff and ss (80.57, 161.13 and 321.05 ps), and 16 of them give 40.28 ps at 40 ps. Our widths at 320 ps are 57.9 to 121.7 ps, so the shipped widths exceed ours by up to 263.2 ps there (ICGx2, enabled, `rise_constraint`). None of the five rules describes this, so these tables have no named cause, or `undecided` where their side states do not spread.

| Verdict | Tables |
| --- | --- |
| unit scale | 0 |
| rise/fall swap | 0 |
| transposed index | 0 |
| non-monotone row | 0 |
| min written as max | 0 |
| undecided | 16 |
| no cause | 107 |

## DFFHQNx1

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->CLK min_pulse_width when D | fall_constraint | +6.44 ps | +236.76 ps | 320 | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | +5.71 ps | +233.25 ps | 320 | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | +4.09 ps | +235.13 ps | 320 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->QN rising_edge | cell_rise | 49 | -4.8% | no cause |
| CLK->QN rising_edge | rise_transition | 49 | -2.3% | no cause |
| CLK->QN rising_edge | cell_fall | 49 | -6.4% | no cause |
| CLK->QN rising_edge | fall_transition | 49 | -3.9% | no cause |
| CLK->D hold_rising | rise_constraint | 49 | +0.92 ps | no cause |
| CLK->D hold_rising | fall_constraint | 49 | -1.41 ps | no cause |
| CLK->D setup_rising | rise_constraint | 49 | +0.46 ps | no cause |
| CLK->D setup_rising | fall_constraint | 49 | +1.35 ps | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | 7 | -0.88 ps | no cause |
| CLK->CLK min_pulse_width when D | fall_constraint | 7 | +6.44 ps | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | 7 | +5.71 ps | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | 7 | +4.09 ps | no cause |

## DFFLQx4

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_falling | rise_constraint | +1.83 ps | +6.74 ps | 320, 40 | no cause |
| CLK->D setup_falling | rise_constraint | +1.87 ps | -5.31 ps | 320, 80 | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | +6.66 ps | +238.98 ps | 320 | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | +5.79 ps | +236.79 ps | 320 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->Q falling_edge | cell_rise | 49 | -5.3% | no cause |
| CLK->Q falling_edge | rise_transition | 49 | -2.1% | no cause |
| CLK->Q falling_edge | cell_fall | 49 | -5.2% | no cause |
| CLK->Q falling_edge | fall_transition | 49 | -3.7% | no cause |
| CLK->D hold_falling | rise_constraint | 49 | +1.83 ps | no cause |
| CLK->D hold_falling | fall_constraint | 49 | +1.69 ps | no cause |
| CLK->D setup_falling | rise_constraint | 49 | +1.87 ps | no cause |
| CLK->D setup_falling | fall_constraint | 49 | +1.61 ps | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | 7 | +6.66 ps | no cause |
| CLK->CLK min_pulse_width when D | fall_constraint | 7 | -0.88 ps | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | 7 | +5.79 ps | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | 7 | -0.33 ps | no cause |

## SDFHx1

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_rising when (!SE * SI) | rise_constraint | +1.86 ps | +9.25 ps | 320, 20 | no cause |
| CLK->D hold_rising when (!SE * SI) | fall_constraint | -3.96 ps | -10.62 ps | 10, 320 | no cause |
| CLK->D hold_rising when (!SE * !SI) | rise_constraint | +2.54 ps | +9.71 ps | 320, 5 | no cause |
| CLK->D hold_rising when (!SE * !SI) | fall_constraint | -4.32 ps | -11.00 ps | 80, 320 | no cause |
| CLK->D setup_rising when (!SE * SI) | fall_constraint | +0.17 ps | +9.15 ps | 5, 320 | no cause |
| CLK->D setup_rising when (!SE * !SI) | fall_constraint | -0.77 ps | +8.47 ps | 40, 320 | no cause |
| CLK->SE hold_rising when (D * !SI) | rise_constraint | -1.91 ps | -10.74 ps | 5, 320 | no cause |
| CLK->SE hold_rising when (!D * SI) | rise_constraint | +2.68 ps | +8.58 ps | 320, 5 | no cause |
| CLK->SE hold_rising when (!D * SI) | fall_constraint | -3.15 ps | -9.48 ps | 40, 320 | no cause |
| CLK->SI hold_rising when (D * SE) | rise_constraint | +2.93 ps | +8.70 ps | 320, 20 | no cause |
| CLK->SI hold_rising when (D * SE) | fall_constraint | -3.22 ps | -8.91 ps | 160, 320 | no cause |
| CLK->SI hold_rising when (!D * SE) | fall_constraint | -2.96 ps | -9.22 ps | 40, 320 | no cause |
| CLK->SI setup_rising when (D * SE) | rise_constraint | +0.63 ps | +6.71 ps | 20, 320 | no cause |
| CLK->SI setup_rising when (!D * SE) | rise_constraint | +0.51 ps | +6.30 ps | 20, 320 | no cause |
| CLK->D hold_rising | rise_constraint | +2.62 ps | +9.49 ps | 320, 5 | undecided |
| CLK->D hold_rising | fall_constraint | -3.38 ps | -9.88 ps | 160, 320 | undecided |
| CLK->D setup_rising | fall_constraint | +0.17 ps | +9.15 ps | 5, 320 | undecided |
| CLK->SE hold_rising | rise_constraint | +1.62 ps | -10.74 ps | 5, 320 | no cause |
| CLK->SE hold_rising | fall_constraint | -3.15 ps | -9.48 ps | 40, 320 | no cause |
| CLK->SE setup_rising | rise_constraint | -0.25 ps | -9.82 ps | 320, 5 | no cause |
| CLK->SI hold_rising | rise_constraint | +1.99 ps | +9.08 ps | 320, 5 | no cause |
| CLK->SI hold_rising | fall_constraint | -2.72 ps | -9.22 ps | 40, 320 | undecided |
| CLK->SI setup_rising | rise_constraint | +0.80 ps | +6.71 ps | 20, 320 | undecided |
| CLK->CLK min_pulse_width when (D * SE * !SI) + (!D * SE * !SI) + (!D * !SE) | rise_constraint | +4.89 ps | +231.26 ps | 320 | undecided |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->QN rising_edge | cell_rise | 49 | -5.2% | undecided |
| CLK->QN rising_edge | rise_transition | 49 | -2.4% | no cause |
| CLK->QN rising_edge | cell_fall | 49 | -6.5% | undecided |
| CLK->QN rising_edge | fall_transition | 49 | -3.9% | no cause |
| CLK->D hold_rising when (!SE * SI) | rise_constraint | 49 | +1.86 ps | no cause |
| CLK->D hold_rising when (!SE * SI) | fall_constraint | 49 | -3.96 ps | no cause |
| CLK->D hold_rising when (!SE * !SI) | rise_constraint | 49 | +2.54 ps | no cause |
| CLK->D hold_rising when (!SE * !SI) | fall_constraint | 49 | -4.32 ps | no cause |
| CLK->D setup_rising when (!SE * SI) | rise_constraint | 49 | -0.35 ps | no cause |
| CLK->D setup_rising when (!SE * SI) | fall_constraint | 49 | +0.17 ps | no cause |
| CLK->D setup_rising when (!SE * !SI) | rise_constraint | 49 | +0.13 ps | no cause |
| CLK->D setup_rising when (!SE * !SI) | fall_constraint | 49 | -0.77 ps | no cause |
| CLK->SE hold_rising when (D * !SI) | rise_constraint | 49 | -1.91 ps | no cause |
| CLK->SE hold_rising when (D * !SI) | fall_constraint | 49 | +2.46 ps | no cause |
| CLK->SE hold_rising when (!D * SI) | rise_constraint | 49 | +2.68 ps | no cause |
| CLK->SE hold_rising when (!D * SI) | fall_constraint | 49 | -3.15 ps | no cause |
| CLK->SE setup_rising when (D * !SI) | rise_constraint | 49 | -0.25 ps | no cause |
| CLK->SE setup_rising when (D * !SI) | fall_constraint | 49 | -0.00 ps | no cause |
| CLK->SE setup_rising when (!D * SI) | rise_constraint | 49 | +0.48 ps | no cause |
| CLK->SE setup_rising when (!D * SI) | fall_constraint | 49 | -0.47 ps | no cause |
| CLK->SI hold_rising when (D * SE) | rise_constraint | 49 | +2.93 ps | no cause |
| CLK->SI hold_rising when (D * SE) | fall_constraint | 49 | -3.22 ps | no cause |
| CLK->SI hold_rising when (!D * SE) | rise_constraint | 49 | +1.34 ps | no cause |
| CLK->SI hold_rising when (!D * SE) | fall_constraint | 49 | -2.96 ps | no cause |
| CLK->SI setup_rising when (D * SE) | rise_constraint | 49 | +0.63 ps | no cause |
| CLK->SI setup_rising when (D * SE) | fall_constraint | 49 | -0.35 ps | no cause |
| CLK->SI setup_rising when (!D * SE) | rise_constraint | 49 | +0.51 ps | no cause |
| CLK->SI setup_rising when (!D * SE) | fall_constraint | 49 | +0.32 ps | no cause |
| CLK->D hold_rising | rise_constraint | 49 | +2.62 ps | undecided |
| CLK->D hold_rising | fall_constraint | 49 | -3.38 ps | undecided |
| CLK->D setup_rising | rise_constraint | 49 | -0.18 ps | undecided |
| CLK->D setup_rising | fall_constraint | 49 | +0.17 ps | undecided |
| CLK->SE hold_rising | rise_constraint | 49 | +1.62 ps | no cause |
| CLK->SE hold_rising | fall_constraint | 49 | -3.15 ps | no cause |
| CLK->SE setup_rising | rise_constraint | 49 | -0.25 ps | no cause |
| CLK->SE setup_rising | fall_constraint | 49 | -0.00 ps | no cause |
| CLK->SI hold_rising | rise_constraint | 49 | +1.99 ps | no cause |
| CLK->SI hold_rising | fall_constraint | 49 | -2.72 ps | undecided |
| CLK->SI setup_rising | rise_constraint | 49 | +0.80 ps | undecided |
| CLK->SI setup_rising | fall_constraint | 49 | -0.35 ps | no cause |
| CLK->CLK min_pulse_width when (D * SE * SI) + (D * !SE) + (!D * SE * SI) | rise_constraint | 7 | +0.44 ps | undecided |
| CLK->CLK min_pulse_width when (D * SE * SI) + (D * !SE) + (!D * SE * SI) | fall_constraint | 7 | -1.11 ps | undecided |
| CLK->CLK min_pulse_width when (D * SE * !SI) + (!D * SE * !SI) + (!D * !SE) | rise_constraint | 7 | +4.89 ps | undecided |
| CLK->CLK min_pulse_width when (D * SE * !SI) + (!D * SE * !SI) + (!D * !SE) | fall_constraint | 7 | +2.27 ps | undecided |

## DHLx2

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_falling | rise_constraint | +2.74 ps | +10.29 ps | 320, 5 | no cause |
| CLK->D hold_falling | fall_constraint | +2.87 ps | +6.57 ps | 320, 5 | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | +9.48 ps | +241.27 ps | 320 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->Q rising_edge | cell_rise | 49 | -5.3% | no cause |
| CLK->Q rising_edge | rise_transition | 49 | -2.2% | no cause |
| CLK->Q rising_edge | cell_fall | 49 | -6.7% | no cause |
| CLK->Q rising_edge | fall_transition | 49 | -3.5% | no cause |
| D->Q combinational | cell_rise | 49 | -5.4% | no cause |
| D->Q combinational | rise_transition | 49 | -2.1% | no cause |
| D->Q combinational | cell_fall | 49 | -4.8% | no cause |
| D->Q combinational | fall_transition | 49 | -3.4% | no cause |
| CLK->D hold_falling | rise_constraint | 49 | +2.74 ps | no cause |
| CLK->D hold_falling | fall_constraint | 49 | +2.87 ps | no cause |
| CLK->D setup_falling | rise_constraint | 49 | +0.78 ps | no cause |
| CLK->D setup_falling | fall_constraint | 49 | -0.39 ps | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | 7 | +9.48 ps | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | 7 | +2.58 ps | no cause |

## DLLx1

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_rising | rise_constraint | +2.23 ps | +9.38 ps | 320, 5 | no cause |
| CLK->D hold_rising | fall_constraint | +2.01 ps | -6.60 ps | 5, 320 | no cause |
| CLK->D setup_rising | rise_constraint | +1.70 ps | +7.08 ps | 40, 320 | no cause |
| CLK->CLK min_pulse_width when D | fall_constraint | +5.64 ps | +229.58 ps | 320 | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | +7.53 ps | +238.78 ps | 320 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->Q falling_edge | cell_rise | 49 | -4.5% | no cause |
| CLK->Q falling_edge | rise_transition | 49 | -2.1% | no cause |
| CLK->Q falling_edge | cell_fall | 49 | -5.3% | no cause |
| CLK->Q falling_edge | fall_transition | 49 | -3.7% | no cause |
| D->Q combinational | cell_rise | 49 | -5.3% | no cause |
| D->Q combinational | rise_transition | 49 | -2.1% | no cause |
| D->Q combinational | cell_fall | 49 | -4.8% | no cause |
| D->Q combinational | fall_transition | 49 | -3.5% | no cause |
| CLK->D hold_rising | rise_constraint | 49 | +2.23 ps | no cause |
| CLK->D hold_rising | fall_constraint | 49 | +2.01 ps | no cause |
| CLK->D setup_rising | rise_constraint | 49 | +1.70 ps | no cause |
| CLK->D setup_rising | fall_constraint | 49 | +0.14 ps | no cause |
| CLK->CLK min_pulse_width when D | fall_constraint | 7 | +5.64 ps | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | 7 | +7.53 ps | no cause |

## ICGx2

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->ENA hold_rising when !SE | rise_constraint | +22.11 ps | +45.13 ps | 320, 320 | no cause |
| CLK->ENA hold_rising when !SE | fall_constraint | +6.53 ps | +10.25 ps | 160, 160 | no cause |
| CLK->SE hold_rising when !ENA | rise_constraint | +22.99 ps | +46.19 ps | 320, 320 | no cause |
| CLK->SE hold_rising when !ENA | fall_constraint | +6.87 ps | +10.03 ps | 160, 320 | no cause |
| CLK->ENA hold_rising | rise_constraint | +22.11 ps | +45.13 ps | 320, 320 | no cause |
| CLK->ENA hold_rising | fall_constraint | +6.53 ps | +10.25 ps | 160, 160 | no cause |
| CLK->SE hold_rising | rise_constraint | +22.99 ps | +46.19 ps | 320, 320 | no cause |
| CLK->SE hold_rising | fall_constraint | +6.87 ps | +10.03 ps | 160, 320 | no cause |
| CLK->CLK min_pulse_width when (ENA) + (!ENA * SE) | rise_constraint | +14.52 ps | +263.16 ps | 320 | undecided |
| CLK->CLK min_pulse_width when (!ENA * !SE) | fall_constraint | +8.39 ps | +251.84 ps | 320 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->GCLK combinational_fall when (ENA) + (!ENA * SE) | cell_fall | 49 | -4.3% | undecided |
| CLK->GCLK combinational_fall when (ENA) + (!ENA * SE) | fall_transition | 49 | -3.7% | no cause |
| CLK->GCLK combinational_fall when (!ENA * !SE) | cell_fall | 49 | -4.9% | no cause |
| CLK->GCLK combinational_fall when (!ENA * !SE) | fall_transition | 49 | -3.8% | no cause |
| CLK->GCLK combinational | cell_rise | 49 | -4.9% | undecided |
| CLK->GCLK combinational | rise_transition | 49 | -2.1% | no cause |
| CLK->GCLK combinational | cell_fall | 49 | -5.2% | no cause |
| CLK->GCLK combinational | fall_transition | 49 | -3.6% | no cause |
| CLK->ENA hold_rising when !SE | rise_constraint | 49 | +22.11 ps | no cause |
| CLK->ENA hold_rising when !SE | fall_constraint | 49 | +6.53 ps | no cause |
| CLK->ENA setup_rising when !SE | rise_constraint | 49 | -2.05 ps | no cause |
| CLK->ENA setup_rising when !SE | fall_constraint | 49 | +0.40 ps | no cause |
| CLK->SE hold_rising when !ENA | rise_constraint | 49 | +22.99 ps | no cause |
| CLK->SE hold_rising when !ENA | fall_constraint | 49 | +6.87 ps | no cause |
| CLK->SE setup_rising when !ENA | rise_constraint | 49 | -2.56 ps | no cause |
| CLK->SE setup_rising when !ENA | fall_constraint | 49 | +0.12 ps | no cause |
| CLK->ENA hold_rising | rise_constraint | 49 | +22.11 ps | no cause |
| CLK->ENA hold_rising | fall_constraint | 49 | +6.53 ps | no cause |
| CLK->ENA setup_rising | rise_constraint | 49 | -2.05 ps | no cause |
| CLK->ENA setup_rising | fall_constraint | 49 | +0.40 ps | no cause |
| CLK->SE hold_rising | rise_constraint | 49 | +22.99 ps | no cause |
| CLK->SE hold_rising | fall_constraint | 49 | +6.87 ps | no cause |
| CLK->SE setup_rising | rise_constraint | 49 | -2.56 ps | no cause |
| CLK->SE setup_rising | fall_constraint | 49 | +0.12 ps | no cause |
| CLK->CLK min_pulse_width when (ENA) + (!ENA * SE) | rise_constraint | 7 | +14.52 ps | undecided |
| CLK->CLK min_pulse_width when (ENA) + (!ENA * SE) | fall_constraint | 7 | -0.27 ps | undecided |
| CLK->CLK min_pulse_width when (!ENA * !SE) | fall_constraint | 7 | +8.39 ps | no cause |
