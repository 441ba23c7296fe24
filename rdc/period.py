"""Oscillator period from a waveform that ngspice wrote with wrdata.

The file holds rows of (time, value) pairs, one pair for each saved vector.
Crossings of a level are interpolated linearly between samples.
"""

import argparse
import math
import sys
from pathlib import Path


# the comparator leaves its linear range within about 100 uV, which the integrator ramp
# va/(R*C) crosses in BAND*R*C/va; near a reversal the step is a tenth of that, at least FLOOR
BAND = 100e-6
CAPACITANCE = 20e-12
AMPLITUDE = 0.4
FLOOR = 0.1e-9

# shares of the nominal period: edges before SETTLE are the start settling, a level shorter
# than SHORTEST is a runt, and the fine-step windows reach REACH either side of a reversal
SETTLE = 1 / 20
SHORTEST = 1 / 10
REACH = 1 / 100


class WaveformError(ValueError):
    """The file is missing, garbled, or has too few edges for a period."""


def read_wrdata(path, column=0):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    times, values = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(numbers) % 2 or len(numbers) < 2 * (column + 1):
            raise WaveformError(f"{path}:{number}: expected time and value pairs, found {len(numbers)} numbers")
        if not all(map(math.isfinite, numbers)):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        time, value = numbers[2 * column], numbers[2 * column + 1]
        if times and time < times[-1]:
            raise WaveformError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    return times, values


def crossings(times, values, level, edge):
    """Times at which the waveform crosses level upwards (edge 'rise') or downwards ('fall')."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    sign = 1 if edge == "rise" else -1
    found = []
    for index in range(1, len(times)):
        before, after = sign * (values[index - 1] - level), sign * (values[index] - level)
        if before < 0 <= after and after != before:
            share = -before / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def period(times, values, level, edge, skip=0):
    """Mean period between successive crossings on one edge, after skipping the first few."""
    found = crossings(times, values, level, edge)[skip:]
    if len(found) < 2:
        raise WaveformError(f"{len(found)} {edge} crossings of {level} after skipping {skip}; a period needs two")
    return (found[-1] - found[0]) / (len(found) - 1)


def fine_step(resistance):
    """Time step that resolves the comparator's decision at this sensor resistance."""
    if resistance <= 0:
        raise ValueError("the resistance must be positive")
    return max(FLOOR, BAND * resistance * CAPACITANCE / AMPLITUDE / 10)


def reversals(times, values, level):
    """Every crossing of level in time order, as (time, edge)."""
    found = [(time, "rise") for time in crossings(times, values, level, "rise")]
    found += [(time, "fall") for time in crossings(times, values, level, "fall")]
    return sorted(found)


def refuse_runts(found, after, shortest):
    """Fail on any level, after the given time, that lasts less than shortest.

    A level that short is a reversal that split in two, and a period taken across it is wrong.
    """
    times = [time for time, _ in found if time > after]
    for start, end in zip(times, times[1:]):
        if end - start < shortest:
            raise WaveformError(f"a level from {start:.6e} s lasts {end - start:.3e} s, less than {shortest:.3e} s")


def cycle(found, after, first_rise=False):
    """Start and length of the first whole cycle after the given time, from rise to rise.

    The cycle starts at the first rise that follows the first fall after that time, or with
    first_rise at the first rise itself (a counter gate that opens on the first rising edge).
    """
    start = after
    if not first_rise:
        falls = [time for time, edge in found if edge == "fall" and time > after]
        if not falls:
            raise WaveformError(f"no falling edge after {after:.6e} s")
        start = falls[0]
    rises = [time for time, edge in found if edge == "rise" and time > start]
    if len(rises) < 2:
        raise WaveformError(f"{len(rises)} rising edges after {start:.6e} s; a period needs two")
    return rises[0], rises[1] - rises[0]


def marks(found, reach, step, stop):
    """Time and value pairs of a flat marker source with a breakpoint every step within reach of each crossing.

    ngspice lands on every corner of a PWL source, so the marker holds the time step to step there.
    """
    if step <= 0 or reach <= 0 or stop <= 0:
        raise ValueError("reach, step and stop must be positive")
    points = set()
    for time, _ in found:
        start, end = max(0.0, time - reach), min(stop, time + reach)
        count = int((end - start) / step + 1e-6)
        points.update(round(start + index * step, 15) for index in range(count + 1))
    points.update((0.0, stop))
    pairs = []
    for time in sorted(points):
        pairs += [time, 0.0]
    return pairs


def write_raw(path, name, values):
    """One vector in ngspice's ASCII raw format, for the deck's load command."""
    lines = ["Title: " + name, "Date: none", "Plotname: " + name, "Flags: real", "No. Variables: 1",
             f"No. Points: {len(values)}", "Variables:", f"\t0\t{name}\tnotype", "Values:"]
    lines += [f" {index}\t{value:.12e}" for index, value in enumerate(values)]
    Path(path).write_text("\n".join(lines) + "\n")


def refuse_unresolved(found, reference, after, reach):
    """Fail on a crossing after the given time with no reference crossing within reach.

    The reference crossings placed the fine steps, so such a crossing was taken at the coarse step.
    """
    marked = [time for time, _ in reference]
    for time, _ in found:
        if time > after and not any(abs(time - other) <= reach for other in marked):
            raise WaveformError(f"the reversal at {time:.6e} s lies outside every fine-step window")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Periods and reversals of a wrdata waveform.")
    commands = parser.add_subparsers(dest="command", required=True)

    edges = commands.add_parser("edges", help="mean period on both edges")
    edges.add_argument("--skip", type=int, default=0, help="crossings to leave out at the start")
    edges.add_argument("--name", default="period", help="prefix of the printed figures")

    window = commands.add_parser("marks", help="breakpoints of a marker source around each reversal")
    window.add_argument("--resistance", type=float, required=True, help="sensor, ohm; sets the fine step")
    window.add_argument("--stop", type=float, required=True, help="end of the transient, s")
    window.add_argument("--out", type=Path, required=True, help="raw file that holds the vector marks")

    single = commands.add_parser("cycle", help="one period, refusing runts and unresolved reversals")
    single.add_argument("--after", type=float, help="edges before this time are left out, s (default a "
                                                    "twentieth of the period)")
    single.add_argument("--reference", type=Path, help="waveform whose reversals placed the fine steps")
    single.add_argument("--first-rise", action="store_true", help="start at the first rise after --after")

    step = commands.add_parser("step", help="print the fine step for a sensor resistance")
    step.add_argument("--resistance", type=float, required=True, help="sensor, ohm")

    for command in (edges, window, single):
        command.add_argument("file", type=Path)
        command.add_argument("--level", type=float, required=True)
        command.add_argument("--column", type=int, default=0, help="which saved vector, from 0")
    for command in (window, single):
        command.add_argument("--period", type=float, required=True, help="nominal period, s")
    args = parser.parse_args(argv)

    if args.command == "step":
        print(f"{fine_step(args.resistance):.6e}")
        return 0
    try:
        times, values = read_wrdata(args.file, args.column)
        if args.command == "edges":
            for edge in ("rise", "fall"):
                print(f"{args.name}_{edge} = {period(times, values, args.level, edge, args.skip):.9e}")
        elif args.command == "marks":
            pairs = marks(reversals(times, values, args.level), REACH * args.period,
                          fine_step(args.resistance), args.stop)
            write_raw(args.out, "marks", pairs)
            print(f"{len(pairs) // 2} breakpoints")
        else:
            after = SETTLE * args.period if args.after is None else args.after
            found = reversals(times, values, args.level)
            refuse_runts(found, after, SHORTEST * args.period)
            if args.reference is not None:
                reference = reversals(*read_wrdata(args.reference, args.column), args.level)
                refuse_unresolved(found, reference, after, REACH * args.period)
            start, length = cycle(found, after, args.first_rise)
            print(f"{start:.12e} {length:.12e}")
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
