# ----------------------------------------------------------------------------
# test_ctrl.py : control block testbench in Icarus
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from lowifpole import runner

RTL = [runner.ROOT / "rtl" / f"lowifpole_{name}.sv" for name in ("trim", "cal", "ctrl")]
TESTBENCH = runner.ROOT / "benches" / "lowifpole_ctrl_tb.sv"
FAULT = runner.ROOT / "tests" / "faults" / "cal_decision_inverted.patch"
TIMEOUT_S = 300

COUNT_LINE = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
RESULT_LINE = re.compile(r"^threshold (-?\d+): t (\d+) (\d+) (\d+), "
                         r"expected (\d+) (\d+) (\d+)$", re.M)
COMPILE_TROUBLE = re.compile(r"error|sorry|warning", re.I)
THRESHOLDS = range(-1, 33)


class BenchError(RuntimeError):
    pass


def counts(text):
    """(passed, failed) from the testbench's last line; a missing, repeated
    or empty count fails."""
    found = COUNT_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"testbench printed {len(found)} counts")
    passed, failed = map(int, found[0])
    if passed + failed == 0:
        raise BenchError("testbench ran no check")
    return passed, failed


def run_bench(sources, work):
    vvp = work / "ctrl_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    output = built.stdout + built.stderr
    if built.returncode != 0 or COMPILE_TROUBLE.search(output):
        raise BenchError(f"iverilog:\n{output}")
    ran = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    (work / "ctrl_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exit {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


@pytest.fixture
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


# ---- Count reader -----------------------------------------------------------

def test_counts_read():
    text = "search_us = 724.52\nFAIL at 10 ns: idle\n988 passed, 1 failed\n"
    assert counts(text) == (988, 1)


@pytest.mark.parametrize("text", [
    "",
    "988 passed\n",
    "988 passed, x failed\n",
    "0 passed, 0 failed\n",
    "988 passed, 0 failed\n988 passed, 0 failed\n",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(BenchError):
        counts(text)


# ---- Testbench --------------------------------------------------------------

def test_testbench_passes(icarus, tmp_path):
    output = run_bench([TESTBENCH, *RTL], tmp_path)
    passed, failed = counts(output)
    assert failed == 0, "\n".join(line for line in output.splitlines()
                                  if line.startswith("FAIL"))
    assert passed > 900
    results = RESULT_LINE.findall(output)
    assert [int(found[0]) for found in results] == list(THRESHOLDS)
    assert all(found[1:4] == found[4:7] for found in results)


def test_inverted_decision_lands_wrong_codes(icarus, tmp_path):
    copy = tmp_path / "rtl"
    copy.mkdir()
    for path in RTL:
        shutil.copy(path, copy / path.name)
    subprocess.run(["patch", "-s", "-p2", "-d", str(copy), "-i", str(FAULT)], check=True)
    output = run_bench([TESTBENCH, *(copy / path.name for path in RTL)], tmp_path)
    _, failed = counts(output)
    assert failed > 0
    results = RESULT_LINE.findall(output)
    assert len(results) == len(THRESHOLDS)
    wrong = [found for found in results if found[1] != found[4]]
    assert len(wrong) > len(THRESHOLDS) // 2


def test_compile_error_fails(icarus, tmp_path):
    broken = tmp_path / "lowifpole_cal.sv"
    broken.write_text(RTL[1].read_text().replace("endmodule", ""))
    with pytest.raises(BenchError, match="iverilog"):
        run_bench([TESTBENCH, RTL[0], broken, RTL[2]], tmp_path)
