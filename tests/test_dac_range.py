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


# Reference of each run in uA, as the deck sets it
IREF = {"top": 36.0, "top_spare": 34.2, "bottom": 44.0, "bottom_spare": 46.2}


def range_table(span, launch=2.2e-9, vbp=0.35, leg=0.3, stop=10e-9, iref=40e-6):
    time = np.arange(0.0, stop, 2e-12)
    t0 = synthetic.pulses(time, [(launch, True)], VDD, EDGE)
    t32 = synthetic.pulses(time, [(launch + span, True)], VDD, EDGE)
    # The meter reads the reference as a current into its positive node.
    return {"time": time, "v(vdd)": np.full(time.size, VDD), "v(vbp)": np.full(time.size, vbp),
            "v(xdac.leg5)": np.full(time.size, leg), "v(xline.t0)": t0, "v(xline.t32)": t32,
            "i(vmeter)": np.full(time.size, -iref)}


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
        for name in (run, run + "_spare"):
            units = current * IREF[name] / IREF[run]
            write(folder, name, range_table(law(units), iref=IREF[name] * 1e-6))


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
    ratio = IREF[end + "_spare"] / IREF[end]
    span_end, span_spare = law(current), law(current * ratio)
    assert dac_range.spare_pct(end, span_end, span_spare, ratio) == pytest.approx(spare, abs=0.01)


def test_spare_is_negative_past_the_period():
    ratio = IREF["top_spare"] / IREF["top"]
    span_end, span_spare = law(30.0), law(30.0 * ratio)
    assert dac_range.spare_pct("top", span_end, span_spare, ratio) == pytest.approx(-11.111, abs=0.01)


def test_spare_with_runs_swapped_fails():
    ratio = IREF["top_spare"] / IREF["top"]
    span_end, span_spare = law(36.0), law(36.0 * ratio)
    with pytest.raises(waves.MeasureError):
        dac_range.spare_pct("top", span_spare, span_end, ratio)


def test_reference_read_from_the_meter():
    figures = dac_range.run_figures(range_table(3e-9, iref=34.2e-6), "top_spare")
    assert figures["iref_top_spare_ua"] == pytest.approx(34.2, abs=1e-6)


def test_spare_follows_the_metered_reference(tmp_path):
    """A spare run at 10 % in place of 5 % gives the same spare from the law."""
    write_runs(tmp_path, 36.0, 30.0)
    write(tmp_path, "top_spare", range_table(law(36.0 * 0.9), iref=32.4e-6))
    result = synthetic.run_measure("dac_range", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "spare_top_pct = 7.40" in result.stdout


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


def test_no_reference_current_fails():
    with pytest.raises(waves.MeasureError):
        dac_range.reference(range_table(3e-9, iref=0.0))


def test_garbled_table_fails(tmp_path):
    write_runs(tmp_path, 36.0, 30.0)
    with open(os.path.join(tmp_path, dac_range.RUNS["bottom"]), "w") as handle:
        handle.write("time v(vdd)\n0 1.8\n1e-9 oops\n")
    assert synthetic.run_measure("dac_range", tmp_path).returncode != 0
