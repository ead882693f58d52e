import math

import numpy as np
import pytest

from boctune import gmid, spice

VT = 0.42
K = 2e-3


def square_law(descending=False):
    vgs = np.linspace(0.5, 1.2, 141)
    if descending:
        vgs = vgs[::-1]
    return vgs, K * (vgs - VT) ** 2


def within_one_percent(result, expected):
    return bool(np.all(np.abs(result / expected - 1) < 0.01))


@pytest.mark.parametrize("descending", [False, True])
def test_square_law_gm_id(descending):
    vgs, drain_current = square_law(descending)
    assert within_one_percent(gmid.gm_over_id(vgs, drain_current), 2 / (vgs - VT))


def test_square_law_comparison_catches_wrong_answers():
    vgs, drain_current = square_law()
    good = gmid.gm_over_id(vgs, drain_current)
    expected = 2 / (vgs - VT)
    assert not within_one_percent(-good, expected)
    assert not within_one_percent(good / 2, expected)
    assert not within_one_percent(2 * good, expected)


def square_law_table():
    vgs, drain_current = square_law()
    gm = 2 * K * (vgs - VT)
    return {"vgs": vgs, "vov": vgs - VT, "gm_id": gm / drain_current, "id_w": drain_current / 10}


def test_lookup_interpolates():
    row = gmid.lookup(square_law_table(), 8.0)
    assert row["gm_id"] == pytest.approx(8.0)
    assert row["vov"] == pytest.approx(0.25, rel=2e-3)
    assert row["id_w"] == pytest.approx(K * 0.25**2 / 10, rel=5e-3)


def test_lookup_outside_table_raises():
    with pytest.raises(ValueError):
        gmid.lookup(square_law_table(), 50.0)


def test_csv_round_trip(tmp_path):
    table = {name: np.linspace(1, 2, 5) * (index + 1) for index, (name, _) in enumerate(gmid.COLUMNS)}
    path = tmp_path / "tt_L0.13.csv"
    gmid.write_csv(table, path)
    assert path.read_text().splitlines()[0].startswith("vgs [V],vth [V],vov [V],gm_id [1/V],id_w [A/um]")
    back = gmid.read_csv(path)
    for name, column in table.items():
        assert np.allclose(back[name], column, rtol=1e-6)


def test_sweep_kit_device(tmp_path):
    table = gmid.sweep(spice.corner_header("tt"), 0.13, workdir=tmp_path, vgs_step=0.01)
    row = gmid.lookup(table, 10.0)
    assert 0.1 < row["vov"] < 0.2
    assert 10e-6 < row["id_w"] < 40e-6
    assert 0.8e-15 < row["cgg_w"] < 2e-15
    assert 0 < row["gds_w"] < row["gm_w"] / 5
    assert row["ft"] == pytest.approx(row["gm_w"] / (2 * math.pi * row["cgg_w"]), rel=0.01)
    assert np.all(np.diff(table["id_w"]) > 0)
