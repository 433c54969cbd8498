#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# yield_table.py : 300-sample figures into doc/yield.rst
# ----------------------------------------------------------------------------
"""python3 tools/yield_table.py --config TOML --log LOG --values CSV
       --command TEXT DOC

Exits non-zero when a corner lacks any sample, after writing DOC."""

import argparse
import csv
import datetime
import pathlib
import re
import sys
import tomllib

import numpy as np

from crossings_table import BEGIN, END, netlists, simple_table, wrap

# row of the configuration, label, format
FIGURES = [
    ("irr",  "irr (dB)",  "{:.1f}"),
    ("bw",   "bw (MHz)",  "{:.3f}"),
    ("f0",   "f0 (MHz)",  "{:.3f}"),
    ("rej5", "rej5 (dB)", "{:.1f}"),
]

WHERE = re.compile(r"^(\w+) sample (\d+)$")


class YieldError(ValueError):
    pass


# ============================================================================
# Reading the run
# ============================================================================

def read_samples(path, rows, corners):
    """(row, corner) -> {sample: value} from signoff's values.csv."""
    samples = {(row, corner): {} for row in rows for corner in corners}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise YieldError(f"{path}: not a values table")
        for record in reader:
            match = WHERE.match(record["where"])
            if record["row"] not in rows or match is None or match[1] not in corners:
                continue
            try:
                value = float(record["value"])
            except ValueError as err:
                raise YieldError(f"{path}: garbled value {record['value']!r}") from err
            if not np.isfinite(value):
                raise YieldError(f"{path}: {record['row']} at {record['where']} is {value}")
            samples[record["row"], match[1]][int(match[2])] = value
    return samples


def statistics(values):
    data = np.array(sorted(values))
    return {"least": data[0], "q01": np.quantile(data, 0.01), "mean": data.mean(),
            "sigma": data.std(ddof=1), "greatest": data[-1]}


def outside(values, limits):
    low, high = limits.get("min", -np.inf), limits.get("max", np.inf)
    return sum(1 for value in values if not low <= value <= high)


# ============================================================================
# Table
# ============================================================================

def generated_part(config_path, config, samples, command, log_text, date):
    corners = [corner["name"] for corner in config["corner"]]
    specs = {spec["name"]: spec for spec in config["spec"]}
    count = max(spec["samples"] for spec in specs.values())
    short = []
    rows = []
    for name, label, form in FIGURES:
        spec = specs[name]
        limit = " to ".join(f"{spec[key]:g}" for key in ("min", "max") if key in spec)
        if "max" not in spec:
            limit = f"at least {spec['min']:g}"
        for corner in corners:
            values = list(samples[name, corner].values())
            if len(values) < count:
                short.append((name, corner, len(values)))
            if not values:
                rows.append([label, corner, limit, "0"] + ["-"] * 6)
                continue
            stats = statistics(values)
            rows.append([label, corner, limit, str(len(values))]
                        + [form.format(stats[key]) for key in ("least", "q01", "mean")]
                        + [form.format(stats["sigma"]), form.format(stats["greatest"]),
                           str(outside(values, spec))])

    text = wrap(f"The run of {date} {netlists(config_path, log_text)} It was made by "
                "``make yield``, which runs the following command from the project's "
                "root, with the trim at every sample.")
    text += ["", "::", "", f"    {command}", ""]
    text += wrap(f"The table below gives, for each figure and corner, the number of "
                 f"samples, the least value, the 1 % quantile, the mean, the sigma, "
                 f"the greatest value and the number of samples outside the limit. "
                 f"rej5 at 30 dB is an aim and gates nothing.")
    text.append("")
    text += simple_table(["Figure", "Corner", "Limit", "Samples", "Least", "1 %", "Mean",
                          "Sigma", "Greatest", "Outside"], rows)
    text.append("")
    if short:
        text += wrap("These figures lack samples, because the bench failed on them "
                     "(the run log gives each error):")
        text.append("")
        for name, corner, got in short:
            text += wrap(f"- ``{name}`` at {corner}: {got} of {count} samples", indent="  ")
    else:
        text.append("Every sample gave every figure at every corner.")
    return text, short


# ============================================================================
# Entry
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("--values", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("doc")
    args = parser.parse_args(argv)

    with open(args.config, "rb") as handle:
        config = tomllib.load(handle)
    log_path = pathlib.Path(args.log)
    values_path = pathlib.Path(args.values)
    for path in (log_path, values_path):
        if not path.is_file():
            sys.exit(f"error: no file at {path}")
    log_text = log_path.read_text(errors="replace")
    date = datetime.date.fromtimestamp(log_path.stat().st_mtime).isoformat()
    corners = [corner["name"] for corner in config["corner"]]
    try:
        samples = read_samples(values_path, [name for name, _, _ in FIGURES], corners)
    except YieldError as err:
        sys.exit(f"error: {err}")

    doc_path = pathlib.Path(args.doc)
    doc = doc_path.read_text()
    if BEGIN not in doc or END not in doc:
        sys.exit(f"error: {doc_path} lacks the lines '{BEGIN}' and '{END}'")
    head, rest = doc.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    text, short = generated_part(args.config, config, samples, args.command, log_text, date)
    doc_path.write_text(head + BEGIN + "\n\n" + "\n".join(text) + "\n\n" + END + tail)

    print(f"{doc_path}: {len(FIGURES)} figures at {len(corners)} corners, "
          f"{len(short)} short of samples")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
