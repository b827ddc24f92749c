from dataclasses import dataclass
from pathlib import Path

from figard import corners, jobs, kit, netlist
from figard.measure.delay import render
from figard.spice.runner import Run

CURRENT = 100e-9  # A, constant-current threshold criterion
DRAIN_VOLTS = 0.05
STEP_VOLTS = 0.0005
SHIFTS_MV = (10, 20, 30, 44)
TOLERANCE_MV = 1.0  # requested shift against extracted shift
OTHER_MV = 0.1  # drift allowed on the polarity a mode leaves alone
POLARITIES = {"nmos_rvt": +1, "pmos_rvt": -1}  # sign of gate and drain bias

# one fin at the kit's gate length, written through the same device rule as the cells
KIT_DEVICE = "M0 drain gate 0 0 {model} L=2e-08 W=2.7e-08 nfin=1 $X=0 $Y=0"


@dataclass(frozen=True)
class Row:
    model: str
    mode: str
    shift_mv: int
    fresh_mv: float
    aged_mv: float

    @property
    def moved_mv(self):
        return self.aged_mv - self.fresh_mv


def threshold_run(model, corner, temperature):
    sign = POLARITIES[model]
    device = netlist._device(KIT_DEVICE.format(model=model), "one-fin device")
    deck = render("threshold.sp", model=model, model_card=str(kit.model_card()), temperature=f"{temperature:g}",
                  device=device)
    return Run(
        deck=deck,
        parameters=(("dvthn", corner.dvthn), ("dvthp", corner.dvthp), ("vds", sign * DRAIN_VOLTS)),
        analysis=f"dc vgate 0 {sign * 0.7:g} {sign * STEP_VOLTS:g}",
        vectors=("v-sweep", "i(vdrain)"),
        measure="figard.measure.threshold:constant_current",
        arguments=(("current", CURRENT), ("sweep", "v-sweep")),
    )


def _measure_all(temperature):
    runner = jobs.runner()
    states = [corners.Corner(0.7)] + [corners.Corner(0.7, mode, shift)
                                       for mode in corners.MODES for shift in SHIFTS_MV]
    values = {}
    for model in POLARITIES:
        for corner in states:
            values[(model, corner.mode, corner.shift_mv)] = runner.execute(threshold_run(model, corner, temperature))["vth"]
    return values


def expected_mv(model, mode, shift_mv):
    """Threshold move that a mode asks of a polarity: NMOS rises, PMOS falls (more negative)."""
    if model == "nmos_rvt":
        return float(shift_mv) if mode in ("pbti", "both") else 0.0
    return -float(shift_mv) if mode in ("nbti", "both") else 0.0


def judge(rows):
    failures = []
    for row in rows:
        expected = expected_mv(row.model, row.mode, row.shift_mv)
        bound = TOLERANCE_MV if expected else OTHER_MV
        if abs(row.moved_mv - expected) > bound:
            failures.append(f"{row.model} {row.mode}{row.shift_mv}: threshold moved {row.moved_mv:+.3f} mV, "
                            f"expected {expected:+.1f} mV within {bound} mV")
    return failures


def rows_from(values):
    rows = []
    for model in POLARITIES:
        fresh = values[(model, "fresh", 0)] * 1e3
        for mode in corners.MODES:
            for shift in SHIFTS_MV:
                rows.append(Row(model, mode, shift, fresh, values[(model, mode, shift)] * 1e3))
    return rows


def prove(build):
    context = jobs.Context(str(kit.osdi_model()), str(Path(build) / "runs"), str(Path(build) / "cache"))
    results, failures = jobs.run_all(context, [(_measure_all, (kit.read_header().nom_temperature,))], 1)
    if failures:
        raise failures[0][1]
    rows = rows_from(results[0])
    return rows, judge(rows)


def report(rows):
    lines = ["| device | mode | asked mV | fresh Vth mV | aged Vth mV | moved mV |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.model} | {row.mode} | {row.shift_mv} | {row.fresh_mv:.3f} | {row.aged_mv:.3f} | "
                     f"{row.moved_mv:+.3f} |")
    return "\n".join(lines)
