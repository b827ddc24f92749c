from figard import cells, jobs
from figard.characterise import BENCHES, characterise, grid, measure_point, prepare
from figard.tables import bilinear

HALF_BOUND_PCT = 2.0
HALF_BOUND_PS = 0.8
FIGURES = {"cell_rise": "rise_delay", "rise_transition": "rise_transition",
           "cell_fall": "fall_delay", "fall_transition": "fall_transition"}


def centres_job(setup, short_name, arc_index, corner, slews, loads):
    description = cells.load(short_name)
    arc = description.arcs[arc_index]
    bench = BENCHES[arc.timing_type]
    values = {}
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew = (slews[i] + slews[i + 1]) / 2
            load = (loads[j] + loads[j + 1]) / 2
            values[(i, j)] = measure_point(bench, setup, description, arc, corner, slew, load)
    return values


def exceeds(table_value, simulated):
    """Centre error past half the between-point bound (2 % or 0.8 ps, whichever is larger)."""
    return abs(table_value - simulated) > max(HALF_BOUND_PCT / 100 * abs(simulated), HALF_BOUND_PS)


def centre_errors(table, centres, figure):
    """Largest centre error by magnitude (%, ps, slew, load) and the cells past half the bound."""
    worst = None
    flagged = []
    for (i, j), measured in sorted(centres.items()):
        slew = (table.index_1[i] + table.index_1[i + 1]) / 2
        load = (table.index_2[j] + table.index_2[j + 1]) / 2
        predicted = bilinear(table, slew, load)
        error_ps = predicted - measured[figure]
        error_pct = 100 * error_ps / measured[figure]
        if worst is None or abs(error_pct) > abs(worst[0]):
            worst = (error_pct, error_ps, slew, load)
        if exceeds(predicted, measured[figure]):
            flagged.append((i, j))
    if worst is None:
        raise ValueError("no grid-cell centre was measured")
    return worst, flagged


def study(short_names, corners, build, jobs_count=None):
    results, _, failed = characterise(short_names, corners, build, jobs_count)
    if failed:
        raise RuntimeError(f"characterisation failed: {failed}")
    _, descriptions, setup = prepare(short_names, build)

    tasks, slots = [], []
    for corner in corners:
        for name, description in descriptions.items():
            for index, arc in enumerate(description.arcs):
                slews, loads = grid(description, arc)
                tasks.append((centres_job, (setup, name, index, corner, slews, loads)))
                slots.append((corner, name, index))
    values, failures = jobs.run_all(build.context(), tasks, jobs_count)
    if failures:
        raise failures[0][1]

    rows = []
    for (corner, name, index), centres in zip(slots, values):
        result = results[(corner.name, name)]
        arc = descriptions[name].arcs[index]
        timing = next(t for t in result.arcs if (t.pin, t.related_pin) == (arc.pin, arc.related_pin))
        for table_name, figure in FIGURES.items():
            worst, flagged = centre_errors(timing.tables[table_name], centres, figure)
            rows.append((corner.name, descriptions[name].cell, f"{arc.related_pin}->{arc.pin}", table_name,
                         worst, flagged))
    return rows


def report(rows):
    lines = ["| corner | cell | arc | table | worst centre error % | ps | at slew ps | at load fF | cells past half bound |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, cell, arc, table, worst, flagged in rows:
        error_pct, error_ps, slew, load = worst
        lines.append(f"| {corner} | {cell} | {arc} | {table} | {error_pct:+.2f} | {error_ps:+.2f} | {slew:g} | "
                     f"{load:g} | {len(flagged)} |")
    return "\n".join(lines)
