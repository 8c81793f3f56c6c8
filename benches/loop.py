#!/usr/bin/env python3
"""Closed-loop bench at 4 GHz"""

import math
import re
import resource
import sys
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from fagri import measure
from fagri.loop import (
    Curve,
    bits,
    clock_pwl,
    correction,
    count_devices,
    differential_edges,
    increasing,
    level_pwl,
    ring_cycles,
    search_band,
    step_response,
    tuning_points,
)
from fagri.measure import MeasureError
from fagri.spice import SPICE_DIR, Corner, SimulationError, read_table, run, write_deck

BENCHES = Path(__file__).resolve().parent

FREF = 250e6
PERIOD = 1 / FREF
RATIO = 16
TARGET = RATIO * FREF
ICP_CODE = 8
BANDS = 16

# fit runs
STARTUP = 3e-9
FIT_PERIODS = 12
FIT_MIN_PERIODS = 10

# settling run
SETTLE_SEED = 11
SETTLE_TIME = 1.0e-6
START_ERROR = 400e-12
DRIFT_LIMIT = 0.5e-12
STATIC_LIMIT = 20e-12
TAIL = 20

# transistor runs
RELEASE = 8.0e-9
CYCLES = 10
STEP = 50e-12
STEP_CYCLE = 2
LEAD = 10e-12
MIN_CORRECTION = 0.1

FIT_LEVELS = ("bias.spice", "ring.spice")
SETTLE_LEVELS = ("bias.spice", "settle.spice")
TRANSISTOR_LEVELS = ("bias.spice", "ring.spice", "divider.spice", "fagri.spice")
DIVIDERS = ("xfbdiv", "xpostdiv", "xdriver")
NODE_LINE = re.compile(r"^(\S+) = ([-+]?\d\.\d+e[-+]\d+)$")


def progress(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def template(name):
    return Template((BENCHES / name).read_text())


def buffered(net, source):
    """An ideal source into a kit buffer through a resistor."""
    return [
        f"v{net} {net}_source 0 {source}",
        f"r{net} {net}_source {net}_input 100",
        f"x{net}_buffer {net}_input {net} vfix 0 code_buf",
    ]


def static_codes(levels):
    """Static code bits, each level from one kit buffer."""
    lines = buffered("code_high", "dc {vdd}") + buffered("code_low", "dc 0")
    for net, level in levels.items():
        lines.append(f"r{net} {'code_high' if level else 'code_low'} {net} 10")
    return lines


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd
        self.cpu = {}
        self.points = {}
        self.figures = []

    def report(self, comment, figures):
        print(f"# {comment}")
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        sys.stdout.flush()

    def simulate(self, label, name, body, title, stop, seed=None, includes=(), mismatch=False):
        """Write, run and read one deck; the table must reach the stop time."""
        deck = self.corner.workdir / f"{name}.cir"
        table = f"{name}.txt"
        write_deck(deck, self.corner, body.replace("${table}", table), title, seed=seed,
                   includes=includes, mismatch=mismatch)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            run(deck, expect=("finished",))
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            self.cpu[label] = self.cpu.get(label, 0.0) + spent
        data = increasing(read_table(self.corner.workdir / table))
        if data["time"][-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{name}: analysis ended at {data['time'][-1]:.4g} s of {stop:.4g} s")
        self.points[label] = self.points.get(label, 0) + data["time"].size
        progress(f"{name}: {data['time'].size} time points, {spent:.1f} s CPU")
        return data

    # fit

    def ring_frequency(self, band, vctrl, guess):
        """Ring frequency at one band and control voltage, over start-up plus ten periods or more."""
        stop = STARTUP + FIT_PERIODS / guess
        for attempt in range(3):
            maxstep = min(5e-12, 1 / (50 * guess))
            codes = {f"band{i}": bit for i, bit in enumerate(bits(band, 4))}
            codes["en"] = 1
            body = template("loop_fit.spice").safe_substitute(
                codes="\n".join(static_codes(codes)),
                vctrl=f"{vctrl:.6g}",
                step=f"{maxstep / 5:.3g}",
                stop=f"{stop:.6g}",
                maxstep=f"{maxstep:.3g}",
            )
            name = f"fit_band{band}_{round(vctrl * 1e4):04d}"
            data = self.simulate("fit", name, body, f"Loop fit, band {band} at {vctrl:.4f} V", stop,
                                 includes=FIT_LEVELS)
            t = data["time"]
            edges = differential_edges(t, data["v(p4)"], data["v(n4)"])
            edges = edges[edges >= STARTUP]
            if edges.size - 1 >= FIT_MIN_PERIODS:
                return measure.frequency(t, data["v(p4)"] - data["v(n4)"], 0.0, start=STARTUP, min_periods=8)
            if edges.size >= 3:
                guess = (edges.size - 1) / (edges[-1] - edges[0])
            else:
                guess = guess / 4
            stop = STARTUP + FIT_PERIODS / guess
        raise MeasureError(f"band {band} at {vctrl:.4f} V: fewer than {FIT_MIN_PERIODS} periods after three runs")

    def ladder(self):
        """Ladder voltages vlo, vmid and vhi from the operating point of the bias."""
        body = template("loop_ladder.spice").safe_substitute(codes="\n".join(static_codes({"en": 1})))
        deck = self.corner.workdir / "ladder.cir"
        write_deck(deck, self.corner, body, "Loop ladder voltages", includes=("bias.spice",))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        values = run(deck, expect=("ladder_low", "ladder_mid", "ladder_high", "finished"))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu["fit"] = self.cpu.get("fit", 0.0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        low, middle, high = values["ladder_low"], values["ladder_mid"], values["ladder_high"]
        if not 0 < low < middle < high < self.vdd:
            raise MeasureError(f"ladder voltages {low:.4g}, {middle:.4g}, {high:.4g} V are out of order")
        return low, middle, high

    def fit(self):
        low, vmid, high = self.ladder()
        found = {}

        def at_vmid(band):
            frequency = self.ring_frequency(band, vmid, expected(band))
            found[band] = frequency
            progress(f"band {band} at vmid: {frequency / 1e9:.4f} GHz")
            return frequency

        def expected(band):
            # Guess from the bank's step so far, on the slow side, so that runs are long enough.
            if len(found) < 2:
                return TARGET
            codes = sorted(found)
            ratio = (found[codes[-1]] / found[codes[0]]) ** (1 / (codes[-1] - codes[0]))
            nearest = min(codes, key=lambda code: abs(code - band))
            return 0.9 * min(found[nearest], found[nearest] * ratio ** (band - nearest))

        band, searched = search_band(at_vmid, TARGET, BANDS)
        measured = {round(vmid, 4): searched[band]}
        for v in (low, high):
            measured[round(v, 4)] = self.ring_frequency(band, v, 0.8 * searched[band])
            progress(f"band {band} at {v:.4f} V: {measured[round(v, 4)] / 1e9:.4f} GHz")
        volts = sorted(measured)
        guess = float(np.interp(TARGET, [measured[v] for v in volts], volts))
        for v in tuning_points(low, high, guess, count=2):
            if round(v, 4) not in measured:
                measured[round(v, 4)] = self.ring_frequency(band, v, 0.8 * searched[band])
                progress(f"band {band} at {v:.4f} V: {measured[round(v, 4)] / 1e9:.4f} GHz")
        volts = np.array(sorted(measured))
        freqs = np.array([measured[v] for v in volts])
        curve = Curve(volts, freqs, guess, low, high)
        lock = curve.lock_voltage(TARGET)
        self.band = band
        self.curve = curve
        self.lock = lock
        self.kvco = float(curve.slope(lock))
        chord = (curve.frequency(high) - curve.frequency(low)) / (high - low)
        self.report("fit: transistor ring and bias, band search at vmid, then tuning points of the band", [
            ("fit_band", band),
            ("fit_points", volts.size),
            ("fit_vlo_v", low),
            ("fit_vhi_v", high),
            ("fit_f_vlo_ghz", measured[volts[0]] / 1e9),
            ("fit_vmid_v", vmid),
            ("fit_f_vmid_ghz", searched[band] / 1e9),
            ("fit_f_vhi_ghz", measured[volts[-1]] / 1e9),
            ("fit_vlock_v", lock),
            ("fit_kvco_ghz_per_v", self.kvco / 1e9),
            ("fit_slope_to_chord", self.kvco / chord),
            ("fit_residual_ppm", curve.residual() * 1e6),
            ("fit_cpu_s", self.cpu["fit"]),
        ])

    # settling run

    def settle_body(self, edges, stop, maxstep, preset, delay, pump_changes):
        fcenter, k1, k2, k3 = self.curve.about(self.lock)
        codes = {f"icp{i}": bit for i, bit in enumerate(bits(ICP_CODE, 4))}
        codes.update(hold=0, sel_lo=0, sel_hi=0, en=1)
        lines = static_codes(codes)
        lines += buffered("pump_en", f"pwl({level_pwl(pump_changes, self.vdd)})")
        lines += buffered("ref", f"pwl({clock_pwl(edges, self.vdd)})")
        return template("loop_settle.spice").safe_substitute(
            codes="\n".join(lines),
            fcenter=f"{fcenter:.9g}", vcenter=f"{self.lock:.9g}",
            k1=f"{k1:.9g}", k2=f"{k2:.9g}", k3=f"{k3:.9g}",
            vmin=f"{self.curve.low:.6g}", vmax=f"{self.curve.high:.6g}",
            fnominal=f"{TARGET:.9g}", ratio=RATIO, delay=f"{delay:.9g}",
            preset=f"{preset:.6g}", step=f"{maxstep / 5:.3g}", stop=f"{stop:.9g}", maxstep=f"{maxstep:.3g}",
        )

    def settle(self):
        cycles = int(math.ceil(SETTLE_TIME / PERIOD)) + 1
        first = 1e-9
        edges = first + PERIOD * np.arange(cycles + 1)
        stop = first + cycles * PERIOD - PERIOD / 4
        body = self.settle_body(edges, stop, 5e-12, self.lock, first + START_ERROR, [(0, 1)])
        data = self.simulate("settle", "settle", body, "Loop settling run", stop, seed=SETTLE_SEED,
                             includes=SETTLE_LEVELS, mismatch=True)
        t = data["time"]
        half = self.vdd / 2
        errors = measure.edge_errors(t, data["v(ref)"], data["v(fb)"], half)
        drift = measure.drift(errors, TAIL)
        ref_edges = measure.crossings(t, data["v(ref)"], half, "rise")
        nearest = edges[np.argmin(np.abs(edges[:, None] - ref_edges[None, :]), axis=0)]
        self.ref_delay = float(np.median(ref_edges - nearest))
        window_stop = stop
        window_start = stop - TAIL * PERIOD
        inside = t >= window_start
        static = float(np.mean(errors[-TAIL:]))
        self.settled = drift < DRIFT_LIMIT
        self.static = static
        self.settle_vctrl = float(np.mean(data["v(vctrl)"][inside]))
        self.settle_vz = float(np.mean(data["v(xsettle.vz)"][inside]))
        figures = [
            ("settle_start_error_ps", errors[0] * 1e12),
            ("settle_drift_ps", drift * 1e12),
            ("settle_vctrl_v", self.settle_vctrl),
        ]
        if self.settled:
            figures += [
                ("settle_phase_error_ps", static * 1e12),
                ("static_phase_ps", abs(static) * 1e12),
                ("vctrl_ripple_mv", measure.ripple(t, data["v(vctrl)"], FREF, window_start, window_stop) * 1e3),
                ("spur_dbc", measure.spur_dbc(t, data["v(vctrl)"], self.kvco, FREF, window_start, window_stop)),
            ]
        else:
            progress(f"settling run drifts {drift * 1e12:.3f} ps over its last {TAIL} cycles: not settled")
        figures += [("settle_points", t.size), ("settle_cpu_s", self.cpu["settle"])]
        self.report(f"settle: transistor PFD, pump, filter and bias around the fitted behavioural oscillator"
                    f" and dividers, mismatch seed {SETTLE_SEED}, last {TAIL} cycles", figures)

    # transistor runs

    def transistor_codes(self, ref_edges, pump_on):
        codes = {f"n{i}": bit for i, bit in enumerate(bits(RATIO, 5))}
        codes.update({f"band{i}": bit for i, bit in enumerate(bits(self.band, 4))})
        codes.update({f"icp{i}": bit for i, bit in enumerate(bits(ICP_CODE, 4))})
        codes.update(pdiv0=0, pdiv1=0, hold=0, sel_lo=0, sel_hi=0, en=1)
        lines = static_codes(codes)
        lines += buffered("div_rst", f"pwl({level_pwl([(0, 1), (RELEASE, 0)], self.vdd)})")
        pump = [(0, 0)] if pump_on is None else [(0, 0), (pump_on, 1)]
        lines += buffered("pump_en", f"pwl({level_pwl(pump, self.vdd)})")
        if ref_edges is None:
            lines += buffered("ref", "dc 0")
        else:
            lines += buffered("ref", f"pwl({clock_pwl(ref_edges, self.vdd)})")
        return "\n".join(lines)

    def core_state(self):
        """Operating point of the macro without its dividers, with the filter at the preset.

        The TSPC dividers have no DC solution that ngspice finds, so the
        transistor runs start with uic from this state, and the dividers
        start from zero under their reset.
        """
        level = (SPICE_DIR / "fagri.spice").read_text().splitlines()
        cut = [("*" + line) if line.split()[:1] and line.split()[0] in DIVIDERS else line for line in level]
        core = self.corner.workdir / "fagri_core.spice"
        core.write_text("\n".join(cut) + "\n")
        body = template("loop_core.spice").safe_substitute(
            codes=self.transistor_codes(None, None), core=str(core), preset=f"{self.settle_vctrl:.6g}")
        deck = self.corner.workdir / "transistor_core.cir"
        write_deck(deck, self.corner, body, "Loop transistor run, start state",
                   includes=("bias.spice", "ring.spice", "divider.spice"))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run(deck, expect=("finished",))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu["transistor"] = self.cpu.get("transistor", 0.0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        state = {}
        for line in deck.with_suffix(".log").read_text(errors="replace").splitlines():
            match = NODE_LINE.match(line)
            if match and "#" not in match.group(1) and match.group(1) != "finished":
                state[match.group(1)] = float(match.group(2))
        if sum(name.startswith("xpll.") for name in state) < 10:
            raise MeasureError(f"operating point of the macro gave {len(state)} node voltages")
        return state

    def transistor_body(self, ref_edges, stop, pump_on, maxstep, state):
        preset = dict(state)
        preset["vctrl"] = self.settle_vctrl
        preset["xpll.vz"] = self.settle_vz
        preset["xpll.ring_p0"] = self.vdd
        preset["xpll.ring_n0"] = self.vdd - 0.3
        initial = "\n".join(f".ic v({name})={value:.6g}" for name, value in sorted(preset.items()))
        return template("loop_transistor.spice").safe_substitute(
            codes=self.transistor_codes(ref_edges, pump_on), initial=initial,
            step=f"{maxstep / 5:.3g}", stop=f"{stop:.9g}", maxstep=f"{maxstep:.3g}",
        )

    def transistor(self):
        maxstep = 2e-12
        half = self.vdd / 2
        state = self.core_state()

        # find the first feedback edge after release, reference held low
        stop = RELEASE + 2 * PERIOD + 1e-9
        data = self.simulate("transistor", "transistor_release", self.transistor_body(None, stop, None, maxstep, state),
                             "Loop transistor run, divider release", stop, includes=TRANSISTOR_LEVELS)
        fb_edges = measure.crossings(data["time"], data["v(fb)"], half, "rise")
        fb_edges = fb_edges[fb_edges > RELEASE]
        if fb_edges.size < 1:
            raise MeasureError("no feedback edge within two reference periods of the divider release")
        first_fb = float(fb_edges[0])

        # line the reference up just ahead of the first feedback edge
        # The reference reaches the PFD one buffer delay after its source edge.
        lead = LEAD + max(self.static, 0.0)
        aligned = first_fb - lead - self.ref_delay
        before = int(math.floor((aligned - 0.2e-9) / PERIOD))
        if before < 1:
            raise MeasureError(f"first feedback edge at {first_fb:.4g} s leaves no reference cycle before it")
        edges = aligned + PERIOD * np.arange(-before, CYCLES + 2)
        pump_on = aligned + PERIOD / 2
        stop = aligned + CYCLES * PERIOD + PERIOD / 2
        stepped = edges.copy()
        step_index = STEP_CYCLE + 1
        stepped[before + step_index:] += STEP

        runs = {}
        for label, ref in (("base", edges), ("step", stepped)):
            body = self.transistor_body(ref, stop, pump_on, maxstep, state)
            runs[label] = self.simulate("transistor", f"transistor_{label}", body,
                                        f"Loop transistor run, {label}", stop, includes=TRANSISTOR_LEVELS)
        self.transistor_cycles(runs, aligned, before, step_index, stop)

    def transistor_cycles(self, runs, aligned, before, step_index, stop):
        half = self.vdd / 2
        base = runs["base"]
        t = base["time"]
        start = aligned + PERIOD / 2
        ref_edges = measure.crossings(t, base["v(ref)"], half, "rise")
        ref_edges = ref_edges[ref_edges >= aligned - PERIOD / 2]
        if ref_edges.size < CYCLES + 1:
            raise MeasureError(f"{ref_edges.size} reference edges in the transistor run, {CYCLES + 1} needed")
        ring = differential_edges(t, base["v(xpll.ring_p4)"], base["v(xpll.ring_n4)"])
        counts = ring_cycles(ref_edges[: CYCLES + 1], ring)
        errors = {}
        for label, data in runs.items():
            errors[label] = measure.edge_errors(data["time"], data["v(ref)"], data["v(fb)"], half, start=start)
        difference = step_response(errors["base"], errors["step"], step_index - 1, STEP)
        taken = correction(difference, step_index - 1, STEP)
        vctrl_change = float(runs["step"]["v(vctrl)"][-1] - base["v(vctrl)"][-1])
        self.counted = bool(np.all(counts == RATIO))
        self.corrected = taken >= MIN_CORRECTION and vctrl_change < 0
        power_start = ref_edges[CYCLES // 2]
        power_stop = ref_edges[CYCLES]
        figures = [
            ("tran_ring_cycles_min", int(counts.min())),
            ("tran_ring_cycles_max", int(counts.max())),
            ("tran_start_error_ps", errors["base"][0] * 1e12),
            ("tran_step_ps", STEP * 1e12),
            ("tran_correction_pct", taken * 100),
            ("tran_vctrl_change_mv", vctrl_change * 1e3),
        ]
        if self.counted:
            power = measure.average_power(t, -base["i(vanalog)"], self.vdd, power_start, power_stop)
            figures.append(("power_mw", power * 1e3))
        devices = count_devices(self.netlist_text(TRANSISTOR_LEVELS), "fagri")
        figures += [
            ("tran_devices", devices),
            ("tran_points", self.points["transistor"]),
            ("tran_cpu_s", self.cpu["transistor"]),
        ]
        self.difference = difference
        self.report(f"tran: every block on transistors, {CYCLES} reference cycles from the settled preset,"
                    f" step response from two runs", figures)

    def netlist_text(self, levels):
        text = self.corner.netlist.read_text()
        for name in levels:
            text += "\n" + (SPICE_DIR / name).read_text()
        return text


def main():
    try:
        corner = Corner()
    except SimulationError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 2
    bench = Bench(corner)
    bench.settled = bench.counted = bench.corrected = False
    bench.static = 0.0
    status = 0
    try:
        progress(f"corner {corner.name}: fit")
        bench.fit()
        progress("settling run")
        bench.settle()
        progress("transistor runs")
        bench.transistor()
    except SimulationError as error:
        print(f"loop: simulation failed: {error}", file=sys.stderr)
        status = 1
    except MeasureError as error:
        print(f"loop: measurement failed: {error}", file=sys.stderr)
    locked = bench.settled and abs(bench.static) <= STATIC_LIMIT and bench.counted and bench.corrected
    bench.report("lock: settling run drift and static phase, transistor run count and correction sign", [
        ("locked", int(locked)),
        ("total_cpu_s", sum(bench.cpu.values())),
    ])
    return status


if __name__ == "__main__":
    sys.exit(main())
