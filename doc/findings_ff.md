# Findings against the shipped tables at ff

Run: UNSURE_BUILD=<run folder of doc/full_run_ff.md> unsure check --profile full --corners ff --jobs 8, at commit ef819f1 (the findings code of this report), 2026-12-21, all 20,116 runs read from the cache of the full run at ff

Each of the 123 measured tables is compared point by point with the shipped table of the same corner. The error is (shipped - measured) / measured for delay and transition and shipped - measured in ps for setup, hold and pulse width, so a positive error means the shipped value is the larger. The rules and their thresholds are in `doc/method.md`, "Findings".

The report below is the output of `scripts/findings_report.py` on the table listing of that run (`build/findings/ff/tables.csv`). The run also wrote the point errors, the histograms of each arc class and a note of each cell, which are not committed. No rule named a cause at ff. 17 tables are `undecided`, all by the min-as-max rule, because their side states do not spread beyond twice the scatter of the shipped values about ours.

- Delay and transition tables are within 10% of ours at the median everywhere, and the shipped values are the faster (1.1% to 5.5% at the median).
- The setup and hold tables of the flops and latches lie within 2.84 ps of ours at the median, and 17 of their 26 shipped hold tables are the larger. 60 of the 68 setup and hold tables have their worst point on a 320 ps edge of the table.
- The ICGx2 hold tables are the exception among the constraints. With the enable rising, the shipped ENA and SE holds are 16.8 and 17.3 ps larger than ours at the median, and 4.8 and 6.0 ps with it falling. The derived tables without `when` follow their `when` tables.
- The `min_pulse_width` tables hold the largest differences. At 40 ps of clock transition and above, every one of the 19 shipped tables gives the clock transition plus a fixed amount (40.28, 80.57, 161.13 and 321.05 ps), the same in every cell and `when`. Our search finds the narrowest working pulse between its 50% crossings, which at 320 ps is 36.5 to 93.5 ps, so the shipped widths exceed ours by up to 268.5 ps there. The shipped widths look floored at the clock transition rather than measured. None of the five rules describes this, so these tables have no named cause.

| Verdict | Tables |
| --- | --- |
| unit scale | 0 |
| rise/fall swap | 0 |
| transposed index | 0 |
| non-monotone row | 0 |
| min written as max | 0 |
| undecided | 17 |
| no cause | 106 |

## DFFHQNx1

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_rising | rise_constraint | +2.09 ps | +7.43 ps | 320, 5 | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | +9.21 ps | +253.70 ps | 320 | no cause |
| CLK->CLK min_pulse_width when D | fall_constraint | +14.45 ps | +255.66 ps | 320 | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | +14.48 ps | +264.05 ps | 320 | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | +12.95 ps | +254.36 ps | 320 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->QN rising_edge | cell_rise | 49 | -3.8% | no cause |
| CLK->QN rising_edge | rise_transition | 49 | -1.3% | no cause |
| CLK->QN rising_edge | cell_fall | 49 | -5.2% | no cause |
| CLK->QN rising_edge | fall_transition | 49 | -2.2% | no cause |
| CLK->D hold_rising | rise_constraint | 49 | +2.09 ps | no cause |
| CLK->D hold_rising | fall_constraint | 49 | +0.01 ps | no cause |
| CLK->D setup_rising | rise_constraint | 49 | +1.46 ps | no cause |
| CLK->D setup_rising | fall_constraint | 49 | +1.63 ps | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | 7 | +9.21 ps | no cause |
| CLK->CLK min_pulse_width when D | fall_constraint | 7 | +14.45 ps | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | 7 | +14.48 ps | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | 7 | +12.95 ps | no cause |

## DFFLQx4

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_falling | rise_constraint | +2.24 ps | +7.55 ps | 320, 10 | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | +15.18 ps | +268.50 ps | 320 | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | +14.29 ps | +266.99 ps | 320 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->Q falling_edge | cell_rise | 49 | -4.1% | no cause |
| CLK->Q falling_edge | rise_transition | 49 | -1.2% | no cause |
| CLK->Q falling_edge | cell_fall | 49 | -3.8% | no cause |
| CLK->Q falling_edge | fall_transition | 49 | -2.0% | no cause |
| CLK->D hold_falling | rise_constraint | 49 | +2.24 ps | no cause |
| CLK->D hold_falling | fall_constraint | 49 | +1.88 ps | no cause |
| CLK->D setup_falling | rise_constraint | 49 | +1.02 ps | no cause |
| CLK->D setup_falling | fall_constraint | 49 | +0.93 ps | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | 7 | +15.18 ps | no cause |
| CLK->CLK min_pulse_width when D | fall_constraint | 7 | +3.31 ps | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | 7 | +14.29 ps | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | 7 | +2.00 ps | no cause |

## SDFHx1

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_rising when (!SE * SI) | rise_constraint | +1.84 ps | +6.47 ps | 320, 5 | no cause |
| CLK->D hold_rising when (!SE * SI) | fall_constraint | -2.20 ps | -6.83 ps | 5, 320 | no cause |
| CLK->D hold_rising when (!SE * !SI) | rise_constraint | +2.57 ps | +6.96 ps | 320, 5 | no cause |
| CLK->D setup_rising when (!SE * SI) | rise_constraint | +1.51 ps | +5.43 ps | 5, 320 | no cause |
| CLK->SE hold_rising when (!D * SI) | rise_constraint | +1.14 ps | +7.82 ps | 320, 5 | no cause |
| CLK->SE setup_rising when (D * !SI) | rise_constraint | -0.11 ps | -6.82 ps | 320, 5 | no cause |
| CLK->SI hold_rising when (D * SE) | rise_constraint | +1.74 ps | +8.04 ps | 320, 5 | no cause |
| CLK->D hold_rising | rise_constraint | +2.52 ps | +6.47 ps | 320, 5 | undecided |
| CLK->D setup_rising | rise_constraint | +1.87 ps | +5.43 ps | 5, 320 | undecided |
| CLK->SE hold_rising | rise_constraint | +0.52 ps | +7.82 ps | 320, 5 | no cause |
| CLK->SE setup_rising | rise_constraint | -0.11 ps | -6.82 ps | 320, 5 | no cause |
| CLK->CLK min_pulse_width when (D * SE * SI) + (D * !SE) + (!D * SE * SI) | rise_constraint | +8.53 ps | +252.24 ps | 320 | undecided |
| CLK->CLK min_pulse_width when (D * SE * SI) + (D * !SE) + (!D * SE * SI) | fall_constraint | +8.98 ps | +252.43 ps | 320 | undecided |
| CLK->CLK min_pulse_width when (D * SE * !SI) + (!D * SE * !SI) + (!D * !SE) | rise_constraint | +13.87 ps | +262.58 ps | 320 | undecided |
| CLK->CLK min_pulse_width when (D * SE * !SI) + (!D * SE * !SI) + (!D * !SE) | fall_constraint | +11.66 ps | +252.47 ps | 320 | undecided |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->QN rising_edge | cell_rise | 49 | -4.1% | undecided |
| CLK->QN rising_edge | rise_transition | 49 | -1.4% | no cause |
| CLK->QN rising_edge | cell_fall | 49 | -5.2% | undecided |
| CLK->QN rising_edge | fall_transition | 49 | -2.2% | no cause |
| CLK->D hold_rising when (!SE * SI) | rise_constraint | 49 | +1.84 ps | no cause |
| CLK->D hold_rising when (!SE * SI) | fall_constraint | 49 | -2.20 ps | no cause |
| CLK->D hold_rising when (!SE * !SI) | rise_constraint | 49 | +2.57 ps | no cause |
| CLK->D hold_rising when (!SE * !SI) | fall_constraint | 49 | -1.77 ps | no cause |
| CLK->D setup_rising when (!SE * SI) | rise_constraint | 49 | +1.51 ps | no cause |
| CLK->D setup_rising when (!SE * SI) | fall_constraint | 49 | +0.83 ps | no cause |
| CLK->D setup_rising when (!SE * !SI) | rise_constraint | 49 | +1.18 ps | no cause |
| CLK->D setup_rising when (!SE * !SI) | fall_constraint | 49 | +0.43 ps | no cause |
| CLK->SE hold_rising when (D * !SI) | rise_constraint | 49 | -0.93 ps | no cause |
| CLK->SE hold_rising when (D * !SI) | fall_constraint | 49 | +2.15 ps | no cause |
| CLK->SE hold_rising when (!D * SI) | rise_constraint | 49 | +1.14 ps | no cause |
| CLK->SE hold_rising when (!D * SI) | fall_constraint | 49 | -0.81 ps | no cause |
| CLK->SE setup_rising when (D * !SI) | rise_constraint | 49 | -0.11 ps | no cause |
| CLK->SE setup_rising when (D * !SI) | fall_constraint | 49 | +1.10 ps | no cause |
| CLK->SE setup_rising when (!D * SI) | rise_constraint | 49 | +1.43 ps | no cause |
| CLK->SE setup_rising when (!D * SI) | fall_constraint | 49 | +1.11 ps | no cause |
| CLK->SI hold_rising when (D * SE) | rise_constraint | 49 | +1.74 ps | no cause |
| CLK->SI hold_rising when (D * SE) | fall_constraint | 49 | -1.03 ps | no cause |
| CLK->SI hold_rising when (!D * SE) | rise_constraint | 49 | +1.75 ps | no cause |
| CLK->SI hold_rising when (!D * SE) | fall_constraint | 49 | -1.49 ps | no cause |
| CLK->SI setup_rising when (D * SE) | rise_constraint | 49 | +0.86 ps | no cause |
| CLK->SI setup_rising when (D * SE) | fall_constraint | 49 | +1.36 ps | no cause |
| CLK->SI setup_rising when (!D * SE) | rise_constraint | 49 | +1.02 ps | no cause |
| CLK->SI setup_rising when (!D * SE) | fall_constraint | 49 | +0.35 ps | no cause |
| CLK->D hold_rising | rise_constraint | 49 | +2.52 ps | undecided |
| CLK->D hold_rising | fall_constraint | 49 | -1.69 ps | undecided |
| CLK->D setup_rising | rise_constraint | 49 | +1.87 ps | undecided |
| CLK->D setup_rising | fall_constraint | 49 | +0.89 ps | undecided |
| CLK->SE hold_rising | rise_constraint | 49 | +0.52 ps | no cause |
| CLK->SE hold_rising | fall_constraint | 49 | -0.81 ps | no cause |
| CLK->SE setup_rising | rise_constraint | 49 | -0.11 ps | no cause |
| CLK->SE setup_rising | fall_constraint | 49 | +1.10 ps | no cause |
| CLK->SI hold_rising | rise_constraint | 49 | +1.75 ps | undecided |
| CLK->SI hold_rising | fall_constraint | 49 | -1.34 ps | undecided |
| CLK->SI setup_rising | rise_constraint | 49 | +0.99 ps | undecided |
| CLK->SI setup_rising | fall_constraint | 49 | +1.36 ps | no cause |
| CLK->CLK min_pulse_width when (D * SE * SI) + (D * !SE) + (!D * SE * SI) | rise_constraint | 7 | +8.53 ps | undecided |
| CLK->CLK min_pulse_width when (D * SE * SI) + (D * !SE) + (!D * SE * SI) | fall_constraint | 7 | +8.98 ps | undecided |
| CLK->CLK min_pulse_width when (D * SE * !SI) + (!D * SE * !SI) + (!D * !SE) | rise_constraint | 7 | +13.87 ps | undecided |
| CLK->CLK min_pulse_width when (D * SE * !SI) + (!D * SE * !SI) + (!D * !SE) | fall_constraint | 7 | +11.66 ps | undecided |

## DHLx2

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_falling | rise_constraint | +2.00 ps | +8.37 ps | 320, 5 | no cause |
| CLK->D hold_falling | fall_constraint | +2.67 ps | +4.13 ps | 160, 160 | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | +17.48 ps | +270.26 ps | 320 | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | +12.14 ps | +255.52 ps | 320 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->Q rising_edge | cell_rise | 49 | -4.3% | no cause |
| CLK->Q rising_edge | rise_transition | 49 | -1.3% | no cause |
| CLK->Q rising_edge | cell_fall | 49 | -5.5% | no cause |
| CLK->Q rising_edge | fall_transition | 49 | -2.0% | no cause |
| D->Q combinational | cell_rise | 49 | -4.4% | no cause |
| D->Q combinational | rise_transition | 49 | -1.2% | no cause |
| D->Q combinational | cell_fall | 49 | -3.4% | no cause |
| D->Q combinational | fall_transition | 49 | -1.8% | no cause |
| CLK->D hold_falling | rise_constraint | 49 | +2.00 ps | no cause |
| CLK->D hold_falling | fall_constraint | 49 | +2.67 ps | no cause |
| CLK->D setup_falling | rise_constraint | 49 | +1.33 ps | no cause |
| CLK->D setup_falling | fall_constraint | 49 | +0.53 ps | no cause |
| CLK->CLK min_pulse_width when D | rise_constraint | 7 | +17.48 ps | no cause |
| CLK->CLK min_pulse_width when !D | rise_constraint | 7 | +12.14 ps | no cause |

## DLLx1

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->D hold_rising | rise_constraint | +2.20 ps | +7.01 ps | 320, 80 | no cause |
| CLK->D hold_rising | fall_constraint | +1.44 ps | +5.52 ps | 160, 10 | no cause |
| CLK->CLK min_pulse_width when D | fall_constraint | +13.60 ps | +250.25 ps | 320 | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | +15.66 ps | +257.25 ps | 320 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->Q falling_edge | cell_rise | 49 | -3.6% | no cause |
| CLK->Q falling_edge | rise_transition | 49 | -1.3% | no cause |
| CLK->Q falling_edge | cell_fall | 49 | -3.9% | no cause |
| CLK->Q falling_edge | fall_transition | 49 | -2.1% | no cause |
| D->Q combinational | cell_rise | 49 | -4.4% | no cause |
| D->Q combinational | rise_transition | 49 | -1.2% | no cause |
| D->Q combinational | cell_fall | 49 | -3.4% | no cause |
| D->Q combinational | fall_transition | 49 | -1.8% | no cause |
| CLK->D hold_rising | rise_constraint | 49 | +2.20 ps | no cause |
| CLK->D hold_rising | fall_constraint | 49 | +1.44 ps | no cause |
| CLK->D setup_rising | rise_constraint | 49 | +1.06 ps | no cause |
| CLK->D setup_rising | fall_constraint | 49 | +0.70 ps | no cause |
| CLK->CLK min_pulse_width when D | fall_constraint | 7 | +13.60 ps | no cause |
| CLK->CLK min_pulse_width when !D | fall_constraint | 7 | +15.66 ps | no cause |

## ICGx2

Past 10% at the median (constraints and pulse widths: 10% and 2 ps):

| Arc | Table | Median error | Worst error | Worst point | Verdict |
| --- | --- | --- | --- | --- | --- |
| CLK->ENA hold_rising when !SE | rise_constraint | +16.76 ps | +33.98 ps | 320, 320 | no cause |
| CLK->ENA hold_rising when !SE | fall_constraint | +4.77 ps | +8.11 ps | 80, 160 | no cause |
| CLK->SE hold_rising when !ENA | rise_constraint | +17.31 ps | +32.63 ps | 160, 320 | no cause |
| CLK->SE hold_rising when !ENA | fall_constraint | +5.98 ps | +7.59 ps | 320, 20 | no cause |
| CLK->ENA hold_rising | rise_constraint | +16.76 ps | +33.98 ps | 320, 320 | no cause |
| CLK->ENA hold_rising | fall_constraint | +4.77 ps | +8.11 ps | 80, 160 | no cause |
| CLK->SE hold_rising | rise_constraint | +17.31 ps | +32.63 ps | 160, 320 | no cause |
| CLK->SE hold_rising | fall_constraint | +5.98 ps | +7.59 ps | 320, 20 | no cause |
| CLK->CLK min_pulse_width when (ENA) + (!ENA * SE) | rise_constraint | +21.00 ps | +284.57 ps | 320 | undecided |
| CLK->CLK min_pulse_width when (ENA) + (!ENA * SE) | fall_constraint | +6.31 ps | +248.47 ps | 320 | undecided |
| CLK->CLK min_pulse_width when (!ENA * !SE) | fall_constraint | +16.01 ps | +267.33 ps | 320 | no cause |

Every table:

| Arc | Table | Points | Median error | Verdict |
| --- | --- | --- | --- | --- |
| CLK->GCLK combinational_fall when (ENA) + (!ENA * SE) | cell_fall | 49 | -3.2% | undecided |
| CLK->GCLK combinational_fall when (ENA) + (!ENA * SE) | fall_transition | 49 | -2.0% | no cause |
| CLK->GCLK combinational_fall when (!ENA * !SE) | cell_fall | 49 | -3.4% | no cause |
| CLK->GCLK combinational_fall when (!ENA * !SE) | fall_transition | 49 | -2.1% | no cause |
| CLK->GCLK combinational | cell_rise | 49 | -4.1% | undecided |
| CLK->GCLK combinational | rise_transition | 49 | -1.1% | no cause |
| CLK->GCLK combinational | cell_fall | 49 | -3.8% | no cause |
| CLK->GCLK combinational | fall_transition | 49 | -2.0% | no cause |
| CLK->ENA hold_rising when !SE | rise_constraint | 49 | +16.76 ps | no cause |
| CLK->ENA hold_rising when !SE | fall_constraint | 49 | +4.77 ps | no cause |
| CLK->ENA setup_rising when !SE | rise_constraint | 49 | -1.52 ps | no cause |
| CLK->ENA setup_rising when !SE | fall_constraint | 49 | +0.91 ps | no cause |
| CLK->SE hold_rising when !ENA | rise_constraint | 49 | +17.31 ps | no cause |
| CLK->SE hold_rising when !ENA | fall_constraint | 49 | +5.98 ps | no cause |
| CLK->SE setup_rising when !ENA | rise_constraint | 49 | -1.18 ps | no cause |
| CLK->SE setup_rising when !ENA | fall_constraint | 49 | +0.55 ps | no cause |
| CLK->ENA hold_rising | rise_constraint | 49 | +16.76 ps | no cause |
| CLK->ENA hold_rising | fall_constraint | 49 | +4.77 ps | no cause |
| CLK->ENA setup_rising | rise_constraint | 49 | -1.52 ps | no cause |
| CLK->ENA setup_rising | fall_constraint | 49 | +0.91 ps | no cause |
| CLK->SE hold_rising | rise_constraint | 49 | +17.31 ps | no cause |
| CLK->SE hold_rising | fall_constraint | 49 | +5.98 ps | no cause |
| CLK->SE setup_rising | rise_constraint | 49 | -1.18 ps | no cause |
| CLK->SE setup_rising | fall_constraint | 49 | +0.55 ps | no cause |
| CLK->CLK min_pulse_width when (ENA) + (!ENA * SE) | rise_constraint | 7 | +21.00 ps | undecided |
| CLK->CLK min_pulse_width when (ENA) + (!ENA * SE) | fall_constraint | 7 | +6.31 ps | undecided |
| CLK->CLK min_pulse_width when (!ENA * !SE) | fall_constraint | 7 | +16.01 ps | no cause |
