# ---------------------------------------------------------------------------
# summary.py    crossing and mismatch run summaries
# ---------------------------------------------------------------------------
"""Summaries of ``make crossings`` and ``make mismatch``.

    python3 -m char.summary crossings build/char/crossings doc/runs/crossings.txt
    python3 -m char.summary mismatch  build/char/mismatch  doc/runs/mismatch.txt

The folder holds, for each bench, the signoff sim run folder BENCH/, its
printed output BENCH.log, its exit status BENCH.status and the state of the
tree at its start, BENCH.state. Each run's figures come from the post.log of
its run folder. A run without figures and a bench without a log or a status
are listed as failed in both summaries, and the crossing summary also lists
every figure outside its limit.
"""

import math
import os
import re
import sys
import time
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "char/characterise.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SummaryError(Exception):
    """A record that cannot be summarised."""


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
# bench, figure, run (None: every run), least, greatest, source

PERIOD_NS = 3.2

CROSSING_LIMITS = [
    ("pd_aperture",   "aperture_ps",        None,   -25,   25,   "architecture, aperture 25 ps or less"),
    ("pd_aperture",   "resolve_ps",         None,   None,  300,  "architecture, resolves in 300 ps"),
    ("front_skew",    "branch_skew_ps",     None,   -5,    5,    "architecture, branch skew under 5 ps"),
    ("front_skew",    "launch_offset_ps",   None,   -10,   10,   "architecture 3, branch mismatch 10 ps"),
    ("mux_skew",      "skew_ps",            None,   None,  5,    "architecture, tap-to-tap skew under 5 ps"),
    ("fbb_recovery",  "error_last_steps",   None,   None,  0.1,  "architecture, 0.1 step 100 ns after a change"),
    ("fine_mc",       "step_ps",            None,   0.5,   4,    "row fine_median, one unit's step"),
    ("cell_current",  "calibrated_code",    None,   0,     63,   "DAC range"),
    ("mirror_settle", "settle_max_ns",      None,   None,  12.8, "design review R2, 12.8 ns"),
    ("dac_dnl",       "dnl_carry_max_lsb",  None,   None,  0.25, "design review R4, 0.25 LSB at every carry"),
    ("line_span",     "span_ns",            "code=0",  PERIOD_NS, 1.5 * PERIOD_NS,
     "code 0 reaches the period; design review R11 window"),
    ("line_span",     "span_ns",            "code=32", 0.5 * PERIOD_NS, 1.5 * PERIOD_NS,
     "design review R11, first probe in 0.5 to 1.5 periods"),
    ("line_span",     "span_ns",            "code=63", None, PERIOD_NS, "code 63 reaches the period"),
    ("line_span",     "rise_fall_max_ps",   None,   None,  5,    "architecture, rise and fall within 5 ps"),
]

# Figures printed for each bench in the tables, limited or not
SHOWN = {
    "pd_aperture":   ["aperture_ps", "resolve_ps", "aperture_fall_ps", "resolve_fall_ps"],
    "pd_offset":     ["flip_rise_low_ps", "flip_rise_high_ps", "aperture_ps", "resolve_ps"],
    "front_skew":    ["branch_skew_ps", "launch_offset_ps", "launch_delay_ps"],
    "mux_skew":      ["skew_ps", "delay_ps"],
    "fbb_recovery":  ["error_last_steps", "error_up_100ns_ps", "error_down_100ns_ps"],
    "fine_mc":       ["step_ps"],
    "cell_current":  ["calibrated_code", "unstarved_share_pct", "unstarved_delay_ps"],
    "mirror_gain":   ["mirror_gain", "dac_ua", "copy_ua"],
    "mirror_settle": ["settle_max_ns"],
    "dac_dnl":       ["dnl_carry_max_lsb", "dnl_max_lsb", "lsb_ua"],
    "line_span":     ["span_ns", "cell_step_min_ps", "cell_step_max_ps", "rise_fall_max_ps"],
}


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def corners(root=ROOT):
    """{name: description} of the locked and crossing corners, in order."""
    found = {}
    for path in ("signoff/alchron.limits.toml", CONFIG):
        with open(os.path.join(root, path), "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                passives = corner.get("res", "typical")
                found[corner["name"]] = (f"{corner['process']}, {corner['vdd']:.2f} V, "
                                         f"{corner['temp']} C, passives {passives}")
    return found


def split_run(folder, names):
    """(corner, run) of a run folder name: tt_sample_3 is (tt, sample 3),
    ss_cold_hv_code_0.0 is (ss_cold_hv, code=0)."""
    for corner in sorted(names, key=len, reverse=True):
        if folder == corner:
            return corner, ""
        if folder.startswith(corner + "_"):
            rest = folder[len(corner) + 1:]
            if match := re.fullmatch(r"sample_(\d+)", rest):
                return corner, f"sample {int(match.group(1))}"
            if match := re.fullmatch(r"([a-z][a-z0-9]*)_(-?[0-9.e+-]+)", rest):
                value = float(match.group(2))
                text = f"{value:g}" if not value.is_integer() else str(int(value))
                return corner, f"{match.group(1)}={text}"
    raise SummaryError(f"run folder {folder} names no known corner")


def figures_of(path):
    """{name: value} of the 'name = number' lines of a post.log; {} if none."""
    if not os.path.isfile(path):
        return {}
    found = {}
    with open(path) as handle:
        for line in handle:
            if match := FIGURE.match(line):
                try:
                    value = float(match.group(2))
                except ValueError:
                    continue
                if math.isfinite(value):
                    found[match.group(1)] = value
    return found


def failure_reason(log_lines, bench, corner, run, folder):
    """The line of the signoff output that reports this run, else the last
    line of its post.log, else a plain statement."""
    for line in log_lines:
        head, _, tail = line.partition(": ")
        words = head.split()
        if len(words) < 2 or words[0] != bench or words[1] != corner or re.match(r"\w+=", tail):
            continue
        if run and not same_run(words[2:], run):
            continue
        return line.strip()
    post = os.path.join(folder, "post.log")
    if os.path.isfile(post):
        with open(post) as handle:
            lines = [line.strip() for line in handle if line.strip()]
        if lines:
            return lines[-1]
    return "no figures"


def same_run(words, run):
    """Whether the words after the corner in a signoff line name this run."""
    if run.startswith("sample"):
        return run.split()[-1] in re.findall(r"\d+", " ".join(words))
    name, _, value = run.partition("=")
    for word in words:
        key, _, text = word.partition("=")
        if key == name:
            try:
                return float(text) == float(value)
            except ValueError:
                return False
    return False


def read_bench(folder, bench, names):
    """Record of one bench: state, status, and runs [(corner, run, figures, reason)]."""
    record = {"bench": bench, "state": "", "status": None, "runs": [], "problems": [],
              "extracted": []}
    state = os.path.join(folder, f"{bench}.state")
    if os.path.isfile(state):
        with open(state) as handle:
            record["state"] = handle.read().strip()
    status = os.path.join(folder, f"{bench}.status")
    if os.path.isfile(status):
        with open(status) as handle:
            text = handle.read().strip()
        record["status"] = int(text) if re.fullmatch(r"-?\d+", text) else None
        if record["status"] is None:
            record["problems"].append(f"exit status unreadable: {text!r}")
    else:
        record["problems"].append("no exit status: the bench did not finish")
    log = os.path.join(folder, f"{bench}.log")
    log_lines = []
    if os.path.isfile(log):
        with open(log) as handle:
            log_lines = handle.readlines()
    else:
        record["problems"].append("no log: the bench did not run")
    runs = os.path.join(folder, bench, "spec", bench)
    if os.path.isdir(runs):
        for entry in sorted(os.listdir(runs)):
            path = os.path.join(runs, entry)
            if not os.path.isdir(path):
                continue
            corner, run = split_run(entry, names)
            values = figures_of(os.path.join(path, "post.log"))
            record["extracted"] += extracted_cells(path)
            reason = "" if values else failure_reason(log_lines, bench, corner, run, path)
            record["runs"].append((corner, run, values, reason))
    if not record["runs"]:
        record["problems"].append("no run folder")
    if record["status"] is None and not log_lines and not record["runs"]:
        record["problems"] = ["not run"]
    if record["status"] not in (None, 0) and all(values for _, _, values, _ in record["runs"]):
        record["problems"].append(f"signoff sim exited {record['status']}")
    return record


def extracted_cells(folder):
    """Cells that a run simulated as extracted layout, from its cells.spice."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        return []
    with open(path) as handle:
        return [match.group(1) for line in handle
                if (match := re.match(r"^\*\s+(\S+),\s+extracted", line))]


def netlist_note(record):
    """Words for the netlists of a bench: schematic, or which cells were extracted."""
    cells = sorted(set(record["extracted"]))
    if not cells:
        return "schematic"
    return "extracted " + ", ".join(cells) + ", schematic elsewhere"


def run_order(run):
    """Sort key: samples and swept values by number."""
    if not run:
        return (0, 0.0)
    number = re.search(r"-?\d+(\.\d+)?", run)
    return (1, float(number.group(0)) if number else 0.0)


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

def judge(records, limits):
    """Lines [(bench, corner, run, figure, value, limit, source, status)]."""
    lines = []
    for record in records:
        bench = record["bench"]
        for corner, run, values, reason in record["runs"]:
            if not values:
                lines.append((bench, corner, run, "run", math.nan, "", reason, "FAILED"))
                continue
            for name, figure, where, low, high, source in limits:
                if name != bench or (where and where != run):
                    continue
                if figure not in values:
                    lines.append((bench, corner, run, figure, math.nan, "", "figure not printed",
                                  "FAILED"))
                    continue
                value = values[figure]
                met = (low is None or value >= low) and (high is None or value <= high)
                bound = (f"{low:g} to {high:g}" if low is not None and high is not None
                         else f"<= {high:g}" if high is not None else f">= {low:g}")
                lines.append((bench, corner, run, figure, value, bound, source,
                              "met" if met else "NOT MET"))
    return lines


def calibration_codes(record):
    """Code at which the line spans one period, by linear interpolation of
    the span between the swept codes, for each corner. None where the
    period lies outside the swept spans."""
    spans = {}
    for corner, run, values, _ in record["runs"]:
        if run.startswith("code=") and "span_ns" in values:
            spans.setdefault(corner, []).append((float(run[5:]), values["span_ns"]))
    codes = {}
    for corner, points in spans.items():
        points.sort()
        codes[corner] = None
        for (code_a, span_a), (code_b, span_b) in zip(points, points[1:]):
            if span_a >= PERIOD_NS >= span_b and span_a != span_b:
                codes[corner] = code_a + (span_a - PERIOD_NS) / (span_a - span_b) * (code_b - code_a)
                break
    return codes


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def rule(title):
    return ["", "-" * 78, title, "-" * 78]


def write_text(out, text):
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)


def run_command(main, error_type, name):
    """main(arguments) as a command: its error_type is printed and exits 1."""
    try:
        main(sys.argv[1:])
    except error_type as error:
        print(f"{name} error: {error}", file=sys.stderr)
        sys.exit(1)


def header(name, what, target, folder):
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    return [
        "-" * 78,
        f"{name}    {what}",
        "-" * 78,
        f"Generated by `make {target}` (python3 -m char.summary {target}) on {stamp}.",
        f"Records read from {folder}. Do not edit; run the target again.",
        "Runs of `signoff sim char/characterise.toml`. Each bench names its netlists:",
        "schematics with estimated wire loads, or the extraction of a drawn block.",
    ]


def state_lines(records):
    lines = rule("Tree at the start of each bench")
    for record in records:
        lines.append(f"{record['bench']}:")
        state = record["state"] or "no state recorded"
        lines.extend("    " + line for line in state.splitlines())
    return lines


def number(value):
    return "-" if math.isnan(value) else f"{value:.4g}"


def bench_heading(record, shown):
    """Blank line, then the bench, its figures and its netlists."""
    return ["", f"{record['bench']}  (" + ", ".join(shown) + f"), {netlist_note(record)}"]


def crossings_text(folder, records, known):
    lines = header("crossings.txt", "block benches at the crossing corners", "crossings", folder)
    lines += rule("Corners")
    used = sorted({corner for record in records for corner, *_ in record["runs"]},
                  key=list(known).index)
    lines.append("Each bench runs once at each corner below, with no mismatch.")
    lines += [f"{corner:<12} {known[corner]}" for corner in used]

    lines += rule("Figures")
    lines.append("Every figure that a bench printed, run by run.")
    for record in records:
        shown = SHOWN.get(record["bench"], [])
        lines += bench_heading(record, shown)
        for corner, run, values, reason in sorted(record["runs"],
                                                  key=lambda r: (used.index(r[0]), run_order(r[1]))):
            label = f"{corner} {run}".strip()
            if values:
                text = "  ".join(f"{values[name]:>9.4g}" if name in values else f"{'-':>9}"
                                 for name in shown)
            else:
                text = f"FAILED: {reason}"
            lines.append(f"  {label:<24} {text}")
        for problem in record["problems"]:
            lines.append(f"  FAILED: {problem}")
        if record["bench"] == "line_span":
            for corner, code in calibration_codes(record).items():
                text = "outside codes 0 to 63" if code is None else f"{code:.1f}"
                lines.append(f"  {corner:<24} calibration code, interpolated: {text}")

    judged = judge(records, CROSSING_LIMITS)
    lines += rule("Limits")
    lines.append("Each limit below comes from a row or from a budget of the architecture or the")
    lines.append("design review, as its source says.")
    lines.append(f"{'bench':<14}{'corner':<12}{'run':<9}{'figure':<20}{'value':>9}  "
                 f"{'limit':<14}{'status':<9}source")
    for bench, corner, run, figure, value, bound, source, status in judged:
        lines.append(f"{bench:<14}{corner:<12}{run:<9}{figure:<20}{number(value):>9}  "
                     f"{bound:<14}{status:<9}{source}")

    misses = [line for line in judged if line[7] != "met"]
    problems = [(record["bench"], problem) for record in records for problem in record["problems"]]
    lines += rule("Not met or not run")
    if not misses and not problems:
        lines.append("Every run printed its figures and met every limit above.")
    for bench, corner, run, figure, value, bound, source, status in misses:
        label = f"{corner} {run}".strip()
        if status == "FAILED":
            lines.append(f"{bench} at {label}: {figure} failed ({source})")
        else:
            lines.append(f"{bench} at {label}: {figure} = {number(value)}, limit {bound} ({source})")
    for bench, problem in problems:
        lines.append(f"{bench}: {problem}")
    lines += state_lines(records)
    return "\n".join(lines) + "\n", bool(misses or problems)


def statistics(values):
    data = np.array(values, dtype=float)
    sigma = float(np.std(data, ddof=1)) if data.size > 1 else math.nan
    return float(np.mean(data)), sigma


def mismatch_text(folder, records, known):
    lines = header("mismatch.txt", "block benches under mismatch at tt", "mismatch", folder)
    lines.append("Samples are seeded 1 to N by signoff (.option seed), device mismatch only.")
    failed = False
    lines += rule("Statistics")
    lines.append("Mean, sample sigma (N - 1) and mean +- 3 sigma of each figure over the")
    lines.append("samples that printed it.")
    lines.append(f"{'bench':<13}{'figure':<22}{'N':>3}{'mean':>10}{'sigma':>10}"
                 f"{'-3 sigma':>10}{'+3 sigma':>10}")
    for record in records:
        samples = [values for _, run, values, _ in record["runs"] if run.startswith("sample")]
        for name in SHOWN.get(record["bench"], []):
            found = [values[name] for values in samples if name in values]
            if not found:
                continue
            mean, sigma = statistics(found)
            lines.append(f"{record['bench']:<13}{name:<22}{len(found):>3}{mean:>10.4g}"
                         f"{sigma:>10.4g}{mean - 3 * sigma:>10.4g}{mean + 3 * sigma:>10.4g}")
    lines += rule("Samples")
    lines.append("Every sample, with the figures named beside each bench.")
    for record in records:
        shown = SHOWN.get(record["bench"], [])
        lines += bench_heading(record, shown)
        for corner, run, values, reason in sorted(record["runs"], key=lambda r: run_order(r[1])):
            label = f"{corner} {run}".strip()
            if values:
                text = "  ".join(f"{values[name]:>9.4g}" if name in values else f"{'-':>9}"
                                 for name in shown)
            else:
                failed = True
                text = f"FAILED: {reason}"
            lines.append(f"  {label:<16} {text}")
        for problem in record["problems"]:
            failed = True
            lines.append(f"  FAILED: {problem}")
    lines += state_lines(records)
    return "\n".join(lines) + "\n", failed


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

BENCHES = {
    "crossings": ["pd_aperture", "front_skew", "mux_skew", "fbb_recovery", "fine_mc",
                  "cell_current", "mirror_gain", "mirror_settle", "dac_dnl", "line_span"],
    "mismatch":  ["pd_offset", "front_skew", "mirror_gain", "dac_dnl"],
}


def summarise(kind, folder, out, root=ROOT):
    """Write the summary; return True when something failed or was not met."""
    if kind not in BENCHES:
        raise SummaryError(f"give crossings or mismatch, not {kind!r}")
    if not os.path.isdir(folder):
        raise SummaryError(f"{folder}: no such folder")
    known = corners(root)
    records = [read_bench(folder, bench, known) for bench in BENCHES[kind]]
    writer = crossings_text if kind == "crossings" else mismatch_text
    text, failed = writer(folder, records, known)
    write_text(out, text)
    return failed


def main(arguments):
    if len(arguments) != 3:
        raise SummaryError("usage: python3 -m char.summary crossings|mismatch FOLDER OUT")
    if summarise(*arguments):
        raise SummaryError(f"{arguments[2]} written; some runs failed or missed a limit")
    print(f"{arguments[2]} written")


if __name__ == "__main__":
    run_command(main, SummaryError, "summary")
