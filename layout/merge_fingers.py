import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITOR_MODELS = ("cap_cmim",)
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text, line):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r} in: {line}")
    return float(match.group(1)) * SCALES[match.group(2)]


def parameters(fields, line):
    values = {}
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"unreadable parameter {field!r} in: {line}")
        key, text = field.split("=", 1)
        values[key] = text
    return values


def mos(line):
    """(key, name, junction values) of a transistor line; source and drain in name order."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"a transistor with too few fields: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    values = parameters(fields[6:], line)
    missing = [key for key in ("w", "l") + JUNCTION if key not in values]
    if missing:
        raise NetlistError(f"a transistor without {', '.join(missing)}: {line}")
    if values.get("ng", "1") != "1" or values.get("m", "1") != "1":
        raise NetlistError(f"a transistor that is already more than one finger: {line}")
    width = number(values["w"], line)
    junction = {key: number(values[key], line) for key in JUNCTION}
    # the model is symmetric, so a finger drawn the other way round is the same device
    if source < drain:
        drain, source = source, drain
        junction = {"ad": junction["as"], "as": junction["ad"],
                    "pd": junction["ps"], "ps": junction["pd"]}
    key = (model, drain, gate, source, bulk, values["l"], round(width * 1e9))
    return key, name, junction


def merge(lines):
    """The merged netlist's lines and the numbers of transistors before and after.

    Magic writes each gate finger as a transistor of its own. Fingers with the same nets,
    length and finger width become one instance of ng fingers with the summed junction areas
    and perimeters, which the kit's model takes as given for the whole device. Capacitors
    with both plates on one net are dropped; every wiring capacitor is kept.
    """
    order = []
    groups = {}
    fingers = 0
    for line in lines:
        fields = line.split()
        model = fields[5] if len(fields) > 5 and fields[0][:1] in "Xx" else None
        if model in MOS_MODELS:
            key, name, junction = mos(line)
            fingers += 1
            if key not in groups:
                groups[key] = {"name": name, "count": 0, **{k: 0.0 for k in JUNCTION}}
                order.append(key)
            group = groups[key]
            group["count"] += 1
            for k in JUNCTION:
                group[k] += junction[k]
            continue
        if len(fields) > 3 and fields[0][:1] in "Xx" and fields[3] in CAPACITOR_MODELS \
                and fields[1] == fields[2]:
            continue
        order.append(line)

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, length, width = item
        group = groups[item]
        count = group["count"]
        junction = " ".join(f"{k}={group[k]:.6g}" for k in JUNCTION)
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {junction} "
                      f"w={count * width / 1000:.6g}u l={length} ng={count} pre_layout=0")
    return merged, fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the fingers of an extracted netlist.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args(argv)
    try:
        lines = arguments.extracted.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{arguments.extracted} holds no subcircuit")
        merged, fingers, devices = merge(lines)
    except (OSError, NetlistError) as failure:
        print(f"merge_fingers: {failure}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"merge_fingers: {arguments.extracted} holds no transistor", file=sys.stderr)
        return 1
    header = f"* fingers merged by layout/merge_fingers.py: {fingers} transistors to {devices}"
    arguments.merged.write_text("\n".join([header] + merged) + "\n")
    print(f"wrote {arguments.merged}: {fingers} transistors to {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
