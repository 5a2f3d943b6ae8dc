# ---------------------------------------------------------------------------
# fine.py    fine step, mismatch step and bias recovery
# ---------------------------------------------------------------------------
"""Fine line figures from the edge tables of its benches."""

import os
import sys

import numpy as np

from measure import waves

SOURCE = "v(line_in)"
SINK = "v(trig_out)"
SUPPLY = "v(vdd)"
BIAS = "v(vfbb)"

# ---------------------------------------------------------------------------
# Bench schedules
# ---------------------------------------------------------------------------
# Codes 0 to 32, then code 32 once more.
STEP_CODES = 33
STEP_TRIGGERS = STEP_CODES + 1

# Unit 15 alone changes between the two triggers.
MISMATCH_TRIGGERS = 2

# Settled code 0, four after the jump up, settled code 32, four after the
# jump down. The delays after each jump are in ns from the code change.
RECOVERY_WAITS = (20, 40, 80, 100)
RECOVERY_TRIGGERS = 2 * (1 + len(RECOVERY_WAITS))

# Largest change in delay with the code unchanged, as a share of the median
# step. The simulation error grows with the edge times, and so does the step.
REPEAT_SHARE = 0.05

# vfbb at each trigger: within a share of the supply of the divider's five
# sixths, and within a spread in V of the other triggers of the run. A false
# operating point left vfbb at 0 V (design notes 5.5). Mismatch moves vfbb
# by up to 7 mV (30 samples at tt), and well leakage moves it by 0.7 mV from
# code 0 to code 32 at slow; one code's triggers agree within microvolts.
BIAS_SHARE  = 5 / 6
BIAS_BAND   = 0.02
BIAS_SPREAD = 2e-3


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def trigger_delays(table, count):
    """Delay of every rising trigger from the line input to trig_out.

    Both nets are read at half the supply. Every input edge must produce one
    output edge before the next input edge, and count edges must be found.
    """
    time = table["time"]
    level = 0.5 * table[SUPPLY][0]
    starts = waves.crossings(time, table[SOURCE], level, "rise")
    ends = waves.crossings(time, table[SINK], level, "rise")
    if starts.size != count:
        raise waves.MeasureError(f"{starts.size} trigger edges, expected {count}")
    if ends.size != count:
        raise waves.MeasureError(f"{ends.size} output edges, expected {count}")
    if ends[0] < starts[0]:
        raise waves.MeasureError("output edge ahead of the first trigger")

    delays = []
    for index, start in enumerate(starts):
        end = waves.first_after(ends, start, f"output edge after trigger {index}")
        if index + 1 < count and end >= starts[index + 1]:
            raise waves.MeasureError(f"trigger {index} has no output edge before the next")
        delays.append(end - start)
    return np.array(delays)


def unit_steps(delays):
    """Step n is the delay at code n - 1 minus the delay at code n."""
    return delays[:-1] - delays[1:]


def bias_at_triggers(table):
    """vfbb at every trigger's input edge; fails outside the band."""
    vdd = table[SUPPLY][0]
    starts = waves.crossings(table["time"], table[SOURCE], 0.5 * vdd, "rise")
    biases = np.interp(starts, table["time"], table[BIAS])
    for index, bias in enumerate(biases):
        if abs(bias - BIAS_SHARE * vdd) > BIAS_BAND * vdd:
            raise waves.MeasureError(
                f"vfbb {bias:.4f} V at trigger {index}, expected {BIAS_SHARE * vdd:.4f} V")
    return biases


def check_spread(biases):
    """vfbb agrees from trigger to trigger within BIAS_SPREAD."""
    spread = np.max(biases) - np.min(biases)
    if spread > BIAS_SPREAD:
        raise waves.MeasureError(
            f"vfbb spread {spread * 1e3:.2f} mV over the triggers, over {BIAS_SPREAD * 1e3:.0f} mV")


def load(name, count, bias):
    """Trigger delays of a bench's table; bias benches check vfbb as well."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("SIGNOFF_DIR is not set")
    needed = [SOURCE, SINK, SUPPLY] + ([BIAS] if bias else [])
    table = waves.read_table(os.path.join(folder, name), needed=needed)
    delays = trigger_delays(table, count)
    if bias:
        check_spread(bias_at_triggers(table))
    return delays


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def step_figures(delays):
    """Figures of the code sweep, from the delays of its triggers."""
    steps = unit_steps(delays[:STEP_CODES])
    median = np.median(steps)
    repeat = delays[STEP_CODES - 1] - delays[STEP_CODES]
    if abs(repeat) > REPEAT_SHARE * abs(median):
        raise waves.MeasureError(
            f"delay moved {repeat * 1e12:.3f} ps with the code unchanged, "
            f"over {REPEAT_SHARE:.0%} of the {median * 1e12:.3f} ps median step")
    return {
        "step_median_ps": float(median) * 1e12,
        "step_min_ps": float(np.min(steps)) * 1e12,
        "step_max_ps": float(np.max(steps)) * 1e12,
        "range_ps": float(delays[0] - delays[STEP_CODES - 1]) * 1e12,
        "repeat_ps": float(repeat) * 1e12,
    }


def mismatch_figures(delays):
    """Step of the one unit that changes between the two triggers."""
    return {"step_ps": float(delays[0] - delays[1]) * 1e12}


def recovery_figures(delays):
    """Delay error after each code jump, against the settled delay.

    A positive error is a late edge. The worst error 100 ns after a jump is
    also given in units of the mean step.
    """
    waits = len(RECOVERY_WAITS)
    settled_low = delays[0]
    settled_high = delays[1 + waits]
    mean_step = (settled_low - settled_high) / (STEP_CODES - 1)
    if mean_step <= 0:
        raise waves.MeasureError("code 32 is not faster than code 0")

    figures = {}
    worst = 0.0
    for index, wait in enumerate(RECOVERY_WAITS):
        up = delays[1 + index] - settled_high
        down = delays[2 + waits + index] - settled_low
        figures[f"error_up_{wait}ns_ps"] = float(up) * 1e12
        figures[f"error_down_{wait}ns_ps"] = float(down) * 1e12
        if wait == RECOVERY_WAITS[-1]:
            worst = max(abs(up), abs(down))
    figures["error_last_steps"] = float(worst / mean_step)
    return figures


# Table, triggers, figures, and whether each run starts from its own
# operating point with vfbb saved.
BENCHES = {
    "step": ("fine_edges.txt", STEP_TRIGGERS, step_figures, True),
    "mismatch": ("fine_mc_edges.txt", MISMATCH_TRIGGERS, mismatch_figures, True),
    "recovery": ("fbb_recovery_edges.txt", RECOVERY_TRIGGERS, recovery_figures, False),
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise waves.MeasureError(f"usage: python3 -m measure.fine {'|'.join(BENCHES)}")
    name, count, figures, bias = BENCHES[sys.argv[1]]
    for figure, value in figures(load(name, count, bias)).items():
        waves.emit(figure, value)


if __name__ == "__main__":
    waves.run(main)
