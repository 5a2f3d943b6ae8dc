# ---------------------------------------------------------------------------
# mirror_gain.py    starve mirror gain at one DAC code
# ---------------------------------------------------------------------------
"""Gain of the starve mirror: vbn copy current over DAC current.

Reads mirror_gain.txt, written by benches/mirror_gain.sp: the DAC current
into the PMOS master, i(vdac), and the NMOS diode current, i(vcopy). Each is
the mean over the last WINDOW of the run, which must agree with the window
before it.
"""

import os

from measure import waves

TABLE = "mirror_gain.txt"
WINDOW = 10e-9
SETTLED = 1e-3            # largest change between the last two windows, relative


def settled_mean(time, value, what):
    stop = time[-1]
    last = waves.average(time, value, stop - WINDOW, stop)
    before = waves.average(time, value, stop - 2 * WINDOW, stop - WINDOW)
    if not last > 0:
        raise waves.MeasureError(f"{what} is not positive")
    if abs(last - before) > SETTLED * last:
        raise waves.MeasureError(f"{what} moves {abs(last - before) / last * 100:.2f} % "
                                 f"in the last {WINDOW * 1e9:.0f} ns")
    return last


def measure(table):
    """Return the figures of one run as {name: value}."""
    time = table["time"]
    dac = settled_mean(time, table["i(vdac)"], "DAC current")
    copy = settled_mean(time, table["i(vcopy)"], "copy current")
    return {
        "dac_ua":       dac * 1e6,
        "copy_ua":      copy * 1e6,
        "mirror_gain":  copy / dac,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("SIGNOFF_DIR is not set")
    table = waves.read_table(os.path.join(folder, TABLE), ["i(vdac)", "i(vcopy)"])
    for name, value in measure(table).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.run(main)
