"""Error-and-noise model of the receiver, with its parameters fitted from block simulations.

The demodulated output is the filter's DC gain times the mean of the mixer output, and the mixer
output is the core's output commutated by the reference:

    vout = F( U^-1( < U( s(theta) * v_tia(theta) ) > ) ) + DAC step
    v_tia(theta) = |Z_core(f)| * T( I sin(theta + phase Z_core(f)) )
    Z_core(f) = Rf(T) * (jf/f_hp) / (1 + jf/f_hp) / (1 + jf/f_p),  f_p = 1 / (2 pi Rf Cf)

s is +1 from the mixer's rising switch angle to its falling one and -1 elsewhere. U is the DC
transfer of the filter's input unit and T that of the TIA, each scaled to unit slope at zero, so
the input units turn the commutated waveform into the DC input that gives the same mean current.
F is the whole filter's DC transfer, whose slope at zero is A_f and whose value there is the
filter's offset. For a small tone this is the conversion gain A_f * Re{c Z_core(f)}, where
c = (exp(j theta_r) - exp(j theta_f)) / pi is 2/pi for ideal switching.
"""

import cmath
import math
from dataclasses import dataclass, field

import numpy as np


class ModelError(ValueError):
    """Parameters or sweeps that the model cannot use."""


# Core: TIA with its feedback network and the DC servo

@dataclass
class Core:
    rf_ohm: float          # mid-band differential transimpedance at temp_c
    pole_hz: float         # Rf Cf pole
    servo_hz: float        # high-pass corner that the servo loop sets
    temp_c: float
    tc1: float = 0.0       # Rf drift, 1/K and 1/K^2 about temp_c
    tc2: float = 0.0

    def __post_init__(self):
        for name in ("rf_ohm", "pole_hz", "servo_hz"):
            if not getattr(self, name) > 0:
                raise ModelError(f"core {name} = {getattr(self, name)} is not positive")

    @property
    def cf_farad(self):
        return 1.0 / (2 * math.pi * self.rf_ohm * self.pole_hz)

    def rf(self, temp_c=None):
        delta = 0.0 if temp_c is None else temp_c - self.temp_c
        return self.rf_ohm * (1 + self.tc1 * delta + self.tc2 * delta ** 2)

    def transimpedance(self, frequency_hz, temp_c=None):
        """Z_core(f) in ohms, complex."""
        s = 1j * frequency_hz
        high_pass = (s / self.servo_hz) / (1 + s / self.servo_hz)
        return self.rf(temp_c) * high_pass / (1 + s / self.pole_hz)


def fit_core(frequency_hz, z_complex, temp_c):
    """Rf, the feedback pole and the servo corner from an AC sweep of the core.

    Rf is the peak of |Z|, each corner the frequency where the response is 3 dB below it on its
    side; the single-pole shapes are then exact for a response that has them.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    magnitude = np.abs(np.asarray(z_complex))
    if frequency_hz.size < 8 or magnitude.size != frequency_hz.size:
        raise ModelError("core sweep too short or uneven")
    peak = int(np.argmax(magnitude))
    if peak in (0, magnitude.size - 1):
        raise ModelError("core sweep does not bracket the pass band")
    # Z at the peak is Rf times two single-pole factors; the corners lie far apart, so each one's
    # loss at the peak is the other's, and both are divided out below
    level = magnitude[peak] / math.sqrt(2)
    servo_hz = _crossing(frequency_hz[:peak + 1], magnitude[:peak + 1], level)
    pole_hz = _crossing(frequency_hz[peak:], magnitude[peak:], level)
    f_peak = frequency_hz[peak]
    rf = magnitude[peak] * math.sqrt(1 + (servo_hz / f_peak) ** 2) * math.sqrt(1 + (f_peak / pole_hz) ** 2)
    return Core(rf_ohm=rf, pole_hz=pole_hz, servo_hz=servo_hz, temp_c=temp_c)


def _crossing(x, y, level):
    """x where y crosses level, interpolated on log x."""
    above = y >= level
    for index in range(len(y) - 1):
        if above[index] != above[index + 1]:
            fraction = (level - y[index]) / (y[index + 1] - y[index])
            return float(np.exp(np.log(x[index]) + fraction * (np.log(x[index + 1]) - np.log(x[index]))))
    raise ModelError("response never crosses its -3 dB level")


def fit_drift(temps_c, rf_ohm, temp_c):
    """First and second-order Rf drift about temp_c from Rf at three or more temperatures."""
    temps_c = np.asarray(temps_c, dtype=float)
    rf_ohm = np.asarray(rf_ohm, dtype=float)
    if temps_c.size < 3:
        raise ModelError("drift needs three temperatures")
    coefficients = np.polyfit(temps_c - temp_c, rf_ohm, 2)
    reference = np.polyval(coefficients, 0.0)
    return coefficients[1] / reference, coefficients[0] / reference


# Mixer

@dataclass
class Mixer:
    rise_delay_s: float    # straight path on, after the reference's rising edge
    fall_delay_s: float    # crossed path on, after the falling edge
    on_resistance_ohm: float
    load_farad: float
    offset_v: float = 0.0  # mean differential output with no input

    def switch_angles(self, frequency_hz):
        period = 1.0 / frequency_hz
        return (2 * math.pi * self.rise_delay_s / period,
                math.pi + 2 * math.pi * self.fall_delay_s / period)

    def in_phase_factor(self, frequency_hz):
        """c, so that the mean of s(theta) Im{V exp(j theta)} is Re{c V}; 2/pi when ideal."""
        rise, fall = self.switch_angles(frequency_hz)
        return (cmath.exp(1j * rise) - cmath.exp(1j * fall)) / math.pi

    def dc_share(self, frequency_hz):
        """Mean of s(theta): how much of a DC input passes, 2 D - 1."""
        rise, fall = self.switch_angles(frequency_hz)
        return (fall - rise) / math.pi - 1

    @property
    def time_constant_s(self):
        # The filter input draws no DC current, so this low-pass leaves the DC of the commutated
        # signal alone; it only rounds the edges that the filter's units see.
        return self.on_resistance_ohm * self.load_farad


def fit_mixer(time_s, ref_v, out_v, input_v, vdd, frequency_hz):
    """Switching delays from a mixer transient with a DC differential input.

    out_v is the differential output, input_v the DC input, ref_v the reference at the pin.
    Each delay runs from the reference crossing vdd/2 to the output crossing zero.
    """
    time_s, ref_v, out_v = (np.asarray(a, dtype=float) for a in (time_s, ref_v, out_v))
    if input_v == 0:
        raise ModelError("mixer fit needs a non-zero input")
    out = out_v / input_v
    rises = _edges(time_s, ref_v - vdd / 2, +1)
    falls = _edges(time_s, ref_v - vdd / 2, -1)
    out_rises = _edges(time_s, out, +1)
    out_falls = _edges(time_s, out, -1)
    period = 1.0 / frequency_hz
    rise = _delay(rises, out_rises, period)
    fall = _delay(falls, out_falls, period)
    return rise, fall


def _edges(time_s, signal, direction):
    found = []
    for index in range(len(signal) - 1):
        a, b = signal[index], signal[index + 1]
        if (direction > 0 and a < 0 <= b) or (direction < 0 and a > 0 >= b):
            found.append(time_s[index] + (time_s[index + 1] - time_s[index]) * a / (a - b))
    return found


def _delay(edges, responses, period):
    delays = []
    for edge in edges:
        later = [t - edge for t in responses if 0 <= t - edge < period / 4]
        if later:
            delays.append(min(later))
    if not delays:
        raise ModelError("no switching edge followed a reference edge")
    return float(np.median(delays))


# Filter and the units' DC transfers

@dataclass
class Transfer:
    """A DC transfer y(x), scaled to unit slope at zero: shape(x) = (y(x) - y(0)) / y'(0)."""

    x: np.ndarray
    y: np.ndarray
    slope: float = field(init=False)
    zero: float = field(init=False)

    def __post_init__(self):
        self.x = np.asarray(self.x, dtype=float)
        self.y = np.asarray(self.y, dtype=float)
        if self.x.size < 5 or self.x.size != self.y.size or np.any(np.diff(self.x) <= 0):
            raise ModelError("transfer sweep too short, uneven or not rising")
        if not (self.x[0] < 0 < self.x[-1]):
            raise ModelError("transfer sweep does not span zero")
        self.zero = float(np.interp(0.0, self.x, self.y))
        # slope from a cubic over the central fifth, which takes the curvature out of it
        span = (self.x[-1] - self.x[0]) / 10
        near = np.abs(self.x) <= span
        if np.count_nonzero(near) < 5:
            raise ModelError("transfer sweep too coarse near zero")
        self.slope = float(np.polyfit(self.x[near], self.y[near], 3)[2])
        shape = (self.y - self.zero) / self.slope
        if np.any(np.diff(shape) <= 0):
            raise ModelError("transfer is not monotonic")

    def shape(self, x):
        x = np.asarray(x, dtype=float)
        if np.any(x < self.x[0]) or np.any(x > self.x[-1]):
            raise ModelError(f"transfer used outside its sweep ({self.x[0]:g} to {self.x[-1]:g})")
        return (np.interp(x, self.x, self.y) - self.zero) / self.slope

    def inverse(self, value):
        shape = (self.y - self.zero) / self.slope
        if value < shape[0] or value > shape[-1]:
            raise ModelError("transfer inverted outside its sweep")
        return float(np.interp(value, shape, self.x))


def linear_transfer(limit):
    """An ideal transfer of unit slope from -limit to +limit."""
    x = np.linspace(-limit, limit, 41)
    return Transfer(x, x)


@dataclass
class Filter:
    transfer: Transfer     # differential DC input to output at the centre code
    f0_hz: float
    q: float
    dac_step_v: float      # output step of one DAC code
    input_unit: Transfer

    @property
    def dc_gain(self):
        return self.transfer.slope

    @property
    def offset_v(self):
        return self.transfer.zero

    def output(self, input_v):
        return self.transfer.zero + self.transfer.slope * float(self.transfer.shape(input_v))

    def response(self, frequency_hz):
        s = 1j * frequency_hz / self.f0_hz
        return self.dc_gain / (1 + s / self.q + s * s)


def fit_biquad(frequency_hz, response_complex):
    """DC gain, f0 and Q of a low-pass biquad from an AC sweep.

    f0 is where the phase reaches -90 degrees, and Q = |H(f0)| / H(0).
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response_complex)
    phase = np.unwrap(np.angle(response))
    dc_gain = abs(response[0])
    f0 = _crossing(frequency_hz, -phase, math.pi / 2)
    magnitude_f0 = float(np.exp(np.interp(np.log(f0), np.log(frequency_hz), np.log(np.abs(response)))))
    return dc_gain, f0, magnitude_f0 / dc_gain


# The receiver

@dataclass
class Receiver:
    core: Core
    tia: Transfer           # differential input current to output voltage
    mixer: Mixer
    filter: Filter
    tia_dc_v: float = 0.0   # DC left at the TIA output by the servo

    def gain(self, frequency_hz, temp_c=None):
        """Small-tone conversion gain in ohms, reference in phase with the tone."""
        z = self.core.transimpedance(frequency_hz, temp_c)
        return self.filter.dc_gain * (self.mixer.in_phase_factor(frequency_hz) * z).real

    def offset(self, frequency_hz, code=16):
        """Output offset: mixer and TIA residual through the filter, the filter's own, the DAC."""
        through_mixer = self.mixer.offset_v + self.mixer.dc_share(frequency_hz) * self.tia_dc_v
        return (self.filter.dc_gain * through_mixer + self.filter.offset_v
                + (code - 16) * self.filter.dac_step_v)

    def output(self, tone_a, frequency_hz, temp_c=None, code=16, points=720):
        """Demodulated output in volts for a tone of peak tone_a, with the units' nonlinearity."""
        z = self.core.transimpedance(frequency_hz, temp_c)
        rise, fall = self.mixer.switch_angles(frequency_hz)
        theta = (np.arange(points) + 0.5) * 2 * math.pi / points
        sign = np.where((theta >= rise) & (theta < fall), 1.0, -1.0)
        current = tone_a * np.sin(theta + cmath.phase(z))
        # T keeps the current's scale, so |Z| turns it into volts
        v_tia = abs(z) * self.tia.shape(current) + self.tia_dc_v
        v_mix = sign * v_tia + self.mixer.offset_v
        # the DC input that draws the same mean current from the input units
        equivalent = self.filter.input_unit.inverse(float(np.mean(self.filter.input_unit.shape(v_mix))))
        return self.filter.output(equivalent) + (code - 16) * self.filter.dac_step_v

    def linearity_pct(self, tones_a, frequency_hz):
        """Largest departure of output over tone from the small-tone gain, in percent."""
        small = self.gain(frequency_hz)
        zero = self.output(0.0, frequency_hz)
        errors = [((self.output(tone, frequency_hz) - zero) / tone / small - 1) * 100 for tone in tones_a]
        return errors, max(abs(error) for error in errors)


def root_sum(contributions):
    """Root sum of squares of the contributors' densities."""
    if not contributions:
        raise ModelError("no noise contributors")
    return math.sqrt(sum(value ** 2 for value in contributions.values()))


# The model's noise is the root sum of block runs made apart from the whole-core run it is checked
# against. With every part the model bench read at most 0.9% (ff_hot, where the parts' schematics and
# the extracted core differ most), and leaving out the TIA there gives 4.0%, the least of any part
# that matters. The signoff row model_noise_agreement holds the same limit.
NOISE_TOLERANCE_PCT = 2.0


def noise_error_pct(parts, total):
    """Absolute difference of the parts' root sum from the whole run's total, in percent."""
    if not parts:
        raise ModelError("no noise parts")
    for name, value in {**parts, "total": total}.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ModelError(f"noise {name} = {value!r} is not a positive number")
    return abs(root_sum(parts) - total) / total * 100


def error_pct(model, transistor):
    if transistor == 0:
        raise ModelError("transistor figure is zero")
    return (model - transistor) / transistor * 100
