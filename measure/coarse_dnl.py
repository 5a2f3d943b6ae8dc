# ---------------------------------------------------------------------------
# coarse_dnl.py    starve DAC current and DNL at every code
# ---------------------------------------------------------------------------
"""DNL of the starve DAC, at every code and at the binary carries.

Reads dac_dnl.txt, written by benches/dac_dnl.sp: the bits v(d5) to v(d0)
counting up, one code every dwell, and the output current i(vmeter). The code
of each dwell is read from the bits, and its current is the mean over the
second half of the dwell. The LSB is the end-point slope.
"""

import os

import numpy as np

from measure import waves

TABLE = "dac_dnl.txt"
BITS = 6
CODES = 2 ** BITS
CARRIES = (2, 4, 8, 16, 32)
SETTLE_LSB = 0.05         # largest drift allowed within the averaging window


def bit_column(b):
    return f"v(d{b})"


def code_at(table, moment, level):
    return sum(int(np.interp(moment, table["time"], table[bit_column(b)]) > level) << b
               for b in range(BITS))


def dwell_starts(table, level):
    """Start of every dwell: each edge of d0, after the first dwell at time zero."""
    time = table["time"]
    edges = np.sort(np.concatenate([waves.crossings(time, table[bit_column(0)], level, edge)
                                    for edge in ("rise", "fall")]))
    if edges.size != CODES - 1:
        raise waves.MeasureError(f"d0 has {edges.size} edges, a full count has {CODES - 1}")
    dwell = float(np.median(np.diff(edges)))
    return np.concatenate(([edges[0] - dwell], edges)), dwell


def measure(table):
    """Return the figures of one run as {name: value}."""
    level = table["v(vdd)"][0] / 2
    if not level > 0:
        raise waves.MeasureError("supply column is not positive")
    time, current = table["time"], table["i(vmeter)"]

    starts, dwell = dwell_starts(table, level)
    currents = np.full(CODES, np.nan)
    halves = []
    for start in starts:
        middle, end = start + dwell / 2, start + dwell * 0.95
        code = code_at(table, (middle + end) / 2, level)
        if not np.isnan(currents[code]):
            raise waves.MeasureError(f"code {code} appears twice")
        first = waves.average(time, current, middle, (middle + end) / 2)
        second = waves.average(time, current, (middle + end) / 2, end)
        currents[code] = (first + second) / 2
        halves.append(abs(second - first))
    if np.any(np.isnan(currents)):
        raise waves.MeasureError(f"codes {np.nonzero(np.isnan(currents))[0].tolist()} missing")

    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise waves.MeasureError("current does not rise from code 0 to code 63")
    drift = max(halves) / lsb
    if drift > SETTLE_LSB:
        raise waves.MeasureError(f"current drifts {drift:.3f} LSB within a dwell")

    dnl = np.diff(currents) / lsb - 1          # dnl[k - 1] belongs to code k
    carries = np.array(CARRIES) - 1
    return {
        "lsb_ua":            lsb * 1e6,
        "base_lsb":          currents[0] / lsb,
        "dnl_max_lsb":       np.abs(dnl).max(),
        "dnl_carry_max_lsb": np.abs(dnl[carries]).max(),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("SIGNOFF_DIR is not set")
    needed = ["v(vdd)", "i(vmeter)"] + [bit_column(b) for b in range(BITS)]
    table = waves.read_table(os.path.join(folder, TABLE), needed)
    for name, value in measure(table).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.run(main)
