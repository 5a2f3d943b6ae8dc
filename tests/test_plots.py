# ---------------------------------------------------------------------------
# test_plots.py    datasheet curves on synthetic run folders
# ---------------------------------------------------------------------------
import io
import subprocess
import sys

import matplotlib.image
import numpy as np
import pytest

from char import plots
from tests import test_fine, test_steps, test_top
from tests.synthetic import ROOT

PS = 1e-12
NETLIST = "* fine_line, extracted by Magic\n.subckt fine_line in out\n.ends\n"


def run_folder(folder, bench, corner, name, text):
    """A signoff sim folder holding one bench table at one corner."""
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(NETLIST)
    (run / name).write_text(text)
    return folder


def table_text(table):
    names = list(table)
    text = io.StringIO()
    np.savetxt(text, np.column_stack([table[name] for name in names]), fmt="%.9e",
               header=" ".join(names), comments="")
    return text.getvalue()


def steps_folder(folder, corner, step):
    delays = test_steps.nominal(step=step)
    return run_folder(folder, "steps", corner, "path.txt",
                      table_text(test_steps.path_table(delays)))


def check_png(path):
    assert path.stat().st_size < plots.MAX_BYTES
    assert matplotlib.image.imread(str(path)).shape[:2] == (400, 600)


# ---------------------------------------------------------------------------
# Coarse delay
# ---------------------------------------------------------------------------

def test_coarse_delays_known_answer(tmp_path):
    tt = steps_folder(tmp_path / "tt", "tt", 100 * PS)
    fast = steps_folder(tmp_path / "fast", "fast", 80 * PS)
    curves, runs = plots.coarse_curves([str(fast), str(tt)])
    assert sorted(curves) == ["fast", "tt"]
    assert curves["tt"][0] == pytest.approx(1.9e-9, abs=1 * PS)
    assert np.diff(curves["tt"]) == pytest.approx(np.full(31, 100 * PS), abs=1 * PS)
    assert np.diff(curves["fast"]) == pytest.approx(np.full(31, 80 * PS), abs=1 * PS)


def test_coarse_figure_size_and_run(tmp_path):
    folder = steps_folder(tmp_path / "tt", "tt", 100 * PS)
    output = tmp_path / "coarse.png"
    plots.draw_coarse([str(folder)], str(output), named="run of nokit")
    check_png(output)


def test_same_corner_twice_fails(tmp_path):
    first = steps_folder(tmp_path / "a", "tt", 100 * PS)
    second = steps_folder(tmp_path / "b", "tt", 90 * PS)
    with pytest.raises(plots.PlotError):
        plots.coarse_curves([str(first), str(second)])


# ---------------------------------------------------------------------------
# Fine delay
# ---------------------------------------------------------------------------

def test_fine_delays_known_answer(tmp_path):
    steps = np.full(32, 1.2 * PS)
    steps[5] = 2.0 * PS
    text = test_fine.trigger_table(test_fine.sweep_delays(steps), fall_extra=300 * PS)
    folder = run_folder(tmp_path, "fine", "tt", "fine_edges.txt", text)
    delay = plots.fine_curve(str(folder / "spec" / "fine" / "tt"), "tt")
    assert delay.size == 33
    assert (delay[0] - delay[-1]) == pytest.approx(39.2 * PS, abs=0.05 * PS)
    assert (delay[5] - delay[6]) == pytest.approx(2.0 * PS, abs=0.05 * PS)

    output = tmp_path / "fine.png"
    plots.draw_fine(str(folder), str(output))
    check_png(output)


def test_fine_at_a_missing_corner_fails(tmp_path):
    text = test_fine.trigger_table(test_fine.sweep_delays(np.full(32, 1.2 * PS)))
    folder = run_folder(tmp_path, "fine", "fast", "fine_edges.txt", text)
    with pytest.raises(plots.PlotError):
        plots.draw_fine(str(folder), str(tmp_path / "fine.png"), corner="tt")


# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------

def top_folder(folder, code):
    table = test_top.bench(code=code)
    table["v(sel_ref)"] = test_top.pulses(table["time"], [(0.0, True), (140e-9, False)])
    return run_folder(folder, "top", "tt", "top.txt", table_text(table))


@pytest.mark.parametrize("code", [36, 9])
def test_dac_code_read_from_its_bits(tmp_path, code):
    folder = top_folder(tmp_path, code)
    table, vdd, release, done, final, failed = plots.calibration_trace(
        str(folder / "spec" / "top" / "tt"), "tt")
    trace = plots.dac_code(table, vdd)
    assert final == code and trace[-1] == code and trace[0] == 0
    assert (done - release) * 1e9 == pytest.approx(140, abs=0.05)


def test_calibration_figure(tmp_path):
    folder = top_folder(tmp_path, 36)
    output = tmp_path / "calibration.png"
    plots.draw_calibration(str(folder), str(output))
    check_png(output)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_run_folder_fails(tmp_path):
    output = tmp_path / "coarse.png"
    result = subprocess.run([sys.executable, "-m", "char.plots", "coarse", str(output),
                             str(tmp_path / "none")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "no steps run" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("text", ["", "time v(trig) v(trig_out)\n0 0 0\n1e-9 0 x\n",
                                  "time v(trig)\n0 0\n1e-9 0\n"])
def test_garbled_table_fails(tmp_path, text):
    folder = run_folder(tmp_path, "steps", "tt", "path.txt", text)
    with pytest.raises(plots.PlotError):
        plots.coarse_curves([str(folder)])


def test_table_without_output_edges_fails(tmp_path):
    table = test_steps.path_table(test_steps.nominal())
    table["v(trig_out)"] = np.zeros_like(table["time"])
    folder = run_folder(tmp_path, "steps", "tt", "path.txt", table_text(table))
    with pytest.raises(plots.PlotError):
        plots.coarse_curves([str(folder)])
