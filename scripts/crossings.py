#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of the corners and write doc/crossings.md."""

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
CONFIG = "signoff/gusq.toml"
OUT = "build/crossings"
OWN_CONFIG = f"{OUT}/gusq_crossings.toml"
DOC = "doc/crossings.md"
CORES = 3

# the core rows read the sequence runs (codes 0 and 7 from their rows), so
# the core's figures come from there too
BENCHES = ["sequence", "bufstart", "bufloop", "ready", "sleep"]

# sweep values of each bench's runs, and what each run prints, in order
RUNS = {"sequence": [{"code": "0"}, {"code": "7"}]}
PRINTS = {
    "sequence": [("loop_gain", ""), ("swing_v", ""), ("vgs_peak_v", ""), ("fwd_bias_v", ""),
                 ("coupling_lag_deg", ""), ("i_lead_deg", "")],
    "bufstart": [("settle_ns", ""), ("swing_end", "output swing, settled")],
    "bufloop": [("pm_deg", "")],
    "ready": [("ready_ns", "enable before the edge"), ("ready_ns", "enable after the edge")],
    "sleep": [("i_ua", "code 0"), ("i_ua", "code 7"), ("i_stopped_ua", "clock stopped")],
}

# figures that no row holds: a budget of the architecture, or another row's limit
BUDGETS = {}
JUDGED_BY = {"sleep.i_stopped_ua": "sleep.i_ua"}

UNITS = {"loop_gain": "", "i_lead_deg": "deg", "swing_v": "V", "vgs_peak_v": "V", "fwd_bias_v": "V", "coupling_lag_deg": "deg",
         "settle_ns": "ns", "swing_end": "V", "pm_deg": "deg", "ready_ns": "ns", "i_ua": "uA",
         "i_stopped_ua": "uA"}

# locked corners, supply at the other end of its range
SUPPLY_CROSSINGS = [
    {"name": "ss_cold_1v32", "corner": "ss_cold", "at": "vdd=1.32",
     "devices": "ss", "passives": "wcs", "vdd": 1.32, "temp": -40},
    {"name": "ff_hot_1v08", "corner": "ff_hot", "at": "vdd=1.08",
     "devices": "ff", "passives": "bcs", "vdd": 1.08, "temp": 85},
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

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
SIGNOFF_LINE = re.compile(r"^(\w+) ([^:]+): (.*)$")
SIGNOFF_FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$", re.IGNORECASE)
LOG_FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", re.IGNORECASE)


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


def limits(config):
    """figure -> (least, greatest, source), the tightest of the rows held at every corner."""
    found = {}
    for row in all_rows(config):
        if row.get("stretch") or "corners" in row:
            continue
        least, greatest, names = found.get(row["figure"], (None, None, []))
        if "min" in row:
            least = row["min"] if least is None else max(least, row["min"])
        if "max" in row:
            greatest = row["max"] if greatest is None else min(greatest, row["max"])
        found[row["figure"]] = (least, greatest, names + [row["name"]])
    table = {figure: (least, greatest, "row " + ", ".join(names))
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


def write_own_config():
    """The project's benches, cells and spice settings with the passive crossings as its corners."""
    project = read_config(CONFIG)
    locked = project.get("included", [])
    top = {"name": "gusq_crossings"}
    for part in locked + [project]:
        for key in ("kind", "kit", "patience"):
            if key in part:
                top[key] = part[key]

    lines = [f"# written by scripts/crossings.py from {CONFIG}; the corner crossings, never CI", ""]
    lines += [f"{key} = {toml_value(value)}" for key, value in top.items()] + [""]
    for part in locked + [project]:
        for key in ("models", "vars", "library", "spice"):
            if key in part:
                lines += toml_table(f"[{key}]", part[key])
    for cell in project.get("cell", []):
        lines += toml_table("[[cell]]", cell)
    for corner in PASSIVE_CORNERS:
        lines += toml_table("[[corner]]", corner)
    for bench in project.get("bench", []):
        if bench["name"] in BENCHES:
            lines += toml_table("[[bench]]", bench)
    for row in all_rows(project):
        if row["figure"].split(".")[0] in BENCHES and "corners" not in row and "samples" not in row:
            lines += toml_table("[[spec]]", row)

    path = ROOT / OWN_CONFIG
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def groups():
    """Each signoff call: its name, configuration, corners, --at and the columns it fills."""
    calls = []
    for crossing in SUPPLY_CROSSINGS:
        calls.append({"name": crossing["name"], "config": CONFIG, "corners": [crossing["corner"]],
                      "at": crossing["at"], "columns": [crossing]})
    columns = [{"name": corner["name"], "corner": corner["name"], "devices": corner["process"],
                "passives": corner["res"], "vdd": corner["vdd"], "temp": corner["temp"]}
               for corner in PASSIVE_CORNERS]
    calls.append({"name": "passives", "config": OWN_CONFIG,
                  "corners": [corner["name"] for corner in PASSIVE_CORNERS], "at": None,
                  "columns": columns})
    for call in calls:
        call["out"] = f"{OUT}/{call['name']}"
        call["command"] = (["signoff", "sim", call["config"], *BENCHES,
                            "--corner", ",".join(call["corners"])]
                           + (["--at", call["at"]] if call["at"] else [])
                           + ["--out", call["out"], "-j", str(CORES)])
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
        if not match or match[1] not in BENCHES:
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
        for bench in BENCHES:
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


def write_doc(calls, results, table, state, started, changed, netlists):
    head, clean, _ = state
    columns = [column for call in calls for column in call["columns"]]
    lines = [
        "This file is generated by scripts/crossings.py (make crossings); edit the script, not this file.",
        "",
        "# Corner crossings",
        "",
        "The locked corners pair slow devices with worst-case passives at 1.08 V and fast devices "
        "with best-case passives at 1.32 V. The crossings below are the other combinations that "
        "the supply range of 1.08 to 1.32 V and the temperature range of -40 to 85 C allow, and "
        "each block's shortest bench runs once at each of them. They are run outside CI, because "
        "a corner added to signoff/gusq.toml would run every row there.",
        "",
        f"Run on {started:%Y-%m-%d} at commit {head}"
        + ("" if clean else " plus uncommitted changes")
        + ", by `python3 scripts/crossings.py` (`make crossings`). "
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
    for column in columns:
        lines.append(f"| {column['name']} | {column['devices']} | {column['passives']} "
                     f"| {column['vdd']} | {column['temp']} |")
    lines += ["", "Each group of crossings is one run of signoff:", ""]
    lines += [f"    {' '.join(call['command'])}" for call in calls]
    lines += [
        "",
        f"The passive crossings take their corners from {OWN_CONFIG}, which the script writes "
        f"from {CONFIG} (its benches, library, cells and spice settings, and the rows of these "
        "benches) with corners of its own. Nothing under signoff/ changes. " + PASSIVE_CHOICE,
        "",
        "## Figures",
        "",
        "Each value reads met or missed against its limit, and failed where no value could be "
        "read. A figure with no limit is printed for reference.",
        "",
        "| Figure | Unit | Limit | " + " | ".join(column["name"] for column in columns) + " |",
        "|---|---|---|" + "---|" * len(columns),
    ]
    misses = []
    for bench in BENCHES:
        for sweep in RUNS.get(bench, [{}]):
            seen = {}
            for name, note in PRINTS[bench]:
                index = seen.get(name, 0)
                seen[name] = index + 1
                limit = table.get(f"{bench}.{name}")
                label = figure_label(bench, sweep, name, note)
                cells = []
                for column in columns:
                    value, why = results[(column["name"], bench, json.dumps(sweep), name, index)]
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
                lines.append(f"| {label} | {unit(name)} | {limit_text(limit)} | " + " | ".join(cells) + " |")
    lines += ["", "## Misses", ""]
    lines += misses or ["Every figure is read and meets its limit at every crossing."]
    lines += ["", f"Each run's deck and log are left under {OUT}/, which is not committed.", ""]
    (ROOT / DOC).write_text("\n".join(lines))
    return misses


def main():
    started = datetime.datetime.now()
    state = tree_state()
    table = limits(read_config(CONFIG))
    write_own_config()
    calls = groups()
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
    misses = write_doc(calls, results, table, state, started, changed, netlists)
    print(f"crossings: wrote {DOC}, {len(misses)} figures missed or failed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
