import argparse
import csv
import math
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
NOTE = "doc/crossings.md"

# BENCHES
# One line a bench: the block it judges and its shortest bench in the configuration.
BENCHES = [
    ("ardelt_bias", "bias"),
    ("ardelt_clkgen", "clkgen"),
    ("ardelt_comp", "comp"),
    ("first integrator (sc1 + ota1)", "ota1"),
    ("first integrator (sc1 + ota1)", "calibration_short"),
    ("second integrator (sc2 + ota2)", "ota2"),
]

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class GarbledValues(ValueError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    low: float | None = None
    high: float | None = None
    unit: str = ""
    stretch: bool = False
    temps: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.stretch or (self.low is None and self.high is None):
            return "reported"
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"


@dataclass
class Run:
    bench: str
    corner: str
    command: list
    returncode: int | None = None
    seconds: float = 0.0
    values: dict | None = None
    trouble: str = ""
    causes: dict | None = None


# CONFIGURATION
def extraction_line(drawn):
    if not drawn:
        return "- All runs are on the schematics, without mismatch samples, one run at a time."
    return (f"- Benches simulate the extracted layout of {', '.join(drawn)} and the schematics of the "
            "other blocks, without mismatch samples, one run at a time.")


def load_config(path, root=ROOT):
    """The corners of this file alone, and the benches and rows of it and its includes."""
    data = tomllib.loads(Path(root, path).read_text())
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    benches, rows = [], []
    for include in includes:
        _, more_benches, more_rows = load_config(include, root)
        benches += more_benches
        rows += more_rows
    benches += [bench["name"] for bench in data.get("bench", [])]
    rows += [make_row(spec) for spec in data.get("spec", [])]
    return data.get("corner", []), benches, rows


def drawn_cells(path, root=ROOT):
    """Cells that this file or its includes give a layout, which the benches simulate extracted."""
    data = tomllib.loads(Path(root, path).read_text())
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    cells = [cell for include in includes for cell in drawn_cells(include, root)]
    return cells + [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]


def make_row(spec):
    temps = spec.get("at", {}).get("temp", ())
    if not isinstance(temps, (list, tuple)):
        temps = [temps]
    return Row(
        name=spec["name"],
        figure=spec["figure"],
        low=spec.get("min"),
        high=spec.get("max"),
        unit=spec.get("unit", ""),
        stretch=spec.get("stretch", False),
        temps=tuple(temps),
    )


def rows_of(rows, bench):
    return [row for row in rows if row.bench == bench]


# READING
def read_values(text):
    """Rows of a values.csv from signoff sim: name to (where, value or None)."""
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise GarbledValues(f"header is {lines[0] if lines else 'absent'}, not {VALUES_HEADER}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise GarbledValues(f"line {number} has {len(line)} fields")
        name, where, text_value = line[0], line[1], line[2].strip()
        if name in values:
            raise GarbledValues(f"row {name} appears twice")
        if not text_value:
            values[name] = (where, None)
            continue
        try:
            value = float(text_value)
        except ValueError:
            raise GarbledValues(f"line {number}: {text_value!r} is not a number") from None
        values[name] = (where, None if math.isnan(value) else value)
    return values


def value_at(values, row, corner):
    """The row's value at this corner, or None; a value from elsewhere is garbled."""
    if row.name not in values:
        return None
    where, value = values[row.name]
    words = where.split()
    if not words or words[0] != corner["name"]:
        raise GarbledValues(f"row {row.name} comes from {where!r}, not {corner['name']}")
    conditions = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if row.temps:
        if "temp" not in conditions or float(conditions["temp"]) != float(corner["temp"]):
            raise GarbledValues(f"row {row.name} comes from {where!r}, not temp={corner['temp']}")
    return value


def missing_causes(log_text):
    """Why signoff sim measured no value, by row, from its printed lines."""
    causes = {}
    for line in log_text.splitlines():
        if line.startswith("row ") and ", not measured:" in line:
            name, cause = line[4:].split(", not measured:", 1)
            causes[name] = cause.strip()
    return causes


# JUDGING
def judge(row, value):
    if value is None:
        return "missing"
    if row.stretch or (row.low is None and row.high is None):
        return "reported"
    if row.low is not None and not value >= row.low:
        return "missed"
    if row.high is not None and not value <= row.high:
        return "missed"
    return "met"


# RUNNING
def sim_command(bench, corner, rows, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"],
               "-j", "1", "--samples", "0", "--out", str(folder)]
    if any(row.temps for row in rows):
        command += ["--at", f"temp={corner['temp']}"]
    return command


def run_bench(bench, corner, rows, out):
    folder = out / corner["name"] / bench
    log = out / corner["name"] / f"{bench}.log"
    run = Run(bench, corner["name"], sim_command(bench, corner, rows, folder))
    # signoff empties the folder itself, but a run that stops before that would leave old values
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(run.command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    run.seconds = time.monotonic() - start
    run.returncode = result.returncode
    log_text = log.read_text(errors="replace")
    run.causes = missing_causes(log_text)
    values_file = folder / "spec" / "values.csv"
    if not values_file.exists():
        last = [line for line in log_text.splitlines() if line.strip()]
        run.trouble = f"no values.csv, exit {run.returncode}: {last[-1] if last else 'no output'}"
        return run
    try:
        run.values = read_values(values_file.read_text())
        present = [row for row in rows if value_at(run.values, row, corner) is not None]
    except GarbledValues as error:
        run.values = None
        run.trouble = f"values.csv unreadable: {error}"
        return run
    if rows and not present and run.returncode != 0:
        run.values = None
        causes = [run.causes[row.name] for row in rows if row.name in run.causes]
        run.trouble = causes[0] if causes else f"exit {run.returncode} and no value"
    return run


def outcomes(run, rows, corner):
    """Each row's value and verdict in one run."""
    results = {}
    for row in rows:
        value = None if run.values is None else value_at(run.values, row, corner)
        verdict = judge(row, value)
        if run.values is None:
            verdict = "stopped"
        results[row.name] = (value, verdict)
    return results


# NOTE
def provenance():
    """The commit the runs used, and the circuit and bench files that differ from it."""
    def git(*words):
        # no optional locks, since others work in the same tree
        result = subprocess.run(["git", "--no-optional-locks", *words], cwd=ROOT, capture_output=True, text=True)
        return result.stdout if result.returncode == 0 else None

    head = git("rev-parse", "--short", "HEAD")
    status = git("status", "--porcelain", "--", "analog", "benches", "signoff", "layout")
    if head is None or status is None:
        return "The commit the runs used could not be read."
    changed = [line[3:] for line in status.splitlines() if line[3:] not in (CONFIG, "benches/crossings.py")]
    text = f"The runs used commit {head.strip()}"
    if changed:
        return text + f", with uncommitted changes in {', '.join(changed)}."
    return text + ", with no uncommitted change to the circuits, benches or configurations."


def corner_line(corner):
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    passives = res if res == cap else f"res {res}, cap {cap}"
    return f"| {corner['name']} | {corner['process']} | {passives} | {corner['vdd']:g} | {corner['temp']:g} |"


def cell(value, verdict):
    if verdict in ("stopped", "missing"):
        return verdict
    return f"{value:.4g} {verdict}"


def write_note(path, command, corners, runs, results, rows, all_benches, all_rows, seconds, source):
    blocks = {}
    for block, bench in BENCHES:
        blocks.setdefault(block, []).append(bench)
    names = [corner["name"] for corner in corners]
    swept = sorted({row.name for _, bench in BENCHES for row in rows[bench] if row.temps})
    counts = {}
    for result in results.values():
        for _, verdict in result.values():
            counts[verdict] = counts.get(verdict, 0) + 1

    lines = [
        "# Crossings of the block benches",
        "",
        f"We run each block's shortest bench once at {len(corners)} corners that CI does not run. "
        "CI judges every block bench at tt (1.2 V, 27 C), ss (1.08 V, -40 C, worst-case passives) "
        "and ff (1.32 V, 85 C, best-case passives). The crossings pair supply, temperature, "
        "transistors and passives the other way round. They run outside CI and gate nothing there.",
        "",
        "| Corner | MOS | Resistors and capacitors | VDD (V) | Temperature (C) |",
        "|---|---|---|---|---|",
        *[corner_line(corner) for corner in corners],
        "",
        extraction_line(drawn_cells(CONFIG)),
    ]
    if swept:
        lines.append(
            f"- The rows {', '.join(swept)} sweep temperature in CI (`at = {{temp = ...}}`). "
            "Here they run at the crossing's own temperature only."
        )
    lines += [
        "- A figure is met when it lies within the row's limit, read from the configuration files. "
        "Rows without a limit are reported.",
        "",
        "## Summary",
        "",
        "| Verdict | Figures |",
        "|---|---|",
        *[f"| {verdict} | {counts[verdict]} |" for verdict in
          ("met", "missed", "reported", "missing", "stopped") if verdict in counts],
        "",
    ]

    for block, benches in blocks.items():
        lines += [f"## {block}", ""]
        lines.append("| Figure | Row | Limit | " + " | ".join(names) + " |")
        lines.append("|---|---|---|" + "---|" * len(names))
        for bench in benches:
            for row in rows[bench]:
                cells = [cell(*results[(bench, name)][row.name]) for name in names]
                lines.append(f"| {row.figure} | {row.name} | {row.limit()} | " + " | ".join(cells) + " |")
        lines.append("")

    trouble = []
    for (bench, name), result in results.items():
        run = runs[(bench, name)]
        for row in rows[bench]:
            value, verdict = result[row.name]
            if verdict == "missed":
                trouble.append(f"- {row.name} missed at {name}: {value:.4g} against {row.limit()}.")
            elif verdict == "missing":
                cause = run.causes.get(row.name, "no value in values.csv")
                trouble.append(f"- {row.name} has no value at {name}: {cause}")
        if run.values is None:
            trouble.append(f"- The {bench} bench stopped at {name}: {run.trouble}")
        elif run.returncode != 0 and not any(v in ("missed", "missing") for _, v in result.values()):
            trouble.append(f"- signoff sim of {bench} at {name} exited {run.returncode} with every figure present.")
    for _, bench in BENCHES:
        if not rows[bench]:
            trouble.append(f"- The {bench} bench serves no row in the configuration.")
    lines += ["## Misses and stops", ""]
    lines += trouble or ["None."]
    lines.append("")

    lines += [
        "## Commands",
        "",
        "This note was written by",
        "",
        f"    {command}",
        "",
        f"in {seconds / 60:.1f} minutes on one core. {source} Each run is",
        "",
        "    signoff sim benches/crossings.toml BENCH --corner CORNER -j 1 --samples 0 --out OUT/CORNER/BENCH",
        "",
        "with `--at temp=T` at the crossing's temperature T for the benches of the swept rows. "
        "signoff's output of each run is in OUT/CORNER/BENCH.log.",
        "",
    ]

    bench_names = [bench for _, bench in BENCHES]
    others = [bench for bench in dict.fromkeys(all_benches) if bench not in bench_names]
    orphans = [row.name for row in all_rows if row.bench not in all_benches and "." in row.figure]
    lines += ["## Not run", ""]
    lines.append("- The CI corners tt, ss and ff, which CI runs.")
    lines.append("- Mismatch samples." if drawn_cells(CONFIG) else "- Mismatch samples and extracted layouts.")
    if swept:
        lines.append("- The swept rows at temperatures other than the crossing's own.")
    for bench in others:
        served = ", ".join(row.name for row in all_rows if row.bench == bench) or "no row"
        lines.append(f"- The {bench} bench ({served}), which is not in the crossings' bench list.")
    if orphans:
        lines.append(f"- Rows whose bench is not in the configuration: {', '.join(orphans)}.")
    lines.append("")
    Path(path).write_text("\n".join(lines))


# MAIN
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Block benches at the crossing corners, outside CI.")
    parser.add_argument("--out", default="build/crossings", help="run folder (default build/crossings)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if not out.is_absolute():
        out = ROOT / out
    command = shlex.join(["python3", "benches/crossings.py", *argv])

    corners, all_benches, all_rows = load_config(CONFIG)
    if not corners:
        print(f"no [[corner]] in {CONFIG} itself", file=sys.stderr)
        return 2
    rows = {bench: rows_of(all_rows, bench) for _, bench in BENCHES}
    source = provenance()
    runs, results = {}, {}
    start = time.monotonic()
    for corner in corners:
        for _, bench in BENCHES:
            if bench not in all_benches:
                run = Run(bench, corner["name"], [])
                run.trouble = f"no bench {bench} in {CONFIG} or its includes"
            else:
                run = run_bench(bench, corner, rows[bench], out)
            runs[(bench, corner["name"])] = run
            results[(bench, corner["name"])] = outcomes(run, rows[bench], corner)
            verdicts = [v for _, v in results[(bench, corner["name"])].values()]
            counts = ", ".join(f"{verdicts.count(v)} {v}" for v in dict.fromkeys(verdicts)) or "no row"
            trouble = f"; {run.trouble}" if run.trouble else ""
            print(f"{bench} {corner['name']}: {run.seconds:.0f} s, {counts}{trouble}", flush=True)
    seconds = time.monotonic() - start
    write_note(ROOT / NOTE, command, corners, runs, results, rows, all_benches, all_rows, seconds, source)

    verdicts = [v for result in results.values() for _, v in result.values()]
    unexplained = any(run.returncode not in (0, None) and "missed" not in
                      [v for _, v in results[key].values()] for key, run in runs.items())
    if "stopped" in verdicts or "missing" in verdicts or unexplained or any(not rows[b] for _, b in BENCHES):
        return 2
    if "missed" in verdicts:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
