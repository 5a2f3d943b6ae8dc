# ---------------------------------------------------------------------------
# dac_range.py    span at both ends of the DAC range
# ---------------------------------------------------------------------------
"""Span of the coarse line at the two ends of the DAC range.

Reads dac_range_top.txt (code 63, reference 10 % low) and
dac_range_bottom.txt (code 0, reference 10 % high), written by
benches/dac_range.sp: time, v(vdd), v(vbp), the drain of the 32-unit DAC leg
and the chain nodes t0 and t32. The span is t0 rise to t32 rise. vbp and the
leg drain are averaged over the last nanosecond before the launch, for the
headroom of the DAC legs at the top code.
"""

import os

from measure import waves

RUNS = {"top": "dac_range_top.txt", "bottom": "dac_range_bottom.txt"}
COLUMNS = ["v(vdd)", "v(vbp)", "v(xdac.leg5)", "v(xline.t0)", "v(xline.t32)"]
QUIET = 1e-9              # window before the launch for bias levels
LEAD = 0.3e-9             # launch to t0 rise, kept out of the window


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


def run_figures(table, run):
    length, start = span(table)
    time = table["time"]
    figures = {f"span_{run}_ns": length * 1e9}
    if run == "top":
        quiet = (start - LEAD - QUIET, start - LEAD)
        figures["vbp_top_v"] = waves.average(time, table["v(vbp)"], *quiet)
        figures["leg_top_v"] = waves.average(time, table["v(xdac.leg5)"], *quiet)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("SIGNOFF_DIR is not set")
    for run, name in RUNS.items():
        table = waves.read_table(os.path.join(folder, name), COLUMNS)
        for figure, value in run_figures(table, run).items():
            waves.emit(figure, value)


if __name__ == "__main__":
    waves.run(main)
