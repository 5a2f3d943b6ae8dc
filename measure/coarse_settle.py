# ---------------------------------------------------------------------------
# coarse_settle.py    starve bias settling after a code step
# ---------------------------------------------------------------------------
"""Time for vbp and vbn to come within 1/4 LSB after a 16-LSB code step.

Reads mirror_settle.txt, written by benches/mirror_settle.sp. Copy "up" steps
from code 32 to 48 on the rise of d4, copy "down" from 32 to 16; both step one
LSB more on the rise of d0. That last step gives the volts of one LSB at the
final code, and the level just before it is the final value.
"""

import os

import numpy as np

from measure import waves

TABLE = "mirror_settle.txt"
COPIES = ("up", "down")
NODES = ("vbp", "vbn")
WINDOW = 2e-9             # averaging window for a settled level
STEP_LSB = 16             # size of the code step


def check_settled(time, value, stop, band, what):
    """Fail unless the last two windows before stop agree within band / 4."""
    level = waves.average(time, value, stop - WINDOW, stop)
    earlier = waves.average(time, value, stop - 2 * WINDOW, stop - WINDOW)
    if abs(level - earlier) > band / 4:
        raise waves.MeasureError(f"{what} still moves {abs(level - earlier) * 1e3:.3f} mV "
                                 f"in the last {WINDOW * 1e9:.0f} ns")


def settle_time(time, value, step, stop, final, band):
    """Time from step until value last leaves final +- band, before stop."""
    inside = (time >= step) & (time < stop)
    away = np.abs(value - final) > band
    late = np.nonzero(inside & away)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    # Interpolate the exit between the last sample outside and the next one.
    before = abs(value[last] - final) - band
    after = abs(value[last + 1] - final) - band
    share = before / (before - after) if before != after else 0.0
    exit_time = time[last] + share * (time[last + 1] - time[last])
    return exit_time - step


def copy_figures(table, copy, level):
    time = table["time"]
    step = waves.first_after(waves.crossings(time, table[f"v(d4_{copy})"], level, "rise"),
                             time[0], f"code step of copy {copy}")
    slope = waves.first_after(waves.crossings(time, table[f"v(d0_{copy})"], level, "rise"),
                              step, f"slope step of copy {copy}")
    figures = {}
    for node in NODES:
        value = table[f"v({node}_{copy})"]
        initial = waves.average(time, value, step - WINDOW, step)
        final = waves.average(time, value, slope - WINDOW, slope)
        after = waves.average(time, value, time[-1] - WINDOW, time[-1])
        lsb = abs(after - final)
        if lsb == 0:
            raise waves.MeasureError(f"{node} of copy {copy} does not move with one LSB")
        band = lsb / 4
        check_settled(time, value, slope, band, f"{node} of copy {copy}")
        check_settled(time, value, time[-1], band, f"{node} of copy {copy} after the slope step")
        if abs(final - initial) < STEP_LSB * lsb / 2:
            raise waves.MeasureError(f"{node} of copy {copy} moves "
                                     f"{abs(final - initial) / lsb:.1f} LSB on a {STEP_LSB}-LSB step")
        figures[f"settle_{copy}_{node}_ns"] = settle_time(time, value, step, slope, final,
                                                          band) * 1e9
    return figures


def measure(table):
    """Return the figures of one run as {name: value}."""
    level = table["v(vdd)"][0] / 2
    if not level > 0:
        raise waves.MeasureError("supply column is not positive")
    figures = {}
    for copy in COPIES:
        figures.update(copy_figures(table, copy, level))
    figures["settle_max_ns"] = max(figures.values())
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("SIGNOFF_DIR is not set")
    needed = ["v(vdd)"] + [f"v({node}_{copy})" for copy in COPIES
                           for node in NODES + ("d4", "d0")]
    table = waves.read_table(os.path.join(folder, TABLE), needed)
    for name, value in measure(table).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.run(main)
