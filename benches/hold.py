#!/usr/bin/env python3
"""Hold-path settling bench"""

import resource
import sys
import time
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fagri import measure
from fagri.loop import increasing, level_pwl
from fagri.measure import MeasureError
from fagri.spice import Corner, SimulationError, code_lines, read_table, run, write_deck

BENCHES = Path(__file__).resolve().parent
SEED = 11

# The trim counts 8 reference cycles of 250 MHz after each hold step.
WAIT = 32e-9
DWELL = 250e-9
FIRST = 50e-9

# select codes (sel_lo, sel_hi) and the ladder tap each one holds
STEPS = (("vhi", (0, 1)), ("vmid", (1, 1)), ("vlo", (1, 0)))
START = ("vlo", (1, 0))


def progress(text):
    print(f"hold: {text}", file=sys.stderr, flush=True)


def schedule():
    """Select-code changes: from vlo to vhi, vmid and back to vlo, a dwell apart."""
    times = [FIRST + index * DWELL for index in range(len(STEPS))]
    stop = times[-1] + DWELL
    low = [(0, START[1][0])] + [(time, code[0]) for time, (_, code) in zip(times, STEPS)]
    high = [(0, START[1][1])] + [(time, code[1]) for time, (_, code) in zip(times, STEPS)]
    return times, stop, low, high


def main():
    started = time.monotonic()
    try:
        corner = Corner()
    except SimulationError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 2
    times, stop, low, high = schedule()
    sources = {
        "hold": "dc {vdd}",
        "sel_lo": f"pwl({level_pwl(low, corner.vdd)})",
        "sel_hi": f"pwl({level_pwl(high, corner.vdd)})",
    }
    body = Template((BENCHES / "hold.spice").read_text()).substitute(
        codes=code_lines({}, sources), table="hold.txt", step="10p", stop=f"{stop:.6g}", maxstep="200p")
    deck = corner.workdir / "hold.cir"
    write_deck(deck, corner, body, "Hold-path settling", seed=SEED, mismatch=True)
    progress(f"corner {corner.name}: steps vlo to vhi, vmid and vlo, {WAIT * 1e9:g} ns wait each")
    try:
        run(str(deck), expect=("finished",))
        data = increasing(read_table(deck.with_suffix(".txt")))
        t = data["time"]
        ends = times[1:] + [stop]
        figures = []
        worst = {}
        previous = START[0]
        for (target, _), start, end in zip(STEPS, times, ends):
            for node in ("vctrl", "vz"):
                share = measure.residual(t, data[f"v({node})"], start, start + WAIT, end - 1e-9)
                worst.setdefault(node, []).append(share)
                figures.append((f"{previous}_to_{target}_{node}_pct", share * 100))
            previous = target
    except (SimulationError, MeasureError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    print(f"# hold: ladder, hold select and filter on transistors, mismatch seed {SEED}, share of each step left"
          f" {WAIT * 1e9:g} ns after the select changes")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for node, shares in worst.items():
        print(f"{node}_residual_pct = {abs(measure.worst(shares)) * 100:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")
    print(f"wall_s = {time.monotonic() - started:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
