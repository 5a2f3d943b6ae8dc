# ---------------------------------------------------------------------------
# reset.py    reset test of the logic in Icarus
# ---------------------------------------------------------------------------
"""Hold reset, release it, and count logic outputs that are ever X or Z."""

import os
import re

from measure import logic, waves

BENCH    = "benches/logic/reset_tb.sv"

SUMMARY  = re.compile(r"^(unknown_outputs|checks) = (\d+)$")
UNKNOWN  = re.compile(r"^unknown (\S+) .+$")


def parse(text):
    """Return (unknown outputs, their lines) of one reset test run.

    Fails unless both summary lines appear once, some check ran, and the
    count equals the unknown bits printed.
    """
    summary, lines = {}, []
    for line in text.splitlines():
        line = line.strip()
        match = SUMMARY.match(line)
        if match:
            if match.group(1) in summary:
                raise waves.MeasureError(f"{match.group(1)} printed twice")
            summary[match.group(1)] = int(match.group(2))
        elif UNKNOWN.match(line):
            lines.append(line)
    for name in ("unknown_outputs", "checks"):
        if name not in summary:
            raise waves.MeasureError(f"reset test printed no {name} line")
    if summary["checks"] == 0:
        raise waves.MeasureError("reset test made no check")
    if summary["unknown_outputs"] != len(lines):
        raise waves.MeasureError(f"reset test counts {summary['unknown_outputs']} unknown"
                                 f" outputs and prints {len(lines)}")
    return summary["unknown_outputs"], lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("SIGNOFF_DIR must be set")
    root = os.getcwd()
    program = os.path.join(folder, "reset_tb.vvp")
    logic.compile_bench([os.path.join(root, BENCH)] + logic.rtl_sources(root), program)
    text = logic.simulate(program, [], os.path.join(folder, "reset.log"))
    unknown, lines = parse(text)
    for line in lines:
        print(line)
    waves.emit("unknown_outputs", unknown)


if __name__ == "__main__":
    waves.run(main)
