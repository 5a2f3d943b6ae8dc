# ---------------------------------------------------------------------------
# test_logic.py    logic bench and reset test output parsing
# ---------------------------------------------------------------------------
import pytest

from measure import logic, reset, waves
from tests import synthetic

# ---------------------------------------------------------------------------
# Logic bench
# ---------------------------------------------------------------------------

CLEAN = """tt: search over the probe core gives code 36
tt calibration: code 36, cal_fail 0, 140.9 ns
cases = 51
failures = 0
"""

FAILED = """tt calibration: code 35, cal_fail 0, 140.9 ns
failure tt: calibration: final code 35, expected 36
failure tt: coarse 0 to 31 at 1.0 ns: 2 trig_out rises
cases = 51
failures = 2
"""


def test_clean_bench_has_no_failure():
    assert logic.parse(CLEAN) == (0, 51, [])


def test_failures_are_counted_and_listed():
    failures, cases, lines = logic.parse(FAILED)
    assert (failures, cases) == (2, 51)
    assert lines[1] == "failure tt: coarse 0 to 31 at 1.0 ns: 2 trig_out rises"


def test_count_must_match_the_lines():
    with pytest.raises(waves.MeasureError):
        logic.parse(FAILED.replace("failures = 2", "failures = 1"))
    with pytest.raises(waves.MeasureError):
        logic.parse(CLEAN.replace("failures = 0", "failures = 1"))


@pytest.mark.parametrize("text", [
    "",
    "cases = 51\n",
    "failures = 0\n",
    "cases = 0\nfailures = 0\n",
    CLEAN.replace("failures = 0", "failures = none"),
    CLEAN + "failures = 0\n",
    CLEAN[: CLEAN.index("cases")],
])
def test_missing_or_garbled_bench_output_fails(text):
    with pytest.raises(waves.MeasureError):
        logic.parse(text)


def test_corner_names():
    assert logic.corner_name("tests/cases/model_slow_cold.params") == "slow_cold"
    assert logic.corner_name("model_tt.params") == "tt"
    with pytest.raises(waves.MeasureError):
        logic.corner_name("tests/cases/model_tt.txt")


def test_bench_without_parameters_fails(tmp_path):
    result = synthetic.run_measure("logic", tmp_path,
                                   ALCHRON_MODEL_PARAMS=str(tmp_path / "model_nokit.params"))
    assert result.returncode != 0
    assert "missing parameter file" in result.stderr


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

RESET_CLEAN = """checks = 128
unknown_outputs = 0
"""

RESET_UNKNOWN = """unknown coarse[3] in reset at 1100 ps
unknown fine[31] after release at 12000 ps
checks = 128
unknown_outputs = 2
"""


def test_reset_counts_unknown_bits():
    assert reset.parse(RESET_CLEAN) == (0, [])
    unknown, lines = reset.parse(RESET_UNKNOWN)
    assert unknown == 2
    assert lines[0].startswith("unknown coarse[3]")


@pytest.mark.parametrize("text", [
    "",
    "checks = 128\n",
    "unknown_outputs = 0\n",
    "checks = 0\nunknown_outputs = 0\n",
    RESET_CLEAN.replace("unknown_outputs = 0", "unknown_outputs = x"),
    RESET_UNKNOWN.replace("unknown_outputs = 2", "unknown_outputs = 0"),
    RESET_CLEAN + RESET_CLEAN,
])
def test_missing_or_garbled_reset_output_fails(text):
    with pytest.raises(waves.MeasureError):
        reset.parse(text)


def test_reset_test_runs_clean(tmp_path):
    result = synthetic.run_measure("reset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines()[-1] == "unknown_outputs = 0"
