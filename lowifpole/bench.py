# ----------------------------------------------------------------------------
# bench.py : command benches of the whole filter
# ----------------------------------------------------------------------------
"""python3 -m lowifpole.bench ac|ac_reset|wide|mode|cmloop|tran|noise|pd|model|im3|in_band|spread
[--code N] [--wide]

Prints figures as "name = number". Exits non-zero on any failure."""

import argparse
import dataclasses
import re
import sys

import numpy as np

from lowifpole import characterise, logic, measure, model, netlist, rawfile, runner, trim

BENCHES = runner.ROOT / "benches"

# Sweep, 5 kHz steps out to the datasheet's 10 MHz
SWEEP_START = 0.05e6
SWEEP_STOP = 10.0e6
SWEEP_STEP = 5e3
SWEEP_POINTS = 1991
CENTRE_HZ = 2.0e6
ADJACENT_HZ = 5.0e6
PHASE_LOW_HZ = 1.0e6
PHASE_HIGH_HZ = 3.0e6

# Input common mode from the mixer
INPUT_CM = 0.6

# Transient plan, seconds
RAMP = 10e-6
IDLE_END = 100e-6
FINAL_WINDOW = (92e-6, 100e-6)
TONE_LENGTH = 20e-6
TONE_SKIP = 5e-6
TONE_AMPLITUDE = 1e-3
SETTLE_TOLERANCE = 5e-3

# Power-down plan, seconds. The current is read over the microsecond that
# ends 50 us after pd rises, and the tone runs throughout.
PD_RISE = 2e-6
PD_HIGH = 52e-6
PD_READ = 50e-6
PD_READ_WINDOW = 1e-6
WAKE_RECORD = 70e-6
WAKE_FINAL = 10e-6
WAKE_TOLERANCE = 0.05

# Mode change plan, seconds. Both centres' tones run throughout, and each
# edge is followed by 40 us, so that a change as slow as 30 us still reads.
MODE_RISE = 10e-6
MODE_HOLD = 40e-6
MODE_FINAL = 10e-6

NOISE_LOW_HZ = 1.5e6
NOISE_HIGH_HZ = 2.5e6
NOISE_START = 0.5e6
NOISE_STOP = 6.0e6
NOISE_POINTS = 1101


# ============================================================================
# Modes
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Mode:
    """Frequencies that a bench reads in one mode, and the level of the
    wide pin. Wide mode doubles every frequency of the plan."""
    name: str
    wide: bool
    centre_hz: float
    adjacent_hz: float
    rejection: str
    phase_low_hz: float
    phase_high_hz: float
    sweep_stop: float
    noise_low_hz: float
    noise_high_hz: float
    noise_start: float
    noise_stop: float

    @property
    def sweep_points(self):
        return round((self.sweep_stop - SWEEP_START) / SWEEP_STEP) + 1

    def wide_level(self, vdd):
        return f"dc {vdd if self.wide else 0}"

    def wide_ramp(self, vdd):
        """The wide pin during a supply ramp, a register output on vdd."""
        return f"pwl(0 0 {RAMP} {vdd})" if self.wide else "dc 0"


NARROW = Mode("narrow", False, CENTRE_HZ, ADJACENT_HZ, "rej5_db", PHASE_LOW_HZ,
              PHASE_HIGH_HZ, SWEEP_STOP, NOISE_LOW_HZ, NOISE_HIGH_HZ, NOISE_START,
              NOISE_STOP)

# The sweep runs past 10 MHz, so that the rejection point is not its last
WIDE = Mode("wide", True, 4.0e6, 10.0e6, "rej10_db", 2.0e6, 6.0e6, 12.0e6, 3.0e6, 5.0e6,
            1.0e6, 12.0e6)


def template(name):
    return (BENCHES / name).read_text()


def deck_text(body, model_files=None):
    """Deck around the transistors, or around the model when model_files
    names its parameter file and netlist."""
    lines = ["* lowifpole bench"] + runner.header_lines()
    if model_files:
        lines += [f".include {path}" for path in model_files]
    else:
        lines += runner.netlist_lines()
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def trim_sources(code, vdd):
    return {f"t{k}": f"dc {vdd * bit}" for k, bit in zip((4, 3, 2, 1, 0), trim.bits(code))}


def ac_drives(sequence):
    """Sources of both channels, 1 V differential each; Q lags I by 90
    degrees for the positive sequence."""
    q_phase = -90 if sequence == "positive" else 90
    return {
        "drive_ip": f"dc {INPUT_CM} ac 0.5 0",
        "drive_in": f"dc {INPUT_CM} ac 0.5 180",
        "drive_qp": f"dc {INPUT_CM} ac 0.5 {q_phase}",
        "drive_qn": f"dc {INPUT_CM} ac 0.5 {q_phase + 180}",
    }


# calibration pins idle: squares at rest, integrator in reset, comparator low
CALIBRATION_IDLE_HIGH = ("sq_ib", "sq_qb", "rst")
CALIBRATION_IDLE_LOW = ("cal_en", "sq_i", "sq_q", "clk_cmp")


def calibration_idle(supply):
    """Idle levels of the calibration pins; the high ones follow the supply
    source, ramp included, as outputs of a register on vdd do."""
    levels = {name: "dc 0" for name in CALIBRATION_IDLE_LOW}
    levels.update({name: supply for name in CALIBRATION_IDLE_HIGH})
    return levels


def fixture(code, vdd, drives, supply=None, pins=None, cell="lowifpole", pd="dc 0",
            calibration=None, wide="dc 0"):
    supply = supply or f"dc {vdd}"
    values = {"supply": supply, "cell": cell, "pd": pd, "wide": wide}
    values.update(calibration_idle(supply))
    values.update(calibration or {})
    values.update(pins or trim_sources(code, vdd))
    values.update(drives)
    return template("fixture.sp").format(**values)


def differential(data):
    v_i = data.vector("v(outip)") - data.vector("v(outin)")
    v_q = data.vector("v(outqp)") - data.vector("v(outqn)")
    return v_i, v_q


# ============================================================================
# AC sweeps
# ============================================================================

def check_model_operating_point(log, deck):
    """The model's exponential curves start from zero volts and need gmin
    stepping, which converges; an operating point from the transient
    fallback would be unchecked, so it fails."""
    if "Transient op started" in log:
        raise runner.SimulationError(f"{deck.name}: operating point from the transient fallback")


def run_filter(work, tag, body, model_files, with_log=False):
    """Write and run one deck of the filter, transistors or model, whose
    body writes TAG.raw; returns its raw data, and the log if asked."""
    raw = work / f"{tag}.raw"
    deck = work / f"{tag}.sp"
    deck.write_text(deck_text(body, model_files))
    log = runner.run_ngspice(deck, raw, work)
    if model_files:
        check_model_operating_point(log, deck)
    if with_log:
        return rawfile.read(raw), log
    return rawfile.read(raw)


def filter_cell(model_files):
    return "lowifpole_model" if model_files else "lowifpole"


# bias, gate and node levels of the transistors, checked after every op
OP_PROBES = ["v(xdut.vbp)", "v(xdut.vbn_buf)"] + [
    f"v(xdut.p{pole}{pin})" for pole in (1, 2) for pin in ("ip", "in", "qp", "qn")] + [
    f"v(xdut.x{block}.g{pin})" for block in ("pole1", "pole2", "buffer")
    for pin in ("ip", "in", "qp", "qn")]
OP_MARGIN = 0.1
STARTUP_STOP = 60e-6


def operating_point_outside(data, vdd):
    """Probes whose operating point lies outside the rails."""
    return [name for name in OP_PROBES
            if not -OP_MARGIN <= data.vector(name)[0].real <= vdd + OP_MARGIN]


def startup_nodeset(work, code, tag, mode=NARROW):
    """Node voltages at the end of a supply ramp, as a nodeset."""
    vdd = runner.supply()
    pins = {f"t{k}": f"pwl(0 0 {RAMP} {vdd * bit})"
            for k, bit in zip((4, 3, 2, 1, 0), trim.bits(code))}
    body = fixture(code, vdd, {name: f"dc {INPUT_CM}" for name in ac_drives("positive")},
                   supply=f"pwl(0 0 {RAMP} {vdd})", pins=pins, wide=mode.wide_ramp(vdd))
    state = work / f"{tag}_startup.txt"
    body += template("startup.sp").format(step="10n", stop=STARTUP_STOP, max_step="50n",
                                          raw=f"{tag}_startup.raw", state=state.name)
    run_filter(work, f"{tag}_startup", body, None)
    return nodeset_lines(state)


def ac_sweep(work, code, sequence, tag, model_files=None, extra="", mode=NARROW):
    """Sweep in one mode under one drive sequence, with extra netlist lines
    such as a nodeset.

    From its zero start the operating point can settle where an r3_cmc
    resistor saturates at thousands of volts, which ngspice reports as
    converged. A point from ngspice's transient fallback is not settled
    either (pole 1's gates lagged and f0 read 1.6 % high). Either is run
    again from the end of a supply ramp, and fails if it stays so."""
    vdd = runner.supply()
    probes = "" if model_files else " ".join(OP_PROBES)

    def sweep(lines, name):
        body = fixture(code, vdd, ac_drives(sequence), cell=filter_cell(model_files),
                       wide=mode.wide_level(vdd)) + lines
        body += template("ac.sp").format(points=mode.sweep_points, start=SWEEP_START,
                                         stop=mode.sweep_stop, raw=f"{name}.raw",
                                         op_raw=f"{name}_op.raw", probes=probes)
        data, log = run_filter(work, name, body, model_files, with_log=True)
        outside = [] if model_files else operating_point_outside(
            rawfile.read(work / f"{name}_op.raw"), vdd)
        if "Transient op started" in log:
            outside.append("the transient fallback")
        return data, outside

    data, outside = sweep(extra, tag)
    if outside:
        print(f"note: {tag} bad operating point ({', '.join(outside)}); "
              "run again from the end of a supply ramp", file=sys.stderr)
        data, outside = sweep(extra + startup_nodeset(work, code, tag, mode),
                              f"{tag}_seeded")
        if outside:
            raise runner.SimulationError(
                f"{tag}: bad operating point ({', '.join(outside)})")
    freq = data.vector("frequency").real
    return freq, differential(data)


def response_figures(work, code, tag, model_files=None, extra="", mode=NARROW):
    freq, positive = ac_sweep(work, code, "positive", f"{tag}_positive", model_files, extra,
                              mode)
    _, negative = ac_sweep(work, code, "negative", f"{tag}_negative", model_files, extra,
                           mode)
    h_pos = measure.check_positive(freq, *positive)
    f0, bw = measure.passband(freq, h_pos)
    return {
        "f0_mhz": f0 / 1e6,
        "bw_mhz": bw / 1e6,
        "irr_db": measure.image_rejection_db(freq, positive, negative, mode.centre_hz),
        mode.rejection: measure.rejection_db(freq, h_pos, mode.centre_hz, mode.adjacent_hz),
        "gain_db": measure.gain_db(freq, h_pos, mode.centre_hz),
        "phase_fall_deg": measure.phase_fall_deg(freq, h_pos, mode.phase_low_hz,
                                                 mode.phase_high_hz),
    }, (freq, positive, negative)


def centre_of(work, code, tag, model_files=None, mode=NARROW):
    """f0 and bw from one positive-sequence sweep."""
    freq, positive = ac_sweep(work, code, "positive", tag, model_files, mode=mode)
    return measure.passband(freq, measure.check_positive(freq, *positive))


def trimmed_code(work, model_files=None, mode=NARROW):
    """Code that a trim in this mode picks, and f0 at the reset code. The
    trim's law holds in either mode, so f0 is scaled onto its 2 MHz."""
    tag = "trim" if mode is NARROW else f"trim_{mode.name}"
    f0, _ = centre_of(work, trim.RESET_CODE, tag, model_files, mode)
    return trim.pick_code(f0 * trim.TARGET_HZ / mode.centre_hz), f0


def code_to_use(work, args):
    """The trim's code, unless --code forces one."""
    if args.code is None:
        return trimmed_code(work)[0]
    return args.code


def trimmed_response(work, args, tag, mode=NARROW):
    """Figures at the narrow trim's code, or at the code that --code forces,
    with the sweep in the given mode; the curves go to --csv if asked."""
    if args.code is None:
        code, f0_reset = trimmed_code(work)
        figures = {"code": code, "f0_reset_mhz": f0_reset / 1e6}
    else:
        code = args.code
        figures = {"code": code}
    result, curves = response_figures(work, code, tag, mode=mode)
    figures.update(result)
    if args.csv:
        save_curves(args.csv, *curves)
    return code, result, figures


def bench_ac(work, args):
    return trimmed_response(work, args, "ac")[2]


def bench_ac_reset(work, args):
    result, curves = response_figures(work, trim.RESET_CODE, "ac_reset")
    if args.csv:
        save_curves(args.csv, *curves)
    return dict(code=trim.RESET_CODE, **result)


def bench_wide(work, args):
    """Wide mode at the narrow trim's code, and at the code that a trim in
    wide mode would pick."""
    code, result, figures = trimmed_response(work, args, "wide", WIDE)

    own, f0_wide_reset = trimmed_code(work, mode=WIDE)
    if own == code:
        f0_own, bw_own = result["f0_mhz"] * 1e6, result["bw_mhz"] * 1e6
    else:
        f0_own, bw_own = centre_of(work, own, "wide_own", mode=WIDE)
    figures.update({"code_own": own, "f0_reset_own_mhz": f0_wide_reset / 1e6,
                    "f0_own_mhz": f0_own / 1e6, "bw_own_mhz": bw_own / 1e6})
    return figures


def save_curves(path, freq, positive, negative):
    h_pos = (positive[0] + 1j * positive[1]) / 2
    h_neg = (negative[0] - 1j * negative[1]) / 2
    table = np.column_stack([freq, np.abs(h_pos), np.abs(h_neg)])
    np.savetxt(path, table, delimiter=",", header="freq_hz,h_positive,h_negative",
               comments="")


# ============================================================================
# Common-mode loop
# ============================================================================

def bench_cmloop(work, args):
    vdd = runner.supply()
    mode = mode_of(args)
    steps = []
    for code in range(trim.CODES):
        for k, bit in zip((4, 3, 2, 1, 0), trim.bits(code)):
            steps.append(f"alter vt{k} dc = {vdd * bit}")
        steps.append("op")
        steps.append(f"write op_{code}.raw v(p1ip) v(p1in) v(p1qp) v(p1qn) "
                     "v(p2ip) v(p2in) v(p2qp) v(p2qn)")
        for pole, other in ((1, 2), (2, 1)):
            steps += [f"alter vx{pole}p ac = 1", f"alter vx{pole}n ac = 1",
                      f"alter vx{other}p ac = 0", f"alter vx{other}n ac = 0",
                      "ac lin 1 10 10",
                      f"write loop{pole}_{code}.raw v(x{pole}ip) v(x{pole}in) "
                      f"v(p{pole}qp) v(p{pole}qn)"]
    body = template("cmloop.sp").format(vdd=vdd, vcm=INPUT_CM, wide=mode.wide_level(vdd),
                                        steps="\n".join(steps))
    deck = work / "cmloop.sp"
    deck.write_text(deck_text(body))
    last = work / f"loop2_{trim.CODES - 1}.raw"
    log = runner.run_ngspice(deck, last, work)

    # When gmin and source stepping both fail, ngspice takes the end of a short
    # transient as the operating point and reports no error, so fail here.
    fallbacks = log.count("Transient op started")
    if fallbacks:
        raise runner.SimulationError(
            f"{fallbacks} operating points came from the transient fallback")

    readings = {1: {}, 2: {}}
    for code in range(trim.CODES):
        point = rawfile.read(work / f"op_{code}.raw")
        for pole in (1, 2):
            for channel in ("i", "q"):
                plus = point.vector(f"v(p{pole}{channel}p)")[0].real
                minus = point.vector(f"v(p{pole}{channel}n)")[0].real
                if abs(plus - minus) > 0.01:
                    raise measure.MeasureError(
                        f"pole {pole} {channel} latched at code {code}: "
                        f"{plus:.3f} V against {minus:.3f} V")
            data = rawfile.read(work / f"loop{pole}_{code}.raw")
            v_x = (data.vector(f"v(x{pole}ip)")[0] + data.vector(f"v(x{pole}in)")[0]) / 2
            v_y = (data.vector(f"v(p{pole}qp)")[0] + data.vector(f"v(p{pole}qn)")[0]) / 2
            readings[pole][code] = measure.loop_gain(v_x, v_y)
    figures = {}
    for pole in (1, 2):
        code, value = measure.worst(readings[pole])
        figures[f"gain_pole{pole}"] = value
        figures[f"worst_code_pole{pole}"] = code
    return figures


# ============================================================================
# Transient
# ============================================================================

def tone_sources(vdd, start):
    """Positive-sequence tone from start, negative-sequence tone after it.
    Each tone is stopped by an equal tone of opposite sign a whole number of
    cycles later, and Q starts at its cosine peak, so no edge reaches the
    filter."""
    half = TONE_AMPLITUDE / 2
    second = start + TONE_LENGTH
    end = second + TONE_LENGTH
    freq = CENTRE_HZ

    def sine(amplitude, delay, phase):
        return f"sin(0 {amplitude} {freq} {delay} 0 {phase})"

    drives = {}
    for pin, sign in (("ip", 1), ("in", -1)):
        drives[f"drive_{pin}"] = (f"dc {INPUT_CM}", [
            sine(sign * half, start, 0), sine(-sign * half, end, 0)])
    for pin, sign in (("qp", 1), ("qn", -1)):
        drives[f"drive_{pin}"] = (f"dc {INPUT_CM}", [
            sine(sign * half, start, -90), sine(-sign * half, second, -90),
            sine(sign * half, second, 90), sine(-sign * half, end, 90)])
    return drives, (start + TONE_SKIP, second), (second + TONE_SKIP, end)


def bench_tran(work, args):
    vdd = runner.supply()
    code = code_to_use(work, args)
    drives, wanted, image = tone_sources(vdd, IDLE_END)

    # trim pins follow the supply ramp, as a register powered from vdd
    pins = {f"t{k}": f"pwl(0 0 {RAMP} {vdd * bit})"
            for k, bit in zip((4, 3, 2, 1, 0), trim.bits(code))}
    body = fixture(code, vdd, {name: dc for name, (dc, _) in drives.items()},
                   supply=f"pwl(0 0 {RAMP} {vdd})", pins=pins)
    body = chain_tones(body, drives)
    stop = image[1]
    raw = work / "tran.raw"
    body += template("tran.sp").format(step="10n", stop=stop, max_step="20n",
                                       raw=raw.name)
    deck = work / "tran.sp"
    deck.write_text(deck_text(body))
    runner.run_ngspice(deck, raw, work)
    data = rawfile.read(raw)

    time = data.vector("time").real
    supply = data.vector("v(vdd)").real
    reached = time[np.nonzero(supply >= 0.99 * vdd)[0][0]]
    nets = ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)"] + [
        f"v(xdut.p{pole}{pin})" for pole in (1, 2) for pin in ("ip", "in", "qp", "qn")]
    waves = [data.vector(net).real for net in nets]
    settle = measure.settle_time(time, waves, reached, FINAL_WINDOW, SETTLE_TOLERANCE)

    idle = (time >= FINAL_WINDOW[0]) & (time <= FINAL_WINDOW[1])
    current = -data.vector("i(vsupply)").real
    power = np.trapezoid(current[idle] * supply[idle], time[idle]) / (
        time[idle][-1] - time[idle][0])

    v_i = data.vector("v(outip)").real - data.vector("v(outin)").real
    v_q = data.vector("v(outqp)").real - data.vector("v(outqn)").real
    irr = measure.tran_image_rejection_db(time, [v_i, v_q], CENTRE_HZ, wanted, image)
    return {"code": code, "settle_us": settle * 1e6, "power_uw": power * 1e6,
            "irr_db": irr}


def chain_tones(body, drives):
    """Put the tone sources in series between each pin's source and its
    5 kOhm resistor."""
    for name, (_, tones) in drives.items():
        pin = name.split("_")[1]
        node = f"source{pin}"
        pattern = re.compile(rf"^rs{pin}\s+{node}\s+in{pin}\s+5k$", re.M)
        if len(pattern.findall(body)) != 1:
            raise RuntimeError(f"fixture has no single source resistor of {pin}")
        previous = node
        extra = []
        for index, wave in enumerate(tones):
            inner = f"{node}_tone{index}"
            extra.append(f"vtone{pin}{index} {inner} {previous} {wave}")
            previous = inner
        extra.append(f"rs{pin}     {previous} in{pin}   5k")
        body = pattern.sub("\n".join(extra), body)
    return body


# ============================================================================
# Power-down
# ============================================================================

def crossing(time, wave, level, rising):
    """Time of the first crossing of level in one direction."""
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = [i for i in index if above[i + 1] == rising]
    if not index:
        raise measure.MeasureError(f"the pin never {'rises' if rising else 'falls'} "
                                   f"through {level:.3g} V")
    i = index[0]
    return float(time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]))


def nodeset_lines(state):
    """The node voltages that wrnodev left, as a nodeset. The tone sources'
    nodes are left out, because the sweep's deck has none."""
    lines = []
    for line in state.read_text().splitlines():
        words = line.split()
        if words[:1] != [".ic"] or "_tone" in line:
            continue
        lines.append(".nodeset " + " ".join(words[1:]))
    if not lines:
        raise runner.SimulationError(f"{state.name} holds no node voltages")
    return "\n".join(lines) + "\n"


def bench_pd(work, args):
    """Supply current with pd high, wake-up of a +2 MHz tone, and the
    response after a pd cycle against the response without one."""
    vdd = runner.supply()
    code = code_to_use(work, args)
    plain, _ = response_figures(work, code, "plain")

    drives = positive_tones([(CENTRE_HZ, TONE_AMPLITUDE)])
    fall = PD_RISE + PD_HIGH
    stop = fall + WAKE_RECORD
    edge = logic.EDGE
    pd = f"pwl(0 0 {PD_RISE} 0 {PD_RISE + edge} {vdd} {fall} {vdd} {fall + edge} 0)"
    body = fixture(code, vdd, {name: dc for name, (dc, _) in drives.items()}, pd=pd)
    body = chain_tones(body, drives)
    state = work / "pd_state.txt"
    body += template("pd.sp").format(step="10n", stop=stop, max_step="20n", raw="pd.raw",
                                     state=state.name)
    data = run_filter(work, "pd", body, None)

    time = data.vector("time").real
    pin = data.vector("v(pd)").real
    rise_at = crossing(time, pin, vdd / 2, rising=True)
    fall_at = crossing(time, pin, vdd / 2, rising=False)
    read = (time >= rise_at + PD_READ - PD_READ_WINDOW) & (time <= rise_at + PD_READ)
    current = -data.vector("i(vsupply)").real
    pd_current = np.trapezoid(current[read], time[read]) / (time[read][-1] - time[read][0])

    v_i, v_q = differential(data)
    times, envelope = measure.tone_envelope(time, v_i.real, v_q.real, CENTRE_HZ,
                                            rise_at, stop)
    final_window = (stop - WAKE_FINAL, stop)
    final = np.mean(envelope[times >= final_window[0]])
    wakeup = measure.settle_time(times, [envelope], fall_at, final_window,
                                 WAKE_TOLERANCE * final)

    cycled, _ = response_figures(work, code, "cycled", extra=nodeset_lines(state))
    return {
        "code": code,
        "pd_current_na": pd_current * 1e9,
        "wakeup_us": wakeup * 1e6,
        "f0_mhz": cycled["f0_mhz"],
        "bw_mhz": cycled["bw_mhz"],
        "irr_db": cycled["irr_db"],
        "f0_plain_mhz": plain["f0_mhz"],
        "bw_plain_mhz": plain["bw_mhz"],
        "irr_plain_db": plain["irr_db"],
        "d_f0_pct": 100 * (cycled["f0_mhz"] / plain["f0_mhz"] - 1),
        "d_bw_pct": 100 * (cycled["bw_mhz"] / plain["bw_mhz"] - 1),
        "d_irr_db": cycled["irr_db"] - plain["irr_db"],
    }


# ============================================================================
# Mode change
# ============================================================================

def bench_mode(work, args):
    """Narrow trim, then wide raised and lowered under +2 and +4 MHz tones.
    Each edge is timed by the envelope of the new mode's centre tone, over
    one 2 MHz period, which holds whole cycles of both tones."""
    vdd = runner.supply()
    code = code_to_use(work, args)
    drives = positive_tones([(NARROW.centre_hz, TONE_AMPLITUDE),
                             (WIDE.centre_hz, TONE_AMPLITUDE)])
    fall = MODE_RISE + MODE_HOLD
    stop = fall + MODE_HOLD
    edge = logic.EDGE
    wide = (f"pwl(0 0 {MODE_RISE} 0 {MODE_RISE + edge} {vdd} {fall} {vdd} "
            f"{fall + edge} 0)")
    body = fixture(code, vdd, {name: dc for name, (dc, _) in drives.items()}, wide=wide)
    body = chain_tones(body, drives)
    body += template("mode.sp").format(step="10n", stop=stop, max_step="10n",
                                       raw="mode.raw")
    data = run_filter(work, "mode", body, None)

    time = data.vector("time").real
    pin = data.vector("v(wide)").real
    rise_at = crossing(time, pin, vdd / 2, rising=True)
    fall_at = crossing(time, pin, vdd / 2, rising=False)
    v_i, v_q = differential(data)
    figures = {"code": code}
    for name, mode, start, end in (("rise", WIDE, rise_at, fall_at),
                                   ("fall", NARROW, fall_at, stop)):
        cycles = round(mode.centre_hz / NARROW.centre_hz)
        times, envelope = measure.tone_envelope(time, v_i.real, v_q.real, mode.centre_hz,
                                                start - MODE_FINAL, end, cycles)
        final_window = (end - MODE_FINAL, end)
        final = np.mean(envelope[times >= final_window[0]])
        before = np.mean(envelope[times <= start])
        figures[f"{name}_us"] = 1e6 * measure.settle_time(
            times, [envelope], start, final_window, WAKE_TOLERANCE * final)
        figures[f"{name}_step_pct"] = 100 * (final / before - 1)
    return figures


# ============================================================================
# Noise
# ============================================================================

def mode_of(args):
    return WIDE if args.wide else NARROW


def bench_noise(work, args):
    """Noise in either mode at the narrow trim's code; the band and the
    sweep follow the mode."""
    vdd = runner.supply()
    mode = mode_of(args)
    code = code_to_use(work, args)
    raw_gain = work / "noise_gain.raw"
    raw_noise = work / "noise.raw"
    body = fixture(code, vdd, ac_drives("positive"), wide=mode.wide_level(vdd))
    body += template("noise.sp").format(
        points=NOISE_POINTS, start=mode.noise_start, stop=mode.noise_stop,
        raw_gain=raw_gain.name, raw_noise=raw_noise.name)
    deck = work / "noise.sp"
    deck.write_text(deck_text(body))
    runner.run_ngspice(deck, raw_noise, work)
    gain = rawfile.read(raw_gain)
    freq = gain.vector("frequency").real
    v_i, v_q = differential(gain)
    measure.check_positive(freq, v_i, v_q)
    noise = rawfile.read(raw_noise)
    density = noise.vector("onoise_spectrum").real
    if len(density) != len(freq):
        raise measure.MeasureError("noise and gain sweeps differ in length")
    irn = measure.input_noise_vrms(freq, density, v_i, mode.noise_low_hz, mode.noise_high_hz)
    return {"code": code, "irn_uvrms": irn * 1e6}


# ============================================================================
# Model
# ============================================================================

def prepare_model(work, seed=None):
    """Characterise at this corner, compile the model and write its
    parameter file and netlist; returns the model's run folder and files."""
    folder = work / "model"
    folder.mkdir(exist_ok=True)
    osdi = model.compile_model(folder / "osdi")
    measured = work / "characterise"
    measured.mkdir(exist_ok=True)
    runner.write_spiceinit(measured)
    parameters, report = characterise.characterise(measured)
    corner = runner.os.environ.get("SIGNOFF_CORNER", "tt")
    parameters_path = folder / "lowifpole_params.inc"
    parameters_path.write_text(model.parameter_text(
        parameters, f"lowifpole model cards, corner {corner}",
        "python3 -m lowifpole.bench model"))
    (folder / "characterisation.txt").write_text(
        "".join(f"{name} = {value:.6g}\n" for name, value in report.items()))
    mismatch = None
    if seed is not None:
        mismatch = model.draw_mismatch(model.read_sigmas(), seed)
    netlist_path = folder / "lowifpole_model.sp"
    netlist_path.write_text(model.netlist_text(mismatch))
    runner.write_spiceinit(folder, extra=osdi)
    return folder, [parameters_path, netlist_path]


def bench_model(work, args):
    """Each trimmed by its own sweep, or both at the code that --code forces."""
    transistor_code = code_to_use(work, args)
    freq, positive = ac_sweep(work, transistor_code, "positive", "transistors")
    f0_transistors, _ = measure.passband(freq, measure.check_positive(freq, *positive))

    folder, files = prepare_model(work, args.seed)
    model_code = trimmed_code(folder, files)[0] if args.code is None else args.code
    result, _ = response_figures(folder, model_code, "model", files)
    f0_model = result["f0_mhz"] * 1e6
    figures = model.wide_figures(work, folder, files, transistor_code, model_code)
    return dict(figures, **{
        "f0_error_pct": 100 * abs(f0_model - f0_transistors) / f0_transistors,
        "f0_mhz": result["f0_mhz"],
        "bw_mhz": result["bw_mhz"],
        "irr_db": result["irr_db"],
        "rej5_db": result["rej5_db"],
        "gain_db": result["gain_db"],
        "code": model_code,
        "code_transistors": transistor_code,
        "f0_transistors_mhz": f0_transistors / 1e6,
    })


def bench_spread(work, args):
    """The model characterised once, then trimmed and swept at each draw of
    its mismatch (seeds 1 to --draws); mean, sigma and least of irr, bw and
    f0 over the draws."""
    if args.draws < 2:
        raise ValueError("--draws needs at least 2 for a sigma")
    folder, files = prepare_model(work)
    sigmas = model.read_sigmas()
    results = []
    for seed in range(1, args.draws + 1):
        netlist_path = folder / f"lowifpole_model_draw{seed}.sp"
        netlist_path.write_text(model.netlist_text(model.draw_mismatch(sigmas, seed)))
        draw_files = [files[0], netlist_path]
        code = trimmed_code(folder, draw_files)[0]
        result, _ = response_figures(folder, code, f"draw{seed}", draw_files)
        results.append(result)
        print(f"draw {seed}: code = {code}, " + ", ".join(
            f"{name} = {result[name]:.4g}" for name in SPREAD_FIGURES))
    summary = {"draws": args.draws}
    for name in SPREAD_FIGURES:
        values = np.array([result[name] for result in results])
        summary[f"{name}_mean"] = float(values.mean())
        summary[f"{name}_sigma"] = float(values.std(ddof=1))
        summary[f"{name}_least"] = float(values.min())
    return summary


SPREAD_FIGURES = ("irr_db", "bw_mhz", "f0_mhz")


# ============================================================================
# Tones on the model
# ============================================================================

# Two tones, product 2 f1 - f2 at the centre
IM3_TONES_HZ = (5.0e6, 8.0e6)
IM3_AMPLITUDE = 20e-3
IN_BAND_AMPLITUDES = (1e-3, 3e-3, 10e-3)

# Transient plan: 1 MHz is the common period of every tone and product
TONE_SETTLE = 20e-6
TONE_RECORD = 10e-6
TONE_MAX_STEP = "2n"


def positive_tones(tones):
    """Drives of each pin, positive sequence: I = A cos, Q = A sin, each
    tone an amplitude A of differential voltage at the source."""
    drives = {}
    for pin, sign, phase in (("ip", 1, 90), ("in", -1, 90), ("qp", 1, 0), ("qn", -1, 0)):
        waves = [f"sin(0 {sign * amplitude / 2} {freq} 0 0 {phase})" for freq, amplitude in tones]
        drives[f"drive_{pin}"] = (f"dc {INPUT_CM}", waves)
    return drives


def tone_run(work, code, tones, tag, model_files=None):
    """Transient of the whole filter under positive-sequence tones; returns
    a function giving the complex amplitude of the output's e^(j 2 pi f t)
    over the record."""
    vdd = runner.supply()
    drives = positive_tones(tones)
    body = fixture(code, vdd, {name: dc for name, (dc, _) in drives.items()},
                   cell=filter_cell(model_files))
    body = chain_tones(body, drives)
    stop = TONE_SETTLE + TONE_RECORD
    body += template("twotone.sp").format(step="1n", stop=stop, max_step=TONE_MAX_STEP,
                                          raw=f"{tag}.raw")
    data = run_filter(work, tag, body, model_files)
    time = data.vector("time").real
    v_i, v_q = differential(data)

    def amplitude(freq_hz):
        window = (TONE_SETTLE, stop)
        return (measure.tone(time, v_i.real, freq_hz, *window)
                + 1j * measure.tone(time, v_q.real, freq_hz, *window)) / 2

    return amplitude


def gain_at(work, code, tag, model_files=None):
    freq, positive = ac_sweep(work, code, "positive", tag, model_files)
    h_pos = measure.check_positive(freq, *positive)
    return lambda at_hz: complex(measure._at(freq, h_pos, at_hz))


def im3_figures(work, code, model_files=None):
    gain = gain_at(work, code, "im3_gain", model_files)
    tones = [(freq, IM3_AMPLITUDE) for freq in IM3_TONES_HZ]
    amplitude = tone_run(work, code, tones, "im3", model_files)
    product_hz = 2 * IM3_TONES_HZ[0] - IM3_TONES_HZ[1]
    referred = abs(amplitude(product_hz)) / abs(gain(product_hz))
    if referred == 0:
        raise measure.MeasureError("no product at all at the centre")
    figures = {"im3_dbc": 20 * np.log10(IM3_AMPLITUDE / referred)}

    # the lower tone back at the input, a check of the record
    low = IM3_TONES_HZ[0]
    figures["tone_referred_mv"] = abs(amplitude(low)) / abs(gain(low)) * 1e3
    return figures


def bench_im3(work, args):
    if args.transistors:
        code = code_to_use(work, args)
        figures = im3_figures(work, code)
    else:
        folder, files = prepare_model(work)
        code = trimmed_code(folder, files)[0] if args.code is None else args.code
        figures = im3_figures(folder, code, files)
    return dict(code=code, **figures)


def bench_in_band(work, args):
    """Gain of the model and of the transistors for a +2 MHz tone of each
    amplitude, by a DFT of the transient over whole cycles."""
    code = code_to_use(work, args)
    folder, files = prepare_model(work)
    figures = {"code": code}
    for name, place, model_files in (("transistors", work, None), ("model", folder, files)):
        figures[f"ac_gain_{name}_db"] = 20 * np.log10(abs(
            gain_at(place, code, "in_band_gain", model_files)(CENTRE_HZ)))
        for amplitude in IN_BAND_AMPLITUDES:
            tag = f"in_band_{amplitude * 1e3:g}mv"
            response = tone_run(place, code, [(CENTRE_HZ, amplitude)], tag, model_files)
            gain = abs(response(CENTRE_HZ)) / amplitude
            figures[f"gain_{name}_{amplitude * 1e3:g}mv_db"] = 20 * np.log10(gain)
    return figures


# ============================================================================
# Entry
# ============================================================================

BENCH_FUNCTIONS = {
    "ac": bench_ac,
    "ac_reset": bench_ac_reset,
    "wide": bench_wide,
    "cmloop": bench_cmloop,
    "tran": bench_tran,
    "noise": bench_noise,
    "pd": bench_pd,
    "mode": bench_mode,
    "model": bench_model,
    "im3": bench_im3,
    "in_band": bench_in_band,
    "spread": bench_spread,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCH_FUNCTIONS))
    parser.add_argument("--code", type=int, help="trim code instead of the trim")
    parser.add_argument("--wide", action="store_true",
                        help="cmloop, noise: wide mode, at the narrow trim's code")
    parser.add_argument("--csv", help="write |H+| and |H-| of the sweep here")
    parser.add_argument("--seed", type=int, help="model: mismatch draw of this seed, transistors nominal")
    parser.add_argument("--transistors", action="store_true",
                        help="im3: the transistors in place of the model")
    parser.add_argument("--corner", help="outside signoff: a corner of the locked limits")
    parser.add_argument("--draws", type=int, default=30, help="spread: mismatch draws of the model")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            work = runner.work_dir(f"{args.bench}_{args.corner}")
            with runner.corner_environment(args.corner, runner.corner_header(args.corner), work):
                figures = BENCH_FUNCTIONS[args.bench](work, args)
        else:
            work = runner.work_dir(args.bench)
            figures = BENCH_FUNCTIONS[args.bench](work, args)
    except (runner.SimulationError, rawfile.RawError, measure.MeasureError,
            characterise.CharacterisationError, model.ModelError, netlist.NetlistError,
            ValueError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    runner.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
