import argparse
import datetime
import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

CROSSINGS = [column["name"] for column in crossings.COLUMNS]


def header_call(out):
    call = next(call for call in crossings.groups(["header"]) if call["block"] == "header")
    return dict(call, out=str(out))


def header_line(corner, figures):
    return f"drawn_header {corner}: " + ", ".join(f"{name}={value}" for name, value in figures.items())


def write_log(out, corner, text):
    folder = Path(out) / "spec" / "drawn_header" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)


FIGURES = {"settle_ns": 2.5, "inrush_ma": 12.0, "load_ma": 6.05, "drop_mv": 40.0}


def test_block_configuration_holds_the_ten_crossings_and_every_row():
    written = tomllib.loads(crossings.own_config_text("header"))
    names = [corner["name"] for corner in written["corner"]]
    assert names == ["tt", "ss_hot", "ff_cold"] + CROSSINGS
    supply = {corner["name"]: corner for corner in written["corner"]}["ff_hot_1v08"]
    assert (supply["process"], supply["vdd"], supply["temp"], supply["res"]) == ("ff", 1.08, 85, "bcs")
    assert [bench["name"] for bench in written["bench"]] == ["drawn_header"]
    rows = {row["name"]: row for row in written["spec"]}
    assert set(rows) == {"drawn_turn_on", "drawn_inrush", "drawn_drop"}
    assert all("corners" not in row and "reason" not in row for row in rows.values())
    assert written["library"]["cells"] == ["gusq_header"]
    assert written["spice"]["options"]


@pytest.mark.skipif(shutil.which("signoff") is None, reason="signoff is not installed")
@pytest.mark.parametrize("block", ["header", "bias"])
def test_block_configuration_validates(tmp_path, block):
    path = tmp_path / f"{block}.toml"
    path.write_text(crossings.own_config_text(block))
    result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_calls_of_the_drawn_blocks():
    calls = crossings.groups(["header", "bias"])
    assert [call["name"] for call in calls] == ["header", "bias"]
    for call in calls:
        assert call["corners"] == CROSSINGS
        assert call["at"] is None
        assert call["command"][-2:] == ["-j", "2"]
        assert "--at" not in call["command"]
    macro = crossings.groups(["macro"])
    assert [call["name"] for call in macro] == ["ss_cold_1v32", "ff_hot_1v08", "passives"]
    assert all(call["command"][-2:] == ["-j", "3"] for call in macro)


def test_limits_hold_the_rows_run_at_one_corner_for_the_drawn_blocks():
    header = crossings.limits(crossings.read_config("signoff/gusq_header.toml"), ["drawn_header"], True)
    assert header["drawn_header.inrush_ma"][:2] == (None, 20)
    assert "ff_cold" in header["drawn_header.inrush_ma"][2]
    assert header["drawn_header.drop_mv"][:2] == (None, 60)
    bias = crossings.limits(crossings.read_config("signoff/gusq_bias.toml"), ["drawn_bias"], True)
    assert bias["drawn_bias.ratio"][:2] == (0.97804, 0.98196)
    macro = crossings.limits(crossings.read_config("signoff/gusq.toml"), crossings.BLOCKS["macro"]["benches"])
    assert "sequence_spread" not in json.dumps(macro)


def test_read_call_takes_a_figure_that_signoff_and_the_log_agree_on(tmp_path):
    call = header_call(tmp_path)
    write_log(tmp_path, "ss_cold_1v32", "\n".join(f"{name} = {value:e}" for name, value in FIGURES.items()))
    results = crossings.read_call(call, header_line("ss_cold_1v32", FIGURES))
    assert results[("ss_cold_1v32", "drawn_header", "{}", "drop_mv", 0)] == (40.0, "")
    missing = results[("ff_hot_1v08", "drawn_header", "{}", "drop_mv", 0)]
    assert missing[0] is None and "no result" in missing[1]


@pytest.mark.parametrize("case", ["not printed", "disagrees", "twice", "no log"])
def test_read_call_fails_a_figure_it_cannot_trust(tmp_path, case):
    call = header_call(tmp_path)
    printed = dict(FIGURES)
    logged = "\n".join(f"{name} = {value:e}" for name, value in FIGURES.items())
    if case == "not printed":
        del printed["drop_mv"]
    elif case == "disagrees":
        logged = logged.replace("4.000000e+01", "5.000000e+01")
    elif case == "twice":
        logged += "\ndrop_mv = 4.000000e+01"
    if case != "no log":
        write_log(tmp_path, "ss_cold_1v32", logged)
    results = crossings.read_call(call, header_line("ss_cold_1v32", printed))
    value, why = results[("ss_cold_1v32", "drawn_header", "{}", "drop_mv", 0)]
    assert value is None and why
    assert crossings.judge(value, (None, 60, "row drawn_drop")) == "failed"


def test_judge():
    limit = (0.97804, 0.98196, "row drawn_ratio")
    assert crossings.judge(0.98, limit) == "met"
    assert crossings.judge(0.977, limit) == "missed"
    assert crossings.judge(float("nan"), limit) == "failed"
    assert crossings.judge(-1.0, (None, 60, "row drawn_drop")) == "missed"


def test_partial_document_fails_a_crossing_with_no_run(tmp_path):
    call = header_call(tmp_path)
    results = crossings.read_call(call, "")
    table = crossings.limits(crossings.read_config("signoff/gusq_header.toml"), ["drawn_header"], True)
    state = ("0000000", True, {})
    misses = crossings.write_doc(tmp_path / "crossings.md", ["header"], [call], results, table, state,
                                 datetime.datetime(2026, 1, 1), [], "none",
                                 "python3 scripts/crossings.py --only header")
    assert len(misses) == len(CROSSINGS) * len(crossings.PRINTS["drawn_header"])
    text = (tmp_path / "crossings.md").read_text()
    assert "| drawn_header.drop_mv, scaled to 6 mA | mV | at most 60" in text
    assert "sequence" not in text.split("## Figures")[1]


def test_only_names_known_blocks():
    assert crossings.selection("bias,header") == ["header", "bias"]
    with pytest.raises(argparse.ArgumentTypeError):
        crossings.selection("header,core")
