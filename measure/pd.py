# ---------------------------------------------------------------------------
# pd.py    phase detector aperture and front-end skew figures
# ---------------------------------------------------------------------------
"""Figures of pd_aperture and front_skew, by ``python3 -m measure.pd aperture``
or ``python3 -m measure.pd skew`` in the run folder named by SIGNOFF_DIR."""

import os
import sys

import numpy as np

from measure import waves

# ---------------------------------------------------------------------------
# Aperture
# ---------------------------------------------------------------------------

# Polarity of the swept t32 edge and the forced decision before it. A rising
# t32 edge makes data_b fall, and an early rising edge reads as pd_fast = 1.
PATTERNS = {
    "rise_low":  ("rise", 0),
    "rise_high": ("rise", 1),
    "fall_low":  ("fall", 0),
    "fall_high": ("fall", 1),
}
EARLY         = {"rise": 1, "fall": 0}
BAND          = 0.1       # settled: within this share of vdd of a rail
GUARD         = 2e-12     # resolve counts steps this far from the flip
TANGLE        = 6e-12     # widest run of mixed decisions accepted
APERTURE_FILE = "pd_aperture.txt"


def columns(name):
    """Port clock, port data, output and the detector's own clock."""
    return (f"v(clk_b_{name})", f"v(data_b_{name})", f"v(pd_fast_{name})",
            f"v(x{name}.xpd.clk)")


def settle_time(time, value, start, stop, vdd):
    """Decision at stop, and the time after start from which value stays
    within BAND of that rail. An output off both rails at stop never
    settled, so its time is the whole window."""
    final = np.interp(stop, time, value)
    rail = vdd if final > vdd / 2 else 0.0
    limit = BAND * vdd
    if abs(final - rail) > limit:
        return int(final > vdd / 2), stop - start
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    away = np.nonzero(np.abs(samples - rail) > limit)[0]
    if away.size == 0:
        return int(rail > 0), 0.0
    last = away[-1]
    level = rail - limit if rail > 0 else rail + limit
    share = (level - samples[last]) / (samples[last + 1] - samples[last])
    return int(rail > 0), grid[last] + share * (grid[last + 1] - grid[last]) - start


def sweep(table, name, vdd):
    """Offsets, decisions and settle times of one pattern.

    Offsets are data_b against clk_b at half supply, at the detector's
    ports. Windows run from one rising clk inside the detector to the next.
    Returns the offset, decision and settle time of each swept cycle, and
    the settle time of the forced cycle before it.
    """
    polarity, prior = PATTERNS[name]
    port_name, data_name, out_name, clock_name = columns(name)
    time = table["time"]
    ports = waves.crossings(time, table[port_name], vdd / 2, "fall")
    clocks = waves.crossings(time, table[clock_name], vdd / 2, "rise")
    datas = waves.crossings(time, table[data_name], vdd / 2,
                            "fall" if polarity == "rise" else "rise")
    if ports.size < 3 or datas.size < 2:
        raise waves.MeasureError(f"{name}: too few clock or data edges")
    period = np.median(np.diff(ports))
    edges = np.array([waves.first_after(clocks, port, "rising clk") for port in ports])
    if np.any(edges - ports > period / 2):
        raise waves.MeasureError(f"{name}: clk does not follow clk_b")

    offset, decision, settle, forced = [], [], [], []
    for moment in datas:
        index = int(np.argmin(np.abs(ports - moment)))
        if abs(moment - ports[index]) > period / 4:
            raise waves.MeasureError(f"{name}: data edge at {moment * 1e9:.3f} ns is near no clock edge")
        if index < 1 or index + 1 >= ports.size:
            raise waves.MeasureError(f"{name}: swept cycle at {moment * 1e9:.3f} ns is incomplete")
        before, hold = settle_time(time, table[out_name], edges[index - 1], edges[index], vdd)
        if before != prior:
            raise waves.MeasureError(f"{name}: forced decision {before} at "
                                     f"{edges[index - 1] * 1e9:.3f} ns, expected {prior}")
        value, wait = settle_time(time, table[out_name], edges[index], edges[index + 1], vdd)
        offset.append(moment - ports[index])
        decision.append(value)
        settle.append(wait)
        forced.append(hold)
    return np.array(offset), np.array(decision), np.array(settle), np.array(forced)


def flip_point(offset, decision, early):
    """Offset at which the decision turns from its early to its late value."""
    order = np.argsort(offset)
    offset, decision = offset[order], decision[order]
    is_early = decision == early
    if not is_early[0] or is_early[-1]:
        raise waves.MeasureError("the decision does not flip inside the sweep")
    first_late = int(np.argmax(~is_early))
    last_early = int(np.nonzero(is_early)[0][-1])
    low, high = min(first_late, last_early), max(first_late, last_early)
    if offset[high] - offset[low] > TANGLE:
        raise waves.MeasureError(
            f"decisions mixed from {offset[low] * 1e12:.1f} to {offset[high] * 1e12:.1f} ps")
    return 0.5 * (offset[low] + offset[high])


def aperture(folder, vdd):
    """Aperture and resolve time of each polarity.

    A polarity's aperture is the mean of its flips after a forced 0 and a
    forced 1. Its resolve time is the worst settle time of the swept cycles
    GUARD or more from their flip and of the forced cycles. Returns the
    figures and the flips.
    """
    needed = [column for name in PATTERNS for column in columns(name)]
    table = waves.read_table(os.path.join(folder, APERTURE_FILE), needed)
    flips = {"rise": [], "fall": []}
    resolve = {"rise": [], "fall": []}
    for name, (polarity, _) in PATTERNS.items():
        offset, decision, settle, forced = sweep(table, name, vdd)
        flip = flip_point(offset, decision, EARLY[polarity])
        flips[polarity].append(flip)
        resolve[polarity].extend(settle[np.abs(offset - flip) >= GUARD])
        resolve[polarity].extend(forced)
    figures = {
        "aperture_ps":       np.mean(flips["rise"]) * 1e12,
        "resolve_ps":        max(resolve["rise"]) * 1e12,
        "aperture_fall_ps":  np.mean(flips["fall"]) * 1e12,
        "resolve_fall_ps":   max(resolve["fall"]) * 1e12,
    }
    return figures, flips


# ---------------------------------------------------------------------------
# Front-end skew
# ---------------------------------------------------------------------------

SKEW_FILE    = "front_skew.txt"
SKEW_COLUMNS = ["v(ref_in)", "v(launch)", "v(pdclk)", "v(select_out)", "v(launch_out)",
                "v(xline.t0)", "v(pd_t0)"]


def edge_after(time, value, level, edge, moment, what):
    return waves.first_after(waves.crossings(time, value, level, edge), moment, what)


def front_skew(folder, vdd):
    """Reference buffer skew, launch_delay delay and launch offset.

    Skew is launch minus pdclk after the last reference edge of each kind,
    the larger in magnitude. The delay and the offset follow the last rising
    reference edge, the one that the detector compares: launch_delay from
    its input to its output, and the offset from the clock branch's cell 0
    output (pd_t0) to the chain's t0.
    """
    table = waves.read_table(os.path.join(folder, SKEW_FILE), SKEW_COLUMNS)
    time, half = table["time"], vdd / 2
    skews = []
    for edge in ("rise", "fall"):
        starts = waves.crossings(time, table["v(ref_in)"], half, edge)
        if starts.size < 2:
            raise waves.MeasureError(f"fewer than two {edge} edges at ref_in")
        launch = edge_after(time, table["v(launch)"], half, edge, starts[-1], "launch edge")
        pdclk = edge_after(time, table["v(pdclk)"], half, edge, starts[-1], "pdclk edge")
        skews.append(launch - pdclk)
    start = waves.crossings(time, table["v(ref_in)"], half, "rise")[-1]
    select = edge_after(time, table["v(select_out)"], half, "rise", start, "select_out rise")
    out = edge_after(time, table["v(launch_out)"], half, "rise", select, "launch_out rise")
    t0 = edge_after(time, table["v(xline.t0)"], half, "rise", start, "t0 rise")
    pd_t0 = edge_after(time, table["v(pd_t0)"], half, "rise", start, "pd_t0 rise")
    return {
        "branch_skew_ps":    max(skews, key=abs) * 1e12,
        "launch_delay_ps":   (out - select) * 1e12,
        "launch_offset_ps":  (t0 - pd_t0) * 1e12,
    }


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        raise waves.MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    which = sys.argv[1] if len(sys.argv) > 1 else ""
    if which == "aperture":
        figures, flips = aperture(folder, float(supply))
        for polarity, pair in flips.items():
            print(f"{polarity} flip after a forced 0 and a forced 1: "
                  f"{pair[0] * 1e12:.2f} and {pair[1] * 1e12:.2f} ps")
    elif which == "skew":
        figures = front_skew(folder, float(supply))
    else:
        raise waves.MeasureError("give aperture or skew")
    for name, value in figures.items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.run(main)
