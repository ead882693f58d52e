"""Draws the boctune divide-by-two (vco_divider) from the kit's PCells into build/layout/vco_divider.gds."""
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (LAYER, OUT, TECH, VIA, box, label, pcell, place, snap, stack, start,  # noqa: E402,F401
                     via_array, via_box, write)


# sizes as in circuits/vco_divider.spice, um (w is a device's total width)
L = 0.13
COUPLING = 18.0
BIAS = {"w": 0.5, "l": 2.0}
FEED = {"w": 1.0, "l": 12.0}
REPLICA = {"w": 2.0, "ng": 1}
FEED_SWITCH = {"w": 4.0, "ng": 1}
BIAS_OFF = {"w": 1.0, "ng": 1}
NAND_P = {"w": 1.0, "ng": 1}
NAND_N = {"w": 1.0, "ng": 1}
LOAD = {"w": 4.0, "l": 4.8}
TRACK = {"w": 18.0, "ng": 9}
HOLD = {"w": 12.0, "ng": 6}
CLOCK = {"w": 44.0, "ng": 22}

# floorplan, um (u runs from the cell's axis outwards, the master at x < 0)
PITCH = L + 0.38
RISER_GAP = 2.0
MIM_GAP = 0.3
LINE = 0.3
LINE_PITCH = 1.0
CHANNEL_PITCH = 0.9
CHANNEL = {net: (k - 1.5) * CHANNEL_PITCH for k, net in enumerate(["i_n", "q_n", "i_p", "q_p"])}
TRACK_U = 1.5 * CHANNEL_PITCH + 0.95


library, top = start("vco_divider")


def place(cell, x, y, side=1):
    """Places a PCell with its origin at (x, y), mirrored about its own origin when side < 0."""
    if side < 0:
        top.add(gdstk.Reference(cell, (snap(-x), snap(y)), rotation=math.pi, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (snap(x), snap(y))))


def pad_stack(x, y, low, high, half=0.15):
    """Single vias from level low up to high, centred on (x, y)."""
    for level in range(low, high + 1):
        # An isolated pad between two vias must meet the metal's least area.
        size = max(half, 0.2) if low < level < high else half
        box(level, x - size, y - size, x + size, y + size)
    for level in range(low, high):
        via_box(level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tie(x, y, width, length=0.78):
    """Substrate tie with its Metal1 spanning the tie."""
    place(pcell("ptap1", w=f"{width:.3f}u", l=f"{length:.3f}u"), x, y)
    box(1, x, y + 0.09, x + width, y + length - 0.09)
    return (x, y + 0.09, x + width, y + length - 0.09)


# mirrored drawing: u is the distance from the axis, x = side * u

def ubox(side, layer, u0, y0, u1, y1):
    box(layer, side * u0, y0, side * u1, y1)


def upad(side, u, y, low, high, half=0.15):
    pad_stack(side * u, y, low, high, half)


def mos(side, u, y, finger, strips, gates, top_nets=(), device="nmos"):
    """One multi-finger MOS PCell with its active's inner lower corner at (u, y).

    strips holds the net of every diffusion strip and gates the net of every finger. Each run
    of fingers of one gate net gets a poly strap with a Metal1 pad, above the row for the nets
    in top_nets and below it for the others.
    """
    count = len(gates)
    assert len(strips) == count + 1
    place(pcell(device, w=f"{finger * count:.3f}u", l=f"{L}u", ng=count), u, y, side)
    strip_u = [u + 0.15 + k * PITCH for k in range(count + 1)]
    gate_u = [s + PITCH / 2 for s in strip_u[:-1]]
    pads = {}
    start = 0
    for k in range(1, count + 1):
        if k < count and gates[k] == gates[start]:
            continue
        net = gates[start]
        first, last = gate_u[start] - 0.15, gate_u[k - 1] + 0.15
        above = net in top_nets
        base = y + finger + 0.10 if above else y - 0.48
        ubox(side, "poly", first, base, last, base + 0.38)
        contact = base + (0.15 if above else 0.07)
        for g in gate_u[start:k]:
            ubox(side, "cont", g - 0.08, contact, g + 0.08, contact + 0.16)
        m1 = base + (0.10 if above else 0.02)
        ubox(side, 1, first, m1, last, m1 + 0.26)
        pads.setdefault(net, []).append(((first + last) / 2, m1 + 0.13, first, last))
        start = k
    return {"strips": list(zip(strip_u, strips)), "pads": pads, "u": u, "y": y, "top": y + finger,
            "right": u + 0.3 + count * PITCH, "finger": finger}


def bus(side, row, net, y0, y1, reach=()):
    """Metal2 strap over a row's active at y0..y1 above its lower edge, with a via on every strip of net."""
    xs = [s for s, n in row["strips"] if n == net]
    for s in xs:
        ubox(side, 1, s - 0.105, row["y"] + y0, s + 0.105, row["y"] + y1)
        cy = row["y"] + (y0 + y1) / 2
        ubox(side, 1, s - 0.105, cy - 0.15, s + 0.105, cy + 0.15)
        via_box(1, side * s - 0.095, cy - 0.095, side * s + 0.095, cy + 0.095)
    span = [min(xs) - 0.2, max(xs) + 0.2] + list(reach)
    ubox(side, 2, min(span), row["y"] + y0, max(span), row["y"] + y1)
    return (min(span), row["y"] + y0, max(span), row["y"] + y1)


def strip_to(side, row, net, y_end):
    """Runs every strip of net on Metal1 from the active's edge to y_end."""
    for s, n in row["strips"]:
        if n == net:
            edge = row["y"] + 0.1 if y_end < row["y"] else row["top"] - 0.1
            ubox(side, 1, s - 0.08, edge, s + 0.08, y_end)


def pattern(count):
    """Common-centroid order of two devices, ABBA repeated, over count fingers."""
    return [("A", "B", "B", "A")[k % 4] for k in range(count)]


def pair_strips(order, drain, source):
    strips = [drain[order[0]]]
    for k in range(1, len(order)):
        assert order[k] == order[k - 1] or k % 2 == 1
        strips.append(source if k % 2 else drain[order[k]])
    strips.append(drain[order[-1]] if len(order) % 2 == 0 else source)
    return strips


def width(fingers):
    return 0.3 + fingers * PITCH


# vertical plan

PIN_Y = 0.84
MIM_SIZE = COUPLING + 1.2
MIM_BOTTOM = PIN_Y + 0.8
MIM_TOP = MIM_BOTTOM + MIM_SIZE
MIM_Y = MIM_BOTTOM + 0.6
VSS_Y = (MIM_TOP + 0.6, MIM_TOP + 1.6)
BIAS_Y = (VSS_Y[0] + 0.25, VSS_Y[1] - 0.25)
CLOCK_FINGER = CLOCK["w"] / CLOCK["ng"]
CLOCK_ROWS = (math.ceil(CLOCK["ng"] / 2), CLOCK["ng"] // 2)
LOW_ROW_Y = VSS_Y[1] + 0.5
CLOCK_Y = LOW_ROW_Y + CLOCK_FINGER + 2.0
CLOCK_LINE = {"lower": LOW_ROW_Y + CLOCK_FINGER + 0.45, "upper": LOW_ROW_Y + CLOCK_FINGER + 0.45 + LINE_PITCH}
TRACK_FINGER = TRACK["w"] / TRACK["ng"]
HOLD_FINGER = HOLD["w"] / HOLD["ng"]
PAIR_FINGER = max(TRACK_FINGER, HOLD_FINGER)
LINK_Y = CLOCK_Y + CLOCK_FINGER + 0.25
PAIR_Y = LINK_Y + LINE + 0.25
ROWS = {name: PAIR_Y + PAIR_FINGER + 0.9 + k * LINE_PITCH for k, name in enumerate(["d_n", "d_p", "q_n", "q_p"])}
LOAD_Y = ROWS["q_p"] + LINE + 1.3
VDD_Y = (LOAD_Y + LOAD["l"] + 0.13, LOAD_Y + LOAD["l"] + 1.43)
assert TRACK_FINGER == HOLD_FINGER >= 1.3, "the pair rows share two drain buses over their active"
assert CLOCK["ng"] >= 2 and CLOCK_FINGER >= 0.8, "each clock device is drawn as two rows with a bus over each"

# horizontal plan of one latch
TRACK_WIDTH = max(width(2 * TRACK["ng"]), width(CLOCK_ROWS[0]))
HOLD_U = TRACK_U + TRACK_WIDTH + RISER_GAP
HOLD_WIDTH = max(width(2 * HOLD["ng"]), width(CLOCK_ROWS[0]))
LATCH_OUT = HOLD_U + HOLD_WIDTH
GAP_MID = TRACK_U + TRACK_WIDTH + RISER_GAP / 2


# latch
# Each clock line feeds the track device of one latch and the hold device of the other.
LINE_OF = {"clock_p": "lower", "clock_n": "upper"}


def latch(side, nets):
    """One latch, track half nearer the axis. nets maps the latch's pins to the cell's nets."""
    # each clock device as two rows, gates facing each other across the clock lines
    clocks = {}
    for net, pin, u, span in (("track", "clock_track", TRACK_U, TRACK_WIDTH), ("hold", "clock_hold", HOLD_U, HOLD_WIDTH)):
        rows = []
        for count, y, above in ((CLOCK_ROWS[0], CLOCK_Y, ()), (CLOCK_ROWS[1], LOW_ROW_Y, (pin,))):
            strips = ["vss" if k % 2 == 0 else net for k in range(count + 1)]
            rows.append(mos(side, u + (span - width(CLOCK_ROWS[0])) / 2, y, CLOCK_FINGER, strips, [pin] * count, above))
        clocks[net] = rows
    clock_track, clock_hold = clocks["track"][0], clocks["hold"][0]

    order = pattern(2 * TRACK["ng"])
    track = mos(side, TRACK_U, PAIR_Y, TRACK_FINGER, pair_strips(order, {"A": "q_n", "B": "q_p"}, "track"),
                ["d_p" if o == "A" else "d_n" for o in order], ("d_p", "d_n"))
    order = pattern(2 * HOLD["ng"])
    hold = mos(side, HOLD_U, PAIR_Y, HOLD_FINGER, pair_strips(order, {"A": "q_n", "B": "q_p"}, "hold"),
               ["q_p" if o == "A" else "q_n" for o in order], ("q_p", "q_n"))

    # track and hold nodes on Metal1 between the rows
    far = {"track": TRACK_U - 0.55, "hold": LATCH_OUT + 0.55}
    for pair, clock, net in ((track, clock_track, "track"), (hold, clock_hold, "hold")):
        strip_to(side, pair, net, LINK_Y)
        strip_to(side, clock, net, LINK_Y + LINE)
        xs = [s for s, n in pair["strips"] + clock["strips"] if n == net]
        ubox(side, 1, min(xs + [far[net]]) - 0.15, LINK_Y, max(xs + [far[net]]) + 0.15, LINK_Y + LINE)

    # drains on two Metal2 buses, risers in the gap up to the latch lines and the loads
    low = (0.1, 0.4)
    high = (PAIR_FINGER - 0.4, PAIR_FINGER - 0.1)
    lanes = {"q_n": low, "q_p": high}
    riser = {"q_n": GAP_MID - 0.6, "q_p": GAP_MID + 0.6}
    load_u = {"q_n": GAP_MID - 0.45 - LOAD["w"], "q_p": GAP_MID + 0.45}
    landing = {"q_n": GAP_MID - 0.75, "q_p": GAP_MID + 0.75}
    for net, lane in lanes.items():
        gates = [pad[0] + d for pad in hold["pads"][net] for d in (-0.15, 0.15)]
        for row in (track, hold):
            bus(side, row, net, *lane, reach=[riser[net] - 0.2, riser[net] + 0.2] + gates)
        y = PAIR_Y + (lane[0] + lane[1]) / 2
        upad(side, riser[net], y, 2, 4)
        ubox(side, 4, riser[net] - 0.15, y, riser[net] + 0.15, LOAD_Y - 0.53)
        via_box(3, side * riser[net] - 0.095, ROWS[net] + 0.055, side * riser[net] + 0.095, ROWS[net] + 0.245)
        ubox(side, 4, riser[net], LOAD_Y - 0.88, landing[net], LOAD_Y - 0.48)
        place(pcell("rppd", w=f"{LOAD['w']}u", l=f"{LOAD['l']}u", b="0"), load_u[net], LOAD_Y, side)
        ubox(side, 1, landing[net] - 0.2, LOAD_Y - 0.88, landing[net] + 0.2, LOAD_Y - 0.13)
        upad(side, landing[net], LOAD_Y - 0.68, 1, 4, half=0.2)
        ubox(side, 1, load_u[net] + 0.02, LOAD_Y + LOAD["l"] + 0.13, load_u[net] + LOAD["w"] - 0.02, VDD_Y[0] + 0.3)

    # hold gates straight onto the drain buses below them
    for pin, pads in hold["pads"].items():
        for u, y, _, _ in pads:
            lane_y = PAIR_Y + sum(lanes[pin]) / 2
            if pin == "q_p":
                upad(side, u, y, 1, 2)
                ubox(side, 2, u - 0.15, lane_y, u + 0.15, y)
            else:
                upad(side, u, y, 1, 3)
                ubox(side, 3, u - 0.15, lane_y - 0.15, u + 0.15, y)
                via_box(2, side * u - 0.095, lane_y - 0.095, side * u + 0.095, lane_y + 0.095)

    # clock rows: the upper row's sources and the lower row's drains on Metal2 buses, led out
    # at the column ends, the lower row's sources straight down onto the vss strap
    lane = (0.35, CLOCK_FINGER - 0.35)
    drops = {}
    for net, (upper, lower) in clocks.items():
        bus(side, upper, "vss", *lane, reach=[GAP_MID])
        bus(side, lower, net, *lane, reach=[far[net]])
        ubox(side, 2, far[net] - 0.15, LOW_ROW_Y + lane[0], far[net] + 0.15, LINK_Y + LINE)
        via_box(1, side * far[net] - 0.095, LINK_Y + 0.055, side * far[net] + 0.095, LINK_Y + 0.245)
        strip_to(side, lower, "vss", VSS_Y[1] - 0.1)
        pin = "clock_" + net
        (u, upper_y, first, last), (_, lower_y, low_first, low_last) = upper["pads"][pin][0], lower["pads"][pin][0]
        ubox(side, 1, min(first, low_first), lower_y - 0.13, max(last, low_last), upper_y + 0.13)
        line = CLOCK_LINE[LINE_OF[nets[pin]]]
        upad(side, u, line + LINE / 2, 1, 3)
        drops[nets[pin]] = u
    ubox(side, 2, GAP_MID - 0.3, VSS_Y[0], GAP_MID + 0.3, CLOCK_Y + lane[1])

    # track gates up to the latch lines
    reach = {}
    for pin, pads in track["pads"].items():
        for u, y, _, _ in pads:
            upad(side, u, y, 1, 2)
            ubox(side, 2, u - 0.15, y, u + 0.15, ROWS[pin] + LINE)
            via_box(2, side * u - 0.095, ROWS[pin] + 0.055, side * u + 0.095, ROWS[pin] + 0.245)
            reach[pin] = max(reach.get(pin, 0), u + 0.2)
    for net in ("q_n", "q_p"):
        reach[net] = riser[net] + 0.2
    return reach, drops


MASTER = {"d_p": "q_n", "d_n": "q_p", "q_p": "i_p", "q_n": "i_n", "clock_track": "clock_p", "clock_hold": "clock_n"}
SLAVE = {"d_p": "i_p", "d_n": "i_n", "q_p": "q_p", "q_n": "q_n", "clock_track": "clock_n", "clock_hold": "clock_p"}

# the two latches, mirror images about the axis
ends = {}
drops = {}
for side, nets in ((-1, MASTER), (1, SLAVE)):
    reach, clock_drops = latch(side, nets)
    for pin, u in reach.items():
        ends[(side, nets[pin])] = (pin, u)
    for net, u in clock_drops.items():
        drops.setdefault(net, []).append(side * u)

# latch lines into the channel, where Metal4 verticals take each net up to the top edge
TOP_Y = VDD_Y[1] + 0.2
lowest = {}
for (side, net), (pin, u) in ends.items():
    y = ROWS[pin]
    x = CHANNEL[net]
    lowest[net] = min(lowest.get(net, y), y)
    crossing = side > 0 and pin == "d_n"
    if crossing:
        # The slave's d_n line would overlap the master's on Metal3, so it crosses the channel
        # on Metal2 one track lower and climbs to its vertical there.
        cross = TRACK_U - 0.4
        low = y - LINE_PITCH
        box(3, cross - 0.15, y, u, y + LINE)
        pad_stack(cross, y + LINE / 2, 2, 3)
        box(2, cross - 0.15, low, cross + 0.15, y + LINE)
        box(2, x - 0.15, low, cross + 0.15, low + LINE)
        pad_stack(x, low + LINE / 2, 2, 4)
        lowest[net] = low
    else:
        box(3, x + 0.15 if side < 0 else x - 0.15, y, side * u, y + LINE)
        box(3, x - 0.15, y, x + 0.15, y + LINE)
        pad_stack(x, y + LINE / 2, 3, 4)
for net, x in CHANNEL.items():
    box(4, x - 0.15, lowest[net], x + 0.15, TOP_Y)
    label(4, net, x, TOP_Y - 0.2)

# coupling MIMs, clock_n under the master and clock_p under the slave, with the top plates
# led out below the bottom plates and down to Metal3 pins on the bottom edge
# Each MIM taps its clock line halfway between the two gates it drives, so both latches
# see the same route.
cell_right = max(LATCH_OUT + 0.6, MIM_GAP + MIM_SIZE)
for side, net, pin in ((-1, "clock_n", "out_n"), (1, "clock_p", "out_p")):
    place(pcell("cmim", w=f"{COUPLING}u", l=f"{COUPLING}u"), MIM_GAP + 0.6, MIM_Y, side)
    plate = MIM_Y + COUPLING / 2
    centre = side * (MIM_GAP + 0.6 + COUPLING / 2)
    box(6, centre - 0.82, PIN_Y - 0.84, centre + 0.82, MIM_Y + 1.64)
    box(5, centre - 0.45, PIN_Y - 0.45, centre + 0.45, PIN_Y + 0.45)
    top.add(gdstk.rectangle((snap(centre - 0.21), snap(PIN_Y - 0.21)), (snap(centre + 0.21), snap(PIN_Y + 0.21)),
                            layer=125, datatype=0))
    pad_stack(centre, PIN_Y, 3, 5, half=0.3)
    label(3, pin, centre, PIN_Y)

    line = CLOCK_LINE[LINE_OF[net]]
    xs = drops[net]
    box(3, min(xs) - 0.2, line, max(xs) + 0.2, line + LINE)
    tap = (min(xs) + max(xs)) / 2
    assert MIM_GAP + 0.6 < abs(tap) < MIM_GAP + 0.6 + COUPLING, "the tap must land on its MIM"
    box(5, tap - 0.25, plate, tap + 0.25, line + LINE)
    pad_stack(tap, line + LINE / 2, 3, 5)

# bias resistors under their own MIMs, folded with both ends up: the outer end onto the
# bottom plate, the inner one to the bias line
folds = 2 * math.ceil(BIAS["l"] / (2 * (MIM_SIZE - 3.0)))
segment = BIAS["l"] / folds
bias_step = BIAS["w"] + 0.9
bias_top = MIM_TOP - 1.3
bias_u = [MIM_GAP + MIM_SIZE - 0.4 - BIAS["w"] - k * bias_step for k in range(folds)]
for side in (-1, 1):
    for u in bias_u:
        place(pcell("rppd", w=f"{BIAS['w']}u", l=f"{segment:.3f}u", b="0"), u, bias_top - segment, side)
    for k in range(folds - 1):
        y = bias_top + 0.13 if k % 2 else bias_top - segment - 0.43
        ubox(side, 1, bias_u[k + 1] + 0.02, y, bias_u[k] + BIAS["w"] - 0.02, y + 0.3)
    for k, high in ((0, 5), (folds - 1, 4)):
        u = bias_u[k]
        ubox(side, 1, u, bias_top + 0.13, u + BIAS["w"], bias_top + 0.8)
        stack(side * u, bias_top + 0.33, side * (u + BIAS["w"]), bias_top + 0.8, 1, high)
    ubox(side, 4, bias_u[-1], bias_top + 0.33, bias_u[-1] + BIAS["w"], BIAS_Y[1])

# control column left of the master: NAND, feed switch, replica and bias pull-down over the folded feed
assert NAND_N["ng"] == 1 and NAND_P["ng"] == 1, "the NAND is drawn as two single-finger series and parallel pairs"
column_right = -(cell_right + 0.9)
replica_width = width(REPLICA["ng"])
x_c = column_right - max(replica_width, 1.0)
x_b = x_c - 0.7 - max(width(BIAS_OFF["ng"]), width(FEED_SWITCH["ng"]))
x_a = x_b - 0.7 - width(2)
pmos_y = VDD_Y[0] - 0.5 - max(NAND_P["w"], FEED_SWITCH["w"] / FEED_SWITCH["ng"])
nmos_height = max(NAND_N["w"], BIAS_OFF["w"] / BIAS_OFF["ng"], REPLICA["w"] / REPLICA["ng"])
nmos_y = pmos_y - 1.5 - nmos_height

nand_n = mos(1, x_a, nmos_y, NAND_N["w"], ["disable", "nand_mid", "vss"], ["enable", "div_enable"],
             ("enable", "div_enable"))
ng = BIAS_OFF["ng"]
bias_off = mos(1, x_b, nmos_y, BIAS_OFF["w"] / ng, ["vss" if k % 2 == 0 else "bias" for k in range(ng + 1)],
               ["disable"] * ng, ("disable",))
ng = REPLICA["ng"]
replica = mos(1, x_c, nmos_y, REPLICA["w"] / ng, ["bias" if k % 2 == 0 else "vss" for k in range(ng + 1)],
              ["bias"] * ng, ("bias",))
nand_p = mos(1, x_a, pmos_y, NAND_P["w"], ["disable", "vdd", "disable"], ["enable", "div_enable"], device="pmos")
ng = FEED_SWITCH["ng"]
switch = mos(1, x_b, pmos_y, FEED_SWITCH["w"] / ng, ["feed" if k % 2 == 0 else "vdd" for k in range(ng + 1)],
             ["disable"] * ng, device="pmos")

# n-well and its tap
# The well's generated buried layer starts 1 um inside its edge, so the tap sits at least
# that far up to keep the union of both buried layers free of narrow steps (NBL.a).
place(pcell("ntap1", w="1u", l="1u"), x_c, pmos_y + 1.0)
box(1, x_c + 0.08, pmos_y + 1.03, x_c + 0.92, VDD_Y[0] + 0.3)
pmos_top = max(nand_p["top"], switch["top"])
box("nwell", x_a - 0.31, pmos_y - 0.31, x_c + 1.24, max(pmos_top + 0.31, pmos_y + 1.54))
for row in (nand_p, switch):
    strip_to(1, row, "vdd", VDD_Y[0] + 0.3)

# substrate tie under the NMOS row, on to the vss strap between the feed's segments
tie_bar = tie(x_a - 0.2, nmos_y - 1.2, column_right - x_a + 0.2)
for row in (nand_n, bias_off, replica):
    strip_to(1, row, "vss", tie_bar[3] - 0.1)
feed_x = x_b + 0.15 - FEED["w"] / 2
feed_step = FEED["w"] + 0.9
vss_x = feed_x + FEED["w"] + 0.35
box(2, vss_x - 0.18, VSS_Y[0], vss_x + 0.18, tie_bar[3])
via_array(1, vss_x - 0.18, tie_bar[1], vss_x + 0.18, tie_bar[3])

# enable and div_enable between the NAND halves
for net in ("enable", "div_enable"):
    low = nand_n["pads"][net][0]
    high = nand_p["pads"][net][0]
    pad_stack(low[0], low[1], 1, 2)
    pad_stack(high[0], high[1], 1, 2)
    box(2, low[0] - 0.13, low[1], low[0] + 0.13, high[1])
    label(2, net, low[0], (low[1] + high[1]) / 2)

# disable: the NAND's drains, the pull-down's gate and the switch's gate
lane = (0.3, 0.7)
p_bus = bus(1, nand_p, "disable", *lane, reach=[bias_off["pads"]["disable"][0][0] + 0.15])
gate_x, gate_y = bias_off["pads"]["disable"][0][:2]
switch_gate = switch["pads"]["disable"][0]
pad_stack(gate_x, gate_y, 1, 2)
pad_stack(switch_gate[0], switch_gate[1], 1, 2)
box(2, gate_x - 0.15, gate_y, gate_x + 0.15, p_bus[3])
n_strip = nand_n["strips"][0][0]
pad_stack(n_strip, nmos_y + 0.5, 1, 2)
box(1, n_strip - 0.105, nmos_y + 0.3, n_strip + 0.105, nmos_y + 0.7)
box(2, x_a - 0.45, nmos_y + 0.35, n_strip + 0.15, nmos_y + 0.65)
box(2, x_a - 0.45, nmos_y + 0.35, x_a - 0.15, p_bus[3])
box(2, x_a - 0.45, p_bus[1], p_bus[0], p_bus[3])

# feed, folded once below the NMOS row with both ends up
feed_segment = FEED["l"] / 2
feed_top = tie_bar[1] - 0.09 - 0.6 - 0.43
for k in range(2):
    place(pcell("rppd", w=f"{FEED['w']}u", l=f"{feed_segment}u", b="0"), feed_x + k * feed_step,
          feed_top - feed_segment)
box(1, feed_x + 0.02, feed_top - feed_segment - 0.43, feed_x + feed_step + FEED["w"] - 0.02,
    feed_top - feed_segment - 0.13)
feed_strip = switch["strips"][0][0]
feed_y = pmos_y + min(2.0, switch["finger"] / 2)
box(1, feed_strip - 0.105, feed_y - 0.2, feed_strip + 0.105, feed_y + 0.2)
pad_stack(feed_strip, feed_y, 1, 3)
pad_stack(feed_strip, feed_top + 0.28, 1, 3)
box(1, feed_x + 0.02, feed_top + 0.13, feed_x + FEED["w"] - 0.02, feed_top + 0.43)
box(3, feed_strip - 0.15, feed_top + 0.13, feed_strip + 0.15, feed_y)

# bias: the feed's other end, the replica and the pull-down, and the line to both bias resistors
bias_end = feed_x + feed_step
box(1, bias_end + 0.02, feed_top + 0.13, bias_end + FEED["w"] - 0.02, feed_top + 0.43)
n_bus = bus(1, bias_off, "bias", *lane, reach=[replica["strips"][0][0] + 0.2])
bus(1, replica, "bias", *lane)
replica_strip = replica["strips"][0][0]
gate = replica["pads"]["bias"][0]
box(1, replica_strip - 0.08, replica["top"] - 0.1, replica_strip + 0.08, gate[1] + 0.13)
box(1, replica_strip - 0.08, gate[1] - 0.13, gate[3], gate[1] + 0.13)
pad_stack(replica_strip, feed_top + 0.28, 1, 4)
box(2, replica_strip - 0.15, feed_top + 0.13, replica_strip + 0.15, n_bus[3])
box(4, replica_strip - 0.15, BIAS_Y[0], replica_strip + 0.15, feed_top + 0.43)
box(4, replica_strip - 0.15, BIAS_Y[0], bias_u[-1] + BIAS["w"], BIAS_Y[1])

# supply straps
cell_left = x_a - 0.8
ptap_left = -(cell_right - 0.2)
tie(ptap_left, VSS_Y[0] + 0.11, 2 * (cell_right - 0.2))
box(1, ptap_left, VSS_Y[0], -ptap_left, VSS_Y[1])
box(2, cell_left, VSS_Y[0], cell_right, VSS_Y[1])
via_array(1, ptap_left, VSS_Y[0], -ptap_left, VSS_Y[1])
label(2, "vss", cell_right - 1.0, (VSS_Y[0] + VSS_Y[1]) / 2)
for level in (1, 2):
    box(level, cell_left, VDD_Y[0], cell_right, VDD_Y[1])
via_array(1, cell_left, VDD_Y[0], cell_right, VDD_Y[1])
label(2, "vdd", cell_right - 1.0, (VDD_Y[0] + VDD_Y[1]) / 2)

os.makedirs(OUT, exist_ok=True)
library.write_gds(os.path.join(OUT, "vco_divider.gds"))
print(f"wrote {os.path.join(OUT, 'vco_divider.gds')}")
