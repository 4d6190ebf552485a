"""Characterise gusq's blocks at one corner for the model, by simulation.

Three kinds of ngspice run, all at the corner that signoff gives the
command, through its header ($SIGNOFF_HEADER) and the core's netlist
($SIGNOFF_NETLIST, Magic's extraction once the core is drawn); the header,
bias and buffers come from their schematics in cells/, as in every bench:

- coil: an AC sweep of the coil's differential impedance (benches/model/coil.sp);
- drive: the running circuit with each core's tank held to a sinusoid
  (benches/model/drive.sp), small signal (AC at the operating point) and
  large signal (a transient at a given swing), read as admittances;
- device: one pair device at its running bias with its well network
  (benches/model/device.sp): its gain at the tank's frequency and its drain
  noise, and a poly resistor's noise against 4kTR.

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
SCHEMATICS = [ROOT / "cells" / name for name in
              ("gusq_header.spice", "gusq_bias.spice", "gusq_buf.spice", "gusq.spice")]

DRIVE_HZ = 5.5e9
# each node's swing of the two large-signal drives, bracketing the running
# swing at every corner (0.42 V a node at ss_hot and code 7 on the core bench)
AMPLITUDES_V = (0.35, 0.70)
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
BITS = (1, 2, 4)
AC_SWEEP = "ac lin 61 4e9 7.5e9"
# the dc levels that a driven run saves, for the device's bias
LEVELS = ("ip", "in", "vcore", "well_ip", "vbias")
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
    def __init__(self, name, code, vtune_v, amplitude_v=None, seq=1, qac=1):
        self.name, self.code, self.vtune_v = name, code, vtune_v
        self.amplitude_v, self.seq, self.qac = amplitude_v, seq, qac


def drive_runs(points, tunes=TUNES_V, bits=BITS):
    """Small-signal runs at each (code, vtune) point; large-signal ones at both
    swings for code 0 at each of tunes, and at the first swing for each of bits
    and for code 0 at mid tune in both sequences (the coupling, and the base of
    the bank's steps)."""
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
    return runs


def drive_control(runs):
    control = ["set wr_singlescale", "set wr_vecnames"]
    for run in runs:
        control += [f"alterparam set_code={run.code}", f"alterparam set_vtune={run.vtune_v}",
                    f"alterparam seq={run.seq}", f"alterparam qac={run.qac}",
                    f"alterparam amp={run.amplitude_v or AMPLITUDES_V[0]}", f"alterparam fd={DRIVE_HZ}",
                    "reset"]
        if run.amplitude_v is None:
            control += [AC_SWEEP, f"wrdata {run.name}.txt i(vdrive_i)"]
        else:
            control += [STEP.format(end=DRIVE_NS),
                        f"wrdata {run.name}.txt i(vdrive_i) " + " ".join(f"v(xdut.{name})" for name in LEVELS)]
    return control


class Driven:
    """What the driven runs measured."""

    def __init__(self):
        self.small = {}      # (code, vtune, qac) -> (freq_hz, admittance) arrays
        self.large = {}      # (code, vtune, amplitude, seq) -> admittance at DRIVE_HZ
        self.levels = {}     # same key -> dict of dc levels over the window
        self.operating = {}  # (code, vtune, amplitude, seq) -> dc levels at the operating point


def drive(folder, header, netlist, points, tunes=TUNES_V, bits=BITS):
    runs = drive_runs(points, tunes, bits)
    cards = [f".include {header}", f".include {netlist}"]
    cards += [f".include {path}" for path in SCHEMATICS]
    cards += [INTEGRATION, f".include {DECKS / 'drive.sp'}"]
    run_ngspice(folder, "drive", cards, drive_control(runs))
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
        time = waves.time
        current = model.fundamental(time, waves.signal("i(vdrive_i)"), DRIVE_HZ, CYCLES)
        voltage = model.fundamental(time, waves.signal("xdut.ip") - waves.signal("xdut.in"), DRIVE_HZ, CYCLES)
        if abs(abs(voltage) - 2 * run.amplitude_v) > 0.01 * run.amplitude_v:
            raise CharacterisationError(f"{run.name}: the drive reads {abs(voltage):.3f} V, "
                                        f"not {2 * run.amplitude_v:.3f} V")
        key = (run.code, run.vtune_v, run.amplitude_v, run.seq)
        driven.large[key] = model.admittance_siemens(-current, voltage)
        start = time[-1] - CYCLES / DRIVE_HZ
        window = time >= start
        driven.levels[key] = {name: float(np.mean(waves.signal(f"xdut.{name}")[window])) for name in LEVELS}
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
