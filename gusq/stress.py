import argparse
import sys

import numpy as np

from gusq.measure import MeasureError, load, report, require_end, rising_crossings, wrap_deg

# tank node: (its pair device's gate, its pair device's well)
PAIR = {"ip": ("in", "well_ip"), "in": ("ip", "well_in"),
        "qp": ("qn", "well_qp"), "qn": ("qp", "well_qn")}

# gusq_buf's devices: drain, gate, source, bulk. in, out, buf_on, vdd and vss
# are the buffer's ports; the rest are its own nodes, named here from the
# buffer instance. vss is the bench's ground.
BUFFER_DEVICES = {
    "xninswitch": ("gate", "buf_off", "in", "vss"),
    "xpinvert": ("buf_off", "buf_on", "vdd", "vdd"),
    "xninvert": ("buf_off", "buf_on", "vss", "vss"),
    "xpheader": ("psrc", "buf_off", "vdd", "vdd"),
    "xpstage": ("out", "gate", "psrc", "psrc"),
    "xnstage": ("out", "gate", "vss", "vss"),
    "xnpulldown": ("out", "buf_off", "vss", "vss"),
}
BUFFER_NODES = {"gate": "gate", "psrc": "psrc", "buf_off": "buf_off"}
OUTPUTS = ("oip", "oin", "oqp", "oqn")


def stresses(waves, prefix, t0):
    def node(name):
        return waves.signal(f"v({prefix}.{name})" if prefix else name)[waves.time >= t0]

    vcore = node("vcore")
    vtune = waves.signal("vtune")[waves.time >= t0]
    gate_source, gate_drain, varactor, forward = [], [], [], []
    for drain, (gate, well) in PAIR.items():
        well_voltage = node(well)
        gate_source.append(np.max(np.abs(vcore - node(gate))))
        gate_drain.append(np.max(np.abs(node(drain) - node(gate))))
        varactor.append(np.max(np.abs(node(drain) - vtune)))
        forward.append(max(np.max(vcore - well_voltage), np.max(node(drain) - well_voltage)))
    return {"vgs_peak_v": max(gate_source + gate_drain + varactor),
            "fwd_bias_v": max(forward)}


def buffer_stresses(waves, prefix, t0, outputs=OUTPUTS, buf_on="buf_on", vdd="vdd"):
    """Peak of |Vgs|, |Vgd| and |Vgb| of each buffer device, keyed by its instance path."""
    keep = waves.time >= t0

    def node(name):
        return waves.signal(name)[keep]

    rails = {"buf_on": node(buf_on), "vdd": node(vdd), "vss": np.zeros(np.count_nonzero(keep))}
    peaks = {}
    for tank, output in zip(("ip", "in", "qp", "qn"), outputs):
        instance = f"{prefix}.xbuffer_{tank}" if prefix else f"xbuffer_{tank}"
        nodes = dict(rails)
        nodes["in"] = node(f"{prefix}.{tank}" if prefix else tank)
        nodes["out"] = node(output)
        for role, name in BUFFER_NODES.items():
            nodes[role] = node(f"{instance}.{name}")
        for device, terminals in BUFFER_DEVICES.items():
            drain, gate, source, bulk = (nodes[role] for role in terminals)
            peaks[f"{instance}.{device}"] = float(max(
                np.max(np.abs(gate - other)) for other in (drain, source, bulk)))
    return peaks


def lag_deg(time, driver, follower):
    """How far follower's rising crossings lag driver's, in degrees, both about their means."""
    times = []
    for x in (driver, follower):
        centred = x - np.mean(x)
        crossings, _ = rising_crossings(time, centred, 0.2 * np.std(centred))
        if crossings.size < 4:
            raise MeasureError("too few crossings to measure the coupling lag")
        times.append(crossings)
    driver_times, follower_times = times
    period = np.mean(np.diff(driver_times))
    later = follower_times[np.searchsorted(follower_times, driver_times[:-1])
                           .clip(max=follower_times.size - 1)]
    lags = (later - driver_times[:-1]) / period * 360.0
    return float(wrap_deg(np.mean(lags[later > driver_times[:-1]])))


def coupling_lag_deg(waves, prefix, t0):
    """Lag of each well behind the tank node that drives it, worst (smallest) of the four."""
    keep = waves.time >= t0

    def node(name):
        return waves.signal(f"v({prefix}.{name})" if prefix else name)[keep]

    drivers = {"well_ip": "qp", "well_in": "qn", "well_qp": "in", "well_qn": "ip"}
    return min(lag_deg(waves.time[keep], node(driver), node(well))
               for well, driver in drivers.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gusq.stress",
                                     description="peak gate and junction stress of the core's devices "
                                                 "and, with --buffers, of the buffers'")
    parser.add_argument("file")
    parser.add_argument("--prefix", default="", help="instance path of the core's parent, e.g. xdut.xanalog")
    parser.add_argument("--from-ns", type=float, default=0.0)
    parser.add_argument("--end-ns", type=float, required=True, help="the run's stop time")
    parser.add_argument("--lag", action="store_true",
                        help="also print the lag of the wells behind their driving nodes")
    parser.add_argument("--buffers", action="store_true",
                        help="also the four buffers' devices (PREFIX.xbuffer_*), in vgs_peak_v")
    parser.add_argument("--outputs", nargs=4, default=list(OUTPUTS), metavar=("IP", "IN", "QP", "QN"),
                        help="the buffers' output nodes")
    parser.add_argument("--buf-on", default="buf_on", metavar="NODE", help="the buffers' enable")
    parser.add_argument("--vdd", default="vdd", metavar="NODE", help="the buffers' supply")
    options = parser.parse_args(argv)

    def figures():
        waves = load(options.file)
        require_end(waves, options.end_ns)
        found = stresses(waves, options.prefix, options.from_ns * 1e-9)
        if options.buffers:
            buffers = max(buffer_stresses(waves, options.prefix, options.from_ns * 1e-9,
                                          options.outputs, options.buf_on, options.vdd).values())
            found["vgs_peak_v"] = max(found["vgs_peak_v"], buffers)
            found["buf_vgs_peak_v"] = buffers
        if options.lag:
            found["coupling_lag_deg"] = coupling_lag_deg(waves, options.prefix, options.from_ns * 1e-9)
        return found

    return report("stress", figures)

if __name__ == "__main__":
    sys.exit(main())
