from dataclasses import replace

import pytest

from figard import cells, corners, jobs, kit, netlist
from figard.characterise import bench, thresholds
from figard.constraints import pulse_point, setup_hold_point
from figard.measure.delay import TMAX_PS as BENCH_TMAX_PS, Setup
from figard.measure.sequential import (StartError, clock_to_output_run, constraint_run, initial_nodes,
                                       pulse_run, pulse_values)

pytestmark = pytest.mark.spice

CELL = "DFFHQNx1"
CELLS = ("DFFHQNx1", "DFFLQNx2", "DHLx1", "ICGx2")
CORNERS = ("tt_0p70v_fresh", "tt_0p50v_both44")


def start_corners(cell):
    """DFFHQNx1 at both corners; the later cells at the corner where the floating nodes move most, because CI has
    no room for both (reports/budget.md)."""
    return CORNERS if cell == CELL else CORNERS[1:]


# Searches at the corner where the floating nodes move most only; DFFHQNx1's setup and hold at 0.70 V are held to
# an initialising cycle by tests/test_constraint_sweep.py. DFFLQNx2's searches run DFFHQNx1's benches with the
# clock levels swapped and are left out with the cell's CI corner (reports/budget.md, Histories in CI).
SEARCH_CORNERS = CORNERS[1:]
SEARCH_CELLS = ("DFFHQNx1", "DHLx1", "ICGx2")
OTHER_CELL = "DHLx1"  # the clock gate opens on the same initialising cycle
TMAX_PS = 0.25  # fine enough that the bound measures the start, not the time step
SETTLED_PS = 0.1
ANSWER_PS = 0.2
LOAD_FF = 0.72



def searches(cell):
    """(timing type, table, constrained slew, related slew, data value, history) of each search of a cell: both
    data edges of setup and hold at 40 ps, and each pulse the kit gives, the high one storing 0 and the low one
    storing 1, off the pulse floor at 10 ps, all after the first history; and the latch's setup with the data
    rising after a closed phase that held the other state."""
    found = []
    description = cells.load(cell)
    for constraint in description.constraints:
        # the clock gate's test pin runs on the same benches as its enable
        if cell == "ICGx2" and constraint.pin == "SE":
            continue
        for table in constraint.tables:
            if constraint.timing_type == "min_pulse_width":
                # the clock gate's high pulse is searched enabled only
                value = int(table == "fall_constraint")
                value = value if value in pulse_values(description, constraint, table) else 1 - value
                found.append((constraint.timing_type, table, 10.0, None, value, None))
            else:
                found.append((constraint.timing_type, table, 40.0, 40.0, None, None))
    if cell == OTHER_CELL:
        setup = next(c for c in description.constraints if c.timing_type.startswith("setup"))
        found.append((setup.timing_type, "rise_constraint", 40.0, 40.0, None, "other"))
    return found


def _setup(folder, tmax=TMAX_PS):
    return Setup(str(kit.model_card()), str(folder), thresholds(kit.read_header()), 25.0, tmax)


# WORKER SIDE
def _clock_to_output(folder, cell, number, corner_name, full):
    description = cells.load(cell)
    arc = description.arcs[number]
    run = bench(description, arc)(_setup(folder), description, arc, corners.parse(corner_name), 20.0, 1.44, full=full)
    assert (".nodeset" in run.deck) != full
    return jobs.runner().execute(run)


def _search(folder, cell, corner_name, timing_type, table_name, constrained, related, data_value, history, guess,
            full):
    """One search at the fine time step; a first search at the default one gives the guess if none is given."""
    description = cells.load(cell)
    constraint = next(c for c in description.constraints if c.timing_type == timing_type)
    corner = corners.parse(corner_name)
    if guess is None:
        guess = _point(_setup(folder, BENCH_TMAX_PS), description, constraint, corner, table_name, constrained,
                       related, data_value, None, None, full, history)
    return _point(_setup(folder), description, constraint, corner, table_name, constrained, related, data_value, guess,
                  2.0, full, history)  # a 0.2 ps first step around a known answer


def _search_decks(folder, cell, corner_name):
    """Whether the settled run and a trial of each search carry a nodeset, with the short start and the full one."""
    description = cells.load(cell)
    corner = corners.parse(corner_name)
    found = []
    for timing_type, table_name, constrained, related, data_value, history in searches(cell):
        constraint = next(c for c in description.constraints if c.timing_type == timing_type)
        rising = table_name == "rise_constraint"
        for full in (False, True):
            for offset, settled in ((None, None), (30.0, (60.0, 20.0))):
                if timing_type == "min_pulse_width":
                    run = pulse_run(_setup(folder), description, constraint, corner, rising, data_value, constrained,
                                    offset, LOAD_FF, reference=settled, full=full, history=history)
                else:
                    run = constraint_run(_setup(folder), description, constraint, corner, rising, constrained, related,
                                         offset, LOAD_FF, reference=settled, full=full, history=history)
                found.append((timing_type, table_name, full, offset, ".nodeset" in run.deck))
    return found


def _point(setup, description, constraint, corner, table_name, constrained, related, data_value, guess, change, full,
           history):
    if constraint.timing_type == "min_pulse_width":
        point = pulse_point(setup, description, constraint, corner, table_name, constrained, data_value, LOAD_FF,
                            guess, change, full=full, history=history)
    else:
        point = setup_hold_point(setup, description, constraint, corner, table_name, constrained, related, LOAD_FF,
                                 guess, change, full=full, history=history)
    return point.value


# SHORT START AGAINST THE FULL STIMULUS
@pytest.fixture(scope="module")
def context(tmp_path_factory):
    folder = tmp_path_factory.mktemp("start")
    for cell in CELLS:
        netlist.write(cells.load(cell).cell, folder / "netlist")
    runs = jobs.Context(str(kit.osdi_model()), str(folder / "runs"), str(folder / "cache"))
    return runs, folder / "netlist"


def _run(context, tasks):
    runs, _ = context
    values, failures = jobs.run_all(runs, tasks, 2)
    assert not failures, failures
    return values


# every delay arc, the latch's open data-to-output arc among them
@pytest.mark.parametrize("cell", CELLS)
def test_clock_to_output_matches_the_full_stimulus(context, cell):
    folder = str(context[1])
    arcs = range(len(cells.load(cell).arcs))
    cases = [(corner, number) for corner in start_corners(cell) for number in arcs]
    tasks = [(_clock_to_output, (folder, cell, number, corner, full)) for corner, number in cases
             for full in (False, True)]
    values = _run(context, tasks)
    for position, case in enumerate(cases):
        short, full = values[2 * position], values[2 * position + 1]
        for name in ("rise_delay", "fall_delay"):
            assert abs(short[name] - full[name]) <= SETTLED_PS, (case, name, short[name], full[name])


@pytest.mark.parametrize("cell", SEARCH_CELLS)
def test_constraint_answers_match_the_full_stimulus(context, cell):
    folder = str(context[1])
    cases = [(cell, corner, *search) for corner in SEARCH_CORNERS for search in searches(cell)]
    short = _run(context, [(_search, (folder, *case, None, False)) for case in cases])
    full = _run(context, [(_search, (folder, *case, answer, True)) for case, answer in zip(cases, short)])
    misses = [(case, a, b) for case, a, b in zip(cases, short, full) if abs(a - b) > ANSWER_PS]
    assert not misses, misses


# the short start compared above is the one the searches use, with the nodeset of its operating point
@pytest.mark.parametrize("cell", CELLS)
def test_the_short_start_of_every_search_carries_the_nodeset(context, cell):
    found = _run(context, [(_search_decks, (str(context[1]), cell, corner)) for corner in start_corners(cell)])
    decks = [deck for decks in found for deck in decks]
    assert len(decks) == 4 * len(searches(cell)) * len(start_corners(cell))
    assert [deck for deck in decks if deck[4] == deck[2]] == []


def test_full_stimulus_differs_from_a_start_without_floating_nodes(context):
    """The floating stack nodes are what the history run adds; without them the 0.50 V start is off by ps."""
    folder = str(context[1])
    values = _run(context, [(_bare_clock_to_output, (folder, "tt_0p50v_both44")),
                            (_clock_to_output, (folder, CELL, 0, "tt_0p50v_both44", True))])
    assert abs(values[0]["fall_delay"] - values[1]["fall_delay"]) > 1.0


def _bare_clock_to_output(folder, corner_name):
    """Clock-to-output of the flop with its floating nodes left out of the short start; the run is built in the
    worker, whose session finds the operating point of its nodeset."""
    description = cells.load(CELL)
    bare = replace(description, floating=())
    run = clock_to_output_run(_setup(folder), bare, bare.arcs[0], corners.parse(corner_name), 20.0, 1.44)
    return jobs.runner().execute(run)


def _wrong_start(folder, cell, node):
    """A setup trial whose start puts one storage node at the other rail, run to its verdict."""
    description = cells.load(cell)
    constraint = next(c for c in description.constraints if c.timing_type.startswith("setup"))
    corner = corners.parse("tt_0p70v_fresh")
    run = constraint_run(_setup(folder, BENCH_TMAX_PS), description, constraint, corner, True, 40.0, 40.0, 20.0,
                         LOAD_FF, reference=(60.0, 20.0))
    parameters = dict(run.parameters)
    name = f"ls{initial_nodes(description).index(node) + 1}"
    parameters[name] = corner.vdd - parameters[name]
    try:
        jobs.runner().execute(replace(run, parameters=tuple(parameters.items())))
    except StartError as error:
        return str(error)
    return None


@pytest.mark.parametrize("cell, node", [("DFFHQNx1", "N_M6_g"), ("DFFHQNx1", "N_M11_g"), ("DFFLQNx2", "N_M6_g"),
                                        ("DFFLQNx2", "N_M11_g"), ("DHLx1", "N_M7_g"), ("ICGx2", "N_M6_g")])
def test_a_start_in_the_wrong_state_fails(context, cell, node):
    (message,) = _run(context, [(_wrong_start, (str(context[1]), cell, node))])
    assert message is not None and "expected" in message
