"""Run the block and channel benches at the crossings of the ranges, one signoff sim a worker."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# figure, sense of its bound, bound, and where the bound comes from
CHECKS = {
    "channel": [("code_err_lsb", "max", 1, "convert")],
    "linearity": [("rf_dev_pct", "max", 2, "linearity")],
    "lin10k": [("dev_10k_pct", "max", 5, "lin10k, stretch")],
    "startup": [("t_first_us", "max", 50, "startup")],
    "pm_ota": [("pm_deg", "min", 55, "pm_ota"), ("pm_cp_deg", "min", 55, "pm_ota_cp")],
    "pm_buf": [("pm_deg", "min", 55, "pm_buf"), ("pm_cp_deg", "min", 55, "pm_buf_cp")],
    "sw_settle": [("tap_settle_mv", "max", 1, "plan")],
    "cmp_delay": [("delay_fall_ns", "max", 9, "plan"), ("delay_rise_ns", "max", 9, "plan"),
                  ("offset_diff_mv", "max", 1, "plan")],
    # the bias bench times from the start of a 10 us supply ramp; the plan allows 5 us after it
    "bias_ref": [("t_on_us", "max", 15, "plan"), ("i_ota_ua", "min", 2.5, "plan")],
    "ota_drive": [("sum_exc_mv", "max", None, "")],
    "buf_step": [("td_fall_ns", "max", 14, "plan"), ("td_rise_ns", "max", 14, "plan"),
                 ("e_diff_mv", "max", None, "")],
    "idd": [("idd_ua", "max", None, "")],
}


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CrossingError(RuntimeError):
    """A bench printed nothing that can be read."""


def parse_log(text):
    """Figures that a run printed as 'name = number', as name -> (lowest, highest) over repeats."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*([a-z][a-z0-9_]*)\s*=\s*({NUMBER})\s*", line)
        if match:
            value = float(match.group(2))
            low, high = found.get(match.group(1), (value, value))
            found[match.group(1)] = (min(low, value), max(high, value))
    if not found:
        raise CrossingError("the run printed no figure")
    return found


def worst(figures, name, sense):
    low, high = figures[name]
    if name.endswith("_diff_mv"):
        return max(abs(low), abs(high))
    return low if sense == "min" else high


def run_one(config, bench, corner, folder):
    out = folder / f"{bench}-{corner}"
    subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out)],
                   capture_output=True, text=True)
    return bench, corner, out


def figures_of(out):
    logs = sorted(out.glob("spec/*/*/run.log"))
    if len(logs) != 1:
        raise CrossingError(f"{len(logs)} run logs under {out}")
    return parse_log(logs[0].read_text(errors="replace"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Benches at the crossing corners, a table of their figures.")
    parser.add_argument("config", type=Path)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--table-only", action="store_true", help="read the runs already in the folder")
    args = parser.parse_args(argv)

    setup = tomllib.loads(args.config.read_text())
    corners = [corner["name"] for corner in setup["corner"]]
    benches = [bench["name"] for bench in setup["bench"]]
    pairs = [(bench, corner) for corner in corners for bench in benches]
    if args.table_only:
        results = [(bench, corner, args.folder / f"{bench}-{corner}") for bench, corner in pairs]
    else:
        args.folder.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda pair: run_one(args.config, *pair, args.folder), pairs))

    rows, failures = [], 0
    for bench, corner, out in results:
        try:
            figures = figures_of(out)
            for name, sense, bound, source in CHECKS[bench]:
                value = worst(figures, name, sense)
                if bound is None:
                    verdict = "recorded"
                else:
                    held = value <= bound if sense == "max" else value >= bound
                    verdict = f"{'met' if held else 'MISSED'} ({sense} {bound}, {source})"
                    failures += not held
                rows.append((corner, bench, name, f"{value:.4g}", verdict, str(out)))
        except (CrossingError, KeyError) as error:
            failures += 1
            rows.append((corner, bench, "-", "-", f"FAILED: {error}", str(out)))

    with open(args.folder / "table.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["corner", "bench", "figure", "worst", "verdict", "run"])
        writer.writerows(rows)
    width = [max(len(row[index]) for row in rows) for index in range(5)]
    for row in rows:
        print("  ".join(cell.ljust(width[index]) for index, cell in enumerate(row[:5])))
    print(f"{failures} figures missed or failed; table in {args.folder / 'table.csv'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
