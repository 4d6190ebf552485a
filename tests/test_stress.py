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


# the buffers, with --buffers
def buffer_figures(name, *options):
    return subprocess.run(["python3", "-m", "gusq.stress", str(CASES / name), "--prefix", "xdut",
                           "--end-ns", "6", "--buffers", *options],
                          cwd=ROOT, capture_output=True, text=True)


def test_peaks_of_the_buffers():
    peaks = stress.buffer_stresses(load(CASES / "buffer_nodes.txt"), "xdut", 0.0)
    assert len(peaks) == 4 * len(stress.BUFFER_DEVICES)
    # on, the gate falls to -0.05 V against the header node at 1.2 V
    assert max(peaks.values()) == pytest.approx(1.25, abs=0.003)
    worst = {device for device, peak in peaks.items() if peak > 1.24}
    assert worst == {f"xdut.xbuffer_{tank}.{device}"
                     for tank in ("ip", "in", "qp", "qn") for device in ("xpstage",)}
    # the enable's inverter sees the supply
    assert peaks["xdut.xbuffer_ip.xpinvert"] == pytest.approx(1.2, abs=0.001)


def test_buffers_fold_into_the_stress_figure():
    done = buffer_figures("buffer_nodes.txt")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["vgs_peak_v"]) == pytest.approx(1.25, abs=0.003)
    assert float(figures["buf_vgs_peak_v"]) == pytest.approx(1.25, abs=0.003)
    # without the option the same file reads the core's 1.10 V alone
    core = stress.stresses(load(CASES / "buffer_nodes.txt"), "xdut", 0.0)
    assert core["vgs_peak_v"] == pytest.approx(1.10, abs=0.002)


def test_overstressed_buffer_is_caught():
    waves = load(CASES / "buffer_stressed.txt")
    peaks = stress.buffer_stresses(waves, "xdut", 0.0)
    # the stage against ground and the output, the switch against its gate once it is low
    assert {device for device, peak in peaks.items() if peak > 1.65} == {
        f"xdut.xbuffer_qn.{device}" for device in ("xnstage", "xpstage", "xninswitch")}
    assert peaks["xdut.xbuffer_qn.xnstage"] == pytest.approx(1.9, abs=0.001)
    assert max(peak for device, peak in peaks.items() if ".xbuffer_qn." not in device) < 1.26
    figures = dict(line.split(" = ") for line in buffer_figures("buffer_stressed.txt").stdout.splitlines())
    assert float(figures["vgs_peak_v"]) == pytest.approx(1.9, abs=0.001)
    # a window that starts after the jump misses it
    assert max(stress.buffer_stresses(waves, "xdut", 3.25e-9).values()) < 1.26


def test_missing_buffer_node_fails():
    with pytest.raises(MeasureError, match="xbuffer_in.psrc"):
        stress.buffer_stresses(load(CASES / "buffer_missing.txt"), "xdut", 0.0)
    done = buffer_figures("buffer_missing.txt")
    assert done.returncode == 1
    assert done.stdout == ""
    assert "xbuffer_in.psrc" in done.stderr
    # the core alone still reads from the same file
    alone = subprocess.run(["python3", "-m", "gusq.stress", str(CASES / "buffer_missing.txt"),
                            "--prefix", "xdut", "--end-ns", "6"], cwd=ROOT, capture_output=True, text=True)
    assert alone.returncode == 0, alone.stderr
