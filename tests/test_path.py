import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path
from string import Template

import numpy as np
import pytest
from liberty.parser import parse_liberty

from figard import budget, cells, jobs, kit, netlist, path, sta, written
from figard.characterise import thresholds
from figard.corners import parse
from figard.measure import MeasureError, SettleError
from figard.measure.delay import Setup
from figard.measure.path import arrival, capture
from figard.measure.sequential import StartError
from figard.search import MOST_DOUBLINGS, SearchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FRESH = "tt_0p70v_fresh"
SAMPLE = ROOT / "lib" / "samples" / FRESH
FLOP = "DFFHQNx1_ASAP7_75t_R"
NAND = "NAND2xp33_ASAP7_75t_R"


def libraries(corner=FRESH):
    return [ROOT / "lib" / "samples" / corner / f"{cell}.lib" for cell in (FLOP, NAND)]


# LIMITS AND WORST

@pytest.mark.parametrize("sta_ps, passed", [(110.0, True), (110.001, False), (90.0, True), (89.999, False)])
def test_ten_percent_just_inside_and_just_past(sta_ps, passed):
    assert path.within(sta_ps, 100.0) is passed
    for figure in ("arrival", "period"):
        assert path.Comparison("rise", figure, 100.0, sta_ps).passed is passed


def test_error_is_sta_less_spice_in_percent_of_spice():
    assert path.Comparison("fall", "period", 200.0, 190.0).error_pct == pytest.approx(-5.0)


def _row(errors):
    """A complete row with the period error of each edge given in percent."""
    comparisons = []
    for edge, error in zip(path.EDGES, errors):
        comparisons.append(path.Comparison(edge, "arrival", 100.0, 100.0))
        comparisons.append(path.Comparison(edge, "period", 100.0, 100.0 + error))
    checks = [path.SdfCheck(edge, 100.0, 100.0, 0.0025) for edge in path.EDGES]
    return path.PathTimingRow("tt_0p70v_fresh", comparisons, checks)


@pytest.mark.parametrize("errors", [(3.0, -12.0), (-12.0, 3.0)])
def test_worst_of_the_two_edges_in_both_orders(errors):
    row = _row(errors)
    largest = path.worst(row.comparisons)
    assert largest.error_pct == pytest.approx(-12.0)
    assert not row.passed
    (line,) = row.miss_lines()
    assert f"capture D {largest.edge} period" in line and "-12.00 %" in line


def test_row_within_the_bound_on_both_edges_passes():
    assert _row((9.9, -9.9)).passed


def test_row_missing_a_figure_fails():
    row = _row((1.0, 1.0))
    row.comparisons.pop()
    assert not row.passed


def test_sdf_just_past_its_rounding_fails():
    row = _row((1.0, 1.0))
    row.sdf[0] = path.SdfCheck("rise", 100.0, 100.0025, 0.0025)
    assert row.passed
    row.sdf[0] = path.SdfCheck("rise", 100.0, 100.0026, 0.0025)
    assert not row.passed
    assert "MISS SDF" in row.miss_lines()[0]


def test_compare_without_an_edge_fails():
    timed = {edge: path.Timed(edge, 20.0, (), 100.0, 10.0, 0.0) for edge in path.EDGES}
    measured = {"rise": path.Measured(100.0, 110.0, 50.0, 8)}
    row = path.compare(FRESH, measured, timed, timed)
    assert not row.passed and "capture D fall: no SPICE figures" in row.failures[0]


def test_summary_names_the_worst_of_each_figure():
    text = path.PathTimingRow.summary_part([_row((2.0, -4.0)), _row((5.0, 1.0))])
    assert text == "2 timed path corners, worst arrival +0.00 %, worst period +5.00 %"


# NETLIST AND STIMULUS

def test_the_path_netlist_is_read_as_written():
    stimulus = path.stimulus()
    names = [instance.name for instance in stimulus.netlist.instances]
    assert names == ["launch", "first", "second", "capture"]
    assert stimulus.arriving == "capture_d"
    assert stimulus.netlist.driver("middle")[0].name == "first"
    assert [(i.name, pin) for i, pin in stimulus.netlist.sinks("launch_qn")] == [("first", "A")]


@pytest.mark.parametrize("case, problem", [
    ("path_garbled.v", "cannot read the connections of first"),
    ("path_missing_pin.v", "first connects"),
    ("path_unknown_cell.v", "nokit_DFF_R"),
])
def test_garbled_netlists_fail(case, problem):
    with pytest.raises(path.PathError, match=problem):
        path.read_netlist(CASES / case)


def test_two_modules_fail(tmp_path):
    text = (ROOT / "sta" / "path.v").read_text()
    (tmp_path / "two.v").write_text(text + text)
    with pytest.raises(path.PathError, match="found 2 modules"):
        path.read_netlist(tmp_path / "two.v")


def test_a_loop_between_the_flops_has_no_levels():
    netlist_read = path.read_netlist(CASES / "path_loop.v")
    stimulus = replace(path.stimulus(), netlist=netlist_read, tied_high=("side_a",),
                       net_loads=(("launch_qn", 1.0),))
    with pytest.raises(path.PathError, match="first, second, capture wait on a net with no level"):
        path.settled_levels(stimulus, 0)


def test_capture_pin_moves_with_the_data_as_asked():
    stimulus = path.stimulus()
    for edge, rising in (("rise", 1), ("fall", 0)):
        old, new = path.edge_data(stimulus, edge)
        before, _ = path.settled_levels(stimulus, old)
        after, flops = path.settled_levels(stimulus, new, clock=1)
        assert (before["capture_d"], after["capture_d"]) == (1 - rising, rising)
        # the capture stores the launched value, so its inverting output ends opposite to D
        assert after["data_out"] == 1 - rising and flops["capture"]["D"] == rising


def test_stimulus_refuses_a_port_the_netlist_lacks():
    with pytest.raises(path.PathError, match="nokit_clock is not a port"):
        replace(path.stimulus(), clock="nokit_clock")


def test_stimulus_refuses_a_load_that_is_not_positive():
    with pytest.raises(path.PathError, match="not a positive capacitance"):
        replace(path.stimulus(), net_loads=(("middle", 0.0),))


def test_output_load_is_the_flops_smallest_load_index():
    assert path.stimulus().output_load_ff == 0.72


def _setup(folder):
    return Setup(str(kit.model_card()), str(folder), thresholds(kit.read_header()), 25.0)


def test_period_just_under_the_clock_ramps_is_refused(tmp_path):
    setup, stimulus = _setup(tmp_path), path.stimulus()
    shortest = path.shortest_period(setup, stimulus)
    assert shortest == pytest.approx(50.0)  # two 25 ps ramps of a 20 ps slew
    path.timeline(setup, stimulus, parse(FRESH), shortest, 50.0, 0)
    with pytest.raises(ValueError, match="no room"):
        path.timeline(setup, stimulus, parse(FRESH), shortest - 0.001, 50.0, 0)


def test_deck_and_constraints_hold_the_same_stimulus(tmp_path):
    stimulus = path.stimulus()
    floating = {name: 0.3 for name in path._initial_nodes(stimulus) if "n_m6_g" not in name
                and "n_m11_g" not in name}
    run = path.path_run(_setup(tmp_path), stimulus, parse(FRESH), "rise", floating, 120.0, (50.0, 20.0))
    deck = run.deck
    assert "xlaunch VSS VDD clk data_in launch_qn DFFHQNx1_ASAP7_75t_R" in deck
    assert "xsecond VSS VDD middle side_b capture_d NAND2xp33_ASAP7_75t_R" in deck
    for net in ("launch_qn", "middle", "capture_d"):
        assert f"c{net} {net} 0 1f" in deck
    assert "cdata_out data_out 0 0.72f" in deck
    assert "vtie_side_a side_a 0 {vdd}" in deck and "vtie_side_b side_b 0 {vdd}" in deck

    # launch and capture 50 % crossings one period apart, the clock ramps 25 ps rail to rail
    parameters = dict(run.parameters)
    assert parameters["rc1"] == pytest.approx(25e-12)
    assert parameters["tc3"] - parameters["tc1"] == pytest.approx(120e-12)

    # the budget reads the bench and the design from the title, as the runner logs it
    title = deck.splitlines()[0].lstrip("* ").replace(",", ";")
    assert budget.summarise([("figard.measure.path:capture", title, 0.7, "fresh", 1.0)])[0][:2] == ("timed path",
                                                                                                  "path")

    sdc = path.constraints(stimulus)
    assert "set_clock_transition 20 [get_clocks clk]" in sdc
    assert "set_load 1 [get_nets {launch_qn middle capture_d}]" in sdc
    assert "set_load 0.72 [get_ports data_out]" in sdc
    assert "uncertainty" not in sdc and "set_input_transition" not in sdc


# OPENSTA REPORT AND SDF

@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    stimulus = path.stimulus()
    tables = path.time_with_sta(stimulus, libraries(), folder / "tables", write_sdf=folder / "path.sdf")
    annotated = path.time_with_sta(stimulus, libraries(), folder / "sdf", sdf=folder / "path.sdf")
    return folder, tables, annotated


def _library(cell):
    return parse_liberty((SAMPLE / f"{cell}.lib").read_text())


def _pin_capacitance(cell, pin, edge):
    group = next(p for p in _library(cell).get_groups("cell")[0].get_groups("pin") if str(p.args[0]) == pin)
    return float(group[f"{edge}_capacitance"])


def test_report_holds_the_bench_clock_slew_and_net_loads(timed):
    """Each net's load in OpenSTA is the bench's capacitor plus the Liberty capacitance of the pins it drives."""
    _, tables, _ = timed
    stimulus = path.stimulus()
    loads = dict(stimulus.net_loads)
    for edge, report in tables.items():
        assert report.clock_slew == stimulus.clock_slew_ps
        assert [stage.pin for stage in report.stages] == ["launch/QN", "first/Y", "second/Y"]
        for stage in report.stages:
            instance, _ = stage.pin.split("/")
            net = stimulus.netlist.instance(instance).pins[stage.pin.split("/")[1]]
            sinks = sum(_pin_capacitance(sink.cell, pin, stage.edge) for sink, pin in stimulus.netlist.sinks(net))
            assert stage.cap == pytest.approx(loads[net] + sinks, abs=0.0006), (edge, stage)


def test_arrival_is_the_sum_of_the_three_stage_delays(timed):
    _, tables, _ = timed
    for report in tables.values():
        assert len(report.stages) == 3
        assert report.arrival == pytest.approx(sum(stage.delay for stage in report.stages), abs=0.002)


def _table(cell, pin, related, timing_type, name):
    group = next(p for p in _library(cell).get_groups("cell")[0].get_groups("pin") if str(p.args[0]) == pin)
    timing = next(t for t in group.get_groups("timing") if str(t["related_pin"]).strip('"') == related
                  and str(t.get("timing_type", "combinational")) == timing_type)
    table = timing.get_group(name)
    index_1 = [float(x) for x in table.get_array("index_1")[0]]
    index_2 = [float(x) for x in table.get_array("index_2")[0]]
    values = [[float(x) for x in row] for row in table.get_array("values")]
    return index_1, index_2, values


def _four_entries(index_1, index_2, values, x, y, inside=True):
    """Bilinear interpolation written out from the four entries around (x, y); inside asks that neither lies on a
    grid line."""
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y)
    x0, x1, y0, y1 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
    assert x0 < x < x1 and y0 <= y <= y1 and (y0 < y < y1 or not inside), "the point must lie inside the grid"
    q00, q01, q10, q11 = values[i][j], values[i][j + 1], values[i + 1][j], values[i + 1][j + 1]
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return q00 * (1 - u) * (1 - v) + q10 * u * (1 - v) + q01 * (1 - u) * v + q11 * u * v


def test_sdf_iopath_inside_the_grid_is_the_bilinear_value_of_its_four_entries(timed):
    folder, tables, _ = timed
    text = (folder / "path.sdf").read_text()
    block = text[text.index("(INSTANCE first)"):]
    rise_max = float(re.search(r"\(IOPATH A Y \(\S+::(\S+)\) \(", block).group(1))

    # first/Y rises when launch/QN falls, so its input slew comes from the capture D fall report; the report rounds
    # the load, which is taken whole from the bench capacitor and the Liberty capacitance of second/A
    launch, first, _ = tables["fall"].stages
    assert (launch.edge, first.edge) == ("fall", "rise")
    load = dict(path.stimulus().net_loads)["middle"] + _pin_capacitance(NAND, "A", "rise")
    assert first.cap == pytest.approx(load, abs=0.0006)
    expected = _four_entries(*_table(NAND, "Y", "A", "combinational", "cell_rise"), launch.slew, load)
    assert rise_max == pytest.approx(expected, abs=0.002)
    assert rise_max == pytest.approx(first.delay, abs=0.0006)


def test_period_adds_the_setup_of_the_arriving_slew(timed):
    """OpenSTA's setup is the capture flop's rise_constraint at the data and clock slews, read from four entries."""
    _, tables, _ = timed
    report = tables["rise"]
    arriving = report.stages[-1]
    description = cells.load("DFFHQNx1")
    number = next(k for k, c in enumerate(description.constraints) if c.timing_type == "setup_rising")
    table = written.read_constraint_tables(SAMPLE / f"{FLOP}.lib", description)[(number, "rise_constraint")]
    values = [list(row) for row in table.values]
    expected = _four_entries(table.index_1, table.index_2, values, arriving.slew, report.clock_slew,
                             inside=False)
    assert report.setup == pytest.approx(expected, abs=0.002)
    assert report.period == pytest.approx(report.arrival + expected, abs=0.003)


def test_sdf_read_back_gives_the_table_arrival(timed):
    _, tables, annotated = timed
    for edge in path.EDGES:
        rounding = path.sdf_rounding(len(tables[edge].stages))
        assert abs(annotated[edge].arrival - tables[edge].arrival) <= rounding


def test_an_sdf_that_opensta_warns_on_fails(timed, tmp_path):
    folder, _, _ = timed
    bad = tmp_path / "bad.sdf"
    bad.write_text((folder / "path.sdf").read_text().replace("(INSTANCE first)", "(INSTANCE nokit_first)"))
    with pytest.raises(sta.StaError, match="nokit_first not found"):
        path.time_with_sta(path.stimulus(), libraries(), tmp_path / "run", sdf=bad)


def test_a_missing_sdf_fails(tmp_path):
    with pytest.raises(sta.StaError, match="does not exist"):
        path.time_with_sta(path.stimulus(), libraries(), tmp_path / "run", sdf=tmp_path / "none.sdf")


def _report_text(timed):
    folder, _, _ = timed
    return (folder / "tables" / sta.LOG_FILE).read_text()


@pytest.mark.parametrize("change, problem", [
    (lambda text: text.replace("library setup time", "library hold time"), "one library setup"),
    (lambda text: text.replace("-113.344   data arrival time", "-113.000   data arrival time"), "opposite signs"),
    (lambda text: text[:text.index("Startpoint:", 20)], "found 1 path reports"),
    (lambda text: text.replace("^ capture/D", "x capture/D"), "capture/D once each"),
    (lambda text: "Warning: something\n" + text, "OpenSTA reported"),
    (lambda text: text.replace("Path Type: max", "Path Type: min", 1), "not a max path"),
    (lambda text: re.sub(r"\d+\.\d+(\s+slack)", r"1.000\1", text, count=1), "is not the slack"),
])
def test_garbled_reports_fail(timed, change, problem):
    text = _report_text(timed)
    assert "-113.344   data arrival time" in text
    with pytest.raises((path.PathError, sta.StaError), match=problem):
        path.parse_report(change(text), path.stimulus())


# MEASUREMENT OF ONE RUN

def _waves(node_rises_at, vdd=0.7):
    time = np.linspace(0, 400e-12, 4001)
    clock = np.clip((time - 100e-12) / 25e-12, 0, 1) * vdd
    node = np.clip((time - node_rises_at) / 20e-12, 0, 1) * vdd
    return {"time": time, "v(clk)": clock, "v(capture_d)": node}


def test_arrival_is_clock_crossing_to_node_crossing():
    vectors = _waves(200e-12)
    assert arrival(vectors, 0.7, "clk", 90e-12, "capture_d", True, 0.5, 0.5) == pytest.approx(97.5, abs=0.01)


def test_arrival_not_settled_just_past_ten_percent_fails():
    vectors = _waves(200e-12)
    # at 218.5 ps the node is at 92.5 % of the supply, at 217.5 ps at 87.5 %
    assert arrival(vectors, 0.7, "clk", 90e-12, "capture_d", True, 0.5, 0.5, settle_by=218.5e-12) > 0
    with pytest.raises(SettleError, match="not yet within 10%"):
        arrival(vectors, 0.7, "clk", 90e-12, "capture_d", True, 0.5, 0.5, settle_by=217.5e-12)


def test_arrival_without_a_crossing_fails():
    with pytest.raises(MeasureError, match="no rising crossing"):
        arrival(_waves(500e-12), 0.7, "clk", 90e-12, "capture_d", True, 0.5, 0.5)


def test_a_start_off_its_rail_fails():
    vectors = _waves(200e-12)
    vectors["v(data_out)"] = np.full_like(vectors["time"], 0.7)
    with pytest.raises(StartError):
        capture(vectors, 0.7, "clk", (("v(capture_d)", 1),), (), 0.0, 90e-12, "capture_d", True, 0.5, 0.5, None,
                "data_out", 150e-12, False, (), 300e-12, (("input", 0.5), ("output", 0.5), ("slew_lower", 0.1),
                                                          ("slew_upper", 0.9)))


# SEARCH

class _Runner:
    """Answers the settled run with a clean capture and every trial with a capture that never comes."""

    def __init__(self):
        self.trials = []

    def execute(self, run):
        if run[0] == "settled":
            return {"captured": True, "delay": 50.0, "transition": 20.0, "arrival": 100.0}
        self.trials.append(run[1])
        return {"captured": False, "delay": None, "transition": None, "arrival": 100.0}


def test_a_search_whose_capture_never_stores_the_launched_value_fails(monkeypatch, tmp_path):
    runner = _Runner()
    monkeypatch.setattr(jobs, "runner", lambda: runner)
    monkeypatch.setattr(path, "floating_voltages", lambda *arguments: {})

    def fake_run(setup, stimulus, corner, edge, floating, period_ps=None, reference=None, stretch=1):
        return ("settled",) if period_ps is None else ("trial", period_ps)

    monkeypatch.setattr(path, "path_run", fake_run)
    with pytest.raises(SearchError, match="no bracket"):
        path.measure(_setup(tmp_path), path.stimulus(), parse(FRESH), "rise")
    assert len(runner.trials) == MOST_DOUBLINGS + 2 and runner.trials == sorted(runner.trials)


class _Passing(_Runner):
    """Answers every trial with a clean capture at the settled delay."""

    def execute(self, run):
        if run[0] == "settled":
            return super().execute(run)
        self.trials.append(run[1])
        return {"captured": True, "delay": 50.0, "transition": 20.0, "arrival": 100.0}


def test_a_search_that_passes_down_to_the_shortest_period_fails(monkeypatch, tmp_path):
    runner = _Passing()
    monkeypatch.setattr(jobs, "runner", lambda: runner)
    monkeypatch.setattr(path, "floating_voltages", lambda *arguments: {})
    monkeypatch.setattr(path, "path_run", lambda setup, stimulus, corner, edge, floating, period_ps=None, *rest,
                        **stretch: ("settled",) if period_ps is None else ("trial", period_ps))
    setup = _setup(tmp_path)
    with pytest.raises(SearchError, match="the shortest period the clock allows"):
        path.measure(setup, path.stimulus(), parse(FRESH), "rise")
    assert runner.trials[-1] == pytest.approx(path.shortest_period(setup, path.stimulus()))


# SIMULATION

@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("path")
    for cell in (FLOP, NAND):
        netlist.write(cell, folder / "netlist")
    context = jobs.Context(str(kit.osdi_model()), str(folder / "runs"), str(folder / "cache"))
    return folder, context


def _measure(folder, corner_name, edge, netlist_path):
    setup = _setup(Path(folder) / "netlist")
    return path.measure(setup, path.stimulus(netlist_path), parse(corner_name), edge)


@pytest.mark.spice
def test_a_path_whose_capture_is_never_clocked_fails(spice):
    folder, context = spice
    values, failures = jobs.run_all(context, [(_measure, (str(folder), FRESH, "rise",
                                                          str(CASES / "path_unclocked_capture.v")))], 1)
    assert values == [None]
    (error,) = [error for _, error in failures]
    assert isinstance(error, SettleError) and "did not settle" in str(error)


def _second(folder, period_ps):
    """The capture D rise of the hand-written deck at one period: arrival, capture clock-to-output and the
    output's level at the end, in ps and V."""
    run = folder / "second"
    run.mkdir(exist_ok=True)
    (run / ".spiceinit").write_text(f"osdi {kit.osdi_model()}\nset num_threads=1\n")
    deck = Template((CASES / "path_second.sp").read_text()).substitute(
        model=kit.model_card(), flop=folder / "netlist" / f"{FLOP}.sp", nand=folder / "netlist" / f"{NAND}.sp")
    deck = deck.replace("period=1000p", f"period={period_ps:.4f}p")
    (run / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-2000:] + done.stderr
    found = {}
    for name in ("arrival", "clock_to_q", "final"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M)
        found[name] = float(match.group(1)) if match else None
    return found


@pytest.mark.spice
def test_figures_against_a_second_simulation(spice):
    """The hand-written deck reaches its state through three clock pulses from a free operating point, where the
    bench starts from the cell's history run, so the floating stack nodes differ and the bound is 3 ps on the
    period. The two edges' periods are 12 ps apart at this corner, so a swapped edge or a factor of 2 falls out."""
    folder, context = spice
    values, failures = jobs.run_all(context, [(_measure, (str(folder), FRESH, "rise", str(path.NETLIST)))], 1)
    assert not failures, failures
    (measured,) = values
    assert shutil.which("ngspice")

    settled = _second(folder, 1000.0)
    assert settled["arrival"] * 1e12 == pytest.approx(measured.arrival, abs=0.5)
    assert settled["clock_to_q"] * 1e12 == pytest.approx(measured.settled, abs=0.2)
    target = 1.1 * settled["clock_to_q"]

    shorter, longer = _second(folder, measured.period - 3.0), _second(folder, measured.period + 3.0)
    assert shorter["clock_to_q"] is None or shorter["clock_to_q"] > target or shorter["final"] > 0.07
    assert longer["clock_to_q"] is not None and longer["clock_to_q"] <= target and longer["final"] < 0.07
