#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calibration_table.py : transistor calibration runs into doc/calibration.rst
# ----------------------------------------------------------------------------
"""python3 tools/calibration_table.py --config TOML --runs DIR --runs-50k DIR
       --command TEXT --command-50k TEXT DOC

Exits non-zero when a run gave no figure, after writing DOC."""

import argparse
import datetime
import pathlib
import re
import sys
import tomllib

from crossings_table import corner_rows, simple_table, wrap, write_generated

# figure, label, format
FIGURES = [
    ("cal_code",        "Code left",        "{:.0f}"),
    ("trim_code",       "AC trim's code",   "{:.0f}"),
    ("cal_f0_mhz",      "f0 (MHz)",         "{:.3f}"),
    ("cal_bw_mhz",      "bw (MHz)",         "{:.3f}"),
    ("cal_irr_db",      "irr (dB)",         "{:.1f}"),
    ("cal_time_ms",     "Time (ms)",        "{:.3f}"),
    ("cpu_time_s",      "CPU (s)",          "{:.0f}"),
]
F0_LIMITS = (1.94, 2.06)

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf|-inf)$")


def read_run(folder):
    """Figures of one run folder, or the run's last error line."""
    log = folder / "command.log"
    if not log.is_file():
        return None, "no run folder"
    text = log.read_text(errors="replace")
    printed = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            printed[match[1]] = float(match[2])
    errors = [line.strip() for line in text.splitlines() if line.startswith("error:")]
    missing = [name for name, _, _ in FIGURES if name not in printed]
    if missing:
        return None, errors[-1] if errors else f"no {', '.join(missing)}"
    return printed, None


def result_row(label, printed):
    row = [label] + [form.format(printed[name]) for name, _, form in FIGURES]
    low, high = F0_LIMITS
    row.append("met" if low <= printed["cal_f0_mhz"] <= high else "missed")
    return row


def generated_part(config, runs, runs_50k, command, command_50k, date):
    corners = config["corner"]
    rows, failed = [], []
    for corner in corners:
        printed, error = read_run(runs / corner["name"])
        if printed is None:
            failed.append((corner["name"], "5 kOhm", error))
            rows.append([corner["name"]] + ["-"] * len(FIGURES) + ["no figure"])
        else:
            rows.append(result_row(corner["name"], printed))
    printed, error = read_run(runs_50k / "tt")
    if printed is None:
        failed.append(("tt", "50 kOhm", error))
        rows.append(["tt, 50 kOhm"] + ["-"] * len(FIGURES) + ["no figure"])
    else:
        rows.append(result_row("tt, 50 kOhm", printed))

    text = wrap(f"The runs of {date} were made by ``make calibrate``, which runs the "
                "following commands from the project's root. Every block is "
                "transistors, pole 2 from its capacitance extraction and the other "
                "blocks from their schematics with estimated wire loads, and the "
                "control block runs in Icarus beside them. Each run is one "
                "calibration without mismatch, then an AC sweep at the code that the "
                "loop left and the AC trim for comparison.")
    text += ["", "::", "", f"    {command}", f"    {command_50k}", ""]
    text += wrap("The corners are the following.")
    text.append("")
    text += simple_table(["Corner", "Process", "vdd (V)", "Temp (C)", "Res", "Cap", "HBT"],
                         corner_rows(corners))
    text.append("")
    low, high = F0_LIMITS
    text += wrap(f"The table below gives the code that the loop left, the AC trim's "
                 f"code, f0, bw and irr at the loop's code, the time from cal_en to "
                 f"cal_done, the CPU time of the run and f0 against {low:g} to "
                 f"{high:g} MHz.")
    text.append("")
    text += simple_table(["Run"] + [label for _, label, _ in FIGURES] + ["f0"], rows)
    text.append("")
    if failed:
        text += wrap("These runs gave no figure, each with the error of its run:")
        text.append("")
        for corner, source, error in failed:
            text += wrap(f"- {corner} with {source} sources: {error}", indent="  ")
    else:
        text.append("Every run gave every figure.")
    return text, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--runs-50k", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--command-50k", required=True)
    parser.add_argument("doc")
    args = parser.parse_args(argv)

    with open(args.config, "rb") as handle:
        config = tomllib.load(handle)
    runs, runs_50k = pathlib.Path(args.runs), pathlib.Path(args.runs_50k)
    for folder in (runs, runs_50k):
        if not folder.is_dir():
            sys.exit(f"error: no run folders at {folder}")
    date = datetime.date.fromtimestamp(runs.stat().st_mtime).isoformat()
    text, failed = generated_part(config, runs, runs_50k, args.command, args.command_50k,
                                  date)
    doc_path = pathlib.Path(args.doc)
    write_generated(doc_path, text)
    print(f"{doc_path}: {len(config['corner']) + 1 - len(failed)} runs with figures, "
          f"{len(failed)} without")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
