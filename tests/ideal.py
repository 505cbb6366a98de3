"""An ideal second-order modulator, NTF = (1 - 1/z)^2, for checking the bitstream measurements."""

import numpy as np


def bitstream(inputs):
    """+-1 bits of an error-feedback loop with a one-bit quantiser and inputs in units of full scale."""
    bits = np.empty(len(inputs))
    last, before = 0.0, 0.0
    for index, value in enumerate(inputs):
        wanted = value - 2 * last + before
        bits[index] = 1.0 if wanted >= 0 else -1.0
        last, before = bits[index] - wanted, last
    return bits


def tone(count, tone_bin, amplitude, offset=0.0, settle=0):
    """A coherent sine of tone_bin cycles in the last count samples, after settle samples."""
    index = np.arange(settle + count) - settle
    return offset + amplitude * np.sin(2 * np.pi * tone_bin * index / count)
