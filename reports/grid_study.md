# Grid study at release

The study read the tables that the release build wrote (`make release-characterise` at commit e954b09, leakage redone at 40ac36f) and simulated the centre of every grid cell of every delay and slew table, searched setup and hold at the centre of every grid cell, and searched pulse width at the midpoint of every interval of its written index. It ran as `figard grid-study --cells INVx1 NAND2xp33 DFFHQNx1 --corners tt_0p70v_fresh tt_0p70v_both44 tt_0p60v_fresh tt_0p60v_both44 tt_0p50v_fresh tt_0p50v_both44 --jobs 3` on that build, at commit 40ac36f. The error is the table's bilinear (for pulse width, linear) value less the simulated one, and half the bound is 2 % or 0.8 ps, whichever is larger, for delay and slew, and 0.8 ps for constraints.

Every setup and hold table has centres past half the bound, most of them at the smallest slews and in the last interval, with the worst at 1.81 ps. The between-point check of signoff passed every delay and slew item of the release, and `figard verify` holds every constraint table within 3 ps at its unseen points (`reports/release.md`), so the written tables meet their bounds. The refinement rule of the plan would still give the constraint tables 13 x 13 points, about 3.4 times the searches of the kit's 7 x 7, and the delay tables two more slews and up to six more loads. No refined index is used yet, and `release1:grid` stays on the pending list with these figures. The delay template's proposed `index_2` is a union over cells whose kit grids differ (NAND2xp33's loads start at 0.36 fF), so a refined load index has to be set per cell.

| corner | cell | table | centres | worst centre error ps | % | half bound ps | at | past half bound | flagged index_1 intervals | flagged index_2 intervals |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_fresh | INVx1_ASAP7_75t_R | A->Y cell_rise | 36 | -2.35 | -2.99 | 1.57 | 240 ps / 4.32 fF | 6 | 80-160, 160-320 | 0.72-1.44, 1.44-2.88, 2.88-5.76, 5.76-11.52 |
| tt_0p70v_fresh | INVx1_ASAP7_75t_R | A->Y rise_transition | 36 | -1.61 | -2.43 | 1.32 | 240 ps / 2.16 fF | 4 | 80-160, 160-320 | 0.72-1.44, 1.44-2.88, 2.88-5.76 |
| tt_0p70v_fresh | INVx1_ASAP7_75t_R | A->Y cell_fall | 36 | -2.08 | -2.95 | 1.41 | 240 ps / 4.32 fF | 8 | 80-160, 160-320 | 0.72-1.44, 1.44-2.88, 2.88-5.76, 5.76-11.52, 11.52-23.04 |
| tt_0p70v_fresh | INVx1_ASAP7_75t_R | A->Y fall_transition | 36 | -1.52 | -2.03 | 1.49 | 240 ps / 4.32 fF | 2 | 160-320 | 1.44-2.88, 2.88-5.76 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | A->Y cell_rise | 36 | -2.54 | -2.53 | 2.01 | 240 ps / 2.16 fF | 4 | 80-160, 160-320 | 0.72-1.44, 1.44-2.88, 2.88-5.76 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | A->Y rise_transition | 36 | -1.80 | -2.25 | 1.60 | 240 ps / 1.08 fF | 2 | 160-320 | 0.36-0.72, 0.72-1.44 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | A->Y cell_fall | 36 | -1.39 | -2.95 | 0.94 | 240 ps / 1.08 fF | 5 | 80-160, 160-320 | 0.36-0.72, 0.72-1.44, 1.44-2.88, 2.88-5.76 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | A->Y fall_transition | 36 | -0.63 | -1.13 | 1.11 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | B->Y cell_rise | 36 | -2.61 | -2.66 | 1.96 | 240 ps / 2.16 fF | 6 | 80-160, 160-320 | 0.36-0.72, 0.72-1.44, 1.44-2.88, 2.88-5.76 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | B->Y rise_transition | 36 | -1.84 | -2.35 | 1.57 | 240 ps / 1.08 fF | 3 | 80-160, 160-320 | 0.36-0.72, 0.72-1.44 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | B->Y cell_fall | 36 | -2.28 | -3.01 | 1.51 | 240 ps / 2.16 fF | 6 | 80-160, 160-320 | 0.36-0.72, 0.72-1.44, 1.44-2.88, 2.88-5.76 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | B->Y fall_transition | 36 | -1.11 | -1.71 | 1.30 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN cell_rise | 36 | -0.93 | -1.01 | 1.84 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN rise_transition | 36 | -0.17 | -0.53 | 0.80 | 30 ps / 2.16 fF | 0 |  |  |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN cell_fall | 36 | -1.20 | -1.08 | 2.22 | 240 ps / 4.32 fF | 0 |  |  |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN fall_transition | 36 | -0.24 | -0.76 | 0.80 | 7.5 ps / 2.16 fF | 0 |  |  |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D setup_rising rise_constraint | 36 | -0.52 |  | 0.80 | 240 ps / 7.5 ps | 0 |  |  |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D setup_rising fall_constraint | 36 | +0.81 |  | 0.80 | 15 ps / 240 ps | 4 | 10-20, 20-40, 40-80, 80-160 | 160-320 |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D hold_rising rise_constraint | 36 | -0.34 |  | 0.80 | 30 ps / 240 ps | 0 |  |  |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D hold_rising fall_constraint | 36 | -1.00 |  | 0.80 | 240 ps / 240 ps | 1 | 160-320 | 160-320 |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 9 | +0.88 |  | 0.80 | 42.5 ps | 1 | 40-45 |  |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width fall_constraint | 8 | +0.19 |  | 0.80 | 15 ps | 0 |  |  |
| tt_0p70v_both44 | INVx1_ASAP7_75t_R | A->Y cell_rise | 36 | -2.10 | -2.87 | 1.46 | 240 ps / 2.16 fF | 7 | 80-160, 160-320 | 0.72-1.44, 1.44-2.88, 2.88-5.76, 5.76-11.52 |
| tt_0p70v_both44 | INVx1_ASAP7_75t_R | A->Y rise_transition | 36 | -1.23 | -2.19 | 1.13 | 240 ps / 1.08 fF | 2 | 160-320 | 0.72-1.44, 1.44-2.88 |
| tt_0p70v_both44 | INVx1_ASAP7_75t_R | A->Y cell_fall | 36 | -2.35 | -2.67 | 1.76 | 240 ps / 4.32 fF | 7 | 80-160, 160-320 | 0.72-1.44, 1.44-2.88, 2.88-5.76, 5.76-11.52 |
| tt_0p70v_both44 | INVx1_ASAP7_75t_R | A->Y fall_transition | 36 | -0.90 | -1.90 | 0.94 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | A->Y cell_rise | 36 | -2.84 | -2.41 | 2.36 | 240 ps / 2.16 fF | 4 | 80-160, 160-320 | 0.36-0.72, 0.72-1.44, 1.44-2.88 |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | A->Y rise_transition | 36 | -1.27 | -1.89 | 1.35 | 240 ps / 0.54 fF | 0 |  |  |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | A->Y cell_fall | 36 | -1.26 | -2.42 | 1.04 | 240 ps / 0.54 fF | 3 | 160-320 | 0.36-0.72, 0.72-1.44, 1.44-2.88 |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | A->Y fall_transition | 36 | -0.56 | -0.99 | 1.13 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | B->Y cell_rise | 36 | -2.94 | -2.54 | 2.32 | 240 ps / 2.16 fF | 5 | 80-160, 160-320 | 0.36-0.72, 0.72-1.44, 1.44-2.88 |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | B->Y rise_transition | 36 | -1.30 | -1.98 | 1.32 | 240 ps / 0.54 fF | 0 |  |  |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | B->Y cell_fall | 36 | -2.53 | -2.67 | 1.89 | 240 ps / 2.16 fF | 7 | 80-160, 160-320 | 0.36-0.72, 0.72-1.44, 1.44-2.88, 2.88-5.76 |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | B->Y fall_transition | 36 | -0.87 | -1.63 | 1.06 | 240 ps / 0.54 fF | 0 |  |  |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN cell_rise | 36 | -1.34 | -0.97 | 2.76 | 240 ps / 4.32 fF | 0 |  |  |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN rise_transition | 36 | -0.18 | -0.48 | 0.80 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN cell_fall | 36 | -1.33 | -1.05 | 2.54 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN fall_transition | 36 | -0.27 | -0.75 | 0.80 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | D setup_rising rise_constraint | 36 | -0.81 |  | 0.80 | 240 ps / 7.5 ps | 1 | 160-320 | 5-10 |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | D setup_rising fall_constraint | 36 | +1.19 |  | 0.80 | 7.5 ps / 240 ps | 8 | 5-10, 10-20, 20-40, 40-80, 80-160, 160-320 | 5-10, 10-20, 20-40, 160-320 |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | D hold_rising rise_constraint | 36 | +0.73 |  | 0.80 | 240 ps / 7.5 ps | 0 |  |  |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | D hold_rising fall_constraint | 36 | -1.00 |  | 0.80 | 7.5 ps / 240 ps | 5 | 5-10, 10-20, 20-40, 80-160, 160-320 | 160-320 |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 9 | +0.50 |  | 0.80 | 30 ps | 0 |  |  |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width fall_constraint | 9 | +0.31 |  | 0.80 | 30 ps | 0 |  |  |
| tt_0p60v_fresh | INVx1_ASAP7_75t_R | A->Y cell_rise | 36 | -2.26 | -2.89 | 1.56 | 240 ps / 2.16 fF | 7 | 80-160, 160-320 | 0.72-1.44, 1.44-2.88, 2.88-5.76, 5.76-11.52 |
| tt_0p60v_fresh | INVx1_ASAP7_75t_R | A->Y rise_transition | 36 | -1.33 | -2.20 | 1.21 | 240 ps / 1.08 fF | 2 | 160-320 | 0.72-1.44, 1.44-2.88 |
| tt_0p60v_fresh | INVx1_ASAP7_75t_R | A->Y cell_fall | 36 | -2.51 | -2.67 | 1.88 | 240 ps / 4.32 fF | 7 | 80-160, 160-320 | 0.72-1.44, 1.44-2.88, 2.88-5.76, 5.76-11.52 |
| tt_0p60v_fresh | INVx1_ASAP7_75t_R | A->Y fall_transition | 36 | -0.94 | -1.86 | 1.01 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p60v_fresh | NAND2xp33_ASAP7_75t_R | A->Y cell_rise | 36 | -2.35 | -2.36 | 1.99 | 240 ps / 1.08 fF | 4 | 80-160, 160-320 | 0.36-0.72, 0.72-1.44, 1.44-2.88 |
| tt_0p60v_fresh | NAND2xp33_ASAP7_75t_R | A->Y rise_transition | 36 | -1.31 | -1.82 | 1.44 | 240 ps / 0.54 fF | 0 |  |  |
| tt_0p60v_fresh | NAND2xp33_ASAP7_75t_R | A->Y cell_fall | 36 | -1.37 | -2.43 | 1.13 | 240 ps / 0.54 fF | 3 | 160-320 | 0.36-0.72, 0.72-1.44, 1.44-2.88 |
| tt_0p60v_fresh | NAND2xp33_ASAP7_75t_R | A->Y fall_transition | 36 | +0.71 | +1.09 | 1.29 | 120 ps / 2.16 fF | 0 |  |  |
| tt_0p60v_fresh | NAND2xp33_ASAP7_75t_R | B->Y cell_rise | 36 | -2.44 | -2.54 | 1.92 | 240 ps / 1.08 fF | 5 | 80-160, 160-320 | 0.36-0.72, 0.72-1.44, 1.44-2.88 |
| tt_0p60v_fresh | NAND2xp33_ASAP7_75t_R | B->Y rise_transition | 36 | -1.40 | -1.98 | 1.41 | 240 ps / 0.54 fF | 0 |  |  |
| tt_0p60v_fresh | NAND2xp33_ASAP7_75t_R | B->Y cell_fall | 36 | -2.70 | -2.67 | 2.02 | 240 ps / 2.16 fF | 6 | 80-160, 160-320 | 0.36-0.72, 0.72-1.44, 1.44-2.88, 2.88-5.76 |
| tt_0p60v_fresh | NAND2xp33_ASAP7_75t_R | B->Y fall_transition | 36 | -1.09 | -1.52 | 1.43 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p60v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN cell_rise | 36 | -1.47 | -0.96 | 3.04 | 240 ps / 4.32 fF | 0 |  |  |
| tt_0p60v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN rise_transition | 36 | -0.20 | -0.49 | 0.82 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p60v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN cell_fall | 36 | -1.48 | -1.06 | 2.79 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p60v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN fall_transition | 36 | -0.29 | -0.96 | 0.80 | 7.5 ps / 1.08 fF | 0 |  |  |
| tt_0p60v_fresh | DFFHQNx1_ASAP7_75t_R | D setup_rising rise_constraint | 36 | -0.81 |  | 0.80 | 240 ps / 7.5 ps | 1 | 160-320 | 5-10 |
| tt_0p60v_fresh | DFFHQNx1_ASAP7_75t_R | D setup_rising fall_constraint | 36 | +1.29 |  | 0.80 | 7.5 ps / 240 ps | 8 | 5-10, 10-20, 20-40, 40-80, 80-160, 160-320 | 5-10, 10-20, 20-40, 160-320 |
| tt_0p60v_fresh | DFFHQNx1_ASAP7_75t_R | D hold_rising rise_constraint | 36 | +0.81 |  | 0.80 | 240 ps / 7.5 ps | 1 | 160-320 | 5-10 |
| tt_0p60v_fresh | DFFHQNx1_ASAP7_75t_R | D hold_rising fall_constraint | 36 | -1.00 |  | 0.80 | 7.5 ps / 240 ps | 7 | 5-10, 10-20, 20-40, 40-80, 80-160, 160-320 | 20-40, 160-320 |
| tt_0p60v_fresh | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 7 | +0.78 |  | 0.80 | 70 ps | 0 |  |  |
| tt_0p60v_fresh | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width fall_constraint | 8 | +0.77 |  | 0.80 | 55 ps | 0 |  |  |
| tt_0p60v_both44 | INVx1_ASAP7_75t_R | A->Y cell_rise | 36 | -2.45 | -2.45 | 2.00 | 240 ps / 2.16 fF | 5 | 80-160, 160-320 | 0.72-1.44, 1.44-2.88, 2.88-5.76 |
| tt_0p60v_both44 | INVx1_ASAP7_75t_R | A->Y rise_transition | 36 | +2.36 | +1.65 | 2.86 | 240 ps / 8.64 fF | 0 |  |  |
| tt_0p60v_both44 | INVx1_ASAP7_75t_R | A->Y cell_fall | 36 | -2.60 | -2.24 | 2.32 | 240 ps / 4.32 fF | 4 | 80-160, 160-320 | 0.72-1.44, 1.44-2.88, 2.88-5.76 |
| tt_0p60v_both44 | INVx1_ASAP7_75t_R | A->Y fall_transition | 36 | +1.89 | +1.68 | 2.25 | 240 ps / 8.64 fF | 0 |  |  |
| tt_0p60v_both44 | NAND2xp33_ASAP7_75t_R | A->Y cell_rise | 36 | -2.51 | -2.08 | 2.41 | 240 ps / 1.08 fF | 1 | 160-320 | 0.72-1.44 |
| tt_0p60v_both44 | NAND2xp33_ASAP7_75t_R | A->Y rise_transition | 36 | +1.94 | +1.58 | 2.46 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p60v_both44 | NAND2xp33_ASAP7_75t_R | A->Y cell_fall | 36 | -1.39 | -1.75 | 1.59 | 240 ps / 0.54 fF | 0 |  |  |
| tt_0p60v_both44 | NAND2xp33_ASAP7_75t_R | A->Y fall_transition | 36 | +1.65 | +1.16 | 2.84 | 240 ps / 4.32 fF | 0 |  |  |
| tt_0p60v_both44 | NAND2xp33_ASAP7_75t_R | B->Y cell_rise | 36 | -2.61 | -2.21 | 2.36 | 240 ps / 1.08 fF | 2 | 160-320 | 0.36-0.72, 0.72-1.44 |
| tt_0p60v_both44 | NAND2xp33_ASAP7_75t_R | B->Y rise_transition | 36 | +1.07 | +1.72 | 1.25 | 120 ps / 1.08 fF | 0 |  |  |
| tt_0p60v_both44 | NAND2xp33_ASAP7_75t_R | B->Y cell_fall | 36 | -2.17 | -2.18 | 1.99 | 240 ps / 1.08 fF | 3 | 160-320 | 0.36-0.72, 0.72-1.44, 1.44-2.88 |
| tt_0p60v_both44 | NAND2xp33_ASAP7_75t_R | B->Y fall_transition | 36 | +2.17 | +1.47 | 2.95 | 240 ps / 4.32 fF | 0 |  |  |
| tt_0p60v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN cell_rise | 36 | -1.63 | -0.83 | 3.93 | 240 ps / 4.32 fF | 0 |  |  |
| tt_0p60v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN rise_transition | 36 | -0.26 | -0.51 | 1.00 | 60 ps / 2.16 fF | 0 |  |  |
| tt_0p60v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN cell_fall | 36 | -1.75 | -0.96 | 3.63 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p60v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN fall_transition | 36 | -0.40 | -1.05 | 0.80 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p60v_both44 | DFFHQNx1_ASAP7_75t_R | D setup_rising rise_constraint | 36 | -1.00 |  | 0.80 | 240 ps / 7.5 ps | 2 | 160-320 | 5-10, 10-20 |
| tt_0p60v_both44 | DFFHQNx1_ASAP7_75t_R | D setup_rising fall_constraint | 36 | +1.81 |  | 0.80 | 7.5 ps / 240 ps | 7 | 5-10, 10-20, 20-40, 40-80, 160-320 | 5-10, 10-20, 20-40, 160-320 |
| tt_0p60v_both44 | DFFHQNx1_ASAP7_75t_R | D hold_rising rise_constraint | 36 | +1.00 |  | 0.80 | 240 ps / 7.5 ps | 2 | 160-320 | 5-10, 10-20 |
| tt_0p60v_both44 | DFFHQNx1_ASAP7_75t_R | D hold_rising fall_constraint | 36 | -1.19 |  | 0.80 | 7.5 ps / 240 ps | 8 | 5-10, 10-20, 20-40, 40-80, 160-320 | 5-10, 10-20, 20-40, 40-80, 160-320 |
| tt_0p60v_both44 | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 9 | +0.65 |  | 0.80 | 90 ps | 0 |  |  |
| tt_0p60v_both44 | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width fall_constraint | 6 | +0.85 |  | 0.80 | 30 ps | 1 | 20-40 |  |
| tt_0p50v_fresh | INVx1_ASAP7_75t_R | A->Y cell_rise | 36 | -2.70 | -2.45 | 2.21 | 240 ps / 2.16 fF | 4 | 80-160, 160-320 | 0.72-1.44, 1.44-2.88, 2.88-5.76 |
| tt_0p50v_fresh | INVx1_ASAP7_75t_R | A->Y rise_transition | 36 | +1.05 | +1.93 | 1.09 | 120 ps / 2.16 fF | 0 |  |  |
| tt_0p50v_fresh | INVx1_ASAP7_75t_R | A->Y cell_fall | 36 | -2.31 | -2.20 | 2.10 | 240 ps / 2.16 fF | 3 | 160-320 | 0.72-1.44, 1.44-2.88, 2.88-5.76 |
| tt_0p50v_fresh | INVx1_ASAP7_75t_R | A->Y fall_transition | 36 | +2.31 | +1.82 | 2.54 | 240 ps / 8.64 fF | 0 |  |  |
| tt_0p50v_fresh | NAND2xp33_ASAP7_75t_R | A->Y cell_rise | 36 | -2.55 | -1.92 | 2.66 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p50v_fresh | NAND2xp33_ASAP7_75t_R | A->Y rise_transition | 36 | +2.31 | +1.62 | 2.84 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p50v_fresh | NAND2xp33_ASAP7_75t_R | A->Y cell_fall | 36 | -1.51 | -1.68 | 1.79 | 240 ps / 0.54 fF | 0 |  |  |
| tt_0p50v_fresh | NAND2xp33_ASAP7_75t_R | A->Y fall_transition | 36 | +0.68 | +1.30 | 1.05 | 120 ps / 1.08 fF | 0 |  |  |
| tt_0p50v_fresh | NAND2xp33_ASAP7_75t_R | B->Y cell_rise | 36 | -2.74 | -2.10 | 2.61 | 240 ps / 1.08 fF | 2 | 160-320 | 0.36-0.72, 0.72-1.44 |
| tt_0p50v_fresh | NAND2xp33_ASAP7_75t_R | B->Y rise_transition | 36 | +0.90 | +1.81 | 1.00 | 120 ps / 0.54 fF | 0 |  |  |
| tt_0p50v_fresh | NAND2xp33_ASAP7_75t_R | B->Y cell_fall | 36 | -2.40 | -2.16 | 2.22 | 240 ps / 1.08 fF | 2 | 160-320 | 0.36-0.72, 0.72-1.44 |
| tt_0p50v_fresh | NAND2xp33_ASAP7_75t_R | B->Y fall_transition | 36 | +0.95 | +1.69 | 1.12 | 120 ps / 1.08 fF | 0 |  |  |
| tt_0p50v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN cell_rise | 36 | -1.74 | -0.83 | 4.20 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p50v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN rise_transition | 36 | -0.23 | -0.54 | 0.86 | 15 ps / 1.08 fF | 0 |  |  |
| tt_0p50v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN cell_fall | 36 | -2.01 | -0.94 | 4.29 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p50v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN fall_transition | 36 | -0.52 | -1.09 | 0.96 | 7.5 ps / 1.08 fF | 0 |  |  |
| tt_0p50v_fresh | DFFHQNx1_ASAP7_75t_R | D setup_rising rise_constraint | 36 | -1.00 |  | 0.80 | 240 ps / 7.5 ps | 4 | 5-10, 10-20, 160-320 | 5-10, 10-20, 160-320 |
| tt_0p50v_fresh | DFFHQNx1_ASAP7_75t_R | D setup_rising fall_constraint | 36 | +1.81 |  | 0.80 | 7.5 ps / 240 ps | 8 | 5-10, 10-20, 40-80, 80-160, 160-320 | 5-10, 10-20, 20-40, 40-80, 160-320 |
| tt_0p50v_fresh | DFFHQNx1_ASAP7_75t_R | D hold_rising rise_constraint | 36 | +1.00 |  | 0.80 | 240 ps / 7.5 ps | 3 | 160-320 | 5-10, 10-20, 20-40 |
| tt_0p50v_fresh | DFFHQNx1_ASAP7_75t_R | D hold_rising fall_constraint | 36 | -1.29 |  | 0.80 | 30 ps / 240 ps | 8 | 5-10, 10-20, 20-40, 40-80, 160-320 | 5-10, 10-20, 20-40, 40-80, 160-320 |
| tt_0p50v_fresh | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 10 | +0.50 |  | 0.80 | 30 ps | 0 |  |  |
| tt_0p50v_fresh | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width fall_constraint | 10 | +0.74 |  | 0.80 | 30 ps | 0 |  |  |
| tt_0p50v_both44 | INVx1_ASAP7_75t_R | A->Y cell_rise | 36 | -2.20 | -1.87 | 2.35 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p50v_both44 | INVx1_ASAP7_75t_R | A->Y rise_transition | 36 | +0.88 | +2.12 | 0.84 | 120 ps / 1.08 fF | 1 | 80-160 | 0.72-1.44 |
| tt_0p50v_both44 | INVx1_ASAP7_75t_R | A->Y cell_fall | 36 | -2.26 | -1.72 | 2.64 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p50v_both44 | INVx1_ASAP7_75t_R | A->Y fall_transition | 36 | +2.00 | +2.12 | 1.88 | 240 ps / 4.32 fF | 2 | 80-160, 160-320 | 1.44-2.88, 2.88-5.76 |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | A->Y cell_rise | 36 | -1.95 | -1.41 | 2.77 | 240 ps / 0.54 fF | 0 |  |  |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | A->Y rise_transition | 36 | +1.93 | +1.77 | 2.18 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | A->Y cell_fall | 36 | -1.35 | -1.13 | 2.39 | 240 ps / 0.54 fF | 0 |  |  |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | A->Y fall_transition | 36 | +1.14 | +1.46 | 1.56 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | B->Y cell_rise | 36 | -2.15 | -1.58 | 2.72 | 240 ps / 0.54 fF | 0 |  |  |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | B->Y rise_transition | 36 | +2.06 | +1.95 | 2.11 | 240 ps / 1.08 fF | 0 |  |  |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | B->Y cell_fall | 36 | -1.92 | -1.58 | 2.42 | 240 ps / 0.54 fF | 0 |  |  |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | B->Y fall_transition | 36 | +0.86 | +1.92 | 0.89 | 120 ps / 0.54 fF | 0 |  |  |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN cell_rise | 36 | -1.70 | -0.59 | 5.77 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN rise_transition | 36 | -0.36 | -0.59 | 1.21 | 120 ps / 1.08 fF | 0 |  |  |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN cell_fall | 36 | -2.24 | -0.76 | 5.90 | 240 ps / 2.16 fF | 0 |  |  |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN fall_transition | 36 | -0.83 | -1.21 | 1.37 | 30 ps / 1.08 fF | 0 |  |  |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D setup_rising rise_constraint | 36 | +1.29 |  | 0.80 | 60 ps / 240 ps | 14 | 5-10, 10-20, 20-40, 40-80, 160-320 | 5-10, 10-20, 20-40, 40-80, 80-160, 160-320 |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D setup_rising fall_constraint | 36 | -1.65 |  | 0.80 | 15 ps / 240 ps | 5 | 5-10, 10-20, 80-160, 160-320 | 5-10, 10-20, 160-320 |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D hold_rising rise_constraint | 36 | +1.00 |  | 0.80 | 240 ps / 7.5 ps | 3 | 160-320 | 5-10, 10-20, 20-40 |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D hold_rising fall_constraint | 36 | +1.37 |  | 0.80 | 60 ps / 60 ps | 13 | 5-10, 10-20, 20-40, 40-80, 80-160, 160-320 | 5-10, 10-20, 20-40, 40-80, 80-160, 160-320 |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 11 | -0.38 |  | 0.80 | 200 ps | 0 |  |  |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width fall_constraint | 10 | +1.19 |  | 0.80 | 210 ps | 1 | 200-220 |  |

Proposed indices over tt_0p70v_fresh, tt_0p70v_both44, tt_0p60v_fresh, tt_0p60v_both44, tt_0p50v_fresh, tt_0p50v_both44. Each is the union of the written points of the template's tables, with the midpoint of every flagged interval added.

| template | axis | unit | added | proposed index |
|---|---|---|---|---|
| constraint_template_7x7 | index_1 | ps | 7.5, 15, 30, 60, 120, 240 | 5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320 |
| constraint_template_7x7 | index_2 | ps | 7.5, 15, 30, 60, 120, 240 | 5, 7.5, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320 |
| delay_template_7x7 | index_1 | ps | 120, 240 | 5, 10, 20, 40, 80, 120, 160, 240, 320 |
| delay_template_7x7 | index_2 | fF | 0.54, 1.08, 2.16, 4.32, 8.64, 17.28 | 0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08 |
| mpw_constraint_template_7x7 | index_1 | ps | 42.5, 210 | 5, 10, 20, 30, 35, 40, 42.5, 45, 50, 55, 60, 80, 100, 110, 120, 130, 140, 160, 200, 210, 220, 240, 280, 320 |
