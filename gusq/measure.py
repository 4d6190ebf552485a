import argparse
import math
import os
import sys

import numpy as np

OUTPUTS = ("oip", "oin", "oqp", "oqn")
NOMINAL_DEG = {"oqp": 90.0, "oin": 180.0, "oqn": 270.0}
SETTLE = 20e-9
CYCLES = 3
FLOOR = 0.01

# a cycle this far from the settled period means a lost or doubled crossing
SHORTEST_CYCLE = 2.0 / 3.0
LONGEST_CYCLE = 1.5

# hysteresis as fractions of an output's settled amplitude
ROUGH_HYSTERESIS = 0.25
HYSTERESIS = 0.1


class MeasureError(Exception):
    pass


class Waveforms:
    def __init__(self, names, data, source="waveforms"):
        self.names = [name.lower() for name in names]
        self.data = data
        self.source = source
        self.time = data[:, 0]

    def signal(self, name):
        key = name.lower()
        for candidate in (key, f"v({key})"):
            if candidate in self.names:
                return self.data[:, self.names.index(candidate)]
        raise MeasureError(
            f"{self.source}: no column {name} (columns: {' '.join(self.names)})")

    @property
    def start(self):
        return self.time[0]

    @property
    def end(self):
        return self.time[-1]

    def require(self, t0, t1, what):
        slack = 1e-15
        if t0 < self.start - slack or t1 > self.end + slack:
            span = f"{t0 * 1e9:.3f} ns" if t0 == t1 else f"{t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns"
            raise MeasureError(
                f"{self.source}: {what} {span} lies outside the record, "
                f"{self.start * 1e9:.3f} to {self.end * 1e9:.3f} ns (truncated?)")


def parse(text, source="waveforms"):
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{source}: empty file")

    names = lines[0][1]
    if names[0].lower() != "time":
        raise MeasureError(f"{source}: first column is {names[0]}, not time")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{source}, line {number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{source}, line {number}: not a number in {' '.join(fields)}")
    if len(rows) < 2:
        raise MeasureError(f"{source}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{source}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{source}: time runs backwards (two runs in one file?)")
    if data[-1, 0] <= data[0, 0]:
        raise MeasureError(f"{source}: no time span")
    return Waveforms(names, data, source)


def load(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    return parse(text, str(path))


def wrap_deg(angle):
    return 180.0 - np.mod(180.0 - angle, 360.0)


def circular_mean_deg(angles):
    angle = math.degrees(np.angle(np.mean(np.exp(1j * np.radians(angles)))))
    angle = angle % 360.0
    return 0.0 if angle >= 360.0 else angle


def integral(time, x, at):
    # exact for the piecewise-linear signal, so the running mean adds no
    # error of its own at coarse steps
    area = np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(time))))
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
    step = time[index + 1] - time[index]
    slope = np.divide(x[index + 1] - x[index], step, out=np.zeros_like(step), where=step > 0)
    offset = at - time[index]
    return area[index] + x[index] * offset + 0.5 * slope * offset**2


def running_mean(time, x, period):
    # a whole period always, shifted inward at the ends of the record: a
    # clipped window would bias the first and last cycles
    span = min(period, time[-1] - time[0])
    lower = np.clip(time - span / 2, time[0], time[-1] - span)
    return (integral(time, x, lower + span) - integral(time, x, lower)) / span


def rising_crossings(time, x, hysteresis):
    """Rising zero crossings of x, each armed by a swing below -hysteresis.

    Returns the interpolated times and the index of the sample before each.
    """
    high = x > hysteresis
    low = x < -hysteresis
    decided = np.where(high | low, np.arange(x.size), -1)
    last = np.maximum.accumulate(decided)
    previous = np.concatenate(([-1], last[:-1]))
    events = np.flatnonzero(high & (previous >= 0) & low[np.maximum(previous, 0)])

    zeros = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    before = zeros[np.searchsorted(zeros, events, side="left") - 1]
    fraction = -x[before] / (x[before + 1] - x[before])
    return time[before] + fraction * (time[before + 1] - time[before]), before


def extreme(time, y, index):
    # the parabola through the top sample and its neighbours recovers most of
    # what a coarse step clips off a peak
    if index == 0 or index == y.size - 1:
        return y[index]
    early = time[index] - time[index - 1]
    late = time[index + 1] - time[index]
    if early <= 0 or late <= 0:
        return y[index]
    rise = (y[index] - y[index - 1]) / early
    fall = (y[index + 1] - y[index]) / late
    curvature = (fall - rise) / (early + late)
    if curvature >= 0:
        return y[index]
    slope = rise + curvature * early
    return y[index] - slope**2 / (4 * curvature)


class Channel:
    """One signal's crossings about its own running mean, and its cycles."""

    def __init__(self, name, time, x, period, settled, floor):
        self.name = name
        self.period = period
        self.deviation = x - running_mean(time, x, period)

        inside = (time >= settled[0]) & (time <= settled[1])
        low, high = np.percentile(self.deviation[inside], [1, 99])
        rough = (high - low) / 2
        if rough < floor:
            raise MeasureError(
                f"{name} is flat: {rough * 1e3:.2f} mV amplitude over the settled window, "
                f"floor {floor * 1e3:.1f} mV")

        self.crossings, before = rising_crossings(time, self.deviation, HYSTERESIS * rough)
        if self.crossings.size < 2:
            raise MeasureError(f"{name} does not oscillate: {self.crossings.size} crossings")

        self.amplitudes = np.empty(self.crossings.size - 1)
        for k in range(self.amplitudes.size):
            segment = slice(before[k] + 1, before[k + 1] + 1)
            y = self.deviation[segment]
            top = before[k] + 1 + np.argmax(y)
            bottom = before[k] + 1 + np.argmin(y)
            self.amplitudes[k] = (
                extreme(time, self.deviation, top) + extreme(time, -self.deviation, bottom)) / 2

        lengths = np.diff(self.crossings) / period
        self.irregular = (lengths < SHORTEST_CYCLE) | (lengths > LONGEST_CYCLE)

        self.check(self.cycles_within(*settled), "the settled window")
        settled_amplitude = np.mean(self.amplitudes[self.cycles_within(*settled)])
        if settled_amplitude < floor:
            raise MeasureError(
                f"{name} is flat: settled amplitude {settled_amplitude * 1e3:.2f} mV, "
                f"floor {floor * 1e3:.1f} mV")

    def cycles_within(self, t0, t1):
        starts, ends = self.crossings[:-1], self.crossings[1:]
        return np.flatnonzero((starts >= t0) & (ends <= t1))

    def cycles_before(self, t, count):
        ends = self.crossings[1:]
        cycles = np.flatnonzero(ends <= t)[-count:]
        if cycles.size < count:
            raise MeasureError(
                f"{self.name}: {cycles.size} whole cycles before {t * 1e9:.3f} ns, "
                f"{count} needed")
        return self.check(cycles, f"the {count} cycles before {t * 1e9:.3f} ns", count)

    def check(self, cycles, where, needed=CYCLES):
        if cycles.size < needed:
            raise MeasureError(f"{self.name}: too few crossings in {where} ({cycles.size} cycles)")
        bad = cycles[self.irregular[cycles]]
        if bad.size:
            k = bad[0]
            length = self.crossings[k + 1] - self.crossings[k]
            raise MeasureError(
                f"{self.name}: irregular cycle at {self.crossings[k] * 1e9:.3f} ns in {where}, "
                f"{length * 1e12:.1f} ps against a {self.period * 1e12:.1f} ps period")
        return cycles


class Quadrature:
    """The four outputs of one run. Times are in seconds, amplitudes in volts."""

    def __init__(self, waves, nodes=OUTPUTS, settle=SETTLE, floor=FLOOR):
        self.waves = waves
        self.time = waves.time
        self.nodes = dict(zip(OUTPUTS, nodes))
        self.floor = floor
        self.settled = (waves.end - settle, waves.end)
        waves.require(*self.settled, "settled window")

        signals = {role: waves.signal(node) for role, node in self.nodes.items()}
        self.signals = signals
        self.period = self.rough_period(signals["oip"])
        self.channels = {
            role: Channel(self.nodes[role], self.time, x, self.period, self.settled, floor)
            for role, x in signals.items()}
        self.differentials = {}

    def rough_period(self, x):
        inside = (self.time >= self.settled[0]) & (self.time <= self.settled[1])
        time, x = self.time[inside], x[inside]
        low, high = np.percentile(x, [1, 99])
        rough = (high - low) / 2
        name = self.nodes["oip"]
        if rough < self.floor:
            raise MeasureError(
                f"{name} is flat: {rough * 1e3:.2f} mV amplitude over the settled window")
        level = integral(time, x, time[-1]) / (time[-1] - time[0])
        crossings, _ = rising_crossings(time, x - level, ROUGH_HYSTERESIS * rough)
        if crossings.size < CYCLES + 1:
            raise MeasureError(
                f"{name}: too few crossings in the settled window ({crossings.size})")
        return float(np.median(np.diff(crossings)))

    def differential(self, pair):
        if pair not in self.differentials:
            positive, negative = {"i": ("oip", "oin"), "q": ("oqp", "oqn")}[pair]
            name = f"{self.nodes[positive]}-{self.nodes[negative]}"
            x = self.signals[positive] - self.signals[negative]
            self.differentials[pair] = Channel(
                name, self.time, x, self.period, self.settled, self.floor)
        return self.differentials[pair]

    def window(self, t0, t1):
        if t0 is None:
            return self.settled
        self.waves.require(t0, t1, "window")
        return t0, t1

    # frequency
    def frequency(self, t0=None, t1=None):
        t0, t1 = self.window(t0, t1)
        reference = self.channels["oip"]
        cycles = reference.check(reference.cycles_within(t0, t1), "the window")
        span = reference.crossings[cycles[-1] + 1] - reference.crossings[cycles[0]]
        return cycles.size / span

    def frequency_at(self, t, cycles=CYCLES):
        self.waves.require(t, t, "evaluation time")
        reference = self.channels["oip"]
        used = reference.cycles_before(t, cycles)
        span = reference.crossings[used[-1] + 1] - reference.crossings[used[0]]
        return used.size / span

    # phases from oip
    def phases(self, cycles):
        reference = self.channels["oip"].crossings
        starts, ends = reference[cycles], reference[cycles + 1]
        phases = {}
        for role in ("oqp", "oin", "oqn"):
            crossings = self.channels[role].crossings
            following = np.searchsorted(crossings, starts, side="left")
            if np.any(following >= crossings.size):
                raise MeasureError(
                    f"{self.nodes[role]}: no crossing after {starts[-1] * 1e9:.3f} ns")
            fraction = (crossings[following] - starts) / (ends - starts)
            if np.any(fraction >= LONGEST_CYCLE):
                k = np.argmax(fraction >= LONGEST_CYCLE)
                raise MeasureError(
                    f"{self.nodes[role]}: no crossing within the cycle of "
                    f"{self.nodes['oip']} at {starts[k] * 1e9:.3f} ns")
            phases[role] = circular_mean_deg(360.0 * np.mod(fraction, 1.0))
        return phases

    def phases_at(self, t, cycles=CYCLES):
        self.waves.require(t, t, "evaluation time")
        return self.phases(self.channels["oip"].cycles_before(t, cycles))

    def phases_over(self, t0=None, t1=None):
        t0, t1 = self.window(t0, t1)
        reference = self.channels["oip"]
        return self.phases(reference.check(reference.cycles_within(t0, t1), "the window"))

    # amplitude
    def amplitude_at(self, role, t, cycles=CYCLES):
        self.waves.require(t, t, "evaluation time")
        channel = self.channels[role]
        return float(np.mean(channel.amplitudes[channel.cycles_before(t, cycles)]))

    def amplitude_over(self, role, t0=None, t1=None):
        t0, t1 = self.window(t0, t1)
        channel = self.channels[role]
        return float(np.mean(channel.amplitudes[channel.check(channel.cycles_within(t0, t1),
                                                              "the window")]))

    def amplitude_errors_db(self, t, cycles=CYCLES):
        return {
            role: 20 * math.log10(self.amplitude_at(role, t, cycles) / self.amplitude_over(role))
            for role in OUTPUTS}

    def amplitude_error_db(self, t, cycles=CYCLES):
        return max(abs(error) for error in self.amplitude_errors_db(t, cycles).values())

    # differential drive
    def swing_vpp(self, pair, t0=None, t1=None):
        t0, t1 = self.window(t0, t1)
        channel = self.differential(pair)
        cycles = channel.check(channel.cycles_within(t0, t1), "the window")
        return float(2 * np.mean(channel.amplitudes[cycles]))

    def drive_vpp(self, t0=None, t1=None):
        return min(self.swing_vpp("i", t0, t1), self.swing_vpp("q", t0, t1))


def i_lead_deg(phases):
    return float(wrap_deg(phases["oqp"]))


def phase_error_deg(phases):
    return max(abs(float(wrap_deg(phases[role] - NOMINAL_DEG[role]))) for role in NOMINAL_DEG)


def sequence_ok(phases):
    return 0 < i_lead_deg(phases) < 180


def rising_edge(waves, name, level):
    time, x = waves.time, waves.signal(name)
    found = np.flatnonzero((x[:-1] < level) & (x[1:] >= level))
    if found.size == 0:
        raise MeasureError(f"{waves.source}: {name} never rises through {level:.3f} V")
    i = found[0]
    return time[i] + (level - x[i]) / (x[i + 1] - x[i]) * (time[i + 1] - time[i])


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m gusq.measure",
        description="Prints gusq's output figures as 'name = number' lines. Times are "
                    "simulation times in ns. A FILE that is not found is looked for in "
                    "$SIGNOFF_DIR.")
    parser.add_argument("file")
    when = parser.add_mutually_exclusive_group()
    when.add_argument("--ready-ns", type=float, metavar="T",
                      help="evaluate phases and amplitude over the cycles just before T")
    when.add_argument("--ready-node", metavar="NODE",
                      help="as --ready-ns, at NODE's first rising crossing of half of --vdd")
    when.add_argument("--window-ns", type=float, nargs=2, metavar=("T0", "T1"),
                      help="average the phases over T0 to T1 (default: the settled window)")
    origin = parser.add_mutually_exclusive_group()
    origin.add_argument("--en-ns", type=float, metavar="T", help="time of enable")
    origin.add_argument("--en-node", metavar="NODE",
                        help="enable at NODE's first rising crossing of half of --vdd")
    parser.add_argument("--vdd", type=float, metavar="V")
    parser.add_argument("--end-ns", type=float, metavar="T",
                        help="stop time of the run; a record that ends earlier fails")
    parser.add_argument("--settle-ns", type=float, default=SETTLE * 1e9, metavar="T",
                        help="settled window at the end of the record (default %(default)g)")
    parser.add_argument("--settle-check-deg", type=float, metavar="D",
                        help="with --window-ns: fail unless the phase error over the window "
                             "is within D of that over the window of equal length before it")
    parser.add_argument("--nodes", nargs=4, default=list(OUTPUTS),
                        metavar=("IP", "IN", "QP", "QN"))
    parser.add_argument("--floor-mv", type=float, default=FLOOR * 1e3, metavar="MV",
                        help="smallest amplitude that counts as oscillating (default %(default)g)")
    options = parser.parse_args(argv)
    if (options.ready_node or options.en_node) and options.vdd is None:
        parser.error("--ready-node and --en-node need --vdd")
    if options.settle_check_deg is not None and not options.window_ns:
        parser.error("--settle-check-deg needs --window-ns")
    return options


def figures(options):
    path = options.file
    if not os.path.exists(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    waves = load(path)
    if options.end_ns is not None:
        require_end(waves, options.end_ns)

    quadrature = Quadrature(waves, options.nodes, options.settle_ns * 1e-9,
                            options.floor_mv * 1e-3)
    results = {
        "f_ghz": quadrature.frequency() * 1e-9,
        "drive_vpp": quadrature.drive_vpp(),
    }

    ready = None
    if options.ready_ns is not None:
        ready = options.ready_ns * 1e-9
    elif options.ready_node:
        ready = rising_edge(waves, options.ready_node, options.vdd / 2)
        enable = 0.0
        if options.en_ns is not None:
            enable = options.en_ns * 1e-9
        elif options.en_node:
            enable = rising_edge(waves, options.en_node, options.vdd / 2)
        results["ready_ns"] = (ready - enable) * 1e9

    if ready is not None:
        phases = quadrature.phases_at(ready)
        results["i_lead_deg"] = i_lead_deg(phases)
        results["quad_err_deg"] = phase_error_deg(phases)
        results["amp_err_db"] = quadrature.amplitude_error_db(ready)
        # the frequency over the cycles before ready, against the settled window's
        results["f_ready_ghz"] = quadrature.frequency_at(ready) * 1e-9
        results["f_ready_err_ppm"] = (results["f_ready_ghz"] / results["f_ghz"] - 1) * 1e6
    else:
        if options.window_ns:
            t0, t1 = (value * 1e-9 for value in options.window_ns)
            phases = quadrature.phases_over(t0, t1)
            if options.settle_check_deg is not None:
                earlier = phase_error_deg(quadrature.phases_over(2 * t0 - t1, t0))
                drift = abs(phase_error_deg(phases) - earlier)
                if drift > options.settle_check_deg:
                    raise MeasureError(
                        f"{path}: phase error moved by {drift:.3f} degrees from the window "
                        f"before, more than {options.settle_check_deg:g}: not settled")
        else:
            phases = quadrature.phases_over()
        results["i_lead_deg"] = i_lead_deg(phases)
        results["phase_err_deg"] = phase_error_deg(phases)
    results["sequence_ok"] = float(sequence_ok(phases))
    return results


def require_end(waves, end_ns):
    if waves.end < end_ns * 1e-9 - 1e-12:
        raise MeasureError(
            f"{waves.source}: ends at {waves.end * 1e9:.3f} ns, before the run's "
            f"{end_ns:.3f} ns (truncated)")


def report(program, compute):
    """Print compute()'s figures as 'name = number', or its MeasureError and exit code 1."""
    try:
        results = compute()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value + 0.0:.6f}")
    return 0


def main(argv=None):
    options = arguments(argv)
    return report("measure", lambda: figures(options))


if __name__ == "__main__":
    sys.exit(main())
