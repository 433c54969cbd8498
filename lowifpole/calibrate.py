# ----------------------------------------------------------------------------
# calibrate.py : f0 calibration loop with the calibrator in Icarus
# ----------------------------------------------------------------------------
"""python3 -m lowifpole.calibrate [--transistors] [--source-resistance 5k]
[--code-offset N] [--corner C] [--seed N]

Prints figures as "name = number". Exits non-zero on any failure."""

import argparse
import os
import resource
import sys

import numpy as np

from lowifpole import bench, logic, measure, model, rawfile, runner, trim

BENCHES = runner.ROOT / "benches"

# Timing, seconds
EDGE = 2e-9
RESET_FALL = 0.1e-6
RESET_RISE = 0.9e-6
CAL_START = 5e-6
RUN_LIMIT = 2.0e-3
STEP = 5e-9
MAX_STEP = 5e-9
STOP_MARGIN = 0.1e-6

# A whole calibration on transistors runs 20 to 40 minutes, so it gets a
# longer guard than the runner's half hour
TRANSISTOR_TIMEOUT_S = 4 * 3600

SOURCE_RESISTANCE = "5k"
PIN_RESISTANCE = "1k"
PIN_CAPACITANCE = "0.1p"
INPUT_CM = 0.6

# wide is high when cal_en rises, low from 0.30 to 0.45 ms after it (inside the
# third and fourth trials) and high again to the end, and the poles must stay
# narrow throughout
WIDE_LOW = (0.30e-3, 0.45e-3)

SAVED = ["v(cal_en)", "v(cal_done)", "v(done_late)", "v(t4)", "v(t3)", "v(t2)", "v(t1)",
         "v(t0)", "v(wide)"]


class CalibrationError(RuntimeError):
    pass


# ============================================================================
# Pads
# ============================================================================

def level(value, vdd):
    return f"dc {value * vdd:.4g}"


def step_up(at, vdd, edge=EDGE):
    return f"pwl(0 0 {at:.6g} 0 {at + edge:.6g} {vdd:.4g})"


def reset_pulse(vdd):
    """rst_n high, low from RESET_FALL to RESET_RISE. Held low from time
    zero it never reset the co-simulated register."""
    return (f"pwl(0 {vdd:.4g} {RESET_FALL:.6g} {vdd:.4g} {RESET_FALL + EDGE:.6g} 0 "
            f"{RESET_RISE:.6g} 0 {RESET_RISE + EDGE:.6g} {vdd:.4g})")


def wide_toggle(vdd, edge=EDGE):
    fall, rise = (CAL_START + at for at in WIDE_LOW)
    return (f"pwl(0 {vdd:.4g} {fall:.6g} {vdd:.4g} {fall + edge:.6g} 0 "
            f"{rise:.6g} 0 {rise + edge:.6g} {vdd:.4g})")


def pads(vdd, cal_en, wide=None):
    """Pad sources, the serial port and pd held low."""
    return {"rst_n": reset_pulse(vdd), "sclk": level(0, vdd), "sdi": level(0, vdd),
            "sen": level(0, vdd), "clk_ref": logic.clock(vdd), "cal_en": cal_en,
            "pd": level(0, vdd), "wide": wide or level(0, vdd)}


# ============================================================================
# Deck and run
# ============================================================================

def model_files(work, seed):
    """Committed cards of the corner, and the model's netlist with the
    mismatch draw of the seed.

    The cards are not characterised here. Under a sample's header the
    characterisation would fit every node's curves to the mismatched devices
    of one node and then add the model's own draw on top, and it would cost
    about 12 s of the sample's CPU time at every one of the 90 samples."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    cards = model.MODEL_DIR / f"lowifpole_params_{corner}.inc"
    if not cards.is_file():
        raise CalibrationError(f"no model cards for corner {corner}: {cards}")
    folder = work / "model"
    folder.mkdir(exist_ok=True)
    osdi = model.compile_model(folder / "osdi")
    mismatch = None if seed is None else model.draw_mismatch(model.read_sigmas(), seed)
    netlist_path = folder / "lowifpole_model.sp"
    netlist_path.write_text(model.netlist_text(mismatch))
    runner.write_spiceinit(work, extra=osdi)
    runner.write_spiceinit(folder, extra=osdi)
    return folder, [cards, netlist_path]


def deck_text(values, vvp, raw, files, transistors, source_resistance):
    vdd = runner.supply()
    lines = ["* lowifpole calibration loop"] + runner.header_lines() + runner.netlist_lines()
    if not transistors:
        lines += [f".include {path}" for path in files]
    body = (BENCHES / "calibrate.sp").read_text().format(
        vdd=vdd, threshold=vdd / 2, edge=EDGE, source_resistance=PIN_RESISTANCE,
        pin_capacitance=PIN_CAPACITANCE, input_cm=INPUT_CM,
        input_resistance=source_resistance, vvp=vvp,
        filter="lowifpole" if transistors else "lowifpole_model",
        step=STEP, stop=values.pop("stop"), max_step=MAX_STEP, raw=raw.name,
        saved=" ".join(values.pop("saved")), **values)
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def cosimulate(work, tag, values, vvp, files, transistors, source_resistance):
    raw = work / f"{tag}.raw"
    deck = work / f"{tag}.sp"
    deck.write_text(deck_text(dict(values), vvp, raw, files, transistors, source_resistance))
    timeout = TRANSISTOR_TIMEOUT_S if transistors else runner.NGSPICE_TIMEOUT_S
    log = runner.run_ngspice(deck, raw, work, timeout)
    logic.check_log(log)
    if not transistors:
        bench.check_model_operating_point(log, deck)
    return rawfile.read(raw)


# ============================================================================
# Readings
# ============================================================================

def rising_edge(time, wave, threshold, after=0.0):
    """Time of the first rise through threshold after `after`, or None."""
    above = wave >= threshold
    index = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if len(index) == 0:
        return None
    i = index[0]
    return float(time[i] + (threshold - wave[i]) * (time[i + 1] - time[i])
                 / (wave[i + 1] - wave[i]))


def loop_result(data, vdd):
    """Calibration time and the code on the pins at the end of the run;
    a run whose cal_done never rose fails."""
    time = data.vector("time").real
    start = rising_edge(time, data.vector("v(cal_en)").real, vdd / 2)
    if start is None:
        raise CalibrationError("cal_en never rose")
    done = rising_edge(time, data.vector("v(cal_done)").real, vdd / 2, after=start)
    if done is None:
        raise CalibrationError(f"cal_done never rose in {1e3 * (time[-1] - start):.3f} ms "
                               "after cal_en")
    late = rising_edge(time, data.vector("v(done_late)").real, vdd / 2, after=done)
    if late is None or time[-1] - late > STOP_MARGIN:
        raise CalibrationError("the run did not stop just after cal_done")
    code = logic.read_pins(data, vdd, np.array([time[-1]]))[0]
    if code is None:
        raise CalibrationError("trim pins between levels at the end of the run")
    return code, done - start


def check_wide_toggle(data, vdd):
    """wide must be high at the rise of cal_en and low somewhere after it,
    or the run has not tried the mode gate."""
    time = data.vector("time").real
    wide = data.vector("v(wide)").real
    start = rising_edge(time, data.vector("v(cal_en)").real, vdd / 2)
    at_start = np.interp(start, time, wide)
    if not at_start > 0.9 * vdd or not np.min(wide[time > start]) < 0.1 * vdd:
        raise CalibrationError("wide was not high at cal_en and toggled during the search")


def searching_maximum(data, name, vdd):
    """Highest level of a wave from 1 us after cal_en rises to the end."""
    time = data.vector("time").real
    start = rising_edge(time, data.vector("v(cal_en)").real, vdd / 2)
    return float(np.max(data.vector(name).real[time > start + 1e-6]))


# ============================================================================
# Bench
# ============================================================================

def seed_of(args):
    if args.seed is not None:
        return args.seed
    value = os.environ.get("SIGNOFF_SEED")
    return int(value) if value else None


def calibrate(work, args):
    vdd = runner.supply()
    seed = seed_of(args)
    if args.transistors:
        runner.write_spiceinit(work)
        folder, files = work, None
    else:
        folder, files = model_files(work, seed)
    vvp = logic.compile_control(work, args.code_offset)

    values = pads(vdd, step_up(CAL_START, vdd), wide_toggle(vdd))
    values["stop"] = CAL_START + RUN_LIMIT
    values["saved"] = SAVED + ([] if args.transistors else ["v(xdut.wide_en)"])
    data = cosimulate(work, "calibrate", values, vvp, files, args.transistors,
                      args.source_resistance)
    code, duration = loop_result(data, vdd)
    check_wide_toggle(data, vdd)

    result, _ = bench.response_figures(folder, code, "calibrated", files)
    trim_code, _ = bench.trimmed_code(folder, files)
    f0_wide, bw_wide = model.wide_sweep(folder, code, "calibrated_wide", files)
    figures = {
        "cal_f0_mhz": result["f0_mhz"],
        "cal_bw_mhz": result["bw_mhz"],
        "cal_code": code,
        "trim_code": trim_code,
        "code_difference": code - trim_code,
        "cal_time_ms": duration * 1e3,
        "cal_irr_db": result["irr_db"],
        "cal_f0_wide_mhz": f0_wide / 1e6,
        "cal_bw_wide_mhz": bw_wide / 1e6,
    }
    if not args.transistors:
        figures["cal_wide_en_max_v"] = searching_maximum(data, "v(xdut.wide_en)", vdd)
    if seed is not None:
        figures["seed"] = seed

    # CPU time of ngspice and Icarus, recorded beside the figures only
    figures["cpu_time_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", action="store_true",
                        help="the whole filter as transistors in place of the model")
    parser.add_argument("--source-resistance", default=SOURCE_RESISTANCE,
                        help="source resistance on each input pin during calibration")
    parser.add_argument("--code-offset", type=int, help="CODE_OFFSET of the calibrator")
    parser.add_argument("--corner", help="outside signoff: a corner of the locked limits")
    parser.add_argument("--seed", type=int, help="model mismatch draw of this seed")
    args = parser.parse_args(argv)
    name = "calibrate_transistors" if args.transistors else "calibrate"
    try:
        if args.corner:
            work = runner.work_dir(f"{name}_{args.corner}")
            with runner.corner_environment(args.corner, runner.corner_header(args.corner), work):
                figures = calibrate(work, args)
        else:
            work = runner.work_dir(name)
            figures = calibrate(work, args)
    except (CalibrationError, logic.LogicError, runner.SimulationError, rawfile.RawError,
            measure.MeasureError, model.ModelError, trim.TrimRangeError, ValueError,
            OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    runner.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
