# Budget

Figures below come from four runs. The release build tables are from `make release-characterise JOBS=7` on a clean worktree of commit 85def54, pinned to seven of the machine's eight cores and started with an empty cache. It built INVx1, NAND2xp33 and DFFHQNx1 at all 30 corners. The release of the derate issue was built again from an empty cache at commit 307dee8 (section Release of the derate issue). The release of `reports/release.md` was characterised from an empty cache at commit 0820653, taken through its verify, map and signoff steps at commit 9a59eb1 and resumed at commit 91b72d1 (section Timed path, mapping and SDF in CI). The CI sample figures come from `.ci/run` on a clean clone, pinned to two cores with HOME empty, as each section on CI names, and the section DFFLQNx2 and DHLx1 in CI also names its own runs of the two cells alone. Seconds are the wall time of one simulation in a worker, including loading the deck and `reset`, while every worker had a core of its own. The tables are what `figard budget --build build` printed after each run.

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

## Release of the derate issue

`make release-characterise JOBS=6` and `make release-verify JOBS=6` ran on a clean worktree of commit 307dee8, pinned to six cores and started with an empty cache, while CI pilots ran on the other two. The characterisation took 28.9 min and 2.85 core-hours (10,159 s user and 115 s system) for 32,592 simulations, and verify took 19.7 min and 1.94 core-hours for 23,905. The trials a point that `figard budget` read from the logged points were those of the build of commit 85def54 above (3.99 cold, 4.24 fresh from 0.70 V, 3.01 aged). The per-run seconds of the two builds were not compared.

`make release` at the commit that `reports/release.md` names then resumed from that cache. Its characterisation took 38,539 runs from the cache or the simulator, 961 of them simulated again, in 61 s, and verify 30,205 with 643 simulated, in 63 s. Signoff took 87 s, and the derate step, which reads the written libraries and runs OpenSTA twice for each of the 27 aged corners, 15 s. An earlier resumption at commit f3eb383 also simulated 961 and 643 runs again, so some runs appear not to be stored in the cache. Which runs they are was not looked into.

## CI sample

The derate checks need corners that the first sample (`tt_0p70v_fresh` and `tt_0p50v_both44`) lacked. The playback needs an `nbti`, a `pbti` and a `both` corner with the fresh corner of the same supply, and Eq. 3 needs the fresh, 10, 20 and 44 mV corners of one supply and mode. All of them were put at 0.70 V, where the fresh corner was already in the sample and a run is cheapest.

| run | what it built | characterise | verify |
|---|---|---|---|
| pilot 1, commit 307dee8 | all three cells at `tt_0p70v_fresh`, `nbti44`, `pbti44`, `both10`, `both20` and `both44`, and `tt_0p50v_both44` | 23.9 min | stopped unfinished |
| pilot 2, the tree of this issue before its first commit | the sample below | 18.5 min | 8.4 min |
| `.ci/run`, commit f3eb383 | the sample below | 21.6 min | 10.6 min |

Both pilots ran `figard characterise` and `figard verify` on two cores beside the release build on the other six. With all three cells at the 10 and 20 mV corners, the first pilot's characterisation alone was 5.4 min longer than the second's, so CI would have ended at about 45 minutes. CI therefore builds the 10 and 20 mV `both` corners for INVx1 and NAND2xp33 only (`FIT_SAMPLE_CELLS` and `FIT_SAMPLE_CORNERS` in `figard/corners.py`). Its Eq. 3 check covers their six delay tables, and DFFHQNx1's Eq. 3 check runs in the release (72 tables in `reports/derate.md`). Verify searches and simulates the unseen points at the five sample corners only, so the two Eq. 3 corners are checked at unseen points in the release alone.

`.ci/run` on a clean clone of commit f3eb383, pinned to two cores with HOME empty and starting with no cache, ended in SIGNOFF PASS after 39 min 31 s. It ran while the release was resumed on the other six cores for its first six minutes. The parts, from the times of the files each left:

| part | wall |
|---|---|
| set-up | 0.5 min |
| characterise, sample and Eq. 3 corners | 21.6 min |
| verify, with playback, Eq. 3 and the derate script check | 10.6 min |
| derate and shift proof | 0.2 min |
| unit and simulation tests (990) | 4.4 min |
| signoff, with four planted faults | 2.3 min |

The simulations below include `figard verify` and the shift proof, not the simulation tests, which run in folders of their own.

| bench of DFFHQNx1 | supply V | corner | runs | s a run | core s |
|---|---|---|---|---|---|
| setup constraint | 0.70 | fresh | 651 | 0.248 | 161.2 |
| setup constraint | 0.70 | aged | 2,219 | 0.453 | 1,005.9 |
| setup constraint | 0.50 | aged | 651 | 0.411 | 267.6 |
| hold constraint | 0.70 | fresh | 667 | 0.268 | 178.7 |
| hold constraint | 0.70 | aged | 2,270 | 0.271 | 614.7 |
| hold constraint | 0.50 | aged | 627 | 0.429 | 268.8 |
| pulse width | 0.70 | fresh | 326 | 0.309 | 100.8 |
| pulse width | 0.70 | aged | 1,078 | 0.251 | 270.8 |
| pulse width | 0.50 | aged | 662 | 0.608 | 402.2 |
| clock to output | 0.70 | fresh | 49 | 0.457 | 22.4 |
| clock to output | 0.70 | aged | 243 | 0.675 | 163.9 |
| clock to output | 0.50 | aged | 81 | 1.440 | 116.6 |

All 11,478 simulations took 3,748 core-seconds, at 0.327 s a run. The characterisation searched 470 points cold at 4.18 trials a point, as before. The three aged 0.70 V corners are predicted from the fresh corner alone, as a 10 mV corner is, and their 690 points took 4.87 trials a point (setup 4.92, hold 4.86, pulse width 4.75), more than the cold search. The fresh answer is 20 ps or more from the 44 mV one where setup grows most, and the first step of 0.5 ps that suits 10 mV closes that slowly. The first sample's CI run (commit f74c0de) took 20 min 34 s.

## Timed path, mapping and SDF in CI

`.ci/run` on a clean clone of commit 9a59eb1, pinned to two cores with HOME empty and starting with no cache, ended in SIGNOFF PASS after 29 min 18 s. The release build ran `make release JOBS=6` on the other six cores for its first 19 minutes. The parts, from the times of the files each left:

| part | wall |
|---|---|
| set-up | 0.4 min |
| characterise, sample and Eq. 3 corners | 14.7 min |
| map, seven corners | 0.1 min |
| verify, with playback, Eq. 3, the derate script check and the timed path | 8.4 min |
| derate and shift proof | 0.1 min |
| unit and simulation tests (1,111) | 4.1 min |
| signoff, with four planted faults | 1.6 min |

The new checks cost little against the 45 minutes. The timed path took 82 simulations in 72 core-seconds (62 at 0.70 V at 0.79 s a run, 20 at 0.50 V at 1.15 s), 0.7 min of the verify's wall time with its OpenSTA and SDF runs. Each edge of a corner takes its settled run and 5 to 10 trials, and the floating nodes come from history runs that the characterisation has cached already. The mapping of the seven CI corners took 3 s, and the new unit tests (timed path with its second simulation, mapping and planted bugs) about 40 s. The characterisation ran 7 minutes faster than in the run of commit f3eb383 above, with the same sample and the same search. The machine was loaded in both runs, by a release on six cores, and the two runs were not repeated to separate the difference from that load.

In the release build of the same commit, verify took 1,001 s and 1.62 core-hours on six cores with the timed path at all 30 corners. `reports/release.md` shows its resumption at commit 91b72d1, where the path deck's title had changed. There the path was simulated again (521 runs, with 120 history runs from the cache), and of verify's other 29,867 runs 643 were simulated again, as in every earlier resumption. It took 135 s and 0.19 core-hours.

## DFFLQNx2 and DHLx1 in CI

`.ci/run` on a clean clone of commit ce6219b, pinned to two cores with HOME empty and starting with no cache, ended in SIGNOFF PASS for both configurations after 40 min 13 s. The release build of commit 6caf1d0 ran `make release JOBS=6` on the other six cores throughout. The parts, from the times of the files each left:

| part | wall |
|---|---|
| set-up | 0.5 min |
| characterise, sample and Eq. 3 corners | 14.6 min |
| characterise, small sample (DFFLQNx2 and DHLx1 at `tt_0p70v_fresh`) | 4.0 min |
| map, seven corners | 0.1 min |
| verify, sample with playback, Eq. 3, the derate script check and the timed path | 8.8 min |
| verify, small sample | 2.2 min |
| derate and shift proof | 0.1 min |
| unit and simulation tests (1,272) | 8.0 min |
| signoff, sample with four planted faults, then the small sample | 1.9 min |

The small sample holds the two cells at `tt_0p70v_fresh` only. Their `tt_0p50v_both44` stays out of CI and is covered by the release build, which characterises and verifies both cells at all 30 corners (`reports/release.md`). On two cores with nothing else running, the two cells took 8.0 min to characterise at both corners (the tree of this issue before its first commit) against 2.9 min at `tt_0p70v_fresh` alone, and 5.3 min to verify at both corners. Scaled to the loaded machine of the CI run, both corners would have added about 7 min to the characterisation and about 3 min to verify, and the start test at both corners another 2.3 min (the first run below). CI would then have ended near 53 minutes.

The test that holds each bench's start to an initialising cycle runs DFFHQNx1 at both corners, as before, and the later cells at `tt_0p50v_both44` only, where the floating nodes move the delay most (`doc/method.rst`, Starting a sequential bench). A first run of this issue's commit 6caf1d0, with both later cells also at 0.70 V in that test, ended after 43 min 33 s with its unit tests at 10.3 min, and failed the `rebuilt` check. Its DFFHQNx1 pulse-width table at `tt_0p50v_both44` had lost the refined slew at 30 ps, whose searched midpoint now lay 0.8 ps or less from the straight line, so the committed samples were rebuilt from that run.

In the cold characterisation the two cells took these trials a point at `tt_0p70v_fresh` and `tt_0p50v_both44` (same build as the 8.0 min above, before the extra slews of DHLx1's setup):

| constraint | DFFLQNx2, 0.70 V | DFFLQNx2, 0.50 V | DHLx1, 0.70 V | DHLx1, 0.50 V |
|---|---|---|---|---|
| setup_falling | 4.06 | 4.15 | 4.81 | 5.29 |
| hold_falling | 4.21 | 3.97 | 5.49 | 6.65 |
| min_pulse_width | 4.43 | 7.73 | 3.88 | 5.90 |

A latch's hold trial has no output edge to interpolate on, so its search closes by bisection and takes 1.3 to 2.7 trials a point more than a flop's.

## Release with DFFLQNx2 and DHLx1

`make release JOBS=6` ran on a worktree of commit 6caf1d0, pinned to six cores, resuming from the cache of the previous release. The benches of this issue changed `figard/measure/sequential.py`, which is part of every sequential run's key, so DFFHQNx1 was simulated again in full and only INVx1 and NAND2xp33 came from the cache. The characterisation took 62.5 min and 6.08 core-hours (21,634 s user and 244 s system) and wrote all 150 libraries, and verify took 47.0 min and 4.63 core-hours. Verify missed four points of DHLx1 by 3.04 to 3.41 ps (`doc/design_review.rst`, L1), so the latch's setup and hold gained slews, and the release was resumed at commit 4f6d86c. That run searched DHLx1's setup and hold again in 15.2 min and 1.51 core-hours, and verify took 9.5 min and 0.90 core-hours. `reports/release.md` shows a last resumption at commit cf65ba2 on a clean tree, in which the characterisation simulated 961 of its 142,835 runs again, as in every resumption so far, and verify took 103 s. Over both runs the simulations of DFFLQNx2 took 4.16 core-hours and those of DHLx1 4.96, characterisation and verify together, against 3.18 core-hours for DFFHQNx1's characterisation alone in the build of commit 85def54. DFFLQNx2 is an x2 cell whose constraint searches run at 1.44 fF, and DHLx1's runs are short but its hold searches close by bisection and its setup now has 144 points a table.

## Release with ICGx2

The nodeset start changed every run's key, so the release of `reports/release.md` was characterised from an empty cache. `make release JOBS=5` ran on a clean worktree of commit 004b609, pinned to five cores while CI ran on the other two, and was stopped after 22 min (406 of 2,310 jobs) to continue on eight cores. `make release JOBS=8` then resumed it at commit 1570d49, which also let verify search the clock gate's high pulse with the gate enabled only. Its characterisation took about 50 min by the console log, and its step record was overwritten by the next resumption. One job of ICGx2 at `tt_0p70v_pbti10` failed there, because ngspice stopped an SE setup trial on "Timestep too small" 4e-25 s before its stop time. The release was resumed once more at commit 453fc2b, which runs such a trial again 1 fs later. That resumption characterised the corner in 171 s, verify took 57.7 min and 6.36 core-hours (22,608 s user and 298 s system), and signoff 0.30 core-hours. All 180 libraries were written, verify passed and signoff gave SIGNOFF PASS.

Over all three runs the workers logged 290,169 simulations and 16.18 core-hours, characterisation and verify together:

| cell | runs | core-hours |
|---|---|---|
| INVx1 | 2,424 | 0.03 |
| NAND2xp33 | 7,473 | 0.17 |
| DFFHQNx1 | 49,320 | 3.26 |
| DFFLQNx2 | 50,473 | 4.15 |
| DHLx1 | 89,021 | 3.21 |
| ICGx2 | 90,937 | 5.23 |
| timed path | 521 | 0.13 |

ICGx2 has eight setup and hold tables against DFFHQNx1's four, and its disabled trials close by bisection. Its aged points took 3.43 to 4.15 trials (setup and hold) and 2.78 to 3.81 (pulse width), which the row `release1:speed:aged-later-cells` lists. `figard budget --build build` gave the figures of this section and of the row.

Verify's worst constraint point was ICGx2's ENA `setup_rising` `fall_constraint` at `tt_0p50v_both44` and 240 ps / 240 ps, printed as -3.00 ps against the bound of 3 ps. It passed, with no margin to speak of at that point.

## DFFHQNx1's nbti44 and pbti44 in the release

CI now builds DFFHQNx1 at `tt_0p70v_fresh`, `tt_0p70v_both44` and `tt_0p50v_both44` only. Its `tt_0p70v_nbti44` and `tt_0p70v_pbti44` are characterised, verified and signed off in the release run, which builds every cell at all 30 corners. INVx1 and NAND2xp33 stay at both corners. The exception is `RELEASE_ONLY` in `figard/corners.py`, and the default cells of `figard characterise`, `verify`, `derate` and `map` follow it corner by corner.

We made the trade for the reason given in row R21 of the design review. CI took 39.5 minutes on two cores when that row was written, and the cells still to join bring about 36 constraint tables, about 25 more minutes at one fresh corner. Those cells need the room. ICGx2 joins the small sample at `tt_0p70v_fresh` in the same change.

| figure | value | source |
|---|---|---|
| CI time saved by leaving out DFFHQNx1 at `tt_0p70v_nbti44` and `tt_0p70v_pbti44` | about 11 min on two cores | estimate of the Figard architecture (section Verification) and of the design review (R21), not measured on its own |
| CI wall time on two cores with this sample and ICGx2 | 34 min 14 s | `.ci/run` of commit 2be5684 (section ICGx2 in CI) |

These checks stay in CI:

- the nbti and pbti playback of delay derates, on INVx1 and NAND2xp33 at `tt_0p70v_nbti44` and `tt_0p70v_pbti44`;
- DFFHQNx1's constraint playback at `tt_0p70v_both44` against `tt_0p70v_fresh`, and the delay playback of all three cells there;
- the derate script check at `tt_0p70v_both44`, the only played-back corner where DFFHQNx1 and NAND2xp33 are both built;
- the timed path with its SDF at `tt_0p70v_fresh`, `tt_0p70v_both44` and `tt_0p50v_both44`;
- signoff of all three cells at those three corners (`signoff/figard.toml`, with the planted faults and every `[[rebuilt]]` comparison), and of INVx1 and NAND2xp33 at the nbti and pbti corners (`signoff/figard-modes.toml`).

These checks move to the release:

- DFFHQNx1's setup, hold and pulse width at unseen points, and its aged delay and slew, at `tt_0p70v_nbti44` and `tt_0p70v_pbti44`;
- DFFHQNx1's constraint and delay playback in the nbti and pbti modes;
- the derate script check and the timed path at `tt_0p70v_nbti44` and `tt_0p70v_pbti44`;
- the flop in the mapping check at those two corners, where CI now maps the logic alone;
- signoff of DFFHQNx1 at those two corners, in `signoff/release.toml`.

`figard verify` names each corner where the path's cells are not built in its report, and `--require-derates --require-paths` still fails without playback at an nbti, a pbti and a both corner, without an Eq. 3 set, or without the script check or the timed path at a corner where the path's cells are built.

## ICGx2 in CI

`.ci/run` on a clean clone of commit 2be5684, pinned to two cores with HOME empty and starting with no cache, ended in SIGNOFF PASS for `signoff/figard.toml` (with the four planted faults caught), `signoff/figard-modes.toml` and `signoff/figard-small.toml` after 34 min 14 s. 1,515 tests passed. The release build of commit 453fc2b ran `make release JOBS=8` pinned to the other six cores throughout. The parts, from the times of the files each left, against the run of commit ce6219b in section DFFLQNx2 and DHLx1 in CI:

| part | wall, ce6219b | wall, 2be5684 |
|---|---|---|
| set-up | 0.5 min | 0.9 min |
| characterise, sample, nbti and pbti corners and Eq. 3 corners | 14.6 min | 7.4 min |
| characterise, small sample | 4.0 min (two cells) | 6.5 min (three cells) |
| map | 0.1 min | 0.1 min |
| verify, sample with playback, Eq. 3, the derate script check and the timed path | 8.8 min | 4.4 min |
| verify, small sample | 2.2 min | 2.7 min |
| derate and shift proof | 0.1 min | 0.2 min |
| unit and simulation tests | 8.0 min (1,272) | 10.2 min (1,515) |
| signoff | 1.9 min (two configurations) | 1.8 min (three configurations) |

The sample's characterisation and verify took 10.6 min less. Both the trade of the section above and the trial cost levers of the section below act on those two parts, and the run does not separate them. ICGx2 added about 2.5 min to the small sample's characterisation and 0.5 min to its verify, and its two simulation tests (the short start against the full stimulus at `tt_0p50v_both44`, and the sweeps of one setup, one hold and the high pulse) about 2 min to the tests. In an earlier run of commit 004b609 on the same two cores the ICGx2 runs logged 530 core-seconds of simulation, characterisation and the part of verify that ran before verify stopped on the high pulse (fixed in commit 1570d49).

## Against the targets

- Trials a point: 3.99 cold against at most 8, and 4.24 for the fresh corners predicted from 0.70 V against at most 5, are met. The aged points take 3.01 against at most 3. Setup and hold meet it (2.73 to 2.85) and pulse width does not (3.50 to 5.23), so the row `release1:speed:aged-pulse` stands with these figures.
- DFFHQNx1 at all 30 corners took 3.18 core-hours of simulation against 3, so the row `release1:speed:dffhqnx1` stands.
- A setup trial of DFFHQNx1 took 0.41 s at the aged 0.50 V corners against 0.45 s, and 0.43 s at the aged 0.70 V corners against 0.35 s (0.32 s fresh), in the release build of commit 85def54. In the release of commit 453fc2b, with the nodeset start and eight workers on eight cores, it took 0.239 s and 0.184 s (0.163 s fresh), over the runs of its characterisation and verify together as `figard budget` reports them, so the row `release1:speed:trial` is closed.
- CI ended after 34 min 14 s on two cores (commit 2be5684) against at most 45, with DFFLQNx2, DHLx1 and ICGx2 at `tt_0p70v_fresh` and DFFHQNx1 no longer at `tt_0p70v_nbti44` and `tt_0p70v_pbti44`. It took 40 min 13 s at commit ce6219b with DFFLQNx2 and DHLx1, and 29 min 18 s at commit 9a59eb1 before they joined.
- On eight cores the characterisation of the three cells at 30 corners takes about 26 min (3.41 core-hours), and on two about 1 h 45 min. `reports/release.md` adds verify and signoff.

## Trial cost levers

Every clock-to-output run, trial and settled run with the short start now carries a `.nodeset` next to the `.ic` on its storage and floating nodes. The voltages come from one run a start condition (cell, corner, stored state, clock, data and side levels, floating-node voltages, but not the load, slews or edge times), which finds the operating point with the plain `.ic` start and reads every circuit node at time zero. That run is cached and memoised in the worker like the start history, and the rendered deck holds its values, so the cache key covers them. With the nodeset, ngspice reaches the operating point without gmin stepping. The settled run of a constraint point takes its window from the settled run that its job measured last, 1.5 times that run's clock-to-output plus transition, and the stretch retry stays. The first settled run of a job keeps the window of `settle_ps`, and a settled run that differs from one measured before in its window alone is not run again.

We measured both levers on DFFHQNx1 setup_rising, rise_constraint, at 0.72 fF. Each round ran one `figard.constraints.setup_hold_job` a corner, through `jobs.run_all`, over rows 0, 3 and 6 of the 7 x 7 grid (21 points), on one worker with an empty cache, first with the `figard` package of commit b53c9e1 and then with the working tree of 20 December 2026, which has both levers as commit 004b609 holds them. We ran nine rounds. Seconds are those each run logged in `runs.csv`, and a run whose data edge is parked counts as a settled run. The table gives the median over the rounds of each round's mean. The machine was shared, and the mean of the same code varied by up to half between rounds.

| bench | corner | s a trial, before / after | s a settled run, before / after | settled runs, before / after | trials a point, before / after | core s a point, before / after |
|---|---|---|---|---|---|---|
| DFFHQNx1 setup constraint | `tt_0p70v_fresh` | 0.146 / 0.124 | 0.107 / 0.108 | 8 / 7 | 6.24 / 6.24 | 0.98 / 0.85 |
| DFFHQNx1 setup constraint | `tt_0p50v_both44` | 0.280 / 0.232 | 0.242 / 0.188 | 8 / 7 | 6.10 / 6.10 | 1.88 / 1.55 |

The searches took the same trials at every point and gave answers within 0.0005 ps of each other and settled clock-to-output within 1.4e-6 ps. Trials a point are higher than in the release build because rows 0, 3 and 6 have no searched row above them to predict from.

- The nodeset alone was timed on one session, with setup trials at 5, 40 and 320 ps slews and two offsets, each run twelve times with each start in alternating blocks. It saved 21 to 32 ms of 99 to 165 ms a trial at 0.70 V and 37 to 46 ms of 175 to 263 ms at 0.50 V and 44 mV. That is less than the pilot's figures in the Figard architecture (section Budgets), because most of a trial is the transient itself. The output crossings moved by at most 5e-7 ps.
- The snapshot lists 449 node voltages of DFFHQNx1, of which 48 are internal nodes of the OSDI devices (drain and thermal). We leave those out, so the nodeset names 393 nodes (every node but the eight set by `.ic`). With the internal nodes as well, the crossings were the same, but each `reset` took about 0.14 s longer, more than the nodeset on them saved in the run.
- Literal values in the deck were faster than brace parameters. Setting the parameters, with an `alterparam` for every node value, took 0.044 s a run against 0.011 s, while loading a changed deck takes 0.01 to 0.02 s and happens only when a job switches between start conditions. Over five alternating rounds the brace form took 0.151 s and 0.293 s a trial against 0.128 s and 0.232 s for literal values.
- The window of `settle_ps` was too short at the largest clock slew (320 ps) at both corners, so that settled run ran twice. The sized window covers it, and at 0.70 V it is shorter than `settle_ps` below 80 ps. At 0.50 V and 44 mV it is about 3 % longer at the small slews (327 ps against 317 ps), so there the lever saves the repeated run only. The 1.5 covers the largest ratio we measured over DFFHQNx1, DFFLQNx2 and DHLx1 at both corners, 1.38 of the window needed to the last settled run's clock-to-output plus transition, and the largest growth of the settled clock-to-output between neighbouring slews, 1.47.
- A table's settled runs depend on one slew only (the clock slew of a flop), and the rows after the first find them measured. They were 7 of the 138 and 135 constraint runs here, so the settled window is the smaller lever. The third of a point in the Figard architecture (section Budgets) assumed one settled run a point with a 1.5 ns window.

## Histories in CI

Every setup, hold and pulse-width point is now searched under each history that its cell lists (`doc/method.rst`, Histories): DFFHQNx1 and DFFLQNx2 under `same` and `settled`, DHLx1 and ICGx2 under `same`, `settled` and `other`, and ICGx2's setup and hold gained 240 ps on both axes. `figard budget --build build` after `make characterise JOBS=8` at commit d4a6c59 gave these trials a point at the sample's corners:

| constraint | cell | supply V | predicted | points | trials a point | one history, earlier build |
|---|---|---|---|---|---|---|
| setup_rising | DFFHQNx1 | 0.70 | cold | 98 | 5.08 | 4.01 (commit 85def54) |
| hold_rising | DFFHQNx1 | 0.70 | cold | 98 | 4.90 | 3.92 (commit 85def54) |
| min_pulse_width | DFFHQNx1 | 0.70 | cold | 34 | 6.44 | 4.15 (commit 85def54) |
| setup_rising | DFFHQNx1 | 0.50 | cold | 98 | 5.15 | |
| min_pulse_width | DFFHQNx1 | 0.50 | cold | 44 | 9.80 | |
| setup_falling | DFFLQNx2 | 0.70 | cold | 98 | 5.06 | 4.06 (section DFFLQNx2 and DHLx1 in CI) |
| setup_falling | DHLx1 | 0.70 | cold | 288 | 6.01 | 4.81 (same section) |
| hold_falling | DHLx1 | 0.70 | cold | 162 | 7.03 | 5.49 (same section) |
| setup_rising | ICGx2 | 0.70 | cold | 256 | 6.39 | |
| hold_rising | ICGx2 | 0.70 | cold | 256 | 6.36 | |

The trials count each extra history's single trial and its search where that trial fails, but not its settled run, which a point of the same reference slew shares.

Two runs of `.ci/run` on clean clones, each pinned to two cores with HOME empty and starting with no cache:

| part | commit d4a6c59 | commit 4a902a2 |
|---|---|---|
| set-up | 0.5 min | 0.4 min |
| characterise, sample, nbti and pbti corners and Eq. 3 corners | 10.3 min | 9.1 min |
| characterise, small sample | 9.7 min (DFFLQNx2, DHLx1, ICGx2) | 6.9 min (DHLx1, ICGx2) |
| map | 0.1 min | 0.1 min |
| verify, sample with playback, Eq. 3, the derate script check and the timed path | 7.5 min | 7.4 min |
| verify, small sample | 8.3 min | 6.9 min |
| derate and shift proof | 0.2 min | 0.1 min |
| unit and simulation tests | 12.0 min | 11.3 min |
| signoff | 2.0 min | 1.7 min |
| whole run | 50 min 32 s | 43 min 56 s |

Each run gave SIGNOFF PASS for `signoff/figard.toml`, `signoff/figard-modes.toml` and `signoff/figard-small.toml`. During the first seven minutes of the run of commit d4a6c59 the characterisation at commit 9aa232c of `doc/design_review.rst` (H6) ran on five of the other cores; the later runs had the machine to themselves.

The run of commit d4a6c59 passed 45 minutes, so the sample was cut by the rule of this report:

- DFFLQNx2 leaves the small sample and is built in the release only. Its benches are DFFHQNx1's with the clock levels swapped, and DFFHQNx1 stays at three corners. CI keeps DFFLQNx2's delay arcs and wrong starts in `tests/test_start.py`, its setup against a sweep in `tests/test_latch_sweep.py` and the negative-edge mapping in `tests/test_mapping.py`; its tables, unseen points and signoff move to the release (`signoff/release.toml`).
- `figard verify` tries each later data value and history of a pulse-width point once at the widest answer so far and searches it only where that trial fails, as the characterisation does.
- `tests/test_start.py` compares the constraint searches of DFFHQNx1, DHLx1 and ICGx2 at `tt_0p50v_both44` only. DFFHQNx1's setup and hold at 0.70 V stay compared with an initialising cycle in `tests/test_constraint_sweep.py`, and DFFLQNx2's searches left with its CI corner. Only DHLx1's setup is compared after the other-state history, because ICGx2 opens on the same initialising cycle.
- From commit ec6454a a later history's search starts from its gap at the point before, or from the table's value in verify, with a first step of 0.5 ps.

## The closed history in CI

DFFHQNx1 now lists `same`, `closed` and `settled`, and DHLx1 `same`, `settled`, `other` and `closed` (`reports/history_study.md`). `figard budget --build build` after `make characterise JOBS=7` with the package of commit a3b7cd2 gave these trials a point, against a characterisation of the same sample at commit ec6454a with `--jobs 2` on the same machine:

| constraint | cell | supply V | predicted | points | trials a point, a3b7cd2 | trials a point, ec6454a |
|---|---|---|---|---|---|---|
| setup_rising | DFFHQNx1 | 0.70 | cold | 98 | 6.12 | 5.08 |
| hold_rising | DFFHQNx1 | 0.70 | cold | 98 | 5.90 | 4.90 |
| min_pulse_width | DFFHQNx1 | 0.70 | cold | 34 | 7.44 | 6.44 |
| setup_rising | DFFHQNx1 | 0.50 | cold | 98 | 6.17 | 5.15 |
| hold_rising | DFFHQNx1 | 0.50 | cold | 98 | 5.81 | 4.81 |
| min_pulse_width | DFFHQNx1 | 0.50 | cold | 44 | 10.84 | 9.80 |
| setup_rising | DFFHQNx1 | 0.70 | aged, from earlier shifts | 98 | 6.03 | 5.00 |
| hold_rising | DFFHQNx1 | 0.70 | aged, from earlier shifts | 98 | 6.77 | 5.77 |
| min_pulse_width | DFFHQNx1 | 0.70 | aged, from earlier shifts | 34 | 7.47 | 6.47 |
| setup_falling | DHLx1 | 0.70 | cold | 288 | 7.00 | 6.01 (commit d4a6c59, above) |
| hold_falling | DHLx1 | 0.70 | cold | 162 | 8.03 | 7.03 (commit d4a6c59, above) |

Each listed history adds about one trial a point, the single trial at the first history's answer. The closed history run of a start condition took 1.4 to 2.5 s at 0.70 V and 3.5 to 7.2 s at 0.50 V and 44 mV for DFFHQNx1, whose operating point with CLK high and the floating nodes free is slow to solve, against 0.2 to 1.0 s for the other cells. A start condition needs one such run.

Measured side by side, each run pinned to two cores of its own, the package of commit a3b7cd2 logged 2,128 core-seconds of DFFHQNx1 simulation in the sample's characterisation, and commit ec6454a 1,721 (+24 %). One `setup_hold_job` of DFFHQNx1 `setup_rising` `rise_constraint` over rows 0, 3 and 6 at `tt_0p70v_fresh` and `tt_0p50v_both44`, on one worker with an empty cache and alone on the machine, took 159.6 s at commit a3b7cd2 and 133.6 s at commit ec6454a. Its setup runs, settled runs included, took 0.262 s at 0.70 V and 0.466 s at 0.50 V at commit ec6454a, against 0.124 s and 0.232 s a trial for the same job in section Trial cost levers, so the machine of these runs was about twice as slow as the one behind the earlier CI figures.

The run of commit 4a902a2 took 43 min 56 s, and by our estimate the increase above would have put CI past 45 minutes on that machine. By the rule of this report DHLx1 leaves the small sample for the release, as DFFLQNx2 did. CI keeps its short start against the full stimulus (`tests/test_start.py`), its setup and hold against sweeps (`tests/test_latch_sweep.py`), its open-latch history (`tests/test_latch_history.py`) and the latch kind of the mapping check on made-up libraries (`tests/test_mapping.py`). Its tables, unseen points and signoff move to the release (`signoff/release.toml`). The tests now run in one pytest process a core (pytest-xdist, `-n auto`). On two cores shared with other runs the suite took 14 min 23 s that way against 18 min 7 s in one process, and 1,603 tests passed both ways.

`.ci/run` on a clean clone of commit c0921cc, pinned to two cores with HOME empty, starting with no cache and alone on the machine:

| part | commit c0921cc |
|---|---|
| set-up | 0.7 min |
| characterise, sample, nbti and pbti corners and Eq. 3 corners | 21.0 min |
| characterise, small sample | 8.6 min (ICGx2) |
| map | 0.4 min |
| verify, sample with playback, Eq. 3, the derate script check and the timed path | 15.2 min |
| verify, small sample | 8.1 min |
| derate and shift proof | 0.1 min |
| unit and simulation tests | 10.8 min (1,603 tests) |
| signoff | 2.4 min |
| whole run | 67 min 23 s |

The run ended in SIGNOFF PASS for `signoff/figard.toml`, `signoff/figard-modes.toml` and `signoff/figard-small.toml`. Its 67 min 23 s are past the 45 minutes of this report and the 60 of the specification. No run of commit ec6454a alone on two cores was made on this machine, so the run does not show how much of the time is the machine's, and the row `ci:two-core-time` of `signoff/pending` stands until a run on two cores ends within 45 minutes.
