import subprocess
from pathlib import Path

import pytest

from gusq import stress
from gusq.measure import MeasureError, load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_peaks_of_the_core():
    figures = stress.stresses(load(CASES / "core_nodes.txt"), "xdut", 0.0)
    # vcore 1.15 V over a gate that falls to 0.05 V
    assert figures["vgs_peak_v"] == pytest.approx(1.10, abs=0.002)
    # vcore 1.15 V over a well that falls to 0.93 V
    assert figures["fwd_bias_v"] == pytest.approx(0.22, abs=0.002)


def test_well_lag_and_its_sign():
    waves = load(CASES / "core_nodes.txt")
    assert stress.coupling_lag_deg(waves, "xdut", 0.0) == pytest.approx(40.0, abs=0.3)
    time = waves.time
    driver = waves.signal("v(xdut.qp)")
    follower = waves.signal("v(xdut.well_ip)")
    assert stress.lag_deg(time, follower, driver) == pytest.approx(-40.0, abs=0.3)


def test_missing_node_fails():
    waves = load(CASES / "quad_nominal.txt")
    with pytest.raises(MeasureError):
        stress.stresses(waves, "xdut", 0.0)


def test_truncated_record_fails():
    done = subprocess.run(["python3", "-m", "gusq.stress", str(CASES / "core_nodes.txt"),
                           "--prefix", "xdut", "--end-ns", "10"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "truncated" in done.stderr
