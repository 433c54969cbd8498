# ----------------------------------------------------------------------------
# test_calibrate.py : calibration bench, readings and deck
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from lowifpole import calibrate, logic, rawfile

VDD = 1.2


def loop_raw(done_at=None, stop=800e-6, code=(0, 1, 1, 0, 1)):
    """Run ending at stop: cal_en rises at 5 us, cal_done at done_at (never
    if None), done_late 1 us after it, trim pins at code throughout."""
    time = np.linspace(0, stop, 80001)

    def step(at):
        if at is None:
            return np.zeros_like(time)
        return np.clip((time - at) / 2e-9, 0, 1) * VDD

    vectors = {"time": time, "v(cal_en)": step(5e-6), "v(cal_done)": step(done_at),
               "v(done_late)": step(None if done_at is None else done_at + 1e-6)}
    for k, bit in zip((4, 3, 2, 1, 0), code):
        vectors[f"v(t{k})"] = np.full_like(time, bit * VDD)
    return rawfile.RawData("fake", list(vectors), vectors)


def test_rising_edge_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.0, 1.2, 1.2])
    assert calibrate.rising_edge(time, wave, 0.6) == pytest.approx(1.5)
    assert calibrate.rising_edge(time, wave, 0.6, after=2.5) is None
    assert calibrate.rising_edge(time, wave[::-1], 0.6) is None


def test_loop_result_reads_code_and_time():
    code, duration = calibrate.loop_result(loop_raw(done_at=725.3e-6, stop=726.35e-6), VDD)
    assert code == 13
    assert duration == pytest.approx(720.3e-6, rel=1e-3)


def test_cal_done_that_never_rose_fails():
    with pytest.raises(calibrate.CalibrationError, match="never rose"):
        calibrate.loop_result(loop_raw(done_at=None), VDD)


def test_run_that_went_on_past_the_stop_fails():
    with pytest.raises(calibrate.CalibrationError, match="did not stop"):
        calibrate.loop_result(loop_raw(done_at=400e-6, stop=800e-6), VDD)


def test_pins_between_levels_fail():
    with pytest.raises(calibrate.CalibrationError, match="between levels"):
        calibrate.loop_result(loop_raw(done_at=725.3e-6, stop=726.35e-6,
                                       code=(0, 1, 0.5, 0, 1)), VDD)


def test_clock_expression_runs_at_16_mhz():
    expression = logic.clock(VDD)
    assert "1.6e+07" in expression and "0.6 *" in expression
    time = np.linspace(0, 200e-9, 160001)
    wave = eval(expression.replace("tanh", "np.tanh").replace("sin", "np.sin")
                .replace("pi", "np.pi"), {"np": np, "time": time})
    rises = np.nonzero((wave[:-1] < VDD / 2) & (wave[1:] >= VDD / 2))[0]
    assert np.diff(time[rises]) == pytest.approx([62.5e-9, 62.5e-9], rel=1e-3)
    inside = (wave > 0.1 * VDD) & (wave < 0.9 * VDD)
    edge = np.count_nonzero(inside[(time > 50e-9) & (time < 112.5e-9)]) / 2 * (time[1] - time[0])
    assert 2e-9 < edge < 4e-9


def test_pads_hold_the_serial_port_and_pd_low():
    values = calibrate.pads(VDD, calibrate.step_up(5e-6, VDD))
    assert values["sclk"] == values["sen"] == values["pd"] == values["wide"] == "dc 0"
    assert values["cal_en"].startswith("pwl(0 0 5e-06 0")
    assert values["rst_n"].count(" 0 ") >= 2


def wide_raw(wide):
    data = loop_raw(done_at=725.3e-6, stop=726.35e-6)
    time = data.vector("time").real
    wave = eval(wide.replace("pwl(", "[").replace(")", "]").replace(" ", ","))
    vectors = {name: data.vector(name).real for name in data.names}
    vectors["v(wide)"] = np.interp(time, wave[0::2], wave[1::2])
    return rawfile.RawData("fake", list(vectors), vectors)


def test_wide_is_high_at_cal_en_and_toggled_in_the_search():
    wide = calibrate.wide_toggle(VDD)
    data = wide_raw(wide)
    calibrate.check_wide_toggle(data, VDD)
    time = data.vector("time").real
    low = time[data.vector("v(wide)").real < VDD / 2]
    assert low[0] == pytest.approx(5e-6 + 0.30e-3, abs=1e-8)
    assert low[-1] == pytest.approx(5e-6 + 0.45e-3, abs=1e-8)


@pytest.mark.parametrize("wide", ["pwl(0 1.2 1 1.2)", "pwl(0 0 1 0)"])
def test_run_without_the_wide_toggle_fails(wide):
    with pytest.raises(calibrate.CalibrationError, match="wide"):
        calibrate.check_wide_toggle(wide_raw(wide), VDD)


def test_seed_from_the_environment(monkeypatch):
    class Args:
        seed = None
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert calibrate.seed_of(Args()) is None
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert calibrate.seed_of(Args()) == 7
    Args.seed = 3
    assert calibrate.seed_of(Args()) == 3


def test_deck_wires_the_model_and_the_calibrator(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    values = calibrate.pads(VDD, calibrate.step_up(5e-6, VDD), calibrate.wide_toggle(VDD))
    values.update(stop=1e-3, saved=calibrate.SAVED)
    deck = calibrate.deck_text(values, tmp_path / "cosim.vvp", tmp_path / "x.raw",
                               [tmp_path / "cards.inc", tmp_path / "model.sp"], False, "50k")
    assert "lowifpole_model" in deck and "cards.inc" in deck
    assert "rsip     sourceip  inip   50k" in deck
    assert "stop when v(done_late) > 0.6" in deck
    assert "rwide    wide_source    wide         1k" in deck
    assert "{" not in deck.split("bclk_ref")[0]
