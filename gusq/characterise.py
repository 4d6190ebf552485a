"""Characterise gusq's blocks at one corner for the model, by simulation.

Three kinds of ngspice run, all at the corner that signoff gives the
command, through its header ($SIGNOFF_HEADER) and the blocks' netlist
($SIGNOFF_NETLIST: Magic's extractions of the drawn core, buffer and bias
divider and the header's, fingers merged, as in every bench of the macro),
with the levels above them from cells/gusq.spice:

- coil: an AC sweep of the coil's differential impedance (benches/model/coil.sp);
- drive: the running circuit with each core's tank held to a sinusoid
  (benches/model/drive.sp), small signal (AC at the operating point) and
  large signal (a transient at a given swing), read as admittances;
- device: one pair device at its running bias with its well network
  (benches/model/device.sp): its gain at the tank's frequency and its drain
  noise, and a poly resistor's noise against 4kTR.

Code 0 is also driven every 0.1 V between the ends in one Vtune staircase,
and a second pass drives chosen settings at the frequency and swing that
the first pass gave them, one of them through a supply step; the pair
device's channel noise is taken at 16 phases of that drive (cycle.sp), and
the tank's common level's noise at low frequency from the driven deck.

The bank is characterised bit by bit at mid tune and added to code 0 at
each end of the tune range: the model assumes the bank's steps add, which
agree checks against transistor transients code by code.
"""

import math
import os
import subprocess
from pathlib import Path

import numpy as np

from gusq import model
from gusq.measure import MeasureError, load
from gusq.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
# the levels above the blocks; the blocks themselves come in $SIGNOFF_NETLIST
SCHEMATICS = [ROOT / "cells" / "gusq.spice"]

DRIVE_HZ = 5.5e9
# each node's swing of the two large-signal drives, bracketing the running
# swing at every corner: 0.42 V a node at ss_hot and code 7 on the core bench,
# 0.81 V at ff_cold and code 0 at 1.0 V in the model; with bit 2 drawn as one
# unit a core settles near 0.88 V at ff_cold, which the law must still reach
# for the overlap to be judged
AMPLITUDES_V = (0.35, 0.80)
# the drive settles in 2 ns (coil current, centre tap, wells); the last 8
# cycles are read
DRIVE_NS = 3.5
CYCLES = 8
# trapezoidal at 4 ps: agree, whose model and transistors both run so,
# reads within 0.011 points of 0.5 ps runs at codes 0, 4 and 7 (time-step
# study, design failures); the model bench's own figures were not run at
# 0.5 ps
INTEGRATION = ".option method=trap"
STEP = "tran 1p {end}n 0 4p"
TUNE_ENDS_V = (0.2, 1.0)
MID_TUNE_V = 0.6
# code 0 is driven at both swings at each of these
TUNES_V = TUNE_ENDS_V + (MID_TUNE_V,)
# and at the first swing every 0.1 V between them, in one run whose Vtune
# climbs a step every STAIR_DWELL_NS past mid tune (benches/model/drive.sp);
# each step is read over its last STAIR_CYCLES, and the run's offset from
# the separate drives at its two ends is taken out (gusq.model_bench)
STAIR_V = (0.2, 0.3, 0.4, 0.5, 0.7, 0.8, 0.9, 1.0)
STAIR_FIRST_NS = 2.0
STAIR_DWELL_NS = 0.85
STAIR_CYCLES = 3
# the second pass's supply step, after its own drive has been read
SUPPLY_STEP_V = 0.05
SUPPLY_SETTLE_NS = 1.5
SUPPLY_CYCLES = 3
BITS = (1, 2, 4)
AC_SWEEP = "ac lin 61 4e9 7.5e9"
# the dc levels that a driven run saves, for the device's bias
LEVELS = ("ip", "in", "vcore", "well_ip", "vbias")
# phases of the swing at which the pair device's noise is taken
PHASES = 16
ERRORS = ("error", "timestep too small", "interrupted", "unable to", "singular", "no such")


class CharacterisationError(Exception):
    pass


def environment():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    missing = [name for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                                        ("SIGNOFF_DIR", folder)) if not value]
    if missing:
        raise CharacterisationError(f"not run by signoff: {' '.join(missing)} not set")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise CharacterisationError("SPICE_USERINIT_DIR is not set: ngspice would load no device models")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise CharacterisationError(f"{path} is missing")
    return Path(header), Path(netlist), Path(folder)


def temperature_c():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise CharacterisationError("SIGNOFF_TEMP is not set")
    return float(value)


def run_ngspice(folder, name, cards, control):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"gusq model {name}\n" + "\n".join(cards) + "\n.control\n" + "\n".join(control)
                    + "\n.endc\n.end\n")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = [line.strip() for line in text.splitlines()
           if any(word in line.lower() for word in ERRORS) and "measure" not in line.lower()]
    if done.returncode != 0 or bad:
        raise CharacterisationError(f"ngspice failed in {name} (exit {done.returncode}): "
                                    f"{'; '.join(bad[:3]) or 'see ' + str(log)}")
    return text


def read_columns(path, columns):
    """A wrdata file as an array, checking its header."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacterisationError(f"{path}: {error.strerror}")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or len(lines[0]) != columns:
        raise CharacterisationError(f"{path}: expected {columns} columns")
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise CharacterisationError(f"{path}: not a number")
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: no data")
    return data


# ---- coil

def coil_sweep(folder, header):
    cards = [f".include {header}", f".include {DECKS / 'coil.sp'}"]
    control = ["ac lin 121 3e9 9e9", "set wr_singlescale", "set wr_vecnames",
               "wrdata coil.txt v(plus)-v(minus)"]
    run_ngspice(folder, "coil", cards, control)
    data = read_columns(folder / "coil.txt", 3)
    return model.Coil(data[:, 0], data[:, 1] + 1j * data[:, 2])


# ---- driven runs

class Run:
    def __init__(self, name, code, vtune_v, amplitude_v=None, seq=1, qac=1, freq_hz=DRIVE_HZ,
                 stair=False, supply=False):
        self.name, self.code, self.vtune_v = name, code, vtune_v
        self.amplitude_v, self.seq, self.qac = amplitude_v, seq, qac
        self.freq_hz, self.stair, self.supply = freq_hz, stair, supply

    @property
    def end_ns(self):
        if self.stair:
            return STAIR_FIRST_NS + (len(STAIR_V) - 1) * STAIR_DWELL_NS
        if self.supply:
            # rounded up to the 0.1 ps that the deck's stop time is written to, so
            # that the last window's cycles lie inside the record
            return math.ceil((DRIVE_NS + SUPPLY_SETTLE_NS + SUPPLY_CYCLES / self.freq_hz * 1e9) * 1e4) / 1e4
        return DRIVE_NS


def drive_runs(points, tunes=TUNES_V, bits=BITS, stair=False):
    """Small-signal runs at each (code, vtune) point; large-signal ones at both
    swings for code 0 at each of tunes, and at the first swing for each of bits
    and for code 0 at mid tune in both sequences (the coupling, and the base of
    the bank's steps); with stair, the Vtune staircase at the first swing."""
    runs = []
    for code, vtune in points:
        runs.append(Run(f"ac_{code}_{vtune}", code, vtune, None, 1, 1))
        runs.append(Run(f"acself_{code}_{vtune}", code, vtune, None, 1, 0))
    for vtune in tunes:
        for amplitude in AMPLITUDES_V:
            runs.append(Run(f"tran_0_{vtune}_{amplitude}", 0, vtune, amplitude))
    if MID_TUNE_V not in tunes:
        runs.append(Run(f"tran_0_{MID_TUNE_V}_{AMPLITUDES_V[0]}", 0, MID_TUNE_V, AMPLITUDES_V[0]))
    for code in bits:
        runs.append(Run(f"tran_{code}_{MID_TUNE_V}_{AMPLITUDES_V[0]}", code, MID_TUNE_V, AMPLITUDES_V[0]))
    runs.append(Run(f"tranback_0_{MID_TUNE_V}_{AMPLITUDES_V[0]}", 0, MID_TUNE_V, AMPLITUDES_V[0], -1))
    if stair:
        runs.append(Run(f"stair_0_{AMPLITUDES_V[0]}", 0, STAIR_V[0], AMPLITUDES_V[0], stair=True))
    return runs


def second_runs(settings):
    """The second pass: each (code, vtune) of settings driven at the frequency
    and swing that the first pass gave it (freq_hz, differential amplitude);
    the first also takes the supply step."""
    return [Run(f"second_{code}_{vtune}", code, vtune, amplitude_v / 2, freq_hz=freq_hz, supply=(n == 0))
            for n, ((code, vtune), (freq_hz, amplitude_v)) in enumerate(settings.items())]


def drive_control(runs):
    control = ["set wr_singlescale", "set wr_vecnames"]
    for run in runs:
        control += [f"alterparam set_code={run.code}", f"alterparam set_vtune={run.vtune_v}",
                    f"alterparam seq={run.seq}", f"alterparam qac={run.qac}",
                    f"alterparam amp={run.amplitude_v or AMPLITUDES_V[0]}", f"alterparam fd={run.freq_hz}",
                    f"alterparam stair={int(run.stair)}", f"alterparam stair_first={STAIR_FIRST_NS}n",
                    f"alterparam stair_dwell={STAIR_DWELL_NS}n",
                    f"alterparam supply_step={SUPPLY_STEP_V if run.supply else 0}",
                    f"alterparam supply_at={DRIVE_NS}n", "reset"]
        if run.amplitude_v is None:
            control += [AC_SWEEP, f"wrdata {run.name}.txt i(vdrive_i)"]
        else:
            control += [STEP.format(end=f"{run.end_ns:.4f}"),
                        f"wrdata {run.name}.txt i(vdrive_i) " + " ".join(f"v(xdut.{name})" for name in LEVELS)]
    return control


class Driven:
    """What the driven runs measured."""

    def __init__(self):
        self.small = {}      # (code, vtune, qac) -> (freq_hz, admittance) arrays
        self.large = {}      # (code, vtune, amplitude, seq) -> admittance at DRIVE_HZ
        self.levels = {}     # same key -> dict of dc levels over the window
        self.operating = {}  # (code, vtune, amplitude, seq) -> dc levels at the operating point
        self.stair = {}      # vtune -> admittance of the staircase's step at the first swing
        self.second = {}     # (code, vtune) -> Window of the second pass at its own frequency
        self.supply = None   # (Window before, Window after) the supply step


class Window:
    """One read of a driven run: the admittance at its frequency, the dc
    levels, and the bias of pair device ip at PHASES phases of the tank's
    differential swing (phase 0 at its crest), averaged over the window's
    cycles."""

    def __init__(self, waves, freq_hz, cycles, end_sec, amplitude_v, name):
        time = waves.time
        current = model.fundamental(time, waves.signal("i(vdrive_i)"), freq_hz, cycles, end_sec)
        swing = waves.signal("xdut.ip") - waves.signal("xdut.in")
        voltage = model.fundamental(time, swing, freq_hz, cycles, end_sec)
        if abs(abs(voltage) - 2 * amplitude_v) > 0.01 * amplitude_v:
            raise CharacterisationError(f"{name}: the drive reads {abs(voltage):.3f} V, "
                                        f"not {2 * amplitude_v:.3f} V")
        self.freq_hz = freq_hz
        self.admittance = model.admittance_siemens(-current, voltage)
        window = (time >= end_sec - cycles / freq_hz - 1e-15) & (time <= end_sec + 1e-15)
        self.levels = {name: float(np.mean(waves.signal(f"xdut.{name}")[window])) for name in LEVELS}
        # x = w t + arg(V), so the swing is |V| cos x
        period = 1 / freq_hz
        start = end_sec - cycles * period
        self.phases = []
        for k in range(PHASES):
            first = ((2 * math.pi * k / PHASES - np.angle(voltage)) / (2 * math.pi * freq_hz) - start) % period
            at = start + first + period * np.arange(cycles)
            self.phases.append({name: float(np.mean(np.interp(at, time, waves.signal(f"xdut.{name}"))))
                                for name in LEVELS})
        self.phase_rad = 2 * math.pi * np.arange(PHASES) / PHASES


def drive(folder, header, netlist, points, tunes=TUNES_V, bits=BITS, stair=False, runs=None, name="drive"):
    runs = drive_runs(points, tunes, bits, stair) if runs is None else runs
    cards = [f".include {header}", f".include {netlist}"]
    cards += [f".include {path}" for path in SCHEMATICS]
    cards += [INTEGRATION, f".include {DECKS / 'drive.sp'}"]
    run_ngspice(folder, name, cards, drive_control(runs))
    driven = Driven()
    for run in runs:
        path = folder / f"{run.name}.txt"
        if run.amplitude_v is None:
            data = read_columns(path, 3)
            # the source's current flows into its + node from the circuit
            driven.small[(run.code, run.vtune_v, run.qac)] = (data[:, 0], -(data[:, 1] + 1j * data[:, 2]))
            continue
        try:
            waves = load(path)
        except MeasureError as error:
            raise CharacterisationError(str(error))

        def window(cycles, end_ns):
            return Window(waves, run.freq_hz, cycles, end_ns * 1e-9, run.amplitude_v, run.name)
        if run.stair:
            for n, vtune in enumerate(STAIR_V):
                read = window(STAIR_CYCLES, STAIR_FIRST_NS + n * STAIR_DWELL_NS)
                driven.stair[vtune] = read.admittance
            continue
        read = window(CYCLES, DRIVE_NS)
        if run.freq_hz != DRIVE_HZ:
            driven.second[(run.code, run.vtune_v)] = read
            if run.supply:
                driven.supply = (window(SUPPLY_CYCLES, DRIVE_NS), window(SUPPLY_CYCLES, run.end_ns))
            continue
        key = (run.code, run.vtune_v, run.amplitude_v, run.seq)
        driven.large[key] = read.admittance
        driven.levels[key] = read.levels
        driven.operating[key] = {name: float(waves.signal(f"xdut.{name}")[0]) for name in LEVELS}
    return driven


# ---- one pair device

class Device:
    def __init__(self, y21_siemens, y22_siemens, drain_a2_per_hz, channel_a2_per_hz, resistor_ratio,
                 varactor_farad):
        self.y21_siemens = y21_siemens
        self.y22_siemens = y22_siemens
        self.drain_a2_per_hz = drain_a2_per_hz
        self.channel_a2_per_hz = channel_a2_per_hz
        self.resistor_ratio = resistor_ratio
        self.varactor_farad = varactor_farad   # vtune -> (small-signal, large-signal)

    @property
    def pair_siemens(self):
        """The cross-coupled pair's differential admittance: -(y21 - y22) / 2."""
        return -(self.y21_siemens - self.y22_siemens) / 2


def device(folder, header, operating, running, freq_hz, varactors):
    """One pair device: gain at the operating point, noise at the running bias
    with and without its well network; a poly resistor's noise; and one
    varactor at each (vtune, tank level, node swing) of varactors."""
    def params(levels):
        return [f"alterparam vg={levels['in']}", f"alterparam vd={levels['ip']}",
                f"alterparam vs={levels['vcore']}", f"alterparam vb={levels['vbias']}",
                f"alterparam vn={levels['ip']}"]
    cards = [f".include {header}", ".option sparse", INTEGRATION, f".include {ROOT / 'cells' / 'gusq.spice'}",
             f".include {DECKS / 'device.sp'}"]
    sweep = f"lin 3 {freq_hz * 0.99:.6g} {freq_hz * 1.01:.6g}"
    control = ["set wr_singlescale", "set wr_vecnames"]
    control += params(operating) + ["alterparam gac=1", "alterparam dac=0", "reset",
                                    f"ac {sweep}", "wrdata y21.txt v(drain_bias)-v(drain)",
                                    "alterparam gac=0", "alterparam dac=1", "reset",
                                    f"ac {sweep}", "wrdata y22.txt v(drain_bias)-v(drain)"]
    control += ["op", "print i(vohm)"]
    control += ["alterparam gac=0", f"alterparam fd={freq_hz}"]
    for n, (vtune, level, swing) in enumerate(varactors):
        control += [f"alterparam vtank={level}", f"alterparam vtn={vtune}", f"alterparam vamp={swing}",
                    "alterparam vac=1", "reset", f"ac {sweep}", f"wrdata varactor_ac_{n}.txt i(vvaractor)",
                    "alterparam vac=0", "reset", STEP.format(end=2),
                    f"wrdata varactor_tran_{n}.txt i(vvaractor) v(varactor_gate)"]
    text = run_ngspice(folder, "device", cards, control)
    # each noise analysis in a process of its own, where its spectrum is the
    # first noise plot
    for name, output, source, noise_sweep in (
            ("noise_drain", "v(drain,drain_bias)", "vgate", sweep),
            ("noise_channel", "v(channel,channel_bias)", "vgate", sweep),
            ("noise_probe", "v(probe)", "vprobe", "lin 3 1e6 2e6")):
        run_ngspice(folder, name, cards, params(running) + [
            "alterparam gac=1", "alterparam dac=0", "reset", f"noise {output} {source} {noise_sweep}",
            "setplot noise1", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt onoise_spectrum"])
    y21 = complex_at(read_columns(folder / "y21.txt", 3), freq_hz)
    y22 = complex_at(read_columns(folder / "y22.txt", 3), freq_hz)
    drain = read_columns(folder / "noise_drain.txt", 2)
    channel = read_columns(folder / "noise_channel.txt", 2)
    probe = read_columns(folder / "noise_probe.txt", 2)
    drain_a2 = float(np.interp(freq_hz, drain[:, 0], drain[:, 1])) ** 2
    channel_a2 = float(np.interp(freq_hz, channel[:, 0], channel[:, 1])) ** 2
    resistance = 1.0 / abs(printed(text, "i(vohm)"))
    expected = math.sqrt(4 * model.BOLTZMANN_J_PER_K * model.kelvin(temperature_c()) * resistance)
    ratio = float(np.mean(probe[:, 1])) / expected
    omega = 2 * math.pi * freq_hz
    varactor_farad = {}
    for n, (vtune, _, swing) in enumerate(varactors):
        small = -complex_at(read_columns(folder / f"varactor_ac_{n}.txt", 3), freq_hz)
        try:
            waves = load(folder / f"varactor_tran_{n}.txt")
        except MeasureError as error:
            raise CharacterisationError(str(error))
        current = model.fundamental(waves.time, waves.signal("i(vvaractor)"), freq_hz, CYCLES)
        voltage = model.fundamental(waves.time, waves.signal("varactor_gate"), freq_hz, CYCLES)
        large = model.admittance_siemens(-current, voltage)
        varactor_farad[vtune] = (small.imag / omega, large.imag / omega)
    return Device(y21, y22, drain_a2, channel_a2, ratio, varactor_farad)


def complex_at(data, freq_hz):
    """The complex column pair of a wrdata sweep (frequency, real, imaginary) at freq_hz."""
    return model.interpolate_complex(freq_hz, data[:, 0], data[:, 1] + 1j * data[:, 2])


def printed(text, name):
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip().lower() == name.lower():
            try:
                return float(fields[1])
            except ValueError:
                break
    raise CharacterisationError(f"ngspice printed no {name}")


# ---- noise over the cycle and at low frequency

def cycle_noise(folder, header, window, name="cycle"):
    """Channel noise of pair device ip at each of the window's phases,
    weighted by sin^2 of the phase and averaged: the mean over the cycle of
    S(x) sin^2 x, in A^2/Hz at the window's frequency."""
    cards = [f".include {header}", ".option sparse", f".include {DECKS / 'cycle.sp'}"]
    for k, bias in enumerate(window.phases):
        weight = math.sin(window.phase_rad[k])
        cards.append(f"xphase{k} sum{k + 1} sum{k} cycle_phase vd={bias['ip']:.6f} vg={bias['in']:.6f} "
                     f"vs={bias['vcore']:.6f} vb={bias['well_ip']:.6f} weight={weight:.6f}")
    cards.append("vground sum0 0 0")
    last = len(window.phases)
    freq_hz = window.freq_hz
    run_ngspice(folder, name, cards, [
        f"noise v(sum{last}) vinput lin 3 {freq_hz * 0.99:.6g} {freq_hz * 1.01:.6g}",
        "setplot noise1", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt onoise_spectrum"])
    data = read_columns(folder / f"{name}.txt", 2)
    return float(np.interp(freq_hz, data[:, 0], data[:, 1])) ** 2 / last


LEVEL_SWEEP = "dec 4 1e3 1e8"


def level_noise(folder, header, netlist):
    """The tank's common level (node ip, which the coil ties to its centre
    tap at low frequency) at the operating point of the driven deck, against
    offset: (freq_hz, V^2/Hz) arrays."""
    cards = [f".include {header}", f".include {netlist}"]
    cards += [f".include {path}" for path in SCHEMATICS]
    cards += [".option sparse", f".include {DECKS / 'drive.sp'}"]
    run_ngspice(folder, "level_noise", cards, [
        f"alterparam set_code=0", f"alterparam set_vtune={MID_TUNE_V}", "reset",
        f"noise v(xdut.ip) vdrive_i {LEVEL_SWEEP}",
        "setplot noise1", "set wr_singlescale", "set wr_vecnames", "wrdata level_noise.txt onoise_spectrum"])
    data = read_columns(folder / "level_noise.txt", 2)
    return data[:, 0], data[:, 1] ** 2
