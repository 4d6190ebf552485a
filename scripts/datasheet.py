#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from one whole sign-off run.

    python3 scripts/datasheet.py RUN --run "words naming the run"

RUN is the folder that `signoff run signoff/gusq.toml` leaves
(build/signoff/gusq). The table of rows comes from its spec/values.csv and
the limits; the curves from the model's and the benches' own files in it.
The prose is scripts/datasheet_template.md; the table, the figures' source
line and the plots are filled in here.
"""

import argparse
import csv
import json
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from gusq import model  # noqa: E402
sys.path.insert(0, str(ROOT / "scripts"))
import plot_wake  # noqa: E402

TEMPLATE = ROOT / "scripts" / "datasheet_template.md"
PLOTS = ROOT / "doc" / "plots"
CONFIGS = [ROOT / "signoff" / "gusq.limits.toml", ROOT / "signoff" / "gusq.toml"]
CORE_CONFIG = ROOT / "signoff" / "gusq_core.toml"
BUF_CONFIG = ROOT / "signoff" / "gusq_buf.toml"

# what each bench simulates, for the table's source column
SOURCE = {
    "model": "model estimate, characterised on the extracted core",
    "agree": "model against the extracted core",
    "seqtest": "RTL with the kit's cell models",
    "seqflow": "routed sequencer, flow's slow and fast corners",
    "ready": "routed sequencer netlist (transistors)",
    "sleep": "whole macro: extracted core and buffers, routed sequencer, header and bias schematics",
    "wake": "whole macro: extracted core and buffers, routed sequencer, header and bias schematics",
    "drawn_core": "core extracted with resistance, with its coils, block alone",
    "drawn_buf": "extracted buffers, block alone",
    "bufloop": "buffer schematic, its loop opened",
    "bufstart": "extracted buffer",
    "coil": "coil model",
}
EXTRACTED = "extracted core and buffers with the header and bias schematics"


def fail(message):
    sys.exit(f"datasheet: error: {message}")


def rows(configs=CONFIGS):
    found = []
    for path in configs:
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        fail(f"{path} is missing: run signoff run signoff/gusq.toml first")
    table = defaultdict(list)
    with open(path) as stream:
        for record in csv.DictReader(stream):
            try:
                table[record["row"]].append((float(record["value"]), record["where"]))
            except ValueError:
                fail(f"{path}: {record['value']!r} is not a number")
    return table


def pending():
    keys = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            keys[line.split()[0]] = line.split(None, 1)[1] if len(line.split()) > 1 else ""
    return keys


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def number(value):
    return f"{value:.4g}"


# gusq_core's own configuration extracts the core with resistance too
CORE_SOURCE = {"gain": "core extracted with resistance, the other blocks' schematics"}


def table(run, configs=CONFIGS, sources=None):
    found = values(run)
    open_keys = pending()
    sources = {**SOURCE, **(sources or {})}
    lines = ["| row | what | limit | typical | worst (where) | source | status |",
             "|---|---|---|---|---|---|---|"]
    missed = []
    for row in rows(configs):
        bench = row["figure"].split(".")[0]
        source = sources.get(bench, EXTRACTED if row.get("cell") == "gusq_core" else "schematic")
        results = found.get(row["name"], [])
        if not results:
            lines.append(f"| {row['name']} | {row.get('about', '')} | {limit_text(row)} | not measured | | {source} | "
                         f"**not measured** |")
            missed.append(row["name"])
            continue
        typical = [value for value, where in results if where.split()[0] == "tt"]
        worst_value, worst_where = min(results, key=lambda item: margin(row, item[0]))
        typical_text = number(min(typical, key=lambda v: margin(row, v))) if typical else ""
        met = all(margin(row, value) >= 0 for value, _ in results)
        status = "met" if met else "**missed**"
        if row.get("stretch"):
            status += " (stretch)"
        if not met and not row.get("stretch"):
            missed.append(row["name"])
        lines.append(f"| {row['name']} | {row.get('about', '')} | {limit_text(row)} | {typical_text} | "
                     f"{number(worst_value)} ({worst_where}) | {source} | {status} |")
    notes = [f"- {name}: {open_keys.get(f'gusq:spec:{name}', 'see signoff/pending')}" for name in missed]
    return "\n".join(lines), "\n".join(notes) or "- none"


def model_runs(run):
    found = {}
    for path in sorted((run / "spec" / "model").glob("*/model.json")):
        found[path.parent.name] = json.loads(path.read_text())
    if "tt" not in found:
        fail(f"no model run at tt under {run / 'spec' / 'model'}")
    return found


def agree_runs(run):
    found = {}
    for path in sorted((run / "spec" / "agree").glob("tt_code_*/model.json")):
        code = int(float(path.parent.name.split("_")[-1]))
        found[code] = json.loads(path.read_text())
    if len(found) != 8:
        fail(f"agree has {len(found)} of 8 codes under {run / 'spec' / 'agree'}")
    return found


def startup_words(models):
    slowest = []
    for corner, data in models.items():
        key, end = max(data["ends"].items(), key=lambda item: item[1]["startup_sec"])
        slowest.append((end["startup_sec"], corner, key))
    time, corner, key = max(slowest)
    code, vtune = key.split()
    typical = max(end["startup_sec"] for end in models["tt"]["ends"].values())
    return (f"{time * 1e9:.1f} ns at its slowest ({corner}, code {code} at Vtune {vtune} V; "
            f"{typical * 1e9:.1f} ns at tt)")


def wake_amp_words(run_values):
    found = run_values.get("wake_amp")
    if not found:
        fail("the run has no wake_amp figures")
    value, where = max(found)
    return f"{value:.3f} dB ({where})"


def plot_tune(models, agrees, picture):
    tt = models["tt"]
    figure, axis = plt.subplots(figsize=(6.5, 4.5), constrained_layout=True)
    for code in range(8):
        points = [(0.2, tt["ends"][f"{code} 0.2"]["freq_hz"]), (0.6, tt["mid_tune_hz"][str(code)]),
                  (1.0, tt["ends"][f"{code} 1.0"]["freq_hz"])]
        line, = axis.plot([v for v, _ in points], [f / 1e9 for _, f in points], label=f"code {code}")
        measured = agrees[code]["transistor_hz"]
        axis.plot([float(v) for v in measured], [f / 1e9 for f in measured.values()], "o",
                  color=line.get_color())
    axis.axhspan(5.15, 5.85, color="grey", alpha=0.12, label="5.15 to 5.85 GHz")
    axis.set_xlabel("Vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("frequency against Vtune, tt: model (lines), transistors (points)")
    axis.legend(fontsize=7, ncol=3)
    figure.savefig(picture, dpi=100)


def corner_temps():
    corners = tomllib.loads(CONFIGS[0].read_text())["corner"]
    return {corner["name"]: corner["temp"] for corner in corners}


def plot_phase_noise(models, picture):
    figure, axis = plt.subplots(figsize=(6.5, 4.2), constrained_layout=True)
    offsets = [10 ** (5 + k / 20) for k in range(41)]
    for corner, data in models.items():
        worst = max(data["ends"].values(), key=lambda end: end["pn_dbc"])
        temp = model.kelvin(corner_temps()[corner])
        curve = [model.quadrature_pair_dbc_per_hz(model.leeson_dbc_per_hz(
            offset, worst["freq_hz"], worst["q_eff"], worst["noise_factor"], worst["power_w"], temp))
            for offset in offsets]
        axis.semilogx(offsets, curve, label=f"{corner}: {worst['pn_dbc']:.1f} dBc/Hz at 1 MHz")
    axis.plot([1e6], [-105], "kv", label="limit at 1 MHz: -105 dBc/Hz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("dBc/Hz")
    axis.set_title("phase-noise estimate (Leeson, 1/f^2 only), worst code a corner")
    axis.legend(fontsize=7)
    figure.savefig(picture, dpi=100)


def plot_phase_error(run_values, picture):
    samples = {int(where.split()[-1]): value for value, where in run_values.get("phase_mm", [])}
    if not samples or not set(samples) <= set(range(1, 31)):
        fail(f"phase_mm has samples {sorted(samples)}, not 1 to 30")
    figure, axis = plt.subplots(figsize=(6.5, 3.6), constrained_layout=True)
    axis.bar(sorted(samples), [samples[n] for n in sorted(samples)], color="#4a7ab5")
    axis.axhline(5.0, color="red", linestyle=":", label="limit 5 deg")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("phase error (deg)")
    axis.set_title("untrimmed phase error, 30 fixed-seed samples, tt, extracted core")
    axis.legend(fontsize=8)
    figure.savefig(picture, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the run of signoff/gusq.toml")
    parser.add_argument("core_run", type=Path, help="the run of signoff/gusq_core.toml")
    parser.add_argument("buf_run", type=Path, help="the run of signoff/gusq_buf.toml")
    parser.add_argument("--run", dest="words", required=True, help="the run, as the datasheet names it")
    args = parser.parse_args(argv)
    run_values = values(args.run)
    models = model_runs(args.run)
    agrees = agree_runs(args.run)
    PLOTS.mkdir(parents=True, exist_ok=True)
    plot_tune(models, agrees, PLOTS / "tune.png")
    plot_phase_noise(models, PLOTS / "phase_noise.png")
    plot_phase_error(run_values, PLOTS / "phase_error.png")
    plot_wake.main(args.run / "spec" / "wake", PLOTS / "wake.png")
    rows_table, missed = table(args.run)
    core_table, core_missed = table(args.core_run, [CORE_CONFIG], CORE_SOURCE)
    buf_table, buf_missed = table(args.buf_run, [BUF_CONFIG])
    for more in (core_missed, buf_missed):
        if more != "- none":
            missed += "\n" + more
    text = TEMPLATE.read_text()
    for key, value in {"{{RUN}}": args.words, "{{TABLE}}": rows_table, "{{CORE_TABLE}}": core_table, "{{BUF_TABLE}}": buf_table, "{{STARTUP}}": startup_words(models),
                       "{{WAKE_AMP}}": wake_amp_words(run_values), "{{MISSED}}": missed}.items():
        if key not in text:
            fail(f"the template has no {key}")
        text = text.replace(key, value)
    (ROOT / "doc" / "datasheet.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
