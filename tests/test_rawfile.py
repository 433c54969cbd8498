# ----------------------------------------------------------------------------
# test_rawfile.py : raw files from ngspice, whole and garbled
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from lowifpole import rawfile

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    raw = folder / "rc.raw"
    deck = folder / "rc.sp"
    deck.write_text((CASES / "rc_lowpass.sp").read_text().replace("{raw}", raw.name))
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return raw


def test_reads_corner_of_rc(rc_raw):
    data = rawfile.read(rc_raw)
    freq = data.vector("frequency").real
    out = data.vector("v(out)")
    at_corner = np.interp(1e3, freq, np.abs(out))
    assert at_corner == pytest.approx(1 / np.sqrt(2), rel=0.01)
    phase = np.degrees(np.angle(out[np.argmin(abs(freq - 1e3))]))
    assert phase == pytest.approx(-45, abs=1)


def test_missing_vector_fails(rc_raw):
    data = rawfile.read(rc_raw)
    with pytest.raises(rawfile.RawError, match="no vector"):
        data.vector("v(nowhere)")


def test_truncated_file_fails(rc_raw, tmp_path):
    bad = tmp_path / "cut.raw"
    bad.write_bytes(rc_raw.read_bytes()[:-200])
    with pytest.raises(rawfile.RawError):
        rawfile.read(bad)


def test_garbled_header_fails(tmp_path):
    bad = tmp_path / "garbled.raw"
    bad.write_bytes(b"Title: x\nPlotname: AC Analysis\nNo. Variables: two\n"
                    b"No. Points: 5\nBinary:\n\x00\x01\x02")
    with pytest.raises(rawfile.RawError):
        rawfile.read(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError, match="no such"):
        rawfile.read(tmp_path / "none.raw")
