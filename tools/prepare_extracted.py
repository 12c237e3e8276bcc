#!/usr/bin/env python3
"""Turns Magic's extracted netlist of a drawn block into the netlist that the benches simulate."""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SMALLEST_CAP_F = 1e-17
FLOAT_HOLD_OHM = 1e9


class NetlistError(ValueError):
    pass


def number(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * UNIT.get(match.group(2), 1.0)


# FINGERS
def mos(line: str):
    """A MOSFET line as (name, drain, gate, source, bulk, model, parameters), or None."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"unparsed parameter {word!r} in {line!r}")
        parameters[key] = text
    for key in ("w", "l") + SUMMED:
        if key not in parameters:
            raise NetlistError(f"{words[0]} has no {key}")
    if parameters.get("ng", "1") != "1" or "m" in parameters:
        raise NetlistError(f"{words[0]} is not a single finger")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def fold(devices: list) -> list:
    """Parallel fingers (same gate, bulk, model, L and W, drain and source in either order)
    become one device with ng fingers, the total W and summed junctions, as in the schematic."""
    groups = {}
    for found in devices:
        _, drain, gate, source, bulk, model, parameters = found
        key = (model, gate, bulk, parameters["l"], parameters["w"], frozenset((drain, source)))
        groups.setdefault(key, []).append(found)

    lines = []
    for members in groups.values():
        name, drain, gate, source, bulk, model, first = members[0]
        totals = dict.fromkeys(SUMMED, 0.0)
        for _, member_drain, _, _, _, _, parameters in members:
            swapped = member_drain != drain
            totals["ad"] += number(parameters["as" if swapped else "ad"])
            totals["as"] += number(parameters["ad" if swapped else "as"])
            totals["pd"] += number(parameters["ps" if swapped else "pd"])
            totals["ps"] += number(parameters["pd" if swapped else "ps"])
        extra = "".join(f" {k}={v}" for k, v in first.items() if k not in ("w", "l", "ng") + SUMMED)
        lines.append(
            f"{name} {drain} {gate} {source} {bulk} {model} w={number(first['w']) * len(members):.6g} "
            f"l={first['l']} ng={len(members)} ad={totals['ad']:.6g} as={totals['as']:.6g} "
            f"pd={totals['pd']:.6g} ps={totals['ps']:.6g}{extra}")
    return lines


# CAPACITORS AND FLOATING NETS
def capacitors(entries: list) -> tuple:
    """Drops extraction noise under 0.01 fF and sums parallel capacitors."""
    kept = {}
    dropped = 0.0
    for name, first, second, farads in entries:
        if farads < SMALLEST_CAP_F:
            dropped += farads
            continue
        key = tuple(sorted((first, second)))
        kept[key] = kept.get(key, 0.0) + farads
    lines = [f"Cw{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(kept.items())]
    return lines, sum(kept.values()), dropped


def prepare(text: str) -> tuple:
    if "\n+" in text:
        raise NetlistError("continuation lines are not handled")
    lines = text.splitlines()
    header = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(header) != 1 or len(ends) != 1 or ends[0] < header[0]:
        raise NetlistError("expected exactly one subcircuit")

    # Magic leaves each rppd body as a net of its own, held by 1e15 Ohm. That conductance is
    # below ngspice's pivot threshold and made every factorisation of the channel about 15
    # times slower, so the holders are 1 GOhm, still far above the bodies' impedance.
    floating = []
    devices, entries, others = [], [], []
    for line in lines[header[0] + 1:ends[0]]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith("rfloat"):
            if len(words) != 4 or number(words[3]) < 1e12:
                raise NetlistError(f"unparsed line {line!r}")
            floating.append(f"{words[0]} {words[1]} {words[2]} {FLOAT_HOLD_OHM:g}")
            continue
        if words[0][0] in "cC":
            if len(words) != 4:
                raise NetlistError(f"unparsed line {line!r}")
            entries.append((words[0], words[1], words[2], number(words[3])))
            continue
        found = mos(line)
        if found:
            devices.append(found)
        elif words[0][0] in "xX":
            others.append(line)
        else:
            raise NetlistError(f"unparsed line {line!r}")

    cap_lines, kept, dropped = capacitors(entries)
    body = fold(devices) + others + cap_lines + floating
    summary = (f"* fingers folded, {len(floating)} floating nets held by {FLOAT_HOLD_OHM:g} Ohm; "
               f"{kept * 1e15:.1f} fF kept, {dropped * 1e15:.3f} fF dropped (tools/prepare_extracted.py)")
    return [summary, lines[header[0]]] + body + [lines[ends[0]]], kept, dropped


def main(source: Path, target: Path) -> int:
    netlist, kept, dropped = prepare(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(netlist) + "\n")
    print(f"{target}: {kept * 1e15:.1f} fF kept, {dropped * 1e15:.3f} fF dropped")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: prepare_extracted.py EXTRACTED.spice OUT.spice")
    try:
        sys.exit(main(Path(sys.argv[1]), Path(sys.argv[2])))
    except (NetlistError, OSError) as error:
        raise SystemExit(f"prepare_extracted: {error}")
