from pathlib import Path
from types import SimpleNamespace

import pytest

from figard import corners, jobs, kit
from figard.characterise import thresholds
from figard.measure.capacitance import capacitance_run
from figard.measure.delay import Setup

pytestmark = pytest.mark.spice

CELLS = Path(__file__).parent / "cases" / "capacitor_cell"
SMALLEST_LOAD_FF = 0.72


def _measure(setup, cell, corner):
    description = SimpleNamespace(
        cell=cell,
        ports=["VSS", "VDD", "A", "Y"],
        pins=[SimpleNamespace(name="A", direction="input"), SimpleNamespace(name="Y", direction="output")],
    )
    run = capacitance_run(setup, description, "A", {}, corner, SMALLEST_LOAD_FF)
    return jobs.runner().execute(run)


def test_ideal_capacitor_is_measured(tmp_path):
    setup = Setup(str(kit.model_card()), str(CELLS), thresholds(kit.read_header()), 25.0)
    corner = corners.parse("tt_0p70v_fresh")
    context = jobs.Context(str(kit.osdi_model()), str(tmp_path / "runs"), str(tmp_path / "cache"))
    tasks = [(_measure, (setup, cell, corner)) for cell in ("CAPX1", "CAPX2")]
    (half, whole), failures = jobs.run_all(context, tasks, jobs=1)
    assert failures == []

    for values, expected in ((half, 0.5), (whole, 1.0)):
        assert values["rise"] == pytest.approx(expected, rel=0.01)
        assert values["fall"] == pytest.approx(expected, rel=0.01)
