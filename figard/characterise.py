from dataclasses import dataclass
from pathlib import Path

from figard import cells, jobs, kit, liberty, netlist
from figard.constraints import pulse_job, pulse_table, setup_hold_job, slices, table_of
from figard.measure import MeasureError, SettleError
from figard.measure.capacitance import capacitance_run
from figard.measure.delay import STRETCHES, Setup, combinational_run, settle_ps
from figard.measure.leakage import condition, leakage_run, states
from figard.measure.sequential import clock_to_output_run, gated_clock_run, transparent_run
from figard.results import CellResult, ConstraintTables, Leakage, PinCapacitance, TimingArc
from figard.tables import Table

BENCHES = {"combinational": combinational_run, "rising_edge": clock_to_output_run, "falling_edge": clock_to_output_run}


def bench(description, arc):
    """The bench of a delay arc; a latch's combinational arc is measured with the latch held open, and a clock
    gate's with the gate enabled."""
    if arc.timing_type == "combinational" and description.is_clock_gate:
        return gated_clock_run
    if arc.timing_type == "combinational" and description.sequential:
        return transparent_run
    return BENCHES[arc.timing_type]


@dataclass(frozen=True)
class Build:
    folder: Path

    @property
    def netlists(self):
        return self.folder / "netlist"

    @property
    def libraries(self):
        return self.folder / "lib"

    def context(self):
        return jobs.Context(str(kit.osdi_model()), str(self.folder / "runs"), str(self.folder / "cache"))


def thresholds(header):
    return {
        "input_rise": header.input_threshold_pct_rise / 100,
        "input_fall": header.input_threshold_pct_fall / 100,
        "output_rise": header.output_threshold_pct_rise / 100,
        "output_fall": header.output_threshold_pct_fall / 100,
        "slew_lower_rise": header.slew_lower_threshold_pct_rise / 100,
        "slew_lower_fall": header.slew_lower_threshold_pct_fall / 100,
        "slew_upper_rise": header.slew_upper_threshold_pct_rise / 100,
        "slew_upper_fall": header.slew_upper_threshold_pct_fall / 100,
    }


def kit_indices(description, pin_name, related_pin, timing_type, table_name):
    """Indices of the kit's own table, one tuple per variable."""
    shipped = kit.shipped_cell(description.cell)
    for pin in shipped.get_groups("pin"):
        if pin.args[0] != pin_name:
            continue
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            kind = str(timing.get("timing_type", "combinational"))
            if related == related_pin and kind == timing_type:
                table = timing.get_group(table_name)
                indices = []
                for name in ("index_1", "index_2"):
                    if table.get(name) is not None:
                        indices.append(tuple(float(x) for x in table.get_array(name)[0]))
                return tuple(indices)
    raise KeyError(f"{description.cell}: the kit has no {timing_type} {table_name} table from {related_pin} to "
                   f"{pin_name}")


def grid(description, arc):
    """Slew and load indices of the kit's own table for this arc."""
    slews, loads = kit_indices(description, arc.pin, arc.related_pin, arc.timing_type, "cell_rise")
    return slews, loads


def constraint_grid(description, constraint):
    """Indices of a constraint's tables: the kit's own, with the description's extra slews on every axis."""
    indices = kit_indices(description, constraint.pin, constraint.related_pin, constraint.timing_type,
                          constraint.tables[0])
    if not constraint.extra_slews:
        return indices
    merged = []
    for index in indices:
        outside = [slew for slew in constraint.extra_slews if not index[0] < slew < index[-1] or slew in index]
        if outside:
            raise ValueError(f"{description.cell} {constraint.timing_type}: extra slews {outside} are not new points "
                             f"inside the kit's index {index}")
        merged.append(tuple(sorted((*index, *constraint.extra_slews))))
    return tuple(merged)


def measure_point(bench, setup, description, arc, corner, slew, load):
    runner = jobs.runner()
    for stretch in STRETCHES:
        try:
            return runner.execute(bench(setup, description, arc, corner, slew, load, stretch))
        except SettleError as error:
            last = error
    raise MeasureError(f"{description.cell} {arc.related_pin}->{arc.pin} at {corner.name}, "
                       f"slew {slew} ps, load {load} fF: {last} (window stretched {STRETCHES[-1]} times)")


def arc_job(setup, short_name, arc_index, corner, slews, loads):
    description = cells.load(short_name)
    arc = description.arcs[arc_index]
    run = bench(description, arc)
    names = ("rise_delay", "rise_transition", "fall_delay", "fall_transition")
    grids = {name: [[None] * len(loads) for _ in slews] for name in names}
    energies = {}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            values = measure_point(run, setup, description, arc, corner, slew, load)
            for name in names:
                grids[name][i][j] = values[name]
            energies[(i, j)] = values
    tables = {
        "cell_rise": grids["rise_delay"],
        "rise_transition": grids["rise_transition"],
        "cell_fall": grids["fall_delay"],
        "fall_transition": grids["fall_transition"],
    }
    tables = {name: Table.from_grid(slews, loads, grid) for name, grid in tables.items()}

    # internal energy: the load's own C V^2 comes out of the rising edge, where the supply charges it
    rise = [[energies[(i, j)]["rise_energy"] - load * corner.vdd ** 2 for j, load in enumerate(loads)]
            for i in range(len(slews))]
    fall = [[energies[(i, j)]["fall_energy"] for j in range(len(loads))] for i in range(len(slews))]
    power = {"rise_power": Table.from_grid(slews, loads, rise), "fall_power": Table.from_grid(slews, loads, fall)}
    return tables, power


def worst_capacitance(measured):
    """Pin capacitance over side states: the largest of each edge, with the range seen."""
    if not measured:
        raise ValueError("no side state was measured")
    rises = [values["rise"] for values in measured]
    falls = [values["fall"] for values in measured]
    return PinCapacitance(rise=max(rises), fall=max(falls),
                          rise_range=(min(rises), max(rises)), fall_range=(min(falls), max(falls)))


def capacitance_job(setup, short_name, capacitance_index, corner, load):
    description = cells.load(short_name)
    entry = description.capacitance[capacitance_index]
    runner = jobs.runner()
    measured = [runner.execute(capacitance_run(setup, description, entry.pin, dict(side), corner, load))
                for side in entry.side or ({},)]
    return worst_capacitance(measured)


def job_weight(task):
    """Rough cost of a job: its searched or swept points times the settle time at its corner."""
    function, arguments = task
    corner = next(argument for argument in arguments if hasattr(argument, "vdd"))
    if function is setup_hold_job:
        rows = arguments[8] if len(arguments) > 8 and arguments[8] is not None else arguments[5]
        points = len(rows) * len(arguments[6]) * 5
    elif function is pulse_job:
        points = len(arguments[5]) * 10
    elif function is arc_job:
        points = len(arguments[4]) * len(arguments[5]) * 2
    else:
        points = 1
    return points * settle_ps(corner, 0.0)


def leakage_job(setup, short_name, corner):
    description = cells.load(short_name)
    runner = jobs.runner()
    found = []
    for inputs, state in states(description):
        values = runner.execute(leakage_run(setup, description, corner, inputs, state))
        found.append(Leakage(condition(description, inputs, state), values["leakage"]))
    return found


def log_points(path, results, failed):
    """One line a searched table kind and prediction source: timing type, cell, corner, supply, source, points and
    trials, for the budget."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as stream:
        for (corner_name, name), result in results.items():
            if (corner_name, name) in failed:
                continue
            for (timing_type, source), runs in sorted(result.search_runs.items()):
                stream.write(f"{timing_type},{result.cell},{corner_name},{result.corner.vdd:g},{source},{len(runs)},"
                             f"{sum(runs)}\n")


def prepare(short_names, build):
    header = kit.read_header()
    descriptions = {name: cells.load(name) for name in short_names}
    for description in descriptions.values():
        netlist.write(description.cell, build.netlists)
    setup = Setup(str(kit.model_card()), str(build.netlists.resolve()), thresholds(header), header.nom_temperature)
    return header, descriptions, setup


def search_order(corners, nominal_vdd):
    """Corners in the order their searches predict from one another: the nominal fresh corner, the other fresh
    corners, then each supply and mode in shift order."""
    def rank(corner):
        return (not (corner.fresh and corner.vdd == nominal_vdd), not corner.fresh, corner.shift_mv, -corner.vdd,
                corner.mode)
    return sorted(corners, key=rank)


def earlier_corners(corner, searched, nominal_vdd):
    """Those of the corners already searched whose answers predict this one's."""
    if corner.fresh:
        return [other for other in searched if other.fresh and other.vdd == nominal_vdd and other.vdd != corner.vdd]
    return [other for other in searched if other.vdd == corner.vdd and other.shift_mv < corner.shift_mv
            and (other.fresh or other.mode == corner.mode)]


def characterise(short_names, corners, build, jobs_count=None):
    """Measure every arc and pin of the cells at the corners and write one Liberty file per cell and corner."""
    header, descriptions, setup = prepare(short_names, build)
    corners = search_order(corners, header.nom_voltage)

    tasks, slots = [], []
    searches = {}  # (cell, constraint, table, slice, corner name) -> task index
    for position, corner in enumerate(corners):
        if corner.temperature != header.nom_temperature:
            raise ValueError(f"corner {corner.name} is at {corner.temperature} C, the kit's tables at "
                             f"{header.nom_temperature} C")
        before = earlier_corners(corner, corners[:position], header.nom_voltage)
        for name, description in descriptions.items():
            smallest_load = None
            for index, arc in enumerate(description.arcs):
                slews, loads = grid(description, arc)
                smallest_load = loads[0] if smallest_load is None else min(smallest_load, loads[0])
                tasks.append((arc_job, (setup, name, index, corner, slews, loads)))
                slots.append((corner.name, name, "arc", index))
            for index, _ in enumerate(description.capacitance):
                tasks.append((capacitance_job, (setup, name, index, corner, smallest_load or 1.0)))
                slots.append((corner.name, name, "capacitance", index))
            for index, constraint in enumerate(description.constraints):
                indices = constraint_grid(description, constraint)
                pulse = constraint.timing_type == "min_pulse_width"
                for table_name in constraint.tables:
                    for rows in [None] if pulse else slices(len(indices[0])):
                        key = (name, index, table_name, rows)
                        needs = tuple(searches[(*key, other.name)] for other in before)
                        if pulse:
                            arguments = (setup, name, index, corner, table_name, indices[0], smallest_load)
                            function = pulse_job
                        else:
                            arguments = (setup, name, index, corner, table_name, indices[0], indices[1],
                                         smallest_load, rows)
                            function = setup_hold_job
                        searches[(*key, corner.name)] = len(tasks)
                        tasks.append((function, arguments, needs) if needs else (function, arguments))
                        slots.append((corner.name, name, "constraint", (index, table_name, rows)))
            tasks.append((leakage_job, (setup, name, corner)))
            slots.append((corner.name, name, "leakage", None))

    values, failures = jobs.run_all(build.context(), tasks, jobs_count, weight=job_weight)

    results, searched = {}, {}
    for corner in corners:
        for name, description in descriptions.items():
            results[(corner.name, name)] = CellResult(description.cell, corner)
    failed = {}
    for index, error in failures:
        corner_name, name, kind, detail = slots[index]
        what = kind if detail is None else f"{kind} {detail}"
        failed[(corner_name, name)] = MeasureError(f"{what}: {type(error).__name__}: {error}")
    for (corner_name, name, kind, index), value in zip(slots, values):
        if (corner_name, name) in failed:
            continue
        result = results[(corner_name, name)]
        description = descriptions[name]
        if kind == "arc":
            arc = description.arcs[index]
            tables, power = value
            result.arcs.append(TimingArc(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, tables, power))
        elif kind == "capacitance":
            result.capacitance[description.capacitance[index].pin] = value
        elif kind == "constraint":
            number, table_name, _ = index
            searched.setdefault((corner_name, name, number, table_name), []).append(value)
        else:
            result.leakage = value

    for (corner_name, name, number, table_name), found in searched.items():
        if (corner_name, name) in failed:
            continue
        description = descriptions[name]
        constraint = description.constraints[number]
        result = results[(corner_name, name)]
        group = next((g for g in result.constraints
                      if (g.pin, g.related_pin, g.timing_type) ==
                      (constraint.pin, constraint.related_pin, constraint.timing_type)), None)
        if group is None:
            group = ConstraintTables(constraint.pin, constraint.related_pin, constraint.timing_type)
            result.constraints.append(group)
        if constraint.timing_type == "min_pulse_width":
            group.tables[table_name] = pulse_table(found[0])
        else:
            indices = constraint_grid(description, constraint)
            group.tables[table_name] = table_of(indices[0], indices[1], found)
        for job in found:
            result.search_runs.setdefault((constraint.timing_type, job.source), []).extend(job.runs)

    log_points(build.folder / "runs" / "points.csv", results, failed)

    written = []
    for (corner_name, name), result in results.items():
        if (corner_name, name) in failed:
            # an earlier run's file must not stand in for a corner that failed now
            (build.libraries / corner_name / f"{result.cell}.lib").unlink(missing_ok=True)
            continue
        path = build.libraries / corner_name / f"{result.cell}.lib"
        liberty.write_file(path, result, descriptions[name], header)
        written.append(path)
    return results, written, failed
