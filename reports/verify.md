# Unseen points of the CI sample

`figard verify` searched every setup, hold and pulse-width table of the CI sample directly at its fixed unseen points and compared each answer with the bilinear (for pulse width, linear) value of the written Liberty table, against 3 ps. At the sample's aged corners it also simulated every delay and slew table at the same points and compared them with the bilinear value, against 5 % of the simulated value or 2 ps, whichever is larger. At the aged 0.70 V corners it played the derates back against the same direct runs, fitted Eq. 3 to INVx1 and NAND2xp33 at 0.70 V in mode `both` and timed the derate script on the path of `sta/path.v`. The output below is from `make verify` inside `.ci/run` on a clean clone of commit f3eb383, pinned to two cores with HOME empty, the run that `reports/budget.md` names for CI. The difference is the table (or the playback) less the direct run. Slews are those of the constrained pin and, for setup and hold, of the clock. The release run at all 30 corners is summarised in `reports/release.md` and `reports/derate.md`.

| corner | cell | pin | table | points | worst abs ps | table - direct ps | at slews ps | runs per point | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D | setup_rising rise_constraint | 32 | 0.61 | +0.61 | 320 / 240 | 3.7 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D | setup_rising fall_constraint | 32 | 0.81 | +0.81 | 5 / 240 | 3.4 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D | hold_rising rise_constraint | 32 | 0.37 | -0.37 | 320 / 240 | 4.3 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D | hold_rising fall_constraint | 32 | 1.19 | -1.19 | 320 / 240 | 3.6 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width rise_constraint | 10 | 0.88 | +0.88 | 42.5 | 6.5 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width fall_constraint | 9 | 0.19 | +0.19 | 15 | 6.2 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising rise_constraint | 32 | 0.70 | -0.70 | 240 / 5 | 3.7 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising fall_constraint | 32 | 1.00 | +1.00 | 5 / 240 | 3.5 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising rise_constraint | 32 | 0.56 | +0.56 | 240 / 5 | 4.3 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising fall_constraint | 32 | 1.24 | -1.24 | 320 / 240 | 3.6 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width rise_constraint | 10 | 0.38 | +0.38 | 30 | 7.0 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width fall_constraint | 10 | 0.19 | +0.19 | 15 | 5.9 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising rise_constraint | 32 | 0.66 | -0.66 | 240 / 5 | 3.5 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising fall_constraint | 32 | 1.00 | +1.00 | 5 / 240 | 3.4 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising rise_constraint | 32 | 0.54 | +0.54 | 240 / 5 | 4.0 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising fall_constraint | 32 | 1.19 | -1.19 | 320 / 240 | 3.5 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width rise_constraint | 9 | 0.68 | +0.68 | 55 | 7.9 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width fall_constraint | 9 | 0.26 | +0.26 | 15 | 6.6 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising rise_constraint | 32 | 0.81 | -0.81 | 240 / 5 | 3.5 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising fall_constraint | 32 | 1.19 | +1.19 | 5 / 240 | 3.5 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising rise_constraint | 32 | 0.78 | +0.78 | 240 / 5 | 4.2 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising fall_constraint | 32 | 1.19 | -1.19 | 320 / 240 | 3.6 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width rise_constraint | 10 | 0.50 | +0.50 | 30 | 7.8 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width fall_constraint | 10 | 0.31 | +0.31 | 30 | 5.9 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising rise_constraint | 32 | 1.30 | -1.30 | 240 / 320 | 3.4 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising fall_constraint | 32 | 1.39 | +1.39 | 320 / 240 | 3.3 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising rise_constraint | 32 | 1.22 | +1.22 | 240 / 320 | 3.6 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising fall_constraint | 32 | 1.41 | +1.41 | 60 / 60 | 3.4 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width rise_constraint | 12 | 0.50 | +0.50 | 70 | 14.4 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width fall_constraint | 12 | 1.19 | +1.19 | 210 | 10.0 | PASS |

| corner | cell | arc | table | points | worst table - direct ps | % of direct | % of bound | at slew ps / load fF | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_nbti44 | INVx1_ASAP7_75t_R | A->Y | cell_rise | 32 | -0.68 | -1.35 | 27 | 240 / 0.72 | PASS |
| tt_0p70v_nbti44 | INVx1_ASAP7_75t_R | A->Y | rise_transition | 32 | -0.69 | -1.46 | 29 | 240 / 0.72 | PASS |
| tt_0p70v_nbti44 | INVx1_ASAP7_75t_R | A->Y | cell_fall | 32 | -1.27 | -1.60 | 32 | 320 / 4.32 | PASS |
| tt_0p70v_nbti44 | INVx1_ASAP7_75t_R | A->Y | fall_transition | 32 | -0.55 | -1.35 | 27 | 240 / 0.72 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_rise | 32 | -0.63 | -1.34 | 27 | 120 / 0.36 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | A->Y | rise_transition | 32 | -0.84 | -1.42 | 28 | 240 / 0.36 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_fall | 32 | -0.71 | -2.57 | 36 | 240 / 0.36 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | A->Y | fall_transition | 32 | -0.27 | -0.67 | 13 | 240 / 0.36 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_rise | 32 | -0.58 | -1.33 | 27 | 120 / 0.36 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | B->Y | rise_transition | 32 | -0.84 | -1.49 | 30 | 240 / 0.36 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_fall | 32 | -0.69 | -2.30 | 35 | 240 / 0.36 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | B->Y | fall_transition | 32 | -0.55 | -1.18 | 24 | 240 / 0.36 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_rise | 32 | -0.91 | -0.97 | 19 | 240 / 0.72 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | rise_transition | 32 | -0.17 | -0.49 | 9 | 15 / 2.16 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_fall | 32 | -0.91 | -0.98 | 20 | 240 / 0.72 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | fall_transition | 32 | -0.24 | -0.72 | 12 | 5 / 2.16 | PASS |
| tt_0p70v_pbti44 | INVx1_ASAP7_75t_R | A->Y | cell_rise | 32 | -0.68 | -2.14 | 34 | 240 / 0.72 | PASS |
| tt_0p70v_pbti44 | INVx1_ASAP7_75t_R | A->Y | rise_transition | 32 | -0.69 | -1.46 | 29 | 240 / 0.72 | PASS |
| tt_0p70v_pbti44 | INVx1_ASAP7_75t_R | A->Y | cell_fall | 32 | -0.61 | -1.30 | 26 | 240 / 0.72 | PASS |
| tt_0p70v_pbti44 | INVx1_ASAP7_75t_R | A->Y | fall_transition | 32 | -0.48 | -1.19 | 24 | 240 / 0.72 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_rise | 32 | -0.92 | -1.80 | 36 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | A->Y | rise_transition | 32 | -0.87 | -1.50 | 30 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_fall | 32 | -0.73 | -1.55 | 31 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | A->Y | fall_transition | 32 | -0.24 | -0.62 | 12 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_rise | 32 | -0.82 | -1.78 | 36 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | B->Y | rise_transition | 32 | -0.82 | -1.46 | 29 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_fall | 32 | -0.70 | -1.42 | 28 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | B->Y | fall_transition | 32 | -0.48 | -1.03 | 21 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_rise | 32 | -0.91 | -0.84 | 17 | 240 / 0.72 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | rise_transition | 32 | -0.15 | -0.47 | 8 | 15 / 2.16 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_fall | 32 | -0.89 | -0.81 | 16 | 240 / 0.72 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | fall_transition | 32 | -0.24 | -0.69 | 12 | 5 / 2.16 | PASS |
| tt_0p70v_both44 | INVx1_ASAP7_75t_R | A->Y | cell_rise | 32 | -0.84 | -1.73 | 35 | 240 / 0.72 | PASS |
| tt_0p70v_both44 | INVx1_ASAP7_75t_R | A->Y | rise_transition | 32 | -0.76 | -1.51 | 30 | 240 / 0.72 | PASS |
| tt_0p70v_both44 | INVx1_ASAP7_75t_R | A->Y | cell_fall | 32 | -0.72 | -1.57 | 31 | 240 / 0.72 | PASS |
| tt_0p70v_both44 | INVx1_ASAP7_75t_R | A->Y | fall_transition | 32 | -0.53 | -1.26 | 25 | 240 / 0.72 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_rise | 32 | -1.06 | -1.56 | 31 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | rise_transition | 32 | -0.79 | -1.31 | 26 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_fall | 32 | -0.83 | -1.79 | 36 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | fall_transition | 32 | -0.41 | -0.61 | 12 | 320 / 1.08 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_rise | 32 | -0.99 | -1.56 | 31 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | rise_transition | 32 | -0.78 | -1.32 | 26 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_fall | 32 | -0.80 | -1.67 | 33 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | fall_transition | 32 | -0.52 | -1.09 | 22 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_rise | 32 | -0.99 | -0.87 | 17 | 240 / 0.72 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | rise_transition | 32 | -0.16 | -0.45 | 8 | 5 / 2.16 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_fall | 32 | -0.98 | -0.85 | 17 | 240 / 0.72 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | fall_transition | 32 | -0.25 | -0.68 | 12 | 5 / 2.16 | PASS |
| tt_0p50v_both44 | INVx1_ASAP7_75t_R | A->Y | cell_rise | 32 | -1.33 | -1.23 | 25 | 240 / 0.72 | PASS |
| tt_0p50v_both44 | INVx1_ASAP7_75t_R | A->Y | rise_transition | 32 | +0.63 | +1.78 | 32 | 120 / 0.72 | PASS |
| tt_0p50v_both44 | INVx1_ASAP7_75t_R | A->Y | cell_fall | 32 | -1.14 | -1.07 | 21 | 240 / 0.72 | PASS |
| tt_0p50v_both44 | INVx1_ASAP7_75t_R | A->Y | fall_transition | 32 | +0.40 | +2.04 | 20 | 60 / 0.72 | PASS |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_rise | 32 | -1.50 | -1.16 | 23 | 240 / 0.36 | PASS |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | rise_transition | 32 | +0.75 | +1.55 | 31 | 120 / 0.36 | PASS |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_fall | 32 | -0.99 | -0.88 | 18 | 240 / 0.36 | PASS |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | fall_transition | 32 | +0.55 | +1.63 | 27 | 120 / 0.36 | PASS |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_rise | 32 | -1.48 | -1.17 | 23 | 240 / 0.36 | PASS |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | rise_transition | 32 | +0.76 | +1.65 | 33 | 120 / 0.36 | PASS |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_fall | 32 | -1.22 | -1.09 | 22 | 240 / 0.36 | PASS |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | fall_transition | 32 | +0.65 | +1.76 | 33 | 120 / 0.36 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_rise | 32 | -1.04 | -0.40 | 8 | 240 / 0.72 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | rise_transition | 32 | -0.35 | -0.59 | 12 | 320 / 1.08 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_fall | 32 | -1.13 | -0.60 | 12 | 5 / 2.16 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | fall_transition | 32 | -0.84 | -1.23 | 25 | 5 / 1.08 | PASS |

Derate playback against the same direct runs:

| corner | cell | pin | table | points | worst abs ps | table - direct ps | at slews ps | runs per point | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising rise_constraint | 32 | 0.70 | -0.70 | 240 / 5 | 3.7 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising fall_constraint | 32 | 1.00 | +1.00 | 5 / 240 | 3.5 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising rise_constraint | 32 | 0.56 | +0.56 | 240 / 5 | 4.3 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising fall_constraint | 32 | 1.24 | -1.24 | 320 / 240 | 3.6 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width rise_constraint | 10 | 0.38 | +0.38 | 30 | 7.0 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width fall_constraint | 10 | 0.19 | +0.19 | 15 | 5.9 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising rise_constraint | 32 | 0.66 | -0.66 | 240 / 5 | 3.5 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising fall_constraint | 32 | 1.00 | +1.00 | 5 / 240 | 3.4 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising rise_constraint | 32 | 0.54 | +0.54 | 240 / 5 | 4.0 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising fall_constraint | 32 | 1.19 | -1.19 | 320 / 240 | 3.5 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width rise_constraint | 9 | 0.68 | +0.68 | 55 | 7.9 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width fall_constraint | 9 | 0.26 | +0.26 | 15 | 6.6 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising rise_constraint | 32 | 0.81 | -0.81 | 240 / 5 | 3.5 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising fall_constraint | 32 | 1.19 | +1.19 | 5 / 240 | 3.5 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising rise_constraint | 32 | 0.78 | +0.78 | 240 / 5 | 4.2 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising fall_constraint | 32 | 1.19 | -1.19 | 320 / 240 | 3.6 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width rise_constraint | 10 | 0.50 | +0.50 | 30 | 7.8 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width fall_constraint | 10 | 0.31 | +0.31 | 30 | 5.9 | PASS |

Derate playback against the same direct runs:

| corner | cell | arc | table | points | worst table - direct ps | % of direct | % of bound | at slew ps / load fF | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_nbti44 | INVx1_ASAP7_75t_R | A->Y | cell_rise | 32 | -0.99 | -1.95 | 39 | 240 / 0.72 | PASS |
| tt_0p70v_nbti44 | INVx1_ASAP7_75t_R | A->Y | rise_transition | 32 | -0.78 | -1.66 | 33 | 240 / 0.72 | PASS |
| tt_0p70v_nbti44 | INVx1_ASAP7_75t_R | A->Y | cell_fall | 32 | -1.03 | -1.86 | 37 | 320 / 2.16 | PASS |
| tt_0p70v_nbti44 | INVx1_ASAP7_75t_R | A->Y | fall_transition | 32 | -0.59 | -1.46 | 29 | 240 / 0.72 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_rise | 32 | -0.83 | -1.76 | 35 | 120 / 0.36 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | A->Y | rise_transition | 32 | -0.98 | -1.68 | 34 | 240 / 0.36 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_fall | 32 | -0.85 | -1.67 | 33 | 320 / 1.08 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | A->Y | fall_transition | 32 | -0.27 | -0.69 | 14 | 240 / 0.36 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_rise | 32 | -0.77 | -1.77 | 35 | 120 / 0.36 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | B->Y | rise_transition | 32 | -0.97 | -1.72 | 34 | 240 / 0.36 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_fall | 32 | -1.02 | -1.77 | 35 | 320 / 1.08 | PASS |
| tt_0p70v_nbti44 | NAND2xp33_ASAP7_75t_R | B->Y | fall_transition | 32 | -0.59 | -1.26 | 25 | 240 / 0.36 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_rise | 32 | -0.79 | -0.84 | 17 | 240 / 0.72 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | rise_transition | 32 | -0.21 | -0.60 | 11 | 15 / 2.16 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_fall | 32 | -0.79 | -0.85 | 17 | 240 / 0.72 | PASS |
| tt_0p70v_nbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | fall_transition | 32 | -0.19 | -0.58 | 10 | 5 / 2.16 | PASS |
| tt_0p70v_pbti44 | INVx1_ASAP7_75t_R | A->Y | cell_rise | 32 | -1.20 | -1.94 | 39 | 320 / 2.16 | PASS |
| tt_0p70v_pbti44 | INVx1_ASAP7_75t_R | A->Y | rise_transition | 32 | -0.79 | -1.67 | 33 | 240 / 0.72 | PASS |
| tt_0p70v_pbti44 | INVx1_ASAP7_75t_R | A->Y | cell_fall | 32 | -0.98 | -2.06 | 41 | 240 / 0.72 | PASS |
| tt_0p70v_pbti44 | INVx1_ASAP7_75t_R | A->Y | fall_transition | 32 | -0.52 | -1.29 | 26 | 240 / 0.72 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_rise | 32 | -0.55 | -1.47 | 28 | 120 / 0.36 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | A->Y | rise_transition | 32 | -1.02 | -1.76 | 35 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_fall | 32 | -1.09 | -2.32 | 46 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | A->Y | fall_transition | 32 | -0.44 | -0.66 | 13 | 320 / 1.08 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_rise | 32 | -1.69 | -1.51 | 30 | 320 / 2.16 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | B->Y | rise_transition | 32 | -0.95 | -1.69 | 34 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_fall | 32 | -1.06 | -2.14 | 43 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | NAND2xp33_ASAP7_75t_R | B->Y | fall_transition | 32 | -0.51 | -1.09 | 22 | 240 / 0.36 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_rise | 32 | -1.25 | -1.15 | 23 | 240 / 0.72 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | rise_transition | 32 | +0.26 | +0.30 | 6 | 60 / 8.64 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_fall | 32 | -1.22 | -1.10 | 22 | 240 / 0.72 | PASS |
| tt_0p70v_pbti44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | fall_transition | 32 | -0.25 | -0.72 | 12 | 5 / 2.16 | PASS |
| tt_0p70v_both44 | INVx1_ASAP7_75t_R | A->Y | cell_rise | 32 | -0.98 | -2.03 | 41 | 240 / 0.72 | PASS |
| tt_0p70v_both44 | INVx1_ASAP7_75t_R | A->Y | rise_transition | 32 | -1.01 | -2.02 | 40 | 240 / 0.72 | PASS |
| tt_0p70v_both44 | INVx1_ASAP7_75t_R | A->Y | cell_fall | 32 | -0.96 | -2.11 | 42 | 240 / 0.72 | PASS |
| tt_0p70v_both44 | INVx1_ASAP7_75t_R | A->Y | fall_transition | 32 | -0.68 | -1.62 | 32 | 240 / 0.72 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_rise | 32 | -1.23 | -1.80 | 36 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | rise_transition | 32 | -1.13 | -1.86 | 37 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_fall | 32 | -1.15 | -2.47 | 49 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | fall_transition | 32 | -0.45 | -0.67 | 13 | 320 / 1.08 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_rise | 32 | -0.78 | -1.80 | 36 | 120 / 0.36 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | rise_transition | 32 | -1.09 | -1.85 | 37 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_fall | 32 | -1.07 | -2.23 | 45 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | fall_transition | 32 | -0.63 | -1.33 | 27 | 240 / 0.36 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_rise | 32 | -1.23 | -1.08 | 22 | 240 / 0.72 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | rise_transition | 32 | -0.16 | -0.44 | 8 | 5 / 2.16 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_fall | 32 | -1.21 | -1.05 | 21 | 240 / 0.72 | PASS |
| tt_0p70v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | fall_transition | 32 | -0.22 | -0.84 | 11 | 320 / 1.08 | PASS |

| supply V | mode | cell | arc | table | worst error at 20 mV | Vth_eff least / median / greatest V | flat or falling entries | result |
|---|---|---|---|---|---|---|---|---|
| 0.70 | both | INVx1_ASAP7_75t_R | A->Y | cell_rise | -0.35 % at 80 / 1.44 (predicted 30.84 ps, written 30.95 ps) | -0.030 / 0.046 / 0.410 | 0 | PASS |
| 0.70 | both | INVx1_ASAP7_75t_R | A->Y | cell_fall | -0.98 % at 320 / 0.72 (predicted 42.22 ps, written 42.64 ps) | -0.024 / 0.019 / 0.461 | 0 | PASS |
| 0.70 | both | NAND2xp33_ASAP7_75t_R | A->Y | cell_rise | +0.27 % at 320 / 0.36 (predicted 69.89 ps, written 69.70 ps) | -0.046 / 0.040 / 0.310 | 0 | PASS |
| 0.70 | both | NAND2xp33_ASAP7_75t_R | A->Y | cell_fall | -2.64 % at 320 / 0.36 (predicted 39.66 ps, written 40.73 ps) | 0.041 / 0.142 / 0.508 | 0 | PASS |
| 0.70 | both | NAND2xp33_ASAP7_75t_R | B->Y | cell_rise | +0.33 % at 320 / 0.36 (predicted 63.60 ps, written 63.39 ps) | -0.024 / 0.047 / 0.335 | 0 | PASS |
| 0.70 | both | NAND2xp33_ASAP7_75t_R | B->Y | cell_fall | -1.47 % at 320 / 0.36 (predicted 42.87 ps, written 43.51 ps) | 0.048 / 0.117 / 0.475 | 0 | PASS |

| corner | setup slack ps: derated / aged | hold slack ps: derated / aged | pessimism ps: setup / hold | result |
|---|---|---|---|---|
| tt_0p70v_nbti44 | 308.95 / 338.48 | 86.62 / 102.90 | +29.53 / +16.28 | PASS |
| tt_0p70v_pbti44 | 298.11 / 338.71 | 65.10 / 99.93 | +40.60 / +34.83 | PASS |
| tt_0p70v_both44 | 287.21 / 324.58 | 68.45 / 113.10 | +37.37 / +44.65 | PASS |

Not made: derate playback and derate script at tt_0p50v_both44: its fresh corner tt_0p50v_fresh is not among the corners

verify: 741 constraint points, worst +1.41 ps; 2048 delay and slew points, worst -0.92 ps (-1.8 %); 1978 playback points, worst -1.15 ps (-2.5 %); 6 Eq. 3 tables, worst -2.64 %; 3 derate script corners, least pessimism +16.28 ps, PASS
