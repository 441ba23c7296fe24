"""The model bench: block runs at one corner, the model's parameters, and the channel at 1 MOhm.

signoff starts it from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the
corner's SIGNOFF_VCM and SIGNOFF_VA set. Every deck is written into SIGNOFF_DIR and run there.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from rdc import model, records
from rdc.period import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CELLS = ("rdc_ota", "rdc_cmp", "rdc_sw", "rdc_core", "rdc_buf", "rdc_bias")
SHUNT = 2e-12
NOMINAL_C = 20e-12
TRIM = 1e6

# resistances of the loop-opened runs, and the ramps of the comparator runs
LOOP_RESISTANCES = (1e4, 1e5, 1e6)
SLOPE_RESISTANCES = (1e4, 1e5, 1e6, 1e7)

# shares of a half period: the reversal's transient settles within SETTLED, the ramp is fitted up to FITTED
SETTLED = 0.45
FITTED = 0.95


class BenchError(RuntimeError):
    """A run that failed, or a figure that a run did not give."""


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


def line_fit(times, values, start, stop):
    """Least-squares line through the samples in the window, weighted by their time steps."""
    points = [(t, v, w) for t, v, w in zip(times[1:], values[1:], (b - a for a, b in zip(times, times[1:])))
              if start <= t <= stop]
    if len(points) < 10:
        raise BenchError(f"too few samples to fit a ramp between {start:.4g} and {stop:.4g} s")
    weight = sum(w for _, _, w in points)
    mean_t = sum(t * w for t, _, w in points) / weight
    mean_v = sum(v * w for _, v, w in points) / weight
    slope = (sum((t - mean_t) * (v - mean_v) * w for t, v, w in points)
             / sum((t - mean_t) ** 2 * w for t, _, w in points))
    return slope, mean_v - slope * mean_t


def mean(times, values, start, stop):
    return integral(times, values, start, stop) / (stop - start)


def loop_opened(folder, resistance):
    """The integrator, with the buffer and the sensor, reversed by the bench at fixed times."""
    half = 2 * resistance * (model.DESIGN_RATIO * NOMINAL_C - SHUNT)
    name = f"integrator_{resistance:.0e}"
    deck = compose("integrator.sp", name, folder, RSEN=f"{resistance:.6g}", THALF=f"{half:.6g}")
    simulate(deck, ("points",))
    (folder / "integrator").rename(folder / f"{name}.data")
    time, vout, vsum, vexc, current, cbot = read_columns(folder / f"{name}.data", 5)

    # q edges at one and two half periods, 50 % points 0.5 ns later; a ramp is fitted once the
    # reversal's transient has settled
    first, second = half + 0.5e-9, 2 * half + 0.5e-9
    windows = {
        "rise_before": (0.3 * half, FITTED * half),
        "fall": (first + SETTLED * half, first + FITTED * half - 0.5e-9),
        "rise": (second + SETTLED * half, second + FITTED * half - 0.5e-9),
    }
    ramp = {key: line_fit(time, vout, *window) for key, window in windows.items()}
    node = {key: line_fit(time, vsum, *window) for key, window in windows.items()}

    def at(line, t):
        return line[0] * t + line[1]

    jump_fall = at(ramp["rise_before"], first) - at(ramp["fall"], first)
    jump_rise = at(ramp["rise"], second) - at(ramp["fall"], second)

    # the capacitor from the sensor current against the ramp of vsum - vout, the op-amp's gain
    # from vsum against vout, and each half's summing-node level at the half's middle
    across = [s - v for s, v in zip(vsum, vout)]
    capacitances, gains, currents, sums, drives = [], [], [], [], []
    for key, edge in (("fall", first), ("rise", second)):
        start, stop = windows[key]
        flow = mean(time, current, start, stop)
        capacitances.append(flow / line_fit(time, across, start, stop)[0])
        gains.append(-ramp[key][0] / node[key][0])
        currents.append(abs(flow))
        sums.append(at(node[key], edge + half / 2))
        drives.append(mean(time, vexc, start, stop))
    capacitance = sum(capacitances) / 2
    i1, i2 = currents
    a1, a2 = drives[0] - sums[0], sums[1] - drives[1]
    step = sums[0] - sums[1]

    # Rz from the drop across it in each ramp
    drops = [mean(time, vout, *windows[key]) - mean(time, cbot, *windows[key]) for key in ("fall", "rise")]
    rz = (-drops[0] / i1 + drops[1] / i2) / 2

    # charge-equivalent delay of the excitation after each q edge, and the summing node's
    # excursion from its own fitted level, signed so that either lowers the next half's current
    def after(edge, before, key, sign):
        stop = edge + SETTLED * half
        level_after = mean(time, vexc, *windows[key])
        delay = integral(time, [level_after - v for v in vexc], edge, stop) / (level_after - before)
        excursion = integral(time, [s - at(node[key], t) for t, s in zip(time, vsum)], edge, stop)
        return delay, sign * excursion

    delay_rise, excursion_rise = after(first, mean(time, vexc, *windows["rise_before"]), "fall", 1)
    delay_fall, excursion_fall = after(second, drives[0], "rise", -1)

    # Ceff closes the charge balance of each jump; vout also follows the summing node's step
    ceffs = []
    for jump, delay, excursion in ((jump_fall, delay_rise, excursion_rise), (jump_rise, delay_fall, excursion_fall)):
        charge = capacitance * (jump + step) - SHUNT * (a1 + a2) + (i1 + i2) * delay + excursion / resistance
        ceffs.append(charge / (rz * (i1 + i2)))
    return {
        "capacitance": capacitance, "gain": sum(gains) / 2, "rz": rz, "ceff": sum(ceffs) / 2,
        "sum_hi": sums[0], "sum_lo": sums[1],
        "excursion_rise": excursion_rise, "excursion_fall": excursion_fall,
        "a1": a1, "a2": a2, "delay_rise_in_loop": delay_rise, "delay_fall_in_loop": delay_fall,
        "jump_fall": jump_fall, "jump_rise": jump_rise,
    }


def taps(folder):
    return simulate(compose("taps.sp", "taps", folder),
                    ("tap_lo", "tap_hi", "exr_hi", "exr_lo", "ref_hi", "ref_lo", "ref_cm"))


def buffer(folder, resistance):
    deck = compose("buffer.sp", f"buffer_{resistance:.0e}", folder, RSEN=f"{resistance:.6g}")
    return simulate(deck, ("level_hi", "level_lo", "delay_rise", "delay_fall"))


def ramps(folder, levels, amplitude, capacitance):
    """The extracted comparator on the integrator's own ramp: vout at the q edge against the ramp's
    slope, through each threshold. The slowest ramp gives the trip point."""
    found = {"fall": [], "rise": []}
    slopes = []
    for resistance in sorted(SLOPE_RESISTANCES, reverse=True):
        slope = amplitude / (resistance * capacitance)
        slopes.append(slope)

        # each ramp starts at vcm, far enough out for the op-amp to settle from the initial condition,
        # and the step resolves 20 uV of ramp within 8 % of the expected crossing
        cross = abs(levels["ref_cm"] - levels["tap_lo"]) / slope
        stop = 1.5 * cross
        fine = max(2e-5 / slope, 0.1e-9)
        marks = [0.0] + [cross * 0.92 + index * fine for index in range(int(cross * 0.16 / fine) + 1)] + [stop]
        pwl = " ".join(f"{t:.9g} 0" for t in marks)
        for edge, tap, sign in (("fall", levels["tap_lo"], 1), ("rise", levels["tap_hi"], -1)):
            deck = compose("ramp.sp", f"ramp_{edge}_{resistance:.0e}", folder, RSEN=f"{resistance:.6g}",
                           DRIVE=f"{levels['ref_cm'] + sign * amplitude:.6g}", START=f"{levels['ref_cm']:.6g}",
                           TAP=f"{tap:.6g}", STEP=f"{stop / 400:.4g}", STOP=f"{stop:.6g}", EDGE=edge, MARKS=pwl)
            found[edge].append(simulate(deck, ("edge", "level_at_edge"))["level_at_edge"])
    trips = {"trip_lo": found["fall"][0], "trip_hi": found["rise"][0]}
    delays = {"fall": [(level - trips["trip_lo"]) / -slope for level, slope in zip(found["fall"], slopes)],
              "rise": [(level - trips["trip_hi"]) / slope for level, slope in zip(found["rise"], slopes)]}
    return slopes, trips, delays


def noise(folder):
    resistances = model.sweep_resistances()
    lines = []
    for index, resistance in enumerate(resistances):
        for part, quiet in (("total", 0), ("quiet", 1)):
            lines += [f"alterparam rsen = {resistance:.6g}", f"alterparam quiet = {quiet}", "reset",
                      "noise v(xcore.vout) vdrive dec 20 0.1 1g",
                      f"wrdata noise_{part}_{index} noise1.onoise_spectrum", "destroy all", ""]
    deck = compose("noise.sp", "noise", folder, SPECTRA="\n".join(lines))
    figures = simulate(deck, ("leakage", "opamp_offset_dc"))
    spectra = {}
    for index, resistance in enumerate(resistances):
        frequency, total = read_columns(folder / f"noise_total_{index}", 1)
        _, quiet = read_columns(folder / f"noise_quiet_{index}", 1)
        spectra[f"{resistance:.6g}"] = {"frequency": frequency, "total": total, "without_sensor": quiet}
    return -figures["leakage"], figures["opamp_offset_dc"], spectra


def channel(folder):
    lines = []
    for line in (ROOT / "benches" / "channel_fixture.inc").read_text().splitlines():
        if any(f'/spice/{cell}.spice"' in line for cell in CELLS):
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    fixture = folder / "fixture.inc"
    fixture.write_text("\n".join(lines) + "\n")
    return simulate(compose("channel.sp", "channel", folder, FIXTURE=fixture), ("start", "period"))


def table(at, values):
    return {"at": list(at), "values": list(values)}


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                 "SIGNOFF_VCM", "SIGNOFF_VA") if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    amplitude = float(os.environ["SIGNOFF_VA"])
    try:
        levels = taps(folder)
        buffers = [buffer(folder, r) for r in LOOP_RESISTANCES]
        loops = [loop_opened(folder, r) for r in LOOP_RESISTANCES]
        trim = LOOP_RESISTANCES.index(TRIM)
        slopes, trips, delays = ramps(folder, levels, amplitude, loops[trim]["capacitance"])
        leakage, offset_dc, spectra = noise(folder)
        transistors = channel(folder)
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    data = {
        "corner": os.environ["SIGNOFF_CORNER"],
        "capacitance": loops[trim]["capacitance"],
        "shunt": SHUNT,
        "ref_cm": levels["ref_cm"], "ref_hi": levels["ref_hi"], "ref_lo": levels["ref_lo"],
        "tap_hi": levels["tap_hi"], "tap_lo": levels["tap_lo"],
        "trip_hi": trips["trip_hi"], "trip_lo": trips["trip_lo"],
        "opamp_gain": loops[trim]["gain"],
        "leakage": leakage,
        "rz": loops[trim]["rz"],
        "sum_hi": table(LOOP_RESISTANCES, [loop["sum_hi"] for loop in loops]),
        "sum_lo": table(LOOP_RESISTANCES, [loop["sum_lo"] for loop in loops]),
        "level_hi": table(LOOP_RESISTANCES, [b["level_hi"] for b in buffers]),
        "level_lo": table(LOOP_RESISTANCES, [b["level_lo"] for b in buffers]),
        "buffer_delay_rise": table(LOOP_RESISTANCES, [b["delay_rise"] for b in buffers]),
        "buffer_delay_fall": table(LOOP_RESISTANCES, [b["delay_fall"] for b in buffers]),
        "ceff": table(LOOP_RESISTANCES, [loop["ceff"] for loop in loops]),
        "excursion_rise": table(LOOP_RESISTANCES, [loop["excursion_rise"] for loop in loops]),
        "excursion_fall": table(LOOP_RESISTANCES, [loop["excursion_fall"] for loop in loops]),
        "delay_rise": table(slopes, delays["rise"]),
        "delay_fall": table(slopes, delays["fall"]),
        "noise": spectra,
    }
    (folder / "params.json").write_text(json.dumps(data, indent=1) + "\n")
    (folder / "loops.json").write_text(json.dumps(loops, indent=1) + "\n")

    try:
        params = model.load(folder / "params.json")
        predicted = model.period(params, TRIM)
        terms = model.shares(params, TRIM)
        noise_estimate = model.jitter(params, TRIM)
    except model.ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    measured = transistors["period"]
    error = 100 * abs(measured / predicted - 1)
    print(f"rf_err_pct = {error:.5f}")
    print(f"rf_model = {TRIM / predicted:.6e}")
    print(f"rf_transistors = {TRIM / measured:.6e}")
    print(f"period_model_us = {predicted * 1e6:.6f}")
    print(f"period_transistors_us = {measured * 1e6:.6f}")
    for name, value in terms.items():
        print(f"share_{name}_pct = {value:.5f}")
    print(f"cp_sensitivity_pct_per_pf = {model.shunt_sensitivity(params, TRIM):.4f}")
    print(f"jitter_sensor_ns_est = {noise_estimate['sensor'] * 1e9:.4g}")
    print(f"jitter_opamp_ns_est = {noise_estimate['opamp'] * 1e9:.4g}")
    print(f"capacitance_pf = {params.capacitance * 1e12:.5f}")
    print(f"ceff_pf = {params.ceff(TRIM) * 1e12:.4f}")
    print(f"rz_ohm = {params.rz:.1f}")
    print(f"gain_ratio = {(params.tap_hi - params.tap_lo) / (params.ref_hi - params.ref_lo):.6f}")
    print(f"trip_offset_hi_mv = {(params.trip_hi - params.tap_hi) * 1e3:.4f}")
    print(f"trip_offset_lo_mv = {(params.trip_lo - params.tap_lo) * 1e3:.4f}")
    print(f"leakage_pa = {params.leakage * 1e12:.4g}")
    print(f"opamp_offset_mv = {((params.sum_hi(TRIM) + params.sum_lo(TRIM)) / 2 - params.ref_cm) * 1e3:.4f}")
    print(f"opamp_step_mv = {(params.sum_hi(TRIM) - params.sum_lo(TRIM)) * 1e3:.4f}")
    print(f"opamp_gain = {params.opamp_gain:.1f}")
    print(f"opamp_offset_dc_mv = {(offset_dc) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
