"""Run time of each bench in a signoff run folder, from the times of each run's command and log files.

signoff writes NAME.log.cmd when it starts a run and NAME.log as the run goes, so the log's last
change less the command file's is the run's wall time. Each ngspice run is single-threaded, so on a
machine with a core for every run that is also its CPU time.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


class TimingError(RuntimeError):
    """A run folder with no runs, or a run whose log is missing."""


def bench_of(relative):
    """The bench a run belongs to: the folder under spec, or the first two folders of the path."""
    parts = relative.parts[:-1]
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        return parts[parts.index("spec") + 1]
    return "/".join(parts[:2]) or "."


def runs(folder):
    """(bench, run folder, seconds) of every run under the folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimingError(f"{folder}: no such folder")
    found = []
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise TimingError(f"{command}: the run wrote no {log.name}")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise TimingError(f"{log}: the log is older than its command file")
        found.append((bench_of(command.relative_to(folder)), command.parent, seconds))
    if not found:
        raise TimingError(f"{folder}: no run under it")
    return found


def totals(found):
    """Runs and minutes of each bench, longest first."""
    sums = defaultdict(lambda: [0, 0.0])
    for bench, _, seconds in found:
        sums[bench][0] += 1
        sums[bench][1] += seconds / 60
    return sorted(((bench, count, minutes) for bench, (count, minutes) in sums.items()), key=lambda row: -row[2])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run minutes of each bench in signoff run folders.")
    parser.add_argument("folders", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        found = [run for folder in args.folders for run in runs(folder)]
    except TimingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("bench,runs,minutes")
    for bench, count, minutes in totals(found):
        print(f"{bench},{count},{minutes:.2f}")
    print(f"all,{len(found)},{sum(seconds for _, _, seconds in found) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
