#!/usr/bin/env python3
"""Self-checking bench of the reciprocal counter, driven in Icarus with the osc periods of the model sweep."""

import argparse
import csv
import math
import os
import random
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "rdc_counter.sv"
TESTBENCH = ROOT / "benches" / "counter_tb.sv"
TABLE = Path("doc/results/model_sweep.csv")
COLUMNS = ("corner", "resistance_ohm", "period_ns", "high_ns")
CORNERS = ("tt", "ss", "ff")
LOWEST, HIGHEST = 10e3, 1e9

CLOCK_PS = 31250
FIRST_EDGE_PS = CLOCK_PS // 2
FULL = 2**24 - 1
PERIODS = {0: 1, 1: 4, 2: 16, 3: 16}
GAP_PS = 8 * CLOCK_PS
SEED = 1
JITTER = 0.03


class BenchError(Exception):
    """A bench that can't run: a bad table, a failed compile or simulation, an unread log."""


def read_table(path):
    """Rows of the model sweep by corner, as (ohms, period_ps, high_ps), lowest resistance first."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"can't read the model table {path}: {error}") from error

    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    rows = list(csv.reader(lines))
    if not rows:
        raise BenchError(f"{path} has no header")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    index = {name: header.index(name) for name in COLUMNS}

    table = {corner: {} for corner in CORNERS}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise BenchError(f"{path} data row {number - 1} has {len(row)} fields for {len(header)} columns")
        corner = row[index["corner"]].strip()
        if corner not in CORNERS:
            raise BenchError(f"{path} data row {number - 1} has the corner {corner!r}")
        try:
            ohms, period_ns, high_ns = (float(row[index[name]]) for name in COLUMNS[1:])
        except ValueError as error:
            raise BenchError(f"{path} data row {number - 1}: {error}") from error
        if not all(math.isfinite(value) and value > 0 for value in (ohms, period_ns, high_ns)):
            raise BenchError(f"{path} data row {number - 1} has a value that is not a positive number")
        if not 2 * CLOCK_PS <= high_ns * 1e3 <= period_ns * 1e3 - 2 * CLOCK_PS:
            raise BenchError(f"{path} data row {number - 1}: osc high for {high_ns} ns of {period_ns} ns, "
                             "a phase shorter than two clock cycles")
        if ohms in table[corner]:
            raise BenchError(f"{path} has {ohms:g} ohm twice at {corner}")
        table[corner][ohms] = (ohms, period_ns * 1e3, high_ns * 1e3)

    for corner in CORNERS:
        values = sorted(table[corner])
        if not values:
            raise BenchError(f"{path} has no row at {corner}")
        for end in (LOWEST, HIGHEST):
            if not any(math.isclose(ohms, end, rel_tol=1e-3) for ohms in values):
                raise BenchError(f"{path} has no {end:g} ohm row at {corner}")
        table[corner] = [table[corner][ohms] for ohms in values]
    return table


def nearest(rows, ohms):
    return min(rows, key=lambda row: abs(math.log(row[0] / ohms)))


def label(ohms):
    return f"{ohms / 1e6:.3g}M" if ohms >= 1e6 else f"{ohms / 1e3:.3g}k"


class Stimulus:
    """Timed events for counter_tb.sv, one per line: time in ps, event, value."""

    def __init__(self, seed):
        self.random = random.Random(seed)
        self.events = []
        self.now = 1e6 + self.random.uniform(0, CLOCK_PS)
        self.overflows = 0
        self.add(1000, "rst", 0)
        self.add(1000, "nsel", 0)

    def add(self, when, event, value):
        ps = round(when)
        if (ps - FIRST_EDGE_PS) % CLOCK_PS == 0:
            ps += 1
        self.events.append((ps, event, value))

    def case(self, name):
        self.add(self.now, "case", name)

    def period(self, period_ps, high_ps, high_event=None, low_event=None):
        """One osc period from the rise at now. A control event sits in the middle of its phase,
        which is stretched to keep it clear of both rises."""
        rise = self.now
        low_ps = period_ps - high_ps
        if high_event:
            high_ps = max(high_ps, 2 * GAP_PS)
        if low_event:
            low_ps = max(low_ps, 2 * GAP_PS)
        self.add(rise, "osc", 1)
        if high_event:
            self.add(rise + high_ps / 2, *high_event)
        self.add(rise + high_ps, "osc", 0)
        if low_event:
            self.add(rise + high_ps + low_ps / 2, *low_event)
        self.now = rise + high_ps + low_ps

    def periods(self, row, count, jitter=0.0):
        _, period_ps, high_ps = row
        for _ in range(count):
            scale = 1 + self.random.gauss(0, jitter) if jitter else 1
            self.period(period_ps * scale, high_ps * scale)

    def text(self):
        lines = [f"{when} {event} {value}" for when, event, value in sorted(self.events, key=lambda item: item[0])]
        lines.append(f"{round(self.now + GAP_PS)} end 0")
        return "\n".join(lines) + "\n"


def build(table, seed=SEED):
    stimulus = Stimulus(seed)
    tt = table["tt"]
    medium = nearest(tt, 100e3)

    # reset released in either osc phase, with gates of one, four and sixteen periods
    stimulus.case("reset_high")
    stimulus.periods(medium, 3)
    stimulus.period(*medium[1:], high_event=("rst", 1))
    stimulus.periods(medium, 5)

    stimulus.case("reset_low")
    stimulus.period(*medium[1:], low_event=("rst", 0))
    stimulus.periods(medium, 2)
    stimulus.period(*medium[1:], low_event=("rst", 1))
    stimulus.periods(medium, 5)

    stimulus.case("reset_high_short")
    shortest = min((table[corner][0] for corner in CORNERS), key=lambda row: row[1])
    stimulus.period(*shortest[1:], low_event=("rst", 0))
    stimulus.periods(shortest, 2)
    stimulus.period(*shortest[1:], high_event=("rst", 1))
    stimulus.periods(shortest, 6)

    stimulus.case("reset_high_nsel2")
    stimulus.period(*tt[0][1:], low_event=("rst", 0))
    stimulus.period(*tt[0][1:], low_event=("nsel", 2))
    stimulus.periods(tt[0], 3)
    stimulus.period(*tt[0][1:], high_event=("rst", 1))
    stimulus.periods(tt[0], 2 * 16 + 1)

    stimulus.case("reset_low_nsel1")
    large = nearest(tt, 1e6)
    stimulus.period(*large[1:], high_event=("rst", 0))
    stimulus.period(*large[1:], high_event=("nsel", 1))
    stimulus.period(*large[1:], low_event=("rst", 1))
    stimulus.periods(large, 2 * 4 + 1)

    # three periods of every row at one period a gate
    for corner in CORNERS:
        rows = table[corner]
        stimulus.case(f"sweep_{corner}")
        stimulus.period(*rows[0][1:], low_event=("nsel", 0))
        for row in rows:
            stimulus.periods(row, 3)

    # 16 periods of the ss 1 GOhm row, cut short once the count has run out
    stimulus.case("overflow")
    slowest = table["ss"][-1]
    if 16 * slowest[1] < (FULL + 64) * CLOCK_PS:
        raise BenchError(f"16 periods of {slowest[1] / 1e6:.6g} us at ss, {slowest[0]:g} ohm, "
                         "stay below the counter's full scale, so the overflow case can't run")
    stimulus.period(*table["ss"][0][1:], low_event=("nsel", 2))
    start = stimulus.now
    before = start + (FULL - 2) * CLOCK_PS - 4 * GAP_PS
    while stimulus.now + slowest[1] < before - GAP_PS:
        stimulus.periods(slowest, 1)
    resume = start + (FULL + 3) * CLOCK_PS + 2 * GAP_PS
    high_ps = min(slowest[2], before - stimulus.now)
    stimulus.period(resume - stimulus.now, high_ps)
    stimulus.overflows += 1

    stimulus.case("overflow_resume")
    stimulus.periods(table["ss"][0], 2 * 16 + 1)

    # each nsel at the shortest period and at 1 MOhm
    for corner in CORNERS:
        for row in (table[corner][0], nearest(table[corner], 1e6)):
            for select in (1, 2, 3, 0):
                stimulus.case(f"nsel{select}_{corner}_{label(row[0])}")
                stimulus.period(*row[1:], low_event=("nsel", select))
                stimulus.periods(row, 2 * PERIODS[select] + 1)

    # nsel changed part-way through a gate, and changed and restored within one period
    stimulus.case("nsel_mid_gate")
    stimulus.period(*medium[1:], low_event=("nsel", 2))
    stimulus.periods(medium, 16 + 7)
    stimulus.period(*medium[1:], high_event=("nsel", 1))
    stimulus.periods(medium, 2 * 4 + 2)
    stimulus.period(*medium[1:], low_event=("nsel", 0))
    stimulus.periods(medium, 3)
    stimulus.period(*medium[1:], high_event=("nsel", 3))
    stimulus.periods(medium, 16 + 5)
    stimulus.period(*medium[1:], low_event=("nsel", 2))
    stimulus.periods(medium, 2 * 16 + 3)
    stimulus.period(*medium[1:], high_event=("nsel", 1), low_event=("nsel", 2))
    stimulus.periods(medium, 16 + 1)

    # seeded period jitter
    stimulus.case("jitter")
    stimulus.period(*medium[1:], low_event=("nsel", 0))
    stimulus.periods(medium, 24, jitter=JITTER)
    stimulus.period(*medium[1:], low_event=("nsel", 1))
    stimulus.periods(medium, 3 * 4 + 1, jitter=JITTER)
    return stimulus


SUMMARY = ("events", "gates", "overflows", "valids", "checks", "failures")


def parse(log):
    """Failure lines, case lines and summary figures of a counter_tb log. Anything else is refused."""
    failures, cases, figures, ended = [], [], {}, False
    for line in log.splitlines():
        if not line.strip():
            continue
        if ended:
            raise BenchError(f"output after the end marker: {line!r}")
        if line.startswith("FAIL "):
            failures.append(line)
        elif line.startswith("ERROR "):
            raise BenchError(f"the testbench stopped: {line[6:]}")
        elif re.fullmatch(r"case \S+ valids \d+ failures \d+", line):
            cases.append(line)
        elif line == "counter_tb end":
            ended = True
        else:
            match = re.fullmatch(r"counter_tb (\w+) = (\d+)", line)
            if not match or match.group(1) not in SUMMARY or match.group(1) in figures:
                raise BenchError(f"unparsed line in the testbench output: {line!r}")
            figures[match.group(1)] = int(match.group(2))
    if not ended:
        raise BenchError("the testbench did not reach its end")
    absent = [name for name in SUMMARY if name not in figures]
    if absent:
        raise BenchError(f"the testbench printed no {', '.join(absent)}")
    if figures["failures"] != len(failures):
        raise BenchError(f"the testbench counted {figures['failures']} failures and printed {len(failures)}")
    if figures["checks"] == 0:
        raise BenchError("the testbench made no check")
    return failures, cases, figures


def run(command, folder, name):
    """Run a tool in the run folder, keeping its output there."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"can't start {command[0]}: {error}") from error
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-4000:] + done.stderr[-4000:])
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {folder / (name + '.log')}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking counter bench on the model sweep's osc periods.")
    parser.add_argument("table", nargs="?", type=Path, default=None,
                        help=f"model sweep CSV (default {TABLE})")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set; the bench writes its files only into a run folder")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        table = read_table(args.table if args.table else ROOT / TABLE)

        stimulus = build(table)
        (folder / "counter_tb.stim").write_text(stimulus.text())
        planned = len(stimulus.events) + 1

        run(["iverilog", "-g2012", "-o", str(folder / "counter_tb.vvp"), "-s", "counter_tb",
             str(RTL), str(TESTBENCH)], folder, "iverilog")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        log = run(["vvp", "-n", str(folder / "counter_tb.vvp"), f"+stimulus={folder / 'counter_tb.stim'}"],
                  folder, "vvp")
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

        failures, cases, figures = parse(log)
        if figures["events"] != planned:
            raise BenchError(f"the testbench read {figures['events']} of {planned} stimulus events")
        if figures["overflows"] != stimulus.overflows:
            raise BenchError(f"the testbench expected {figures['overflows']} overflows, "
                             f"the stimulus drives {stimulus.overflows}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in failures:
        print(line)
    print(f"counter_tb: {len(cases)} cases, {stimulus.now / 1e9:.1f} ms simulated in {seconds:.1f} s of vvp CPU")
    for name in ("gates", "overflows", "valids", "checks"):
        print(f"{name} = {figures[name]}")
    print(f"failures = {figures['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
