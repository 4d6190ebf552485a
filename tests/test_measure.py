import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from gusq import measure
from gusq.measure import MeasureError, Quadrature, load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SHORT = ["--settle-ns", "5"]


def run(capsys, name, *options):
    code = measure.main([str(CASES / name), *options])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    results = {}
    for line in captured.out.splitlines():
        key, value = line.split(" = ")
        assert key not in results
        results[key] = float(value)
    return results


def fails(capsys, name, *options):
    code = measure.main([str(CASES / name), *options])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    return captured.err


# stated sequence
def test_stated_sequence_at_ready(capsys):
    results = run(capsys, "quad_nominal.txt", "--ready-ns", "10")
    assert results["i_lead_deg"] == pytest.approx(90.0, abs=0.1)
    assert results["quad_err_deg"] < 0.1
    assert results["sequence_ok"] == 1


def test_stated_sequence_settled(capsys):
    results = run(capsys, "quad_nominal.txt")
    assert results["i_lead_deg"] == pytest.approx(90.0, abs=0.05)
    assert results["phase_err_deg"] < 0.05
    assert "quad_err_deg" not in results


def test_phases_from_oip():
    phases = Quadrature(load(CASES / "quad_nominal.txt")).phases_at(10e-9)
    assert phases["oqp"] == pytest.approx(90.0, abs=0.1)
    assert phases["oin"] == pytest.approx(180.0, abs=0.1)
    assert phases["oqn"] == pytest.approx(270.0, abs=0.1)


# skews
def test_q_at_95_reads_5(capsys):
    results = run(capsys, "quad_q95.txt", *SHORT, "--ready-ns", "10")
    assert results["quad_err_deg"] == pytest.approx(5.0, abs=0.1)
    assert results["i_lead_deg"] == pytest.approx(95.0, abs=0.1)


def test_q_at_95_over_window(capsys):
    results = run(capsys, "quad_q95.txt", *SHORT, "--window-ns", "4", "12")
    assert results["phase_err_deg"] == pytest.approx(5.0, abs=0.1)


def test_oin_late_reads_3(capsys):
    results = run(capsys, "quad_oin183.txt", *SHORT, "--ready-ns", "10")
    assert results["quad_err_deg"] == pytest.approx(3.0, abs=0.1)
    assert results["i_lead_deg"] == pytest.approx(90.0, abs=0.1)
    phases = Quadrature(load(CASES / "quad_oin183.txt"), settle=5e-9).phases_at(10e-9)
    assert phases["oin"] == pytest.approx(183.0, abs=0.1)


# wrong sequence
def test_swapped_reports_wrong_sequence(capsys):
    results = run(capsys, "quad_swapped.txt", *SHORT, "--ready-ns", "10")
    assert results["i_lead_deg"] == pytest.approx(-90.0, abs=0.5)
    assert results["quad_err_deg"] == pytest.approx(180.0, abs=0.5)
    assert results["sequence_ok"] == 0


def test_swapped_over_window(capsys):
    results = run(capsys, "quad_swapped.txt", *SHORT, "--window-ns", "4", "12")
    assert results["i_lead_deg"] == pytest.approx(-90.0, abs=0.5)
    assert results["phase_err_deg"] == pytest.approx(180.0, abs=0.5)


def test_wrap_and_error():
    assert measure.wrap_deg(180.0) == 180.0
    assert measure.wrap_deg(-180.0) == 180.0
    assert measure.wrap_deg(270.0) == -90.0
    assert measure.wrap_deg(359.0) == -1.0
    assert measure.phase_error_deg({"oqp": 95.0, "oin": 180.0, "oqn": 275.0}) == 5.0
    assert measure.phase_error_deg({"oqp": 90.0, "oin": 177.0, "oqn": 270.0}) == 3.0
    assert measure.phase_error_deg({"oqp": 90.0, "oin": 180.0, "oqn": 1.0}) == 91.0
    assert measure.circular_mean_deg([359.0, 1.0, 3.0]) == pytest.approx(1.0)


# frequency
def test_frequency_5g5(capsys):
    results = run(capsys, "quad_nominal.txt")
    assert results["f_ghz"] == pytest.approx(5.5, rel=1e-4)
    quadrature = Quadrature(load(CASES / "quad_nominal.txt"))
    assert quadrature.frequency_at(10e-9) == pytest.approx(5.5e9, rel=1e-4)
    assert quadrature.frequency(4e-9, 12e-9) == pytest.approx(5.5e9, rel=1e-4)


# amplitude at ready against settled
def test_one_output_3db_low(capsys):
    results = run(capsys, "amp_low3.txt", "--ready-node", "rdy", "--en-ns", "1", "--vdd", "1.2")
    assert results["ready_ns"] == pytest.approx(3.0, abs=0.01)
    assert results["amp_err_db"] == pytest.approx(3.0, abs=0.05)
    assert results["quad_err_deg"] < 0.1


def test_each_output_against_its_own_settled():
    errors = Quadrature(load(CASES / "amp_low3.txt")).amplitude_errors_db(4e-9)
    assert errors["oqp"] == pytest.approx(-3.0, abs=0.05)
    for role in ("oip", "oin", "oqn"):
        assert abs(errors[role]) < 0.05


def test_settled_amplitude():
    quadrature = Quadrature(load(CASES / "amp_low3.txt"))
    assert quadrature.amplitude_over("oin") / quadrature.amplitude_over("oip") == pytest.approx(
        0.22 / 0.25, rel=2e-3)
    low = quadrature.amplitude_at("oqp", 4e-9) / quadrature.amplitude_over("oqp")
    assert low == pytest.approx(10 ** (-3 / 20), rel=2e-3)


def test_enable_from_its_node(capsys):
    results = run(capsys, "amp_low3.txt", "--ready-node", "rdy", "--en-node", "en", "--vdd", "1.2")
    assert results["ready_ns"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("name", ["amp_mixed.txt", "amp_mixed_swapped.txt"])
def test_largest_absolute_amplitude_error(capsys, name):
    results = run(capsys, name, *SHORT, "--ready-ns", "4")
    assert results["amp_err_db"] == pytest.approx(3.0, abs=0.05)


def test_mixed_errors_keep_their_signs():
    errors = Quadrature(load(CASES / "amp_mixed.txt"), settle=5e-9).amplitude_errors_db(4e-9)
    assert errors["oin"] == pytest.approx(2.0, abs=0.05)
    assert errors["oqn"] == pytest.approx(-3.0, abs=0.05)


# differential drive
def test_drive(capsys):
    results = run(capsys, "quad_nominal.txt")
    assert results["drive_vpp"] == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("name, small", [("drive_i_small.txt", "i"), ("drive_q_small.txt", "q")])
def test_drive_is_the_smaller_phase(capsys, name, small):
    results = run(capsys, name, *SHORT)
    assert results["drive_vpp"] == pytest.approx(0.88, abs=0.005)
    quadrature = Quadrature(load(CASES / name), settle=5e-9)
    large = "q" if small == "i" else "i"
    assert quadrature.swing_vpp(small) == pytest.approx(0.88, abs=0.005)
    assert quadrature.swing_vpp(large) == pytest.approx(1.0, abs=0.005)


# inputs that must fail
def test_truncated_before_ready(capsys):
    assert "truncated" in fails(capsys, "quad_truncated.txt", *SHORT, "--ready-ns", "10")


def test_truncated_before_window(capsys):
    assert "truncated" in fails(capsys, "quad_truncated.txt", *SHORT, "--window-ns", "4", "12")


def test_truncated_before_stop_time(capsys):
    assert "truncated" in fails(capsys, "quad_truncated.txt", *SHORT, "--end-ns", "12")


def test_record_shorter_than_settled_window():
    with pytest.raises(MeasureError, match="settled window"):
        Quadrature(load(CASES / "quad_q95.txt"))


@pytest.mark.parametrize("node", ["oqn_flat", "oqn_ripple"])
def test_flat_output(capsys, node):
    error = fails(capsys, "dead_outputs.txt", *SHORT, "--nodes", "oip", "oin", "oqp", node)
    assert f"{node} is flat" in error


def test_same_file_with_a_live_output(capsys):
    results = run(capsys, "dead_outputs.txt", *SHORT)
    assert results["phase_err_deg"] < 0.1


def test_missing_column(capsys):
    assert "no column oqn" in fails(capsys, "missing_oqn.txt", "--settle-ns", "1")


def test_missing_ready_node(capsys):
    assert "no column ready" in fails(
        capsys, "quad_nominal.txt", "--ready-node", "ready", "--vdd", "1.2")


def test_ready_that_never_rises(capsys):
    assert "never rises" in fails(capsys, "amp_low3.txt", "--ready-node", "rdy", "--vdd", "3.3")


@pytest.mark.parametrize("name, message", [
    ("no_data.txt", "no data"),
    ("cut_row.txt", "line 202: 3 fields"),
    ("garbled.txt", "line 102: not a number"),
    ("absent.txt", "No such file"),
])
def test_unreadable(capsys, name, message):
    assert message in fails(capsys, name, "--settle-ns", "0.5")


# command line
def test_command_line():
    command = [sys.executable, "-m", "gusq.measure"]
    good = subprocess.run(command + [str(CASES / "quad_q95.txt"), *SHORT, "--ready-ns", "10"],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    results = dict(line.split(" = ") for line in good.stdout.splitlines())
    assert float(results["quad_err_deg"]) == pytest.approx(5.0, abs=0.1)

    bad = subprocess.run(command + [str(CASES / "quad_truncated.txt"), *SHORT, "--ready-ns", "10"],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "truncated" in bad.stderr


# the committed cases match their generator
def test_cases_are_current(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# settling of the phase error over the run's last windows
def test_drifting_phase_is_refused(capsys):
    message = fails(capsys, "quad_drifting.txt", *SHORT, "--window-ns", "16", "24",
                    "--settle-check-deg", "0.2")
    assert "not settled" in message


def test_steady_phase_passes_the_settling_check(capsys):
    results = run(capsys, "quad_nominal.txt", *SHORT, "--window-ns", "16", "24",
                  "--settle-check-deg", "0.2")
    assert results["phase_err_deg"] < 0.05
