"""Layout of the 7.5 kHz section (biquad_7k50): two OTAs, switches and one unit-capacitor array."""

import argparse
import itertools
import math
import os
import re
import subprocess
from pathlib import Path

import gdstk

# unit counts and plates (top, bottom) of the section's ratioed capacitors
UNITS = {"c_int1": 80, "c_int2": 75, "c_in": 2, "c_couple": 5, "c_freq": 9, "c_damp": 23}
PLATES = {
    "c_int1": ("vg1", "out"),
    "c_int2": ("vg2", "v2"),
    "c_in": ("in_top", "in_bot"),
    "c_couple": ("cp_top", "cp_bot"),
    "c_freq": ("fr_top", "fr_bot"),
    "c_damp": ("vg1", "v2"),
}
CELL = "biquad_7k50"
NETLIST = Path(__file__).resolve().parent.parent / "spice" / f"{CELL}.spice"
PORTS = ("in out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db "
         "vbn vbp vcn vcp vdd vss").split()

NWELL = (64, 20)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM = (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

TRACK = 0.8         # met3 track and met4 trunk pitch
WIDE = 2.0          # pitch of the long trunks of the capacitor nets
WIRE = 0.4          # met3 and met4 width
STUB = 0.28         # met2 stub width
LINE3 = 1.4         # met3 line pitch in the array channels
LINE2 = 1.0         # met2 line pitch in the array channels
UNIT_PITCH = 10.0   # array column pitch
ROW_GAP = 0.7       # clearance between a row of devices and its tracks
PLATE_CLEAR = 1.5   # met3 clearance to a MIM bottom plate that it does not belong to
UNIT_VIAS = 2       # vias of a unit's top contact
LOAD_VIAS = 8       # vias of a load's top contact

MODELS = {"nl": "sky130_fd_pr__nfet_01v8_lvt", "n": "sky130_fd_pr__nfet_01v8",
          "p": "sky130_fd_pr__pfet_01v8", "pl": "sky130_fd_pr__pfet_01v8_lvt"}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    box(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.075)
    square(cell, M1, x, y, 0.13, 0.16)
    square(cell, M2, x, y, STUB / 2, 0.16)


def via2(cell, x, y, along_x=False):
    square(cell, VIA2, x, y, 0.1)
    if along_x:
        square(cell, M2, x, y, 0.185, 0.15)
    else:
        square(cell, M2, x, y, STUB / 2, 0.185)
    square(cell, M3, x, y, WIRE / 2)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.1)
    square(cell, M3, x, y, WIRE / 2)
    square(cell, M4, x, y, WIRE / 2)


# Kit devices

class Device:
    """One kit device from Magic's generator, with the places where it is wired."""

    def __init__(self, cell, kind):
        self.cell, self.kind = cell, kind
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        rects = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == M1]
        ring = max(rects, key=lambda r: (r[1][1], r[1][0] - r[0][0]))
        rest = [r for r in rects if r is not ring]
        self.strips = sorted((r for r in rest if r[1][1] - r[0][1] > r[1][0] - r[0][0]), key=lambda r: r[0][0])
        middle = sum(r[0][1] + r[1][1] for r in self.strips) / (2 * len(self.strips))
        self.pads = sorted((r for r in rest if r not in self.strips and r[1][1] < middle), key=lambda r: r[0][0])
        self.ring = ring
        wells = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == NWELL]
        self.well = wells[0] if wells else None

    def pins(self, x, y, strip_nets, gate_nets, ring_net):
        """(net, x, y, layer, direction) of every strip, gate pad and the guard ring, placed at (x, y)."""
        assert len(strip_nets) == len(self.strips) and len(gate_nets) == len(self.pads), (strip_nets, gate_nets)
        found = []
        for (a, b), net in zip(self.strips, strip_nets):
            found.append((net, x + (a[0] + b[0]) / 2, y + b[1] - 0.16, M1, "up"))
        for (a, b), net in zip(self.pads, gate_nets):
            found.append((net, x + (a[0] + b[0]) / 2, y + b[1] - 0.16, M1, "down"))
        ring_x = max(b[0] for _, b in self.strips) + 0.44
        found.append((ring_net, x + ring_x, y + self.ring[0][1] + 0.16, M1, "up"))
        return found


def generate(specs, folder):
    """Run Magic's device generators once for every distinct device; returns {spec: Device}."""
    folder.mkdir(parents=True, exist_ok=True)
    script = []
    for index, (kind, w, l, nf) in enumerate(specs):
        script += [f"load dev{index} -silent", "box 0 0 0 0",
                   f"magic::gencell sky130::{MODELS[kind]} d{index} w {w} l {l} nf {nf} guard 1 "
                   f"topc 0 botc 1 viagt 100",
                   f"gds write {folder}/dev{index}.gds"]
    script.append("quit -noprompt")
    (folder / "gen.tcl").write_text("\n".join(script) + "\n")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "gen.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(folder / "gen.tcl")],
                       stdout=log, stderr=subprocess.STDOUT, check=True, cwd=folder)
    found = {}
    for index, spec in enumerate(specs):
        cells = [c for c in gdstk.read_gds(str(folder / f"dev{index}.gds")).cells if c.name.startswith("sky130_fd_pr__")]
        if len(cells) != 1:
            raise SystemExit(f"Magic wrote no device for {spec}; see {folder}/gen.log")
        found[spec] = Device(cells[0], spec[0])
    return found


# Device rows

def pair_rows(source, a, b, pattern):
    """Strips and gates of two devices that share their source, interdigitated on their drains.
    The end fingers are dummies with every terminal on the source, so that LVS drops them."""
    strips, gates = [source, source], [source]
    for letter in pattern:
        drain, gate = a if letter == "A" else b
        strips += [drain, source]
        gates += [gate, gate]
    return strips + [source], gates + [source]


def segment(source, drain, gate, fingers):
    strips = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return strips, [gate] * fingers


def ota_rows(n, inn, out):
    """Device rows of one OTA, top to bottom: (kind, w per finger, l, fingers, strips, gates)."""
    tail, fn, fp, ln, lp, mir = (f"{name}{n}" for name in ("tail", "fold_n", "fold_p", "low_n", "low_p", "mir"))
    return [
        # folding sources, 136 um each in 8 fingers
        [("p", 17, 1.5, 18, *pair_rows("vdd", (fn, "vbp"), (fp, "vbp"), "ABBAABBA"))],
        # pmos cascodes, 72 um each, ABBA
        [("p", 9, 1, 4, *segment(f, d, "vcp", 4)) for f, d in ((fn, out), (fp, mir), (fp, mir), (fn, out))],
        # nmos cascodes ABBA and the clamp diodes
        [("n", 3, 1, 2, *segment(s, d, "vcn", 2)) for s, d in ((ln, out), (lp, mir), (lp, mir), (ln, out))]
        + [("nl", 2, 0.5, 2, [fn, "vdd", fp], ["vdd", "vdd"])],
        # wide-swing mirror
        [("nl", 3.5, 2, 10, *pair_rows("vss", (ln, mir), (lp, mir), "ABBA"))],
        # input pair and tail
        [("nl", 8.5, 1, 18, *pair_rows(tail, (fn, inn), (fp, "vcm"), "ABBAABBA")),
         ("n", 11.5, 1, 2, *segment("vss", tail, "vbn", 2))],
    ]


def sw_n(a, b, gate, w):
    fingers = 1 if w <= 2 else 2
    return ("nl", w / fingers, 0.5, fingers, *segment(a, b, gate, fingers))


def sw_tg(a, b, gate, gate_b, wn, wp):
    fingers = 1 if wp <= 2 else 2
    return (("nl", wn / fingers, 0.35, fingers, *segment(a, b, gate, fingers)),
            ("pl", wp / fingers, 0.35, fingers, *segment(a, b, gate_b, fingers)))


def switch_rows():
    tg = [sw_tg("in_bot", "in", "phi2d", "phi2db", 1, 2), sw_tg("cp_bot", "out", "phi2d", "phi2db", 2.5, 5),
          sw_tg("fr_bot", "v2", "phi1d", "phi1db", 2.5, 5)]
    vg_side = [sw_n("in_top", "vg1", "phi1", 2), sw_n("fr_top", "vg1", "phi1", 6), sw_n("cp_top", "vg2", "phi1", 6),
               sw_n("in_top", "vcm", "phi2", 2), sw_n("fr_top", "vcm", "phi2", 6), sw_n("cp_top", "vcm", "phi2", 6)]
    ground_side = [sw_n("in_bot", "vcm", "phi1d", 2), sw_n("cp_bot", "vcm", "phi1d", 6),
                   sw_n("fr_bot", "vcm", "phi2d", 6)] + [n for n, _ in tg]
    return [vg_side, ground_side, [p for _, p in tg]]


# Capacitor array

def assign(units, size):
    """Common-centroid map of the units on a size x size grid: {(column, row): capacitor}."""
    half = size // 2
    free = {(x, y) for x in range(-half, half + 1) for y in range(-half, half + 1)}
    taken = {}
    need = dict(units)
    odd = sorted((c for c in need if need[c] % 2), key=lambda c: need[c])

    def take(cells, name):
        for cell in cells:
            free.remove(cell)
            taken[cell] = name
        need[name] -= len(cells)

    # odd counts: the centre, then triples that sum to zero, each with its mirror image
    if odd:
        take([(0, 0)], odd.pop(0))
    near = sorted(free, key=lambda p: (p[0] ** 2 + p[1] ** 2, math.atan2(p[1], p[0])))[:24]
    while odd:
        best = min(((a, b, (-a[0] - b[0], -a[1] - b[1])) for a, b in itertools.combinations(near, 2)
                    if {a, b} <= free and (-a[0] - b[0], -a[1] - b[1]) in free - {a, b}),
                   key=lambda t: sum(p[0] ** 2 + p[1] ** 2 for p in t))
        take(best, odd.pop(0))
        mirror = [(-p[0], -p[1]) for p in best]
        if odd and all(p in free for p in mirror):
            take(mirror, odd.pop(0))

    # even remainders: mirrored pairs by radius, each pair to the capacitor furthest behind its share
    pairs = sorted({tuple(sorted((p, (-p[0], -p[1])))) for p in free if (-p[0], -p[1]) in free and p != (0, 0)},
                   key=lambda q: (q[0][0] ** 2 + q[0][1] ** 2, math.atan2(q[1][1], q[1][0])))
    total = sum(need.values()) // 2
    if total > len(pairs):
        raise SystemExit(f"{size} x {size} array is too small")
    share = {c: need[c] / 2 for c in need}
    given = {c: 0 for c in need}
    for index, pair in enumerate(pairs[:total]):
        name = max((c for c in need if need[c] > 0),
                   key=lambda c: (share[c] * (index + 1) / total - given[c], share[c]))
        take(list(pair), name)
        given[name] += 1
    assert all(v == 0 for v in need.values())
    return taken


def array_size(units):
    size = 3
    while size * size < sum(units.values()) + 16:
        size += 2
    return size


def unit_cell():
    """One 6.92 um cap_mim_m3_1 unit: its met3 bottom plate, with a tab on the right, and capm.

    The top plate has no met4 of its own. Magic counts met4 over met3 as wiring even where capm
    lies between them, about 5 fF a unit on a full met4 plate, so each unit is contacted only by
    a small pad at the end of its stub (top_contact).
    """
    cell = gdstk.Cell("haclin_cap_unit")
    capm = ((-4.19, -3.46), (2.73, 3.46))
    plate = ((-4.39, -3.66), (4.39, 3.66))
    box(cell, CAPM, *capm[0], *capm[1])
    box(cell, M3, *plate[0], *plate[1])
    return cell, plate, capm


def top_contact(cell, x, y, vias):
    """Met4 pad with a row of vias to capm, centred at (x, y), 0.3 um inside the capm edge."""
    half = 0.2 * vias
    box(cell, M4, x - half - 0.1, y - 0.2, x + half + 0.1, y + 0.2)
    for k in range(vias):
        square(cell, VIA3, x - half + 0.2 + 0.4 * k, y, 0.1)


def loads(path=NETLIST):
    """The section's own MIM loads from its netlist: {top net: (bottom net, w, l)}."""
    found = {}
    pattern = r"X\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)"
    for line in path.read_text().splitlines():
        match = re.match(pattern, line)
        if match:
            top, bottom, w, l = match.groups()
            found[top] = (bottom, float(w), float(l))
    if set(found) != {"out", "v2"}:
        raise SystemExit(f"{path} gives MIM loads on {sorted(found)}, the layout draws them on out and v2")
    return found


def draw_mim(cell, x0, y0, w, l):
    """One cap_mim_m3_1 of w x l um drawn directly, with its top contact at the middle of its top edge."""
    box(cell, M3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    box(cell, CAPM, x0, y0, x0 + w, y0 + l)
    top_contact(cell, x0 + w / 2, y0 + l - 0.3, LOAD_VIAS)


# Column of device rows

def place_column(rows, devices):
    """Places the rows top to bottom from y = 0; returns placed items, pins and the tracks of every zone."""
    placed, stubs, zones = [], [], []
    y, above = 0.0, []
    right = 0.0
    for row in rows:
        x, items = 0.0, []
        for item in row:
            if item[0] == "cap":
                items.append((item, x + 2.0))
                x += item[1] + 3.0
            else:
                device = devices[item[:4]]
                items.append((item, x - device.x0))
                x += device.x1 - device.x0 + 0.6
        right = max(right, x)
        height = max(item[2] + 0.4 + 2 * PLATE_CLEAR if item[0] == "cap" else devices[item[:4]].y1 - devices[item[:4]].y0
                     for item, _ in items)
        up, down = [], []
        for item, _ in items:
            for net, _x, _y, _layer, direction in row_pins(item, 0.0, 0.0, devices):
                (up if direction == "up" else down).append(net)
        up, down = list(dict.fromkeys(up)), list(dict.fromkeys(down))

        # gap above: gates of the row above, a vss shield, then this row's strips
        sequence = [("down", net) for net in above] + ([("shield", "vss")] if above and up else []) \
            + [("up", net) for net in up]
        y -= ROW_GAP
        zone = {}
        for key in sequence:
            zone[key] = y - TRACK / 2
            y -= TRACK
        zones.append(zone)
        y -= ROW_GAP - (TRACK - WIRE) / 2
        top = y
        for item, x in items:
            offset = top - (item[2] + 0.2 + PLATE_CLEAR if item[0] == "cap" else devices[item[:4]].y1)
            placed.append((item, x, offset))
            for pin in row_pins(item, x, offset, devices):
                stubs.append((pin, len(zones) - 1 if pin[4] == "up" else len(zones)))
        y = top - height
        above = down
    zone = {}
    y -= ROW_GAP
    for net in above:
        zone[("down", net)] = y - TRACK / 2
        y -= TRACK
    zones.append(zone)
    return placed, stubs, zones, right, y


def row_pins(item, x, y, devices):
    if item[0] == "cap":
        _, w, l, top_net, bottom_net = item
        return [(top_net, x + w / 2, y + l - 0.3, M4, "up"), (bottom_net, x - 1.0, y + l - 0.5, M3, "up")]
    kind, w, l, nf, strips, gates = item
    return devices[item[:4]].pins(x, y, strips, gates, "vdd" if kind.startswith("p") else "vss")


# Capacitor array

ORDER = ["vg1", "vg2", "in_top", "cp_top", "fr_top", "out", "v2", "in_bot", "cp_bot", "fr_bot"]


def shielded(nets, outer=False):
    """Lines of one channel zone, with a vss line between every two signal lines, and at both
    edges too where outer is set."""
    lines = []
    for net in sorted(nets - {"vss"}, key=ORDER.index):
        lines += ["vss", net] if lines or outer else [net]
    if outer and lines:
        return lines + ["vss"]
    return lines if "vss" in lines or "vss" not in nets else lines + ["vss"]


def plan_array(units, plate, capm):
    """Units and channel lines of the array, with x from 0 at its left edge and y from 0 at its foot."""
    size = array_size(units)
    grid = assign(units, size)
    count = size + 2
    half = count // 2
    nets = {}
    for column in range(count):
        for row in range(count):
            name = grid.get((column - half, row - half))
            nets[column, row] = PLATES[name] if name else ("vss", "vss")
    (px0, py0), (px1, py1) = plate
    (cx0, cy0), (cx1, cy1) = capm
    top_x = (cx0 + cx1) / 2 - px0
    tab_x = px1 - 0.8 - px0
    units_at, lines, stubs = [], [], []
    line_y, zone = {}, {}
    rows = range(count)

    # Even rows send their top plates up and their bottom plates down, odd rows the other way, so
    # that one channel serves the rows on both its sides and every line is shared by two rows.
    def top_channel(row):
        return row + 1 if row % 2 == 0 else row

    def bottom_channel(row):
        return row if row % 2 == 0 else row + 1

    y = 0.0
    for channel in range(count + 1):
        side = "bottom" if channel % 2 == 0 else "top"
        plate_side = 0 if side == "top" else 1
        owner = top_channel if side == "top" else bottom_channel
        # top-plate lines are shielded from the bottom plates of both rows beside them as well
        zone[channel] = shielded({nets[c, r][plate_side] for c in range(count) for r in rows if owner(r) == channel},
                                 outer=side == "top")
        # met3 must keep 1.2 um from a bottom plate and 1.34 um from capm
        y += PLATE_CLEAR
        for k, net in enumerate(zone[channel]):
            line_y[side, channel, net, k] = y + (WIRE / 2 if side == "top" else 0.15)
            y += LINE3 if side == "top" else LINE2
        y += PLATE_CLEAR
        if channel == count:
            break
        row = channel
        up = row % 2 == 0
        for c in range(count):
            origin = (c * UNIT_PITCH - px0, y - py0)
            top_net, bottom_net = nets[c, row]
            units_at.append((origin, grid.get((c - half, row - half))))
            stubs.append(("top", c * UNIT_PITCH + top_x + (-1.5 if up else 1.5),
                          y + (cy1 - py0 - 0.3 if up else cy0 - py0 + 0.3), ("top", top_channel(row), top_net)))
            stubs.append(("bottom", c * UNIT_PITCH + tab_x - (0 if up else 2.0),
                          y + (0.2 if up else py1 - py0 - 0.2), ("bottom", bottom_channel(row), bottom_net)))
        y += py1 - py0
    stubs = [(kind, x, y0, (key[0], key[1], key[2], zone[key[1]].index(key[2]))) for kind, x, y0, key in stubs]
    widest = max(x for _, x, _, _ in stubs)
    for (side, channel, net, index), at in line_y.items():
        xs = [x for kind, x, _, key in stubs if key == (side, channel, net, index)]
        lines.append((net, at, M3 if side == "top" else M2, max(xs, default=widest)))
    stubs = [(kind, x, y0, line_y[key], key[2]) for kind, x, y0, key in stubs]
    return units_at, lines, stubs, count * UNIT_PITCH, y, grid, size


# Trunks

def pack(spans, gap=1.0):
    """Left-edge packing of vertical spans {net: (low, high)} into columns; returns {net: column}."""
    ends, column = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for k, end in enumerate(ends):
            if end + gap < low:
                ends[k] = high
                column[net] = k
                break
        else:
            column[net] = len(ends)
            ends.append(high)
    return column, len(ends)


def free_y(wanted, taken, clearance=0.8):
    for step in range(4000):
        for y in (snap(wanted) + 0.1 * step, snap(wanted) - 0.1 * step):
            if all(abs(y - t) >= clearance for t in taken):
                return y
    raise SystemExit(f"no free height for a jumper near {wanted:.1f}")


def build(folder):
    # the output load above OTA1 and the v2 load below OTA2, each next to its own OTA
    mims = {net: ("cap", w, l, net, bottom) for net, (bottom, w, l) in loads().items()}
    rows = [[mims["out"]]] + ota_rows(1, "vg1", "out") + switch_rows() + ota_rows(2, "vg2", "v2")[::-1] \
        + [[mims["v2"]]]
    specs = sorted({item[:4] for row in rows for item in row if item[0] != "cap"}, key=str)
    devices = generate(specs, folder)
    placed, stubs, zones, column_right, column_bottom = place_column(rows, devices)
    unit, plate, capm = unit_cell()
    units_at, lines, array_stubs, array_width, array_height, grid, size = plan_array(UNITS, plate, capm)
    array_y = snap(column_bottom / 2 - array_height / 2)
    lines = [(net, y + array_y, layer, x_max) for net, y, layer, x_max in lines]

    # column tracks
    tracks = {}
    for pin, zone in stubs:
        net, direction = pin[0], pin[4]
        tracks.setdefault((zone, direction, net), []).append(pin[1])
    for zone, keys in enumerate(zones):
        if ("shield", "vss") in keys:
            tracks[(zone, "shield", "vss")] = [0.0, column_right]
    track_y = {key: zones[key[0]][key[1:]] for key in tracks}
    by_net = {}
    for key in tracks:
        by_net.setdefault(key[2], []).append(key)
    array_nets = {net for net, *_ in lines}
    trunked = {net for net, keys in by_net.items() if len(keys) > 1 or net in array_nets or net in PORTS}

    # jumpers between the column's trunks and the array's, clear of every track and line
    taken = [track_y[key] for key in tracks] + [y for _, y, _, _ in lines]
    jumper = {}
    for net in sorted(array_nets & set(by_net)):
        wanted = sum(track_y[key] for key in by_net[net]) / len(by_net[net])
        wanted = min(max(wanted, array_y + 1.0), array_y + array_height - 1.0)
        jumper[net] = free_y(wanted, taken)
        taken.append(jumper[net])

    # column bundle: clocks next to the devices, array nets next to the array
    spans = {}
    for net in trunked & set(by_net):
        ys = [track_y[key] for key in by_net[net]] + ([jumper[net]] if net in jumper else [])
        spans[net] = (min(ys), max(ys))
    groups = [{n for n in spans if n.startswith("phi")}, {n for n in spans if n not in array_nets and not n.startswith("phi")},
              {n for n in spans if n in array_nets}]
    trunk_x, x = {}, column_right + 1.0
    for group, pitch in zip(groups, (TRACK, TRACK, WIDE)):
        columns, width = pack({n: spans[n] for n in group})
        for net, k in columns.items():
            trunk_x[net] = x + k * pitch + WIRE / 2
        x += width * pitch + 1.0
    array_trunk_x = {}
    array_spans = {}
    for net in array_nets:
        ys = [y for n, y, _, _ in lines if n == net] + ([jumper[net]] if net in jumper else [])
        array_spans[net] = (min(ys), max(ys))

    # The array's trunks run the whole height of the array, so a top-plate trunk beside its own
    # bottom-plate trunk would add to that capacitor alone. Bottom-plate trunks go on the left,
    # then vss, then the top-plate trunks next to the array.
    tops = {top for top, _ in PLATES.values()}
    order = sorted(array_nets - tops - {"vss"}, key=ORDER.index) + ["vss"] \
        + sorted(array_nets & tops, key=ORDER.index)
    x += 1.0
    for k, net in enumerate(order):
        array_trunk_x[net] = x + k * WIDE + WIRE / 2
    array_x = x + len(order) * WIDE + 2.0

    cell = Layout(CELL)
    draw = cell.top

    # devices and their stubs
    for item, x0, y0 in placed:
        if item[0] == "cap":
            draw_mim(draw, x0, y0, item[1], item[2])
            box(draw, M3, x0 - 2.0, y0 + item[2] - 1.5, x0, y0 + item[2] + 0.2)
        else:
            draw.add(gdstk.Reference(devices[item[:4]].cell, (x0, y0)))
            cell.use(devices[item[:4]].cell)
    for row in rows:
        wells = [(x0 + devices[item[:4]].well[0][0], y0 + devices[item[:4]].well[0][1],
                  x0 + devices[item[:4]].well[1][0], y0 + devices[item[:4]].well[1][1])
                 for item, x0, y0 in placed if item in row and item[0] != "cap" and devices[item[:4]].well]
        if wells:
            box(draw, NWELL, min(w[0] for w in wells), min(w[1] for w in wells),
                max(w[2] for w in wells), max(w[3] for w in wells))
    for (net, x0, y0, layer, direction), zone in stubs:
        ty = zones[zone][(direction, net)]
        if layer == M1:
            via1(draw, x0, y0)
            box(draw, M2, x0 - STUB / 2, y0, x0 + STUB / 2, ty)
            via2(draw, x0, ty)
        elif layer == M3:
            via2(draw, x0, y0)
            box(draw, M2, x0 - STUB / 2, y0, x0 + STUB / 2, ty)
            via2(draw, x0, ty)
        else:
            box(draw, M4, x0 - WIRE / 2, y0, x0 + WIRE / 2, ty)
            via3(draw, x0, ty)

    # tracks, trunks and jumpers
    for key, xs in tracks.items():
        net, y0 = key[2], track_y[key]
        ends = xs + ([trunk_x[net]] if net in trunk_x else [])
        box(draw, M3, min(ends) - WIRE / 2, y0 - WIRE / 2, max(ends) + WIRE / 2, y0 + WIRE / 2)
        if net in trunk_x:
            via3(draw, trunk_x[net], y0)
    for net, (low, high) in spans.items():
        box(draw, M4, trunk_x[net] - WIRE / 2, low - 0.4, trunk_x[net] + WIRE / 2, high + 0.4)
    for net, y0 in jumper.items():
        box(draw, M3, trunk_x[net] - WIRE / 2, y0 - WIRE / 2, array_trunk_x[net] + WIRE / 2, y0 + WIRE / 2)
        via3(draw, trunk_x[net], y0)
        via3(draw, array_trunk_x[net], y0)
    for net, (low, high) in array_spans.items():
        box(draw, M4, array_trunk_x[net] - WIRE / 2, low - 0.4, array_trunk_x[net] + WIRE / 2, high + 0.4)

    # array units, stubs and lines
    for (ux, uy), name in units_at:
        draw.add(gdstk.Reference(unit, (array_x + ux, array_y + uy)))
    cell.use(unit)
    for kind, x0, y0, line, net in array_stubs:
        x0, y0, line = x0 + array_x, y0 + array_y, line + array_y
        if kind == "top":
            top_contact(draw, x0, y0, UNIT_VIAS)
            box(draw, M4, x0 - WIRE / 2, y0, x0 + WIRE / 2, line)
            via3(draw, x0, line)
        else:
            box(draw, M3, x0 - WIRE / 2, y0, x0 + WIRE / 2, line)
            via2(draw, x0, line, along_x=True)
    for net, y0, layer, x_max in lines:
        x0 = array_trunk_x[net]
        if layer == M3:
            box(draw, M3, x0 - WIRE / 2, y0 - WIRE / 2, array_x + x_max + 0.3, y0 + WIRE / 2)
        else:
            box(draw, M2, x0 - 0.3, y0 - 0.15, array_x + x_max + 0.3, y0 + 0.15)
            via2(draw, x0, y0, along_x=True)
            square(draw, M3, x0, y0, WIRE / 2, 0.31)
        via3(draw, x0, y0)

    # port labels, on the trunks where there are any
    for net in PORTS:
        if net in trunk_x:
            low, high = spans[net]
            draw.add(gdstk.Label(net, (trunk_x[net], (low + high) / 2), layer=LABEL[M4][0], texttype=LABEL[M4][1]))
        elif net in by_net:
            key = by_net[net][0]
            draw.add(gdstk.Label(net, (min(tracks[key]), track_y[key]), layer=LABEL[M3][0], texttype=LABEL[M3][1]))
        else:
            # a port with no device in this section still gets a drawn, labelled stub
            k = [p for p in PORTS if p not in by_net].index(net)
            box(draw, M4, -3.0 - k * TRACK - WIRE / 2, -4.0, -3.0 - k * TRACK + WIRE / 2, -1.0)
            draw.add(gdstk.Label(net, (-3.0 - k * TRACK, -2.5), layer=LABEL[M4][0], texttype=LABEL[M4][1]))
    return cell, grid, size


class Layout:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(name)
        self.library.add(self.top)
        self.cells = set()

    def use(self, cell):
        if cell.name not in self.cells:
            self.cells.add(cell.name)
            self.library.add(cell)


def array_map(grid, size):
    """Text map of the array, top row first: one letter a unit, a dot for a dummy."""
    letters = {"c_int1": "A", "c_int2": "B", "c_in": "I", "c_couple": "C", "c_freq": "F", "c_damp": "D"}
    half = size // 2 + 1
    rows = []
    for y in range(half, -half - 1, -1):
        rows.append(" ".join(letters.get(grid.get((x, y)), ".") for x in range(-half, half + 1)))
    return "\n".join(rows)


def plot(cell, path):
    """A small picture of the drawn section: wells, diffusion, poly, metals 2 to 4 and MIM plates."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [(NWELL, "#c8e6c9"), ((65, 20), "#66bb6a"), ((66, 20), "#e53935"), (M2, "#42a5f5"),
             (M3, "#ab47bc"), (CAPM, "#ffca28"), (M4, "#26a69a")]
    flat = cell.copy(cell.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    figure, axes = plt.subplots(figsize=(6, 6 * (y1 - y0) / (x1 - x0)))
    for layer, colour in shown:
        polygons = [p.points for p in flat.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.55))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{CELL}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/biquad_7k50.gds")
    parser.add_argument("--map", action="store_true", help="print the array's assignment of units")
    parser.add_argument("--plot", help="also draw a PNG of the layout here")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    cell, grid, size = build(Path("build/layout").resolve())
    cell.library.write_gds(str(out))
    if args.map:
        print(array_map(grid, size))
    if args.plot:
        plot(cell.top, args.plot)
    (x0, y0), (x1, y1) = cell.top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
