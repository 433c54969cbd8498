# ----------------------------------------------------------------------------
# test_detector_model.py : compiled detector model against its equations
# ----------------------------------------------------------------------------

import math
import pathlib
import shutil
import subprocess

import pytest

from lowifpole import rawfile, runner

CASES = pathlib.Path(__file__).parent / "cases"
OSDI = runner.ROOT / "build" / "model" / "lowifpole_detector.osdi"

GM = 10e-6
C_INT = 10e-12
AMPLITUDE = 10e-3
START = 1e-6
PERIODS = 20
PERIOD = 0.5e-6


def detector_run(folder, phase=0.0, swapped=False, en=1.2, parameters=None):
    """Integral and decision at the end of PERIODS whole periods of a 2 MHz
    tone of AMPLITUDE differential volts, phase in degrees against the chop
    square; raises CalledProcessError when ngspice fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make model")
    values = {"gm": GM, "c_int": C_INT, "i_tail": 2e-6}
    values.update(parameters or {})
    stop = START + PERIODS * PERIOD
    deck = folder / "detector.sp"
    deck.write_text((CASES / "detector.sp").read_text().format(
        parameters=" ".join(f"{name}={value}" for name, value in values.items()),
        en=en, start=START, start_edge=START + 1e-9, half=AMPLITUDE / 2, phase=phase,
        opposite=phase + 180, chop="chop_b" if swapped else "chop",
        chop_b="chop" if swapped else "chop_b", stop=stop, raw="detector.raw"))
    (folder / ".spiceinit").write_text(f"osdi '{OSDI}'\n")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0 or "error" in log.lower() or not (folder / "detector.raw").is_file():
        raise subprocess.CalledProcessError(proc.returncode, "ngspice", log)
    data = rawfile.read(folder / "detector.raw")
    return (data.vector("v(ndut#integral)").real[-1],
            data.vector("v(decision)").real[-1])


def expected_integral(phase):
    """-gm A (2/pi) cos(phase) T / C_int: the tone's mean product with a
    unit square over whole periods, negative because the pair is PMOS."""
    return -GM * AMPLITUDE * 2 / math.pi * math.cos(math.radians(phase)) * PERIODS * PERIOD / C_INT


@pytest.mark.parametrize("phase", [0.0, 60.0, 180.0])
def test_known_phase_gives_its_integral(tmp_path, phase):
    integral, decision = detector_run(tmp_path, phase)
    assert integral == pytest.approx(expected_integral(phase), rel=0.03)
    assert decision == pytest.approx(1.2 if integral > 0 else 0.0, abs=0.01)


def test_swapped_chop_gives_the_opposite_sign(tmp_path):
    straight, _ = detector_run(tmp_path, 30.0)
    swapped, decision = detector_run(tmp_path, 30.0, swapped=True)
    assert straight < -0.02
    assert swapped == pytest.approx(-straight, rel=0.03)
    assert decision == pytest.approx(1.2, abs=0.01)


def test_quadrature_tone_leaves_no_integral(tmp_path):
    integral, _ = detector_run(tmp_path, 90.0)
    assert abs(integral) < 0.03 * abs(expected_integral(0.0))


def test_input_offset_is_chopped_away(tmp_path):
    plain, _ = detector_run(tmp_path, 45.0)
    offset, _ = detector_run(tmp_path, 45.0, parameters={"v_offset": 5e-3})
    assert offset == pytest.approx(plain, rel=0.03)


def test_swing_is_bounded(tmp_path):
    integral, _ = detector_run(tmp_path, 180.0, parameters={"c_int": 0.5e-12})
    assert expected_integral(180.0) * 20 > 1.0
    assert 0.35 < integral < 0.42


def test_disabled_detector_holds_zero_and_low(tmp_path):
    integral, decision = detector_run(tmp_path, 0.0, en=0.0)
    assert abs(integral) < 1e-3
    assert decision == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("parameters", [{"c_int": -10e-12}, {"gm": 0}, {"v_swing": "x"}])
def test_garbled_parameters_fail(tmp_path, parameters):
    with pytest.raises(subprocess.CalledProcessError):
        detector_run(tmp_path, 0.0, parameters=parameters)
