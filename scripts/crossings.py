#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of the corners and write doc/crossings.md.

--only names some of the blocks (macro, header, bias), for example
`--only header,bias` to run the two drawn blocks alone; such a partial run
writes build/crossings/crossings.md and leaves doc/crossings.md as it is.
"""

import argparse
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = "build/crossings"
DOC = "doc/crossings.md"
PARTIAL_DOC = f"{OUT}/crossings.md"

# each configuration and its shortest benches. the drawn blocks' own
# configurations lack ss_cold and ff_hot for --at, so all ten crossings are
# corners of the configuration written for them; their rows that CI runs at
# one corner name it as the worst, so the crossings hold those rows too
BLOCKS = {
    "macro": {"config": "signoff/gusq.toml", "cores": 3, "supply_at": True, "cornered_rows": False,
              # the core rows read the sequence runs (codes 0 and 7 from their
              # rows), so the core's figures come from there too
              "benches": ["sequence", "bufstart", "bufloop", "ready", "sleep"]},
    "header": {"config": "signoff/gusq_header.toml", "cores": 2, "supply_at": False,
               "cornered_rows": True, "benches": ["drawn_header"]},
    "bias": {"config": "signoff/gusq_bias.toml", "cores": 2, "supply_at": False,
             "cornered_rows": True, "benches": ["drawn_bias"]},
}

# sweep values of each bench's runs, and what each run prints, in order
RUNS = {"sequence": [{"code": "0"}, {"code": "7"}]}
PRINTS = {
    "sequence": [("loop_gain", ""), ("swing_v", ""), ("vgs_peak_v", ""), ("fwd_bias_v", ""),
                 ("coupling_lag_deg", ""), ("i_lead_deg", "")],
    "bufstart": [("settle_ns", ""), ("swing_end", "output swing, settled")],
    "bufloop": [("pm_deg", "")],
    "ready": [("ready_ns", "enable before the edge"), ("ready_ns", "enable after the edge")],
    "sleep": [("i_ua", "code 0"), ("i_ua", "code 7"), ("i_stopped_ua", "clock stopped")],
    "drawn_header": [("settle_ns", "from pwr_on"), ("inrush_ma", ""),
                     ("load_ma", "load at the settled vcore"), ("drop_mv", "scaled to 6 mA")],
    "drawn_bias": [("ratio", "vbias over vdd, enabled")],
}

# figures that no row holds: a budget of the architecture, or another row's limit
BUDGETS = {}
JUDGED_BY = {"sleep.i_stopped_ua": "sleep.i_ua"}

UNITS = {"loop_gain": "", "i_lead_deg": "deg", "swing_v": "V", "vgs_peak_v": "V", "fwd_bias_v": "V", "coupling_lag_deg": "deg",
         "settle_ns": "ns", "swing_end": "V", "pm_deg": "deg", "ready_ns": "ns", "i_ua": "uA",
         "i_stopped_ua": "uA", "inrush_ma": "mA", "load_ma": "mA", "drop_mv": "mV", "ratio": ""}

# locked corners, supply at the other end of its range
SUPPLY_CROSSINGS = [
    {"name": "ss_cold_1v32", "corner": "ss_cold", "at": "vdd=1.32",
     "devices": "ss", "passives": "wcs", "vdd": 1.32, "temp": -40},
    {"name": "ff_hot_1v08", "corner": "ff_hot", "at": "vdd=1.08",
     "devices": "ff", "passives": "bcs", "vdd": 1.08, "temp": 85},
]

# the supply crossings as corners, for configurations that lack ss_cold and ff_hot
SUPPLY_CORNERS = [
    {"name": crossing["name"], "process": crossing["devices"], "vdd": crossing["vdd"],
     "temp": crossing["temp"], "res": crossing["passives"], "cap": crossing["passives"],
     "hbt": crossing["passives"]}
    for crossing in SUPPLY_CROSSINGS
]

# passives against transistors, both supplies, both temperatures
PASSIVE_CORNERS = [
    {"name": f"{process}_{passives}_{word}_{str(vdd).replace('.', 'v')}", "process": process,
     "vdd": vdd, "temp": temp, "res": passives, "cap": passives, "hbt": passives}
    for process, passives in (("ss", "bcs"), ("ff", "wcs"))
    for vdd in (1.08, 1.32)
    for temp, word in ((-40, "cold"), (85, "hot"))
]
PASSIVE_CHOICE = (
    "Both supplies and both temperatures are run for each passive crossing, because neither "
    "supply is the harder case for every block: 1.08 V gives the pair its least loop gain and "
    "the buffer its smallest swing, 1.32 V the largest gate stress, forward bias and sleep "
    "current, and the eight runs of each bench take about five minutes.")

# every crossing, as the table's columns
COLUMNS = [{"name": crossing["name"], "devices": crossing["devices"],
            "passives": crossing["passives"], "vdd": crossing["vdd"], "temp": crossing["temp"]}
           for crossing in SUPPLY_CROSSINGS] + \
          [{"name": corner["name"], "devices": corner["process"], "passives": corner["res"],
            "vdd": corner["vdd"], "temp": corner["temp"]} for corner in PASSIVE_CORNERS]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
SIGNOFF_LINE = re.compile(r"^(\w+) ([^:]+): (.*)$")
SIGNOFF_FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$", re.IGNORECASE)
LOG_FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", re.IGNORECASE)


def own_config(block):
    return f"{OUT}/{Path(BLOCKS[block]['config']).stem}_crossings.toml"


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def tree_state():
    """Commit, whether the tree is clean, and each changed file's content (this document aside)."""
    head = git("rev-parse", "--short", "HEAD").strip()
    status = git("status", "--porcelain", "--untracked-files=all", "--", ".", f":(exclude){DOC}")
    files = {}
    for line in status.splitlines():
        path = line[3:].split(" -> ")[-1].strip('"')
        full = ROOT / path
        files[path] = hashlib.sha256(full.read_bytes()).hexdigest() if full.is_file() else "absent"
    return head, not files, files


def read_config(path):
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        data.setdefault("included", []).append(read_config(name))
    return data


def all_rows(config):
    rows = list(config.get("spec", []))
    for part in config.get("included", []):
        rows += all_rows(part)
    return rows


def crossing_rows(config, benches, cornered):
    """The rows of these benches that the crossings hold: never a mismatch or stretch row,
    and a row that CI runs at named corners only where cornered is set."""
    return [row for row in all_rows(config)
            if row["figure"].split(".")[0] in benches and not row.get("stretch")
            and "samples" not in row and (cornered or "corners" not in row)]


def limits(config, benches, cornered=False):
    """figure -> (least, greatest, source), the tightest of the rows that the crossings hold."""
    found = {}
    for row in crossing_rows(config, benches, cornered):
        least, greatest, names = found.get(row["figure"], (None, None, []))
        if "min" in row:
            least = row["min"] if least is None else max(least, row["min"])
        if "max" in row:
            greatest = row["max"] if greatest is None else min(greatest, row["max"])
        name = row["name"] + (f", {' and '.join(row['corners'])} alone in CI" if "corners" in row else "")
        found[row["figure"]] = (least, greatest, names + [name])
    table = {figure: (least, greatest, "row " + "; ".join(names))
             for figure, (least, greatest, names) in found.items()}
    for figure, budget in BUDGETS.items():
        table.setdefault(figure, budget)
    for figure, other in JUDGED_BY.items():
        if other in table:
            least, greatest, source = table[other]
            table.setdefault(figure, (least, greatest, f"{source}'s limit"))
    return table


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    raise TypeError(f"no TOML form for {value!r}")


def toml_table(header, table):
    return [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]


def corners_of(block):
    return PASSIVE_CORNERS if BLOCKS[block]["supply_at"] else SUPPLY_CORNERS + PASSIVE_CORNERS


def own_config_text(block):
    """The block's benches, cells, spice settings and rows with the crossings as its corners."""
    settings = BLOCKS[block]
    project = read_config(settings["config"])
    locked = project.get("included", [])
    top = {"name": Path(own_config(block)).stem}
    for part in locked + [project]:
        for key in ("kind", "kit", "patience"):
            if key in part:
                top[key] = part[key]

    lines = [f"# written by scripts/crossings.py from {settings['config']}; the corner crossings, never CI", ""]
    lines += [f"{key} = {toml_value(value)}" for key, value in top.items()] + [""]
    for part in locked + [project]:
        for key in ("models", "vars", "library", "spice"):
            if key in part:
                lines += toml_table(f"[{key}]", part[key])
    for cell in project.get("cell", []):
        lines += toml_table("[[cell]]", cell)
    # an analog configuration needs tt and two extremes to validate, so the
    # block's own corners stay in it; --corner runs the crossings alone
    kept = [] if settings["supply_at"] else [corner for part in locked + [project]
                                             for corner in part.get("corner", [])]
    for corner in kept + corners_of(block):
        lines += toml_table("[[corner]]", corner)
    for bench in project.get("bench", []):
        if bench["name"] in settings["benches"]:
            lines += toml_table("[[bench]]", bench)
    for row in crossing_rows(project, settings["benches"], settings["cornered_rows"]):
        row = {key: value for key, value in row.items() if key not in ("corners", "reason")}
        lines += toml_table("[[spec]]", row)
    return "\n".join(lines)


def write_own_config(block):
    path = ROOT / own_config(block)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(own_config_text(block))


def groups(blocks):
    """Each signoff call: its name, configuration, benches, corners, --at and the columns it fills."""
    calls = []
    for block in blocks:
        settings = BLOCKS[block]
        if settings["supply_at"]:
            for crossing in SUPPLY_CROSSINGS:
                calls.append({"name": crossing["name"], "block": block, "config": settings["config"],
                              "corners": [crossing["corner"]], "at": crossing["at"],
                              "columns": [{"name": crossing["name"], "corner": crossing["corner"]}]})
        calls.append({"name": "passives" if settings["supply_at"] else block, "block": block,
                      "config": own_config(block),
                      "corners": [corner["name"] for corner in corners_of(block)], "at": None,
                      "columns": [{"name": corner["name"], "corner": corner["name"]}
                                  for corner in corners_of(block)]})
    for call in calls:
        call["benches"] = BLOCKS[call["block"]]["benches"]
        call["out"] = f"{OUT}/{call['name']}"
        call["command"] = (["signoff", "sim", call["config"], *call["benches"],
                            "--corner", ",".join(call["corners"])]
                           + (["--at", call["at"]] if call["at"] else [])
                           + ["--out", call["out"], "-j", str(BLOCKS[call["block"]]["cores"])])
    return calls


def run_folder(out, bench, where):
    return ROOT / out / "spec" / bench / re.sub(r"[ =]", "_", where)


def logged_values(folder, names):
    """name -> values in the order that the run's deck and post script printed them."""
    values = {name: [] for name in names}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = LOG_FIGURE.match(line)
            if match and match[1] in values:
                values[match[1]].append(float(match[2]))
    return values


def close(value, printed):
    return (math.isnan(value) and math.isnan(printed)) or \
        abs(value - printed) <= 1e-3 * max(abs(value), abs(printed), 1e-12)


def read_call(call, output):
    """(column, bench, sweep, name, index) -> (value or None, why it is missing)."""
    corners = set(call["corners"])
    set_by_call = {call["at"].split("=")[0]} if call["at"] else set()
    printed = {}
    for line in output.splitlines():
        match = SIGNOFF_LINE.match(line)
        if not match or match[1] not in call["benches"]:
            continue
        where = match[2].split()
        if not where or where[0] not in corners:
            continue
        sweep = dict(item.split("=", 1) for item in where[1:] if "=" in item)
        sweep = {key: value for key, value in sweep.items() if key not in set_by_call}
        figures = [SIGNOFF_FIGURE.match(part) for part in match[3].split(", ")]
        key = (where[0], match[1], tuple(sorted(sweep.items())))
        if all(figures):
            printed[key] = ({figure[1]: (float(figure[2]), float(figure[3] or figure[2]))
                             for figure in figures}, run_folder(call["out"], match[1], match[2]))
        else:
            printed[key] = (match[3], None)

    results = {}
    for column in call["columns"]:
        for bench in call["benches"]:
            for sweep in RUNS.get(bench, [{}]):
                key = (column["corner"], bench, tuple(sorted(sweep.items())))
                found, folder = printed.get(key, (f"signoff printed no result for this run, "
                                                  f"see {call['out']}.log", None))
                names = [name for name, _ in PRINTS[bench]]
                logged = logged_values(folder, names) if folder else {}
                seen = {}
                for name, _ in PRINTS[bench]:
                    index = seen.get(name, 0)
                    seen[name] = index + 1
                    result_key = (column["name"], bench, json.dumps(sweep), name, index)
                    if isinstance(found, str):
                        results[result_key] = (None, found)
                    elif name not in found:
                        results[result_key] = (None, "not printed")
                    elif len(logged[name]) != names.count(name):
                        results[result_key] = (None, f"printed {len(logged[name])} times in the run's "
                                                     f"logs, {names.count(name)} expected")
                    else:
                        value = logged[name][index]
                        least, greatest = found[name]
                        if not (close(min(logged[name]), least) and close(max(logged[name]), greatest)):
                            results[result_key] = (None, "the run's logs disagree with signoff")
                        else:
                            results[result_key] = (value, "")
    return results


def judge(value, limit):
    """met, missed, failed (no value) or no limit."""
    if value is None or not math.isfinite(value):
        return "failed"
    if limit is None:
        return "no limit"
    least, greatest, _ = limit
    if least is None and greatest is not None and value < 0:
        return "missed"
    if least is not None and value < least:
        return "missed"
    if greatest is not None and value > greatest:
        return "missed"
    return "met"


def limit_text(limit):
    if limit is None:
        return "none"
    least, greatest, source = limit
    parts = ([f"at least {least:g}"] if least is not None else []) + \
            ([f"at most {greatest:g}"] if greatest is not None else [])
    return f"{', '.join(parts)} ({source})"


def unit(name):
    return UNITS[name]


def figure_label(bench, sweep, name, note):
    words = [f"{bench}.{name}"] + [f"{key} {value}" for key, value in sweep.items()]
    return ", ".join(words + ([note] if note else []))


def method_text(blocks):
    """How each selected block's crossings reach signoff, in sentences."""
    sentences = []
    if "macro" in blocks:
        sentences.append(
            f"The supply crossings of gusq run its locked corners at the other supply through "
            f"--at. Its passive crossings take their corners from {own_config('macro')}, which "
            f"the script writes from {BLOCKS['macro']['config']} (its benches, library, cells and "
            "spice settings, and the rows of these benches) with corners of its own.")
    drawn = [block for block in blocks if not BLOCKS[block]["supply_at"]]
    if drawn:
        sources = ", ".join(f"{own_config(block)} from {BLOCKS[block]['config']}" for block in drawn)
        sentences.append(
            "The drawn blocks' own configurations hold only tt, ss_hot and ff_cold, so every "
            "crossing of theirs is a corner of a configuration that the script writes from the "
            f"block's own ({sources}), with its library, cell, spice settings, bench and rows, "
            "and its own corners, which are not run. "
            "Their rows that CI runs at one corner, the one that their reasons name as the worst, "
            "are held at every crossing here.")
    sentences.append("Nothing under signoff/ changes.")
    if "macro" in blocks:
        sentences.append(PASSIVE_CHOICE)
    return " ".join(sentences)


def write_doc(path, blocks, calls, results, table, state, started, changed, netlists, command):
    head, clean, _ = state
    lines = [
        "This file is generated by scripts/crossings.py (make crossings); edit the script, not this file.",
        "",
        "# Corner crossings",
        "",
        "The locked corners pair slow devices with worst-case passives at 1.08 V and fast devices "
        "with best-case passives at 1.32 V. The crossings below are the other combinations that "
        "the supply range of 1.08 to 1.32 V and the temperature range of -40 to 85 C allow, and "
        "each block's shortest bench runs once at each of them. They are run outside CI, because "
        "a corner added to a configuration under signoff/ would run every row of it there.",
        "",
        f"Run on {started:%Y-%m-%d} at commit {head}"
        + ("" if clean else " plus uncommitted changes")
        + f", by `{command}`"
        + (" (`make crossings`). " if command == "python3 scripts/crossings.py" else
           f", for {' and '.join(blocks)} alone. ")
        + (f"These files changed while the runs were going, so some figures may be from their "
           f"earlier state: {', '.join(changed)}. " if changed else "")
        + f"Every figure comes from a simulation of this run, on the netlists that signoff "
        + f"reports ({netlists}).",
        "",
        "## Crossings",
        "",
        "| Crossing | Devices | Passives | Supply (V) | Temperature (C) |",
        "|---|---|---|---|---|",
    ]
    for column in COLUMNS:
        lines.append(f"| {column['name']} | {column['devices']} | {column['passives']} "
                     f"| {column['vdd']} | {column['temp']} |")
    lines += ["", "Each group of crossings is one run of signoff:", ""]
    lines += [f"    {' '.join(call['command'])}" for call in calls]
    lines += [
        "",
        method_text(blocks),
        "",
        "## Figures",
        "",
        "Each value reads met or missed against its limit, and failed where no value could be "
        "read. A figure with no limit is printed for reference.",
        "",
        "| Figure | Unit | Limit | " + " | ".join(column["name"] for column in COLUMNS) + " |",
        "|---|---|---|" + "---|" * len(COLUMNS),
    ]
    misses = []
    for block in blocks:
        for bench in BLOCKS[block]["benches"]:
            for sweep in RUNS.get(bench, [{}]):
                seen = {}
                for name, note in PRINTS[bench]:
                    index = seen.get(name, 0)
                    seen[name] = index + 1
                    limit = table.get(f"{bench}.{name}")
                    label = figure_label(bench, sweep, name, note)
                    cells = []
                    for column in COLUMNS:
                        value, why = results.get((column["name"], bench, json.dumps(sweep), name, index),
                                                 (None, "no run of this crossing"))
                        status = judge(value, limit)
                        if status == "failed":
                            cells.append("failed")
                        elif status == "no limit":
                            cells.append(f"{value:.5g}")
                        else:
                            cells.append(f"{value:.5g} {status}")
                        if status in ("missed", "failed"):
                            shown = why or f"{value:.5g} {unit(name)}".strip()
                            misses.append(f"- {column['name']}, {label}: {status} ({shown}), "
                                          f"limit {limit_text(limit)}.")
                    lines.append(f"| {label} | {unit(name)} | {limit_text(limit)} | "
                                 + " | ".join(cells) + " |")
    lines += ["", "## Misses", ""]
    lines += misses or ["Every figure is read and meets its limit at every crossing."]
    lines += ["", f"Each run's deck and log are left under {OUT}/, which is not committed.", ""]
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text("\n".join(lines))
    return misses


def selection(text):
    blocks = [block.strip() for block in text.split(",") if block.strip()]
    unknown = [block for block in blocks if block not in BLOCKS]
    if unknown or not blocks:
        raise argparse.ArgumentTypeError(
            f"blocks are {', '.join(BLOCKS)}, not {', '.join(unknown) or 'none'}")
    return [block for block in BLOCKS if block in blocks]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--only", type=selection, default=list(BLOCKS),
                        help=f"these blocks, with commas between them ({', '.join(BLOCKS)})")
    options = parser.parse_args(arguments)
    blocks = options.only
    partial = blocks != list(BLOCKS)
    command = "python3 scripts/crossings.py" + (f" --only {','.join(blocks)}" if partial else "")
    doc = PARTIAL_DOC if partial else DOC

    started = datetime.datetime.now()
    state = tree_state()
    table = {}
    for block in blocks:
        settings = BLOCKS[block]
        table.update(limits(read_config(settings["config"]), settings["benches"],
                            settings["cornered_rows"]))
        write_own_config(block)
    calls = groups(blocks)
    results = {}
    netlists = set()
    for call in calls:
        print("crossings:", " ".join(call["command"]), flush=True)
        try:
            process = subprocess.run(call["command"], cwd=ROOT, capture_output=True, text=True)
            output = process.stdout + process.stderr
        except OSError as error:
            output = f"crossings: signoff could not be started: {error}\n"
        log = ROOT / f"{call['out']}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(output)
        print(output, end="", flush=True)
        results.update(read_call(call, output))
        for line in output.splitlines():
            match = re.match(r"^Not a sign-off\. (.+); runs in ", line)
            if match:
                netlists.add(match[1])
    before, after = state[2], tree_state()[2]
    changed = sorted(path for path in before.keys() | after.keys() if before.get(path) != after.get(path))
    netlists = "; ".join(sorted(netlists)) if netlists else "no netlist that signoff named"
    misses = write_doc(doc, blocks, calls, results, table, state, started, changed, netlists, command)
    print(f"crossings: wrote {doc}, {len(misses)} figures missed or failed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
