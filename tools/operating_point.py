#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# operating_point.py : headroom of the pole devices after trim
# ----------------------------------------------------------------------------
"""python3 tools/operating_point.py [--corner slow_cold] [--schematic] [--code N]"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from lowifpole import bench, measure, netlist, rawfile, runner, trim  # noqa: E402
import tails  # noqa: E402

NODE = "oip"
PARTS = ["M_IN", "M_RE", "M_NEG", "M_IM"]
PROBES = ["ids", "gm", "vds", "vdss"]
INSTANCES = {"lowifpole_pole1": "xdut.xpole1", "lowifpole_pole2": "xdut.xpole2"}
POLE_HZ = {"lowifpole_pole1": 1.646e6, "lowifpole_pole2": 2.354e6}


def node_devices(files):
    """(cell, part) -> kit transistors of the I+ node, fingers included."""
    found = {}
    for cell in INSTANCES:
        for device in netlist.read_cell(cell, [files[cell]]).devices:
            if device.model not in netlist.MOS_MODELS:
                continue
            drain, _, source = device.nets[:3]
            if NODE not in (drain, source):
                continue
            part = tails.pole_part(device)
            if part in PARTS:
                found.setdefault((cell, part), []).append(device)
    return found


def deck_body(code, vdd, devices):
    lines = [".option num_threads=1", ".control", "op"]
    for (cell, _), members in devices.items():
        for device in members:
            for name in PROBES:
                probe = device.probe(INSTANCES[cell]).replace("[ids]", f"[{name}]")
                lines += [f"let value = {probe}", f'echo "{probe} = $&value"']
    lines += ["write op.raw v(vdd)", ".endc"]
    return bench.fixture(code, vdd, bench.ac_drives("positive")) + "\n".join(lines)


def read_values(log):
    return {key: float(value) for key, value in re.findall(r"^(@\S+) = (\S+)$", log, re.M)}


# ============================================================================
# Excess phase of M_IM
# ============================================================================

def phase_deck(cell, members, node_v):
    """M_IM's fingers alone, drain held and gate driven at the node level,
    so that the drain current over the gate voltage is M_IM's y21 at f_p."""
    lines = [f"vdrain drain 0 dc {node_v}", f"vgate gate 0 dc {node_v} ac 1"]
    for device in members:
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{device.name} drain gate 0 0 {device.model} {params}")
    frequency = POLE_HZ[cell]
    lines += [".option num_threads=1", ".control", "op",
              f"ac lin 1 {frequency} {frequency}",
              "let y = -i(vdrain)",
              "let phase = -imag(y) / real(y)",
              'echo "phase = $&phase"',
              "write phase.raw v(drain)", ".endc"]
    return "\n".join(lines) + "\n"


def excess_phase(work, cell, members, node_v):
    deck = work / f"phase_{cell}.sp"
    deck.write_text("* M_IM transadmittance\n" + "".join(
        line + "\n" for line in runner.header_lines()) + phase_deck(cell, members, node_v)
        + ".end\n")
    log = runner.run_ngspice(deck, work / "phase.raw", work)
    found = re.search(r"^phase = (\S+)$", log, re.M)
    if not found:
        raise runner.SimulationError(f"{deck.name} printed no phase")
    return float(found.group(1))


# ============================================================================
# Table
# ============================================================================

def node_voltage(devices, values, cell):
    device = devices[(cell, "M_RE")][0]
    return abs(values[device.probe(INSTANCES[cell]).replace("[ids]", "[vds]")])


def table(devices, values, corner, code):
    lines = [f"corner {corner}, code {code}, I+ node of each pole",
             f"{'device':<14} {'inst':>4} {'id (uA)':>8} {'gm (uS)':>8} {'gm/ID':>6} "
             f"{'vds (V)':>8} {'vdsat (V)':>9} {'margin (V)':>10}"]
    for (cell, part), members in devices.items():
        def value(device, name):
            probe = device.probe(INSTANCES[cell]).replace("[ids]", f"[{name}]")
            return abs(values[probe])
        current = sum(value(device, "ids") for device in members)
        gm = sum(value(device, "gm") for device in members)
        vds = min(value(device, "vds") for device in members)
        vdsat = max(value(device, "vdss") for device in members)
        label = f"{cell.split('_')[-1]} {part}"
        lines.append(f"{label:<14} {len(members):>4} {current * 1e6:>8.2f} {gm * 1e6:>8.2f} "
                     f"{gm / current:>6.1f} {vds:>8.3f} {vdsat:>9.3f} {vds - vdsat:>10.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--schematic", action="store_true",
                        help="pole 2 from ip/ rather than from its extraction")
    parser.add_argument("--code", type=int, help="trim code instead of the trim")
    parser.add_argument("--out", default=str(ROOT / "build" / "operating_point"))
    args = parser.parse_args(argv)

    work = pathlib.Path(args.out).resolve() / args.corner
    work.mkdir(parents=True, exist_ok=True)
    runner.write_spiceinit(work)
    try:
        files = tails.cell_files(args.schematic)
        groups = tails.classify(files)
        devices = node_devices(files)
        path = work / "netlist.spice"
        path.write_text(tails.netlist_copy(files, groups, set(tails.GROUPS)))
        runner.os.environ["SIGNOFF_NETLIST"] = str(path)
        header = runner.corner_header(args.corner)
        with runner.corner_environment(args.corner, header, work):
            code = bench.trimmed_code(work)[0] if args.code is None else args.code
            deck = work / "op.sp"
            deck.write_text(bench.deck_text(deck_body(code, runner.supply(), devices)))
            log = runner.run_ngspice(deck, work / "op.raw", work)
            values = read_values(log)
            phases = {cell: excess_phase(work, cell, devices[(cell, "M_IM")],
                                         node_voltage(devices, values, cell))
                      for cell in INSTANCES}
    except (runner.SimulationError, rawfile.RawError, measure.MeasureError,
            netlist.NetlistError, trim.TrimRangeError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(table(devices, values, args.corner, code))
    for cell, phase in phases.items():
        print(f"{cell}: M_IM excess phase at {POLE_HZ[cell] / 1e6:.3f} MHz = {phase:.4f} rad")
    return 0


if __name__ == "__main__":
    sys.exit(main())
