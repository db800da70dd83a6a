"""Supply current of each cell group of the delay line at two held codes, and its supply grid solved for it."""

import math
import re
import resource
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from pitar import supply_grid
from pitar.merge_fingers import MODELS, logical_lines
from pitar.spicerun import Setting, SpiceError, continued, read_wrdata, run

ROOT = Path(__file__).resolve().parents[1]
HELD = ROOT / "bench/dcdl_held.inc"
GEOMETRY = ROOT / "build/layout/dcdl_supply.txt"
CURRENTS = "dcdl_supply_currents.txt"
SUBCKT = "dcdl_supply"
SUPPLIES = ("vdd", "vss")
CODES = (0, 127)

GROUPS = ("chain.input", *(f"chain.tap{k}" for k in range(16)), "chain.tail",
          *(f"mux1.{j}" for j in range(8)), *(f"mux2.{j}" for j in range(4)), "mux3.0", "mux3.1", "mux4.0",
          *(f"sel{b}" for b in range(4)), "drive0", "drive1", *(f"fine{k}" for k in range(7)), "split")

# Deck timing (ns). The clock starts at TCLK, and at code 127 at ss the last groups settle about
# 5 ns later. The average takes four whole periods from 6 ns after TCLK, an even number because
# the lane's /2 divider on out makes the splitter's current repeat every second period.
PERIOD_NS = 1.0
TCLK_NS = 1.0
WINDOW_NS = (TCLK_NS + 6.0, TCLK_NS + 10.0)
# the group probes must add up to the line's whole supply current
TOTAL_TOLERANCE = 0.01
# A group whose two halves of the window differ by more than this share of the line's whole
# current has not settled. Settled runs differ by 0.03% at most, code 127 at ss two periods
# earlier by 0.26%.
SETTLED_TOLERANCE = 0.001

INSTANCE_NETS = (
    (re.compile(r"xmux([123])\[(\d+)\]_"), lambda match: f"mux{match[1]}.{match[2]}"),
    (re.compile(r"xmux4_"), lambda match: "mux4.0"),
    (re.compile(r"xfine\[(\d+)\]_"), lambda match: f"fine{match[1]}"),
    (re.compile(r"xsplit_"), lambda match: "split"),
    (re.compile(r"xtap\[(\d+)\]_dummy$"), lambda match: f"chain.tap{match[1]}"),
)
PLAIN_NETS = (
    (re.compile(r"[thb]\[(\d+)\]$"), lambda match: f"chain.tap{match[1]}"),
    (re.compile(r"(ina|lead)$"), lambda match: "chain.input"),
    (re.compile(r"tail$"), lambda match: "chain.tail"),
    (re.compile(r"x([123])\[(\d+)\]$"), lambda match: f"mux{match[1]}.{match[2]}"),
    (re.compile(r"x4$"), lambda match: "mux4.0"),
    (re.compile(r"sel[bp]\[(\d+)\]$"), lambda match: f"sel{match[1]}"),
    (re.compile(r"f1$"), lambda match: "drive0"),
    (re.compile(r"f2$"), lambda match: "drive1"),
    (re.compile(r"outb?$"), lambda match: "split"),
)


class SupplyBenchError(RuntimeError):
    """A group mapping, deck or measurement that cannot be trusted."""


# group of each transistor

def _lookup(rules, net):
    for pattern, name in rules:
        match = pattern.match(net)
        if match:
            group = name(match)
            if group not in GROUPS:
                raise SupplyBenchError(f"net {net} names {group}, which is not a group of the line")
            return group
    return None


def device_group(drain, gate, source, supplies=SUPPLIES):
    """A transistor's group from its nets: a net of a named instance first, then its channel nets.

    A device with both channel ends on supplies (a MOS capacitor) goes by its gate.
    """
    nets = [net for net in (drain, source) if net not in supplies] or [gate]
    named = {_lookup(INSTANCE_NETS, net) for net in nets} - {None}
    if len(named) > 1:
        raise SupplyBenchError(f"nets {' '.join(nets)} name more than one instance: {', '.join(sorted(named))}")
    if named:
        return named.pop()
    plain = {net: _lookup(PLAIN_NETS, net) for net in nets}
    unknown = [net for net, group in plain.items() if group is None]
    if unknown:
        raise SupplyBenchError(f"net {unknown[0]} maps to no group")
    if len(set(plain.values())) > 1:
        raise SupplyBenchError(f"nets {' '.join(nets)} map to different groups: {', '.join(sorted(set(plain.values())))}")
    return next(iter(plain.values()))


def supply_net(supply, group):
    # ngspice reads a dot in a node name as a hierarchy separator
    return f"{supply}_{group.replace('.', '_')}"


def subcircuit(text, name):
    """The lines of .subckt NAME ... .ends, continuations joined."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)^\s*\.subckt\s+{re.escape(name)}(\s|$)", line)]
    if len(starts) != 1:
        raise SupplyBenchError(f"the netlist defines .subckt {name} {len(starts)} times")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)^\s*\.subckt\s", lines[index]):
            raise SupplyBenchError(f".subckt {name} holds another subcircuit")
        if re.match(r"(?i)^\s*\.ends\b", lines[index]):
            return lines[starts[0]:index + 1]
    raise SupplyBenchError(f".subckt {name} has no .ends")


def split_supplies(lines, name=SUBCKT, groups=GROUPS):
    """A copy of the subcircuit with each transistor's drain, source and bulk supplies on its group's nets.

    Returns the copy's text and the number of transistors of each group. The group nets are
    ports after the original ones, vdd then vss of each group in the order given. Gates and
    capacitors stay on the original supplies, so the probes of the whole line see the
    capacitors' current and the group probes do not.
    """
    header = lines[0].split()
    ports = header[2:]
    for supply in SUPPLIES:
        if supply not in ports:
            raise SupplyBenchError(f"{header[1]} has no {supply} port")
    extra = [supply_net(supply, group) for group in groups for supply in SUPPLIES]
    clash = set(extra) & {net for line in lines for net in line.split()}
    if clash:
        raise SupplyBenchError(f"{header[1]} already has a net {sorted(clash)[0]}")
    copy = [" ".join([".subckt", name, *ports, *extra])]
    counts = Counter()
    for line in lines[1:-1]:
        kind = line.strip()[:1].upper()
        if kind in ("", "*", "C"):
            copy.append(line)
            continue
        if kind != "X":
            raise SupplyBenchError(f"an element that is neither a transistor nor a capacitor: {line.strip()!r}")
        fields = line.split()
        if len(fields) < 6 or fields[5] not in MODELS:
            raise SupplyBenchError(f"not a transistor of the kit's low-voltage models: {line.strip()!r}")
        drain, gate, source = fields[1:4]
        try:
            group = device_group(drain, gate, source)
        except SupplyBenchError as error:
            raise SupplyBenchError(f"{fields[0]}: {error}") from None
        if group not in groups:
            raise SupplyBenchError(f"{fields[0]} belongs to {group}, which the copy has no nets for")
        for position in (1, 3, 4):
            if fields[position] in SUPPLIES:
                fields[position] = supply_net(fields[position], group)
        copy.append(" ".join(fields))
        counts[group] += 1
    copy.append(".ends " + name)
    empty = [group for group in groups if counts[group] == 0]
    if empty:
        raise SupplyBenchError(f"no transistor in group {', '.join(empty)}")
    return "\n".join(copy) + "\n", dict(counts)


# deck

def held_circuit(text, folder, groups=GROUPS):
    """dcdl_held.inc with its includes made absolute and the line swapped for the split copy."""
    kept, swapped = [], 0
    for line in text.splitlines():
        match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)['"]?""", line)
        if match and not Path(match[1]).is_absolute():
            line = f'.include "{(Path(folder) / match[1]).resolve()}"'
        words = line.split()
        if words and words[0].lower() == "xdut":
            if words[-1] != "dcdl" or words[-3:-1] != ["vdd_line", "0"]:
                raise SupplyBenchError(f"the held circuit's line is not on vdd_line and 0: {line!r}")
            nets = [supply_net(supply, group) for group in groups for supply in SUPPLIES]
            line = continued([*words[:-3], "line_vdd", "line_vss", *nets, SUBCKT])
            swapped += 1
        kept.append(line)
    if swapped != 1:
        raise SupplyBenchError(f"the held circuit has {swapped} xdut lines, not one")
    return "\n".join(kept)


def probe_names(groups=GROUPS):
    """Probe source of each (group, supply), and of the line's whole vdd and vss."""
    names = {(group, supply): f"v_{supply_net(supply, group)}" for group in groups for supply in SUPPLIES}
    return names, {"vdd": "v_line_vdd", "vss": "v_line_vss"}


def code_levels(code):
    if int(code) != code or not 0 <= code < 128:
        raise SupplyBenchError(f"code {code} is outside 0..127")
    coarse, fine = divmod(int(code), 8)
    levels = {f"vsel{bit}": (coarse >> bit) & 1 for bit in range(4)}
    levels |= {f"vfine{bit}": int(bit < fine) for bit in range(7)}
    return levels


def deck(setting, subckt_text, held_text, codes=CODES, groups=GROUPS):
    names, whole = probe_names(groups)
    # Each probe reads positive for current drawn from vdd into its group, or returned from its
    # group into vss.
    probes = [f"{whole['vdd']} vdd_line line_vdd 0", f"{whole['vss']} line_vss 0 0"]
    for group in groups:
        probes.append(f"{names[(group, 'vdd')]} line_vdd {supply_net('vdd', group)} 0")
        probes.append(f"{names[(group, 'vss')]} {supply_net('vss', group)} line_vss 0")
    vectors = [f"i({name})" for name in (*whole.values(), *names.values())]
    stop_ns = WINDOW_NS[1] + 0.1

    lines = [f"* PITAR delay line: supply current of every cell group, codes {' and '.join(map(str, codes))} held",
             *setting.include_lines(), "",
             f".param tper={PERIOD_NS:g}n tclk={TCLK_NS:g}n", ".csparam supply={vdd}", "",
             "* supplies", "vdd vdd 0 {vdd}", "vline vdd_line 0 {vdd}", "",
             "* the delay line with every group on its own supply nets",
             subckt_text, held_text, "",
             "* current probes: the line's whole vdd and vss, then each group's", *probes, "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
             continued(["save", *vectors])]
    for code in codes:
        lines.append(f"* code {code}")
        for source, level in code_levels(code).items():
            lines.append(f"alter {source} dc = {'$&supply' if level else '0'}")
        lines += [f"tran 20p {stop_ns:g}n uic", continued(["wrdata", f"currents_{code}.txt", *vectors])]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# averages

def window_average(time, values, start, stop):
    """Mean of a waveform over [start, stop], trapezoidal, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise SupplyBenchError("a waveform and its time differ in length or have fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SupplyBenchError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise SupplyBenchError("the time scale runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise SupplyBenchError(f"the window {start * 1e9:g} to {stop * 1e9:g} ns is not inside the run")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times)) / (stop - start))


def group_currents(waves, groups=GROUPS, window=(WINDOW_NS[0] * 1e-9, WINDOW_NS[1] * 1e-9)):
    """Average current of each (group, supply), checked against the line's whole current."""
    names, whole = probe_names(groups)
    time = waves["time"]
    start, stop = window
    middle = (start + stop) / 2
    currents, totals = {}, {}
    for supply in SUPPLIES:
        measured = window_average(time, waves[f"i({whole[supply]})"], start, stop)
        if not measured > 0:
            raise SupplyBenchError(f"the line draws no current on {supply} ({measured:.4g} A)")
        totals[supply] = measured
    for (group, supply), name in names.items():
        first = window_average(time, waves[f"i({name})"], start, middle)
        second = window_average(time, waves[f"i({name})"], middle, stop)
        if abs(first - second) > SETTLED_TOLERANCE * totals[supply]:
            raise SupplyBenchError(f"{group} has not settled on {supply}: {first * 1e3:.5g} mA in the first half "
                                   f"of the window, {second * 1e3:.5g} mA in the second")
        currents[(group, supply)] = (first + second) / 2
    for supply in SUPPLIES:
        summed = sum(amps for (_, net), amps in currents.items() if net == supply)
        if abs(summed - totals[supply]) > TOTAL_TOLERANCE * totals[supply]:
            raise SupplyBenchError(f"the groups draw {summed * 1e3:.5g} mA on {supply}, the whole line "
                                   f"{totals[supply] * 1e3:.5g} mA")
    return currents, totals


def measure(setting, subckt_text, held_text, codes=CODES):
    """The larger of the codes' averages for each (group, supply), and each code's whole current."""
    names, whole = probe_names()
    vectors = [f"i({name})" for name in (*whole.values(), *names.values())]
    outputs = [f"currents_{code}.txt" for code in codes]
    run(deck(setting, subckt_text, held_text, codes), "dcdl_supply", setting.run_dir, outputs=outputs)
    largest, line_totals = {}, {}
    for code, output in zip(codes, outputs):
        currents, totals = group_currents(read_wrdata(Path(setting.run_dir) / output, vectors))
        line_totals[code] = totals
        for key, amps in currents.items():
            largest[key] = max(largest.get(key, -math.inf), amps)
    return largest, line_totals


# figures

def figures(solution, currents):
    found = {f"current_{supply}_ma": 1e3 * sum(amps for (_, net), amps in currents.items() if net == supply)
             for supply in SUPPLIES}
    for row, result in solution.rows.items():
        prefix = "grid" if row == "grid" else f"row{row}"
        if result.wire is not None:
            found[f"{prefix}_wire_ma"] = 1e3 * result.wire.current_a
            found[f"{prefix}_wire_limit_ma"] = 1e3 * result.wire.limit_a
        if result.via is not None:
            found[f"{prefix}_via_ma"] = 1e3 * result.via.current_a
            found[f"{prefix}_via_limit_ma"] = 1e3 * result.via.limit_a
        if result.drop_v is not None:
            found[f"{prefix}_drop_mv"] = 1e3 * result.drop_v
    wire, via, drop = solution.worst_wire(), solution.worst_via(), solution.worst_drop_v()
    if wire is None or via is None or drop is None:
        raise SupplyBenchError("the grid has no wire, no via or no load to judge")
    found |= {"wire_ratio": wire.ratio, "via_ratio": via.ratio, "drop_mv": 1e3 * drop}
    return found


def check_geometry(geometry, groups=GROUPS):
    expected = {(group, supply) for group in groups for supply in SUPPLIES}
    drawn = geometry.groups()
    if drawn != expected:
        missing = sorted(expected - drawn)
        spare = sorted(drawn - expected)
        parts = []
        if missing:
            parts.append("no load for " + ", ".join(f"{group} on {net}" for group, net in missing[:6]))
        if spare:
            parts.append("loads of no group of the line: " + ", ".join(f"{group} on {net}" for group, net in spare[:6]))
        raise SupplyBenchError(f"{geometry.source}: " + "; ".join(parts))
    rows = {wire.row for wire in geometry.wires}
    absent = [row for row in supply_grid.ROWS[:5] if row not in rows]
    if absent:
        raise SupplyBenchError(f"{geometry.source}: no wire in row {', '.join(absent)}")


def main():
    try:
        setting = Setting.from_environment()
        if setting.netlist is None:
            raise SupplyBenchError("SIGNOFF_NETLIST names no netlist")
        geometry = supply_grid.read_geometry(GEOMETRY)
        check_geometry(geometry)
        lines = subcircuit(setting.netlist.read_text(errors="replace"), "dcdl")
        subckt_text, counts = split_supplies(lines)
        if not HELD.is_file():
            raise SupplyBenchError(f"missing file {HELD}")
        held_text = held_circuit(HELD.read_text(), HELD.parent)

        setting.run_dir.mkdir(parents=True, exist_ok=True)
        currents, line_totals = measure(setting, subckt_text, held_text)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        heading = [f"average current of each group (A) over {WINDOW_NS[0]:g} to {WINDOW_NS[1]:g} ns at {setting.corner}, "
                   f"the larger of codes {' and '.join(map(str, CODES))}"]
        heading += [f"whole line at code {code}: vdd {totals['vdd'] * 1e3:.5g} mA, vss {totals['vss'] * 1e3:.5g} mA"
                    for code, totals in line_totals.items()]
        heading.append(f"{sum(counts.values())} transistors in {len(counts)} groups; "
                       f"ngspice took {children.ru_utime + children.ru_stime:.1f} CPU s")
        supply_grid.write_currents(setting.run_dir / CURRENTS, currents, "\n".join(heading))
        solution = supply_grid.solve(geometry, currents, setting.corner, setting.temp)
        (setting.run_dir / "dcdl_supply_grid.txt").write_text(supply_grid.table(solution, str(GEOMETRY)) + "\n")
        found = figures(solution, currents)
    except (SupplyBenchError, supply_grid.SupplyGridError, SpiceError, OSError, ValueError) as error:
        print(f"dcdl_supply: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
