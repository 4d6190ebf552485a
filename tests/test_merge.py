import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402


def instances(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][:1] in "XxCc":
            found[fields[0]] = fields
    return found


def parameters(fields):
    return {k: v for k, v in (item.split("=", 1) for item in fields if "=" in item)}


def merged_case():
    return instances(merge_fingers.merge((CASES / "merge_fingers.spice").read_text()))


def test_parallel_fingers_become_one_device():
    merged = merged_case()
    assert "X1" not in merged and "X2" not in merged
    fields = merged["X0"]
    assert fields[1:6] == ["vdd", "gate", "out", "vdd", "sg13_lv_pmos"]
    values = parameters(fields)
    assert values["ng"] == "3"
    assert merge_fingers.value(values["w"]) == pytest.approx(3e-6)
    assert values["l"] == "0.3u"


def test_a_flipped_finger_adds_its_source_to_the_drain():
    values = parameters(merged_case()["X0"])
    # drain out: 1p + X1's source 1p + 1p; source vdd: 3p + X1's drain 2p + 3p
    assert merge_fingers.value(values["ad"]) == pytest.approx(3e-12)
    assert merge_fingers.value(values["as"]) == pytest.approx(8e-12)
    assert merge_fingers.value(values["pd"]) == pytest.approx(12e-6)
    assert merge_fingers.value(values["ps"]) == pytest.approx(21e-6)


def test_other_lengths_and_devices_stay_apart():
    merged = merged_case()
    assert parameters(merged["X3"])["ng"] == "1"
    assert parameters(merged["X3"])["l"] == "0.5u"
    assert merged["X5"][5] == "sg13_lv_nmos"


def test_shorted_dummy_is_dropped_and_the_rest_kept():
    merged = merged_case()
    assert "X4" not in merged
    assert merged["X6"] == "X6 gate out vss rppd l=4u w=2u b=0".split()
    assert merged["Cw0"][3] == "1.5e-15" and merged["Cw1"][3] == "2e-16"


def test_a_line_without_width_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                           str(CASES / "merge_no_width.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "without w" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_a_netlist_without_subcircuit_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X0 a b c d sg13_lv_pmos w=1u l=0.3u\n")
