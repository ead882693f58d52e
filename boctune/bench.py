"""Shared testbench pieces for the command benches (tune, kvco, startup sweeps)."""

import concurrent.futures
import math
import os
import sys
import re
from pathlib import Path

import numpy as np

from boctune import measure, spice, waveform

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["vco_pair", "vco_tail", "vco_bank", "vco_varactor"]
CIRCUITS = [*BLOCKS, "vco_buffer", "vco_divider"]
DRAWN = ["vco_buffer", "vco_divider"]
COIL = ROOT / "circuits" / "vco_coil.spice"
LINES = ROOT / "circuits" / "vco_lines.spice"
WIRES = ROOT / "circuits" / "vco_wires.spice"
TOP = ROOT / "circuits" / "vco.spice"
CORE = ROOT / "circuits" / "vco_core.spice"
EXTRACTED = ROOT / "build" / "extracted" / "vco_core.spice"
EXTRACTED_FOLDER = EXTRACTED.parent
INDUCTANCE = 0.7e-9

# Settled transients run at 1 ps, whose frequency reads 0.13 % low on an ideal
# LC tank (0.03 % at 0.5 ps), for half the cost. Amplitude-only points run at 2 ps.
STEP = "1p"
AMPLITUDE_STEP = "2p"
# 20 measured cycles after at most SETTLE_CYCLES of settling. Started with the tail
# node and the supply's package current where the oscillation holds them, the envelope
# settles within 4 cycles at tt, ss_hot and ff_cold, a deck's first transient too
# (every settled transient of the tune, kvco, model and osc benches in the CI run of
# commit 40b125a). Cold at low supply (ss_cold) it took up to 17: the varactors'
# gates still relax through their feeds for about 1 ns at codes 6 and 7, and the
# tail's lift is larger, so there a transient allows 10 cycles and a deck's first
# one 10 more. A point that settles later than its allowance runs again.
MEASURED_CYCLES = 20
RERUN_CYCLES = 14
AMPLITUDE_CYCLES = 10
AMPLITUDE_RUN_CYCLES = 20
AMPLITUDE = 0.95
EXPECTED = (11.1e9, 0.22e9, 0.6e9)
FREQUENCY_MARGIN = 0.05

# The tail capacitor holds the tail node near its swinging level, about 0.11 V above
# the operating point, so a transient that starts it at the operating point first
# overshoots in amplitude and takes twenty cycles to settle. Lifting the tail by .ic
# also starves the pair at the starting operating point, and the package's 0.5 nH then
# rings at 2.2 GHz for 15 cycles, unless the supply node is held where it sat
# before the lift, so that the package carries the oscillator's own current.
# The lift is 0.10 to 0.11 V at tt, ss_hot and ff_cold but 0.14 to 0.15 V at ss_cold,
# where the envelope then takes 15 cycles to settle. So a deck's first transient runs
# FIRST_EXTRA_CYCLES more, and each transient's settled tail level over its last
# LIFT_CYCLES cycles sets the lift of the next one.
TAIL_NODE = "xvco.xcore.tail"
TAIL_START = 0.5
TAIL_LIFT = 0.11
LIFT_CYCLES = 10

HARNESS = ROOT / "benches" / "harness.spice"
REFERENCE = ROOT / "benches" / "reference.spice"


def harness():
    """The decks' harness, so every bench drives the VCO the same way."""
    return HARNESS.read_text()


def work_folder(name):
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / name / os.environ.get("CORNER", "tt")
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is not None:
        return float(value)
    return float(spice.corners()[corner_name()]["temp"])


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is not None:
        return float(value)
    return float(spice.corners()[corner_name()]["vdd"])


def slow_settling():
    """Cold at low supply, where the envelope takes up to 17 cycles to settle."""
    return temperature() < 0 and supply() < 1.2


SETTLE_CYCLES = 10 if slow_settling() else 5
CYCLES = MEASURED_CYCLES + SETTLE_CYCLES
FIRST_EXTRA_CYCLES = 10 if slow_settling() else 0


def preamble(title):
    """Title, models, the cells, the coil and its lines, for a deck run outside a signoff deck."""
    header = spice.header_for_run(corner_name())
    cells = "".join(f".include {path}\n" for path in cell_files())
    # signoff's header already includes the coil, the lines, the wire loads and the nominal reference
    own = "" if os.environ.get("SIGNOFF_HEADER") else "".join(f".include {path}\n" for path in (COIL, LINES, WIRES, REFERENCE))
    # A crossing run sets the reference tolerance after the nominal value.
    scale = os.environ.get("SIGNOFF_IREF_SCALE")
    tolerance = f".param iref_scale={float(scale)}\n" if scale else ""
    levels = "".join(f".include {path}\n" for path in [*block_files(), *upper_levels()])
    return f"{title}\n{header}\n.options method=gear klu\n{cells}{own}{tolerance}{levels}"


def cell_files():
    """The listed cells: signoff's netlist, else the cells that make layout extracted, else the schematics."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return [Path(netlist)]
    if EXTRACTED.is_file():
        drawn = [EXTRACTED_FOLDER / f"{cell}.spice" for cell in DRAWN]
        return [EXTRACTED, *(path if path.is_file() else ROOT / "circuits" / path.name for path in drawn)]
    return [ROOT / "circuits" / f"{cell}.spice" for cell in CIRCUITS]


def _defines(cell):
    pattern = re.compile(rf"^\s*\.subckt\s+{cell}\b", re.I | re.M)
    return any(pattern.search(path.read_text()) for path in cell_files())


def block_files():
    """The core's blocks as schematics, where the cells hold them only inside a drawn core.

    Block runs (the Rp terms, the varactor's loss) drive each block from its own file.
    """
    return [ROOT / "circuits" / f"{cell}.spice" for cell in BLOCKS if not _defines(cell)]


def core_drawn():
    return _defines("vco_core") and not _defines("vco_pair")


def upper_levels():
    """Cell files above the listed cells: the core unless a cell netlist holds it, then the top."""
    return [TOP] if _defines("vco_core") else [CORE, TOP]


def code_lines(code, high):
    return [f"alter vband{bit} dc = {high if code >> bit & 1 else 0}" for bit in range(3)]


# netlist flattening, for the gate-drain stress of every device

def _subcircuits(text):
    cells, current = {}, None
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "lines": []}
        elif head == ".ends":
            current = None
        elif current and not head.startswith("."):
            cells[current]["lines"].append(words)
    return cells


def _instance_nodes(words):
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    return nodes[:-1], nodes[-1]


def mos_terminals(netlist_text, top="vco", top_nodes=None):
    """Flatten the cells down to sg13_lv_nmos instances and give each one's drain and gate nets."""
    cells = _subcircuits(netlist_text)
    if top not in cells:
        raise waveform.MeasurementError(f"cell {top} is not in the netlist")
    devices = []

    def walk(cell, mapping, path):
        for words in cells[cell]["lines"]:
            if not words[0].lower().startswith("x"):
                continue
            nodes, model = _instance_nodes(words)
            mapped = [mapping.get(node, f"{path}.{node}" if path else node) for node in nodes]
            name = f"{path}.{words[0]}" if path else words[0]
            if model == "sg13_lv_nmos":
                devices.append((name, mapped[0], mapped[1]))
            elif model in cells:
                walk(model, dict(zip(cells[model]["ports"], mapped)), name)

    ports = cells[top]["ports"]
    mapping = dict(zip(ports, top_nodes or ports))
    walk(top, mapping, "xvco")
    if not devices:
        raise waveform.MeasurementError("no sg13_lv_nmos device found below the top cell")
    return devices


def node_vector(node):
    return "0" if node in ("0", "vss") else f"v({node})"


def netlist_text():
    return "\n".join(path.read_text() for path in [*cell_files(), *upper_levels()])


def stress_nets():
    """Device list and the set of nets whose voltages give every gate-drain voltage."""
    top_nodes = ["out_p", "out_n", "vtune", "band0", "band1", "band2", "enable", "iref", "vdd", "0"]
    devices = mos_terminals(netlist_text(), top_nodes=top_nodes)
    nets = sorted({node for _, drain, gate in devices for node in (drain, gate) if node != "0"})
    return devices, nets


def vector_name(net):
    return "s_" + re.sub(r"[^A-Za-z0-9]", "_", net)


def save_lines(nets):
    lines = ["save " + " ".join(f"v({net})" for net in nets)]
    return lines


def write_lines(filename, nets, extra=()):
    lines = [f"let {vector_name(net)} = v({net})" for net in nets]
    names = " ".join([*extra, *(vector_name(net) for net in nets)])
    lines.append(f"wrdata {filename} {names}")
    return lines


def largest_vgd(data, devices, start):
    time = data["time"]
    keep = time >= start
    worst = ("", 0.0)
    for name, drain, gate in devices:
        vd = data[vector_name(drain)][keep] if drain != "0" else 0.0
        vg = data[vector_name(gate)][keep] if gate != "0" else 0.0
        value = float(np.max(np.abs(vg - vd)))
        if value > worst[1]:
            worst = (name, value)
    return worst


def oscillation(data, tank="tank"):
    """Settled frequency and peak differential amplitude of one transient."""
    time, signal = data["time"], data[tank]
    start = measure.settle_time(time, signal)
    return start, measure.frequency(time, signal, start), measure.peak(time, signal, start)


def settled_amplitude(data, tank="tank"):
    """Settled peak amplitude alone, for the short amplitude-only transients."""
    time, signal = data["time"], data[tank]
    start = measure.settle_time(time, signal, cycles=AMPLITUDE_CYCLES)
    return measure.peak(time, signal, start)


# oscillating transients

def coil():
    """Differential L, series R at 27 C and its temperature coefficient, read from the coil model."""
    text = COIL.read_text()
    inductance = [spice.value(word) for word in re.findall(r"^\s*l\S+\s+\S+\s+\S+\s+(\S+)", text, re.I | re.M)]
    resistance = re.findall(r"^\s*r\S+\s+\S+\s+\S+\s+(\S+)\s+tc1=(\S+)", text, re.I | re.M)
    if len(inductance) != 2 or len(resistance) != 2:
        raise waveform.MeasurementError(f"{COIL}: expected two coil halves, each an L and an R with tc1")
    return sum(inductance), sum(spice.value(r) for r, _ in resistance), spice.value(resistance[0][1])


def expected_frequency(code, vtune):
    """Lower estimate of a code's frequency, so that no corner runs short of cycles."""
    fastest, step, tuning = EXPECTED
    return (fastest - step * code - tuning * (vtune - 0.15)) * (1 - FREQUENCY_MARGIN)


def kick(frequency, amplitude=AMPLITUDE):
    """Differential .ic that starts the tank near the given peak amplitude.

    The operating point holds the tank at the .ic, so the coil's series resistance
    carries kick / R, and that current rather than the tank voltage stores the
    energy. A kick of A R / (w L), which is A over the coil's Q, starts at A.
    """
    inductance, resistance, tc1 = coil()
    resistance *= 1 + tc1 * (temperature() - 27)
    return amplitude * resistance / (2 * math.pi * frequency * inductance)


def oscillator_deck(title, points, vdd, nets=(), elements=()):
    """One deck of settled transients, a point being (file, code, vtune, step, cycles).

    A point may carry a sixth item, control lines run before its transient (alters of
    the extra elements).
    """
    probes = " ".join(f"v({net})" for net in ("xvco.tank_p", "xvco.tank_n", TAIL_NODE, "vdd", *nets))
    lines = [preamble(title), harness(), *elements, f".param kick=0.1 tail_start={TAIL_START} supply_start={vdd}",
             f".ic v(xvco.tank_p)={{vdd+kick/2}} v(xvco.tank_n)={{vdd-kick/2}} v({TAIL_NODE})={{tail_start}}"
             " v(vdd)={supply_start}",
             f".save {probes}", ".control", "set wr_singlescale", "set wr_vecnames",
             f"set tail_lift = {TAIL_LIFT}"]
    for index, (name, code, vtune, step, cycles, *setup) in enumerate(points):
        frequency = expected_frequency(code, vtune)
        stop = (cycles + (FIRST_EXTRA_CYCLES if index == 0 else 0)) / frequency
        state = [*code_lines(code, vdd), f"alter vtune_source dc = {vtune}", *(setup[0] if setup else ())]
        lines += [f"alterparam kick={kick(frequency / (1 - FREQUENCY_MARGIN)):.5f}", "reset", *state, "op",
                  f"let tail_start = v({TAIL_NODE}) + $tail_lift", "alterparam tail_start = $&tail_start",
                  f"let tail_operating = v({TAIL_NODE})", 'set tail_operating = "$&tail_operating"',
                  "let supply_start = v(vdd)", "alterparam supply_start = $&supply_start",
                  "destroy all", "reset", *state,
                  f"tran {step} {stop:.4e} 0 {step}",
                  f"meas tran tail_settled avg v({TAIL_NODE}) from={stop - LIFT_CYCLES / frequency:.4e} to={stop:.4e}",
                  "let tail_lift = tail_settled - $tail_operating", 'set tail_lift = "$&tail_lift"',
                  "let tank = v(xvco.tank_p) - v(xvco.tank_n)",
                  *write_lines(name, nets, ["tank"]), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


# A bench's transients run in a few ngspice processes side by side, one thread each.
# Sign-off schedules the long benches last, so this shortens the tail of its run.
WORKERS = 3


def side_by_side(calls):
    """Runs (function, arguments) pairs in up to WORKERS threads and returns their results in order.

    Every call runs to its end before the first error, if any, is raised.
    """
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in calls]
    return [future.result() for future in futures]


def run_points(folder, title, points, vdd, name, nets=(), elements=()):
    """The points' transients in up to WORKERS decks, name_0.sp and on, with their points interleaved.

    A frequency point whose envelope settled too late to leave MEASURED_CYCLES runs
    again, RERUN_CYCLES longer, in name_rerun.sp.
    """
    groups = [group for group in (points[k::WORKERS] for k in range(WORKERS)) if group]
    side_by_side([(spice.run, (oscillator_deck(title, group, vdd, nets, elements), folder, f"{name}_{k}.sp"))
                  for k, group in enumerate(groups)])
    rerun_late(folder, title, points, vdd, name, nets, elements)


def rerun_late(folder, title, points, vdd, name, nets=(), elements=()):
    late = [(file, code, vtune, step, cycles + RERUN_CYCLES, *setup)
            for file, code, vtune, step, cycles, *setup in points
            if cycles >= CYCLES and settled_cycles(folder / file) < MEASURED_CYCLES]
    if late:
        print(f"{title}: {len(late)} points settled late and run again, {RERUN_CYCLES} cycles longer: "
              + ", ".join(file for file, *_ in late), file=sys.stderr)
        spice.run(oscillator_deck(f"{title}, settled late", late, vdd, nets, elements), folder, f"{name}_rerun.sp")


def settled_cycles(path):
    """Full cycles of a transient's tank after its envelope settled."""
    data = waveform.read_wrdata(path, ["tank"])
    time, signal = data["time"], data["tank"]
    return measure.cycles_after(time, signal, measure.settle_time(time, signal))


def settled_runs(folder, code, vtunes, vdd, tag):
    """Settled frequency and amplitude at each Vtune for one code, one transient each."""
    points = [(f"{tag}_{code}_{vtune}.txt", code, vtune, STEP, CYCLES) for vtune in vtunes]
    spice.run(oscillator_deck(f"{tag} transients", points, vdd), folder, f"{tag}_{code}.sp")
    rerun_late(folder, f"{tag} transients", points, vdd, f"{tag}_{code}")
    result = {}
    for name, _, vtune, _, _ in points:
        data = waveform.read_wrdata(folder / name, ["tank"])
        _, frequency, amplitude = oscillation(data)
        result[vtune] = (frequency, amplitude)
    return result
