"""Closed-loop bench arithmetic"""

import re

import numpy as np

from fagri.measure import MeasureError, crossings


class Curve:
    """Cubic fit of oscillator frequency against control voltage."""

    def __init__(self, volts, freqs, center, low, high):
        volts = np.asarray(volts, dtype=float)
        freqs = np.asarray(freqs, dtype=float)
        if volts.shape != freqs.shape or volts.ndim != 1:
            raise MeasureError("voltages and frequencies differ in shape")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
            raise MeasureError("tuning points that are not finite")
        if np.unique(np.round(volts, 6)).size < 5:
            raise MeasureError(f"{np.unique(volts).size} distinct tuning points, 5 needed for a cubic")
        if not low < high:
            raise MeasureError(f"fit range {low} to {high} V is empty")
        if not np.all(np.diff(freqs[np.argsort(volts)]) > 0):
            raise MeasureError("frequency does not rise with control voltage")
        self.center = float(center)
        self.low = float(low)
        self.high = float(high)
        self.volts = volts
        self.freqs = freqs
        # coefficients of f = c0 + c1 x + c2 x^2 + c3 x^3 with x = v - center
        c3, c2, c1, c0 = np.polyfit(volts - self.center, freqs, 3)
        self.coefficients = (float(c0), float(c1), float(c2), float(c3))

    def frequency(self, v):
        c0, c1, c2, c3 = self.coefficients
        x = np.asarray(v, dtype=float) - self.center
        return c0 + c1 * x + c2 * x**2 + c3 * x**3

    def slope(self, v):
        _, c1, c2, c3 = self.coefficients
        x = np.asarray(v, dtype=float) - self.center
        return c1 + 2 * c2 * x + 3 * c3 * x**2

    def residual(self):
        """Largest fit error relative to the measured frequency."""
        return float(np.max(np.abs(self.frequency(self.volts) - self.freqs) / self.freqs))

    def lock_voltage(self, target):
        """Control voltage where the fit reaches target, inside the fit range."""
        grid = np.linspace(self.low, self.high, 4001)
        values = self.frequency(grid) - target
        if values[0] > 0 or values[-1] < 0:
            raise MeasureError(
                f"{target / 1e9:.4g} GHz lies outside {self.frequency(self.low) / 1e9:.4g}"
                f" to {self.frequency(self.high) / 1e9:.4g} GHz of the fit range"
            )
        if np.any(np.diff(values) <= 0):
            raise MeasureError("fitted curve is not monotonic over its range")
        index = int(np.nonzero(values >= 0)[0][0])
        if index == 0:
            return float(grid[0])
        v0, v1 = grid[index - 1], grid[index]
        f0, f1 = values[index - 1], values[index]
        return float(v0 - f0 * (v1 - v0) / (f1 - f0))

    def about(self, center):
        """Taylor coefficients (f, k1, k2, k3) of the fit about another voltage."""
        c0, c1, c2, c3 = self.coefficients
        x = center - self.center
        return (
            float(c0 + c1 * x + c2 * x**2 + c3 * x**3),
            float(c1 + 2 * c2 * x + 3 * c3 * x**2),
            float(c2 + 3 * c3 * x),
            float(c3),
        )


def search_band(measure, target, codes=16):
    """Band code whose frequency at vmid is nearest target, by bisection.

    measure(code) returns the frequency of a band at vmid. The two middle codes
    give the direction of the bank, and every code visited must follow it.
    """
    seen = {}

    def value(code):
        if code not in seen:
            seen[code] = float(measure(code))
        return seen[code]

    middle = codes // 2 - 1
    rising = value(middle + 1) > value(middle)

    def above(code):
        return (value(code) >= target) == rising

    # bisect for the last code on the low-frequency side of target
    low, high = 0, codes - 1
    if above(middle):
        high = middle
    else:
        low = middle
    if above(middle + 1):
        high = min(high, middle + 1)
    else:
        low = max(low, middle + 1)
    while high - low > 1:
        point = (low + high) // 2
        if above(point):
            high = point
        else:
            low = point
    candidates = [low, high]
    for code in candidates:
        value(code)
    ordered = sorted(seen)
    freqs = [seen[code] for code in ordered]
    steps = [b - a for a, b in zip(freqs, freqs[1:])]
    if any((step <= 0) == rising for step in steps):
        raise MeasureError("band frequency is not monotonic in the band code: " + ", ".join(
            f"{code}: {seen[code] / 1e9:.4g} GHz" for code in ordered))
    best = min(candidates, key=lambda code: abs(seen[code] - target))
    return best, dict(seen)


def tuning_points(low, high, guess, count=5, near=(0.01, 0.025)):
    """Control voltages for the fit: an even spread plus points close to the expected lock."""
    if not low < high:
        raise MeasureError(f"control range {low} to {high} V is empty")
    points = set(np.round(np.linspace(low, high, count), 4))
    guess = min(max(guess, low), high)
    points.add(round(guess, 4))
    for offset in near:
        for sign in (-1, 1):
            v = guess + sign * offset
            if low < v < high:
                points.add(round(v, 4))
    return sorted(float(v) for v in points)


def clock_pwl(edges, vdd, rise=20e-12, width=None):
    """PWL points of a clock that rises at each of the given times.

    The clock falls half a period after each rise, taken from the next
    rise (or the last period for the last edge), and starts low.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 4 * rise):
        raise MeasureError("clock edges must be at least two, increasing and apart by more than four edge times")
    periods = np.append(np.diff(edges), edges[-1] - edges[-2])
    points = [(0.0, 0.0)]
    for start, period in zip(edges, periods):
        high = 0.5 * period if width is None else width
        if start - rise / 2 <= points[-1][0]:
            raise MeasureError("first clock edge is too early")
        points += [
            (start - rise / 2, 0.0),
            (start + rise / 2, vdd),
            (start + high - rise / 2, vdd),
            (start + high + rise / 2, 0.0),
        ]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def level_pwl(changes, vdd, rise=20e-12):
    """PWL points of a logic level: changes is a list of (time, 0 or 1), the first at time 0."""
    if not changes or changes[0][0] != 0:
        raise MeasureError("a level needs its value at time 0")
    points = [(0.0, vdd * changes[0][1])]
    for time, level in changes[1:]:
        if time - rise / 2 <= points[-1][0]:
            raise MeasureError("level changes too close together")
        points += [(time - rise / 2, points[-1][1]), (time + rise / 2, vdd * level)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def bits(value, width):
    """Bits of an unsigned code, least significant first."""
    if not 0 <= value < 2**width:
        raise MeasureError(f"code {value} does not fit in {width} bits")
    return [(value >> i) & 1 for i in range(width)]


def ring_cycles(ref_edges, ring_edges):
    """Ring rising edges counted in each reference cycle.

    Each window runs between consecutive reference edges, moved by the same
    offset so that its ends fall half a ring period away from ring edges.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError(f"{ref_edges.size} reference edges, 2 needed")
    if ring_edges.size < 3 or ring_edges[0] > ref_edges[0] or ring_edges[-1] < ref_edges[-1]:
        raise MeasureError("ring edges do not cover the reference cycles")
    period = float(np.median(np.diff(ring_edges)))
    after = np.searchsorted(ring_edges, ref_edges)
    if np.any(after >= ring_edges.size):
        raise MeasureError("no ring edge after a reference edge")
    lag = float(np.median(ring_edges[after] - ref_edges))
    offset = lag - period / 2
    counts = []
    for start, stop in zip(ref_edges[:-1] + offset, ref_edges[1:] + offset):
        counts.append(int(np.count_nonzero((ring_edges >= start) & (ring_edges < stop))))
    return np.array(counts)


def step_response(base, stepped, step_index, step):
    """Phase error difference of two runs from one preset, the second with a reference step.

    base and stepped are per-cycle errors (fb minus ref) of the same reference
    cycles. A reference delayed by step makes the difference start near -step;
    the loop must then bring it back toward zero.
    """
    base = np.asarray(base, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    if base.shape != stepped.shape or base.ndim != 1:
        raise MeasureError("the two runs hold different numbers of cycles")
    if not 0 < step_index < base.size - 2:
        raise MeasureError(f"step at cycle {step_index} leaves too few cycles around it")
    if step <= 0:
        raise MeasureError("the reference step must be a positive delay")
    difference = stepped - base
    before = difference[:step_index]
    if np.max(np.abs(before)) > 0.05 * step:
        raise MeasureError(f"runs differ by {np.max(np.abs(before)) * 1e12:.3g} ps before the step")
    if abs(difference[step_index] + step) > 0.5 * step:
        raise MeasureError(
            f"difference at the step is {difference[step_index] * 1e12:.4g} ps for a {step * 1e12:.4g} ps step")
    return difference


def correction(difference, step_index, step):
    """Share of the step taken back by the end of the record (positive for the right sign)."""
    difference = np.asarray(difference, dtype=float)
    return float((difference[-1] - difference[step_index]) / step)


def count_devices(netlist, top):
    """Transistors in the flattened subcircuit top, through every instance."""
    definitions = {}
    current = None
    for raw in join_lines(netlist):
        words = raw.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            definitions[current] = {"devices": 0, "instances": []}
        elif head.startswith(".ends"):
            current = None
        elif current is not None:
            if head[0] in "mn" and not head.startswith("n_"):
                definitions[current]["devices"] += 1
            elif head[0] == "x":
                positional = [w for w in words[1:] if "=" not in w]
                if positional:
                    definitions[current]["instances"].append(positional[-1].lower())
    memo = {}

    def total(name, depth=0):
        if name not in definitions:
            raise MeasureError(f"subcircuit {name} is not defined")
        if depth > 50:
            raise MeasureError(f"subcircuit {name} nests too deep")
        if name not in memo:
            entry = definitions[name]
            memo[name] = entry["devices"] + sum(total(child, depth + 1) for child in entry["instances"])
        return memo[name]

    return total(top.lower())


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$", "", raw).rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def differential_edges(t, positive, negative):
    """Rising zero crossings of a differential pair."""
    return crossings(t, np.asarray(positive) - np.asarray(negative), 0.0, "rise")


def increasing(data):
    """Drop samples whose time does not increase; ngspice repeats a time point at some breakpoints."""
    t = np.asarray(data["time"], dtype=float)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards in the record")
    keep = np.ones(t.size, dtype=bool)
    keep[1:] = np.diff(t) > 0
    return {name: np.asarray(values)[keep] for name, values in data.items()}
