#!/usr/bin/env python3
"""Behavioural loop bench"""

import math
import os
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from fagri import measure
from fagri.loop import Curve, Netlist, increasing, level_pwl
from fagri.measure import MeasureError
from fagri.model import (
    BANDS,
    POLE_CAP,
    REFERENCE,
    RESISTOR,
    ZERO_CAP,
    CosimLogic,
    Dynamics,
    Fits,
    Hold,
    LevelFit,
    LinearLoop,
    Pump,
    StepFit,
    Tuning,
    ac_body,
    bandwidth_and_peaking,
    code_bits,
    ColdStart,
    LogicControls,
    loop_body,
    loop_figures,
    read_transfer,
    search_trials,
    trim_constant,
)
from fagri.spice import SPICE_DIR, Corner, SimulationError, code_lines, parse_values, read_table, run, write_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LIBRARY = ROOT / "build" / "logic" / "fagri_logic.so"

# One draw of mismatch for every transistor run, so that every fit is the
# same silicon.
SEED = 11

RATIOS = tuple(range(8, 17))
PERIOD = 1 / REFERENCE

# Design point of the trim, from the architecture's loop budget: Icp*Kvco/N,
# the trim window and the pump's unit current with the span at tt.
LOOP_GAIN = 5.0e3
TRIM_WINDOW = 192

# ring runs
RING_STEP = 5e-12
STEPS_A_PERIOD = 50
STARTUP = 8e-9
MEASURE_PERIODS = 12
STEP_SIZE = 5e-3
STEP_START = 14e-9
STEP_BEFORE = 5e-9
STEP_AFTER = 15e-9
FIRST_TRIALS = (12, 8, 4)
GAIN = 1.33
NEAR_TARGET = 0.03
LEVEL_SMALL = 4e-9
LEVEL_LARGE = 6e-9
LARGE_STEP = 0.05
MIN_SPACING = 4e-3
LEVEL_SKIP = 1.5e-9
LEVEL_ERROR = 3e-3
BAND_SETTLE = 1.2e-9
BAND_PERIODS = 10
FIRST_WINDOW = 4e-9
NEAR = 0.012

# pump runs
PUMP_IDLE = 2e-9
PUMP_PULSE = 1e-9
PUMP_CODES = (0, 8, 15)

# cold starts
FIRST_EDGE = 1e-9
COLD_STOP = 7e-6
SETTLED = 2e-12
LOCK_DELAY = 300e-9

# The phase detector's sampling delay lies between none and half a reference
# period, and the loop is held to the rows over that whole range.
SAMPLING_DELAYS = (0.0, PERIOD / 2)

# design span vhi - vlo and unit pump current at tt, for the trim constant
DESIGN_SPAN = 0.30
DESIGN_UNIT = 0.625e-6

# .ac
AC_POINTS = 200

PORTS = ("ref n0 n1 n2 n3 n4 pdiv0 pdiv1 band0 band1 band2 band3 icp0 icp1 icp2 icp3\n"
         "+ pump_en hold sel_lo sel_hi div_rst en clk_out fb up dn wide vctrl vdda 0")
LEVELS = ("bias.spice", "ring.spice", "divider.spice")
RING_BLOCKS = ("xbias", "xring", "xd2s_divider", "xd2s_output", "xfbdiv", "xcp")
PUMP_BLOCKS = ("xbias", "xcp")
HOLD_BLOCKS = ("xbias", "xhold", "xfilter")
PROBES = {"ring": "xring", "bias": "xbias", "pump": "xcp", "hold": "xhold"}


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def template(name):
    return Template((BENCHES / name).read_text())


def workers():
    """Processes for one corner: the CPUs shared by the corners that signoff runs side by side."""
    limits = tomllib.loads((ROOT / "signoff" / "fagri.limits.toml").read_text())
    corners = max(1, len(limits.get("corner", [])))
    return max(1, len(os.sched_getaffinity(0)) // corners)


def ngspice(deck, expect):
    """Run one deck in a worker process: its values, CPU seconds and any failure."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values, failure = None, None
    try:
        values = run(deck, expect=expect)
    except SimulationError as error:
        failure = str(error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return values, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), failure


class Bench:
    def __init__(self, corner, pool):
        self.corner = corner
        self.pool = pool
        self.vdd = corner.vdd
        self.workdir = corner.workdir
        self.runs = []
        self.draws = {}
        levels = [(SPICE_DIR / name).read_text() for name in LEVELS + ("fagri.spice",)]
        self.netlist = Netlist(corner.netlist.read_text(), levels)
        self.probes = {label: self.netlist.first_device(self.netlist.instance_subckt("fagri", block), f"xpll.{block}")
                       for label, block in PROBES.items()}
        self.variants = {
            "ring": self.variant("ring", RING_BLOCKS),
            "pump": self.variant("pump", PUMP_BLOCKS, ports=("upb", "dnb")),
            "hold": self.variant("hold", HOLD_BLOCKS, ports=("vz",)),
        }

    # runs

    def variant(self, name, keep, ports=()):
        path = self.workdir / f"fagri_{name}.spice"
        path.write_text(self.netlist.variant("fagri", f"fagri_{name}", keep, ports=ports))
        return path

    def deck(self, name, template_name, title, **substitutions):
        substitutions.setdefault("ports", PORTS)
        body = template(template_name).safe_substitute(table=f"{name}.txt", **substitutions)
        path = self.workdir / f"{name}.cir"
        write_deck(path, self.corner, body, title, seed=SEED, includes=LEVELS, mismatch=True)
        return path

    def model_deck(self, name, title, body):
        path = self.workdir / f"{name}.cir"
        path.write_text(f"* {title}\n{self.corner.header.read_text()}\n{body.strip()}\n.end\n")
        return path

    def submit(self, label, path, expect=("finished",)):
        return label, Path(path), self.pool.submit(ngspice, str(path), tuple(expect))

    def collect(self, job, stop=None):
        """Wait for a run; with a stop time, also read its table, which must reach it."""
        label, path, future = job
        values, cpu, failure = future.result()
        self.runs.append({"label": label, "name": path.stem, "cpu": cpu})
        if failure:
            progress(f"{path.stem}: failed after {cpu:.1f} s CPU")
            raise SimulationError(failure)
        if stop is None:
            progress(f"{path.stem}: {cpu:.1f} s CPU")
            return values, None
        data = increasing(read_table(path.with_suffix(".txt")))
        if data["time"][-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{path.stem}: analysis ended at {data['time'][-1]:.4g} s of {stop:.4g} s")
        progress(f"{path.stem}: {data['time'].size} time points, {cpu:.1f} s CPU")
        return values, data

    def report(self, comment, figures):
        print(f"# {comment}")
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        sys.stdout.flush()

    def probe_lines(self, labels):
        lines = []
        for label in labels:
            lines.append(f"let draw_{label} = @{self.probes[label]}[delvtrand]")
            lines.append(f"print draw_{label}")
        return "\n".join(lines)

    def check_draws(self, deck, values, labels):
        """Every deck must give a block the same mismatch draws."""
        for label in labels:
            value = values.get(f"draw_{label}")
            if value is None:
                raise MeasureError(f"{deck} printed no mismatch draw for the {label}")
            first = self.draws.setdefault(label, (deck, value))
            if value != first[1]:
                raise MeasureError(f"a {label} device draws {value:.6g} V in {deck} but {first[1]:.6g} V in"
                                   f" {first[0]}, so the decks are not the same silicon")

    def codes(self, band=8, icp=8, ratio=16, **levels):
        values = {f"n{i}": bit for i, bit in enumerate(code_bits(ratio, 5))}
        values.update({f"band{i}": bit for i, bit in enumerate(code_bits(band, 4))})
        values.update({f"icp{i}": bit for i, bit in enumerate(code_bits(icp, 4))})
        values.update(pdiv0=0, pdiv1=0, hold=0, sel_lo=0, sel_hi=0, en=1, pump_en=0, div_rst=0, ref=0)
        values.update(levels)
        return values

    # hold path

    def hold_path(self):
        """Hold voltage and the two-port resistance into vz and vctrl at each select code, hold on."""
        codes = {"low": (1, 0), "high": (0, 1), "mid": (1, 1), "idle": (0, 0)}
        sources = {"hold": "dc {vdd}", "sel_lo": "dc 0", "sel_hi": "dc 0"}
        commands = []
        for name, (low, high) in codes.items():
            commands += [f"alter vsel_lo dc = {low * self.vdd:.6g}", f"alter vsel_hi dc = {high * self.vdd:.6g}"]
            for case, zero, control in (("base", 0, 0), ("zero", 1e-6, 0), ("control", 0, 1e-6)):
                commands += [f"alter itest_zero dc = {zero:.3g}", f"alter itest_control dc = {control:.3g}", "op",
                             f"let {name}_{case}_z = v(vz)", f"let {name}_{case}_c = v(vctrl)",
                             f"print {name}_{case}_z {name}_{case}_c"]
        commands.append(self.probe_lines(("bias", "hold")))
        path = self.deck("hold", "model_hold.spice", "Model bench, hold path", variant=self.variants["hold"],
                         codes=code_lines(self.codes(), sources), commands="\n".join(commands))
        values, _ = self.collect(self.submit("hold", path))
        self.check_draws("hold", values, ("bias", "hold"))
        conductance = 1 / (RESISTOR * self.corner.res_spread)
        found = {}
        for name in codes:
            try:
                base = np.array([values[f"{name}_base_z"], values[f"{name}_base_c"]])
                columns = [(np.array([values[f"{name}_{case}_z"], values[f"{name}_{case}_c"]]) - base) / 1e-6
                           for case in ("zero", "control")]
            except KeyError as missing:
                raise MeasureError(f"the hold deck printed no {missing.args[0]}") from None
            if abs(base[0] - base[1]) > 1e-3:
                raise MeasureError(f"hold at code {name} leaves vz {base[0]:.4g} V and vctrl {base[1]:.4g} V apart")
            admittance = np.linalg.inv(np.column_stack(columns))
            a = admittance[0, 0] - conductance
            b = admittance[1, 1] - conductance
            c = -(admittance[0, 1] + conductance)
            if min(a, b, c) <= 0 or a <= c or b <= c:
                raise MeasureError(f"hold path at code {name} does not fit a source and two switches:"
                                   f" {a:.4g}, {b:.4g}, {c:.4g} S")
            source = (a * b - c * c) / c
            found[name] = {"voltage": float(base[0]), "source": 1 / source,
                           "zero": (b - c) / (source * c), "control": (a - c) / (source * c)}
        switches = found["mid"]
        hold = Hold(hold_low=found["low"]["voltage"], hold_mid=found["mid"]["voltage"],
                    hold_high=found["high"]["voltage"], hold_idle=found["idle"]["voltage"],
                    r_low=found["low"]["source"], r_mid=found["mid"]["source"], r_high=found["high"]["source"],
                    r_idle=found["idle"]["source"], r_zero=switches["zero"], r_control=switches["control"])
        figures = []
        for name, entry in found.items():
            figures += [(f"hold_{name}_v", entry["voltage"]), (f"hold_{name}_source_ohm", entry["source"]),
                        (f"hold_{name}_zero_ohm", entry["zero"]), (f"hold_{name}_control_ohm", entry["control"])]
        self.report(f"hold: ladder, hold select and filter on transistors, mismatch seed {SEED}, hold on, two-port"
                    " resistance from 1 uA into vz and vctrl", figures)
        return hold

    # pump

    def pump_jobs(self, name, points):
        """One run for each (code, vctrl) point: UP and then DN pulses from the idle state.

        The pump's servo takes longer than a pulse gap to follow a code
        change, so each point starts from its own operating point.
        """
        up_on = PUMP_IDLE
        down_on = up_on + PUMP_PULSE + PUMP_IDLE / 2
        stop = down_on + PUMP_PULSE + PUMP_IDLE / 4
        up = [(0, 0), (up_on, 1), (up_on + PUMP_PULSE, 0)]
        down = [(0, 0), (down_on, 1), (down_on + PUMP_PULSE, 0)]
        settle = PUMP_PULSE / 4
        windows = {"off": (up_on / 2, up_on - settle / 2), "up": (up_on + settle, up_on + PUMP_PULSE - settle / 2),
                   "down": (down_on + settle, down_on + PUMP_PULSE - settle / 2)}
        measures = [f"meas tran current_{label} avg i(vcontrol) from={low:.6g} to={high:.6g}"
                    for label, (low, high) in windows.items()]
        measures.append("print current_off current_up current_down")
        sources = {
            "up": f"pwl({level_pwl(up, self.vdd)})",
            "upb": f"pwl({level_pwl([(time, 1 - level) for time, level in up], self.vdd)})",
            "dn": f"pwl({level_pwl(down, self.vdd)})",
            "dnb": f"pwl({level_pwl([(time, 1 - level) for time, level in down], self.vdd)})",
        }
        jobs = []
        for index, (code, vctrl) in enumerate(points):
            path = self.deck(f"{name}{index}", "model_pump.spice", f"Model bench, pump at code {code}",
                             variant=self.variants["pump"], codes=code_lines(self.codes(icp=code, pump_en=1), sources),
                             vctrl=f"{vctrl:.6g}", step=f"{RING_STEP / 5:.3g}", stop=f"{stop:.6g}",
                             maxstep=f"{RING_STEP:.3g}", measures="\n".join(measures),
                             probes=self.probe_lines(("bias", "pump")))
            jobs.append(self.submit(f"{name}{index}", path, ("current_off", "current_up", "current_down", "finished")))
        return jobs

    def pump_currents(self, jobs, points):
        currents = []
        for job, (code, vctrl) in zip(jobs, points):
            values, _ = self.collect(job)
            self.check_draws(job[1].stem, values, ("bias", "pump"))
            up = values["current_up"] - values["current_off"]
            down = values["current_off"] - values["current_down"]
            if not (up > 0 and down > 0):
                raise MeasureError(f"pump at code {code} and {vctrl:.4f} V gives {up:.4g} A up and {down:.4g} A"
                                   " down: check their signs")
            currents.append((up, down))
        return currents

    # ring

    def ring_job(self, name, bands, vctrl, stop, fastest=None):
        """The ring in the macro's context from its still operating point, kicked, under band and vctrl changes.

        bands and vctrl are (time, value) changes, the first at time 0. The
        time step is bounded to a fiftieth of the fastest period expected.
        """
        maxstep = RING_STEP if fastest is None else min(max(1 / (STEPS_A_PERIOD * fastest), RING_STEP), 2 * RING_STEP)
        sources = {}
        levels = self.codes(band=bands[0][1], div_rst=1)
        for bit in range(4):
            changes = [(time, code_bits(band, 4)[bit]) for time, band in bands]
            changes = changes[:1] + [change for index, change in enumerate(changes[1:]) if change[1] != changes[index][1]]
            if len(changes) > 1:
                sources[f"band{bit}"] = f"pwl({level_pwl(changes, self.vdd)})"
        points = [(0.0, vctrl[0][1])]
        for time, volt in vctrl[1:]:
            points += [(time - 10e-12, points[-1][1]), (time + 10e-12, volt)]
        path = self.deck(name, "model_ring.spice", f"Model bench, ring from band {bands[0][1]}",
                         variant=self.variants["ring"], codes=code_lines(levels, sources),
                         vctrl=" ".join(f"{t:.9g} {v:.6g}" for t, v in points), step=f"{maxstep / 5:.3g}",
                         stop=f"{stop:.9g}", maxstep=f"{maxstep:.3g}", vectors="v(xpll.ring_p4) v(xpll.ring_n4)",
                         probes=self.probe_lines(("ring", "bias")))
        return self.submit(name, path), stop

    def ring_waveform(self, job):
        (label, path, future), stop = job
        values, data = self.collect((label, path, future), stop)
        self.check_draws(path.stem, values, ("ring", "bias"))
        return data["time"], data["v(xpll.ring_p4)"] - data["v(xpll.ring_n4)"]

    def band_sweep(self, name, codes, vmid):
        """Frequencies at vmid of several bands, stepped through in one run.

        Each band dwells for BAND_SETTLE and then BAND_PERIODS periods at a
        frequency below its expected one.
        """
        # Step down through the codes, since after a step up the ring overshoots
        # by about 1% for some nanoseconds, and after a step down it settles
        # within one.
        codes = sorted(codes, reverse=True)
        changes = [(0.0, codes[0])]
        moment = STARTUP + max(0.0, BAND_PERIODS / (0.8 * self.guess(codes[0])) - FIRST_WINDOW)
        for code in codes[1:]:
            changes.append((moment, code))
            moment += BAND_SETTLE + BAND_PERIODS / (0.8 * self.guess(code))
        return self.ring_job(name, changes, [(0.0, vmid)], moment), changes

    def guess(self, band):
        """Frequency of a band at vmid: from the measured codes, or else from the bank's design span."""
        if self.vmid_frequencies:
            return self.geometric()[band] if len(self.vmid_frequencies) > 1 else (
                self.vmid_frequencies[band] if band in self.vmid_frequencies else 1.1e9 * (7.0 / 1.1) ** (band / 15))
        return 1.1e9 * (7.0 / 1.1) ** (band / 15)

    def band_frequencies(self, job, changes):
        t, signal = self.ring_waveform(job)
        found = {}
        ends = [time for time, _ in changes[1:]] + [t[-1]]
        edges = measure.crossings(t, signal, 0.0, "rise")
        for (time, code), end in zip(changes, ends):
            first = STARTUP - FIRST_WINDOW if time == 0 else time + BAND_SETTLE
            inside = edges[(edges >= first) & (edges <= end)]
            if inside.size < 9:
                raise MeasureError(f"band {code} holds {max(inside.size - 1, 0)} periods in its window, 8 needed")
            found[code] = (inside.size - 1) / (inside[-1] - inside[0])
            progress(f"band {code} at vmid: {found[code] / 1e9:.4f} GHz")
        return found

    # fits

    def fit_ring(self, hold):
        """Every band's tuning, the ring's vctrl step dynamics and the band that each ratio will use.

        One sweep at vmid through the codes of the search's first two trials
        predicts the band that each ratio will use, from a bank taken as
        geometric between them. Each used band then gets one run through
        vmid, both sides of its lock voltages, vhi and vlo, and the band of
        N = 16 starts with a small vctrl step for the dynamics. The search is
        checked again on the measured bands, and a band that it then uses
        gets a run of its own.
        """
        low, mid, high = hold.low, hold.mid, hold.high
        targets = {ratio: ratio * REFERENCE for ratio in RATIOS}
        self.vmid_frequencies = {}
        job, changes = self.band_sweep("ring_search", FIRST_TRIALS, mid)
        self.vmid_frequencies.update(self.band_frequencies(job, changes))

        def choice():
            known = self.geometric()
            return {ratio: search_trials(known, target)[1] for ratio, target in targets.items()}

        def expected(band, ratio):
            return min(max(mid + (targets[ratio] / self.geometric()[band] - 1) / GAIN, low + NEAR), high - NEAR)

        def staircase(band, chosen, dynamics_step):
            """vlo, vmid, both sides of the band's lock voltages and vhi, rising, after a start-up at vlo.

            The band of N = 16 starts at its lock voltage and steps by 5 mV
            first, which gives the dynamics and two points near lock. A level
            within MIN_SPACING of another moves away from the lock voltage,
            since nearly equal levels leave the fit ill-conditioned.
            """
            locks = [expected(band, ratio) for ratio in RATIOS if chosen[ratio] == band] or [mid]
            if dynamics_step:
                lock = expected(band, max(RATIOS))
                volts, times = [lock, lock + STEP_SIZE], [0.0, STEP_START]
                rest, moment = [low, mid, high], STEP_START + STEP_AFTER
            else:
                volts, times = [low], [0.0]
                rest, moment = [mid, min(locks) - NEAR, max(locks) + NEAR, high], STARTUP
            for volt in rest:
                while any(abs(volt - other) < MIN_SPACING for other in volts):
                    volt += NEAR / 2 if volt >= max(locks) else -NEAR / 2
                volts.append(volt)
                times.append(moment)
                moment += LEVEL_LARGE if abs(volt - volts[-2]) > LARGE_STEP else LEVEL_SMALL
            levels = list(zip(times, volts))
            fastest = self.geometric()[band] * (1 + GAIN * (high - mid)) * 1.1
            return levels, self.ring_job(f"ring_band{band}", [(0.0, band)], levels, moment, fastest)

        # the band of N = 16 first, for the dynamics that every other band's fit takes
        chosen = choice()
        step_band = chosen[max(RATIOS)]
        order = [step_band] + sorted(set(chosen.values()) - {step_band})
        runs = {band: staircase(band, chosen, band == step_band) for band in order}
        curves, dynamics = {}, None
        figures = []
        while True:
            for band, (levels, job) in runs.items():
                if band in curves:
                    continue
                t, signal = self.ring_waveform(job)
                if dynamics is None:
                    step = StepFit(t, signal, STEP_START, before=STEP_BEFORE, stop=STEP_START + STEP_AFTER)
                    dynamics = step.dynamics
                    self.report(f"dynamics: ring, bias, d2s, held dividers and pump reference on transistors,"
                                f" mismatch seed {SEED}, band {band}, {STEP_SIZE * 1e3:g} mV step of vctrl at"
                                f" {levels[0][1]:.4f} V", [
                                    ("step_band", band), ("step_vctrl_v", levels[0][1]),
                                    ("step_f_before_ghz", step.f_before / 1e9), ("step_f_after_ghz", step.f_after / 1e9),
                                    ("step_kvco_ghz_per_v", step.f_step / STEP_SIZE / 1e9),
                                    ("delay_ns", dynamics.delay * 1e9), ("pole_ns", dynamics.pole * 1e9),
                                    ("step_fit_error_pct", step.residual * 100),
                                    ("step_at_1ns_pct", float(dynamics.step(1e-9)) * 100),
                                    ("step_at_3ns_pct", float(dynamics.step(3e-9)) * 100),
                                    ("step_at_6ns_pct", float(dynamics.step(6e-9)) * 100)])
                fit = LevelFit(t, signal, levels, dynamics, start=levels[1][0] - FIRST_WINDOW, skip=LEVEL_SKIP,
                               tolerance=LEVEL_ERROR)
                curves[band] = Curve(fit.volts, fit.frequencies, mid, low, high)
                self.vmid_frequencies[band] = float(curves[band].frequency(mid))
                progress(f"band {band}: " + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz"
                                                      for v, f in zip(fit.volts, fit.frequencies))
                         + f", staircase error {fit.residual * 1e6:.0f} ppm")
                figures += [(f"band{band}_f_vlo_ghz", curves[band].frequency(low) / 1e9),
                            (f"band{band}_f_vmid_ghz", curves[band].frequency(mid) / 1e9),
                            (f"band{band}_f_vhi_ghz", curves[band].frequency(high) / 1e9),
                            (f"band{band}_points", fit.volts.size),
                            (f"band{band}_fit_residual_ppm", curves[band].residual() * 1e6),
                            (f"band{band}_level_error_ppm", fit.residual * 1e6)]
            # trials that the search decides from the geometric bank near the target are measured
            known = self.geometric()
            near = set()
            for target in targets.values():
                tried, _ = search_trials(known, target)
                near |= {code for code in tried if code not in self.vmid_frequencies
                         and abs(known[code] / target - 1) < NEAR_TARGET}
            if near:
                progress(f"trials near a target at {', '.join(map(str, sorted(near)))}: measured at vmid")
                job, changes = self.band_sweep(f"ring_search{len(runs)}", sorted(near), mid)
                self.vmid_frequencies.update(self.band_frequencies(job, changes))
            chosen = choice()
            missing = sorted(set(chosen.values()) - set(curves))
            if not missing and not near:
                break
            if len(runs) > BANDS:
                raise MeasureError("the band search keeps moving to bands without a fit")
            if missing:
                progress(f"the measured bands move the search to band {', '.join(map(str, missing))}")
                runs.update({band: staircase(band, chosen, False) for band in missing})
        figures += [(f"vmid_band{code}_ghz", value / 1e9) for code, value in sorted(self.vmid_frequencies.items())]
        figures += [(f"expected_band_n{ratio}", band) for ratio, band in chosen.items()]
        self.report(f"ring: tuning of each used band from one run through vmid, both sides of its lock voltages,"
                    f" vhi and vlo, and the search's first trials at vmid, mismatch seed {SEED}", figures)
        tuning = Tuning(self.bands(curves, mid), mid, low, high)
        return tuning, dynamics, chosen

    def geometric(self):
        """Frequency at vmid of every band: measured, or geometric between the nearest measured codes."""
        measured = sorted(self.vmid_frequencies)
        logs = np.log([self.vmid_frequencies[code] for code in measured])
        slope = (logs[-1] - logs[0]) / (measured[-1] - measured[0])
        found = {}
        for band in range(BANDS):
            if band < measured[0]:
                found[band] = float(np.exp(logs[0] + slope * (band - measured[0])))
            elif band > measured[-1]:
                found[band] = float(np.exp(logs[-1] + slope * (band - measured[-1])))
            else:
                found[band] = float(np.exp(np.interp(band, measured, logs)))
        return found

    def bands(self, curves, mid):
        """Every band's cubic about vmid: fitted where measured, else scaled from the nearest fitted band."""
        bands = []
        geometric = self.geometric()
        for band in range(BANDS):
            if band in curves:
                bands.append(curves[band].about(mid))
                continue
            nearest = min(curves, key=lambda code: abs(code - band))
            f, k1, k2, k3 = curves[nearest].about(mid)
            scale = geometric[band] / f
            bands.append((geometric[band], k1 * scale, k2 * scale, k3 * scale))
        return bands


    # model runs

    def cold_start_job(self, fits, ratio):
        controls = LogicControls(LIBRARY, ratio, FIRST_EDGE)
        body = loop_body(fits, controls, COLD_STOP, f"cold_n{ratio}.txt", lock_delay=LOCK_DELAY,
                         first_edge=FIRST_EDGE)
        path = self.model_deck(f"cold_n{ratio}", f"Model bench, cold start at N = {ratio}", body)
        return self.submit(f"cold_n{ratio}", path), controls.start

    def cold_start(self, job, ratio):
        (label, path, future), start = job
        _, data = self.collect((label, path, future), 0.0)
        return ColdStart(data, start, self.vdd, settled=SETTLED)

    def ac(self, name, loop):
        path = self.model_deck(name, "Model bench, linear loop", ac_body(loop, self.corner.res_spread,
                                                                         self.corner.cap_spread, f"{name}.txt",
                                                                         points=AC_POINTS))
        return self.submit(name, path)

    def transfer(self, job):
        label, path, future = job
        self.collect(job)
        frequency, transfer = read_transfer(path.with_suffix(".txt"))
        return bandwidth_and_peaking(frequency, transfer)


def trim_design():
    """Trim constant K from the design: Icp*Kvco/N = LOOP_GAIN over the design span and unit current."""
    return trim_constant(LOOP_GAIN, TRIM_WINDOW, DESIGN_SPAN, DESIGN_UNIT)


def main():
    started = time.monotonic()
    try:
        corner = Corner()
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    if not LIBRARY.is_file():
        print(f"model: missing {LIBRARY.relative_to(ROOT)}: run make logic", file=sys.stderr)
        return 2
    processes = workers()
    status = 0
    figures = []
    with ProcessPoolExecutor(max_workers=processes) as pool:
        bench = Bench(corner, pool)
        try:
            progress(f"corner {corner.name}: hold path, ring and pump fits on transistors, {processes} processes")
            hold = bench.hold_path()
            tuning, dynamics, chosen = bench.fit_ring(hold)

            # pump per code at N = 16's expected lock voltage
            lock16 = tuning.lock_voltage(chosen[max(RATIOS)], max(RATIOS) * REFERENCE)
            points = [(code, lock16) for code in PUMP_CODES]
            currents = bench.pump_currents(bench.pump_jobs("pump_code", points), points)
            pump = Pump.fit(PUMP_CODES, [up for up, _ in currents], [down for _, down in currents])
            bench.report(f"pump: transistor pump and bias, mismatch seed {SEED}, {PUMP_PULSE * 1e9:g} ns pulses of"
                         f" UP alone and DN alone at {lock16:.4f} V", [
                             *((f"pump_up_code{code}_ua", up * 1e6) for code, (up, _) in zip(PUMP_CODES, currents)),
                             *((f"pump_down_code{code}_ua", down * 1e6)
                               for code, (_, down) in zip(PUMP_CODES, currents)),
                             ("pump_up_unit_ua", pump.up_unit * 1e6), ("pump_down_unit_ua", pump.down_unit * 1e6),
                             ("pump_up_fixed_units", pump.up_fixed / pump.up_unit),
                             ("pump_down_fixed_units", pump.down_fixed / pump.down_unit)])
            fits = Fits(corner.vdd, corner.res_spread, corner.cap_spread, tuning, dynamics, pump, hold)

            # cold starts through the logic at every N
            jobs = {ratio: bench.cold_start_job(fits, ratio) for ratio in RATIOS}
            starts = {}
            for ratio, job in jobs.items():
                starts[ratio] = bench.cold_start(job, ratio)
                result = starts[ratio]
                progress(f"N = {ratio}: lock flag {result.flag * 1e6:.3f} us, settled {result.settled * 1e6:.3f} us,"
                         f" band {result.band}, code {result.code}, vctrl {result.vctrl:.4f} V")
            figures += [(f"lock_n{ratio}_us", result.lock_time * 1e6) for ratio, result in starts.items()]
            figures += [(f"band_n{ratio}", result.band) for ratio, result in starts.items()]
            figures += [(f"code_n{ratio}", result.code) for ratio, result in starts.items()]
            figures += [(f"vctrl_n{ratio}_v", result.vctrl) for ratio, result in starts.items()]
            figures += [(f"phase_n{ratio}_ps", result.final * 1e12) for ratio, result in starts.items()]
            figures.append(("lock_us", max(result.lock_time for result in starts.values()) * 1e6))

            # pump at each trimmed code and settled vctrl
            points = [(starts[ratio].code, starts[ratio].vctrl) for ratio in RATIOS]
            measured = dict(zip(RATIOS, bench.pump_currents(bench.pump_jobs("pump_trimmed", points), points)))

            # linear loop at every N, at the trimmed code and one LSB each way, over the sampling delay's range
            results, jobs = {}, {}
            for ratio in RATIOS:
                result = starts[ratio]
                kvco = float(tuning.slope(result.band, result.vctrl))
                trimmed = 0.5 * sum(measured[ratio])
                unit = 0.5 * (pump.up_unit + pump.down_unit)
                for offset in (-1, 0, 1):
                    if not 0 <= result.code + offset <= 15:
                        continue
                    for delay in SAMPLING_DELAYS:
                        loop = LinearLoop(trimmed + offset * unit, kvco, ratio, RESISTOR, ZERO_CAP, POLE_CAP,
                                          dynamics, delay)
                        name = f"ac_n{ratio}_{'mpz'[offset + 1]}_{round(delay * 1e12)}ps"
                        jobs[(ratio, offset, delay)] = bench.ac(name, loop)
                figures += [(f"kvco_n{ratio}_ghz_per_v", kvco / 1e9), (f"icp_n{ratio}_ua", trimmed * 1e6),
                            (f"loop_gain_n{ratio}", trimmed * kvco / ratio)]
            for key, job in jobs.items():
                results[key] = bench.transfer(job)
            for (ratio, offset, delay), (bandwidth, peaking) in results.items():
                label = f"n{ratio}_{('minus', 'trim', 'plus')[offset + 1]}_{round(delay * 1e12)}ps"
                figures += [(f"bw_{label}_mhz", bandwidth / 1e6), (f"peaking_{label}_db", peaking)]
            trimmed_results = [value for (ratio, offset, delay), value in results.items() if offset == 0]
            low, high, peak = loop_figures(trimmed_results)
            figures += [("bw_min_mhz", low / 1e6), ("bw_max_mhz", high / 1e6), ("peaking_db", peak)]
        except (SimulationError, MeasureError) as error:
            print(f"model: {error}", file=sys.stderr)
            status = 1
    if figures:
        bench.report(f"model: cold starts through the logic (trim constant {trim_design():.0f}) and the linear loop"
                     f" at the trimmed code, seed {SEED}; sampling delay {', '.join(f'{d * 1e9:g}' for d in SAMPLING_DELAYS)}"
                     " ns", figures)
    total = sum(run["cpu"] for run in bench.runs)
    bench.report("cpu: CPU seconds of each run and of the bench",
                 [(f"cpu_{run['name']}_s", run["cpu"]) for run in bench.runs]
                 + [("processes", processes), ("cpu_s", total), ("wall_s", time.monotonic() - started)])
    return status


if __name__ == "__main__":
    sys.exit(main())
