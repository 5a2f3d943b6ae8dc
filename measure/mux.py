# ---------------------------------------------------------------------------
# mux.py    coarse mux delay and tap-to-tap skew
# ---------------------------------------------------------------------------
"""Coarse mux figures from the edge table of its bench."""

import os

import numpy as np

from measure import waves

TAPS = 32
TABLE = "mux_edges.txt"
SINK = "v(out)"
SUPPLY = "v(vdd)"


def tap_column(tap):
    return f"v(tap{tap})"


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def single_edge(time, value, level, edge, what):
    """The one crossing of a net that moves once in the run."""
    found = waves.crossings(time, value, level, edge)
    if found.size != 1:
        raise waves.MeasureError(f"{what}: {found.size} {edge} edges, expected 1")
    return found[0]


def path_delays(table):
    """Delay from every tap to out, for the falling and the rising tap.

    A falling tap is the trigger edge and gives a rising out. Returns two
    arrays indexed by tap.
    """
    time = table["time"]
    level = 0.5 * table[SUPPLY][0]
    out_rise = waves.crossings(time, table[SINK], level, "rise")
    out_fall = waves.crossings(time, table[SINK], level, "fall")
    if out_rise.size != TAPS or out_fall.size != TAPS:
        raise waves.MeasureError(
            f"out has {out_rise.size} rising and {out_fall.size} falling edges, expected {TAPS}")

    trigger = np.empty(TAPS)
    release = np.empty(TAPS)
    for tap in range(TAPS):
        value = table[tap_column(tap)]
        fall = single_edge(time, value, level, "fall", f"tap{tap}")
        rise = single_edge(time, value, level, "rise", f"tap{tap}")
        if rise < fall:
            raise waves.MeasureError(f"tap{tap} rises before it falls")
        trigger[tap] = waves.first_after(out_rise, fall, f"out rise after tap{tap}") - fall
        release[tap] = waves.first_after(out_fall, rise, f"out fall after tap{tap}") - rise
        if fall + trigger[tap] > rise:
            raise waves.MeasureError(f"out did not follow tap{tap} before it rose again")
    return trigger, release


def skew_figures(trigger, release):
    """Largest minus smallest delay over the taps, worst of both edges."""
    spread = max(np.ptp(trigger), np.ptp(release))
    return {
        "skew_ps": float(spread) * 1e12,
        "delay_ps": float(np.mean(trigger)) * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("SIGNOFF_DIR is not set")
    needed = [SINK, SUPPLY] + [tap_column(tap) for tap in range(TAPS)]
    table = waves.read_table(os.path.join(folder, TABLE), needed=needed)
    for figure, value in skew_figures(*path_delays(table)).items():
        waves.emit(figure, value)


if __name__ == "__main__":
    waves.run(main)
