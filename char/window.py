# ---------------------------------------------------------------------------
# window.py    DAC code window at the locked corners
# ---------------------------------------------------------------------------
"""Code at which the coarse line spans one period, at every locked corner.

    python3 -m char.window doc/runs/window.txt

For each corner and each reference of 36, 40 and 44 uA, line_span runs at a
few whole DAC codes until two runs bracket the 3.2 ns period; the crossing
is interpolated between them with the span law t = a + b / (25 + code), as
the DAC current is (25 + code) / 29 x iref. The first code comes from the
dac_range run of the corner, which runs first. Every run has its own fixed
folder in build/window/, beside its printed output NAME.log and its exit
status NAME.status. A case that fails is named in the text, and the script
exits non-zero after writing it.
"""

import concurrent.futures
import dataclasses
import math
import os
import shutil
import subprocess
import textwrap
import threading
import time

from char.summary import figures_of, rule, run_command, write_text
from measure.steps import BASE_UNITS, span_law_code

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/alchron.toml"
FOLDER = "build/window"


class WindowError(Exception):
    """A run or a record that gives no crossing."""


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

PERIOD_NS  = 3.2
CORNERS    = ["tt", "slow", "slow_cold", "fast", "fast_hot"]
IREF_UA    = [36, 40, 44]
CODE_LOW   = 0
CODE_HIGH  = 63

# dac_range ends: (code, reference uA)
TOP    = (63, 36.0)
BOTTOM = (0, 44.0)

JOBS      = 3       # signoff sim runs at once, one core each
MARGIN    = 0.5     # codes past a prediction, so one run brackets
MOST_RUNS = 6       # line_span runs of one case before it fails
INWARD    = 4       # codes inside an end, for a crossing outside
FIRST     = 32      # first code where dac_range gave no law
MINUTES   = 30      # time-out of one signoff sim

SPAN = "span_ns"
DAC_FIGURES = ["span_top_ns", "span_top_spare_ns", "span_bottom_ns", "span_bottom_spare_ns",
               "spare_top_pct", "spare_bottom_pct"]


# ---------------------------------------------------------------------------
# Span law
# ---------------------------------------------------------------------------

def units(code):
    return BASE_UNITS + code


def law_crossing(first, second, period=PERIOD_NS):
    """Real code at which the span law t = a + b / (25 + code) through two
    (code, span) runs equals the period. Fails where the runs share a code,
    the span rises with code or the law never reaches the period."""
    if first[0] == second[0]:
        raise WindowError(f"two runs at code {first[0]} give no span law")
    code = span_law_code(first, second, period)
    if code is None:
        raise WindowError(f"span rises with code: {first[1]:.4f} ns at code {first[0]}, "
                          f"{second[1]:.4f} ns at code {second[0]}")
    if code == math.inf:
        raise WindowError(f"span law through codes {first[0]} and {second[0]} stays above "
                          f"{period} ns")
    return code


def dac_law(figures):
    """(a, B) of t = a + B / u from the dac_range ends, u = (25 + code) x iref
    in uA, or None where the ends give no falling law."""
    try:
        top = (units(TOP[0]) * TOP[1], figures["span_top_ns"])
        bottom = (units(BOTTOM[0]) * BOTTOM[1], figures["span_bottom_ns"])
    except (KeyError, TypeError):
        return None
    big_b = (bottom[1] - top[1]) / (1 / bottom[0] - 1 / top[0])
    a = top[1] - big_b / top[0]
    return (a, big_b) if big_b > 0 and a < PERIOD_NS else None


def predicted_code(law, iref_ua):
    """Crossing code at one reference from the dac_range law, FIRST without one."""
    if law is None:
        return float(FIRST)
    a, big_b = law
    return big_b / (PERIOD_NS - a) / iref_ua - BASE_UNITS


# ---------------------------------------------------------------------------
# Bracket search
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Crossing:
    """Crossing of one case: code (extrapolated when outside, None when the
    law gives none), where (inside, above or below) and the runs."""

    code: float
    where: str
    runs: list

    @property
    def search_code(self):
        """Code that the search keeps: the largest at or above the period."""
        if self.where == "above":
            return CODE_HIGH
        if self.where == "below":
            return CODE_LOW
        return math.floor(self.code)


def check_falling(points):
    """Fail where a run's span does not fall below the span of the run before."""
    for (code_1, span_1), (code_2, span_2) in zip(points, points[1:]):
        if not span_2 < span_1:
            raise WindowError(f"span does not fall with code: {span_1:.4f} ns at code {code_1}, "
                              f"{span_2:.4f} ns at code {code_2}")


def next_code(points, upward, floor_ns, period):
    """Next whole code past the predicted crossing, on the side still open."""
    end = points[-1] if upward else points[0]
    guess = None
    if len(points) >= 2:
        pair = points[-2:] if upward else points[:2]
        try:
            guess = law_crossing(*pair, period)
        except WindowError:
            guess = None
    if guess is None:
        # One run: b from the span above the floor of the dac_range law
        floor = floor_ns if floor_ns is not None and floor_ns < min(period, end[1]) else 0.0
        guess = (end[1] - floor) * units(end[0]) / (period - floor) - BASE_UNITS
    if upward:
        return min(CODE_HIGH, max(end[0] + 1, math.ceil(guess + MARGIN)))
    return max(CODE_LOW, min(end[0] - 1, math.floor(guess - MARGIN)))


def search(run, prediction, floor_ns=None, period=PERIOD_NS):
    """Crossing of the span law, by runs at whole codes: first the code
    nearest the prediction, then past each new prediction until two runs
    bracket the period. run(code) gives the span in ns or raises."""
    spans = {}

    def take(code):
        if len(spans) >= MOST_RUNS:
            raise WindowError(f"period not bracketed in {MOST_RUNS} runs")
        spans[code] = run(code)

    take(min(CODE_HIGH, max(CODE_LOW, round(prediction))))
    while True:
        points = sorted(spans.items())
        check_falling(points)
        for low, high in zip(points, points[1:]):
            if low[1] >= period > high[1]:
                return Crossing(law_crossing(low, high, period), "inside", points)
        upward = points[-1][1] >= period
        end = points[-1] if upward else points[0]
        if end[0] == (CODE_HIGH if upward else CODE_LOW):
            if len(points) == 1:
                take(end[0] - INWARD if upward else end[0] + INWARD)
                continue
            pair = points[-2:] if upward else points[:2]
            try:
                code = law_crossing(*pair, period)
            except WindowError:
                code = None
            return Crossing(code, "above" if upward else "below", points)
        take(next_code(points, upward, floor_ns, period))


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def run_values(root, name, bench, wanted, output=""):
    """{figure: value} of the post.log of the one run in build/window/NAME.
    Fails where the folder holds no run or several, or lacks a wanted figure;
    the last printed line of signoff sim names the cause."""
    spec = os.path.join(root, FOLDER, name, "spec", bench)
    runs = sorted(entry for entry in os.listdir(spec)
                  if os.path.isdir(os.path.join(spec, entry))) if os.path.isdir(spec) else []
    printed = [line.strip() for line in output.splitlines() if line.strip()]
    said = f": {printed[-1]}" if printed else ""
    if len(runs) != 1:
        raise WindowError(f"{name}: {len(runs)} run folders in {spec}{said}")
    values = figures_of(os.path.join(spec, runs[0], "post.log"))
    missing = [figure for figure in wanted if figure not in values]
    if missing:
        raise WindowError(f"{name}: no number for {', '.join(missing)}{said}")
    return values


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def simulate(bench, corner, changes, name, root=ROOT):
    """One signoff sim on one core into build/window/NAME; (status, output).
    Its output and status are kept beside the folder."""
    folder = os.path.join(root, FOLDER)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               *(word for key, value in changes.items() for word in ("--at", f"{key}={value:g}")),
               "--samples", "0", "-j", "1", "--out", os.path.join(FOLDER, name)]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True,
                              timeout=MINUTES * 60)
        status, output = done.returncode, done.stdout + done.stderr
    except subprocess.TimeoutExpired:
        status, output = -1, f"window: signoff sim timed out after {MINUTES} min\n"
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write("$ " + " ".join(command) + "\n" + output)
    with open(os.path.join(folder, f"{name}.status"), "w") as handle:
        handle.write(f"{status}\n")
    return status, output


def case_name(corner, iref_ua, code=None):
    text = f"line_span_{corner}_{iref_ua}u"
    return text if code is None else f"{text}_c{code}"


def line_span_runner(corner, iref_ua, simulate=simulate, root=ROOT):
    """run(code) of one case: the span of line_span, or WindowError."""
    def run(code):
        name = case_name(corner, iref_ua, code)
        changes = {"code": float(code), "iref_dc": iref_ua * 1e-6}
        status, output = simulate("line_span", corner, changes, name)
        figures = run_values(root, name, "line_span", [SPAN], output)
        if status != 0:
            raise WindowError(f"{name}: signoff sim exited {status}; see {FOLDER}/{name}.log")
        return figures[SPAN]
    return run


def dac_range_run(corner, simulate=simulate, root=ROOT):
    """Figures of dac_range at one corner, and a failure reason or ''."""
    name = f"dac_range_{corner}"
    status, output = simulate("dac_range", corner, {}, name)
    try:
        figures = run_values(root, name, "dac_range", DAC_FIGURES, output)
    except WindowError as error:
        return {}, str(error)
    # A missed dac_range row exits 1 with every figure printed: judged here.
    if status != 0 and not dac_misses(corner, figures):
        return figures, f"{name}: signoff sim exited {status}; see {FOLDER}/{name}.log"
    return figures, ""


def dac_misses(corner, figures):
    """The dac_range rows that a corner's figures miss."""
    misses = []
    for figure, below in (("span_top_ns", True), ("span_top_spare_ns", True),
                          ("span_bottom_ns", False), ("span_bottom_spare_ns", False)):
        value = figures[figure]
        if (value > PERIOD_NS) if below else (value < PERIOD_NS):
            word = "at most" if below else "at least"
            misses.append(f"dac_range at {corner}: {figure} = {value:.4f}, {word} {PERIOD_NS}")
    return misses


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def paragraph(text):
    return textwrap.wrap(text, 78, break_on_hyphens=False)


def git(*arguments, root=ROOT):
    done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    return done.stdout.rstrip() if done.returncode == 0 else f"git {' '.join(arguments)} failed"


def tree_state(root=ROOT):
    """Commit, cells/ hash and changed files of the tree at the start."""
    digest = subprocess.run("cat cells/*.spice | sha1sum | cut -c1-12", shell=True, cwd=root,
                            capture_output=True, text=True).stdout.strip()
    lines = [f"commit {git('rev-parse', '--short', 'HEAD', root=root)}, cells/ sha1 {digest}"]
    changed = git("diff", "--stat", "--", "cells", "benches", "measure", root=root)
    lines += [f"  {line}" for line in changed.splitlines()] if changed else ["  no changes"]
    return lines


def code_text(crossing):
    if crossing is None:
        return "failed"
    if crossing.where == "above":
        return ">63"
    if crossing.where == "below":
        return "<0"
    return f"{crossing.code:.2f}"


def search_text(crossing):
    if crossing is None:
        return "-"
    code = crossing.search_code
    return f"{code}*" if code in (CODE_LOW, CODE_HIGH) else str(code)


def figure_text(figures, name, form):
    return format(figures[name], form) if name in figures else "-"


def crossing_spare(end, crossing):
    """Current spare of an end in percent, from the crossing code at its
    reference: the share of the end's DAC current between it and the crossing."""
    if crossing is None or crossing.code is None:
        return None
    if end == "top":
        return (1 - units(crossing.code) / units(TOP[0])) * 100
    return (units(crossing.code) / units(BOTTOM[0]) - 1) * 100


def binding_lines(dac, cases):
    """The ends that bind: the highest crossing at 36 uA, the lowest at 44 uA."""
    def order(corner, iref_ua):
        crossing = cases.get((corner, iref_ua))
        if crossing is None:
            return None
        if crossing.where == "above":
            return math.inf
        if crossing.where == "below":
            return -math.inf
        return crossing.code

    found = {}
    for end, iref_ua, pick in (("top", TOP[1], max), ("bottom", BOTTOM[1], min)):
        known = [(order(corner, int(iref_ua)), corner) for corner in CORNERS
                 if order(corner, int(iref_ua)) is not None]
        found[end] = pick(known)[1] if known else None
    if None in found.values():
        return ["Ends that bind: not known, as a case at the end's reference failed."]

    words = []
    for end, (code, iref_ua) in (("top", TOP), ("bottom", BOTTOM)):
        corner = found[end]
        spare = figure_text(dac.get(corner, {}), f"spare_{end}_pct", ".1f")
        words.append(f"{end}, {corner} at {iref_ua:.0f} uA, spare {spare} %")
    lines = ["Ends that bind: " + "; ".join(words) + "."]

    checks = []
    for end, (code, iref_ua) in (("top", TOP), ("bottom", BOTTOM)):
        corner = found[end]
        crossing = cases[(corner, int(iref_ua))]
        spare = crossing_spare(end, crossing)
        spare_text = "none" if spare is None else f"{spare:.1f} %"
        least = min(((dac[name][f"spare_{end}_pct"], name) for name in CORNERS
                     if f"spare_{end}_pct" in dac.get(name, {})), default=(None, None))[1]
        note = "" if least in (None, corner) else f"; dac_range's least spare is at {least}"
        checks.append(f"{end} {spare_text} at crossing {code_text(crossing)}{note}")
    return lines + paragraph("The same spares from the crossing codes, against the DAC current "
                             "of the end: " + "; ".join(checks) + ".")


def window_text(dac, cases, tried, problems, misses, state, elapsed_min, runs, stamp):
    lines = [
        "-" * 78,
        "window.txt    DAC code window at the locked corners",
        "-" * 78,
        f"Generated by `make window` (python3 -m char.window) on {stamp}.",
        f"Records in {FOLDER}. Do not edit; run the target again.",
    ]
    lines += ["", *paragraph(
        "line_span ran at each corner and reference at whole DAC codes until two runs "
        "bracketed the 3.2 ns period, starting from the code that the corner's dac_range "
        f"run predicts (code {FIRST} where it gave none); dac_range ran once at each corner. "
        f"In all, {runs} runs took {elapsed_min:.1f} min, {JOBS} at once on one core each, "
        "on the schematics, each into its own folder build/window/NAME:")]
    lines += ["",
              "    signoff sim signoff/alchron.toml dac_range --corner C --samples 0 -j 1",
              "    signoff sim signoff/alchron.toml line_span --corner C --at code=N",
              "        --at iref_dc=I --samples 0 -j 1",
              ""]
    lines += paragraph(
        "The crossing is the real code at which span_ns (t0 rise to t32 rise) equals the "
        "period, from the span law t = a + b / (25 + code) through the bracketing runs, as "
        "the DAC current is (25 + code) / 29 x iref. The search keeps the largest code "
        "whose span lies at or above the period, the floor of the crossing.")

    lines += rule("Window")
    lines.append("The table gives the crossing and search codes at each reference, and the")
    lines.append("dac_range spans at code 63 with 36 uA (top) and code 0 with 44 uA (bottom), with")
    lines.append("the current spare of each end.")
    lines.append("")
    lines.append(f"{'':<11}{'crossing code':<23}{'search code':<15}{'span ns':<17}spare %")
    head = "".join(f"{f'{iref} uA':>7}" for iref in IREF_UA)
    lines.append(f"{'corner':<11}{head}  {''.join(f'{iref:>4}' for iref in IREF_UA)}   "
                 f"{'top':>7}{'bottom':>8}  {'top':>7}{'bottom':>8}")
    for corner in CORNERS:
        found = [cases.get((corner, iref)) for iref in IREF_UA]
        figures = dac.get(corner, {})
        lines.append(f"{corner:<11}"
                     + "".join(f"{code_text(crossing):>7}" for crossing in found) + "  "
                     + "".join(f"{search_text(crossing):>4}" for crossing in found) + "   "
                     + f"{figure_text(figures, 'span_top_ns', '.4f'):>7}"
                     + f"{figure_text(figures, 'span_bottom_ns', '.4f'):>8}  "
                     + f"{figure_text(figures, 'spare_top_pct', '.1f'):>7}"
                     + f"{figure_text(figures, 'spare_bottom_pct', '.1f'):>8}")
    lines.append("")
    lines.append("* The search ends at code 0 or 63 and raises cal_fail.")
    outside = [(corner, iref, crossing) for (corner, iref), crossing in sorted(cases.items())
               if crossing is not None and crossing.where != "inside"]
    for corner, iref, crossing in outside:
        value = "no crossing" if crossing.code is None else f"{crossing.code:.2f}"
        lines.append(f"Crossing {crossing.where} the codes at {corner}, {iref} uA: "
                     f"extrapolated {value}.")
    lines.append("")
    lines += binding_lines(dac, cases)

    lines += rule("Runs")
    lines.append("Every line_span run of each case, as code and span_ns, in code order.")
    for corner in CORNERS:
        for iref in IREF_UA:
            crossing = cases.get((corner, iref))
            label = f"{corner} {iref} uA"
            done = crossing.runs if crossing is not None else sorted(tried.get((corner, iref), []))
            runs_text = "  ".join(f"{code:>2} " + ("FAILED" if span is None else f"{span:.4f}")
                                  for code, span in done)
            if crossing is None and not done:
                runs_text = "FAILED before its first run"
            lines.append(f"  {label:<18} {runs_text}")
    lines.append("")
    lines.append("The spare runs of dac_range: code 63 with 34.2 uA and code 0 with 46.2 uA.")
    lines.append(f"  {'corner':<18} {'top spare ns':>12} {'bottom spare ns':>16}")
    for corner in CORNERS:
        figures = dac.get(corner, {})
        lines.append(f"  {corner:<18} {figure_text(figures, 'span_top_spare_ns', '.4f'):>12} "
                     f"{figure_text(figures, 'span_bottom_spare_ns', '.4f'):>16}")

    lines += rule("Failed or not met")
    if not problems and not misses:
        lines.append("Every run printed its figures, every crossing lies inside codes 0 to 63 and")
        lines.append("every dac_range end meets its row.")
    lines += [f"FAILED: {problem}" for problem in problems]
    lines += [f"NOT MET: {miss}" for miss in misses]

    lines += rule("Tree at the start")
    lines += state
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def window(out, simulate=simulate, root=ROOT, jobs=JOBS):
    """Run everything, write OUT; return True when something failed or missed."""
    started = time.time()
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(started))
    state = tree_state(root)
    folder = os.path.join(root, FOLDER)
    # Old records of other codes would stand beside the new ones.
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    count, lock = [0], threading.Lock()

    def counted(*arguments):
        with lock:
            count[0] += 1
        return simulate(*arguments)

    dac, problems, misses = {}, [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(dac_range_run, corner, counted, root) for corner in CORNERS}
        for corner in CORNERS:
            try:
                figures, reason = futures[corner].result()
            except Exception as error:      # a crash fails its corner, never the record
                figures, reason = {}, f"{type(error).__name__}: {error}"
            dac[corner] = figures
            if reason:
                problems.append(f"dac_range at {corner}: {reason}")
            elif figures:
                misses += dac_misses(corner, figures)

        tried = {}

        def case(key):
            corner, iref = key
            law = dac_law(dac[corner])
            runner, tried[key] = line_span_runner(corner, iref, counted, root), []

            def run(code):
                try:
                    tried[key].append((code, runner(code)))
                except Exception:
                    tried[key].append((code, None))
                    raise
                return tried[key][-1][1]
            return search(run, predicted_code(law, iref), law[0] if law else None)

        keys = [(corner, iref) for corner in CORNERS for iref in IREF_UA]
        futures = {key: pool.submit(case, key) for key in keys}
        cases = {}
        for key in keys:
            try:
                cases[key] = futures[key].result()
            except Exception as error:      # a crash fails its case, never the record
                cases[key] = None
                reason = str(error) if isinstance(error, WindowError) \
                    else f"{type(error).__name__}: {error}"
                problems.append(f"line_span at {key[0]}, {key[1]} uA: {reason}")

    for (corner, iref), crossing in cases.items():
        if crossing is not None and crossing.where != "inside":
            misses.append(f"crossing at {corner}, {iref} uA lies {crossing.where} codes 0 to 63")
    elapsed = (time.time() - started) / 60
    text = window_text(dac, cases, tried, problems, misses, state, elapsed, count[0], stamp)
    write_text(out, text)
    return bool(problems or misses)


def main(arguments):
    if len(arguments) != 1:
        raise WindowError("usage: python3 -m char.window OUT_TEXT")
    if window(arguments[0]):
        raise WindowError(f"{arguments[0]} written; some runs failed or missed a limit")
    print(f"{arguments[0]} written")


if __name__ == "__main__":
    run_command(main, WindowError, "window")
