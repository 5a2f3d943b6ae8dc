# ---------------------------------------------------------------------------
# test_coarse_settle.py    starve bias settling after a code step
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import coarse_settle, waves
from tests import synthetic

VDD = 1.8
STEP = 5e-9
SLOPE = 45e-9
LSB = 4e-3


def exponential(time, start, size, tau):
    return np.where(time > start, size * (1 - np.exp(-(time - start) / tau)), 0.0)


def settle_table(taus, stop=85e-9):
    """Every node steps 16 LSB at STEP and one LSB at SLOPE, with its own tau."""
    time = np.arange(0.0, stop, 10e-12)
    table = {"time": time, "v(vdd)": np.full(time.size, VDD)}
    for copy, sign in (("up", -1), ("down", 1)):
        table[f"v(d4_{copy})"] = VDD * (time > STEP)
        table[f"v(d0_{copy})"] = VDD * (time > SLOPE)
        for node in ("vbp", "vbn"):
            tau = taus[f"{copy}_{node}"]
            table[f"v({node}_{copy})"] = (0.6 + exponential(time, STEP, sign * 16 * LSB, tau)
                                          + exponential(time, SLOPE, sign * LSB, 0.3e-9))
    return table


TAUS = {"up_vbp": 3e-9, "up_vbn": 2e-9, "down_vbp": 2.5e-9, "down_vbn": 1e-9}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_settle_times():
    # 16 LSB down to 1/4 LSB takes ln(64) time constants.
    figures = coarse_settle.measure(settle_table(TAUS))
    for name, tau in TAUS.items():
        assert figures[f"settle_{name}_ns"] == pytest.approx(np.log(64) * tau * 1e9, abs=0.02)
    assert figures["settle_max_ns"] == pytest.approx(np.log(64) * 3, abs=0.02)


@pytest.mark.parametrize("slow", ["up_vbn", "down_vbp"])
def test_worst_is_picked_wherever_it_is(slow):
    taus = dict.fromkeys(TAUS, 1e-9)
    taus[slow] = 2.5e-9
    figures = coarse_settle.measure(settle_table(taus))
    assert figures["settle_max_ns"] == pytest.approx(np.log(64) * 2.5, abs=0.02)


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

def test_unsettled_bias_fails():
    taus = dict(TAUS, down_vbn=15e-9)
    with pytest.raises(waves.MeasureError):
        coarse_settle.measure(settle_table(taus))


def test_bias_that_ignores_the_code_fails():
    table = settle_table(TAUS)
    table["v(vbp_up)"] = 0.6 + exponential(table["time"], SLOPE, -LSB, 0.3e-9)
    with pytest.raises(waves.MeasureError):
        coarse_settle.measure(table)


def test_missing_step_fails():
    table = settle_table(TAUS)
    table["v(d4_down)"] = np.zeros(table["time"].size)
    with pytest.raises(waves.MeasureError):
        coarse_settle.measure(table)


def test_missing_table_fails(tmp_path):
    assert synthetic.run_measure("coarse_settle", tmp_path).returncode != 0
