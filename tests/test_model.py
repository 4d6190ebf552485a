import math
import re
from pathlib import Path

import numpy as np
import pytest

from gusq import characterise, model, model_bench
from gusq.characterise import CharacterisationError
from gusq.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
K = model.BOLTZMANN_J_PER_K


def lc_hz(inductance_h, capacitance_farad):
    return 1 / (2 * math.pi * math.sqrt(inductance_h * capacitance_farad))


# ---- frequency

def test_an_lc_resonates_at_one_over_root_lc():
    coil = model.Coil.ideal(4.44e-9)
    assert model.tank_resonance_hz(coil, 190e-15) == pytest.approx(lc_hz(4.44e-9, 190e-15), rel=1e-6)


def test_twice_the_capacitance_lowers_the_frequency_by_root_two():
    coil = model.Coil.ideal(4.44e-9)
    ratio = model.tank_resonance_hz(coil, 380e-15) / model.tank_resonance_hz(coil, 190e-15)
    assert ratio == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_a_capacitive_coupling_current_lowers_the_frequency_by_m_over_2q():
    coil = model.Coil.ideal(4.44e-9)
    c, g = 190e-15, 1e-3
    f0 = lc_hz(4.44e-9, c)
    b = 2 * math.pi * f0 * 2e-15          # 2 fF more, carried by the coupling
    m, q, predicted = model.coupling_offset(coil, c, g, b)
    solved = model.oscillation_hz(coil, c, b) / f0 - 1
    assert m == pytest.approx(-b / g)
    assert q == pytest.approx(2 * math.pi * f0 * c / g, rel=1e-4)
    assert solved == pytest.approx(predicted, rel=0.02)
    assert solved == pytest.approx(lc_hz(4.44e-9, c + 2e-15) / f0 - 1, rel=0.02)


def test_no_resonance_in_the_search_range_fails():
    with pytest.raises(ModelError):
        model.tank_resonance_hz(model.Coil.ideal(4.44e-9), 1e-15)


def test_the_coil_reads_its_inductance_back():
    coil = model.Coil.ideal(4.44e-9, 12.8)
    assert coil.inductance_h(5.5e9) == pytest.approx(4.44e-9, rel=1e-4)


# ---- the driven runs' phasors

def test_the_fundamental_is_the_peak_and_phase_of_a_sinusoid():
    freq = 5.5e9
    time = np.linspace(0, 3e-9, 3001)
    signal = 0.7 * np.sin(2 * math.pi * freq * time + 0.3) + 0.5
    phasor = model.fundamental(time, signal, freq, 8)
    assert abs(phasor) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.3 - math.pi / 2, abs=2e-3)


def test_a_capacitor_driven_reads_its_capacitance():
    freq, c = 5.5e9, 100e-15
    time = np.linspace(0, 3e-9, 6001)
    voltage = 0.4 * np.sin(2 * math.pi * freq * time)
    current = c * np.gradient(voltage, time)
    y = model.admittance_siemens(model.fundamental(time, current, freq, 8),
                                 model.fundamental(time, voltage, freq, 8))
    assert y.imag / (2 * math.pi * freq) == pytest.approx(c, rel=1e-3)
    assert abs(y.real) < 1e-3 * y.imag


def test_too_few_cycles_in_the_record_fail():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ModelError):
        model.fundamental(time, np.sin(time), 5.5e9, 8)


# ---- swing and start-up

def test_the_settled_swing_balances_the_limiting_pair_against_the_loss():
    # G_rest(A) = g_inf - k / A through two points
    g_inf, k = 0.2e-3, 0.8e-3
    amplitudes = [0.7, 1.4]
    rest = [complex(g_inf - k / a, 2 * math.pi * 5.5e9 * 150e-15) for a in amplitudes]
    tank = model.Tank(5.5e9, amplitudes, rest)
    coil = model.Coil.ideal(4.44e-9, 10.0)
    g_coil = coil.admittance_siemens(5.5e9).real
    assert model.settled_amplitude_v(tank, coil, 5.5e9) == pytest.approx(k / (g_inf + g_coil))
    assert tank.capacitance_at(1.0) == pytest.approx(150e-15)


def test_a_swing_far_outside_the_drives_fails():
    rest = [complex(0.2e-3 - 3e-3 / a, 0) for a in (0.7, 1.4)]
    tank = model.Tank(5.5e9, [0.7, 1.4], rest)
    with pytest.raises(ModelError):
        model.settled_amplitude_v(tank, model.Coil.ideal(4.44e-9, 10.0), 5.5e9)


def test_a_tank_without_limiting_fails():
    rest = [complex(-1e-3, 0), complex(-1.2e-3, 0)]
    tank = model.Tank(5.5e9, [0.7, 1.4], rest)
    with pytest.raises(ModelError):
        model.settled_amplitude_v(tank, model.Coil.ideal(4.44e-9, 10.0), 5.5e9)


def test_start_up_at_a_constant_negative_conductance_is_exponential():
    c, g = 200e-15, -1e-3
    start, settled = 1e-3, 1.0
    target = settled * 10 ** (-1 / 20)
    time = model.startup_sec(lambda a: g, c, start, settled)
    assert time == pytest.approx(2 * c / -g * math.log(target / start), rel=1e-3)


def test_a_swing_that_never_grows_fails():
    with pytest.raises(ModelError):
        model.startup_sec(lambda a: 1e-4, 200e-15, 1e-3, 1.0)


# ---- phase noise

def test_leeson_worked_by_hand():
    # F = 2, T = 300 K, P = 1 mW, f0 = 5.5 GHz, Q = 10, 1 MHz:
    # 2 F k T / P = 1.6567788e-17; (5.5e9 / (2 * 10 * 1e6))^2 = 275^2 = 75625;
    # product 1.25294e-12, so -119.02 dBc/Hz
    assert model.leeson_dbc_per_hz(1e6, 5.5e9, 10, 2.0, 1e-3, 300) == pytest.approx(-119.02, abs=0.01)


def test_twice_the_noise_is_three_decibels():
    one = model.leeson_dbc_per_hz(1e6, 5.5e9, 10, 2.0, 1e-3, 300)
    two = model.leeson_dbc_per_hz(1e6, 5.5e9, 10, 4.0, 1e-3, 300)
    assert two - one == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_the_noise_factor_counts_the_active_noise_over_the_tank_s():
    tank = 4 * K * 300 * 1e-3
    assert model.noise_factor(tank, 1e-3, 300) == pytest.approx(2.0)
    assert model.noise_factor(2 * tank, 1e-3, 300) == pytest.approx(3.0)


def test_two_devices_each_into_one_node_give_half_a_device_across_the_tank():
    assert model.pair_differential_a2_per_hz(1.0) == pytest.approx(0.5)


def test_two_locked_cores_are_three_decibels_below_one():
    assert model.quadrature_pair_dbc_per_hz(-110.0) == pytest.approx(-110.0 - 10 * math.log10(2))


def test_the_loaded_q_is_wc_over_g_at_resonance_and_falls_as_cos_squared_off_it():
    coil = model.Coil.ideal(4.44e-9)
    c, g = 190e-15, 1e-3
    f0 = lc_hz(4.44e-9, c)
    q0 = 2 * math.pi * f0 * c / g
    assert model.loaded_q(coil, c, g, f0) == pytest.approx(q0, rel=1e-3)
    # where the tank's susceptance equals its conductance, phi = 45 degrees
    f45 = f0 * (1 + 1 / (2 * q0))
    assert model.loaded_q(coil, c, g, f45) == pytest.approx(q0 / 2, rel=0.05)


# ---- bands

def bands(units):
    """Bands of a bank with the given units per code: 130 MHz a unit, 170 MHz of tune."""
    return {(code, vtune): 6.1e9 - 130e6 * units[code] - (170e6 if vtune == 1.0 else 0.0)
            for code in range(8) for vtune in (0.2, 1.0)}


def test_bands_in_order_overlap_by_the_tune_span_less_a_step():
    least, overlaps = model.band_overlap_mhz(bands([0, 1, 2, 3, 4, 5, 6, 7]))
    assert least == pytest.approx(40.0)
    assert set(np.round(list(overlaps.values()), 6)) == {40.0}


def test_a_bit_of_one_unit_instead_of_four_opens_a_gap():
    least, overlaps = model.band_overlap_mhz(bands([0, 1, 2, 3, 1, 2, 3, 4]))
    assert overlaps[3] == pytest.approx(170 - 2 * 130)
    assert least < 0


# ---- the characterisation's files

def test_a_missing_characterisation_file_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        characterise.read_columns(tmp_path / "coil.txt", 3)


def test_a_garbled_characterisation_file_fails():
    with pytest.raises(CharacterisationError):
        characterise.read_columns(CASES / "model_garbled.txt", 3)


def test_a_truncated_characterisation_file_fails():
    with pytest.raises(CharacterisationError):
        characterise.read_columns(CASES / "model_truncated.txt", 3)


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["model"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


# ---- the device deck is the design's

def instance(text, name):
    match = re.search(rf"^{name}\s+(.*)$", text, re.M)
    assert match, name
    return match.group(1).split()


def test_the_device_deck_copies_the_pair_device_and_its_well_network():
    deck = (ROOT / "benches" / "model" / "device.sp").read_text()
    core = (ROOT / "cells" / "gusq_core.spice").read_text()
    top = (ROOT / "cells" / "gusq.spice").read_text()
    finger = instance(core, "xfinger1")
    halves = len(re.findall(r"^xpair_ip_[ab]\s", core, re.M))
    fingers = len(re.findall(r"^xfinger\d+\s", core, re.M))
    pair = instance(deck, "xpair")
    assert pair[4] == finger[4] == "sg13_lv_pmos"
    width = float(finger[5].split("=")[1].rstrip("u")) * halves * fingers
    assert pair[5] == f"w={width:g}u" and pair[6] == finger[6] and pair[7] == f"ng={halves * fingers}"
    for deck_name, core_name in (("xbias", "xbias_ip"), ("xseries", "xseries_ip"), ("xcouple", "xcouple_ip")):
        assert instance(deck, deck_name)[3:] == instance(core, core_name)[3:]
    assert instance(deck, "xnwell") == ["tap", "well", "0", "gusq_nwell"]
    assert instance(top, "xnwell_ip")[:3] == ["tap_ip", "well_ip", "vss"]
    varactor = instance(deck, "xvaractor")
    assert varactor[4:] == instance(core, "xvar_ip")[4:]


def test_agree_drives_only_what_its_code_s_frequency_needs():
    # code 5 = bits 4 and 1: both ends at both swings, mid tune at the first
    # swing in both sequences (coupling and the steps' base), its two bits
    runs = characterise.drive_runs([], characterise.TUNE_ENDS_V, model_bench.bits_of(5))
    keys = {(run.code, run.vtune_v, run.amplitude_v, run.seq) for run in runs}
    a1, a2 = characterise.AMPLITUDES_V
    assert keys == {(0, 0.2, a1, 1), (0, 0.2, a2, 1), (0, 1.0, a1, 1), (0, 1.0, a2, 1),
                    (0, 0.6, a1, 1), (0, 0.6, a1, -1), (1, 0.6, a1, 1), (4, 0.6, a1, 1)}


def test_the_model_drives_every_point_of_its_characterisation():
    runs = characterise.drive_runs(model_bench.POINTS)
    small = [run for run in runs if run.amplitude_v is None]
    large = [run for run in runs if run.amplitude_v is not None]
    assert len(small) == 2 * len(model_bench.POINTS)
    assert len(large) == 10 and len({run.name for run in runs}) == len(runs)


# ---- the tune curve and its slope

def tanks_at(capacitances_ff, vtunes=(0.2, 0.6, 1.0)):
    return {v: model.Tank(5.5e9, [0.7, 1.4], [complex(-1e-3, 2 * math.pi * 5.5e9 * c * 1e-15)] * 2)
            for v, c in zip(vtunes, capacitances_ff)}


def test_the_tune_curve_passes_its_points_and_does_not_overshoot_between_them():
    # a step between the last two points: a cubic spline would dip below 170 fF
    curve = model.TuneCurve(tanks_at([150, 170, 170.5, 240], (0.2, 0.6, 0.7, 1.0)))
    assert curve.tank(0.6).capacitance_at(1.0) == pytest.approx(170e-15)
    values = [curve.tank(v).capacitance_at(1.0) for v in np.linspace(0.2, 1.0, 81)]
    assert np.all(np.diff(values) >= -1e-21)


def test_a_tune_curve_outside_its_points_fails():
    with pytest.raises(ModelError):
        model.TuneCurve(tanks_at([150, 170, 240])).tank(1.1)


def test_the_tune_slope_of_a_straight_line_is_its_slope_at_the_ends_too():
    line = lambda v: 6.0e9 - 400e6 * v
    for v in (0.2, 0.6, 1.0):
        assert model.tune_slope_hz_per_v(line, v, 0.2, 1.0) == pytest.approx(-400e6)


# ---- pushing and the 1/f^3 corner

def test_a_level_that_rises_with_the_supply_pushes_up_where_vtune_pulls_down():
    assert model.pushing_hz_per_v(-400e6, 0.5) == pytest.approx(200e6)
    assert model.pushing_hz_per_v(-400e6, -0.5) == pytest.approx(-200e6)


def test_the_level_s_phase_noise_worked_by_hand():
    # K = 100 MHz/V and 1e-16 V^2/Hz: S_f = 1 Hz^2/Hz, L(1 MHz) = 1 / 2e12
    assert float(model.level_phase_noise_dbc(1e6, 1e-16, 100e6)) == pytest.approx(-123.01, abs=0.01)


def test_the_corner_of_a_flicker_law_against_a_1_over_f2_figure():
    # K^2 a / (2 f^3) = W (1 MHz / f)^2 at f = K^2 a / (2 W 1e12): 500 kHz
    offsets = np.logspace(3, 8, 101)
    density = 1e-17 + 1e-9 / offsets
    corner = model.flicker_corner_hz(offsets, density, 1e8, -110.0, 1e6)
    assert corner == pytest.approx(5e5, rel=0.03)
    assert model.flicker_corner_hz(offsets, density, 1e8, -70.0, 1e6) is None


# ---- noise over the cycle and the coupling's penalty

def test_stationary_noise_weighs_one_and_noise_at_the_crossings_two():
    x = 2 * math.pi * np.arange(16) / 16
    assert model.cycle_noise_weight(np.mean(np.sin(x) ** 2 * 1.0), 1.0) == pytest.approx(1.0)
    at_crossings = np.where(np.abs(np.cos(x)) < 1e-9, 1.0, 0.0)
    at_crests = np.where(np.abs(np.sin(x)) < 1e-9, 1.0, 0.0)
    assert model.cycle_noise_weight(np.mean(np.sin(x) ** 2 * at_crossings), np.mean(at_crossings)) \
        == pytest.approx(2.0)
    assert model.cycle_noise_weight(np.mean(np.sin(x) ** 2 * at_crests), np.mean(at_crests)) \
        == pytest.approx(0.0, abs=1e-12)


def test_the_coupling_s_penalty_is_the_loss_of_loaded_q_where_it_runs():
    coil = model.Coil.ideal(4.44e-9)
    c, g = 190e-15, 1e-3
    f0 = lc_hz(4.44e-9, c)
    q0 = 2 * math.pi * f0 * c / g
    # m = 1: the tank runs where its own susceptance is g, at 45 degrees
    q = model.loaded_q(coil, c, g, model.oscillation_hz(coil, c, -g))
    assert model.coupling_penalty_db(1.0) == pytest.approx(20 * math.log10(q0 / q), abs=0.05)
    assert model.coupling_penalty_db(0.06) == pytest.approx(0.031, abs=0.001)


class Waves:
    def __init__(self, time, signals):
        self.time, self.signals = time, signals

    def signal(self, name):
        return self.signals[name]


def test_a_window_puts_phase_0_at_the_swing_s_crest_and_reads_the_admittance():
    freq = 5.5e9
    time = np.linspace(0, 3.5e-9, 7001)
    x = 2 * math.pi * freq * time + 0.7
    swing = 0.4 * np.cos(x)
    signals = {"xdut.ip": 0.5 + swing / 2, "xdut.in": 0.5 - swing / 2, "xdut.vcore": np.full_like(time, 1.1),
               "xdut.well_ip": 1.18 + 0.1 * np.cos(x - 1.0), "xdut.vbias": np.full_like(time, 1.18),
               # 1 mS into the circuit: the source's current is minus that
               "i(vdrive_i)": -1e-3 * swing}
    window = characterise.Window(Waves(time, signals), freq, 8, 3.5e-9, 0.2, "synthetic")
    assert window.admittance.real == pytest.approx(1e-3, rel=1e-3)
    assert window.phases[0]["ip"] == pytest.approx(0.7, abs=1e-3)
    assert window.phases[8]["ip"] == pytest.approx(0.3, abs=1e-3)
    assert window.phases[4]["in"] == pytest.approx(0.5, abs=1e-3)
    assert window.levels["ip"] == pytest.approx(0.5, abs=1e-3)


def test_a_window_whose_drive_misses_its_swing_fails():
    freq = 5.5e9
    time = np.linspace(0, 3.5e-9, 7001)
    swing = 0.3 * np.cos(2 * math.pi * freq * time)
    signals = {name: np.zeros_like(time) for name in ("xdut.vcore", "xdut.well_ip", "xdut.vbias")}
    signals.update({"xdut.ip": swing / 2, "xdut.in": -swing / 2, "i(vdrive_i)": swing})
    with pytest.raises(CharacterisationError):
        characterise.Window(Waves(time, signals), freq, 8, 3.5e-9, 0.2, "synthetic")


def test_the_cycle_deck_copies_the_pair_device():
    device = instance((ROOT / "benches" / "model" / "device.sp").read_text(), "xchannel")
    cycle = instance((ROOT / "benches" / "model" / "cycle.sp").read_text(), "xdevice")
    assert cycle[4:] == device[4:]


def test_the_model_adds_a_staircase_and_the_second_pass_steps_the_supply_once():
    runs = characterise.drive_runs(model_bench.POINTS, stair=True)
    assert [run.name for run in runs if run.stair] == [f"stair_0_{characterise.AMPLITUDES_V[0]}"]
    second = characterise.second_runs({(0, 0.2): (6.1e9, 1.2), (7, 1.0): (5.0e9, 1.1)})
    assert [run.supply for run in second] == [True, False]
    assert [run.amplitude_v for run in second] == [0.6, 0.55]
    assert second[1].end_ns == characterise.DRIVE_NS
