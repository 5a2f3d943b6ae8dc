# ---------------------------------------------------------------------------
# reset.py    reset test of the logic in Icarus
# ---------------------------------------------------------------------------
"""Hold reset, release it, and count logic outputs that are ever X or Z."""

import os
import re

from measure import logic, waves

BENCH    = "benches/logic/reset_tb.sv"

UNKNOWN  = re.compile(r"^unknown (\S+) .+$")


def parse(text):
    """Return (unknown outputs, their lines) of one reset test run."""
    unknown, _, lines = logic.summary(text, "unknown_outputs", "checks", UNKNOWN, "reset test")
    return unknown, lines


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
