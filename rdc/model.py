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
level while the op-amp absorbs the Cp charge. With every extra term at zero, trip points at
vcm +- G*va and both drive amplitudes at va, T = t_fall + t_rise = 4*R*(G*C - Cp).

The noise terms are estimates: ngspice's .noise gives the integrator output's spectrum S(f) with the
loop held at its operating point, and a period of length T collects

    sigma_T^2 = integral of S(f) * w(f) df / s^2

up to the comparator's bandwidth, taken as 1/(2*pi) over its longest delay. For noise current into
the summing node w = 16*sin(pi*f*T/2)^4, because the excitation reverses each half period; for noise
at vout itself, sampled at the two crossings that bound a period, w averages 2. No periodic noise
analysis stands behind them.
"""

import argparse
import csv
import dataclasses
import json
import math
import sys
from pathlib import Path

CLOCK = 32e6
FULL_SCALE = 2**24 - 1
GATES = {0: 1, 1: 4, 2: 16}
DESIGN_RATIO = 0.5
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
    leakage: float              # current into the summing node, A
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


SCALARS = ("capacitance", "shunt", "ref_cm", "ref_hi", "ref_lo", "tap_hi", "tap_lo", "trip_hi", "trip_lo",
           "opamp_gain", "leakage", "rz")
BY_RESISTANCE = ("sum_hi", "sum_lo", "level_hi", "level_lo", "buffer_delay_rise", "buffer_delay_fall", "ceff", "excursion_rise",
                 "excursion_fall")
BY_SLOPE = ("delay_rise", "delay_fall")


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
    noise = {}
    for key, spectrum in data.get("noise", {}).items():
        try:
            frequency, total, quiet = (tuple(_number(x, "noise") for x in spectrum[part])
                                       for part in ("frequency", "total", "without_sensor"))
        except (KeyError, TypeError):
            raise ModelError(f"noise at {key}: expected frequency, total and without_sensor") from None
        if not len(frequency) == len(total) == len(quiet) or len(frequency) < 2:
            raise ModelError(f"noise at {key}: unequal or short spectra")
        noise[_number(float(key), "noise resistance")] = (frequency, total, quiet)
    fields["noise"] = noise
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


def halves(params, resistance):
    """Falling and rising half periods, s, from one q edge to the next."""
    p = params
    sum_hi, sum_lo = p.sum_hi(resistance), p.sum_lo(resistance)

    # drive amplitudes and sensor currents; vout ramps a little slower than vsum - vout, since the
    # summing node follows it by the op-amp's gain
    a1 = p.level_hi(resistance) - sum_hi
    a2 = sum_lo - p.level_lo(resistance)
    i1 = a1 / resistance + p.leakage
    i2 = a2 / resistance - p.leakage
    if a1 <= 0 or a2 <= 0 or i1 <= 0 or i2 <= 0:
        raise ModelError(f"no ramp at {resistance:.4g} ohm: the drive or the leakage is out of range")
    seen = p.capacitance * (1 + 1 / p.opamp_gain)
    s1 = i1 / seen
    s2 = i2 / seen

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


def period(params, resistance):
    return sum(halves(params, resistance))


def rf(params, resistance):
    """R*f, ohm*Hz."""
    return resistance / period(params, resistance)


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


def _ideal_trip(p):
    return dataclasses.replace(p, trip_hi=p.tap_hi, trip_lo=p.tap_lo)


def _ideal_divider(p):
    tap_hi = p.ref_cm + DESIGN_RATIO * (p.ref_hi - p.ref_cm)
    tap_lo = p.ref_cm - DESIGN_RATIO * (p.ref_cm - p.ref_lo)
    return dataclasses.replace(p, tap_hi=tap_hi, tap_lo=tap_lo,
                               trip_hi=p.trip_hi + tap_hi - p.tap_hi, trip_lo=p.trip_lo + tap_lo - p.tap_lo)


TERMS = {
    "drive": _ideal_drive,
    "opamp": _ideal_opamp,
    "trip": _ideal_trip,
    "divider": _ideal_divider,
    "comparator_delay": lambda p: dataclasses.replace(p, delay_rise=_constant(0.0), delay_fall=_constant(0.0)),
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


def shares(params, resistance):
    """Each term's share of the period, %: the change of T when that term alone goes to its ideal value."""
    whole = period(params, resistance)
    return {name: 100 * (whole - period(make(params), resistance)) / whole for name, make in TERMS.items()}


def shunt_sensitivity(params, resistance, change=0.1e-12):
    """Change of R*f for 1 pF more sensor shunt capacitance, %."""
    moved = dataclasses.replace(params, shunt=params.shunt + change)
    return 100 * (rf(moved, resistance) / rf(params, resistance) - 1) * 1e-12 / change


# period jitter from .noise, estimates

def _chopped(f, length):
    """Weight of noise current at the summing node: the excitation reverses each half period, so a
    slow current adds to one half and takes from the other."""
    x = f * length
    return 16 * math.sin(math.pi * x / 2) ** 4 if x < 1 else 6.0


def _sampled(f, length):
    """Weight of noise at vout itself, sampled at the two crossings that bound a period; the chopped
    weight serves below half the oscillation frequency, where the op-amp's noise acts as a current."""
    return min(16 * math.sin(math.pi * f * length / 2) ** 4, 2.0) if f * length < 0.5 else 2.0


def _jitter(frequency, density, length, slope, bandwidth, weight):
    total, previous = 0.0, None
    for f, s in zip(frequency, density):
        if f > bandwidth:
            break
        value = s * s * weight(f, length)
        if previous is not None:
            total += 0.5 * (value + previous[1]) * (f - previous[0])
        previous = (f, value)
    return math.sqrt(total) / slope


def jitter(params, resistance, periods=1):
    """Estimated rms jitter of a gate of the given number of periods, s, from the sensor and from the
    op-amp with the rest of the core, from the .noise spectra at vout taken at this resistance."""
    found = [r for r in params.noise if abs(r / resistance - 1) < 1e-6]
    if not found:
        raise ModelError(f"the parameter file holds no noise spectrum at {resistance:.6g} ohm")
    frequency, total, quiet = params.noise[found[0]]
    length = periods * period(params, resistance)
    amplitude = (params.level_hi(resistance) - params.level_lo(resistance)) / 2
    slope = amplitude / (resistance * params.capacitance)
    bandwidth = 1 / (2 * math.pi * max(params.delay_rise.values + params.delay_fall.values + (1e-9,)))
    sensor = [math.sqrt(max(t * t - q * q, 0.0)) for t, q in zip(total, quiet)]
    return {"sensor": _jitter(frequency, sensor, length, slope, bandwidth, _chopped),
            "opamp": _jitter(frequency, quiet, length, slope, bandwidth, _sampled)}


# sweep for the datasheet

def sweep_resistances():
    low, high = SWEEP_DECADES
    count = round(math.log10(high / low) * SWEEP_POINTS_PER_DECADE)
    return [low * 10 ** (index / SWEEP_POINTS_PER_DECADE) for index in range(count + 1)]


def code(params, resistance, nsel):
    counts = GATES[min(nsel, 2)] * period(params, resistance) * CLOCK
    return min(counts, FULL_SCALE), counts >= FULL_SCALE


def full_scale(params, nsel, low=1e4, high=1e11):
    """Largest resistance whose gate stays below 2^24 - 1 counts."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if code(params, middle, nsel)[1]:
            high = middle
        else:
            low = middle
    return low


def sweep_rows(params):
    trim = rf(params, 1e6)
    rows = []
    for resistance in sweep_resistances():
        t_fall, t_rise = halves(params, resistance)
        noise = jitter(params, resistance) if params.noise else {"sensor": math.nan, "opamp": math.nan}
        rows.append({
            "corner": params.corner,
            "resistance_ohm": f"{resistance:.6g}",
            "period_ns": f"{(t_fall + t_rise) * 1e9:.6f}",
            "high_ns": f"{t_fall * 1e9:.6f}",
            "rf_ohm_hz": f"{resistance / (t_fall + t_rise):.6e}",
            "rf_dev_pct": f"{100 * (rf(params, resistance) / trim - 1):.4f}",
            "jitter_sensor_ns_est": f"{noise['sensor'] * 1e9:.4g}",
            "jitter_opamp_ns_est": f"{noise['opamp'] * 1e9:.4g}",
            "code_nsel0": f"{code(params, resistance, 0)[0]:.1f}",
            "code_nsel2": f"{code(params, resistance, 2)[0]:.1f}",
            "overflow_nsel2": int(code(params, resistance, 2)[1]),
        })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Period of the rdc oscillator from block parameters.")
    commands = parser.add_subparsers(dest="command", required=True)
    point = commands.add_parser("period", help="period and term shares at one resistance")
    point.add_argument("params", type=Path)
    point.add_argument("--resistance", type=float, default=1e6)
    table = commands.add_parser("sweep", help="10 kOhm to 1 GOhm for each parameter file, as CSV")
    table.add_argument("params", type=Path, nargs="+")
    table.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "period":
            params = load(args.params)
            print(f"period_s = {period(params, args.resistance):.9e}")
            print(f"rf_ohm_hz = {rf(params, args.resistance):.9e}")
            for name, value in shares(params, args.resistance).items():
                print(f"share_{name}_pct = {value:.5f}")
            return 0

        rows, scales = [], []
        for path in args.params:
            params = load(path)
            rows += sweep_rows(params)
            scales.append((params.corner, [full_scale(params, nsel) for nsel in sorted(GATES)]))
        args.out.parent.mkdir(parents=True, exist_ok=True)
        with args.out.open("w", newline="") as handle:
            handle.write("# generated by rdc/model.py sweep (make model-sweep) from the model bench's parameter files\n")
            for corner, limits in scales:
                text = ", ".join(f"nsel {n}: {r:.4g} ohm" for n, r in zip(sorted(GATES), limits))
                handle.write(f"# full scale at {corner}: {text}\n")
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        return 0
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
