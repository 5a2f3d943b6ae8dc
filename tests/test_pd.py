# ---------------------------------------------------------------------------
# test_pd.py    phase detector and front-end figures on synthetic waves
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import pd, waves
from tests import synthetic

VDD    = 1.8
STEP   = 2e-12
PERIOD = 3.2e-9
FIRST  = 1e-9
EDGE   = 20e-12
CLOCK  = 40e-12         # clk_b fall to clk rise inside the detector
BANDED = 0.4 * EDGE     # 50 % point to the settle band on a linear edge
STEPS  = 20


def ramp(time, edges, start=0.0):
    """A 0/VDD wave from start with linear edges; edges is [(50 % time, rising)]."""
    value = np.full_like(time, start)
    level = start
    for moment, rising in sorted(edges):
        target = VDD if rising else 0.0
        share = np.clip((time - moment) / EDGE + 0.5, 0.0, 1.0)
        value = np.where(time >= moment - EDGE / 2, level + (target - level) * share, value)
        level = target
    return value


# ---------------------------------------------------------------------------
# Aperture bench
# ---------------------------------------------------------------------------

def pattern(time, name, offsets, flip, settle, prior=None, slow=()):
    """Columns of one pattern: forced cycles on even clock edges, swept data
    edges on odd ones, and an output that flips sharply at flip and settles
    settle after clk. slow lists (offset, settle) exceptions."""
    polarity, expected = pd.PATTERNS[name]
    prior = expected if prior is None else prior
    early = pd.EARLY[polarity]
    ports = FIRST + PERIOD * np.arange(2 * len(offsets) + 1)
    clk_b = ramp(time, [(t, False) for t in ports] + [(t + PERIOD / 2, True) for t in ports], VDD)
    clk = ramp(time, [(t + CLOCK, True) for t in ports] + [(t + CLOCK + PERIOD / 2, False) for t in ports])
    data, out = [], []
    state = prior
    for index, offset in enumerate(offsets):
        swept = ports[2 * index + 1]
        if polarity == "rise":
            data += [(swept + offset, False), (swept + PERIOD / 2, True)]
        else:
            data += [(swept - PERIOD / 2, False), (swept + offset, True)]
        wait = dict(slow).get(offset, settle)
        for level, moment, delay in ((early if offset < flip else 1 - early, swept, wait),
                                     (prior, swept + PERIOD, settle)):
            if level != state:
                out.append((moment + CLOCK + delay, level == 1))
                state = level
    port, data_name, out_name, clock = pd.columns(name)
    return {port: clk_b, data_name: ramp(time, data, VDD), out_name: ramp(time, out, VDD * prior),
            clock: clk}


RISE = np.arange(-10, 10) * 1e-12 + 0.3e-12
FALL = np.arange(40, 100, 3) * 1e-12 + 0.3e-12


def aperture_table(rise_flip=-3e-12, fall_flip=70e-12, settle=None, **options):
    settle = settle or {"rise_low": 150e-12, "rise_high": 150e-12,
                        "fall_low": 300e-12, "fall_high": 300e-12}
    time = np.arange(0.0, FIRST + PERIOD * (2 * STEPS + 1.5), STEP)
    table = {"time": time}
    for name, (polarity, _) in pd.PATTERNS.items():
        offsets, flip = (RISE, rise_flip) if polarity == "rise" else (FALL, fall_flip)
        table.update(pattern(time, name, offsets, flip, settle[name], **options.get(name, {})))
    return table


def write(path, name, table):
    names = list(table)
    np.savetxt(path / name, np.column_stack([table[key] for key in names]),
               fmt="%.12e", header=" ".join(names), comments="")
    return str(path)


def test_aperture_and_resolve_known(tmp_path):
    folder = write(tmp_path, pd.APERTURE_FILE, aperture_table())
    figures, flips = pd.aperture(folder, VDD)
    assert figures["aperture_ps"] == pytest.approx(-3.2, abs=0.01)
    assert figures["aperture_fall_ps"] == pytest.approx(68.8, abs=0.01)
    assert figures["resolve_ps"] == pytest.approx((150e-12 + BANDED) * 1e12, abs=1)
    assert figures["resolve_fall_ps"] == pytest.approx((300e-12 + BANDED) * 1e12, abs=1)


def test_aperture_sign_follows_late_data(tmp_path):
    folder = write(tmp_path, pd.APERTURE_FILE, aperture_table(rise_flip=5e-12, fall_flip=50e-12))
    figures, _ = pd.aperture(folder, VDD)
    assert figures["aperture_ps"] == pytest.approx(4.8, abs=0.01)
    assert figures["aperture_fall_ps"] == pytest.approx(50.8, abs=0.01)


@pytest.mark.parametrize("low, high", [(150e-12, 260e-12), (260e-12, 150e-12)])
def test_resolve_takes_the_worst_prior(tmp_path, low, high):
    settle = {"rise_low": low, "rise_high": high, "fall_low": 300e-12, "fall_high": 300e-12}
    folder = write(tmp_path, pd.APERTURE_FILE, aperture_table(settle=settle))
    figures, _ = pd.aperture(folder, VDD)
    assert figures["resolve_ps"] == pytest.approx((260e-12 + BANDED) * 1e12, abs=1)


def test_resolve_skips_only_steps_near_the_flip(tmp_path):
    near = {"rise_low": {"slow": [(RISE[6], 900e-12)]}}      # 0.5 ps from the flip
    folder = write(tmp_path, pd.APERTURE_FILE, aperture_table(**near))
    assert pd.aperture(folder, VDD)[0]["resolve_ps"] < 200
    far = {"rise_low": {"slow": [(RISE[4], 900e-12)]}}       # 2.5 ps from the flip
    folder = write(tmp_path, pd.APERTURE_FILE, aperture_table(**far))
    assert pd.aperture(folder, VDD)[0]["resolve_ps"] == pytest.approx(908, abs=1)


def test_unsettled_output_counts_the_whole_cycle():
    time = np.arange(0.0, 4e-9, STEP)
    value = np.full_like(time, VDD / 2)
    assert pd.settle_time(time, value, 1e-9, 3e-9, VDD)[1] == pytest.approx(2e-9)


def test_flip_outside_the_sweep_fails(tmp_path):
    folder = write(tmp_path, pd.APERTURE_FILE, aperture_table(rise_flip=50e-12))
    with pytest.raises(waves.MeasureError):
        pd.aperture(folder, VDD)


def test_wrong_forced_decision_fails(tmp_path):
    folder = write(tmp_path, pd.APERTURE_FILE, aperture_table(rise_high={"prior": 0}))
    with pytest.raises(waves.MeasureError):
        pd.aperture(folder, VDD)


def test_mixed_decisions_fail():
    offset = np.arange(-10, 10) * 1e-12
    decision = (offset < 0).astype(int)
    decision[2] = 0
    with pytest.raises(waves.MeasureError):
        pd.flip_point(offset, decision, 1)


def test_missing_aperture_table_or_column_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        pd.aperture(str(tmp_path), VDD)
    table = aperture_table()
    del table["v(pd_fast_fall_high)"]
    with pytest.raises(waves.MeasureError):
        pd.aperture(write(tmp_path, pd.APERTURE_FILE, table), VDD)


# ---------------------------------------------------------------------------
# Front-end skew bench
# ---------------------------------------------------------------------------

def skew_table(rise_skew=3e-12, fall_skew=-4e-12):
    time = np.arange(0.0, 12e-9, STEP)
    starts = [1e-9 + PERIOD * k for k in range(3)]
    table = {"time": time}

    def node(rise, fall):
        return ramp(time, [(t + rise, True) for t in starts] + [(t + PERIOD / 2 + fall, False) for t in starts])

    table["v(ref_in)"] = node(0.0, 0.0)
    table["v(launch)"] = node(50e-12 + rise_skew, 50e-12 + fall_skew)
    table["v(pdclk)"] = node(50e-12, 50e-12)
    table["v(select_out)"] = node(60e-12, 60e-12)
    table["v(launch_out)"] = node(85e-12, 95e-12)
    table["v(xline.t0)"] = node(160e-12, 170e-12)
    table["v(pd_t0)"] = node(135e-12, 150e-12)
    return table


@pytest.mark.parametrize("rise, fall, worst", [(3e-12, -4e-12, -4.0), (5e-12, -4e-12, 5.0)])
def test_front_skew_known(tmp_path, rise, fall, worst):
    folder = write(tmp_path, pd.SKEW_FILE, skew_table(rise, fall))
    figures = pd.front_skew(folder, VDD)
    assert figures["branch_skew_ps"] == pytest.approx(worst, abs=0.01)
    assert figures["launch_delay_ps"] == pytest.approx(25.0, abs=0.01)
    assert figures["launch_offset_ps"] == pytest.approx(25.0, abs=0.01)


def test_front_skew_missing_column_fails(tmp_path):
    table = skew_table()
    del table["v(pd_t0)"]
    with pytest.raises(waves.MeasureError):
        pd.front_skew(write(tmp_path, pd.SKEW_FILE, table), VDD)


def test_command_fails_without_a_run(tmp_path):
    result = synthetic.run_measure("pd", tmp_path, "skew", SIGNOFF_VDD="1.8")
    assert result.returncode != 0
