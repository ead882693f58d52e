"""Corner headers and a batch ngspice runner for the kit's models."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "wcs", "bcs")

# Lines that void a run. A failed measure is left to the caller, because a
# search may expect it.
_ERROR = re.compile(
    r"^\s*(error\b|fatal\b|error:)|simulation\(s\) aborted|interrupted|timestep too small|"
    r"no such command|is not a valid .* line|unable to open|could not find|cannot open|"
    r"^\s*undefined (parameter|subckt)|unknown subckt|too (few|many) parameters",
    re.I,
)


class SimulationError(RuntimeError):
    pass


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def value(text):
    """A SPICE number with its scale suffix (0.35n, 1.833, 3.9e-3, 1meg)."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    number, suffix = match.groups()
    return float(number) * (_SCALE[suffix.lower()] if suffix else 1.0)


def _limits_path(limits):
    path = Path(limits)
    return path if path.is_absolute() else ROOT / path


def corners(limits="signoff/boctune.limits.toml"):
    with open(_limits_path(limits), "rb") as file:
        table = tomllib.load(file)
    if table.get("kit") != KIT:
        raise ValueError(f"limits name kit {table.get('kit')!r}, the headers are written for {KIT}")
    return {entry["name"]: entry for entry in table.get("corner", [])}


def corner_header(corner, limits="signoff/boctune.limits.toml"):
    table = corners(limits)
    if corner not in table:
        raise KeyError(f"corner {corner!r} is not in the limits (known: {', '.join(table)})")
    entry = table[corner]

    process = entry["process"]
    if process not in PROCESSES:
        raise ValueError(f"corner {corner}: process {process!r} is not one of {PROCESSES}")
    passive = {}
    for part in ("cap", "res"):
        passive[part] = entry.get(part, "typ")
        if passive[part] not in PASSIVE_CORNERS:
            raise ValueError(f"corner {corner}: {part} = {passive[part]!r} is not one of {PASSIVE_CORNERS}")
    for key in ("vdd", "temp"):
        if not isinstance(entry.get(key), (int, float)):
            raise ValueError(f"corner {corner}: {key} must be a number")

    lines = [
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerCAP.lib cap_{passive['cap']}",
        f".lib cornerRES.lib res_{passive['res']}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run_options(config="signoff/boctune.toml"):
    """The sign-off configuration's simulator options, which its header carries into every deck."""
    with open(_limits_path(config), "rb") as file:
        options = tomllib.load(file).get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise ValueError(f"{config}: [spice] options must be a string")
    return options.strip()


def header_for_run(corner=None):
    """Signoff's header inside a sign-off run, else the corner's with the same options."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    header = corner_header(corner or "tt")
    options = run_options()
    return header + (f".options {options}\n" if options else "")


def _spiceinit_source():
    # Inside the sign-off tool's benches its own start-up file also loads the
    # project's compiled models, so we start from that one when it is there.
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and Path(folder, ".spiceinit").is_file():
        return Path(folder, ".spiceinit")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's .spiceinit can't be found")
    path = Path(root, KIT, "libs.tech/ngspice/.spiceinit")
    if not path.is_file():
        raise SimulationError(f"no kit start-up file at {path}")
    return path


def ensure_spiceinit(workdir):
    target = Path(workdir, ".spiceinit")
    if target.exists():
        return target
    text = _spiceinit_source().read_text()
    if not text.endswith("\n"):
        text += "\n"
    target.write_text(text + "set num_threads=1\n")
    return target


def errors(log):
    return [line.strip() for line in log.splitlines() if _ERROR.search(line)]


def run(deck_text, workdir, name="deck.sp"):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / name
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    ensure_spiceinit(workdir)

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on the PATH")
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / (deck.stem + ".log")).write_text(log)

    found = errors(log)
    if result.returncode != 0 or found:
        detail = "; ".join(found[:5]) or log.strip()[-400:]
        raise SimulationError(f"ngspice on {deck} exited {result.returncode}: {detail}")
    return log
