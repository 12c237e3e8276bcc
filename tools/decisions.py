"""Decisions of the calibration transient, one row a compare, read from its written waveforms."""

import csv
from pathlib import Path

import numpy as np

import irr

CODE_BITS = 5
HOLDCMP = ("x", "xr", "o", "vref", "sclk", "o1", "o2")
COLUMNS = ("clk", "det", "fell") + HOLDCMP + tuple(f"a{bit}" for bit in range(CODE_BITS)) \
    + tuple(f"p{bit}" for bit in range(CODE_BITS))
DECIDED_AFTER_S = 60e-9       # StrongARM and output latch settled
READ_BEFORE_S = 5e-9          # fell as the logic reads it, and det as it stands, just before an edge
SETTLED_STEP_MV = 3.0         # a settled det step this large must be read with its own sign
FIELDS = ("step", "time_us", "amp", "phase", "det_step_mv", "input_mv", "preamp_mv", "fell_decided", "fell_read")


class DecisionError(RuntimeError):
    pass


def saved_nodes(instance: str) -> list:
    """Node names for save and wrdata, in the order of COLUMNS."""
    names = []
    for column in COLUMNS:
        names.append(f"v({instance}.{column})" if column in HOLDCMP else f"v({column})")
    return names


def edges(time: np.ndarray, signal: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times at which the signal crosses the level, interpolated between points."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def decisions(time: np.ndarray, columns: dict, vdd: float, start_s: float) -> list:
    """Each compare after start_s that the logic has read by the end of the record."""
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise DecisionError(f"no waveform of {', '.join(missing)}")
    half = vdd / 2
    rises = edges(time, columns["clk"], half, True)
    falls = edges(time, columns["clk"], half, False)

    def at(name, instant):
        return float(np.interp(instant, time, columns[name]))

    def code(prefix, instant):
        return sum((at(f"{prefix}{bit}", instant) > half) << bit for bit in range(CODE_BITS))

    rows = []
    for fall in falls[falls > start_s]:
        before, after = rises[rises < fall], rises[rises > fall]
        if not before.size or not after.size:
            continue
        hold, read = before[-1], after[0]
        rows.append({
            "step": len(rows) + 1,
            "time_us": fall * 1e6,
            "amp": code("a", fall),
            "phase": code("p", fall),
            "det_step_mv": (at("det", fall - READ_BEFORE_S) - at("det", hold - READ_BEFORE_S)) * 1e3,
            "input_mv": (at("x", fall) - at("xr", fall)) * 1e3,
            "preamp_mv": (at("o", fall) - at("vref", fall)) * 1e3,
            "fell_decided": int(at("fell", fall + DECIDED_AFTER_S) > half),
            "fell_read": int(at("fell", read - READ_BEFORE_S) > half),
        })
    if not rows:
        raise DecisionError("no compare was read within the record")
    return rows


def read(path: Path, vdd: float, start_s: float) -> list:
    """Decisions from a wrdata file of the saved nodes, in the order of COLUMNS."""
    time, values = irr.read_tran(path, len(COLUMNS))
    return decisions(time, dict(zip(COLUMNS, values)), vdd, start_s)


def write(path: Path, rows: list) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def misread(row: dict) -> bool:
    """A settled det step of SETTLED_STEP_MV or more whose fell, as read, gives the other sign."""
    step = row["det_step_mv"]
    return abs(step) >= SETTLED_STEP_MV and bool(row["fell_read"]) != (step < 0)


def summary(rows: list) -> dict:
    """Figures of a search: compares, latch changes between decision and read, misread
    settled steps, closest det step."""
    return {
        "decisions": len(rows),
        "latch_changes": sum(row["fell_decided"] != row["fell_read"] for row in rows),
        "misread_compares": sum(misread(row) for row in rows),
        "closest_step_mv": min(abs(row["det_step_mv"]) for row in rows),
    }


def read_csv(path: Path) -> list:
    path = Path(path)
    if not path.is_file():
        raise DecisionError(f"{path}: no such decision log")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != FIELDS:
            raise DecisionError(f"{path}: not a decision log")
        try:
            rows = [{key: (float(value) if key in ("time_us", "det_step_mv", "input_mv", "preamp_mv")
                           else int(value)) for key, value in row.items()} for row in reader]
        except (TypeError, ValueError) as error:
            raise DecisionError(f"{path}: {error}")
    if not rows:
        raise DecisionError(f"{path}: no decisions")
    return rows


def differences(first: list, second: list) -> list:
    """Compares where two searches read another decision or stand at other codes, step by step."""
    changed = []
    for one, other in zip(first, second):
        if (one["amp"], one["phase"], one["fell_read"]) != (other["amp"], other["phase"], other["fell_read"]):
            changed.append((one, other))
    if len(first) != len(second) and not changed:
        changed.append((first[min(len(first), len(second)) - 1], second[min(len(first), len(second)) - 1]))
    return changed


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 3:
        sys.exit("usage: decisions.py FIRST.csv SECOND.csv")
    first, second = read_csv(sys.argv[1]), read_csv(sys.argv[2])
    changed = differences(first, second)
    print(f"{len(first)} and {len(second)} decisions, {len(changed)} steps differ")
    for one, other in changed[:1]:
        for row in (one, other):
            print(", ".join(f"{key} {row[key]}" for key in FIELDS))
