#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings_table.py : crossing figures into doc/crossings.rst
# ----------------------------------------------------------------------------
"""python3 tools/crossings_table.py --config TOML --log LOG --runs DIR
       --command TEXT DOC

Exits non-zero when any figure is missing, after writing DOC."""

import argparse
import datetime
import pathlib
import re
import sys
import textwrap
import tomllib

BEGIN = ".. begin generated figures"
END = ".. end generated figures"

# bench, figure, row label, format
FIGURES = [
    ("bias",   "reset_ua",          "bias: M_IN current at code 16 (uA)",     "{:.2f}"),
    ("bias",   "step_16_lsb",       "bias: step 15 to 16 (LSB)",              "{:.3f}"),
    ("bias",   "min_step_lsb",      "bias: smallest step (LSB)",              "{:.3f}"),
    ("pole1",  "fp_mhz",            "pole1: f_p (MHz)",                       "{:.3f}"),
    ("pole1",  "q",                 "pole1: Q",                               "{:.2f}"),
    ("pole1",  "peak_gain_db",      "pole1: peak gain (dB)",                  "{:.1f}"),
    ("pole1",  "node_v",            "pole1: node level (V)",                  "{:.3f}"),
    ("pole2",  "fp_mhz",            "pole2: f_p (MHz)",                       "{:.3f}"),
    ("pole2",  "q",                 "pole2: Q",                               "{:.2f}"),
    ("pole2",  "peak_gain_db",      "pole2: peak gain (dB)",                  "{:.1f}"),
    ("pole2",  "node_v",            "pole2: node level (V)",                  "{:.3f}"),
    ("buffer", "gain_db",           "buffer: gain at 2 MHz (dB)",             "{:.2f}"),
    ("buffer", "highpass_khz",      "buffer: high-pass corner (kHz)",         "{:.0f}"),
    ("buffer", "lowpass_mhz",       "buffer: low-pass corner (MHz)",          "{:.1f}"),
    ("buffer", "out_cm_v",          "buffer: output common mode (V)",         "{:.3f}"),
    ("buffer", "sink_margin_v",     "buffer: sink VDS over VDsat (V)",        "{:.3f}"),
    ("buffer", "follower_margin_v", "buffer: follower VDS over VDsat (V)",    "{:.3f}"),
    ("ac",     "f0_reset_mhz",      "filter: f0 at code 16 (MHz)",            "{:.3f}"),
    ("ac",     "code",              "filter: trim code",                      "{:.0f}"),
    ("ac",     "f0_mhz",            "filter: f0 after trim (MHz)",            "{:.3f}"),
    ("ac",     "bw_mhz",            "filter: bw after trim (MHz)",            "{:.3f}"),
    ("ac",     "irr_db",            "filter: irr (dB)",                       "{:.1f}"),
    ("ac",     "rej5_db",           "filter: rej5 (dB)",                      "{:.1f}"),
    ("ac",     "gain_db",           "filter: gain at 2 MHz (dB)",             "{:.1f}"),
    ("cmloop", "gain_pole1",        "filter: CM loop pole 1, worst code",     "{:.3f}"),
    ("cmloop", "gain_pole2",        "filter: CM loop pole 2, worst code",     "{:.3f}"),
]

FIGURE_PART = re.compile(r"^(\w+)=([-+0-9.eE]+|nan|inf|-inf)$")


# ============================================================================
# Reading the run
# ============================================================================

def read_results(log_text, benches, corners):
    """(bench, corner) -> dict of figures, or the message of a failed run."""
    results = {}
    for line in log_text.splitlines():
        match = re.match(r"^(\w+) (\w+): (.*)$", line)
        if not match or match[1] not in benches or match[2] not in corners:
            continue
        parts = match[3].split(", ")
        figures = [FIGURE_PART.match(part) for part in parts]
        if all(figures):
            results[match[1], match[2]] = {m[1]: float(m[2]) for m in figures}
        else:
            results[match[1], match[2]] = match[3]
    return results


def deck_failures(runs, bench, corner):
    """Lines that a deck echoes as 'failed: ...' when it leaves figures out."""
    log = runs / bench / corner / "run.log"
    if not log.is_file():
        return []
    return [line.strip() for line in log.read_text(errors="replace").splitlines()
            if line.strip().startswith("failed:")]


def run_error(log_text):
    lines = [line for line in log_text.splitlines()
             if line.startswith("SIGNOFF ERROR") or "not found" in line]
    return lines[-1] if lines else ""


# ============================================================================
# Tables
# ============================================================================

def simple_table(header, rows):
    widths = [max(len(row[k]) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def corner_rows(corners):
    rows = []
    for corner in corners:
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}",
                     str(corner["temp"]), corner.get("res", "typ"),
                     corner.get("cap", "typ"), corner.get("hbt", "typ")])
    return rows


def netlists(config, log_text):
    """Which cells ran from their schematic and which from their extraction,
    as signoff's closing line of the run says."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    match = re.search(r"^Not a sign-off\. Schematic of ([^;]+);", log_text, re.M)
    if match is None:
        sys.exit("error: the run log does not say which cells ran from schematics")
    schematic = [name.strip() for name in match.group(1).split(",")]
    extracted = [cell for cell in cells if cell not in schematic]
    if not extracted:
        return "simulated every block from its schematic, with estimated wire loads."
    return (f"simulated {', '.join(extracted)} from its capacitance extraction and "
            f"{', '.join(schematic)} from their schematics, with estimated wire loads.")


def generated_part(config, corners, results, runs, command, log_text, date):
    names = [corner["name"] for corner in corners]
    missing = []
    rows = []
    for bench, figure, label, form in FIGURES:
        row = [label]
        for corner in names:
            result = results.get((bench, corner))
            if isinstance(result, dict) and figure in result:
                row.append(form.format(result[figure]))
                continue
            if isinstance(result, str):
                row.append("failed")
                error = result
            elif isinstance(result, dict):
                row.append("missing")
                error = "; ".join(deck_failures(runs, bench, corner)) or "not printed"
            else:
                row.append("missing")
                error = run_error(log_text) or "no result in the run's output"
            missing.append((bench, figure, corner, error))
        rows.append(row)

    text = wrap(f"The run of {date} {netlists(config, log_text)} It was made by "
                "``make crossings``, which runs the following command from the "
                "project's root.")
    text += ["", "::", "", f"    {command}", ""]
    text += wrap(f"The corners are those of ``{config}``, given in the table below.")
    text.append("")
    text += simple_table(["Corner", "Process", "vdd (V)", "temp (C)", "res", "cap", "hbt"],
                         corner_rows(corners))
    text.append("")
    text += wrap("The table below gives every figure at every corner. The block "
                 "figures are taken at the reset code 16, and the filter figures "
                 "after the trim at that corner.")
    text.append("")
    text += simple_table(["Figure"] + names, rows)
    text.append("")
    if not missing:
        text.append("Every bench printed every figure at every corner.")
    else:
        text += wrap("These figures failed or are missing, each with the error "
                     "of its run:")
        text.append("")
        for (bench, corner, error), figures in grouped(missing).items():
            listed = ", ".join(f"``{bench}.{figure}``" for figure in figures)
            text += wrap(f"- {listed} at {corner}: {error}", indent="  ")
    return text, missing


def write_generated(doc_path, lines):
    """Put lines between the generated-figure markers of doc_path."""
    doc = doc_path.read_text()
    if BEGIN not in doc or END not in doc:
        sys.exit(f"error: {doc_path} lacks the lines '{BEGIN}' and '{END}'")
    head, rest = doc.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    doc_path.write_text(head + BEGIN + "\n\n" + "\n".join(lines) + "\n\n" + END + tail)


def wrap(paragraph, indent=""):
    return textwrap.wrap(paragraph, width=78, subsequent_indent=indent,
                         break_long_words=False, break_on_hyphens=False)


def grouped(missing):
    groups = {}
    for bench, figure, corner, error in missing:
        groups.setdefault((bench, corner, error), []).append(figure)
    return groups


# ============================================================================
# Entry
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("doc")
    args = parser.parse_args(argv)

    with open(args.config, "rb") as handle:
        config = tomllib.load(handle)
    corners = config["corner"]
    names = {corner["name"] for corner in corners}
    benches = {bench for bench, _, _, _ in FIGURES}

    log_path = pathlib.Path(args.log)
    if not log_path.is_file():
        sys.exit(f"error: no run log at {log_path}")
    log_text = log_path.read_text(errors="replace")
    date = datetime.date.fromtimestamp(log_path.stat().st_mtime).isoformat()
    results = read_results(log_text, benches, names)

    doc_path = pathlib.Path(args.doc)
    text, missing = generated_part(args.config, corners, results, pathlib.Path(args.runs),
                                   args.command, log_text, date)
    write_generated(doc_path, text)

    print(f"{doc_path}: {len(FIGURES)} figures at {len(corners)} corners, "
          f"{len(missing)} failed or missing")
    for (bench, corner, error), figures in grouped(missing).items():
        print(f"  {bench} at {corner} ({', '.join(figures)}): {error}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
