#!/usr/bin/env python3
"""Reset test of the reciprocal counter in Icarus, which samples every output for unknown bits from the first reset."""

import os
import re
import sys
from pathlib import Path

# the runner writes nothing outside SIGNOFF_DIR, bytecode of its import included
sys.dont_write_bytecode = True
from counter_tb import RTL, BenchError, run  # noqa: E402

TESTBENCH = Path(__file__).resolve().parent / "counter_reset.sv"
SUMMARY = ("samples", "valids", "g2_codes", "unknown_outputs")
PORTS = ("code", "valid", "ovf", "gsel", "tag_g2", "tag_pos")


def parse(log):
    """Summary figures of a counter_reset log. Anything else is refused."""
    figures, ports, ended = {}, None, False
    for line in log.splitlines():
        if not line.strip():
            continue
        if ended:
            raise BenchError(f"output after the end marker: {line!r}")
        if line == "counter_reset end":
            ended = True
            continue
        match = re.fullmatch(r"counter_reset unknown " + " ".join(rf"{port} ([01])" for port in PORTS), line)
        if match and ports is None:
            ports = dict(zip(PORTS, (int(flag) for flag in match.groups())))
            continue
        match = re.fullmatch(r"counter_reset (\w+) = (\d+)", line)
        if not match or match.group(1) not in SUMMARY or match.group(1) in figures:
            raise BenchError(f"unparsed line in the testbench output: {line!r}")
        figures[match.group(1)] = int(match.group(2))
    if not ended:
        raise BenchError("the testbench did not reach its end")
    absent = [name for name in SUMMARY if name not in figures]
    if absent or ports is None:
        raise BenchError(f"the testbench printed no {', '.join(absent or ['list of unknown ports'])}")
    if figures["samples"] == 0:
        raise BenchError("the testbench took no sample")
    if figures["g2_codes"] == 0:
        raise BenchError("the testbench saw no code at G2, so the two-threshold mode went untested")
    if figures["unknown_outputs"] != sum(ports.values()):
        raise BenchError("the count of unknown outputs disagrees with the ports listed")
    return figures, ports


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set; the test writes its files only into a run folder")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        run(["iverilog", "-g2012", "-o", str(folder / "counter_reset.vvp"), "-s", "counter_reset",
             str(RTL), str(TESTBENCH)], folder, "iverilog")
        log = run(["vvp", "-n", str(folder / "counter_reset.vvp")], folder, "vvp")
        figures, ports = parse(log)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    unknown = [name for name, flag in ports.items() if flag]
    print(f"counter_reset: outputs with unknown bits: {', '.join(unknown) if unknown else 'none'}")
    print(f"samples = {figures['samples']}")
    print(f"valids = {figures['valids']}")
    print(f"g2_codes = {figures['g2_codes']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
