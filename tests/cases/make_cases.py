#!/usr/bin/env python3
"""Writes the synthetic waveforms beside this file."""

import math
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
FREQUENCY = 5.5e9
STEP = 5e-12
AMPLITUDE = 0.25
LEVEL = {"oip": 0.60, "oin": 0.62, "oqp": 0.58, "oqn": 0.61}
# oqn's level ramps, so a crossing taken about a fixed mean lands degrees off
DRIFT = 0.04
SUPPLY = 1.2
SEED = 20240611

STATED = {"oip": 0.0, "oqp": 90.0, "oin": 180.0, "oqn": 270.0}
SWAPPED = {"oip": 90.0, "oqp": 0.0, "oin": 270.0, "oqn": 180.0}


def samples(length, seed):
    # jittered about the step, as a simulator's own steps would be
    rng = np.random.default_rng(seed)
    count = int(round(length / STEP))
    time = np.arange(count + 1) * STEP
    time[1:-1] += rng.uniform(-0.3, 0.3, count - 1) * STEP
    # on a 10 fs grid, so the printed times are the ones evaluated
    return np.round(time / 1e-14) * 1e-14


def shape(angle):
    return np.sin(angle) + 0.05 * np.sin(2 * angle + 0.7)


def gain(time, db, until):
    # db below or above settled up to until, smoothly to settled over 1 ns
    ramp = np.clip((time - until) / 1e-9, 0.0, 1.0)
    ramp = ramp * ramp * (3 - 2 * ramp)
    return 10 ** (db * (1 - ramp) / 20)


def edge(time, at, rise=100e-12):
    return SUPPLY * np.clip((time - at) / rise + 0.5, 0.0, 1.0)


def output(time, role, lag_deg, amplitude=AMPLITUDE, envelope=1.0):
    level = LEVEL[role] + (DRIFT * time / time[-1] if role == "oqn" else 0.0)
    angle = 2 * math.pi * FREQUENCY * time - np.radians(lag_deg)
    return level + envelope * amplitude * shape(angle)


def quadrature(time, lags=STATED, amplitudes=None, envelopes=None):
    amplitudes = amplitudes or {}
    envelopes = envelopes or {}
    return {
        f"v({role})": output(time, role, lags[role], amplitudes.get(role, AMPLITUDE),
                             envelopes.get(role, 1.0))
        for role in ("oip", "oin", "oqp", "oqn")}


def write(folder, name, time, columns):
    names = ["time"] + list(columns)
    with open(folder / name, "w") as handle:
        handle.write(" ".join(f"{name:<14}" for name in names).rstrip() + "\n")
        for row in zip(time, *columns.values()):
            handle.write(f"{row[0]:.7e} " + " ".join(f"{value:.5f}" for value in row[1:]) + "\n")


def cases():
    seeds = iter(range(SEED, SEED + 100))

    # stated sequence, frequency and drive, default settled window
    time = samples(26e-9, next(seeds))
    yield "quad_nominal.txt", time, quadrature(time)

    # skews and the wrong sequence
    time = samples(12e-9, next(seeds))
    yield "quad_q95.txt", time, quadrature(time, {**STATED, "oqp": 95.0, "oqn": 275.0})
    time = samples(12e-9, next(seeds))
    yield "quad_oin183.txt", time, quadrature(time, {**STATED, "oin": 183.0})
    time = samples(12e-9, next(seeds))
    yield "quad_swapped.txt", time, quadrature(time, SWAPPED)

    # a run that stopped at 9 ns
    time = samples(9e-9, next(seeds))
    yield "quad_truncated.txt", time, quadrature(time)

    # oqp 3 dB low until 4.5 ns, oin settled lower than the rest
    time = samples(26e-9, next(seeds))
    columns = quadrature(time, amplitudes={"oin": 0.22},
                         envelopes={"oqp": gain(time, -3.0, 4.5e-9)})
    columns["v(en)"] = edge(time, 1e-9)
    columns["v(rdy)"] = edge(time, 4e-9)
    yield "amp_low3.txt", time, columns

    # one output 2 dB high and another 3 dB low, in both orders
    time = samples(12e-9, next(seeds))
    yield "amp_mixed.txt", time, quadrature(time, envelopes={
        "oin": gain(time, 2.0, 4.5e-9), "oqn": gain(time, -3.0, 4.5e-9)})
    time = samples(12e-9, next(seeds))
    yield "amp_mixed_swapped.txt", time, quadrature(time, envelopes={
        "oin": gain(time, -3.0, 4.5e-9), "oqn": gain(time, 2.0, 4.5e-9)})

    # unequal differential swings, in both orders, with bare column names
    for name, small in (("drive_i_small.txt", ("oip", "oin")), ("drive_q_small.txt", ("oqp", "oqn"))):
        time = samples(12e-9, next(seeds))
        columns = quadrature(time, amplitudes={role: 0.22 for role in small})
        yield name, time, {key[2:-1]: value for key, value in columns.items()}

    # a dead output held still and one with only feedthrough ripple
    time = samples(6e-9, next(seeds))
    columns = quadrature(time)
    columns["v(oqn_flat)"] = np.full(time.size, 0.61)
    columns["v(oqn_ripple)"] = 0.61 + 0.002 * np.sin(2 * math.pi * FREQUENCY * time)
    yield "dead_outputs.txt", time, columns

    # a column missing
    time = samples(2e-9, next(seeds))
    columns = quadrature(time)
    del columns["v(oqn)"]
    yield "missing_oqn.txt", time, columns

    # q still drifting by 0.15 degrees a ns, for the settling check
    time = samples(24e-9, next(seeds))
    drifting = output(time, "oqp", 90.0 + 0.15e9 * time)
    columns = quadrature(time)
    columns["v(oqp)"] = drifting
    yield "quad_drifting.txt", time, columns

    # core nodes: tanks 0.5 V about 0.55 V, wells 0.2 V about 1.13 V and 40
    # degrees behind the nodes that drive them
    time = samples(6e-9, next(seeds))
    columns = core_columns(time)
    yield "core_nodes.txt", time, columns

    # the core nodes above with the buffers', enabled at 3 ns
    time = samples(6e-9, next(seeds))
    columns = buffer_nodes(time)
    yield "buffer_nodes.txt", time, columns

    # buffer qn's gate jumps to 1.9 V for 0.2 ns as it turns on
    time = samples(6e-9, next(seeds))
    columns = buffer_nodes(time)
    jump = (time >= 3e-9) & (time < 3.2e-9)
    columns["v(xdut.xbuffer_qn.gate)"][jump] = 1.9
    yield "buffer_stressed.txt", time, columns

    # buffer in's header node missing
    time = samples(6e-9, next(seeds))
    columns = buffer_nodes(time)
    del columns["v(xdut.xbuffer_in.psrc)"]
    yield "buffer_missing.txt", time, columns


def core_columns(time):
    angle = 2 * math.pi * FREQUENCY * time
    tank = {"ip": 0.0, "in": 180.0, "qp": -90.0, "qn": 90.0}
    drivers = {"ip": "qp", "in": "qn", "qp": "in", "qn": "ip"}
    columns = {"v(vtune)": np.full(time.size, 0.6), "v(xdut.vcore)": np.full(time.size, 1.15)}
    for node, phase in tank.items():
        columns[f"v(xdut.{node})"] = 0.55 + 0.5 * np.sin(angle + math.radians(phase))
    for node, driver in drivers.items():
        lagged = angle + math.radians(tank[driver] - 40.0)
        columns[f"v(xdut.well_{node})"] = 1.13 + 0.2 * np.sin(lagged)
    return columns


def buffer_nodes(time):
    # Core nodes as in core_nodes.txt; vdd 1.2 V. Off, each buffer's gate is
    # its tank node and its output is low; on, the gate swings 0.5 V about
    # 0.45 V, down to -0.05 V against the header node at vdd, and the output
    # 0.5 V about 0.6 V in antiphase.
    angle = 2 * math.pi * FREQUENCY * time
    tank = {"ip": 0.0, "in": 180.0, "qp": -90.0, "qn": 90.0}
    columns = core_columns(time)
    on = edge(time, 3e-9)
    columns["v(vdd)"] = np.full(time.size, SUPPLY)
    columns["v(buf_on)"] = on
    enabled = on / SUPPLY
    for node, phase in tank.items():
        wave = np.sin(angle + math.radians(phase))
        gate = (1 - enabled) * columns[f"v(xdut.{node})"] + enabled * (0.45 + 0.5 * wave)
        columns[f"v(o{node})"] = enabled * (0.6 - 0.5 * wave)
        columns[f"v(xdut.xbuffer_{node}.gate)"] = gate
        columns[f"v(xdut.xbuffer_{node}.psrc)"] = on
        columns[f"v(xdut.xbuffer_{node}.buf_off)"] = SUPPLY - on
    return columns


def main(folder=FOLDER):
    folder = Path(folder)
    for name, time, columns in cases():
        write(folder, name, time, columns)

    # inputs that must not parse
    lines = (folder / "quad_nominal.txt").read_text().splitlines(keepends=True)
    (folder / "no_data.txt").write_text(lines[0])
    short = lines[:201]
    (folder / "cut_row.txt").write_text("".join(short) + " ".join(lines[201].split()[:3]) + "\n")
    fields = lines[101].split()
    fields[2] = fields[2].replace("0", "O", 1)
    (folder / "garbled.txt").write_text("".join(lines[:101]) + " ".join(fields) + "\n"
                                        + "".join(lines[102:201]))


if __name__ == "__main__":
    main()
