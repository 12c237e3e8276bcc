import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import icarus  # noqa: E402
import reset as reset_bench  # noqa: E402

RTL = ROOT / "rtl/iqcal.sv"
FAULT = ROOT / "tests/faults/search_no_reverse.patch"

SAMPLES = """\
sample 1 reset 10000 10000 0
sample 6000 reset 1x000 10000 x
sample 10000 run 10001 1000z 0
sample 14000 run 10001 10000 0
samples 4
"""


def bench(script, *arguments, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def rtl_copy(folder: Path, text: str) -> Path:
    path = folder / "iqcal.sv"
    path.write_text(text)
    return path


# UNKNOWN-OUTPUT COUNTER
def test_counts_every_unknown_bit():
    assert reset_bench.count_unknowns(SAMPLES) == 3
    assert reset_bench.count_unknowns(SAMPLES.replace("10001 10000 0", "xxxxx zzzzz x")) == 14


@pytest.mark.parametrize("text", [
    "",
    SAMPLES.replace("samples 4\n", ""),
    SAMPLES.replace("samples 4", "samples 5"),
    SAMPLES.replace("1x000", "1x00"),
    SAMPLES.replace("sample 10000 run", "sample 10000 running"),
    SAMPLES.replace(" run ", " reset "),
    SAMPLES + "sample 18000 run 10001 10000 0\n",
    "vvp: out of memory\n" + SAMPLES,
])
def test_garbled_or_short_output_fails(text):
    with pytest.raises(icarus.SimulationError):
        reset_bench.count_unknowns(text)


# RESET TEST ON THE RTL
def test_reset_test_passes_the_design(tmp_path):
    run = bench("reset.py", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert icarus.figure(run.stdout, "unknown_outputs") == 0


@pytest.mark.parametrize("line", ["      done       <= 1'b0;\n", "      amp_code   <= MID;\n"])
def test_reset_test_catches_a_register_out_of_reset(tmp_path, line):
    text = RTL.read_text()
    assert line in text
    run = bench("reset.py", "--rtl", rtl_copy(tmp_path, text.replace(line, "", 1)), folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert icarus.figure(run.stdout, "unknown_outputs") > 0


@pytest.mark.parametrize("script", ["reset.py", "rtl.py"])
def test_bench_fails_without_a_design(tmp_path, script):
    missing = bench(script, "--rtl", tmp_path / "missing.sv", folder=tmp_path)
    broken = bench(script, "--rtl", rtl_copy(tmp_path, "module iqcal (\n"), folder=tmp_path)
    for run in (missing, broken):
        assert run.returncode != 0
        assert " = " not in run.stdout


# FIGURE LINE
def test_figure_line_is_read_once_and_whole():
    assert icarus.figure("12 checks\nfailures = 12\n", "failures") == 12
    for text in ("", "failures = 1\nfailures = 0\n", "failures = two\n", "failures = -1\n",
                 "failures = 1.5\n", "other_failures = 0\n"):
        with pytest.raises(icarus.SimulationError):
            icarus.figure(text, "failures")


# SELF-CHECKING BENCH
def test_logic_bench_passes_the_design(tmp_path):
    run = bench("rtl.py", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert icarus.figure(run.stdout, "failures") == 0


def test_logic_bench_catches_the_planted_fault(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/iqcal.sv").write_text(RTL.read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    run = bench("rtl.py", "--rtl", tmp_path / "rtl/iqcal.sv", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert icarus.figure(run.stdout, "failures") > 0
    assert "did not fall, expected a return" in run.stdout
