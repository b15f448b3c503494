import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_command", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

BENCH_LOG = """channel late: 36 codes
failed check late/code_count at 2355.472 us: CODE 98, the bench counts 99 less 0
failed check early/first_ready_clocks at 2175.784 us: first READY 277 clocks after BIAS_OK, 276 expected
check code_count: 57 instances
failures = 2
"""


def run_logic(out, rtl=None):
    command = [sys.executable, str(ROOT / "benches/logic.py"), "--out", str(out)]
    if rtl:
        command += ["--rtl", str(rtl)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)


def figures(stdout):
    return dict((name, int(value)) for name, value in
                (line.split(" = ") for line in stdout.splitlines()))


# PARSERS

def test_failures_known_count():
    assert logic.parse_failures(BENCH_LOG) == 2


def test_failures_zero():
    assert logic.parse_failures("check code_count: 57 instances\nfailures = 0\n") == 0


@pytest.mark.parametrize("log", ["failures = 0\nfailures = 3\n", "failures = 3\nfailures = 0\n"])
def test_failures_two_counts(log):
    with pytest.raises(logic.BenchError):
        logic.parse_failures(log)


@pytest.mark.parametrize("log", [
    "",
    "check code_count: 57 instances\n",
    "failures = \n",
    "failures = two\n",
    "failures = -1\n",
    "failures = 3x\n",
    "failures: 0\n",
])
def test_failures_missing_or_garbled(log):
    with pytest.raises(logic.BenchError):
        logic.parse_failures(log)


def test_failures_must_end_the_log():
    with pytest.raises(logic.BenchError):
        logic.parse_failures("failures = 0\nfailed check late/code_count at 1 us: CODE 1\n")


def test_failures_must_match_named_checks():
    with pytest.raises(logic.BenchError):
        logic.parse_failures(BENCH_LOG.replace("failures = 2", "failures = 1"))


def test_unknown_outputs_known_count():
    log = "clock edges 1519, bits checked 57722, READY pulses 3\nunknown_outputs = 17\n"
    assert logic.parse_unknown_outputs(log) == 17


RESET_LOG = "clock edges 2035, bits checked 89540, READY pulses 3, gain frames 2\nwrong_reset_values = 4\nunknown_outputs = 0\n"


def test_wrong_reset_values_known_count():
    assert logic.parse_wrong_reset_values(RESET_LOG) == 4
    assert logic.parse_unknown_outputs(RESET_LOG) == 0


COUNTS = [("unknown_outputs", logic.parse_unknown_outputs),
          ("wrong_reset_values", logic.parse_wrong_reset_values)]


@pytest.mark.parametrize("name, parse", COUNTS)
def test_two_counts_in_both_orders(name, parse):
    for log in [f"{name} = 0\n{name} = 5\n", f"{name} = 5\n{name} = 0\n"]:
        with pytest.raises(logic.BenchError):
            parse(log)


@pytest.mark.parametrize("name, parse", COUNTS)
def test_count_missing_or_garbled(name, parse):
    for log in ["", "clock edges 1519\n", f"{name} = x\n", f"{name} = 1.5\n", f"{name} = \n", f"{name} = -3\n"]:
        with pytest.raises(logic.BenchError):
            parse(log)


# BENCHES

def test_time_out_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "TIMEOUT", 1e-3)
    with pytest.raises(logic.BenchError):
        logic.simulate("logic_bench", ROOT / "rtl", tmp_path)


def test_real_rtl(tmp_path):
    result = run_logic(tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0, "wrong_reset_values": 0}


def test_broken_rtl_prints_no_figure(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    decimator = tmp_path / "rtl/ardelt_decim.sv"
    decimator.write_text(decimator.read_text().replace("endmodule", ""))
    result = run_logic(tmp_path / "run", tmp_path / "rtl")
    assert result.returncode != 0
    assert result.stdout == ""
