class MeasureError(ValueError):
    """A waveform that does not give the figure asked for."""


class RailError(MeasureError):
    """The output is away from a rail where the bench expects it, or never gets through its levels."""


class SettleError(MeasureError):
    """The output did not reach its rail inside the bench window."""
