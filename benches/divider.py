#!/usr/bin/env python3
"""Divider bench at the ring's top frequency"""

import resource
import sys
import time
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from fagri import divider
from fagri.loop import Netlist, bits, differential_edges, increasing, level_pwl, off_grid
from fagri.measure import MeasureError
from fagri.oscillator import (COLD_STEP, KICK, MIDDLE, STEPS, Ring, ideal_step, initial_conditions, parse_state,
                              print_lines, pump_load, read_text, rerun_bound)
from fagri.spice import SPICE_DIR, Corner, SimulationError, code_lines, read_table, run, write_deck

BENCHES = Path(__file__).resolve().parent
LEVELS = ("bias.spice", "ring.spice", "divider.spice", "fagri.spice")
SEED = 11
BAND = 15

# The start run holds the bias, the ring and both d2s. The counting run adds
# both dividers, the phase detector that fb drives and the output driver
# into the strobe-tree stand-in. The pump is padded, with a diode standing
# for its input on the bias's pump branch, and the hold mux and filter are
# padded, since vctrl is driven.
START_KEEP = ("xbias", "xring", "xd2s_divider", "xd2s_output")
KEEP = START_KEEP + ("xfbdiv", "xpfd", "xpostdiv", "xdriver")
PUMP = "xcp"
LOAD = "xload clk_out vfix 0 strobe_load"
HALF = "xpll.xpostdiv.div2"

# static inputs; settle, where the macro has it, is held low
STATIC = {"pump_en": 0, "hold": 0, "sel_lo": 0, "sel_hi": 0, "en": 1, "ref": 0, "settle": 0}
STEPPED = ("n0", "n1", "n2", "n3", "n4", "pdiv0", "pdiv1", "div_rst")
OUTPUTS = ("clk_out", "fb", "up", "dn", "wide", "vctrl")
SUPPLIES = {"vdd": "vdda", "vss": "0"}

# The start run is sized from the oscillator module's cold guess for the
# band, which lies below the band's frequency at vmid at every corner, and it
# reads the frequency over its second half.
START_PERIODS = 10
START_LEAST = 4

# logic thresholds of the counted outputs, as shares of vdd
LOW, HIGH = 0.3, 0.7

# The kit cells' charges lie far below the default chgtol, and a run that
# stops on its time step goes again once at this chgtol.
RETRY_CHGTOL = "chgtol=1e-17"


def progress(text):
    print(f"divider: {text}", file=sys.stderr, flush=True)


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd
        self.workdir = corner.workdir
        leaves = corner.netlist.read_text()
        levels = [(SPICE_DIR / name).read_text() for name in LEVELS]
        netlist = Netlist(leaves, levels)
        self.ports = netlist.definition("fagri")["ports"]
        unknown = [port for port in self.ports
                   if port not in STATIC and port not in STEPPED and port not in OUTPUTS and port not in SUPPLIES
                   and not port.startswith(("band", "icp"))]
        if unknown:
            raise MeasureError(f"the macro has ports that the bench does not drive: {', '.join(unknown)}")
        load = pump_load(netlist)
        self.variants = {}
        self.nets = {}
        for name, keep in (("start", START_KEEP), ("count", KEEP)):
            text = netlist.variant("fagri", f"fagri_{name}", keep, replace={PUMP: load})
            path = self.workdir / f"divider_{name}.spice"
            path.write_text(text)
            self.variants[name] = path
            self.nets[name] = self.classify(Netlist(leaves, levels + [text]), f"fagri_{name}")
        self.runs = []

    def classify(self, flat, macro):
        """Nets of a variant that a start state holds."""
        mapping = {port: SUPPLIES.get(port, port) for port in self.ports}
        inputs = set(mapping.values()) - set(OUTPUTS)
        nets = set()
        for _, _, nodes in flat.elements(macro, "xpll", mapping):
            nets.update(nodes)
        return sorted(net for net in nets if net not in inputs and net not in ("0", "vdda") and "#" not in net)

    def codes(self, first, sources=None):
        values = {port: level for port, level in STATIC.items() if port in self.ports}
        values.update({f"band{i}": bit for i, bit in enumerate(bits(BAND, 4))})
        values.update({f"icp{i}": bit for i, bit in enumerate(bits(8, 4))})
        values.update({f"n{i}": bit for i, bit in enumerate(bits(first, 5))})
        values.update(pdiv0=0, pdiv1=0, div_rst=1)
        return code_lines(values, sources)

    def deck(self, name, title, macro, **substitutions):
        ports = " ".join(SUPPLIES.get(port, port) for port in self.ports)
        body = Template((BENCHES / "divider.spice").read_text()).substitute(
            variant=str(self.variants[macro]), macro=f"fagri_{macro}", ports=ports, table=f"{name}.txt",
            **substitutions)
        path = self.workdir / f"{name}.cir"
        write_deck(path, self.corner, body, title, seed=SEED, includes=LEVELS, mismatch=True)
        return path

    def simulate(self, path, retry=None):
        """Run a deck and read its record; a run that stops on its time step goes again from the deck that retry writes."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            run(path, expect=("finished",))
        except SimulationError as error:
            if retry is None or "timestep too small" not in str(error).lower():
                raise
            progress(f"{path.stem} stopped on its time step ({error}), again at {RETRY_CHGTOL}")
            path = retry()
            run(path, expect=("finished",))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.runs.append((path.stem, cpu))
        progress(f"{path.stem}: {cpu:.1f} s CPU")
        data = increasing(read_table(path.with_suffix(".txt")))
        return data

    def start(self):
        """A cold start of the ring under reset: its frequency and end state."""
        guess = Ring.cold_guess(BAND)
        stop = off_grid(START_PERIODS / guess, COLD_STEP)
        nets = self.nets["start"]
        state = {"xpll.ring_p0": self.vdd - MIDDLE + KICK, "xpll.ring_n0": self.vdd - MIDDLE - KICK}

        def write(options=""):
            return self.deck("divider_start", f"Divider bench, ring start in band {BAND} at vdd", "start",
                             load="", codes=self.codes(divider.ORDER[0]), initial=initial_conditions(state),
                             options=f"noopiter {options}", save="", step=f"{COLD_STEP / 5:.3g}", stop=f"{stop:.6g}",
                             maxstep=f"{COLD_STEP:.4g}", vectors="v(xpll.ring_p4) v(xpll.ring_n4)",
                             state="\n".join(["let last = length(time) - 1"]
                                             + print_lines(nets, "divider_start.state", "[last]")))

        progress(f"corner {self.corner.name}: ring start over {stop * 1e9:.3g} ns")
        path = write()
        data = self.simulate(path, retry=lambda: write(RETRY_CHGTOL))
        t = data["time"]
        if t[-1] < stop * (1 - 1e-6):
            raise SimulationError(f"the start run ended at {t[-1]:.4g} s of {stop:.4g} s")
        edges = differential_edges(t, data["v(xpll.ring_p4)"], data["v(xpll.ring_n4)"])
        edges = edges[edges >= stop / 2]
        if edges.size - 1 < START_LEAST:
            raise MeasureError(f"the ring made {max(edges.size - 1, 0)} periods in the start run's second half,"
                               f" {START_LEAST} needed")
        frequency = (edges.size - 1) / (edges[-1] - edges[0])
        return frequency, parse_state(read_text(path.with_suffix(".state")), nets)

    def count(self, frequency, state):
        """The counting run: n[4:0] and the post-divider stepped through every setting."""
        period = 1.0 / frequency
        release, changes, windows, end = divider.schedule(period)
        maxstep = ideal_step(rerun_bound(frequency, COLD_STEP), steps=STEPS)
        stop = off_grid(end, maxstep)
        levels = divider.code_levels(changes, release)
        sources = {net: f"pwl({level_pwl(levels[net], self.vdd)})" for net in STEPPED}
        # Hold the start run's end state and every other net at 0 V, which the
        # run releases under reset. Solved free, the dividers' dynamic nodes and
        # the phase detector's flops cost about 40 s of gmin stepping at tt.
        held = dict(state)
        held.update({net: 0.0 for net in self.nets["count"] if net not in state})
        vectors = ["v(xpll.ring_p4)", "v(xpll.ring_n4)", "v(fb)", "v(clk_out)", f"v({HALF})"]
        vectors += [f"v({net})" for net in STEPPED]

        def write(options=""):
            return self.deck("divider_count", f"Divider bench, every ratio in band {BAND} at vdd", "count",
                             load=LOAD, codes=self.codes(changes[0][1], sources), initial=initial_conditions(held),
                             options=f"noopiter {options}", save=".save " + " ".join(vectors),
                             step=f"{maxstep / 5:.3g}", stop=f"{stop:.6g}", maxstep=f"{maxstep:.4g}",
                             vectors=" ".join(vectors), state="")

        progress(f"corner {self.corner.name}: {len(windows)} windows over {end / period:.0f} ring periods"
                 f" ({stop * 1e9:.3g} ns) at a {maxstep * 1e12:.3g} ps step")
        data = self.simulate(write(), retry=lambda: write(RETRY_CHGTOL))
        t = data["time"]
        if t[-1] < stop * (1 - 1e-6):
            raise SimulationError(f"the counting run ended at {t[-1]:.4g} s of {stop:.4g} s")
        for name in vectors:
            if name not in data:
                raise SimulationError(f"the counting run's record holds no {name}")
        settle = divider.SETTLE * period
        divider.applied_codes(t, {net: data[f"v({net})"] for net in STEPPED}, windows, self.vdd, settle)
        ring = differential_edges(t, data["v(xpll.ring_p4)"], data["v(xpll.ring_n4)"])
        outputs = {name: divider.logic_edges(t, data[f"v({name})"], LOW * self.vdd, HIGH * self.vdd)
                   for name in ("fb", "clk_out")}
        results, verdicts = divider.count_ratios(t, ring, outputs, windows, period)
        span = ring[(ring >= release) & (ring <= windows[-1][1])]
        if span.size < 3:
            raise MeasureError("the ring made no periods in the counting windows")
        reached = (span.size - 1) / (span[-1] - span[0])
        half = divider.swing(t, data[f"v({HALF})"], windows, 2, settle, self.vdd / 2)
        return {"results": results, "verdicts": verdicts, "frequency": reached, "half": half,
                "maxstep": maxstep}


def main():
    started = time.monotonic()
    try:
        corner = Corner()
        bench = Bench(corner)
        frequency, state = bench.start()
        progress(f"corner {corner.name}: the ring starts at {frequency / 1e9:.4g} GHz")
        outcome = bench.count(frequency, state)
    except (SimulationError, MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1

    results, verdicts = outcome["results"], outcome["verdicts"]
    reached = outcome["frequency"]
    print(f"# divider: band {BAND} at vctrl = vdd, mismatch seed {SEED}, ring cycles in every counted output period,"
          f" counted from the first rising edge {divider.SETTLE} ring periods after each code change")
    print(f"ring_ghz = {reached / 1e9:.6g}")
    print(f"fb_top_ghz = {reached / 8e9:.6g}")
    print(f"steps_per_period = {1.0 / (reached * outcome['maxstep']):.4g}")
    for result in results:
        if result["output"] == "fb":
            label = f"n{result['expected']:02d}"
        else:
            label = f"n{result['setting'][0]:02d}_post{result['expected']}"
        counts = result["counts"]
        print(f"ratio_{label} = {divider.mean_count(counts):.6g}")
        print(f"periods_{label} = {counts.size}")
        if not result["exact"]:
            progress(f"{result['output']} at {label}: counts {list(counts)} where {result['expected']} is expected")
    low, high, fall, rise = outcome["half"]
    print(f"half_low_v = {low:.4g}")
    print(f"half_high_v = {high:.4g}")
    print(f"half_low_reached_v = {fall:.4g}")
    print(f"half_high_reached_v = {rise:.4g}")
    print(f"settings = {len(verdicts)}")
    print(f"ratio_errors = {sum(1 for exact in verdicts.values() if not exact)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.6g}")
    print(f"wall_s = {time.monotonic() - started:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
