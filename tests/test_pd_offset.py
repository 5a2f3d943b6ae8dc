# ---------------------------------------------------------------------------
# test_pd_offset.py    flip of each detector on synthetic waves
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import pd, pd_offset
from tests import synthetic
from tests.test_pd import FALL, FIRST, PERIOD, RISE, STEP, STEPS, VDD, pattern, write

SETTLE = {"rise": 150e-12, "fall": 300e-12}


def instance_table(flips):
    """Aperture table whose four detectors flip at their own offsets."""
    time = np.arange(0.0, FIRST + PERIOD * (2 * STEPS + 1.5), STEP)
    table = {"time": time}
    for name, (polarity, _) in pd.PATTERNS.items():
        offsets = RISE if polarity == "rise" else FALL
        table.update(pattern(time, name, offsets, flips[name], SETTLE[polarity]))
    return table


# Flips fall between sweep steps, at the midpoint of the two steps around them.
@pytest.mark.parametrize("low, high", [(-5e-12, 4e-12), (4e-12, -5e-12)])
def test_each_instance_keeps_its_own_flip(tmp_path, low, high):
    flips = {"rise_low": low, "rise_high": high, "fall_low": 50e-12, "fall_high": 80e-12}
    folder = write(tmp_path, pd.APERTURE_FILE, instance_table(flips))
    figures = pd_offset.measure(folder, VDD)
    assert figures["flip_rise_low_ps"] == pytest.approx(low * 1e12 - 0.2, abs=0.01)
    assert figures["flip_rise_high_ps"] == pytest.approx(high * 1e12 - 0.2, abs=0.01)
    assert figures["flip_fall_low_ps"] == pytest.approx(50.8, abs=0.01)
    assert figures["flip_fall_high_ps"] == pytest.approx(80.8, abs=0.01)
    assert figures["aperture_ps"] == pytest.approx((low + high) * 0.5e12 - 0.2, abs=0.01)


def test_flip_sign_follows_late_data(tmp_path):
    flips = {"rise_low": 6e-12, "rise_high": 6e-12, "fall_low": 70e-12, "fall_high": 70e-12}
    folder = write(tmp_path, pd.APERTURE_FILE, instance_table(flips))
    assert pd_offset.measure(folder, VDD)["flip_rise_low_ps"] == pytest.approx(5.8, abs=0.01)


def test_missing_table_fails(tmp_path):
    assert synthetic.run_measure("pd_offset", tmp_path, SIGNOFF_VDD="1.8").returncode != 0


def test_garbled_table_fails(tmp_path):
    (tmp_path / pd.APERTURE_FILE).write_text(" time v(clk_b_rise_low)\n 0 0\n 1e-9 x\n")
    assert synthetic.run_measure("pd_offset", tmp_path, SIGNOFF_VDD="1.8").returncode != 0


def test_whole_run_prints_every_instance(tmp_path):
    flips = {"rise_low": -3e-12, "rise_high": 2e-12, "fall_low": 60e-12, "fall_high": 70e-12}
    write(tmp_path, pd.APERTURE_FILE, instance_table(flips))
    result = synthetic.run_measure("pd_offset", tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    for name in pd.PATTERNS:
        assert f"flip_{name}_ps = " in result.stdout
