import os
import shutil

import pytest

from boctune import spice

TT = """.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2
"""

SS_HOT = """.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp 85
.param vdd=1.08
"""

GOOD_DECK = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
.endc
.end
"""


def test_corner_header_tt():
    assert spice.corner_header("tt") == TT


def test_corner_header_ss_hot():
    assert spice.corner_header("ss_hot") == SS_HOT


def test_unknown_corner_raises():
    with pytest.raises(KeyError, match="nokit"):
        spice.corner_header("nokit")


def test_header_for_run_reads_signoff_header(tmp_path, monkeypatch):
    path = tmp_path / "header.sp"
    path.write_text(".lib /somewhere/cornerMOSlv.lib mos_ff\n.temp -40\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    assert spice.header_for_run("tt") == path.read_text()


def test_header_for_run_defaults_to_tt_with_the_signoff_options(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert spice.header_for_run() == TT + ".options method=gear klu\n"
    assert spice.header_for_run("ss_hot") == SS_HOT + ".options method=gear klu\n"


def test_run_options_read_the_configuration(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[spice]\noptions = " method=gear reltol=1e-4 "\n')
    assert spice.run_options(path) == "method=gear reltol=1e-4"
    path.write_text('[spice]\ninclude = []\n')
    assert spice.run_options(path) == ""


def test_run_options_refuse_a_list(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[spice]\noptions = ["method=gear"]\n')
    with pytest.raises(ValueError):
        spice.run_options(path)


def test_header_for_run_missing_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.sp"))
    with pytest.raises(FileNotFoundError):
        spice.header_for_run("tt")


def test_run_returns_log_and_writes_spiceinit(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    log = spice.run(GOOD_DECK, tmp_path)
    assert "v(b) = 5.000000e-01" in log
    init = (tmp_path / ".spiceinit").read_text()
    assert "psp103.osdi" in init
    assert init.rstrip().endswith("set num_threads=1")


def test_run_keeps_existing_spiceinit(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    spice.run(GOOD_DECK, tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


def test_run_raises_on_syntax_error(tmp_path):
    deck = GOOD_DECK.replace("r2 b 0 1k", "xr2 b 0 nosuchcell")
    with pytest.raises(spice.SimulationError, match="nosuchcell"):
        spice.run(deck, tmp_path)


def test_run_raises_on_missing_include(tmp_path):
    deck = GOOD_DECK.replace("v1 a 0 1", f".include {tmp_path / 'absent.sp'}\nv1 a 0 1")
    with pytest.raises(spice.SimulationError, match="absent.sp"):
        spice.run(deck, tmp_path)


def test_run_raises_on_control_error(tmp_path):
    deck = GOOD_DECK.replace("print v(b)", "plotz v(b)")
    with pytest.raises(spice.SimulationError, match="plotz"):
        spice.run(deck, tmp_path)


def test_run_raises_without_ngspice(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SimulationError, match="ngspice"):
        spice.run(GOOD_DECK, tmp_path)


def test_errors_ignores_clean_lines():
    assert spice.errors("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\n") == []
    assert spice.errors("Error: unknown subckt: x1\n") == ["Error: unknown subckt: x1"]
    assert spice.errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n") != []


def test_value_reads_scale_suffixes():
    assert spice.value("0.35n") == pytest.approx(0.35e-9)
    assert spice.value("1meg") == pytest.approx(1e6)
    assert spice.value("1m") == pytest.approx(1e-3)
    assert spice.value("3.9e-3") == pytest.approx(3.9e-3)
    assert spice.value("2.2u") == pytest.approx(2.2e-6)
    assert spice.value("10") == 10.0


@pytest.mark.parametrize("text", ["", "n5", "1..2", "abc", "1.2.3"])
def test_value_refuses_garbled_numbers(text):
    with pytest.raises(ValueError):
        spice.value(text)
