"""Draws the boctune core (vco_core) from the kit's PCells into build/layout/vco_core.gds."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (LAYER, OUT, TECH, VIA, box, label, pcell, place, snap, stack, start,  # noqa: E402,F401
                     via_array, via_box, write)


# sizes, um (w is the width of one finger)
PAIR = {"w": 2.0, "l": 0.13, "units": 6, "rows": 2}  # units of two fingers, per half and row
VARACTOR = {"w": 3.0, "l": 0.2, "cells": 18, "coupling": 21.7}
VARACTOR_FEED = {"w": 0.5, "l": 2.9}
SEGMENT = {"w": 3.0, "l": 0.2, "cells": 5, "coupling": 11.4}
SEGMENT_FEED = {"w": 0.5, "l": 10.4}
SEGMENT_X = 33.2  # outboard of the main coupling MIM
SEGMENT_PARKED = 19.0  # one side's parked cells behind their MIM, fF, for the lines' weighting
SWITCH = {"tg_n": (5.0, 2), "tg_p": (5.0, 4), "park": (1.0, 1), "inv_n": (1.0, 1), "inv_p": (2.0, 1)}
SWITCH_Y = 31.0
BANK = {"unit": 6.1, "fixed": 1.3, "w": 10.0, "l": 0.13, "fingers": 6, "order": [2, 1, 2, 0, 2, 1, 2]}
BANK_PULLDOWN = {"w": 1.0, "l": 0.13}
BANK_FEED = {"w": 0.5, "l": 96.0}
BANK_DIVIDER = {"w": 1.0, "l": 25.0}
MIRROR = {"xref": (8, 10.0), "xcore": (28, 10.0), "xbuffer": (32, 10.0),  # fingers and their width
          "xleg0": (2, 6.0), "xleg1": (4, 6.0), "xleg2": (8, 6.0)}
MIRROR_L = 1.0
MIRROR_UNITS = 12  # units of two fingers in one row at most
MIRROR_DRAINS = {"xref": "mirror_gate", "xcore": "tail", "xleg0": "leg0", "xleg1": "leg1", "xleg2": "leg2",
                 "xbuffer": "buffer_tail"}
TAIL_SWITCH = {"w": 3.0, "l": 0.13, "xswitch0": 1, "xswitch1": 2, "xswitch2": 4}
STEER = {"w": 10.0, "l": 0.13, "fingers": 2}
INVERTER = {"w": 4.0, "l": 0.13}
PULLUP = {"w": 0.5, "l": 46.0}
TAIL_CAP = 51.6
DIVIDER_SWITCH = {"w": 2.0, "l": 0.13}
DIVIDER_TOP = {"w": 3.0, "l": 0.13, "fingers": 2}
REFERENCE_SWITCH = {"w": 10.0, "l": 0.13, "fingers": 16}
GATE_PULLDOWN = {"w": 1.0, "l": 0.13}
ENABLE_N_X = -33.5  # Metal4 line from the enable inverter up to the divider's upper switch

# floorplan, um
TANK_X = 14.0
TANK_WIDTH = 8.0
FIXED_EDGE = 12.9
FIXED_TOP = -3.4  # the fixed MIM grows downwards, clear of the varactors' TopMetal1


library, top = start("vco_core")


def tie(x, y, width, length=0.78):
    """Substrate tie with its Metal1 spanning the tie."""
    place(pcell("ptap1", w=f"{width}u", l=f"{length}u"), x, y)
    box(1, x, y + 0.09, x + width, y + length - 0.09)
    return (x, y + 0.09, x + width, y + length - 0.09)


# finger rows

def row(x, y, w, l, strips, gates, top_nets, buses, vias=1, wide_dummy=False, device="nmos"):
    """One multi-finger MOS PCell, origin at the active's lower left corner.

    strips holds the net of every diffusion strip and gates the net of every finger. A gate
    named "dummy" is tied to the outer strip below the row, and with wide_dummy to the inner
    one too. Buses are Metal2 straps over the active, (y0, y1) from its lower edge, with vias
    on each strip of their net. Gate nets in top_nets are contacted above the row.
    """
    pitch = l + 0.38
    place(pcell(device, w=f"{w * len(gates):.3f}u", l=f"{l}u", ng=len(gates)), x, y)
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
        if net == "dummy":
            outer = 0 if start == 0 else len(strips) - 1
            inner = 1 if start == 0 else len(strips) - 2
            reach = [outer, inner] if wide_dummy and strips[inner] == strips[outer] else [outer]
            first = min([first] + [strip_x[k] - 0.08 for k in reach])
            last = max([last] + [strip_x[k] + 0.08 for k in reach])
            box(1, strip_x[outer] - 0.08, y - 0.25, strip_x[outer] + 0.08, y)
        bottom = net not in top_nets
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
            via_array(1, sx - 0.105, y + b0, sx + 0.105, y + b1) if vias > 1 else \
                via_box(1, sx - 0.095, y + (b0 + b1) / 2 - 0.095, sx + 0.095, y + (b0 + b1) / 2 + 0.095)
        bus_boxes[net] = (min(xs) - 0.3, y + b0, max(xs) + 0.3, y + b1)
        box(2, *bus_boxes[net])
    return {"strips": strip_x, "gates": gate_x, "straps": straps, "buses": bus_boxes,
            "right": x + 0.3 + len(gates) * pitch, "top": y + w}


# varactors

def varactor(side, y, sizes=VARACTOR, feed=VARACTOR_FEED, cx=TANK_X, feed_x=6.0, net=None):
    """One varactor half with its coupling MIM and gate feed, mirrored about the tank axis."""
    net = net or ("gate_p" if side < 0 else "gate_n")
    size = sizes["coupling"]
    cx = side * cx
    place(pcell("cmim", w=f"{size}u", l=f"{size}u"), cx - size / 2, y)
    cells = sizes["cells"]
    width = 0.3 + cells * (sizes["l"] + 0.38)
    rx = cx - width / 2
    ry = y + size + 3.0
    r = row(rx, ry, sizes["w"], sizes["l"], ["vss"] * (cells + 1), [net] * cells, [], {})
    gate = r["straps"][net][0]
    stack(gate[0], gate[1] - 0.8, gate[2], gate[3], 1, 5)
    box(5, gate[0], y + size, gate[2], gate[3])

    feed_x = side * feed_x - (feed["w"] if side < 0 else 0)
    feed_y = gate[1] + 0.43
    place(pcell("rppd", w=f"{feed['w']}u", l=f"{feed['l']}u", b="0"), feed_x, feed_y)
    box(1, min(gate[0], feed_x + 0.02), gate[1], max(gate[2], feed_x + 0.48), gate[3])
    vtune_y = feed_y + feed["l"] + 0.13

    tie_y = ry + sizes["w"] + 0.6
    tie_box = tie(rx, tie_y, width)
    for sx in r["strips"]:
        box(1, sx - 0.08, ry + sizes["w"] - 0.1, sx + 0.08, tie_box[1] + 0.1)
    return {"tie": tie_box, "vtune": (feed_x, vtune_y), "mim": (cx - size / 2, y, cx + size / 2, y + size)}


def segment(side, vss_y):
    """band2 segment outboard of the main MIM, its top plate joined to the main one on TopMetal1."""
    half = varactor(side, 0.0, SEGMENT, SEGMENT_FEED, SEGMENT_X, SEGMENT_X - 3.7, "seg_p" if side < 0 else "seg_n")
    mim = half["mim"]
    inner = side * (TANK_X + VARACTOR["coupling"] / 2 - 1.0)
    box(6, inner, 0.5, mim[2] - 1.0 if side < 0 else mim[0] + 1.0, 6.0)
    tie_box = half["tie"]
    outer = side * (SEGMENT_X + 2.3)
    box(1, outer - 0.4, tie_box[1], outer + 0.4, vss_y[1])
    box(1, side * (TANK_X + 5.0), vss_y[0], outer + side * 0.4, vss_y[1])
    box(1, min(outer, tie_box[0 if side > 0 else 2]), tie_box[1], max(outer, tie_box[0 if side > 0 else 2]),
        tie_box[3])
    return half["vtune"]


def segment_switch(vtune_y, band2_y, feeds):
    """Transmission gate, park device and band2 inverter above the vtune strap."""
    y = SWITCH_Y
    w_tg, n_tg = SWITCH["tg_n"]
    tg_n = row(-4.32, y, w_tg, 0.13, ["vtune", "seg_bias", "vtune"], ["band2"] * n_tg, ["band2"],
               {"vtune": (0.3, 2.2), "seg_bias": (2.8, 4.7)})
    w_p, n_p = SWITCH["tg_p"]
    tg_p = row(3.0, y, w_p, 0.13, ["vtune", "seg_bias", "vtune", "seg_bias", "vtune"], ["band2_n"] * n_p,
               ["band2_n"], {"vtune": (0.3, 2.2), "seg_bias": (2.8, 4.7)}, device="pmos")
    park = row(-7.0, y, SWITCH["park"][0], 0.13, ["vss", "seg_bias"], ["band2_n"], ["band2_n"], {})
    inv_n = row(-10.0, y, SWITCH["inv_n"][0], 0.13, ["band2_n", "vss"], ["band2"], ["band2"], {})
    inv_p = row(6.3, y, SWITCH["inv_p"][0], 0.13, ["band2_n", "vdd"], ["band2"], ["band2"],
                {"band2_n": (0.2, 0.8)}, device="pmos")

    # n-well over both PMOS and their tap
    tap_x = 7.5
    place(pcell("ntap1", w="0.78u", l=f"{SWITCH['inv_p'][0]}u"), tap_x, y)
    top.add(gdstk.rectangle((2.69, y - 0.31), (snap(tap_x + 0.78 + 0.24), y + w_p + 0.31), layer=31, datatype=0))
    vdd_strip = inv_p["strips"][1]
    box(1, vdd_strip - 0.08, y + 0.5, tap_x + 0.5, y + 1.5)

    # vtune from the main strap up to both gates' outer strips
    for x, bus in ((-2.95, tg_n["buses"]["vtune"]), (2.95, tg_p["buses"]["vtune"])):
        box(2, x - 0.15, vtune_y[0], x + 0.15, bus[3])
        via_box(1, x - 0.095, (vtune_y[0] + vtune_y[1]) / 2 - 0.095, x + 0.095, (vtune_y[0] + vtune_y[1]) / 2 + 0.095)

    # seg_bias: the park's drain on Metal1 below the rows, the gates' buses on Metal4
    middle = tg_n["strips"][1]
    park_drain = park["strips"][1]
    box(1, middle - 0.08, y - 0.7, middle + 0.08, y + 0.1)
    box(1, park_drain - 0.08, y - 0.7, park_drain + 0.08, y + 0.1)
    box(1, park_drain - 0.08, y - 0.7, middle + 0.08, y - 0.4)
    seg_y = (y + 3.4, y + 3.9)
    for bus in (tg_n["buses"]["seg_bias"], tg_p["buses"]["seg_bias"]):
        cx = (bus[0] + bus[2]) / 2
        stack(cx - 0.25, seg_y[0], cx + 0.25, seg_y[1], 2, 4)
    for feed in feeds:
        fx = feed[0] + 0.25
        box(4, fx - 0.25, feed[1], fx + 0.25, seg_y[1])
        stack(fx - 0.25, feed[1], fx + 0.25, feed[1] + 0.3, 1, 4)
    box(4, feeds[0][0], seg_y[0], feeds[1][0] + 0.5, seg_y[1])

    # vss of the park device and the inverter onto the main tie strap
    for device, k in ((park, 0), (inv_n, 1)):
        sx = device["strips"][k]
        box(1, sx - 0.08, vtune_y[1] + 0.5, sx + 0.08, y + 0.1)

    # band2: every gate down to the Metal3 line over the switches, and on to the bank's band2 line
    band2_line = (y + 6.5, y + 6.8)
    for device in (tg_n, inv_n, inv_p):
        strap = device["straps"]["band2"][0]
        cx, cy = (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2
        box(1, strap[0], strap[1], strap[2], strap[3] + 0.1)
        via_box(1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        box(2, cx - 0.15, cy - 0.15, cx + 0.15, band2_line[1])
        via_box(2, cx - 0.095, band2_line[0] + 0.055, cx + 0.095, band2_line[0] + 0.245)
    left = (inv_n["straps"]["band2"][0][0] + inv_n["straps"]["band2"][0][2]) / 2
    right = (inv_p["straps"]["band2"][0][0] + inv_p["straps"]["band2"][0][2]) / 2
    box(3, left - 0.15, band2_line[0], right + 0.15, band2_line[1])
    box(3, BAND_X[2] - 0.15, band2_y, BAND_X[2] + 0.15, band2_line[1])

    # band2_n: the inverter's drains to the gate of the park device and the PMOS gate, on Metal4
    line = (y + 7.4, y + 7.7)
    drops = []
    for device in (park, tg_p):
        strap = device["straps"]["band2_n"][0]
        cx, cy = (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2
        box(1, strap[0], strap[1], strap[2], strap[3] + 0.1)
        via_box(1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        drops.append((cx, cy - 0.15))
    n_drain = inv_n["strips"][0]
    box(1, n_drain - 0.08, y - 0.7, n_drain + 0.08, y + 0.1)
    box(1, n_drain - 0.6, y - 0.7, n_drain + 0.08, y - 0.4)
    via_box(1, n_drain - 0.545, y - 0.645, n_drain - 0.355, y - 0.455)
    drops.append((n_drain - 0.45, y - 0.7))
    bus = inv_p["buses"]["band2_n"]
    box(2, 5.75, bus[1], bus[2], bus[3])
    drops.append((5.9, bus[1]))
    for cx, low in drops:
        box(2, cx - 0.15, low, cx + 0.15, line[1])
        via_box(2, cx - 0.095, line[0] + 0.055, cx + 0.095, line[0] + 0.245)
        box(3, cx - 0.25, line[0], cx + 0.25, line[1])
        via_box(3, cx - 0.095, line[0] + 0.055, cx + 0.095, line[0] + 0.245)
    box(4, min(x for x, _ in drops) - 0.2, line[0], max(x for x, _ in drops) + 0.2, line[1])
    return {"vdd": (tap_x + 0.1, y + 0.2, tap_x + 0.68, y + 1.8), "top": y + 9.0}


# band bank

BAND_X = {0: -0.7, 1: 0.0, 2: 0.7}
VSS_X = 1.6
BANK_PITCH = BANK["w"] + 3.6
MID_Y = -7.2
BANK_TOP = MID_Y - 1.0 - (BANK["unit"] / 2 + 0.75 + BANK["w"] / 2)
FEED_X = 19.0
FEED_PITCH = 5.6
VDD_X = -(FEED_X + 3 * FEED_PITCH + 0.5)
FEED_TOP = -8.9


def feed(x, step, length, width):
    """A bias feed folded into four rppd segments in series, both ends at the top."""
    segment = length / 4
    xs = [x + j * step for j in range(4)]
    for sx in xs:
        place(pcell("rppd", w=f"{width}u", l=f"{segment}u", b="0"), sx, FEED_TOP - segment)
    for j, y in ((0, FEED_TOP - segment - 0.43), (1, FEED_TOP + 0.13), (2, FEED_TOP - segment - 0.43)):
        box(1, min(xs[j], xs[j + 1]) + 0.02, y, max(xs[j], xs[j + 1]) + width - 0.02, y + 0.3)
    return xs[0], xs[3]


def bank_row(r, bit, pulldown):
    y = BANK_TOP - BANK_PITCH * r
    unit = BANK["unit"]
    for side in (-1, 1):
        place(pcell("cmim", w=f"{unit}u", l=f"{unit}u"), side * TANK_X - unit / 2, y)
    fingers = BANK["fingers"]
    pitch = BANK["l"] + 0.38
    width = 0.3 + fingers * pitch
    w = BANK["w"]
    active = y + unit / 2 - w / 2
    band = f"band{bit}"
    strips = ["sw_p" if k % 2 == 0 else "sw_n" for k in range(fingers + 1)]
    buses = {"sw_p": (0.3, w / 2 - 0.3), "sw_n": (w / 2 + 0.3, w - 0.3)}
    switch = row(-width / 2, active, BANK["w"], BANK["l"], strips, [band] * fingers, [band], buses, vias=2)
    strap = switch["straps"][band][0]
    for side, net in ((-1, "sw_p"), (1, "sw_n")):
        bus = switch["buses"][net]
        edge = side * (TANK_X - unit / 2 - 0.6)
        stack(side * 8.3, active - 0.3, side * 10.3, active + w + 0.3, 2, 5)
        box(5, edge, active - 0.3, side * 8.3, active + w + 0.3)
        box(2, bus[0] if side < 0 else bus[2], bus[1], side * 8.3, bus[3])
    stack(BAND_X[bit] - 0.25, strap[1], BAND_X[bit] + 0.25, strap[1] + 0.55, 1, 3)

    tie_box = tie(-8.6, active - 1.64, 17.2)
    for side in (-1, 1):
        stack(side * VSS_X - 0.5, tie_box[1], side * VSS_X + 0.5, tie_box[3], 1, 4)
    if pulldown:
        for side, net in ((-1, "sw_p"), (1, "sw_n")):
            x = -8.0 if side < 0 else 8.0 - 0.81
            strips = ["vss", net] if side < 0 else [net, "vss"]
            level = active + (buses[net][0] - 0.2)
            p = row(x, level, BANK_PULLDOWN["w"], BANK_PULLDOWN["l"], strips, [band], [band], {net: (0.2, 0.8)})
            source = p["strips"][0 if side < 0 else 1]
            box(1, source - 0.08, tie_box[3] - 0.1, source + 0.08, level + 0.1)
            pad = p["straps"][band][0]
            box(1, pad[0], pad[1], pad[2], strap[3])
            box(1, min(pad[0], strap[0]), strap[1], max(pad[2], strap[2]), strap[3])
    return {"y": y, "plate": (y - 0.6, y + unit + 0.6), "stack": (active - 0.3, active + w + 0.3), "tie": tie_box,
            "low": min(y - 0.6, active - 1.64)}


def bank():
    rows = [bank_row(r, bit, BANK["order"].index(bit) == r) for r, bit in enumerate(BANK["order"])]
    bottom = rows[-1]["y"]
    for bit, x in BAND_X.items():
        box(3, x - 0.15, rows[-1]["low"], x + 0.15, rows[BANK["order"].index(bit)]["stack"][1] + 0.6)
        label(3, f"band{bit}", x, rows[-1]["low"] + 0.5)

    # rows of one bit joined beside the switches, bit 2 on Metal4 and bit 1 on Metal3
    for bit, level, x in ((2, 4, 7.7), (1, 3, 7.0)):
        mine = [rows[r] for r, b in enumerate(BANK["order"]) if b == bit]
        for side in (-1, 1):
            box(level, side * x - 0.2, mine[-1]["stack"][0], side * x + 0.2, mine[0]["stack"][1])
            for member in mine:
                box(level, side * 8.3, member["stack"][0], side * (x - 0.2), member["stack"][1])

    # bias feeds, innermost for the highest row so the Metal5 arms never cross
    firsts = sorted(BANK["order"].index(bit) for bit in set(BANK["order"]))
    for side in (-1, 1):
        for i, r in enumerate(firsts):
            x = side * (FEED_X + i * FEED_PITCH) - (BANK_FEED["w"] if side < 0 else 0)
            sw_end, mid_end = feed(x, side * 1.4, BANK_FEED["l"], BANK_FEED["w"])
            plate = rows[r]["plate"]
            arm = (plate[0] + plate[1]) / 2
            stack(sw_end - 0.2, FEED_TOP + 0.13, sw_end + 0.7, FEED_TOP + 0.93, 1, 5)
            box(5, sw_end - 0.2, arm - 0.5, sw_end + 0.7, FEED_TOP + 0.93)
            box(5, sw_end + 0.25, arm - 0.5, side * TANK_X, arm + 0.5)
            stack(mid_end - 0.2, FEED_TOP + 0.13, mid_end + 0.7, FEED_TOP + 0.93, 1, 2)
            box(2, mid_end - 0.2, FEED_TOP + 0.13, mid_end + 0.7, MID_Y + 0.4)

    # vdd/2 divider at the outer ends of the feeds
    width, length = BANK_DIVIDER["w"], BANK_DIVIDER["l"]
    for side, net in ((-1, "vdd"), (1, "vss")):
        x = side * (FEED_X + 3 * FEED_PITCH) - (width if side < 0 else 0)
        place(pcell("rppd", w=f"{width}u", l=f"{length}u", b="0"), x, FEED_TOP - length)
        stack(x - 0.2, FEED_TOP + 0.13, x + width + 0.2, FEED_TOP + 0.93, 1, 2)
        box(2, x - 0.2, FEED_TOP + 0.13, x + width + 0.2, MID_Y + 0.4)
        end = FEED_TOP - length - 0.43
        if net == "vdd":
            box(1, x, end, x + width, end + 0.3)
            top_switch = divider_top(x, end)
        else:
            route = rows[2]["tie"][1] - 0.7
            enable = divider_switch(x, end, route)
            box(2, VSS_X - 0.5, route - 0.2, x + width + 0.2, route + 0.2)
            stack(VSS_X - 0.5, route - 0.25, VSS_X + 0.5, route + 0.25, 2, 4)
    return {"rows": rows, "enable": enable, "top_switch": top_switch}


def divider_top(x, end):
    """Upper divider switch below the divider's vdd end, drain up into it, with its n-well tap."""
    w, l, fingers = DIVIDER_TOP["w"], DIVIDER_TOP["l"], DIVIDER_TOP["fingers"]
    sx, active = x + 0.2, end - 1.07 - w
    switch = row(sx, active, w, l, ["vdd", "mid_high", "vdd"], ["enable_n"] * fingers, [],
                 {"vdd": (0.3, w - 0.3)}, vias=2, device="pmos")
    drain = switch["strips"][1]
    box(1, drain - 0.08, active + w - 0.1, drain + 0.08, end + 0.1)
    place(pcell("ntap1", w="1u", l="1u"), switch["right"] + 0.5, active + 0.5)
    bus = switch["buses"]["vdd"]
    box(2, bus[0], bus[1], switch["right"] + 1.5, bus[3])
    via_array(1, switch["right"] + 0.6, active + 0.6, switch["right"] + 1.4, active + 1.4)
    label(2, "vdd", (bus[0] + bus[2]) / 2, (bus[1] + bus[3]) / 2)
    strap = switch["straps"]["enable_n"][0]
    box(1, strap[0], strap[1], ENABLE_N_X + 0.25, strap[3])
    stack(ENABLE_N_X - 0.25, strap[1] - 0.3, ENABLE_N_X + 0.25, strap[3], 1, 4)
    return {"vdd": bus, "enable_n": strap[3]}


def divider_switch(x, end, route):
    """Enable switch below the divider's vss end, with its own tie, source down to the route."""
    w, l = DIVIDER_SWITCH["w"], DIVIDER_SWITCH["l"]
    active = end - 1.7 - w
    switch = row(x, active, w, l, ["mid_low", "vss"], ["enable"], [], {})
    drain, source = switch["strips"]
    box(1, drain - 0.08, active + w - 0.1, drain + 0.08, end + 0.3)
    box(1, drain - 0.2, end, drain + 0.2, end + 0.3)
    cy = active + w / 2
    box(1, source - 0.105, cy - 0.3, source + 0.105, cy + 0.3)
    via_box(1, source - 0.095, cy - 0.095, source + 0.095, cy + 0.095)
    tie_box = tie(x - 1.9, active, 0.78, w)
    via_box(1, tie_box[0] + 0.295, cy - 0.095, tie_box[0] + 0.485, cy + 0.095)
    box(2, tie_box[0] + 0.14, cy - 0.2, source + 0.2, cy + 0.2)
    box(2, source - 0.2, route - 0.2, source + 0.3, cy + 0.2)
    strap = switch["straps"]["enable"][0]
    box(1, x - 1.0, strap[1], strap[2], strap[3])
    gy = (strap[1] + strap[3]) / 2
    stack(x - 1.0, gy - 0.25, x - 0.5, gy + 0.25, 1, 3)
    return (x - 0.75, gy)


def fixed_caps(y):
    """Fixed tank MIM, its two halves facing opposite ways."""
    size = BANK["fixed"]
    # The two arms share the halves' height, so they narrow with a small MIM.
    height = min(1.4, size - 0.3)
    for side in (-1, 1):
        # The inner edge stays put, clear of the other half's crossing arm.
        place(pcell("cmim", w=f"{size}u", l=f"{size}u"), side * FIXED_EDGE - (size if side < 0 else 0), y)
        arm = y - 0.6 if side < 0 else y + size + 0.6 - height
        inner = side * (FIXED_EDGE - 0.6)
        box(5, inner, arm, -side * 10.0, arm + height)
        stack(-side * 10.0, arm, -side * 11.8, arm + height, 5, 6)
        box(6, -side * 10.0, arm - 0.2, -side * 11.8, arm + height + 0.2)


# cross-coupled pair

BANK_LOW = min(BANK_TOP - BANK_PITCH * (len(BANK["order"]) - 1) - 0.6,
               BANK_TOP - BANK_PITCH * (len(BANK["order"]) - 1) + BANK["unit"] / 2 - BANK["w"] / 2 - 1.64)
PAIR_TOP = BANK_LOW - 4.0
PAIR_ROW_PITCH = 4.5
TAIL_X = 3.0


def pair():
    """Two rows, ABAB over BABA, with a dummy at each end. A has its drain on tank_p."""
    w, l = PAIR["w"], PAIR["l"]
    drain = {"A": "tank_p", "B": "tank_n"}
    gate = {"A": "tank_n", "B": "tank_p"}
    buses = {"tank_n": (0.05, 0.5), "tail": (0.75, 1.25), "tank_p": (1.5, 1.95)}
    fingers = 4 * PAIR["units"] + 2
    x = -(0.3 + fingers * (l + 0.38)) / 2
    rows = []
    for r in range(PAIR["rows"]):
        y = PAIR_TOP - PAIR_ROW_PITCH * r
        pattern = "AB" * PAIR["units"] if r % 2 == 0 else "BA" * PAIR["units"]
        strips, gates = ["tail", "tail"], ["dummy"]
        for unit in pattern:
            strips += [drain[unit], "tail"]
            gates += [gate[unit]] * 2
        strips.append("tail")
        gates.append("dummy")
        result = row(x, y, w, l, strips, gates, ["tank_n"], buses)
        rows.append(result)

        # mirrored cross-coupling, tank_p to the left block and tank_n to the right
        for net, side in (("tank_p", -1), ("tank_n", 1)):
            bus = result["buses"][net]
            box(2, bus[0], bus[1], bus[2], bus[3])
            box(2, side * 10.0, bus[1], bus[2] if side < 0 else bus[0], bus[3])
            straps = result["straps"][net]
            for strap in straps:
                cx, cy = (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2
                via_box(1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
            reach = side * 10.0
            box(2, min(straps[0][0], reach), straps[0][1], max(straps[-1][2], reach), straps[0][3])
        tail_bus = result["buses"]["tail"]
        for side in (-1, 1):
            cy = (tail_bus[1] + tail_bus[3]) / 2
            via_box(2, side * TAIL_X - 0.095, cy - 0.095, side * TAIL_X + 0.095, cy + 0.095)
            box(3, side * TAIL_X - 0.2, tail_bus[1], side * TAIL_X + 0.2, tail_bus[3])

    low, high = rows[-1]["top"] - w - 0.8, rows[0]["top"] + 0.8
    for side in (-1, 1):
        box(3, side * TAIL_X - 0.2, rows[-1]["buses"]["tail"][1], side * TAIL_X + 0.2, rows[0]["buses"]["tail"][3])
    for side in (-1, 1):
        stack(side * 10.0, low, side * 13.5, high, 2, 6)
    tie_box = tie(-9.0, rows[-1]["top"] + 0.86, 18.0)
    for side in (-1, 1):
        stack(side * VSS_X - 0.5, tie_box[1], side * VSS_X + 0.5, tie_box[3], 1, 4)
    return {"low": low}


# tail mirror

PAIR_LOW = PAIR_TOP - PAIR_ROW_PITCH * (PAIR["rows"] - 1) - 0.8
JOG_Y = {2: PAIR_LOW - 1.1, 1: PAIR_LOW - 2.0, 0: PAIR_LOW - 2.9}
TRACKS = {"mirror_gate": 0.35, "tail": 0.6, "buffer_tail": 0.6, "leg2": 0.35, "leg1": 0.35, "leg0": 0.35}
TRACK_FIELD = 0.45 + sum(w + 0.25 for w in TRACKS.values())


def track(net, y, w):
    """Drain track of a net in the field above a mirror row of finger width w, active from y."""
    base = y + w + 0.45
    for name, width in TRACKS.items():
        if name == net:
            return base, base + width
        base += width + 0.25


def mirror_rows():
    """Units of two fingers around a drain, one group of rows per finger width.

    Within a group the units are spread evenly with the legs last, and an odd finger ends
    the group's last row. The group that holds the legs comes last, beside the leg switches.
    """
    groups = {}
    for name, (fingers, w) in MIRROR.items():
        groups.setdefault(w, []).append(name)
    order = sorted(groups, key=lambda w: any(n.startswith("xleg") for n in groups[w]))
    rows = []
    for w in order:
        names = groups[w]
        spread = sorted(((i + 0.5) / (MIRROR[n][0] // 2), MIRROR_DRAINS[n])
                        for n in names if not n.startswith("xleg") for i in range(MIRROR[n][0] // 2))
        units = [net for _, net in spread]
        units += [MIRROR_DRAINS[n] for n in sorted((n for n in names if n.startswith("xleg")), reverse=True)
                  for _ in range(MIRROR[n][0] // 2)]
        odd = [MIRROR_DRAINS[n] for n in names if MIRROR[n][0] % 2]
        assert len(odd) <= 1, "at most one device of a finger width may have an odd finger count"
        count = -(-len(units) // MIRROR_UNITS)
        per_row = -(-len(units) // count)
        for k in range(count):
            last = k == count - 1
            rows.append({"units": units[k * per_row:(k + 1) * per_row], "w": w,
                         "end": odd[0] if odd and last else None})
    return rows


def drains_up(result, nets, y, w):
    """Runs every drain strip up into the track field and drops a via on its own track."""
    for sx, net in zip(result["strips"], nets):
        if net in TRACKS:
            y0, y1 = track(net, y, w)
            box(1, sx - 0.08, y + w - 0.1, sx + 0.08, y1)
            box(1, sx - 0.105, y0, sx + 0.105, y1)
            via_box(1, sx - 0.095, (y0 + y1) / 2 - 0.095, sx + 0.095, (y0 + y1) / 2 + 0.095)


def mirror_row(x, y, w, units, end):
    """The diode's fingers are contacted above the row, onto their own drain strip, and the
    legs' fingers below it, where a Metal2 line joins their straps. The line is the mirror gate too and
    is joined to it in tail()."""
    strips, gates = ["vss", "vss"], ["dummy"]
    for net in units:
        strips += [net, "vss"]
        gates += ["mirror_gate" if net == "mirror_gate" else "legs"] * 2
    if end:
        strips += [end, end]
        gates += ["mirror_gate" if end == "mirror_gate" else "legs", "dummy"]
    else:
        strips.append("vss")
        gates.append("dummy")
    result = row(x, y, w, MIRROR_L, strips, gates, ["mirror_gate"], {"vss": (0.3, w - 0.3)}, vias=2)
    drains_up(result, strips, y, w)
    tie_box = tie(x - 0.2, y - 1.64, result["right"] - x + 0.4)
    for k in (0, len(strips) - 1):
        if strips[k] == "vss":
            sx = result["strips"][k]
            box(1, sx - 0.08, tie_box[3] - 0.1, sx + 0.08, y)

    straps = result["straps"]["legs"]
    line = (straps[0][0], straps[0][1], straps[-1][2], straps[0][3])
    box(2, *line)
    for strap in straps:
        cx, cy = (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2
        via_box(1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    result.update(nets=strips, tie=tie_box, link=x + 1.6, y=y, w=w, legs=line)
    return result


def tail_switches(x, y, w_row):
    """Leg switches beside the end of the lower mirror row, drains up into its track field."""
    l, w = TAIL_SWITCH["l"], TAIL_SWITCH["w"]
    gates = [f"band{bit}" for bit in range(3) for _ in range(TAIL_SWITCH[f"xswitch{bit}"])]
    strips = [gates[0].replace("band", "leg")]
    for gate in gates:
        leg = gate.replace("band", "leg")
        assert strips[-1] in ("tail", leg), "each leg switch must sit on its own leg strip"
        strips.append(leg if strips[-1] == "tail" else "tail")
    active = y + w_row - w
    result = row(x, active, w, l, strips, gates, [], {})
    drains_up(result, strips, y, w_row)
    tie_box = tie(x - 0.2, active - 1.94, result["right"] - x + 0.4)
    result.update(nets=strips, tie=tie_box)
    return result


def control(x, y, w_row, link):
    """Reference steering, enable inverter and its rppd pull-up, right to left from x."""
    l, w = STEER["l"], STEER["w"]
    fingers = STEER["fingers"]
    width = 0.3 + fingers * (l + 0.38)
    sx0 = x - width
    strips = ["vss" if k % 2 == 0 else "iref" for k in range(fingers + 1)]
    steer = row(sx0, y, w, l, strips, ["enable_n"] * fingers, ["enable_n"], {"iref": (0.3, w - 0.3)}, vias=2)
    for sx, net in zip(steer["strips"], strips):
        if net == "vss":
            box(1, sx - 0.08, y - 1.0, sx + 0.08, y + 0.1)
    strap = steer["straps"]["enable_n"][0]
    bus = steer["buses"]["iref"]
    hook = (bus[2] - 0.3, (bus[1] + bus[3]) / 2)
    via_box(2, hook[0] - 0.095, hook[1] - 0.095, hook[0] + 0.095, hook[1] + 0.095)
    label(2, "iref", bus[0] + 0.2, hook[1])

    ix = sx0 - 1.5
    inverter = row(ix, y, INVERTER["w"], INVERTER["l"], ["vss", "enable_n"], ["enable"], ["enable"], {})
    box(1, inverter["strips"][0] - 0.08, y - 1.0, inverter["strips"][0] + 0.08, y + 0.1)
    drain = inverter["strips"][1]
    box(1, drain - 0.105, y + 0.3, drain + 0.105, y + 0.7)
    via_box(1, drain - 0.095, y + 0.405, drain + 0.095, y + 0.595)
    box(2, drain - 0.2, y + 0.3, drain + 0.2, strap[3])
    gate = inverter["straps"]["enable"][0]
    box(1, gate[0] - 0.4, gate[1], gate[2], gate[3])
    label(1, "enable", gate[0] - 0.2, (gate[1] + gate[3]) / 2)

    width_r, segment = PULLUP["w"], PULLUP["l"] / 2
    px = ix - 1.6
    base = strap[1] + 0.43
    for j in range(2):
        place(pcell("rppd", w=f"{width_r}u", l=f"{segment}u", b="0"), px - j * 1.4 - width_r, base)
    box(1, px - 1.4 - width_r + 0.02, base + segment + 0.13, px - 0.02, base + segment + 0.43)
    pad = (px - width_r + 0.02, strap[1], px - 0.02, strap[1] + 0.3)
    via_box(1, (pad[0] + pad[2]) / 2 - 0.095, pad[1] + 0.055, (pad[0] + pad[2]) / 2 + 0.095, pad[1] + 0.245)
    via_box(1, strap[0] + 0.1, strap[1] + 0.035, strap[0] + 0.29, strap[1] + 0.225)
    box(2, pad[0], strap[1], strap[0] + 0.4, strap[3])
    vdd_pad = (px - 1.4 - width_r + 0.02, strap[1], px - 1.4 - 0.02, strap[1] + 0.3)
    pad_stack((pad[0] + pad[2]) / 2, (strap[1] + strap[3]) / 2, 2, 4)
    return {"left": ix - 0.2, "vdd": vdd_pad, "enable": (gate[0] - 0.4, gate[1], gate[2], gate[3]),
            "enable_n": (drain - 0.2, y + 0.3, drain + 0.2, strap[3]), "iref": hook,
            "enable_n_pad": ((pad[0] + pad[2]) / 2, (strap[1] + strap[3]) / 2)}


def reference_switch(beside, control, vss_tie):
    """Reference switch left of the mirror, drains up into the mirror gate's track of the row
    beside it, with the gate's pull-down above that track. The switch's n-well is tapped onto iref."""
    w, l, fingers = REFERENCE_SWITCH["w"], REFERENCE_SWITCH["l"], REFERENCE_SWITCH["fingers"]
    x, y = -34.9, beside["y"]
    strips = ["iref" if k % 2 == 0 else "mirror_gate" for k in range(fingers + 1)]
    switch = row(x, y, w, l, strips, ["enable_n"] * fingers, [], {"iref": (0.3, w - 0.3)}, vias=2,
                 device="pmos")
    drains_up(switch, strips, y, w)
    y0, y1 = track("mirror_gate", y, w)
    box(2, switch["strips"][1] - 0.3, y0, beside["tracks"]["mirror_gate"][0] + 0.3, y1)

    # n-well tap on the source side
    place(pcell("ntap1", w="1u", l="1u"), x - 1.5, y + w / 2 - 0.5)
    top.add(gdstk.rectangle((snap(x - 1.74), snap(y - 0.31)), (snap(switch["right"] + 0.31), snap(y + w + 0.31)),
                            layer=31, datatype=0))
    box(2, x - 1.5, y + 0.3, x, y + w - 0.3)
    via_array(1, x - 1.4, y + w / 2 - 0.4, x - 0.6, y + w / 2 + 0.4)

    # iref from the steering device's bus, on Metal3 past the pull-up
    bus = switch["buses"]["iref"]
    hook = control["iref"]
    cy = (bus[1] + bus[3]) / 2
    via_box(2, bus[2] - 0.395, cy - 0.095, bus[2] - 0.205, cy + 0.095)
    box(3, hook[0] - 0.2, hook[1] - 0.2, hook[0] + 0.2, cy + 0.2)
    box(3, bus[2] - 0.5, cy - 0.2, hook[0] + 0.2, cy + 0.2)

    strap = switch["straps"]["enable_n"][0]
    stack(ENABLE_N_X - 0.25, strap[1] - 0.3, ENABLE_N_X + 0.25, strap[3], 1, 4)

    # mirror gate pull-down, drain down onto the track and source onto its own tie
    px, py = x, y1 + 1.0
    pulldown = row(px, py, GATE_PULLDOWN["w"], GATE_PULLDOWN["l"], ["vss", "mirror_gate"], ["enable_n"],
                   ["enable_n"], {})
    source, drain = pulldown["strips"]
    box(1, drain - 0.08, y0, drain + 0.08, py + 0.1)
    box(1, drain - 0.105, y0, drain + 0.105, y1)
    via_box(1, drain - 0.095, (y0 + y1) / 2 - 0.095, drain + 0.095, (y0 + y1) / 2 + 0.095)
    tie_box = tie(px - 1.2, py, 0.78, 1.0)
    box(1, tie_box[2] - 0.1, py + 0.3, source + 0.08, py + 0.7)
    box(1, tie_box[0], tie_box[1], tie_box[2], vss_tie[3])
    box(1, tie_box[0], vss_tie[1], vss_tie[0] + 0.2, vss_tie[3])
    gate = pulldown["straps"]["enable_n"][0]
    box(1, gate[0], gate[1], ENABLE_N_X + 0.25, gate[3])
    stack(ENABLE_N_X - 0.25, gate[1], ENABLE_N_X + 0.25, gate[3] + 0.3, 1, 4)
    return strap[1] - 0.3


def tail():
    plan = mirror_rows()
    y = JOG_Y[0] - 1.0 - plan[0]["w"] - TRACK_FIELD
    rows = []
    for k, planned in enumerate(plan):
        if k:
            y -= 2.0 + planned["w"] + TRACK_FIELD
        fingers = 2 * len(planned["units"]) + 2 + (1 if planned["end"] else 0)
        x = -(0.3 + fingers * (MIRROR_L + 0.38)) / 2
        rows.append(mirror_row(x, y, planned["w"], planned["units"], planned["end"]))
    low = rows[-1]
    switches = tail_switches(low["right"] + 1.0, y, low["w"])
    bridge = low["tie"][2] + 0.15
    box(1, bridge, switches["tie"][1], bridge + 0.3, low["tie"][3])
    box(1, bridge, switches["tie"][1], switches["tie"][0] + 0.2, switches["tie"][3])
    box(1, low["tie"][2] - 0.2, low["tie"][1], bridge + 0.3, low["tie"][3])
    left = control(min(r["tie"][0] for r in rows) - 0.6, y, low["w"], low["link"])
    left_tie = tie(left["left"], y - 1.64, low["tie"][0] - 0.5 - left["left"])
    box(1, left_tie[0], left_tie[1], low["tie"][0] + 0.2, left_tie[3])

    # tracks across every row that uses them, joined by Metal3 jumpers
    for result in rows:
        members = [result] + ([switches] if result is low else [])
        for net in TRACKS:
            xs = [sx for m in members for sx, n in zip(m["strips"], m["nets"]) if n == net]
            if net in ("mirror_gate", "tail"):
                xs += [-TAIL_X, TAIL_X]
            if xs:
                xs += [result["link"], result["strips"][-1]]
                y0, y1 = track(net, result["y"], result["w"])
                box(2, min(xs) - 0.3, y0, max(xs) + 0.3, y1)
                result.setdefault("tracks", {})[net] = (min(xs) - 0.3, max(xs) + 0.3)
    used = []
    for net in ("mirror_gate", "buffer_tail"):
        mine = [r for r in rows if net in r["tracks"]]
        start = max(r["tracks"][net][0] for r in mine) + 0.3
        stop = min(r["tracks"][net][1] for r in mine) - 0.3
        spots = [start + 0.25 * k for k in range(int((stop - start) / 0.25) + 1)]
        sx = min((x for x in spots if not 0.8 < abs(x) < 3.6 and all(abs(x - u) > 1.0 for u in used)), key=abs)
        used.append(sx)
        for r in mine:
            y0, y1 = track(net, r["y"], r["w"])
            via_box(2, sx - 0.095, (y0 + y1) / 2 - 0.095, sx + 0.095, (y0 + y1) / 2 + 0.095)
        box(3, sx - 0.15, track(net, mine[-1]["y"], mine[-1]["w"])[0], sx + 0.15,
            track(net, mine[0]["y"], mine[0]["w"])[1])
    for side in (-1, 1):
        for r in rows:
            y0, y1 = track("tail", r["y"], r["w"])
            via_box(2, side * TAIL_X - 0.095, (y0 + y1) / 2 - 0.095, side * TAIL_X + 0.095, (y0 + y1) / 2 + 0.095)
        box(3, side * TAIL_X - 0.2, track("tail", y, low["w"])[0], side * TAIL_X + 0.2,
            PAIR_TOP - PAIR_ROW_PITCH + 1.0)
        for result in rows:
            stack(side * VSS_X - 0.5, result["tie"][1], side * VSS_X + 0.5, result["tie"][3], 1, 4)
    reference_switch(rows[1], left, rows[0]["tie"])
    for net in ("mirror_gate", "buffer_tail"):
        top_row = [r for r in rows if net in r["tracks"]][0]
        y0, y1 = track(net, top_row["y"], top_row["w"])
        label(2, net, top_row["tracks"][net][0] + 0.2, (y0 + y1) / 2)

    # band gates from the bank's band lines, through Metal5 jogs
    for bit, x in BAND_X.items():
        strap = switches["straps"][f"band{bit}"][0]
        gx = (strap[0] + strap[2]) / 2
        stack(strap[0], strap[1] - 0.3, strap[2], strap[3], 1, 4)
        box(4, gx - 0.15, strap[1] - 0.3, gx + 0.15, JOG_Y[bit] + 0.2)
        stack(gx - 0.2, JOG_Y[bit] - 0.2, gx + 0.2, JOG_Y[bit] + 0.2, 4, 5)
        box(5, x - 0.15, JOG_Y[bit] - 0.2, gx + 0.15, JOG_Y[bit] + 0.2)
        stack(x - 0.15, JOG_Y[bit] - 0.3, x + 0.15, JOG_Y[bit] + 0.3, 3, 5)

    # legs' gate lines, one Metal3 jumper over every row, and onto the mirror gate where its jumper crosses
    spots = [4.0 + 0.25 * k for k in range(40)]
    legs_x = min(x for x in spots if all(abs(x - u) > 1.0 for u in used) and abs(x - TAIL_X) > 0.8
                 and all(r["legs"][0] + 0.3 < x < r["legs"][2] - 0.3 for r in rows))
    jumper_x = used[0]
    jumper_span = (track("mirror_gate", low["y"], low["w"])[0], track("mirror_gate", rows[0]["y"], rows[0]["w"])[1])
    for r in rows:
        cy = (r["legs"][1] + r["legs"][3]) / 2
        via_box(2, legs_x - 0.095, cy - 0.095, legs_x + 0.095, cy + 0.095)
        if jumper_span[0] < cy < jumper_span[1] and r["legs"][0] + 0.3 < jumper_x < r["legs"][2] - 0.3:
            via_box(2, jumper_x - 0.095, cy - 0.095, jumper_x + 0.095, cy + 0.095)
    box(3, legs_x - 0.15, rows[-1]["legs"][1], legs_x + 0.15, rows[0]["legs"][3])

    return {"low": min(switches["tie"][1], low["tie"][1]) - 0.2, "vdd": left["vdd"], "control": left}


# tail capacitor and enable line

def tail_cap():
    """Tail MIM over the mirror, its top plate strapped up to the tail risers in the pair."""
    size = TAIL_CAP
    y = JOG_Y[0] - 1.0 - 0.6 - size
    place(pcell("cmim", w=f"{size}u", l=f"{size}u"), -size / 2, y)
    riser_top = PAIR_TOP - PAIR_ROW_PITCH + 1.0
    low = riser_top - 1.4
    for side in (-1, 1):
        x = side * TAIL_X
        via_array(3, x - 0.2, low, x + 0.2, riser_top)
        box(4, x - 0.5, low, x + 0.5, riser_top)
        via_array(4, x - 0.5, low, x + 0.5, riser_top)
        box(5, x - 0.7, low, x + 0.7, riser_top)
        via_array(5, x - 0.7, low, x + 0.7, riser_top)
    box(6, -TAIL_X - 0.9, y + size - 1.0, TAIL_X + 0.9, riser_top + 0.2)
    return (-size / 2 - 0.6, y - 0.6, size / 2 + 0.6, y + size + 0.6)


def pad_stack(x, y, low, high):
    """Single vias from level low up to high, centred on (x, y)."""
    for level in range(low, high + 1):
        box(level, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    for level in range(low, high):
        via_box(level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def enable_line(control, riser, y):
    """Enable from the bank's divider switch to the inverter's gate, on one Metal2 track below the mirror."""
    gate = control["enable"]
    gy = (gate[1] + gate[3]) / 2
    box(1, gate[0] - 0.5, gate[1], gate[2], gate[3])
    pad_stack(gate[0] - 0.25, gy, 1, 3)
    ends = (gate[0] - 0.25, riser[0])
    for x, top_y in ((ends[0], gy), riser):
        box(3, x - 0.15, y, x + 0.15, top_y + 0.3)
        via_box(2, x - 0.095, y + 0.055, x + 0.095, y + 0.245)
    box(2, ends[0] - 0.3, y, ends[1] + 0.3, y + 0.3)


# assembly

varactors = [varactor(side, 0.0) for side in (-1, 1)]
vtune = varactors[0]["vtune"]
box(1, vtune[0] + 0.02, vtune[1], -vtune[0] - 0.02, vtune[1] + 0.3)
label(1, "vtune", 0, vtune[1] + 0.15)
vss_tie = varactors[0]["tie"]
box(1, vss_tie[2], vss_tie[1], -vss_tie[2], vss_tie[3])
label(1, "vss", 0, (vss_tie[1] + vss_tie[3]) / 2)

fixed_caps(FIXED_TOP - BANK["fixed"])
bank_block = bank()
bank_rows = bank_block["rows"]

# band2 segment and its bias switch, band2 from the bank's line and vdd from the divider's end
segment_feeds = [segment(side, (vss_tie[1], vss_tie[3])) for side in (-1, 1)]
switch = segment_switch((vtune[1], vtune[1] + 0.3), bank_rows[BANK["order"].index(2)]["stack"][1], segment_feeds)
switch_vdd = switch["vdd"]
stack(*switch_vdd, 1, 3)
vdd_left = -(FEED_X + 3 * FEED_PITCH + BANK_DIVIDER["w"] + 6.5)
vdd_tap = FEED_TOP - BANK_DIVIDER["l"] - 1.0
box(3, vdd_left, vdd_tap - 0.25, VDD_X + 0.2, vdd_tap + 0.25)
box(3, vdd_left, vdd_tap - 0.25, vdd_left + 0.5, switch["top"] + 0.5)
box(3, vdd_left, switch["top"], switch_vdd[2], switch["top"] + 0.5)
box(3, switch_vdd[0], switch_vdd[1], switch_vdd[2], switch["top"] + 0.5)
box(2, VDD_X - 0.7, MID_Y, -VDD_X + 0.7, MID_Y + 0.4)
pair_block = pair()
tail_block = tail()
tail_plate = tail_cap()
enable_line(tail_block["control"], bank_block["enable"], tail_block["low"] - 0.7)

# tank lines, from the pair up to the coupling MIM
# The coil's leads land on the feed, the point of each line where the tank current
# splits so that the lines' weighted inductance is least (code 0 at Vtune 0.15 V,
# where the band's high edge binds).
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tank_lines  # noqa: E402

TANK_TOP = 1.0
TANK_STATES = {"c0_v015": (0, 0.15), "c0_v095": (0, 0.95), "c7_v015": (7, 0.15), "c7_v095": (7, 0.95)}
sheet, thickness = tank_lines.read_itf(os.path.join(TECH, "parasitics", "itf", "sg13g2_typ.itf"))
tank_line = tank_lines.Line(pair_block["low"], TANK_TOP, TANK_WIDTH, thickness, 2 * TANK_X, sheet)


def tank_taps(code, vtune):
    """Where the left line's blocks draw their current, and how much (fF)."""
    size = BANK["fixed"]
    arm = FIXED_TOP + 0.6 - min(1.4, size - 0.3) / 2  # the other half's bottom-plate arm
    taps = [(TANK_TOP - 0.5, tank_lines.varactor(vtune) + SEGMENT_PARKED),
            (FIXED_TOP - size / 2, tank_lines.FIXED / 2), (arm, tank_lines.FIXED / 2)]
    for r, bit in enumerate(BANK["order"]):
        taps.append((BANK_TOP - BANK_PITCH * r + BANK["unit"] / 2, tank_lines.bank_unit(bit, code)))
    for r in range(PAIR["rows"]):
        taps.append((PAIR_TOP - PAIR_ROW_PITCH * r + PAIR["w"] / 2, tank_lines.PAIR / PAIR["rows"]))
    return taps


tank_feed = snap(tank_lines.best_feed(tank_line, tank_taps(*TANK_STATES["c0_v015"])))
for side, net in ((-1, "tank_p"), (1, "tank_n")):
    cx = side * TANK_X
    box(6, cx - TANK_WIDTH / 2, tank_line.bottom, cx + TANK_WIDTH / 2, TANK_TOP)
    label(6, net, cx, tank_feed)

# vss and band lines down the tank axis
for side in (-1, 1):
    stack(side * VSS_X - 0.5, vss_tie[1], side * VSS_X + 0.5, vss_tie[3], 1, 4)
    box(4, side * VSS_X - 0.5, tail_block["low"], side * VSS_X + 0.5, vss_tie[3])

# tail MIM's bottom plate onto the vss spine
for side in (-1, 1):
    via_array(4, side * VSS_X - 0.5, tail_plate[1] + 0.2, side * VSS_X + 0.5, tail_plate[3] - 0.2)
for bit, x in BAND_X.items():
    box(3, x - 0.15, JOG_Y[bit] - 0.3, x + 0.15, bank_rows[-1]["y"])

# vdd from the bank's divider down to the enable pull-up
vdd = tail_block["vdd"]
stack(vdd[0], vdd[1], vdd[2], vdd[3], 1, 3)
for level in (2, 3):
    box(level, vdd[0], vdd[1] - 0.15, vdd[2], vdd[3])
box(3, VDD_X - 0.2, vdd[1] - 0.15, vdd[2], vdd[3])
top_bus = bank_block["top_switch"]["vdd"]
# on up to the segment switch's vdd line
box(3, VDD_X - 0.2, vdd[1] - 0.15, VDD_X + 0.2, max(top_bus[3], vdd_tap + 0.25))
via_array(2, VDD_X - 0.2, top_bus[1], VDD_X + 0.2, top_bus[3])

# enable_n from the enable inverter up to the divider's upper switch
enable_n = tail_block["control"]["enable_n_pad"]
box(4, ENABLE_N_X - 0.2, enable_n[1] - 0.2, enable_n[0] + 0.25, enable_n[1] + 0.2)
box(4, ENABLE_N_X - 0.2, enable_n[1] - 0.2, ENABLE_N_X + 0.2, bank_block["top_switch"]["enable_n"])

os.makedirs(OUT, exist_ok=True)
library.write_gds(os.path.join(OUT, "vco_core.gds"))

# Extraction here is capacitance only, so the lines' inductance and resistance are printed
# from the drawing, weighted by the tank current each stretch carries.
tank_length = tank_line.top - tank_line.bottom
print(f"tank line: TopMetal1 {TANK_WIDTH:.2f} x {tank_length:.2f} um at a pitch of {tank_line.pitch:.1f} um, "
      f"{sheet} ohm/sq, {thickness} um thick, fed at y = {tank_feed:.2f} um")
print(f"tank_line_width_um = {TANK_WIDTH:.2f}")
print(f"tank_line_length_um = {tank_length:.2f}")
print(f"tank_line_feed_um = {tank_feed:.2f}")
print(f"tank_line_self_ph = {tank_lines.bar(tank_length, TANK_WIDTH, thickness):.2f}")
print(f"tank_line_mutual_ph = {tank_lines.mutual((0, tank_length), (0, tank_length), tank_line.pitch):.2f}")
print(f"tank_line_dc_ohm = {sheet * tank_length / TANK_WIDTH:.4f}")
for state, (code, vtune) in TANK_STATES.items():
    inductance, loss = tank_lines.weighted(tank_line, tank_taps(code, vtune), tank_feed)
    print(f"tank_line_l_{state}_ph = {inductance:.3f}")
    print(f"tank_line_r_{state}_ohm = {loss:.4f}")
print(f"wrote {os.path.join(OUT, 'vco_core.gds')}")
