#!/usr/bin/env python3
"""Charge-pump bench"""

import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from fagri.loop import bits, level_pwl
from fagri.measure import MeasureError
from fagri.oscillator import pool_size
from fagri.spice import SPICE_DIR, Corner, SimulationError, code_lines, header_with_seed, run, with_mismatch

BENCHES = Path(__file__).resolve().parent

SEEDS = tuple(range(1, 21))
ICP_CODE = 8
CODE_ENDS = (0, 15)

# Codes of the nominal unit runs: no leg, each leg alone, and every leg.
UNITS = 16
UNIT_CODES = (0, 1, 2, 4, 8, 15)
# At vdd - 0.15 V the units read within 1.2% of vmid's at every corner (CI run
# of f77310b), and they depart most at 0.15 V, so they run at these two points.
UNIT_POINTS = ("low", "vmid")
LEGS = 4

# Control points: the ends of the control range and vmid, the ladder's middle tap.
RANGE_MARGIN = 0.15
VMID_SHARE = 0.5

# Pulse schedule from the idle state: UP and DN together, then DN off and UP alone.
IDLE = 0.1e-9
PULSE = 0.28e-9
SETTLE = 0.13e-9
STEP = 2e-12
MAXSTEP = 25e-12

# PFD reset pulse: coincident edges once the flops have settled.
PFD_EDGE = 0.5e-9
PFD_STOP = 0.85e-9

# Mismatch sets: every block drawn, or the pump's devices alone (its own share).
SETS = {"all": 1, "pump": 0}
PUMP_CELL = "cp"
NODE_LINE = re.compile(r"^(\S+) = ([-+]?\d\.\d+e[-+]\d+)$")


def progress(text):
    print(f"pump: {text}", file=sys.stderr, flush=True)


def control_points(vdd):
    return {"low": RANGE_MARGIN, "vmid": VMID_SHARE * vdd, "high": vdd - RANGE_MARGIN}


def schedule():
    """Start of the joint pulse and of UP alone, the stop time, and the windows that read the three currents."""
    joint = IDLE
    alone = joint + PULSE
    windows = {
        "off": (0.03e-9, joint - 0.02e-9),
        "net": (joint + SETTLE, joint + PULSE),
        "up": (alone + SETTLE, alone + PULSE),
    }
    return joint, alone, alone + PULSE, windows


# measurement

def pump_currents(values, tag):
    """UP and DN currents of one run from its idle, joint-pulse and UP-pulse averages into the held node.

    Current into the holding source is positive when the pump sources, so UP
    adds to it and DN takes from it. The joint pulse reads UP - DN.
    """
    names = [f"{kind}_{tag}" for kind in ("ioff", "inet", "iup")]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"run {tag} printed no {', '.join(missing)}")
    idle, joint, alone = (float(values[name]) for name in names)
    if not all(np.isfinite([idle, joint, alone])):
        raise MeasureError(f"run {tag} read a current that is not finite")
    up = alone - idle
    dn = up - (joint - idle)
    if up <= 0 or dn <= 0:
        raise MeasureError(f"run {tag}: UP {up * 1e6:.4g} uA and DN {dn * 1e6:.4g} uA, check their signs")
    return up, dn


def spread(currents):
    """Mean and sigma over mean in percent of currents over draws."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("a spread needs at least two positive, finite currents")
    mean = float(np.mean(currents))
    return mean, float(np.std(currents, ddof=1) / mean * 100)


def mismatch(up, dn):
    """|UP - DN| over the mean of the two."""
    if up <= 0 or dn <= 0:
        raise MeasureError("mismatch of currents that are not positive")
    return abs(up - dn) / (0.5 * (up + dn))


def overlap(up_rise, up_fall, dn_rise, dn_fall):
    """Time that UP and DN are both high in a reset pulse."""
    if not (up_rise < up_fall and dn_rise < dn_fall):
        raise MeasureError("a reset pulse falls before it rises")
    both = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if both <= 0:
        raise MeasureError("UP and DN do not overlap in the reset pulse")
    return both


def leg_units(currents):
    """Fixed part and each leg in switched units, and the worst departure from I_unit*(16 + code) in percent.

    currents[code] holds one side's current at each of UNIT_CODES. The switched
    unit is the current of every leg over 15, and I_unit is the least-squares
    fit of I_unit*(16 + code) to all the codes.
    """
    missing = [code for code in UNIT_CODES if code not in currents]
    if missing:
        raise MeasureError(f"no current at code {', '.join(map(str, missing))}")
    values = {code: float(currents[code]) for code in UNIT_CODES}
    if not all(np.isfinite(list(values.values()))) or min(values.values()) <= 0:
        raise MeasureError("unit currents must be finite and positive")
    full = 2**LEGS - 1
    switched = (values[full] - values[0]) / full
    if switched <= 0:
        raise MeasureError(f"every leg on gives {values[full] * 1e6:.4g} uA against {values[0] * 1e6:.4g} uA with none")
    figures = {"fixed_units": values[0] / switched}
    for leg in range(LEGS):
        figures[f"leg{leg}_units"] = (values[2**leg] - values[0]) / switched

    # departure from the rule's pump at the fitted unit
    weights = np.array([UNITS + code for code in UNIT_CODES], dtype=float)
    measured = np.array([values[code] for code in UNIT_CODES])
    unit = float(np.dot(measured, weights) / np.dot(weights, weights))
    figures["unit_error_pct"] = float(np.max(np.abs(measured / (unit * weights) - 1)) * 100)
    figures["unit_ua"] = unit * 1e6
    return figures


def worst_units(units):
    """Extremes of the fixed part and the worst departure over sides and control points."""
    if not units:
        raise MeasureError("no unit runs to summarise")
    return {"fixed_units_max": max(values["fixed_units"] for values in units.values()),
            "fixed_units_min": min(values["fixed_units"] for values in units.values()),
            "unit_error_pct_max": max(values["unit_error_pct"] for values in units.values())}


def summarise(draws, points):
    """Mean and sigma of UP at each point and the worst of both, from draws[point] = [(UP, DN), ...]."""
    figures = {}
    worst_sigma, worst_mismatch = 0.0, 0.0
    for point in points:
        pairs = draws.get(point)
        if not pairs:
            raise MeasureError(f"no draws at {point}")
        mean, sigma = spread([up for up, _ in pairs])
        figures[f"up_{point}_mean_ua"] = mean * 1e6
        figures[f"up_{point}_sigma_pct"] = sigma
        figures[f"mismatch_{point}_pct_max"] = max(mismatch(up, dn) for up, dn in pairs) * 100
        worst_sigma = max(worst_sigma, sigma)
        worst_mismatch = max(worst_mismatch, figures[f"mismatch_{point}_pct_max"] / 100)
    return figures, worst_sigma, worst_mismatch


def node_state(log):
    """Node voltages printed by 'print all' after an operating point, without device-internal nodes."""
    state = {}
    for line in log.splitlines():
        match = NODE_LINE.match(line.strip())
        if match and "#" not in match.group(1) and not match.group(1).startswith(("finished", "draw_")):
            state[match.group(1)] = float(match.group(2))
    if not state:
        raise MeasureError("the operating point printed no node voltages")
    return state


# decks

def block_netlist(text, cell=PUMP_CELL):
    """The leaf netlist with mismatch: the pump's devices scaled by mismatch, every other by mismatch_bias.

    Both keep every agauss call, so a run with the other blocks nominal draws
    the pump's devices exactly as a run with every block drawn.
    """
    out = []
    inside = None
    for line in with_mismatch(text).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() if len(words) > 1 else None
        elif words and words[0].lower().startswith(".ends"):
            inside = None
        if inside != cell and "{mismatch*agauss" in line:
            line = line.replace("{mismatch*agauss", "{mismatch_bias*agauss")
        out.append(line)
    return "\n".join(out) + "\n"


def first_pump_device(text, cell=PUMP_CELL, instance="xcp"):
    """ngspice name of the pump's first device, whose draw each run prints."""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif inside and words[0][0] in "Nn":
            return f"n.{instance}.{words[0].lower()}"
    raise MeasureError(f"no device in {cell}")


def write_deck(path, corner, netlist, body, title, seed, pump=1, bias=1):
    header = header_with_seed(corner.header.read_text(), seed)
    parts = [f"* {title}", header, f".param mismatch={pump}", f".param mismatch_bias={bias}", netlist,
             f".include {SPICE_DIR / 'bias.spice'}", body.strip(), ".end"]
    Path(path).write_text("\n".join(parts) + "\n")
    return Path(path)


def pulse_sources(vdd):
    joint, alone, _, _ = schedule()
    up = [(0, 0), (joint, 1)]
    dn = [(0, 0), (joint, 1), (alone, 0)]
    inverse = lambda changes: [(t, 1 - level) for t, level in changes]
    return {
        "up": f"pwl({level_pwl(up, vdd)})",
        "upb": f"pwl({level_pwl(inverse(up), vdd)})",
        "dn": f"pwl({level_pwl(dn, vdd)})",
        "dnb": f"pwl({level_pwl(inverse(dn), vdd)})",
    }


def code_sources(code, vdd, enable=1):
    sources = {f"icp{i}": f"dc {vdd * bit:.6g}" for i, bit in enumerate(bits(code, 4))}
    sources["pump_en"] = f"dc {vdd * enable:.6g}"
    return sources


def read_lines(tag):
    lines = []
    for kind, key in (("ioff", "off"), ("inet", "net"), ("iup", "up")):
        start, stop = schedule()[3][key]
        lines.append(f"meas tran {kind}_{tag} avg i(vcontrol) from={start:.6g} to={stop:.6g}")
    lines.append(f"print ioff_{tag} inet_{tag} iup_{tag}")
    return lines


def code_lines_at(code, vdd):
    return [f"alter vicp{i} dc = {vdd * bit:.6g}" for i, bit in enumerate(bits(code, 4))]


def run_lines(probe, vdd, with_codes):
    """Control lines: the code-8 run, and on one deck the code ends and the disabled pump."""
    lines = [f"let draw_pump = @{probe}[delvtrand]", "print draw_pump", "run"] + read_lines("main")
    if with_codes:
        for code in CODE_ENDS:
            lines += code_lines_at(code, vdd) + ["run"] + read_lines(f"code{code}")
        lines += code_lines_at(ICP_CODE, vdd) + ["alter vpump_en dc = 0", "run"]
        for kind, key in (("ileak", "off"), ("ileak_up", "up")):
            start, stop = schedule()[3][key]
            lines.append(f"meas tran {kind} avg i(vcontrol) from={start:.6g} to={stop:.6g}")
        lines.append("print ileak ileak_up")
    return "\n".join(lines)


def unit_lines(vdd):
    lines = []
    for code in UNIT_CODES:
        lines += code_lines_at(code, vdd) + ["run"] + read_lines(f"unit{code}")
    return "\n".join(lines)


def unit_expected():
    return ("finished",) + tuple(f"{kind}_unit{code}" for code in UNIT_CODES for kind in ("ioff", "inet", "iup"))


def expected(with_codes):
    names = ["draw_pump", "finished"] + [f"{kind}_main" for kind in ("ioff", "inet", "iup")]
    if with_codes:
        for code in CODE_ENDS:
            names += [f"{kind}_code{code}" for kind in ("ioff", "inet", "iup")]
        names += ["ileak", "ileak_up"]
    return tuple(names)


def body(corner, vctrl, runs, nodeset=""):
    _, _, stop, _ = schedule()
    sources = dict(code_sources(ICP_CODE, corner.vdd), **pulse_sources(corner.vdd))
    text = Template((BENCHES / "pump.spice").read_text()).substitute(
        codes=code_lines({}, sources), vctrl=f"{vctrl:.6g}", step=f"{STEP:.3g}", stop=f"{stop:.6g}",
        maxstep=f"{MAXSTEP:.3g}", runs=runs)
    return nodeset + "\n" + text if nodeset else text


def op_deck(corner, netlist, point, vctrl):
    path = corner.workdir / f"pump_op_{point}.cir"
    text = body(corner, vctrl, "op\nprint all")
    return write_deck(path, corner, netlist, text, f"Pump bench, nominal operating point at {point}", 1, 0, 0)


def pump_deck(corner, netlist, probe, seed, point, vctrl, nodeset, bias, with_codes):
    path = corner.workdir / f"pump_{seed:02d}_{point}.cir"
    text = body(corner, vctrl, run_lines(probe, corner.vdd, with_codes), nodeset)
    return write_deck(path, corner, netlist, text, f"Pump bench, draw {seed} at {point}", seed, 1, bias)


def unit_deck(corner, netlist, point, vctrl, nodeset):
    path = corner.workdir / f"pump_units_{point}.cir"
    text = body(corner, vctrl, unit_lines(corner.vdd), nodeset)
    return write_deck(path, corner, netlist, text, f"Pump bench, nominal units of each leg at {point}", 1, 0, 0)


def pfd_deck(corner, netlist):
    vdd = corner.vdd
    edge = [(0, 0), (PFD_EDGE, 1)]
    sources = {"ref": f"pwl({level_pwl(edge, vdd)})", "fb": f"pwl({level_pwl(edge, vdd)})"}
    sources.update(code_sources(ICP_CODE, vdd, enable=0))
    text = Template((BENCHES / "pump_pfd.spice").read_text()).substitute(
        codes=code_lines({}, sources), vctrl=f"{VMID_SHARE * vdd:.6g}", step=f"{STEP / 2:.3g}",
        stop=f"{PFD_STOP:.6g}", maxstep=f"{2 * STEP:.3g}", half=f"{vdd / 2:.6g}", edge=f"{PFD_EDGE:.6g}")
    return write_deck(corner.workdir / "pump_pfd.cir", corner, netlist, text,
                      "Pump bench, phase detector reset pulse", 1, 0, 0)


# runs

def ngspice(deck, expect):
    """Run one deck in a worker: its values and log, CPU and wall seconds, and any failure."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    values, failure = None, None
    try:
        values = run(deck, expect=expect)
    except SimulationError as error:
        failure = str(error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = Path(deck).with_suffix(".log").read_text(errors="replace") if Path(deck).with_suffix(".log").is_file() else ""
    return values, log, cpu, time.monotonic() - start, failure


class Runs:
    def __init__(self, pool):
        self.pool = pool
        self.cpu = 0.0
        self.failures = []

    def submit(self, label, path, expect):
        return label, self.pool.submit(ngspice, str(path), tuple(expect))

    def collect(self, job):
        label, future = job
        values, log, cpu, wall, failure = future.result()
        self.cpu += cpu
        progress(f"{label}: {cpu:.1f} s CPU, {wall:.1f} s wall" + (" (failed)" if failure else ""))
        if failure:
            self.failures.append(failure)
        return values, log


def main(argv):
    started = time.monotonic()
    mode = "pump" if "--pump-only" in argv else "all"
    try:
        corner = Corner()
    except SimulationError as error:
        print(f"pump: {error}", file=sys.stderr)
        return 2
    points = control_points(corner.vdd)
    text = corner.netlist.read_text()
    try:
        netlist = block_netlist(text)
        probe = first_pump_device(text)
        workers = pool_size()
    except MeasureError as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1
    progress(f"corner {corner.name}: {len(SEEDS)} draws ({mode}) at "
             f"{', '.join(f'{v:.3f} V' for v in points.values())}, code {ICP_CODE}, {workers} worker(s)")

    with ProcessPoolExecutor(workers) as pool:
        runs = Runs(pool)
        pfd_job = runs.submit("phase detector", pfd_deck(corner, netlist), ("up_rise", "up_fall", "dn_rise",
                                                                           "dn_fall", "finished"))
        op_jobs = {point: runs.submit(f"operating point at {point}", op_deck(corner, netlist, point, volts), ())
                   for point, volts in points.items()}
        nodesets = {}
        for point, job in op_jobs.items():
            _, log = runs.collect(job)
            try:
                nodesets[point] = "\n".join(f".nodeset v({name})={value:.6g}"
                                            for name, value in node_state(log).items())
            except MeasureError as error:
                runs.failures.append(f"operating point at {point}: {error}")
        if runs.failures:
            for failure in runs.failures:
                print(f"pump: {failure}", file=sys.stderr)
            return 1
        unit_jobs = {point: runs.submit(f"units at {point}", unit_deck(corner, netlist, point, volts, nodesets[point]),
                                        unit_expected())
                     for point, volts in points.items() if point in UNIT_POINTS}
        jobs = {}
        for seed in SEEDS:
            for point, volts in points.items():
                codes = seed == SEEDS[0] and point == "vmid"
                path = pump_deck(corner, netlist, probe, seed, point, volts, nodesets[point], SETS[mode], codes)
                jobs[(seed, point)] = runs.submit(f"draw {seed} at {point}", path, expected(codes))
        results = {key: runs.collect(job)[0] for key, job in jobs.items()}
        unit_results = {point: runs.collect(job)[0] for point, job in unit_jobs.items()}
        pfd_values, _ = runs.collect(pfd_job)
    if runs.failures:
        for failure in runs.failures:
            print(f"pump: {failure}", file=sys.stderr)
        return 1

    try:
        draws = {}
        for (seed, point), values in results.items():
            reference = results[(seed, "vmid")]["draw_pump"]
            if values["draw_pump"] != reference:
                raise MeasureError(f"draw {seed}: the pump's first device drew {values['draw_pump']:.6g} V at {point}"
                                   f" and {reference:.6g} V at vmid, so the decks are not the same silicon")
            draws.setdefault(point, []).append(pump_currents(values, "main"))
        figures, worst_sigma, worst_mismatch = summarise(draws, points)
        first = results[(SEEDS[0], "vmid")]
        nominal = pump_currents(first, "main")
        codes = {code: pump_currents(first, f"code{code}") for code in CODE_ENDS}
        both = overlap(*(pfd_values[name] for name in ("up_rise", "up_fall", "dn_rise", "dn_fall")))
        units = {}
        for point, values in unit_results.items():
            pairs = {code: pump_currents(values, f"unit{code}") for code in UNIT_CODES}
            for index, side in enumerate(("up", "dn")):
                units[(side, point)] = leg_units({code: pair[index] for code, pair in pairs.items()})
    except MeasureError as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1

    prefix = "" if mode == "all" else "pump_"
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    drawn = "every block drawn" if mode == "all" else "only the pump's devices drawn"
    print(f"# pump: bias and pump on transistors, {len(SEEDS)} mismatch draws (seeds {SEEDS[0]} to {SEEDS[-1]}) with"
          f" {drawn}, code {ICP_CODE}, vctrl held at {', '.join(f'{v:.3f}' for v in points.values())} V; currents"
          f" read {SETTLE * 1e12:.0f} to {PULSE * 1e12:.0f} ps into pulses from the idle state")
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")
    print("# pump: worst over the control points")
    print(f"{prefix}up_sigma_pct = {worst_sigma:.6g}")
    print(f"{prefix}up_mean_ua = {figures['up_vmid_mean_ua']:.6g}")
    print(f"{prefix}mismatch_pct_max = {worst_mismatch * 100:.6g}")
    print("# pump: reset pulse of the phase detector leaf with coincident edges, times the worst mismatch")
    print(f"overlap_ps = {both * 1e12:.6g}")
    print(f"{prefix}static_phase_ps = {worst_mismatch * both * 1e12:.6g}")
    print(f"# pump: draw {SEEDS[0]} at vmid")
    for code, (up, dn) in codes.items():
        print(f"{prefix}up_code{code}_ua = {up * 1e6:.6g}")
        print(f"{prefix}dn_code{code}_ua = {dn * 1e6:.6g}")
        print(f"{prefix}code{code}_step_error_pct = {(up / nominal[0] * (16 + ICP_CODE) / (16 + code) - 1) * 100:.6g}")
    print(f"# pump: mismatch off, units of the switched unit at codes {', '.join(map(str, UNIT_CODES))}, and the worst"
          f" departure from I_unit*({UNITS} + code)")
    for (side, point), values in units.items():
        for name, value in values.items():
            print(f"{prefix}{side}_{point}_{name} = {value:.6g}")
    for name, value in worst_units(units).items():
        print(f"{prefix}{name} = {value:.6g}")
    print(f"{prefix}leak_off_na = {max(abs(first['ileak']), abs(first['ileak_up'])) * 1e9:.6g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")
    print(f"wall_s = {time.monotonic() - started:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
