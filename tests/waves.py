"""Ramped test waveforms"""

import numpy as np


def toggle(time, edges, high, rise=1e-9):
    """A waveform that starts at 0 V and toggles between 0 and high at each edge time, with a linear ramp."""
    values = np.zeros_like(time)
    level = 0.0
    for edge in edges:
        target = high - level
        values = np.where(time >= edge + rise, target, np.where(time > edge, level + (target - level) * (time - edge) / rise, values))
        level = target
    return values
