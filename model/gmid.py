import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.measure import MeasureError, read_table

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CORNERS = {
    "tt": ("mos_tt", 27.0),
    "slow_cold": ("mos_ss", -40.0),
    "fast_hot": ("mos_ff", 125.0),
}
LENGTHS_UM = (0.45, 1.0, 2.0, 2.5, 3.0, 4.0)
WIDTH_UM = 10.0
DIFFUSION_UM = 0.34   # the kit's z1 for ng=1
VDS_POINTS = (0.5, 1.5)
VDS_STEP = 0.01
VGS_STOP = 3.3
VGS_STEP = 0.01
COLUMNS = ("l_um", "vds", "vgs", "id_per_um", "gm_id", "gds_id", "vth", "vdsat")
DEFAULT_TABLES = Path("build/gmid")
TIMEOUT_S = 600
MAX_JOBS = 2


class GmidError(Exception):
    pass


# ARITHMETIC

def log_slope(x, current, axis=-1):
    """d ln(current) / dx, so gm/ID along VGS and gds/ID along VDS."""
    current = np.asarray(current, dtype=float)
    if np.any(~np.isfinite(current)) or np.any(current <= 0):
        raise GmidError("drain current must be positive and finite to take its logarithm")
    return np.gradient(np.log(current), np.asarray(x, dtype=float), axis=axis)


# KIT

def kit_root():
    """The IHP kit folder, whether PDK_ROOT names it or the folder above it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    for candidate in (Path(root) / "ihp-sg13g2", Path(root)):
        if (candidate / "libs.tech/ngspice/models/cornerMOShv.lib").is_file():
            return candidate
    raise GmidError(f"no IHP SG13G2 kit under PDK_ROOT={root}")


# DECK

def instance(device, index, l_um):
    polarity = device[0]
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    drain = f"d{polarity}{index}"

    # The ammeter reads the current into an NMOS drain and out of a PMOS drain, so both are positive.
    terminals = f"d{polarity} {drain}" if device == "nmos" else f"{drain} d{polarity}"
    return [
        f"vm{polarity}{index} {terminals} 0",
        f"xm{polarity}{index} {drain} g{polarity} 0 0 {DEVICES[device]} w={WIDTH_UM:g}u l={l_um:g}u ng=1 m=1 "
        f"as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u pd={perimeter:.6g}u",
    ]


def meter(device, index):
    return f"i(vm{device[0]}{index})"


def probes(device, index):
    name = f"@n.xm{device[0]}{index}.n{DEVICES[device]}"
    return [f"{name}[vth]", f"{name}[vdss]"]


def deck(corner, lengths, kit):
    library, temperature = CORNERS[corner]
    osdi = kit / "libs.tech/ngspice/osdi"
    lines = [
        f"* gm/ID sweep of sg13_hv_nmos and sg13_hv_pmos, {corner}",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOShv.lib {library}",
        f".temp {temperature}",
        "",
        "* SOURCES",
        "vgs gn 0 dc 0",
        "vds dn 0 dc 0",
        "* The PMOS sees the same sweep mirrored, VSG and VSD.",
        "egp gp 0 gn 0 -1",
        "edp dp 0 dn 0 -1",
        "",
        "* DEVICES",
    ]
    vectors = ["v(dn)"]
    for index, l_um in enumerate(lengths):
        for device in DEVICES:
            lines += instance(device, index, l_um)
            vectors += [meter(device, index)] + probes(device, index)

    lines += [
        "",
        ".control",
        f"pre_osdi {osdi}/psp103.osdi",
        f"pre_osdi {osdi}/psp103_nqs.osdi",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
    ]
    for number, vds in enumerate(VDS_POINTS):
        lines += [
            f"dc vgs 0 {VGS_STOP} {VGS_STEP} vds {vds - VDS_STEP:.3f} {vds + VDS_STEP:.3f} {VDS_STEP}",
            f"wrdata sweep{number}.dat " + " ".join(vectors),
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# SIMULATION

def vgs_grid():
    return np.round(np.arange(0, round(VGS_STOP / VGS_STEP) + 1) * VGS_STEP, 6)


def simulate(corner, out_dir, lengths, kit):
    folder = Path(out_dir) / f"run_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "gmid.sp").write_text(deck(corner, lengths, kit))

    log = folder / "ngspice.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise GmidError(f"{corner}: ngspice timed out after {TIMEOUT_S} s, see {log}") from None
    if result.returncode != 0:
        raise GmidError(f"{corner}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise GmidError(f"{corner}: ngspice reported {errors[0].strip()!r}, see {log}")

    sweeps = []
    for number, vds in enumerate(VDS_POINTS):
        try:
            sweeps.append((vds, read_table(folder / f"sweep{number}.dat")))
        except MeasureError as error:
            raise GmidError(f"{corner}: {error}") from None
    return sweeps


def reshape(table, name, vds, corner):
    if name not in table:
        raise GmidError(f"{corner}: vector {name} missing from the VDS = {vds} V sweep")
    grid = vgs_grid()
    values = table[name]
    if values.size != 3 * grid.size:
        raise GmidError(f"{corner}: {values.size} points of {name} where {3 * grid.size} were expected")
    return values.reshape(3, grid.size)


def tabulate(corner, sweeps, lengths):
    """Table rows for each device from the two VDS sweeps of one corner."""
    grid = vgs_grid()
    rows = {device: [] for device in DEVICES}
    for vds, table in sweeps:
        drain = reshape(table, "v(dn)", vds, corner)[:, 0]
        scale = reshape(table, next(iter(table)), vds, corner)
        expected = vds + VDS_STEP * np.array([-1, 0, 1])
        if not np.allclose(drain, expected, atol=1e-9) or not np.allclose(scale, grid, atol=1e-9):
            raise GmidError(f"{corner}: the VDS = {vds} V sweep is not on the expected grid")

        for index, l_um in enumerate(lengths):
            for device in DEVICES:
                current = reshape(table, meter(device, index), vds, corner)
                vth_name, vdsat_name = probes(device, index)
                try:
                    gm_id = log_slope(grid, current[1])
                    gds_id = log_slope(expected, current, axis=0)[1]
                except GmidError as error:
                    raise GmidError(f"{corner}, {DEVICES[device]}, L = {l_um} um: {error}") from None
                vth = reshape(table, vth_name, vds, corner)[1]
                vdsat = reshape(table, vdsat_name, vds, corner)[1]
                for k, vgs in enumerate(grid):
                    rows[device].append((l_um, vds, vgs, current[1, k] / WIDTH_UM,
                                         gm_id[k], gds_id[k], vth[k], vdsat[k]))
    return rows


def write_table(path, rows):
    lines = [",".join(COLUMNS)]
    lines += [",".join(f"{value:.7g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def sweep_corner(corner, out_dir, lengths, kit):
    sweeps = simulate(corner, out_dir, lengths, kit)
    written = []
    for device, rows in tabulate(corner, sweeps, lengths).items():
        path = Path(out_dir) / f"{DEVICES[device]}_{corner}.csv"
        write_table(path, sorted(rows))
        written.append(path)
    return written


def sweep(out_dir, corners=tuple(CORNERS), lengths=LENGTHS_UM, jobs=MAX_JOBS):
    if shutil.which("ngspice") is None:
        raise GmidError("ngspice is not on PATH")
    kit = kit_root()
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=min(jobs, MAX_JOBS)) as pool:
        futures = [pool.submit(sweep_corner, corner, out_dir, lengths, kit) for corner in corners]
        return [path for future in futures for path in future.result()]


# TABLE LOOKUP

def read_gmid_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: table not found, build it with python3 -m model.gmid --out DIR")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise GmidError(f"{path}: table is empty")
    header = tuple(lines[0].split(","))
    if header != COLUMNS:
        raise GmidError(f"{path}: header {lines[0]!r} is not {','.join(COLUMNS)!r}")
    if len(lines) < 2:
        raise GmidError(f"{path}: table has no rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise GmidError(f"{path}, line {number}: garbled row {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: table holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


def operating_point(table, l_um, vds, gm_id):
    """VGS, current density and gds/ID where one length reaches gm_id, on the strong-inversion side."""
    chosen = np.isclose(table["l_um"], l_um) & np.isclose(table["vds"], vds)
    if not np.any(chosen):
        swept = ", ".join(f"{value:g}" for value in np.unique(table["vds"]))
        raise GmidError(f"no rows for L = {l_um} um at VDS = {vds} V (the table has VDS {swept} V)")
    order = np.argsort(table["vgs"][chosen])
    vgs = table["vgs"][chosen][order]
    ratio = table["gm_id"][chosen][order]

    # Use the stretch where gm/ID falls steadily up to the top of the sweep. The models show small
    # steps in deep subthreshold, so the global peak can lie below the real one.
    start = len(ratio) - 1
    while start > 0 and ratio[start - 1] > ratio[start]:
        start -= 1
    branch_vgs = vgs[start:][::-1]
    branch_ratio = ratio[start:][::-1]
    if not branch_ratio[0] <= gm_id <= branch_ratio[-1]:
        raise GmidError(f"gm/ID = {gm_id} lies outside the table ({branch_ratio[0]:.3g} to "
                        f"{branch_ratio[-1]:.3g}) for L = {l_um} um at VDS = {vds} V")
    point_vgs = float(np.interp(gm_id, branch_ratio, branch_vgs))

    density = table["id_per_um"][chosen][order]
    gds_id = table["gds_id"][chosen][order]
    return {
        "vgs": point_vgs,
        "id_per_um": float(np.exp(np.interp(point_vgs, vgs, np.log(density)))),
        "gds_id": float(np.interp(point_vgs, vgs, gds_id)),
    }


def lookup(table, l_um, gm_id, vds):
    lengths = np.unique(table["l_um"])
    if not lengths[0] - 1e-9 <= l_um <= lengths[-1] + 1e-9:
        raise GmidError(f"L = {l_um} um lies outside the table ({lengths[0]:g} to {lengths[-1]:g} um)")
    exact = lengths[np.isclose(lengths, l_um)]
    if exact.size:
        return operating_point(table, exact[0], vds, gm_id)

    # Between two tabulated lengths, interpolate linearly in L.
    upper = int(np.searchsorted(lengths, l_um))
    short, long = lengths[upper - 1], lengths[upper]
    fraction = (l_um - short) / (long - short)
    below = operating_point(table, short, vds, gm_id)
    above = operating_point(table, long, vds, gm_id)
    return {key: (1 - fraction) * below[key] + fraction * above[key] for key in below}


def print_lookup(device, corner, l_um, gm_id, vds, tables):
    if device not in DEVICES:
        raise GmidError(f"device must be one of {', '.join(DEVICES)}, not {device!r}")
    if corner not in CORNERS:
        raise GmidError(f"corner must be one of {', '.join(CORNERS)}, not {corner!r}")
    table = read_gmid_table(Path(tables) / f"{DEVICES[device]}_{corner}.csv")
    point = lookup(table, l_um, gm_id, vds)
    print(f"id_per_um_ua = {point['id_per_um'] * 1e6:.4g}")
    print(f"w_um_for_100ua = {100e-6 / point['id_per_um']:.4g}")
    print(f"gds_id = {point['gds_id']:.4g}")
    print(f"vgs = {point['vgs']:.4g}")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.gmid")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--out", type=Path, help="folder for the sweep's tables and run folders")
    action.add_argument("--lookup", nargs=4, metavar=("DEVICE", "CORNER", "L_UM", "GM_ID"))
    parser.add_argument("--corners", nargs="+", choices=tuple(CORNERS), default=tuple(CORNERS))
    parser.add_argument("--lengths", nargs="+", type=float, default=LENGTHS_UM)
    parser.add_argument("--vds", type=float, default=1.5, help="VDS of the lookup, a swept value")
    parser.add_argument("--tables", type=Path, default=DEFAULT_TABLES)
    args = parser.parse_args(argv)

    try:
        if args.out:
            for path in sweep(args.out, args.corners, args.lengths):
                print(f"wrote {path}")
        else:
            device, corner, l_um, gm_id = args.lookup
            try:
                l_um, gm_id = float(l_um), float(gm_id)
            except ValueError:
                raise GmidError("L_UM and GM_ID must be numbers") from None
            print_lookup(device, corner, l_um, gm_id, args.vds, args.tables)
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
