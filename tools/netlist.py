#!/usr/bin/env python3
"""Leaf netlist finishing"""

import argparse
import re
import sys
from pathlib import Path

# Geometry behind the junction estimate: 27 nm fin pitch, 34 nm of diffusion
# between gates on each side of a device.
FIN_PITCH = 27e-9
DIFFUSION = 34e-9

SUPPLIES = {"vdd", "vss", "0", "gnd"}

# ASAP7 draws gates of one length only, so a longer device must be a stack.
GATE_LENGTH = 20e-9
FORBIDDEN = {
    "v": "voltage source",
    "i": "current source",
    "e": "controlled source",
    "f": "controlled source",
    "g": "controlled source",
    "h": "controlled source",
    "b": "behavioural source",
    "s": "switch",
    "w": "switch",
    "a": "XSPICE model",
    "t": "transmission line",
    "o": "transmission line",
}


class NetlistError(Exception):
    pass


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_params(tokens):
    """Split instance tokens into positional words and key=value pairs."""
    words, params = [], {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            words.append(token)
    return words, params


def element_nodes(kind, words):
    if kind == "m":
        if len(words) < 6:
            raise NetlistError(f"device with fewer than four nodes: {' '.join(words)}")
        return words[1:5]
    if kind in "rcld":
        if len(words) < 3:
            raise NetlistError(f"two-terminal element without nodes: {' '.join(words)}")
        return words[1:3]
    if kind == "x":
        if len(words) < 3:
            raise NetlistError(f"instance without nodes: {' '.join(words)}")
        return words[1:-1]
    raise NetlistError(f"element kind {kind!r} is not allowed in a leaf: {' '.join(words)}")


def gate_length(params):
    """Refuse any gate length but the kit's one drawn length."""
    text = params.get("l")
    if text is None:
        raise NetlistError("device without l")
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(n|u)?", text.strip().lower())
    if not match:
        raise NetlistError(f"gate length is not a number: {text}")
    value = float(match.group(1)) * {"n": 1e-9, "u": 1e-6, None: 1.0}[match.group(2)]
    if abs(value - GATE_LENGTH) > 1e-12:
        raise NetlistError(f"gate length {text}: ASAP7 draws only 20 nm gates, so stack 20 nm devices instead")


def junctions(params):
    nfin = params.get("nfin")
    if nfin is None:
        raise NetlistError("device without nfin")
    try:
        fins = float(nfin)
    except ValueError:
        raise NetlistError(f"nfin is not a number: {nfin}") from None
    area = fins * FIN_PITCH * DIFFUSION
    perimeter = 2 * DIFFUSION + 2 * fins * FIN_PITCH
    return {"asej": area, "adej": area, "psej": perimeter, "pdej": perimeter}


def scaled(value, spread, what):
    if "spread" in value:
        raise NetlistError(f"{what} value {value} already carries a spread: write the nominal value")
    return "{" + value.strip("{}") + "*" + spread + "}"


def finish(text, cell):
    """Return the leaf netlist with junction areas, spreads and wire loads."""
    out = []
    nets = []
    seen = set()
    inside = False
    ports = []

    for line in join_continuations(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            out.append(line)
            continue
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            tokens = stripped.split()
            if len(tokens) < 2 or tokens[1] != cell:
                raise NetlistError(f"expected .subckt {cell}, found: {stripped}")
            ports = [t for t in tokens[2:] if "=" not in t]
            missing = {"vdd", "vss"} - {p.lower() for p in ports}
            if missing:
                raise NetlistError(f"{cell} has no {' or '.join(sorted(missing))} port")
            inside = True
            out.append(line)
            for port in ports:
                if port.lower() not in SUPPLIES and port not in seen:
                    seen.add(port)
                    nets.append(port)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            out.append("* wire load of every local net")
            for net in nets:
                name = re.sub(r"[^A-Za-z0-9_]", "_", net)
                out.append(f"Cwire_{name} {net} vss {{wire_cap*cap_spread}}")
            out.append(line)
            inside = False
            continue
        if lower.startswith("."):
            raise NetlistError(f"control line in a leaf: {stripped}")
        if not inside:
            raise NetlistError(f"element outside the subcircuit: {stripped}")

        kind = lower[0]
        if kind in FORBIDDEN:
            raise NetlistError(f"{FORBIDDEN[kind]} in leaf {cell}: {stripped}")
        words, params = split_params(stripped.split())
        for node in element_nodes(kind, words):
            if node.lower() not in SUPPLIES and node not in seen:
                seen.add(node)
                nets.append(node)

        if kind == "m":
            gate_length(params)
            for key, value in junctions(params).items():
                if key not in params:
                    words.append(f"{key}={value:.4g}")
            line = " ".join(words + [f"{k}={v}" for k, v in params.items()])
        elif kind == "r":
            words[3] = scaled(words[3], "res_spread", "resistor")
            line = " ".join(words + [f"{k}={v}" for k, v in params.items()])
        elif kind == "c":
            words[3] = scaled(words[3], "cap_spread", "capacitor")
            line = " ".join(words + [f"{k}={v}" for k, v in params.items()])
        out.append(line)

    if inside:
        raise NetlistError(f"{cell}: .subckt without .ends")
    if not ports:
        raise NetlistError(f"{cell}: no .subckt found")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Add junction areas, passive spreads and wire loads to a leaf netlist")
    parser.add_argument("cell")
    parser.add_argument("raw", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    try:
        text = finish(args.raw.read_text(), args.cell)
    except (OSError, NetlistError) as error:
        print(f"netlist: {args.cell}: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"netlist: {args.cell} -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
