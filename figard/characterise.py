from dataclasses import dataclass
from pathlib import Path

from figard import cells, jobs, kit, liberty, netlist
from figard.measure import MeasureError
from figard.measure.capacitance import capacitance_run
from figard.measure.delay import STRETCHES, SettleError, Setup, combinational_run, edge_run
from figard.results import CellResult, PinCapacitance, TimingArc
from figard.tables import Table

BENCHES = {"combinational": combinational_run, "rising_edge": edge_run, "falling_edge": edge_run}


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


def grid(description, arc):
    """Slew and load indices of the kit's own table for this arc."""
    shipped = kit.shipped_cell(description.cell)
    for pin in shipped.get_groups("pin"):
        if pin.args[0] != arc.pin:
            continue
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            if related == arc.related_pin and str(timing["timing_type"]) == arc.timing_type:
                table = timing.get_group("cell_rise")
                slews = [float(x) for x in table.get_array("index_1")[0]]
                loads = [float(x) for x in table.get_array("index_2")[0]]
                return tuple(slews), tuple(loads)
    raise KeyError(f"{description.cell}: the kit has no {arc.timing_type} table from {arc.related_pin} to {arc.pin}")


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
    bench = BENCHES[arc.timing_type]
    names = ("rise_delay", "rise_transition", "fall_delay", "fall_transition")
    grids = {name: [[None] * len(loads) for _ in slews] for name in names}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            values = measure_point(bench, setup, description, arc, corner, slew, load)
            for name in names:
                grids[name][i][j] = values[name]
    tables = {
        "cell_rise": grids["rise_delay"],
        "rise_transition": grids["rise_transition"],
        "cell_fall": grids["fall_delay"],
        "fall_transition": grids["fall_transition"],
    }
    return {name: Table.from_grid(slews, loads, grid) for name, grid in tables.items()}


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


def prepare(short_names, build):
    header = kit.read_header()
    descriptions = {name: cells.load(name) for name in short_names}
    for description in descriptions.values():
        netlist.write(description.cell, build.netlists)
    setup = Setup(str(kit.model_card()), str(build.netlists.resolve()), thresholds(header), header.nom_temperature)
    return header, descriptions, setup


def characterise(short_names, corners, build, jobs_count=None):
    """Measure every arc and pin of the cells at the corners and write one Liberty file per cell and corner."""
    header, descriptions, setup = prepare(short_names, build)

    tasks, slots = [], []
    for corner in corners:
        if corner.temperature != header.nom_temperature:
            raise ValueError(f"corner {corner.name} is at {corner.temperature} C, the kit's tables at "
                             f"{header.nom_temperature} C")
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

    values, failures = jobs.run_all(build.context(), tasks, jobs_count)

    results = {}
    for corner in corners:
        for name, description in descriptions.items():
            results[(corner.name, name)] = CellResult(description.cell, corner)
    failed = {}
    for index, error in failures:
        failed[(slots[index][0], slots[index][1])] = error
    for (corner_name, name, kind, index), value in zip(slots, values):
        if (corner_name, name) in failed:
            continue
        result = results[(corner_name, name)]
        description = descriptions[name]
        if kind == "arc":
            arc = description.arcs[index]
            result.arcs.append(TimingArc(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, value))
        else:
            result.capacitance[description.capacitance[index].pin] = value

    written = []
    for (corner_name, name), result in results.items():
        if (corner_name, name) in failed:
            continue
        path = build.libraries / corner_name / f"{result.cell}.lib"
        liberty.write_file(path, result, descriptions[name], header)
        written.append(path)
    return results, written, failed
