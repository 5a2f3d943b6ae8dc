# ---------------------------------------------------------------------------
# test_coarse_span.py    coarse line span, cell steps and supply charge
# ---------------------------------------------------------------------------
import os

import numpy as np
import pytest

from measure import coarse_span, waves
from tests import synthetic

VDD = 1.8
RAMP = 40e-12


IDLE = 300e-6             # bias current drawn between edges
CHARGE_RISE = 1.2e-12
CHARGE_FALL = 0.9e-12


def bump(time, centre, charge, width=1e-9):
    """Triangular current pulse holding charge, centred on centre."""
    peak = 2 * charge / width
    return peak * np.clip(1 - np.abs(time - centre) / (width / 2), 0, None)


def ramp_table(rise, fall, stop=16e-9, charges=(CHARGE_RISE, CHARGE_FALL)):
    """Taps that rise at rise[k] and fall at fall[k], with 40 ps ramps.

    The supply delivers IDLE plus one current pulse per edge, placed over the
    middle of that edge's travel along the line.
    """
    time = np.arange(0.0, stop, 1e-12)
    table = {"time": time, "v(vdd)": np.full(time.size, VDD)}
    for k, (up, down) in enumerate(zip(rise, fall)):
        high = np.clip((time - up) / RAMP + 0.5, 0, 1) * np.clip((down - time) / RAMP + 0.5, 0, 1)
        table[f"v(xline.t{k})"] = VDD * high
    supply = (IDLE + bump(time, (rise[0] + rise[-1]) / 2, charges[0])
              + bump(time, (fall[0] + fall[-1]) / 2, charges[1]))
    table["i(vdd)"] = -supply
    return table


def chain(first, steps):
    return first + np.concatenate(([0.0], np.cumsum(steps)))


def write(folder, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(os.path.join(folder, coarse_span.TABLE), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_span_and_steps():
    rise_steps = np.full(32, 100e-12)
    fall_steps = np.full(32, 90e-12)
    rise_steps[4] = 112e-12
    fall_steps[20] = 81e-12
    figures = coarse_span.measure(ramp_table(chain(2e-9, rise_steps), chain(8e-9, fall_steps)))
    assert figures["span_ns"] == pytest.approx(3.212, abs=1e-3)
    assert figures["span_fall_ns"] == pytest.approx(2.871, abs=1e-3)
    assert figures["cell_step_max_ps"] == pytest.approx(112, abs=0.05)
    assert figures["cell_step_min_ps"] == pytest.approx(81, abs=0.05)


@pytest.mark.parametrize("late, early", [(3, 17), (17, 3)])
def test_rise_fall_worst_either_sign_and_order(late, early):
    rise_steps = np.full(32, 100e-12)
    fall_steps = np.full(32, 100e-12)
    rise_steps[late] = 104e-12
    fall_steps[early] = 109e-12
    figures = coarse_span.measure(ramp_table(chain(2e-9, rise_steps), chain(8e-9, fall_steps)))
    assert figures["rise_fall_max_ps"] == pytest.approx(9, abs=0.05)


@pytest.mark.parametrize("rise_charge, fall_charge", [(1.2e-12, 0.5e-12), (0.5e-12, 1.2e-12)])
def test_supply_charge_each_edge(rise_charge, fall_charge):
    table = ramp_table(chain(2e-9, np.full(32, 100e-12)), chain(8e-9, np.full(32, 100e-12)),
                       charges=(rise_charge, fall_charge))
    figures = coarse_span.measure(table)
    assert figures["supply_charge_rise_pc"] == pytest.approx(rise_charge * 1e12, rel=0.01)
    assert figures["supply_charge_fall_pc"] == pytest.approx(fall_charge * 1e12, rel=0.01)
    power = (rise_charge + fall_charge) * VDD * 100e6 * 1e6
    assert figures["power_100mhz_uw"] == pytest.approx(power, rel=0.01)


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

def test_supply_not_back_to_idle_fails():
    table = ramp_table(chain(2e-9, np.full(32, 100e-12)), chain(8e-9, np.full(32, 100e-12)))
    late = table["time"] > 12e-9
    table["i(vdd)"][late] -= 50e-6
    with pytest.raises(waves.MeasureError):
        coarse_span.measure(table)


def test_stuck_tap_fails():
    table = ramp_table(chain(2e-9, np.full(32, 100e-12)), chain(8e-9, np.full(32, 100e-12)))
    table["v(xline.t20)"] = np.zeros(table["time"].size)
    with pytest.raises(waves.MeasureError):
        coarse_span.measure(table)


def run_module(folder):
    return synthetic.run_measure("coarse_span", folder)


def test_missing_table_fails(tmp_path):
    assert run_module(tmp_path).returncode != 0


def test_missing_supply_column_fails(tmp_path):
    table = ramp_table(chain(2e-9, np.full(32, 100e-12)), chain(8e-9, np.full(32, 100e-12)),
                       stop=12e-9)
    del table["i(vdd)"]
    write(tmp_path, table)
    assert run_module(tmp_path).returncode != 0


def test_missing_column_fails(tmp_path):
    table = ramp_table(chain(2e-9, np.full(32, 100e-12)), chain(8e-9, np.full(32, 100e-12)),
                       stop=12e-9)
    del table["v(xline.t32)"]
    write(tmp_path, table)
    assert run_module(tmp_path).returncode != 0


def test_whole_module_prints_figures(tmp_path):
    write(tmp_path, ramp_table(chain(2e-9, np.full(32, 100e-12)), chain(8e-9, np.full(32, 100e-12)),
                               stop=12e-9))
    result = run_module(tmp_path)
    assert result.returncode == 0
    assert "span_ns = 3.2" in result.stdout
