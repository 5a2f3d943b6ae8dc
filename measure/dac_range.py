# ---------------------------------------------------------------------------
# dac_range.py    span and current spare at both DAC ends
# ---------------------------------------------------------------------------
"""Span of the coarse line at the two ends of the DAC range.

Reads four runs of benches/dac_range.sp: code 63 with the reference 10 %
low (top) and 5 % lower still (top_spare), code 0 with it 10 % high
(bottom) and 5 % higher still (bottom_spare). Each table holds time, v(vdd),
v(vbp), the drain of the 32-unit DAC leg, the chain nodes t0 and t32 and the
reference current through its meter.
The span is t0 rise to t32 rise. vbp and the leg drain are averaged over
the last nanosecond before the launch, for the headroom of the DAC legs at
the top code.

The current spare of each end comes from the span law t = a + b / I through
its two runs, with I in proportion to the metered reference: the share of
starve current that the end can lose (top) or gain (bottom) before its span
reaches the period.
"""

import os

import numpy as np

from measure import waves

RUNS = {"top": "dac_range_top.txt", "top_spare": "dac_range_top_spare.txt",
        "bottom": "dac_range_bottom.txt", "bottom_spare": "dac_range_bottom_spare.txt"}
COLUMNS = ["v(vdd)", "v(vbp)", "v(xdac.leg5)", "v(xline.t0)", "v(xline.t32)", "i(vmeter)"]
QUIET  = 1e-9             # window before the launch for bias levels
LEAD   = 0.3e-9           # launch to t0 rise, kept out of the window
PERIOD = 3.2e-9


def span(table):
    """t0 rise to the first t32 rise after it, and the time of the t0 rise."""
    time = table["time"]
    level = table["v(vdd)"][0] / 2
    if not level > 0:
        raise waves.MeasureError("supply column is not positive")
    start = waves.first_after(waves.crossings(time, table["v(xline.t0)"], level, "rise"),
                              time[0], "t0 rise")
    stop = waves.first_after(waves.crossings(time, table["v(xline.t32)"], level, "rise"),
                             start, "t32 rise")
    return stop - start, start


def reference(table):
    """Reference current in A, the mean magnitude through the meter."""
    current = abs(float(np.mean(table["i(vmeter)"])))
    if not current > 0:
        raise waves.MeasureError("no reference current through the meter")
    return current


def run_figures(table, run):
    length, start = span(table)
    time = table["time"]
    figures = {f"span_{run}_ns": length * 1e9, f"iref_{run}_ua": reference(table) * 1e6}
    if run == "top":
        quiet = (start - LEAD - QUIET, start - LEAD)
        figures["vbp_top_v"] = waves.average(time, table["v(vbp)"], *quiet)
        figures["leg_top_v"] = waves.average(time, table["v(xdac.leg5)"], *quiet)
    return figures


def spare_pct(end, span_end, span_spare, current):
    """Current spare in percent of the end's current, from t = a + b / I.

    The end's run has current 1 and its spare run current (about 0.95 at the
    top, 1.05 at the bottom). At the top the line must stay faster than the
    period (span below it) down to the spare; at the bottom slower (span
    above it) up to the spare.
    """
    slope = (span_spare - span_end) / (1 / current - 1)
    if not slope > 0:
        raise waves.MeasureError(f"{end}: span does not fall as the current rises "
                                 f"({span_end * 1e9:.4f} ns, {span_spare * 1e9:.4f} ns)")
    floor = span_end - slope
    if not floor < PERIOD:
        raise waves.MeasureError(f"{end}: span law never reaches the period")
    crossing = slope / (PERIOD - floor)
    return (1 - crossing) * 100 if end == "top" else (crossing - 1) * 100


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("SIGNOFF_DIR is not set")
    figures = {}
    for run, name in RUNS.items():
        table = waves.read_table(os.path.join(folder, name), COLUMNS)
        figures.update(run_figures(table, run))
    for figure, value in figures.items():
        waves.emit(figure, value)
    for end in ("top", "bottom"):
        spare = f"{end}_spare"
        waves.emit(f"spare_{end}_pct",
                   spare_pct(end, figures[f"span_{end}_ns"] * 1e-9, figures[f"span_{spare}_ns"] * 1e-9,
                             figures[f"iref_{spare}_ua"] / figures[f"iref_{end}_ua"]))


if __name__ == "__main__":
    waves.run(main)
