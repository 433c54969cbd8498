# ----------------------------------------------------------------------------
# logic.py : trim register and calibrator bench beside the filter
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import os
import re
import subprocess
import sys

import numpy as np

from lowifpole import measure, model, rawfile, runner, trim

BENCHES = runner.ROOT / "benches"
RTL = runner.ROOT / "rtl" / "lowifpole_trim.sv"
RTL_DIR = runner.ROOT / "rtl"
TOP = "lowifpole_ctrl"

FILTERS = ("model", "transistors")

# Port timing, seconds. A tick is half an sclk period.
TICK = 50e-9
EDGE = 5e-9
SOURCE_RESISTANCE = "1k"
PIN_CAPACITANCE = "0.1p"

# Settling after each step. The pole gates follow a code change with a time
# constant near 1.6 us, and the first code of the sweep is a step of 16.
SETTLE_RESET = 15e-6
SETTLE_FIRST_CODE = 20e-6
SETTLE_CODE = 6e-6
SETTLE_FRAME = 2e-6
AVERAGE_WINDOW = 1e-6

CURRENT_TOLERANCE = 0.02
INPUT_CM = 0.6

# The clock source sets no breakpoint, so the step must resolve its edges
STEP = 5e-9
MAX_STEP = 5e-9

# Calibration cases, seconds. A search takes 5 x 2305 cycles of 16 MHz
# and 64 more in the first bit's settling (724.3 us), and starts two clock
# edges after cal_en.
SEARCH = (5 * 2305 + 64) / 16e6
SEARCH_MARGIN = 20e-6
PD_ABORT_AT = 350e-6
CAL_EN_ABORT_AT = 200e-6
SETTLE_ABORT = 5e-6
SETTLE_WAKE = 20e-6
SECOND_SEARCH_LOOK = 20e-6
OLD_CODE = 5
WRITTEN_CODE = 27

# Mode cases, seconds: wide raised ahead of cal_en, and wide raised and
# lowered again within the second and third bits of a search
MODE_SETTLE = 20e-6
WIDE_TOGGLE_AT = 250e-6
WIDE_TOGGLE_LENGTH = 250e-6

# The loop and the AC trim each land on the code nearest their own reading of
# 2 MHz, one from the phase at pole 2's node and one from the sweep and the
# trim's power law. Each is a code step (about 3 % of f0) wide, so they may
# differ by one code and no more.
CAL_TOLERANCE = 1

# f0 of the moved models against the nominal model, at the reset code
MOVED_SCALES = {"up": 0.82, "down": 1.24}
MOVED_AT_LEAST = 0.15

# The mode cases test the gate only if the filter beside the calibrator
# follows wide, so f0 in wide mode must be about twice f0 in narrow mode
WIDE_RATIO = (1.8, 2.2)

CLOCK_HZ = 16e6
CLOCK_SHARPNESS = 8

# Icarus in d_cosim needs a unit equal to its precision (tool notes,
# section 2.7). At 10 ns it moved each clk_ref edge onto its grid, and sq_q
# lagged sq_i by 123.1 ns on average instead of 125 ns (1.4 degrees of
# 2 MHz). At 1 ns the lag is 125.1 ns, and the serial checks against the
# plain Icarus replay hold.
COSIM_TIMESCALE = "1ns/1ns"
ICARUS_TIMEOUT_S = 300


class LogicError(RuntimeError):
    pass


# ============================================================================
# Stimulus
# ============================================================================

@dataclasses.dataclass
class Check:
    """A reading of the pins at the end of a tick: the code within
    tolerance, cal_done where done is not None, and the plain Icarus replay
    of the serial register where replay is set. With same_as, the code
    must equal exactly what that earlier check read."""
    name: str
    tick: int
    code: int
    current: bool = False
    tolerance: int = 0
    done: bool = None
    replay: bool = True
    same_as: str = None


class Stimulus:
    """Port levels (rst_n, sclk, sdi, sen) a tick, cal_en and pd a tick,
    wide a tick, and the reads taken at the end of chosen ticks."""

    def __init__(self):
        self.rows = []
        self.controls = []
        self.modes = []
        self.cal_en = 0
        self.pd = 0
        self.wide = 0
        self.checks = []

    def hold(self, ticks, rst_n=1, sclk=0, sdi=0, sen=0):
        self.rows.extend([(rst_n, sclk, sdi, sen)] * ticks)
        self.controls.extend([(self.cal_en, self.pd)] * ticks)
        self.modes.extend([self.wide] * ticks)

    def wait(self, seconds):
        self.hold(max(1, round(seconds / TICK)))

    def clocks(self, bits):
        for bit in bits:
            self.hold(1, sdi=bit)
            self.hold(1, sclk=1, sdi=bit)

    def sen_pulse(self):
        # sen rises as sclk falls, half a period after the last rising edge,
        # and stays high for one period
        self.hold(2, sen=1)
        self.hold(1)

    def frame(self, bits):
        self.clocks(bits)
        self.sen_pulse()

    def settle(self, seconds, name, code, current=False, **more):
        self.wait(seconds)
        self.checks.append(Check(name, len(self.rows) - 1, code, current, **more))

    @property
    def stop(self):
        return len(self.rows) * TICK


def plan():
    stimulus = Stimulus()

    # reset after power-up
    # rst_n falls 100 ns into the run. Held low from time zero it never reset
    # the co-simulated register, which left every pin at 0 V.
    stimulus.hold(2)
    stimulus.hold(16, rst_n=0)
    stimulus.settle(SETTLE_RESET, "reset", trim.RESET_CODE)

    stimulus.sen_pulse()
    stimulus.settle(SETTLE_FRAME, "bare_sen", trim.RESET_CODE)

    # short, long and split frames from reset, each of which would latch
    # another code
    stimulus.frame([0, 1, 1, 1])
    stimulus.settle(SETTLE_FRAME, "four_clocks_after_reset", trim.RESET_CODE)
    stimulus.frame([1, 0, 0, 1, 0, 1])
    stimulus.settle(SETTLE_FRAME, "six_clocks_after_reset", trim.RESET_CODE)
    stimulus.frame([0, 0, 1])
    stimulus.sen_pulse()
    stimulus.frame([1, 1])
    stimulus.settle(SETTLE_FRAME, "split_frame", trim.RESET_CODE)

    # every code, one step at a time
    for code in range(trim.CODES):
        stimulus.frame(trim.bits(code))
        settle = SETTLE_FIRST_CODE if code == 0 else SETTLE_CODE
        stimulus.settle(settle, f"code_{code:02d}", code, current=True)

    # bad frames from the top code, then 16 from 31
    stimulus.frame([0, 0, 0, 0])
    stimulus.settle(SETTLE_FRAME, "four_clocks_at_31", trim.CODES - 1)
    stimulus.frame([0, 1, 0, 1, 0, 1])
    stimulus.settle(SETTLE_FRAME, "six_clocks_at_31", trim.CODES - 1)
    stimulus.frame(trim.bits(trim.RESET_CODE))
    stimulus.settle(SETTLE_FRAME, "code_16_msb_first", trim.RESET_CODE)
    return stimulus


def calibration_plan(stimulus, target):
    """Aborted searches, a whole calibration, a serial write after it and a
    second calibration, after the serial checks; target is the code of the
    model's own AC trim."""
    stimulus.frame(trim.bits(OLD_CODE))
    stimulus.settle(SETTLE_FRAME, "old_code_written", OLD_CODE)

    # pd mid-search, then cal_en dropped while pd holds
    stimulus.cal_en = 1
    stimulus.wait(PD_ABORT_AT)
    stimulus.pd = 1
    stimulus.settle(SETTLE_ABORT, "pd_mid_search", OLD_CODE, done=False, replay=False)
    stimulus.cal_en = 0
    stimulus.wait(SETTLE_ABORT)
    stimulus.pd = 0
    stimulus.settle(SETTLE_WAKE, "after_pd_abort", OLD_CODE, done=False, replay=False)

    # cal_en dropped mid-search
    stimulus.cal_en = 1
    stimulus.wait(CAL_EN_ABORT_AT)
    stimulus.cal_en = 0
    stimulus.settle(SETTLE_ABORT, "cal_en_mid_search", OLD_CODE, done=False, replay=False)

    stimulus.cal_en = 1
    stimulus.settle(SEARCH + SEARCH_MARGIN, "calibration", target, tolerance=CAL_TOLERANCE,
                    done=True, replay=False)
    stimulus.cal_en = 0
    stimulus.frame(trim.bits(WRITTEN_CODE))
    stimulus.settle(SETTLE_FRAME, "serial_after_cal_done", WRITTEN_CODE, done=True,
                    replay=False)

    stimulus.cal_en = 1
    stimulus.settle(SECOND_SEARCH_LOOK, "second_search_started", trim.RESET_CODE,
                    done=False, replay=False)
    stimulus.settle(SEARCH + SEARCH_MARGIN - SECOND_SEARCH_LOOK, "second_calibration", target,
                    tolerance=CAL_TOLERANCE, done=True, replay=False)
    return mode_plan(stimulus, target)


def mode_plan(stimulus, target):
    """Searches with wide high as cal_en rises and with wide toggled in
    mid-search. cal_en holds every switch closed, so both must land exactly
    the plain calibration's code."""
    stimulus.cal_en = 0
    stimulus.wide = 1
    stimulus.wait(MODE_SETTLE)
    stimulus.cal_en = 1
    stimulus.settle(SEARCH + SEARCH_MARGIN, "calibration_wide_high", target,
                    tolerance=CAL_TOLERANCE, done=True, replay=False, same_as="calibration")

    stimulus.cal_en = 0
    stimulus.wide = 0
    stimulus.wait(MODE_SETTLE)
    stimulus.cal_en = 1
    stimulus.wait(WIDE_TOGGLE_AT)
    stimulus.wide = 1
    stimulus.wait(WIDE_TOGGLE_LENGTH)
    stimulus.wide = 0
    stimulus.settle(SEARCH + SEARCH_MARGIN - WIDE_TOGGLE_AT - WIDE_TOGGLE_LENGTH,
                    "calibration_wide_toggled", target, tolerance=CAL_TOLERANCE, done=True,
                    replay=False, same_as="calibration")
    return stimulus


def moved_plan(name, target):
    """Reset, then one whole calibration."""
    stimulus = Stimulus()
    stimulus.hold(2)
    stimulus.hold(16, rst_n=0)
    stimulus.settle(SETTLE_RESET, f"reset_f0_{name}", trim.RESET_CODE, done=False,
                    replay=False)
    stimulus.cal_en = 1
    stimulus.settle(SEARCH + SEARCH_MARGIN, f"calibration_f0_{name}", target,
                    tolerance=CAL_TOLERANCE, done=True, replay=False)
    return stimulus


def pwl(levels, vdd):
    """PWL text of one pin from its level a tick, with EDGE-long edges."""
    points = [(0.0, levels[0])]
    for tick in range(1, len(levels)):
        if levels[tick] != levels[tick - 1]:
            start = tick * TICK
            points += [(start, levels[tick - 1]), (start + EDGE, levels[tick])]
    points.append((len(levels) * TICK, levels[-1]))
    body = " ".join(f"{time * 1e9:.3f}n {vdd * level:.4g}" for time, level in points)
    return f"pwl({body})"


# ============================================================================
# Icarus
# ============================================================================

def run_tool(command, work, what):
    try:
        proc = subprocess.run(command, cwd=work, capture_output=True, text=True,
                              timeout=ICARUS_TIMEOUT_S)
    except FileNotFoundError as err:
        raise LogicError(f"{command[0]} is not on PATH") from err
    except subprocess.TimeoutExpired as err:
        raise LogicError(f"{what} timed out") from err
    (work / f"{what}.log").write_text(proc.stdout + proc.stderr)
    return proc


def compile_sv(sources, output, work, extra=()):
    command = ["iverilog", "-g2012", *extra, "-o", str(output), *map(str, sources)]
    proc = run_tool(command, work, f"compile_{output.stem}")
    if proc.returncode != 0 or not output.is_file():
        raise LogicError(f"iverilog failed on {output.stem}:\n{proc.stderr.strip()}")
    return output


TICK_LINE = re.compile(r"^tick (\d+) ([01xz]{5})$")
COUNT_LINE = re.compile(r"^ticks = (\d+)$")


def parse_ticks(text, expected):
    """t after every tick of the plain Icarus replay, as five-character
    strings; a missing, repeated or unreadable tick fails."""
    codes = {}
    count = None
    for line in text.splitlines():
        line = line.strip()
        found = TICK_LINE.match(line)
        if found:
            tick = int(found.group(1))
            if tick in codes:
                raise LogicError(f"tick {tick} printed twice")
            codes[tick] = found.group(2)
            continue
        found = COUNT_LINE.match(line)
        if found:
            count = int(found.group(1))
            continue
        if line:
            raise LogicError(f"unreadable replay line: {line!r}")
    if count is None:
        raise LogicError("replay log has no tick count")
    if count != expected or sorted(codes) != list(range(expected)):
        raise LogicError(f"replay printed {len(codes)} ticks of {expected}")
    return [codes[tick] for tick in range(expected)]


def parse_figures(text, names):
    """Integer figures "name = N", each exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise LogicError(f"{name} printed {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise LogicError(f"{name} is not a count: {found[0]!r}")
        figures[name] = int(found[0])
    return figures


def replay(stimulus, work):
    table = work / "stimulus.txt"
    table.write_text("".join(f"{a}{b}{c}{d}\n" for a, b, c, d in stimulus.rows))
    vvp = compile_sv([BENCHES / "lowifpole_trim_tb.sv", RTL], work / "replay.vvp", work)
    proc = run_tool(["vvp", "-n", str(vvp), f"+stimulus={table}"], work, "replay")
    if proc.returncode != 0:
        raise LogicError(f"Icarus replay failed:\n{proc.stdout[-2000:]}{proc.stderr}")
    return parse_ticks(proc.stdout, len(stimulus.rows))


# Each reset testbench with its parameter overrides: inputs x at power-up;
# inputs known from time zero with the clocks stopped and an rst_n pulse; the
# same with rst_n held low from time zero.
RESET_BENCHES = (
    ("lowifpole_ctrl_reset_tb", {}),
    ("lowifpole_ctrl_stopped_reset_tb", {}),
    ("lowifpole_ctrl_stopped_reset_tb", {"HELD_FROM_ZERO": 1}),
)


def reset_test(work):
    """Reset test figures, summed over the reset testbenches. Each exits
    non-zero on any fault it counts, which is a result here, not a run that
    failed."""
    total = {"reset_unknowns": 0, "reset_errors": 0}
    for name, overrides in RESET_BENCHES:
        run = "_".join([name, *(f"{key.lower()}{value}" for key, value in overrides.items())])
        sources = [BENCHES / f"{name}.sv", *sorted(RTL_DIR.glob("*.sv"))]
        extra = ["-I", str(BENCHES), "-s", name]
        extra += [f"-P{name}.{key}={value}" for key, value in overrides.items()]
        vvp = compile_sv(sources, work / f"{run}.vvp", work, extra=extra)
        proc = run_tool(["vvp", "-n", str(vvp)], work, run)
        figures = parse_figures(proc.stdout, list(total))
        faults = sum(figures.values())
        if (proc.returncode != 0) != (faults > 0):
            raise LogicError(f"{run} exit {proc.returncode} with {faults} faults")
        for key, value in figures.items():
            total[key] += value
    return total


# ============================================================================
# Co-simulation
# ============================================================================

def filter_files(work, kind):
    """Subcircuit and includes of the filter beside the register. The model
    takes its committed cards of the corner and is compiled into the run
    folder."""
    if kind == "transistors":
        return "lowifpole", []
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    cards = model.MODEL_DIR / f"lowifpole_params_{corner}.inc"
    if not cards.is_file():
        raise LogicError(f"no model cards for corner {corner}: {cards}")
    runner.write_spiceinit(work, extra=model.compile_model(work / "osdi"))
    return "lowifpole_model", [model.NETLIST, cards]


def clock(vdd, freq=CLOCK_HZ):
    """clk_ref as an expression: a square of smooth edges (2.7 ns from 10 to
    90 %), rising at time zero."""
    return (f"{vdd / 2:.4g} * (1 + tanh({CLOCK_SHARPNESS} * sin(2 * pi * {freq:.6g} * time)))")


def compile_control(work, code_offset=None):
    """lowifpole_ctrl for d_cosim, with CODE_OFFSET overridden if given."""
    if not (RTL_DIR / f"{TOP}.sv").is_file():
        raise LogicError(f"no {TOP}.sv in {RTL_DIR}")
    options = work / "cosim.f"
    options.write_text(f"+timescale+{COSIM_TIMESCALE}\n")
    extra = ["-c", str(options), "-s", TOP]
    if code_offset is not None:
        extra.append(f"-P{TOP}.CODE_OFFSET={code_offset}")
    return compile_sv(sorted(RTL_DIR.glob("*.sv")), work / "cosim.vvp", work, extra=extra)


def deck_text(stimulus, vdd, vvp, raw, subcircuit, includes):
    lines = ["* lowifpole trim register and calibrator bench"]
    lines += runner.header_lines() + runner.netlist_lines()
    lines += [f".include {path}" for path in includes]
    pins = dict(zip(("rst_n", "sclk", "sdi", "sen"), zip(*stimulus.rows)))
    pins.update(zip(("cal_en", "pd"), zip(*stimulus.controls)))
    pins["wide"] = stimulus.modes
    body = (BENCHES / "logic.sp").read_text().format(
        vdd=vdd, threshold=vdd / 2, edge=EDGE, source_resistance=SOURCE_RESISTANCE,
        pin_capacitance=PIN_CAPACITANCE, input_cm=INPUT_CM, filter=subcircuit, vvp=vvp,
        step=STEP, stop=stimulus.stop, max_step=MAX_STEP, raw=raw.name,
        clk_ref=clock(vdd), **{pin: pwl(levels, vdd) for pin, levels in pins.items()})
    return "\n".join(lines) + "\n" + body + "\n.end\n"


# d_cosim and PWL messages after which the run does not show the register
COSIM_TROUBLE = re.compile(
    r"non-increasing pwl|failed to load simulation|no entry function|mismatched xspice"
    r"|event is in the past|time is behind vtime|impossible delay", re.I)


def check_log(log):
    trouble = [line.strip() for line in log.splitlines() if COSIM_TROUBLE.search(line)]
    if trouble:
        raise LogicError(f"co-simulation log has {len(trouble)} warnings, first: {trouble[0]}")


def cosimulate(stimulus, work, vvp, subcircuit, includes, tag="logic"):
    vdd = runner.supply()
    raw = work / f"{tag}.raw"
    deck = work / f"{tag}.sp"
    deck.write_text(deck_text(stimulus, vdd, vvp, raw, subcircuit, includes))
    check_log(runner.run_ngspice(deck, raw, work))
    return rawfile.read(raw), vdd


def read_pins(data, vdd, times):
    """Codes on the filter's t4..t0 pins at each time; a pin between 10 %
    and 90 % of vdd reads None."""
    time = data.vector("time").real
    if np.any(np.diff(time) < 0) or times[-1] > time[-1] * (1 + 1e-9):
        raise LogicError("co-simulation time axis is short or out of order")
    levels = np.array([np.interp(times, time, data.vector(f"v(t{k})").real)
                       for k in (4, 3, 2, 1, 0)]) / vdd
    codes = []
    for column in levels.T:
        if np.any((column > 0.1) & (column < 0.9)):
            codes.append(None)
        else:
            codes.append(int("".join("1" if level > 0.5 else "0" for level in column), 2))
    return codes


def read_done(data, vdd, times):
    """cal_done at each time: True, False, or None between 10 % and 90 %
    of vdd."""
    time = data.vector("time").real
    levels = np.interp(times, time, data.vector("v(cal_done)").real) / vdd
    return [None if 0.1 < level < 0.9 else bool(level > 0.5) for level in levels]


def mean_current(data, start, stop):
    time = data.vector("time").real
    current = -data.vector("i(vsupply)").real
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise LogicError(f"no supply current samples from {start:g} to {stop:g} s")
    return np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


# ============================================================================
# Checks
# ============================================================================

def pole_current_errors(currents):
    """Relative error of each code's pole current against the DAC law
    (16 + code)/32 of the current at code 16. The supply current also holds
    a part that no code moves (reference, buffer chain, followers), taken
    from the straight line through codes 0 and 31. A current that does not
    rise over the codes gives an infinite error at every code."""
    low, high = currents[0], currents[trim.CODES - 1]
    fixed = low - trim.FIXED_UNITS * (high - low) / (trim.CODES - 1)
    reference = currents[trim.RESET_CODE] - fixed
    errors = {}
    for code, current in sorted(currents.items()):
        if not (high > low and reference > 0):
            errors[code] = np.inf
            continue
        law = trim.dac_units(code) / trim.dac_units(trim.RESET_CODE)
        errors[code] = (current - fixed) / reference / law - 1
    return errors


def judge(checks, read, replayed, current_errors, done=None):
    """Failures as (check name, reason), from the codes read on the filter's
    pins, the plain Icarus replay at the same ticks, the pole current
    errors by code and cal_done at each check."""
    failures = []
    for check in checks:
        got = read[check.name]
        if got is None or abs(got - check.code) > check.tolerance:
            expected = f"{check.code}" + (f" +/- {check.tolerance}" if check.tolerance else "")
            failures.append((check.name, f"pins read {got}, expected {expected}"))
        if check.same_as is not None and (got is None or got != read[check.same_as]):
            failures.append((f"{check.name}/{check.same_as}",
                             f"pins read {got}, {check.same_as} read {read[check.same_as]}"))
        if check.done is not None and done[check.name] != check.done:
            failures.append((check.name, f"cal_done read {done[check.name]}, "
                                         f"expected {check.done}"))
        if check.replay and replayed[check.name] != got:
            failures.append((f"{check.name}/replay",
                             f"plain Icarus read {replayed[check.name]}, co-simulation {got}"))
    for code, error in current_errors.items():
        if not abs(error) <= CURRENT_TOLERANCE:
            failures.append((f"code_{code:02d}/current",
                             f"pole current {100 * error:+.2f} % off the DAC law"))
    return failures


def check_count(checks, current_codes):
    """Every check once, its replay and its match with an earlier check
    once more, each code's current and the reset test."""
    return (len(checks) + sum(check.replay for check in checks)
            + sum(check.same_as is not None for check in checks) + current_codes + 1)


def code_of(bits):
    return int(bits, 2) if re.fullmatch(r"[01]{5}", bits) else None


def readings(stimulus, data, vdd):
    """Codes on the pins and cal_done at every check, by name."""
    ends = np.array([(check.tick + 1) * TICK for check in stimulus.checks]) - EDGE
    names = [check.name for check in stimulus.checks]
    return (dict(zip(names, read_pins(data, vdd, ends))),
            dict(zip(names, read_done(data, vdd, ends))))


# The node's admittance is scaled as a whole, its split MIM branches
# included, so their series resistances scale the other way and each
# branch keeps its time constant. Scaling the capacitances alone made R_x's
# loss grow with the square of the scale, and the loop then landed two
# codes under the AC trim at f0 -17 %.
NODE_SCALED = ("c_node", "c_node_slope", "c_fix", "c_switched", "c_open")
NODE_INVERSE = ("r_x", "r_on")


def moved_cards(work, cards, name, scale):
    """Model cards with the node admittance of both poles scaled."""
    parameters = model.read_parameters(cards)
    for pole in ("pole1", "pole2"):
        for key in NODE_SCALED:
            parameters[pole][key] *= scale
        for key in NODE_INVERSE:
            parameters[pole][key] /= scale
    path = work / f"lowifpole_params_{name}.inc"
    path.write_text(model.parameter_text(
        parameters, f"lowifpole model cards, node capacitance x {scale}",
        "python3 -m lowifpole.logic"))
    return path


def run(work, kind):
    # bench imports this module for its edge time
    from lowifpole import bench

    reset = reset_test(work)
    vvp = compile_control(work)
    subcircuit, includes = filter_files(work, kind)
    target, f0_reset = bench.trimmed_code(work, includes or None)
    f0_wide, _ = bench.centre_of(work, trim.RESET_CODE, "wide_reset", includes or None,
                                 bench.WIDE)
    if not WIDE_RATIO[0] <= f0_wide / f0_reset <= WIDE_RATIO[1]:
        raise LogicError(f"the filter does not follow wide: f0 {f0_reset / 1e6:.3f} MHz "
                         f"narrow, {f0_wide / 1e6:.3f} MHz wide")

    # serial checks, aborted searches and two calibrations
    stimulus = calibration_plan(plan(), target)
    ticks = replay(stimulus, work)
    data, vdd = cosimulate(stimulus, work, vvp, subcircuit, includes)
    read, done = readings(stimulus, data, vdd)
    replayed = {check.name: code_of(ticks[check.tick]) for check in stimulus.checks}
    ends = {check.name: (check.tick + 1) * TICK for check in stimulus.checks}
    currents = {check.code: mean_current(data, ends[check.name] - AVERAGE_WINDOW,
                                         ends[check.name])
                for check in stimulus.checks if check.current}
    errors = pole_current_errors(currents)
    failures = judge(stimulus.checks, read, replayed, errors, done)
    checks = stimulus.checks
    simulated = stimulus.stop
    figures = {"trim_code": target, "cal_code": read["calibration"],
               "cal_code_wide_high": read["calibration_wide_high"],
               "cal_code_wide_toggled": read["calibration_wide_toggled"],
               "f0_wide_ratio": f0_wide / f0_reset}

    # the model with f0 moved up and down, each searched from reset
    if kind == "model":
        for name, scale in MOVED_SCALES.items():
            files = [includes[0], moved_cards(work, includes[1], name, scale)]
            moved_target, moved_f0 = bench.trimmed_code(work, files)
            shift = moved_f0 / f0_reset - 1
            if not (abs(shift) >= MOVED_AT_LEAST and (shift > 0) == (name == "up")):
                raise LogicError(f"f0 moved {name} by only {100 * shift:+.1f} %")
            moved = moved_plan(name, moved_target)
            moved_data, _ = cosimulate(moved, work, vvp, subcircuit, files, f"logic_{name}")
            moved_read, moved_done = readings(moved, moved_data, vdd)
            failures += judge(moved.checks, moved_read, {}, {}, moved_done)
            checks = checks + moved.checks
            simulated += moved.stop
            figures.update({f"f0_{name}_pct": 100 * shift, f"trim_code_{name}": moved_target,
                            f"cal_code_{name}": moved_read[f"calibration_f0_{name}"]})

    failures += [("reset_test", "wrong code after reset")] * reset["reset_errors"]
    for name, reason in failures:
        print(f"fail {name}: {reason}", file=sys.stderr)

    figures = {
        "failures": len(failures),
        "reset_unknowns": reset["reset_unknowns"],
        "checks": check_count(checks, len(errors)),
        "supply_code16_ua": currents[trim.RESET_CODE] * 1e6,
        **figures,
    }
    worst = max(abs(error) for error in errors.values())
    if np.isfinite(worst):
        figures["current_error_pct"] = 100 * worst
    figures["simulated_us"] = simulated * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim register and calibrator bench")
    parser.add_argument("--filter", choices=FILTERS, default="model",
                        help="filter beside the register")
    args = parser.parse_args(argv)
    try:
        work = runner.work_dir("logic")
        figures = run(work, args.filter)
    except (LogicError, model.ModelError, runner.SimulationError, rawfile.RawError,
            measure.MeasureError, ValueError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    runner.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
