# ----------------------------------------------------------------------------
# detector.py : calibration detector windows on the whole filter
# ----------------------------------------------------------------------------
"""python3 -m lowifpole.detector [--codes 8..20] [--corner C]

Prints figures as "name = number". Exits non-zero on any failure."""

import argparse
import concurrent.futures
import sys
import time as clock

import numpy as np

from lowifpole import bench, measure, rawfile, runner, trim

# Calibrator timing in clk_ref cycles
CLOCK_REF_S = 62.5e-9
SQUARE_CYCLES = 8
Q_DELAY_CYCLES = 2
SETTLE_CYCLES = 256
WINDOW_CYCLES = 2048
COMPARE_CYCLES = 8

# Pin plan, seconds. cal_en rises after the operating point, as the radio
# raises it, because with the input pairs held ngspice's operating point fails
# from zero volts and ends on its transient fallback.
CAL_EN_RISE = 0.5e-6
START = 1e-6
EDGE = 2e-9
READ_BEFORE_FALL = CLOCK_REF_S
STOP_AFTER = 0.5e-6

CODE_STEP = 2
DECIDED = 0.1
PARALLEL_RUNS = 2
MAX_STEP = "10n"

# nodes of the detector, as the top level names them
INTEGRATOR = ("v(xdut.xdetector.int_p)", "v(xdut.xdetector.int_n)")
COMPARATOR = ("v(xdut.xdetector.cmp_op)", "v(xdut.xdetector.cmp_on)")


class DetectorError(RuntimeError):
    pass


# ============================================================================
# Pin drivers
# ============================================================================

def compare_time():
    return START + (SETTLE_CYCLES + WINDOW_CYCLES) * CLOCK_REF_S


def stop_time():
    return compare_time() + COMPARE_CYCLES * CLOCK_REF_S + STOP_AFTER


def pwl(levels, vdd, initial):
    """PWL text from (time, level) steps with EDGE-long transitions, folded
    into continuation lines."""
    points = [(0.0, initial)]
    for at, level in levels:
        points += [(at, points[-1][1]), (at + EDGE, level)]
    words = [f"{at:.6e} {vdd * level:g}" for at, level in points]
    lines = [" ".join(words[k:k + 6]) for k in range(0, len(words), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def square_steps(delay_cycles, invert):
    half = SQUARE_CYCLES // 2 * CLOCK_REF_S
    first = START + delay_cycles * CLOCK_REF_S
    steps = []
    at = first
    level = 1
    while at < stop_time():
        steps.append((at, level ^ invert))
        at += half
        level ^= 1
    return steps


def calibration_pins(vdd):
    """cal_en rising, squares from START, one settling slot with rst high,
    one window with rst low, then one comparison."""
    window_start = START + SETTLE_CYCLES * CLOCK_REF_S
    compare = compare_time()
    release = compare + COMPARE_CYCLES * CLOCK_REF_S
    return {
        "cal_en": pwl([(CAL_EN_RISE, 1)], vdd, 0),
        "sq_i": pwl(square_steps(0, 0), vdd, 0),
        "sq_ib": pwl(square_steps(0, 1), vdd, 1),
        "sq_q": pwl(square_steps(Q_DELAY_CYCLES, 0), vdd, 0),
        "sq_qb": pwl(square_steps(Q_DELAY_CYCLES, 1), vdd, 1),
        "rst": pwl([(window_start, 0), (release, 1)], vdd, 1),
        "clk_cmp": pwl([(compare, 1), (release, 0)], vdd, 0),
    }


# ============================================================================
# One window
# ============================================================================

def window_deck(code, vdd, tag, extra=""):
    drives = {name: f"dc {bench.INPUT_CM}" for name in bench.ac_drives("positive")}
    body = bench.fixture(code, vdd, drives, calibration=calibration_pins(vdd)) + extra
    probes = " ".join(INTEGRATOR + COMPARATOR + tuple(bench.OP_PROBES))
    body += bench.template("window.sp").format(step="2n", stop=stop_time(), max_step=MAX_STEP,
                                               raw=f"{tag}.raw", probes=probes)
    return body


def start_faults(data, log, vdd):
    """What is wrong with the point a window starts from: probes outside
    the rails, or a point taken from ngspice's transient fallback."""
    faults = [name for name in bench.OP_PROBES
              if not -bench.OP_MARGIN <= data.vector(name)[0].real <= vdd + bench.OP_MARGIN]
    if "Transient op started" in log:
        faults.append("operating point from the transient fallback")
    return faults


def simulate(work, tag, body):
    raw = work / f"{tag}.raw"
    deck = work / f"{tag}.sp"
    deck.write_text(bench.deck_text(body))
    log = runner.run_ngspice(deck, raw, work)
    return rawfile.read(raw), log


def run_window(work, code):
    """One settling slot, one window and one comparison at code; returns
    the decision and the integrator's differential voltage at the end of
    the window. A start outside the rails or from the transient fallback is
    run again from the end of a supply ramp."""
    vdd = runner.supply()
    tag = f"window_code{code}"
    data, log = simulate(work, tag, window_deck(code, vdd, tag))
    faults = start_faults(data, log, vdd)
    if faults:
        print(f"note: code {code}: {'; '.join(faults)}; run again from the end of a "
              "supply ramp", file=sys.stderr)
        tag = f"{tag}_seeded"
        seed = bench.startup_nodeset(work, code, tag)
        data, log = simulate(work, tag, window_deck(code, vdd, tag, seed))
        faults = start_faults(data, log, vdd)
        if faults:
            raise DetectorError(f"code {code}: bad start, {'; '.join(faults)}")
    return read_window(data, vdd, code)


def level_at(time, wave, at):
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError(f"no sample at {at * 1e6:.3f} us")
    return float(np.interp(at, time, wave))


def read_window(data, vdd, code):
    time = data.vector("time").real
    compare = compare_time()
    read = compare + COMPARE_CYCLES * CLOCK_REF_S - READ_BEFORE_FALL
    end = compare - EDGE
    vint = (level_at(time, data.vector(INTEGRATOR[0]).real, end)
            - level_at(time, data.vector(INTEGRATOR[1]).real, end))
    decision_v = level_at(time, data.vector("v(decision)").real, read)
    sides = [level_at(time, data.vector(name).real, read) for name in COMPARATOR]
    return decide(decision_v, sides, vdd, code), vint


def decide(decision_v, sides, vdd, code):
    """1 for lead, 0 for lag; the comparator's two sides must have split to
    the rails and the pin must sit near one rail."""
    high = [side > (1 - DECIDED) * vdd for side in sides]
    low = [side < DECIDED * vdd for side in sides]
    if sorted(high) != [False, True] or sorted(low) != [False, True]:
        raise DetectorError(f"code {code}: comparator undecided, sides at "
                            f"{sides[0]:.3f} and {sides[1]:.3f} V")
    if decision_v > (1 - DECIDED) * vdd:
        return 1
    if decision_v < DECIDED * vdd:
        return 0
    raise DetectorError(f"code {code}: decision pin at {decision_v:.3f} V")


def run_windows(work, codes):
    """Windows of every code, PARALLEL_RUNS at a time; code -> (decision, vint)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {code: pool.submit(run_window, work, code) for code in codes}
        return {code: future.result() for code, future in futures.items()}


# ============================================================================
# Benches
# ============================================================================

def wrong_decisions(below, above):
    """Count of the two decisions that point the wrong way: the code below
    the trim's must read lag (0) and the code above it lead (1)."""
    for value in (below, above):
        if value not in (0, 1):
            raise DetectorError(f"decision {value!r} is neither 0 nor 1")
    return int(below == 1) + int(above == 0)


def flip_code(decisions):
    """Lowest code that reads lead with every higher swept code reading lead
    as well, and the SAR's result, one below it."""
    codes = sorted(decisions)
    if not codes:
        raise DetectorError("no decisions")
    lead_from = None
    for code in reversed(codes):
        if decisions[code] != 1:
            break
        lead_from = code
    if lead_from is None or lead_from == codes[0]:
        raise DetectorError("the decision does not flip inside the swept codes")
    return lead_from


def bench_pair(work):
    code, f0 = bench.trimmed_code(work)
    below, above = code - CODE_STEP, code + CODE_STEP
    if below < 0 or above >= trim.CODES:
        raise DetectorError(f"trim's code {code} leaves no room for codes {below} and {above}")
    started = clock.monotonic()
    results = run_windows(work, (below, above))
    return {
        "wrong_decisions": wrong_decisions(results[below][0], results[above][0]),
        "decision_minus2": results[below][0],
        "decision_plus2": results[above][0],
        "vint_minus2_mv": results[below][1] * 1e3,
        "vint_plus2_mv": results[above][1] * 1e3,
        "code": code,
        "code_minus2": below,
        "code_plus2": above,
        "f0_reset_mhz": f0 / 1e6,
        "run_s": clock.monotonic() - started,
    }


def bench_sweep(work, codes):
    code, f0 = bench.trimmed_code(work)
    started = clock.monotonic()
    results = run_windows(work, codes)
    figures = {"code": code, "f0_reset_mhz": f0 / 1e6}
    for swept in codes:
        figures[f"decision_code{swept}"] = results[swept][0]
        figures[f"vint_code{swept}_mv"] = results[swept][1] * 1e3
    flip = flip_code({swept: results[swept][0] for swept in codes})
    figures.update({"flip_code": flip, "sar_code": flip - 1, "code_offset": code - (flip - 1),
                    "run_s": clock.monotonic() - started})
    return figures


def parse_codes(text):
    """'8..20' or '10,12,14'."""
    if ".." in text:
        low, high = (int(word) for word in text.split(".."))
        codes = list(range(low, high + 1))
    else:
        codes = [int(word) for word in text.split(",")]
    if len(codes) < 2 or any(not 0 <= code < trim.CODES for code in codes):
        raise ValueError(f"codes {text!r}: need two or more in 0 to {trim.CODES - 1}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", help="sweep these codes, e.g. 8..20, outside CI")
    parser.add_argument("--corner", help="outside signoff: a corner of the locked limits")
    args = parser.parse_args(argv)
    try:
        codes = parse_codes(args.codes) if args.codes else None
        name = "detector_sweep" if codes else "detector"
        work = runner.work_dir(f"{name}_{args.corner}" if args.corner else name)

        def run():
            return bench_sweep(work, codes) if codes else bench_pair(work)

        if args.corner:
            with runner.corner_environment(args.corner, runner.corner_header(args.corner), work):
                figures = run()
        else:
            figures = run()
    except (runner.SimulationError, rawfile.RawError, measure.MeasureError, DetectorError,
            ValueError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    runner.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
