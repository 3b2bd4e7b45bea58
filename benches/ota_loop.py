#!/usr/bin/env python3
"""OTA loop gain in the real section and sum_sh netlists, every OTA in both static phases."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, measure  # noqa: E402

# ota and bias_ref come from signoff's netlist where they are listed cells, else from their files
PROJECT_BLOCKS = ["ota", "bias_ref", "switches", "cap_units", "biquad_core"] \
    + [f"biquad_{name}" for name in lerner.NAMES] + ["sum_sh"]
PHASES = ("phi1", "phi2")
PHASE_LINES = ("phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db")

# Each OTA's virtual ground and the DC path that holds its operating point. The integrators
# have only capacitive feedback, so a 1 GH inductor from each output to its virtual ground
# closes the loop at DC and is open by 1 Hz.
SECTION_LOOPS = {"ota1": "vg1", "ota2": "vg2"}
SECTION_DC = (("out", "vg1"), ("v2", "vg2"))
SUM_DC = (("out", "vg"),)
INDUCTOR = 1e9
LOW_FREQUENCY = 0.01
UNWRAP_FROM = 1e3

MOS = re.compile(r"sky130_fd_pr__[np]fet", re.IGNORECASE)


class NetlistError(ValueError):
    pass


# Netlist text

def logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line.strip())
    return lines


def subckts(text):
    """Subcircuit name to (ports, body lines); a later copy never replaces the first, as in ngspice."""
    blocks = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} in {current[0]}")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word]
            params = [word for word in words[2:] if "=" in word]
            current = (words[1].lower(), ports, params, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            name, ports, params, body = current
            blocks.setdefault(name, (ports, params, body))
            current = None
        elif current is not None:
            current[3].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return blocks


def instance(line):
    """Name, nodes and cell of an X line, or None for any other element."""
    if line[0] not in "xX":
        return None
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise NetlistError(f"instance with no nodes: {line!r}")
    return words[0], words[1:-1], words[-1].lower()


def gate_instances(body, net):
    """Indices of the lines whose transistor gate or OTA input inn is on net."""
    found = []
    for index, line in enumerate(body):
        parsed = instance(line)
        if parsed is None:
            if line[0] in "mM" and len(line.split()) > 3 and line.split()[2] == net:
                found.append(index)
            continue
        _, nodes, cell = parsed
        if (MOS.match(cell) or cell == "ota") and len(nodes) >= 2 and nodes[1] == net:
            found.append(index)
    return found


def replace_node(line, position, new):
    words = line.split()
    words[position + 1] = new
    return " ".join(words)


def rename_cell(line, old, new):
    words = line.split()
    for k in range(len(words) - 1, 0, -1):
        if "=" not in words[k]:
            if words[k].lower() == old:
                words[k] = new
            break
    return " ".join(words)


def write_subckt(name, ports, params, body):
    return "\n".join([f".subckt {name} {' '.join(ports + params)}", *body, f".ends {name}"])


def broken_copy(blocks, top, net, tag, injection, extra):
    """Copies of top and of the block below it that holds the input gate on net, with the break.

    The gate is moved onto its own node, and a source from that node to net carries the
    injection: a voltage for injection "v" and a current into the gate for "i". Returns the
    subcircuit texts, the name of the new top, the instance path from top to the break and the
    gate's node there.
    """
    if top not in blocks:
        raise NetlistError(f"no subcircuit {top}")
    ports, params, body = blocks[top]
    gates = gate_instances(body, net)
    new_top = f"{top}__{tag}"
    if gates:
        gate = f"{net}_gate"
        body = [replace_node(line, 1, gate) if k in gates else line for k, line in enumerate(body)]
        body = body + injection_lines(gate, net, injection) + extra
        return [write_subckt(new_top, ports, params, body)], new_top, [], gate

    # the gate sits deeper: follow the net into the one child whose port leads to it
    for k, line in enumerate(body):
        parsed = instance(line)
        if parsed is None or net not in parsed[1] or parsed[2] not in blocks:
            continue
        child_ports = blocks[parsed[2]][0]
        for position, node in enumerate(parsed[1]):
            if node != net or position >= len(child_ports):
                continue
            try:
                texts, new_child, path, gate = broken_copy(blocks, parsed[2], child_ports[position], tag, injection, [])
            except NetlistError:
                continue
            new_body = list(body)
            new_body[k] = rename_cell(line, parsed[2], new_child)
            new_body += extra
            return texts + [write_subckt(new_top, ports, params, new_body)], new_top, [parsed[0].lower()] + path, gate
    raise NetlistError(f"no transistor gate or OTA input on {net} in {top}")


def injection_lines(gate, net, injection):
    voltage, current = (1, 0) if injection == "v" else (0, 1)
    return [f"Vbreak {gate} {net} dc 0 ac {voltage}", f"Ibreak 0 {gate} dc 0 ac {current}"]


def dc_lines(pairs):
    return [f"Ldc_{out}_{ground} {out} {ground} {INDUCTOR:g}" for out, ground in pairs]


def dc_copy(blocks, top, pairs, tag="dc"):
    if top not in blocks:
        raise NetlistError(f"no subcircuit {top}")
    ports, params, body = blocks[top]
    name = f"{top}__{tag}"
    return write_subckt(name, ports, params, body + dc_lines(pairs)), name


# Loop gain

def loop_gain(voltage_x, voltage_y, current_break):
    """Middlebrook's double injection, as Tian and Hurst put it.

    voltage_x and voltage_y are the network and gate sides of the break under voltage
    injection, and current_break is the current from the gate side into the network side
    under a unit current into the gate.
    """
    voltage_x, voltage_y, current_break = (np.asarray(v, complex) for v in (voltage_x, voltage_y, current_break))
    t_v = -voltage_x / voltage_y
    t_i = current_break / (1 - current_break)
    return (t_v * t_i - 1) / (t_v + t_i + 2)


def phase_margin(f, t):
    """Crossover and margin at the last fall of |T| through 1, phase unwrapped from 1 kHz."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if f.shape != t.shape or len(f) < 3 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(t)):
        raise ValueError("loop gain needs finite values at increasing frequencies")
    magnitude = 20 * np.log10(np.abs(t))
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if not falls.size:
        raise ValueError("the loop gain never falls through 0 dB")
    k = falls[-1]
    upper = f >= UNWRAP_FROM
    if not upper[k]:
        raise ValueError(f"the loop crosses 0 dB at {f[k]:.3g} Hz, below {UNWRAP_FROM:g} Hz")
    phase = np.full(f.shape, np.nan)
    phase[upper] = np.degrees(np.unwrap(np.angle(t[upper])))
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = np.log10(f[k]) + share * (np.log10(f[k + 1]) - np.log10(f[k]))
    crossing = phase[k] + share * (phase[k + 1] - phase[k])
    return 10**log_f, 180 + crossing


# Decks

def phase_sources(corner):
    lines = []
    for phase in PHASES:
        for line in PHASE_LINES:
            high = line in (phase, f"{phase}d")
            low_complement = line in (f"{phase}b", f"{phase}db")
            held = corner.vdd if high or (not low_complement and line.endswith("b")) else 0
            lines.append(f"V{phase}_{line} {phase}_{line} 0 {held}")
    return "\n".join(lines)


def local(loop, phase, injection):
    """Local nets of one copy: its own vcm network, bias_ref and input source."""
    key = f"{loop}_{phase}_{injection}"
    text = [
        f"* {loop} in {phase}, {injection} injection",
        f"Vcm_{key} cms_{key} 0 VCM",
        f"Rcm_{key} cms_{key} vcm_{key} 100",
        f"Ccm_{key} vcm_{key} 0 100p",
        f"Xbias_{key} vbn_{key} vbp_{key} vcn_{key} vcp_{key} 0 vdd 0 bias_ref",
        f"Rin_{key} vcm_{key} in_{key} 1k",
        f"Cload_{key} out_{key} 0 5p",
    ]
    phases = " ".join(f"{phase}_{line}" for line in PHASE_LINES)
    bias = f"vbn_{key} vbp_{key} vcn_{key} vcp_{key}"
    return key, text, phases, bias


def section_deck(corner, blocks, name):
    """Both OTAs of one section in both phases, its output on the real sum_sh."""
    k = lerner.NAMES.index(name)
    texts = []
    sum_text, sum_name = dc_copy(blocks, "sum_sh", SUM_DC)
    texts.append(sum_text)
    body, probes = [], {}
    for ota, net in SECTION_LOOPS.items():
        for injection in "vi":
            copies, top, path, gate = broken_copy(blocks, f"biquad_{name}", net, f"{ota}_{injection}", injection, dc_lines(SECTION_DC))
            texts += copies
            for phase in PHASES:
                key, lines, phases, bias = local(f"{ota}_{name}", phase, injection)
                inputs = [f"s_{key}" if j == k else f"vcm_{key}" for j in range(len(lerner.NAMES))]
                lines.append(f"Xsec_{key} in_{key} s_{key} vcm_{key} {phases} {bias} vdd 0 {top}")
                lines.append(f"Xsum_{key} {' '.join(inputs)} out_{key} vcm_{key} {phases} {bias} vdd 0 {sum_name}")
                body += lines
                probes[(f"{ota}_{name}", phase, injection)] = node_names(f"xsec_{key}", path, net, gate)
    return assemble(corner, texts, body), probes


def sum_deck(corner, blocks):
    """The sum_sh OTA in both phases, its inputs held by the six real sections."""
    texts, sections = [], []
    for name in lerner.NAMES:
        text, section = dc_copy(blocks, f"biquad_{name}", SECTION_DC)
        texts.append(text)
        sections.append(section)
    body, probes = [], {}
    for injection in "vi":
        copies, top, path, gate = broken_copy(blocks, "sum_sh", "vg", f"sum_{injection}", injection, dc_lines(SUM_DC))
        texts += copies
        for phase in PHASES:
            key, lines, phases, bias = local("sum", phase, injection)
            outputs = [f"s{name}_{key}" for name in lerner.NAMES]
            for name, section, output in zip(lerner.NAMES, sections, outputs):
                lines.append(f"Xs{name}_{key} in_{key} {output} vcm_{key} {phases} {bias} vdd 0 {section}")
            lines.append(f"Xsum_{key} {' '.join(outputs)} out_{key} vcm_{key} {phases} {bias} vdd 0 {top}")
            body += lines
            probes[("sum", phase, injection)] = node_names(f"xsum_{key}", path, "vg", gate)
    return assemble(corner, texts, body), probes


def node_names(instance_name, path, net, gate):
    """The network side takes its name from the top copy, where it is a local net, and the
    gate side and the break source from the level of the break."""
    below = ".".join([instance_name] + path)
    return f"v({instance_name}.{net})", f"v({below}.{gate})", f"i(v.{below}.vbreak)"


def assemble(corner, texts, body):
    return "\n".join(texts), "\n".join(body).replace("VCM", f"{corner.vcm}")


def deck(corner, title, subcircuits, body, probes):
    saved = []
    for names in probes.values():
        saved += list(names)
    return f"""* {title}
{bench.includes(corner, PROJECT_BLOCKS)}

{subcircuits}

Vdd vdd 0 {corner.vdd}
{phase_sources(corner)}

{body}

.control
set num_threads=1
set wr_singlescale
option numdgt=12
op
ac dec 20 {LOW_FREQUENCY} 1g
wrdata loop.dat {' '.join(saved)}
.endc
.end
"""


def read_loops(path, probes):
    """Loop gain of each (loop, phase) from the columns of one wrdata file."""
    _, data = measure.read_wrdata(path)
    expected = 1 + 2 * 3 * len(probes)
    if data.shape[1] != expected:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {expected}")
    f = data[:, 0]
    columns = {}
    for k, key in enumerate(probes):
        values = data[:, 1 + 6 * k: 7 + 6 * k]
        columns[key] = values[:, 0::2] + 1j * values[:, 1::2]
    loops = {}
    for (loop, phase, injection) in probes:
        if injection != "v":
            continue
        voltage = columns[(loop, phase, "v")]
        current = columns[(loop, phase, "i")]
        loops[(loop, phase)] = loop_gain(voltage[:, 0], voltage[:, 1], current[:, 2])
    return f, loops


def library(corner):
    """Subcircuits of signoff's netlist first, then the project's files for the rest."""
    text = Path(corner.netlist).read_text(errors="replace")
    listed = bench.listed_cells(corner)
    for block in PROJECT_BLOCKS:
        if block.lower() not in listed:
            text += "\n" + (bench.ROOT / "spice" / f"{block}.spice").read_text()
    return subckts(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sum-only", action="store_true", help="only the sum_sh OTA, in both phases")
    args = parser.parse_args()
    corner = bench.corner_from_environment()
    blocks = library(corner)
    decks = [] if args.sum_only else [(f"loop_{name}", *section_deck(corner, blocks, name)) for name in lerner.NAMES]
    decks.append(("loop_sum", *sum_deck(corner, blocks)))

    margins, gains = {}, {}
    for title, (subcircuits, body), probes in decks:
        bench.run_ngspice(corner, title, deck(corner, title, subcircuits, body, probes))
        f, loops = read_loops(corner.folder / "loop.dat", probes)
        (corner.folder / "loop.dat").rename(corner.folder / f"{title}.dat")
        for key, t in loops.items():
            crossing, margin = phase_margin(f, t)
            name = f"{key[0]}_{key[1]}"
            margins[name] = margin
            gains[name] = 20 * np.log10(abs(t[0]))
            print(f"phase_margin_{name}_deg = {margin:.2f}")
            print(f"unity_gain_{name}_mhz = {crossing / 1e6:.3f}")

    names = list(margins)
    worst, margin = measure.worst_least([margins[name] for name in names])
    least_gain, gain = measure.worst_least([gains[name] for name in names])
    print(f"worst loop: {names[worst]}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"dc_gain_db = {gain:.2f}")
    print(f"least dc gain: {names[least_gain]}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"ota_loop: {error}")
