import argparse
import math
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "ardelt_logic.sdc"
DESIGN = "ardelt_logic"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_LATE = 1.05
DERATE_EARLY = 0.95
# OpenSTA prints an infinite slack as 1e+30 where no path reaches a check.
LARGEST_SLACK_NS = 1.0e6


class FlowError(Exception):
    pass


# PARSERS

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} is not finite")
    return value


def parse_slack(text, what):
    value = parse_number(text, what)
    if abs(value) >= LARGEST_SLACK_NS:
        raise FlowError(f"{what}: {text} means no timed path")
    return value


SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
TIME_UNIT_LINE = re.compile(r"^\s*time\s+(\S+)\s*$")


def parse_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing report."""
    slacks = {}
    unit = None
    for line in text.splitlines():
        unit_match = TIME_UNIT_LINE.match(line)
        if unit_match:
            unit = unit_match.group(1)
        slack_match = SLACK_LINE.match(line)
        if slack_match:
            kind = slack_match.group(1)
            if kind in slacks:
                raise FlowError(f"two worst {kind} slacks in one report")
            slacks[kind] = parse_slack(slack_match.group(2), f"worst {kind} slack")
    if unit != "1ns":
        raise FlowError(f"time unit is {unit}, not 1ns")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"no worst {kind} slack in the report")
    return slacks["max"], slacks["min"]


def worst_slacks(by_corner):
    """Worst setup and worst hold slack over corners, each given as (setup, hold)."""
    if not by_corner:
        raise FlowError("no corner was timed")
    setup = min(slacks[0] for slacks in by_corner.values())
    hold = min(slacks[1] for slacks in by_corner.values())
    return setup, hold


ELECTRICAL = ["max_slew_violations", "max_capacitance_violations", "max_fanout_violations"]


def electrical_violations(reports):
    """Slew, capacitance and fanout violations of the corner that has the most."""
    if not reports:
        raise FlowError("no corner was timed")
    counts = {corner: sum(parse_figures(text, ELECTRICAL).values()) for corner, text in reports.items()}
    if any(count != int(count) or count < 0 for count in counts.values()):
        raise FlowError(f"violation counts are not whole numbers: {counts}")
    return int(max(counts.values())), counts


UNANNOTATED_LINE = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.\s*$")
# CTS dummy loads drive no net, so they have no parasitics to annotate.
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")


def parse_annotation(text):
    """Drivers left without parasitics, other than the clock tree's dummy loads."""
    counts = {}
    listed = []
    section = None
    for line in text.splitlines():
        match = UNANNOTATED_LINE.match(line)
        if match:
            section = "partial" if match.group(2) else "whole"
            if section in counts:
                raise FlowError("two annotation reports in one session")
            counts[section] = int(match.group(1))
        elif section and line.startswith(" ") and line.strip():
            listed.append(line.strip())
        else:
            section = None
    if set(counts) != {"whole", "partial"}:
        raise FlowError("no parasitic annotation report")
    if len(listed) != counts["whole"] + counts["partial"]:
        raise FlowError("the annotation report lists a different number of drivers than it counts")
    return [driver for driver in listed if not DUMMY_LOAD.match(driver)]


FIGURE_LINE = re.compile(r"^figure (\w+) (\S+)\s*$")


def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            figures[match.group(1)] = parse_number(match.group(2), match.group(1))
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the report")
    return figures


ROUTE_VIOLATION = re.compile(r"^\s*violation type: \S")
ROUTE_DETAIL = re.compile(r"^\s+(srcs:|bbox = \()")


def parse_route_drc(text):
    """Violations in the detailed router's DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if ROUTE_VIOLATION.match(line):
            count += 1
        elif ROUTE_DETAIL.match(line):
            if count == 0:
                raise FlowError("route DRC report: detail before any violation")
        else:
            raise FlowError(f"route DRC report: unknown line '{line.strip()}'")
    return count


ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def parse_antennas(text):
    """Nets that break the antenna rules in the router's last check."""
    counts = ANTENNA_LINE.findall(text)
    if not counts:
        raise FlowError("no antenna check in the route log")
    return int(counts[-1])


def parse_klayout_drc(text):
    """Markers per rule in a KLayout results database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"KLayout DRC report: root is {root.tag}")
    items = root.find("items")
    if items is None or root.find("categories") is None:
        raise FlowError("KLayout DRC report: no items or categories")
    markers = {}
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise FlowError("KLayout DRC report: item without category")
        rule = category.strip().strip("'")
        markers[rule] = markers.get(rule, 0) + 1
    return markers


# STEPS

def run(command, log, cwd):
    started = time.time()
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise FlowError(f"{command[0]}: {error}") from None
    print(f"# {Path(log).name}: exit {result.returncode} after {time.time() - started:.0f} s", file=sys.stderr)
    return result.returncode


def output_folder(argument):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    text = os.environ.get("SIGNOFF_DIR") or argument
    if not text:
        raise FlowError("give --out or set SIGNOFF_DIR")
    out = Path(text).resolve()
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    if out == flow_home or flow_home in out.parents:
        raise FlowError(f"{out} lies in FLOW_HOME")
    if (out == ROOT or ROOT in out.parents) and not (ROOT / "build") in out.parents:
        raise FlowError(f"{out} lies in the project outside build/")
    out.mkdir(parents=True, exist_ok=True)
    return out


def run_orfs(out, folders):
    command = [
        "make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}", "NUM_CORES=1", "finish",
    ]
    if run(command, out / "orfs.log", cwd=out) != 0:
        raise FlowError(f"the ORFS flow failed, see {out / 'orfs.log'}")
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (folders["results"] / name).is_file():
            raise FlowError(f"the flow left no {name}")


TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -late {late} -cell_delay
set_timing_derate -late {late} -net_delay
set_timing_derate -early {early} -cell_delay
set_timing_derate -early {early} -net_delay
report_units
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -fields {{slew cap fanout}} -digits 4
report_checks -path_delay min -fields {{slew cap fanout}} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ELECTRICAL RULES
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "figure max_slew_violations [sta::max_slew_violation_count]"
puts "figure max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure max_fanout_violations [sta::max_fanout_violation_count]"

# CELLS AND AREA
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[$master getType] == "CORE_SPACER"}} {{
    continue
  }}
  incr cells
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
}}
set core [$block getCoreArea]
puts "figure cell_count $cells"
puts "figure cell_area_um2 [format %.1f $area]"
puts "figure core_area_um2 [format %.1f [expr {{double([$core dx]) * [$core dy] / $dbu / $dbu}}]]"
exit
"""


def time_corner(out, folders, corner):
    folder = out / "timing"
    folder.mkdir(exist_ok=True)
    liberty = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    if not liberty.is_file():
        raise FlowError(f"no Liberty {liberty}")
    script = folder / f"{corner}.tcl"
    script.write_text(TIMING_TCL.format(
        liberty=liberty, odb=folders["results"] / "6_final.odb", sdc=SDC,
        spef=folders["results"] / "6_final.spef", late=DERATE_LATE, early=DERATE_EARLY))
    report = folder / f"{corner}.rpt"
    if run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], report, cwd=folder) != 0:
        raise FlowError(f"the {corner} timing session failed, see {report}")
    return read_report(report)


def run_klayout_drc(out, folders):
    folder = out / "drc"
    folder.mkdir(exist_ok=True)
    for stale in folder.glob("*.lyrdb"):
        stale.unlink()
    runner = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    # A standard-cell block takes the main and the extra rules, recommended ones included, which hold every rule
    # of its own geometry; density (after fill) and antennas (a port's ratio depends on the driver outside) are
    # judged on the chip, and the router's check_antennas covers the inner nets.
    command = [
        os.environ.get("PYTHON_EXE", sys.executable), str(runner),
        f"--path={folders['results'] / '6_final.gds'}", f"--topcell={DESIGN}", f"--run_dir={folder}",
        "--mp=1", "--density_thr=1", "--no_density",
    ]
    code = run(command, out / "drc.log", cwd=out)
    # The runner exits 1 both for markers and for a crash, and skips a database that it cannot merge.
    log = read_report(out / "drc.log")
    if code not in (0, 1) or "Total DRC Run time" not in log or "Traceback" in log or "Skipping." in log:
        raise FlowError(f"the kit's KLayout DRC did not finish, see {out / 'drc.log'}")
    databases = sorted(folder.glob("*.lyrdb"))
    if len(databases) != 1:
        raise FlowError(f"expected one KLayout results database in {folder}, found {len(databases)}")
    markers = parse_klayout_drc(read_report(databases[0]))
    if (code == 1) != bool(markers):
        raise FlowError("the KLayout DRC exit code disagrees with its results database")
    return markers


def main():
    parser = argparse.ArgumentParser(description="Ardelt logic through the stock ORFS flow, timed and checked.")
    parser.add_argument("--out", help="output folder, when SIGNOFF_DIR is not set")
    arguments = parser.parse_args()
    started = time.time()
    try:
        out = output_folder(arguments.out)
        folders = {
            kind: out / kind / PLATFORM / DESIGN / "base"
            for kind in ("results", "reports", "logs", "objects")
        }
        run_orfs(out, folders)

        by_corner = {}
        reports = {}
        for corner in LIBERTY:
            reports[corner] = time_corner(out, folders, corner)
            by_corner[corner] = parse_slacks(reports[corner])
            unannotated = parse_annotation(reports[corner])
            if unannotated:
                raise FlowError(f"{corner}: no parasitics on {', '.join(unannotated[:5])}")
        setup, hold = worst_slacks(by_corner)
        figures = parse_figures(reports["slow"], ["cell_count", "cell_area_um2", "core_area_um2"])

        route_violations = parse_route_drc(read_report(folders["reports"] / "5_route_drc.rpt"))
        antenna_violations = parse_antennas(read_report(folders["logs"] / "5_2_route.log"))
        markers = run_klayout_drc(out, folders)
        klayout_violations = sum(markers.values())
        electrical, electrical_by_corner = electrical_violations(reports)
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {route_violations + antenna_violations + klayout_violations + electrical}")
    for corner, (corner_setup, corner_hold) in by_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"route_drc_violations = {route_violations}")
    print(f"antenna_violations = {antenna_violations}")
    print(f"klayout_drc_violations = {klayout_violations}")
    for corner, count in electrical_by_corner.items():
        print(f"electrical_violations_{corner} = {count:.0f}")
    for rule, count in sorted(markers.items()):
        print(f"klayout_drc_{re.sub(r'[^A-Za-z0-9]', '_', rule)} = {count}")
    print(f"cell_count = {int(figures['cell_count'])}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"run_time_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
