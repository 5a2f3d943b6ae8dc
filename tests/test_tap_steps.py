# ---------------------------------------------------------------------------
# test_tap_steps.py    coarse tap steps through chain and mux
# ---------------------------------------------------------------------------
import os

import numpy as np
import pytest

from measure import tap_steps, waves
from tests import synthetic

VDD  = 1.8
EDGE = 20e-12
PS   = 1e-12
T0   = 0.3e-9


def run_table(delay, span=3.2e-9, outputs=None, stop=5e-9):
    """One run: t0 rises at T0, t32 a span later, out delay after t0."""
    time = np.arange(0.0, stop, 2e-12)
    outputs = [T0 + delay] if outputs is None else outputs
    return {
        "time": time,
        "v(vdd)": np.full(time.size, VDD),
        "v(xline.t0)": synthetic.pulses(time, [(T0, True)], VDD, EDGE),
        "v(xline.t32)": synthetic.pulses(time, [(T0 + span, True)], VDD, EDGE),
        "v(out)": synthetic.pulses(time, [(moment, True) for moment in outputs], VDD, EDGE)
        if len(outputs) < 2 else
        synthetic.pulses(time, [(outputs[0], True), (outputs[0] + 0.2e-9, False),
                                (outputs[1], True)], VDD, EDGE),
    }


def delays_of(steps, first=0.8e-9):
    return first + np.concatenate(([0.0], np.cumsum(steps)))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_delay_and_span_of_one_run():
    table = run_table(1.234e-9, span=3.3e-9)
    assert tap_steps.tap_delay(table, 5) == pytest.approx(1.234e-9, abs=0.05 * PS)
    assert tap_steps.span(table) == pytest.approx(3.3e-9, abs=0.05 * PS)


def test_even_steps():
    result = tap_steps.step_figures(delays_of(np.full(31, 100 * PS)), 3.2e-9)
    assert result["step_min_ps"] == pytest.approx(100, abs=1e-6)
    assert result["step_max_ps"] == pytest.approx(100, abs=1e-6)


def test_steps_scaled_to_span():
    """A span 10 % long scales 110 ps steps back to 100 ps."""
    result = tap_steps.step_figures(delays_of(np.full(31, 110 * PS)), 3.52e-9)
    assert result["step_min_ps"] == pytest.approx(100, abs=1e-6)
    assert result["raw_step_max_ps"] == pytest.approx(110, abs=1e-6)
    assert result["span_ns"] == pytest.approx(3.52, abs=1e-9)


@pytest.mark.parametrize("long_tap, short_tap", [(3, 20), (20, 3)])
def test_worst_steps_either_order(long_tap, short_tap):
    steps = np.full(31, 100 * PS)
    steps[long_tap] = 117 * PS
    steps[short_tap] = 88 * PS
    result = tap_steps.step_figures(delays_of(steps), 3.2e-9)
    assert result["step_max_ps"] == pytest.approx(117, abs=1e-6)
    assert result["step_min_ps"] == pytest.approx(88, abs=1e-6)
    assert result["step_worst_tap"] == long_tap


def test_swapped_taps_give_a_negative_step():
    delays = delays_of(np.full(31, 100 * PS))
    delays[[9, 10]] = delays[[10, 9]]
    result = tap_steps.step_figures(delays, 3.2e-9)
    assert result["step_min_ps"] == pytest.approx(-100, abs=1e-6)
    assert result["step_max_ps"] == pytest.approx(200, abs=1e-6)


def test_codes_for_the_rows():
    assert 0 <= tap_steps.code_of("tt") <= 63
    assert 0 <= tap_steps.code_of("slow_cold") <= 63
    with pytest.raises(waves.MeasureError):
        tap_steps.code_of("nokit")


def test_deck_sets_the_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.sp")
    text = tap_steps.deck("/root", VDD, 37)
    assert "vdac0 dac0_source 0 dc 0.0" in text
    assert "vdac3 dac3_source 0 dc 1.8" in text
    assert "vdac5 dac5_source 0 dc 0.0" in text


def test_each_run_selects_its_tap():
    commands = tap_steps.tap_commands(22, VDD)
    assert commands[:5] == ["alter vcode0 dc = 1.8", "alter vcode1 dc = 0.0",
                            "alter vcode2 dc = 0.0", "alter vcode3 dc = 1.8",
                            "alter vcode4 dc = 0.0"]
    assert tap_steps.stop_of(31) >= tap_steps.SPAN_STOP
    assert tap_steps.stop_of(10) > tap_steps.stop_of(9)


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

def test_extra_output_fails():
    table = run_table(1e-9, outputs=[T0 + 0.5e-9, T0 + 1.5e-9])
    with pytest.raises(waves.MeasureError):
        tap_steps.tap_delay(table, 4)


def test_missing_output_fails():
    table = run_table(1e-9, outputs=[])
    with pytest.raises(waves.MeasureError):
        tap_steps.tap_delay(table, 4)


def test_output_before_launch_fails():
    table = run_table(1e-9, outputs=[0.1e-9])
    with pytest.raises(waves.MeasureError):
        tap_steps.tap_delay(table, 4)


def test_runt_output_fails():
    """One out rise that falls again before the run ends is no edge."""
    time = np.arange(0.0, 3e-9, 2e-12)
    table = run_table(1e-9, stop=3e-9)
    table["v(out)"] = synthetic.pulses(time, [(T0 + 1e-9, True), (T0 + 1.1e-9, False)], VDD, EDGE)
    with pytest.raises(waves.MeasureError):
        tap_steps.tap_delay(table, 4)


def test_each_run_stops_at_its_out_edge():
    for tap in (0, 17, 31):
        commands = tap_steps.tap_commands(tap, VDD)
        stop = commands.index("stop when v(out) > 1.62")
        run = next(index for index, command in enumerate(commands) if command.startswith("tran"))
        assert stop < run
        assert commands[-1] == "delete all"
    assert "option noopiter" in tap_steps.OPTIONS


def test_missing_t32_fails():
    table = run_table(1e-9, span=6e-9)
    with pytest.raises(waves.MeasureError):
        tap_steps.span(table)


def test_short_delay_list_fails():
    with pytest.raises(waves.MeasureError):
        tap_steps.step_figures(delays_of(np.full(30, 100 * PS)), 3.2e-9)


def test_module_without_environment_fails(tmp_path):
    result = synthetic.run_measure("tap_steps", tmp_path)
    assert result.returncode != 0


def test_missing_column_fails(tmp_path):
    table = run_table(1e-9)
    del table["v(out)"]
    path = os.path.join(tmp_path, tap_steps.table_name(0))
    with open(path, "w") as handle:
        handle.write(" ".join(table) + "\n")
        np.savetxt(handle, np.column_stack(list(table.values())), fmt="%.12e")
    with pytest.raises(waves.MeasureError):
        waves.read_table(path, tap_steps.COLUMNS)
