#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py : datasheet curves and tables from a sign-off run
# ----------------------------------------------------------------------------
"""python3 tools/datasheet.py [--run DIR] [--name TEXT] [--doc RST] [--png DIR]

Reads the run folders that `signoff run signoff/lowifpole.toml` leaves under
DIR/spec, writes the datasheet's PNG curves into --png and its generated
tables into --doc between the marker lines. Exits non-zero on any missing
run, figure or vector."""

import argparse
import datetime
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lowifpole import rawfile  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
SAMPLES = 30
YIELD_CORNER = "slow_cold"
YIELD_SAMPLES = 300
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
BEGIN = ".. begin generated {name}"
END = ".. end generated {name}"

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf|-inf)$")

# parameter, bench, figure, unit, format, source
CHARACTERISTICS = [
    ("Centre frequency at code 16",          "ac",     "f0_reset_mhz",   "MHz",   "{:.3f}", "S+X"),
    ("Trim code picked",                     "ac",     "code",           "",      "{:.0f}", "S+X"),
    ("Centre frequency after trim",          "ac",     "f0_mhz",         "MHz",   "{:.3f}", "S+X"),
    ("Bandwidth (-3 dB) after trim",         "ac",     "bw_mhz",         "MHz",   "{:.3f}", "S+X"),
    ("Gain at +2 MHz",                       "ac",     "gain_db",        "dB",    "{:.1f}", "S+X"),
    ("Rejection at +5 MHz",                  "ac",     "rej5_db",        "dB",    "{:.1f}", "S+X"),
    ("Image rejection at 2 MHz, nominal",    "ac",     "irr_db",         "dB",    "{:.1f}", "S+X"),
    ("Phase fall of H+ from 1 to 3 MHz",     "ac",     "phase_fall_deg", "deg",   "{:.0f}", "S+X"),
    ("Input-referred noise, 1.5 to 2.5 MHz", "noise",  "irn_uvrms",      "uVrms", "{:.1f}", "S+X"),
    ("Supply power, idle",                   "tran",   "power_uw",       "uW",    "{:.1f}", "S+X"),
    ("Start-up from a 10 us supply ramp",    "tran",   "settle_us",      "us",    "{:.1f}", "S+X"),
    ("Image rejection in transient",         "tran",   "irr_db",         "dB",    "{:.1f}", "S+X"),
    ("Common-mode loop gain, pole 1",        "cmloop", "gain_pole1",     "",      "{:.3f}", "S+X"),
    ("Common-mode loop gain, pole 2",        "cmloop", "gain_pole2",     "",      "{:.3f}", "S+X"),
    ("Supply current with pd high",          "pd",     "pd_current_na",  "nA",    "{:.1f}", "S+X"),
    ("Wake-up after pd falls",               "pd",     "wakeup_us",      "us",    "{:.1f}", "S+X"),
]

# wide mode, at the narrow trim's code unless the parameter says otherwise
WIDE = [
    ("Centre frequency",                         "wide",        "f0_mhz",         "MHz",   "{:.3f}", "S+X"),
    ("Bandwidth (-3 dB)",                        "wide",        "bw_mhz",         "MHz",   "{:.3f}", "S+X"),
    ("Gain at +4 MHz",                           "wide",        "gain_db",        "dB",    "{:.1f}", "S+X"),
    ("Rejection at +10 MHz",                     "wide",        "rej10_db",       "dB",    "{:.1f}", "S+X"),
    ("Image rejection at 4 MHz, nominal",        "wide",        "irr_db",         "dB",    "{:.1f}", "S+X"),
    ("Phase fall of H+ from 2 to 6 MHz",         "wide",        "phase_fall_deg", "deg",   "{:.0f}", "S+X"),
    ("Wide mode's own trim code",                "wide",        "code_own",       "",      "{:.0f}", "S+X"),
    ("Centre frequency at its own code",         "wide",        "f0_own_mhz",     "MHz",   "{:.3f}", "S+X"),
    ("Bandwidth at its own code",                "wide",        "bw_own_mhz",     "MHz",   "{:.3f}", "S+X"),
    ("Input-referred noise, 3 to 5 MHz",         "noise_wide",  "irn_uvrms",      "uVrms", "{:.1f}", "S+X"),
    ("Common-mode loop gain, pole 1",            "cmloop_wide", "gain_pole1",     "",      "{:.3f}", "S+X"),
    ("Common-mode loop gain, pole 2",            "cmloop_wide", "gain_pole2",     "",      "{:.3f}", "S+X"),
    ("Settling after wide rises, +4 MHz tone",   "mode",        "rise_us",        "us",    "{:.1f}", "S+X"),
    ("Settling after wide falls, +2 MHz tone",   "mode",        "fall_us",        "us",    "{:.1f}", "S+X"),
]

# parameter, bench, figure, unit, format
CALIBRATION = [
    ("Wrong detector decisions at trim code -2 and +2", "detector", "wrong_decisions", "",
     "{:.0f}"),
    ("Integrator at trim code -2", "detector", "vint_minus2_mv", "mV", "{:.0f}"),
    ("Integrator at trim code +2", "detector", "vint_plus2_mv", "mV", "{:.0f}"),
    ("Detector current, en high", "detector_block", "current_ua", "uA", "{:.2f}"),
    ("Detector current, en low", "detector_block", "off_current_na", "nA", "{:.2f}"),
    ("Input hold on-resistance", "inject", "ron_ohm", "ohm", "{:.0f}"),
]

# parameter, bench, figure, unit, format, statistic
MISMATCH = [
    ("Image rejection at 2 MHz, worst sample", "ac", "irr_db",         "dB",  "{:.1f}", "min"),
    ("Image rejection at 2 MHz, mean",         "ac", "irr_db",         "dB",  "{:.1f}", "mean"),
    ("Phase fall of H+, worst sample",         "ac", "phase_fall_deg", "deg", "{:.0f}", "min"),
    ("Centre frequency after trim, lowest",    "ac", "f0_mhz",         "MHz", "{:.3f}", "min"),
    ("Centre frequency after trim, highest",   "ac", "f0_mhz",         "MHz", "{:.3f}", "max"),
]


# outputs in power-down: level read just before pd falls, then the dip
PD_LEVEL_WINDOW = 1e-6
PD_DIP_LEVEL = 0.2


class RunError(RuntimeError):
    pass


# ============================================================================
# Reading the run
# ============================================================================

def figures(run, bench, folder):
    """Figures that a command bench or a plain deck printed in one run
    folder."""
    log = run / "spec" / bench / folder / "command.log"
    if not log.is_file():
        log = log.with_name("run.log")
    if not log.is_file():
        raise RunError(f"no run: {log}")
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def figure(run, bench, folder, name):
    values = figures(run, bench, folder)
    if name not in values:
        raise RunError(f"{bench}/{folder} printed no {name}")
    return values[name]


def sample_values(run, bench, corner, name, samples=SAMPLES):
    return [figure(run, bench, f"{corner}_sample_{k}", name)
            for k in range(1, samples + 1)]


def raw(run, bench, folder, name):
    return rawfile.read(run / "spec" / bench / folder / name)


def differential(data):
    v_i = data.vector("v(outip)") - data.vector("v(outin)")
    v_q = data.vector("v(outqp)") - data.vector("v(outqn)")
    return v_i, v_q


# ============================================================================
# Tables
# ============================================================================

def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(c).ljust(w) for c, w in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def characteristics_table(run, table=None):
    header = ["Parameter", "Min", "Typ", "Max", "Unit", "Source"]
    rows = []
    for label, bench, name, unit, fmt, source in table or CHARACTERISTICS:
        values = {corner: figure(run, bench, corner, name) for corner in CORNERS}
        rows.append([label, fmt.format(min(values.values())), fmt.format(values["tt"]),
                     fmt.format(max(values.values())), unit, source])
    return rst_table(header, rows)


def mismatch_table(run):
    header = ["Parameter"] + CORNERS + ["Unit"]
    rows = []
    for label, bench, name, unit, fmt, statistic in MISMATCH:
        row = [label]
        for corner in CORNERS:
            values = np.array(sample_values(run, bench, corner, name))
            row.append(fmt.format(getattr(np, statistic)(values)))
        rows.append(row + [unit])
    return rst_table(header, rows)


def yield_table(run):
    header = ["Parameter", "Value", "Unit"]
    irr = np.array(sample_values(run, "ac", YIELD_CORNER, "irr_db", YIELD_SAMPLES))
    bw = np.array(sample_values(run, "ac", YIELD_CORNER, "bw_mhz", YIELD_SAMPLES))
    f0 = np.array(sample_values(run, "ac", YIELD_CORNER, "f0_mhz", YIELD_SAMPLES))
    rows = [
        ["Image rejection at 2 MHz, worst sample", f"{irr.min():.1f}", "dB"],
        ["Image rejection at 2 MHz, 1 % quantile", f"{np.quantile(irr, 0.01):.1f}", "dB"],
        ["Image rejection at 2 MHz, mean", f"{irr.mean():.1f}", "dB"],
        ["Bandwidth after trim, lowest to highest", f"{bw.min():.3f} to {bw.max():.3f}", "MHz"],
        ["Centre frequency after trim, lowest to highest",
         f"{f0.min():.3f} to {f0.max():.3f}", "MHz"],
    ]
    return rst_table(header, rows)


def codes_table(run):
    header = ["Corner", "f0 at code 16 (MHz)", "Code", "f0 after trim (MHz)"]
    rows = []
    for corner in CORNERS:
        values = figures(run, "ac", corner)
        for name in ("f0_reset_mhz", "code", "f0_mhz"):
            if name not in values:
                raise RunError(f"ac/{corner} printed no {name}")
        rows.append([corner, f"{values['f0_reset_mhz']:.3f}", f"{values['code']:.0f}",
                     f"{values['f0_mhz']:.3f}"])
    return rst_table(header, rows)


def flow_table(run):
    values = figures(run, "flow", "tt")
    header = ["Corner", "Setup slack (ns)", "Hold slack (ns)"]
    rows = []
    for corner in ("slow", "fast"):
        names = [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"]
        for name in names:
            if name not in values:
                raise RunError(f"flow printed no {name}")
        rows.append([corner] + [f"{values[name]:.3f}" for name in names])
    if "violations" not in values:
        raise RunError("flow printed no violations")
    return rst_table(header, rows) + [
        "", f"Violations of routing, antenna, DRC and design rules: {values['violations']:.0f}."]


def model_table(run):
    header = ["Corner", "Code", "f0 (MHz)", "bw (MHz)", "Gain (dB)", "irr (dB)",
              "rej5 (dB)", "im3 (dBc)", "f0 error (%)"]
    rows = []
    for corner in CORNERS:
        values = figures(run, "model", corner)
        names = ["code", "f0_mhz", "bw_mhz", "gain_db", "irr_db", "rej5_db", "f0_error_pct"]
        for name in names:
            if name not in values:
                raise RunError(f"model/{corner} printed no {name}")
        im3 = figure(run, "im3", corner, "im3_dbc")
        rows.append([corner, f"{values['code']:.0f}", f"{values['f0_mhz']:.3f}",
                     f"{values['bw_mhz']:.3f}", f"{values['gain_db']:.2f}",
                     f"{values['irr_db']:.1f}", f"{values['rej5_db']:.1f}", f"{im3:.1f}",
                     f"{values['f0_error_pct']:.2f}"])
    return rst_table(header, rows)


def logic_lines(run):
    values = figures(run, "logic", "tt")
    for name in ("failures", "checks", "reset_unknowns"):
        if name not in values:
            raise RunError(f"logic printed no {name}")
    return [f"The control block's testbench ran {values['checks']:.0f} checks beside the "
            f"model with {values['failures']:.0f} failures. Its three reset tests in Icarus, "
            f"one with every input x at power-up, one with every input known from time zero, "
            f"clk_ref stopped and an rst_n pulse, and one with rst_n held low from time zero "
            f"and no clock running, left {values['reset_unknowns']:.0f} unknown output bits."]


def calibration_table(run):
    header = ["Parameter"] + CORNERS + ["Unit", "Source"]
    rows = []
    f0 = {corner: np.array(sample_values(run, "calibrate", corner, "cal_f0_mhz"))
          for corner in CORNERS}
    difference = {corner: np.array(sample_values(run, "calibrate", corner, "code_difference"))
                  for corner in CORNERS}
    time = {corner: np.array(sample_values(run, "calibrate", corner, "cal_time_ms"))
            for corner in CORNERS}
    rows.append(["f0 after calibration, lowest to highest"]
                + [f"{f0[c].min():.3f} to {f0[c].max():.3f}" for c in CORNERS] + ["MHz", "M"])
    rows.append(["Code left minus the AC trim's code"]
                + [f"{difference[c].min():+.0f} to {difference[c].max():+.0f}" for c in CORNERS]
                + ["", "M"])
    rows.append(["Calibration time, longest"]
                + [f"{time[c].max():.3f}" for c in CORNERS] + ["ms", "M"])
    for label, bench, name, unit, fmt in CALIBRATION:
        rows.append([label] + [fmt.format(figure(run, bench, c, name)) for c in CORNERS]
                    + [unit, "S+X" if bench == "detector" else "S"])
    return rst_table(header, rows) + [
        "", "Sources: M is the model over 30 mismatch samples, S the schematic and S+X the "
        "whole filter with pole 2 extracted."]


def pd_outputs(time, pd, outputs, vdd):
    """Outputs' level over the microsecond before pd falls (lowest and
    highest of the pins), and the span after the fall in which any pin lies
    under PD_DIP_LEVEL, in seconds from the fall (None if none does)."""
    high = np.flatnonzero(pd > vdd / 2)
    if len(high) == 0 or high[-1] == len(time) - 1:
        raise RunError("pd never falls in the run")
    fall = time[high[-1]]
    outputs = np.array(outputs)
    held = (time > fall - PD_LEVEL_WINDOW) & (time <= fall)
    level = (outputs[:, held].min(), outputs[:, held].max())
    low = (time > fall) & (outputs.min(axis=0) < PD_DIP_LEVEL)
    if not low.any():
        return level, None
    return level, (time[low][0] - fall, time[low][-1] - fall)


def pd_outputs_table(run):
    header = ["Corner", "Outputs with pd high", "Under 0.2 V after pd falls", "Unit"]
    rows = []
    for corner in CORNERS:
        data = raw(run, "pd", corner, "pd.raw")
        outputs = [data.vector(f"v(out{pin})").real for pin in ("ip", "in", "qp", "qn")]
        vdd = data.vector("v(vdd)").real[-1]
        (lowest, highest), dip = pd_outputs(data.vector("time").real,
                                            data.vector("v(pd)").real, outputs, vdd)
        span = "never" if dip is None else f"{dip[0] * 1e6:.2f} to {dip[1] * 1e6:.2f}"
        rows.append([corner, f"{lowest:.3f} to {highest:.3f} V", span,
                     "" if dip is None else "us"])
    return rst_table(header, rows)


def replace_block(text, name, lines):
    begin, end = BEGIN.format(name=name), END.format(name=name)
    pattern = re.compile(re.escape(begin) + r"\n.*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise RunError(f"the datasheet has no single block '{name}'")
    block = "\n".join([begin, ""] + lines + ["", end])
    return pattern.sub(lambda _: block, text)


# ============================================================================
# Curves
# ============================================================================

def new_figure(plt, height=3.2):
    fig, axis = plt.subplots(figsize=(6.4, height), dpi=80)
    axis.grid(True, alpha=0.3)
    return fig, axis


def finish(fig, axis, png, xlabel, ylabel, title=None):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    if title:
        axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


def plot_response(plt, run, png):
    fig, axis = new_figure(plt)
    for corner in CORNERS:
        colour = COLOURS[corner]
        for bench, style, label in (("ac", "-", corner), ("wide", "--", None)):
            positive = raw(run, bench, corner, f"{bench}_positive.raw")
            negative = raw(run, bench, corner, f"{bench}_negative.raw")
            freq = positive.vector("frequency").real / 1e6
            v_i, v_q = differential(positive)
            h_plus = np.abs(v_i + 1j * v_q) / 2
            v_i, v_q = differential(negative)
            h_minus = np.abs(v_i - 1j * v_q) / 2
            shown = freq <= 10
            axis.plot(freq[shown], 20 * np.log10(h_plus[shown]), color=colour,
                      linestyle=style, label=label)
            axis.plot(-freq[shown], 20 * np.log10(h_minus[shown]), color=colour,
                      linestyle=style)
    axis.set_xlim(-10, 10)
    axis.set_ylim(-30, 40)
    finish(fig, axis, png, "frequency (MHz)", "|H| (dB)",
           "narrow mode (solid) and wide mode (dashed), each at the narrow trim's code")


def plot_irr(plt, run, png):
    fig, axis = new_figure(plt)
    bins = np.arange(20, 42, 1.0)
    for corner in CORNERS:
        values = sample_values(run, "ac", corner, "irr_db")
        axis.hist(values, bins=bins, histtype="step", linewidth=1.5,
                  color=COLOURS[corner], label=corner)
    axis.axvline(21, color="black", linestyle="--", linewidth=1)
    finish(fig, axis, png, "image rejection at 2 MHz (dB)", "samples")


def plot_startup(plt, run, png):
    fig, axis = new_figure(plt)
    for corner in CORNERS:
        data = raw(run, "tran", corner, "tran.raw")
        time = data.vector("time").real * 1e6
        shown = time <= 60
        colour = COLOURS[corner]
        axis.plot(time[shown], data.vector("v(vdd)").real[shown], color=colour,
                  linestyle=":", linewidth=1)
        axis.plot(time[shown], data.vector("v(xdut.p2ip)").real[shown], color=colour,
                  linestyle="--", linewidth=1)
        axis.plot(time[shown], data.vector("v(outip)").real[shown], color=colour,
                  label=corner)
    finish(fig, axis, png, "time (us)", "voltage (V)",
           "supply (dotted), pole 2 node (dashed), output outip")


def plot_noise(plt, run, png):
    fig, axis = new_figure(plt)
    for corner in CORNERS:
        gain = raw(run, "noise", corner, "noise_gain.raw")
        noise = raw(run, "noise", corner, "noise.raw")
        freq = gain.vector("frequency").real
        v_i, _ = differential(gain)
        density = noise.vector("onoise_spectrum").real
        if len(density) != len(freq):
            raise RunError(f"noise/{corner}: noise and gain sweeps differ")
        axis.plot(freq / 1e6, density / np.abs(v_i) * 1e9, color=COLOURS[corner],
                  label=corner)
    axis.axvspan(1.5, 2.5, color="grey", alpha=0.15)
    finish(fig, axis, png, "frequency (MHz)", "input-referred noise (nV/rtHz)")


def plot_model(plt, run, png):
    fig, axis = new_figure(plt)
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        transistors = rawfile.read(folder / "transistors.raw")
        model = rawfile.read(folder / "model" / "model_positive.raw")
        colour = COLOURS[corner]
        for data, style, label in ((transistors, "-", corner), (model, "--", None)):
            freq = data.vector("frequency").real / 1e6
            v_i, v_q = differential(data)
            axis.plot(freq, 20 * np.log10(np.abs(v_i + 1j * v_q) / 2), color=colour,
                      linestyle=style, label=label)
    axis.set_xlim(0, 6)
    axis.set_ylim(0, 40)
    finish(fig, axis, png, "frequency (MHz)", "|H+| (dB)",
           "transistors (solid), Verilog-A model (dashed), each after its own trim")


CURVES = [
    ("datasheet_response.png", plot_response),
    ("datasheet_irr.png", plot_irr),
    ("datasheet_startup.png", plot_startup),
    ("datasheet_noise.png", plot_noise),
    ("datasheet_model.png", plot_model),
]


# ============================================================================
# Entry
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "lowifpole"))
    parser.add_argument("--name", help="how the datasheet names the run")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--png", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = pathlib.Path(args.run)
    try:
        report = run / "report.json"
        if not report.is_file():
            raise RunError(f"no sign-off report in {run}")
        name = args.name or "sign-off run of " + datetime.date.fromtimestamp(
            report.stat().st_mtime).isoformat()

        doc = pathlib.Path(args.doc)
        text = doc.read_text()
        text = replace_block(text, "run", [f"Figures and curves: {name}."])
        text = replace_block(text, "characteristics", characteristics_table(run))
        text = replace_block(text, "mismatch", mismatch_table(run))
        text = replace_block(text, "yield", yield_table(run))
        text = replace_block(text, "codes", codes_table(run))
        text = replace_block(text, "flow", flow_table(run))
        text = replace_block(text, "model", model_table(run))
        text = replace_block(text, "logic", logic_lines(run))
        text = replace_block(text, "calibration", calibration_table(run))
        text = replace_block(text, "pd outputs", pd_outputs_table(run))
        text = replace_block(text, "wide", characteristics_table(run, WIDE))

        for file_name, plot in CURVES:
            plot(plt, run, pathlib.Path(args.png) / file_name)
            plt.close("all")
        doc.write_text(text)
    except (RunError, rawfile.RawError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
