from figard.measure import MeasureError
from figard.measure.delay import cell_fields, ramp_ps, render, settle_ps, side_sources
from figard.measure.waveform import integral
from figard.spice.runner import Run

SLEW_PS = 20.0


def capacitance_run(setup, description, pin, side, corner, load_ff):
    """The pin is ramped up at ta and down at tb with every output loaded by the smallest grid load."""
    ramp = ramp_ps(setup, SLEW_PS)
    window = ramp + settle_ps(corner, load_ff)
    ta = 20.0
    tb = ta + window
    stop = tb + window
    outputs = [p.name for p in description.pins if p.direction == "output"]
    fields = dict(cell_fields(setup, description, corner.temperature), pin=pin, side=side_sources(side),
                  loads="\n".join(f"cload_{name.lower()} {name} 0 {load_ff:g}f" for name in outputs))
    parameters = (
        ("vdd", corner.vdd),
        ("dvthn", corner.dvthn),
        ("dvthp", corner.dvthp),
        ("ramp", ramp * 1e-12),
        ("ta", ta * 1e-12),
        ("tb", tb * 1e-12),
    )
    return Run(
        deck=render("capacitance.sp", **fields),
        parameters=parameters,
        analysis=f"tran 1p {stop + 2.0:.1f}p 0 {setup.tmax_ps:g}p",
        vectors=("time", "i(vpin)"),
        measure="figard.measure.capacitance:charge",
        arguments=(("vdd", corner.vdd), ("ta", ta * 1e-12), ("tb", tb * 1e-12), ("stop", stop * 1e-12)),
    )


def charge(vectors, vdd, ta, tb, stop):
    """Charge drawn from the pin's source over each swing, as fF of capacitance."""
    time = vectors["time"]
    current = vectors["i(vpin)"]
    if time[0] > ta or time[-1] < stop * 0.999:
        raise MeasureError("pin current does not span the bench window")

    # the source's branch current flows into its positive node, so charge into the pin is its negative
    rise = -integral(time, current, ta, tb) / vdd
    fall = integral(time, current, tb, stop) / vdd
    for name, value in (("rise", rise), ("fall", fall)):
        if not value > 0:
            raise MeasureError(f"pin {name} capacitance {value * 1e15:.4g} fF is not positive")
    return {"rise": rise * 1e15, "fall": fall * 1e15}
