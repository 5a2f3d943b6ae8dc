# ---------------------------------------------------------------------------
# test_mux.py    coarse mux delay and skew figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import mux, waves
from tests import synthetic

VDD = 1.8
EDGE = 20e-12
PS = 1e-12
WINDOW = 4e-9


# ---------------------------------------------------------------------------
# Synthetic tables
# ---------------------------------------------------------------------------

def mux_signals(trigger, release):
    """Taps that fall and rise once each in their window, and out.

    Tap k falls at 1.5 ns into window k and rises 1 ns later. out rises
    trigger[k] after the fall and falls release[k] after the rise.
    """
    signals = {}
    out = [(0.0, 0.0)]
    for tap in range(mux.TAPS):
        fall = tap * WINDOW + 1.5e-9
        rise = fall + 1e-9
        signals[mux.tap_column(tap)] = [(0.0, VDD), (fall, VDD), (fall + EDGE, 0.0),
                                        (rise, 0.0), (rise + EDGE, VDD)]
        up = fall + trigger[tap]
        down = rise + release[tap]
        out += [(up, 0.0), (up + EDGE, VDD), (down, VDD), (down + EDGE, 0.0)]
    signals["v(out)"] = out
    signals["v(vdd)"] = [(0.0, VDD), (mux.TAPS * WINDOW, VDD)]
    return signals


def table_text(signals):
    stop = mux.TAPS * WINDOW
    grid = {stop}
    for points in signals.values():
        grid.update(time for time, _ in points)
    time = np.array(sorted(grid))
    columns = [np.interp(time, *zip(*points)) for points in signals.values()]
    lines = [" time " + " ".join(signals)]
    for index, moment in enumerate(time):
        lines.append(f" {moment:.9e} " + " ".join(f"{column[index]:.9e}" for column in columns))
    return "\n".join(lines) + "\n"


def read(tmp_path, signals):
    path = tmp_path / mux.TABLE
    path.write_text(table_text(signals))
    return waves.read_table(str(path))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_delays_known_answer(tmp_path):
    trigger = 300 * PS + np.arange(mux.TAPS) * 0.1 * PS
    release = np.full(mux.TAPS, 350 * PS)
    measured = mux.path_delays(read(tmp_path, mux_signals(trigger, release)))
    assert measured[0] == pytest.approx(trigger, abs=1e-15)
    assert measured[1] == pytest.approx(release, abs=1e-15)
    figures = mux.skew_figures(*measured)
    assert figures["skew_ps"] == pytest.approx(3.1, abs=1e-3)
    assert figures["delay_ps"] == pytest.approx(301.55, abs=1e-3)


@pytest.mark.parametrize("trigger_spread, release_spread", [(4.0, 1.0), (1.0, 4.0)])
def test_skew_takes_worse_edge_either_order(trigger_spread, release_spread):
    trigger = np.full(mux.TAPS, 300 * PS)
    release = np.full(mux.TAPS, 350 * PS)
    trigger[7] += trigger_spread * PS
    release[7] -= release_spread * PS
    assert mux.skew_figures(trigger, release)["skew_ps"] == pytest.approx(4.0)


@pytest.mark.parametrize("slow, fast", [(2, 30), (30, 2)])
def test_skew_is_largest_minus_smallest(slow, fast):
    trigger = np.full(mux.TAPS, 300 * PS)
    trigger[slow] = 303 * PS
    trigger[fast] = 298 * PS
    release = np.full(mux.TAPS, 350 * PS)
    assert mux.skew_figures(trigger, release)["skew_ps"] == pytest.approx(5.0)


def test_tap_that_moves_twice_fails(tmp_path):
    signals = mux_signals(np.full(mux.TAPS, 300 * PS), np.full(mux.TAPS, 350 * PS))
    signals["v(tap3)"] += [(100e-9, VDD), (100e-9 + EDGE, 0.0), (101e-9, 0.0), (101e-9 + EDGE, VDD)]
    with pytest.raises(waves.MeasureError):
        mux.path_delays(read(tmp_path, signals))


def test_missing_out_edge_fails(tmp_path):
    signals = mux_signals(np.full(mux.TAPS, 300 * PS), np.full(mux.TAPS, 350 * PS))
    signals["v(out)"] = signals["v(out)"][:-4]
    with pytest.raises(waves.MeasureError):
        mux.path_delays(read(tmp_path, signals))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_module(folder):
    return synthetic.run_measure("mux", folder)


def test_bench_prints_skew(tmp_path):
    trigger = np.full(mux.TAPS, 300 * PS)
    trigger[12] = 302 * PS
    (tmp_path / mux.TABLE).write_text(table_text(mux_signals(trigger, np.full(mux.TAPS, 350 * PS))))
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "skew_ps = 2" in result.stdout.splitlines()


def test_missing_tap_column_exits_nonzero(tmp_path):
    signals = mux_signals(np.full(mux.TAPS, 300 * PS), np.full(mux.TAPS, 350 * PS))
    del signals["v(tap31)"]
    (tmp_path / mux.TABLE).write_text(table_text(signals))
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "skew_ps" not in result.stdout


def test_missing_table_exits_nonzero(tmp_path):
    assert run_module(tmp_path).returncode != 0
