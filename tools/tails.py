#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tails.py : irr and bw spread by device group
# ----------------------------------------------------------------------------
"""python3 tools/tails.py [--corner slow_cold] [--samples 30] [--schematic]
       [--groups NAME,...] [--jobs 2] [--out build/tails]"""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lowifpole import bench, measure, netlist, rawfile, runner, trim  # noqa: E402

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh"}
POLES = {"lowifpole_pole1": "pole1", "lowifpole_pole2": "pole2"}
POLE_GROUPS = ["M_IN", "M_RE", "M_NEG", "M_IM", "node MIM", "coupling", "mode"]
CALIBRATION_CELLS = {"lowifpole_inject", "lowifpole_detector"}
GROUPS = ([f"{pole} {part}" for pole in POLES.values() for part in POLE_GROUPS]
          + ["bias and buffer", "calibration"])
MAX_JOBS = 2

NODES = {"oip", "oin", "oqp", "oqn"}
GATES = {"gip", "gin", "gqp", "gqn"}
CROSS = {"cip", "cin", "cqp", "cqn"}
INPUTS = {"inip", "inin", "inqp", "inqn"}
FIXED = {"fix_ip", "fix_in", "fix_qp", "fix_qn"}
SWITCHED = {"sw_ip", "sw_in", "sw_qp", "sw_qn"}
INJECTION = {"inj_ip", "inj_in", "inj_qp", "inj_qn", "mid_ip", "mid_in", "mid_qp", "mid_qn"}


# ============================================================================
# Device groups
# ============================================================================

def pole_part(device):
    """Group of one kit instance of a pole cell, from its nets; None for a
    dummy with every terminal on vss."""
    nets = device.nets
    if set(nets) & INJECTION:
        return "calibration"
    if device.model == "cap_cmim":
        if set(nets) <= NODES | FIXED | SWITCHED | {"vss"} and len(set(nets) & NODES) == 1:
            return "node MIM"
        if len(set(nets) & GATES) == 1 and len(set(nets) & INPUTS) == 1:
            return "coupling"
    elif device.model == "rppd":
        if set(nets[:2]) & GATES and "vbp" in nets[:2]:
            return "coupling"
        if set(nets[:2]) & FIXED and "vss" in nets[:2]:
            return "mode"
    elif device.model in netlist.MOS_MODELS:
        drain, gate, source = nets[:3]
        if {drain, gate, source} == {"vss"}:
            return None
        if gate == "wide" and "narrow" in (drain, source):
            return "mode"
        if device.model == "sg13_lv_pmos":
            if gate in GATES and {drain, source} & NODES and "vdd" in (drain, source):
                return "M_IN"
        else:
            if gate == "narrow" and {drain, source} & SWITCHED and "vss" in (drain, source):
                return "mode"
            node = ({drain, source} & NODES)
            if len(node) == 1 and "vss" in (drain, source):
                node = node.pop()
                if gate == node:
                    return "M_RE"
                if gate in NODES:
                    return "M_NEG"
                if gate in CROSS:
                    return "M_IM"
    raise netlist.NetlistError(f"{device.name} ({device.model} on {' '.join(nets)}) "
                               "fits no group")


def group_of(cell, device):
    if cell in CALIBRATION_CELLS:
        return "calibration"
    if cell in POLES:
        part = pole_part(device)
        if part in (None, "calibration"):
            return part
        return f"{POLES[cell]} {part}"
    return "bias and buffer"


def cell_files(schematic):
    files = {}
    for cell in runner.LEAF_CELLS:
        if schematic and cell == "lowifpole_pole2":
            files[cell] = runner.ROOT / "ip" / f"{cell}.sp"
        else:
            files[cell] = runner.cell_netlist(cell)
    return files


def classify(files):
    """cell -> {instance: group}, every kit instance of the leaf cells."""
    groups = {}
    for cell, path in files.items():
        found = netlist.read_cell(cell, [path])
        groups[cell] = {device.name: group_of(cell, device)
                        for device in found.devices if device.model in KIT_DEVICES}
    return groups


def netlist_copy(files, groups, keep):
    """Text of the leaf cells with mm_ok=0 on every kit instance outside
    the groups in keep."""
    lines = []
    for cell, path in files.items():
        inside = False
        for line in netlist.logical_lines(path.read_text()):
            words = line.lower().split()
            if words[:2] == [".subckt", cell]:
                inside = True
            elif words[0].startswith(".ends"):
                inside = False
            elif inside and words[0] in groups[cell]:
                if "mm_ok=" in line.lower():
                    raise netlist.NetlistError(f"{cell}: {words[0]} already sets mm_ok")
                if groups[cell][words[0]] not in keep:
                    line += " mm_ok=0"
            lines.append(line)
    return "\n".join(lines) + "\n"


# ============================================================================
# Runs
# ============================================================================

def one_sample(job):
    """AC bench after trim for one group and seed; seed None is the
    nominal run without the mismatch sections."""
    group, seed, netlist_path, folder, corner = job
    folder.mkdir(parents=True, exist_ok=True)
    runner.write_spiceinit(folder)
    os.environ["SIGNOFF_NETLIST"] = str(netlist_path)
    args = argparse.Namespace(code=None, csv=None)
    try:
        with runner.corner_environment(corner, runner.corner_header(corner, seed), folder):
            figures = bench.bench_ac(folder, args)
    except (runner.SimulationError, rawfile.RawError, measure.MeasureError,
            trim.TrimRangeError) as err:
        return group, seed, None, str(err).splitlines()[0]
    return group, seed, figures, ""


def run_all(jobs, workers):
    results = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for done, result in enumerate(pool.map(one_sample, jobs), start=1):
            results.append(result)
            group, seed, _, error = result
            if error:
                print(f"{group}, seed {seed}: {error}", file=sys.stderr)
            if done % 10 == 0 or done == len(jobs):
                print(f"{done} of {len(jobs)} runs", file=sys.stderr)
    return results


# ============================================================================
# Table
# ============================================================================

def image_ratio(irr_db):
    return 10 ** (-np.asarray(irr_db) / 20)


def summary(rows, nominal_ratio):
    # The image column is the rms image ratio that the group adds to the
    # nominal one. Image powers add over independent groups, dB do not.
    irr = np.array([row["irr_db"] for row in rows])
    bw = np.array([row["bw_mhz"] for row in rows])
    f0 = np.array([row["f0_mhz"] for row in rows])
    excess = np.mean(image_ratio(irr) ** 2) - nominal_ratio ** 2
    return {
        "irr_mean": irr.mean(), "irr_sigma": irr.std(ddof=1), "irr_worst": irr.min(),
        "image_power": excess,
        "bw_mean": bw.mean(), "bw_sigma": bw.std(ddof=1),
        "bw_low": bw.min(), "bw_high": bw.max(),
        "f0_sigma": f0.std(ddof=1),
    }


def table(results, groups_run, counts, nominal):
    nominal_ratio = image_ratio(nominal["irr_db"])
    header = (f"{'group':<18} {'inst':>4} {'irr mean':>8} {'sigma':>6} {'worst':>6} "
              f"{'image':>6} {'bw mean':>8} {'sigma':>6} {'low':>6} {'high':>6} "
              f"{'f0 sd':>6} {'fail':>4}")
    units = (f"{'':<18} {'':>4} {'dB':>8} {'dB':>6} {'dB':>6} {'%':>6} {'MHz':>8} "
             f"{'kHz':>6} {'MHz':>6} {'MHz':>6} {'kHz':>6} {'':>4}")
    lines = [header, units, "-" * len(header)]

    # nominal run, no mismatch sections
    lines.append(f"{'nominal':<18} {0:>4} {nominal['irr_db']:>8.2f} {'':>6} {'':>6} "
                 f"{'':>6} {nominal['bw_mhz']:>8.4f} {'':>6} {'':>6} {'':>6} {'':>6} "
                 f"{0:>4}")
    power_sum = 0.0
    bw_variance_sum = 0.0
    stats = {}
    for group in groups_run:
        rows = [figures for name, _, figures, _ in results if name == group and figures]
        failed = sum(1 for name, _, figures, _ in results if name == group and not figures)
        if len(rows) < 2:
            lines.append(f"{group:<18} {counts.get(group, 0):>4} too few runs, {failed} failed")
            continue
        value = summary(rows, nominal_ratio)
        stats[group] = value
        if group != "all":
            power_sum += value["image_power"]
            bw_variance_sum += value["bw_sigma"] ** 2
        lines.append(
            f"{group:<18} {counts.get(group, 0):>4} {value['irr_mean']:>8.2f} "
            f"{value['irr_sigma']:>6.2f} {value['irr_worst']:>6.2f} "
            f"{100 * math.copysign(math.sqrt(abs(value['image_power'])), value['image_power']):>6.2f} "
            f"{value['bw_mean']:>8.4f} {1e3 * value['bw_sigma']:>6.1f} "
            f"{value['bw_low']:>6.3f} {value['bw_high']:>6.3f} "
            f"{1e3 * value['f0_sigma']:>6.1f} {failed:>4}")

    # check: the groups added up against the run with every group on
    if "all" in stats and len(stats) > 1:
        lines.append("-" * len(header))
        lines.append(
            f"{'groups, summed':<18} {'':>4} {'':>8} {'':>6} {'':>6} "
            f"{100 * math.sqrt(max(power_sum, 0)):>6.2f} {'':>8} "
            f"{1e3 * math.sqrt(bw_variance_sum):>6.1f}")
    return "\n".join(lines)


def write_samples(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "seed", "code", "f0_mhz", "bw_mhz", "irr_db", "rej5_db",
                         "error"])
        for group, seed, figures, error in results:
            if figures:
                writer.writerow([group, seed, figures["code"], f"{figures['f0_mhz']:.6f}",
                                 f"{figures['bw_mhz']:.6f}", f"{figures['irr_db']:.4f}",
                                 f"{figures['rej5_db']:.4f}", ""])
            else:
                writer.writerow([group, seed, "", "", "", "", "", error])


# ============================================================================
# Entry
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--schematic", action="store_true",
                        help="pole 2 from ip/ rather than from its extraction")
    parser.add_argument("--groups", help="comma-separated subset, 'all' included")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--out", default=str(runner.ROOT / "build" / "tails"))
    args = parser.parse_args(argv)
    if args.first_seed < 1 or args.samples < 2:
        parser.error("seeds start at 1 and a group needs two samples or more")

    wanted = GROUPS + ["all"]
    if args.groups:
        wanted = [name.strip() for name in args.groups.split(",")]
        unknown = set(wanted) - set(GROUPS) - {"all"}
        if unknown:
            parser.error(f"unknown groups: {', '.join(sorted(unknown))}")

    out = pathlib.Path(args.out).resolve() / args.corner
    out.mkdir(parents=True, exist_ok=True)
    try:
        files = cell_files(args.schematic)
        groups = classify(files)
    except (runner.SimulationError, netlist.NetlistError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    counts = {}
    for members in groups.values():
        for group in members.values():
            counts[group] = counts.get(group, 0) + 1
    counts["all"] = sum(counts.values())

    # one netlist copy a group
    jobs = []
    seeds = range(args.first_seed, args.first_seed + args.samples)
    for group in ["nominal"] + wanted:
        slug = group.replace(" ", "_").lower()
        keep = set(GROUPS) if group == "all" else {group}
        path = out / f"netlist_{slug}.spice"
        path.write_text(netlist_copy(files, groups, keep))
        if group == "nominal":
            jobs.append((group, None, path, out / slug, args.corner))
            continue
        jobs += [(group, seed, path, out / slug / f"seed_{seed}", args.corner)
                 for seed in seeds]

    results = run_all(jobs, max(1, min(args.jobs, MAX_JOBS)))
    write_samples(out / "samples.csv", results)
    nominal = next(figures for group, _, figures, _ in results if group == "nominal")
    if nominal is None:
        print("error: the nominal run failed", file=sys.stderr)
        return 1

    source = "schematic" if args.schematic else "extraction"
    print(f"corner {args.corner}, {args.samples} samples a group (seeds {seeds[0]} to "
          f"{seeds[-1]}), after trim, pole 2 from its {source}")
    print(table(results, wanted, counts, nominal))
    return 0


if __name__ == "__main__":
    sys.exit(main())
