"""Layout of the summing sample-and-hold (sum_sh): one OTA, its switches and one unit-capacitor array."""

import argparse
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from common import (  # noqa: E402
    CAPM, LABEL, LINE2, LINE3, M2, M3, M4, MODELS, NWELL, PLATE_CLEAR, STUB, TRACK, UNIT_PITCH, UNIT_VIAS,
    WIDE, WIRE, Layout, array_size, box, free_y, generate, ota_rows, pack, place_column, segment, snap,
    square, top_contact, unit_cell, via1, via2, via3,
)
from haclin import netlist  # noqa: E402

CELL = "sum_sh"
NETLIST = ROOT / "spice" / "sum_sh.spice"
OTA_NETLIST = ROOT / "spice" / "ota.spice"
SWITCHES = ROOT / "spice" / "switches.spice"


# Netlists

def subckt_lines(path, name):
    """Ports and body lines of one subcircuit, continuations joined."""
    body, ports, inside = [], None, False
    for _, line in netlist.logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif words[0].lower() == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise SystemExit(f"{path}: no subcircuit {name}")


def parameters(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def number(text):
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"cannot read {text!r} as a size") from None


def switch_lengths():
    """Channel length of each switch subcircuit's devices: {(cell, model): l}."""
    lengths = {}
    for cell in ("sw_n", "sw_tg"):
        for line in subckt_lines(SWITCHES, cell)[1]:
            words = line.split()
            if words[0][0] in "xX":
                model = [w for w in words if "=" not in w][-1]
                lengths[cell, model] = number(parameters(words)["l"])
    return lengths


def read_cell(path=NETLIST):
    """Ports, switch instances and capacitor plates of sum_sh from its netlist."""
    ports, body = subckt_lines(path, CELL)
    units = netlist.read_units(path, netlist.SUM_CAPS)
    switches, plates = [], {}
    for line in body:
        words = line.split()
        if words[0][0] not in "xX":
            raise SystemExit(f"{path}: {words[0]} is no subcircuit instance; a drawn cell has no ideal elements")
        nodes = [w for w in words[1:] if "=" not in w]
        cell = nodes.pop().lower()
        if cell in ("sw_n", "sw_tg"):
            switches.append((words[0], cell, nodes, parameters(words)))
        elif re.fullmatch(r"cu\d+", cell):
            cap = netlist.INSTANCE.match(words[0])["cap"].lower()
            if plates.setdefault(cap, tuple(nodes[:2])) != tuple(nodes[:2]):
                raise SystemExit(f"{path}: {words[0]} has plates {nodes[:2]}, its other units {plates[cap]}")
        elif cell != "ota":
            raise SystemExit(f"{path}: {words[0]} is a {cell}, which this layout does not draw")
    otas = [w.split() for w in body if w.split()[-1].lower() == "ota"]
    if not otas or any(words[1:] != ["vcm", "vg", "out", *ports[-6:], "ota"] for words in otas):
        raise SystemExit(f"{path}: the layout draws OTAs in parallel, each on vcm vg out vbn vbp vcn vcp vdd vss")
    return ports, switches, units, plates, len(otas)


def switch_items(switches, tops):
    """Device rows of the switches, their fingers and sizes from the netlist: the vg side next to
    the OTA, the top plates' switches to vcm, the bottom plates' switches to vcm, then the nmos and
    pmos halves of the transmission gates.

    The top-plate and bottom-plate switches to vcm get rows of their own, because one capacitor's
    top-plate track beside another's bottom-plate track would add to that capacitor's weight in phi2.
    """
    lengths = switch_lengths()
    vg_side, top_side, bottom_side, tg_n, tg_p = [], [], [], [], []
    for name, cell, nodes, params in switches:
        fingers = int(number(params.get("nf", "1")))
        if cell == "sw_n":
            a, b, gate, _ = nodes
            w = number(params["w"])
            item = ("nl", snap(w / fingers), lengths[cell, MODELS["nl"]], fingers, *segment(a, b, gate, fingers))
            if "vg" in (a, b):
                vg_side.append(item)
            else:
                (top_side if {a, b} & tops else bottom_side).append(item)
        else:
            a, b, gate, gate_b, _, _ = nodes
            wn, wp = number(params["wn"]), number(params["wp"])
            tg_n.append(("nl", snap(wn / fingers), lengths[cell, MODELS["nl"]], fingers, *segment(a, b, gate, fingers)))
            tg_p.append(("pl", snap(wp / fingers), lengths[cell, MODELS["pl"]], fingers, *segment(a, b, gate_b, fingers)))
    return [vg_side, top_side, bottom_side, tg_n, tg_p]


def ota_items(path=OTA_NETLIST, count=1):
    """The OTA rows as the sections draw them, with every finger's w, l and count from ota.spice.
    OTAs in parallel sit side by side, so that their input pairs share one row next to the vg
    switches; each keeps its own inner nets."""
    copies = [ota_rows(f"_{k + 1}" if count > 1 else "", "vg", "out", netlist=path) for k in range(count)]
    return [[item for copy in row for item in copy] for row in zip(*copies)]


# Capacitor array

def assign_rows(units, size):
    """Common-centroid map of the units on a size x size grid, {(column, row): capacitor}.

    Every unit has its mirror image through the centre, and the units are dealt out row by row,
    so that each row holds few capacitors and each channel few lines. Odd counts take the
    centre and triples across the middle three rows.
    """
    half = size // 2
    taken, need = {}, dict(units)

    def take(cells, name):
        for cell in cells:
            if cell in taken or max(abs(cell[0]), abs(cell[1])) > half:
                raise SystemExit(f"{size} x {size} array: no room for {name} at {cell}")
            taken[cell] = name
        need[name] -= len(cells)

    odd = [c for c in sorted(need, key=lambda c: -need[c]) if need[c] % 2]
    triples = [[(0, 0)]]
    for k in range(1, half + 1):
        triples += [[(2 * k, 0), (-k, 1), (-k, -1)], [(-2 * k, 0), (k, 1), (k, -1)]]
    if len(odd) > len(triples):
        raise SystemExit(f"{len(odd)} capacitors of odd count is more than the array's middle rows take")
    for name, cells in zip(odd, triples):
        take(cells, name)

    # rows outwards from the middle; each row's pairs from its centre outwards
    pairs = []
    for y in range(0, half + 1):
        xs = sorted(range(-half, half + 1), key=lambda x: (abs(x), x))
        for x in xs:
            if y == 0 and x <= 0:
                continue
            pair = ((x, y), (-x, -y))
            if not any(p in taken for p in pair):
                pairs.append(pair)

    # the feedback capacitor nearest the middle, then the damping one, since its top plate's
    # wiring adds to it, then those already there, then the rest
    order = [c for c in ("cf", "cd") if c in need] + [c for c in odd if c not in ("cf", "cd")] \
        + [c for c in need if c not in odd and c not in ("cf", "cd")]
    queue = [name for name in order for _ in range(need[name] // 2)]
    if len(queue) > len(pairs):
        raise SystemExit(f"{size} x {size} array is too small")
    for name, pair in zip(queue, pairs):
        take(list(pair), name)
    assert all(v == 0 for v in need.values()), need
    return taken


def shielded(nets, order, outer=False):
    """Lines of one channel zone, a vss line between every two signal lines, and at both edges
    too where outer is set."""
    lines = []
    for net in sorted(nets - {"vss"}, key=order.index):
        lines += ["vss", net] if lines or outer else [net]
    if outer and lines:
        return lines + ["vss"]
    return lines if "vss" in lines or "vss" not in nets else lines + ["vss"]


def plan_array(grid, size, plates, order, plate, capm):
    """Units and channel lines of the array, x from 0 at its left edge and y from 0 at its foot.

    The channels are those of the sections' arrays: even rows send their top plates up and their
    bottom plates down, odd rows the other way, and a channel carries only the nets of its two rows.
    """
    count = size + 2
    half = count // 2
    nets = {}
    for column in range(count):
        for row in range(count):
            name = grid.get((column - half, row - half))
            nets[column, row] = plates[name] if name else ("vss", "vss")
    (px0, py0), (px1, py1) = plate
    (cx0, cy0), (cx1, cy1) = capm
    top_x = (cx0 + cx1) / 2 - px0
    tab_x = px1 - 0.8 - px0
    units_at, lines, stubs = [], [], []
    line_y, zone = {}, {}
    rows = range(count)

    def top_channel(row):
        return row + 1 if row % 2 == 0 else row

    def bottom_channel(row):
        return row if row % 2 == 0 else row + 1

    y = 0.0
    for channel in range(count + 1):
        side = "bottom" if channel % 2 == 0 else "top"
        plate_side = 0 if side == "top" else 1
        owner = top_channel if side == "top" else bottom_channel
        zone[channel] = shielded({nets[c, r][plate_side] for c in range(count) for r in rows if owner(r) == channel},
                                 order, outer=side == "top")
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
            top_net, bottom_net = nets[c, row]
            units_at.append(((c * UNIT_PITCH - px0, y - py0), grid.get((c - half, row - half))))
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
    return units_at, lines, stubs, count * UNIT_PITCH, y


def array_map(grid, size, letters):
    half = size // 2 + 1
    rows = []
    for y in range(half, -half - 1, -1):
        rows.append(" ".join(letters.get(grid.get((x, y)), ".") for x in range(-half, half + 1)))
    return "\n".join(rows)


# Whole cell

def build(folder, path=NETLIST):
    ports, switches, units, plates, otas = read_cell(path)
    tops = [plates[c][0] for c in sorted(plates, key=lambda c: (c != "cf", c != "cd", c))]
    bottoms = [plates[c][1] for c in sorted(plates, key=lambda c: (c != "cf", c != "cd", c))]
    order = list(dict.fromkeys(tops + bottoms))

    # the OTA, then its vg-side switches next to its input pair, then the rest
    rows = ota_items(count=otas) + [row for row in switch_items(switches, set(tops)) if row]
    specs = sorted({item[:4] for row in rows for item in row}, key=str)
    devices = generate(specs, folder)
    placed, stubs, zones, column_right, column_bottom = place_column(rows, devices)

    unit, plate, capm = unit_cell()
    size = array_size(units)
    grid = assign_rows(units, size)
    units_at, lines, array_stubs, _, array_height = plan_array(grid, size, plates, order, plate, capm)

    # column tracks
    tracks = {}
    for pin, zone in stubs:
        tracks.setdefault((zone, pin[4], pin[0]), []).append(pin[1])
    for zone, keys in enumerate(zones):
        if ("shield", "vss") in keys:
            tracks[(zone, "shield", "vss")] = [0.0, column_right]
    track_y = {key: zones[key[0]][key[1:]] for key in tracks}
    by_net = {}
    for key in tracks:
        by_net.setdefault(key[2], []).append(key)

    # The array sits level with the vg track, so that vg reaches Cf in one short jumper.
    vg_y = track_y[by_net["vg"][0]]
    vg_lines = [y for net, y, _, _ in lines if net == "vg"]
    array_y = snap(vg_y - sum(vg_lines) / len(vg_lines))
    array_y = min(max(array_y, column_bottom - array_height + 10.0), -10.0)
    lines = [(net, y + array_y, layer, x_max) for net, y, layer, x_max in lines]
    array_nets = {net for net, *_ in lines}
    trunked = {net for net, keys in by_net.items() if len(keys) > 1 or net in array_nets or net in ports}

    # jumpers between the column's trunks and the array's, clear of every track and line, and
    # 2.4 um apart, since they run side by side for tens of um
    taken = [track_y[key] for key in tracks] + [y for _, y, _, _ in lines]
    jumper = {}
    for net in sorted(array_nets & set(by_net), key=lambda n: (n != "vg", n)):
        wanted = sum(track_y[key] for key in by_net[net]) / len(by_net[net])
        wanted = min(max(wanted, array_y + 1.0), array_y + array_height - 1.0)
        jumper[net] = free_y(wanted, taken + [y + offset for y in jumper.values() for offset in (-1.6, 0, 1.6)])

    spans = {}
    for net in sorted(trunked & set(by_net)):
        ys = [track_y[key] for key in by_net[net]] + ([jumper[net]] if net in jumper else [])
        spans[net] = (min(ys), max(ys))
    # column bundle: clocks next to the devices, then the array's bottom-plate nets, the supplies,
    # bias and inputs, and the top-plate nets next to the array, away from the bottom plates
    groups = [{n for n in spans if n.startswith("phi")},
              {n for n in spans if n in array_nets and n not in tops},
              {n for n in spans if n not in array_nets and not n.startswith("phi")},
              {n for n in spans if n in tops}]
    trunk_x, x = {}, column_right + 1.0
    for group, pitch in zip(groups, (TRACK, WIDE, TRACK, WIDE)):
        columns, width = pack({n: spans[n] for n in sorted(group)})
        for net, k in columns.items():
            trunk_x[net] = x + k * pitch + WIRE / 2
        x += width * pitch + 1.0
    array_spans = {}
    for net in sorted(array_nets):
        ys = [y for n, y, _, _ in lines if n == net] + ([jumper[net]] if net in jumper else [])
        array_spans[net] = (min(ys), max(ys))

    # bottom-plate trunks on the left, then vss, then the top-plate trunks next to the array
    trunk_order = [n for n in order if n in array_nets and n not in tops] + ["vss"] \
        + [n for n in order if n in array_nets and n in tops]
    array_trunk_x = {}
    x += 1.0
    for k, net in enumerate(trunk_order):
        array_trunk_x[net] = x + k * WIDE + WIRE / 2
    array_x = x + len(trunk_order) * WIDE + 2.0

    cell = Layout(CELL)
    draw = cell.top

    # devices, wells and stubs
    for item, x0, y0 in placed:
        draw.add(gdstk.Reference(devices[item[:4]].cell, (x0, y0)))
        cell.use(devices[item[:4]].cell)
    for row in rows:
        wells = [(x0 + devices[item[:4]].well[0][0], y0 + devices[item[:4]].well[0][1],
                  x0 + devices[item[:4]].well[1][0], y0 + devices[item[:4]].well[1][1])
                 for item, x0, y0 in placed if item in row and devices[item[:4]].well]
        if wells:
            box(draw, NWELL, min(w[0] for w in wells), min(w[1] for w in wells),
                max(w[2] for w in wells), max(w[3] for w in wells))
    for (net, x0, y0, layer, direction), zone in stubs:
        ty = zones[zone][(direction, net)]
        via1(draw, x0, y0)
        box(draw, M2, x0 - STUB / 2, y0, x0 + STUB / 2, ty)
        via2(draw, x0, ty)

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

    # port labels on the trunks
    for net in ports:
        if net in trunk_x:
            low, high = spans[net]
            draw.add(gdstk.Label(net, (trunk_x[net], (low + high) / 2), layer=LABEL[M4][0], texttype=LABEL[M4][1]))
        elif net in by_net:
            key = by_net[net][0]
            draw.add(gdstk.Label(net, (min(tracks[key]), track_y[key]), layer=LABEL[M3][0], texttype=LABEL[M3][1]))
        else:
            # a port that no device here uses still gets a drawn, labelled stub
            k = [p for p in ports if p not in by_net].index(net)
            box(draw, M4, -3.0 - k * TRACK - WIRE / 2, -4.0, -3.0 - k * TRACK + WIRE / 2, -1.0)
            draw.add(gdstk.Label(net, (-3.0 - k * TRACK, -2.5), layer=LABEL[M4][0], texttype=LABEL[M4][1]))
    return cell, grid, size


LETTERS = {"cf": "F", "cd": "D", "cs_6k67": "a", "cs_7k50": "b", "cs_9k17": "c", "cs_10k83": "d",
           "cs_12k50": "e", "cs_13k33": "f"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/sum_sh.gds")
    parser.add_argument("--map", action="store_true", help="print the array's assignment of units")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    cell, grid, size = build(Path("build/layout_sum_sh").resolve())
    cell.library.write_gds(str(out))
    if args.map:
        print(array_map(grid, size, LETTERS))
    (x0, y0), (x1, y1) = cell.top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
