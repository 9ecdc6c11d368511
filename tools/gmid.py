#!/usr/bin/env python3
"""gm/ID tables of the SKY130 core devices, swept in ngspice.

Writes tables/gmid_<device>.csv, one row per (corner, L, VGS) point, for a
device of W = 5 um and |VDS| = 0.9 V with source and body tied.  The tables
are generated files: rerun this script rather than editing them.
"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0, 8.0]),
}
CORNERS = {"tt": 27, "ss": -40, "ff": 85}
WIDTH = 5.0
VDS = 0.9


def deck(device, polarity, lengths, corner, temp, out):
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    sign = 1 if polarity == "n" else -1
    area = WIDTH * 0.29
    lines = [f"gm/ID sweep {device} {corner}", f".lib {lib} {corner}", f".temp {temp}",
             f"vd d 0 {sign * VDS}", "vg g 0 0"]
    saves, lets, names = ["v(g)"], ["let vgs = abs(v(g))"], ["vgs"]
    for k, length in enumerate(lengths):
        lines.append(f"xm{k} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                     f"ad={area} as={area} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}")
        inst = f"m.xm{k}.msky130_fd_pr__{device}"
        for column, expr in [("id", f"abs(@{inst}[id])"), ("gm", f"@{inst}[gm]"), ("gds", f"@{inst}[gds]"),
                             ("cgg", f"abs(@{inst}[cgg])"), ("vth", f"abs(@{inst}[vth])")]:
            saves.append(f"@{inst}[{column}]")
            lets.append(f"let {column}{k} = {expr}")
            names.append(f"{column}{k}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves), f"dc vg 0 {sign * 1.8} {sign * 0.01}", *lets,
              f"wrdata {out} " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(device, polarity, lengths, corner, temp, workdir):
    out = Path(workdir) / f"{device}_{corner}.dat"
    path = Path(workdir) / "sweep.sp"
    path.write_text(deck(device, polarity, lengths, corner, temp, out))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=workdir)
    if result.returncode != 0 or not out.exists():
        sys.exit(f"ngspice failed for {device} {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(out, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 + 5 * len(lengths):
        sys.exit(f"unexpected sweep output for {device} {corner}")
    return data


def lookup(table, corner, length, gm_id):
    """Interpolate one row of a table at a given gm/ID (on the strong-inversion side)."""
    rows = np.genfromtxt(table, delimiter=",", skip_header=2, dtype=None, encoding=None)
    picked = [r for r in rows if r[0] == corner and abs(r[2] - length) < 1e-9]
    if not picked:
        sys.exit(f"no rows for {corner} L={length} in {table}")
    picked.sort(key=lambda r: r[3])
    ratio = np.array([r[5] for r in picked])
    beyond_peak = slice(int(np.argmax(ratio)), None)
    ratio = ratio[beyond_peak][::-1]
    fields = np.array([[r[3], r[4], r[6], r[7], r[8], r[9]] for r in picked])[beyond_peak][::-1]
    values = [np.interp(gm_id, ratio, column) for column in fields.T]
    names = ["vgs_v", "id_per_w_a_um", "gm_gds", "ft_hz", "cgg_per_w_f_um", "vth_v"]
    return dict(zip(names, values))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="tables")
    parser.add_argument("--lookup", nargs=4, metavar=("DEVICE", "CORNER", "L_UM", "GM_ID"),
                        help="print one interpolated point of an existing table instead of sweeping")
    args = parser.parse_args()
    if args.lookup:
        device, corner, length, gm_id = args.lookup
        point = lookup(Path(args.out) / f"gmid_{device}.csv", corner, float(length), float(gm_id))
        print(" ".join(f"{k}={v:.4g}" for k, v in point.items()))
        return
    Path(args.out).mkdir(exist_ok=True)

    for device, (polarity, lengths) in DEVICES.items():
        rows = []
        with tempfile.TemporaryDirectory() as workdir:
            for corner, temp in CORNERS.items():
                data = sweep(device, polarity, lengths, corner, temp, workdir)
                vgs = data[:, 1]
                for k, length in enumerate(lengths):
                    drain, gm, gds, cgg, vth = data[:, 2 + 5 * k:7 + 5 * k].T
                    keep = drain > 1e-12
                    for i in np.flatnonzero(keep):
                        gm_id = gm[i] / drain[i]
                        ft = gm[i] / (2 * np.pi * abs(cgg[i])) if cgg[i] else 0.0
                        rows.append(
                            f"{corner},{temp},{length},{vgs[i]:.3f},{drain[i] / WIDTH:.4e},"
                            f"{gm_id:.3f},{gm[i] / gds[i]:.1f},{ft:.4e},{abs(cgg[i]) / WIDTH:.4e},{vth[i]:.4f}"
                        )
        header = (
            f"# generated by tools/gmid.py from the SKY130 models; W = {WIDTH} um, |VDS| = {VDS} V; do not edit\n"
            "corner,temp_c,l_um,vgs_v,id_per_w_a_um,gm_id_per_v,gm_gds,ft_hz,cgg_per_w_f_um,vth_v\n"
        )
        (Path(args.out) / f"gmid_{device}.csv").write_text(header + "\n".join(rows) + "\n")
        print(f"tables/gmid_{device}.csv: {len(rows)} points")


if __name__ == "__main__":
    main()
