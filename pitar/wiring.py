"""Wiring capacitance of a net in an extracted netlist, and the nets it couples to.

Magic writes each wire's capacitance as a two-terminal capacitor (Cw... from signoff's extraction,
C... from Magic's own) between two nets, or between a net and ground. A net's wiring is the sum of
every capacitor that touches it, so a capacitor between two nets counts for both.

    python3 -m pitar.wiring build/extracted/dcdl_merged.spice f1 f2
"""

import sys
from collections import defaultdict
from pathlib import Path

from pitar.merge_fingers import logical_lines, number

PARTNERS = 8


def capacitors(text: str) -> list[tuple[str, str, float]]:
    """(net, net, farad) of every capacitor; a line that does not read as one raises."""
    found = []
    for line in logical_lines(text):
        if line[:1].upper() != "C":
            continue
        # Magic ends a capacitor to the substrate with "$ **FLOATING"
        fields = line.split("$", 1)[0].split()
        if len(fields) != 4:
            raise ValueError(f"not a two-terminal capacitor: {line!r}")
        name, first, second, value = fields
        if first == second:
            raise ValueError(f"capacitor {name} has both ends on {first}")
        farad = number(value)
        if farad < 0:
            raise ValueError(f"capacitor {name} is negative: {line!r}")
        found.append((first, second, farad))
    if not found:
        raise ValueError("no capacitor in the netlist")
    return found


def wiring(text: str, net: str) -> tuple[float, list[tuple[str, float]]]:
    """A net's wiring capacitance in farad, and its partners with their share, largest first."""
    partners: dict[str, float] = defaultdict(float)
    for first, second, farad in capacitors(text):
        if first == net:
            partners[second] += farad
        elif second == net:
            partners[first] += farad
    if not partners:
        raise ValueError(f"no capacitor touches net {net!r}")
    ranked = sorted(partners.items(), key=lambda item: (-item[1], item[0]))
    return sum(partners.values()), ranked


def main(argv: list[str]) -> None:
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m pitar.wiring NETLIST NET [NET ...]")
    path = Path(argv[0])
    if not path.is_file():
        raise SystemExit(f"no netlist at {path}")
    text = path.read_text()
    try:
        figures = [(net, *wiring(text, net)) for net in argv[1:]]
    except ValueError as error:
        raise SystemExit(f"{path}: {error}") from None
    for net, total, ranked in figures:
        print(f"{net}: {total * 1e15:.2f} fF to {len(ranked)} nets")
        for partner, farad in ranked[:PARTNERS]:
            print(f"  {partner:<24} {farad * 1e15:7.2f} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
