# ---------------------------------------------------------------------------
# coarse_cell.py    coarse cell delay against starve current
# ---------------------------------------------------------------------------
"""Delay of one coarse cell against master current, and its unstarved share.

Reads cell_current.txt, written by benches/cell_current.sp. Chain k has its
master current in i(vmeterK) and the measured cell between v(sKa) and v(sKb);
the unstarved chain has v(sua) and v(sub). The delay of a cell is the mean of
its rise and fall delays at half the supply.
"""

import os
import re

import numpy as np

from measure import steps, waves

TABLE = "cell_current.txt"
TARGET = 100e-12          # one coarse step, 3.2 ns over 32 cells
LSB = 40e-6 / steps.DIODE_UNITS   # 40 uA reference


def cell_delay(table, before, after, level):
    """Mean of the rise and fall delays from node before to node after."""
    time = table["time"]
    delays = []
    for edge in ("rise", "fall"):
        start = waves.first_after(waves.crossings(time, table[before], level, edge), time[0],
                                  f"{edge} on {before}")
        end = waves.first_after(waves.crossings(time, table[after], level, edge), start,
                                f"{edge} on {after}")
        delays.append(end - start)
    return float(np.mean(delays))


def chains(table):
    """Chain numbers present in the table, in order."""
    found = sorted(int(match.group(1)) for name in table
                   if (match := re.fullmatch(r"i\(vmeter(\d+)\)", name)))
    if len(found) < 3:
        raise waves.MeasureError(f"{len(found)} starved chains, need three or more")
    for k in found:
        for node in (f"v(s{k}a)", f"v(s{k}b)"):
            if node not in table:
                raise waves.MeasureError(f"no column {node}")
    return found


def calibrated_current(currents, delays):
    """Master current at which the delay is TARGET, linear in 1 / current."""
    order = np.argsort(currents)
    inverse = 1 / currents[order]
    delay = delays[order]
    if np.any(np.diff(delay) >= 0):
        raise waves.MeasureError("delay does not fall with every current step")
    if not delay[-1] <= TARGET <= delay[0]:
        raise waves.MeasureError(f"{TARGET * 1e12:.0f} ps lies outside "
                                 f"{delay[-1] * 1e12:.1f} to {delay[0] * 1e12:.1f} ps")
    # np.interp needs rising abscissae: delay falls as the current rises.
    return 1 / np.interp(TARGET, delay[::-1], inverse[::-1])


def measure(table):
    """Return the figures of one run as {name: value}."""
    level = table["v(vdd)"][0] / 2
    if not level > 0:
        raise waves.MeasureError("supply column is not positive")

    currents, delays = [], []
    for k in chains(table):
        current = float(np.mean(table[f"i(vmeter{k})"]))
        if not current > 0:
            raise waves.MeasureError(f"chain {k}: master current {current:g} A is not positive")
        currents.append(current)
        delays.append(cell_delay(table, f"v(s{k}a)", f"v(s{k}b)", level))
    currents = np.array(currents)
    delays = np.array(delays)

    calibrated = calibrated_current(currents, delays)
    unstarved = cell_delay(table, "v(sua)", "v(sub)", level)

    # Current-free part of the delay, from a fit of delay = t0 + k / current
    slope, intercept = np.polyfit(1 / currents, delays, 1)
    return {
        "calibrated_current_ua": calibrated * 1e6,
        "calibrated_code":       calibrated / LSB - steps.BASE_UNITS,
        "unstarved_delay_ps":    unstarved * 1e12,
        "unstarved_share_pct":   unstarved / TARGET * 100,
        "intercept_ps":          intercept * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("SIGNOFF_DIR is not set")
    table = waves.read_table(os.path.join(folder, TABLE), ["v(vdd)", "v(sua)", "v(sub)"])
    for name, value in measure(table).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.run(main)
