import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from boctune import budget, spice, tank_model, waveform


def sine_record(frequency, conductance, capacitance, cycles=8, points=400):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    omega = 2 * math.pi * frequency
    voltage = 0.8 * np.sin(omega * time)
    current = conductance * voltage + capacitance * 0.8 * omega * np.cos(omega * time)
    return {"time": time, "vdiff": voltage, "idiff": current}


def test_fundamental_gives_conductance_and_capacitance():
    y = tank_model.fundamental(sine_record(10e9, 2e-3, 300e-15), 10e9)
    assert y.real == pytest.approx(2e-3, rel=1e-3)
    assert y.imag / (2 * math.pi * 10e9) == pytest.approx(300e-15, rel=1e-3)


def test_fundamental_keeps_the_sign_of_a_negative_conductance():
    y = tank_model.fundamental(sine_record(9e9, -1.5e-3, 400e-15), 9e9)
    assert y.real == pytest.approx(-1.5e-3, rel=1e-3)


def test_fundamental_ignores_a_harmonic():
    record = sine_record(10e9, 1e-3, 0.0)
    omega = 2 * math.pi * 10e9
    record["idiff"] = record["idiff"] + 5e-3 * np.sin(3 * omega * record["time"])
    assert tank_model.fundamental(record, 10e9).real == pytest.approx(1e-3, rel=1e-3)


def test_fundamental_refuses_a_short_record():
    record = sine_record(10e9, 1e-3, 0.0, cycles=8, points=4)
    with pytest.raises(waveform.MeasurementError):
        tank_model.fundamental(record, 10e9)


def test_gate_fit_recovers_a_known_curve():
    known = {"c_min": 70e-15, "c_inv": 80e-15, "v_inv": 0.4, "w_inv": 0.09, "c_sat": 35e-15, "v_sat": 0.7,
             "w_sat": 0.38, "c_acc": 200e-15, "v_acc": -1.2, "w_acc": 0.4}
    gate = {v: float(tank_model.gate_capacitance(known, v)) for v in tank_model.GATE}
    fitted = tank_model.fit_gate(gate)
    assert fitted["gate_rms"] < 0.2e-15
    for v in (0.15, 0.4, 0.55, 0.95):
        assert float(tank_model.gate_capacitance(fitted, v)) == pytest.approx(gate_value(known, v), rel=0.01)


def gate_value(params, v):
    return float(tank_model.gate_capacitance(params, v))


def test_least_squares_finds_a_line_inside_its_bounds():
    x = np.linspace(0, 1, 11)
    y = 3.0 * x - 0.5
    found = tank_model.least_squares(lambda p: p[0] * x + p[1] - y, [1.0, 0.0],
                                     np.array([-10.0, -10.0]), np.array([10.0, 10.0]))
    assert found == pytest.approx([3.0, -0.5], abs=1e-6)


LINES = """.subckt vco_lines coil_p coil_n tank_p tank_n
lline_p coil_p line_p 6.5p
rline_p line_p tank_p 0.09 tc1=3.9e-3
lline_n coil_n line_n 6.5p
rline_n line_n tank_n 0.09 tc1=3.9e-3
rdamp_p coil_p line_p 100
rdamp_n coil_n line_n 100
.ends vco_lines
"""


def test_coil_conductance_is_r_over_r2_plus_wl2_with_the_lines_in_series(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "lines.spice").write_text(LINES)
    monkeypatch.setattr(tank_model.bench, "LINES", tmp_path / "lines.spice")
    omega = 2 * math.pi * 10e9
    resistance, inductance = 3.666 + 2 * 0.09, 0.7e-9 + 2 * 6.5e-12
    expected = resistance / (resistance ** 2 + (omega * inductance) ** 2)
    assert tank_model.coil_conductance(omega) == pytest.approx(expected, rel=1e-4)
    assert tank_model.coil_conductance(omega) > 1.01 * 3.666 / (3.666 ** 2 + (omega * 0.7e-9) ** 2)


def test_coil_conductance_rises_with_temperature(monkeypatch):
    omega = 2 * math.pi * 10e9
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    cold = tank_model.coil_conductance(omega)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert tank_model.coil_conductance(omega) > 1.4 * cold


def test_model_card_lists_every_parameter():
    params = {key: 1.0 for key in tank_model.MODEL_KEYS}
    card = tank_model.model_card(params)
    assert card.startswith(".model tank vco_tank ")
    assert all(f" {key}=1 " in card + " " for key in tank_model.MODEL_KEYS)


def test_model_card_refuses_a_missing_parameter():
    with pytest.raises(KeyError):
        tank_model.model_card({"c_fixed": 1e-13})


def test_table_file_has_its_header_and_rows(tmp_path):
    runs = {(1, 0.15): (10.5e9, 1.01), (0, 0.95): (10.3e9, 0.99)}
    tank_model.write_table(tmp_path / "table.csv", runs)
    lines = (tmp_path / "table.csv").read_text().splitlines()
    assert lines == ["code,vtune,f_ghz,amp_v", "0,0.95,10.30000,0.9900", "1,0.15,10.50000,1.0100"]


def plain_tank(capacitance, conductance):
    """Model parameters of a linear tank: one capacitance, one conductance, no pair or varactor."""
    params = {key: 0.0 for key in tank_model.MODEL_KEYS}
    params.update(tank_model.NO_SEGMENT)
    params.update(c_fixed=capacitance, g_fixed=conductance, v_pair=1.5, c_couple=1e-18, r_bias=1e9,
                  w_inv=0.1, w_sat=0.1, w_acc=0.1, w_chan=0.1, w_var=0.1, f_loss=10e9, v_limit=0.2)
    return params


@pytest.fixture
def compiled(tmp_path, monkeypatch):
    """The model compiled into tmp_path, with the decks set up as outside a sign-off run."""
    monkeypatch.setenv("CORNER", "tt")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    tank_model.compile_model(tmp_path / "model" / "vco_tank.osdi")
    monkeypatch.setattr(tank_model, "COMPILED", tmp_path / "model" / "vco_tank.osdi")
    return tmp_path


@pytest.mark.usefixtures("compiled")
def test_compiled_model_is_the_linear_tank_it_describes(tmp_path):
    point = (0, 0.55, 1.0, 10e9)
    y = tank_model.model_driven(tmp_path, [point], plain_tank(300e-15, 2e-3), 1.2)[point]
    assert y.real == pytest.approx(2e-3, rel=0.01)
    assert y.imag / (2 * math.pi * 10e9) == pytest.approx(300e-15, rel=0.01)


@pytest.fixture
def model_bench(monkeypatch):
    benches = Path(__file__).resolve().parents[1] / "benches"
    monkeypatch.syspath_prepend(str(benches))
    spec = importlib.util.spec_from_file_location("model_bench", benches / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_bench_compares_mid_vtune_and_no_calibration_point(model_bench):
    points = model_bench.compared_points()
    assert len(points) == 24
    assert {vtune for _, vtune in points} == {0.15, 0.5, 0.95}
    assert not set(points) & set(tank_model.CALIBRATION_POINTS)


def test_model_bench_refuses_a_compared_calibration_point(model_bench, monkeypatch):
    monkeypatch.setattr(tank_model, "CALIBRATION_POINTS", [(0, 0.3), (7, 0.5)])
    with pytest.raises(waveform.MeasurementError):
        model_bench.compared_points()


def test_model_errors_are_signed_percent_of_the_transistors(model_bench):
    points = [(0, 0.5), (7, 0.95)]
    transistor = {(0, 0.5): (10.0e9, 1.0), (7, 0.95): (9.0e9, 0.8)}
    model = {(0, 0.5): (10.1e9, 1.04), (7, 0.95): (8.91e9, 0.8)}
    error = model_bench.errors(points, model, transistor)
    assert error[0, 0.5] == pytest.approx((1.0, 4.0), rel=1e-6)
    assert error[7, 0.95][0] == pytest.approx(-1.0, rel=1e-6)
    assert error[7, 0.95][1] == pytest.approx(0.0, abs=1e-9)


def test_model_errors_refuse_a_missing_point(model_bench):
    transistor = {(0, 0.5): (10.0e9, 1.0)}
    with pytest.raises(waveform.MeasurementError):
        model_bench.errors([(0, 0.5), (0, 0.15)], dict(transistor), transistor)


def test_model_errors_refuse_a_dead_oscillator(model_bench):
    with pytest.raises(waveform.MeasurementError):
        model_bench.errors([(3, 0.5)], {(3, 0.5): (10.0e9, 1.0)}, {(3, 0.5): (0.0, 0.0)})


BLOCK = """.subckt vco_varactor tank_p tank_n vtune band2 vdd vss
XCCP tank_p gate_p cap_cmim w=21.7u l=21.7u
XCCN tank_n gate_n cap_cmim w=21.7u l=21.7u
XVP0 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 rfmode=1
XVN0 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 rfmode=1
XRGP vtune gate_p vss rppd w=0.5u l=2.9u b=0
XRGN vtune gate_n vss rppd w=0.5u l=2.9u b=0
XCSP tank_p seg_p cap_cmim w=11.4u l=11.4u
XCSN tank_n seg_n cap_cmim w=11.4u l=11.4u
XSP0 vss seg_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 rfmode=1
XSN0 vss seg_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 rfmode=1
XRSP seg_bias seg_p vss rppd w=0.5u l=10.4u b=0
XRSN seg_bias seg_n vss rppd w=0.5u l=10.4u b=0
XTGN vtune band2 seg_bias vss sg13_lv_nmos w=10u l=0.13u ng=2
XPARK seg_bias band2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends vco_varactor
"""


def test_varactor_branches_split_the_main_pair_from_the_segment():
    branches = tank_model.varactor_branches(BLOCK)
    cell, coupling, resistor, bias = branches["main"]
    assert cell[0] == ".subckt varactor_main tank_p tank_n vtune vss"
    assert [line.split()[0] for line in cell[1:-1]] == ["XCCP", "XCCN", "XVP0", "XVN0", "XRGP", "XRGN"]
    assert (coupling, resistor, bias) == ("cap_cmim w=21.7u l=21.7u", "rppd w=0.5u l=2.9u b=0", "vtune")
    cell, coupling, resistor, bias = branches["segment"]
    assert cell[0] == ".subckt varactor_segment tank_p tank_n seg_bias vss"
    assert [line.split()[0] for line in cell[1:-1]] == ["XCSP", "XCSN", "XSP0", "XSN0", "XRSP", "XRSN"]
    assert (coupling, resistor, bias) == ("cap_cmim w=11.4u l=11.4u", "rppd w=0.5u l=10.4u b=0", "seg_bias")


def test_varactor_branches_without_a_segment():
    text = "\n".join(line for line in BLOCK.splitlines() if not re.match(r"X(CS|S|RS|TG|PARK)", line))
    branches = tank_model.varactor_branches(text)
    assert branches["segment"] is None
    assert len(branches["main"][0]) == 8


def test_varactor_branches_refuse_a_gate_without_bias():
    text = "\n".join(line for line in BLOCK.splitlines() if not line.startswith("XRSP"))
    with pytest.raises(waveform.MeasurementError):
        tank_model.varactor_branches(text)


def segment_tank(band2_step):
    """A linear tank with a segment whose gate steps from 40 to 100 fF at 0.3 V, and no main varactor."""
    params = plain_tank(300e-15, 2e-3)
    params.update(c_seg_couple=1e-12, r_seg_bias=1e6, c_seg_min=40e-15, c_seg_inv=band2_step, v_seg_inv=0.3,
                  w_seg_inv=0.02)
    return params


def series(a, b):
    return a * b / (a + b)


def test_segment_admittance_follows_band2_times_vtune():
    params = segment_tank(60e-15)
    omega = 2 * math.pi * 10e9
    parked = tank_model.varactor_admittance(params, 0.55, omega, 0).imag / omega
    tuned = tank_model.varactor_admittance(params, 0.55, omega, 1).imag / omega
    assert parked == pytest.approx(series(1e-12, 40e-15) / 2, rel=1e-3)
    assert tuned == pytest.approx(series(1e-12, 100e-15) / 2, rel=1e-3)


@pytest.mark.usefixtures("compiled")
def test_compiled_segment_is_biased_by_band2_times_vtune(tmp_path):
    parked, tuned = (3, 0.55, 0.02, 10e9), (4, 0.55, 0.02, 10e9)
    y = tank_model.model_driven(tmp_path, [parked, tuned], segment_tank(60e-15), 1.2)
    omega = 2 * math.pi * 10e9
    assert y[parked].imag / omega == pytest.approx(300e-15 + series(1e-12, 40e-15) / 2, rel=0.01)
    assert y[tuned].imag / omega == pytest.approx(300e-15 + series(1e-12, 100e-15) / 2, rel=0.01)


def test_capacitance_surface_recovers_its_four_terms():
    terms = (-9e-15, 0.2e-15, 1.0e-15, -0.9e-15)
    shifts = {(code, vtune): terms[0] + terms[1] * code + terms[2] * vtune + terms[3] * code * vtune
              for code in (0, 7) for vtune in (0.3, 0.8)}
    assert tank_model.capacitance_surface(shifts) == pytest.approx(terms, abs=1e-20)


def test_capacitance_surface_refuses_three_points():
    with pytest.raises(waveform.MeasurementError):
        tank_model.capacitance_surface({(0, 0.3): 0.0, (0, 0.8): 0.0, (7, 0.3): 0.0})


TOP = """.subckt vco out_p out_n vtune band0 band1 band2 enable iref vdd vss
xcore tank_p tank_n buffer_tail vtune band0 band1 band2 enable iref vdd vss vco_core
xcoil line_p line_n vdd vco_coil
xlines line_p line_n tank_p tank_n vco_lines
xwire_tank_p tank_p vss cparasitic c=15f
.ends vco
"""


def test_open_tank_cell_brings_the_lines_out_apart_from_the_tank(tmp_path, monkeypatch):
    path = tmp_path / "vco.spice"
    path.write_text(TOP)
    monkeypatch.setattr(tank_model.bench, "TOP", path)
    cell = tank_model.open_tank_cell()
    assert cell[0] == ".subckt vco_open out_p out_n vtune band0 band1 band2 enable iref vdd vss lines_p lines_n tank_p tank_n"
    assert "xlines line_p line_n lines_p lines_n vco_lines" in cell[1]
    assert "xcore tank_p tank_n" in cell[1] and cell[-1] == ".ends vco_open"


def test_open_tank_cell_refuses_a_top_without_lines(tmp_path, monkeypatch):
    path = tmp_path / "vco.spice"
    path.write_text(TOP.replace("xlines line_p line_n tank_p tank_n vco_lines\n", ""))
    monkeypatch.setattr(tank_model.bench, "TOP", path)
    with pytest.raises(waveform.MeasurementError):
        tank_model.open_tank_cell()


def gate_loss_tank():
    """A linear tank with one varactor pair of 100 fF gates on 100 fF couplings and 1 mS of gate loss at 0.55 V."""
    params = plain_tank(300e-15, 2e-3)
    params.update(c_couple=100e-15, r_bias=1e9, c_min=100e-15, g_var=1e-3, v_var=0.55, w_var=0.2)
    return params


def test_gate_loss_weight_is_half_the_coupling_share_squared():
    params = dict(gate_loss_tank(), g_var=0.0)
    omega = 2 * math.pi * 10e9
    assert tank_model.gate_loss_weight(params, 0.55, omega) == pytest.approx(0.125, rel=1e-3)
    wider = dict(params, c_couple=300e-15)
    assert tank_model.gate_loss_weight(wider, 0.55, omega) == pytest.approx(0.5 * 0.75 ** 2, rel=1e-3)


def test_gate_loss_weight_is_the_slope_of_the_admittance():
    params = dict(gate_loss_tank(), g_var=0.0)
    omega = 2 * math.pi * 10e9
    step = dict(params, g_var=params["g_var"] + 1e-6)
    slope = (tank_model.varactor_admittance(step, 0.55, omega).real
             - tank_model.varactor_admittance(params, 0.55, omega).real) / 1e-6
    assert tank_model.gate_loss_weight(params, 0.55, omega) == pytest.approx(slope, rel=1e-3)


@pytest.mark.usefixtures("compiled")
def test_compiled_gate_loss_follows_the_gate_voltage(tmp_path):
    omega = 2 * math.pi * 10e9
    params = gate_loss_tank()
    at_peak, away = (0, 0.55, 0.02, 10e9), (0, 1.15, 0.02, 10e9)
    y = tank_model.model_driven(tmp_path, [at_peak, away], params, 1.2)
    expected = [tank_model.varactor_admittance(params, vtune, omega).real + 2e-3 for vtune in (0.55, 1.15)]
    assert y[at_peak].real == pytest.approx(expected[0], rel=0.01)
    assert y[away].real == pytest.approx(expected[1], rel=0.01)
    assert expected[0] > 2e-3 + 0.12e-3 and expected[1] < 2e-3 + 0.01e-3


KNOWN_GATE = {"c_min": 70e-15, "c_inv": 80e-15, "v_inv": 0.4, "w_inv": 0.09, "c_sat": 35e-15, "v_sat": 0.7,
              "w_sat": 0.38, "c_acc": 200e-15, "v_acc": -1.2, "w_acc": 0.4}


def synthetic_sweeps(channel=None):
    """Sweeps of a tank whose every part is known: bank, loss, pair, a main pair and a segment."""
    known = {key: 0.0 for key in tank_model.MODEL_KEYS}
    known.update(tank_model.NO_SEGMENT)
    known.update(tank_model.NO_GATE_LOSS)
    known.update(KNOWN_GATE, c_couple=710e-15, r_bias=1600.0)
    known.update(channel or {})
    known.update({tank_model.SEGMENT_KEYS[key]: value * 0.28 for key, value in KNOWN_GATE.items()
                  if key.startswith("c_")})
    known.update({tank_model.SEGMENT_KEYS[key]: value for key, value in KNOWN_GATE.items() if not key.startswith("c_")})
    known.update(c_seg_couple=200e-15, r_seg_bias=5400.0)
    bank = (240e-15, 14e-15, 28e-15, 57e-15)
    loss = (0.8e-3, 1e-6, 2e-6, 10e-6)
    tuning = {}
    for code in tank_model.CODES:
        omega = 2 * math.pi * tank_model.fit_frequency(code)
        bits = tank_model._bits(code)
        for vtune in tank_model.SWEEP_VTUNES:
            y = (1e-4 + float(bits @ loss) + 1j * omega * float(bits @ bank)
                 + tank_model.varactor_admittance(known, vtune, omega, code >> 2 & 1))
            tuning[code, vtune] = (y, complex(1e-4, 0.0))
    pair = {}
    for code in tank_model.CODES:
        omega = 2 * math.pi * tank_model.fit_frequency(code)
        for v in tank_model.DIFFERENTIAL:
            pair[code, v] = (-(2e-3 + 0.2e-3 * code) * math.tanh(v / 0.25), 1j * omega * (-30e-15 * v ** 2))
    gate = {v: float(tank_model.gate_capacitance(KNOWN_GATE, v)) for v in tank_model.GATE}
    segment = {v: 0.28 * value for v, value in gate.items()}
    states = {(band2, vtune): tank_model.varactor_admittance(known, vtune, 2 * math.pi * 10e9, band2)
              for band2 in (0, 1) for vtune in tank_model.VTUNES}
    varactor = {"main": (710e-15, 1600.0, gate), "segment": (200e-15, 5400.0, segment), "states": states}
    return tuning, pair, varactor, bank, loss


def test_tank_fit_recovers_the_bank_and_loss_beside_a_segment():
    tuning, pair, varactor, bank, loss = synthetic_sweeps()
    params = tank_model.fit_tank(tuning, pair, varactor)
    assert params["c_seg_couple"] == pytest.approx(200e-15)
    assert params["c_seg_min"] == pytest.approx(0.28 * 70e-15, rel=0.05)
    assert params["varactor_state_rms"] < 0.3e-15 and params["c_rms"] < 0.1e-15
    assert abs(params["c_extra"]) < 0.01 * 70e-15
    assert abs(params["g_var"]) < 1e-6 and params["g_rms"] < 0.1e-6
    found = [params[key] for key in ("c_fixed", "c_bit0", "c_bit1", "c_bit2")]
    assert found == pytest.approx(bank, abs=0.3e-15)
    assert params["g_fixed"] == pytest.approx(loss[0], abs=5e-6)
    assert params["g_bit2"] == pytest.approx(loss[3], abs=3e-6)
    assert params["i_limit"] == pytest.approx(2e-3, rel=0.01)
    assert params["i_bit2"] == pytest.approx(0.8e-3, rel=0.01)


def test_tank_fit_without_the_segment_term_misses_the_band2_bit():
    tuning, pair, varactor, bank, _ = synthetic_sweeps()
    params = tank_model.fit_tank(tuning, pair, dict(varactor, segment=None, states={}))
    assert params["c_seg_couple"] == 0.0
    assert abs(params["c_bit2"] - bank[3]) > 5e-15 and params["c_rms"] > 1e-15


CHANNEL = {"g_chan": 3e-4, "v_chan": 0.34, "w_chan": 0.05, "g_var": 9e-5, "v_var": 0.42, "w_var": 0.16,
           "g_seg_chan": 1e-4, "g_seg_var": 3e-5, "f_loss": tank_model.fit_frequency(0)}


def test_loss_fit_recovers_the_channel_step_and_bump():
    tuning, pair, varactor, _, loss = synthetic_sweeps(CHANNEL)
    params = tank_model.fit_tank(tuning, pair, varactor)
    assert params["f_loss"] == tank_model.fit_frequency(0)
    assert params["g_chan"] == pytest.approx(3e-4, rel=0.03)
    assert params["g_var"] == pytest.approx(9e-5, rel=0.1)
    assert params["v_chan"] == pytest.approx(0.34, abs=0.005)
    assert params["v_var"] == pytest.approx(0.42, abs=0.02)
    assert params["g_seg_chan"] == pytest.approx(1e-4, rel=0.1)
    assert params["g_fixed"] == pytest.approx(loss[0], abs=3e-6)
    assert params["g_rms"] < 0.3e-6


def test_gate_loss_grows_as_frequency_squared():
    params = dict(gate_loss_tank(), g_var=1e-4)
    at_reference = tank_model.varactor_admittance(params, 0.55, 2 * math.pi * 10e9).real
    at_half = tank_model.varactor_admittance(params, 0.55, 2 * math.pi * 5e9).real
    assert at_reference == pytest.approx(0.125 * 1e-4, rel=0.01)
    assert at_half == pytest.approx(at_reference / 4, rel=0.01)


@pytest.mark.usefixtures("compiled")
def test_compiled_gate_loss_grows_as_frequency_squared(tmp_path):
    params = dict(gate_loss_tank(), g_fixed=0.0)
    at_reference, at_half = (0, 0.55, 0.02, 10e9), (0, 0.55, 0.02, 5e9)
    y = tank_model.model_driven(tmp_path, [at_reference, at_half], params, 1.2)
    assert y[at_reference].real == pytest.approx(0.125e-3, rel=0.02)
    assert y[at_half].real == pytest.approx(y[at_reference].real / 4, rel=0.03)


def test_common_fit_takes_the_varactors_out():
    params = gate_loss_tank()
    common = {}
    for code in tank_model.CODES:
        omega = 4 * math.pi * tank_model.fit_frequency(code)
        for vtune in tank_model.VTUNES:
            common[code, vtune] = 2 * tank_model.varactor_admittance(params, vtune, omega) + 15e-3 + 1j * omega * 300e-15
    fitted = tank_model.fit_common(params, common)
    assert fitted["c_common"] == pytest.approx(300e-15, rel=1e-6)
    assert fitted["g_common"] == pytest.approx(15e-3, rel=1e-6)


@pytest.mark.usefixtures("compiled")
def test_compiled_common_mode_sits_on_each_line_and_leaves_the_differential(tmp_path):
    params = dict(plain_tank(300e-15, 2e-3), c_common=400e-15, g_common=15e-3)
    deck = ["tank model common mode", spice.header_for_run("tt"),
            "ntank tank_p tank_n vtune band0 band1 band2 vdd 0 tank", tank_model.model_card(params),
            "vdd vdd 0 1.2", "vtune vtune 0 0.55", "vband0 band0 0 0", "vband1 band1 0 0", "vband2 band2 0 0",
            "vplus tank_p 0 dc 1.2 ac 1", "vminus tank_n 0 dc 1.2 ac 1",
            ".control", "ac lin 1 20e9 20e9", "let yr = real(-i(vplus))", "let yi = imag(-i(vplus))",
            'echo "common $&yr $&yi"', ".endc", ".end"]
    tank_model.load_model(tmp_path)
    log = spice.run("\n".join(deck), tmp_path, "common.sp")
    y = complex(*budget.echoed_rows(log, "common", 2)[0])
    assert y.real == pytest.approx(15e-3, rel=0.01)
    assert y.imag / (2 * math.pi * 20e9) == pytest.approx(400e-15, rel=0.01)
    point = (0, 0.55, 1.0, 10e9)
    differential = tank_model.model_driven(tmp_path, [point], params, 1.2)[point]
    assert differential.real == pytest.approx(2e-3, rel=0.01)
    assert differential.imag / (2 * math.pi * 10e9) == pytest.approx(300e-15, rel=0.01)


def test_pair_scale_and_slope_meet_both_vtunes():
    pair = {0.3: -2.30e-3, 0.8: -2.28e-3}
    in_phase = {vtune: (value, 1.2 * value - 2e-4 * (vtune - tank_model.MID_VTUNE)) for vtune, value in pair.items()}
    scale, slope = tank_model.pair_scale_and_slope(in_phase)
    assert scale == pytest.approx(1.2, rel=1e-9)
    assert slope == pytest.approx(-2e-4, rel=1e-6)
