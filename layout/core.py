import math
import os
import sys
from pathlib import Path

import gdstk

OUT = Path("build/gds")

# LAYERS
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = 25

# WIRING RULES
PAD = 0.29          # via 0.19 with 0.05 of metal all round
STUB = 0.29         # Metal2 drop from a pin to its track
TRACK = 0.3         # Metal3 track and Metal4 riser width
PITCH = 0.6
CLEAR = 0.5         # least distance between two drops in one channel
MARGIN = 0.6
APART = 12.0        # least distance between the risers of two nets kept apart
PLATE = 120.0       # height of the poly plate on each own-path joint


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *layer))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, lower, upper):
    for level in range(lower, upper):
        square(cell, VIA[level], x, y, 0.19)
        square(cell, METAL[level], x, y, PAD)
        square(cell, METAL[level + 1], x, y, PAD)


# PCELLS
def build_pcells(specs, path):
    """Build each distinct PCell once in KLayout and write the flattened copies under our own names."""
    root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    kept = []
    for key, (pcell, params) in specs.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        cell = layout.create_cell(key)
        cell.copy_tree(variant)
        cell.flatten(True)
        kept.append(cell.cell_index())
    options = db.SaveLayoutOptions()
    options.clear_cells()
    for index in kept:
        options.add_cell(index)
    layout.write(str(path), options)
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells if cell.name in specs}


def boxes(cell, layer):
    found = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return sorted({tuple(round(v, 4) for v in (a[0], a[1], b[0], b[1])) for a, b in found})


# DEVICES
class Part:
    """A device drawn with its via pads. Pins are (terminal, x, y, side), side +1 up and -1 down."""

    def __init__(self, cell, pins, obstacles=()):
        self.cell, self.pins, self.obstacles = cell, pins, list(obstacles)
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.box = (x0, y0, x1, y1)


def mos_part(name, device):
    """Gates strapped above the channel, a pad on every source and drain strip, pins up."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    strips = boxes(device, METAL[1])
    gates = boxes(device, POLY)
    active = boxes(device, ACTIV)
    right, top = max(b[2] for b in active), max(b[3] for b in active)
    for x0, _, x1, y1 in gates:
        rect(cell, POLY, x0, y1, x1, top + 0.62)
        square(cell, CONT, (x0 + x1) / 2, top + 0.46, 0.16)
    rect(cell, POLY, gates[0][0], top + 0.30, gates[-1][2], top + 0.62)
    gate_x = right + 0.45
    rect(cell, METAL[1], (gates[0][0] + gates[0][2]) / 2 - 0.13, top + 0.315, gate_x + 0.2, top + 0.605)
    via(cell, gate_x, top + 0.46, 1, 2)
    pins = [("g", gate_x, top + 0.46, 1)]
    for n, (x0, _, x1, _) in enumerate(strips):
        x = (x0 + x1) / 2
        via(cell, x, top - 0.145, 1, 2)
        pins.append(("s" if n % 2 == 0 else "d", x, top - 0.145, 1))
    return Part(cell, pins)


def res_part(name, device, folded=False):
    """Pads on both heads: a at the bottom (pin down), b at the top (pin up). A folded resistor
    takes its bottom head aside on Metal1, so that both pins go up."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    heads = sorted(boxes(device, METAL[1]), key=lambda box: box[1])
    (ax0, ay0, ax1, ay1), (bx0, by0, bx1, by1) = heads[0], heads[-1]
    x, ya, yb = (bx0 + bx1) / 2, (ay0 + ay1) / 2, (by0 + by1) / 2
    via(cell, x, yb, 1, 2)
    if folded:
        aside = ax1 + 0.7
        rect(cell, METAL[1], ax0, ay0, aside + PAD / 2, ay1)
        via(cell, aside, ya, 1, 2)
        return Part(cell, [("a", aside, ya, 1), ("b", x, yb, 1)])
    via(cell, x, ya, 1, 2)
    return Part(cell, [("a", x, ya, -1), ("b", x, yb, 1)])


def own_part(name, device, plate):
    """An own-path resistor drawn as two segments side by side, with the input at the bottom of
    the left one and the summing node at the bottom of the right one. Their top heads are joined
    on Metal1 to a poly plate of the given height above them, whose capacitance to the substrate
    lags the own path as the wiring of the ladders lags the injected path."""
    cell = gdstk.Cell(name)
    pitch = 3.4
    for x in (0.0, pitch):
        cell.add(gdstk.Reference(device, (x, 0.0)))
    heads = sorted(boxes(device, METAL[1]), key=lambda box: box[1])
    (ax0, ay0, ax1, ay1), (bx0, by0, bx1, by1) = heads[0], heads[-1]
    _, _, _, top = boxes(device, PSD)[-1]
    pins = []
    for terminal, x in (("in", 0.0), ("sum", pitch)):
        via(cell, x + (ax0 + ax1) / 2, (ay0 + ay1) / 2, 1, 2)
        pins.append((terminal, x + (ax0 + ax1) / 2, (ay0 + ay1) / 2, -1))
    if plate:
        low, left, right = top + 1.0, -0.2, pitch + 2.2
        rect(cell, POLY, left, low, right, low + plate)
        count = int((right - left - 0.6) / 0.36) + 1
        start = (left + right) / 2 - (count - 1) * 0.18
        for n in range(count):
            square(cell, CONT, start + 0.36 * n, low + 0.3, 0.16)
        rect(cell, METAL[1], bx0, by0, pitch + bx1, low + 0.5)
        return Part(cell, pins, [(left - 3.0, right + 3.0, 0.0, low + plate)])
    rect(cell, METAL[1], bx0, by0, pitch + bx1, by1)
    return Part(cell, pins)


def cap_part(name, device):
    """Both plates brought out below the bottom plate as via stacks down to Metal2, pins down."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    (x0, y0), (x1, y1) = device.bounding_box()
    y = y0 - 1.5
    top_x, bottom_x = snap(x0 + 0.3 * (x1 - x0)), snap(x0 + 0.7 * (x1 - x0))

    # top plate: TopMetal1 tab, TopVia1 onto a Metal5 pad
    rect(cell, TOPMETAL1, top_x - 0.82, y - 0.82, top_x + 0.82, y0 + 2.0)
    square(cell, TOPVIA1, top_x, y, 0.42)
    square(cell, METAL[5], top_x, y, 0.62)
    via(cell, top_x, y, 2, 5)
    for level in (3, 4):
        square(cell, METAL[level], top_x, y, 0.4)
        square(cell, METAL[level], bottom_x, y, 0.4)

    # bottom plate: Metal5 tab
    rect(cell, METAL[5], bottom_x - 0.31, y - 0.31, bottom_x + 0.31, y0 + 0.3)
    via(cell, bottom_x, y, 2, 5)
    obstacles = [(x - PAD, x + PAD, y - PAD, y + PAD) for x in (top_x, bottom_x)]
    return Part(cell, [("t", top_x, y, -1), ("b", bottom_x, y, -1)], obstacles)


def tap(cell, x0, x1, y, well):
    """A substrate (well = False) or n-well tie strip along x, centred on y."""
    rect(cell, ACTIV, x0, y - 0.3, x1, y + 0.3)
    if well:
        rect(cell, NWELL, x0 - 0.4, y - 0.7, x1 + 0.4, y + 0.7)
    else:
        rect(cell, PSD, x0 - 0.18, y - 0.48, x1 + 0.18, y + 0.48)
    count = int((x1 - x0 - 0.3) / 0.36) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.18
    for n in range(count):
        square(cell, CONT, start + 0.36 * n, y, 0.16)
    rect(cell, METAL[1], x0 + 0.05, y - 0.18, x1 - 0.05, y + 0.18)


# ROWS AND CHANNELS
class Row:
    """Parts placed in x, with y relative to the row; the row's own y comes from the channel below."""

    def __init__(self, name):
        self.name, self.items, self.pins, self.shapes, self.obstacles = name, [], [], [], []

    def place(self, part, x, y, nets, flip=False, mirror=False):
        """flip turns the part upside down (pins to the other side), mirror reflects it about its origin's x."""
        x, y, sign, hand = snap(x), snap(y), -1 if flip else 1, -1 if mirror else 1
        self.items.append((part, x, y, flip, mirror))
        for terminal, px, py, side in part.pins:
            self.pins.append((nets[terminal], x + hand * px, y + sign * py, sign * side))
        for ox0, ox1, oy0, oy1 in part.obstacles:
            self.obstacles.append((x + min(hand * ox0, hand * ox1), x + max(hand * ox0, hand * ox1), y + sign * oy0, y + sign * oy1))

    def tap(self, x0, x1, y, well, net, drops=(), side=1):
        self.shapes.append((x0, x1, y, well, tuple(drops)))
        for x in drops:
            self.pins.append((net, x, y, side))

    def extent(self):
        lows, highs = [], []
        for part, x, y, flip, _ in self.items:
            _, b0, _, b1 = part.box
            lows.append(y - b1 if flip else y + b0)
            highs.append(y - b0 if flip else y + b1)
        for _, _, y, _, _ in self.shapes:
            lows.append(y - 0.8)
            highs.append(y + 0.8)
        return min(lows), max(highs)


def left_edge(spans):
    """Tracks for {net: (x0, x1)}: each net on the lowest track that is free over its span."""
    ends, tracks = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for n, end in enumerate(ends):
            if end + 1.0 < x0:
                ends[n] = x1
                tracks[net] = n
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1)
    return tracks, len(ends)


def first_fit(spans, rank):
    """Tracks for {net: (x0, x1)}, taken in order of rank: each net on the lowest free track."""
    taken, tracks = [], {}
    for net in sorted(spans, key=lambda net: (rank[net], spans[net][0], net)):
        x0, x1 = spans[net]
        n = 0
        while n < len(taken) and any(not (b + 1.0 < x0 or x1 + 1.0 < a) for a, b in taken[n]):
            n += 1
        if n == len(taken):
            taken.append([])
        taken[n].append((x0, x1))
        tracks[net] = n
    return tracks, len(taken)


def wire(name, rows, ports, labels=(), wells=(), sensitive=(), bands=(), apart=()):
    """Stack the rows with a channel below each and one above the last, and wire every net.

    A pin drops on Metal2 into the channel on its side and meets its net's Metal3 track there.
    A net that uses several channels gets a Metal4 riser through them. wells are n-well boxes
    given as (row, x0, x1) that cover that row.

    sensitive nets take the tracks next to the row that holds their pins, one track apart, so
    that their drops are short and cross no other track. The first of them in the list get the
    tracks nearest the row. bands lists (nets, spaced) in order of distance from the sensitive
    nets. apart lists groups of nets whose risers keep APART from every riser outside their
    group and clear of the other groups' drops."""
    cell = gdstk.Cell(name)
    count = len(rows)

    # CHANNELS USED BY EACH NET
    drops = {}
    for index, row in enumerate(rows):
        for net, x, y, side in row.pins:
            channel = index + (1 if side > 0 else 0)
            drops.setdefault(channel, []).append((net, x, index, y))
    for channel, found in drops.items():
        xs = sorted(x for _, x, _, _ in found)
        for a, b in zip(xs, xs[1:]):
            if b - a < CLEAR:
                raise SystemExit(f"{name}: drops at x = {a:.3f} and {b:.3f} crowd channel {channel}")
    used = {}
    for channel, found in drops.items():
        for net, x, _, _ in found:
            used.setdefault(net, {}).setdefault(channel, []).append(x)
    for net in ports:
        if net not in used:
            raise SystemExit(f"{name}: port {net} has no pin")
    for net, channels in used.items():
        if sum(len(xs) for xs in channels.values()) < 2 and net not in ports:
            raise SystemExit(f"{name}: net {net} has one pin")

    # RISERS
    risers, columns = {}, {}
    blocked = [(x0, x1, index) for index, row in enumerate(rows) for x0, x1, _, _ in row.obstacles]

    group = {net: n for n, nets in enumerate(apart) for net in nets}

    def crowded(net, x, low, high):
        """A riser of net at x from channel low to high comes too near a riser or drop it must avoid."""
        for other, at in risers.items():
            if group.get(other, -1) != group.get(net, -2) and (net in group or other in group):
                if abs(x - at) < APART and not (max(used[other]) < low or high < min(used[other])):
                    return True
        for other in group if net in group else ():
            if group[other] != group[net] and other in used:
                for channel, xs in used[other].items():
                    if low <= channel <= high and any(abs(x - at) < 1.5 for at in xs):   # not over a drop
                        return True
        return False

    def spread(net):
        xs = [x for found in used[net].values() for x in found]
        return max(xs) - min(xs)

    # Nets kept apart go first, the most compact first, so that each stays over its own pins.
    for net in sorted(used, key=lambda net: (net not in group, spread(net) if net in group else 0, -len(used[net]), net)):
        channels = used[net]
        if len(channels) < 2:
            continue
        low, high = min(channels), max(channels)
        xs = sorted(x for found in channels.values() for x in found)
        want = round(xs[len(xs) // 2] / PITCH)
        for step in range(0, 4000):
            column = want + (step + 1) // 2 * (1 if step % 2 else -1)
            x = column * PITCH
            if any(not (high < a or b < low) for a, b in columns.get(column, [])):
                continue
            if any(x0 - 0.6 < x < x1 + 0.6 and low <= index < high for x0, x1, index in blocked):
                continue
            if crowded(net, x, low, high):
                continue
            columns.setdefault(column, []).append((low, high))
            risers[net] = x
            break

    # TRACKS
    # Slots of PITCH from the bottom of each channel: the sensitive nets of the row below, the
    # other nets, the bands in turn and the sensitive nets of the row above. The middle runs the
    # other way when the sensitive nets come from above. A spaced zone leaves a free slot
    # between its tracks and next to its neighbours.
    tracks, heights = {}, {}
    banded = {net: n + 1 for n, (nets, _) in enumerate(bands) for net in nets}
    rank = {net: n for n, net in enumerate(sensitive)}
    for channel in range(count + 1):
        zones = [{} for _ in range(len(bands) + 3)]
        for net, channels in used.items():
            if channel in channels:
                xs = channels[channel] + ([risers[net]] if net in risers else [])
                rows_in = {index for found_net, _, index, _ in drops[channel] if found_net == net}
                zone = banded.get(net, 0) + 1
                if net in sensitive and net not in risers and len(rows_in) == 1:
                    zone = 0 if rows_in == {channel - 1} else len(zones) - 1
                zones[zone][net] = (min(xs) - 0.3, max(xs) + 0.3)
        spaced = [True, False, *[flag for _, flag in bands], True]
        order = list(range(len(zones)))
        if zones[-1] and not zones[0]:
            order[1:-1] = reversed(order[1:-1])
        tracks[channel], slot, last = {}, 0, None
        for zone in order:
            if zone in (0, len(zones) - 1):
                found, total = first_fit(zones[zone], rank)
            else:
                found, total = left_edge(zones[zone])
            if not total:
                continue
            step = 2 if spaced[zone] else 1
            if last is not None and (spaced[zone] or spaced[last]):
                slot += 1
            for net, n in found.items():
                n = total - 1 - n if zone == len(zones) - 1 else n
                tracks[channel][net] = slot + step * n
            slot, last = slot + step * (total - 1) + 1, zone
        heights[channel] = slot * PITCH + 2 * MARGIN if slot else 0.0

    # STACK
    bases, channel_y, y = [], {}, 0.0
    for index, row in enumerate(rows):
        channel_y[index] = y
        y += heights[index] + MARGIN
        low, high = row.extent()
        bases.append(snap(y - low))
        y += high - low + MARGIN
    channel_y[count] = y
    y += heights[count]

    def track_y(channel, net):
        return snap(channel_y[channel] + MARGIN + PITCH / 2 + tracks[channel][net] * PITCH)

    # PARTS AND TIES
    for row, base in zip(rows, bases):
        for part, x, y0, flip, mirror in row.items:
            cell.add(gdstk.Reference(part.cell, (x, base + y0), rotation=math.pi if mirror else 0, x_reflection=flip != mirror))
        for x0, x1, y0, well, ties in row.shapes:
            tap(cell, x0, x1, base + y0, well)
            for x in ties:
                via(cell, x, base + y0, 1, 2)
    for index, x0, x1 in wells:
        low, high = rows[index].extent()
        rect(cell, NWELL, x0, bases[index] + low, x1, bases[index] + high)

    # DROPS
    for channel, found in drops.items():
        for net, x, index, y0 in found:
            ya, yb = bases[index] + y0, track_y(channel, net)
            if abs(yb - ya) < 0.6:
                yb = ya + (0.6 if yb >= ya else -0.6)
            rect(cell, METAL[2], x - STUB / 2, min(ya, yb) - PAD / 2, x + STUB / 2, max(ya, yb) + PAD / 2)
            via(cell, x, track_y(channel, net), 2, 3)

    # TRACKS AND RISERS
    for channel in range(count + 1):
        for net in tracks[channel]:
            xs = used[net][channel] + ([risers[net]] if net in risers else [])
            ty = track_y(channel, net)
            x0, x1 = min(xs) - 0.2, max(xs) + 0.2
            if x1 - x0 < 0.6:
                x0, x1 = x0 - 0.1, x1 + 0.1
            rect(cell, METAL[3], x0, ty - TRACK / 2, x1, ty + TRACK / 2)
    for net, x in risers.items():
        ys = [track_y(channel, net) for channel in used[net]]
        x = snap(x)
        rect(cell, METAL[4], x - TRACK / 2, min(ys) - 0.2, x + TRACK / 2, max(ys) + 0.2)
        for ty in ys:
            via(cell, x, ty, 3, 4)

    # LABELS
    for net in [*ports, *labels]:
        channel = min(used[net])
        xs = used[net][channel]
        cell.add(gdstk.Label(net, (min(xs), track_y(channel, net)), layer=METAL[3][0], texttype=LABEL))
    return cell


# IQI_DAC
UNIT = 2.38         # array pitch, the switch's strip pitch, so that no drop meets another
CHAIN = ["A0", "A1", "L4A", "L4B", "S0", "L3A", "L3B", "S1", "L2A", "L2B", "S2",
         "L1A", "L1B", "S3", "L0A", "L0B", "TA", "TB"]
ORDER = ["L0B", "TB", "L0A", "TA", "S3", "L1A", "L1B", "L4B", "L4A", "A0", "A1", "S0", "L3B", "L3A", "S1", "S2", "L2A", "L2B"]


def ladder(tag, source, positive, negative, bit):
    """Units {name: (net, net)} and switches [(name, drain, gate, source)] of one R-2R ladder."""
    units = {"A0": (source, f"{tag}a0"), "A1": (f"{tag}a0", f"{tag}0")}
    for k in range(4):
        units[f"S{k}"] = (f"{tag}{k}", f"{tag}{k + 1}")
    for k in range(5):
        units[f"L{k}A"] = (f"{tag}{4 - k}", f"{tag}m{k}")
        units[f"L{k}B"] = (f"{tag}m{k}", f"{tag}e{k}")
    units["TA"] = (f"{tag}4", f"{tag}mt")
    units["TB"] = (f"{tag}mt", negative)
    switches = []
    for k in range(5):
        switches.append((f"{tag}{k}p", f"{tag}e{k}", f"{bit}{k}t", positive))
        switches.append((f"{tag}{k}n", f"{tag}e{k}", f"{bit}{k}b", negative))
    return units, switches


def sides(units, source_side):
    """Which head (+1 top, -1 bottom) each ladder net lands on, walking the ladder from its source."""
    side = {units["A0"][0]: source_side}
    for name in CHAIN:
        a, b = units[name]
        if a in side:
            side[b] = -side[a]
        else:
            side[a] = -side[b]
    return side


DACS = {
    # code bit, ladders as (tag, source, positive sink, negative sink), attenuator shunt length
    "amplitude": ("a", [("aip", "ip", "isn", "isp"), ("ain", "in", "isp", "isn"),
                        ("aqp", "qp", "qsp", "qsn"), ("aqn", "qn", "qsn", "qsp")], "99.33u"),
    "phase": ("p", [("pqp", "qp", "isn", "isp"), ("pqn", "qn", "isp", "isn"),
                    ("pip", "ip", "qsn", "qsp"), ("pin", "in", "qsp", "qsn")], "90.70u"),
}


def switch_row(row, part, legs, x0, x1, flip):
    """Switch pairs beside their legs on the array's grid, with the substrate tie 1.6 um off the
    devices' edge away from the pins: no part of a switch's 11 um channel is then more than 12.6 um
    from the tie, within the 20 um of the kit's latch-up rule LU.b. A crowd of switches at the
    right end is pushed back left, so that the row ends with the array."""
    start = x0 + 0.25 + UNIT / 2 - 0.15
    slots, slot = [], 0
    for leg_x, pair in sorted(legs):
        slot = max(slot, round((leg_x - start) / UNIT) - 2)
        for switch in pair:
            slots.append([slot, switch])
            slot += 3
    limit = int((x1 - start) / UNIT) - 3
    for item in reversed(slots):
        item[0] = min(item[0], limit)
        limit = item[0] - 3
    drops = []
    for slot, (_, drain, gate, source) in slots:
        x = start + slot * UNIT
        row.place(part, x, 0.0, {"d": drain, "g": gate, "s": source}, flip=flip)
        drops.append(x + 6.7)
    end = start + (slots[-1][0] + 3) * UNIT
    side = -1 if flip else 1     # the way the pins point; the tie lies on the other side
    row.tap(x0, end, -1.6 * side, False, "vss", drops, side=side)
    return end


def dac_array(row, unit, shunt, ladders, shunt_length, x0):
    """Common-centroid array of four ladders: group k holds unit k of each, in the order
    0 1 2 3 for even k and 3 2 1 0 for odd k, so that every ladder has the array's centroid."""
    built = [ladder(*spec[:4], bit) for spec, bit in ladders]
    side = {}
    for n, (units, _) in enumerate(built):
        side.update(sides(units, 1 if n % 2 == 0 else -1))
    columns = [("dummy", None)] * 2
    for k, name in enumerate(ORDER):
        if k == len(ORDER) // 2:
            columns += [("shunt", 0), ("shunt", 2)]
        for n in (range(4) if k % 2 == 0 else reversed(range(4))):
            columns.append((name, n))
    columns += [("dummy", None)] * 2

    legs = {1: [], -1: []}
    for c, (name, n) in enumerate(columns):
        x = x0 + c * UNIT
        if name == "dummy":
            row.place(unit, x, 0.0, {"a": "vss", "b": "vss"})
        elif name == "shunt":
            top, bottom = built[n][0]["A1"][1], built[n + 1][0]["A1"][1]
            row.place(shunt, x, 49.1 - float(shunt_length[:-1]) / 2, {"a": bottom, "b": top})
        else:
            a, b = built[n][0][name]
            top, bottom = (a, b) if side[a] > 0 else (b, a)
            row.place(unit, x, 0.0, {"a": bottom, "b": top})
            if name.startswith("L") and name.endswith("B"):
                pair = [s for s in built[n][1] if s[1] == b]
                legs[side[b]].append((x + 0.25, pair))
    return legs, x0 + len(columns) * UNIT


def draw_dac(parts):
    rows, depth = [], {}
    for array in ("amplitude", "phase"):
        bit, specs, shunt_length = DACS[array]
        for spec in specs:
            units, _ = ladder(*spec, bit)
            for n, name in enumerate(CHAIN):
                for net in units[name]:
                    depth.setdefault(net, n)
            for net in spec[1:]:
                depth.pop(net, None)
        below, middle, above = Row(f"{array} bottom switches"), Row(f"{array} array"), Row(f"{array} top switches")
        legs, end = dac_array(middle, parts["unit"], parts[f"shunt_{array}"], [(spec, bit) for spec in specs], shunt_length, 0.0)
        switch_row(below, parts["switch"], legs[-1], 0.0, end, False)
        switch_row(above, parts["switch"], legs[1], 0.0, end, True)
        rows += [below, middle, above]

    # OWN PATH AND FEEDBACK
    # The own-path resistors sit over the ladders' input units, so that the inputs rise straight
    # down and no input runs along another in the top channel.
    outer = Row("own path and feedback")
    inputs = [pin[1] for row in rows for pin in row.pins if pin[0] in ("ip", "in", "qp", "qn")]
    centre = sum(inputs) / len(inputs)

    def group(kind, names, x):
        for nets in [("vss", "vss"), *names, ("vss", "vss")]:
            outer.place(parts[kind], x, 0.0, {"a": nets[1], "b": nets[0]})
            x += 3.4
        return x

    def own_group(names, x):
        for nets in names:
            part = parts["own_dummy"] if nets[0] == "vss" else parts["own"]
            outer.place(part, x, 0.0, {"in": nets[0], "sum": nets[1]})
            x += 6.8
        return x

    def cap(top, bottom, x):
        outer.place(parts["cap"], x + 0.6, 0.0, {"t": top, "b": bottom})
        x0, y0, x1, y1 = parts["cap"].box
        outer.obstacles.append((x + x0 - 1.0, x + 2.2 + x1, y0, y1))   # no riser under or between plates
        return x + 26.0

    x = group("feedback", [("ion", "isn"), ("qon", "qsn"), ("qop", "qsp"), ("iop", "isp")], 0.0) + 2.0
    x = cap("qon", "qsn", cap("ion", "isn", x))
    # Dummies part the own paths, so that every joint has the same neighbours.
    own = [("vss", "vss"), ("ip", "isn"), ("vss", "vss"), ("qp", "qsn"), ("vss", "vss"), ("qn", "qsp"),
           ("vss", "vss"), ("in", "isp"), ("vss", "vss")]
    x = own_group(own, max(x, centre - 6.8 * len(own) / 2)) + 2.0
    cap("iop", "isp", cap("qop", "qsp", x))
    rows.append(outer)

    ports = ["ip", "in", "qp", "qn", "isp", "isn", "iop", "ion", "qsp", "qsn", "qop", "qon",
             *[f"a{k}t" for k in range(5)], *[f"a{k}b" for k in range(5)],
             *[f"p{k}t" for k in range(5)], *[f"p{k}b" for k in range(5)], "vss"]
    # The ladder nodes are high-impedance, so they are wired first and shortest, the nearest the
    # input first. No net of one path may couple into an input, summing node or output of the
    # other, because a fraction of a fF there turns the phase of the small injected weight. So
    # the two paths take their own bands with vss between them, and their risers keep apart.
    inner = sorted(depth, key=lambda net: (depth[net], net))
    bands = [(ports[12:32], False), (["ip", "in"], True), (["isp", "isn", "iop", "ion"], True), (["vss"], False),
             (["qsp", "qsn", "qop", "qon"], True), (["qp", "qn"], True)]
    apart = [["ip", "in"], ["qp", "qn"], ["isp", "isn", "iop", "ion"], ["qsp", "qsn", "qop", "qon"]]
    return wire("iqi_dac", rows, ports, sensitive=inner, bands=bands, apart=apart)


# IQI_OPAMP
# Every device of the schematic: MOS as (model, w, l, ng, drain, gate, source) with the body on
# vss or vdd, resistors as ("rppd", w, l, segments, a, b), capacitors as ("cmim", side, top, bottom).
# A device split for common centroid is drawn as halves named NAME/1 and NAME/2.
OPAMP = {
    # bias
    "MB0": ("nmos", 10, 1, 2, "ib", "ib", "vss"),
    "MBP": ("nmos", 5, 1, 1, "pb", "ib", "vss"),
    "MPB": ("pmos", 4, 1, 1, "pb", "pb", "vdd"),
    "MT": ("nmos", 55, 1, 11, "tail", "ib", "vss"),
    # cascode bias
    "MPR": ("pmos", 4, 1, 1, "vcn", "pb", "vdd"),
    "MNR": ("nmos", 1.2, 2, 1, "vcn", "vcn", "tail"),
    "MBC": ("nmos", 5, 1, 1, "vcp", "ib", "vss"),
    "MPC1": ("pmos", 1, 0.5, 1, "zc", "vcp", "vdd"),
    "MPC2": ("pmos", 16, 0.5, 2, "vcp", "vcp", "zc"),
    # input stage
    "M1": ("nmos", 40, 2, 4, "s1p", "inp", "tail"),
    "M2": ("nmos", 40, 2, 4, "s1n", "inn", "tail"),
    "M3": ("nmos", 40, 0.5, 4, "d1p", "vcn", "s1p"),
    "M4": ("nmos", 40, 0.5, 4, "d1n", "vcn", "s1n"),
    "M5": ("pmos", 80, 0.5, 8, "d1p", "vcp", "l1p"),
    "M6": ("pmos", 80, 0.5, 8, "d1n", "vcp", "l1n"),
    "ML1": ("pmos", 50, 0.5, 10, "l1p", "x", "vdd"),
    "ML2": ("pmos", 50, 0.5, 10, "l1n", "x", "vdd"),
    # start-up pull
    "MS1": ("nmos", 1, 3, 1, "d1p", "ib", "vss"),
    "MS2": ("nmos", 1, 3, 1, "d1n", "ib", "vss"),
    # output stage
    "MOP": ("pmos", 48, 0.5, 6, "opd", "d1p", "vdd"),
    "MON": ("pmos", 48, 0.5, 6, "ond", "d1n", "vdd"),
    "MSP": ("nmos", 50, 1, 10, "opd", "ib", "vss"),
    "MSN": ("nmos", 50, 1, 10, "ond", "ib", "vss"),
    "XROP": ("rppd", 1, 1, 1, "opd", "outp"),
    "XRON": ("rppd", 1, 1, 1, "ond", "outn"),
    # compensation
    "XCCP": ("cmim", 28.28, "opd", "zp"),
    "XCCN": ("cmim", 28.28, "ond", "zn"),
    "XRZP": ("rppd", 1, 19.19, 1, "zp", "s1p"),
    "XRZN": ("rppd", 1, 19.19, 1, "zn", "s1n"),
    # common-mode feedback
    "XRCP": ("rppd", 0.5, 196.6, 4, "outp", "cms"),
    "XRCN": ("rppd", 0.5, 196.6, 4, "outn", "cms"),
    "MCTA": ("nmos", 5, 1, 1, "ca", "ib", "vss"),
    "MCTB": ("nmos", 5, 1, 1, "cb", "ib", "vss"),
    "XRDEG": ("rppd", 0.5, 78.5, 2, "ca", "cb"),
    "MCA": ("nmos", 8, 2, 2, "x", "cms", "ca"),
    "MCB": ("nmos", 8, 2, 2, "cmd", "vcm", "cb"),
    "MPD": ("pmos", 10, 0.5, 2, "xu", "x", "vdd"),
    "MPDC": ("pmos", 16, 0.5, 2, "x", "vcp", "xu"),
    "MPE": ("pmos", 10, 0.5, 2, "cdu", "cmd", "vdd"),
    "MPEC": ("pmos", 16, 0.5, 2, "cmd", "vcp", "cdu"),
}

# Rows from the bottom: each is (centre, pairs outward as (left, right), pins up). The left one of
# a pair is drawn as the mirror image of the right one.
OPAMP_ROWS = [
    (["MT"], [("MB0/1", "MB0/2"), ("MBP", "MBC"), ("MCTA", "MCTB"), ("MS1", "MS2"), ("MSP", "MSN")], False),
    (["MNR"], [("M2/1", "M2/2"), ("M1/1", "M1/2"), ("M3", "M4"), ("MCB/1", "MCB/2"), ("MCA/1", "MCA/2")], True),
    (["MPC1", "MPC2"], [("MPB", "MPR"), ("MPDC", "MPEC"), ("MPD", "MPE"), ("M5", "M6"), ("ML1", "ML2"), ("MOP", "MON")], True),
    (["XRDEG"], [("XRCP", "XRCN"), ("XROP", "XRON"), ("XRZP", "XRZN"), ("XCCP", "XCCN")], True),
]
GAP = 1.6           # between parts in a row, with a tie drop in the middle


def opamp_device(name):
    base, _, half = name.partition("/")
    spec = OPAMP[base]
    if half and spec[0] in ("nmos", "pmos"):
        model, w, l, ng, *nets = spec
        spec = (model, w / 2, l, ng // 2, *nets)
    return spec


def opamp_parts():
    """The op-amp's PCells, one for each distinct size, and the key of each name placed."""
    specs, keys = {}, {}
    for row in OPAMP_ROWS:
        for name in row[0] + [n for pair in row[1] for n in pair]:
            spec = opamp_device(name)
            if spec[0] in ("nmos", "pmos"):
                model, w, l, ng = spec[:4]
                key = f"{model}_{w:g}_{l:g}_{ng}"
                specs[key] = (model, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
            elif spec[0] == "rppd":
                _, w, l, segments = spec[:4]
                key = f"rppd_{w:g}_{l / segments:g}"
                specs[key] = ("rppd", {"w": f"{w:g}u", "l": f"{l / segments:g}u", "b": "0"})
            else:
                key = f"cmim_{spec[1]:g}"
                specs[key] = ("cmim", {"w": f"{spec[1]:g}u", "l": f"{spec[1]:g}u"})
            keys[name] = key
    return specs, keys


def opamp_row(row, parts, keys, centre, pairs, up):
    """Place one row symmetric about x = 0 and return the names placed and the tie drops."""
    def width(name):
        x0, _, x1, _ = parts[keys[name]].box
        spec = opamp_device(name)
        segments = spec[3] if spec[0] == "rppd" else 1
        return segments * (x1 - x0) + (segments - 1) * GAP

    items = []                              # (name, left edge, mirrored)
    span = sum(width(name) for name in centre) + GAP * (len(centre) - 1)
    x = -span / 2
    for name in centre:
        items.append((name, x, False))
        x += width(name) + GAP
    offset = span / 2 + GAP
    for left, right in pairs:
        items.append((right, offset, False))
        items.append((left, -offset - width(left), True))
        offset += max(width(left), width(right)) + GAP

    drops = []
    for name, left, mirror in items:
        part, spec = parts[keys[name]], opamp_device(name)
        x0, _, x1, _ = part.box
        model = spec[0]
        if model == "rppd":
            segments, pitch = spec[3], x1 - x0 + GAP
            ends = [spec[4], *[f"{name.lower()}_{n}" for n in range(1, segments)], spec[5]]
            if mirror:
                ends.reverse()
            for n in range(segments):
                origin = left + n * pitch + (x1 if mirror else -x0)
                row.place(part, origin, 0.0, {"a": ends[n], "b": ends[n + 1]}, mirror=mirror)
            continue
        nets = {"t": spec[2], "b": spec[3]} if model == "cmim" else {"d": spec[4], "g": spec[5], "s": spec[6]}
        flip = up if model == "cmim" else not up
        row.place(part, left + (x1 if mirror else -x0), 0.0, nets, flip=flip, mirror=mirror)
        if model in ("nmos", "pmos"):
            drops.append(left - 0.5 if mirror else left + width(name) + 0.5)
    return items, drops


def draw_opamp(parts_all):
    specs, keys = opamp_parts()
    parts = {key: parts_all[key] for key in specs}
    rows, wells = [], []
    for index, (centre, pairs, up) in enumerate(OPAMP_ROWS):
        row = Row(f"op-amp row {index}")
        items, drops = opamp_row(row, parts, keys, centre, pairs, up)
        models = {opamp_device(name)[0] for name, _, _ in items}
        if models <= {"nmos"}:
            low, high = row.extent()
            xs = [pin[1] for pin in row.pins]
            row.tap(min(xs) - 2.0, max(xs) + 2.0, low - 1.4 if up else high + 1.4, False, "vss", drops, side=1 if up else -1)
        elif models <= {"pmos"}:
            low, high = row.extent()
            xs = [pin[1] for pin in row.pins]
            row.tap(min(xs) - 2.0, max(xs) + 2.0, low - 1.6, True, "vdd", drops, side=1)
            wells.append((index, min(xs) - 3.0, max(xs) + 3.0))
        rows.append(row)
    return wire("iqi_opamp", rows, ["inp", "inn", "outp", "outn", "vcm", "ib", "vdd", "vss"], labels=["opd", "ond"], wells=wells)


SPECS = {
    "unit": ("rppd", {"w": "0.5u", "l": "98.2u", "b": "0"}),
    "shunt_phase": ("rppd", {"w": "0.5u", "l": "90.70u", "b": "0"}),
    "shunt_amplitude": ("rppd", {"w": "0.5u", "l": "99.33u", "b": "0"}),
    "own": ("rppd", {"w": "2u", "l": "61.785u", "b": "0"}),
    "feedback": ("rppd", {"w": "2u", "l": "196.01u", "b": "0"}),
    "switch": ("nmos", {"w": "22u", "l": "2u", "ng": "2"}),
    "cap": ("cmim", {"w": "23.09u", "l": "23.09u"}),
}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    specs = dict(SPECS)
    specs.update(opamp_parts()[0])
    devices = build_pcells(specs, OUT / "devices.gds")
    folded = {key for key in opamp_parts()[0] if key.startswith("rppd")}
    parts = {}
    for key, device in devices.items():
        pcell = specs[key][0]
        if pcell == "rppd":
            parts[key] = res_part(f"part_{key}", device, folded=key in folded)
        elif pcell == "cmim":
            parts[key] = cap_part(f"part_{key}", device)
        else:
            parts[key] = mos_part(f"part_{key}", device)
    parts["own"] = own_part("part_own_pair", devices["own"], PLATE)
    parts["own_dummy"] = own_part("part_own_dummy", devices["own"], 0.0)
    for name, draw in (("iqi_dac", draw_dac), ("iqi_opamp", draw_opamp)):
        top = draw(parts)
        library = gdstk.Library(name)
        library.add(top, *top.dependencies(True))
        library.write_gds(str(OUT / f"{name}.gds"))
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
