import pytest

from figard import cli, jobs, probe
from figard.constraints import PUSHOUT

SETTLED_PS = 40.0
LIMIT_PS = (1 + PUSHOUT) * SETTLED_PS
COMMAND = ["probe", "--cell", "DFFHQNx1", "--constraint", "setup_rising", "--table", "rise_constraint",
           "--slews", "5", "320"]


class Executor:
    """Measured values by trial offset, None for the settled capture."""

    def __init__(self, values):
        self.values = values

    def execute(self, offset):
        return self.values[offset]


def _values(delay, captured=True):
    return {"captured": captured, "delay": delay, "transition": None if delay is None else 12.0}


def _inline(context, tasks, count=None, weight=None):
    assert count == 1
    return [function(*arguments) for function, arguments in tasks], []


def _trial_offset(setup, description, constraint, corner, data_rising, constrained_ps, related_ps, offset_ps, load_ff,
                  reference=None, stretch=1, history=None):
    return offset_ps


@pytest.fixture
def measured(monkeypatch):
    """Runs the probe in this process with the executor's values instead of simulations."""
    def use(values):
        monkeypatch.setattr(jobs, "run_all", _inline)
        monkeypatch.setattr(jobs, "_runner", Executor({None: _values(SETTLED_PS), **values}))
        monkeypatch.setattr(probe, "constraint_run", _trial_offset)
    return use


def _printed(capsys, tmp_path, offsets):
    assert cli.main([*COMMAND, "--build", str(tmp_path), "--offsets", *offsets]) == 0
    return capsys.readouterr().out.splitlines()


# PRINTED LINES

def test_a_passing_and_a_failing_offset(measured, capsys, tmp_path):
    measured({-12.0: _values(42.0), -3.4: _values(None, captured=False)})
    lines = _printed(capsys, tmp_path, ["-12", "-3.4"])
    assert lines[0].startswith("DFFHQNx1 D setup_rising rise_constraint at tt_0p70v_fresh, D slew 5 ps, CLK slew "
                               "320 ps, load ")
    assert lines[1] == "settled CLK to QN 40.00 ps, limit 44.00 ps (10% pushout)"
    assert lines[3].split() == ["-12.0000", "pass", "42.00", "+5.00"]
    assert lines[4].split() == ["-3.4000", "fail", "no", "output", "edge"]


def test_a_delay_at_the_limit_passes_and_one_just_past_fails(measured, capsys, tmp_path):
    measured({1.0: _values(LIMIT_PS), 2.0: _values(LIMIT_PS + 0.02)})
    lines = _printed(capsys, tmp_path, ["1", "2"])
    assert lines[3].split() == ["1.0000", "pass", "44.00", "+10.00"]
    assert lines[4].split() == ["2.0000", "fail", "44.02", "+10.05"]


def test_a_wrong_value_with_an_edge_in_time_fails(measured, capsys, tmp_path):
    measured({1.0: _values(41.0, captured=False)})
    assert _printed(capsys, tmp_path, ["1"])[3].split()[1] == "fail"


def test_a_latch_hold_is_judged_on_the_held_level(measured, capsys, tmp_path):
    held = {"captured": True, "delay": None, "transition": None}
    measured({5.0: held, 1.0: {**held, "captured": False}})
    arguments = ["probe", "--cell", "DHLx1", "--constraint", "hold_falling", "--table", "fall_constraint",
                 "--slews", "10", "10", "--build", str(tmp_path), "--offsets", "5", "1"]
    assert cli.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "settled D to Q 40.00 ps"
    assert "held level" in lines[2]
    assert [line.split() for line in lines[4:]] == [["5.0000", "pass"], ["1.0000", "fail"]]


def test_a_latch_hold_with_an_output_edge_is_garbled(measured, capsys, tmp_path):
    measured({5.0: _values(41.0)})
    arguments = ["probe", "--cell", "DHLx1", "--constraint", "hold_falling", "--table", "fall_constraint",
                 "--slews", "10", "10", "--build", str(tmp_path), "--offsets", "5"]
    assert cli.main(arguments) == 2
    assert "held output is judged on its level alone" in capsys.readouterr().err


# CHOICES AND GARBLED INPUT

def test_unknown_cell_is_a_clear_error(capsys, tmp_path):
    arguments = [*COMMAND, "--build", str(tmp_path), "--offsets", "1"]
    arguments[2] = "NOCELLx1"
    assert cli.main(arguments) == 2
    assert "NOCELLx1" in capsys.readouterr().err


@pytest.mark.parametrize("option, value, choices", [
    ("--constraint", "recovery_rising", "setup_rising, hold_rising"),
    ("--constraint", "min_pulse_width", "setup_rising, hold_rising"),
    ("--table", "cell_rise", "rise_constraint, fall_constraint"),
])
def test_unknown_constraint_or_table_names_the_choices(capsys, tmp_path, option, value, choices):
    arguments = [*COMMAND, "--build", str(tmp_path), "--offsets", "1"]
    arguments[arguments.index(option) + 1] = value
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    assert value in error and f"choices: {choices}" in error


def test_a_cell_without_setup_or_hold_has_no_choices(capsys, tmp_path):
    arguments = [*COMMAND, "--build", str(tmp_path), "--offsets", "1"]
    arguments[2] = "INVx1"
    assert cli.main(arguments) == 2
    assert "no setup or hold constraint" in capsys.readouterr().err


@pytest.mark.parametrize("slews", [["0", "320"], ["5", "nan"]])
def test_a_slew_that_is_not_positive_fails(capsys, tmp_path, slews):
    arguments = [*COMMAND, "--build", str(tmp_path), "--offsets", "1"]
    arguments[arguments.index("--slews") + 1:arguments.index("--slews") + 3] = slews
    assert cli.main(arguments) == 2
    assert "slew" in capsys.readouterr().err


def test_garbled_trial_values_fail(measured, capsys, tmp_path):
    measured({1.0: {"captured": "yes", "delay": 41.0, "transition": 12.0}})
    assert cli.main([*COMMAND, "--build", str(tmp_path), "--offsets", "1"]) == 2
    assert "captured is not true or false" in capsys.readouterr().err


# SIMULATED
@pytest.mark.spice
def test_a_trial_with_the_data_long_settled_passes_at_the_settled_delay(capsys, tmp_path):
    lines = _printed(capsys, tmp_path, ["80"])
    _, verdict, _, pushout = lines[3].split()
    assert verdict == "pass"
    assert abs(float(pushout)) < 0.5


# ICGx2 constrains ENA and SE against CLK with the same timing types, so its probe names the pin.
ICG = ["probe", "--cell", "ICGx2", "--constraint", "setup_rising", "--table", "rise_constraint", "--slews", "40", "40"]


def test_a_cell_with_two_pins_of_one_timing_type_needs_the_pin(capsys, tmp_path):
    assert cli.main([*ICG, "--build", str(tmp_path), "--offsets", "1"]) == 2
    assert "2 setup_rising constraints, on ENA and SE; name the pin" in capsys.readouterr().err


def test_a_pin_without_the_timing_type_names_the_choices(capsys, tmp_path):
    assert cli.main([*ICG, "--pin", "CLK", "--build", str(tmp_path), "--offsets", "1"]) == 2
    assert "no setup_rising constraint on pin CLK; choices: ENA, SE" in capsys.readouterr().err


@pytest.mark.parametrize("pin", ["ENA", "SE"])
def test_the_named_pin_picks_its_constraint(pin):
    from figard import cells
    description = cells.load("ICGx2")
    number = probe.constraint_of(description, "hold_rising", "fall_constraint", pin)
    assert (description.constraints[number].pin, description.constraints[number].timing_type) == (pin, "hold_rising")
