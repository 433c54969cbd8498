# ----------------------------------------------------------------------------
# test_logic.py : trim register bench, stimulus and readings
# ----------------------------------------------------------------------------

import re
import shutil

import numpy as np
import pytest

from lowifpole import logic, rawfile, trim

VDD = 1.2


def frames(stimulus):
    """Bits clocked in before each rising edge of sen, from the rows."""
    found, bits = [], []
    previous = (1, 0, 0, 0)
    for row in stimulus.rows:
        _, sclk, sdi, sen = row
        if sclk and not previous[1]:
            bits.append(sdi)
        if sen and not previous[3]:
            found.append(bits)
            bits = []
        previous = row
    return found


def replay_log(codes, count=None):
    lines = [f"tick {tick} {code}" for tick, code in enumerate(codes)]
    lines.append(f"ticks = {len(codes) if count is None else count}")
    return "\n".join(lines) + "\n"


# ============================================================================
# Stimulus
# ============================================================================

def test_codes_are_sent_msb_first_in_five_clocks():
    stimulus = logic.plan()
    sent = [bits for bits in frames(stimulus) if len(bits) == 5]
    codes = [int("".join(map(str, bits)), 2) for bits in sent]
    assert codes[:trim.CODES] == list(range(trim.CODES))
    assert codes[-1] == 16 and sent[-1] == [1, 0, 0, 0, 0]


def test_bad_frames_are_present():
    lengths = [len(bits) for bits in frames(logic.plan())]
    assert lengths.count(4) == 2
    assert lengths.count(6) == 2
    assert lengths.count(0) == 2
    split = lengths.index(3)
    assert lengths[split:split + 3] == [3, 0, 2]


def test_reset_falls_after_time_zero():
    rows = logic.plan().rows
    assert rows[0][0] == 1
    assert any(row[0] == 0 for row in rows[:20])


def test_sen_high_for_one_period_with_sclk_low():
    rows = logic.plan().rows
    rises = [index for index in range(1, len(rows))
             if rows[index][3] and not rows[index - 1][3]]
    assert len(rises) == len(frames(logic.plan()))
    for index in rises:
        assert [row[3] for row in rows[index:index + 3]] == [1, 1, 0]
        assert rows[index][1] == 0 and rows[index + 1][1] == 0


def test_checks_expect_the_right_codes():
    checks = {check.name: check for check in logic.plan().checks}
    assert checks["bare_sen"].code == 16
    assert checks["code_05"].code == 5 and checks["code_05"].current
    assert checks["six_clocks_at_31"].code == 31
    assert not checks["split_frame"].current


def test_pwl_edges_and_levels():
    text = logic.pwl([0, 0, 1, 1, 0], VDD)
    numbers = re.findall(r"([\d.]+)n ([\d.]+)", text)
    times = [float(time) for time, _ in numbers]
    levels = [float(level) for _, level in numbers]
    assert times == [0, 100, 105, 200, 205, 250]
    assert levels == [0, 0, 1.2, 1.2, 0, 0]


def test_pwl_times_rise_late_in_a_long_run():
    levels = [0, 1] * 3000
    times = [float(time) for time in re.findall(r"([\d.]+)n", logic.pwl(levels, VDD))]
    assert np.all(np.diff(times) > 0)


# ============================================================================
# Icarus logs
# ============================================================================

def test_replay_log_reads():
    assert logic.parse_ticks(replay_log(["xxxxx", "10000", "00101"]), 3) == [
        "xxxxx", "10000", "00101"]


@pytest.mark.parametrize("text", [
    "",
    replay_log(["10000", "10000"])[:-10],
    replay_log(["10000", "10000"], count=3),
    replay_log(["10000", "1000"]),
    replay_log(["10000", "10000"]).replace("tick 1", "tick 0"),
    replay_log(["10000", "10000"]) + "Segmentation fault\n",
])
def test_garbled_or_short_replay_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_ticks(text, 2)


def test_code_of_unknown_is_none():
    assert logic.code_of("10000") == 16
    assert logic.code_of("1x000") is None


def test_reset_figures_read():
    text = "reset, inputs x  t 10000\nreset_unknowns = 2\nreset_errors = 0\n"
    assert logic.parse_figures(text, ["reset_unknowns", "reset_errors"]) == {
        "reset_unknowns": 2, "reset_errors": 0}


@pytest.mark.parametrize("text", [
    "",
    "reset_unknowns = 0\n",
    "reset_unknowns = x\nreset_errors = 0\n",
    "reset_unknowns = -1\nreset_errors = 0\n",
    "reset_unknowns = 0\nreset_unknowns = 0\nreset_errors = 0\n",
])
def test_missing_or_garbled_reset_figures_fail(text):
    with pytest.raises(logic.LogicError):
        logic.parse_figures(text, ["reset_unknowns", "reset_errors"])


@pytest.mark.parametrize("line", [
    "Warning : voltage source vsclk has non-increasing PWL time points.",
    "Warning simulated event is in the past:",
    "Failed to load simulation binary. Try setting LD_LIBRARY_PATH.",
])
def test_cosim_trouble_fails(line):
    logic.check_log("Circuit: * bench\n")
    with pytest.raises(logic.LogicError):
        logic.check_log(f"Circuit: * bench\n{line}\n")


def test_serial_checks_keep_their_count():
    assert logic.check_count(logic.plan().checks, trim.CODES) == 113


CAL_TARGET = 13


def calibration_checks():
    stimulus = logic.calibration_plan(logic.plan(), CAL_TARGET)
    return stimulus, {check.name: check for check in stimulus.checks}


def test_calibration_cases_follow_the_serial_checks():
    stimulus, checks = calibration_checks()
    names = [check.name for check in stimulus.checks]
    assert names.index("code_16_msb_first") < names.index("old_code_written")
    assert names[-9:] == ["pd_mid_search", "after_pd_abort", "cal_en_mid_search",
                          "calibration", "serial_after_cal_done", "second_search_started",
                          "second_calibration", "calibration_wide_high",
                          "calibration_wide_toggled"]
    # the old code's write is replayed, the calibration cases are not, and
    # each mode case is held to the plain calibration once more
    assert logic.check_count(stimulus.checks, trim.CODES) == 113 + 2 + 9 + 2


def test_aborts_keep_the_old_code_with_cal_done_low():
    stimulus, checks = calibration_checks()
    assert logic.OLD_CODE not in (trim.RESET_CODE, logic.WRITTEN_CODE, CAL_TARGET)
    pd_check, cal_en_check = checks["pd_mid_search"], checks["cal_en_mid_search"]
    assert stimulus.controls[pd_check.tick] == (1, 1)
    assert stimulus.controls[cal_en_check.tick] == (0, 0)
    for check in (pd_check, checks["after_pd_abort"], cal_en_check):
        assert (check.code, check.done, check.replay) == (logic.OLD_CODE, False, False)
    # each abort comes mid-search, past the first bit
    rise = stimulus.controls.index((1, 0))
    assert (pd_check.tick - rise) * logic.TICK > 2305 / 16e6


def test_calibrations_expect_the_trim_code_and_cal_done():
    stimulus, checks = calibration_checks()
    for name in ("calibration", "second_calibration"):
        check = checks[name]
        assert (check.code, check.tolerance, check.done) == (CAL_TARGET, 1, True)
        assert stimulus.controls[check.tick] == (1, 0)
    search = checks["calibration"].tick - checks["cal_en_mid_search"].tick
    assert search * logic.TICK > logic.SEARCH
    assert checks["serial_after_cal_done"].code == logic.WRITTEN_CODE
    assert checks["serial_after_cal_done"].done is True
    assert checks["second_search_started"].done is False


def test_judge_reads_tolerance_and_cal_done():
    check = logic.Check("calibration", 0, 13, tolerance=1, done=True, replay=False)
    assert logic.judge([check], {"calibration": 14}, {}, {}, {"calibration": True}) == []
    assert len(logic.judge([check], {"calibration": 15}, {}, {}, {"calibration": True})) == 1
    assert len(logic.judge([check], {"calibration": None}, {}, {}, {"calibration": True})) == 1
    for done in (False, None):
        failures = logic.judge([check], {"calibration": 13}, {}, {}, {"calibration": done})
        assert [name for name, _ in failures] == ["calibration"]


def test_moved_cards_scale_only_the_node_admittance(tmp_path):
    cards = logic.model.MODEL_DIR / "lowifpole_params_tt.inc"
    moved = logic.moved_cards(tmp_path, cards, "up", 0.5)
    before, after = logic.model.read_parameters(cards), logic.model.read_parameters(moved)
    for block in before:
        for name, value in before[block].items():
            scale = 1.0
            if block.startswith("pole") and name in logic.NODE_SCALED:
                scale = 0.5
            if block.startswith("pole") and name in logic.NODE_INVERSE:
                scale = 2.0
            assert after[block][name] == pytest.approx(scale * value, rel=1e-8)
    assert after["pole1"]["c_fix"] * after["pole1"]["r_x"] == pytest.approx(
        before["pole1"]["c_fix"] * before["pole1"]["r_x"], rel=1e-8)


# ============================================================================
# Readings
# ============================================================================

def fake_raw(pins, current=None):
    time = np.array([0.0, 1e-6, 2e-6])
    vectors = {"time": time,
               "i(vsupply)": -np.full(3, 1e-4) if current is None else current}
    for k, level in zip((4, 3, 2, 1, 0), pins):
        vectors[f"v(t{k})"] = np.full(3, level * VDD)
    return rawfile.RawData("fake", list(vectors), vectors)


def test_pins_read_msb_first():
    assert logic.read_pins(fake_raw([1, 0, 0, 0, 0]), VDD, np.array([1.5e-6])) == [16]
    assert logic.read_pins(fake_raw([0, 0, 0, 1, 1]), VDD, np.array([1.5e-6])) == [3]


def test_cal_done_reads_three_ways():
    time = np.array([0.0, 1e-6, 2e-6])
    vectors = {"time": time, "v(cal_done)": np.array([0.0, 0.6, 1.2])}
    data = rawfile.RawData("fake", list(vectors), vectors)
    assert logic.read_done(data, VDD, np.array([0.0, 1e-6, 2e-6])) == [False, None, True]


def test_pin_halfway_reads_unknown():
    assert logic.read_pins(fake_raw([1, 0, 0.5, 0, 0]), VDD, np.array([1.5e-6])) == [None]


def test_pins_past_the_run_fail():
    with pytest.raises(logic.LogicError):
        logic.read_pins(fake_raw([1, 0, 0, 0, 0]), VDD, np.array([3e-6]))


def test_mean_current():
    data = fake_raw([1, 0, 0, 0, 0], current=-np.array([1e-4, 2e-4, 3e-4]))
    assert logic.mean_current(data, 0, 2e-6) == pytest.approx(2e-4)
    with pytest.raises(logic.LogicError):
        logic.mean_current(data, 2.5e-6, 3e-6)


# ============================================================================
# Checks
# ============================================================================

FIXED = 45e-6
UNIT = 2.6e-6


def law_currents(units=trim.dac_units):
    return {code: FIXED + UNIT * units(code) for code in range(trim.CODES)}


def test_currents_on_the_law_pass():
    errors = logic.pole_current_errors(law_currents())
    assert max(abs(error) for error in errors.values()) < 1e-12


def test_swapped_low_bits_fail_on_the_current():
    def swapped(code):
        low = ((code & 1) << 1) | ((code >> 1) & 1)
        return trim.dac_units((code & ~3) | low)
    errors = logic.pole_current_errors(law_currents(swapped))
    assert errors[1] == pytest.approx(1 / 17)
    assert errors[2] == pytest.approx(-1 / 18)
    assert errors[3] == pytest.approx(0, abs=1e-12)


def test_current_that_does_not_follow_the_code_fails():
    flat = {code: 1e-4 for code in range(trim.CODES)}
    errors = logic.pole_current_errors(flat)
    assert all(np.isinf(error) for error in errors.values())
    failures = logic.judge([], {}, {}, errors)
    assert len(failures) == trim.CODES


def test_judge_counts_each_kind():
    checks = [logic.Check("a", 0, 16), logic.Check("b", 1, 5, current=True)]
    assert logic.judge(checks, {"a": 16, "b": 5}, {"a": 16, "b": 5}, {5: 0.01}) == []
    failures = logic.judge(checks, {"a": 1, "b": 5}, {"a": 16, "b": None}, {5: -0.03})
    assert [name for name, _ in failures] == ["a", "a/replay", "b/replay", "code_05/current"]


def test_model_filter_lines(monkeypatch, tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    subcircuit, includes = logic.filter_files(tmp_path, "model")
    assert subcircuit == "lowifpole_model"
    assert [path.name for path in includes] == ["lowifpole_model.sp", "lowifpole_params_tt.inc"]
    spiceinit = (tmp_path / ".spiceinit").read_text()
    assert "psp103.osdi" in spiceinit and "lowifpole_pole.osdi" in spiceinit

    (tmp_path / "header.spice").write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = logic.deck_text(logic.plan(), VDD, tmp_path / "cosim.vvp", tmp_path / "x.raw",
                           subcircuit, includes)
    assert "lowifpole_params_tt.inc" in deck and "decision wide vdd 0  lowifpole_model" in deck
    assert "bclk_ref clk_ref_pin    0  v = 0.6 * (1 + tanh(" in deck


def test_transistor_filter_lines(tmp_path):
    assert logic.filter_files(tmp_path, "transistors") == ("lowifpole", [])


def test_missing_model_cards_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    with pytest.raises(logic.LogicError):
        logic.filter_files(tmp_path, "model")


# ============================================================================
# Testbenches in Icarus
# ============================================================================

@pytest.fixture
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def test_reset_test_passes_on_the_register(icarus, tmp_path):
    assert logic.reset_test(tmp_path) == {"reset_unknowns": 0, "reset_errors": 0}


def test_replay_of_one_frame(icarus, tmp_path):
    stimulus = logic.Stimulus()
    stimulus.hold(2)
    stimulus.hold(2, rst_n=0)
    stimulus.hold(2)
    stimulus.frame(trim.bits(22))
    stimulus.hold(2)
    ticks = logic.replay(stimulus, tmp_path)
    assert ticks[0] == "xxxxx"
    assert ticks[3] == "10000"
    assert ticks[-1] == "10110"


# ============================================================================
# Mode cases
# ============================================================================

def rises(levels):
    return [tick for tick in range(1, len(levels)) if levels[tick] and not levels[tick - 1]]


def falls(levels):
    return [tick for tick in range(1, len(levels)) if levels[tick - 1] and not levels[tick]]


def test_wide_stays_low_until_the_mode_cases():
    stimulus, checks = calibration_checks()
    first = rises(stimulus.modes)[0]
    assert first > checks["second_calibration"].tick
    assert len(stimulus.modes) == len(stimulus.rows) == len(stimulus.controls)


def test_wide_is_high_when_cal_en_rises():
    stimulus, checks = calibration_checks()
    cal_en = [control[0] for control in stimulus.controls]
    check = checks["calibration_wide_high"]
    start = rises(cal_en)[-2]
    wide_rise = rises(stimulus.modes)[0]
    assert stimulus.modes[start] == 1 and stimulus.modes[check.tick] == 1
    assert (start - wide_rise) * logic.TICK == pytest.approx(logic.MODE_SETTLE, rel=0.01)
    assert (check.tick - start) * logic.TICK > logic.SEARCH
    assert stimulus.controls[check.tick] == (1, 0)


def test_wide_toggles_mid_search():
    stimulus, checks = calibration_checks()
    cal_en = [control[0] for control in stimulus.controls]
    check = checks["calibration_wide_toggled"]
    start = rises(cal_en)[-1]
    rise, fall = rises(stimulus.modes)[-1], falls(stimulus.modes)[-1]
    assert stimulus.modes[start] == 0 and stimulus.modes[check.tick] == 0
    # the toggle lies past the first bit and ends before the last one
    assert (rise - start) * logic.TICK > (2305 + 64) / 16e6
    assert (fall - start) * logic.TICK < 4 * 2305 / 16e6
    assert (check.tick - start) * logic.TICK > logic.SEARCH
    assert all(control == (1, 0) for control in stimulus.controls[start:check.tick + 1])


def test_mode_cases_expect_the_plain_calibration():
    _, checks = calibration_checks()
    for name in ("calibration_wide_high", "calibration_wide_toggled"):
        check = checks[name]
        assert (check.code, check.tolerance, check.done, check.same_as) == (
            CAL_TARGET, 1, True, "calibration")


@pytest.mark.parametrize("plain, wide, count", [(13, 13, 0), (13, 14, 1), (14, 13, 1),
                                                (13, None, 2), (None, 13, 1)])
def test_judge_holds_a_mode_case_to_the_plain_code(plain, wide, count):
    checks = [logic.Check("calibration", 0, 13, tolerance=1, replay=False),
              logic.Check("calibration_wide_high", 1, 13, tolerance=1, replay=False,
                          same_as="calibration")]
    read = {"calibration": plain, "calibration_wide_high": wide}
    failures = logic.judge(checks, read, {}, {})
    assert len([name for name, _ in failures if name.startswith("calibration_wide")]) == count


def test_wide_pin_in_the_deck(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    stimulus = logic.calibration_plan(logic.plan(), CAL_TARGET)
    deck = logic.deck_text(stimulus, VDD, tmp_path / "cosim.vvp", tmp_path / "x.raw",
                           "lowifpole", [])
    line = next(line for line in deck.splitlines() if line.startswith("vwide"))
    levels = [float(level) for level in re.findall(r"n ([\d.]+)", line)]
    assert levels[0] == 0 and max(levels) == pytest.approx(VDD)
    assert re.search(r"^rwide\s+wide_source\s+wide\s+1k$", deck, re.M)
