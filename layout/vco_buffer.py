"""Draws the boctune output buffer (vco_buffer) from the kit's PCells into build/layout/vco_buffer.gds."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (LAYER, OUT, TECH, VIA, box, label, pcell, place, snap, stack, start,  # noqa: E402,F401
                     via_array, via_box, write)


# sizes, um (w is the width of one finger)
PAIR = {"w": 2.0, "l": 0.13, "pattern": "ABBA" * 3}  # units of two fingers around a drain
LOAD = {"w": 4.0, "l": 2.2}
DRAIN = {"A": "out_n", "B": "out_p"}
GATE = {"A": "tank_p", "B": "tank_n"}

# floorplan, um, mirrored about the row's centre line at y = 0
ROW_X = 2.0
LINE = (1.16, 1.56)  # tank lines over the gate straps
TAIL_HALF = 0.8  # buffer_tail strap at the left edge
LOAD_GAP = 1.7  # from the row's end to the loads
VDD_WIDTH = 2.0
VSS = (4.3, 5.8)  # substrate tie and vss strap, each side


library, top = start("vco_buffer")


# finger row

def row(x, y, w, l, strips, gates, top_nets, buses):
    """One multi-finger nmos PCell, origin at the active's lower left corner.

    strips holds the net of every diffusion strip and gates the net of every finger. A gate
    named "dummy" is tied to the outer strip, with a strap above and below the row. Buses are Metal2 straps over the
    active, (y0, y1) from its lower edge, with a via on each strip of their net. Gate nets in
    top_nets are contacted above the row, the others below it.
    """
    pitch = l + 0.38
    place(pcell("nmos", w=f"{w * len(gates):.3f}u", l=f"{l}u", ng=len(gates)), x, y)
    strip_x = [x + 0.15 + k * pitch for k in range(len(strips))]
    gate_x = [s + pitch / 2 for s in strip_x[:-1]]
    half = max(l / 2, 0.15)
    straps = {}
    start = 0
    for k in range(1, len(gates) + 1):
        if k < len(gates) and gates[k] == gates[start]:
            continue
        net = gates[start]
        first, last = gate_x[start] - half, gate_x[k - 1] + half
        sides = [net not in top_nets]
        if net == "dummy":
            outer = 0 if start == 0 else len(strips) - 1
            first = min(first, strip_x[outer] - 0.08)
            last = max(last, strip_x[outer] + 0.08)
            box(1, strip_x[outer] - 0.08, y - 0.25, strip_x[outer] + 0.08, y + w + 0.25)
            sides = [True, False]
        for bottom in sides:
            base = y - 0.48 if bottom else y + w + 0.10
            box("poly", first, base, last, base + 0.38)
            for c in range(start, k):
                cy = base + (0.07 if bottom else 0.15)
                box("cont", gate_x[c] - 0.08, cy, gate_x[c] + 0.08, cy + 0.16)
            m1 = base + (0.02 if bottom else 0.10)
            box(1, first, m1, last, m1 + 0.26)
            straps.setdefault(net, []).append((first, m1, last, m1 + 0.26))
        start = k
    bus_boxes = {}
    for net, (b0, b1) in buses.items():
        xs = [sx for sx, n in zip(strip_x, strips) if n == net]
        for sx in xs:
            box(1, sx - 0.105, y + b0, sx + 0.105, y + b1)
            via_box(1, sx - 0.095, y + (b0 + b1) / 2 - 0.095, sx + 0.095, y + (b0 + b1) / 2 + 0.095)
        bus_boxes[net] = (min(xs) - 0.3, y + b0, max(xs) + 0.3, y + b1)
        box(2, *bus_boxes[net])
    return {"strips": strip_x, "gates": gate_x, "straps": straps, "buses": bus_boxes,
            "right": x + 0.3 + len(gates) * pitch}


# input pair

def pair():
    """One row of ABBA units with a dummy at each end, so both sides share a centroid.

    A takes tank_p and drains into out_n. Its gates are contacted below the row and B's above
    it, and the output buses sit on the same sides, so the row is mirrored about its centre
    line in everything but the order of the units.
    """
    w, l = PAIR["w"], PAIR["l"]
    strips, gates = ["buffer_tail", "buffer_tail"], ["dummy"]
    for unit in PAIR["pattern"]:
        strips += [DRAIN[unit], "buffer_tail"]
        gates += [GATE[unit]] * 2
    strips.append("buffer_tail")
    gates.append("dummy")
    buses = {"out_n": (0.1, 0.5), "buffer_tail": (0.75, 1.25), "out_p": (1.5, 1.9)}
    result = row(ROW_X, -w / 2, w, l, strips, gates, ["tank_n"], buses)

    # gate straps joined end to end and covered by the tank lines
    inner = (result["gates"][1] - 0.15, result["gates"][-2] + 0.15)
    for net, side in (("tank_p", -1), ("tank_n", 1)):
        strap = result["straps"][net][0]
        box(1, inner[0], strap[1], inner[1], strap[3])
        box(2, 0.0, side * LINE[0], inner[1], side * LINE[1])
        cy = (strap[1] + strap[3]) / 2
        for gx, gate in zip(result["gates"], gates):
            if gate == net:
                via_box(1, gx - 0.095, cy - 0.095, gx + 0.095, cy + 0.095)
        label(2, net, 0.3, side * sum(LINE) / 2)

    # buffer_tail on Metal2 and Metal3 out to the left edge
    bus = result["buses"]["buffer_tail"]
    stack(bus[0], bus[1], bus[2], bus[3], 2, 3)
    for level in (2, 3):
        box(level, 0.0, -TAIL_HALF, bus[0] + 0.5, TAIL_HALF)
    via_array(2, 0.0, -TAIL_HALF, bus[0] - 0.3, TAIL_HALF)
    label(3, "buffer_tail", 0.5, 0.0)

    # both output buses start at the first drain
    first = min(result["buses"]["out_n"][0], result["buses"]["out_p"][0])
    for net in ("out_n", "out_p"):
        bus = result["buses"][net]
        box(2, first, bus[1], bus[2], bus[3])
    return result


# loads

def loads(x, buses, right):
    """rppd loads mirrored about the centre line, each inner head on its output bus and
    each outer head on the vdd bar. The outputs run on under the bar to the right edge."""
    w, l = LOAD["w"], LOAD["l"]
    vdd_x = x + w + 0.7
    for net, side in (("out_p", 1), ("out_n", -1)):
        bus = buses[net]
        head = (bus[1] + 0.05, bus[1] + 0.35) if side > 0 else (bus[3] - 0.35, bus[3] - 0.05)
        origin = side * (abs(head[0 if side > 0 else 1]) + 0.43)
        place(pcell("rppd", w=f"{w}u", l=f"{l}u", b="0"), x, origin, mirrored=side < 0)
        box(2, bus[2], bus[1], right, bus[3])
        via_array(1, x + 0.02, head[0], x + w - 0.02, head[1])
        label(2, net, right - 0.3, (bus[1] + bus[3]) / 2)

        outer = side * (abs(origin) + l + 0.13)
        arm = sorted((outer, outer + side * 0.3))
        box(1, x + 0.02, arm[0], vdd_x + VDD_WIDTH, arm[1])
        pad = sorted((outer + side * 0.3, outer - side * 0.5))
        stack(vdd_x, pad[0], vdd_x + VDD_WIDTH, pad[1], 1, 3)
        reach = abs(outer) + 0.3
    box(3, vdd_x, -reach, vdd_x + VDD_WIDTH, reach)
    label(3, "vdd", vdd_x + VDD_WIDTH / 2, 0.0)


# substrate ties

def ties(right):
    """A tie under each vss strap, across the whole cell."""
    length = VSS[1] - VSS[0]
    for side in (-1, 1):
        y0 = VSS[0] if side > 0 else -VSS[1]
        # The PCell's implant overhangs its active by 0.03 um.
        place(pcell("ptap1", w=f"{right - 0.06:.3f}u", l=f"{length - 0.06:.3f}u"), 0.03, y0 + 0.03)
        stack(0.0, y0, right, y0 + length, 1, 2)
    label(2, "vss", 0.5, -(VSS[0] + VSS[1]) / 2)


# assembly

pair_row = pair()
load_x = pair_row["right"] + LOAD_GAP
edge = load_x + LOAD["w"] + 0.7 + VDD_WIDTH + 0.8
loads(load_x, pair_row["buses"], edge)
ties(edge)

# vss straps joined by Metal1 at both ends of the row
for x in (ROW_X - 1.2, pair_row["right"] + 0.5):
    box(1, x, -VSS[0] - 0.2, x + 0.5, VSS[0] + 0.2)

os.makedirs(OUT, exist_ok=True)
library.write_gds(os.path.join(OUT, "vco_buffer.gds"))

length = pair_row["gates"][-2] + 0.15
print(f"tank lines: Metal2 {LINE[1] - LINE[0]:.2f} x {length:.2f} um each, at y = +-{sum(LINE) / 2:.2f} um")
print(f"cell: {edge:.2f} x {2 * VSS[1]:.2f} um, lower left corner at (0, {-VSS[1]:.2f})")
print(f"wrote {os.path.join(OUT, 'vco_buffer.gds')}")
