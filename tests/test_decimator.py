import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_bench(tmp_path, bench):
    binary = tmp_path / "bench.vvp"
    sources = [ROOT / "rtl/ardelt_decim.sv", ROOT / "tests/cases" / bench]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = int(value)
    return values


def test_all_ones_frame(tmp_path):
    values = run_bench(tmp_path, "decimator_all_ones.sv")
    assert values["raw"] == 8384
    assert values["code"] == 4192
    assert values["ready"] == 1
