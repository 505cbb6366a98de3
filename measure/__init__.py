"""Measurements on the modulator's bench outputs: spectra, loop margins, settling and bitstreams."""


class MeasureError(Exception):
    """The input cannot give the figure: missing, garbled or too short."""
