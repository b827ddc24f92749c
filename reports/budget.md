# Budget of the CI sample

The sample is INVx1, NAND2xp33 and DFFHQNx1 at `tt_0p70v_fresh` and `tt_0p50v_both44`, with every arc that the constraint benches added: setup, hold and pulse width, leakage and internal power.

## CI run

`.ci/run` on a clean clone of commit 9689b3a, with HOME empty, pinned to two cores (`taskset -c 0,1`), starting with no cache, ended in SIGNOFF PASS after 26 min 16 s. Its unit and simulation tests took 5 min 46 s of that (632 tests). The table is what `figard budget --build build` printed in that clone afterwards. It counts every simulation that the pool's workers logged, so it holds the characterisation, `figard verify` and the shift proof, but not the simulation tests, which run in folders of their own. Seconds are wall time of one simulation in a worker and include loading the deck and `reset`; two workers shared the two cores.

| bench | cell | supply V | runs | mean s a run | core s |
|---|---|---|---|---|---|
| clock to output | DFFHQNx1_ASAP7_75t_R | 0.50 | 49 | 1.617 | 79.2 |
| clock to output | DFFHQNx1_ASAP7_75t_R | 0.70 | 49 | 0.842 | 41.2 |
| constant-current threshold | nmos_rvt |  | 13 | 0.058 | 0.7 |
| constant-current threshold | pmos_rvt |  | 13 | 0.058 | 0.8 |
| delay and slew | INVx1_ASAP7_75t_R | 0.50 | 49 | 0.081 | 4.0 |
| delay and slew | INVx1_ASAP7_75t_R | 0.70 | 49 | 0.060 | 2.9 |
| delay and slew | NAND2xp33_ASAP7_75t_R | 0.50 | 138 | 0.175 | 24.2 |
| delay and slew | NAND2xp33_ASAP7_75t_R | 0.70 | 132 | 0.104 | 13.8 |
| hold constraint | DFFHQNx1_ASAP7_75t_R | 0.50 | 727 | 0.553 | 402.0 |
| hold constraint | DFFHQNx1_ASAP7_75t_R | 0.70 | 728 | 0.345 | 251.3 |
| leakage | DFFHQNx1_ASAP7_75t_R | 0.50 | 8 | 0.269 | 2.2 |
| leakage | DFFHQNx1_ASAP7_75t_R | 0.70 | 8 | 0.257 | 2.1 |
| leakage | INVx1_ASAP7_75t_R | 0.50 | 2 | 0.010 | 0.0 |
| leakage | INVx1_ASAP7_75t_R | 0.70 | 2 | 0.012 | 0.0 |
| leakage | NAND2xp33_ASAP7_75t_R | 0.50 | 4 | 0.009 | 0.0 |
| leakage | NAND2xp33_ASAP7_75t_R | 0.70 | 4 | 0.007 | 0.0 |
| pin capacitance | DFFHQNx1_ASAP7_75t_R | 0.50 | 4 | 0.652 | 2.6 |
| pin capacitance | DFFHQNx1_ASAP7_75t_R | 0.70 | 4 | 0.396 | 1.6 |
| pin capacitance | INVx1_ASAP7_75t_R | 0.50 | 1 | 0.053 | 0.1 |
| pin capacitance | INVx1_ASAP7_75t_R | 0.70 | 1 | 0.045 | 0.0 |
| pin capacitance | NAND2xp33_ASAP7_75t_R | 0.50 | 4 | 0.089 | 0.4 |
| pin capacitance | NAND2xp33_ASAP7_75t_R | 0.70 | 4 | 0.027 | 0.1 |
| pulse width | DFFHQNx1_ASAP7_75t_R | 0.50 | 670 | 0.718 | 481.4 |
| pulse width | DFFHQNx1_ASAP7_75t_R | 0.70 | 332 | 0.358 | 118.9 |
| setup constraint | DFFHQNx1_ASAP7_75t_R | 0.50 | 706 | 0.564 | 398.4 |
| setup constraint | DFFHQNx1_ASAP7_75t_R | 0.70 | 720 | 0.332 | 239.3 |
| start history after an initialising cycle | DFFHQNx1_ASAP7_75t_R | 0.50 | 8 | 0.922 | 7.4 |
| start history after an initialising cycle | DFFHQNx1_ASAP7_75t_R | 0.70 | 8 | 0.778 | 6.2 |
| all | | | 4437 | 0.469 | 2080.7 |

The characterisation logged its searched points in the same run. A point is one table entry, and its trials leave out the settled capture that each point needs (shared by the points of a table row), and, for pulse width, count the single trial of the narrower data value.

| constraint | cell | supply V | points | trials | trials a point |
|---|---|---|---|---|---|
| hold_rising | DFFHQNx1_ASAP7_75t_R | 0.50 | 98 | 465 | 4.74 |
| hold_rising | DFFHQNx1_ASAP7_75t_R | 0.70 | 98 | 425 | 4.34 |
| min_pulse_width | DFFHQNx1_ASAP7_75t_R | 0.50 | 42 | 287 | 6.83 |
| min_pulse_width | DFFHQNx1_ASAP7_75t_R | 0.70 | 34 | 144 | 4.24 |
| setup_rising | DFFHQNx1_ASAP7_75t_R | 0.50 | 98 | 452 | 4.61 |
| setup_rising | DFFHQNx1_ASAP7_75t_R | 0.70 | 98 | 442 | 4.51 |

The pulse-width tables have more points than the kit's seven because the characterisation refines them where the width bends: 10 slews (high pulse) and 9 (low pulse) at 0.70 V, 12 and 11 at 0.50 V.

## Before and after the new start

Every sequential bench now starts from an operating point with its state set by `.ic`, where it used to simulate an initialising cycle first. `figard budget --compare-starts` runs the same benches of DFFHQNx1 both ways on one worker, uncached, pinned to one otherwise idle core, at three points a bench (clock to output at 10 ps and 1.44 fF, 40 ps and 5.76 fF, 160 ps and 23.04 fF; setup and hold trials at offsets of 0, 20 and 40 ps with 40 ps slews; high pulses of 0.5, 1 and 2 times the settled clock-to-output). The run was made on the working tree of commit 9689b3a with the later changes of this issue, which move no simulation. Single runs of three points carry a few tens of percent of timing noise between repeats.

| bench | corner | runs | s a run, operating point | s a run, initialising cycle | ratio |
|---|---|---|---|---|---|
| clock to output | tt_0p50v_both44 | 3 | 1.555 | 2.442 | 0.64 |
| clock to output | tt_0p70v_fresh | 3 | 0.666 | 1.554 | 0.43 |
| hold constraint | tt_0p50v_both44 | 3 | 0.464 | 1.421 | 0.33 |
| hold constraint | tt_0p70v_fresh | 3 | 0.249 | 1.100 | 0.23 |
| pulse width | tt_0p50v_both44 | 3 | 0.591 | 1.480 | 0.40 |
| pulse width | tt_0p70v_fresh | 3 | 0.322 | 1.000 | 0.32 |
| setup constraint | tt_0p50v_both44 | 3 | 0.474 | 1.288 | 0.37 |
| setup constraint | tt_0p70v_fresh | 3 | 0.295 | 1.069 | 0.28 |

The clock-to-output bench of commit 4b9acaa, which simulated its own initialising edge, was timed against the new one the same way at the five diagonal points of the grid (5 ps and 0.72 fF up to 320 ps and 46.08 fF): 1.536 s against 0.958 s a run at 0.70 V, and 3.137 s against 2.090 s at 0.50 V and 44 mV. The earlier CI figures of 0.792 s and 1.666 s a run came from two workers sharing two cores over the whole grid and are not comparable with these.

Each start condition also needs one history run of the initialising cycle at each corner, which the table above lists (8 a corner for DFFHQNx1, under 1 s each). About 0.09 s (0.70 V) and 0.19 s (0.50 V) of every sequential run is its operating point, which ngspice reaches by gmin stepping once the stored state is forced.

## Against the targets

- A setup trial takes 0.30 s at 0.70 V against the target of 0.35 s, and 0.47 s at 0.50 V and 44 mV against 0.45 s, which is missed by a few percent.
- Fresh points that are predicted from their grid neighbours take 4.3 to 4.7 trials at 0.70 V and 0.50 V. No aged corner is searched from its previous shift yet, so the target of 3 trials for an aged point is not measured here.
- CI on two cores takes 26 min 16 s against the 45 minutes allowed, so the sample keeps its size.

## Notes

- The clock-to-output bench costs 0.84 s a run at 0.70 V and 1.62 s at 0.50 V over the whole grid, because its windows follow the largest loads, which take several nanoseconds to settle at 0.50 V.
- The pulse-width tables at 0.50 V are the dearest per point, because their searches start cold where the width bends and some points need both data values searched.
- A table is one job, so the two cores finish with the longest 0.50 V tables. The pool now hands out the heaviest jobs first.
