# Budget

Figures below come from two runs. The release build is `make release-characterise JOBS=7` on a clean worktree of commit e954b09, pinned to seven of the machine's eight cores and started with an empty cache. It built INVx1, NAND2xp33 and DFFHQNx1 at all 30 corners. The CI sample figures come from `.ci/run` on a clean clone, pinned to two cores with HOME empty, as the section on CI names. Seconds are the wall time of one simulation in a worker, including loading the deck and `reset`, while every worker had a core of its own. The tables are what `figard budget --build build` printed after each run.

## Release build

The characterisation ended after 29.6 min with every corner written. The process time of the command and its workers was 3.40 core-hours (12,090 s user and 137 s system), of which the 33,352 simulations logged 3.35 core-hours. DFFHQNx1 took 3.21 core-hours (11,561 s) of that, INVx1 and NAND2xp33 the rest.

A point is one table entry. Its trials leave out the settled capture that each point needs, which the setup and hold tables of the same point share through the cache, and, for pulse width, count the single trial of the narrower data value.

| constraint | supply V | cold | fresh, from 0.70 V | aged, from earlier shifts |
|---|---|---|---|---|
| setup_rising | 0.70 | 4.01 | | 2.75 |
| setup_rising | 0.60 | | 3.09 | 2.73 |
| setup_rising | 0.50 | | 4.18 | 2.85 |
| hold_rising | 0.70 | 3.92 | | 2.82 |
| hold_rising | 0.60 | | 3.42 | 2.73 |
| hold_rising | 0.50 | | 4.30 | 2.77 |
| min_pulse_width | 0.70 | 4.15 | | 4.12 |
| min_pulse_width | 0.60 | | 6.66 | 4.81 |
| min_pulse_width | 0.50 | | 8.29 | 6.11 |
| all | | 3.99 (230 points) | 4.32 (462 points) | 3.13 (6,248 points) |

Trials a point of DFFHQNx1. The pulse-width tables have more points than the kit's seven slews because they are refined where the width bends.

| bench of DFFHQNx1 | supply V | fresh: runs, s a run | aged: runs, s a run | core s |
|---|---|---|---|---|
| setup constraint | 0.70 | 414, 0.334 | 2,564, 0.416 | 1,204.9 |
| setup constraint | 0.60 | 319, 0.354 | 2,545, 0.313 | 909.2 |
| setup constraint | 0.50 | 425, 0.433 | 2,648, 0.438 | 1,342.9 |
| hold constraint | 0.70 | 406, 0.335 | 2,624, 0.305 | 937.0 |
| hold constraint | 0.60 | 351, 0.352 | 2,551, 0.294 | 872.3 |
| hold constraint | 0.50 | 436, 0.436 | 2,577, 0.450 | 1,348.9 |
| pulse width | 0.70 | 212, 0.391 | 1,849, 0.313 | 661.2 |
| pulse width | 0.60 | 280, 0.357 | 2,048, 0.354 | 825.7 |
| pulse width | 0.50 | 392, 0.512 | 2,929, 0.550 | 1,811.2 |
| clock to output | 0.70 | 49, 0.719 | 441, 0.858 | 413.6 |
| clock to output | 0.60 | 49, 0.836 | 441, 0.690 | 345.4 |
| clock to output | 0.50 | 49, 1.147 | 441, 1.231 | 599.1 |
| start history, leakage and pin capacitance | all | 68, 0.51 | 543, 0.47 | 289.6 |

INVx1 and NAND2xp33 took 1,470 and 3,901 delay runs at 0.04 to 0.14 s a run, and 503.4 core-seconds together with their leakage and pin capacitance.

The leakage benches then moved to `gmin` = 1e-15 S (commit 5713a9d), and `make release-characterise` at commit 40ac36f redid only their runs from the cache in 64 s. `reports/release.md` names that step.

## Before the slope-based first step

A first release build of commit 3efffc6, on six cores, predicted across corners but took plain first steps (half the change between the two previous shifts, or a tenth of the predicted change across supplies) and closed with secant steps only. It took 41.3 min and 4.08 core-hours of process time for the same cells and corners, with 39,650 simulations.

| search | points | trials a point, commit 3efffc6 | trials a point, commit e954b09 |
|---|---|---|---|
| cold | 230 | 4.68 | 3.99 |
| fresh, from 0.70 V | 460 and 462 | 6.28 | 4.32 |
| aged, from earlier shifts | 6,242 and 6,248 | 3.97 | 3.13 |

The traces of that build showed two causes. Across supplies, the 0.70 V answer scaled by the settled clock-to-output was off by 5 to 10 ps where setup turns negative at large clock slews. Near the answer, a plain first step of 0.5 to 0.7 ps left a bracket that needed two more trials after the secant estimate had found the answer. A fresh corner now keeps the plane of its own neighbours and takes only the bend of the 0.70 V table, and a search whose slope is known steps from the first trial's excess to just past the answer.

## CI sample

`.ci/run` on a clean clone of commit f74c0de, pinned to two cores with HOME empty and starting with no cache, ended in SIGNOFF PASS after 20 min 34 s. The unit and simulation tests took 5 min 56 s of that (848 tests). The sample is searched cold at both of its corners, because the corners that `tt_0p50v_both44` predicts from are not in it. The simulations below include `figard verify` and the shift proof, not the simulation tests, which run in folders of their own.

| bench of DFFHQNx1 | supply V | runs | s a run | core s |
|---|---|---|---|---|
| setup constraint | 0.70 | 651 | 0.251 | 163.5 |
| setup constraint | 0.50 | 651 | 0.380 | 247.6 |
| hold constraint | 0.70 | 667 | 0.257 | 171.2 |
| hold constraint | 0.50 | 627 | 0.385 | 241.3 |
| pulse width | 0.70 | 326 | 0.286 | 93.2 |
| pulse width | 0.50 | 662 | 0.556 | 367.9 |
| clock to output | 0.70 | 49 | 0.794 | 38.9 |
| clock to output | 0.50 | 81 | 1.363 | 110.4 |

All 4,292 simulations took 1,504 core-seconds, at 0.350 s a run. The characterisation searched 470 points cold at 4.18 trials a point (setup 4.01 and 4.11, hold 3.92 and 3.79, pulse width 4.15 and 6.18 at 0.70 and 0.50 V). The clean clone of commit 1479426, before the slope-based first step, took 24 min 44 s and 5.02 trials a point.

## Against the targets

- Trials a point: 3.99 cold against at most 8, and 4.32 for the fresh corners predicted from 0.70 V against at most 5, are met. The aged points take 3.13 against at most 3. Setup and hold meet it (2.73 to 2.85) and pulse width does not (4.12 to 6.11), so the row `release1:speed:aged-pulse` stands with these figures.
- DFFHQNx1 at all 30 corners took 3.21 core-hours of simulation against 3, so the row `release1:speed:dffhqnx1` stands.
- A setup trial took 0.44 s at the aged 0.50 V corners against 0.45 s, and 0.42 s at the aged 0.70 V corners against 0.35 s. The row `release1:speed:trial` stands with these figures.
- On eight cores the characterisation of the three cells at 30 corners takes about 26 min (3.40 core-hours), and on two about 1 h 45 min. `reports/release.md` adds verify and signoff.
