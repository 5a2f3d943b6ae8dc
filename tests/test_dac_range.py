# ---------------------------------------------------------------------------
# test_dac_range.py    span at both ends of the DAC range
# ---------------------------------------------------------------------------
import os

import numpy as np
import pytest

from measure import dac_range, waves
from tests import synthetic

VDD  = 1.8
EDGE = 20e-12


def range_table(span, launch=2.2e-9, vbp=0.35, leg=0.3, stop=10e-9):
    time = np.arange(0.0, stop, 2e-12)
    t0 = synthetic.pulses(time, [(launch, True)], VDD, EDGE)
    t32 = synthetic.pulses(time, [(launch + span, True)], VDD, EDGE)
    return {"time": time, "v(vdd)": np.full(time.size, VDD), "v(vbp)": np.full(time.size, vbp),
            "v(xdac.leg5)": np.full(time.size, leg), "v(xline.t0)": t0, "v(xline.t32)": t32}


def write(folder, run, table):
    path = os.path.join(folder, dac_range.RUNS[run])
    with open(path, "w") as handle:
        handle.write(" ".join(table) + "\n")
        np.savetxt(handle, np.column_stack(list(table.values())), fmt="%.12e")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def law(current, floor=1.7e-9, charge=50e-9):
    """Span of the law t = floor + charge / current, current in units."""
    return floor + charge / current


def write_runs(folder, top, bottom):
    """Four runs from the law, the end currents given in units."""
    for run, current in (("top", top), ("bottom", bottom)):
        write(folder, run, range_table(law(current)))
        spare = current * dac_range.SPARE_CURRENT[run]
        write(folder, run + "_spare", range_table(law(spare)))


@pytest.mark.parametrize("top, bottom", [(2.9e-9, 3.6e-9), (3.6e-9, 2.9e-9)])
def test_spans_of_each_run(top, bottom):
    assert dac_range.run_figures(range_table(top), "top")["span_top_ns"] == \
        pytest.approx(top * 1e9, abs=1e-3)
    assert dac_range.run_figures(range_table(bottom), "bottom")["span_bottom_ns"] == \
        pytest.approx(bottom * 1e9, abs=1e-3)


# The law reaches 3.2 ns at 50 / 1.5 = 33.33 units: 36 units leave 7.41 %
# to lose at the top, 30 units 11.11 % to gain at the bottom.
@pytest.mark.parametrize("end, current, spare", [("top", 36.0, 7.407), ("bottom", 30.0, 11.111)])
def test_spare_from_the_law(end, current, spare):
    span_end = law(current)
    span_spare = law(current * dac_range.SPARE_CURRENT[end])
    assert dac_range.spare_pct(end, span_end, span_spare) == pytest.approx(spare, abs=0.01)


def test_spare_is_negative_past_the_period():
    span_end = law(30.0)
    span_spare = law(30.0 * dac_range.SPARE_CURRENT["top"])
    assert dac_range.spare_pct("top", span_end, span_spare) == pytest.approx(-11.111, abs=0.01)


def test_spare_with_runs_swapped_fails():
    span_end = law(36.0)
    span_spare = law(36.0 * dac_range.SPARE_CURRENT["top"])
    with pytest.raises(waves.MeasureError):
        dac_range.spare_pct("top", span_spare, span_end)


def test_headroom_at_the_top_code():
    figures = dac_range.run_figures(range_table(3e-9, vbp=0.41, leg=0.22), "top")
    assert figures["vbp_top_v"] == pytest.approx(0.41, abs=1e-6)
    assert figures["leg_top_v"] == pytest.approx(0.22, abs=1e-6)


def test_whole_module_prints_spans_and_spares(tmp_path):
    write_runs(tmp_path, 36.0, 30.0)
    result = synthetic.run_measure("dac_range", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "span_top_ns = 3.0888" in result.stdout
    assert "span_bottom_ns = 3.3666" in result.stdout
    assert "spare_top_pct = 7.40" in result.stdout
    assert "spare_bottom_pct = 11.1" in result.stdout


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

def test_t32_before_t0_fails():
    table = range_table(3e-9)
    table["v(xline.t32)"] = synthetic.pulses(table["time"], [(0.5e-9, True)], VDD, EDGE)
    with pytest.raises(waves.MeasureError):
        dac_range.span(table)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, 36.0, 30.0)
    os.remove(os.path.join(tmp_path, dac_range.RUNS["bottom_spare"]))
    assert synthetic.run_measure("dac_range", tmp_path).returncode != 0


def test_garbled_table_fails(tmp_path):
    write_runs(tmp_path, 36.0, 30.0)
    with open(os.path.join(tmp_path, dac_range.RUNS["bottom"]), "w") as handle:
        handle.write("time v(vdd)\n0 1.8\n1e-9 oops\n")
    assert synthetic.run_measure("dac_range", tmp_path).returncode != 0
