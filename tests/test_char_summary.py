# ---------------------------------------------------------------------------
# test_char_summary.py    crossing and mismatch summaries on made-up records
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from char import summary
from tests.synthetic import ROOT

KNOWN = summary.corners()


def bench_record(folder, bench, runs, status=0, log=""):
    """Write a bench's records; runs is {run folder: post.log text}."""
    for name, text in runs.items():
        path = folder / bench / "spec" / bench / name
        path.mkdir(parents=True)
        if text is not None:
            (path / "post.log").write_text(text)
    (folder / f"{bench}.status").write_text(f"{status}\n")
    (folder / f"{bench}.state").write_text("run 2026-01-01 00:00 UTC, commit 0000000\n")
    (folder / f"{bench}.log").write_text(log)


def read(folder, bench):
    return summary.read_bench(str(folder), bench, KNOWN)


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("folder, expected", [
    ("tt", ("tt", "")),
    ("ss_cold_hv", ("ss_cold_hv", "")),
    ("ss_cold_hv_code_0.0", ("ss_cold_hv", "code=0")),
    ("tt_rc_low_code_63.0", ("tt_rc_low", "code=63")),
    ("tt_sample_7", ("tt", "sample 7")),
])
def test_run_folders_split_at_the_longest_corner(folder, expected):
    assert summary.split_run(folder, KNOWN) == expected


def test_unknown_corner_fails():
    with pytest.raises(summary.SummaryError):
        summary.split_run("nokit_corner", KNOWN)


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, status", [(12.0, "met"), (13.0, "NOT MET")])
def test_settle_limit(tmp_path, value, status):
    bench_record(tmp_path, "mirror_settle", {"ss_cold_hv": f"settle_max_ns = {value}\n"})
    lines = summary.judge([read(tmp_path, "mirror_settle")], summary.CROSSING_LIMITS)
    assert [(line[1], line[4], line[7]) for line in lines] == [("ss_cold_hv", value, status)]


def test_two_sided_limit_catches_either_sign(tmp_path):
    bench_record(tmp_path, "front_skew", {
        "ss_cold_hv": "branch_skew_ps = -6\nlaunch_offset_ps = 2\n",
        "ff_hot_lv":  "branch_skew_ps = 6\nlaunch_offset_ps = -2\n",
    })
    lines = summary.judge([read(tmp_path, "front_skew")], summary.CROSSING_LIMITS)
    missed = sorted(line[1] for line in lines if line[7] == "NOT MET")
    assert missed == ["ff_hot_lv", "ss_cold_hv"]


def test_limit_bound_to_one_run(tmp_path):
    bench_record(tmp_path, "line_span", {
        "tt_rc_low_code_0.0":  "span_ns = 3.0\nrise_fall_max_ps = 1\n",
        "tt_rc_low_code_63.0": "span_ns = 3.0\nrise_fall_max_ps = 1\n",
    })
    lines = summary.judge([read(tmp_path, "line_span")], summary.CROSSING_LIMITS)
    spans = {line[2]: line[7] for line in lines if line[3] == "span_ns"}
    assert spans == {"code=0": "NOT MET", "code=63": "met"}


def test_run_without_figures_fails_with_the_signoff_reason(tmp_path):
    log = ("dac_dnl tt_rc_low: dnl_carry_max_lsb=0.01\n"
           "dac_dnl ss_cold_hv: the run ended with an ngspice error; see run.log\n")
    bench_record(tmp_path, "dac_dnl", {"tt_rc_low": "dnl_carry_max_lsb = 0.01\n",
                                       "ss_cold_hv": "x = abc\n"}, status=1, log=log)
    lines = summary.judge([read(tmp_path, "dac_dnl")], summary.CROSSING_LIMITS)
    failed = [line for line in lines if line[7] == "FAILED"]
    assert [(line[1], line[6]) for line in failed] == [
        ("ss_cold_hv", "dac_dnl ss_cold_hv: the run ended with an ngspice error; see run.log")]


def test_missing_figure_fails(tmp_path):
    bench_record(tmp_path, "mux_skew", {"tt_rc_high": "delay_ps = 300\n"})
    lines = summary.judge([read(tmp_path, "mux_skew")], summary.CROSSING_LIMITS)
    assert [line[7] for line in lines] == ["FAILED"]


# ---------------------------------------------------------------------------
# Calibration code
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("0.0", "32.0", "63.0"), ("63.0", "0.0", "32.0")])
def test_calibration_code_interpolates_the_span(tmp_path, order):
    spans = {"0.0": 4.0, "32.0": 3.0, "63.0": 2.5}
    bench_record(tmp_path, "line_span",
                 {f"ff_hot_lv_code_{code}": f"span_ns = {spans[code]}\n" for code in order})
    codes = summary.calibration_codes(read(tmp_path, "line_span"))
    assert codes["ff_hot_lv"] == pytest.approx(25.6, abs=1e-9)


def test_period_outside_the_range_has_no_code(tmp_path):
    bench_record(tmp_path, "line_span", {"ss_rc_low_code_0.0": "span_ns = 3.1\n",
                                         "ss_rc_low_code_63.0": "span_ns = 2.0\n"})
    assert summary.calibration_codes(read(tmp_path, "line_span")) == {"ss_rc_low": None}


# ---------------------------------------------------------------------------
# Whole summaries
# ---------------------------------------------------------------------------

def test_missing_benches_are_listed_and_fail(tmp_path):
    bench_record(tmp_path, "mux_skew", {"tt_rc_high": "skew_ps = 1\ndelay_ps = 300\n"})
    out = tmp_path / "crossings.txt"
    assert summary.summarise("crossings", str(tmp_path), str(out)) is True
    text = out.read_text()
    assert "pd_aperture: not run" in text
    assert "Generated by `make crossings`" in text


def test_mismatch_statistics_known(tmp_path):
    runs = {f"tt_sample_{n}": f"mirror_gain = {gain}\n" for n, gain in enumerate([2.9, 3.0, 3.1], 1)}
    bench_record(tmp_path, "mirror_gain", runs)
    out = tmp_path / "mismatch.txt"
    summary.summarise("mismatch", str(tmp_path), str(out))
    row = next(line for line in out.read_text().splitlines()
               if line.startswith("mirror_gain") and "mirror_gain " in line)
    assert row.split()[2:6] == ["3", "3", "0.1", "2.7"]


def test_command_fails_on_a_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "char.summary", "crossings",
                             str(tmp_path / "none"), str(tmp_path / "out.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not os.path.exists(tmp_path / "out.txt")


def test_extracted_cells_are_named(tmp_path):
    bench_record(tmp_path, "fine_mc", {"tt_rc_low": "step_ps = 1.2\n", "tt_rc_high": "step_ps = 1.2\n"})
    cells = tmp_path / "fine_mc" / "spec" / "fine_mc" / "tt_rc_low" / "cells.spice"
    cells.write_text("* The cells of bench fine_mc\n* fine_line, extracted by Magic\n.subckt fine_line a\n")
    assert summary.netlist_note(read(tmp_path, "fine_mc")) == "extracted fine_line, schematic elsewhere"
    assert summary.netlist_note(read(tmp_path / "fine_mc", "none")) == "schematic"
