import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import returns  # noqa: E402


def run(path, *args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "returns.py"), str(path), *args],
                          capture_output=True, text=True)


def groups_of(path):
    found = returns.returns(str(path), "vss", "vss")
    return {f"{model} {w} {name}": value for (model, w, l, name), value in found.items()}


def test_resistance_solved_on_the_net():
    found = groups_of(CASES / "returns_cores.spice")
    # 1 ohm, then 2 ohm twice in parallel; 3.5 ohm alone
    assert found["cap_cmim 25u bottom plate"]["i"] == pytest.approx([2.0])
    assert found["cap_cmim 25u bottom plate"]["q"] == pytest.approx([3.5])
    # ends and substrate of each tail, 4 ohm past core I's decap and 1 ohm past core Q's
    assert found["rppd 5u end"]["i"] == pytest.approx([6.0])
    assert found["rppd 5u end"]["q"] == pytest.approx([4.5])
    assert found["rppd 5u substrate"]["q"] == pytest.approx([4.5])


def test_mirrored_source_and_drain_pair_up_and_sideless_devices_stand_apart():
    found = groups_of(CASES / "returns_cores.spice")
    assert sorted(found["sg13_lv_nmos 0.3u source or drain"]["i"]) == pytest.approx([2.0])
    assert sorted(found["sg13_lv_nmos 0.3u source or drain"]["q"]) == pytest.approx([3.5])
    assert found["sg13_lv_nmos 0.3u bulk"]["i"] == pytest.approx([2.0])
    assert found["cap_cmim 4u top plate"][None] == pytest.approx([4.5])
    assert found["cap_cmim 4u bottom plate"][None] == pytest.approx([6.0])


@pytest.mark.parametrize("swap", [False, True])
def test_worst_difference_either_way_round(tmp_path, swap):
    text = (CASES / "returns_cores.spice").read_text()
    if swap:
        text = text.replace("cti", "CT_A").replace("ctq", "cti").replace("CT_A", "ctq")
        text = text.replace("xbank_i", "BANK_A").replace("xbank_q", "xbank_i").replace("BANK_A", "xbank_q")
    path = tmp_path / "cores.spice"
    path.write_text(text)
    result = run(path)
    assert result.returncode == 0, result.stderr
    # the decaps: 1.5 ohm over 3.5
    assert "worst_iq_difference_pct = 42.86" in result.stdout


def test_port_of_another_net():
    text, worst = returns.table(returns.returns(str(CASES / "returns_cores.spice"), "cti", "cti"))
    assert "cap_cmim (25u, 25u), top plate, neither side | 0.500 |" in text


@pytest.mark.parametrize("case, message", [
    ("returns_open.spice", "no wire resistor"),
    ("no_such.spice", "No such file"),
])
def test_unreadable_cases_fail(case, message):
    result = run(CASES / case)
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("line, message", [
    ("Rw9 vss__label1xt0 vss__label1xt2 4O\n", "could not convert"),
    ("Rw9 vss__label1xt0 cti 1\n", "off the net"),
    ("Rw9 vss__label1xn7 vss__label1xn8 1\nX9 cti vss__label1xn8 cap_cmim l=4u w=4u\n", "not joined"),
    ("Rw9 vss__label1xt0\n", "without a value"),
])
def test_garbled_netlists_fail(tmp_path, line, message):
    text = (CASES / "returns_cores.spice").read_text().replace(".ends cell", line + ".ends cell")
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    result = run(path)
    assert result.returncode == 1
    assert message in result.stderr
