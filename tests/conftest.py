import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def generated(tmp_path_factory):
    """Folder holding the ngspice outputs of the tank decks in tests/cases."""
    folder = tmp_path_factory.mktemp("tank_cases")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH, so the tank cases can't be generated")
    for deck in ("tank_ring.cir", "tank_noise.cir"):
        shutil.copy(CASES / deck, folder)
        result = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck}: {result.stderr[-400:]}")
    return folder
