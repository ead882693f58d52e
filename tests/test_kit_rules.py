import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "kit_rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL3, TOPMETAL2 = (8, 0), (30, 0), (134, 0)


def write_gds(folder, shapes):
    """Write rectangles given as (layer, x1, y1, x2, y2) in um, on top of a clean base cell."""
    base = [
        (ACTIV, 0, 0, 2, 2), (PSD, -0.2, -0.2, 2.2, 2.2),
        (ACTIV, 5, 0, 7, 2),
        (METAL1, 0, 4, 0.2, 9),
    ]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    for layer, x1, y1, x2, y2 in base + shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = folder / "test.gds"
    layout.write(str(path))
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result, figures


def pair(layer, width, length, space, x=20, y=20):
    return [(layer, x, y, x + width, y + length),
            (layer, x + width + space, y, x + 2 * width + space, y + length)]


# Latch-up tie distance

def test_clean_layout_passes(tmp_path):
    result, figures = run(write_gds(tmp_path, []))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lub_max_distance_um"] == pytest.approx(5.0, abs=0.01)
    assert figures["lub_violations"] == 0
    assert figures["wide_space_violations"] == 0


def test_far_nplus_fails_with_its_distance(tmp_path):
    result, figures = run(write_gds(tmp_path, [(ACTIV, 30, 30, 32, 32)]))
    assert result.returncode == 1
    assert figures["lub_violations"] == 1
    assert figures["lub_max_distance_um"] == pytest.approx(30 * math.sqrt(2), abs=0.05)
    assert "LU.b" in result.stdout


def test_long_nplus_partly_near_a_tie_fails(tmp_path):
    # Only the far end of this strip breaks the rule, so the whole strip must not pass
    # just because it touches the tie's 20 um halo.
    result, figures = run(write_gds(tmp_path, [(ACTIV, 5, 3, 30, 5)]))
    assert result.returncode == 1
    assert figures["lub_max_distance_um"] == pytest.approx(math.hypot(28, 3), abs=0.05)


def test_nplus_in_nwell_does_not_count(tmp_path):
    result, figures = run(write_gds(tmp_path, [(ACTIV, 40, 0, 42, 2), (NWELL, 38, -2, 44, 4)]))
    assert result.returncode == 0, result.stdout
    assert figures["lub_max_distance_um"] == pytest.approx(5.0, abs=0.01)


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = [(ACTIV, 40, 0, 42, 2), (ACTIV, 44, 0, 46, 2), (PSD, 43.8, -0.2, 46.2, 2.2),
              (NWELL, 43, -1, 47, 3)]
    result, figures = run(write_gds(tmp_path, shapes))
    assert result.returncode == 1
    assert figures["lub_max_distance_um"] == pytest.approx(40.0, abs=0.05)


# Wide-metal spacing

@pytest.mark.parametrize("layer, width, run_length, space, violations", [
    (METAL1, 0.5, 2, 0.21, 1), (METAL1, 0.5, 2, 0.23, 0),
    (METAL3, 12, 12, 0.5, 1), (METAL3, 12, 12, 0.61, 0),
    (TOPMETAL2, 6, 60, 4, 1), (TOPMETAL2, 6, 60, 5.1, 0)])
def test_wide_pair(tmp_path, layer, width, run_length, space, violations):
    result, figures = run(write_gds(tmp_path, pair(layer, width, run_length, space)))
    assert figures["wide_space_violations"] == violations
    assert (result.returncode != 0) == bool(violations)
    if violations and layer == METAL3:
        assert re.search(r"^Mn\.f\s+Metal3 space 0\.500", result.stdout, re.MULTILINE)


def test_metal1_short_run_is_exempt(tmp_path):
    result, figures = run(write_gds(tmp_path, pair(METAL1, 0.5, 1.0, 0.21)))
    assert result.returncode == 0, result.stdout
    assert figures["wide_space_violations"] == 0


def test_narrow_line_beside_wide_line(tmp_path):
    # The wide line alone sets the 0.22 um rule for its narrow neighbour.
    shapes = [(METAL1, 20, 20, 20.5, 22), (METAL1, 20.71, 20, 20.91, 22)]
    result, figures = run(write_gds(tmp_path, shapes))
    assert result.returncode == 1
    assert figures["wide_space_violations"] == 1

    shapes = [(METAL1, 20, 20, 20.2, 22), (METAL1, 20.41, 20, 20.61, 22)]
    result, figures = run(write_gds(tmp_path, shapes))
    assert result.returncode == 0, result.stdout
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("pad, violations", [(0.9, 0), (1.1, 1)])
def test_run_counts_along_the_wide_part_only(tmp_path, pad, violations):
    # A narrow line with a wide pad on one side, and a neighbour 0.21 um away
    # along its full 5 um. Only the pad's length counts as the run.
    shapes = [(METAL1, 20, 20, 20.2, 25), (METAL1, 19, 23.5, 20.2, 23.5 + pad),
              (METAL1, 20.41, 20, 20.61, 25)]
    result, figures = run(write_gds(tmp_path, shapes))
    assert figures["wide_space_violations"] == violations
    assert (result.returncode != 0) == bool(violations)


# Unusable input

def test_missing_gds_fails(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not figures


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result, figures = run(path)
    assert result.returncode != 0
    assert not figures


def test_missing_top_cell_fails(tmp_path):
    result, figures = run(write_gds(tmp_path, []), "--top", "vco_core")
    assert result.returncode != 0
    assert "vco_core" in result.stderr


def test_missing_activ_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("core")
    cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 5))
    path = tmp_path / "metal_only.gds"
    layout.write(str(path))
    result, figures = run(path)
    assert result.returncode != 0
    assert "Activ" in result.stderr
