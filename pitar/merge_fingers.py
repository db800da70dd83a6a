"""Parallel fingers of the extracted delay line, merged into one instance each with a multiplier.

Magic extracts every finger of a drawn transistor as a device of its own, so the drawn delay line
comes out with 1,218 transistors where its schematic has 372, and ngspice evaluates each of them
(device evaluation is most of a lane's run time). Fingers that share their gate, bulk, model,
width and length and join the same two nets are written as one instance with m set to their number
and each drain and source area and perimeter taken as their mean, each on the side that joins the
same net (a finger may be drawn either way round). The kit's model multiplies a device's currents
and charges by m, and junction charge is linear in area and perimeter, so the merged netlist gives
the fingers' own figures. It is not written with ng: the kit's model gives an ng-finger device less
fringe capacitance than ng single fingers, which made the taps 15% faster than Magic's netlist in a
two-stage test. Under mismatch the kit draws a threshold shift of sigma/sqrt(m w l) for the
instance, as for its fingers together, and one width and length error for all of its fingers,
where the fingers would each draw their own. Every capacitor and every other line is copied unchanged.

    python3 -m pitar.merge_fingers build/extracted/dcdl.spice build/extracted/dcdl_merged.spice
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")


def number(text: str) -> float:
    """A SPICE number with its scale suffix; anything else is an error."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value, suffix = float(match[1]), match[2].lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix and suffix[0] not in SCALE:
        raise ValueError(f"unknown scale in {text!r}")
    return value * SCALE[suffix[0]] if suffix else value


def logical_lines(text: str) -> list[str]:
    """Lines with SPICE continuations (+) joined."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line: str) -> dict:
    """One transistor line: name, d g s b, model and its parameters; anything unexpected raises."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MODELS:
        raise ValueError(f"not a transistor of the kit's low-voltage models: {line!r}")
    params = {}
    for item in fields[6:]:
        key, sep, value = item.partition("=")
        if not sep:
            raise ValueError(f"parameter without a value in {line!r}")
        params[key.lower()] = value
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise ValueError(f"no {key} in {line!r}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise ValueError(f"a device already has fingers or a multiplier: {line!r}")
    return {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "model": fields[5], "params": params}


def merge(text: str) -> tuple[str, int, int]:
    """The netlist with parallel fingers merged, and the device counts before and after."""
    groups: "OrderedDict[tuple, list[dict]]" = OrderedDict()
    out: list[str | tuple] = []
    count = 0
    for line in logical_lines(text):
        if line[:1].upper() == "X" and any(f" {model} " in f" {line} " for model in MODELS):
            device = parse_device(line)
            count += 1
            p = device["params"]
            key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
                   tuple(sorted((k, v) for k, v in p.items() if k not in AREAS)))
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append(device)
        elif line[:1].upper() in "XMQDRL" and line.strip() and not line.startswith("*"):
            raise ValueError(f"an element this merge does not know: {line!r}")
        else:
            out.append(line)
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        drain, source = first["d"], first["s"]
        total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger in fingers:
            p = finger["params"]
            flipped = finger["d"] != drain
            total["ad"] += number(p["as" if flipped else "ad"])
            total["as"] += number(p["ad" if flipped else "as"])
            total["pd"] += number(p["ps" if flipped else "pd"])
            total["ps"] += number(p["pd" if flipped else "ps"])
        n = len(fingers)
        rest = " ".join(f"{k}={v}" for k, v in first["params"].items() if k not in ("w", "l", "ng", "m") + AREAS)
        lines.append(
            f"{first['name']} {drain} {first['g']} {source} {first['b']} {first['model']} "
            f"w={first['params']['w']} l={first['params']['l']} m={n} "
            f"ad={total['ad'] / n:.6g} as={total['as'] / n:.6g} pd={total['pd'] / n:.6g} ps={total['ps'] / n:.6g}"
            + (f" {rest}" if rest else "")
        )
    return "\n".join(lines) + "\n", count, len(groups)


def main(argv: list[str]) -> None:
    if len(argv) != 2:
        raise SystemExit("usage: merge_fingers EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[0]), Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"no extracted netlist at {source}")
    text, before, after = merge(source.read_text())
    if before == 0:
        raise SystemExit(f"no transistor found in {source}")
    header = (f"* generated by pitar.merge_fingers from {source.name}: {before} extracted fingers "
              f"merged into {after} instances; do not edit\n")
    target.write_text(header + text)
    print(f"{source}: {before} fingers merged into {after} instances in {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
