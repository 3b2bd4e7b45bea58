#!/usr/bin/env python3
"""Input offset of each of the 13 OTAs in the whole-filter deck, under the filter bench's own
mismatch draw."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, measure, netlist  # noqa: E402

# A few steps of the filter's own transient, so that its first points can be compared with
# the filter run of the same sample. Equal points mean an equal draw.
CHECK_STOP = 20e-9
SHORT = 1e-3
OPEN = 1e15


def filter_bench():
    return bench.load_bench("filter")


def otas():
    """(name, output node, inverting input node) of every OTA in the haclin instance Xdut."""
    found = []
    for name in lerner.NAMES:
        found.append((f"ota1_{name}", f"xdut.s{name}", f"xdut.xs{name}.vg1"))
        found.append((f"ota2_{name}", f"xdut.xs{name}.v2", f"xdut.xs{name}.vg2"))
    found.append(("sum", "vout", "xdut.xsum.vg"))
    return found


def deck(corner, filter_deck):
    """The filter deck as it is, up to its analysis, with a resistor from each OTA's output to
    its inverting input that is open for the transient and shorted for the operating point.

    Only top-level elements are added, and they draw no mismatch, so every device keeps the
    value that it has in the filter run of the same seed.
    """
    netlist_part, control = filter_deck.split("\n.control", 1)
    lines = netlist_part.splitlines()
    tran = [i for i, line in enumerate(lines) if line.lower().startswith(".tran ")]
    if len(tran) != 1 or ".endc" not in control:
        raise bench.BenchError("the filter deck no longer has one .tran and one control block")
    step = lines[tran[0]].split()[1]
    lines[tran[0]] = f".tran {step} {CHECK_STOP} 0 {step}"

    shorts = [f"Rloop_{name} {out} {inn} {OPEN:g}" for name, out, inn in otas()]
    closes = [f"alter Rloop_{name} = {SHORT:g}" for name, *_ in otas()]
    prints = [f"let vos_{name} = v({out}) - v(vcm)\nprint vos_{name}" for name, out, _ in otas()]
    saved = " ".join(["v(vin) v(vout) v(vcm) i(vdd)"] + [f"v({out})" for _, out, _ in otas() if out != "vout"])
    nl = "\n"
    return f"""{nl.join(lines)}

* each OTA in unity feedback for the operating point
{nl.join(shorts)}

.control
set num_threads=1
set numdgt=9
save {saved}
run
wrdata twin.dat v(vin) v(vout) v(vcm) i(vdd)
{nl.join(closes)}
op
{nl.join(prints)}
.endc
.end
"""


def read_offsets(path):
    found = measure.read_printed(path, [f"vos_{name}" for name, *_ in otas()])
    return {name[4:]: value for name, value in found.items()}


def main():
    corner = bench.corner_from_environment()
    design = netlist.design_from_netlists(bench.ROOT, rho=None)
    text = filter_bench().deck(corner, design)
    bench.run_ngspice(corner, "filter_offsets", deck(corner, text))
    offsets = read_offsets(corner.folder / "filter_offsets.log")
    for name, *_ in otas():
        print(f"vos_{name}_mv = {offsets[name] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"filter_offsets: {error}")
