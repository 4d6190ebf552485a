"""The model's benches: characterise the blocks at this corner, run the model, print its figures.

    python3 -m gusq.model_bench model   every corner: overlap_mhz, pn1m_dbc and the rest
    python3 -m gusq.model_bench agree   typical, SIGNOFF_CODE = k: the model against three
                                        transistor transients as in tune; f_err_pct at
                                        the two ends, f_err_mid_pct at mid tune

Run by signoff as command benches (signoff/gusq.toml): the corner comes from
its environment, the circuit from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. What
the model took and found goes to model.json in $SIGNOFF_DIR.
"""

import argparse
import json
import math
import os
import sys

import numpy as np

from gusq import characterise, model
from gusq.characterise import (AMPLITUDES_V, BITS, DRIVE_HZ, MID_TUNE_V, STAIR_V, TUNE_ENDS_V, TUNES_V,
                               CharacterisationError)
from gusq.model import ModelError

CODES = range(8)
OFFSET_HZ = 1e6
# the wake bench's kick: 10 uA for 100 ps into one node of one core
KICK_COULOMB = 1e-15
POINTS = [(0, vtune) for vtune in TUNE_ENDS_V] + [(0, MID_TUNE_V)] + [(bit, MID_TUNE_V) for bit in BITS]
# the model's curves, every 0.1 V
CURVE_V = tuple(round(0.2 + 0.1 * n, 1) for n in range(9))
# the settings that the second pass drives at their own frequency and swing:
# the two ends of the whole tuning range, as the core bench runs them
SECOND_PASS = ((0, 0.2), (7, 1.0))


def bits_of(code):
    return [bit for bit in BITS if code & bit]


class Characterised:
    """The model's parameters at one corner, all from this run's simulations:
    the tanks at each of tunes, the bank's steps of bits, and with small the
    small-signal runs that loss, start-up and noise need."""

    def __init__(self, folder, header, netlist, temp_c, tunes=TUNES_V, bits=BITS, small=True, stair=False):
        self.temp_kelvin = model.kelvin(temp_c)
        self.coil = characterise.coil_sweep(folder, header)
        self.driven = characterise.drive(folder, header, netlist, POINTS if small else [], tunes, bits, stair)
        large = self.driven.large
        a1 = AMPLITUDES_V[0]
        # coupling: half the difference of the two sequences at mid tune
        self.couple_siemens = (large[(0, MID_TUNE_V, a1, 1)] - large[(0, MID_TUNE_V, a1, -1)]) / 2
        coil_at_drive = self.coil.admittance_siemens(DRIVE_HZ)
        self.tanks = {}
        for vtune in tunes:
            rest = [large[(0, vtune, amplitude, 1)] - self.couple_siemens - coil_at_drive
                    for amplitude in AMPLITUDES_V]
            self.tanks[vtune] = model.Tank(DRIVE_HZ, [2 * a for a in AMPLITUDES_V], rest)
        if stair:
            self.tanks.update(self.stair_tanks(coil_at_drive))
        self.curve = model.TuneCurve(self.tanks)
        self.steps = {bit: large[(bit, MID_TUNE_V, a1, 1)] - large[(0, MID_TUNE_V, a1, 1)] for bit in bits}
        self.small = self.driven.small

    def stair_tanks(self, coil_at_drive):
        """Tanks between the driven points from the staircase at the first swing.
        The staircase reads its ends apart from their own drives by a little
        (its steps are read sooner after a change), so that offset, linear
        in Vtune between the ends, is taken out; the second swing's admittance
        is the first's plus the driven points' difference of the two,
        through them by PCHIP."""
        large, stair = self.driven.large, self.driven.stair
        a1, a2 = AMPLITUDES_V
        low, high = TUNE_ENDS_V
        offset = {v: stair[v] - large[(0, v, a1, 1)] for v in TUNE_ENDS_V}
        driven = sorted(v for v in TUNES_V if v in self.tanks)
        difference = [large[(0, v, a2, 1)] - large[(0, v, a1, 1)] for v in driven]
        real = model.PchipInterpolator(driven, np.real(difference))
        imag = model.PchipInterpolator(driven, np.imag(difference))
        tanks = {}
        for vtune in STAIR_V:
            if vtune in self.tanks:
                continue
            share = (vtune - low) / (high - low)
            first = stair[vtune] - (offset[low] + share * (offset[high] - offset[low]))
            second = first + complex(real(vtune), imag(vtune))
            rest = [y - self.couple_siemens - coil_at_drive for y in (first, second)]
            tanks[vtune] = model.Tank(DRIVE_HZ, [2 * a for a in AMPLITUDES_V], rest)
        return tanks

    def tank(self, code, vtune):
        base = self.tanks[vtune] if vtune in self.tanks else self.curve.tank(vtune)
        return base.plus(sum(self.steps[bit] for bit in bits_of(code)))

    def small_signal(self, code, vtune, freq_hz, coupled):
        """Y at the operating point, coil included: the tank's own, or with core q's coupling."""
        def at(key):
            return model.interpolate_complex(freq_hz, *self.small[key])
        own = at((0, vtune, 0)) + sum(at((bit, MID_TUNE_V, 0)) - at((0, MID_TUNE_V, 0))
                                      for bit in bits_of(code))
        couple = at((0, MID_TUNE_V, 1)) - at((0, MID_TUNE_V, 0))
        return own + couple if coupled else own


def running_point(char, code, vtune):
    """Frequency and swing of one code at one Vtune, where the tank's large-signal
    admittance, the coil's and the coupling's cancel."""
    return model.operating_point(char.coil, char.tank(code, vtune), char.couple_siemens)


def end_figures(char, device, code, vtune, amplitude_v=None, noise_weight=1.0):
    """Frequency, swing, start-up and phase noise of one code at one Vtune;
    amplitude_v, where the second pass gave one, in place of the first's
    swing; noise_weight scales the pair's channel noise (its weight over the
    cycle)."""
    tank = char.tank(code, vtune)
    point = running_point(char, code, vtune)
    if amplitude_v is not None:
        point.amplitude_v = amplitude_v
    f = point.freq_hz
    capacitance = point.capacitance_farad
    whole_farad = model.susceptance_slope_farad(char.coil, capacitance, f)
    # the tank's loss: its own small-signal conductance less the pair's
    loss = char.small_signal(code, vtune, f, False).real - device.pair_siemens.real
    if loss <= 0:
        raise ModelError(f"code {code}, {vtune} V: the tank's loss reads {loss * 1e3:.3f} mS")
    m, q, predicted = model.coupling_offset(char.coil, capacitance, loss, char.couple_siemens.imag)

    coil_g = char.coil.admittance_siemens(f).real
    def large(amplitude):
        return coil_g + tank.conductance_at(amplitude) + char.couple_siemens.real
    net = model.net_conductance(char.small_signal(code, vtune, f, True).real, tank.amplitudes_v,
                                [large(a) for a in tank.amplitudes_v], large)
    start_v = KICK_COULOMB / (2 * whole_farad)
    startup = model.startup_sec(net, whole_farad, start_v, point.amplitude_v)

    pair_a2 = device.drain_a2_per_hz + (noise_weight - 1) * device.channel_a2_per_hz
    factor = model.noise_factor(model.pair_differential_a2_per_hz(pair_a2), loss, char.temp_kelvin)
    q_eff = model.loaded_q(char.coil, capacitance, loss, f)
    power = model.signal_power_w(point.amplitude_v, loss)
    core = model.leeson_dbc_per_hz(OFFSET_HZ, f, q_eff, factor, power, char.temp_kelvin)
    return {
        "freq_hz": f, "tank_hz": point.tank_hz, "amplitude_v": point.amplitude_v,
        "capacitance_farad": capacitance, "whole_farad": whole_farad, "loss_siemens": loss,
        "m": m, "q": q, "offset_predicted": predicted, "offset": f / point.tank_hz - 1,
        "startup_sec": startup, "noise_factor": factor, "q_eff": q_eff, "power_w": power,
        "pn_core_dbc": core, "pn_dbc": model.quadrature_pair_dbc_per_hz(core), "noise_weight": noise_weight,
    }


def characterise_corner():
    header, netlist, folder = characterise.environment()
    char = Characterised(folder, header, netlist, characterise.temperature_c(), stair=True)
    # the pair device: gain at the operating point and noise at the running
    # bias, both of the mid-tune drive; one varactor at each end of the range
    key = (0, MID_TUNE_V, AMPLITUDES_V[0], 1)
    varactors = []
    for vtune in TUNE_ENDS_V:
        point = model.operating_point(char.coil, char.tank(0, vtune), char.couple_siemens)
        level = char.driven.levels[(0, vtune, AMPLITUDES_V[0], 1)]["ip"]
        varactors.append((vtune, level, point.amplitude_v / 2))
    device = characterise.device(folder, header, char.driven.operating[key], char.driven.levels[key],
                                 DRIVE_HZ, varactors)
    if not 0.8 < device.resistor_ratio < 1.25:
        raise CharacterisationError(f"a poly resistor's noise reads {device.resistor_ratio:.2f} of 4kTR")
    return folder, header, netlist, char, device


def record(folder, char, extra):
    """model.json: the driven parameters that both benches take, and extra."""
    data = {
        "drive_hz": DRIVE_HZ, "amplitudes_v": AMPLITUDES_V,
        "couple_siemens": [char.couple_siemens.real, char.couple_siemens.imag],
        "steps_siemens": {str(bit): [y.real, y.imag] for bit, y in char.steps.items()},
        **extra,
    }
    (folder / "model.json").write_text(json.dumps(data, indent=1) + "\n")


def device_record(device):
    return {
        "pair_siemens": [device.pair_siemens.real, device.pair_siemens.imag],
        "drain_a2_per_hz": device.drain_a2_per_hz, "channel_a2_per_hz": device.channel_a2_per_hz,
        "resistor_noise_ratio": device.resistor_ratio,
        "varactor_farad": {str(v): list(c) for v, c in device.varactor_farad.items()},
    }


def second_pass(folder, header, netlist, char, first):
    """Each setting of SECOND_PASS driven at the frequency and swing that the
    first pass gave it. The drive there reads the whole admittance, coil and
    coupling included, which is zero where the model is right; one Newton
    step on the first pass's limiting law, dG/dA = k / A^2, moves the swing
    to where its real part would be, and the susceptance's slope 2 C moves
    the frequency likewise."""
    settings = {key: (first[key]["freq_hz"], first[key]["amplitude_v"]) for key in SECOND_PASS}
    driven = characterise.drive(folder, header, netlist, [], runs=characterise.second_runs(settings),
                                name="second")
    results = {}
    for key, (freq_hz, amplitude_v) in settings.items():
        window = driven.second[key]
        tank = char.tank(*key)
        swing = amplitude_v - window.admittance.real / (tank.limit_k / amplitude_v ** 2)
        capacitance_slope = (tank.capacitance_at(swing) - tank.capacitance_at(amplitude_v))
        susceptance = window.admittance.imag + 2 * math.pi * freq_hz * capacitance_slope
        results[key] = {"window": window, "amplitude_v": swing,
                        "freq_hz": freq_hz - susceptance / (4 * math.pi * first[key]["whole_farad"]),
                        "admittance_siemens": [window.admittance.real, window.admittance.imag]}
    return results, driven.supply


def tag(vtune):
    return f"{vtune:.1f}".replace(".", "")


def run_model(out):
    folder, header, netlist, char, device = characterise_corner()
    first = {key: end_figures(char, device, *key) for key in SECOND_PASS}
    second, supply = second_pass(folder, header, netlist, char, first)

    # the pair's noise over the cycle, at each second-pass setting's driven
    # swing, against the running-bias figure that the noise factor takes;
    # every code takes the larger weight
    weights = {}
    for key, result in second.items():
        weighted = characterise.cycle_noise(folder, header, result["window"], name=f"cycle_{key[0]}_{tag(key[1])}")
        weights[key] = model.cycle_noise_weight(weighted, device.channel_a2_per_hz)
    weight = max(weights.values())

    def figures(code, vtune):
        amplitude = second[(code, vtune)]["amplitude_v"] if (code, vtune) in second else None
        return end_figures(char, device, code, vtune, amplitude, weight)
    ends = {(code, vtune): figures(code, vtune) for code in CODES for vtune in TUNE_ENDS_V}
    overlap, overlaps = model.band_overlap_mhz({key: figures["freq_hz"] for key, figures in ends.items()})
    worst_pn = max(ends, key=lambda key: ends[key]["pn_dbc"])
    slowest = max(ends, key=lambda key: ends[key]["startup_sec"])
    mid = {code: figures(code, MID_TUNE_V) for code in CODES}

    # frequency against Vtune, and its slope
    low, high = TUNE_ENDS_V

    def frequency(code, vtune):
        return running_point(char, code, vtune).freq_hz
    curves = {code: [frequency(code, vtune) for vtune in CURVE_V] for code in CODES}
    slopes = {(code, vtune): model.tune_slope_hz_per_v(lambda v: frequency(code, v), vtune, low, high)
              for code in CODES for vtune in TUNES_V}

    # pushing through the tank's common level, from the supply step
    before, after = supply
    level_per_supply = (sum(after.levels[n] - before.levels[n] for n in ("ip", "in")) / 2
                        / characterise.SUPPLY_STEP_V)
    pushing = model.pushing_hz_per_v(slopes[(0, MID_TUNE_V)], level_per_supply)

    # the 1/f^3 corner from the level's low-frequency noise, at code 0 and
    # mid tune, where the push bench runs
    offsets, level_v2 = characterise.level_noise(folder, header, netlist)
    corner = model.flicker_corner_hz(offsets, level_v2, slopes[(0, MID_TUNE_V)], mid[0]["pn_dbc"], OFFSET_HZ)
    level_pn = float(model.level_phase_noise_dbc(OFFSET_HZ, np.interp(OFFSET_HZ, offsets, level_v2),
                                                 slopes[(0, MID_TUNE_V)]))

    couple = char.couple_siemens
    phi_deg = math.degrees(math.atan2(couple.real, -couple.imag))
    record(folder, char, {**device_record(device),
                          "ends": {f"{code} {vtune}": figures for (code, vtune), figures in ends.items()},
                          "overlaps_mhz": overlaps,
                          "mid_tune_hz": {code: figures["freq_hz"] for code, figures in mid.items()},
                          "curve_vtune_v": CURVE_V, "curve_hz": curves,
                          "kvco_hz_per_v": {f"{code} {vtune}": value for (code, vtune), value in slopes.items()},
                          "second_pass": {f"{code} {vtune}": {name: value for name, value in result.items()
                                                               if name != "window"}
                                          for (code, vtune), result in second.items()},
                          "first_pass_amplitude_v": {f"{code} {vtune}": figures["amplitude_v"]
                                                     for (code, vtune), figures in first.items()},
                          "cycle_noise_weight": {f"{code} {vtune}": value for (code, vtune), value in weights.items()},
                          "level_per_supply": level_per_supply, "pushing_hz_per_v": pushing,
                          "level_noise": {"offset_hz": list(offsets), "v2_per_hz": list(level_v2)},
                          "flicker_corner_hz": corner})
    for code, value in overlaps.items():
        out(f"overlap_{code}{code + 1}_mhz = {value:.2f}")
    out(f"overlap_mhz = {overlap:.2f}")
    out(f"pn1m_dbc = {ends[worst_pn]['pn_dbc']:.2f}")
    out(f"pn1m_code = {worst_pn[0]}")
    out(f"pn1m_vtune_v = {worst_pn[1]}")
    out(f"noise_factor = {ends[worst_pn]['noise_factor']:.3f}")
    out(f"q_eff = {ends[worst_pn]['q_eff']:.2f}")
    out(f"f_min_ghz = {ends[(7, 1.0)]['freq_hz'] / 1e9:.4f}")
    out(f"f_max_ghz = {ends[(0, 0.2)]['freq_hz'] / 1e9:.4f}")
    for code in CODES:
        for vtune in TUNES_V:
            out(f"kvco_{code}_{tag(vtune)}_mhz_v = {slopes[(code, vtune)] / 1e6:.1f}")
    for code in (0, 7):
        for vtune in TUNE_ENDS_V:
            out(f"amplitude_{code}_{tag(vtune)}_v = {ends[(code, vtune)]['amplitude_v']:.4f}")
    for (code, vtune), figures in first.items():
        out(f"amplitude_first_{code}_{tag(vtune)}_v = {figures['amplitude_v']:.4f}")
    out(f"level_per_supply = {level_per_supply:.4f}")
    out(f"pushing_level_mhz_v = {pushing / 1e6:.1f}")
    # an estimate: the common level's .noise at the operating point, its
    # flicker (less the white floor) turned into frequency noise by KVCO at
    # code 0 and mid tune, met against that setting's 1/f^2 estimate
    out(f"flicker_corner_khz = {corner / 1e3 if corner else 0:.1f}")
    out(f"level_pn1m_dbc = {level_pn:.2f}")
    for (code, vtune), value in weights.items():
        out(f"pair_noise_weight_{code}_{tag(vtune)} = {value:.3f}")
    out(f"coupling_m = {ends[(0, 0.2)]['m']:.4f}")
    out(f"coupling_phi_deg = {phi_deg:.1f}")
    out(f"coupling_penalty_db = {model.coupling_penalty_db(ends[(0, 0.2)]['m']):.3f}")
    out(f"coupling_offset_mhz = {(ends[(0, 0.2)]['freq_hz'] - ends[(0, 0.2)]['tank_hz']) / 1e6:.2f}")
    out(f"startup_ns = {ends[slowest]['startup_sec'] * 1e9:.3f}")
    out(f"swing_min_v = {min(figures['amplitude_v'] for figures in ends.values()):.4f}")
    well_share = 1 - device.channel_a2_per_hz / device.drain_a2_per_hz
    out(f"well_noise_pct = {100 * well_share:.2f}")
    out(f"rppd_noise_ratio = {device.resistor_ratio:.3f}")
    for vtune, (small, large) in device.varactor_farad.items():
        out(f"varactor_small_{tag(vtune)}_ff = {small * 1e15:.2f}")
        out(f"varactor_large_{tag(vtune)}_ff = {large * 1e15:.2f}")


def tune_transients(folder, header, netlist, code):
    """Three transients as in tune: code k at each end of the tune range and at
    mid tune, kicked into its swing.

    Thirty periods from the 15th rising crossing, at each end and at mid tune,
    as tune and bands; at typical the 45th comes by 9.2 ns (code 7 at 1.0 V),
    so each run ends at 10 ns.
    """
    cards = [f".include {header}", f".include {netlist}"]
    cards += [f".include {path}" for path in characterise.SCHEMATICS]
    cards += [characterise.INTEGRATION,
              f".param step=0 set_code={code} set_vtune={{0.2+0.8*step}} i_first=1",
              f".include {characterise.ROOT / 'benches' / 'running.inc'}"]
    control = ["save xdut.ip xdut.in"]
    runs = ((0, 0, 10), (1, 1, 10), (2, 0.5, 10))
    for n, step, end in runs:
        control += [f"alterparam step={step}", "reset", characterise.STEP.format(end=end),
                    f"meas tran start_{n} when v(xdut.ip)=v(xdut.in) rise=15",
                    f"meas tran stop_{n} when v(xdut.ip)=v(xdut.in) rise=45",
                    f"let f_{n} = 30 / (stop_{n} - start_{n})",
                    f"print f_{n}"]
    text = characterise.run_ngspice(folder, "transients", cards, control)
    return {round(0.2 + 0.8 * step, 1): characterise.printed(text, f"f_{n}") for n, step, *_ in runs}


def run_agree(out):
    code = os.environ.get("SIGNOFF_CODE")
    if code is None:
        raise CharacterisationError("SIGNOFF_CODE is not set: agree runs once for each code")
    code = int(float(code))
    if code not in CODES:
        raise CharacterisationError(f"code {code} is not 0 to 7")
    # the model's frequency needs the tanks at the two ends and mid tune, the
    # coupling and this code's bank steps: the small-signal runs and the
    # device are for loss, start-up and noise, which agree does not judge
    header, netlist, folder = characterise.environment()
    char = Characterised(folder, header, netlist, characterise.temperature_c(), tunes=TUNES_V,
                         bits=bits_of(code), small=False)
    points = {vtune: running_point(char, code, vtune) for vtune in TUNES_V}
    transistors = tune_transients(folder, header, netlist, code)
    errors = {vtune: 100 * (points[vtune].freq_hz - transistors[vtune]) / transistors[vtune]
              for vtune in TUNES_V}
    record(folder, char, {
        "code": code,
        "ends": {str(vtune): {"freq_hz": point.freq_hz, "tank_hz": point.tank_hz,
                              "amplitude_v": point.amplitude_v, "capacitance_farad": point.capacitance_farad}
                 for vtune, point in points.items()},
        "transistor_hz": {str(v): f for v, f in transistors.items()}, "error_pct": errors,
    })
    for vtune in TUNES_V:
        out(f"f_model_{tag(vtune)}_ghz = {points[vtune].freq_hz / 1e9:.4f}")
        out(f"f_transistors_{tag(vtune)}_ghz = {transistors[vtune] / 1e9:.4f}")
    out(f"f_err_pct = {max(abs(errors[vtune]) for vtune in TUNE_ENDS_V):.3f}")
    out(f"f_err_mid_pct = {abs(errors[MID_TUNE_V]):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["model", "agree"])
    args = parser.parse_args(argv)
    try:
        (run_model if args.bench == "model" else run_agree)(print)
    except (CharacterisationError, ModelError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
