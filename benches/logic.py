#!/usr/bin/env python3
# ============================================================================
# logic.py  Icarus run of the logic testbench
# ============================================================================
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [
    "rtl/edefa_logic.sv",
    "rtl/edefa_encoder.sv",
    "rtl/edefa_search.sv",
    "rtl/edefa_wake.sv",
    "benches/logic_tb.sv",
]
FIGURES = ["failures", "reset_unknowns", "search_clocks"]


class BenchError(Exception):
    pass


def figures(log):
    """Return the figures that the testbench printed in its log."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} line in the log")
    return found


def run(command, what, folder):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, f"{what}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} failed with exit code {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    compiled = os.path.join(folder, "logic_tb.vvp")
    try:
        run(["iverilog", "-g2012", "-o", compiled] + SOURCES, "iverilog", folder)
        log = run(["vvp", "-n", compiled], "vvp", folder)
        values = figures(log)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    # failing checks go to stderr, the figures alone to stdout
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
