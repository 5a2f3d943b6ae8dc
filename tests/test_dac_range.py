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

@pytest.mark.parametrize("top, bottom", [(2.9e-9, 3.6e-9), (3.6e-9, 2.9e-9)])
def test_spans_of_each_run(top, bottom):
    assert dac_range.run_figures(range_table(top), "top")["span_top_ns"] == \
        pytest.approx(top * 1e9, abs=1e-3)
    assert dac_range.run_figures(range_table(bottom), "bottom")["span_bottom_ns"] == \
        pytest.approx(bottom * 1e9, abs=1e-3)


def test_headroom_at_the_top_code():
    figures = dac_range.run_figures(range_table(3e-9, vbp=0.41, leg=0.22), "top")
    assert figures["vbp_top_v"] == pytest.approx(0.41, abs=1e-6)
    assert figures["leg_top_v"] == pytest.approx(0.22, abs=1e-6)


def test_whole_module_prints_both_spans(tmp_path):
    write(tmp_path, "top", range_table(2.95e-9))
    write(tmp_path, "bottom", range_table(3.45e-9))
    result = synthetic.run_measure("dac_range", tmp_path)
    assert result.returncode == 0
    assert "span_top_ns = 2.95" in result.stdout
    assert "span_bottom_ns = 3.45" in result.stdout


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

def test_t32_before_t0_fails():
    table = range_table(3e-9)
    table["v(xline.t32)"] = synthetic.pulses(table["time"], [(0.5e-9, True)], VDD, EDGE)
    with pytest.raises(waves.MeasureError):
        dac_range.span(table)


def test_missing_run_fails(tmp_path):
    write(tmp_path, "top", range_table(2.95e-9))
    assert synthetic.run_measure("dac_range", tmp_path).returncode != 0


def test_garbled_table_fails(tmp_path):
    write(tmp_path, "top", range_table(2.95e-9))
    with open(os.path.join(tmp_path, dac_range.RUNS["bottom"]), "w") as handle:
        handle.write("time v(vdd)\n0 1.8\n1e-9 oops\n")
    assert synthetic.run_measure("dac_range", tmp_path).returncode != 0
