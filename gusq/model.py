"""gusq's behavioural model: frequency, start-up and phase noise of the QVCO.

Every quantity is of one core's tank in its differential mode (across ip and
in, or qp and qn): admittances in siemens, amplitudes as the peak of the
differential voltage, capacitances as seen across the two nodes.

The relations, one function each:

    oscillation       Y_coil(w) + G_rest(A) + j w C_rest(A) + Y_couple = 0
                      (the tank's own admittance and the current that the
                      other core injects through the wells, per volt of this
                      core's swing, in the mode with I leading Q)
    tank resonance    the same without Y_couple
    coupling offset   (w - w_tank) / w_tank = m / 2Q for m << 1, with
                      m = -B_couple / G_loss and Q = w C / G_loss
    start-up          dA/dt = -A G_net(A) / 2C, from the kick to within 1 dB
                      of the settled swing A*, where G_net(A*) = 0
    phase noise       Leeson: L(df) = (2 F k T / P) (f0 / 2 Q_eff df)^2, per
                      core; F = 1 + S_active / 4kT G_loss; P = A^2 G_loss / 2;
                      Q_eff from the phase slope of the tank where it runs.
                      Two cores locked to each other share one phase, the
                      mean of theirs: with uncorrelated noise the pair's
                      spectrum is half a core's (-3 dB).

The parameters come from gusq.characterise, which simulates the blocks at the
corner of the run; nothing here reads a file.
"""

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

BOLTZMANN_J_PER_K = 1.380649e-23
CELSIUS_KELVIN = 273.15

# where the frequency is looked for
SEARCH_LOW_HZ = 3.0e9
SEARCH_HIGH_HZ = 9.0e9


class ModelError(Exception):
    pass


# ---- phasors of a driven run

def fundamental(time_sec, signal, freq_hz, cycles, end_sec=None):
    """Complex amplitude (peak) of signal at freq_hz over the last whole cycles.

    The record is resampled uniformly over an integer number of periods, so
    the mean of x e^{-jwt} is exact for a sinusoid (no leakage).
    """
    end_sec = time_sec[-1] if end_sec is None else end_sec
    start_sec = end_sec - cycles / freq_hz
    if start_sec < time_sec[0] - 1e-15 or end_sec > time_sec[-1] + 1e-15:
        raise ModelError(f"{cycles} cycles at {freq_hz / 1e9:.3f} GHz do not fit in the record")
    samples = 64 * cycles
    grid = start_sec + (end_sec - start_sec) * np.arange(samples) / samples
    values = np.interp(grid, time_sec, signal)
    return 2.0 * np.mean(values * np.exp(-2j * math.pi * freq_hz * grid))


def interpolate_complex(freq_hz, freqs_hz, values):
    """A complex quantity of a sweep at freq_hz, real and imaginary parts apart."""
    values = np.asarray(values, dtype=complex)
    return complex(np.interp(freq_hz, freqs_hz, values.real), np.interp(freq_hz, freqs_hz, values.imag))


def admittance_siemens(current_into_circuit_a, voltage_v):
    return current_into_circuit_a / voltage_v


# ---- the coil, from its AC sweep

class Coil:
    """Differential impedance of the coil model against frequency (AC sweep)."""

    def __init__(self, freq_hz, impedance_ohm):
        freq_hz = np.asarray(freq_hz, dtype=float)
        impedance_ohm = np.asarray(impedance_ohm, dtype=complex)
        if freq_hz.size < 2 or np.any(np.diff(freq_hz) <= 0):
            raise ModelError("the coil's sweep needs rising frequencies")
        if not np.all(np.isfinite(impedance_ohm)):
            raise ModelError("the coil's impedance is not finite")
        self.freq_hz = freq_hz
        self.impedance_ohm = impedance_ohm

    def admittance_siemens(self, freq_hz):
        if freq_hz < self.freq_hz[0] or freq_hz > self.freq_hz[-1]:
            raise ModelError(f"{freq_hz / 1e9:.3f} GHz is outside the coil's sweep")
        return 1.0 / interpolate_complex(freq_hz, self.freq_hz, self.impedance_ohm)

    def inductance_h(self, freq_hz):
        z = 1.0 / self.admittance_siemens(freq_hz)
        return z.imag / (2 * math.pi * freq_hz)

    @classmethod
    def ideal(cls, inductance_h, resistance_ohm=0.0, low_hz=SEARCH_LOW_HZ, high_hz=SEARCH_HIGH_HZ):
        freq_hz = np.linspace(low_hz, high_hz, 601)
        return cls(freq_hz, resistance_ohm + 2j * math.pi * freq_hz * inductance_h)


# ---- the rest of the tank at the running swing

class Tank:
    """The tank less its coil, at a drive of differential amplitude A.

    rest_siemens holds Y_rest = G_rest + j w_d C_rest, measured at w_d at two
    amplitudes at least. Between and beyond them the conductance follows the
    limiting law of a switching pair, G(A) = g_inf - k / A (its fundamental
    current saturates), and the capacitance is linear in A.
    """

    def __init__(self, drive_hz, amplitudes_v, rest_siemens):
        amplitudes_v = np.asarray(amplitudes_v, dtype=float)
        rest_siemens = np.asarray(rest_siemens, dtype=complex)
        if amplitudes_v.size < 2 or amplitudes_v.size != rest_siemens.size:
            raise ModelError("a tank needs its admittance at two amplitudes or more")
        if len(set(np.round(amplitudes_v, 6))) != amplitudes_v.size:
            raise ModelError("a tank's amplitudes must differ")
        order = np.argsort(amplitudes_v)
        self.drive_hz = drive_hz
        self.amplitudes_v = amplitudes_v[order]
        self.rest_siemens = rest_siemens[order]
        omega = 2 * math.pi * drive_hz
        self.conductance_siemens = self.rest_siemens.real
        self.capacitance_farad = self.rest_siemens.imag / omega
        # g_inf - k / A through the two outermost points
        a1, a2 = self.amplitudes_v[0], self.amplitudes_v[-1]
        g1, g2 = self.conductance_siemens[0], self.conductance_siemens[-1]
        self.limit_k = (g2 - g1) / (1 / a1 - 1 / a2)
        self.limit_g_inf = g1 + self.limit_k / a1

    def conductance_at(self, amplitude_v):
        return self.limit_g_inf - self.limit_k / amplitude_v

    def capacitance_at(self, amplitude_v):
        a, c = self.amplitudes_v, self.capacitance_farad
        slope = (c[-1] - c[0]) / (a[-1] - a[0])
        return c[0] + slope * (amplitude_v - a[0])

    def plus(self, delta_siemens):
        """The same tank with an admittance added at every amplitude (a bank step)."""
        return Tank(self.drive_hz, self.amplitudes_v, self.rest_siemens + delta_siemens)


class TuneCurve:
    """Tanks against Vtune: each amplitude's admittance through the driven
    points by a monotone cubic (PCHIP), real and imaginary parts apart, so
    the capacitance neither overshoots between points nor bends at them."""

    def __init__(self, tanks):
        self.vtunes_v = np.array(sorted(tanks))
        if self.vtunes_v.size < 3:
            raise ModelError("a tune curve needs three driven points or more")
        first = tanks[self.vtunes_v[0]]
        self.drive_hz, self.amplitudes_v = first.drive_hz, first.amplitudes_v
        rest = np.array([tanks[v].rest_siemens for v in self.vtunes_v])
        self.real = PchipInterpolator(self.vtunes_v, rest.real, axis=0)
        self.imag = PchipInterpolator(self.vtunes_v, rest.imag, axis=0)

    def tank(self, vtune_v):
        if not self.vtunes_v[0] - 1e-9 <= vtune_v <= self.vtunes_v[-1] + 1e-9:
            raise ModelError(f"{vtune_v} V is outside the tune curve")
        return Tank(self.drive_hz, self.amplitudes_v, self.real(vtune_v) + 1j * self.imag(vtune_v))


def tune_slope_hz_per_v(frequency_at, vtune_v, low_v, high_v, step_v=0.01):
    """KVCO: df/dVtune by a central difference, one-sided at the ends of the range."""
    lower, upper = max(low_v, vtune_v - step_v), min(high_v, vtune_v + step_v)
    return (frequency_at(upper) - frequency_at(lower)) / (upper - lower)


# ---- frequency

def oscillation_hz(coil, capacitance_farad, couple_susceptance_siemens=0.0):
    """Solve B_coil(w) + w C + B_couple = 0 for the oscillation frequency."""
    def susceptance(freq_hz):
        omega = 2 * math.pi * freq_hz
        return coil.admittance_siemens(freq_hz).imag + omega * capacitance_farad + couple_susceptance_siemens

    low, high = max(SEARCH_LOW_HZ, coil.freq_hz[0]), min(SEARCH_HIGH_HZ, coil.freq_hz[-1])
    if susceptance(low) * susceptance(high) > 0:
        raise ModelError(f"no resonance between {low / 1e9:.2f} and {high / 1e9:.2f} GHz "
                         f"for C = {capacitance_farad * 1e15:.1f} fF")
    return brentq(susceptance, low, high, xtol=1e3)


def tank_resonance_hz(coil, capacitance_farad):
    return oscillation_hz(coil, capacitance_farad, 0.0)


def settled_amplitude_v(tank, coil, freq_hz, couple_conductance_siemens=0.0):
    """A* where the net conductance G_coil + G_rest(A) + G_couple is zero."""
    g_fixed = coil.admittance_siemens(freq_hz).real + couple_conductance_siemens
    if tank.limit_k <= 0:
        raise ModelError("the tank's conductance does not rise with amplitude: no limiting")
    g_total_inf = tank.limit_g_inf + g_fixed
    if g_total_inf <= 0:
        raise ModelError("the net conductance stays negative at every amplitude")
    amplitude_v = tank.limit_k / g_total_inf
    # the law is trusted a little past the drives, not far
    spacing = tank.amplitudes_v[-1] - tank.amplitudes_v[0]
    if not tank.amplitudes_v[0] - spacing / 2 <= amplitude_v <= tank.amplitudes_v[-1] + spacing / 2:
        raise ModelError(f"the settled swing, {amplitude_v:.3f} V, lies far outside the drives "
                         f"({tank.amplitudes_v[0]:.3f} to {tank.amplitudes_v[-1]:.3f} V)")
    return amplitude_v


class Operating:
    """Where one core runs: frequency, swing, and the tank's resonance and capacitance there."""

    def __init__(self, freq_hz, amplitude_v, tank_hz, capacitance_farad):
        self.freq_hz = freq_hz
        self.amplitude_v = amplitude_v
        self.tank_hz = tank_hz
        self.capacitance_farad = capacitance_farad


def operating_point(coil, tank, couple_siemens, iterations=8):
    """Frequency and settled swing together: each sets the other through the coil's loss."""
    freq_hz = tank.drive_hz
    for _ in range(iterations):
        amplitude_v = settled_amplitude_v(tank, coil, freq_hz, couple_siemens.real)
        capacitance_farad = tank.capacitance_at(amplitude_v)
        freq_hz = oscillation_hz(coil, capacitance_farad, couple_siemens.imag)
    tank_hz = tank_resonance_hz(coil, capacitance_farad)
    return Operating(freq_hz, amplitude_v, tank_hz, capacitance_farad)


def coupling_offset(coil, capacitance_farad, loss_siemens, couple_susceptance_siemens):
    """m and Q of the coupled tank, and the offset m / 2Q that they predict."""
    tank_hz = tank_resonance_hz(coil, capacitance_farad)
    omega = 2 * math.pi * tank_hz
    # the tank's whole capacitance, coil's included, from its susceptance slope
    total_farad = susceptance_slope_farad(coil, capacitance_farad, tank_hz)
    m = -couple_susceptance_siemens / loss_siemens
    q = omega * total_farad / loss_siemens
    return m, q, m / (2 * q)


def susceptance_slope_farad(coil, capacitance_farad, freq_hz, step_hz=1e6):
    """dB/dw of coil and capacitance: the tank's whole capacitance at resonance, C = (1/2) dB/dw."""
    def susceptance(f):
        return coil.admittance_siemens(f).imag + 2 * math.pi * f * capacitance_farad
    slope = (susceptance(freq_hz + step_hz) - susceptance(freq_hz - step_hz)) / (2 * math.pi * 2 * step_hz)
    return slope / 2


def band_overlap_mhz(freq_hz):
    """Least overlap of the bands of adjacent codes, as intervals.

    freq_hz maps (code, vtune_v) to the frequency at Vtune 0.2 and 1.0. A
    band is the interval between its two ends; the overlap of codes k and
    k+1 is min(high) - max(low) of the two, negative for a gap. With the
    bank in order (a higher code, more capacitance, the lower band) this is
    code k+1's high end less code k's low end, as the bands bench measures.
    """
    overlaps = {}
    for code in range(7):
        low = [min(freq_hz[(c, 0.2)], freq_hz[(c, 1.0)]) for c in (code, code + 1)]
        high = [max(freq_hz[(c, 0.2)], freq_hz[(c, 1.0)]) for c in (code, code + 1)]
        overlaps[code] = (min(high) - max(low)) / 1e6
    return min(overlaps.values()), overlaps


# ---- start-up

def startup_sec(net_conductance_siemens, capacitance_farad, start_v, settled_v, within_db=1.0,
                longest_sec=200e-9):
    """Time for the envelope dA/dt = -A G_net(A) / 2C to rise from start_v to within_db of settled_v."""
    target_v = settled_v * 10 ** (-within_db / 20)
    if start_v >= target_v:
        return 0.0

    def rate(_, amplitude):
        return [-amplitude[0] * net_conductance_siemens(amplitude[0]) / (2 * capacitance_farad)]

    def reached(_, amplitude):
        return amplitude[0] - target_v
    reached.terminal = True
    solution = solve_ivp(rate, (0.0, longest_sec), [start_v], events=reached, max_step=0.05e-9,
                         rtol=1e-6)
    if not solution.t_events[0].size:
        raise ModelError(f"the swing does not reach {target_v:.3f} V within {longest_sec * 1e9:.0f} ns")
    return float(solution.t_events[0][0])


def net_conductance(small_signal_siemens, amplitudes_v, large_signal_siemens, limit):
    """G_net(A): linear from the small-signal value at A = 0 through the driven points, then the limiting law."""
    points_v = np.concatenate(([0.0], amplitudes_v))
    points_siemens = np.concatenate(([small_signal_siemens], large_signal_siemens))

    def conductance(amplitude_v):
        if amplitude_v <= points_v[-1]:
            return float(np.interp(amplitude_v, points_v, points_siemens))
        return limit(amplitude_v)
    return conductance


# ---- phase noise

def noise_factor(active_a2_per_hz, loss_siemens, temp_kelvin):
    """F = 1 + S_active / (4 k T G_loss), both as differential current densities."""
    return 1.0 + active_a2_per_hz / (4 * BOLTZMANN_J_PER_K * temp_kelvin * loss_siemens)


def pair_differential_a2_per_hz(device_a2_per_hz):
    """The two pair devices of a core, each into one node: a current i into one
    node is i/2 across the pair of nodes, so the differential density is 2 S / 4."""
    return 2 * device_a2_per_hz / 4


def signal_power_w(amplitude_v, loss_siemens):
    return amplitude_v ** 2 * loss_siemens / 2


def loaded_q(coil, capacitance_farad, loss_siemens, freq_hz, step_hz=1e6):
    """Q_eff = (w/2) |d phase(Z_tank) / dw| where the tank runs. At its own
    resonance this is w C / G; driven off resonance by the coupling to a
    phase phi it is that times cos^2 phi."""
    def phase(f):
        y = loss_siemens + 1j * (coil.admittance_siemens(f).imag + 2 * math.pi * f * capacitance_farad)
        return np.angle(1.0 / y)
    slope = (phase(freq_hz + step_hz) - phase(freq_hz - step_hz)) / (2 * math.pi * 2 * step_hz)
    return math.pi * freq_hz * abs(slope)


def leeson_dbc_per_hz(offset_hz, freq_hz, q, factor, power_w, temp_kelvin):
    """One oscillator, 1/f^2 region: 10 log10[(2 F k T / P) (f0 / (2 Q df))^2]."""
    ratio = (2 * factor * BOLTZMANN_J_PER_K * temp_kelvin / power_w) * (freq_hz / (2 * q * offset_hz)) ** 2
    return 10 * math.log10(ratio)


def quadrature_pair_dbc_per_hz(core_dbc_per_hz, cores=2):
    """Cores locked to one another well inside their locking range share one
    phase, the mean of theirs; with equal, uncorrelated noise its spectrum is
    1/cores of one core's."""
    return core_dbc_per_hz - 10 * math.log10(cores)


def cycle_noise_weight(weighted_a2_per_hz, balanced_a2_per_hz):
    """The pair's noise over the cycle against the stationary figure.

    A charge q put into one tank node while the differential swing is
    A cos x moves the swing's phasor by q/C_d at right angles to the swing
    in proportion to sin x, and along it in proportion to cos x; the
    limiting pair takes the second out, so the phase moves by about
    (q / C_d A) sin x. A stationary white source of density S therefore
    moves the phase as S times the mean of sin^2 x, that is S/2, which is
    what the Leeson noise factor assumes. A source whose density follows the
    cycle, S(x), moves it as the mean of S(x) sin^2 x, so its weight against
    the stationary figure is 2 mean(S(x) sin^2 x) / S.
    """
    return 2 * weighted_a2_per_hz / balanced_a2_per_hz


def coupling_penalty_db(m):
    """Phase-noise penalty of running off the tank's resonance.

    The coupling's quadrature current m G must be met by the tank's own
    susceptance, so each core runs where its tank's phase is phi with
    tan phi = m. The phase slope of a parallel tank there is cos^2 phi of its
    peak, so Q_eff = Q / (1 + m^2), and the 1/f^2 noise, which goes as
    1/Q_eff^2, rises by (1 + m^2)^2. loaded_q already works at that point;
    this is the same penalty as a figure.
    """
    return 20 * math.log10(1 + m ** 2)


def pushing_hz_per_v(tune_slope, level_per_supply):
    """Frequency against supply through the tank's common level: the varactor
    sees the level against Vtune, so a level step acts as a Vtune step of the
    opposite sign."""
    return -tune_slope * level_per_supply


def level_phase_noise_dbc(offset_hz, level_v2_per_hz, level_slope_hz_per_v):
    """Phase noise that a noise of the tank's common level makes by moving the
    frequency: S_f = K^2 S_v, S_phi = S_f / f^2, L = S_phi / 2."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    return 10 * np.log10(level_slope_hz_per_v ** 2 * np.asarray(level_v2_per_hz) / (2 * offset_hz ** 2))


def flicker_corner_hz(offset_hz, level_v2_per_hz, level_slope_hz_per_v, white_dbc, white_offset_hz):
    """The 1/f^3 corner: where the phase noise of the level's flicker (its
    density less its white floor, the density at the highest offset)
    meets the 1/f^2 estimate, white_dbc at white_offset_hz. Returns None if
    the flicker stays below it over the whole sweep."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    density = np.asarray(level_v2_per_hz, dtype=float)
    flicker = np.clip(density - density[-1], 1e-60, None)
    excess = (level_phase_noise_dbc(offset_hz, flicker, level_slope_hz_per_v)
              - (white_dbc - 20 * np.log10(offset_hz / white_offset_hz)))
    if excess[0] < 0:
        return None
    below = np.nonzero(excess < 0)[0]
    if not below.size:
        raise ModelError("the level's flicker stays above the 1/f^2 estimate over the whole sweep")
    n = below[0]
    # log-linear between the two sweep points that bracket it
    x0, x1 = math.log10(offset_hz[n - 1]), math.log10(offset_hz[n])
    return 10 ** (x0 + (x1 - x0) * excess[n - 1] / (excess[n - 1] - excess[n]))


def kelvin(temp_celsius):
    return temp_celsius + CELSIUS_KELVIN
