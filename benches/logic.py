import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 300          # s, each compile and each run; both benches take under a second
SOURCES = ["ardelt_model.sv", "ardelt_seq.sv", "ardelt_decim.sv", "ardelt_logic.sv"]
FAILED_PREFIX = "failed check "


class BenchError(Exception):
    pass


# PARSING

def count(log, name):
    """The count N of the one line 'name = N' in a log."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name} =' lines: {lines}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled line '{lines[0]}'")
    return int(match.group(1))


def parse_failures(log):
    """failures = N from the self-checking bench, which must end with it after N named failures."""
    failures = count(log, "failures")
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    if not lines[-1].startswith("failures"):
        raise BenchError(f"the bench does not end with its failures line but with '{lines[-1]}'")
    named = sum(1 for line in lines if line.startswith(FAILED_PREFIX))
    if named != failures:
        raise BenchError(f"failures = {failures}, but {named} failed checks are named")
    return failures


def parse_unknown_outputs(log):
    return count(log, "unknown_outputs")


def parse_wrong_reset_values(log):
    return count(log, "wrong_reset_values")


# RUNS

def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT} s, see {log}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}:\n{tail}")
    return result


def simulate(bench, rtl, folder):
    """Compile one bench with the logic and the model, run it and return its log."""
    binary = folder / f"{bench}.vvp"
    sources = [rtl / name for name in SOURCES] + [ROOT / "benches" / f"{bench}.sv"]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BenchError(f"missing sources: {missing}")
    start = time.monotonic()
    compiled = run(["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(binary), *map(str, sources)],
                   folder, folder / f"{bench}.compile.log")
    if compiled.stderr.strip():
        print(compiled.stderr.strip(), file=sys.stderr)
    result = run(["vvp", "-n", str(binary)], folder, folder / f"{bench}.log")
    print(f"{bench}: compiled and ran in {time.monotonic() - start:.1f} s", file=sys.stderr)
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="Self-checking logic bench and reset test in Icarus")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic and model sources")
    args = parser.parse_args()
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("logic: neither --out nor SIGNOFF_DIR is given", file=sys.stderr)
        return 2
    folder = Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = Path(args.rtl).resolve()
    try:
        failures = parse_failures(simulate("logic_bench", rtl, folder))
        reset_log = simulate("logic_reset", rtl, folder)
        unknown_outputs = parse_unknown_outputs(reset_log)
        wrong_reset_values = parse_wrong_reset_values(reset_log)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"wrong_reset_values = {wrong_reset_values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
