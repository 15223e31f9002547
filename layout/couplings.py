#!/usr/bin/env python3
"""Wiring capacitance of one net in an extracted netlist, by the net it couples to: couplings.py NETLIST NET."""

import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix (1.5e-15, 2.3f, 0.4p)."""
    scales = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    body = text.lower()
    scale = 1.0
    if body and body[-1] in scales:
        body, scale = body[:-1], scales[body[-1]]
    return float(body) * scale


def couplings(path, net):
    """{other net: farads} of every capacitor between net and another net, in the netlist's one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    found = {}
    seen = False
    subcircuits = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subcircuits += 1
            seen |= net in words[2:]
            continue
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise NetlistError(f"{path}:{number}: a capacitor needs two nets and a value: {line!r}")
            try:
                farads = value(words[3])
            except ValueError:
                raise NetlistError(f"{path}:{number}: no value in {line!r}") from None
            first, second = words[1:3]
            if net in (first, second) and first != second:
                other = second if first == net else first
                found[other] = found.get(other, 0.0) + farads
                seen = True
        elif net in words[1:]:
            seen = True
    if subcircuits != 1:
        raise NetlistError(f"{path}: {subcircuits} subcircuits, expected one")
    if not seen:
        raise NetlistError(f"{path}: no net {net}")
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: couplings.py NETLIST NET", file=sys.stderr)
        return 2
    try:
        found = couplings(argv[1], argv[2])
    except (NetlistError, OSError) as error:
        print(f"couplings.py: {error}", file=sys.stderr)
        return 1
    for other, farads in sorted(found.items(), key=lambda item: -item[1]):
        print(f"{argv[2]} to {other}: {farads * 1e15:.3f} fF")
    print(f"{argv[2]} wiring in all: {sum(found.values()) * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
