import argparse
import sys
from pathlib import Path

from figard import corners
from figard.jobs import WorkerStartError

SMALL_CONFIG = "signoff/figard-small.toml"
MODES_CONFIG = "signoff/figard-modes.toml"


def _corner_list(names):
    """Corners by name; `all` stands for the 30 corners of the release at the kit's nominal supply."""
    if "all" in names:
        if len(names) != 1:
            raise ValueError("--corners all takes no other corner names")
        from figard import kit
        return corners.all_corners(kit.read_header().nom_voltage)
    return [corners.parse(name) for name in names]


def _cells_at(arguments):
    """The corners and the cells built at each: --cells at every corner, else the sample cells CI builds there."""
    corner_list = _corner_list(arguments.corners)
    return corner_list, corners.cells_by_corner([corner.name for corner in corner_list], arguments.cells)


def _report(path, text):
    """Print a report, and also write it where --report names."""
    if path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}", file=sys.stderr)
    print(text, end="")


def characterise_command(arguments):
    from figard import cells
    from figard.characterise import Build, characterise

    build = Build(Path(arguments.build))
    corner_list, held = _cells_at(arguments)
    by_name = {corner.name: corner for corner in corner_list}
    written, failed = [], {}
    for short_names, names in corners.corner_groups(held):
        _, made, lost = characterise(list(short_names), [by_name[name] for name in names], build, arguments.jobs)
        written += made
        failed.update(lost)
    for path in written:
        print(f"wrote {path}")
    for (corner_name, cell), error in sorted(failed.items()):
        print(f"FAILED {cell} at {corner_name}: {error}", file=sys.stderr)
    if failed:
        print("Left out of the written library; each stands in signoff/pending until it passes:", file=sys.stderr)
        for (corner_name, name), error in sorted(failed.items()):
            full = cells.load(name).cell
            print(f"release:liberty:{full}/{corner_name}/present    left out: {error}", file=sys.stderr)
    return 1 if failed else 0


def netlist_command(arguments):
    from figard import cells, netlist

    for name in arguments.cells:
        print(netlist.write(cells.load(name).cell, Path(arguments.build) / "netlist"))
    return 0


def signoff_config_command(arguments):
    from figard import signoff_config

    if arguments.release:
        text, path, command = signoff_config.render_release(), "signoff/release.toml", "figard signoff-config --release"
    elif arguments.small:
        text, path, command = signoff_config.render_small(), SMALL_CONFIG, "figard signoff-config --small"
    elif arguments.modes:
        text, path, command = signoff_config.render_modes(), MODES_CONFIG, "figard signoff-config --modes"
    else:
        text, path, command = signoff_config.render(), "signoff/figard.toml", "figard signoff-config"
    path = Path(arguments.output or path)
    if arguments.check:
        if not path.exists() or path.read_text() != text:
            print(f"{path} differs from what {command} writes; run it and commit the file", file=sys.stderr)
            return 1
        print(f"{path} is current")
        return 0
    path.write_text(text)
    print(f"wrote {path}")
    return 0


def shift_proof_command(arguments):
    from figard import shift

    rows, failures = shift.prove(Path(arguments.build))
    print(shift.report(rows))
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


def grid_study_command(arguments):
    from figard import gridstudy
    from figard.characterise import Build

    corner_list = _corner_list(arguments.corners)
    studies = gridstudy.study(arguments.cells, corner_list, Build(Path(arguments.build)), arguments.jobs)
    failed = dict.fromkeys(f"FAIL {entry.cell} at {entry.corner}: {message}"
                           for entry in studies for message in entry.failures)
    for line in failed:
        print(line, file=sys.stderr)
    if failed:
        print("grid-study: the study is incomplete, so no report is written", file=sys.stderr)
        return 1
    text = gridstudy.report(studies, [corner.name for corner in corner_list])
    _report(arguments.report, text)
    return 0


def verify_command(arguments):
    from figard import verify
    from figard.characterise import Build

    corner_list, held = _cells_at(arguments)
    build = Build(Path(arguments.build))
    rows = verify.verify(held, corner_list, build, arguments.jobs)
    fit_corners = _corner_list(arguments.fit_corners) if arguments.fit_corners else None
    derived, notes = verify.derived_rows(held, corner_list, build, rows, arguments.fit_cells, fit_corners)
    rows += derived
    timed, timed_notes = verify.timed_path_rows(held, corner_list, build, arguments.jobs)
    rows += timed
    notes += timed_notes
    missing = verify.missing_derived(rows, held) if arguments.require_derates else []
    if arguments.require_paths:
        missing += verify.missing_paths(rows, corner_list, held)

    for line in verify.failure_lines(rows):
        print(line, file=sys.stderr)
    for line in verify.misses(rows):
        print(line, file=sys.stderr)
    for line in missing:
        print(f"FAIL {line}", file=sys.stderr)
    if arguments.report:
        path = Path(arguments.report)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(verify.report(rows, [corner.name for corner in corner_list], notes))
        print(f"wrote {path}", file=sys.stderr)
    print(verify.report(rows, notes=notes), end="")
    return 0 if verify.passed(rows) and not missing else 1


def derate_command(arguments):
    from figard import derate, fit, verify
    from figard.characterise import Build

    build = Build(Path(arguments.build))
    corner_list, held = _cells_at(arguments)
    every = verify.every_cell(held)
    made, left = derate.derated_corners(corner_list)
    for corner in left:
        print(f"not derated: {corner.name}, its fresh corner {derate.fresh_corner(corner).name} is not among the "
              f"corners", file=sys.stderr)
    if not made:
        raise ValueError("no aged corner has its fresh corner among the corners")
    derates = [d for corner in made for d in derate.corner_derates(held[corner.name], corner, build)]
    for path in derate.write_tables(derates, build.folder / "derate"):
        print(f"wrote {path}", file=sys.stderr)

    fit_corners = _corner_list(arguments.fit_corners) if arguments.fit_corners else corner_list
    fits = fit.fit_rows(arguments.fit_cells or every, fit_corners, build)

    # derate script, timed where the path's cells are built
    scripts = []
    for corner in made:
        missing = verify.path_missing(held, corner.name)
        if not missing:
            scripts += derate.script_rows(held[corner.name], [corner], build, derates, arguments.sta, "figard derate")
            continue
        print(f"derate script not timed at {corner.name}: {' and '.join(missing)} not built there", file=sys.stderr)
        origin = f"figard derate from the {derate.fresh_corner(corner).name} and {corner.name} libraries"
        derate.write_script(arguments.sta or build.folder / "derate" / "sta", corner.name,
                            [d for d in derates if d.corner == corner.name], origin)
    text = derate.report(derates, fits, scripts, every)
    for line in verify.misses(fits + scripts):
        print(line, file=sys.stderr)
    for line in verify.failure_lines(fits + scripts):
        print(line, file=sys.stderr)
    _report(arguments.report, text)
    failed = [row for row in fits + scripts if not row.passed]
    return 1 if failed else 0


def budget_command(arguments):
    from figard import budget
    from figard.characterise import Build

    if arguments.compare_starts:
        print(budget.compare_starts(Build(Path(arguments.build)), _corner_list(arguments.corners)))
        return 0
    runs = Path(arguments.build) / "runs"
    print(budget.report(budget.summarise(budget.read_runs(runs))))
    print()
    print(budget.points_report(budget.read_points(runs / "points.csv")))
    return 0


def map_command(arguments):
    from figard import mapping

    held = corners.ci_cells()
    names = [corner.name for corner in _corner_list(arguments.corners)] if arguments.corners else list(held)
    results = []
    for name in names:
        short_names = arguments.cells or held.get(name, corners.SAMPLE_CELLS)
        results.append(mapping.check_corner(name, list(short_names), Path(arguments.build)))
        print(results[-1].line(), flush=True)
    return 0 if all(result.passed for result in results) else 1


def probe_command(arguments):
    from figard import probe
    from figard.characterise import Build

    found = probe.probe(arguments.cell, arguments.constraint, arguments.table, arguments.slews, arguments.offsets,
                        corners.parse(arguments.corner), Build(Path(arguments.build)), arguments.load,
                        arguments.pin)
    print("\n".join(found.lines()))
    return 0


def release_report_command(arguments):
    from figard import kit, release

    nominal = kit.read_header().nom_voltage
    names = [corner.name for corner in corners.all_corners(nominal)]
    libraries = Path(arguments.build) / "lib" / corners.Corner(nominal).name
    text = release.render(Path(arguments.folder), Path(arguments.signoff), names, libraries,
                          Path(arguments.explanations))
    path = Path(arguments.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")
    if arguments.derate:
        path = Path(arguments.derate)
        path.write_text(release.render_derate(Path(arguments.folder)))
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="figard", description="Aging-aware characterisation of ASAP7 cells")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("characterise", help="measure cells at corners and write Liberty")
    command.add_argument("--cells", nargs="+", default=None, help="default: the sample cells CI builds at each corner")
    command.add_argument("--corners", nargs="+", default=list(corners.SAMPLE_CORNERS))
    command.add_argument("--jobs", type=int, default=None,
                         help="worker processes (default: the cores this process may use)")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=characterise_command)

    command = commands.add_parser("grid-study", help="measure every grid-cell centre of the written tables against "
                                                     "their bilinear value and propose refined indices")
    command.add_argument("--cells", nargs="+", default=list(corners.SAMPLE_CELLS))
    command.add_argument("--corners", nargs="+", default=list(corners.SAMPLE_CORNERS))
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--build", default="build")
    command.add_argument("--report", default=None, help="also write the study to this markdown file")
    command.set_defaults(handler=grid_study_command)

    command = commands.add_parser("verify", help="search setup, hold and pulse width, and at aged corners simulate "
                                                 "delay and slew, off the grid and compare with the written tables")
    command.add_argument("--cells", nargs="+", default=None,
                         help="default: the sample cells CI builds at each corner; constraints are searched for "
                              "those that have them")
    command.add_argument("--corners", nargs="+", default=list(corners.SAMPLE_CORNERS))
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--build", default="build")
    command.add_argument("--report", default=None, help="also write the table to this markdown file")
    command.add_argument("--fit-cells", nargs="+", default=None,
                         help="cells whose Eq. 3 is checked (default: the cells of the run)")
    command.add_argument("--fit-corners", nargs="+", default=None,
                         help="corners that Eq. 3 is fitted and checked on (default: --corners)")
    command.add_argument("--require-derates", action="store_true",
                         help="fail unless the derates are played back at an nbti, a pbti and a both corner, Eq. 3 is "
                              "checked for one supply and mode, and the derate script at every played-back corner "
                              "where the path's cells are built")
    command.add_argument("--require-paths", action="store_true",
                         help="fail unless the timed path is simulated and timed at every corner where its cells "
                              "are built")
    command.set_defaults(handler=verify_command)

    command = commands.add_parser("derate", help="derate tables of the aged libraries against the fresh ones, the "
                                                 "OpenSTA derate scripts and the Eq. 3 fit")
    command.add_argument("--cells", nargs="+", default=None, help="default: the sample cells CI builds at each corner")
    command.add_argument("--corners", nargs="+", default=list(corners.SAMPLE_CORNERS))
    command.add_argument("--build", default="build")
    command.add_argument("--fit-cells", nargs="+", default=None,
                         help="cells whose Eq. 3 is checked (default: the cells of the run)")
    command.add_argument("--fit-corners", nargs="+", default=None,
                         help="corners that Eq. 3 is fitted and checked on (default: --corners)")
    command.add_argument("--sta", default=None, help="folder of the derate scripts (default: build/derate/sta)")
    command.add_argument("--report", default=None, help="also write the summary to this markdown file")
    command.set_defaults(handler=derate_command)

    command = commands.add_parser("budget", help="summarise the simulations logged under build/runs")
    command.add_argument("--build", default="build")
    command.add_argument("--compare-starts", action="store_true",
                         help="time every sequential bench from its operating point and after an initialising cycle")
    command.add_argument("--corners", nargs="+", default=list(corners.SAMPLE_CORNERS))
    command.set_defaults(handler=budget_command)

    command = commands.add_parser("netlist", help="write the shifted cell netlists")
    command.add_argument("cells", nargs="+")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=netlist_command)

    command = commands.add_parser("signoff-config", help="write the signoff configuration of the CI sample")
    which = command.add_mutually_exclusive_group()
    which.add_argument("--release", action="store_true",
                       help="write signoff/release.toml: every cell built so far at all 30 corners")
    which.add_argument("--small", action="store_true",
                       help=f"write {SMALL_CONFIG}: the cells that CI builds at a few corners only")
    which.add_argument("--modes", action="store_true",
                       help=f"write {MODES_CONFIG}: the sample corners at which CI builds part of the sample")
    command.add_argument("--output", default=None,
                         help=f"default: signoff/figard.toml, {SMALL_CONFIG}, {MODES_CONFIG} or signoff/release.toml")
    command.add_argument("--check", action="store_true", help="fail if the file is not current")
    command.set_defaults(handler=signoff_config_command)

    command = commands.add_parser("shift-proof", help="show that the threshold shift lands as asked")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=shift_proof_command)

    command = commands.add_parser("map", help="map a small counter with each corner's libraries in Yosys and time "
                                               "it in OpenSTA")
    command.add_argument("--cells", nargs="+", default=None,
                         help="default: the cells CI builds at the corner, or the sample cells at any other")
    command.add_argument("--corners", nargs="+", default=None, help="default: the corners CI builds")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=map_command)

    command = commands.add_parser("probe", help="run the setup or hold trial of one table entry at given offsets "
                                                "and print its verdict and pushout")
    command.add_argument("--cell", required=True)
    command.add_argument("--constraint", required=True, help="timing type, e.g. setup_rising")
    command.add_argument("--pin", default=None, help="constrained pin, where the cell has more than one")
    command.add_argument("--table", required=True, help="rise_constraint or fall_constraint")
    command.add_argument("--slews", nargs=2, type=float, required=True, metavar=("CONSTRAINED", "RELATED"),
                         help="slews of the constrained pin and the related pin in ps")
    command.add_argument("--offsets", nargs="+", type=float, required=True, help="offsets to try in ps")
    command.add_argument("--corner", default="tt_0p70v_fresh")
    command.add_argument("--build", default="build")
    command.add_argument("--load", type=float, default=None,
                         help="load in fF (default: the load of the constraint searches)")
    command.set_defaults(handler=probe_command)

    command = commands.add_parser("release-report", help="write the short report of a release build")
    command.add_argument("--folder", default="build/release")
    command.add_argument("--signoff", default="build/signoff/release/report.json")
    command.add_argument("--output", default="reports/release.md")
    command.add_argument("--derate", default=None, help="also write the derate step's report here")
    command.add_argument("--build", default="build", help="build folder whose fresh libraries at the nominal "
                                                          "supply are compared with the kit")
    command.add_argument("--explanations", default="doc/kit_constraints.rst",
                         help="note that explains each constraint table more than 3 ps from the kit")
    command.set_defaults(handler=release_report_command)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (ValueError, KeyError, FileNotFoundError, WorkerStartError) as error:
        print(f"figard: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
