# ---------------------------------------------------------------------------
# plots.py    datasheet curves from bench run folders
# ---------------------------------------------------------------------------
"""Draw the datasheet's curves from ``signoff sim --out FOLDER`` runs.

    python3 -m char.plots coarse      OUTPUT FOLDER [FOLDER ...]   steps runs
    python3 -m char.plots fine        OUTPUT FOLDER [--corner tt]  fine run
    python3 -m char.plots calibration OUTPUT FOLDER [--corner tt]  top run

Each FOLDER holds spec/BENCH/CORNER/ with the bench's table. The figure's
footer names the bench, corner, date of the table and netlist; --run TEXT
replaces the run name for a folder that is not a signoff sim run.
"""

import argparse
import datetime
import os
import sys

import numpy as np
from matplotlib.figure import Figure

from char import datasheet_table
from measure import fine, steps, top, waves

SIZE           = (6.0, 4.0)     # inches
DPI            = 100            # 600 x 400 pixels
MAX_BYTES      = 60_000
CORNER_ORDER   = ["tt", "slow", "slow_cold", "fast", "fast_hot"]
STEPS_TAPS     = slice(1, 33)   # triggers 1 to 32 run taps 0 to 31 at fine code 0
STEP_LIMITS_PS = (80, 120)      # rows coarse_step_low and coarse_step_high
TOP_SIGNALS    = [("rst_n", "v(rst_n)"), ("sel_ref", "v(sel_ref)"), ("cal_done", "v(cal_done)"),
                  ("out_en", "v(out_en)"), ("trig", "v(trig)"), ("trig_out", "v(trig_out)")]


class PlotError(Exception):
    """A run folder that cannot be drawn."""


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def bench_runs(folder, bench):
    """{corner: run folder} of one bench in a signoff sim folder."""
    spec = os.path.join(folder, "spec", bench)
    if not os.path.isdir(spec):
        raise PlotError(f"{folder}: no {bench} run")
    known = datasheet_table.read_config(datasheet_table.CONFIG)["corners"]
    runs = {name: os.path.join(spec, name) for name in os.listdir(spec) if name in known}
    if not runs:
        raise PlotError(f"{spec}: no run at a known corner")
    return runs


def one_run(folder, bench, corner):
    runs = bench_runs(folder, bench)
    if corner not in runs:
        raise PlotError(f"{folder}: no {bench} run at {corner}")
    return runs[corner]


def supply(corner):
    return datasheet_table.read_config(datasheet_table.CONFIG)["vdd"][corner]


def netlist(run):
    """schematic, naming any block extracted from its layout."""
    path = os.path.join(run, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"{run}: no cells.spice")
    with open(path) as handle:
        extracted = sorted(set(datasheet_table.EXTRACTED.findall(handle.read())))
    if extracted:
        return "schematic, " + ", ".join(extracted) + " extracted"
    return "schematic"


def run_name(table_path, named):
    """The given run name, or a signoff sim run dated by its table."""
    if named:
        return named
    moment = datetime.datetime.fromtimestamp(os.path.getmtime(table_path), datetime.timezone.utc)
    return f"signoff sim {moment:%Y-%m-%d}"


def read(run, name, needed):
    try:
        return waves.read_table(os.path.join(run, name), needed)
    except waves.MeasureError as error:
        raise PlotError(str(error)) from None


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def coarse_curves(folders):
    """{corner: tap delays in s}, and footers, from steps runs."""
    curves, footers = {}, []
    for folder in folders:
        for corner, run in bench_runs(folder, "steps").items():
            if corner in curves:
                raise PlotError(f"two steps runs at {corner}")
            table = read(run, "path.txt", ["v(trig)", "v(trig_out)"])
            try:
                delay, _ = steps.delays(table, supply(corner))
            except waves.MeasureError as error:
                raise PlotError(f"{run}: {error}") from None
            curves[corner] = delay[STEPS_TAPS]
            footers.append((corner, run))
    return curves, footers


def fine_curve(run, corner):
    """Delay at fine codes 0 to 32 in s."""
    table = read(run, "fine_edges.txt", [fine.SOURCE, fine.SINK, fine.SUPPLY])
    try:
        delay = fine.trigger_delays(table, fine.STEP_TRIGGERS)
    except waves.MeasureError as error:
        raise PlotError(f"{run}: {error}") from None
    return delay[:fine.STEP_CODES]


def dac_code(table, vdd):
    """DAC code at every time point, from the six bit voltages."""
    code = np.zeros(table["time"].size, dtype=int)
    for name in top.CODE_BITS:
        code = 2 * code + (table[name] > vdd / 2)
    return code


def calibration_trace(run, corner):
    vdd = supply(corner)
    needed = top.CODE_BITS + [column for _, column in TOP_SIGNALS]
    table = read(run, "top.txt", needed)
    try:
        release, done, code, failed = top.calibration(table, vdd)
    except waves.MeasureError as error:
        raise PlotError(f"{run}: {error}") from None
    return table, vdd, release, done, code, failed


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.35", ha="left", va="bottom")


def save(figure, output):
    figure.savefig(output, dpi=DPI)
    size = os.path.getsize(output)
    if size > MAX_BYTES:
        raise PlotError(f"{output}: {size} bytes, over {MAX_BYTES}")


def draw_coarse(folders, output, named=None):
    curves, runs = coarse_curves(folders)
    figure = Figure(figsize=SIZE)
    upper, lower = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [1.6, 1]})
    codes = np.arange(32)
    for corner in [name for name in CORNER_ORDER if name in curves]:
        delay = curves[corner]
        upper.plot(codes, delay * 1e9, marker=".", markersize=3, linewidth=1, label=corner)
        lower.plot(codes[1:], np.diff(delay) * 1e12, marker=".", markersize=3, linewidth=0.8)
    upper.set_ylabel("Delay (ns)")
    upper.set_title("trig to trig_out delay against coarse code, fine code 0", fontsize=10)
    upper.grid(True, linewidth=0.3)
    upper.legend(fontsize=7, loc="upper left")

    # Step limits of the rows
    for limit in STEP_LIMITS_PS:
        lower.axhline(limit, color="0.4", linewidth=0.7, linestyle="--")
    lower.set_ylim(STEP_LIMITS_PS[0] - 5, STEP_LIMITS_PS[1] + 5)
    lower.set_ylabel("Step (ps)")
    lower.set_xlabel("Coarse code")
    lower.set_xlim(0, 31)
    lower.grid(True, linewidth=0.3)

    corners = ", ".join(corner for corner in CORNER_ORDER if corner in curves)
    first = runs[0][1]
    footer(figure, f"steps bench at {corners}, {run_name(os.path.join(first, 'path.txt'), named)},"
                   f" {netlist(first)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output)


def draw_fine(folder, output, corner="tt", named=None):
    run = one_run(folder, "fine", corner)
    delay = fine_curve(run, corner)
    change = (delay - delay[0]) * 1e12
    median = np.median(fine.unit_steps(delay)) * 1e12
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    axes.plot(np.arange(delay.size), change, marker=".", markersize=4, linewidth=1)
    axes.set_xlabel("Fine code (units biased)")
    axes.set_ylabel("Delay change from code 0 (ps)")
    axes.set_title(f"Delay against fine code at {corner}, median step {median:.2f} ps",
                   fontsize=10)
    axes.set_xlim(0, fine.STEP_CODES - 1)
    axes.grid(True, linewidth=0.3)
    footer(figure, f"fine bench at {corner}, {run_name(os.path.join(run, 'fine_edges.txt'), named)},"
                   f" {netlist(run)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output)


def draw_calibration(folder, output, corner="tt", named=None):
    run = one_run(folder, "top", corner)
    table, vdd, release, done, code, failed = calibration_trace(run, corner)
    time = table["time"] * 1e9

    figure = Figure(figsize=SIZE)
    upper, lower = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [1.1, 1]})
    upper.step(time, dac_code(table, vdd), where="post", linewidth=1)
    upper.axvline(release * 1e9, color="0.5", linewidth=0.6, linestyle="--")
    upper.axvline(done * 1e9, color="0.5", linewidth=0.6, linestyle="--")
    upper.set_ylabel("DAC code")
    upper.set_ylim(-2, 65)
    upper.set_yticks([0, 16, 32, 48, 63])
    upper.grid(True, linewidth=0.3)
    state = "cal_fail high" if failed else "cal_fail low"
    upper.set_title(f"Calibration at {corner}: code {code} after {(done - release) * 1e9:.1f} ns,"
                    f" {state}", fontsize=10)

    for index, (label, column) in enumerate(TOP_SIGNALS):
        offset = len(TOP_SIGNALS) - 1 - index
        lower.plot(time, offset + 0.8 * table[column] / vdd, linewidth=0.7)
    lower.set_yticks(range(len(TOP_SIGNALS)))
    lower.set_yticklabels([label for label, _ in reversed(TOP_SIGNALS)], fontsize=7)
    lower.set_xlabel("Time (ns)")
    lower.set_xlim(0, time[-1])
    lower.grid(True, axis="x", linewidth=0.3)
    footer(figure, f"top bench at {corner}, {run_name(os.path.join(run, 'top.txt'), named)},"
                   f" {netlist(run)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m char.plots")
    parser.add_argument("figure", choices=["coarse", "fine", "calibration"])
    parser.add_argument("output")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--corner", default="tt", help="corner of the fine and top runs")
    parser.add_argument("--run", help="run name in place of the table's date")
    options = parser.parse_args(arguments)
    try:
        if options.figure == "coarse":
            draw_coarse(options.folders, options.output, options.run)
        elif len(options.folders) != 1:
            raise PlotError(f"{options.figure} takes one run folder")
        elif options.figure == "fine":
            draw_fine(options.folders[0], options.output, options.corner, options.run)
        else:
            draw_calibration(options.folders[0], options.output, options.corner, options.run)
    except (PlotError, OSError) as error:
        print(f"plot error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
