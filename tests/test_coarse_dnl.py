# ---------------------------------------------------------------------------
# test_coarse_dnl.py    starve DAC current and DNL at every code
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import coarse_dnl, waves
from tests import synthetic

VDD = 1.8
START = 20e-9
DWELL = 20e-9
LSB = 1.25e-6


def counter_table(errors=None, drift=0.0):
    """Bits counting 0 to 63, current (32 + code + error) LSB in every dwell."""
    errors = errors or {}
    time = np.arange(0.0, START + 64 * DWELL, 50e-12)
    code = np.clip(np.floor((time - START) / DWELL), 0, 63).astype(int)
    table = {"time": time, "v(vdd)": np.full(time.size, VDD)}
    for b in range(6):
        table[f"v(d{b})"] = VDD * ((code >> b) & 1)
    units = 32 + code + np.array([errors.get(c, 0.0) for c in code])
    ramp = drift * ((time - START) % DWELL) / DWELL
    table["i(vmeter)"] = (units + ramp) * LSB
    return table


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_ideal_counter():
    figures = coarse_dnl.measure(counter_table())
    assert figures["lsb_ua"] == pytest.approx(1.25, rel=1e-4)
    assert figures["base_lsb"] == pytest.approx(32, abs=0.01)
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=0.01)


def test_carry_error():
    # Code 32 is 0.3 LSB high: +0.3 into it, -0.3 out of it.
    figures = coarse_dnl.measure(counter_table({32: 0.3}))
    assert figures["dnl_carry_max_lsb"] == pytest.approx(0.3, abs=0.01)
    assert figures["dnl_max_lsb"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("carry, other", [(16, 41), (8, 21)])
def test_carry_and_overall_worst_are_kept_apart(carry, other):
    figures = coarse_dnl.measure(counter_table({carry: -0.2, other: 0.45}))
    assert figures["dnl_carry_max_lsb"] == pytest.approx(0.2, abs=0.01)
    assert figures["dnl_max_lsb"] == pytest.approx(0.45, abs=0.01)


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

def test_stuck_bit_fails():
    table = counter_table()
    table["v(d3)"] = np.zeros(table["time"].size)
    with pytest.raises(waves.MeasureError):
        coarse_dnl.measure(table)


def test_unsettled_current_fails():
    with pytest.raises(waves.MeasureError):
        coarse_dnl.measure(counter_table(drift=0.5))


def test_missing_table_fails(tmp_path):
    assert synthetic.run_measure("coarse_dnl", tmp_path).returncode != 0
