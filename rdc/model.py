"""Period of the rdc oscillator from block parameters.

Each half period runs from one q edge to the next. The falling half starts when q rises, after vout
has crossed the upper trip point; the excitation then drives the summing node with the high level.
The summing node sits at sum_hi in the falling half and at sum_lo in the rising one, and follows
vout by the op-amp's gain A0. With the drive amplitudes A1 = level_hi - sum_hi and
A2 = sum_lo - level_lo, the sensor currents I = A/R and the ramps s = I/(C*(1 + 1/A0)),

    t_fall = (trip_hi + s2*d_hi - jump_fall - trip_lo) / s1 + d_lo
    t_rise = (trip_hi - (trip_lo - s1*d_lo) - jump_rise) / s2 + d_hi
    jump = (Cp*(A1 + A2) + Rz*Ceff*(I1 + I2) - (I1 + I2)*tx - excursion/R) / C - (sum_hi - sum_lo)

where d is the comparator's delay at the ramp it sees, tx the charge-equivalent delay of the
excitation after q, and excursion the integral of the summing node's departure from its settled
level while the op-amp absorbs the Cp charge. The trip points and the jumps are those of vout's
settled ramp, not of vout itself, which the comparator's own decision kicks by a few hundred uV.
With every extra term at zero, trip points at vcm +- G*va and both drive amplitudes at va,
T = t_fall + t_rise = 4*R*(G*C - Cp).

The same halves give the period at the second threshold (gsel high, G2 = 0.75) with the taps, trip
points and comparator delays at the G2 levels; every other term is the loop's own and is shared. In
the two-threshold reading T(G2) - T(G1) = 4*R*C*(G2 - G1), and after a trim at 1 MOhm that gives
K = C*(G2 - G1), the shunt is read as Cp = G1/(G2 - G1)*K - T(G1)/(4*R).

The noise terms are estimates: ngspice's .noise gives the spectrum S(f) between vout and the
threshold vth with the loop held at its operating point, and the comparator's own input-referred
spectrum. The integrator keeps each crossing's error, so a crossing inside a gate moves both halves
around it the same way. A gate of N periods collects

    sigma^2 = integral of S(f) * |sum over k of c_k * exp(-j*pi*f*k*T)|^2 df / s^2

with c = -1, 2, -2, ..., 2, -1 at its 2N + 1 crossings, up to the comparator's bandwidth, taken as
1/(2*pi) over its longest delay. Noise current into the summing node takes the same weight through
its spectrum at vout. No periodic noise analysis stands behind these figures.
"""

import argparse
import cmath
import csv
import dataclasses
import json
import math
import sys
from pathlib import Path

CLOCK = 32e6
FULL_SCALE = 2**24 - 1
GATES = {0: 1, 1: 4, 2: 16, 3: 64}
DESIGN_RATIO = 0.5
SECOND_RATIO = 0.75
TRIM = 1e6
SWEEP_DECADES = (1e4, 1e9)
SWEEP_POINTS_PER_DECADE = 4


class ModelError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


@dataclasses.dataclass(frozen=True)
class Table:
    """A figure tabulated against a positive abscissa and held at the ends. Between points it is
    interpolated in the logarithm of the abscissa, or in its inverse where the figure follows the
    sensor current."""

    at: tuple
    values: tuple
    inverse: bool = False

    def __call__(self, x):
        if x <= self.at[0]:
            return self.values[0]
        if x >= self.at[-1]:
            return self.values[-1]
        scale = (lambda v: 1 / v) if self.inverse else math.log
        for index in range(1, len(self.at)):
            if x <= self.at[index]:
                low, high = scale(self.at[index - 1]), scale(self.at[index])
                share = (scale(x) - low) / (high - low)
                return self.values[index - 1] + share * (self.values[index] - self.values[index - 1])
        raise AssertionError("unreachable")


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    capacitance: float          # integrating capacitor with its parallel wiring, F
    shunt: float                # sensor shunt Cp, F
    ref_cm: float               # references at the switch pins, V
    ref_hi: float
    ref_lo: float
    tap_hi: float               # divider taps, V
    tap_lo: float
    trip_hi: float              # comparator static trip points at the taps, V
    trip_lo: float
    opamp_gain: float           # summing node's move against vout's
    leakage: float              # current into the summing node, A; the simulator's floor in the kit's models
    rz: float                   # series resistor, ohm
    sum_hi: Table               # summing node while the excitation is high, against sensor resistance, V
    sum_lo: Table               # and while it is low
    level_hi: Table             # buffer output against sensor resistance, V
    level_lo: Table
    buffer_delay_rise: Table    # charge-equivalent excitation delay after q, s
    buffer_delay_fall: Table
    ceff: Table                 # capacitance that Rz's lead acts on, F
    excursion_rise: Table       # summing-node excursion after a rising excitation step, V*s
    excursion_fall: Table
    delay_rise: Table           # comparator delay against ramp slope in V/s, s
    delay_fall: Table
    noise: dict = dataclasses.field(default_factory=dict)   # resistance -> (frequency, total, without sensor)
    comparator_noise: tuple = ()                            # (frequency, input-referred density)
    divider_ratios: tuple = ()                              # (G_hi, G_lo) of each mismatch sample
    divider_ratios_g2: tuple = ()                           # and at the second threshold
    tap_hi2: float = None       # divider taps at the second threshold, V
    tap_lo2: float = None
    trip_hi2: float = None      # comparator static trip points there, V
    trip_lo2: float = None
    delay_rise2: Table = None   # comparator delay against ramp slope there, s
    delay_fall2: Table = None


SCALARS = ("capacitance", "shunt", "ref_cm", "ref_hi", "ref_lo", "tap_hi", "tap_lo", "trip_hi", "trip_lo",
           "opamp_gain", "leakage", "rz")
BY_RESISTANCE = ("sum_hi", "sum_lo", "level_hi", "level_lo", "buffer_delay_rise", "buffer_delay_fall", "ceff", "excursion_rise",
                 "excursion_fall")
BY_SLOPE = ("delay_rise", "delay_fall")
SECOND = ("tap_hi2", "tap_lo2", "trip_hi2", "trip_lo2", "delay_rise2", "delay_fall2")


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name}: {value!r} is not a finite number")
    return float(value)


def _table(entry, name, inverse=False):
    if not isinstance(entry, dict) or set(entry) != {"at", "values"}:
        raise ModelError(f"{name}: expected a table with 'at' and 'values'")
    at = [_number(x, f"{name}.at") for x in entry["at"]]
    values = [_number(x, f"{name}.values") for x in entry["values"]]
    if not at or len(at) != len(values):
        raise ModelError(f"{name}: 'at' and 'values' must be equal, non-empty lists")
    if any(x <= 0 for x in at) or any(b <= a for a, b in zip(at, at[1:])):
        raise ModelError(f"{name}: 'at' must be positive and rising")
    return Table(tuple(at), tuple(values), inverse)


def _spectrum(values, name):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
        raise TypeError(name)
    return tuple(_number(x, name) for x in values)


def from_dict(data):
    if not isinstance(data, dict):
        raise ModelError("the parameter file must hold one object")
    missing = [name for name in ("corner",) + SCALARS + BY_RESISTANCE + BY_SLOPE if name not in data]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    fields = {"corner": str(data["corner"])}
    for name in SCALARS:
        fields[name] = _number(data[name], name)
    for name in BY_RESISTANCE:
        fields[name] = _table(data[name], name, inverse=True)
    for name in BY_SLOPE:
        fields[name] = _table(data[name], name)
    for name in ("capacitance", "rz", "opamp_gain"):
        if fields[name] <= 0:
            raise ModelError(f"{name} must be positive")

    # the second threshold's parameters come as a set or not at all
    given = [name for name in SECOND if name in data]
    if given and len(given) < len(SECOND):
        raise ModelError(f"missing G2 parameters: {', '.join(name for name in SECOND if name not in data)}")
    for name in given:
        fields[name] = _table(data[name], name) if name.startswith("delay") else _number(data[name], name)
    noise = {}
    for key, spectrum in data.get("noise", {}).items():
        try:
            frequency, total, quiet = (_spectrum(spectrum[part], "noise")
                                       for part in ("frequency", "total", "without_sensor"))
        except (KeyError, TypeError):
            raise ModelError(f"noise at {key}: expected frequency, total and without_sensor") from None
        if not len(frequency) == len(total) == len(quiet) or len(frequency) < 2:
            raise ModelError(f"noise at {key}: unequal or short spectra")
        noise[_number(float(key), "noise resistance")] = (frequency, total, quiet)
    fields["noise"] = noise
    if "comparator_noise" in data:
        entry = data["comparator_noise"]
        try:
            frequency, density = (_spectrum(entry[part], "comparator_noise") for part in ("frequency", "density"))
        except (KeyError, TypeError):
            raise ModelError("comparator_noise: expected frequency and density") from None
        if len(frequency) != len(density) or len(frequency) < 2:
            raise ModelError("comparator_noise: unequal or short spectrum")
        fields["comparator_noise"] = (frequency, density)
    if "divider_ratios" in data:
        entry = data["divider_ratios"]
        try:
            high, low = (_spectrum(entry[part], "divider_ratios") for part in ("hi", "lo"))
        except (KeyError, TypeError):
            raise ModelError("divider_ratios: expected hi and lo") from None
        if len(high) != len(low) or len(high) < 2 or not all(0 < g < 1 for g in high + low):
            raise ModelError("divider_ratios: expected two equal lists of at least two ratios between 0 and 1")
        fields["divider_ratios"] = tuple(zip(high, low))
        if "hi2" in entry or "lo2" in entry:
            try:
                high2, low2 = (_spectrum(entry[part], "divider_ratios") for part in ("hi2", "lo2"))
            except (KeyError, TypeError):
                raise ModelError("divider_ratios: expected hi2 and lo2 together") from None
            if not len(high2) == len(low2) == len(high) or not all(0 < g < 1 for g in high2 + low2):
                raise ModelError("divider_ratios: expected hi2 and lo2 of the same samples, between 0 and 1")
            fields["divider_ratios_g2"] = tuple(zip(high2, low2))
    return Parameters(**fields)


def to_dict(params):
    data = {"corner": params.corner}
    for name in SCALARS:
        data[name] = getattr(params, name)
    for name in BY_RESISTANCE + BY_SLOPE:
        table = getattr(params, name)
        data[name] = {"at": list(table.at), "values": list(table.values)}
    data["noise"] = {f"{r:.6g}": {"frequency": list(f), "total": list(t), "without_sensor": list(q)}
                     for r, (f, t, q) in params.noise.items()}
    if params.comparator_noise:
        data["comparator_noise"] = {"frequency": list(params.comparator_noise[0]),
                                    "density": list(params.comparator_noise[1])}
    if params.divider_ratios:
        data["divider_ratios"] = {"hi": [g for g, _ in params.divider_ratios],
                                  "lo": [g for _, g in params.divider_ratios]}
    if params.divider_ratios_g2:
        data["divider_ratios"].update(hi2=[g for g, _ in params.divider_ratios_g2],
                                      lo2=[g for _, g in params.divider_ratios_g2])
    for name in SECOND:
        value = getattr(params, name)
        if isinstance(value, Table):
            data[name] = {"at": list(value.at), "values": list(value.values)}
        elif value is not None:
            data[name] = value
    return data


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    return from_dict(data)


def at_threshold(params, threshold):
    """The parameters with the taps, trip points and comparator delays of threshold 1 (gsel low, G1) or
    2 (gsel high, G2) in the places that the period reads."""
    if threshold == 1:
        return params
    if threshold != 2:
        raise ValueError(f"threshold is 1 or 2, not {threshold!r}")
    missing = [name for name in SECOND if getattr(params, name) is None]
    if missing:
        raise ModelError(f"the parameter file holds no G2 parameters ({', '.join(missing)})")
    return dataclasses.replace(params, tap_hi=params.tap_hi2, tap_lo=params.tap_lo2, trip_hi=params.trip_hi2,
                               trip_lo=params.trip_lo2, delay_rise=params.delay_rise2,
                               delay_fall=params.delay_fall2)


def ramps(params, resistance):
    """Drive amplitudes, sensor currents and vout's ramps in the falling and the rising half.

    vout ramps a little slower than vsum - vout, since the summing node follows it by the op-amp's gain.
    """
    p = params
    a1 = p.level_hi(resistance) - p.sum_hi(resistance)
    a2 = p.sum_lo(resistance) - p.level_lo(resistance)
    i1 = a1 / resistance + p.leakage
    i2 = a2 / resistance - p.leakage
    if a1 <= 0 or a2 <= 0 or i1 <= 0 or i2 <= 0:
        raise ModelError(f"no ramp at {resistance:.4g} ohm: the drive or the leakage is out of range")
    seen = p.capacitance * (1 + 1 / p.opamp_gain)
    return (a1, a2), (i1, i2), (i1 / seen, i2 / seen)


def halves(params, resistance, threshold=1):
    """Falling and rising half periods, s, from one q edge to the next."""
    p = at_threshold(params, threshold)
    sum_hi, sum_lo = p.sum_hi(resistance), p.sum_lo(resistance)
    (a1, a2), (i1, i2), (s1, s2) = ramps(p, resistance)

    # comparator delay at the ramp it sees
    d_hi = p.delay_rise(s2)
    d_lo = p.delay_fall(s1)

    # charge steps at each reversal
    lead = p.rz * p.ceff(resistance) * (i1 + i2)
    step = p.shunt * (a1 + a2)
    jump_fall = (step + lead - (i1 + i2) * p.buffer_delay_rise(resistance)
                 - p.excursion_rise(resistance) / resistance) / p.capacitance - (sum_hi - sum_lo)
    jump_rise = (step + lead - (i1 + i2) * p.buffer_delay_fall(resistance)
                 - p.excursion_fall(resistance) / resistance) / p.capacitance - (sum_hi - sum_lo)

    t_fall = (p.trip_hi + s2 * d_hi - jump_fall - p.trip_lo) / s1 + d_lo
    t_rise = (p.trip_hi - (p.trip_lo - s1 * d_lo) - jump_rise) / s2 + d_hi
    if t_fall <= 0 or t_rise <= 0:
        raise ModelError(f"no oscillation at {resistance:.4g} ohm: a half period is not positive")
    return t_fall, t_rise


def period(params, resistance, threshold=1):
    return sum(halves(params, resistance, threshold))


def rf(params, resistance, threshold=1):
    """R*f, ohm*Hz."""
    return resistance / period(params, resistance, threshold)


# two-threshold mode

def rf_dual(params, resistance):
    """R/(T(G2) - T(G1)), ohm*Hz."""
    return resistance / (period(params, resistance, 2) - period(params, resistance, 1))


def rf_dual_deviation(params, resistance, trim=TRIM):
    """The two-threshold reading against its value at the trim, %."""
    return 100 * (rf_dual(params, resistance) / rf_dual(params, trim) - 1)


def read_shunt(trim_first, trim_second, first, resistance, trim=TRIM):
    """Cp read from T(G1) at a resistance, after a trim that gives K = C*(G2 - G1) from both periods at
    the trim resistance, F."""
    scale = (trim_second - trim_first) / (4 * trim)
    return DESIGN_RATIO / (SECOND_RATIO - DESIGN_RATIO) * scale - first / (4 * resistance)


def cp_read(params, resistance, trim=TRIM):
    """Cp as the model's periods read it after the trim, F."""
    return read_shunt(period(params, trim, 1), period(params, trim, 2), period(params, resistance, 1),
                      resistance, trim)


# each extra term and the parameters with it at its ideal value

def _constant(value):
    return Table((1.0,), (value,))


def _ideal_drive(p):
    va = (p.ref_hi - p.ref_lo) / 2
    return dataclasses.replace(p, level_hi=Table(p.sum_hi.at, tuple(v + va for v in p.sum_hi.values), True),
                               level_lo=Table(p.sum_lo.at, tuple(v - va for v in p.sum_lo.values), True))


def _ideal_opamp(p):
    """Summing node at vcm in both halves and infinite gain, with the drive amplitudes kept."""
    hi = tuple(level - node + p.ref_cm for level, node in zip(_on(p.level_hi, p.sum_hi.at), p.sum_hi.values))
    lo = tuple(level - node + p.ref_cm for level, node in zip(_on(p.level_lo, p.sum_lo.at), p.sum_lo.values))
    return dataclasses.replace(p, opamp_gain=math.inf, sum_hi=_constant(p.ref_cm), sum_lo=_constant(p.ref_cm),
                               level_hi=Table(p.sum_hi.at, hi, True), level_lo=Table(p.sum_lo.at, lo, True))


def _on(table, at):
    return tuple(table(x) for x in at)


def _has_second(p):
    return all(getattr(p, name) is not None for name in SECOND)


def _ideal_trip(p):
    p = dataclasses.replace(p, trip_hi=p.tap_hi, trip_lo=p.tap_lo)
    if _has_second(p):
        p = dataclasses.replace(p, trip_hi2=p.tap_hi2, trip_lo2=p.tap_lo2)
    return p


def _ideal_divider(p):
    tap_hi = p.ref_cm + DESIGN_RATIO * (p.ref_hi - p.ref_cm)
    tap_lo = p.ref_cm - DESIGN_RATIO * (p.ref_cm - p.ref_lo)
    p = dataclasses.replace(p, tap_hi=tap_hi, tap_lo=tap_lo,
                            trip_hi=p.trip_hi + tap_hi - p.tap_hi, trip_lo=p.trip_lo + tap_lo - p.tap_lo)
    if _has_second(p):
        tap_hi = p.ref_cm + SECOND_RATIO * (p.ref_hi - p.ref_cm)
        tap_lo = p.ref_cm - SECOND_RATIO * (p.ref_cm - p.ref_lo)
        p = dataclasses.replace(p, tap_hi2=tap_hi, tap_lo2=tap_lo, trip_hi2=p.trip_hi2 + tap_hi - p.tap_hi2,
                                trip_lo2=p.trip_lo2 + tap_lo - p.tap_lo2)
    return p


def _no_comparator_delay(p):
    p = dataclasses.replace(p, delay_rise=_constant(0.0), delay_fall=_constant(0.0))
    if _has_second(p):
        p = dataclasses.replace(p, delay_rise2=_constant(0.0), delay_fall2=_constant(0.0))
    return p


TERMS = {
    "drive": _ideal_drive,
    "opamp": _ideal_opamp,
    "trip": _ideal_trip,
    "divider": _ideal_divider,
    "comparator_delay": _no_comparator_delay,
    "buffer_delay": lambda p: dataclasses.replace(p, buffer_delay_rise=_constant(0.0),
                                                  buffer_delay_fall=_constant(0.0)),
    "excursion": lambda p: dataclasses.replace(p, excursion_rise=_constant(0.0), excursion_fall=_constant(0.0)),
    "rz": lambda p: dataclasses.replace(p, ceff=_constant(0.0)),
    "leakage": lambda p: dataclasses.replace(p, leakage=0.0),
    "cp_step": lambda p: dataclasses.replace(p, shunt=0.0),
}


def ideal(params):
    """The parameters with every extra term at its ideal value."""
    for make in TERMS.values():
        if make is not TERMS["cp_step"]:
            params = make(params)
    return params


def shares(params, resistance, threshold=1):
    """Each term's share of the period, %: the change of T when that term alone goes to its ideal value."""
    whole = period(params, resistance, threshold)
    return {name: 100 * (whole - period(make(params), resistance, threshold)) / whole
            for name, make in TERMS.items()}


def shunt_sensitivity(params, resistance, change=0.1e-12):
    """Change of R*f for 1 pF more sensor shunt capacitance, %."""
    moved = dataclasses.replace(params, shunt=params.shunt + change)
    return 100 * (rf(moved, resistance) / rf(params, resistance) - 1) * 1e-12 / change


# divider mismatch

def divider_spread(params, resistance):
    """Spread, 1 sigma in %, of the divider ratio G = (G_hi + G_lo)/2 over the mismatch samples, and of
    R*f at this resistance before the trim. The nominal taps still set the period; each sample moves
    both taps and the trip points with them."""
    if len(params.divider_ratios) < 2:
        raise ModelError("the parameter file holds no divider mismatch samples")
    p = params
    ratios, values = [], []
    for high, low in p.divider_ratios:
        tap_hi = p.ref_cm + high * (p.ref_hi - p.ref_cm)
        tap_lo = p.ref_cm - low * (p.ref_cm - p.ref_lo)
        moved = dataclasses.replace(p, tap_hi=tap_hi, tap_lo=tap_lo, trip_hi=p.trip_hi + tap_hi - p.tap_hi,
                                    trip_lo=p.trip_lo + tap_lo - p.tap_lo)
        ratios.append((high + low) / 2)
        values.append(rf(moved, resistance))
    return 100 * _deviation(ratios) / _mean(ratios), 100 * _deviation(values) / _mean(values)


def readout_spread(params):
    """Spread, 1 sigma in %, of the read-out ratio r = G1/(G2 - G1) over the mismatch samples: on the high
    side, on the low side, and of the ratio of both sides' mean taps, which the period follows."""
    if len(params.divider_ratios_g2) < 2:
        raise ModelError("the parameter file holds no divider mismatch samples at the second threshold")
    high, low, both = [], [], []
    for (first_hi, first_lo), (second_hi, second_lo) in zip(params.divider_ratios, params.divider_ratios_g2):
        if second_hi <= first_hi or second_lo <= first_lo:
            raise ModelError("a divider sample has its second tap inside its first")
        high.append(first_hi / (second_hi - first_hi))
        low.append(first_lo / (second_lo - first_lo))
        both.append((first_hi + first_lo) / (second_hi + second_lo - first_hi - first_lo))
    return tuple(100 * _deviation(values) / _mean(values) for values in (high, low, both))


def _mean(values):
    return sum(values) / len(values)


def _deviation(values):
    middle = _mean(values)
    return math.sqrt(sum((v - middle) ** 2 for v in values) / (len(values) - 1))


# period jitter from .noise, estimates

def crossing_weight(frequency, length, periods=1):
    """Weight of a noise spectrum at the comparator input in the variance of a gate of the given number of
    periods, each of the given length. Every crossing inside the gate counts twice, because the ramp after
    it starts from where the comparator fired; above one cycle per period the weight's mean serves."""
    if frequency * length >= 1:
        return 8 * periods - 2
    count = 2 * periods
    total = 0j
    for index in range(count + 1):
        factor = -1 if index in (0, count) else (2 if index % 2 else -2)
        total += factor * cmath.exp(-1j * math.pi * frequency * index * length)
    return abs(total) ** 2


def noise_band(params):
    """Noise bandwidth of the comparator's decision, Hz: 1/(2*pi) over its longest delay."""
    return 1 / (2 * math.pi * max(params.delay_rise.values + params.delay_fall.values + (1e-9,)))


def _variance(frequency, density, length, periods, bandwidth):
    total, previous = 0.0, None
    for f, s in zip(frequency, density):
        if f > bandwidth:
            break
        value = s * s * crossing_weight(f, length, periods)
        if previous is not None:
            total += 0.5 * (value + previous[1]) * (f - previous[0])
        previous = (f, value)
    return total


def jitter(params, resistance, periods=1):
    """Estimated rms jitter of a gate of the given number of periods, s: from the sensor, from the core
    between vout and vth (op-amp, divider tap, Rz and switches) and from the comparator's input, and
    their total."""
    found = [r for r in params.noise if abs(r / resistance - 1) < 1e-6]
    if not found:
        raise ModelError(f"the parameter file holds no noise spectrum at {resistance:.6g} ohm")
    if not params.comparator_noise:
        raise ModelError("the parameter file holds no comparator noise spectrum")
    frequency, total, quiet = params.noise[found[0]]
    length = period(params, resistance)
    slope = sum(ramps(params, resistance)[2]) / 2
    bandwidth = noise_band(params)
    sensor = [math.sqrt(max(t * t - q * q, 0.0)) for t, q in zip(total, quiet)]
    parts = {"sensor": _variance(frequency, sensor, length, periods, bandwidth),
             "core": _variance(frequency, quiet, length, periods, bandwidth),
             "comparator": _variance(*params.comparator_noise, length, periods, bandwidth)}
    parts["total"] = sum(parts.values())
    return {name: math.sqrt(value) / slope for name, value in parts.items()}


# sweep for the datasheet

def sweep_resistances():
    low, high = SWEEP_DECADES
    count = round(math.log10(high / low) * SWEEP_POINTS_PER_DECADE)
    return [low * 10 ** (index / SWEEP_POINTS_PER_DECADE) for index in range(count + 1)]


def code(params, resistance, nsel, threshold=1):
    counts = GATES[nsel] * period(params, resistance, threshold) * CLOCK
    return min(counts, FULL_SCALE), counts >= FULL_SCALE


def full_scale(params, nsel, threshold=1, low=1e4, high=1e11):
    """Largest resistance whose gate stays below 2^24 - 1 counts."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if code(params, middle, nsel, threshold)[1]:
            high = middle
        else:
            low = middle
    return low


def sweep_rows(params):
    trim = rf(params, TRIM)
    rows = []
    for resistance in sweep_resistances():
        t_fall, t_rise = halves(params, resistance)
        second_fall, second_rise = halves(params, resistance, 2)
        if params.noise:
            noise = jitter(params, resistance)
        else:
            noise = dict.fromkeys(("sensor", "core", "comparator", "total"), math.nan)
        rows.append({
            "corner": params.corner,
            "resistance_ohm": f"{resistance:.6g}",
            "period_ns": f"{(t_fall + t_rise) * 1e9:.6f}",
            "high_ns": f"{t_fall * 1e9:.6f}",
            "rf_ohm_hz": f"{resistance / (t_fall + t_rise):.6e}",
            "rf_dev_pct": f"{100 * (rf(params, resistance) / trim - 1):.4f}",
            "jitter_sensor_ns_est": f"{noise['sensor'] * 1e9:.4g}",
            "jitter_core_ns_est": f"{noise['core'] * 1e9:.4g}",
            "jitter_comparator_ns_est": f"{noise['comparator'] * 1e9:.4g}",
            "jitter_total_ns_est": f"{noise['total'] * 1e9:.4g}",
            "code_nsel0": f"{code(params, resistance, 0)[0]:.1f}",
            "code_nsel2": f"{code(params, resistance, 2)[0]:.1f}",
            "overflow_nsel2": int(code(params, resistance, 2)[1]),
            "period_g2_ns": f"{(second_fall + second_rise) * 1e9:.6f}",
            "high_g2_ns": f"{second_fall * 1e9:.6f}",
            "rf_dual_dev_pct": f"{rf_dual_deviation(params, resistance):.4f}",
            "cp_read_pf": f"{cp_read(params, resistance) * 1e12:.5f}",
            "code_nsel3": f"{code(params, resistance, 3)[0]:.1f}",
        })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Period of the rdc oscillator from block parameters.")
    commands = parser.add_subparsers(dest="command", required=True)
    point = commands.add_parser("period", help="period and term shares at one resistance")
    point.add_argument("params", type=Path)
    point.add_argument("--resistance", type=float, default=1e6)
    point.add_argument("--threshold", type=int, choices=(1, 2), default=1, help="1 for G1 (gsel low), 2 for G2")
    table = commands.add_parser("sweep", help="10 kOhm to 1 GOhm for each parameter file, as CSV")
    table.add_argument("params", type=Path, nargs="+")
    table.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "period":
            params = load(args.params)
            print(f"period_s = {period(params, args.resistance, args.threshold):.9e}")
            print(f"rf_ohm_hz = {rf(params, args.resistance, args.threshold):.9e}")
            for name, value in shares(params, args.resistance, args.threshold).items():
                print(f"share_{name}_pct = {value:.5f}")
            return 0

        rows, scales = [], []
        for path in args.params:
            params = load(path)
            rows += sweep_rows(params)
            limits = {threshold: [full_scale(params, nsel, threshold) for nsel in sorted(GATES)]
                      for threshold in (1, 2)}
            scales.append((params.corner, limits, noise_band(params)))
        args.out.parent.mkdir(parents=True, exist_ok=True)
        with args.out.open("w", newline="") as handle:
            handle.write("# generated by rdc/model.py sweep (make model-sweep) from the model bench's parameter files\n")
            for corner, limits, band in scales:
                for threshold, gain in ((1, DESIGN_RATIO), (2, SECOND_RATIO)):
                    text = ", ".join(f"nsel {n}: {r:.4g} ohm" for n, r in zip(sorted(GATES), limits[threshold]))
                    handle.write(f"# full scale at {corner}, G{threshold} = {gain}: {text}\n")
                handle.write(f"# jitter estimates at {corner}: one period at G1, noise band {band:.4g} Hz\n")
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        return 0
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
