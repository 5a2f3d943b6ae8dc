# ---------------------------------------------------------------------------
# tap_steps.py    coarse tap steps through chain and mux
# ---------------------------------------------------------------------------
"""Command bench: coarse steps from the chain through the tap mux.

The deck holds the coarse line, its tap buffers and coarse_mux, biased by
starve_dac and starve_mirror at the code that calibrates the corner, and the
first fine unit as the mux load. One ngspice session selects taps 0 to 31 in
turn and runs one launch edge for each, from the operating point, until out
has risen; the last run also holds the t32 rise. Each step is the
difference of the t0-to-out delays of two adjacent taps, normalised to the
span (t0 to t32) of the last run: step * 3.2 ns / span, since calibration
sets the span and a fixed code leaves its error in every step.
"""

import os

import numpy as np

from measure import waves
from measure.steps import Session, preamble

# ---------------------------------------------------------------------------
# Codes and schedule
# ---------------------------------------------------------------------------

# Calibrated code of each corner: the code whose line_span span lies nearest
# 3.2 ns at 40 uA, as the trim of steps takes it
CODES = {"tt": 15, "slow": 40, "slow_cold": 48, "fast": 9, "fast_hot": 4}

TAPS         = 32
TARGET_SPAN  = 3.2e-9
EDGE         = 30e-12
LAUNCH       = 0.1e-9       # launch edge, bias settled from the operating point
STOP_FIRST   = 1.6e-9       # out of tap 0 by 1.2 ns at slow_cold
STOP_PER_TAP = 0.125e-9     # a calibrated step is 100 ps
SPAN_STOP    = 4.5e-9       # t32 by 3.6 ns at slow_cold

# Keep the limit at 10 ps with trtol 1: single steps lie within 0.3 ps of a
# 5 ps run, against 0.7 ps at 20 ps, where steps grow until the truncation
# test rejects them and the run takes a fifth longer. Start every operating
# point with gmin stepping: a run stopped at its out edge leaves the chain
# mid-edge, and a direct Newton from there fails.
STEP         = 10e-12
STOP_SHARE   = 0.9          # a run stops once out passes this share of vdd
OPTIONS      = ["option trtol=1", "option klu", "option noopiter"]
COLUMNS      = ["v(vdd)", "v(xline.t0)", "v(xline.t32)", "v(out)"]
LEVELS       = ["coarse_line", "coarse_mux", "fine_unit", "fbb_ref"]


def code_of(corner):
    if corner not in CODES:
        raise waves.MeasureError(f"no calibrated code for corner {corner!r}")
    return CODES[corner]


def stop_of(tap):
    """End of the run of one tap; the last run also holds the t32 rise."""
    stop = STOP_FIRST + STOP_PER_TAP * tap
    return max(stop, SPAN_STOP) if tap == TAPS - 1 else stop


def table_name(tap):
    return f"tap_{tap}.txt"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(root, vdd, code):
    """Chain, mux and bias; sources drive bench inverters, so they are inverted."""
    taps = " ".join(f"tap{tap}" for tap in range(TAPS + 1))
    lines = preamble("* coarse tap steps", root, LEVELS, vdd, vdd)
    for bit in range(6):
        level = 0.0 if (code >> bit) & 1 else vdd
        lines.append(f"vdac{bit} dac{bit}_source 0 dc {level}")
        lines.append(f"xdac{bit} dac{bit}_source d{bit} vbench 0 bench_inverter")
    lines += [
        "xdac iref d5 d4 d3 d2 d1 d0 vbp vdd 0 starve_dac",
        "xmirror vbp vbn vdd 0 starve_mirror",
        "cwire_vbp vbp 0 5f",
        "cwire_vbn vbn 0 40f",
        "xpdcell 0 pd_t0 vbp vbn vdd 0 coarse_cell",
        "xpdload pd_t0 vbp vbn vdd 0 coarse_load",
        "xpdtap pd_t0 pd_clk vdd 0 tap_buffer",
        f"vlaunch launch_source 0 pulse({vdd} 0 {LAUNCH:.3e} {EDGE:.3e} {EDGE:.3e} 1 2)",
        "xlaunch launch_source line_in vbench 0 bench_inverter",
        f"xline line_in {taps} vbp vbn vdd 0 coarse_line",
        "xpdin tap32 vdd pd_in vdd 0 nand2",
        "cpdin pd_in 0 2f",
        "cwire_t32 tap32 0 3f",
    ]
    for bit in range(5):
        lines.append(f"vcode{bit} code{bit}_source 0 dc {vdd}")
        lines.append(f"xcode{bit} code{bit}_source c{bit} vbench 0 bench_inverter")
    mux_taps = " ".join(f"tap{tap}" for tap in range(TAPS))
    lines += [
        f"xmux {mux_taps} c4 c3 c2 c1 c0 out vdd 0 coarse_mux",
        "xref vfbb vdd 0 fbb_ref",
        "xload out load_out load_f vfbb vdd 0 fine_unit",
        "vidle idle 0 0",
        "rload idle load_f 2k",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tap_commands(tap, vdd):
    """Select one tap and run its launch; each code bit drives an inverter.

    Each run stops at the first time point with out above STOP_SHARE of
    vdd; stop_of(tap) bounds a run whose out fails. t32 rises before out of
    tap 31, since a tap-to-out delay is several steps, and span() fails on a
    last run without it.
    """
    saved = " ".join(COLUMNS)
    commands = [f"alter vcode{bit} dc = {0.0 if (tap >> bit) & 1 else vdd}" for bit in range(5)]
    commands.append(f"stop when v(out) > {STOP_SHARE * vdd:.4g}")
    return commands + [f"tran {STEP:.3e} {stop_of(tap):.6e} 0 {STEP:.3e}",
                       f"wrdata {table_name(tap)} {saved}", "destroy all", "delete all"]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def tap_delay(table, tap):
    """t0 rise to the one out rise of the run of one tap; out ends high."""
    time = table["time"]
    level = table["v(vdd)"][0] / 2
    if not level > 0:
        raise waves.MeasureError("supply column is not positive")
    t0 = waves.crossings(time, table["v(xline.t0)"], level, "rise")
    out = waves.crossings(time, table["v(out)"], level, "rise")
    if t0.size != 1:
        raise waves.MeasureError(f"run of tap {tap}: t0 rises {t0.size} times, expected 1")
    if out.size != 1:
        raise waves.MeasureError(f"run of tap {tap}: out rises {out.size} times, expected 1")
    if out[0] < t0[0]:
        raise waves.MeasureError(f"run of tap {tap}: out rises before t0")
    if table["v(out)"][-1] < level:
        raise waves.MeasureError(f"run of tap {tap}: out is low at the end of the run")
    return out[0] - t0[0]


def span(table):
    """t0 rise to t32 rise."""
    time = table["time"]
    level = table["v(vdd)"][0] / 2
    start = waves.first_after(waves.crossings(time, table["v(xline.t0)"], level, "rise"),
                              time[0], "t0 rise")
    return waves.first_after(waves.crossings(time, table["v(xline.t32)"], level, "rise"),
                             start, "t32 rise") - start


def step_figures(delays, length):
    """Smallest and largest step, scaled to a 3.2 ns span."""
    if not length > 0:
        raise waves.MeasureError("span is not positive")
    if len(delays) != TAPS:
        raise waves.MeasureError(f"{len(delays)} tap delays, expected {TAPS}")
    steps = np.diff(delays)
    scaled = steps * TARGET_SPAN / length
    return {
        "step_min_ps":     float(scaled.min()) * 1e12,
        "step_max_ps":     float(scaled.max()) * 1e12,
        "step_worst_tap":  int(np.argmax(np.abs(scaled - TARGET_SPAN / TAPS))),
        "span_ns":         length * 1e9,
        "raw_step_min_ps": float(steps.min()) * 1e12,
        "raw_step_max_ps": float(steps.max()) * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not supply or not corner or "SIGNOFF_HEADER" not in os.environ:
        raise waves.MeasureError("SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER and "
                                 "SIGNOFF_HEADER must be set")
    vdd = float(supply)
    code = code_of(corner)
    with open(os.path.join(folder, "tap_steps.sp"), "w") as handle:
        handle.write(deck(os.getcwd(), vdd, code))
    session = Session(folder, "tap_steps.sp")
    session.run(OPTIONS + ["save " + " ".join(COLUMNS)])
    for tap in range(TAPS):
        session.run(tap_commands(tap, vdd))
    session.close()

    delays = []
    for tap in range(TAPS):
        table = waves.read_table(os.path.join(folder, table_name(tap)), COLUMNS)
        delays.append(tap_delay(table, tap))
    waves.emit("code", code)
    for name, value in step_figures(np.array(delays), span(table)).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.run(main)
