"""Convert one sensor resistance with the whole channel and its counter, through signoff sim."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from rdc import records

CORNERS = ("tt", "ss", "ff")
LOWEST, HIGHEST = 10e3, 100e6
SUFFIXES = {"": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


class ConvertError(ValueError):
    """A resistance or corner that the channel bench can't take."""


def resistance(text):
    """Ohms from a value such as 1meg, 470k, 2.2e6 or 1000000. A bare m is refused as ambiguous."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)\s*(k|meg|g)?\s*(ohm)?\s*", text, re.IGNORECASE)
    if not match:
        raise ConvertError(f"R={text!r} is not a resistance; write it as 1meg, 470k or 2.2e6")
    ohms = float(match.group(1)) * SUFFIXES[(match.group(2) or "").lower()]
    if not LOWEST <= ohms <= HIGHEST:
        raise ConvertError(f"R={text} is {ohms:.4g} ohm, outside the {LOWEST:.0e} to {HIGHEST:.0e} ohm that the bench converts")
    return ohms


def corner(text):
    if text not in CORNERS:
        raise ConvertError(f"CORNER={text!r} is not one of {', '.join(CORNERS)}")
    return text


def figures(log):
    """The bench's printed figures from its run log."""
    return {name: float(value) for name, value in records.figures(Path(log))}


def failure(log):
    """The first error in a run log, such as a reversal that fell outside the fine-step windows."""
    for line in Path(log).read_text(errors="replace").splitlines():
        if line.strip().lower().startswith("error"):
            return line.strip()
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert one resistance with the whole channel and its counter.")
    parser.add_argument("--resistance", default="1meg")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=Path("build/convert"))
    args = parser.parse_args(argv)
    try:
        ohms = resistance(args.resistance)
        chosen = corner(args.corner)
    except ConvertError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    folder = args.out / f"{chosen}_{ohms:.6g}"
    command = ["signoff", "sim", "signoff/rdc.toml", "channel", "--corner", chosen,
               "--at", f"rsen={ohms:.6g}", "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    logs = sorted(folder.glob("spec/channel/*/run.log"))
    if not logs:
        print(done.stdout + done.stderr, file=sys.stderr)
        print(f"error: signoff sim left no run log under {folder}", file=sys.stderr)
        return 1
    try:
        values = figures(logs[0])
    except records.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    missing = [name for name in ("code", "period_us", "rf_ohm_hz", "code_err_lsb") if name not in values]
    if missing:
        reason = failure(logs[0])
        print(f"error: the run printed no {', '.join(missing)}; see {logs[0]}", file=sys.stderr)
        if reason:
            print(f"first error in the log: {reason}", file=sys.stderr)
        return 1

    netlists = [line for line in done.stdout.splitlines() if line.startswith("Not a sign-off.")]
    print(f"resistance   {ohms:.6g} ohm at {chosen}")
    print(f"code         {values['code']:.0f} counts of 32 MHz over one period")
    print(f"period       {values['period_us']:.6g} us")
    print(f"R*f          {values['rf_ohm_hz']:.6g} ohm*Hz")
    print(f"code error   {values['code_err_lsb']:.3g} LSB against the period")
    print(f"run folder   {logs[0].parent}")
    if netlists:
        print(f"netlists     {netlists[0].removeprefix('Not a sign-off. ').split('; runs in')[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
