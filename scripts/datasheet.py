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
import re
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
    "sleep": "whole macro: every analog block extracted, routed sequencer",
    "wake": "whole macro: every analog block extracted with capacitance only, routed sequencer; code 4, Vtune 0.6 V",
    "quad": "analog part: every analog block extracted with capacitance only; code 4, VTUNE from 0.6 V through 1 kohm with 10 pF on the pin",
    "drawn_core": "core extracted with resistance, with its coils, block alone",
    "drawn_buf": "extracted buffers, block alone",
    "bufloop": "buffer schematic, its loop opened",
    "bufstart": "extracted buffer",
    "coil": "coil model",
}
EXTRACTED = "every analog block extracted (the header's fingers merged)"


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


def typical_and_worst(row, results):
    """The typical corner's least-margin value (None without one), and the worst value with where it is."""
    typical = [value for value, where in results if where.split()[0] == "tt"]
    return (min(typical, key=lambda v: margin(row, v)) if typical else None,
            min(results, key=lambda item: margin(row, item[0])))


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
CORE_SOURCE = {"gain": "core extracted with resistance, the other blocks' schematics",
               "settled": "analog part: core extracted with resistance, the other blocks' schematics; VTUNE through 1 kohm with 10 pF on the pin"}
HEADER_CONFIG = ROOT / "signoff" / "gusq_header.toml"
BIAS_CONFIG = ROOT / "signoff" / "gusq_bias.toml"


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
        typical, (worst_value, worst_where) = typical_and_worst(row, results)
        typical_text = number(typical) if typical is not None else ""
        met = all(margin(row, value) >= 0 for value, _ in results)
        status = "met" if met else "**missed**"
        if row.get("stretch"):
            status += " (stretch)"
        if not met and not row.get("stretch"):
            missed.append(row["name"])
        lines.append(f"| {row['name']} | {row.get('about', '')} | {limit_text(row)} | {typical_text} | "
                     f"{number(worst_value)} ({worst_where}) | {source} | {status} |")
    notes = [f"- {name}: " + next((reason for key, reason in open_keys.items() if key.endswith(f":spec:{name}")),
                                  "see signoff/pending") for name in missed]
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


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def printed(run, bench):
    """The figures each run of a bench printed (its deck's log, its post script's, its command's), by run folder."""
    found = {}
    for folder in sorted((run / "spec" / bench).glob("*/")):
        figures = {}
        for name in ("run.log", "post.log", "command.log"):
            path = folder / name
            if path.is_file():
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE_LINE.match(line)
                    if match:
                        figures[match.group(1)] = float(match.group(2))
        found[folder.name] = figures
    if not found:
        fail(f"no runs of {bench} under {run / 'spec' / bench}")
    return found


def one_run(run, bench, folder, names):
    """The named figures of one run of a bench, each of which it must have printed."""
    figures = printed(run, bench).get(folder, {})
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"{bench} at {folder} printed no {', '.join(missing)} under {run / 'spec' / bench}")
    return figures


def pll_table(run, models):
    """The figures a PLL designer reads first, each with the bench that made it."""
    tt = models["tt"]
    lines = ["| figure | value | source |", "|---|---|---|"]
    for code in range(8):
        k = [tt["kvco_hz_per_v"][f"{code} {v}"] / 1e6 for v in ("0.2", "0.6", "1.0")]
        spread = [data["kvco_hz_per_v"][f"{code} 0.6"] / 1e6 for data in models.values()]
        lines.append(f"| KVCO, code {code}, at Vtune 0.2 / 0.6 / 1.0 V | {k[0]:.0f} / {k[1]:.0f} / {k[2]:.0f} MHz/V "
                     f"at tt; {min(spread):.0f} to {max(spread):.0f} MHz/V at 0.6 V over the corners | model bench |")
    steps = [(tt["mid_tune_hz"][str(code)] - tt["mid_tune_hz"][str(code + 1)]) / 1e6 for code in range(7)]
    lines.append(f"| band step at Vtune 0.6 V, code k to k+1 | {min(steps):.0f} to {max(steps):.0f} MHz at tt | model bench |")
    push_run = one_run(run, "push", "tt", ("pushing_mhz_v", "vtune_cap_pf", "vtune_leak_na"))
    push = push_run["pushing_mhz_v"]
    level = tt["pushing_hz_per_v"] / 1e6
    lines.append(f"| pushing, code 0 at Vtune 0.6 V | at most {push:.0f} MHz/V at tt from a 50 mV supply step, an upper "
                 f"bound that includes the frequency's drift after start-up (the model's tank-level path alone: "
                 f"{level:.0f} MHz/V) | push bench; model bench |")
    tune = printed(run, "tune")
    for name, setting in (("f_min_ghz", "code 7 at 1.0 V"), ("f_max_ghz", "code 0 at 0.2 V")):
        drifts = []
        for process in ("ss", "ff"):
            cold, hot = tune[f"{process}_cold"][name], tune[f"{process}_hot"][name]
            drifts.append((hot - cold) / ((hot + cold) / 2) / 125 * 1e6)
        lines.append(f"| drift with temperature, {setting}, -40 to 85 C | {drifts[0]:.0f} ppm/K (ss, 1.08 V), "
                     f"{drifts[1]:.0f} ppm/K (ff, 1.32 V) | tune bench |")
    cap, leak = push_run["vtune_cap_pf"], push_run["vtune_leak_na"]
    lines.append(f"| VTUNE pin, code 0 at 0.6 V | {cap * 1e3:.0f} fF at 1 MHz; {leak:.2f} nA leakage at tt | push bench |")
    corners = {corner: data["flicker_corner_hz"] / 1e3 for corner, data in models.items()}
    low, high = min(corners, key=corners.get), max(corners, key=corners.get)
    lines.append(f"| 1/f^3 corner, estimate | {corners['tt']:.0f} kHz at tt; {corners[low]:.0f} ({low}) to "
                 f"{corners[high]:.0f} kHz ({high}) | model bench |")
    wake = printed(run, "wake")
    errors = {folder: figures["f_ready_err_ppm"] for folder, figures in wake.items() if "f_ready_err_ppm" in figures}
    if len(errors) != len(wake):
        fail("a wake run printed no f_ready_err_ppm")
    worst = max(errors, key=lambda folder: abs(errors[folder]))
    # the wake's time step resolves this difference to about 450 ppm only (design failures, time-step study)
    lines.append(f"| frequency at RDY against settled | {errors[worst]:+.0f} ppm at worst ({worst.replace('_', ' ')}); "
                 f"the step resolves it to about 450 ppm | wake bench |")
    return "\n".join(lines)


def plot_kvco(models, picture):
    tt = models["tt"]
    vtune = tt["curve_vtune_v"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 6.5), sharex=True, constrained_layout=True)
    for code in range(8):
        freq = [f / 1e9 for f in tt["curve_hz"][str(code)]]
        line, = top.plot(vtune, freq, label=f"code {code}")
        slope = [(b - a) / (y - x) * 1e3 for x, y, a, b in zip(vtune, vtune[1:], freq, freq[1:])]
        middle = [(x + y) / 2 for x, y in zip(vtune, vtune[1:])]
        bottom.plot(middle, slope, color=line.get_color())
    top.axhspan(5.15, 5.85, color="grey", alpha=0.12, label="5.15 to 5.85 GHz")
    top.set_ylabel("frequency (GHz)")
    top.set_title("model's tuning curve every 0.1 V, tt")
    top.legend(fontsize=7, ncol=3)
    bottom.set_xlabel("Vtune (V)")
    bottom.set_ylabel("KVCO (MHz/V)")
    bottom.set_title("KVCO between adjacent 0.1 V points")
    figure.savefig(picture, dpi=100)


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
        corner_hz = data["flicker_corner_hz"]
        # the 1/f^3 region below the estimated corner: the 1/f^2 figure times (1 + fc/f)
        curve = [model.quadrature_pair_dbc_per_hz(model.leeson_dbc_per_hz(
            offset, worst["freq_hz"], worst["q_eff"], worst["noise_factor"], worst["power_w"], temp))
            + 10 * math.log10(1 + corner_hz / offset) for offset in offsets]
        axis.semilogx(offsets, curve, label=f"{corner}: {worst['pn_dbc']:.1f} dBc/Hz at 1 MHz")
    axis.plot([1e6], [-105], "kv", label="limit at 1 MHz: -105 dBc/Hz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("dBc/Hz")
    axis.set_title("phase-noise estimate (Leeson, 1/f^3 below the estimated corner), worst code a corner")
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
    axis.set_title("untrimmed phase error, 30 fixed-seed samples, tt, code 4, VTUNE on 10 pF")
    axis.legend(fontsize=8)
    figure.savefig(picture, dpi=100)


# the README's headline rows, in its order, from every configuration
HEADLINE = ["function_tt", "wake_amp", "wake_quad", "ready_time", "tune_low", "tune_high", "band_overlap",
            "model_overlap", "model_agreement", "model_agreement_mid", "phase_noise", "phase_mm",
            "phase_mm_spread", "sleep", "drive", "power", "core_gain", "core_stress", "wake_stress",
            "wake_forward_bias", "core_gain_rc", "quad_rc", "phase_mm_held", "drawn_drive", "drawn_inrush", "drawn_drop", "drawn_ratio"]
README = ROOT / "README.md"
HEADLINE_START = "<!-- headline: written by scripts/datasheet.py from the run it names -->"
HEADLINE_END = "<!-- end of headline -->"


def headline(runs_values, words):
    """The README's table of headline rows: typical and worst of each, from the run."""
    limits = {row["name"]: row for row in rows(CONFIGS + [CORE_CONFIG, BUF_CONFIG, HEADER_CONFIG, BIAS_CONFIG])}
    found = {}
    for table_values in runs_values:
        found.update(table_values)
    lines = [f"Headline rows of {words}, written from it by scripts/datasheet.py:", "",
             "| row | limit | typical | worst (where) |", "|---|---|---|---|"]
    for name in HEADLINE:
        row, results = limits.get(name), found.get(name)
        if row is None or not results:
            fail(f"the headline row {name} is not in the configurations or the run")
        unit = f" {row['unit']}" if row.get("unit") else ""
        typical, (value, where) = typical_and_worst(row, results)
        typical_text = f"{number(typical)}{unit}" if typical is not None else ""
        lines.append(f"| {name} | {limit_text(row)} | {typical_text} | {number(value)}{unit} ({where}) |")
    return "\n".join(lines)


def write_headline(text):
    readme = README.read_text()
    if HEADLINE_START not in readme or HEADLINE_END not in readme:
        fail("README.md has no headline markers")
    head, rest = readme.split(HEADLINE_START, 1)
    _, tail = rest.split(HEADLINE_END, 1)
    README.write_text(f"{head}{HEADLINE_START}\n{text}\n{HEADLINE_END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the run of signoff/gusq.toml")
    parser.add_argument("core_run", type=Path, help="the run of signoff/gusq_core.toml")
    parser.add_argument("buf_run", type=Path, help="the run of signoff/gusq_buf.toml")
    parser.add_argument("header_run", type=Path, help="the run of signoff/gusq_header.toml")
    parser.add_argument("bias_run", type=Path, help="the run of signoff/gusq_bias.toml")
    parser.add_argument("--run", dest="words", required=True, help="the run, as the datasheet names it")
    args = parser.parse_args(argv)
    run_values = values(args.run)
    models = model_runs(args.run)
    agrees = agree_runs(args.run)
    PLOTS.mkdir(parents=True, exist_ok=True)
    plot_tune(models, agrees, PLOTS / "tune.png")
    plot_kvco(models, PLOTS / "kvco.png")
    plot_phase_noise(models, PLOTS / "phase_noise.png")
    plot_phase_error(run_values, PLOTS / "phase_error.png")
    plot_wake.main(args.run / "spec" / "wake", PLOTS / "wake.png")
    rows_table, missed = table(args.run)
    core_table, core_missed = table(args.core_run, [CORE_CONFIG], CORE_SOURCE)
    buf_table, buf_missed = table(args.buf_run, [BUF_CONFIG])
    header_table, header_missed = table(args.header_run, [HEADER_CONFIG])
    bias_table, bias_missed = table(args.bias_run, [BIAS_CONFIG])
    for more in (core_missed, buf_missed, header_missed, bias_missed):
        if more != "- none":
            missed += "\n" + more
    text = TEMPLATE.read_text()
    for key, value in {"{{RUN}}": args.words, "{{TABLE}}": rows_table, "{{CORE_TABLE}}": core_table, "{{BUF_TABLE}}": buf_table,
                       "{{HEADER_TABLE}}": header_table, "{{BIAS_TABLE}}": bias_table, "{{STARTUP}}": startup_words(models),
                       "{{WAKE_AMP}}": wake_amp_words(run_values),
                       "{{PLL_TABLE}}": pll_table(args.run, models), "{{MISSED}}": missed}.items():
        if key not in text:
            fail(f"the template has no {key}")
        text = text.replace(key, value)
    (ROOT / "doc" / "datasheet.md").write_text(text)
    write_headline(headline([run_values, values(args.core_run), values(args.buf_run), values(args.header_run),
                             values(args.bias_run)], args.words))
    return 0


if __name__ == "__main__":
    sys.exit(main())
