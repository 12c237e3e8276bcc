import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def simulate(sources: list[Path], folder: Path, name: str) -> str:
    """Compile with iverilog -g2012, run with vvp, keep the log, return what the bench printed."""
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                                  capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"iverilog is not installed: {error}") from error
    if compiled.returncode != 0 or not binary.is_file():
        log.write_text(compiled.stdout + compiled.stderr)
        raise SimulationError(f"iverilog failed:\n{compiled.stderr.strip()}")

    try:
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as error:
        raise SimulationError(f"vvp is not installed: {error}") from error
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-10:])
        raise SimulationError(f"vvp exited with {run.returncode}:\n{tail}")
    return run.stdout


def figure(text: str, name: str) -> int:
    """The one line 'name = N' of a bench's output."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if len(values) != 1:
        raise SimulationError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise SimulationError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])
