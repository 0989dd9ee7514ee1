"""Waveform measurements"""


class MeasureError(ValueError):
    """A measurement that cannot be made or decided."""
