"""Measurements of the Yerlin testbenches."""


class MeasurementError(ValueError):
    """A waveform or netlist that a measurement cannot use."""
