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
COLUMNS = ("corner", "resistance_ohm", "period_ns", "high_ns", "period_g2_ns", "high_g2_ns")
G2_COLUMNS = ("period_g2_ns", "high_g2_ns")
CORNERS = ("tt", "ss", "ff")
LOWEST, HIGHEST = 10e3, 1e9

CLOCK_PS = 31250
FULL = 2**24 - 1
PERIODS = {0: 1, 1: 4, 2: 16, 3: 64}
GAP_PS = 8 * CLOCK_PS
SEED = 1
JITTER = 0.03
PARTS = ("short", "long")
DUAL_SWEEP_TOP = 1e6


class BenchError(Exception):
    """A bench that can't run: a bad table, a failed compile or simulation, an unread log."""


def read_table(path):
    """Rows of the model sweep by corner, as (ohms, period_ps, high_ps, period_g2_ps, high_g2_ps),
    lowest resistance first."""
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
    if any(name in G2_COLUMNS for name in missing):
        raise BenchError(f"{path} has no column {', '.join(missing)}: the two-threshold cases need the "
                         "period and the osc-high phase at G2 of every corner and resistance")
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
            ohms, *phases = (float(row[index[name]]) for name in COLUMNS[1:])
        except ValueError as error:
            raise BenchError(f"{path} data row {number - 1}: {error}") from error
        if not all(math.isfinite(value) and value > 0 for value in (ohms, *phases)):
            raise BenchError(f"{path} data row {number - 1} has a value that is not a positive number")
        for period_ns, high_ns in (phases[0:2], phases[2:4]):
            if not 2 * CLOCK_PS <= high_ns * 1e3 <= period_ns * 1e3 - 2 * CLOCK_PS:
                raise BenchError(f"{path} data row {number - 1}: osc high for {high_ns} ns of {period_ns} ns, "
                                 "a phase shorter than two clock cycles")
        if ohms in table[corner]:
            raise BenchError(f"{path} has {ohms:g} ohm twice at {corner}")
        table[corner][ohms] = (ohms, *(value * 1e3 for value in phases))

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


def group_periods(select, groups=1):
    """Periods from the rise that starts a group until `groups` groups of four gates have ended:
    four gates and the two periods dropped where gsel changes."""
    return groups * (4 * PERIODS[select] + 2)


class Stimulus:
    """Lines for counter_tb.sv. The testbench drives osc itself from the row's phases at G1 and G2,
    following the counter's gsel, so only counts and controls are given here."""

    def __init__(self, seed):
        self.random = random.Random(seed)
        self.lines = [f"start {round(1e6 + self.random.uniform(0, CLOCK_PS))}"]
        self.row = None
        self.overflows = 0

    def case(self, name):
        self.lines.append(f"case {name}")

    def use(self, row):
        if row != self.row:
            _, period_ps, high_ps, period_g2_ps, high_g2_ps = row
            self.lines.append(f"row {high_ps:.3f} {period_ps - high_ps:.3f} {high_g2_ps:.3f} "
                              f"{period_g2_ps - high_g2_ps:.3f}")
            self.row = row

    def period(self, row, high_event=None, low_event=None):
        """One period. A control change sits in the middle of its phase, which is stretched to keep
        it clear of both rises."""
        self.use(row)
        if high_event:
            self.lines.append("high {} {}".format(*high_event))
        if low_event:
            self.lines.append("low {} {}".format(*low_event))
        self.lines.append("period 1 1")

    def periods(self, row, count, jitter=0.0):
        self.use(row)
        if not jitter:
            self.lines.append(f"period {count} 1")
            return
        for _ in range(count):
            self.lines.append(f"period 1 {1 + self.random.gauss(0, jitter):.6f}")

    def enter_dual(self, row, select):
        """Two periods that leave the counter at nsel = select in the two-threshold mode, waiting for
        the rise that starts position 0, whatever state it was in. A period dropped after the first
        restart is taken by the second period's rise."""
        self.period(row, high_event=("dual", 0), low_event=("nsel", select))
        self.period(row, low_event=("dual", 1))

    def overflow(self, row):
        """One period that lasts until the gate in progress has overflowed."""
        self.use(row)
        self.lines.append("overflow")
        self.overflows += 1

    def text(self):
        return "\n".join(self.lines + ["end"]) + "\n"


def build(table, part="short", seed=SEED):
    """The stimulus of one part: the short cases, or the long ones (every row of the table and the
    overflows), each part after the same release from reset."""
    if part not in PARTS:
        raise BenchError(f"no part {part!r}; the parts are {', '.join(PARTS)}")
    stimulus = Stimulus(seed)
    tt = table["tt"]
    medium = nearest(tt, 100e3)
    large = nearest(tt, 1e6)

    # reset released in either osc phase, with gates of one, four and sixteen periods
    stimulus.case("reset_high")
    stimulus.periods(medium, 3)
    stimulus.period(medium, high_event=("rst", 1))
    stimulus.periods(medium, 5)
    if part == "long":
        return long_cases(stimulus, table, large)

    stimulus.case("reset_low")
    stimulus.period(medium, low_event=("rst", 0))
    stimulus.periods(medium, 2)
    stimulus.period(medium, low_event=("rst", 1))
    stimulus.periods(medium, 5)

    stimulus.case("reset_high_short")
    shortest = min((table[corner][0] for corner in CORNERS), key=lambda row: row[1])
    stimulus.period(shortest, low_event=("rst", 0))
    stimulus.periods(shortest, 2)
    stimulus.period(shortest, high_event=("rst", 1))
    stimulus.periods(shortest, 6)

    stimulus.case("reset_high_nsel2")
    stimulus.period(tt[0], low_event=("rst", 0))
    stimulus.period(tt[0], low_event=("nsel", 2))
    stimulus.periods(tt[0], 3)
    stimulus.period(tt[0], high_event=("rst", 1))
    stimulus.periods(tt[0], 2 * 16 + 1)

    stimulus.case("reset_low_nsel1")
    stimulus.period(large, high_event=("rst", 0))
    stimulus.period(large, high_event=("nsel", 1))
    stimulus.period(large, low_event=("rst", 1))
    stimulus.periods(large, 2 * 4 + 1)

    # each nsel at the shortest period and at 1 MOhm
    for corner in CORNERS:
        for row in (table[corner][0], nearest(table[corner], 1e6)):
            for select in (1, 2, 3, 0):
                stimulus.case(f"nsel{select}_{corner}_{label(row[0])}")
                stimulus.period(row, low_event=("nsel", select))
                stimulus.periods(row, 2 * PERIODS[select] + 1)

    # nsel changed part-way through a gate, and changed and restored within one period
    stimulus.case("nsel_mid_gate")
    stimulus.period(medium, low_event=("nsel", 2))
    stimulus.periods(medium, 16 + 7)
    stimulus.period(medium, high_event=("nsel", 1))
    stimulus.periods(medium, 2 * 4 + 2)
    stimulus.period(medium, low_event=("nsel", 0))
    stimulus.periods(medium, 3)
    stimulus.period(medium, high_event=("nsel", 3))
    stimulus.periods(medium, 16 + 5)
    stimulus.period(medium, low_event=("nsel", 2))
    stimulus.periods(medium, 2 * 16 + 3)
    stimulus.period(medium, high_event=("nsel", 1), low_event=("nsel", 2))
    stimulus.periods(medium, 16 + 1)

    # seeded period jitter
    stimulus.case("jitter")
    stimulus.period(medium, low_event=("nsel", 0))
    stimulus.periods(medium, 24, jitter=JITTER)
    stimulus.period(medium, low_event=("nsel", 1))
    stimulus.periods(medium, 3 * 4 + 1, jitter=JITTER)

    # two thresholds: reset released in either osc phase
    stimulus.case("dual_reset_high")
    stimulus.period(medium, low_event=("rst", 0))
    stimulus.period(medium, high_event=("nsel", 0), low_event=("dual", 1))
    stimulus.periods(medium, 2)
    stimulus.period(medium, high_event=("rst", 1))
    stimulus.periods(medium, 1 + group_periods(0, 2))

    stimulus.case("dual_reset_low")
    stimulus.period(large, high_event=("rst", 0))
    stimulus.period(large, high_event=("nsel", 1))
    stimulus.period(large, low_event=("rst", 1))
    stimulus.periods(large, 1 + group_periods(1, 2))

    # dual set part-way through a gate of the one-threshold mode
    stimulus.case("dual_on_mid_gate")
    stimulus.period(medium, high_event=("dual", 0), low_event=("nsel", 2))
    stimulus.periods(medium, 16 + 7)
    stimulus.period(medium, low_event=("dual", 1))
    stimulus.periods(medium, 1 + group_periods(2))

    # dual cleared in the G2 gate at position 1 (rises 6 to 10 at nsel = 1), and in the next
    # group's G1 gate at position 0 (rises 19 to 23)
    stimulus.case("dual_off_in_g2")
    stimulus.enter_dual(medium, 1)
    stimulus.periods(medium, 6)
    stimulus.period(medium, high_event=("dual", 0))
    stimulus.periods(medium, 2 * 4 + 2)

    stimulus.case("dual_off_in_g1")
    stimulus.enter_dual(medium, 1)
    stimulus.periods(medium, group_periods(1) + 2)
    stimulus.period(medium, low_event=("dual", 0))
    stimulus.periods(medium, 2 * 4 + 1)

    # nsel changed in a G2 gate (rise 8), then in the G1 gate that follows at nsel = 2, then
    # changed and restored within the one period of a G2 gate at nsel = 0
    stimulus.case("dual_nsel_mid_gate")
    stimulus.enter_dual(medium, 1)
    stimulus.periods(medium, 7)
    stimulus.period(medium, high_event=("nsel", 2))
    stimulus.periods(medium, 1 + 9)
    stimulus.period(medium, low_event=("nsel", 0))
    stimulus.periods(medium, 2)
    stimulus.period(medium, high_event=("nsel", 1), low_event=("nsel", 0))
    stimulus.periods(medium, 1 + 1 + group_periods(0, 2))

    # a group at each nsel, at the shortest period and at 1 MOhm
    for corner in CORNERS:
        for row in (table[corner][0], nearest(table[corner], 1e6)):
            for select in (1, 2, 3, 0):
                stimulus.case(f"dual_nsel{select}_{corner}_{label(row[0])}")
                stimulus.enter_dual(row, select)
                stimulus.periods(row, 1 + group_periods(select))

    # seeded period jitter in groups
    stimulus.case("dual_jitter")
    stimulus.enter_dual(medium, 1)
    stimulus.periods(medium, 1 + group_periods(1, 2), jitter=JITTER)
    return stimulus


def long_cases(stimulus, table, large):
    # three periods of every row at one period a gate
    for corner in CORNERS:
        rows = table[corner]
        stimulus.case(f"sweep_{corner}")
        stimulus.period(rows[0], low_event=("nsel", 0))
        for row in rows:
            stimulus.periods(row, 3)

    # 16 periods of the ss 1 GOhm row, cut short once the count has run out
    stimulus.case("overflow")
    slowest = table["ss"][-1]
    if 16 * slowest[1] < (FULL + 64) * CLOCK_PS:
        raise BenchError(f"16 periods of {slowest[1] / 1e6:.6g} us at ss, {slowest[0]:g} ohm, "
                         "stay below the counter's full scale, so the overflow case can't run")
    stimulus.period(table["ss"][0], low_event=("nsel", 2))
    clear = (FULL - 2) * CLOCK_PS - 5 * GAP_PS
    count = 0
    while (count + 1) * slowest[1] < clear:
        count += 1
    stimulus.periods(slowest, count)
    stimulus.overflow(slowest)

    stimulus.case("overflow_resume")
    stimulus.periods(table["ss"][0], 2 * 16 + 1)

    # six periods of every row at one period a gate, so each row holds one group; every row of ss, whose
    # periods are the longest, and up to 1 MOhm at tt and ff, since the logic sees only the lengths
    for corner in CORNERS:
        rows = [row for row in table[corner] if corner == "ss" or row[0] <= DUAL_SWEEP_TOP]
        stimulus.case(f"dual_sweep_{corner}")
        stimulus.enter_dual(rows[0], 0)
        for row in rows:
            stimulus.periods(row, group_periods(0))
        stimulus.periods(rows[-1], 1)

    # a group, the next group's G1 gate, its G2 gate at position 1 overflowed, then two groups
    stimulus.case("dual_overflow")
    stimulus.enter_dual(large, 0)
    stimulus.periods(large, 1 + group_periods(0) + 1)
    stimulus.overflow(large)

    stimulus.case("dual_overflow_resume")
    stimulus.periods(large, 1 + 1 + group_periods(0, 2))

    return stimulus


SUMMARY = ("lines", "edges", "simulated_us", "gates", "overflows", "valids", "checks", "failures")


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
        elif re.fullmatch(r"case \S+ valids \d+ checks \d+ failures \d+", line):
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
    parser.add_argument("--table", type=Path, default=ROOT / TABLE, help=f"model sweep CSV (default {TABLE})")
    parser.add_argument("--part", default="short", help="short: the cases of the logic; long: every row of the "
                                                        "table and the overflows")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set; the bench writes its files only into a run folder")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        table = read_table(args.table)

        stimulus = build(table, args.part)
        (folder / "counter_tb.stim").write_text(stimulus.text())
        planned = len(stimulus.lines) + 1

        run(["iverilog", "-g2012", "-o", str(folder / "counter_tb.vvp"), "-s", "counter_tb",
             str(RTL), str(TESTBENCH)], folder, "iverilog")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        log = run(["vvp", "-n", str(folder / "counter_tb.vvp"), f"+stimulus={folder / 'counter_tb.stim'}"],
                  folder, "vvp")
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

        failures, cases, figures = parse(log)
        if figures["lines"] != planned:
            raise BenchError(f"the testbench read {figures['lines']} of {planned} stimulus lines")
        if figures["overflows"] != stimulus.overflows:
            raise BenchError(f"the testbench expected {figures['overflows']} overflows, "
                             f"the stimulus drives {stimulus.overflows}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in failures:
        print(line)
    print(f"counter_tb {args.part}: {len(cases)} cases, {figures['simulated_us'] / 1e3:.1f} ms simulated "
          f"in {seconds:.1f} s of vvp CPU")
    for line in cases:
        print(line)
    for name in ("gates", "overflows", "valids", "checks"):
        print(f"{name} = {figures[name]}")
    print(f"failures = {figures['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
