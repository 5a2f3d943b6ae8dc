# ---------------------------------------------------------------------------
# synthetic.py    test waveforms and measurement runner
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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


def run_measure(module, folder, *args, **settings):
    """Run measure.MODULE on a run folder, as a command bench runs."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **settings)
    return subprocess.run([sys.executable, "-m", "measure." + module, *args], env=environment,
                          cwd=ROOT, capture_output=True, text=True)
