# ----------------------------------------------------------------------------
# model.py : fitted curves, parameter files and the compiled model
# ----------------------------------------------------------------------------

import dataclasses
import pathlib
import shutil
import subprocess

import numpy as np

from lowifpole import rawfile, runner

MODEL_DIR = runner.ROOT / "model"
SOURCES = ["lowifpole_pole.va", "lowifpole_bias.va", "lowifpole_buffer.va",
           "lowifpole_inject.va", "lowifpole_detector.va"]
NETLIST = MODEL_DIR / "lowifpole_model.sp"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# model cards of the four instances, and their Verilog-A modules
CARDS = {
    "bias": ("lowifpole_bias_model", "lowifpole_bias_va"),
    "pole1": ("lowifpole_pole1_model", "lowifpole_pole_va"),
    "pole2": ("lowifpole_pole2_model", "lowifpole_pole_va"),
    "buffer": ("lowifpole_buffer_model", "lowifpole_buffer_va"),
}
NODES = ["ip", "in", "qp", "qn"]
MISMATCH_GROUPS = ["in", "re", "neg", "im", "c"]
# threshold offsets (V), drawn after the relative groups so that those keep
# their earlier draws
OFFSET_GROUPS = ["vt_in", "vt_re", "vt_neg", "vt_im"]


class ModelError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def drain_factor(v, vt):
    """1 - exp(-v/vt), on its tangent below -4 vt, as in the Verilog-A."""
    v = np.asarray(v, dtype=float)
    vc = np.maximum(v, -4 * vt)
    return 1 - np.exp(-vc / vt) + np.exp(-vc / vt) / vt * (v - vc)


# ============================================================================
# Fitted current
# ============================================================================

@dataclasses.dataclass
class Curve:
    """I = exp(P(x) + y (a0 + a1 x + a2 x^2) + y^2 (b0 + b1 x)), with
    x = (control - centre)/scale and y = second - reference; outside |x| <= 1
    and |y| <= ymax the exponent follows its tangent."""
    centre: float
    scale: float
    c: list
    a: list = dataclasses.field(default_factory=lambda: [0.0, 0.0, 0.0])
    b: list = dataclasses.field(default_factory=lambda: [0.0, 0.0])
    reference: float = 0.0
    ymax: float = 1.0

    def exponent(self, control, second=0.0):
        x = (np.asarray(control, dtype=float) - self.centre) / self.scale
        y = np.asarray(second, dtype=float) - self.reference
        xc = np.clip(x, -1.0, 1.0)
        yc = np.clip(y, -self.ymax, self.ymax)
        c, a, b = self.c, self.a, self.b
        p = sum(c[k] * xc ** k for k in range(7))
        dp_dx = sum(k * c[k] * xc ** (k - 1) for k in range(1, 7))
        q = yc * (a[0] + a[1] * xc + a[2] * xc * xc) + yc * yc * (b[0] + b[1] * xc)
        dq_dx = yc * (a[1] + 2 * a[2] * xc) + yc * yc * b[1]
        dq_dy = a[0] + a[1] * xc + a[2] * xc * xc + 2 * yc * (b[0] + b[1] * xc)
        return p + q + (dp_dx + dq_dx) * (x - xc) + dq_dy * (y - yc)

    def current(self, control, second=0.0):
        return np.exp(self.exponent(control, second))

    def parameters(self, prefix, two_d=True, window=True):
        values = {f"{prefix}_c{k}": self.c[k] for k in range(7)}
        if window:
            values[f"{prefix}_centre"] = self.centre
            values[f"{prefix}_scale"] = self.scale
        if two_d:
            values.update({f"{prefix}_a{k}": self.a[k] for k in range(3)})
            values.update({f"{prefix}_b{k}": self.b[k] for k in range(2)})
            if window:
                values[f"{prefix}_reference"] = self.reference
                values[f"{prefix}_ymax"] = self.ymax
        return values


class FitError(ModelError):
    pass


def fit_curve(control, second, current, centre, scale, reference=0.0, ymax=1.0,
              two_d=True, factor=None, tolerance=0.005, name="curve", keep=None):
    """Least-squares fit of log(current/factor) over |x| <= 1, |y| <= ymax.

    factor is the drain factor at each point (1 where not given), and keep
    leaves points out of the fit where it is false. Points
    near y = 0 weigh more, because the circuit works there. The fit fails
    when it misses a point with |x| <= 0.75 and |y| <= ymax/2 by more than
    tolerance, or any point of the window by more than four times that.
    """
    control = np.asarray(control, dtype=float)
    current = np.asarray(current, dtype=float)
    second = np.zeros_like(control) if second is None else np.asarray(second, dtype=float)
    factor = np.ones_like(control) if factor is None else np.asarray(factor, dtype=float)
    if not (control.shape == second.shape == current.shape == factor.shape):
        raise FitError(f"{name}: curve data of unequal length")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise FitError(f"{name}: curve data hold a current that is not positive")
    x = (control - centre) / scale
    y = second - reference
    inside = (np.abs(x) <= 1 + 1e-9) & (np.abs(y) <= ymax + 1e-9)
    if keep is not None:
        inside &= np.asarray(keep, dtype=bool)
    if np.count_nonzero(inside) < (20 if two_d else 10):
        raise FitError(f"{name}: only {np.count_nonzero(inside)} points inside the fit window")
    x, y = x[inside], y[inside]
    target = np.log(current[inside] / factor[inside])
    columns = [x ** k for k in range(7)]
    if two_d:
        columns += [y, x * y, x * x * y, y * y, x * y * y]
    matrix = np.column_stack(columns)
    weight = np.exp(-(y / 0.06) ** 2) + 0.2 if two_d else np.ones_like(x)
    solution, *_ = np.linalg.lstsq(matrix * weight[:, None], target * weight, rcond=None)
    curve = Curve(centre, scale, list(solution[:7]), reference=reference, ymax=ymax)
    if two_d:
        curve.a = list(solution[7:10])
        curve.b = list(solution[10:12])
    miss = np.abs(np.exp(matrix @ solution - target) - 1)
    core = (np.abs(y) <= ymax / 2) & (np.abs(x) <= 0.75)
    error = max(np.max(miss[core]), np.max(miss) / 4)
    if not error <= tolerance:
        raise FitError(f"{name}: fit misses the data by {100 * np.max(miss[core]):.2f} % "
                       f"in the core and {100 * np.max(miss):.2f} % in the window "
                       f"(limits {100 * tolerance:.1f} % and {400 * tolerance:.1f} %)")
    return curve, error


# ============================================================================
# Parameter file
# ============================================================================

def parameter_text(parameters, title, command):
    """SPICE model cards of the four instances."""
    lines = [f"* {title}",
             f"* Generated by `{command}`; do not edit.",
             ""]
    for block, (card, module) in CARDS.items():
        if block not in parameters:
            raise ModelError(f"no parameters for {block}")
        lines.append(f".model {card} {module}")
        values = parameters[block]
        width = max(len(name) for name in values)
        for name in sorted(values):
            lines.append(f"+ {name:<{width}} = {values[name]:.10g}")
        lines.append("")
    return "\n".join(lines)


def read_parameters(path):
    """Model cards back into {block: {name: value}}; a garbled file fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    cards = {card: block for block, (card, _) in CARDS.items()}
    parameters = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".model":
            if len(words) != 3 or words[1] not in cards:
                raise ModelError(f"{path}:{number}: unknown model card: {line}")
            current = parameters.setdefault(cards[words[1]], {})
        elif words[0] == "+" and current is not None and len(words) == 4 and words[2] == "=":
            try:
                current[words[1]] = float(words[3])
            except ValueError as err:
                raise ModelError(f"{path}:{number}: not a number: {line}") from err
        else:
            raise ModelError(f"{path}:{number}: garbled line: {line}")
    missing = [block for block in CARDS if block not in parameters]
    if missing:
        raise ModelError(f"{path}: no card for {', '.join(missing)}")
    return parameters


NODE_CAPACITANCES = ["c_node", "c_node_slope", "c_fix", "c_switched"]


def scale_node_capacitance(parameters, scale):
    """Cards with every pole node's own capacitance scaled, the split
    branches included, which moves f0 by about 1/scale in both modes."""
    scaled = {block: dict(values) for block, values in parameters.items()}
    for pole in ("pole1", "pole2"):
        for name in NODE_CAPACITANCES:
            if name not in scaled[pole]:
                raise ModelError(f"no {name} in the {pole} card")
            scaled[pole][name] *= scale
    return scaled


# ============================================================================
# Compiled model and its netlist
# ============================================================================

def compile_model(folder):
    """OpenVAF each Verilog-A source into folder; returns the .osdi paths."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise ModelError("openvaf is not on PATH")
    outputs = []
    for source in SOURCES:
        output = folder / source.replace(".va", ".osdi")
        proc = subprocess.run([openvaf, str(MODEL_DIR / source), "-o", str(output)],
                              capture_output=True, text=True, timeout=300)
        if proc.returncode != 0 or not output.is_file():
            raise ModelError(f"openvaf failed on {source}:\n{proc.stdout}{proc.stderr}")
        outputs.append(output)
    return outputs


def netlist_text(mismatch=None):
    """The model's subcircuit, with a mismatch draw on the pole instances."""
    text = NETLIST.read_text()
    if not mismatch:
        return text
    lines = []
    block = None
    for line in text.splitlines() + [""]:
        words = line.split()
        continued = bool(words) and words[0] == "+"
        if block and not continued:
            extra = " ".join(f"{name}={value:.6g}" for name, value in mismatch[block].items())
            lines.append(f"+ {extra}")
            block = None
        if words and words[0] in ("npole1", "npole2") and words[0][1:] in mismatch:
            block = words[0][1:]
        lines.append(line)
    return "\n".join(lines)


# ============================================================================
# Mismatch draws
# ============================================================================

SIGMAS = MODEL_DIR / "lowifpole_mismatch_tt.txt"


def sigma_text(sigmas, corner, command):
    lines = [f"# lowifpole model mismatch, relative sigma of one node, corner {corner}",
             f"# Generated by `{command}`; do not edit."]
    for pole, groups in sigmas.items():
        for group, value in groups.items():
            lines.append(f"{pole}_{group} = {value:.6g}")
    return "\n".join(lines) + "\n"


def read_sigmas(path=SIGMAS):
    """Sigmas written by sigma_text; a missing or garbled entry fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no mismatch file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 3 or words[1] != "=":
                raise ValueError
            values[words[0]] = float(words[2])
        except ValueError as err:
            raise ModelError(f"{path}:{number}: garbled line: {line}") from err
    sigmas = {}
    for pole in ("pole1", "pole2"):
        sigmas[pole] = {}
        for group in MISMATCH_GROUPS + OFFSET_GROUPS:
            key = f"{pole}_{group}"
            if key not in values or not 0 <= values[key] < 0.5:
                raise ModelError(f"{path}: no sensible sigma for {key}")
            sigmas[pole][group] = values[key]
    return sigmas


def draw_mismatch(sigmas, seed):
    """Relative errors and threshold offsets of every node of both poles,
    drawn from a seeded generator; sigmas maps pole and group to one sigma."""
    generator = np.random.default_rng(seed)
    draw = {"pole1": {}, "pole2": {}}
    for groups in (MISMATCH_GROUPS, OFFSET_GROUPS):
        for pole in ("pole1", "pole2"):
            for group in groups:
                sigma = sigmas[pole][group]
                for node in NODES:
                    draw[pole][f"mismatch_{group}_{node}"] = float(generator.normal(0.0, sigma))
    return draw


# ============================================================================
# Wide mode
# ============================================================================

def wide_sweep(work, code, tag, model_files=None):
    """f0 and bw in wide mode at a code, transistors or model, from one
    sweep under the positive sequence with `wide` held at the supply."""
    from lowifpole import bench, measure

    vdd = runner.supply()
    probes = "" if model_files else " ".join(bench.OP_PROBES)
    body = bench.fixture(code, vdd, bench.ac_drives("positive"),
                         cell=bench.filter_cell(model_files), wide=f"dc {vdd}")
    body += bench.template("ac.sp").format(points=bench.SWEEP_POINTS, start=bench.SWEEP_START,
                                           stop=bench.SWEEP_STOP, raw=f"{tag}.raw",
                                           op_raw=f"{tag}_op.raw", probes=probes)
    data, log = bench.run_filter(work, tag, body, model_files, with_log=True)
    if "Transient op started" in log:
        raise runner.SimulationError(f"{tag}: operating point from the transient fallback")
    if not model_files:
        outside = bench.operating_point_outside(rawfile.read(work / f"{tag}_op.raw"), vdd)
        if outside:
            raise runner.SimulationError(f"{tag}: bad operating point ({', '.join(outside)})")
    freq = data.vector("frequency").real
    h_pos = measure.check_positive(freq, *bench.differential(data))
    return measure.passband(freq, h_pos)


def wide_figures(work, folder, files, transistor_code, model_code):
    """Model f0 and bw in wide mode at the model's narrow trim code, beside
    the transistors' wide f0 at theirs."""
    f0_transistors, bw_transistors = wide_sweep(work, transistor_code, "wide_transistors")
    f0_model, bw_model = wide_sweep(folder, model_code, "wide_model", files)
    return {
        "wide_f0_mhz": f0_model / 1e6,
        "wide_bw_mhz": bw_model / 1e6,
        "wide_f0_transistors_mhz": f0_transistors / 1e6,
        "wide_bw_transistors_mhz": bw_transistors / 1e6,
        "wide_f0_error_pct": 100 * abs(f0_model - f0_transistors) / f0_transistors,
    }


# ============================================================================
# Agreement at forced codes
# ============================================================================

AGREEMENT_CODES = (0, 16, 31)


def agreement(work, codes=AGREEMENT_CODES):
    """Model against transistors at each forced code: the largest gap of
    |H+| and of |H-| over the sweep (dB, H- read at negative frequencies
    under the negative sequence) and the gap of the gain at 2 MHz."""
    from lowifpole import bench, measure

    folder, files = bench.prepare_model(work)
    figures = {}
    for code in codes:
        responses = {}
        for name, place, model_files in (("transistors", work, None), ("model", folder, files)):
            freq, positive = bench.ac_sweep(place, code, "positive", f"agree_{code}_positive",
                                            model_files)
            _, negative = bench.ac_sweep(place, code, "negative", f"agree_{code}_negative",
                                         model_files)
            h_pos = measure.check_positive(freq, *positive)
            h_neg = measure.sequences(freq, *negative)[1]
            responses[name] = (freq, h_pos, h_neg)
        freq = responses["model"][0]
        gaps = {}
        for index, label in ((1, "pos"), (2, "neg")):
            model_db = 20 * np.log10(np.abs(responses["model"][index]))
            transistor_db = 20 * np.log10(np.abs(responses["transistors"][index]))
            gaps[label] = model_db - transistor_db
        worst_pos = int(np.argmax(np.abs(gaps["pos"])))
        worst_neg = int(np.argmax(np.abs(gaps["neg"])))
        figures[f"code{code}_h_pos_gap_db"] = float(gaps["pos"][worst_pos])
        figures[f"code{code}_h_pos_gap_mhz"] = float(freq[worst_pos] / 1e6)
        figures[f"code{code}_h_neg_gap_db"] = float(gaps["neg"][worst_neg])
        figures[f"code{code}_h_neg_gap_mhz"] = float(-freq[worst_neg] / 1e6)
        figures[f"code{code}_gain_gap_db"] = float(
            measure.gain_db(freq, responses["model"][1], bench.CENTRE_HZ)
            - measure.gain_db(freq, responses["transistors"][1], bench.CENTRE_HZ))
    return figures


def main(argv=None):
    import argparse
    import sys

    from lowifpole import characterise, measure

    parser = argparse.ArgumentParser(
        description="python3 -m lowifpole.model agreement --corner C [--codes 0 16 31]")
    parser.add_argument("task", choices=["agreement"])
    parser.add_argument("--corner", required=True, help="a corner of the locked limits")
    parser.add_argument("--codes", type=int, nargs="+", default=list(AGREEMENT_CODES))
    args = parser.parse_args(argv)
    try:
        work = runner.work_dir(f"agreement_{args.corner}")
        with runner.corner_environment(args.corner, runner.corner_header(args.corner), work):
            figures = agreement(work, args.codes)
    except (runner.SimulationError, rawfile.RawError, measure.MeasureError,
            characterise.CharacterisationError, ModelError, ValueError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    runner.print_figures(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
