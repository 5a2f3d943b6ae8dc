# ---------------------------------------------------------------------------
# test_mirror_gain.py    starve mirror gain on synthetic currents
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import mirror_gain, waves
from tests import synthetic

DAC = 62.5e-6


def gain_table(gain=3.0, dac=DAC, drift=0.0, stop=60e-9):
    """Flat DAC and copy currents after a 5 ns start, drift is relative over the run."""
    time = np.arange(0.0, stop, 100e-12)
    start = np.clip(time / 5e-9, 0.0, 1.0)
    ramp = 1 + drift * time / stop
    return {"time": time, "i(vdac)": dac * start, "i(vcopy)": gain * dac * start * ramp}


def write(path, table):
    names = list(table)
    np.savetxt(path / mirror_gain.TABLE, np.column_stack([table[key] for key in names]),
               fmt="%.12e", header=" ".join(names), comments="")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [2.9, 3.1])
def test_gain_known(gain):
    figures = mirror_gain.measure(gain_table(gain))
    assert figures["mirror_gain"] == pytest.approx(gain, rel=1e-6)
    assert figures["dac_ua"] == pytest.approx(62.5, rel=1e-6)
    assert figures["copy_ua"] == pytest.approx(62.5 * gain, rel=1e-6)


def test_currents_are_not_swapped():
    table = gain_table(3.0)
    table["i(vdac)"], table["i(vcopy)"] = table["i(vcopy)"], table["i(vdac)"]
    assert mirror_gain.measure(table)["mirror_gain"] == pytest.approx(1 / 3, rel=1e-6)


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("column", ["i(vdac)", "i(vcopy)"])
def test_reversed_meter_fails(column):
    table = gain_table()
    table[column] = -table[column]
    with pytest.raises(waves.MeasureError):
        mirror_gain.measure(table)


def test_unsettled_copy_fails():
    with pytest.raises(waves.MeasureError):
        mirror_gain.measure(gain_table(drift=0.05))


def test_short_run_fails():
    with pytest.raises(waves.MeasureError):
        mirror_gain.measure(gain_table(stop=15e-9))


def test_missing_table_fails(tmp_path):
    assert synthetic.run_measure("mirror_gain", tmp_path).returncode != 0


def test_garbled_table_fails(tmp_path):
    (tmp_path / mirror_gain.TABLE).write_text(" time i(vdac) i(vcopy)\n 0 1e-6 3e-6\n 1e-9 x 3e-6\n")
    assert synthetic.run_measure("mirror_gain", tmp_path).returncode != 0


def test_missing_column_fails(tmp_path):
    table = gain_table()
    del table["i(vcopy)"]
    write(tmp_path, table)
    assert synthetic.run_measure("mirror_gain", tmp_path).returncode != 0


def test_whole_run_prints_figures(tmp_path):
    write(tmp_path, gain_table(3.05))
    result = synthetic.run_measure("mirror_gain", tmp_path)
    assert result.returncode == 0
    assert "mirror_gain = 3.05" in result.stdout
