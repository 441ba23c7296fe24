"""Oscillator period from a waveform that ngspice wrote with wrdata.

The file holds rows of (time, value) pairs, one pair for each saved vector.
Crossings of a level are interpolated linearly between samples.
"""

import argparse
import math
import sys
from pathlib import Path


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the period of a wrdata waveform on both edges.")
    parser.add_argument("file", type=Path)
    parser.add_argument("--level", type=float, required=True)
    parser.add_argument("--column", type=int, default=0, help="which saved vector, from 0")
    parser.add_argument("--skip", type=int, default=0, help="crossings to leave out at the start")
    parser.add_argument("--name", default="period", help="prefix of the printed figures")
    args = parser.parse_args(argv)
    try:
        times, values = read_wrdata(args.file, args.column)
        for edge in ("rise", "fall"):
            print(f"{args.name}_{edge} = {period(times, values, args.level, edge, args.skip):.9e}")
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
