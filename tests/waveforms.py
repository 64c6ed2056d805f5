"""Known-answer waveforms shared by the tests."""

import numpy as np

VDD = 0.7


def square(time, edges, width):
    """0/VDD pulses of the given width starting at each edge, with 10 ps ramps."""
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, VDD * np.clip(np.minimum((time - edge) / 10e-12,
                                                           (edge + width - time) / 10e-12), 0, 1))
    return value
