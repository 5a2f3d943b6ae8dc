# ---------------------------------------------------------------------------
# test_char_window.py    code window search on made-up span laws
# ---------------------------------------------------------------------------
import subprocess
import sys
import threading
import time

import pytest

from char import window
from tests.synthetic import ROOT

PERIOD = window.PERIOD_NS


def law(code, floor=0.5, charge=100.0):
    """Span in ns of t = floor + charge / (25 + code)."""
    return floor + charge / (25 + code)


def crossing_of(floor, charge):
    return charge / (PERIOD - floor) - 25


class Runner:
    """run(code) on a span law, counting its runs."""

    def __init__(self, floor=0.5, charge=100.0):
        self.floor, self.charge, self.codes = floor, charge, []

    def __call__(self, code):
        assert isinstance(code, int) and 0 <= code <= 63
        self.codes.append(code)
        return law(code, self.floor, self.charge)


# ---------------------------------------------------------------------------
# Span law
# ---------------------------------------------------------------------------

def test_crossing_known_answer():
    # 100 / 2.7 - 25; a factor 2 on b or a wrong offset lands codes away
    found = window.law_crossing((10, law(10)), (14, law(14)))
    assert found == pytest.approx(12.037037037, abs=1e-6)


def test_crossing_either_order():
    first, second = (10, law(10)), (14, law(14))
    assert window.law_crossing(second, first) == pytest.approx(window.law_crossing(first, second),
                                                                abs=1e-9)


def test_span_rising_with_code_fails():
    with pytest.raises(window.WindowError, match="rises"):
        window.law_crossing((10, law(14)), (14, law(10)))


def test_law_above_the_period_fails():
    with pytest.raises(window.WindowError, match="stays above"):
        window.law_crossing((10, law(10, floor=3.3)), (14, law(14, floor=3.3)))


def test_same_code_twice_fails():
    with pytest.raises(window.WindowError):
        window.law_crossing((10, law(10)), (10, law(10)))


def test_dac_law_predicts_the_crossing():
    # Same law in current units u = (25 + code) x iref
    floor, charge = 0.5, 4320.0
    figures = {"span_top_ns": floor + charge / (88 * 36), "span_bottom_ns": floor + charge / (25 * 44)}
    found = window.dac_law(figures)
    assert found == pytest.approx((floor, charge))
    assert window.predicted_code(found, 40) == pytest.approx(4320 / 2.7 / 40 - 25)


def test_dac_law_missing_gives_first_code():
    assert window.dac_law({}) is None
    assert window.predicted_code(None, 40) == window.FIRST


# ---------------------------------------------------------------------------
# Bracket search
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("prediction", [12.4, 4.0, 20.0, 40.0])
def test_search_brackets_from_either_side(prediction):
    runner = Runner()
    found = window.search(runner, prediction, floor_ns=0.5)
    assert found.where == "inside"
    assert found.code == pytest.approx(crossing_of(0.5, 100.0), abs=1e-6)
    assert found.search_code == 12
    assert len(runner.codes) <= 4
    low = max(code for code in runner.codes if law(code) >= PERIOD)
    high = min(code for code in runner.codes if law(code) < PERIOD)
    assert low <= found.code < high


def test_search_takes_two_runs_from_a_good_prediction():
    runner = Runner()
    window.search(runner, 12.2, floor_ns=0.5)
    assert len(runner.codes) == 2


def test_search_without_floor_still_brackets():
    runner = Runner(floor=1.2, charge=60.0)
    found = window.search(runner, 32.0)
    assert found.code == pytest.approx(crossing_of(1.2, 60.0), abs=1e-6)
    assert len(runner.codes) <= window.MOST_RUNS


def test_crossing_above_63_is_reported_not_clipped():
    runner = Runner(charge=2.7 * (25 + 70))
    found = window.search(runner, 60.0, floor_ns=0.5)
    assert found.where == "above"
    assert found.code == pytest.approx(70.0, abs=1e-6)
    assert found.search_code == 63
    assert max(runner.codes) == 63


def test_crossing_below_0_is_reported_not_clipped():
    runner = Runner(charge=2.7 * (25 - 5))
    found = window.search(runner, 3.0, floor_ns=0.5)
    assert found.where == "below"
    assert found.code == pytest.approx(-5.0, abs=1e-6)
    assert found.search_code == 0
    assert min(runner.codes) == 0


def test_search_on_rising_span_fails():
    with pytest.raises(window.WindowError):
        window.search(lambda code: 6.4 - law(code), 12.0, floor_ns=0.5)


def test_failed_run_fails_the_search():
    def run(code):
        raise window.WindowError("line_span tt: ngspice: timestep too small")
    with pytest.raises(window.WindowError, match="timestep"):
        window.search(run, 12.0)


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

POST = "span_ns = 3.0272\nspan_fall_ns = 3.0362\nrise_fall_max_ps = 0.641\n"


def write_run(root, name, bench, text, run="tt_code_20.0_iref_dc_4e-05"):
    folder = root / window.FOLDER / name / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_run_values_read(tmp_path):
    write_run(tmp_path, "case", "line_span", POST)
    figures = window.run_values(str(tmp_path), "case", "line_span", ["span_ns"])
    assert figures["span_ns"] == 3.0272
    assert figures["span_fall_ns"] == 3.0362


@pytest.mark.parametrize("text", [
    "",
    "ngspice: timestep too small\n",
    POST.replace("span_ns = 3.0272", "span_ns = 3.0x72"),
    POST.replace("span_ns = 3.0272", "span_ns = nan"),
    POST.replace("span_ns = 3.0272\n", ""),
])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    write_run(tmp_path, "case", "line_span", text)
    with pytest.raises(window.WindowError):
        window.run_values(str(tmp_path), "case", "line_span", ["span_ns"])


def test_no_run_or_two_runs_fail(tmp_path):
    with pytest.raises(window.WindowError, match="timestep"):
        window.run_values(str(tmp_path), "case", "line_span", ["span_ns"],
                          "line_span tt: ngspice: timestep too small\n")
    write_run(tmp_path, "case", "line_span", POST)
    write_run(tmp_path, "case", "line_span", POST, run="tt_code_21.0_iref_dc_4e-05")
    with pytest.raises(window.WindowError):
        window.run_values(str(tmp_path), "case", "line_span", ["span_ns"])


# ---------------------------------------------------------------------------
# Whole record on made-up runs
# ---------------------------------------------------------------------------

# Crossing in current units u = (25 + code) x iref uA, floor 0.5 ns
CROSSING_UNITS = {"tt": 1610, "slow": 2610, "slow_cold": 2890, "fast": 1330, "fast_hot": 1245}
FLOOR = 0.5


def made_up_span(corner, units):
    return FLOOR + CROSSING_UNITS[corner] * (PERIOD - FLOOR) / units


class Simulator:
    """simulate() on the made-up laws; fails where fail(corner, changes)."""

    def __init__(self, root, fail=lambda corner, changes: False):
        self.root, self.fail = root, fail
        self.running, self.most, self.lock = 0, 0, threading.Lock()

    def __call__(self, bench, corner, changes, name):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(0.005)
        with self.lock:
            self.running -= 1
        label = " ".join([bench, corner, *(f"{key}={value}" for key, value in changes.items())])
        run = "_".join([corner, *(f"{key}_{value}" for key, value in changes.items())])
        folder = self.root / window.FOLDER / name / "spec" / bench / run
        folder.mkdir(parents=True)
        if self.fail(corner, changes):
            return 1, f"{label}: ngspice: timestep too small; see run.log\n"
        if bench == "line_span":
            span = made_up_span(corner, (25 + changes["code"]) * changes["iref_dc"] * 1e6)
            (folder / "post.log").write_text(f"span_ns = {span:.5g}\nrise_fall_max_ps = 0.6\n")
            return 0, f"{label}: span_ns={span:.5g}, rise_fall_max_ps=0.6\n"
        spans = {"top": made_up_span(corner, 88 * 36), "top_spare": made_up_span(corner, 88 * 34.2),
                 "bottom": made_up_span(corner, 25 * 44), "bottom_spare": made_up_span(corner, 25 * 46.2)}
        top = (1 - CROSSING_UNITS[corner] / (88 * 36)) * 100
        bottom = (CROSSING_UNITS[corner] / (25 * 44) - 1) * 100
        lines = [f"span_{run}_ns = {span:.5g}" for run, span in spans.items()]
        lines += [f"spare_top_pct = {top:.5g}", f"spare_bottom_pct = {bottom:.5g}"]
        (folder / "post.log").write_text("\n".join(lines) + "\n")
        return 0, f"{label}: figures written\n"


def test_record_of_good_runs(tmp_path):
    out = tmp_path / "window.txt"
    simulator = Simulator(tmp_path)
    failed = window.window(str(out), simulator, root=str(tmp_path))
    text = out.read_text()
    assert not failed
    assert "Generated by `make window` (python3 -m char.window)" in text
    assert "Do not edit" in text
    assert simulator.most <= window.JOBS
    row = next(line for line in text.splitlines() if line.startswith("slow_cold ")).split()
    # 2890 / 36 - 25 = 55.28, 2890 / 40 - 25 = 47.25, 2890 / 44 - 25 = 40.68
    assert [float(word) for word in row[1:4]] == pytest.approx([55.28, 47.25, 40.68], abs=0.01)
    assert row[4:7] == ["55", "47", "40"]
    assert "Ends that bind: top, slow_cold at 36 uA" in text
    assert "bottom, fast_hot at 44 uA" in text
    assert "FAILED" not in text


def test_search_codes_are_floors(tmp_path):
    out = tmp_path / "window.txt"
    window.window(str(out), Simulator(tmp_path), root=str(tmp_path))
    row = next(line for line in out.read_text().splitlines() if line.startswith("fast_hot ")).split()
    # 1245 / 36 - 25 = 9.58, 1245 / 40 - 25 = 6.13, 1245 / 44 - 25 = 3.30
    assert [float(word) for word in row[1:4]] == pytest.approx([9.583, 6.125, 3.295], abs=0.01)
    assert row[4:7] == ["9", "6", "3"]


def test_failed_run_is_named_and_fails(tmp_path):
    out = tmp_path / "window.txt"

    def fail(corner, changes):
        return corner == "slow" and changes.get("iref_dc", 0) == pytest.approx(40e-6)

    failed = window.window(str(out), Simulator(tmp_path, fail), root=str(tmp_path))
    text = out.read_text()
    assert failed
    assert "FAILED: line_span at slow, 40 uA" in text
    row = next(line for line in text.splitlines() if line.startswith("slow ")).split()
    assert row[2] == "failed"
    assert row[5] == "-"
    assert "slow_cold " in text


def test_failed_dac_range_is_named_and_fails(tmp_path):
    out = tmp_path / "window.txt"
    simulator = Simulator(tmp_path, lambda corner, changes: not changes and corner == "tt")
    failed = window.window(str(out), simulator, root=str(tmp_path))
    text = out.read_text()
    assert failed
    assert "FAILED: dac_range at tt" in text


def test_usage_fails():
    done = subprocess.run([sys.executable, "-m", "char.window"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert "usage" in done.stderr
