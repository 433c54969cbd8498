#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# yield_table.py : 300-sample figures into doc/yield.rst
# ----------------------------------------------------------------------------
"""python3 tools/yield_table.py --config TOML --log LOG --values CSV
       --command TEXT DOC

Exits non-zero when a sample gave no figure, after writing DOC."""

import argparse
import datetime
import pathlib
import re
import sys
import tomllib

import numpy as np

from crossings_table import netlists, simple_table, wrap, write_generated

# row of the configuration, label, format
FIGURES = [
    ("irr",  "irr (dB)",  "{:.1f}"),
    ("bw",   "bw (MHz)",  "{:.3f}"),
    ("f0",   "f0 (MHz)",  "{:.3f}"),
    ("rej5", "rej5 (dB)", "{:.1f}"),
]



class YieldError(ValueError):
    pass


# ============================================================================
# Reading the run
# ============================================================================

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf|-inf)$")


def read_samples(runs, config, corners):
    """(row, corner) -> {sample: value} from the command log of every run
    folder; a sample whose bench failed has no figure and is listed."""
    specs = {spec["name"]: spec for spec in config["spec"]}
    samples = {(row, corner): {} for row in specs for corner in corners}
    failed = []
    retried = []
    for corner in corners:
        for sample in range(1, max(spec["samples"] for spec in specs.values()) + 1):
            log = runs / f"{corner}_sample_{sample}" / "command.log"
            if not log.is_file():
                failed.append((corner, sample, "no run folder"))
                continue
            printed = {}
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line.strip())
                if match:
                    printed[match[1]] = float(match[2])
            errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
                      if line.startswith("error:")]
            if "run again from the end of a supply ramp" in log.read_text(errors="replace"):
                retried.append((corner, sample))
            for row, spec in specs.items():
                name = spec["figure"].split(".", 1)[1]
                if name not in printed:
                    continue
                if not np.isfinite(printed[name]):
                    raise YieldError(f"{log}: {name} is {printed[name]}")
                samples[row, corner][sample] = printed[name]
            if errors:
                failed.append((corner, sample, errors[-1]))
    return samples, failed, retried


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

def generated_part(config_path, config, samples, failed, retried, command, log_text,
                   date):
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
    if retried:
        listed = ", ".join(f"{corner} sample {sample}" for corner, sample in retried)
        text += wrap(f"The operating point of {listed} first settled outside the rails "
                     "and was run again from the end of a supply ramp, as the bench "
                     "does for any such point.")
        text.append("")
    if failed:
        text += wrap("These samples gave no figure, each with the error of its run:")
        text.append("")
        for corner, sample, error in failed:
            text += wrap(f"- {corner} sample {sample}: {error}", indent="  ")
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
    parser.add_argument("--runs", required=True, help="the bench's run folders, spec/ac")
    parser.add_argument("--command", required=True)
    parser.add_argument("doc")
    args = parser.parse_args(argv)

    with open(args.config, "rb") as handle:
        config = tomllib.load(handle)
    log_path = pathlib.Path(args.log)
    runs = pathlib.Path(args.runs)
    if not log_path.is_file():
        sys.exit(f"error: no file at {log_path}")
    if not runs.is_dir():
        sys.exit(f"error: no run folders at {runs}")
    log_text = log_path.read_text(errors="replace")
    date = datetime.date.fromtimestamp(log_path.stat().st_mtime).isoformat()
    corners = [corner["name"] for corner in config["corner"]]
    try:
        samples, failed, retried = read_samples(runs, config, corners)
    except YieldError as err:
        sys.exit(f"error: {err}")

    doc_path = pathlib.Path(args.doc)
    text, short = generated_part(args.config, config, samples, failed, retried,
                                 args.command, log_text, date)
    write_generated(doc_path, text)

    print(f"{doc_path}: {len(FIGURES)} figures at {len(corners)} corners, "
          f"{len(short)} short of samples")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
