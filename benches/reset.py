#!/usr/bin/env python3
import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import icarus  # noqa: E402

BENCH = ROOT / "benches/iqcal_reset_tb.sv"
SAMPLE = re.compile(r"^sample (\d+) (reset|run) ([01xzXZ]{5}) ([01xzXZ]{5}) ([01xzXZ])$")
TOTAL = re.compile(r"^samples (\d+)$")


def count_unknowns(text: str) -> int:
    """Output bits at X or Z over every sample line of the reset test's output."""
    samples = 0
    unknown = 0
    phases = set()
    total = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        sample = SAMPLE.match(line)
        ending = TOTAL.match(line)
        if sample and total is None:
            samples += 1
            phases.add(sample.group(2))
            bits = "".join(sample.group(3, 4, 5))
            unknown += sum(bit in "xzXZ" for bit in bits)
        elif ending and total is None:
            total = int(ending.group(1))
        else:
            raise icarus.SimulationError(f"line {number} of the reset test not understood: {line!r}")

    if total is None:
        raise icarus.SimulationError("the reset test did not finish (no 'samples N' line)")
    if total != samples:
        raise icarus.SimulationError(f"the reset test took {total} samples but {samples} were read")
    if phases != {"reset", "run"}:
        raise icarus.SimulationError("the reset test needs samples under reset and after its release")
    return unknown


def main() -> int:
    parser = argparse.ArgumentParser(description="Reset test of iqcal in Icarus Verilog")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl/iqcal.sv", help="iqcal source to test")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset."))
    output = icarus.simulate([BENCH, arguments.rtl], folder, "iqcal_reset_tb")
    print(f"unknown_outputs = {count_unknowns(output)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except icarus.SimulationError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
