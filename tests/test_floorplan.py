import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import floorplan  # noqa: E402
from floorplan import FloorplanError  # noqa: E402

# two styles, as in the kit's extraction rules: only the first counts
TECH = """
style ngspice variants (),(lvs)
 defaultareacap     allm3 metal3 12.0
 defaultperimeter   allm3 metal3 30.0
 defaultareacap     allm7 metal7 3.0
 defaultperimeter   allm7 metal7 31.0
style other
 defaultareacap     allm3 metal3 99.0
 defaultperimeter   allm3 metal3 99.0
"""


def test_first_style_gives_the_table():
    table = floorplan.wire_capacitance(TECH)
    assert table == {"metal3": (12.0, 30.0), "metal7": (3.0, 31.0)}


def test_route_counts_area_and_both_edges():
    table = floorplan.wire_capacitance(TECH)
    # 100 um of 2 um Metal3: 100 * (12 * 2 + 2 * 30) aF = 8.4 fF
    assert floorplan.route_capacitance(100.0, 2.0, "metal3", table) == pytest.approx(8.4)
    assert floorplan.route_capacitance(100.0, 2.0, "metal7", table) == pytest.approx(6.8)


def test_missing_perimeter_is_refused():
    with pytest.raises(FloorplanError):
        floorplan.wire_capacitance(" defaultareacap     allm3 metal3 12.0\n")


def test_empty_rules_are_refused():
    with pytest.raises(FloorplanError):
        floorplan.wire_capacitance("garbled\n")


def test_unknown_layer_and_bad_width_are_refused():
    table = floorplan.wire_capacitance(TECH)
    with pytest.raises(FloorplanError):
        floorplan.route_capacitance(10.0, 1.0, "metal5", table)
    with pytest.raises(FloorplanError):
        floorplan.route_capacitance(10.0, 0.0, "metal3", table)


def test_matched_taps_take_the_longer_route():
    cells = {"vco_core": (((-40, -180), (40, 40)), {"tank_p": (-14, -67), "tank_n": (14, -67), "buffer_tail": (-16, -117),
                                                    "enable": (-21, -171)}),
             "vco_buffer": (((0, -6), (25, 6)), {"tank_p": (0.3, -1.4), "tank_n": (0.3, 1.4), "buffer_tail": (0.5, 0),
                                                 "out_p": (24.5, 0.7), "out_n": (24.5, -0.7)}),
             "vco_divider": (((-24, 0), (18, 43)), {"out_p": (7.9, 0.8), "out_n": (-7.9, 0.8), "enable": (-22.8, 35.4)})}
    offsets = floorplan.place(cells)
    wires = floorplan.loads(cells, offsets, floorplan.wire_capacitance(TECH.replace("metal7 3.0", "metal7 3.0\n defaultareacap allm6 metal6 5.0\n defaultperimeter allm6 metal6 37.0")))
    assert [route[0] for route in wires["tank_p"]] == [route[0] for route in wires["tank_n"]]
    assert wires["out_p"][0][0] == wires["out_n"][0][0]


def test_missing_label_is_refused():
    cells = {"vco_core": (((-40, -180), (40, 40)), {"tank_p": (-14, -67), "tank_n": (14, -67)}),
             "vco_buffer": (((0, -6), (25, 6)), {"tank_p": (0.3, -1.4), "tank_n": (0.3, 1.4), "out_p": (24.5, 0.7),
                                                 "out_n": (24.5, -0.7)}),
             "vco_divider": (((-24, 0), (18, 43)), {"out_p": (7.9, 0.8), "out_n": (-7.9, 0.8)})}
    offsets = floorplan.place(cells)
    with pytest.raises(FloorplanError):
        floorplan.loads(cells, offsets, floorplan.wire_capacitance(TECH))
