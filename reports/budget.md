# Budget

Figures below come from two runs. The release build is `make release-characterise JOBS=7` on a clean worktree of commit 85def54, pinned to seven of the machine's eight cores and started with an empty cache. It built INVx1, NAND2xp33 and DFFHQNx1 at all 30 corners. The CI sample figures come from `.ci/run` on a clean clone, pinned to two cores with HOME empty, as the section on CI names. Seconds are the wall time of one simulation in a worker, including loading the deck and `reset`, while every worker had a core of its own. The tables are what `figard budget --build build` printed after each run.

## Release build

The characterisation ended after 29.4 min with every corner written. The process time of the command and its workers was 3.41 core-hours (12,155 s user and 136 s system), of which the 32,608 simulations logged 3.33 core-hours. DFFHQNx1 took 3.18 core-hours (11,460 s) of that, INVx1 and NAND2xp33 the rest.

A point is one table entry. Its trials leave out the settled capture that each point needs, which the setup and hold tables of the same point share through the cache. For pulse width they count the single trial of the narrower data value, and every searched slew is a point, also a midpoint that the refinement then did not keep.

| constraint | supply V | cold | fresh, from 0.70 V | aged, from earlier shifts |
|---|---|---|---|---|
| setup_rising | 0.70 | 4.01 | | 2.75 |
| setup_rising | 0.60 | | 3.09 | 2.73 |
| setup_rising | 0.50 | | 4.18 | 2.85 |
| hold_rising | 0.70 | 3.92 | | 2.82 |
| hold_rising | 0.60 | | 3.42 | 2.73 |
| hold_rising | 0.50 | | 4.30 | 2.77 |
| min_pulse_width | 0.70 | 4.15 | | 3.50 |
| min_pulse_width | 0.60 | | 5.91 | 4.10 |
| min_pulse_width | 0.50 | | 7.82 | 5.23 |
| all | | 3.99 (230 points) | 4.24 (464 points) | 3.01 (6,246 points) |

Trials a point of DFFHQNx1.

| bench of DFFHQNx1 | supply V | fresh: runs, s a run | aged: runs, s a run | core s |
|---|---|---|---|---|
| setup constraint | 0.70 | 416, 0.318 | 2,564, 0.431 | 1,238.3 |
| setup constraint | 0.60 | 319, 0.293 | 2,545, 0.316 | 898.1 |
| setup constraint | 0.50 | 428, 0.407 | 2,645, 0.406 | 1,247.1 |
| hold constraint | 0.70 | 406, 0.329 | 2,625, 0.331 | 1,001.3 |
| hold constraint | 0.60 | 351, 0.276 | 2,552, 0.291 | 839.5 |
| hold constraint | 0.50 | 436, 0.397 | 2,577, 0.414 | 1,240.8 |
| pulse width | 0.70 | 212, 0.342 | 1,662, 0.361 | 673.2 |
| pulse width | 0.60 | 272, 0.353 | 1,839, 0.382 | 798.3 |
| pulse width | 0.50 | 374, 0.435 | 2,601, 0.616 | 1,766.0 |
| clock to output | 0.70 | 49, 0.585 | 441, 0.657 | 318.2 |
| clock to output | 0.60 | 49, 0.900 | 441, 0.971 | 472.5 |
| clock to output | 0.50 | 49, 1.331 | 441, 1.429 | 695.3 |
| start history, leakage and pin capacitance | all | 67, 0.48 | 546, 0.44 | 271.7 |

INVx1 and NAND2xp33 took 1,470 and 3,901 delay runs at 0.03 to 0.15 s a run, and 539.2 core-seconds together with their leakage and pin capacitance.

## Earlier release builds

Two earlier builds of the same cells and corners, each from an empty cache, show what the search changes bought.

| build | what it searched with | wall, cores | process core-hours | trials a point: cold, fresh from 0.70 V, aged |
|---|---|---|---|---|
| commit 3efffc6 | predictions across corners, plain first steps (half the change between shifts, a tenth of the change across supplies), secant closing | 41.3 min, 6 | 4.08 | 4.68, 6.28, 3.97 |
| commit e954b09 | first step from the excess and a known slope, closing trial near an end, fresh supplies from their own plane plus the 0.70 V bend | 29.6 min, 7 | 3.40 | 3.99, 4.32, 3.13 |
| commit 85def54 | also the pulse-width data value worse at the earlier corner searched first, and an aged first step sized by the neighbour's miss | 29.4 min, 7 | 3.41 | 3.99, 4.24, 3.01 |

Single tables searched again with traces, from the answers of the first two builds, showed where the trials went. Across supplies, the 0.70 V answer scaled by the settled clock-to-output was off by 5 to 10 ps where setup turns negative at large clock slews. Near the answer, a plain first step of 0.5 to 0.7 ps left a bracket that needed two more trials after the secant estimate had found the answer. Pulse-width trials either capture at the settled delay or not at all, so their excess gives no slope and their searches close by bisection, and each job began with the data value 0, which at 0.50 V and 44 mV needed the narrower pulse. The aged pulse-width points of DFFHQNx1 fell from 4.12 to 6.11 trials in the second build to 3.50 to 5.23 in the third. The build of commit e954b09 also wrote leakage at ngspice's default `gmin`, which signoff then refuted (`doc/design_review.rst`, G1).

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

- Trials a point: 3.99 cold against at most 8, and 4.24 for the fresh corners predicted from 0.70 V against at most 5, are met. The aged points take 3.01 against at most 3. Setup and hold meet it (2.73 to 2.85) and pulse width does not (3.50 to 5.23), so the row `release1:speed:aged-pulse` stands with these figures.
- DFFHQNx1 at all 30 corners took 3.18 core-hours of simulation against 3, so the row `release1:speed:dffhqnx1` stands.
- A setup trial took 0.41 s at the aged 0.50 V corners against 0.45 s, and 0.43 s at the aged 0.70 V corners against 0.35 s (0.32 s fresh). The row `release1:speed:trial` stands with these figures.
- On eight cores the characterisation of the three cells at 30 corners takes about 26 min (3.41 core-hours), and on two about 1 h 45 min. `reports/release.md` adds verify and signoff.
