# Figard

Figard characterises ASAP7 sequential cells after a BTI threshold shift and writes Liberty that OpenSTA and Yosys read. A shift of 0, 10, 20 or 44 mV is applied to PMOS (NBTI), NMOS (PBTI) or both, at the kit's nominal supply (0.70 V, read from the shipped Liberty header) and at 0.60 V and 0.50 V. Every table comes from our own ngspice runs of the kit's extracted netlists with `bsimcmg.osdi` and `7nm_TT.pm`.

The method follows *Aging-Aware Voltage Scaling* (van Santen, Amrouch, Parihar, Mahapatra, Henkel): a shift built up at a high supply costs more delay at a lower one, so a guardband sized at the highest supply alone is violated right after a downward switch.

## Set-up and use

Two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make run` | installs the Python packages into `build/venv`, then characterises the CI sample and prints where the files went |
| `make test` | installs the same, then runs everything CI runs: the sample characterised afresh, the Yosys mapping check (`figard map`), `figard verify` at unseen points with the derate playback, Eq. 3, the derate script check and the timed path with its SDF, `figard derate`, the shift proof, the unit and simulation tests, and `signoff run` on `signoff/figard.toml`, `signoff/figard-modes.toml` and `signoff/figard-small.toml` |

`.ci/run` calls `make test`, then prints `signoff/pending` and its own wall time.

The sample is INVx1, NAND2xp33 and DFFHQNx1 (all `_ASAP7_75t_R`) at `tt_0p70v_fresh`, `tt_0p70v_both44` and `tt_0p50v_both44`. INVx1 and NAND2xp33 are also built at `tt_0p70v_nbti44` and `tt_0p70v_pbti44` for the playback of delay derates in those modes, and at `tt_0p70v_both10` and `tt_0p70v_both20` for the Eq. 3 check. DFFHQNx1 at `tt_0p70v_nbti44` and `tt_0p70v_pbti44` is built in the release only. `RELEASE_ONLY` in `figard/corners.py` holds that exception, and the default cells of `characterise`, `verify`, `derate` and `map` follow it corner by corner. The small sample adds ICGx2 (clock gate) at `tt_0p70v_fresh` only, and the release covers its other corners, DFFLQNx2 (negative-edge flop), whose benches are DFFHQNx1's with the clock levels swapped, and DHLx1 (latch). CI keeps the simulation tests of both. `reports/budget.md` gives the reasons in its sections DFFLQNx2 and DHLx1 in CI, DFFHQNx1's nbti44 and pbti44 in the release, Histories in CI and The closed history in CI. signoff judges every cell of a configuration at each of its corners, so the nbti and pbti corners have their own configuration, `signoff/figard-modes.toml`, as does the small sample, `signoff/figard-small.toml`. All three runs must end in `SIGNOFF PASS`. Other cells and corners are chosen on the command line:

    build/venv/bin/python -m figard characterise --cells DFFHQNx1 --corners tt_0p60v_nbti20 --jobs 8
    build/venv/bin/python -m figard verify --cells DFFHQNx1 --corners tt_0p60v_nbti20 --jobs 8
    build/venv/bin/python -m figard derate --cells DFFHQNx1 NAND2xp33 --corners tt_0p60v_fresh tt_0p60v_nbti20
    build/venv/bin/python -m figard shift-proof
    build/venv/bin/python -m figard grid-study
    build/venv/bin/python -m figard history-study --cells DHLx1 ICGx2 --corners tt_0p70v_fresh tt_0p50v_both44 --jobs 8
    build/venv/bin/python -m figard budget
    build/venv/bin/python -m figard budget --compare-starts
    build/venv/bin/python -m figard map --corners tt_0p50v_both44
    build/venv/bin/python -m figard probe --cell DHLx1 --constraint setup_falling --table fall_constraint --slews 40 40 --offsets 14 16 18

`figard verify` searches every setup, hold and pulse-width table directly at points the characterisation never measured, under every history the cell lists, and fails when the largest answer differs from the written table by more than 3 ps. At aged corners it also simulates every delay and slew table at those points and fails on a difference over 5 % or 2 ps, whichever is larger. Where an aged corner's fresh corner of the same supply is also given, verify plays the derates back at the same points, and times the flop-to-flop path of `sta/path.v` with the derate script against the aged libraries. Where a supply and mode has its fresh, 10, 20 and 44 mV corners, it fits Eq. 3 of the reference on 0, 10 and 44 mV and fails where the 20 mV prediction errs by more than 5 %. At every corner where DFFHQNx1 and NAND2xp33 are both built, verify also simulates the timed path of `sta/path.v` and times it in OpenSTA (section Timed path, mapping and SDF), and it names every other corner in its report. `figard derate` writes the derate tables to `build/derate/CORNER.csv` and the OpenSTA derate scripts to `build/derate/sta/derate_CORNER.tcl`. `figard history-study` searches every setup, hold and pulse-width table of the cells on a 3 x 3 subgrid under every history that each cell's logic reaches (`doc/method.rst`, Histories), and its committed report `reports/history_study.md` decides which histories each cell description lists. `figard budget` summarises the simulations that the workers logged under `build/runs`, and with `--compare-starts` times every sequential bench from its operating point and behind an initialising cycle on one worker. `figard probe` runs the characterisation's own setup or hold trial of one table entry at the offsets given, under the history that `--history` names, and prints each verdict with its delay and pushout.

## Release build

A release characterises the cells built so far (`RELEASE_CELLS` in `figard/corners.py`) at all 30 corners, verifies every corner at its unseen points and signs the result off with `signoff run signoff/release.toml`. It runs outside CI:

    make release JOBS=8

Each step can also be run alone (`make release-characterise`, `release-verify`, `release-map`, `release-derate`, `release-signoff`, `release-report`). The characterisation resumes from `build/cache` after a kill, and a corner with any failed point is left out of the written library, with the pending row that names it printed at the end. `make release-derate` writes the derate scripts to `sta/`, and `make release-report` writes `reports/derate.md` from its report and `reports/release.md` with the commit, command, exit status, wall and core time of each step and signoff's items per check and corner. The records of a step first run from an empty cache may be moved to `build/release/cold/` before the step is resumed, and the report lists them beside it. The report also compares every fresh setup and hold table at the nominal supply with the kit's own, and fails where a table differs by more than 3 ps at any entry and `doc/kit_constraints.rst` holds no explanation of it.

The release of `reports/release.md` (INVx1, NAND2xp33, DFFHQNx1, DFFLQNx2, DHLx1 and ICGx2) was characterised from an empty cache, because the nodeset start changed the key of every run. It ran 22 minutes on five cores at commit 004b609, was stopped and resumed on eight cores at commit 1570d49 for about 50 minutes, and was resumed at commit 453fc2b for one ICGx2 job that ngspice had stopped. Verify took 58 minutes and 6.36 core-hours on eight cores, and signoff 0.30 core-hours. The simulations of the characterisation and verify logged 16.2 core-hours together, so the characterisation took about 10. The map and derate steps take seconds. That is about 2.2 hours on 8 cores and about 8.5 hours on 2. That release searched one history. Every history of `doc/method.rst` (section Histories) raised a constraint point's simulations 1.25 to 1.43 times in the cold jobs of the design review (`doc/design_review.rst`, S3), so the next release of these six cells should take about 20 to 23 core-hours; no release has been run with them yet.

Liberty files are written as `build/lib/CORNER/CELL.lib` with the library name `figard_CELL_CORNER`.

The release's derate scripts are committed as `sta/derate_CORNER.tcl`, one for each aged corner, sourced over the fresh libraries of its supply. Each factor bounds its cell's aged-over-fresh delay ratio at equal input slew and load. On a path the aged stages also see slower slews, which the derate does not carry, so at 0.50 V a derated path delay can fall short of the aged one. On the path of `sta/path.v` the setup uncertainty of `set_aging_uncertainty` covered the difference. A script is used like this in OpenSTA:

    read_liberty ...                                  ;# the fresh libraries of the corner's supply
    read_verilog design.v
    link_design top
    source sta/derate_tt_0p70v_nbti44.tcl             ;# after link_design, which drops earlier derates
    read_sdc design.sdc
    set_aging_uncertainty $setup_margin $hold_margin  ;# after create_clock, with the SDC's own margins

The procedure sets each clock's setup and hold uncertainty to the margin given plus the corner's largest setup and hold increase, replacing what the SDC set. A corner is named by process, supply, mode and shift in mV (`tt_0p50v_both44`, `tt_0p70v_fresh`).

## Timed path, mapping and SDF

signoff judges the libraries arc by arc, so we prove them where a design uses them as well.

- The critical path of `sta/path.v` (a DFFHQNx1 launch flop, two NAND2xp33 with their other inputs tied high and a DFFHQNx1 capture flop) is simulated in ngspice from the shifted netlists and timed by OpenSTA on the corner's libraries. One stimulus description writes both the deck and the SDC: a 20 ps clock slew (`set_clock_transition`), 1 fF on each net between cells, the flop's smallest load index (0.72 fF) on the capture output and no uncertainty. For the capture D rising and falling, the OpenSTA arrival and the arrival plus the capture flop's setup must each lie within 10 % of the SPICE arrival and minimum period. A miss fails `figard verify`.
- OpenSTA writes the path's SDF at each corner, a fresh OpenSTA reads it back with no warning, and the annotated arrival must equal the table arrival within the SDF's rounding (three decimal places).
- `figard map` maps the counter of `synth/counter.v` with each corner's libraries in Yosys (`dfflibmap` for the flops and the latch, `abc -g NAND` and the techmap `synth/cells_map.v` for the logic, because ABC refuses a library of two cell classes) and times the mapped netlist in OpenSTA. It fails on a leftover internal cell, a cell that is not ours, a kind of the corner missing from `stat`, or any warning.

We write no SPEF. The paths carry lumped net capacitors and no extracted wires, so there is nothing to annotate.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 with `libngspice.so.0` | every simulation, driven through ctypes (one session a worker process, one thread) |
| OpenSTA (`sta`) and Yosys | reading the written Liberty; OpenSTA times the derate script check, the timed path and its SDF, and Yosys maps the counter of `synth/` |
| `signoff` | the project's sign-off; CI runs `signoff run` on `signoff/figard.toml`, `signoff/figard-modes.toml` and `signoff/figard-small.toml`, each whole |
| Python 3.11 with `venv`, GNU make, patch | the package, its tests and signoff's planted faults |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which also lists every part of the specification that is not built yet.

The specification allows ctypes or InSpice for libngspice. We use ctypes, so no InSpice package is installed.

## Kit notes

- The specification names ASYNC_DFFHx1, which this kit has neither as a netlist nor as a Liberty cell. DFFASRHQNx1_ASAP7_75t_R, the kit's only flop with asynchronous set and reset, stands in for it.
- The DC operating point of DFFHQNx1 does not converge with ngspice's default sparse solver (Sparse 1.3), so every deck sets `.options klu`.
- The kit netlists are read where they lie under `$PDK_ROOT/asap7`, and the shipped Liberty and LEF under `$FLOW_HOME/platforms/asap7`. Both variables must be set, as for signoff, and figard stops with an error naming the variable when it is unset, empty or names a folder without the kit. Nothing of the kit is copied into the repository.
- The shift is the BSIM-CMG instance parameter `delvtrand`, set to `-dvthn` on NMOS and `-dvthp` on PMOS. `figard shift-proof` shows it on one-fin devices before anything uses it.
- Stack nodes of the clocked inverters of DFFHQNx1, DFFLQNx2, DHLx1 and ICGx2 float in some states and keep the charge of the last clock phase. Every sequential bench sets them, with the master and slave, from a simulated initialising cycle (`doc/method.rst`, Starting a sequential bench). Held for hundreds of ns, behind a clock stopped at either level, they leak to where the operating point puts them, which moves setup and hold by up to 17 ps at 0.50 V and 44 mV, so the constraint tables hold the worst of the histories that each cell lists (`doc/method.rst`, Histories).

## Layout

| path | contents |
|---|---|
| `figard/` | the package: kit reading, corners, netlist writer, ngspice session and cache, deck templates, measurements, Liberty writer, job pool |
| `figard/cells/` | one description per cell in Liberty's own names |
| `sta/` | the timed path (`path.v`) with the derate script check's SDC (`path.sdc`), and the release's derate scripts |
| `synth/` | the counter that Yosys maps with each corner's libraries, and the techmap of its logic |
| `signoff/` | `figard.toml`, `figard-modes.toml`, `figard-small.toml` and `release.toml` (generated by `figard signoff-config`, `--modes`, `--small` and `--release`), the locked `figard.limits.toml`, `pending` |
| `lib/samples/` | the CI sample's Liberty files, held equal to the build by signoff |
| `tests/` | unit tests; `cases/` for inputs we write, `fixtures/` for files from elsewhere, `faults/` for planted bugs |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | method notes and the design review |
