"""Figures of the capacitive link from the waveforms that a bench writes."""


class MeasureError(Exception):
    """A figure that can't be measured from this run."""
