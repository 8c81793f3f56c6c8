#!/usr/bin/env python3
"""Mismatch spread of the ring frequency"""

import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from fagri.loop import Netlist, search_band
from fagri.measure import MeasureError
from fagri.oscillator import LEAN_KEEP, Ring, ideal_step, pool_size
from fagri.spice import Corner, SimulationError

SEEDS = tuple(range(1, 10))

# The row is held at tt alone. At any other corner the bench measures
# nothing and says so.
CORNER = "tt"

# The band nearest 4 GHz at vmid comes from a search of the ring without
# mismatch, and every draw runs in that band.
NOMINAL = 4.0e9

# The spread is read to a fraction of a percent, so a cold start skips 1.5 ns
# (the ring then runs within about 0.3% of its settled frequency at tt), the
# step is 50 a period at 4 GHz and 0.5 to 1.3 of 50 a period is accepted over
# the draws' spread (about 0.5% low at 1.3), and the divider stages, whose
# load moves the frequency by about 30 ppm, are left out.
SKIP = 1.5e-9
STEP = ideal_step(NOMINAL)
STEP_RANGE = (0.5, 1.3)

# Each draw reads four whole periods, as the oscillator bench does, and the
# band decoder's outputs come from sources. Both cut a draw's CPU, and the
# decoder's own offsets do not reach its outputs, which sit at the rails.
PERIODS = 4
DECODER_SOURCES = True


def progress(text):
    print(f"spread: {text}", file=sys.stderr, flush=True)


def other_corner(corner):
    """Read the netlist that signoff hands the bench, and print that nothing is measured at this corner."""
    netlist = Netlist(corner.netlist.read_text())
    missing = [name for name in ("ring_cell", "band_bank", "band_decode") if name not in netlist.definitions]
    if missing:
        print(f"spread: the netlist holds no {', '.join(missing)}", file=sys.stderr)
        return 1
    corner.header.read_text()
    print(f"# spread: nothing is measured at {corner.name}, because the mismatch spread is held at {CORNER} alone;"
          f" the netlist was read and holds the ring's leaves")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("measured_corner = 0")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.6g}")
    return 0


def nominal_band(corner, pool):
    """The band nearest 4 GHz at vmid without mismatch, and the runs of its search."""
    ring = Ring(corner, pool, SEEDS[0], mismatch=False, label="nominal", start_skip=SKIP, dividers=False,
                context="lean", decoder_sources=DECODER_SOURCES)
    ring.cold_step = STEP
    ring.step_range = STEP_RANGE
    ring.periods = PERIODS
    _, middle, _ = ring.ladder()
    band, seen = search_band(lambda codes: ring.frequencies([(code, middle) for code in codes]), NOMINAL)
    progress("nominal band search: " + ", ".join(f"{code}: {value / 1e9:.4f} GHz" for code, value in sorted(seen.items())))
    return band, ring


def draw_ring(corner, pool, seed):
    ring = Ring(corner, pool, seed, label=f"seed{seed}", start_skip=SKIP, dividers=False, context="lean",
                decoder_sources=DECODER_SOURCES)
    ring.cold_step = STEP
    ring.step_range = STEP_RANGE
    ring.periods = PERIODS
    ring.cold_guess = lambda _: NOMINAL / 1.1
    return ring


def measure_draw(ring, band):
    """Frequency of one draw at vmid in the given band."""
    _, middle, _ = ring.ladder()
    frequency = ring.frequency(band, middle)
    progress(f"seed {ring.seed}: {frequency / 1e9:.4f} GHz at vmid {middle:.4f} V, {ring.cpu():.1f} s CPU")
    return frequency


def main():
    started = time.monotonic()
    try:
        corner = Corner()
    except SimulationError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 2
    if corner.name != CORNER:
        return other_corner(corner)
    try:
        processes = pool_size()
    except MeasureError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 2
    found, rings = {}, []
    band = None
    status = 0
    with ProcessPoolExecutor(max_workers=processes) as pool:
        try:
            band, nominal = nominal_band(corner, pool)
            rings.append(nominal)
            progress(f"band {band} for every draw")
            draws = [draw_ring(corner, pool, seed) for seed in SEEDS]
            for ring in draws:
                ring.adopt_decoder_table(nominal)
                ring.op_guess = dict(nominal.op_guess)
            rings += draws

            # run the draws side by side, one thread each feeding the process pool
            with ThreadPoolExecutor(max_workers=processes) as threads:
                values = list(threads.map(lambda ring: measure_draw(ring, band), draws))
            found = dict(zip(SEEDS, values))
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
        figures += [("draws", len(values)), ("band", band), ("mean_ghz", mean / 1e9), ("sigma_mhz", sigma / 1e6),
                    ("sigma_pct", 100 * sigma / mean),
                    ("min_pct", 100 * (values.min() / mean - 1)), ("max_pct", 100 * (values.max() / mean - 1))]
    print(f"# spread: ring in the lean context ({', '.join(LEAN_KEEP[:4])}, without divider stages, the band"
          f" decoder's outputs from sources) on transistors at vmid in band {band}, delvtrand of vt_sigma on every"
          f" device, seeds {SEEDS[0]} to {SEEDS[-1]}; sample sigma over the mean")
    retries = sum(len(ring.retried) for ring in rings)
    for name, value in figures + runs + [("retries", retries), ("processes", processes),
                                          ("cpu_s", children.ru_utime + children.ru_stime),
                                          ("wall_s", time.monotonic() - started)]:
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
