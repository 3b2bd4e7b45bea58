"""Helpers for the command testbenches that signoff runs: environment, deck header and ngspice."""
import importlib.util
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from haclin import lerner, measure

ROOT = Path(__file__).resolve().parents[2]
EDGE = 5e-9
SIDE_BY_SIDE_NICE = 10


def clock_from_environment():
    """The clock in Hz that a row or --at fclk=... gives the bench, 545 kHz unless told."""
    given = os.environ.get("SIGNOFF_FCLK", "")
    try:
        fclk = float(given) if given else lerner.FS
    except ValueError:
        raise BenchError(f"SIGNOFF_FCLK={given!r} is not a frequency in Hz") from None
    if not 1e3 <= fclk <= 100e6:
        raise BenchError(f"SIGNOFF_FCLK={given} Hz is outside 1 kHz to 100 MHz")
    return fclk


def spice_runs_from_environment():
    """Most ngspice runs that one bench may have going at once, from HACLIN_SPICE_RUNS; 0 for no limit."""
    given = os.environ.get("HACLIN_SPICE_RUNS", "")
    try:
        return max(int(given), 0) if given else 0
    except ValueError:
        raise BenchError(f"HACLIN_SPICE_RUNS={given!r} is not a count") from None


class BenchError(RuntimeError):
    pass


# The clock, a period, and the scale of every frequency and time of the filter against 545 kHz.
# A bench reads them at import, so each signoff run takes the clock that its row gives.
FCLK = clock_from_environment()
PERIOD = 1 / FCLK
SCALE = FCLK / lerner.FS
SPICE_RUNS = spice_runs_from_environment()
_running = threading.BoundedSemaphore(SPICE_RUNS) if SPICE_RUNS else None


@dataclass
class Corner:
    header: str
    netlist: str
    folder: Path
    vdd: float
    temp: float
    name: str

    @property
    def vcm(self):
        return self.vdd / 2


def corner_from_environment():
    try:
        return Corner(
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            folder=Path(os.environ["SIGNOFF_DIR"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            name=os.environ.get("SIGNOFF_CORNER", "unknown"),
        )
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


MISMATCH_SWITCH = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


def mismatch_on(corner):
    """Whether the run draws mismatch: the kit's MC_MM_SWITCH as signoff's header sets it."""
    try:
        text = Path(corner.header).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the signoff header {corner.header}: {error}") from None
    found = MISMATCH_SWITCH.findall(text)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise BenchError(f"{corner.header} sets MC_MM_SWITCH {found or 'nowhere'}, not once to 0 or 1")
    return found[0] == "1"


def listed_cells(corner):
    """Subcircuits that signoff's netlist defines: the listed cells, drawn or not."""
    try:
        text = Path(corner.netlist).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the signoff netlist {corner.netlist}: {error}") from None
    return {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ") and len(line.split()) > 1}


def includes(corner, blocks):
    """The signoff header and netlist, then the project's files of the blocks that it lacks.

    A listed cell's own file is never included, so that the deck holds signoff's copy alone.
    """
    listed = listed_cells(corner)
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT}/spice/{block}.spice" for block in blocks if block.lower() not in listed]
    return "\n".join(lines)


def clock_source(corner, first_high=False):
    """The clock (545 kHz unless fclk is given) through 50 ohm with 5 ns edges; low for the first
    half period unless first_high."""
    low, high = (corner.vdd, 0) if first_high else (0, corner.vdd)
    return (
        f"Vclk clk_source 0 PULSE({low} {high} {PERIOD / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})\n"
        "Rclk clk_source clk 50"
    )


def phase_nodeset(corner, prefix="", first_high=False):
    """Guesses for the phase lines and phase_gen's release flip-flop at the start of the run.

    Without them the operating point of phase_gen's cross-coupled gates fails at ss_cold.
    """
    high, low = ("phi1", "phi2") if first_high else ("phi2", "phi1")
    levels = {high: corner.vdd, f"{high}d": corner.vdd, f"{high}b": 0, f"{high}db": 0}
    levels.update({low: 0, f"{low}d": 0, f"{low}b": corner.vdd, f"{low}db": corner.vdd})
    nodeset = ".nodeset " + " ".join(f"v({prefix}{name})={value}" for name, value in levels.items())
    # The power-down release flip-flop is held running at the operating point. A nodeset is not
    # enough: its latch settles stopped, and the first phi2 of the run is lost.
    return f"{nodeset}\n.ic v({prefix}xclock.release_state)={corner.vdd}"


# Ideal phases: the gap and the delay of the delayed phases near phase_gen's at tt, 2 ns edges
IDEAL_GAP = 10e-9
IDEAL_DELAY = 8e-9
IDEAL_EDGE = 2e-9


def ideal_phases(corner):
    """Sources for the eight phase lines, without phase_gen, as the clock would time them.

    phi1 and phi1d rise a gap after the rising clock edge and phi1 falls with the falling one,
    phi1d a delay later; phi2 and phi2d likewise about the falling edge. The run opens in phi2.
    """
    vdd, t, e = corner.vdd, PERIOD, IDEAL_EDGE

    def pair(name, start, width, first_high):
        low, high = (vdd, 0) if first_high else (0, vdd)
        return (f"V{name} {name} 0 PULSE({low} {high} {start} {e} {e} {width} {t})\n"
                f"V{name}b {name}b 0 PULSE({high} {low} {start} {e} {e} {width} {t})")

    return "\n".join([
        pair("phi1", t / 2 + IDEAL_GAP, t / 2 - IDEAL_GAP - e, False),
        pair("phi1d", t / 2 + IDEAL_GAP, t / 2 - IDEAL_GAP + IDEAL_DELAY - e, False),
        pair("phi2", t / 2, t / 2 + IDEAL_DELAY + IDEAL_GAP - e, True),
        pair("phi2d", t / 2 + IDEAL_DELAY, t / 2 + IDEAL_GAP - e, True),
    ])


def clocked_deck(corner, title, blocks, body, outputs, periods, options="method=gear maxord=2", step="5n",
                 ideal=False):
    """A deck of blocks clocked by phase_gen, or by ideal phases, for a whole number of periods,
    saving outputs."""
    saved = " ".join(outputs)
    stop = PERIOD / 2 + periods * PERIOD
    if ideal:
        clock = ideal_phases(corner)
    else:
        clock = (f"{clock_source(corner)}\n"
                 "Xclock clk 0 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 phase_gen\n"
                 f"{phase_nodeset(corner)}")
    return f"""* {title}
{includes(corner, blocks)}

{supplies(corner)}
{clock}
Xbias vbn vbp vcn vcp 0 vdd 0 bias_ref
{body}

.options {options}
.tran {step} {stop} 0 {step}

.control
set num_threads=1
save {saved}
run
wrdata {title.replace(" ", "_")}.dat {saved}
.endc
.end
"""


# Held vout is read this long before phi2 ends, clear of the falling edge's charge injection.
HOLD_READ = 30e-9

# The run opens in phi2, so input sample n is taken when phi2 falls just after clock edge n.
FIRST_SAMPLE = PERIOD / 2 + EDGE / 2


def held_instants(periods):
    """Read times of the held output of periods 0 to periods - 1 (the clock starts low)."""
    return PERIOD / 2 + (np.arange(periods) + 1) * PERIOD - HOLD_READ


def phase_end_instants(periods):
    """Read times at the end of phi1 and of phi2 of periods 0 to periods - 1, in time order."""
    ends = PERIOD / 2 + np.arange(2 * periods) * PERIOD / 2 + PERIOD / 2
    return ends - HOLD_READ


def held_samples(time_axis, v, periods, reference):
    """v at the end of each phi2 (the clock starts low), less its value at period `reference`."""
    samples = measure.values_at(time_axis, v, held_instants(periods))
    return samples - samples[reference]


def held_periods(stop):
    """Number of whole periods whose held output is read within a run of length stop."""
    return max(int(np.floor((stop - PERIOD / 2 + HOLD_READ) / PERIOD)), 0)


def held_tone_fit(time_axis, v, f, t_start, t_stop, amplitude_in):
    """Sine fit of the held output of the periods read between t_start and t_stop.

    Each held value answers the input sample of its own period, and the phase is taken against
    the continuous input at that sample plus one period, the centre of the stair. It is then the
    phase of the sampled response with the hold's latency, as in statespace.response.
    """
    samples = measure.values_at(time_axis, v, held_instants(held_periods(t_stop)))
    return held_fit(samples, f, t_start, t_stop, amplitude_in)


def held_fit(samples, f, t_start, t_stop, amplitude_in):
    """Sine fit of held values, one a period from period 0, read between t_start and t_stop.

    The transistor benches and the real-number model are fitted by this one function.
    """
    index = np.arange(len(samples))
    instants = held_instants(len(index))
    chosen = (instants >= t_start) & (instants <= t_stop)
    centres = FIRST_SAMPLE + (index[chosen] + 1) * PERIOD
    return measure.gain_fit(centres, np.asarray(samples, float)[chosen], f, -np.inf, np.inf, amplitude_in)


def supplies(corner):
    return (
        f"Vdd vdd 0 {corner.vdd}\n"
        f"Vvcm vcm_source 0 {corner.vcm}\n"
        "Rvcm vcm_source vcm 100\n"
        "Cvcm vcm 0 100p"
    )


def spice_init(folder):
    """The run folder's .spiceinit, left alone when it is already right, since a second run in
    the same folder may be reading it."""
    path = Path(folder) / ".spiceinit"
    text = (
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
    )
    if not path.exists() or path.read_text() != text:
        path.write_text(text)


def run_ngspice(corner, name, text):
    """Writes NAME.sp in the run folder, runs it and returns the wall time in seconds."""
    folder = corner.folder
    spice_init(folder)
    (folder / f"{name}.sp").write_text(text)
    # Runs that a bench starts side by side from worker threads give way to single runs, so that
    # under a loaded machine the whole filter, the longest single run, keeps its core.
    command = ["ngspice", "-b", f"{name}.sp"]
    if threading.current_thread() is not threading.main_thread():
        command = ["nice", "-n", str(SIDE_BY_SIDE_NICE)] + command
    if _running:
        _running.acquire()
    try:
        start = time.monotonic()
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        wall = time.monotonic() - start
    finally:
        if _running:
            _running.release()
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    text = (run.stdout + run.stderr).lower()
    if run.returncode != 0 or any(word in text for word in ("error:", "simulation interrupted", "aborted")):
        raise BenchError(f"ngspice failed on {name}.sp (exit {run.returncode}), see {log}")
    # Past source stepping ngspice falls back to a transient operating point, which drops
    # the presets and can leave latches metastable, so the run is void.
    if "source stepping failed" in text:
        raise BenchError(f"no operating point for {name}.sp, see {log}")
    return wall


def load_bench(name):
    """Another bench script of benches/, as a module, for the decks and presets that it defines."""
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    if spec is None:
        raise BenchError(f"no bench {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
