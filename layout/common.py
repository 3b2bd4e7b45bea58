"""Drawing shared by the layout scripts: kit devices, device rows, switches, unit capacitors and wiring."""

import itertools
import math
import os
import subprocess
from pathlib import Path

import gdstk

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
KINDS = {model: kind for kind, model in MODELS.items()}
SPICE = Path(__file__).resolve().parent.parent / "spice"


# Netlists

def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SystemExit(f"{path}: no such netlist") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt(path, name):
    """Ports, parameter defaults and body lines of one subcircuit."""
    lines = spice_lines(path)
    for start, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == name:
            ports = [f for f in fields[2:] if "=" not in f]
            defaults = dict(f.split("=", 1) for f in fields[2:] if "=" in f)
            body = []
            for inner in lines[start + 1:]:
                if inner.lower().startswith(".ends"):
                    return ports, defaults, body
                body.append(inner)
            raise SystemExit(f"{path}: {name} has no .ends")
    raise SystemExit(f"{path}: no subcircuit {name}")


def transistor(name, fields, params):
    """(kind, (d, g, s, b), w, l, nf) of one kit transistor line."""
    if len(fields) < 6 or fields[5] not in KINDS:
        raise SystemExit(f"{name}: {' '.join(fields[:6])} is not a transistor that the layout draws")
    values = dict(f.split("=", 1) for f in fields[6:] if "=" in f)
    try:
        w, l, nf = (float(params.get(values[key].strip("{}"), values[key].strip("{}"))) for key in ("w", "l", "nf"))
    except (KeyError, ValueError):
        raise SystemExit(f"{name}: w, l and nf must be numbers on the line ({' '.join(fields)})") from None
    return KINDS[fields[5]], tuple(fields[1:5]), w, l, nf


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
                   f"magic::gencell sky130::{MODELS[kind]} d{index} w {w:g} l {l:g} nf {nf} guard 1 "
                   f"topc 0 botc 1 viagt 100",
                   f"gds write {folder}/dev{index}.gds"]
    cells = run_generators(folder, script, specs, "dev", "device")
    return {spec: Device(cell, spec[0]) for spec, cell in cells.items()}


def run_generators(folder, script, specs, prefix, what):
    """Run a Magic script that writes PREFIXn.gds for the n-th spec; returns {spec: kit cell}."""
    script = script + ["quit -noprompt"]
    (folder / "gen.tcl").write_text("\n".join(script) + "\n")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "gen.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(folder / "gen.tcl")],
                       stdout=log, stderr=subprocess.STDOUT, check=True, cwd=folder)
    found = {}
    for index, spec in enumerate(specs):
        cells = [c for c in gdstk.read_gds(str(folder / f"{prefix}{index}.gds")).cells if c.name.startswith("sky130_fd_pr__")]
        if len(cells) != 1:
            raise SystemExit(f"Magic wrote no {what} for {spec}; see {folder}/gen.log")
        found[spec] = cells[0]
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


def fingers_of(name, w, nf):
    """Width of one finger, which must lie on the 5 nm grid."""
    if nf < 1 or nf != int(nf):
        raise SystemExit(f"{name}: nf = {nf:g} is not a whole number of fingers")
    width = w / nf
    if abs(width - snap(width)) > 1e-9:
        raise SystemExit(f"{name}: w = {w:g} in {nf:g} fingers gives {width:g} um, off the 5 nm grid")
    return round(snap(width), 3), int(nf)


def ota_devices(path):
    """The OTA's transistors from its netlist: {name: (kind, (d, g, s, b), w, l, nf)}."""
    ports, _, body = subckt(path, "ota")
    found = {}
    for line in body:
        fields = line.split()
        if fields[0][0] not in "xX":
            continue
        name = fields[0].lower()
        found[name] = transistor(name, fields, {})
    return ports, found


# Each OTA row lists its groups, left to right, by device names of ota.spice. An interdigitated
# pair shares its source strips and is ABBA repeated; a segmented pair has no common node and is
# drawn as four segments, ABBA; the clamps share their drain strip.
OTA_ROWS = [
    [("interdigitated", "xsrc_n", "xsrc_p")],
    [("segmented", "xpc_n", "xpc_p")],
    [("segmented", "xnc_n", "xnc_p"), ("shared drain", "xclamp_n", "xclamp_p")],
    [("interdigitated", "xmir_n", "xmir_p")],
    [("interdigitated", "xin_n", "xin_p"), ("single", "xtail")],
]


def ota_rows(n, inn, out, inp="vcm", netlist=None):
    """Device rows of one OTA, top to bottom: (kind, w per finger, l, fingers, strips, gates).
    The OTA's internal nets take the suffix n."""
    ports, devices = ota_devices(netlist or SPICE / "ota.spice")
    outside = {"inp": inp, "inn": inn, "out": out}

    def net(name):
        return outside.get(name, name) if name in ports else f"{name}{n}"

    placed = [name for row in OTA_ROWS for _, *names in row for name in names]
    missing = sorted(set(devices) - set(placed))
    unknown = sorted(set(placed) - set(devices))
    if missing or unknown:
        raise SystemExit(f"ota.spice and the OTA rows of the layout disagree: not drawn {missing}, not in the netlist {unknown}")

    def terminals(name):
        kind, nets, w, l, nf = devices[name]
        d, g, s, b = (net(x) for x in nets)
        ring = "vdd" if kind.startswith("p") else "vss"
        if b != ring:
            raise SystemExit(f"ota.spice: {name} has its body on {b}, the layout puts it on {ring}")
        return kind, d, g, s, w, l, nf

    def alike(a, b):
        if devices[a][0] != devices[b][0] or devices[a][2:] != devices[b][2:]:
            raise SystemExit(f"ota.spice: {a} and {b} are matched in the layout but differ in model, w, l or nf "
                             f"({devices[a][0]} {devices[a][2:]} against {devices[b][0]} {devices[b][2:]})")

    rows = []
    for row in OTA_ROWS:
        items = []
        for style, *names in row:
            if style == "single":
                kind, d, g, s, w, l, nf = terminals(names[0])
                width, nf = fingers_of(names[0], w, nf)
                items.append((kind, width, l, nf, *segment(s, d, g, nf)))
                continue
            alike(*names)
            (kind, da, ga, sa, w, l, nf), (_, db, gb, sb, _, _, _) = (terminals(name) for name in names)
            width, nf = fingers_of(names[0], w, nf)
            if style == "interdigitated":
                if sa != sb:
                    raise SystemExit(f"ota.spice: {names[0]} and {names[1]} share fingers in the layout, "
                                     f"so they need one source, not {sa} and {sb}")
                if nf % 4:
                    raise SystemExit(f"ota.spice: {names[0]} and {names[1]} have nf = {nf}, which ABBA "
                                     f"interdigitation can't split (a multiple of 4 is needed)")
                pattern = "ABBA" * (nf // 4)
                items.append((kind, width, l, 2 * nf + 2, *pair_rows(sa, (da, ga), (db, gb), pattern)))
            elif style == "segmented":
                if nf % 2:
                    raise SystemExit(f"ota.spice: {names[0]} and {names[1]} have nf = {nf}, which two ABBA "
                                     f"segments each can't split (an even count is needed)")
                half = nf // 2
                a = (kind, width, l, half, *segment(sa, da, ga, half))
                b = (kind, width, l, half, *segment(sb, db, gb, half))
                items += [a, b, b, a]
            else:
                if nf != 1 or da != db:
                    raise SystemExit(f"ota.spice: {names[0]} and {names[1]} are drawn as one finger each on a "
                                     f"shared drain, so they need nf = 1 and one drain")
                items.append((kind, width, l, 2, [sa, da, sb], [ga, gb]))
        rows.append(items)
    return rows


# Switches

def switch_device(name, terminals):
    """Model and length of the one transistor of switches.spice's subcircuit name on the given
    terminals (d, g, s), in the order that the layout draws them."""
    ports, _, body = subckt(SPICE / "switches.spice", name)
    for line in body:
        fields = line.split()
        nets = fields[1:5]
        if fields[0][0] in "xX" and tuple(nets[:3]) == terminals:
            model = fields[5]
            if model not in KINDS:
                raise SystemExit(f"switches.spice: {name} uses {model}, which the layout does not draw")
            length = dict(f.split("=", 1) for f in fields[6:] if "=" in f).get("l")
            return KINDS[model], float(length)
    raise SystemExit(f"switches.spice: {name} has no transistor on {terminals} (d, g, s), as the layout draws it")


def sw_n(a, b, gate, w, nf=None):
    """sw_n from a to b; nf defaults to the rule of switches.spice."""
    nf = nf or (1 if w <= 2 else 2)
    kind, length = switch_device("sw_n", ("a", "g", "b"))
    width, nf = fingers_of("sw_n", w, nf)
    return (kind, width, length, nf, *segment(a, b, gate, nf))


def sw_tg(a, b, gate, gate_b, wn, wp, nf=None):
    """nfet and pfet of one sw_tg from a to b; nf defaults to the rule of switches.spice."""
    nf = nf or (1 if wp <= 2 else 2)
    kind_n, length_n = switch_device("sw_tg", ("a", "g", "b"))
    kind_p, length_p = switch_device("sw_tg", ("a", "gb", "b"))
    width_n, nf = fingers_of("sw_tg", wn, nf)
    width_p, nf = fingers_of("sw_tg", wp, nf)
    return ((kind_n, width_n, length_n, nf, *segment(a, b, gate, nf)),
            (kind_p, width_p, length_p, nf, *segment(a, b, gate_b, nf)))


def switches(path, name, nets):
    """Every sw_n and sw_tg of subcircuit name, with its parameters and its nets through the
    mapping nets: {instance: item}, or {instance: (nfet item, pfet item)} for a sw_tg."""
    _, _, body = subckt(path, name)
    found = {}
    for line in body:
        fields = line.split()
        master = [f for f in fields if "=" not in f][-1]
        if fields[0][0] not in "xX" or master not in ("sw_n", "sw_tg"):
            continue
        _, defaults, _ = subckt(SPICE / "switches.spice", master)
        params = {**defaults, **dict(f.split("=", 1) for f in fields[1:] if "=" in f)}
        terminals = [nets.get(net, net) for net in fields[1:] if "=" not in net][:-1]
        try:
            values = {key: float(params[key]) for key in params}
        except ValueError:
            raise SystemExit(f"{path}: {fields[0]} has a parameter that is not a number: {params}") from None
        if master == "sw_n":
            a, b, gate, _ = terminals
            found[fields[0]] = sw_n(a, b, gate, values["w"], values["nf"])
        else:
            a, b, gate, gate_b, _, _ = terminals
            found[fields[0]] = sw_tg(a, b, gate, gate_b, values["wn"], values["wp"], values["nf"])
    return found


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


# Resistors and shared-source rows of the bias reference

RESISTORS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
RESISTOR_PITCH = 2.4    # rows of a resistor bank; keeps the guard rings' taps and the rpm apart


def generate_resistors(specs, folder):
    """Run Magic's res_high_po generator once for every distinct (w, l); returns {spec: cell}."""
    folder.mkdir(parents=True, exist_ok=True)
    script = []
    for index, (w, l) in enumerate(specs):
        if w not in RESISTORS:
            raise SystemExit(f"res_high_po w = {w:g} um is none of the kit's widths {sorted(RESISTORS)}")
        script += [f"load res{index} -silent", "box 0 0 0 0",
                   f"magic::gencell sky130::sky130_fd_pr__res_high_po_{RESISTORS[w]} r{index} w {w:g} l {l:g} "
                   f"nx 1 guard 1",
                   f"gds write {folder}/res{index}.gds"]
    return run_generators(folder, script, specs, "res", "resistor")


class ResistorBank:
    """Kit resistors laid on their side and stacked, left ends aligned, for a row of place_column.

    Every end is wired up from its met1 contact. Each resistor takes its own x along the contact,
    so that the stubs from the lower ends pass by the vias of those above.
    """

    def __init__(self, name, cells):
        if len(cells) > 3:
            raise SystemExit(f"{name}: a bank takes three resistors at most, since their vias share one contact")
        self.cell = gdstk.Cell(name)
        self.ends = []
        for k, resistor in enumerate(cells):
            (rx0, ry0), (rx1, ry1) = resistor.bounding_box()
            origin = (ry1, -k * RESISTOR_PITCH)
            self.cell.add(gdstk.Reference(resistor, origin, rotation=math.pi / 2))
            contacts = sorted((p.bounding_box() for p in resistor.polygons if (p.layer, p.datatype) == M1),
                              key=lambda r: -r[1][1])
            for (cx0, cy0), (cx1, cy1) in contacts:
                low = origin[0] - cy1
                self.ends.append((snap(low + 0.35 + 0.7 * k), origin[1] + (cx0 + cx1) / 2))
        self.resistors = cells
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.well = None

    def pins(self, x, y, strip_nets, gate_nets, ring_net):
        assert len(strip_nets) == len(self.ends) and not gate_nets, (strip_nets, gate_nets)
        return [(net, x + ex, y + ey, M1, "up") for (ex, ey), net in zip(self.ends, strip_nets)]


def shared_rows(source, members, pattern):
    """Strips and gates of devices that share their source, two fingers a letter of the pattern
    on each drain; members maps a letter to (drain, gate). The end fingers are dummies on the source."""
    strips, gates = [source, source], [source]
    for letter in pattern:
        drain, gate = members[letter]
        strips += [drain, source]
        gates += [gate, gate]
    return strips + [source], gates + [source]
