"""The model bench: block runs at one corner, the model's parameters, and the channel on transistors.

signoff starts it from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the
corner's SIGNOFF_VCM, SIGNOFF_VA, SIGNOFF_VDD and SIGNOFF_TEMP set. Every deck is written into
SIGNOFF_DIR and run there, one at a time.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rdc import model, records
from rdc.period import crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SHUNT_FILE = ROOT / "benches" / "sensor_shunt.inc"
CELLS = ("rdc_ota", "rdc_cmp", "rdc_sw", "rdc_core", "rdc_buf", "rdc_bias")
NOMINAL_C = 20e-12
TRIM = 1e6
BOLTZMANN = 1.380649e-23

# resistances of the loop-opened runs, the comparator ramps and the channel on transistors
LOOP_RESISTANCES = (1e4, 1e5, 1e6, 1e7, 1e8)
SLOPE_RESISTANCES = (1e4, 1e5, 1e6, 1e7, 1e8)
CHANNEL_RESISTANCES = (1e6, 1e4, 1e5, 1e7, 1e8)

# Below MATCHED the op-amp's recovery from a reversal lasts about half of a half period, so the ramp
# fitted there depends on where the half ends: those loop runs are made again at the half period that
# the model predicts from the first.
MATCHED = 1e5

# Ceff is taken from the loop runs up to 1 MOhm and held above. There the Rz lead falls below 2 fC a
# reversal, and closing the charge balance measures only the residue of the fits.
LEAD_LIMIT = 1e6

# shares of a half period: a ramp is fitted from SETTLED, or later until the reversal's transient has
# settled within TAIL of the ramp's last third, up to FITTED
SETTLED = 0.45
FITTED = 0.95
TAIL = 100e-6

# the excitation's delay and the summing node's excursion are integrated from MARGIN before a q edge
MARGIN = 5e-9

# a comparator ramp takes fine steps within this share of its expected crossing time either side, and
# for its decision's longest delay after it
RAMP_REACH = 0.04
DECISION = 30e-9

# on the slowest ramps q may bounce within a few ns of its first edge, which counts; edges further
# apart than this much ramp, V, are refused
RAMP_BOUNCE = 20e-6

# vout is fitted between these distances before the comparator's decision, V of ramp, because the
# decision kicks vout by a few hundred uV in its last nanoseconds
RAMP_FIT = (20e-3, 2e-3)

# divider copies in the mismatch run, and its seed
DIVIDER_COPIES = 100
DIVIDER_SEED = 1

# a lone poly resistor's noise against 4kTR; outside these bounds the kit's resistors would be silent
# in .noise, and the noise estimate can't stand
RESISTOR_NOISE = (0.8, 1.25)


class BenchError(RuntimeError):
    """A run that failed, or a figure that a run did not give."""


def spice_number(text):
    try:
        return records.spice_number(text)
    except ValueError as error:
        raise BenchError(str(error)) from None


def shunt_capacitance(path=SHUNT_FILE):
    """The sensor's shunt capacitance from the include file that every deck takes it from, F."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    found = re.findall(r"^\s*\.param\s+sensor_shunt\s*=\s*(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"{path}: expected one .param sensor_shunt, found {len(found)}")
    value = spice_number(found[0])
    if not 0 < value < 1e-9:
        raise BenchError(f"{path}: sensor_shunt = {found[0]} is not a capacitance")
    return value


def compose(template, name, folder, **values):
    text = (DECKS / template).read_text()
    values = {"ROOT": str(ROOT), "HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              **values}
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def simulate(deck, expected=()):
    """Run one deck in its folder and return its printed figures."""
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {done.returncode}; see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b|failed|fatal|singular|timestep too small", line, re.IGNORECASE):
            raise BenchError(f"{deck.name}: {line.strip()}; see {log}")
    try:
        figures = {name: float(value) for name, value in records.figures(log)}
    except records.RecordError as error:
        raise BenchError(str(error)) from None
    for name in expected:
        if name not in figures or not math.isfinite(figures[name]):
            raise BenchError(f"{deck.name}: no figure {name}; see {log}")
    return figures


def read_columns(path, count):
    """Time and the saved vectors from a wrdata file."""
    time, first = read_wrdata(path, 0)
    if len(time) < 10:
        raise BenchError(f"{path}: too few samples")
    return [time, first] + [read_wrdata(path, column)[1] for column in range(1, count)]


def integral(times, values, start, stop):
    total = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high <= low:
            continue
        span = times[index] - times[index - 1]
        def at(t):
            return values[index - 1] + (values[index] - values[index - 1]) * (t - times[index - 1]) / span
        total += 0.5 * (at(low) + at(high)) * (high - low)
    return total


def _window(times, values, start, stop):
    points = [(t, v, w) for t, v, w in zip(times[1:], values[1:], (b - a for a, b in zip(times, times[1:])))
              if start <= t <= stop]
    if len(points) < 10:
        raise BenchError(f"too few samples to fit a ramp between {start:.4g} and {stop:.4g} s")
    return points


def line_fit(times, values, start, stop):
    """Least-squares line through the samples in the window, weighted by their time steps."""
    points = _window(times, values, start, stop)
    weight = sum(w for _, _, w in points)
    mean_t = sum(t * w for t, _, w in points) / weight
    mean_v = sum(v * w for _, v, w in points) / weight
    slope = (sum((t - mean_t) * (v - mean_v) * w for t, v, w in points)
             / sum((t - mean_t) ** 2 * w for t, _, w in points))
    return slope, mean_v - slope * mean_t


class Curve:
    """Least-squares parabola through the samples in a window, weighted by their time steps.

    A ramp is not quite straight: the sensor current drifts along it as the summing node follows vout.
    A line fitted half a period away from a reversal misplaces the ramp there by about 1 fC of charge.
    """

    def __init__(self, times, values, start, stop, origin):
        points = _window(times, values, start, stop)
        span = max(abs(t - origin) for t, _, _ in points) or 1.0
        x = np.array([(t - origin) / span for t, _, _ in points])
        y = np.array([v for _, v, _ in points])
        w = np.sqrt(np.array([w for _, _, w in points]))
        c2, c1, c0 = np.polyfit(x, y, 2, w=w)
        self.origin, self.coefficients = origin, (c0, c1 / span, c2 / span ** 2)

    def __call__(self, t):
        x = t - self.origin
        return self.coefficients[0] + self.coefficients[1] * x + self.coefficients[2] * x * x

    def slope(self, t):
        return self.coefficients[1] + 2 * self.coefficients[2] * (t - self.origin)


def settled(times, values, start, stop):
    """Start of a ramp's fitting window: the earliest time after start from which the samples stay within
    TAIL of the line through the window's last third."""
    last = stop - (stop - start) / 3
    slope, offset = line_fit(times, values, last, stop)
    earliest = last
    for t, v in zip(reversed(times), reversed(values)):
        if t > last:
            continue
        if t < start or abs(v - slope * t - offset) > TAIL:
            break
        earliest = t
    return earliest


def mean(times, values, start, stop):
    return integral(times, values, start, stop) / (stop - start)


def excitation_delay(times, excitation, edge, before, after, stop):
    """Charge-equivalent delay of an excitation step after a q edge, s: the charge that the step withholds
    against one at the edge itself, over the step. Movement before the edge counts against it."""
    if after == before:
        raise BenchError("the excitation does not step")
    surplus = integral(times, [v - before for v in excitation], edge - MARGIN, edge)
    deficit = integral(times, [after - v for v in excitation], edge, stop)
    return (deficit - surplus) / (after - before)


def excursion(times, node, edge, before, after, stop):
    """Integral of the summing node's departure from its settled ramps around a q edge, V*s."""
    return (integral(times, [v - before(t) for t, v in zip(times, node)], edge - MARGIN, edge)
            + integral(times, [v - after(t) for t, v in zip(times, node)], edge, stop))


def q_edges(times, q, level):
    """The loop-opened run's two reversals: q rises, then falls."""
    found = sorted([(t, "rise") for t in crossings(times, q, level, "rise")]
                   + [(t, "fall") for t in crossings(times, q, level, "fall")])
    if [edge for _, edge in found] != ["rise", "fall"]:
        raise BenchError(f"expected q to rise once and then fall once, found {[edge for _, edge in found]}")
    return found[0][0], found[1][0]


def analyse_loop(path, resistance, shunt, level):
    """The loop-opened run from its wrdata file of vout, vsum, vexc, cbot, q and the core's own q.

    The excitation is high in the middle of the three halves, so vout rises, falls and rises. Ramps are
    fitted once each reversal's transient has settled and evaluated at the q edges; each half's levels
    are taken at its middle. The core's own comparator must not fire, since its charge would land
    inside a half.
    """
    time, vout, vsum, vexc, cbot, q, own = read_columns(path, 6)
    first, second = q_edges(time, q, level)
    fired = [t for t in crossings(time, own, level, "rise") + crossings(time, own, level, "fall") if t > MARGIN]
    if fired:
        raise BenchError(f"{path}: the core's own comparator fired at {fired[0]:.4g} s")
    half = second - first
    if time[-1] < second + FITTED * half:
        raise BenchError(f"{path}: the run ends before the last half's fitting window")
    windows = {}
    for key, start in (("before", first - half), ("fall", first), ("rise", second)):
        stop = start + FITTED * half
        windows[key] = (settled(time, vout, start + SETTLED * half, stop), stop)
    middles = {"before": first - half / 2, "fall": first + half / 2, "rise": second + half / 2}
    across = [s - v for s, v in zip(vsum, vout)]
    drop = [v - c for v, c in zip(vout, cbot)]
    flow = [(e - s) / resistance for e, s in zip(vexc, vsum)]

    out, node, levels, currents = {}, {}, {}, {}
    capacitances, gains, drops = [], [], []
    for key, window in windows.items():
        middle = middles[key]
        out[key] = Curve(time, vout, *window, middle)
        node[key] = Curve(time, vsum, *window, middle)
        levels[key] = mean(time, vexc, *window)
        currents[key] = mean(time, flow, *window)
        capacitances.append(currents[key] / Curve(time, across, *window, middle).slope(middle))
        gains.append(-out[key].slope(middle) / node[key].slope(middle))
        drops.append(-mean(time, drop, *window) / currents[key])
    if not (currents["fall"] > 0 > currents["before"] and currents["rise"] < 0):
        raise BenchError(f"{path}: the sensor current does not reverse with the excitation")

    # each reversal with the two halves around it; the jump is signed to shorten the next half
    reversals = {}
    for name, edge, before, after in (("rise", first, "before", "fall"), ("fall", second, "fall", "rise")):
        high, low = (after, before) if name == "rise" else (before, after)
        sum_hi, sum_lo = node[high](middles[high]), node[low](middles[low])
        drives = levels[high] - sum_hi, sum_lo - levels[low]
        current = abs(currents[before]) + abs(currents[after])
        jump = out[before](edge) - out[after](edge)
        jump = jump if name == "rise" else -jump
        stop = windows[after][0]
        delay = excitation_delay(time, vexc, edge, levels[before], levels[after], stop)
        moved = excursion(time, vsum, edge, node[before], node[after], stop)
        moved = moved if name == "rise" else -moved
        reversals[name] = {"jump": jump, "step": sum_hi - sum_lo, "drive": sum(drives), "current": current,
                           "delay": delay, "excursion": moved}

    capacitance = sum(capacitances) / len(capacitances)
    rz = sum(drops) / len(drops)
    for entry in reversals.values():
        # Ceff closes the charge balance of the jump; vout also follows the summing node's step
        charge = (capacitance * (entry["jump"] + entry["step"]) - shunt * entry["drive"]
                  + entry["current"] * entry["delay"] + entry["excursion"] / resistance)
        entry["ceff"] = charge / (rz * entry["current"])
    return {
        "capacitance": capacitance, "gain": sum(gains) / len(gains), "rz": rz,
        "ceff": (reversals["rise"]["ceff"] + reversals["fall"]["ceff"]) / 2,
        "sum_hi": node["fall"](middles["fall"]), "sum_lo": node["rise"](middles["rise"]),
        "level_hi": levels["fall"], "level_lo": levels["rise"],
        "delay_rise": reversals["rise"]["delay"], "delay_fall": reversals["fall"]["delay"],
        "excursion_rise": reversals["rise"]["excursion"], "excursion_fall": reversals["fall"]["excursion"],
        "jump_fall": reversals["rise"]["jump"], "jump_rise": reversals["fall"]["jump"],
        "ceff_rise": reversals["rise"]["ceff"], "ceff_fall": reversals["fall"]["ceff"],
    }


def loop_opened(folder, resistance, shunt, half=None):
    """The integrator with the buffer and the sensor, reversed by a comparator of its own at fixed times,
    by default at the nominal half period."""
    if half is None:
        half = 2 * resistance * (model.DESIGN_RATIO * NOMINAL_C - shunt)
    name = f"integrator_{label(resistance)}_{half * 1e9:.0f}ns"
    deck = compose("integrator.sp", name, folder, RSEN=f"{resistance:.6g}", THALF=f"{half:.6g}")
    simulate(deck, ("points",))
    data = folder / f"{name}.data"
    (folder / "integrator").rename(data)
    return analyse_loop(data, resistance, shunt, float(os.environ["SIGNOFF_VDD"]) / 2)


def taps(folder):
    levels = simulate(compose("taps.sp", "taps", folder),
                      ("tap_lo", "tap_hi", "tap_lo2", "tap_hi2", "exr_hi", "exr_lo", "ref_hi", "ref_lo", "ref_cm"))
    if not levels["tap_lo2"] < levels["tap_lo"] < levels["ref_cm"] < levels["tap_hi"] < levels["tap_hi2"]:
        raise BenchError("taps.sp: the taps are not in the order tap_lo2, tap_lo, vcm, tap_hi, tap_hi2")
    return levels


def ramp_level(path, edge, slope, level):
    """vout's settled ramp at the comparator's decision, from a wrdata file of q and vout: the line fitted
    to vout short of the decision and taken at the q edge. Returns the level, the fitted slope and the
    time of the decision."""
    time, q, vout = read_columns(path, 2)
    found = crossings(time, q, level, edge)
    if not found:
        raise BenchError(f"{path}: q makes no {edge}")
    if found[-1] - found[0] > RAMP_BOUNCE / abs(slope):
        raise BenchError(f"{path}: q makes a {edge} at {found[0]:.6g} s and another at {found[-1]:.6g} s")
    decision = found[0]
    start, stop = decision - RAMP_FIT[0] / abs(slope), decision - RAMP_FIT[1] / abs(slope)
    if start < time[0]:
        raise BenchError(f"{path}: the ramp starts too close to its decision")
    fitted, offset = line_fit(time, vout, start, stop)
    if not 0.8 < fitted / slope < 1.25:
        raise BenchError(f"{path}: vout ramps at {fitted:.4g} V/s, not near {slope:.4g} V/s")
    return fitted * decision + offset, fitted, decision


def ramps(folder, levels, amplitude, loops, threshold=1):
    """The extracted comparator on the integrator's own ramp: vout's ramp line at the q edge against the
    ramp's slope, through each threshold of the pair that gsel selects. The slowest ramp gives the
    trip point.

    Each ramp starts at vcm, far enough out for the op-amp to settle from the initial condition, and
    the step resolves 20 uV of ramp within RAMP_REACH of the expected crossing and DECISION after it.
    The summing node's level and the drop across Rz, from the loop run at the same resistance, move
    vout's start and the drive, so they move the crossing. At G2 each ramp starts as far from its tap
    as at G1, so that the runs at both thresholds take about the same time.
    """
    suffix = {1: "", 2: "2"}[threshold]
    gsel = {1: "0", 2: "{vdd}"}[threshold]
    found = {"fall": [], "rise": []}
    for resistance in sorted(SLOPE_RESISTANCES, reverse=True):
        loop = loops[resistance]
        for edge, side, sign, node in (("fall", "tap_lo", 1, loop["sum_hi"]), ("rise", "tap_hi", -1, loop["sum_lo"])):
            tap = levels[side + suffix]
            origin = levels["ref_cm"] + tap - levels[side]
            drive = levels["ref_cm"] + sign * amplitude
            current = (drive - node) / resistance
            slope = -current / loop["capacitance"]
            start = origin + node - levels["ref_cm"] - loop["rz"] * current
            cross = abs(start - tap) / abs(slope)
            stop = 1.5 * cross + DECISION
            fine = max(2e-5 / abs(slope), 0.1e-9)
            window = ((1 - RAMP_REACH) * cross, (1 + RAMP_REACH) * cross + DECISION)
            marks = [0.0] + [window[0] + index * fine for index in range(int((window[1] - window[0]) / fine) + 1)]
            name = f"ramp_{edge}_{label(resistance)}" + ("_g2" if threshold == 2 else "")
            deck = compose("ramp.sp", name, folder, RSEN=f"{resistance:.6g}", DRIVE=f"{drive:.6g}", GSEL=gsel,
                           START=f"{origin:.6g}", TAP=f"{tap:.6g}", STEP=f"{stop / 400:.4g}",
                           STOP=f"{stop:.6g}", MARKS=" ".join(f"{t:.9g} 0" for t in marks + [stop]))
            simulate(deck)
            data = folder / f"{name}.data"
            (folder / "ramp").rename(data)
            level, fitted, decision = ramp_level(data, edge, slope, float(os.environ["SIGNOFF_VDD"]) / 2)
            if not window[0] < decision < window[1]:
                raise BenchError(f"{name}: the comparator decided at {decision:.4g} s, outside the fine steps "
                                 f"from {window[0]:.4g} to {window[1]:.4g} s")
            found[edge].append((level, fitted))
    return comparator_tables(found)


def comparator_tables(found):
    """Trip points and delay tables from each edge's (level, slope) pairs, slowest ramp first."""
    trips = {"trip_lo": found["fall"][0][0], "trip_hi": found["rise"][0][0]}
    tables = {}
    for edge, trip in (("fall", trips["trip_lo"]), ("rise", trips["trip_hi"])):
        slopes = [abs(slope) for _, slope in found[edge]]
        if any(b <= a for a, b in zip(slopes, slopes[1:])):
            raise BenchError(f"the {edge} ramps are not in order of slope")
        tables[edge] = (slopes, [(level - trip) / slope for level, slope in found[edge]])
    return trips, tables


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed, as signoff writes it for
    a mismatch sample."""
    text = Path(header).read_text()
    switched, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text,
                              flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise BenchError(f"{header}: expected one '.param MC_MM_SWITCH=0' line, found {count}")
    seeded, count = re.subn(r"^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", switched,
                            flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise BenchError(f"{header}: expected one '.option seed' line, found {count}")
    return seeded


def divider_ratios(figures, count, second=False):
    """G_hi and G_lo of each copy in the mismatch run, from its printed taps and references, at the first
    threshold or the second."""
    suffix = "2" if second else ""
    try:
        cm, high, low = figures["ref_cm"], figures["ref_hi"], figures["ref_lo"]
        ratios = [((figures[f"tap_hi{suffix}_{index}"] - cm) / (high - cm),
                   (cm - figures[f"tap_lo{suffix}_{index}"]) / (cm - low)) for index in range(count)]
    except KeyError as error:
        raise BenchError(f"the divider run printed no {error.args[0]}") from None
    if len(set(ratios)) < len(ratios):
        raise BenchError("two divider copies have the same ratios: the mismatch run drew nothing for them")
    return ratios


def divider_pairs(figures, count):
    """G1 and G2 ratios of each copy, refusing a copy whose second taps do not lie outside its first."""
    first, second = divider_ratios(figures, count), divider_ratios(figures, count, second=True)
    for index, ((high, low), (high2, low2)) in enumerate(zip(first, second)):
        if not (0 < high < high2 < 1 and 0 < low < low2 < 1):
            raise BenchError(f"divider copy {index}: taps out of order (G1 {high:.4g}, {low:.4g}; "
                             f"G2 {high2:.4g}, {low2:.4g})")
    return first, second


def divider(folder):
    header = folder / "header_mismatch.spice"
    header.write_text(mismatch_header(os.environ["SIGNOFF_HEADER"], DIVIDER_SEED))
    copies, prints = [], []
    for index in range(DIVIDER_COPIES):
        copies.append(f"xsw{index} vdda 0 vcm vhi vlo q qb gsel vexr{index} vth{index} rdc_sw")
        for tap in ("tap_hi", "tap_lo", "tap_hi2", "tap_lo2"):
            prints.append(f"let {tap}_{index} = v(xsw{index}.{tap})")
        prints.append(f"print tap_hi_{index} tap_lo_{index} tap_hi2_{index} tap_lo2_{index}")
    deck = compose("divider.sp", "divider", folder, MISMATCH_HEADER=header, COPIES="\n".join(copies),
                   PRINTS="\n".join(prints))
    return divider_pairs(simulate(deck, ("ref_cm", "ref_hi", "ref_lo")), DIVIDER_COPIES)


def resistor_noise_ratio(figures, kelvin):
    """The lone poly resistor's noise density against 4kTR."""
    expected = math.sqrt(4 * BOLTZMANN * kelvin * figures["check_ohm"])
    return figures["check_density"] / expected


def noise(folder, kelvin):
    resistances = model.sweep_resistances()
    lines = []
    for index, resistance in enumerate(resistances):
        for part, quiet in (("total", 0), ("quiet", 1)):
            lines += [f"alterparam rsen = {resistance:.6g}", f"alterparam quiet = {quiet}", "reset",
                      "noise v(xcore.vout, xcore.vth) vdrive dec 20 0.1 1g",
                      f"wrdata noise_{part}_{index} noise1.onoise_spectrum", "destroy all", ""]
    deck = compose("noise.sp", "noise", folder, SPECTRA="\n".join(lines))
    figures = simulate(deck, ("leakage", "opamp_offset_dc", "check_ohm", "check_density"))
    ratio = resistor_noise_ratio(figures, kelvin)
    if not RESISTOR_NOISE[0] <= ratio <= RESISTOR_NOISE[1]:
        raise BenchError(f"a poly resistor's noise is {ratio:.3g} of 4kTR in .noise; the noise estimate can't stand")
    spectra = {}
    for index, resistance in enumerate(resistances):
        frequency, total = read_columns(folder / f"noise_total_{index}", 1)
        _, quiet = read_columns(folder / f"noise_quiet_{index}", 1)
        spectra[f"{resistance:.6g}"] = {"frequency": frequency, "total": total, "without_sensor": quiet}
    return -figures["leakage"], figures["opamp_offset_dc"], spectra


def comparator_noise(folder, levels):
    """The comparator's input-referred noise, its power averaged over the two thresholds."""
    deck = compose("comparator_noise.sp", "comparator_noise", folder, TAP_LO=f"{levels['tap_lo']:.6g}",
                   TAP_HI=f"{levels['tap_hi']:.6g}")
    figures = simulate(deck, ("decide_lo", "decide_hi"))
    if max(abs(figures["decide_lo"]), abs(figures["decide_hi"])) > 0.05:
        raise BenchError(f"the servo left the comparator's decision node {figures['decide_lo']:.3g} V and "
                         f"{figures['decide_hi']:.3g} V from mid-supply; its .noise would not be linear")
    frequency, low = read_columns(folder / "comparator_noise_lo", 1)
    other, high = read_columns(folder / "comparator_noise_hi", 1)
    if other != frequency:
        raise BenchError("the comparator's two noise runs have different frequencies")
    return {"frequency": frequency, "density": [math.sqrt((a * a + b * b) / 2) for a, b in zip(low, high)]}


# the transistor run ends this many model periods after its start: the period taken runs from the
# first rise after the first fall, about one period in, to the next rise
CHANNEL_LENGTH = 2.3


def fixture(folder):
    """The channel's fixture without the cells that signoff's netlist brings, written once into the folder."""
    path = folder / "fixture.inc"
    if not path.is_file():
        lines = []
        for line in (ROOT / "benches" / "channel_fixture.inc").read_text().splitlines():
            if any(f'/spice/{cell}.spice"' in line for cell in CELLS):
                continue
            lines.append(line.replace("$ROOT", str(ROOT)))
        path.write_text("\n".join(lines) + "\n")
    return path


def channel(folder, resistance, predicted):
    """The whole channel on transistors at one resistance: its period, as the linearity bench takes it."""
    tag = label(resistance)
    deck = compose("channel.sp", f"channel_{tag}", folder, FIXTURE=fixture(folder), RSEN=f"{resistance:.6g}",
                   TAG=tag, TSTOP=f"{CHANNEL_LENGTH * predicted:.6g}")
    return simulate(deck, ("start", "period"))["period"]


# the two-threshold run's first pass ends after this many model periods at G1 and at G2: its fourth
# fall, which closes the first period at G2, comes near 2.4 T(G1) + 1.25 T(G2)
DUAL_LENGTH = (2.6, 1.4)


def gsel_rise(path, level):
    """The time at which gsel rises in a wrdata file of osc and gsel."""
    time, gsel = read_wrdata(path, 1)
    found = crossings(time, gsel, level, "rise")
    if len(found) != 1:
        raise BenchError(f"{path}: gsel rises {len(found)} times, not once")
    return found[0]


def check_gsel(first, second, rise):
    """gsel must rise inside the dropped period, between the end of the first cycle and the start of the
    second."""
    start, length = first
    if not start + length < rise < second[0]:
        raise BenchError(f"gsel rises at {rise:.6g} s, outside the period from {start + length:.6g} to "
                         f"{second[0]:.6g} s that the reading drops")


def channel_dual(folder, resistance, predicted_first, predicted_second):
    """The whole channel on transistors at one resistance with gsel raised after its second rising edge:
    the periods at G1 and at G2, as the linearity bench takes them."""
    tag = f"dual_{label(resistance)}"
    stop = DUAL_LENGTH[0] * predicted_first + DUAL_LENGTH[1] * predicted_second
    deck = compose("channel_dual.sp", f"channel_{tag}", folder, FIXTURE=fixture(folder),
                   RSEN=f"{resistance:.6g}", TAG=tag, TSTOP=f"{stop:.6g}")
    figures = simulate(deck, ("start", "period", "start_g2", "period_g2"))
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    check_gsel((figures["start"], figures["period"]), (figures["start_g2"], figures["period_g2"]),
               gsel_rise(folder / f"fine_{tag}", level))
    return figures["period"], figures["period_g2"]


def deviations(model_periods, transistor_periods):
    """R*f against its 1 MOhm value, %, of the model and of the transistors, and the model's deviation
    from the transistors after the trim."""
    def rf_dev(periods, resistance):
        return 100 * ((resistance / periods[resistance]) / (TRIM / periods[TRIM]) - 1)
    found = {}
    for resistance in transistor_periods:
        if resistance == TRIM:
            continue
        mine, theirs = rf_dev(model_periods, resistance), rf_dev(transistor_periods, resistance)
        found[resistance] = (mine, theirs, 100 * ((1 + mine / 100) / (1 + theirs / 100) - 1))
    return found


def label(resistance):
    for scale, suffix in ((1e6, "meg"), (1e3, "k")):
        if resistance >= scale:
            return f"{resistance / scale:.0f}{suffix}"
    return f"{resistance:.0f}"


def table(at, values):
    return {"at": list(at), "values": list(values)}


def parameters(levels, trips, delays, loops, shunt, leakage=0.0, second=None):
    """The model's parameter file, less its noise spectra and divider samples; second holds the trip points
    and delay tables at G2."""
    at = sorted(loops)
    def by_resistance(name):
        return table(at, [loops[r][name] for r in at])
    leads = [r for r in at if r <= LEAD_LIMIT]
    data = {
        "corner": os.environ["SIGNOFF_CORNER"],
        "capacitance": loops[TRIM]["capacitance"],
        "shunt": shunt,
        "ref_cm": levels["ref_cm"], "ref_hi": levels["ref_hi"], "ref_lo": levels["ref_lo"],
        "tap_hi": levels["tap_hi"], "tap_lo": levels["tap_lo"],
        "trip_hi": trips["trip_hi"], "trip_lo": trips["trip_lo"],
        "opamp_gain": loops[TRIM]["gain"],
        "leakage": leakage,
        "rz": loops[TRIM]["rz"],
        "sum_hi": by_resistance("sum_hi"),
        "sum_lo": by_resistance("sum_lo"),
        "level_hi": by_resistance("level_hi"),
        "level_lo": by_resistance("level_lo"),
        "buffer_delay_rise": by_resistance("delay_rise"),
        "buffer_delay_fall": by_resistance("delay_fall"),
        "ceff": table(leads, [loops[r]["ceff"] for r in leads]),
        "excursion_rise": by_resistance("excursion_rise"),
        "excursion_fall": by_resistance("excursion_fall"),
        "delay_rise": table(*delays["rise"]),
        "delay_fall": table(*delays["fall"]),
    }
    if second is not None:
        trips2, delays2 = second
        data.update(tap_hi2=levels["tap_hi2"], tap_lo2=levels["tap_lo2"], trip_hi2=trips2["trip_hi"],
                    trip_lo2=trips2["trip_lo"], delay_rise2=table(*delays2["rise"]),
                    delay_fall2=table(*delays2["fall"]))
    return data


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                 "SIGNOFF_VCM", "SIGNOFF_VA", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    amplitude = float(os.environ["SIGNOFF_VA"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        shunt = shunt_capacitance()
        levels = taps(folder)
        ratios, ratios_g2 = divider(folder)
        loops = {r: loop_opened(folder, r, shunt) for r in LOOP_RESISTANCES}
        trips, delays = ramps(folder, levels, amplitude, loops)
        second = ramps(folder, levels, amplitude, loops, threshold=2)
        first = model.from_dict(parameters(levels, trips, delays, loops, shunt))
        for resistance in LOOP_RESISTANCES:
            if resistance < MATCHED:
                loops[resistance] = loop_opened(folder, resistance, shunt, model.period(first, resistance) / 2)
        leakage, offset_dc, spectra = noise(folder, kelvin)
        comparator = comparator_noise(folder, levels)
    except (BenchError, OSError, ValueError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    data = parameters(levels, trips, delays, loops, shunt, leakage, second)
    data.update(noise=spectra, comparator_noise=comparator,
                divider_ratios={"hi": [high for high, _ in ratios], "lo": [low for _, low in ratios],
                                "hi2": [high for high, _ in ratios_g2], "lo2": [low for _, low in ratios_g2]})
    (folder / "params.json").write_text(json.dumps(data, indent=1) + "\n")
    (folder / "loops.json").write_text(json.dumps({label(r): loop for r, loop in loops.items()}, indent=1) + "\n")

    try:
        params = model.load(folder / "params.json")
        predicted = {r: model.period(params, r) for r in CHANNEL_RESISTANCES}
        predicted_g2 = model.period(params, TRIM, 2)
        terms = model.shares(params, TRIM)
        noise_estimate = model.jitter(params, TRIM)
        ratio_sigma, rf_sigma = model.divider_spread(params, TRIM)
        readout_sigma = model.readout_spread(params)
    except model.ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # the trim point runs in the two-threshold mode, whose first period is the one the other runs take
    try:
        transistors, transistors_g2 = {}, None
        for resistance in CHANNEL_RESISTANCES:
            if resistance == TRIM:
                transistors[TRIM], transistors_g2 = channel_dual(folder, TRIM, predicted[TRIM], predicted_g2)
            else:
                transistors[resistance] = channel(folder, resistance, predicted[resistance])
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    measured = transistors[TRIM]
    print(f"rf_err_pct = {100 * abs(measured / predicted[TRIM] - 1):.5f}")
    print(f"rf_model = {TRIM / predicted[TRIM]:.6e}")
    print(f"rf_transistors = {TRIM / measured:.6e}")
    print(f"period_model_us = {predicted[TRIM] * 1e6:.6f}")
    print(f"period_transistors_us = {measured * 1e6:.6f}")

    # two-threshold mode at the trim point
    difference_model = predicted_g2 - predicted[TRIM]
    difference_transistors = transistors_g2 - measured
    print(f"dual_rf_err_pct = {100 * abs(difference_transistors / difference_model - 1):.5f}")
    print(f"rf_dual_model = {TRIM / difference_model:.6e}")
    print(f"rf_dual_transistors = {TRIM / difference_transistors:.6e}")
    print(f"period_g2_err_pct = {100 * abs(predicted_g2 / transistors_g2 - 1):.5f}")
    print(f"period_g2_model_us = {predicted_g2 * 1e6:.6f}")
    print(f"period_g2_transistors_us = {transistors_g2 * 1e6:.6f}")
    print(f"cp_read_model_pf = {model.cp_read(params, TRIM) * 1e12:.5f}")
    print(f"cp_read_transistors_pf = {model.read_shunt(measured, transistors_g2, measured, TRIM) * 1e12:.5f}")

    # R*f against 1 MOhm, the model's after the trim against the transistors'
    found = deviations(predicted, transistors)
    for resistance, (mine, theirs, apart) in sorted(found.items()):
        print(f"model_dev_{label(resistance)}_pct = {apart:.5f}")
        print(f"rf_dev_{label(resistance)}_model_pct = {mine:.5f}")
        print(f"rf_dev_{label(resistance)}_transistors_pct = {theirs:.5f}")
    print(f"model_dev_pct = {max(abs(found[r][2]) for r in found if r >= 1e5):.5f}")
    print(f"model_dev_10k_abs_pct = {abs(found[1e4][2]):.5f}")

    for name, value in terms.items():
        print(f"share_{name}_pct = {value:.5f}")
    print(f"cp_sensitivity_pct_per_pf = {model.shunt_sensitivity(params, TRIM):.4f}")
    print(f"divider_ratio_sigma_pct = {ratio_sigma:.4f}")
    print(f"divider_rf_sigma_pct = {rf_sigma:.4f}")
    print(f"divider_samples = {len(ratios)}")
    print(f"divider_readout_ratio_hi_sigma_pct = {readout_sigma[0]:.4f}")
    print(f"divider_readout_ratio_lo_sigma_pct = {readout_sigma[1]:.4f}")
    print(f"divider_readout_ratio_sigma_pct = {readout_sigma[2]:.4f}")
    print(f"jitter_sensor_ns_est = {noise_estimate['sensor'] * 1e9:.4g}")
    print(f"jitter_core_ns_est = {noise_estimate['core'] * 1e9:.4g}")
    print(f"jitter_comparator_ns_est = {noise_estimate['comparator'] * 1e9:.4g}")
    print(f"jitter_total_ns_est = {noise_estimate['total'] * 1e9:.4g}")
    print(f"noise_band_hz = {model.noise_band(params):.4g}")
    print(f"capacitance_pf = {params.capacitance * 1e12:.5f}")
    print(f"ceff_pf = {params.ceff(TRIM) * 1e12:.4f}")
    print(f"ceff_ratio = {params.ceff(TRIM) / params.capacitance:.4f}")
    print(f"rz_ohm = {params.rz:.1f}")
    print(f"gain_ratio = {(params.tap_hi - params.tap_lo) / (params.ref_hi - params.ref_lo):.6f}")
    print(f"trip_offset_hi_mv = {(params.trip_hi - params.tap_hi) * 1e3:.4f}")
    print(f"trip_offset_lo_mv = {(params.trip_lo - params.tap_lo) * 1e3:.4f}")
    span, span_g2 = params.tap_hi - params.tap_lo, params.tap_hi2 - params.tap_lo2
    print(f"gain_ratio_g2 = {span_g2 / (params.ref_hi - params.ref_lo):.6f}")
    print(f"readout_ratio = {span / (span_g2 - span):.6f}")
    print(f"trip_offset_hi2_mv = {(params.trip_hi2 - params.tap_hi2) * 1e3:.4f}")
    print(f"trip_offset_lo2_mv = {(params.trip_lo2 - params.tap_lo2) * 1e3:.4f}")
    print(f"leakage_simulator_floor_pa = {params.leakage * 1e12 + 0.0:.4g}")
    print(f"opamp_offset_mv = {((params.sum_hi(TRIM) + params.sum_lo(TRIM)) / 2 - params.ref_cm) * 1e3:.4f}")
    print(f"opamp_step_mv = {(params.sum_hi(TRIM) - params.sum_lo(TRIM)) * 1e3:.4f}")
    print(f"opamp_gain = {params.opamp_gain:.1f}")
    print(f"opamp_offset_dc_mv = {(offset_dc) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
