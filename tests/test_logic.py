# Tests of the controller bench scripts

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "logic")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402


def run_script(script, *arguments):
    """Run a bench script and return its exit code and output."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)] + list(arguments),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result.returncode, result.stdout


def count_lines(text, name):
    return [line for line in text.splitlines() if line.startswith(f"{name} = ")]


# Count parsing

def test_count_among_other_lines():
    text = "logic: 3 wakes\nFAIL at 1.0 us: trim\nfailures = 7\nvga_logic_bench.sv:9: $finish called\n"
    assert logic.read_count(text, "failures") == 7


def test_count_zero_and_large():
    assert logic.read_count("failures = 0\n", "failures") == 0
    assert logic.read_count("failures = 70\n", "failures") == 70


def test_count_by_name():
    text = "unknown_outputs = 4\nfailures = 1\n"
    assert logic.read_count(text, "failures") == 1
    assert logic.read_count(text, "unknown_outputs") == 4


@pytest.mark.parametrize("text", [
    "",
    "logic: 3 wakes\n",
    "unknown_outputs = 4\n",
    "failures = seven\n",
    "failures = 3.5\n",
    "failures = -1\n",
    "failures =\n",
    "failures = 1 2\n",
    "failures = 0\nfailures = 1\n",
])
def test_count_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.read_count(text, "failures")


# Whole script on small benches

def test_script_prints_count_once(tmp_path):
    status, output = run_script("logic.py", "--bench", os.path.join(CASES, "count_bench.sv"),
                                "--top", "count_bench", "--out", str(tmp_path))
    assert status == 0, output
    assert count_lines(output, "failures") == ["failures = 2"]
    assert output.count("FAIL at") == 2


@pytest.mark.parametrize("bench", ["silent_bench", "broken_bench", "twice_bench", "absent_bench"])
def test_script_fails_without_one_count(tmp_path, bench):
    status, output = run_script("logic.py", "--bench", os.path.join(CASES, f"{bench}.sv"),
                                "--top", bench, "--out", str(tmp_path))
    assert status != 0, output
    assert count_lines(output, "failures") == []


def test_script_fails_without_model(tmp_path):
    status, output = run_script("logic.py", "--model", os.path.join(CASES, "absent_model.sv"),
                                "--out", str(tmp_path))
    assert status != 0, output
    assert count_lines(output, "failures") == []


# Reset test

def test_reset_clean_controller(tmp_path):
    status, output = run_script("reset.py", "--out", str(tmp_path))
    assert status == 0, output
    assert count_lines(output, "unknown_outputs") == ["unknown_outputs = 0"]


def test_reset_counts_lost_reset(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "rtl", "vga_ctrl.sv"), copy / "rtl" / "vga_ctrl.sv")
    patch = os.path.join(CASES, "reset_lost_ready.patch")
    subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=copy, check=True)
    status, output = run_script("reset.py", "--rtl", str(copy / "rtl" / "vga_ctrl.sv"),
                                "--out", str(tmp_path / "run"))
    assert status == 0, output
    lines = count_lines(output, "unknown_outputs")
    assert len(lines) == 1
    assert logic.read_count(lines[0], "unknown_outputs") > 0
    assert "UNKNOWN at" in output
