# Constraint tables at unseen points

`figard verify` searched every setup, hold and pulse-width table of the CI sample directly at its fixed unseen points and compared each answer with the bilinear (or, for pulse width, linear) value of the written Liberty table. The output below is from `make verify` inside `.ci/run` on a clean clone of commit 9689b3a, pinned to two cores, the same run that `reports/budget.md` names. The bound is 3 ps at every point. The difference is the table less the direct search, and the slews are those of the constrained pin and, for setup and hold, of the clock.

| corner | cell | pin | table | points | worst abs ps | table - direct ps | at slews ps | runs per point | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D | setup_rising rise_constraint | 32 | 0.58 | +0.58 | 320 / 240 | 4.1 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D | setup_rising fall_constraint | 32 | 0.90 | +0.90 | 320 / 240 | 3.6 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D | hold_rising rise_constraint | 32 | 0.41 | +0.41 | 240 / 5 | 4.8 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | D | hold_rising fall_constraint | 32 | 1.12 | -1.12 | 320 / 240 | 3.7 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width rise_constraint | 10 | 0.88 | +0.88 | 42.5 | 6.5 | PASS |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width fall_constraint | 9 | 0.26 | +0.26 | 15 | 6.6 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising rise_constraint | 32 | 1.33 | -1.33 | 240 / 320 | 3.4 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D | setup_rising fall_constraint | 32 | 1.34 | +1.34 | 320 / 240 | 3.5 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising rise_constraint | 32 | 1.24 | +1.24 | 240 / 320 | 3.7 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | D | hold_rising fall_constraint | 32 | 1.34 | +1.34 | 60 / 60 | 3.5 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width rise_constraint | 12 | 0.50 | +0.50 | 70 | 14.7 | PASS |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK | min_pulse_width fall_constraint | 11 | 1.21 | +1.21 | 210 | 10.4 | PASS |

verify: 298 points, worst +1.34 ps, PASS

The pulse-width rows count two searches a point, one for each data value. On the kit's seven slews alone, before the pulse-width tables were refined, the same check in the run of commit 4c9650b missed at 0.50 V and 44 mV by up to 7.9 ps (high pulse at 120, 240 and 280 ps, low pulse at 240 and 280 ps), where the width bends towards its floor at the slew itself.
