#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import icarus  # noqa: E402

BENCH = ROOT / "benches/iqcal_tb.sv"
SHOWN_FAILURES = 40


def main() -> int:
    parser = argparse.ArgumentParser(description="Self-checking testbench of iqcal in Icarus Verilog")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl/iqcal.sv", help="iqcal source to check")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rtl."))
    output = icarus.simulate([BENCH, arguments.rtl], folder, "iqcal_tb")
    failures = icarus.figure(output, "failures")

    # Summary and the first failed checks; the log keeps every one.
    lines = output.splitlines()
    missed = [line for line in lines if line.startswith("FAIL ")]
    if len(missed) != failures:
        raise icarus.SimulationError(f"{len(missed)} failed checks listed but failures = {failures}")
    for line in lines:
        if line.endswith(" cases"):
            print(line)
    for line in missed[:SHOWN_FAILURES]:
        print(line)
    if len(missed) > SHOWN_FAILURES:
        print(f"{len(missed) - SHOWN_FAILURES} more failed checks in {folder / 'iqcal_tb.log'}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except icarus.SimulationError as error:
        print(f"rtl: {error}", file=sys.stderr)
        sys.exit(1)
