# Unseen points of the CI sample

`figard verify` searched every setup, hold and pulse-width table of the CI sample directly at its fixed unseen points and compared each answer with the bilinear (for pulse width, linear) value of the written Liberty table, against 3 ps. At the sample's aged corner it also simulated every delay and slew table at the same points and compared them with the bilinear value, against 5 % of the simulated value or 2 ps, whichever is larger. The output below is from `make verify` inside `.ci/run` on a clean clone of commit f74c0de, pinned to two cores with HOME empty, the run that `reports/budget.md` names for CI. The difference is the table less the direct run. Slews are those of the constrained pin and, for setup and hold, of the clock. The release run at all 30 corners is summarised in `reports/release.md`.

| corner | cell | pin | table | points | worst abs ps | table - direct ps | at slews ps | runs per point | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D | setup_rising rise_constraint | 32 | 0.61 | +0.61 | 320 / 240 | 3.7 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D | setup_rising fall_constraint | 32 | 0.81 | +0.81 | 5 / 240 | 3.4 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D | hold_rising rise_constraint | 32 | 0.37 | -0.37 | 320 / 240 | 4.3 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D | hold_rising fall_constraint | 32 | 1.19 | -1.19 | 320 / 240 | 3.6 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width rise_constraint | 10 | 0.88 | +0.88 | 42.5 | 6.5 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width fall_constraint | 9 | 0.19 | +0.19 | 15 | 6.2 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising rise_constraint | 32 | 1.30 | -1.30 | 240 / 320 | 3.4 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising fall_constraint | 32 | 1.39 | +1.39 | 320 / 240 | 3.3 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising rise_constraint | 32 | 1.22 | +1.22 | 240 / 320 | 3.6 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising fall_constraint | 32 | 1.41 | +1.41 | 60 / 60 | 3.4 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width rise_constraint | 12 | 0.50 | +0.50 | 70 | 14.4 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width fall_constraint | 12 | 1.19 | +1.19 | 210 | 10.0 | PASS |

| corner | cell | arc | table | points | worst table - direct ps | % of direct | % of bound | at slew ps / load fF | result |
|---|---|---|---|---|---|---|---|---|---|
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

verify: 299 constraint points, worst +1.41 ps; 512 delay and slew points, worst +0.76 ps (+1.7 %), PASS
