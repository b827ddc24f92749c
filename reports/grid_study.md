# Grid study of the CI sample

We measured the centre of every grid cell (both axes halfway between index points) of each delay and slew table of INVx1, NAND2xp33 and DFFHQNx1 at `tt_0p70v_fresh` and `tt_0p50v_both44`, and compared it with the bilinear value of the table written on the kit's 7x7 grid. The run was `figard grid-study --jobs 8` at commit 76c37a7, which characterised the sample afresh (484 runs) and then simulated the 288 centres of the 8 arcs in 334 runs (a run that did not settle in its window was repeated with a longer one).

The error is the table's bilinear value less the simulated one. A cell is counted as past half the bound where the error exceeds 2 % of the simulated value or 0.8 ps, whichever is larger.

| corner | cell | arc | table | worst centre error % | ps | at slew ps | at load fF | cells past half bound |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_fresh | INVx1_ASAP7_75t_R | A->Y | cell_rise | -2.99 | -2.35 | 240 | 4.32 | 6 |
| tt_0p70v_fresh | INVx1_ASAP7_75t_R | A->Y | rise_transition | -2.43 | -1.61 | 240 | 2.16 | 4 |
| tt_0p70v_fresh | INVx1_ASAP7_75t_R | A->Y | cell_fall | -2.95 | -2.08 | 240 | 4.32 | 8 |
| tt_0p70v_fresh | INVx1_ASAP7_75t_R | A->Y | fall_transition | -2.08 | -0.42 | 60 | 1.08 | 2 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | A->Y | cell_rise | -2.53 | -2.54 | 240 | 2.16 | 4 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | A->Y | rise_transition | -2.25 | -1.80 | 240 | 1.08 | 2 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | A->Y | cell_fall | -2.95 | -1.39 | 240 | 1.08 | 5 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | A->Y | fall_transition | -1.13 | -0.63 | 240 | 1.08 | 0 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | B->Y | cell_rise | -2.66 | -2.61 | 240 | 2.16 | 6 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | B->Y | rise_transition | -2.35 | -1.84 | 240 | 1.08 | 3 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | B->Y | cell_fall | -3.01 | -2.28 | 240 | 2.16 | 6 |
| tt_0p70v_fresh | NAND2xp33_ASAP7_75t_R | B->Y | fall_transition | -1.71 | -1.11 | 240 | 1.08 | 0 |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_rise | -1.01 | -0.93 | 240 | 1.08 | 0 |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN | rise_transition | -0.55 | -0.12 | 120 | 1.08 | 0 |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_fall | -1.08 | -1.20 | 240 | 4.32 | 0 |
| tt_0p70v_fresh | DFFHQNx1_ASAP7_75t_R | CLK->QN | fall_transition | -0.97 | -0.22 | 60 | 1.08 | 0 |
| tt_0p50v_both44 | INVx1_ASAP7_75t_R | A->Y | cell_rise | -1.87 | -2.20 | 240 | 1.08 | 0 |
| tt_0p50v_both44 | INVx1_ASAP7_75t_R | A->Y | rise_transition | +2.12 | +0.88 | 120 | 1.08 | 1 |
| tt_0p50v_both44 | INVx1_ASAP7_75t_R | A->Y | cell_fall | -1.72 | -2.26 | 240 | 2.16 | 0 |
| tt_0p50v_both44 | INVx1_ASAP7_75t_R | A->Y | fall_transition | +2.12 | +2.00 | 240 | 4.32 | 2 |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_rise | -1.41 | -1.95 | 240 | 0.54 | 0 |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | rise_transition | +1.77 | +1.93 | 240 | 1.08 | 0 |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | cell_fall | -1.13 | -1.35 | 240 | 0.54 | 0 |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | A->Y | fall_transition | +1.46 | +1.14 | 240 | 1.08 | 0 |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_rise | -1.58 | -2.15 | 240 | 0.54 | 0 |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | rise_transition | +1.95 | +2.06 | 240 | 1.08 | 0 |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | cell_fall | -1.58 | -1.92 | 240 | 0.54 | 0 |
| tt_0p50v_both44 | NAND2xp33_ASAP7_75t_R | B->Y | fall_transition | +1.92 | +0.86 | 120 | 0.54 | 0 |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_rise | -0.59 | -1.70 | 240 | 2.16 | 0 |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | rise_transition | -0.59 | -0.36 | 120 | 1.08 | 0 |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | cell_fall | -0.76 | -2.24 | 240 | 2.16 | 0 |
| tt_0p50v_both44 | DFFHQNx1_ASAP7_75t_R | CLK->QN | fall_transition | -1.21 | -0.83 | 30 | 1.08 | 0 |

## Findings

- The worst centre error is 3.0 % (NAND2xp33 B->Y cell_fall at 0.70 V, 240 ps slew and 2.16 fF), inside the 5 % or 2 ps bound that signoff holds between points.
- At 0.70 V, INVx1 and NAND2xp33 exceed half the bound in 2 to 8 of their 36 cells, nearly all in the last slew interval (160 to 320 ps) at the smallest loads. The plan adds a point to each such interval. That refinement is not built yet and stands on `signoff/pending` as `release1:grid`.
- DFFHQNx1 stays within 1.2 % everywhere. An earlier bench let the clock fall while the output of a heavy load was still moving, which gave 3.6 % at 0.50 V. The clock is now held active until the output has settled, so the falling edge is outside the measurement.
