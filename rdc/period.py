"""Oscillator period from a waveform that ngspice wrote with wrdata.

The file holds rows of (time, value) pairs, one pair for each saved vector.
Crossings of a level are interpolated linearly between samples.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path


# the comparator leaves its linear range within about 100 uV, which the integrator ramp
# va/(R*C) crosses in BAND*R*C/va; near a reversal the step is a tenth of that, at least FLOOR
BAND = 100e-6
CAPACITANCE = 20e-12
AMPLITUDE = 0.4
FLOOR = 0.1e-9

# shares of the nominal period: edges before SETTLE are the start settling, a level shorter
# than SHORTEST is a runt, and the fine-step windows reach REACH either side of a reversal, or
# REACH_STEPS fine steps where that is more. In the sign-off runs the coarse pass's reversals lay up
# to a 710th of the period from the fine pass's at 1 MOhm (ff, 85 C), a 706th at 10 MOhm and a 520th
# at 100 MOhm (ff), and a 740th at 10 kOhm (ss), which the fifty steps cover.
SETTLE = 1 / 20
SHORTEST = 1 / 10
REACH = 1 / 250
REACH_STEPS = 50


class WaveformError(ValueError):
    """The file is missing, garbled, or has too few edges for a period."""


class DeckError(ValueError):
    """A run deck that can't be split into the channel and its counter."""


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


def reach(period, resistance):
    """How far the fine-step window reaches either side of a reversal, s."""
    if period <= 0:
        raise ValueError("the period must be positive")
    return max(REACH * period, REACH_STEPS * fine_step(resistance))


def reversals(times, values, level):
    """Every crossing of level in time order, as (time, edge)."""
    found = [(time, "rise") for time in crossings(times, values, level, "rise")]
    found += [(time, "fall") for time in crossings(times, values, level, "fall")]
    return sorted(found)


def debounce(found, shortest):
    """The reversals with every level shorter than shortest taken out with both its edges.

    The coarse pass can split a reversal that its step does not resolve, most of all when gsel
    changes the threshold during a decision that the coarse step draws out; the fine pass that
    follows resolves it, and refuse_runts still holds the fine pass to whole levels.
    """
    kept = list(found)
    index = 1
    while index < len(kept):
        if kept[index][0] - kept[index - 1][0] >= shortest:
            index += 1
        elif index + 1 < len(kept) and kept[index + 1][0] - kept[index][0] < shortest:
            # a reversal split in three: keep its first edge
            del kept[index:index + 2]
            index = max(1, index - 1)
        else:
            # a lone short level, such as the start's chatter: take out both its edges
            del kept[index - 1:index + 1]
            index = max(1, index - 1)
    return kept


def refuse_runts(found, after, shortest):
    """Fail on any level, after the given time, that lasts less than shortest.

    A level that short is a reversal that split in two, and a period taken across it is wrong.
    """
    times = [time for time, _ in found if time > after]
    for start, end in zip(times, times[1:]):
        if end - start < shortest:
            raise WaveformError(f"a level from {start:.6e} s lasts {end - start:.3e} s, less than {shortest:.3e} s")


def cycle(found, after, first_rise=False, from_fall=False):
    """Start and length of the first whole cycle after the given time, from rise to rise.

    The cycle starts at the first rise that follows the first fall after that time, or with
    first_rise at the first rise itself (a counter gate that opens on the first rising edge). With
    from_fall it runs from the first fall after that time to the next fall.
    """
    if from_fall:
        falls = [time for time, edge in found if edge == "fall" and time > after]
        if len(falls) < 2:
            raise WaveformError(f"{len(falls)} falling edges after {after:.6e} s; a period needs two")
        return falls[0], falls[1] - falls[0]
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
        if start >= end:
            continue
        count = int((end - start) / step + 1e-6)
        points.update(round(start + index * step, 15) for index in range(count + 1))
    points.update((0.0, stop))
    pairs = []
    for time in sorted(points):
        pairs += [time, 0.0]
    return pairs


def edge_stop(found, count, after, reach, edge="rise"):
    """End of a pass that must take in the given number of edges of one kind after a time, plus reach."""
    if count < 1:
        raise ValueError(f"the count of {edge} edges must be at least one")
    times = [time for time, kind in found if kind == edge and time > after]
    if len(times) < count:
        raise WaveformError(f"{len(times)} {edge} edges after {after:.6e} s; the pass needs {count}")
    return times[count - 1] + reach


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


# nodes of each kind of element at the top level; x, a and the controlled sources are read apart
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "j": 3, "m": 4}
GROUND = {"0", "gnd"}


def logical_lines(text):
    """The deck's lines with each + continuation joined to its line, as (first index, last index, text)."""
    lines = text.splitlines()
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            first, _, body = joined[-1]
            joined[-1] = (first, index, body + " " + line[1:])
        else:
            joined.append((index, index, line))
    return lines, joined


def element_nodes(line):
    """The nodes of one top-level analog element."""
    words = re.sub(r"\([^)]*\)", " ", line).split()
    name = words[0].lower()
    kind = name[0]
    if kind == "x":
        bare = [word for word in words[1:] if "=" not in word]
        if len(bare) < 2:
            raise DeckError(f"{words[0]}: no nodes before its subcircuit")
        return bare[:-1]
    if kind in ("e", "g"):
        count = 2 if len(words) < 5 or any(mark in " ".join(words[3:5]) for mark in "={") else 4
    elif kind in NODE_COUNTS:
        count = NODE_COUNTS[kind]
    else:
        raise DeckError(f"{words[0]}: an element of kind {kind!r} that the split can't read")
    if len(words) < count + 1:
        raise DeckError(f"{words[0]}: fewer than {count} nodes")
    return words[1:count + 1]


def code_model_ports(line):
    """Name, port groups and model of an XSPICE instance such as 'aadc [a b] [c d] bridge'."""
    groups = [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]
    rest = re.sub(r"\[[^\]]*\]", " ", line).split()
    if len(rest) < 2:
        raise DeckError(f"{line.split()[0]}: no model named")
    if not groups:
        groups = [[word] for word in rest[1:-1]]
    return rest[0], groups, rest[-1].lower()


def strip_control(text):
    """The run deck without its .control block and its closing .end, everything else kept."""
    lines, joined = logical_lines(text)
    keep = [True] * len(lines)
    depth, control = 0, False
    for first, last, body in joined[1:]:
        word = body.split()[0].lower() if body.split() else ""
        drop = False
        if control:
            drop = True
            control = word != ".endc"
        elif word == ".control":
            drop = control = True
        elif word.startswith(".subckt"):
            depth += 1
        elif word.startswith(".ends"):
            depth -= 1
        elif word == ".end" and depth == 0:
            drop = True
        if drop:
            keep[first:last + 1] = [False] * (last - first + 1)
    if control:
        raise DeckError("a .control block without its .endc")
    return "\n".join(line for line, kept in zip(lines, keep) if kept) + "\n"


def split_counter(text, probe="osc"):
    """The run deck without its .control block, its code models and the sources that feed only them.

    The code models may read analog nodes through adc_bridge and square, and drive them through
    dac_bridge and square; the split refuses a deck in which a kept element touches a node that a
    code model drives, or which holds a code model of any other kind with analog ports.
    """
    lines, joined = logical_lines(strip_control(text))
    keep = [True] * len(lines)
    models, instances, elements = {}, [], []
    depth = 0
    for first, last, body in joined[1:]:
        word = body.split()[0].lower() if body.split() else ""
        if word.startswith(".subckt"):
            depth += 1
        elif word.startswith(".ends"):
            depth -= 1
        elif word == ".model":
            parts = body.replace("(", " ").split()
            if len(parts) >= 3:
                models[parts[1].lower()] = (parts[2].lower(), first, last)
        elif depth == 0 and word and word[0] == "a":
            instances.append((first, last) + code_model_ports(body))
            keep[first:last + 1] = [False] * (last - first + 1)
        elif depth == 0 and word and word[0].isalpha():
            elements.append((first, last, body.split()[0], element_nodes(body)))
    if not instances:
        raise DeckError("the deck holds no code model to leave out")

    read, driven = set(), set()
    for _, _, name, groups, model in instances:
        if model not in models:
            raise DeckError(f"{name}: its model {model} is not in the deck")
        kind, first, last = models[model]
        if kind in ("adc_bridge", "square"):
            read.update(node.lower() for node in groups[0])
        if kind in ("dac_bridge", "square"):
            driven.update(node.lower() for node in groups[-1])
        if kind not in ("adc_bridge", "dac_bridge", "square") and not kind.startswith("d_"):
            raise DeckError(f"{name}: a code model of kind {kind} whose ports the split can't sort")
        keep[first:last + 1] = [False] * (last - first + 1)

    # sources and loads connected only to the counter's inputs go with it
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for *_, nodes in elements:
        tied = [node.lower() for node in nodes if node.lower() not in GROUND]
        for node in tied[1:]:
            parent[root(node)] = root(tied[0])
    probe_root = root(probe.lower())
    served = {root(node) for node in read} - {probe_root}
    for first, last, name, nodes in elements:
        tied = [node.lower() for node in nodes if node.lower() not in GROUND]
        if tied and root(tied[0]) in served:
            keep[first:last + 1] = [False] * (last - first + 1)
        elif driven.intersection(tied):
            raise DeckError(f"{name} reads {sorted(driven.intersection(tied))[0]}, which a code model drives")
    if not any(probe.lower() in [node.lower() for node in nodes] for _, _, _, nodes in elements):
        raise DeckError(f"no analog element is connected to {probe}")
    return "\n".join(line for line, kept in zip(lines, keep) if kept) + "\n"


def coarse_deck(text, stop, step, largest, wave, probe="osc", keep_counter=False):
    """The channel alone, or with keep_counter the whole deck, with a control block that runs the
    coarse transient and writes the probe."""
    control = [".control", "set num_threads=1", f"save v({probe})",
               f"tran {step:.6e} {stop:.6e} 0 {largest:.6e}", f"wrdata {wave} v({probe})", ".endc", ".end"]
    body = strip_control(text) if keep_counter else split_counter(text, probe)
    return body + "\n".join(control) + "\n"


def fine_stop(found, stop, reach, after=None, tail=None, gates=1):
    """End of the fine pass: stop, or with after and tail the close of the last of the given number of
    whole cycles from the first rise after the given time, plus reach and tail."""
    if after is None or tail is None:
        return stop
    if tail <= 0:
        raise ValueError("the tail must be positive")
    if gates < 1:
        raise ValueError("the fine pass needs at least one whole cycle")
    rises = [time for time, edge in found if edge == "rise" and time > after]
    if len(rises) < gates + 1:
        raise WaveformError(f"{len(rises)} rising edges after {after:.6e} s; {gates} whole cycles need {gates + 1}")
    return min(stop, rises[gates] + reach + tail)


def run_coarse(deck, wave, stop, period, simulator="ngspice", keep_counter=False):
    """Run the coarse pass of a run deck in its own ngspice process, and read the probe's waveform.

    The pass runs in the deck's folder, where it writes coarse.sp, coarse.log and the waveform
    under the name given. Its step is a thousandth of the period, as in the period benches' first pass.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise DeckError(f"{deck}: no such file")
    if stop <= 0 or period <= 0:
        raise ValueError("stop and period must be positive")
    folder = deck.parent
    wave = folder / Path(wave).name
    wave.unlink(missing_ok=True)
    largest = period / 1000
    (folder / "coarse.sp").write_text(coarse_deck(deck.read_text(errors="replace"), stop, largest / 10, largest,
                                                  wave.name, keep_counter=keep_counter))
    with open(folder / "coarse.log", "w") as log:
        done = subprocess.run([simulator, "-b", "coarse.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    errors = [line for line in (folder / "coarse.log").read_text(errors="replace").splitlines()
              if line.lower().startswith("error")]
    if done.returncode != 0 or errors or not wave.is_file():
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise DeckError(f"the coarse pass failed ({reason}); see {folder / 'coarse.log'}")
    return read_wrdata(wave)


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
    window.add_argument("--through-rise", type=int, help="end the marks a reach after this rising edge, counted "
                                                         "from a twentieth of the period, and print that time")
    window.add_argument("--through-fall", type=int, help="the same with falling edges")

    single = commands.add_parser("cycle", help="one period, refusing runts and unresolved reversals")
    single.add_argument("--after", type=float, help="edges before this time are left out, s (default a "
                                                    "twentieth of the period)")
    single.add_argument("--reference", type=Path, help="waveform whose reversals placed the fine steps")
    single.add_argument("--first-rise", action="store_true", help="start at the first rise after --after")
    single.add_argument("--from-fall", action="store_true", help="run from the first fall after --after to the next")
    single.add_argument("--resistance", type=float, help="sensor, ohm; sets the reach of the fine-step windows")

    step = commands.add_parser("step", help="print the fine step for a sensor resistance")
    step.add_argument("--resistance", type=float, required=True, help="sensor, ohm")

    coarse = commands.add_parser("coarse", help="run deck's coarse pass without its counter, then its marks; "
                                                "prints the end of the fine pass")
    coarse.add_argument("deck", type=Path, help="the run deck")
    coarse.add_argument("--wave", type=Path, required=True, help="name of the coarse pass's waveform, beside the deck")
    coarse.add_argument("--resistance", type=float, required=True, help="sensor, ohm; sets the fine step")
    coarse.add_argument("--stop", type=float, required=True, help="end of the coarse transient, s")
    coarse.add_argument("--out", type=Path, required=True, help="raw file that holds the vector marks")
    coarse.add_argument("--after", type=float, help="the gate opens at the first rise after this, s")
    coarse.add_argument("--tail", type=float, help="time the fine pass runs on after the gate closes, s")
    coarse.add_argument("--keep-counter", action="store_true", help="run the coarse pass with the counter, "
                                                                     "where the counter drives the channel")
    coarse.add_argument("--gates", type=int, default=1, help="the fine pass ends after this many whole cycles "
                                                             "from the first rise after --after")

    listed = commands.add_parser("rises", help="rising edges after a time, refusing runts and unresolved reversals")
    listed.add_argument("--after", type=float, required=True, help="edges before this time are left out, s")
    listed.add_argument("--count", type=int, required=True, help="how many rising edges to print")
    listed.add_argument("--reference", type=Path, required=True, help="waveform whose reversals placed the fine steps")
    listed.add_argument("--resistance", type=float, required=True, help="sensor, ohm; sets the windows' reach")

    for command in (edges, window, single, listed):
        command.add_argument("file", type=Path)
        command.add_argument("--column", type=int, default=0, help="which saved vector, from 0")
    for command in (edges, window, single, coarse, listed):
        command.add_argument("--level", type=float, required=True)
    for command in (window, single, coarse, listed):
        command.add_argument("--period", type=float, required=True, help="nominal period, s")
    args = parser.parse_args(argv)

    if args.command == "step":
        print(f"{fine_step(args.resistance):.6e}")
        return 0
    if args.command == "coarse":
        args.out.unlink(missing_ok=True)
        if args.tail is not None and args.tail <= 0:
            print("error: the tail must be positive", file=sys.stderr)
            return 1
        try:
            found = debounce(reversals(*run_coarse(args.deck, args.wave, args.stop, args.period,
                                                   keep_counter=args.keep_counter), args.level),
                             SHORTEST * args.period)
            window = reach(args.period, args.resistance)
            stop = fine_stop(found, args.stop, window, args.after, args.tail, args.gates)
            pairs = marks(found, window, fine_step(args.resistance), stop)
            write_raw(args.out, "marks", pairs)
        except (ValueError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{stop:.12e}")
        return 0
    try:
        times, values = read_wrdata(args.file, args.column)
        if args.command == "edges":
            for edge in ("rise", "fall"):
                print(f"{args.name}_{edge} = {period(times, values, args.level, edge, args.skip):.9e}")
        elif args.command == "marks":
            args.out.unlink(missing_ok=True)
            found = debounce(reversals(times, values, args.level), SHORTEST * args.period)
            stop = args.stop
            window = reach(args.period, args.resistance)
            through = [(count, edge) for count, edge in ((args.through_rise, "rise"), (args.through_fall, "fall"))
                       if count is not None]
            if len(through) > 1:
                raise ValueError("--through-rise and --through-fall exclude each other")
            for count, edge in through:
                stop = min(stop, edge_stop(found, count, SETTLE * args.period, window, edge))
            pairs = marks(found, window, fine_step(args.resistance), stop)
            write_raw(args.out, "marks", pairs)
            print(f"{stop:.12e}" if through else f"{len(pairs) // 2} breakpoints")
        else:
            after = SETTLE * args.period if args.after is None else args.after
            checked = min(after, SETTLE * args.period)
            found = reversals(times, values, args.level)
            refuse_runts(found, checked, SHORTEST * args.period)
            if args.reference is not None:
                if args.resistance is None:
                    raise ValueError("--reference needs --resistance, which sets the windows' reach")
                # the windows were placed on the coarse pass's reversals without its short levels
                reference = debounce(reversals(*read_wrdata(args.reference, args.column), args.level),
                                     SHORTEST * args.period)
                refuse_unresolved(found, reference, checked, reach(args.period, args.resistance))
            if args.command == "rises":
                rises = [time for time, edge in found if edge == "rise" and time > args.after]
                if len(rises) < args.count:
                    raise WaveformError(f"{len(rises)} rising edges after {args.after:.6e} s; {args.count} asked for")
                print(" ".join(f"{time:.12e}" for time in rises[:args.count]))
            else:
                start, length = cycle(found, after, args.first_rise, args.from_fall)
                print(f"{start:.12e} {length:.12e}")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
