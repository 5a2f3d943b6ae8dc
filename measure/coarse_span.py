# ---------------------------------------------------------------------------
# coarse_span.py    coarse line span, cell steps and supply charge
# ---------------------------------------------------------------------------
"""Span of the 32 coarse cells, the spread of their steps, and supply charge.

Reads line_span.txt, written by benches/line_span.sp: time, v(vdd), the
supply branch current i(vdd) and the chain nodes v(xline.t0) to v(xline.t32).
Steps are taken at half the supply on both edges, each tap after the one
before it. The charge of an edge is the supply charge above the idle bias
current, from just before t0 moves until the next edge or the end of the run.
"""

import os

import numpy as np

from measure import waves

CELLS = 32
TABLE = "line_span.txt"
SUPPLY = "i(vdd)"
LEAD = 0.3e-9             # window opens this long before t0 crosses
IDLE = 0.9e-9             # length of the idle window before the first edge
TAIL = 0.5e-9             # end of a window that must be back at idle
TAIL_SHARE = 0.02         # largest charge share left in the tail
TRIGGER_RATE = 100e6      # trigger rate of the power figure


def tap(k):
    return f"v(xline.t{k})"


def edge_times(table, level, edge, start):
    """Crossing of every tap, each after the previous tap's crossing."""
    time = table["time"]
    times = []
    moment = start
    for k in range(CELLS + 1):
        moment = waves.first_after(waves.crossings(time, table[tap(k)], level, edge), moment,
                                   f"{edge} on t{k}")
        times.append(moment)
    return np.array(times)


def edge_charge(time, current, idle, start, stop, what):
    """Charge above the idle current from start to stop; fails if still moving."""
    charge = (waves.average(time, current, start, stop) - idle) * (stop - start)
    tail = (waves.average(time, current, stop - TAIL, stop) - idle) * TAIL
    if not charge > 0:
        raise waves.MeasureError(f"{what}: supply charge {charge:g} C is not positive")
    if abs(tail) > TAIL_SHARE * charge:
        raise waves.MeasureError(f"{what}: supply current has not returned to idle "
                                 f"by {stop * 1e9:.3f} ns")
    return charge


def measure(table):
    """Return the figures of one run as {name: value}."""
    vdd = table["v(vdd)"][0]
    level = vdd / 2
    if not level > 0:
        raise waves.MeasureError("supply column is not positive")
    time = table["time"]

    rise = edge_times(table, level, "rise", time[0])
    fall = edge_times(table, level, "fall", rise[0])

    rise_steps = np.diff(rise)
    fall_steps = np.diff(fall)
    steps = np.concatenate((rise_steps, fall_steps))

    # ngspice gives a source's branch current into its positive node.
    supply = -table[SUPPLY]
    idle = waves.average(time, supply, rise[0] - LEAD - IDLE, rise[0] - LEAD)
    charge_rise = edge_charge(time, supply, idle, rise[0] - LEAD, fall[0] - LEAD, "rising edge")
    charge_fall = edge_charge(time, supply, idle, fall[0] - LEAD, time[-1], "falling edge")

    return {
        "span_ns":               (rise[-1] - rise[0]) * 1e9,
        "span_fall_ns":          (fall[-1] - fall[0]) * 1e9,
        "cell_step_min_ps":      steps.min() * 1e12,
        "cell_step_max_ps":      steps.max() * 1e12,
        "rise_fall_max_ps":      np.abs(rise_steps - fall_steps).max() * 1e12,
        "supply_charge_rise_pc": charge_rise * 1e12,
        "supply_charge_fall_pc": charge_fall * 1e12,
        "power_100mhz_uw":       (charge_rise + charge_fall) * vdd * TRIGGER_RATE * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("SIGNOFF_DIR is not set")
    needed = ["v(vdd)", SUPPLY] + [tap(k) for k in range(CELLS + 1)]
    table = waves.read_table(os.path.join(folder, TABLE), needed)
    for name, value in measure(table).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.run(main)
