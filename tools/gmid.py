#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid.py : gm/ID tables of sg13_lv devices from ngspice
# ----------------------------------------------------------------------------
"""Sweep VGS of sg13_lv_nmos and sg13_lv_pmos at several lengths and write
gm/ID tables (CSV) and one PNG of them.

    python3 tools/gmid.py [--out build/gmid] [--png doc/gmid.png]
"""

import argparse
import csv
import os
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lowifpole import rawfile, runner  # noqa: E402

# Sweep grid
LENGTHS_UM = [0.5, 1.0, 1.5, 2.0, 3.0, 5.0]
WIDTH_UM = 10.0
VDS = 0.4
CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_cold": ("mos_ss", -40),
    "ff_hot": ("mos_ff", 85),
}
COLUMNS = ["corner", "device", "l_um", "vgs", "id_per_w", "gm_id", "gds_id",
           "ft_hz", "cgg_per_w"]


def deck(device, length_um, corner_lib, temp):
    """Deck for one device and one length; VGS swept 0 to 1 V."""
    sign = 1 if device == "nmos" else -1
    name = f"sg13_lv_{device}"
    inner = f"n.xm.n{name}"
    return f"""* gm/ID sweep {device} L={length_um}u
.lib {runner.model_lib('cornerMOSlv.lib')} {corner_lib}
.temp {temp}
.option num_threads=1
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 {name} w={WIDTH_UM}u l={length_um}u ng=1
.control
save v(g) @{inner}[ids] @{inner}[gm] @{inner}[gds] @{inner}[cgg]
dc vg 0 {sign * 1.0} {sign * 0.005}
write {device}_{length_um}.raw v(g) @{inner}[ids] @{inner}[gm] @{inner}[gds] @{inner}[cgg]
.endc
.end
"""


def sweep(device, length_um, corner_lib, temp, work):
    path = pathlib.Path(work) / f"{device}_{length_um}.sp"
    raw = path.with_suffix(".raw")
    path.write_text(deck(device, length_um, corner_lib, temp))
    runner.run_ngspice(path, raw, work)
    data = rawfile.read(raw)
    inner = f"n.xm.nsg13_lv_{device}"
    vgs = np.abs(data.vector("v(g)").real)
    ids = np.abs(data.vector(f"@{inner}[ids]").real)
    gm = np.abs(data.vector(f"@{inner}[gm]").real)
    gds = np.abs(data.vector(f"@{inner}[gds]").real)
    cgg = np.abs(data.vector(f"@{inner}[cgg]").real)
    keep = ids > 1e-12
    return (vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--png", default="doc/gmid.png")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    rows = []
    with tempfile.TemporaryDirectory() as work:
        runner.write_spiceinit(work)
        for corner, (lib, temp) in CORNERS.items():
            for device in ("nmos", "pmos"):
                for length in LENGTHS_UM:
                    vgs, ids, gm, gds, cgg = sweep(device, length, lib, temp, work)
                    for k in range(len(vgs)):
                        rows.append([corner, device, length, round(vgs[k], 4),
                                     ids[k] / WIDTH_UM, gm[k] / ids[k],
                                     gds[k] / ids[k],
                                     gm[k] / (2 * np.pi * cgg[k]),
                                     cgg[k] / WIDTH_UM])

    table = out / "gmid.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    print(f"wrote {table} ({len(rows)} rows)")

    if args.png:
        plot(rows, args.png)
        print(f"wrote {args.png}")


def plot(rows, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, 2, figsize=(8, 6), dpi=80)
    for col, device in enumerate(("nmos", "pmos")):
        for length in (0.5, 1.0, 2.0, 5.0):
            sel = [r for r in rows if r[0] == "tt" and r[1] == device and r[2] == length
                   and 3 < r[5] < 30]
            gmid = np.array([r[5] for r in sel])
            axes[0][col].semilogy(gmid, [r[4] for r in sel], label=f"L={length} um")
            axes[1][col].plot(gmid, [r[6] * 1 / (r[5]) for r in sel])
        axes[0][col].set_title(f"sg13_lv_{device}, tt, 27 C, |VDS| = {VDS} V")
        axes[0][col].set_ylabel("ID/W (A/um)")
        axes[1][col].set_ylabel("gds/gm")
        axes[1][col].set_xlabel("gm/ID (1/V)")
        axes[0][col].grid(True, which="both", alpha=0.3)
        axes[1][col].grid(True, alpha=0.3)
    axes[0][0].legend(fontsize=7)
    fig.tight_layout()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    fig.savefig(png)


if __name__ == "__main__":
    main()
