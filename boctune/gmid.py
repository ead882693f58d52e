"""gm/ID tables of the kit's sg13_lv_nmos, one ngspice run per channel length."""

import argparse
import math
from pathlib import Path

import numpy as np

from boctune import spice

# table columns and units
COLUMNS = (
    ("vgs", "V"),
    ("vth", "V"),
    ("vov", "V"),
    ("gm_id", "1/V"),
    ("id_w", "A/um"),
    ("gm_w", "S/um"),
    ("gds_w", "S/um"),
    ("cgg_w", "F/um"),
    ("ft", "Hz"),
)

DEVICE = "n.xm.nsg13_lv_nmos"
AC_FREQUENCY = 1e6


def gm_over_id(vgs, drain_current):
    vgs = np.asarray(vgs, dtype=float)
    drain_current = np.asarray(drain_current, dtype=float)
    return np.gradient(drain_current, vgs, edge_order=2) / drain_current


def _deck(header, l_um, vds, width_um, fingers, rfmode, vgs_start, vgs_stop, vgs_step, vgs_check):
    probe = {name: f"@{DEVICE}[{name}]" for name in ("gm", "gds", "cgg", "cgsol", "cgdol", "vth")}
    lets = "\n".join(f"let {name}_op = {vector}" for name, vector in probe.items())
    columns = " ".join(f"{name}_op" for name in probe)
    count = int(round((vgs_stop - vgs_start) / vgs_step)) + 1
    points = " ".join(f"{vgs_start + index * vgs_step:.6g}" for index in range(count))
    return f"""gm/ID sweep of sg13_lv_nmos at L = {l_um} um
{header.rstrip()}
.options method=gear reltol=1e-4

vd d 0 {vds}
vg g 0 {vgs_start} ac 1
XM d g 0 0 sg13_lv_nmos w={width_um}u l={l_um}u ng={fingers} rfmode={rfmode}

.control
set wr_singlescale
set wr_vecnames
save i(vd) i(vg) {' '.join(probe.values())}

* drain current and operating point along VGS
dc vg {vgs_start} {vgs_stop} {vgs_step}
let id_dc = -i(vd)
{lets}
wrdata sweep.dat id_dc {columns}

* gate capacitance from the gate current at each bias
foreach vgs_point {points}
alter vg dc = $vgs_point
ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
let cgg_ac = -imag(i(vg)) / (2 * pi * {AC_FREQUENCY})
let cgg_model = real({probe['cgg']} + {probe['cgsol']} + {probe['cgdol']})
echo cgg_point $vgs_point $&cgg_ac $&cgg_model
destroy
end

* output conductance from the drain current
alter vg dc = {vgs_check}
alter @vg[acmag] = 0
alter @vd[acmag] = 1
ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
let gds_ac = -real(i(vd))
let gds_op = real({probe['gds']})
echo gds_check $&gds_ac $&gds_op

* output conductance from a short VDS sweep
alter @vd[acmag] = 0
dc vd {vds - 0.01} {vds + 0.01} 0.005
let id_vds = -i(vd)
let gds_numeric = (id_vds[3] - id_vds[1]) / 0.01
let gds_middle = {probe['gds']}[2]
echo gds_numeric_check $&gds_numeric $&gds_middle
.endc
.end
"""


def _check_line(log, key):
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == key:
            numbers = [float(word) for word in words[1:] if _is_number(word)]
            if len(numbers) == 2:
                return numbers
    raise spice.SimulationError(f"the log has no {key} line with two numbers")


def _cgg_points(log):
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == "cgg_point":
            if len(words) != 4 or not all(_is_number(word) for word in words[1:]):
                raise spice.SimulationError(f"unparsed line: {line.strip()}")
            rows.append([float(word) for word in words[1:]])
    return rows


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _agree(a, b, tolerance):
    return abs(a - b) <= tolerance * max(abs(a), abs(b))


def sweep(header, l_um, vds=0.6, width_um=10, fingers=5, workdir=None, rfmode=0,
          vgs_start=0.05, vgs_stop=1.2, vgs_step=0.005, vgs_check=0.6):
    if workdir is None:
        workdir = spice.ROOT / "build" / "gmid" / "work"
    workdir = Path(workdir) / f"L{l_um}"
    log = spice.run(_deck(header, l_um, vds, width_um, fingers, rfmode, vgs_start, vgs_stop, vgs_step, vgs_check), workdir)

    data = np.loadtxt(workdir / "sweep.dat", skiprows=1, ndmin=2)
    if data.shape[1] != 8 or data.shape[0] < 10:
        raise spice.SimulationError(f"sweep.dat has shape {data.shape}, expected 8 columns")
    vgs, drain_current, gm, gds, cgg, cgsol, cgdol, vth = data.T
    if np.any(drain_current <= 0):
        raise spice.SimulationError("drain current is not positive over the whole sweep")

    # The gate load is read from the .ac gate current. With rfmode=0 PSP's
    # intrinsic cgg plus both overlaps must give the same, which we check.
    # With rfmode=1 the kit adds fringe and substrate parts that these
    # outputs miss, so only the .ac value counts there.
    points = np.array(_cgg_points(log))
    if points.shape != (len(vgs), 3) or np.max(np.abs(points[:, 0] - vgs)) > 1e-6:
        raise spice.SimulationError(f"the log has {len(points)} gate capacitance points for {len(vgs)} sweep points")
    cgg_total = points[:, 1]
    if rfmode == 0:
        worst = np.max(np.abs(points[:, 2] / cgg_total - 1))
        if worst > 0.01:
            raise spice.SimulationError(f"cgg + cgsol + cgdol differs from the .ac gate load by {worst:.1%}")

    # device gm against the numeric derivative
    device = gm / drain_current
    numeric = gm_over_id(vgs, drain_current)
    useful = (device > 3) & (device < 20)
    useful[[0, -1]] = False
    if not useful.any():
        raise spice.SimulationError("no point of the sweep has gm/ID between 3 and 20")
    worst = np.max(np.abs(numeric[useful] / device[useful] - 1))
    if worst > 0.02:
        raise spice.SimulationError(f"device gm differs from dID/dVGS by {worst:.1%}")

    for key in ("gds_check", "gds_numeric_check"):
        measured, model = _check_line(log, key)
        if not _agree(measured, model, 0.02):
            raise spice.SimulationError(f"{key}: measured {measured:.4g}, the model reports {model:.4g}")

    return {
        "vgs": vgs,
        "vth": vth,
        "vov": vgs - vth,
        "gm_id": device,
        "id_w": drain_current / width_um,
        "gm_w": gm / width_um,
        "gds_w": gds / width_um,
        "cgg_w": cgg_total / width_um,
        "ft": gm / (2 * math.pi * cgg_total),
    }


def lookup(table, gm_id):
    values = np.asarray(table["gm_id"], dtype=float)
    order = np.argsort(table["vgs"])
    # Deep in weak inversion gm/ID can turn down again, so we keep the branch
    # from its peak upward in VGS, where it falls monotonically.
    start = int(np.argmax(values[order]))
    branch = order[start:]
    branch = branch[::-1]
    x = values[branch]
    if np.any(np.diff(x) <= 0):
        raise ValueError("gm/ID does not fall monotonically with VGS above its peak")
    if not x[0] <= gm_id <= x[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside the table ({x[0]:.3g} to {x[-1]:.3g})")
    return {name: float(np.interp(gm_id, x, np.asarray(column, dtype=float)[branch])) for name, column in table.items()}


def write_csv(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    header = ",".join(f"{name} [{unit}]" for name, unit in COLUMNS)
    rows = np.column_stack([table[name] for name, _ in COLUMNS])
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6e")


def read_csv(path):
    with open(path) as file:
        names = [field.split(" [")[0] for field in file.readline().strip().split(",")]
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def summary(table, l_um, targets=(8, 10)):
    lines = []
    for target in targets:
        row = lookup(table, target)
        lines.append(
            f"L {l_um} um  gm/ID {target:>4}: vov {row['vov'] * 1e3:7.1f} mV  "
            f"ID/W {row['id_w'] * 1e6:7.2f} uA/um  Cgg/W {row['cgg_w'] * 1e15:6.3f} fF/um  "
            f"gds/W {row['gds_w'] * 1e6:7.2f} uS/um  ft {row['ft'] * 1e-9:6.1f} GHz"
        )
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv_nmos")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--l", type=float, nargs="+", default=[0.13, 0.2, 0.3, 0.5], help="channel lengths in um")
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--width", type=float, default=10, help="total width in um")
    parser.add_argument("--fingers", type=int, default=5)
    parser.add_argument("--rfmode", type=int, choices=(0, 1), default=0)
    args = parser.parse_args(argv)

    header = spice.header_for_run(args.corner)
    out = Path(args.out)
    print(f"corner {args.corner}, VDS {args.vds} V, W {args.width} um in {args.fingers} fingers; "
          f"rfmode={args.rfmode}; vov is VGS minus the model's own vth at each bias")
    for l_um in args.l:
        table = sweep(header, l_um, vds=args.vds, width_um=args.width, fingers=args.fingers,
                      workdir=out / "work", rfmode=args.rfmode)
        write_csv(table, out / f"{args.corner}_L{l_um:g}{'_rf' if args.rfmode else ''}.csv")
        print("\n".join(summary(table, l_um)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
