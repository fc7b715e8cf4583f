#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gmid.py             gm/ID tables of the sg13_hv devices from ngspice
# ------------------------------------------------------------------------------
"""Sweep sg13_hv_nmos and sg13_hv_pmos and write gm/ID tables.

Each table row holds one bias point of one device geometry at one corner:
gm/ID, ID/W, gm/gds and an overdrive estimate 2 ID/gm (which equals the
saturation voltage in strong inversion and 2 n UT in weak inversion).
Generated files carry a header line that names this script.
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")

# name, process, temperature (C); the sign-off corners' process and temperature
CORNERS = [("tt", "tt", 27.0), ("ss_cold", "ss", 0.0), ("ff_hot", "ff", 70.0)]

# length of one device and devices in series; W is 1 um throughout
GEOMETRIES = [(0.5, 1), (1.0, 1), (2.0, 1), (5.0, 1), (10.0, 1), (20.0, 1),
              (10.0, 2), (20.0, 2), (20.0, 4)]

WIDTH_UM = 1.0
VDS = 1.0
DELTA_VDS = 0.05
VGS_STEP = 0.01
VGS_MAX = 2.5


def device_lines(device, geometries, vgs_node):
    lines = []
    for index, (length, stack) in enumerate(geometries):
        drain = f"d{index}"
        lines.append(f"vd{index} {drain} 0 {{vds_{device}}}")
        node = drain
        for segment in range(stack):
            source = "0" if segment == stack - 1 else f"s{index}_{segment}"
            lines.append(f"xm{index}_{segment} {node} {vgs_node} {source} 0 "
                         f"sg13_hv_{device} w={WIDTH_UM}u l={length}u")
            node = source
    return lines


def deck(device, process, temperature, vds, data_file):
    sign = 1.0 if device == "nmos" else -1.0
    count = len(GEOMETRIES)
    vectors = " ".join(f"i(vd{i})" for i in range(count))
    return "\n".join([
        f"* gm/ID sweep of sg13_hv_{device}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".temp {temperature}",
        f".param vds_{device}={sign * vds}",
        "vg g 0 0",
        *device_lines(device, GEOMETRIES, "g"),
        ".control",
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        f"wrdata {data_file} {vectors}",
        ".endc",
        ".end",
        ""])


def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            handle.write(f"osdi {os.path.join(OSDI, name)}\n")


def read_wrdata(path, columns):
    """Return the sweep variable and one current column per geometry."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise ValueError(f"{path}: expected {2 * columns} columns, got {data.shape}")
    return data[:, 0], data[:, 1::2]


def simulate(device, process, temperature, vds, folder):
    data_file = os.path.join(folder, f"{device}_{process}_{vds:.3f}.txt")
    deck_file = data_file.replace(".txt", ".sp")
    with open(deck_file, "w") as handle:
        handle.write(deck(device, process, temperature, vds, data_file))
    result = subprocess.run(["ngspice", "-b", deck_file], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(data_file):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed on {deck_file}")
    return read_wrdata(data_file, len(GEOMETRIES))


def table_rows(corner, device, vgs, current, current_dv):
    """Rows of one corner and device from two sweeps at VDS and VDS + delta."""
    rows = []
    vgs = np.abs(vgs)
    for index, (length, stack) in enumerate(GEOMETRIES):
        drain_current = np.abs(current[:, index])
        gm = np.gradient(drain_current, vgs)
        gds = (np.abs(current_dv[:, index]) - drain_current) / DELTA_VDS
        for point in range(len(vgs)):
            value = drain_current[point]
            if value < 1e-12 or gm[point] <= 0 or gds[point] <= 0:
                continue
            rows.append({
                "corner": corner, "device": device, "l_um": length, "stack": stack,
                "vgs_v": round(float(vgs[point]), 4),
                "id_per_w_a_um": float(value / WIDTH_UM),
                "gm_id_per_v": float(gm[point] / value),
                "gm_gds": float(gm[point] / gds[point]),
                "vov_est_v": float(2 * value / gm[point])})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid", help="output folder")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)

    with tempfile.TemporaryDirectory() as folder:
        spiceinit(folder)
        for device in ("nmos", "pmos"):
            rows = []
            for corner, process, temperature in CORNERS:
                vgs, current = simulate(device, process, temperature, VDS, folder)
                _, current_dv = simulate(device, process, temperature, VDS + DELTA_VDS, folder)
                rows += table_rows(corner, device, vgs, current, current_dv)
            path = os.path.join(args.out, f"sg13_hv_{device}.csv")
            with open(path, "w", newline="") as handle:
                handle.write(f"# generated by tools/gmid.py at |VDS| = {VDS} V, W = {WIDTH_UM} um\n")
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            print(f"{path}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
