"""Merge the gate fingers of a Magic extraction into multi-finger devices.

Magic writes one MOS instance per drawn gate finger. This reads such a flat
netlist and writes it again with every group of MOS instances that have the
same model, gate, bulk, length, finger width and other parameters, and the
same pair of source and drain nets in either order, replaced by one instance
with w summed and ng set to the group's size. Junction areas and perimeters
are summed onto the terminal that each finger's own source or drain lands
on. A MOS instance whose four terminals are one net (a shorted dummy, which
LVS drops as well) is left out. Every other line (resistors, capacitors,
Magic's wiring capacitance, comments) is copied unchanged.

    python3 scripts/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def engineering(number):
    for suffix in ("", "m", "u", "n", "p", "f"):
        scaled = number / SCALE[suffix]
        if abs(scaled) >= 1 or suffix == "f":
            return f"{scaled:.6g}{suffix}"
    return "0"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6:
        raise MergeError(f"MOS line too short: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"MOS parameter without a value: {line}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"MOS line without {key}: {line}")
    if "ng" in params or "m" in params:
        raise MergeError(f"already merged or multiplied: {line}")
    return name, drain, gate, source, bulk, model, params


def merge(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends in the netlist")
    groups = {}
    out = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and line[:1] in "Xx" and MOS.match(fields[5]):
            name, drain, gate, source, bulk, model, params = parse_mos(line)
            if drain == gate == source == bulk:
                continue
            width = value(params["w"])
            fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
            key = (model, gate, bulk, frozenset((drain, source)), fixed, round(width * 1e9))
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                               "model": model, "params": params, "sums": dict.fromkeys(SUMMED, 0.0), "count": 0}
                out.append(key)
            group = groups[key]
            flipped = drain != group["drain"]
            group["count"] += 1
            group["sums"]["w"] += width
            for key_own, key_group in (("as", "as"), ("ad", "ad"), ("ps", "ps"), ("pd", "pd")):
                if key_own in params:
                    if flipped:
                        key_group = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key_own]
                    group["sums"][key_group] += value(params[key_own])
        else:
            out.append(line)
    if not groups:
        raise MergeError("no MOS instance in the netlist")
    written = []
    for item in out:
        if isinstance(item, str):
            written.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for key in SUMMED:
            if key in params:
                params[key] = engineering(group["sums"][key])
        params["ng"] = str(group["count"])
        text = " ".join(f"{k}={v}" for k, v in params.items())
        written.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                       f"{group['model']} {text}")
    return "\n".join(written) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        merged = merge(source.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
