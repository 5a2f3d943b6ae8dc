# ---------------------------------------------------------------------------
# logic.py    self-checking logic bench around the model
# ---------------------------------------------------------------------------
"""Compile the logic bench with the RTL and the model in Icarus, run it on
the model parameters of every corner, and count the failed checks."""

import glob
import os
import re
import subprocess

from measure import waves

BENCH       = "benches/logic/logic_tb.sv"
MODELS      = ["model/alchron_model.sv", "model/alchron_analog.sv"]
PARAMS      = "tests/cases/model_*.params"
PARAMS_VAR  = "ALCHRON_MODEL_PARAMS"   # colon-separated files, for trial runs
LAST_TIME   = 600                      # s, a guard against a hung simulation

FAILURE     = re.compile(r"^failure (\S+): (.+)$")


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def rtl_sources(root):
    sources = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
    if not sources:
        raise waves.MeasureError("no RTL in rtl/")
    return sources


def compile_bench(sources, output):
    """Compile sources with the bench first, so its timescale covers the RTL."""
    for path in sources:
        if not os.path.isfile(path):
            raise waves.MeasureError(f"missing source {path}")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", output] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise waves.MeasureError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def simulate(program, arguments, log):
    """Run a compiled bench and return what it printed."""
    try:
        result = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True,
                                text=True, timeout=LAST_TIME)
    except subprocess.TimeoutExpired as error:
        raise waves.MeasureError(f"{program} ran past {LAST_TIME} s") from error
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise waves.MeasureError(f"{program} exited with {result.returncode}, see {log}")
    return result.stdout


# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------

def summary(text, count, total, item, what):
    """Return (count, total, item lines) of a bench's printed summary.

    Fails unless both summary lines appear once, the total is above zero,
    and the count equals the item lines printed.
    """
    pattern = re.compile(rf"^({count}|{total}) = (\d+)$")
    figures, lines = {}, []
    for line in text.splitlines():
        line = line.strip()
        match = pattern.match(line)
        if match:
            if match.group(1) in figures:
                raise waves.MeasureError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif item.match(line):
            lines.append(line)
    for name in (count, total):
        if name not in figures:
            raise waves.MeasureError(f"{what} printed no {name} line")
    if figures[total] == 0:
        raise waves.MeasureError(f"{what} ran no {total}")
    if figures[count] != len(lines):
        raise waves.MeasureError(f"{what} counts {figures[count]} {count}"
                                 f" and prints {len(lines)}")
    return figures[count], figures[total], lines


def parse(text):
    """Return (failures, cases, failure lines) of one bench run."""
    return summary(text, "failures", "cases", FAILURE, "bench")


def corner_name(path):
    """model_slow_cold.params gives slow_cold."""
    stem = os.path.basename(path)
    match = re.fullmatch(r"(?:model_)?([A-Za-z0-9_]+)\.params", stem)
    if not match:
        raise waves.MeasureError(f"parameter file {path} is not NAME.params")
    return match.group(1)


def parameter_files(root):
    listed = os.environ.get(PARAMS_VAR)
    files = listed.split(":") if listed else sorted(glob.glob(os.path.join(root, PARAMS)))
    if not files:
        raise waves.MeasureError(f"no model parameters in {PARAMS}")
    for path in files:
        if not os.path.isfile(path):
            raise waves.MeasureError(f"missing parameter file {path}")
    return files


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("SIGNOFF_DIR must be set")
    root = os.getcwd()
    program = os.path.join(folder, "logic_tb.vvp")
    compile_bench([os.path.join(root, BENCH)] + rtl_sources(root)
                  + [os.path.join(root, path) for path in MODELS], program)

    total = 0
    for path in parameter_files(root):
        corner = corner_name(path)
        text = simulate(program, [f"+params={os.path.abspath(path)}", f"+corner={corner}"],
                        os.path.join(folder, f"logic_{corner}.log"))
        failures, cases, lines = parse(text)
        print(f"corner {corner}: {cases} cases, {failures} failed")
        for line in lines:
            print(line)
        total += failures
    waves.emit("failures", total)


if __name__ == "__main__":
    waves.run(main)
