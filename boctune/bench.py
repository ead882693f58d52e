"""Shared testbench pieces for the command benches (tune, kvco, startup sweeps)."""

import os
import re
from pathlib import Path

import numpy as np

from boctune import measure, spice, waveform

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ["vco_pair", "vco_tail", "vco_bank", "vco_varactor", "vco_buffer"]
COIL = ROOT / "circuits" / "vco_coil.spice"
TOP = ROOT / "circuits" / "vco.spice"
INDUCTANCE = 0.7e-9

# Same source impedances and load as the osc deck. The band pins are driven by
# sources named vband0..2 so that a run can alter them.
FIXTURE = """
xvco out_p out_n vtune band0 band1 band2 enable iref vdd 0 vco
xload_p out_p 0 cap_cmim w=5.1u l=5.1u
xload_n out_n 0 cap_cmim w=5.1u l=5.1u
vsupply supply 0 {vdd}
rsupply supply supply_l 0.2
lsupply supply_l vdd 0.5n
vtune_source vtune_drive 0 0.55
rtune vtune_drive vtune 1k
vband0 band0_drive 0 0
rband0 band0_drive band0 50
vband1 band1_drive 0 0
rband1 band1_drive band1 50
vband2 band2_drive 0 0
rband2 band2_drive band2 50
venable enable_drive 0 {vdd}
renable enable_drive enable 50
iref_source 0 iref 1m
riref_source iref 0 1meg
"""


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


def preamble(title):
    """Title, models, the cells and the coil, for a deck run outside a signoff deck."""
    header = spice.header_for_run(corner_name())
    cells = spice.netlist_for_run([ROOT / "circuits" / f"{cell}.spice" for cell in CIRCUITS])
    # signoff's header already includes the coil
    coil = "" if os.environ.get("SIGNOFF_HEADER") else f".include {COIL}\n"
    return f"{title}\n{header}\n.options method=gear\n{cells}{coil}.include {TOP}\n"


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
    parts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text()] if os.environ.get("SIGNOFF_NETLIST") else [
        (ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CIRCUITS]
    parts.append(TOP.read_text())
    return "\n".join(parts)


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


def settled_runs(folder, code, vtunes, vdd, tag):
    """Settled frequency and amplitude at each Vtune for one code, one transient each."""
    lines = [preamble(f"{tag} transients"), FIXTURE,
             ".ic v(xvco.tank_p)={vdd+0.05} v(xvco.tank_n)={vdd-0.05}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "save v(xvco.tank_p) v(xvco.tank_n)", f"let high = {vdd}", *code_lines(code, "high")]
    for vtune in vtunes:
        lines += [f"alter vtune_source dc = {vtune}", "tran 0.5p 3.4n 0 0.5p",
                  "let tank = v(xvco.tank_p) - v(xvco.tank_n)",
                  f"wrdata {tag}_{code}_{vtune}.txt tank", "destroy all"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines), folder, f"{tag}_{code}.sp")
    result = {}
    for vtune in vtunes:
        data = waveform.read_wrdata(folder / f"{tag}_{code}_{vtune}.txt", ["tank"])
        _, frequency, amplitude = oscillation(data)
        result[vtune] = (frequency, amplitude)
    return result
