# ---------------------------------------------------------------------------
# pd_offset.py    aperture of each detector instance, for mismatch
# ---------------------------------------------------------------------------
"""Flip of each of the four detectors of pd_aperture, by
``python3 -m measure.pd_offset`` in the run folder named by SIGNOFF_DIR.

pd_aperture holds one detector, with its own tap buffers, for each pattern.
Under mismatch each is its own draw, so the mean of two patterns that
aperture_ps prints has the sigma of one detector over the square root of
two. This prints the flip of every instance as well as the figures of
``measure.pd aperture``.
"""

import os

from measure import pd, waves


def measure(folder, vdd):
    """Figures of measure.pd aperture, and flip_NAME_ps for every pattern."""
    figures, flips = pd.aperture(folder, vdd)
    for polarity, pair in flips.items():
        # pd.aperture keeps the flips of a polarity in PATTERNS order.
        names = [name for name, (edge, _) in pd.PATTERNS.items() if edge == polarity]
        for name, flip in zip(names, pair):
            figures[f"flip_{name}_ps"] = flip * 1e12
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        raise waves.MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    for name, value in measure(folder, float(supply)).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.run(main)
