# ----------------------------------------------------------------------------
# test_datasheet.py : datasheet generator against a made-up run
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import datasheet  # noqa: E402


def write_log(run, bench, folder, text):
    path = run / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


# ============================================================================
# Figures of a run folder
# ============================================================================

def test_figures_read_as_printed(tmp_path):
    write_log(tmp_path, "ac", "tt", "code = 12\nf0_mhz = 1.98152\nirr_db = -3.5e1\n")
    assert datasheet.figures(tmp_path, "ac", "tt") == {
        "code": 12.0, "f0_mhz": 1.98152, "irr_db": -35.0}


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.RunError):
        datasheet.figures(tmp_path, "ac", "tt")


def test_missing_figure_fails(tmp_path):
    write_log(tmp_path, "ac", "tt", "error: passband lies on negative frequencies\n")
    with pytest.raises(datasheet.RunError):
        datasheet.figure(tmp_path, "ac", "tt", "f0_mhz")


def test_garbled_value_is_not_a_figure(tmp_path):
    write_log(tmp_path, "ac", "tt", "f0_mhz = 1.9x8\n")
    with pytest.raises(datasheet.RunError):
        datasheet.figure(tmp_path, "ac", "tt", "f0_mhz")


def test_samples_need_every_sample(tmp_path):
    for k in range(1, datasheet.SAMPLES):
        write_log(tmp_path, "ac", f"tt_sample_{k}", f"irr_db = {20 + k}\n")
    with pytest.raises(datasheet.RunError):
        datasheet.sample_values(tmp_path, "ac", "tt", "irr_db")


# ============================================================================
# Tables
# ============================================================================

def test_characteristics_take_min_typ_max_over_corners(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CHARACTERISTICS", [
        ("Bandwidth", "ac", "bw_mhz", "MHz", "{:.3f}", "S+X")])
    for corner, value in (("tt", 0.994), ("slow_cold", 0.966), ("fast_hot", 1.024)):
        write_log(tmp_path, "ac", corner, f"bw_mhz = {value}\n")
    lines = datasheet.characteristics_table(tmp_path)
    assert lines[3].split() == ["Bandwidth", "0.966", "0.994", "1.024", "MHz", "S+X"]


def test_mismatch_statistics_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "MISMATCH", [
        ("worst", "ac", "irr_db", "dB", "{:.1f}", "min"),
        ("mean", "ac", "irr_db", "dB", "{:.1f}", "mean")])
    for corner, rising in (("tt", True), ("slow_cold", False), ("fast_hot", True)):
        for k in range(1, datasheet.SAMPLES + 1):
            value = 20 + k if rising else 20 + datasheet.SAMPLES + 1 - k
            write_log(tmp_path, "ac", f"{corner}_sample_{k}", f"irr_db = {value}\n")
    lines = datasheet.mismatch_table(tmp_path)
    assert lines[3].split()[1:4] == ["21.0", "21.0", "21.0"]
    assert lines[4].split()[1:4] == ["35.5", "35.5", "35.5"]


def test_block_is_replaced_once(tmp_path):
    text = "a\n.. begin generated run\n\nold\n\n.. end generated run\nb\n"
    result = datasheet.replace_block(text, "run", ["new"])
    assert "old" not in result and "new" in result
    assert result.startswith("a\n") and result.endswith("b\n")


def test_missing_block_fails():
    with pytest.raises(datasheet.RunError):
        datasheet.replace_block("no markers here\n", "run", ["new"])


# ============================================================================
# Outputs in power-down
# ============================================================================

def pd_cycle():
    time = np.linspace(0, 80e-6, 8001)
    pd = np.where((time > 2e-6) & (time < 54e-6), 1.2, 0.0)
    falling = np.interp(time, [0, 54e-6, 54.5e-6, 56e-6, 58e-6, 80e-6],
                        [0.6, 0.55, 0.05, 0.15, 0.6, 0.6])
    return time, pd, [falling, falling + 0.01, falling, falling + 0.02]


def test_pd_outputs_level_and_dip():
    time, pd, outputs = pd_cycle()
    (lowest, highest), dip = datasheet.pd_outputs(time, pd, outputs, 1.2)
    assert lowest == pytest.approx(0.55, abs=0.002)
    assert highest == pytest.approx(0.571, abs=0.002)
    # under 0.2 V from 54.35 us to about 56.25 us
    assert dip[0] == pytest.approx(0.35e-6, abs=0.02e-6)
    assert dip[1] == pytest.approx(2.25e-6, abs=0.05e-6)


def test_pd_outputs_without_dip():
    time, pd, outputs = pd_cycle()
    _, dip = datasheet.pd_outputs(time, pd, [wave + 0.3 for wave in outputs], 1.2)
    assert dip is None


def test_pd_that_never_falls_fails():
    time, _, outputs = pd_cycle()
    with pytest.raises(datasheet.RunError):
        datasheet.pd_outputs(time, np.where(time > 2e-6, 1.2, 0.0), outputs, 1.2)
