#!/usr/bin/env python3
"""Reset test"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import sv_build  # noqa: E402

SOURCES = ["tb/reset_test.sv", "rtl/word_step.sv", "rtl/cdr_filter.sv", "rtl/offset_calibration.sv",
           "rtl/h1_search.sv", "rtl/prbs7.sv", "rtl/sequencer.sv", "rtl/registers.sv", "rtl/rx_logic.sv"]
FIGURE = re.compile(r"^unknown_outputs = (\d+)\s*$", re.MULTILINE)


class ResetError(RuntimeError):
    """Output without exactly one unknown_outputs figure."""


def parse_unknowns(output):
    """Unknown output bits printed by the reset test."""
    found = FIGURE.findall(output)
    if len(found) != 1:
        raise ResetError(f"expected one unknown_outputs figure, found {len(found)}")
    return int(found[0])


def log(message):
    sys.stdout.write(f"reset: {message}\n")
    sys.stdout.flush()


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "reset_test"))
    os.makedirs(folder, exist_ok=True)

    # Build and run in Icarus, which keeps X
    try:
        binary = sv_build.build("reset_test", [os.path.join(ROOT, path) for path in SOURCES],
                                os.path.join(folder, "build"), simulator="icarus", log=log)
        output = sv_build.run(binary, cwd=folder, timeout=300, log=log)
    except sv_build.BuildError as error:
        log(f"reset test failed to run: {error}")
        return 1
    with open(os.path.join(folder, "reset_test.log"), "w") as handle:
        handle.write(output)
    for line in output.splitlines():
        if line.startswith("reset test"):
            log(line)
    try:
        unknowns = parse_unknowns(output)
    except ResetError as error:
        log(str(error))
        return 1
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
