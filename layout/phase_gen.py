"""Layout of phase_gen from its netlist: two mirrored halves of device rows under the shared input logic."""

import argparse
import math
import re
from pathlib import Path

import gdstk

from common import (KINDS, LABEL, M1, M2, M3, M4, NWELL, STUB, TRACK, WIRE, Layout, box, free_y, generate,
                    pack, place_column, segment, snap, subckt, via1, via2, via3)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "phase_gen.spice"
CELL = "phase_gen"

# Rows of one half, top to bottom, by instance stem: the instances of half 1 end in 1 and their
# mirror images in half 2 end in 2. Every other instance belongs to the shared rows.
HALF_ROWS = [("p", ["xhold", "xgate"]), ("n", ["xhold", "xgate"]), ("p", ["xdrive"]), ("n", ["xdrive"]),
             ("p", ["xdelay"]), ("n", ["xdelay"]), ("p", ["xdrived"]), ("n", ["xdrived"])]
SHARED_ROWS = 1     # pfet and nfet row pairs of the shared logic
CENTRE = 0.8        # innermost trunk from the centre line
BUS_GAP = 1.0       # clearance of the bus lines from the rows


# Netlist

def evaluate(text, params):
    try:
        return float(eval(text.strip("{}"), {"__builtins__": {}, "ceil": math.ceil, "floor": math.floor}, params))
    except Exception:
        raise SystemExit(f"{NETLIST}: cannot evaluate {text!r} with {params}") from None


def flatten(name, nets=None, params=None, path=""):
    """Every transistor under subcircuit name: (instance path, top instance, kind, (d, g, s, b), w, l, nf).
    Inner nets are named by their instance path, x1/n as x1_n."""
    ports, defaults, body = subckt(NETLIST, name)
    nets = nets or {port: port for port in ports}
    params = {**{key: evaluate(value, {}) for key, value in defaults.items()}, **(params or {})}
    found = []
    for line in body:
        fields = line.split()
        if fields[0][0] not in "xX":
            raise SystemExit(f"{NETLIST}: {fields[0]} is no transistor or subcircuit, which a drawn cell can't hold")
        nodes = [f for f in fields[1:] if "=" not in f]
        values = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
        local = [nets.get(n, f"{path}{n}") for n in nodes[:-1]]
        instance = path + fields[0].lower()
        if nodes[-1] in KINDS:
            w, l = evaluate(values["w"], params), evaluate(values["l"], params)
            nf = evaluate(values.get("nf", "1"), params)
            found.append((instance, instance.split("_")[0], KINDS[nodes[-1]], tuple(local[:4]), w, l, nf))
        else:
            inner_ports, _, _ = subckt(NETLIST, nodes[-1])
            if len(inner_ports) != len(local):
                raise SystemExit(f"{NETLIST}: {fields[0]} has {len(local)} nets, {nodes[-1]} has {len(inner_ports)} ports")
            inner = {key: evaluate(value, params) for key, value in values.items()}
            found += flatten(nodes[-1], dict(zip(inner_ports, local)), inner, instance + "_")
    return found


def row_item(device):
    instance, _, kind, (d, g, s, b), w, l, nf = device
    ring = "vdd" if kind == "p" else "vss"
    if b != ring:
        raise SystemExit(f"{NETLIST}: {instance} has its body on {b}, the layout puts it on {ring}")
    # A finger off the 5 nm grid is drawn on the nearest point, as LVS takes sizes within 1%.
    if nf < 1 or nf != int(nf):
        raise SystemExit(f"{NETLIST}: {instance} has nf = {nf:g}, not a whole number of fingers")
    nf = int(nf)
    width = snap(w / nf)
    if abs(width - w / nf) > 0.005 * w / nf:
        raise SystemExit(f"{NETLIST}: {instance} has fingers of {w / nf:g} um, too far from the 5 nm grid")
    return (kind, round(width, 3), round(l, 3), nf, *segment(s, d, g, nf))


def read_cell():
    """Ports, the rows of both halves and the shared rows."""
    ports, _, _ = subckt(NETLIST, CELL)
    devices = flatten(CELL)
    tops = list(dict.fromkeys(device[1] for device in devices))
    stems = {re.sub(r"[12]$", "", top) for top in tops if top[-1] in "12"}
    stems = {stem for stem in stems if f"{stem}1" in tops and f"{stem}2" in tops}
    wanted = {stem for _, names in HALF_ROWS for stem in names}
    if stems != wanted:
        raise SystemExit(f"{NETLIST}: the halves hold {sorted(stems)}, the layout's rows {sorted(wanted)}")
    halves = []
    for side in "12":
        rows = [[row_item(device) for name in names for device in devices
                 if device[1] == f"{name}{side}" and device[2] == kind] for kind, names in HALF_ROWS]
        halves.append(rows)
    shared = [device for device in devices if device[1] not in {f"{stem}{side}" for stem in stems for side in "12"}]
    rows = []
    for kind in "pn":
        row = [row_item(device) for device in shared if device[2] == kind]
        cut = math.ceil(len(row) / SHARED_ROWS)
        rows.append([row[k:k + cut] for k in range(0, len(row), cut)])
    shared_rows = [part for pair in zip(*rows) for part in pair]
    return ports, halves, shared_rows


# Columns

def gate_comb(device):
    """M1 that joins the top gate contacts of a fingered device to its bottom ones, round the
    end of its last strip. Magic contacts short fingers at alternate ends, and the strips'
    stubs leave no room for a stub of their own on a top contact."""
    rects = [polygon.bounding_box() for polygon in device.cell.polygons if (polygon.layer, polygon.datatype) == M1]
    tops = [r for r in rects if r != device.ring and r not in device.strips and r not in device.pads]
    if not tops:
        return []
    x0 = max((a[0] + b[0]) / 2 for a, b in device.strips) + 0.27
    x1 = x0 + 0.17
    top = (min(a[1] for a, _ in tops), max(b[1] for _, b in tops))
    bottom = (min(a[1] for a, _ in device.pads), max(b[1] for _, b in device.pads))
    if device.ring[0][1] - top[1] < 0.14 or x1 > device.ring[1][0]:
        raise SystemExit(f"{device.cell.name}: no room for the gate comb")
    return [(min(a[0] for a, _ in tops), top[0], x1, top[1]), (x0, bottom[0], x1, top[1]),
            (min(a[0] for a, _ in device.pads), bottom[0], x1, bottom[1])]


class Column:
    """Device rows placed by place_column, with the tracks of every zone."""

    def __init__(self, rows, devices):
        self.rows = rows
        self.placed, self.stubs, self.zones, self.right, self.bottom = place_column(rows, devices)
        self.tracks = {}
        for pin, zone in self.stubs:
            self.tracks.setdefault((zone, pin[4], pin[0]), []).append(pin[1])
        for zone, keys in enumerate(self.zones):
            if ("shield", "vss") in keys:
                self.tracks[(zone, "shield", "vss")] = [0.0, self.right]
        self.track_y = {key: self.zones[key[0]][key[1:]] for key in self.tracks}
        self.by_net = {}
        for key in self.tracks:
            self.by_net.setdefault(key[2], []).append(key)
        self.ends = {net: [self.track_y[key] for key in keys] for net, keys in self.by_net.items()}

    def trunked(self, outside):
        """Nets that leave the column, on trunks beside it. The others that span zones get short
        met4 verticals among their own pins, which keeps the delay lines' nodes light."""
        leaving = {net for net in self.by_net if net in outside}
        self.local = {}
        slots = {}
        for net in sorted(set(self.by_net) - leaving, key=lambda n: (min(self.ends[n]), n)):
            if len(self.by_net[net]) < 2:
                continue
            xs = sorted(x for key in self.by_net[net] for x in self.tracks[key])
            low, high = min(self.ends[net]), max(self.ends[net])
            wanted = round((xs[len(xs) // 2] - WIRE / 2) / TRACK)
            for step in range(2 * int(self.right / TRACK) + 2):
                slot = wanted + (step + 1) // 2 * (1 if step % 2 else -1)
                if not 0 <= slot * TRACK + WIRE / 2 <= self.right:
                    continue
                if all(high + 1.0 < start or low - 1.0 > end for start, end in slots.get(slot, [])):
                    slots.setdefault(slot, []).append((low, high))
                    self.local[net] = (slot * TRACK + WIRE / 2, low, high)
                    break
            else:
                leaving.add(net)
        return leaving

    def draw(self, cell, layout, devices, dx, dy, trunk_x, spans):
        """Devices, wells, stubs, tracks and trunks, shifted by (dx, dy); trunk_x and spans are
        already in the cell's frame."""
        for item, x0, y0 in self.placed:
            device = devices[item[:4]]
            cell.add(gdstk.Reference(device.cell, (x0 + dx, y0 + dy)))
            layout.use(device.cell)
            for a, b, c, d in gate_comb(device):
                box(cell, M1, a + x0 + dx, b + y0 + dy, c + x0 + dx, d + y0 + dy)
        for row in self.rows:
            wells = [(x0 + devices[item[:4]].well[0][0], y0 + devices[item[:4]].well[0][1],
                      x0 + devices[item[:4]].well[1][0], y0 + devices[item[:4]].well[1][1])
                     for item, x0, y0 in self.placed if item in row and devices[item[:4]].well]
            if wells:
                box(cell, NWELL, min(w[0] for w in wells) + dx, min(w[1] for w in wells) + dy,
                    max(w[2] for w in wells) + dx, max(w[3] for w in wells) + dy)
        for (net, x0, y0, _, direction), zone in self.stubs:
            ty = self.zones[zone][(direction, net)] + dy
            via1(cell, x0 + dx, y0 + dy)
            box(cell, M2, x0 + dx - STUB / 2, y0 + dy, x0 + dx + STUB / 2, ty)
            via2(cell, x0 + dx, ty)
        trunk_x = {**trunk_x, **{net: x + dx for net, (x, _, _) in self.local.items()}}
        spans = {**spans, **{net: (low + dy, high + dy) for net, (_, low, high) in self.local.items()}}
        for key, xs in self.tracks.items():
            net, y0 = key[2], self.track_y[key] + dy
            ends = [x + dx for x in xs] + ([trunk_x[net]] if net in trunk_x else [])
            # a track over its own local trunk alone is stretched to met3's least area
            x0, x1 = min(ends) - WIRE / 2, max(ends) + WIRE / 2
            if x1 - x0 < 0.7:
                x0, x1 = snap((x0 + x1) / 2 - 0.35), snap((x0 + x1) / 2 + 0.35)
            box(cell, M3, x0, y0 - WIRE / 2, x1, y0 + WIRE / 2)
            if net in trunk_x:
                via3(cell, trunk_x[net], y0)
        for net, (low, high) in spans.items():
            box(cell, M4, trunk_x[net] - WIRE / 2, low - 0.4, trunk_x[net] + WIRE / 2, high + 0.4)


class Mirror:
    """Adds shapes to a cell mirrored about the centre line x = 0."""

    def __init__(self, cell):
        self.cell = cell

    def add(self, *shapes):
        for shape in shapes:
            if isinstance(shape, gdstk.Reference):
                x, y = shape.origin
                self.cell.add(gdstk.Reference(shape.cell, (-x, y), rotation=math.pi, x_reflection=True))
            else:
                self.cell.add(shape.mirror((0, 0), (0, 1)))


# Whole cell

def build(folder):
    ports, halves, shared_rows = read_cell()
    specs = sorted({item[:4] for rows in halves + [shared_rows] for row in rows for item in row}, key=str)
    devices = generate(specs, folder)

    # Magic joins the gates of two fingers at one contact, so a device has fewer pads than fingers
    def pads(rows):
        return [[(*item[:5], item[5][:1] * len(devices[item[:4]].pads)) for item in row] for row in rows]

    sides = [Column(pads(rows), devices) for rows in halves]
    shared = Column(pads(shared_rows), devices)

    # nets that the shared rows hand to a half ride on bus lines above the halves
    bus = sorted(set(shared.by_net) & (set(sides[0].by_net) | set(sides[1].by_net)),
                 key=lambda net: (net not in ("vdd", "vss"), net))
    bus_y = {net: BUS_GAP + k * TRACK for k, net in enumerate(bus)}
    cross = sorted((set(sides[0].by_net) & set(sides[1].by_net)) - set(bus))

    # Cross-coupled nets jump the centre on met3, clear of every track of both halves. The two
    # jumpers overlap in x, so each gets a height of its own and the halves differ only there.
    taken = [y for side in sides for y in side.track_y.values()]
    jumper = {}
    for net in cross:
        ends = sides[0].ends[net] + sides[1].ends[net]
        jumper[net] = free_y(sum(ends) / len(ends), taken + list(jumper.values()))

    # A net's role is its first pin in the rows, the same in both halves while they mirror each
    # other; one packing of the roles' spans gives both halves the same trunks.
    roles, spans = [], {}
    for side in sides:
        order = list(dict.fromkeys(pin[0] for pin, _ in side.stubs))
        role = {net: order.index(net) for net in side.trunked(set(ports) | set(bus) | set(cross))}
        roles.append(role)
        for net, key in role.items():
            ys = side.ends[net] + ([bus_y[net]] if net in bus_y else []) + ([jumper[net]] if net in jumper else [])
            low, high = spans.get(key, (min(ys), max(ys)))
            spans[key] = (min(low, *ys), max(high, *ys))
    columns, count = pack(spans)
    channel = CENTRE + (count - 1) * TRACK + WIRE / 2 + 1.0

    cell = Layout(CELL)
    draw = cell.top
    half_x = {}
    for side, role, target in zip(sides, roles, (draw, Mirror(draw))):
        trunk_x = {net: -(CENTRE + columns[key] * TRACK) for net, key in role.items()}
        own = {net: spans[key] for net, key in role.items()}
        side.draw(target, cell, devices, -channel - side.right, 0.0, trunk_x, own)
        half_x[side is sides[1]] = trunk_x
    left, right = half_x[False], {net: -x for net, x in half_x[True].items()}

    # jumpers of the cross-coupled nets
    for net, y in jumper.items():
        box(draw, M3, left[net] - WIRE / 2, y - WIRE / 2, right[net] + WIRE / 2, y + WIRE / 2)
        via3(draw, left[net], y)
        via3(draw, right[net], y)

    # The shared rows sit above the bus, with their own trunks to their right and clear of the
    # centre channel, where the halves' trunks rise to the bus.
    bus_top = BUS_GAP + len(bus) * TRACK
    dy = bus_top + 1.0 - shared.bottom
    shared_nets = shared.trunked(set(ports) | set(bus))
    shared_spans = {}
    for net in shared_nets:
        ys = [y + dy for y in shared.ends[net]] + ([bus_y[net]] if net in bus_y else [])
        shared_spans[net] = (min(ys), max(ys))
    shared_columns, shared_count = pack(shared_spans)
    bundle = shared_count * TRACK + 1.0
    dx = max(-(shared.right + bundle) / 2, channel - shared.right - 1.0)
    shared_x = {net: dx + shared.right + 1.0 + k * TRACK + WIRE / 2 for net, k in shared_columns.items()}
    shared.draw(draw, cell, devices, dx, dy, shared_x, shared_spans)

    # bus lines
    for net, y in bus_y.items():
        xs = [x[net] for x in (left, right, shared_x) if net in x]
        box(draw, M3, min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)
        for x in xs:
            via3(draw, x, y)

    # port labels on the trunks
    for net in ports:
        for trunk_x, own in ((left, {n: spans[k] for n, k in roles[0].items()}),
                             (right, {n: spans[k] for n, k in roles[1].items()}), (shared_x, shared_spans)):
            if net in trunk_x:
                low, high = own[net]
                draw.add(gdstk.Label(net, (trunk_x[net], (low + high) / 2), layer=LABEL[M4][0],
                                     texttype=LABEL[M4][1]))
                break
        else:
            raise SystemExit(f"{NETLIST}: port {net} reaches no trunk of the layout")
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/phase_gen.gds")
    parser.add_argument("--plot", help="also draw a PNG of the layout here")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    cell = build(Path("build/layout_phase_gen").resolve())
    cell.library.write_gds(str(out))
    if args.plot:
        from biquad import plot
        plot(cell.top, args.plot)
    (x0, y0), (x1, y1) = cell.top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
