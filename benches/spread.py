#!/usr/bin/env python3
"""Mismatch spread of the ring frequency"""

import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from fagri.measure import MeasureError
from fagri.oscillator import Ring, ideal_step, pool_size
from fagri.spice import Corner, SimulationError

SEEDS = tuple(range(1, 10))

# the band nearest 4 GHz at vmid at tt (ring bench, tt, seed 11), held for every draw
BAND = 11
NOMINAL = 4.0e9

# The spread is read to a fraction of a percent, so a cold start skips 1.5 ns
# (the ring then runs within about 0.3% of its settled frequency at tt), the
# step is 50 a period at 4 GHz and 0.5 to 1.3 of 50 a period is accepted over
# the draws' spread (about 0.5% low at 1.3), and the divider stages, whose
# load moves the frequency by about 10 ppm, are left out.
SKIP = 1.5e-9
STEP = ideal_step(NOMINAL)
STEP_RANGE = (0.5, 1.3)


def progress(text):
    print(f"spread: {text}", file=sys.stderr, flush=True)


def main():
    started = time.monotonic()
    try:
        corner = Corner()
    except SimulationError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 2
    found, rings = {}, []
    status = 0
    with ProcessPoolExecutor(max_workers=pool_size()) as pool:
        try:
            for seed in SEEDS:
                ring = Ring(corner, pool, seed, label=f"seed{seed}", start_skip=SKIP, dividers=False)
                ring.cold_step = STEP
                ring.step_range = STEP_RANGE
                ring.cold_guess = lambda band: NOMINAL / 1.1
                rings.append(ring)
                _, middle, _ = ring.ladder()
                found[seed] = ring.frequency(BAND, middle)
                progress(f"seed {seed}: {found[seed] / 1e9:.4f} GHz at vmid {middle:.4f} V,"
                         f" {ring.cpu():.1f} s CPU")
        except (SimulationError, MeasureError) as error:
            print(f"spread: {error}", file=sys.stderr)
            status = 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = [(f"cpu_{record['name']}_s", record["cpu"]) for ring in rings for record in ring.runs]
    figures = [(f"seed{seed}_ghz", value / 1e9) for seed, value in found.items()]
    if not status:
        values = np.array(list(found.values()))
        mean = float(np.mean(values))
        sigma = float(np.std(values, ddof=1))
        figures += [("draws", len(values)), ("band", BAND), ("mean_ghz", mean / 1e9), ("sigma_mhz", sigma / 1e6),
                    ("sigma_pct", 100 * sigma / mean),
                    ("min_pct", 100 * (values.min() / mean - 1)), ("max_pct", 100 * (values.max() / mean - 1))]
    print(f"# spread: macro ring with its next stages on transistors at vmid in band {BAND}, delvtrand of vt_sigma"
          f" on every device, seeds {SEEDS[0]} to {SEEDS[-1]}; sample sigma over the mean")
    for name, value in figures + runs + [("cpu_s", children.ru_utime + children.ru_stime),
                                          ("wall_s", time.monotonic() - started)]:
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
