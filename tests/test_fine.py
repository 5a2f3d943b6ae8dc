# ---------------------------------------------------------------------------
# test_fine.py    fine step, mismatch step and recovery figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import fine, waves
from tests import synthetic

VDD = 1.8
EDGE = 20e-12
PS = 1e-12


# ---------------------------------------------------------------------------
# Synthetic tables
# ---------------------------------------------------------------------------

def pulses(starts, width):
    """Corner times and values of a train of trapezoid pulses."""
    points = [(0.0, 0.0)]
    for start in starts:
        stop = start + width
        points += [(start, 0.0), (start + EDGE, VDD), (stop, VDD), (stop + EDGE, 0.0)]
    return points


def table_text(signals, stop):
    """A wrdata table holding piecewise-linear signals on a shared grid."""
    grid = {stop}
    for points in signals.values():
        grid.update(time for time, _ in points)
    time = np.array(sorted(grid))
    lines = [" time " + " ".join(signals)]
    columns = [np.interp(time, *zip(*points)) for points in signals.values()]
    for index, moment in enumerate(time):
        lines.append(f" {moment:.9e} " + " ".join(f"{column[index]:.9e}" for column in columns))
    return "\n".join(lines) + "\n"


def trigger_table(delays, fall_extra=0.0, period=110e-9, bias=VDD * 5 / 6):
    """Line input pulses and trig_out pulses delayed by delays, vfbb at bias.

    The falling edge of trig_out is delayed by fall_extra more, so a
    measurement of the wrong edge shows.
    """
    starts = [100e-9 + index * period for index in range(len(delays))]
    width = 5e-9
    out = [(0.0, 0.0)]
    for start, delay in zip(starts, delays):
        rise = start + delay
        fall = start + width + delay + fall_extra
        out += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    signals = {
        "v(line_in)": pulses(starts, width),
        "v(trig_out)": out,
        "v(vdd)": [(0.0, VDD), (starts[-1] + period, VDD)],
        "v(vfbb)": [(0.0, bias), (starts[-1] + period, bias)],
    }
    return table_text(signals, starts[-1] + period)


def read(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    return waves.read_table(str(path))


def sweep_delays(steps):
    """Delays of codes 0 to 32 and the repeat, from 32 unit steps."""
    delays = 1800 * PS - np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(delays, delays[-1])


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def test_delays_follow_rising_edges(tmp_path):
    delays = [1800 * PS, 1798.8 * PS, 1797.6 * PS]
    table = read(tmp_path, trigger_table(delays, fall_extra=40 * PS))
    assert fine.trigger_delays(table, 3) == pytest.approx(delays, abs=1e-15)


def test_missing_output_edge_fails(tmp_path):
    table = read(tmp_path, trigger_table([1.8e-9, 1.8e-9]))
    table["v(trig_out)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasureError):
        fine.trigger_delays(table, 2)


def test_wrong_trigger_count_fails(tmp_path):
    table = read(tmp_path, trigger_table([1.8e-9] * 3))
    with pytest.raises(waves.MeasureError):
        fine.trigger_delays(table, 4)


def test_late_output_fails(tmp_path):
    table = read(tmp_path, trigger_table([1.8e-9, 150e-9, 1.8e-9]))
    with pytest.raises(waves.MeasureError):
        fine.trigger_delays(table, 3)


# ---------------------------------------------------------------------------
# Code sweep
# ---------------------------------------------------------------------------

def test_step_figures_known_answer():
    steps = np.full(32, 1.2 * PS)
    steps[5] = 0.7 * PS
    steps[20] = 2.5 * PS
    figures = fine.step_figures(sweep_delays(steps))
    assert figures["step_median_ps"] == pytest.approx(1.2, abs=1e-6)
    assert figures["step_min_ps"] == pytest.approx(0.7, abs=1e-6)
    assert figures["step_max_ps"] == pytest.approx(2.5, abs=1e-6)
    assert figures["range_ps"] == pytest.approx(np.sum(steps) / PS, abs=1e-6)


@pytest.mark.parametrize("low, high", [(3, 28), (28, 3)])
def test_smallest_step_either_order(low, high):
    steps = np.full(32, 1.2 * PS)
    steps[low] = -0.3 * PS
    steps[high] = 0.4 * PS
    figures = fine.step_figures(sweep_delays(steps))
    assert figures["step_min_ps"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["step_max_ps"] == pytest.approx(1.2, abs=1e-6)


def test_longer_delay_gives_negative_step():
    delays = sweep_delays(np.full(32, -1.0 * PS))
    assert fine.step_figures(delays)["step_median_ps"] == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("move", [0.07, -0.07])
def test_moving_repeat_fails(move):
    delays = sweep_delays(np.full(32, 1.2 * PS))
    delays[-1] += move * PS
    with pytest.raises(waves.MeasureError):
        fine.step_figures(delays)


def test_repeat_limit_follows_step():
    delays = sweep_delays(np.full(32, 3.2 * PS))
    delays[-1] += 0.07 * PS
    assert fine.step_figures(delays)["repeat_ps"] == pytest.approx(-0.07, abs=1e-6)


# ---------------------------------------------------------------------------
# Mismatch and recovery
# ---------------------------------------------------------------------------

def test_mismatch_step_sign():
    assert fine.mismatch_figures(np.array([1800.0, 1798.9]) * PS)["step_ps"] == pytest.approx(1.1)
    assert fine.mismatch_figures(np.array([1798.9, 1800.0]) * PS)["step_ps"] == pytest.approx(-1.1)


def recovery_delays(up_errors, down_errors, low=1800 * PS, high=1760 * PS):
    return np.array([low, *(high + np.array(up_errors)), high, *(low + np.array(down_errors))])


def test_recovery_known_answer():
    up = np.array([4.0, 2.0, 0.5, 0.1]) * PS
    down = np.array([-3.0, -1.5, -0.4, -0.05]) * PS
    figures = fine.recovery_figures(recovery_delays(up, down))
    assert figures["error_up_20ns_ps"] == pytest.approx(4.0)
    assert figures["error_down_20ns_ps"] == pytest.approx(-3.0)
    assert figures["error_down_80ns_ps"] == pytest.approx(-0.4)
    assert figures["error_last_steps"] == pytest.approx(0.1 / 1.25)


@pytest.mark.parametrize("up_last, down_last, worst", [(0.3, -0.1, 0.3), (0.1, -0.3, 0.3)])
def test_recovery_worst_either_order(up_last, down_last, worst):
    up = np.array([4.0, 2.0, 0.5, up_last]) * PS
    down = np.array([-3.0, -1.5, -0.4, down_last]) * PS
    figures = fine.recovery_figures(recovery_delays(up, down))
    assert figures["error_last_steps"] == pytest.approx(worst / 1.25)


def test_recovery_without_range_fails():
    with pytest.raises(waves.MeasureError):
        fine.recovery_figures(recovery_delays([0] * 4, [0] * 4, low=1760 * PS, high=1800 * PS))


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bias", [VDD * 5 / 6 - 0.03, VDD * 5 / 6 + 0.03])
def test_bias_near_five_sixths_passes(tmp_path, bias):
    biases = fine.bias_at_triggers(read(tmp_path, trigger_table([1.8e-9, 1.8e-9], bias=bias)))
    assert biases == pytest.approx([bias, bias], abs=1e-9)


@pytest.mark.parametrize("bias", [0.0, VDD * 5 / 6 - 0.05, VDD * 5 / 6 + 0.05])
def test_false_bias_fails(tmp_path, bias):
    with pytest.raises(waves.MeasureError, match="vfbb"):
        fine.bias_at_triggers(read(tmp_path, trigger_table([1.8e-9, 1.8e-9], bias=bias)))


def test_bias_read_at_each_trigger(tmp_path):
    table = read(tmp_path, trigger_table([1.8e-9, 1.8e-9]))
    table["v(vfbb)"] = np.where(table["time"] > 150e-9, 0.0, table["v(vfbb)"])
    with pytest.raises(waves.MeasureError, match="trigger 1"):
        fine.bias_at_triggers(table)


def test_bias_spread_within_limit_passes():
    fine.check_spread(np.array([1.5, 1.5019, 1.5004]))


@pytest.mark.parametrize("biases", [[1.5, 1.5025, 1.5004], [1.5025, 1.5, 1.5004]])
def test_bias_spread_over_limit_fails_either_order(biases):
    with pytest.raises(waves.MeasureError, match="2.50 mV"):
        fine.check_spread(np.array(biases))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_module(folder, bench):
    return synthetic.run_measure("fine", folder, bench)


def test_mismatch_bench_prints_step(tmp_path):
    (tmp_path / "fine_mc_edges.txt").write_text(trigger_table([1800 * PS, 1798.8 * PS]))
    result = run_module(tmp_path, "mismatch")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "step_ps = 1.2"


def test_step_bench_prints_figures(tmp_path):
    steps = np.full(32, 1.2 * PS)
    steps[9] = 0.9 * PS
    (tmp_path / "fine_edges.txt").write_text(trigger_table(sweep_delays(steps)))
    result = run_module(tmp_path, "step")
    assert result.returncode == 0, result.stderr
    assert "step_median_ps = 1.2" in result.stdout
    assert "step_min_ps = 0.9" in result.stdout


def test_mismatch_bench_with_false_bias_exits_nonzero(tmp_path):
    (tmp_path / "fine_mc_edges.txt").write_text(trigger_table([1800 * PS, 1798.8 * PS], bias=0.0))
    result = run_module(tmp_path, "mismatch")
    assert result.returncode != 0
    assert "step_ps" not in result.stdout


def test_table_without_bias_exits_nonzero(tmp_path):
    text = trigger_table([1800 * PS, 1798.8 * PS])
    lines = [" ".join(line.split()[:-1]) for line in text.splitlines()]
    (tmp_path / "fine_mc_edges.txt").write_text("\n".join(lines) + "\n")
    result = run_module(tmp_path, "mismatch")
    assert result.returncode != 0
    assert "v(vfbb)" in result.stdout + result.stderr


@pytest.mark.parametrize("text", [None, "", " time v(line_in)\n 0 0\n 1e-9 1.8\n",
                                  " time v(line_in) v(trig_out) v(vdd)\n 0 0 0 1.8\n 1e-9 x 0 1.8\n"])
def test_missing_or_garbled_table_exits_nonzero(tmp_path, text):
    if text is not None:
        (tmp_path / "fine_edges.txt").write_text(text)
    result = run_module(tmp_path, "step")
    assert result.returncode != 0
    assert "step_median_ps" not in result.stdout


def test_unknown_bench_exits_nonzero(tmp_path):
    assert run_module(tmp_path, "other").returncode != 0
