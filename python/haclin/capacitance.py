"""Every capacitor of the six sections and sum_sh read in place by .ac, and the OTA's DC gain."""

import numpy as np

from haclin import bench, lerner, measure, netlist

FREQUENCY = 100e3
GAIN_FREQUENCY = 0.1
BLOCKS = ["switches", "cap_units", "biquad_core"] + [f"biquad_{name}" for name in lerner.NAMES] + ["sum_sh"]
PHASES = ("phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db")

# Each capacitor is read as the current into its read plate with only its drive plate moving.
# The read plate is the one on an OTA input where there is one, because the OTA's gm would
# otherwise add a transadmittance of its own.
SECTION_PLATES = {
    "c_int1": ("out", "vg1"),
    "c_int2": ("v2", "vg2"),
    "c_damp": ("v2", "vg1"),
    "c_in": ("in_bot", "in_top"),
    "c_couple": ("cp_bot", "cp_top"),
    "c_freq": ("fr_bot", "fr_top"),
}
SUM_PLATES = {
    **{f"cs_{name}": (f"b{name}", f"t{name}") for name in lerner.NAMES},
    "cf": ("out", "vg"),
    "cd": ("cd_top", "vcm"),
}


# out and vcm are ports of the instances, every other plate net is internal
def section_net(name, net):
    return f"out_{name}" if net == "out" else f"xs_{name}.{net}"


def sum_net(net):
    return {"out": "out_sum", "vcm": "vcm_sum"}.get(net, f"xsum.{net}")


def capacitors():
    """(figure key, instance, drive node, read node) of every capacitor, sections first."""
    found = []
    for name in lerner.NAMES:
        for cap in netlist.SECTION_CAPS:
            drive, read = SECTION_PLATES[cap]
            found.append((f"{name}_{cap}", f"xs_{name}", section_net(name, drive), section_net(name, read)))
    for cap in netlist.SUM_CAPS:
        drive, read = SUM_PLATES[cap]
        found.append((f"sum_{cap}", "xsum", sum_net(drive), sum_net(read)))
    return found


def source_name(node):
    return "v_" + node.replace(".", "_")


def drive_groups(caps):
    """Drive nodes of each .ac run, at most one plate of each instance moving at a time.

    Instances share only nets that are held, so the sections and sum_sh are read together.
    """
    drives = {}
    for _, instance, drive, _ in caps:
        if drive not in drives.setdefault(instance, []):
            drives[instance].append(drive)
    runs = max(len(nodes) for nodes in drives.values())
    return [sorted(nodes[i] for nodes in drives.values() if i < len(nodes)) for i in range(runs)]


def switched_cd():
    """Control lines that print the capacitance that cd_top carries into vg in phi2.

    cd_top swings between out in phi1 and vg in phi2, so its wiring to every still net adds to
    Cd. Its coupling to vg carries no charge, and its coupling to out only adds to Cf in phi2,
    so both are taken off the total that the driving source sees.
    """
    total = f"abs(imag(i({source_name(sum_net('cd_top'))})))"
    to_vg = f"imag(i({source_name(sum_net('vg'))}))"
    to_out = f"imag(i({source_name(sum_net('out'))}))"
    return (f"let cap_sum_cd_switched = real({total} - {to_vg} - {to_out})/(2*pi*{FREQUENCY})\n"
            "print cap_sum_cd_switched")


def deck(corner, caps, groups):
    vcm = corner.vcm
    nets = sorted({node for _, _, drive, read in caps for node in (drive, read)})
    holds = "\n".join(f"{source_name(node)} {node} 0 dc {vcm} ac 0" for node in nets)
    phases = "\n".join(
        f"V{phase} {phase} 0 {corner.vdd if phase.endswith('b') else 0}" for phase in PHASES
    )
    sections = "\n".join(
        f"Xs_{name} in out_{name} vcm {' '.join(PHASES)} vbn vbp vcn vcp vdd 0 biquad_{name}"
        for name in lerner.NAMES
    )
    inputs = " ".join(f"in_sum_{name}" for name in lerner.NAMES)
    sum_inputs = "\n".join(f"Vin_sum_{name} in_sum_{name} 0 {vcm}" for name in lerner.NAMES)

    runs = []
    for group in groups:
        lines = [f"alter @{source_name(node)}[acmag] = {1 if node in group else 0}" for node in nets]
        lines.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
        for key, _, drive, read in caps:
            if drive in group:
                lines.append(
                    f"let cap_{key} = real(imag(i({source_name(read)})))/(2*pi*{FREQUENCY})"
                )
                lines.append(f"print cap_{key}")
        if sum_net("cd_top") in group:
            lines.append(switched_cd())
        runs.append("\n".join(lines))
    off = "\n".join(f"alter @{source_name(node)}[acmag] = 0" for node in nets)

    return f"""* section capacitors in place
{bench.includes(corner, BLOCKS)}

Vdd vdd 0 {corner.vdd}
Vvcm vcm 0 {vcm}
Vin in 0 {vcm}
{phases}
Xbias vbn vbp vcn vcp 0 vdd 0 bias_ref

* sections and sum_sh with every switch open and every plate net held at vcm
{sections}
{sum_inputs}
Xsum {inputs} out_sum vcm_sum {' '.join(PHASES)} vbn vbp vcn vcp vdd 0 sum_sh
{holds}

* OTA DC gain, output held at vcm by the inductor's DC path
Xota_gain vcm gate_gain out_gain vbn vbp vcn vcp vdd 0 ota
Vinj_gain gate_gain ret_gain dc 0 ac 0
Lfb_gain out_gain ret_gain 1e6
Cl_gain out_gain 0 5p

.control
set num_threads=1
set numdgt=12
op
{chr(10).join(runs)}
{off}
alter @vinj_gain[acmag] = 1
ac lin 1 {GAIN_FREQUENCY} {GAIN_FREQUENCY}
let ota_gain = real(db(-v(ret_gain)/v(gate_gain)))
print ota_gain
.endc
.end
"""


def read_results(path, caps):
    """Capacitances (F) and the OTA gain (dB) that the deck printed, each exactly once."""
    wanted = [f"cap_{key}" for key, *_ in caps] + ["cap_sum_cd_switched", "ota_gain"]
    found = measure.read_printed(path, wanted, once=True)
    values = {name: found[name] for name in wanted}
    bad = [name for name, value in values.items() if not np.isfinite(value) or value <= 0]
    if bad:
        raise ValueError(f"{path}: {', '.join(bad)} not a positive number")
    return {name[4:]: value for name, value in values.items() if name != "ota_gain"}, values["ota_gain"]


def corner_unit(measured, expected):
    """The corner's unit capacitance, the median of every capacitor over its netlist count.

    The kit's cap corners move every MIM by about 14%, so a fixed 100 fF would misread them.
    A median is not moved by a few wrong capacitors.
    """
    missing = sorted(set(expected) - set(measured))
    if missing:
        raise ValueError(f"no measurement for {', '.join(missing)}")
    return float(np.median([measured[key] / units for key, units in expected.items()]))


def unit_errors(measured, expected, unit):
    """Capacitors whose measured capacitance over one unit does not round to the netlist's count."""
    missing = sorted(set(expected) - set(measured))
    if missing:
        raise ValueError(f"no measurement for {', '.join(missing)}")
    return sorted(key for key, units in expected.items() if round(measured[key] / unit) != units)


def expected_units(root):
    sections, summer = netlist.read_design_units(root)
    expected = {f"{name}_{cap}": units for name in lerner.NAMES for cap, units in sections[name].items()}
    expected.update({f"sum_{cap}": units for cap, units in summer.items()})
    return expected


def measure_in_place(corner, name="sections"):
    """Capacitances (F) keyed NAME_CAP and sum_CAP, and the OTA's DC gain (dB), at the run's corner."""
    caps = capacitors()
    bench.run_ngspice(corner, name, deck(corner, caps, drive_groups(caps)))
    return read_results(corner.folder / f"{name}.log", caps)
