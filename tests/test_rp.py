import math
from pathlib import Path

import pytest

from boctune import budget, rp
from boctune.waveform import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
W0 = 2 * math.pi * 10e9


def test_parallel():
    assert rp.parallel(100, 100) == pytest.approx(50)
    assert rp.parallel(100, 300) == pytest.approx(75)
    assert rp.parallel(100, math.inf) == pytest.approx(100)
    assert rp.parallel(300, -600) == pytest.approx(600)
    assert rp.parallel(100, 0) == 0


def test_term_and_capacitance():
    y = 1 / 2000 + 1j * W0 * 100e-15
    assert rp.term(y) == pytest.approx(2000)
    assert rp.term(-1 / 500 + 1j) == pytest.approx(-500)
    assert rp.capacitance(y, W0) == pytest.approx(100e-15)


def test_coil_capacitance():
    # 1 nH at 10 GHz resonates with 253.30 fF
    assert rp.coil_capacitance(W0, 1e-9) == pytest.approx(253.303e-15, rel=1e-5)


def test_series_rc_against_admittance():
    r, c = 50.0, 0.5 / (W0 * 50.0)
    y = 1 / (r + 1 / (1j * W0 * c))
    rp_value, cp_value = rp.series_rc_to_parallel(r, c, W0)
    assert rp_value == pytest.approx(1 / y.real, rel=1e-12)
    assert cp_value == pytest.approx(y.imag / W0, rel=1e-12)
    # at w0 R C = 0.5 the hand values are Rp = 5 R and Cp = 0.8 C
    assert rp_value == pytest.approx(250.0)
    assert cp_value == pytest.approx(0.8 * c)


def test_gate_term():
    # 10 ohm and 10 fF per finger, 10 fingers a side: w0 C = 6.2832e-4 S,
    # finger Rp = (1 + 3.9478e-5) / (10 * 3.9478e-7) = 253.31 kohm,
    # side 25.331 kohm, differential 50.662 kohm
    assert rp.gate_term(10.0, 10e-15, 10, W0) == pytest.approx(50.662e3, rel=1e-4)


def test_resonance_from_ac_run(generated):
    data = read_wrdata(generated / "tank_ac.txt", ["v(top)"])
    y = 1 / data["v(top)"]
    w0 = rp.resonance(data["frequency"], y)
    assert w0 == pytest.approx(W0, rel=1e-3)
    with pytest.raises(MeasurementError):
        rp.resonance(data["frequency"][:5], y[:5])


def test_critical_current_both_directions():
    currents = [1e-3, 2e-3, 3e-3, 4e-3]
    falling = [2e-4, 1e-4, -1e-4, -3e-4]
    assert rp.critical_current(currents, falling) == pytest.approx(2.5e-3)
    rising = [-3e-4, -1e-4, 3e-4, 5e-4]
    assert rp.critical_current(currents, rising) == pytest.approx(2.25e-3)
    assert rp.critical_current(currents[::-1], rising[::-1]) == pytest.approx(2.25e-3)
    with pytest.raises(MeasurementError):
        rp.critical_current(currents, [1, 2, 3, 4])


def test_agreement_and_q():
    assert rp.agreement_pct(95, 100) == pytest.approx(5)
    assert rp.agreement_pct(105, 100) == pytest.approx(5)
    assert rp.agreement_pct(100, 95) == pytest.approx(5.2632, rel=1e-4)
    assert rp.loaded_q(1000, W0, 1e-9) == pytest.approx(15.915, rel=1e-4)


def run_search(value, low=0.05, high=1.0, tolerance=0.005):
    search = rp.CrossingSearch(low, high, tolerance)
    while levels := search.pending():
        for level in levels:
            search.add(level, value(level))
    return search


def test_search_on_a_line_is_exact():
    search = run_search(lambda level: 0.3 - level)
    assert search.crossing() == pytest.approx(0.3, rel=1e-9)
    low, high = search.bracket()
    assert low <= 0.3 <= high
    assert high - low <= 0.005 * low
    assert len(search.points) <= 5


def test_search_both_directions():
    # Re(Y) of the core falls as the reference rises, and a rising value must give the same level
    falling = run_search(lambda level: 1.0 - 3.0 * math.sqrt(level))
    rising = run_search(lambda level: 3.0 * math.sqrt(level) - 1.0)
    assert falling.crossing() == pytest.approx(1 / 9, rel=0.005)
    assert rising.crossing() == pytest.approx(1 / 9, rel=0.005)


def test_search_tolerance_is_relative_to_the_level():
    # a curved value, as G against level is between weak and strong inversion
    for root in (0.06, 0.2, 0.45, 0.9):
        search = run_search(lambda level: root ** 0.7 - level ** 0.7)
        low, high = search.bracket()
        assert high - low <= 0.005 * low
        assert search.crossing() == pytest.approx(root, rel=0.005)
        assert len(search.points) <= 8


def test_search_step_falls_back_to_bisection():
    # no slope to follow, so only halving closes in on 0.37
    search = run_search(lambda level: 1.0 if level < 0.37 else -1.0)
    low, high = search.bracket()
    assert low < 0.37 <= high
    assert high - low <= 0.005 * low
    assert len(search.points) <= rp.CrossingSearch.LIMIT


def test_search_refuses_missing_crossing_and_bad_values():
    with pytest.raises(MeasurementError):
        run_search(lambda level: 1.0 + level)
    with pytest.raises(MeasurementError):
        run_search(lambda level: -level)
    with pytest.raises(MeasurementError):
        run_search(lambda level: math.nan if level > 0.5 else 1.0)
    with pytest.raises(MeasurementError):
        rp.CrossingSearch(1.0, 0.05, 0.005)
    search = rp.CrossingSearch(0.05, 1.0, 0.005)
    search.add(0.05, 1.0)
    with pytest.raises(MeasurementError):
        search.add(0.05, 1.0)
    search.add(1.0, -1.0)
    with pytest.raises(MeasurementError):
        search.crossing()


def test_search_stops_at_its_limit():
    # a tolerance no float bracket can reach must end in an error, not a loop
    search = rp.CrossingSearch(0.05, 1.0, 1e-18)
    with pytest.raises(MeasurementError):
        while levels := search.pending():
            for level in levels:
                search.add(level, 0.3 - level)


PAIR = """.subckt vco_pair tank_p tank_n tail vss
xleft01 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft02 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright01 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright02 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xbuffer01 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
.ends vco_pair
"""


def test_pair_fingers_counted_from_the_netlist():
    assert budget.pair_fingers(PAIR) == (2, "w=2u l=0.13u ng=1 rfmode=1")
    lines = PAIR.splitlines()
    doubled = "\n".join(lines[:3] + lines[1:3] + lines[3:5] + lines[3:])
    assert budget.pair_fingers(doubled)[0] == 4
    with pytest.raises(MeasurementError):
        budget.pair_fingers(PAIR.replace("xright02 tank_n tank_p", "xright02 tank_n tank_n"))
    with pytest.raises(MeasurementError):
        budget.pair_fingers(PAIR.replace("xleft02 tank_p tank_n tail vss sg13_lv_nmos w=2u",
                                         "xleft02 tank_p tank_n tail vss sg13_lv_nmos w=4u"))
    with pytest.raises(MeasurementError):
        budget.pair_fingers("")
