from pathlib import Path

import numpy as np
import pytest

from boctune.waveform import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_transient_reads_real(generated):
    data = read_wrdata(generated / "tank_ring.txt", ["v(top)"])
    assert set(data) == {"time", "v(top)"}
    assert not np.iscomplexobj(data["v(top)"])
    assert data["time"].size == data["v(top)"].size > 5000
    assert data["v(top)"][0] == pytest.approx(0.1, rel=1e-5)


def test_ac_reads_complex_beside_real(generated):
    data = read_wrdata(generated / "tank_ac.txt", ["v(top)", "mag(v(top))"])
    z = data["v(top)"]
    assert np.iscomplexobj(z)
    assert not np.iscomplexobj(data["mag(v(top))"])
    np.testing.assert_allclose(np.abs(z), data["mag(v(top))"], rtol=1e-7)
    assert z[0] == pytest.approx(81.3723856 + 273.406146j)
    assert data["frequency"][0] == 9e9


def test_name_match_ignores_case(generated):
    data = read_wrdata(generated / "tank_ring.txt", ["V(TOP)"])
    assert data["V(TOP)"].size == data["time"].size


@pytest.mark.parametrize("name", [
    "missing.txt", "empty.txt", "garbled_token.txt", "short_row.txt",
    "nan_value.txt", "one_row.txt", "no_header.txt",
])
def test_bad_files_raise(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name, ["v(out)"])


def test_missing_vector_raises(generated):
    with pytest.raises(MeasurementError, match="v\\(bottom\\)"):
        read_wrdata(generated / "tank_ac.txt", ["v(bottom)"])


def test_multiple_scales_raise(tmp_path):
    path = tmp_path / "scales.txt"
    path.write_text(
        " frequency       v(a)            v(a)            frequency       v(b)            v(b)\n"
        " 1.0e6 1.0 0.0 1.0e6 2.0 0.0\n"
        " 2.0e6 1.0 0.0 2.0e6 2.0 0.0\n")
    with pytest.raises(MeasurementError, match="wr_singlescale"):
        read_wrdata(path, ["v(a)"])
