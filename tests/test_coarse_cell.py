# ---------------------------------------------------------------------------
# test_coarse_cell.py    coarse cell delay against starve current
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import coarse_cell, waves
from tests import synthetic

VDD = 1.8
RAMP = 40e-12
FLOOR = 60e-12            # current-free part of the synthetic cell
CHARGE = 40e-12 * 85e-6   # 100 ps at 85 uA, code 36


def pulse(time, up, down):
    return VDD * np.clip((time - up) / RAMP + 0.5, 0, 1) * np.clip((down - time) / RAMP + 0.5, 0, 1)


def cell_table(currents, unstarved=62e-12, skew=5e-12):
    """Chains whose cell delay is FLOOR + CHARGE / current, rise slower by 2 * skew."""
    time = np.arange(0.0, 7e-9, 1e-12)
    table = {"time": time, "v(vdd)": np.full(time.size, VDD)}
    delays = [FLOOR + CHARGE / current for current in currents] + [unstarved]
    names = [str(k) for k in range(len(currents))] + ["u"]
    for name, delay in zip(names, delays):
        table[f"v(s{name}a)"] = pulse(time, 1e-9, 4e-9)
        table[f"v(s{name}b)"] = pulse(time, 1e-9 + delay + skew, 4e-9 + delay - skew)
    for k, current in enumerate(currents):
        table[f"i(vmeter{k})"] = np.full(time.size, current)
    return table


CURRENTS = [40e-6, 60e-6, 80e-6, 100e-6, 118.75e-6]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("currents", [CURRENTS, CURRENTS[::-1]])
def test_calibrated_current_and_share(currents):
    figures = coarse_cell.measure(cell_table(currents))
    assert figures["calibrated_current_ua"] == pytest.approx(85, rel=0.01)
    assert figures["calibrated_code"] == pytest.approx(85 * 29 / 40 - 25, abs=0.5)
    assert figures["unstarved_delay_ps"] == pytest.approx(62, abs=0.1)
    assert figures["unstarved_share_pct"] == pytest.approx(62, abs=0.1)
    assert figures["intercept_ps"] == pytest.approx(60, abs=0.5)


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

def test_target_outside_range_fails():
    with pytest.raises(waves.MeasureError):
        coarse_cell.measure(cell_table([20e-6, 25e-6, 30e-6]))


def test_delay_that_rises_with_current_fails():
    # Chain 4 keeps the delay of 118.75 uA but reports 30 uA.
    table = cell_table(CURRENTS)
    table["i(vmeter4)"] = np.full(table["time"].size, 30e-6)
    with pytest.raises(waves.MeasureError):
        coarse_cell.measure(table)


def test_negative_current_fails():
    table = cell_table(CURRENTS)
    table["i(vmeter2)"] = -table["i(vmeter2)"]
    with pytest.raises(waves.MeasureError):
        coarse_cell.measure(table)


def test_missing_node_fails():
    table = cell_table(CURRENTS)
    del table["v(s3b)"]
    with pytest.raises(waves.MeasureError):
        coarse_cell.measure(table)


def test_missing_table_fails(tmp_path):
    assert synthetic.run_measure("coarse_cell", tmp_path).returncode != 0
