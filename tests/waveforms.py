"""Synthetic waveforms with known answers, written as the model bench's decks write them."""

import dataclasses
import math


@dataclasses.dataclass
class Loop:
    """A loop-opened run: vout rises, falls after q rises at one half period, rises again after q falls."""

    resistance: float = 1e5
    capacitance: float = 20e-12
    rz: float = 1300.0
    gain: float = 1000.0
    shunt: float = 2e-12
    ceff: float = 19e-12
    delay_rise: float = 4e-9
    delay_fall: float = 6e-9
    excursion_rise: float = 2e-9
    excursion_fall: float = 3e-9
    sum_hi: float = 0.9012
    sum_lo: float = 0.8991
    level_hi: float = 1.3021
    level_lo: float = 0.4987
    half: float = 1.6e-6
    vdd: float = 1.8
    start: float = 0.78

    def current(self, high):
        drive = self.level_hi - self.sum_hi if high else self.sum_lo - self.level_lo
        return drive / self.resistance

    def slope(self, high):
        """vout's ramp: falling while the excitation is high."""
        sign = -1 if high else 1
        return sign * self.current(high) / (self.capacitance * (1 + 1 / self.gain))

    def jump(self):
        """The jump that closes the charge balance with this Ceff, at either reversal."""
        current = self.current(True) + self.current(False)
        drive = self.level_hi - self.level_lo - (self.sum_hi - self.sum_lo)
        return {name: (self.shunt * drive + self.rz * self.ceff * current - current * delay
                       - excursion / self.resistance) / self.capacitance - (self.sum_hi - self.sum_lo)
                for name, delay, excursion in (("fall", self.delay_rise, self.excursion_rise),
                                               ("rise", self.delay_fall, self.excursion_fall))}


def _times(edges, stop, coarse, fine, reach):
    points = {round(index * coarse, 15) for index in range(int(stop / coarse) + 1)}
    for edge in edges:
        count = int(2 * reach / fine)
        points.update(round(edge - reach + index * fine, 15) for index in range(count + 1))
    return sorted(t for t in points if 0 <= t <= stop)


def _ramp_edge(t, centre, width, low, high):
    if t <= centre - width / 2:
        return low
    if t >= centre + width / 2:
        return high
    return low + (high - low) * (t - centre + width / 2) / width


def loop_rows(case):
    """Rows of time, vout, vsum, vexc, cbot, q and the core's q, as pairs."""
    first, second = case.half, 2 * case.half
    stop = 3 * case.half + 20e-9
    middles = {"before": first - case.half / 2, "fall": first + case.half / 2, "rise": second + case.half / 2}
    jumps = case.jump()

    # vout's lines through each half, joined by the jumps at the reversals
    slopes = {"before": case.slope(False), "fall": case.slope(True), "rise": case.slope(False)}
    lines = {"before": (case.start - slopes["before"] * (0 - middles["before"]), slopes["before"])}
    top = lines["before"][0] + slopes["before"] * (first - middles["before"])
    lines["fall"] = (top - jumps["fall"] + slopes["fall"] * (middles["fall"] - first), slopes["fall"])
    bottom = lines["fall"][0] + slopes["fall"] * (second - middles["fall"])
    lines["rise"] = (bottom + jumps["rise"] + slopes["rise"] * (middles["rise"] - second), slopes["rise"])
    levels = {"before": case.sum_lo, "fall": case.sum_hi, "rise": case.sum_lo}
    drives = {"before": case.level_lo, "fall": case.level_hi, "rise": case.level_lo}

    def half_of(t):
        return "before" if t < first else ("fall" if t < second else "rise")

    def line(key, t):
        value, slope = lines[key]
        return value + slope * (t - middles[key])

    def node(key, t):
        return levels[key] - lines[key][1] / case.gain * (t - middles[key])

    tau = 20e-9
    rows = []
    for t in _times((first, second), stop, case.half / 400, 0.05e-9, 150e-9):
        key = half_of(t)
        vexc = _ramp_edge(t, first + case.delay_rise, 2e-9, case.level_lo, case.level_hi) if t < 1.5 * case.half \
            else _ramp_edge(t, second + case.delay_fall, 2e-9, case.level_hi, case.level_lo)
        vsum = node(key, t)
        for edge, delay, area, sign in ((first, case.delay_rise, case.excursion_rise, 1),
                                        (second, case.delay_fall, case.excursion_fall, -1)):
            if t >= edge + delay:
                vsum += sign * area / tau * math.exp(-(t - edge - delay) / tau)
        vout = line(key, t)
        current = (drives[key] - node(key, t)) / case.resistance
        cbot = vout + case.rz * current
        q = _ramp_edge(t, first, 0.2e-9, 0.0, case.vdd) if t < 1.5 * case.half \
            else _ramp_edge(t, second, 0.2e-9, case.vdd, 0.0)
        rows.append((t, vout, vsum, vexc, cbot, q, case.vdd))
    return rows


def ramp_rows(slope, decision, level, kick=0.5e-3, vdd=1.8, stop_after=20e-9, samples=2000):
    """A comparator ramp: vout on a line that reaches level at the decision, q switching there, and the
    decision's own kick on vout in its last nanosecond. A falling ramp (negative slope) takes q down."""
    start = decision - 0.05 / abs(slope)
    stop = decision + stop_after
    times = {start + (stop - start) * index / samples for index in range(samples + 1)}
    times.update(decision + index * 0.05e-9 for index in range(-400, 400))
    rows = []
    for t in sorted(x for x in times if start <= x <= stop):
        vout = level + slope * (t - decision)
        if t > decision - 1e-9:
            vout += math.copysign(kick, slope) * min(1.0, (t - decision + 1e-9) / 1e-9)
        rising = slope > 0
        q = _ramp_edge(t, decision, 1e-9, 0.0, vdd) if rising else _ramp_edge(t, decision, 1e-9, vdd, 0.0)
        rows.append((t, q, vout))
    return rows


def write(path, rows):
    """A wrdata file: each vector as a pair of time and value."""
    with open(path, "w") as handle:
        for row in rows:
            t = row[0]
            handle.write(" ".join(f"{t:.12e} {value:.12e}" for value in row[1:]) + "\n")
    return path
