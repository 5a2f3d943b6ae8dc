# ---------------------------------------------------------------------------
# synthetic.py    logic waveforms with linear edges for tests
# ---------------------------------------------------------------------------
import numpy as np


def pulses(time, edges, vdd, edge=20e-12):
    """A 0 to vdd waveform; edges is [(time, rising)], each ramp edge long."""
    value = np.zeros_like(time)
    level = 0.0
    for moment, rising in sorted(edges):
        target = vdd if rising else 0.0
        ramp = np.clip((time - moment) / edge, 0.0, 1.0)
        value = np.where(time >= moment, level + (target - level) * ramp, value)
        level = target
    return value
