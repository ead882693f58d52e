"""Places the drawn core, buffer and divider beside the coil and writes the top level's wire loads."""
import argparse
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
EXTRACT_TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
CELLS = ("vco_core", "vco_buffer", "vco_divider")

# placement, um, core at its own origin
# The buffer's inputs face the core at the coil's feed, so the tank taps are short,
# and the divider's clock inputs face the buffer's outputs. The coil sits above the
# core with its leads coming down onto the feed.
GAP = 5.0
COIL = {"across": 200.0, "keepout": 30.0}

# routes: net, from (cell, label), to (cell, label), Magic layer, width um
# The two tank taps are drawn as a matched pair, each as long as the farther one.
# buffer_tail carries 4 mA, so it is 2 um wide.
# The coil's leads come down on TopMetal2 over the core to the feed. Their
# inductance belongs to the coil, their capacitance to the tank.
ROUTES = [
    ("tank_p", ("coil", "tank_p"), ("vco_core", "tank_p"), "metal7", 5.0),
    ("tank_n", ("coil", "tank_n"), ("vco_core", "tank_n"), "metal7", 5.0),
    ("tank_p", ("vco_core", "tank_p"), ("vco_buffer", "tank_p"), "metal6", 2.0),
    ("tank_n", ("vco_core", "tank_n"), ("vco_buffer", "tank_n"), "metal6", 2.0),
    ("buffer_tail", ("vco_core", "buffer_tail"), ("vco_buffer", "buffer_tail"), "metal3", 2.0),
    ("out_p", ("vco_buffer", "out_p"), ("vco_divider", "out_p"), "metal3", 0.5),
    ("out_n", ("vco_buffer", "out_n"), ("vco_divider", "out_n"), "metal3", 0.5),
    ("enable", ("vco_core", "enable"), ("vco_divider", "enable"), "metal3", 0.5),
]
MATCHED = [("tank_p", "tank_n"), ("out_p", "out_n")]
NETS = list(dict.fromkeys(route[0] for route in ROUTES))
METAL = {"metal3": "Metal3", "metal6": "TopMetal1", "metal7": "TopMetal2"}


class FloorplanError(ValueError):
    pass


def wire_capacitance(tech_text):
    """Area (aF/um2) and perimeter (aF/um) capacitance to substrate of each metal, nominal style."""
    values = {}
    for kind, layer, value in re.findall(r"^\s*default(areacap|perimeter)\s+all(m\d)\s+metal\d\s+([0-9.]+)\s*$",
                                         tech_text, re.M):
        key = ("metal" + layer[1:], kind)
        values.setdefault(key, float(value))  # the first style is the nominal one
    layers = {layer for layer, _ in values}
    table = {}
    for layer in sorted(layers):
        if (layer, "areacap") not in values or (layer, "perimeter") not in values:
            raise FloorplanError(f"{layer}: area or perimeter capacitance missing")
        table[layer] = (values[(layer, "areacap")], values[(layer, "perimeter")])
    if not table:
        raise FloorplanError("no metal capacitance in the extraction rules")
    return table


def route_capacitance(length, width, layer, table):
    """Capacitance in fF of a straight route of length and width (um) on layer."""
    if layer not in table:
        raise FloorplanError(f"no capacitance for {layer}")
    if not (length >= 0 and width > 0):
        raise FloorplanError(f"route of {length} um by {width} um")
    area, perimeter = table[layer]
    return length * (area * width + 2 * perimeter) * 1e-3


def manhattan(a, b):
    return abs(a[0] - b[0]) + abs(a[1] - b[1])


def read_cell(path, name):
    if not path.is_file():
        raise FloorplanError(f"{path}: not found, run make layout first")
    cells = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name]
    if not cells:
        raise FloorplanError(f"{path}: no cell {name}")
    box = cells[0].bounding_box()
    labels = {label.text: tuple(label.origin) for label in cells[0].labels}
    return box, labels


def place(cells):
    """Offset of each cell's origin, from the cells' bounding boxes and the core's tank feed."""
    core_box, core_labels = cells["vco_core"]
    buffer_box, buffer_labels = cells["vco_buffer"]
    divider_box, divider_labels = cells["vco_divider"]
    feed_y = core_labels["tank_n"][1]
    buffer_at = (core_box[1][0] + GAP - buffer_box[0][0], feed_y - (buffer_labels["tank_p"][1] + buffer_labels["tank_n"][1]) / 2)
    buffer_right = buffer_at[0] + buffer_box[1][0]
    outputs_y = buffer_at[1] + (buffer_labels["out_p"][1] + buffer_labels["out_n"][1]) / 2
    divider_at = (buffer_right + GAP - divider_box[0][0],
                  outputs_y - (divider_labels["out_p"][1] + divider_labels["out_n"][1]) / 2)
    return {"vco_core": (0.0, 0.0), "vco_buffer": buffer_at, "vco_divider": divider_at}


def coil_leads(cells):
    """Where the coil's leads leave its footprint, straight above the core's feed."""
    core_box, core_labels = cells["vco_core"]
    bottom = core_box[1][1] + COIL["keepout"]
    return {net: (core_labels[net][0], bottom) for net in ("tank_p", "tank_n")}


def loads(cells, offsets, table):
    """Length, layer, width and capacitance of every route, summed by net."""
    pins = {name: {text: (xy[0] + offsets[name][0], xy[1] + offsets[name][1]) for text, xy in labels.items()}
            for name, (_, labels) in cells.items()}
    pins["coil"] = coil_leads(cells)
    routes = []
    for net, (cell_a, pin_a), (cell_b, pin_b), layer, width in ROUTES:
        for cell, pin in ((cell_a, pin_a), (cell_b, pin_b)):
            if pin not in pins[cell]:
                raise FloorplanError(f"{cell} has no label {pin}")
        routes.append([net, manhattan(pins[cell_a][pin_a], pins[cell_b][pin_b]), layer, width])
    for first, second in MATCHED:
        for a, b in zip([r for r in routes if r[0] == first], [r for r in routes if r[0] == second]):
            a[1] = b[1] = max(a[1], b[1])
    result = {}
    for net, length, layer, width in routes:
        result.setdefault(net, []).append((length, layer, width, route_capacitance(length, width, layer, table)))
    return result


def netlist(wires):
    lines = ["* boctune wire loads between the drawn cells",
             "* Generated by layout/floorplan.py from the three cells' GDS; do not edit.",
             f".subckt vco_wires {' '.join(NETS)} vss"]
    for net, routes in wires.items():
        for length, layer, width, _ in routes:
            lines.append(f"* {net}: {length:.1f} um of {METAL.get(layer, layer)} {width:g} um wide")
        lines.append(f"xwire_{net} {net} vss cparasitic c={sum(route[3] for route in routes):.2f}f")
    lines.append(".ends vco_wires")
    return "\n".join(lines) + "\n"


def plot(cells, offsets, wires, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle, RegularPolygon

    figure, axes = plt.subplots(figsize=(6, 6.5))
    colours = {"vco_core": "#4060e0", "vco_buffer": "#40a040", "vco_divider": "#d08020"}
    for name, (box, labels) in cells.items():
        x, y = offsets[name]
        (x0, y0), (x1, y1) = box
        axes.add_patch(Rectangle((x0 + x, y0 + y), x1 - x0, y1 - y0, fill=False, lw=1.5, ec=colours[name]))
        axes.text((x0 + x1) / 2 + x, y1 + y + 3, name, ha="center", fontsize=8, color=colours[name])
    core_box = cells["vco_core"][0]
    centre = (0.0, core_box[1][1] + COIL["keepout"] + COIL["across"] / 2)
    axes.add_patch(RegularPolygon(centre, 8, radius=COIL["across"] / 2 / 0.9239, orientation=0.3927,
                                  fill=False, ls="--", ec="0.4"))
    axes.text(*centre, "coil\n(lumped model, not drawn)", ha="center", va="center", fontsize=8, color="0.4")
    axes.set_aspect("equal")
    axes.autoscale_view()
    axes.set_xlim(-130, 200)
    axes.set_ylim(core_box[0][1] - 10, centre[1] + COIL["across"] / 2 + 25)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    for net in ("tank_p", "tank_n"):
        x = cells["vco_core"][1][net][0]
        axes.plot([x, x], [cells["vco_core"][1][net][1], core_box[1][1] + COIL["keepout"]], lw=2, color="0.6")
    text = "\n".join(f"{net}: {sum(r[3] for r in routes):.1f} fF" for net, routes in wires.items())
    axes.text(0.98, 0.02, text, transform=axes.transAxes, ha="right", va="bottom", fontsize=7, family="monospace")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout")
    parser.add_argument("--out", type=Path, default=ROOT / "circuits" / "vco_wires.spice")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "plots" / "floorplan.png")
    args = parser.parse_args(argv)

    if not EXTRACT_TECH.is_file():
        raise FloorplanError(f"{EXTRACT_TECH}: not found")
    table = wire_capacitance(EXTRACT_TECH.read_text())
    cells = {name: read_cell(args.gds / f"{name}.gds", name) for name in CELLS}
    offsets = place(cells)
    wires = loads(cells, offsets, table)
    args.out.write_text(netlist(wires))
    plot(cells, offsets, wires, args.plot)
    for name, (x, y) in offsets.items():
        print(f"{name} at ({x:.2f}, {y:.2f}) um")
    for net, routes in wires.items():
        print(f"wire_{net}_ff = {sum(route[3] for route in routes):.2f}")
    print(f"wrote {args.out} and {args.plot}")


if __name__ == "__main__":
    try:
        main()
    except FloorplanError as error:
        sys.exit(f"floorplan: {error}")
