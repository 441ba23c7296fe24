"""Draws the datasheet's R*f error, capacitance rejection and drift plots from the model sweep and the
sign-off figures.

Run from the project's root: python3 doc/plots/datasheet_plots.py
"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

matplotlib.use("Agg")

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "#1f77b4", "ss": "#d62728", "ff": "#2ca02c"}
SWEEP_RANGE = (1e4, 1e9)

# the sweep has four points a decade, so a wider step is a missing row
SWEEP_STEP = 2.0

# lin10k prints its deviation as a magnitude (dev_10k_pct) and signed; the signed one is
# plotted so that it sits on the same side as the model
LINEARITY_POINTS = [
    (1e4, "lin10k", "dev_10k_signed_pct"),
    (1e5, "linearity", "dev_100k_pct"),
    (1e7, "linearity", "dev_10meg_pct"),
    (1e8, "linearity", "dev_100meg_pct"),
]
LINEARITY_LIMIT = (1e5, 1e8, 2.0)

# the same resistances in the two-threshold mode
DUAL_POINTS = [
    (1e4, "lin10k", "dual_dev_10k_signed_pct"),
    (1e5, "linearity", "dual_dev_100k_pct"),
    (1e7, "linearity", "dual_dev_10meg_pct"),
    (1e8, "linearity", "dual_dev_100meg_pct"),
]

# the linearity bench's rejection runs at each resistance, and their moves with 0.5 pF and 4 pF
# against 2 pF
REJECTION_RUNS = [("100k", "100 kOhm"), ("10meg", "10 MOhm")]
REJECTION_SHUNTS = [("0p5", "0.5 pF"), ("4p", "4 pF")]

# supply (V), temperature (C), figure of the drift bench
DRIFT_POINTS = [
    (1.62, -40, "dev_162_m40_pct"),
    (1.98, -40, "dev_198_m40_pct"),
    (1.8, 27, None),
    (1.62, 85, "dev_162_85_pct"),
    (1.98, 85, "dev_198_85_pct"),
]
DRIFT_LIMIT = 1.5


class PlotError(Exception):
    pass


def read_csv(path, columns):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{path}: no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    return rows


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not a number")
    return value


def model_curves(path, column="rf_dev_pct"):
    """{corner: ([resistance], [R*f deviation in %])} from rdc/model.py sweep, in one mode's column."""
    curves = {}
    for line, row in enumerate(read_csv(path, ["corner", "resistance_ohm", column]), 1):
        where = f"{path}, row {line} ({row['corner']})"
        resistances, deviations = curves.setdefault(row["corner"], ([], []))
        resistances.append(number(row["resistance_ohm"], where))
        deviations.append(number(row[column], where))
    for corner in CORNERS:
        if corner not in curves:
            raise PlotError(f"{path}: no rows for corner {corner}")
        resistances = curves[corner][0]
        low, high = SWEEP_RANGE
        if min(resistances) > low * 1.001 or max(resistances) < high * 0.999:
            raise PlotError(f"{path}: corner {corner} spans {min(resistances):.3g} to {max(resistances):.3g} ohm, "
                            f"not {low:.0e} to {high:.0e} ohm")
        steps = sorted(resistances)
        for left, right in zip(steps, steps[1:]):
            if right > left * SWEEP_STEP:
                raise PlotError(f"{path}: corner {corner} has no point between {left:.3g} and {right:.3g} ohm")
    return curves


def figures(path):
    """{(bench, run, figure): [values]} from rdc/records.py."""
    found = {}
    for row in read_csv(path, ["bench", "run", "figure", "value"]):
        found.setdefault((row["bench"], row["run"], row["figure"]), []).append(row["value"])
    return found


def figure(found, path, bench, corner, name):
    key = bench, corner, name
    if key not in found:
        raise PlotError(f"{path}: no figure {name} of bench {bench} at corner {corner}")
    if len(found[key]) > 1:
        raise PlotError(f"{path}: figure {name} of bench {bench} at corner {corner} has {len(found[key])} values")
    return number(found[key][0], f"{path}: {bench}/{corner}/{name}")


def linearity_points(found, path, listed=LINEARITY_POINTS):
    """{corner: ([resistance], [deviation in %])}, with 0 at the 1 MOhm trim point."""
    points = {}
    for corner in CORNERS:
        pairs = [(resistance, figure(found, path, bench, corner, name)) for resistance, bench, name in listed]
        pairs = sorted(pairs + [(1e6, 0.0)])
        points[corner] = ([resistance for resistance, _ in pairs], [deviation for _, deviation in pairs])
    return points


def rejection_moves(found, path):
    """{(corner, run label, mode): [|move| in % at each of REJECTION_SHUNTS]} of the linearity bench."""
    moves = {}
    for corner in CORNERS:
        for run, label in REJECTION_RUNS:
            for mode in ("default", "dual"):
                moves[corner, label, mode] = [
                    abs(figure(found, path, "linearity", corner, f"move_{mode}_{run}_{shunt}_pct"))
                    for shunt, _ in REJECTION_SHUNTS]
    return moves


def drift_points(found, path):
    """{corner: [deviation in %]} in the order of DRIFT_POINTS, 0 at 27 C and 1.8 V."""
    return {corner: [0.0 if name is None else figure(found, path, "drift", corner, name) for _, _, name in DRIFT_POINTS]
            for corner in CORNERS}


def plot_rf_error(curves, points, dual_curves, dual_points, moves, transistors, out):
    fig, (axes, right) = plt.subplots(1, 2, figsize=(10.0, 4.2), dpi=100, gridspec_kw={"width_ratios": [1.6, 1]})
    low, high, limit = LINEARITY_LIMIT
    axes.fill_between([low, high], -limit, limit, color="0.9", linewidth=0)

    for corner in CORNERS:
        axes.plot(*curves[corner], color=COLOURS[corner], linewidth=1.5)
        axes.plot(*points[corner], linestyle="none", marker="o", markersize=6,
                  markerfacecolor=COLOURS[corner], markeredgecolor="black", markeredgewidth=0.6)
        axes.plot(*dual_curves[corner], color=COLOURS[corner], linewidth=1.2, linestyle="--")
        axes.plot(*dual_points[corner], linestyle="none", marker="s", markersize=5,
                  markerfacecolor="white", markeredgecolor=COLOURS[corner], markeredgewidth=1.2)

    axes.set_xscale("log")
    axes.set_xlim(SWEEP_RANGE[0] / 1.4, SWEEP_RANGE[1] * 1.4)
    axes.axhline(0, color="0.4", linewidth=0.6)
    axes.set_xlabel("Sensor resistance (ohm)")
    axes.set_ylabel("R·f against its 1 MOhm value (%)")
    axes.grid(True, which="major", color="0.85", linewidth=0.5)

    handles = [Line2D([], [], color=COLOURS[corner], linewidth=1.5, label=corner) for corner in CORNERS]
    handles += [
        Line2D([], [], color="0.3", linewidth=1.5, label="model, G1 alone"),
        Line2D([], [], color="0.3", linewidth=1.2, linestyle="--", label="model, T(G2) - T(G1)"),
        Line2D([], [], color="0.3", linestyle="none", marker="o", markeredgecolor="black", markeredgewidth=0.6,
               label=f"{transistors}, G1"),
        Line2D([], [], color="0.3", linestyle="none", marker="s", markerfacecolor="white", markeredgewidth=1.2,
               label=f"{transistors}, both"),
        plt.Rectangle((0, 0), 1, 1, color="0.9", label=f"±{limit:g} % specification"),
    ]
    axes.legend(handles=handles, loc="lower right", fontsize=7.5, ncol=2)

    # the reading's move with 0.5 pF and 4 pF after a trim with 2 pF, in both modes
    width = 0.12
    labels = []
    for slot, (corner, (_, label)) in enumerate((corner, run) for corner in CORNERS for run in REJECTION_RUNS):
        labels.append(f"{corner}\n{label}")
        for offset, mode, fill in ((-1.5, "default", COLOURS[corner]), (0.5, "dual", "white")):
            for step, value in enumerate(moves[corner, label, mode]):
                right.bar(slot + (offset + step) * width, value, width, color=fill, edgecolor=COLOURS[corner],
                          hatch="//" if step else None, linewidth=1)
    right.set_yscale("log")
    right.set_xticks(range(len(labels)))
    right.set_xticklabels(labels, fontsize=7.5)
    right.set_ylabel("Move of the reading against 2 pF (%)")
    right.grid(True, axis="y", which="major", color="0.85", linewidth=0.5)
    right.legend(handles=[plt.Rectangle((0, 0), 1, 1, color="0.5", label="G1 alone"),
                          plt.Rectangle((0, 0), 1, 1, facecolor="white", edgecolor="0.3", label="T(G2) - T(G1)"),
                          plt.Rectangle((0, 0), 1, 1, facecolor="white", edgecolor="0.3", label="0.5 pF"),
                          plt.Rectangle((0, 0), 1, 1, facecolor="white", edgecolor="0.3", hatch="//", label="4 pF")],
                 fontsize=7.5, loc="center right")
    save(fig, out)


def plot_drift(points, out):
    fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    positions = range(len(DRIFT_POINTS))
    axes.axhspan(-DRIFT_LIMIT, DRIFT_LIMIT, color="0.93", linewidth=0)
    for level in (-DRIFT_LIMIT, DRIFT_LIMIT):
        axes.axhline(level, color="0.45", linestyle="--", linewidth=1)
    axes.axhline(0, color="0.4", linewidth=0.6)

    # corners side by side at each condition to avoid overlapping markers
    for shift, corner in zip((-0.12, 0, 0.12), CORNERS):
        axes.plot([position + shift for position in positions], points[corner], linestyle="none", marker="o",
                  markersize=7, color=COLOURS[corner], markeredgecolor="black", markeredgewidth=0.6, label=corner)

    axes.set_xticks(list(positions))
    axes.set_xticklabels([f"{temperature} C\n{supply:g} V" for supply, temperature, _ in DRIFT_POINTS])
    axes.set_xlim(-0.6, len(DRIFT_POINTS) - 0.4)
    axes.set_ylim(-2.0, 2.0)
    axes.set_ylabel("R·f at 1 MOhm against 27 C, 1.8 V (%)")
    axes.grid(True, axis="y", color="0.85", linewidth=0.5)
    handles = axes.get_legend_handles_labels()[0]
    handles.append(Line2D([], [], color="0.45", linestyle="--", linewidth=1, label=f"±{DRIFT_LIMIT:g} % limit"))
    axes.legend(handles=handles, loc="lower left", fontsize=9, ncol=4)
    save(fig, out)


def save(fig, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's R*f error and drift plots.")
    parser.add_argument("--sweep", type=Path, default=Path("doc/results/model_sweep.csv"),
                        help="output of python3 -m rdc.model sweep")
    parser.add_argument("--figures", type=Path, default=Path("doc/results/signoff_figures.csv"),
                        help="output of python3 -m rdc.records on the sign-off run")
    parser.add_argument("--netlist", choices=["extracted", "schematic"], default="extracted",
                        help="netlist of the sign-off run, for the legend")
    parser.add_argument("--rf-error-out", type=Path, default=Path("doc/plots/rf_error.png"))
    parser.add_argument("--drift-out", type=Path, default=Path("doc/plots/drift.png"))
    args = parser.parse_args(argv)

    try:
        curves = model_curves(args.sweep)
        dual_curves = model_curves(args.sweep, "rf_dual_dev_pct")
        found = figures(args.figures)
        linearity = linearity_points(found, args.figures)
        dual = linearity_points(found, args.figures, DUAL_POINTS)
        moves = rejection_moves(found, args.figures)
        drift = drift_points(found, args.figures)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    transistors = "extracted transistors" if args.netlist == "extracted" else "transistors, schematic"
    plot_rf_error(curves, linearity, dual_curves, dual, moves, transistors, args.rf_error_out)
    plot_drift(drift, args.drift_out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
