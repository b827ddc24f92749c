class MeasureError(ValueError):
    """A waveform that does not give the figure asked for."""
