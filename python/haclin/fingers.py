"""Magic's flat extracted netlist with each device's parallel fingers merged into one device."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
RESISTOR = re.compile(r"sky130_fd_pr__res_(high|xhigh)_po\w*$")
FINGER_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


# SPICE scale suffixes; Magic writes a long perimeter as, for example, ps=1.14114k
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def to_float(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value = float(match[1])
    return value * SCALE[match[2].lower()] if match[2] else value


def parse_device(tokens, where):
    """Name, nets, model and parameters of an X line."""
    split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if split < 4:
        raise NetlistError(f"{where}: a device needs a name, two nets and a model")
    params = {}
    for token in tokens[split:]:
        key, _, text = token.partition("=")
        if not key or key in params:
            raise NetlistError(f"{where}: bad or repeated parameter '{token}'")
        params[key] = to_float(text, where)
    return tokens[0], tokens[1:split - 1], tokens[split - 1], params


def parse_finger(name, nets, model, params, where):
    """A transistor finger from the parts of its X line."""
    if len(nets) != 4:
        raise NetlistError(f"{where}: transistor {name} has {len(nets)} nets, not 4")
    if sorted(params) != sorted(FINGER_PARAMETERS):
        raise NetlistError(f"{where}: transistor {name} has parameters {' '.join(sorted(params))}, "
                           f"not {' '.join(sorted(FINGER_PARAMETERS))}")
    drain, gate, source, bulk = nets
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, **params}


def merge(fingers):
    """One device for each set of fingers with the same model, l, gate, bulk and drain-source pair.

    The merged device keeps its first finger's name and orientation. A finger that lies the
    other way round adds its source diffusion to the merged drain, and its drain to the source.
    """
    merged = {}
    for finger in fingers:
        key = (finger["model"], finger["l"], finger["gate"], finger["bulk"],
               frozenset((finger["drain"], finger["source"])))
        if key not in merged:
            merged[key] = dict(finger, nf=0, w=0.0, ad=0.0, pd=0.0, ps=0.0, **{"as": 0.0})
        device = merged[key]
        same = finger["drain"] == device["drain"]
        device["nf"] += 1
        device["w"] += finger["w"]
        device["ad"] += finger["ad"] if same else finger["as"]
        device["pd"] += finger["pd"] if same else finger["ps"]
        device["as"] += finger["as"] if same else finger["ad"]
        device["ps"] += finger["ps"] if same else finger["pd"]
    return list(merged.values())


def shorted(finger):
    return len({finger["drain"], finger["gate"], finger["source"], finger["bulk"]}) == 1


def mos_line(device):
    def text(key):
        return f"{key}={device[key]:.10g}"

    nets = " ".join(device[net] for net in ("drain", "gate", "source", "bulk"))
    sizes = " ".join(text(key) for key in ("w", "l", "nf", "ad", "as", "pd", "ps"))
    return f"{device['name']} {nets} {device['model']} {sizes}"


def logical_lines(text):
    """(line number, text) pairs with continuations joined and blank lines left out."""
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {line_number}: continuation with no line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((line_number, stripped))
    return lines


def merge_netlist(text):
    """The merged netlist, the transistor counts in and out, and the shorted dummies dropped."""
    header, subckt, ends = [], None, None
    fingers, kept = [], []
    transistors = dropped = 0

    for line_number, line in logical_lines(text):
        where = f"line {line_number}"
        tokens = line.split()
        head = tokens[0].lower()

        if head.startswith("*"):
            if subckt is None:
                header.append(line)
        elif ends is not None:
            raise NetlistError(f"{where}: '{tokens[0]}' after .ends")
        elif head == ".subckt":
            if subckt is not None or len(tokens) < 3:
                raise NetlistError(f"{where}: a second or empty .subckt")
            subckt = line
        elif subckt is None:
            raise NetlistError(f"{where}: '{tokens[0]}' before .subckt")
        elif head == ".ends":
            ends = line
        elif head.startswith("x"):
            name, nets, model, params = parse_device(tokens, where)
            if MOS.match(model):
                finger = parse_finger(name, nets, model, params, where)
                transistors += 1
                # Every junction and the channel of a shorted dummy sit at zero volts, so it
                # carries no current and no charge, and only costs device evaluations.
                if shorted(finger):
                    dropped += 1
                else:
                    fingers.append(finger)
            elif MIM.match(model) and len(nets) == 2 and sorted(params) == ["l", "w"]:
                kept.append(line)
            elif RESISTOR.match(model) and len(nets) == 3 and set(params) <= {"l", "w", "m"}:
                kept.append(line)
            else:
                raise NetlistError(f"{where}: {name} is neither a transistor, a MIM capacitor nor a poly resistor ({model})")
        elif head.startswith("c"):
            if len(tokens) != 4 or any("=" in token for token in tokens):
                raise NetlistError(f"{where}: a capacitor needs a name, two nets and a value")
            to_float(tokens[3], where)
            kept.append(line)
        else:
            raise NetlistError(f"{where}: '{tokens[0]}' is not a transistor, capacitor or subcircuit line")

    if subckt is None or ends is None:
        raise NetlistError("no complete .subckt ... .ends")
    devices = merge(fingers)
    lines = header + [subckt] + [mos_line(device) for device in devices] + kept + [ends]
    return "\n".join(lines) + "\n", transistors, len(devices), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("merged", type=Path, help="netlist to write")
    args = parser.parse_args(argv)

    try:
        text, transistors, devices, dropped = merge_netlist(args.extracted.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"fingers: {args.extracted}: {error}")

    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(f"* written by haclin.fingers from {args.extracted}\n" + text)
    print(f"{args.merged}: {transistors} transistors merged into {devices}, "
          f"{dropped} shorted dummies dropped")


if __name__ == "__main__":
    main()
