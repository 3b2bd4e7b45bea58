"""Layout of the bias reference (bias_ref) from its netlist: one column of device rows and its trunks."""

import argparse
from pathlib import Path

import gdstk

from common import (LABEL, M1, M2, M3, M4, NWELL, STUB, TRACK, WIRE, KINDS, Layout, ResistorBank, box, fingers_of,
                    generate, generate_resistors, pack, place_column, segment, shared_rows, subckt, transistor,
                    via1, via2, via3)

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias_ref"]
RESISTOR = "sky130_fd_pr__res_high_po"

# Rows of the column, top to bottom, by instance name. A shared-source group is interdigitated
# common-centroid on one source, with dummies at its ends. A centroid pair splits its second
# device in two around the first, each side a device of its own with dummies outside, since the
# two have no node in common. A chain is transistors in series on one diffusion.
ROWS = [
    [("shared source", "xmirror_a", "xmirror_b", "xfeed_cn")],
    [("single", "xdiode_cp"), ("single", "xdiode_bp")],
    [("single", "xstart_cut"), ("single", "xpd_inv_p"), ("single", "xoff_pgate"), ("single", "xoff_bp"),
     ("single", "xoff_cp")],
    [("chain", "xstart_up1", "xstart_up2")],
    [("chain", "xstart_up3", "xstart_up4")],
    [("single", "xstart_sense"), ("single", "xstart_kick"), ("single", "xstart_off"), ("single", "xpd_inv_n"),
     ("single", "xoff_bn"), ("single", "xoff_cn")],
    [("single", "xsink_cp"), ("single", "xdiode_cn"), ("single", "xsink_bp")],
    [("centroid", "xcore_a", "xcore_b")],
    [("resistors", "xrdrop_cp", "xrdrop_cn", "xrcore")],
]


# Netlist

def read_cell(name):
    """Ports, transistors {name: (kind, (d, g, s, b), w, l, nf)} and resistors {name: ((a, b, body), w, l)}."""
    path = ROOT / "spice" / f"{name}.spice"
    ports, _, body = subckt(path, name)
    transistors, resistors = {}, {}
    for line in body:
        fields = line.split()
        instance = fields[0].lower()
        if len(fields) > 5 and fields[5] in KINDS:
            if not any(f.startswith("nf=") for f in fields):
                fields = fields + ["nf=1"]
            transistors[instance] = transistor(instance, fields, {})
        elif len(fields) > 4 and fields[4] == RESISTOR:
            values = dict(f.split("=", 1) for f in fields[5:] if "=" in f)
            resistors[instance] = (tuple(fields[1:4]), float(values["w"]), float(values["l"]))
        else:
            raise SystemExit(f"{path}: {fields[0]} is neither a kit transistor nor a {RESISTOR}")
    return path, ports, transistors, resistors


def rows_of(path, transistors, resistors):
    """Device rows as place_column takes them, (kind, w per finger, l, fingers, strips, gates), and
    the resistors of each bank of them: {bank key: names}."""
    placed = [name for row in ROWS for _, *names in row for name in names]
    missing = sorted((set(transistors) | set(resistors)) - set(placed))
    unknown = sorted(set(placed) - set(transistors) - set(resistors))
    if missing or unknown:
        raise SystemExit(f"{path} and the rows of the layout disagree: not drawn {missing}, not in the netlist {unknown}")

    def terminals(name):
        kind, (d, g, s, b), w, l, nf = transistors[name]
        ring = "vdd" if kind.startswith("p") else "vss"
        if b != ring:
            raise SystemExit(f"{path}: {name} has its body on {b}, the layout puts it on {ring}")
        width, nf = fingers_of(name, w, nf)
        return kind, d, g, s, width, l, nf

    def alike(names):
        sizes = {(transistors[n][0], *transistors[n][2:]) for n in names}
        if len(sizes) > 1:
            raise SystemExit(f"{path}: {', '.join(names)} are matched in the layout but differ in model, w, l or nf")

    rows, banks = [], {}
    for row in ROWS:
        items = []
        for style, *names in row:
            if style == "single":
                kind, d, g, s, width, l, nf = terminals(names[0])
                items.append((kind, width, l, nf, *segment(s, d, g, nf)))
            elif style == "shared source":
                alike(names)
                found = [terminals(name) for name in names]
                kind, _, _, source, width, l, nf = found[0]
                if any(f[3] != source for f in found) or nf % 4:
                    raise SystemExit(f"{path}: {', '.join(names)} share fingers on one source in the layout, "
                                     f"so they need one source and nf a multiple of 4")
                letters = "ABCDEFGH"[:len(names)]
                pattern = (letters + letters[::-1]) * (nf // 4)
                members = {letter: (f[1], f[2]) for letter, f in zip(letters, found)}
                items.append((kind, width, l, 2 * len(pattern) + 2, *shared_rows(source, members, pattern)))
            elif style == "centroid":
                (kind, da, ga, sa, width, l, nf_a), (kind_b, db, gb, sb, width_b, l_b, nf_b) = map(terminals, names)
                if (kind, width, l) != (kind_b, width_b, l_b) or nf_b % 2:
                    raise SystemExit(f"{path}: {names[0]} and {names[1]} are drawn in common-centroid units, so they "
                                     f"need one model, w/nf and l, and {names[1]} an even nf")
                ring = "vdd" if kind.startswith("p") else "vss"
                dummy = (kind, width, l, 1, [ring, ring], [ring])
                side = (kind, width, l, nf_b // 2, *segment(sb, db, gb, nf_b // 2))
                items += [dummy, side, (kind, width, l, nf_a, *segment(sa, da, ga, nf_a)), side, dummy]
            elif style == "chain":
                alike(names)
                found = [terminals(name) for name in names]
                kind, _, _, _, width, l, nf = found[0]
                if nf != 1 or any(a[1] != b[3] for a, b in zip(found, found[1:])):
                    raise SystemExit(f"{path}: {', '.join(names)} are drawn in series on one diffusion, so each "
                                     f"needs nf = 1 and its drain on the next one's source")
                strips = [found[0][3]] + [f[1] for f in found]
                items.append((kind, width, l, len(names), strips, [f[2] for f in found]))
            else:
                strips = []
                for name in names:
                    (a, b, body), w, l = resistors[name]
                    if body != "vss":
                        raise SystemExit(f"{path}: {name} has its body on {body}, the layout puts it on vss")
                    strips += [a, b]
                items.append(("res", 0.0, 0.0, len(banks), strips, []))
                banks[items[-1][:4]] = names
        rows.append(items)
    return rows, banks


# Whole cell

def build(name, folder):
    path, ports, transistors, resistors = read_cell(name)
    rows, banks = rows_of(path, transistors, resistors)
    specs = sorted({item[:4] for row in rows for item in row if item[0] != "res"}, key=str)
    devices = generate(specs, folder)
    sizes = sorted({resistors[n][1:] for names in banks.values() for n in names})
    kit = generate_resistors(sizes, folder / "resistors")
    for key, names in banks.items():
        devices[key] = ResistorBank(f"{name}_resistors{key[3]}", [kit[resistors[n][1:]] for n in names])
    placed, stubs, zones, column_right, _ = place_column(rows, devices)

    # tracks of every zone, and trunks for the nets that leave one zone. A net with one pin only
    # joins fingers on their shared diffusion and gets no wire, to avoid met3 under its area rule.
    pins = [pin[0] for pin, _ in stubs]
    stubs = [(pin, zone) for pin, zone in stubs if pins.count(pin[0]) > 1 or pin[0] in ports]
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
    spans = {net: (min(track_y[k] for k in keys), max(track_y[k] for k in keys))
             for net, keys in by_net.items() if len(keys) > 1 or net in ports}
    columns, _ = pack(spans)
    trunk_x = {net: column_right + 1.0 + k * TRACK + WIRE / 2 for net, k in columns.items()}

    cell = Layout(name)
    draw = cell.top

    # devices, wells and stubs
    for item, x0, y0 in placed:
        device = devices[item[:4]]
        draw.add(gdstk.Reference(device.cell, (x0, y0)))
        cell.use(device.cell)
        for resistor in getattr(device, "resistors", []):
            cell.use(resistor)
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

    # tracks and trunks
    for key, xs in tracks.items():
        net, y0 = key[2], track_y[key]
        ends = xs + ([trunk_x[net]] if net in trunk_x else [])
        box(draw, M3, min(ends) - WIRE / 2, y0 - WIRE / 2, max(ends) + WIRE / 2, y0 + WIRE / 2)
        if net in trunk_x:
            via3(draw, trunk_x[net], y0)
    for net, (low, high) in spans.items():
        box(draw, M4, trunk_x[net] - WIRE / 2, low - 0.4, trunk_x[net] + WIRE / 2, high + 0.4)

    # port labels on the trunks; a port that no device uses gets a labelled stub of its own
    for net in ports:
        if net in trunk_x:
            low, high = spans[net]
            draw.add(gdstk.Label(net, (trunk_x[net], (low + high) / 2), layer=LABEL[M4][0], texttype=LABEL[M4][1]))
        else:
            k = [p for p in ports if p not in trunk_x].index(net)
            box(draw, M4, -3.0 - k * TRACK - WIRE / 2, -4.0, -3.0 - k * TRACK + WIRE / 2, -1.0)
            draw.add(gdstk.Label(net, (-3.0 - k * TRACK, -2.5), layer=LABEL[M4][0], texttype=LABEL[M4][1]))
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=CELLS)
    parser.add_argument("--out", help="GDS file to write (default build/gds/CELL.gds)")
    parser.add_argument("--plot", help="also draw a PNG of the layout here")
    args = parser.parse_args()
    out = Path(args.out or f"build/gds/{args.cell}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    cell = build(args.cell, Path("build/layout", args.cell).resolve())
    cell.library.write_gds(str(out))
    if args.plot:
        from biquad import plot
        plot(cell.top, args.plot)
    (x0, y0), (x1, y1) = cell.top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
