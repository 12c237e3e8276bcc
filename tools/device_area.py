#!/usr/bin/env python3
"""Summed device area of SPICE subcircuits, for area estimates of blocks that are not drawn."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
CAPACITOR_MODELS = {"cap_cmim"}
WIRE_LOAD_MODELS = {"cparasitic"}   # routing estimates, no device of their own
KINDS = ("resistors", "capacitors", "mos", "cells")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class AreaError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    model: str
    params: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    instances: list = field(default_factory=list)


# PARSING
def spice_number(text: str, where: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"{where}: not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def logical_lines(path: Path):
    """Lines with continuations joined and comments removed, each with its first line number."""
    pending = None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if pending is None:
                raise AreaError(f"{path}:{number}: continuation with nothing to continue")
            pending = (pending[0], pending[1] + " " + stripped[1:])
            continue
        if pending is not None:
            yield pending
        pending = (number, stripped)
    if pending is not None:
        yield pending


def read_netlists(paths) -> dict:
    subcircuits = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise AreaError(f"{path}: no such netlist")
        current = None
        for number, line in logical_lines(path):
            where = f"{path}:{number}"
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise AreaError(f"{where}: .subckt inside {current.name}")
                if len(tokens) < 2:
                    raise AreaError(f"{where}: .subckt without a name")
                current = Subcircuit(tokens[1].lower())
                if current.name in subcircuits:
                    raise AreaError(f"{where}: {current.name} is defined twice")
            elif keyword == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends without .subckt")
                subcircuits[current.name] = current
                current = None
            elif keyword.startswith("."):
                continue
            elif current is None:
                raise AreaError(f"{where}: instance outside a subcircuit")
            elif keyword.startswith("x"):
                current.instances.append(parse_instance(tokens, where))
            else:
                raise AreaError(f"{where}: element {tokens[0]} is not a subcircuit instance")
        if current is not None:
            raise AreaError(f"{path}: {current.name} has no .ends")
    return subcircuits


def parse_instance(tokens, where) -> Instance:
    params = {}
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise AreaError(f"{where}: parameter {token!r}")
            params[key.lower()] = value
        else:
            positional.append(token)
    if not positional:
        raise AreaError(f"{where}: {tokens[0]} names no model")
    return Instance(tokens[0], positional[-1].lower(), params, where)


def read_lef_sizes(paths) -> dict:
    """Cell areas in um2 from the SIZE line of each MACRO."""
    sizes = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise AreaError(f"{path}: no such LEF")
        macro = None
        for line in path.read_text().splitlines():
            tokens = line.split()
            if len(tokens) >= 2 and tokens[0] == "MACRO":
                macro = tokens[1].lower()
            elif macro and len(tokens) >= 4 and tokens[0] == "SIZE" and tokens[2] == "BY":
                sizes[macro] = float(tokens[1]) * float(tokens[3])
                macro = None
    return sizes


# AREA
def device_area_um2(instance: Instance) -> float:
    for key in ("w", "l"):
        if key not in instance.params:
            raise AreaError(f"{instance.where}: {instance.name} has no {key}")
    width = spice_number(instance.params["w"], instance.where) * 1e6
    length = spice_number(instance.params["l"], instance.where) * 1e6
    if width <= 0 or length <= 0:
        raise AreaError(f"{instance.where}: {instance.name} is {width:g} x {length:g} um")
    return width * length


def multiplier(instance: Instance) -> float:
    if "m" not in instance.params:
        return 1.0
    count = spice_number(instance.params["m"], instance.where)
    if count < 1 or count != int(count):
        raise AreaError(f"{instance.where}: {instance.name} has m={instance.params['m']}")
    return count


def area(name: str, subcircuits: dict, cells: dict, trail=()) -> dict:
    """Areas in um2 by kind, the subcircuit's children included."""
    if name in trail:
        raise AreaError(f"{name} contains itself through {' > '.join(trail)}")
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name}")
    total = dict.fromkeys(KINDS, 0.0)
    for instance in subcircuits[name].instances:
        count = multiplier(instance)
        model = instance.model
        if model in MOS_MODELS:
            total["mos"] += count * device_area_um2(instance)
        elif model in RESISTOR_MODELS:
            total["resistors"] += count * device_area_um2(instance)
        elif model in CAPACITOR_MODELS:
            total["capacitors"] += count * device_area_um2(instance)
        elif model in WIRE_LOAD_MODELS:
            continue
        elif model in subcircuits:
            for kind, value in area(model, subcircuits, cells, trail + (name,)).items():
                total[kind] += count * value
        elif model in cells:
            total["cells"] += count * cells[model]
        else:
            raise AreaError(f"{instance.where}: {instance.name} uses {model}, which has no area")
    return total


# REPORT
def estimate_um2(parts: dict, allowance: float, capacitor_allowance: float) -> float:
    return parts["capacitors"] * capacitor_allowance + (sum(parts.values()) - parts["capacitors"]) * allowance


def table(names, subcircuits, cells, allowance, capacitor_allowance) -> str:
    lines = ["| Cell | Resistors | Capacitors | MOS | Standard cells | Devices | Estimate |",
             "|---|---|---|---|---|---|---|"]
    for name in names:
        parts = area(name.lower(), subcircuits, cells)
        devices = sum(parts.values())
        figures = [parts[kind] for kind in KINDS] + [devices, estimate_um2(parts, allowance, capacitor_allowance)]
        lines.append(f"| {name} | " + " | ".join(f"{value:,.0f}" for value in figures) + " |")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--cell", action="append", required=True, help="subcircuit to report, repeatable")
    parser.add_argument("--lef", action="append", default=[], type=Path, help="LEF with standard-cell sizes")
    parser.add_argument("--allowance", type=float, default=1.0,
                        help="drawn area over device area for resistors, MOS and cells, for spacing and wiring")
    parser.add_argument("--capacitor-allowance", type=float,
                        help="the same for MIM capacitors, which pack closer (default: --allowance)")
    args = parser.parse_args(argv)
    capacitor_allowance = args.allowance if args.capacitor_allowance is None else args.capacitor_allowance
    try:
        for value in (args.allowance, capacitor_allowance):
            if value < 1:
                raise AreaError(f"an allowance of {value:g} is smaller than the devices")
        subcircuits = read_netlists(args.netlists)
        cells = read_lef_sizes(args.lef)
        print(table(args.cell, subcircuits, cells, args.allowance, capacitor_allowance))
    except AreaError as error:
        print(f"device_area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
