"""Static currents and drops of the delay line's drawn supply wiring, for measured group currents."""

import argparse
import dataclasses
import math
import sys
import warnings
from bisect import bisect_left
from collections import defaultdict
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

ROWS = ("0", "1", "2", "3", "4", "grid")
NETS = ("vdd", "vss")

# coordinates closer than this (um) are one point
TOLERANCE_UM = 1e-6


@dataclasses.dataclass(frozen=True)
class Metal:
    title: str
    sheet_ohm: tuple      # per square: typical, minimum, maximum
    ma_per_um: float      # average DC current a um of width
    least_um: float       # narrowest line the limit covers
    narrow_um: float = 0.0
    narrow_ma: float = 0.0  # fixed limit of a line up to narrow_um wide

    def limit_a(self, width_um):
        if width_um <= self.narrow_um:
            return self.narrow_ma * 1e-3
        return self.ma_per_um * width_um * 1e-3


@dataclasses.dataclass(frozen=True)
class Cut:
    title: str
    lower: str
    upper: str
    cut_ohm: tuple        # typical, minimum, maximum
    limit_ma: float       # average DC current a cut


# Sheet resistance: SG13G2 Process Specification, section Sheet Resistances. TopMetal1's minimum
# and maximum are those of the kit's Magic technology file, extract section, low- and
# high-resistance variants (lrhc, hrhc).
# Current limits (11 years at 105 C): SG13G2 Process Specification, section Maximum Current
# Densities. TopMetal1's narrowest line is from SG13G2 Layout Rules, section TopMetal1 (TM1.a).
METALS = {
    "m1": Metal("Metal1", (0.110, 0.085, 0.135), 1.0, 0.16, 0.36, 0.36),
    "m2": Metal("Metal2", (0.088, 0.073, 0.103), 2.0, 0.20, 0.30, 0.60),
    "m3": Metal("Metal3", (0.088, 0.073, 0.103), 2.0, 0.20, 0.30, 0.60),
    "m4": Metal("Metal4", (0.088, 0.073, 0.103), 2.0, 0.20, 0.30, 0.60),
    "m5": Metal("Metal5", (0.088, 0.073, 0.103), 2.0, 0.20, 0.30, 0.60),
    "m6": Metal("TopMetal1", (0.018, 0.015, 0.021), 15.0, 1.64),
}

# Resistance a cut: the kit's Magic technology file, extract section (nominal, lrhc and hrhc
# variants). Current limits: SG13G2 Process Specification, section Maximum Current Densities.
VIAS = {
    "v1": Cut("Via1", "m1", "m2", (9.0, 5.0, 20.0), 0.4),
    "v2": Cut("Via2", "m2", "m3", (9.0, 5.0, 20.0), 0.4),
    "v3": Cut("Via3", "m3", "m4", (9.0, 5.0, 20.0), 0.4),
    "v4": Cut("Via4", "m4", "m5", (9.0, 5.0, 20.0), 0.4),
    "v5": Cut("TopVia1", "m5", "m6", (2.2, 1.0, 4.0), 1.4),
}

# the resistance column of each corner: ss takes the highest, ff the lowest
CORNER_COLUMN = {"tt": 0, "ff": 1, "ss": 2}
# aluminium wiring, applied to metal only; the table's values hold at 25 C
METAL_TEMPCO_PER_K = 0.003
REFERENCE_C = 25.0


class SupplyGridError(ValueError):
    """Geometry or currents that do not make a network, or a network without a solution."""


# geometry

@dataclasses.dataclass(frozen=True)
class Wire:
    line: int
    row: str
    net: str
    layer: str
    vertical: bool
    level: float          # the fixed coordinate of its centre line
    start: float          # the centre line's ends along it
    stop: float
    width: float

    def contains(self, x, y):
        along, across = (y, x) if self.vertical else (x, y)
        half = self.width / 2 + TOLERANCE_UM
        return self.start - half <= along <= self.stop + half and abs(across - self.level) <= half

    def along(self, x, y):
        return min(max(y if self.vertical else x, self.start), self.stop)

    def point(self, position):
        return (self.level, position) if self.vertical else (position, self.level)

    def rectangle(self):
        half = self.width / 2
        if self.vertical:
            return self.level - half, self.start - half, self.level + half, self.stop + half
        return self.start - half, self.level - half, self.stop + half, self.level + half


@dataclasses.dataclass(frozen=True)
class Via:
    line: int
    row: str
    net: str
    layer: str
    x: float
    y: float
    cuts: int


@dataclasses.dataclass(frozen=True)
class Load:
    line: int
    group: str
    row: str
    net: str
    x0: float
    x1: float
    y: float


@dataclasses.dataclass(frozen=True)
class Pin:
    line: int
    net: str
    layer: str
    x: float
    y: float


@dataclasses.dataclass
class Geometry:
    source: str
    wires: list
    vias: list
    loads: list
    pins: list

    def groups(self):
        return {(load.group, load.net) for load in self.loads}


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise SupplyGridError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise SupplyGridError(f"{where}: {word!r} is not finite")
    return value


def _choice(word, choices, what, where):
    if word not in choices:
        raise SupplyGridError(f"{where}: unknown {what} {word!r} (expected one of {', '.join(choices)})")
    return word


FIELDS = {"wire": 9, "via": 7, "load": 7, "pin": 5}


def parse_geometry(text, source="geometry"):
    geometry = Geometry(source, [], [], [], [])
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{source}:{number}"
        kind = words[0]
        if kind not in FIELDS:
            raise SupplyGridError(f"{where}: unknown record {kind!r}")
        if len(words) != FIELDS[kind]:
            raise SupplyGridError(f"{where}: a {kind} takes {FIELDS[kind] - 1} fields, not {len(words) - 1}")

        if kind == "wire":
            row = _choice(words[1], ROWS, "row", where)
            net = _choice(words[2], NETS, "net", where)
            layer = _choice(words[3], tuple(METALS), "metal", where)
            x0, y0, x1, y1, width = (_number(word, where) for word in words[4:])
            metal = METALS[layer]
            if width < metal.least_um - TOLERANCE_UM:
                raise SupplyGridError(f"{where}: {metal.title} {width:g} um wide is narrower than "
                                      f"{metal.least_um:g} um, below its current limit's range")
            vertical = abs(x0 - x1) <= TOLERANCE_UM
            if vertical == (abs(y0 - y1) <= TOLERANCE_UM):
                problem = "has no length" if vertical else "is not parallel to an axis"
                raise SupplyGridError(f"{where}: the wire {problem}")
            level, ends = (x0, (y0, y1)) if vertical else (y0, (x0, x1))
            geometry.wires.append(Wire(number, row, net, layer, vertical, level, min(ends), max(ends), width))

        elif kind == "via":
            row = _choice(words[1], ROWS, "row", where)
            net = _choice(words[2], NETS, "net", where)
            layer = _choice(words[3], tuple(VIAS), "via", where)
            x, y = _number(words[4], where), _number(words[5], where)
            if not words[6].isdigit() or int(words[6]) < 1:
                raise SupplyGridError(f"{where}: {words[6]!r} is not a number of cuts")
            geometry.vias.append(Via(number, row, net, layer, x, y, int(words[6])))

        elif kind == "load":
            group = words[1]
            row = _choice(words[2], ROWS, "row", where)
            net = _choice(words[3], NETS, "net", where)
            x0, x1, y = (_number(word, where) for word in words[4:])
            if x1 <= x0 + TOLERANCE_UM:
                raise SupplyGridError(f"{where}: the load's X1 must lie right of its X0")
            geometry.loads.append(Load(number, group, row, net, x0, x1, y))

        else:
            net = _choice(words[1], NETS, "net", where)
            layer = _choice(words[2], tuple(METALS), "metal", where)
            geometry.pins.append(Pin(number, net, layer, _number(words[3], where), _number(words[4], where)))

    if not geometry.wires:
        raise SupplyGridError(f"{source}: no wire")
    if not geometry.loads:
        raise SupplyGridError(f"{source}: no load")
    return geometry


def _read(path, what, parse):
    path = Path(path)
    if not path.is_file():
        raise SupplyGridError(f"missing {what} {path}")
    return parse(path.read_text(), str(path))


def read_geometry(path):
    return _read(path, "geometry", parse_geometry)


# currents

def parse_currents(text, source="currents"):
    """(group, net) -> average current in A, from lines of GROUP NET AMPS."""
    currents = {}
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{source}:{number}"
        if len(words) != 3:
            raise SupplyGridError(f"{where}: expected GROUP NET AMPS")
        group, net, value = words
        _choice(net, NETS, "net", where)
        if (group, net) in currents:
            raise SupplyGridError(f"{where}: a second current for {group} on {net}")
        currents[(group, net)] = _number(value, where)
    if not currents:
        raise SupplyGridError(f"{source}: no current")
    return currents


def read_currents(path):
    return _read(path, "currents", parse_currents)


def write_currents(path, currents, heading=""):
    lines = [f"# {line}" for line in heading.splitlines()]
    lines += [f"{group} {net} {amps:.9e}" for (group, net), amps in sorted(currents.items())]
    Path(path).write_text("\n".join(lines) + "\n")


# network

@dataclasses.dataclass
class Network:
    """One net's resistors between nodes, a pin node held at zero drop."""

    net: str
    node_count: int
    pins: np.ndarray            # node indices
    node_xy: np.ndarray         # (nodes, 2) um
    node_wire: np.ndarray       # a wire index of each node
    segment_nodes: np.ndarray   # (segments, 2)
    segment_ohm: np.ndarray
    segment_length: np.ndarray  # um
    segment_wire: np.ndarray
    segment_loads: list         # load indices covering each segment
    end_loads: list             # (node, um, load index) of load drawn at a wire's end
    via_nodes: np.ndarray       # (vias, 2): lower, upper
    via_ohm: np.ndarray
    via_index: np.ndarray       # into geometry.vias


class _Nodes:
    """Points on wires, merged where metal joins them."""

    def __init__(self):
        self.index = {}
        self.parent = []
        self.positions = defaultdict(dict)

    def at(self, wire, position):
        key = (wire, round(position / TOLERANCE_UM))
        if key not in self.index:
            self.index[key] = len(self.parent)
            self.parent.append(len(self.parent))
            self.positions[wire][key[1]] = position
        return self.index[key]

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.root(first), self.root(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


def _touching(boxes, box):
    """Which of the rectangles (x0, y0, x1, y1) rows meet box, edges included."""
    return ((boxes[:, 0] <= box[2] + TOLERANCE_UM) & (box[0] <= boxes[:, 2] + TOLERANCE_UM)
            & (boxes[:, 1] <= box[3] + TOLERANCE_UM) & (box[1] <= boxes[:, 3] + TOLERANCE_UM))


def _join_wires(nodes, wires, first, second):
    a, b = wires[first], wires[second]
    if a.vertical != b.vertical:
        nodes.join(nodes.at(first, min(max(b.level, a.start), a.stop)),
                   nodes.at(second, min(max(a.level, b.start), b.stop)))
        return
    low, high = max(a.start, b.start), min(a.stop, b.stop)
    if low <= high + TOLERANCE_UM:
        for position in {low, max(low, high)}:
            nodes.join(nodes.at(first, position), nodes.at(second, position))
    elif a.stop < b.start:
        nodes.join(nodes.at(first, a.stop), nodes.at(second, b.start))
    else:
        nodes.join(nodes.at(first, a.start), nodes.at(second, b.stop))


def _rectangles(wires, indices):
    return np.array([wires[index].rectangle() for index in indices]).reshape(-1, 4)


def build_network(geometry, net, corner="tt", temp=25.0):
    """The resistor network of one net at a corner and temperature, its drops counted from the pins."""
    if corner not in CORNER_COLUMN:
        raise SupplyGridError(f"no wiring resistance for corner {corner!r} (expected one of {', '.join(CORNER_COLUMN)})")
    if not math.isfinite(temp):
        raise SupplyGridError(f"temperature {temp!r} is not finite")
    column = CORNER_COLUMN[corner]
    metal_scale = 1.0 + METAL_TEMPCO_PER_K * (temp - REFERENCE_C)
    source = geometry.source

    wires = geometry.wires
    mine = [index for index, wire in enumerate(wires) if wire.net == net]
    by_layer = defaultdict(list)
    for index in mine:
        by_layer[wires[index].layer].append(index)
    nodes = _Nodes()
    for index in mine:
        nodes.at(index, wires[index].start)
        nodes.at(index, wires[index].stop)

    layer_boxes = {layer: _rectangles(wires, indices) for layer, indices in by_layer.items()}
    foreign_boxes = {}
    for layer in METALS:
        others = [index for index, wire in enumerate(wires) if wire.net != net and wire.layer == layer]
        foreign_boxes[layer] = (others, _rectangles(wires, others))

    # metal of one net and layer joins where it touches; another net's metal there is a short
    for layer, indices in by_layer.items():
        boxes = layer_boxes[layer]
        others, foreign = foreign_boxes[layer]
        for position, index in enumerate(indices):
            for other in np.nonzero(_touching(boxes[position + 1:], boxes[position]))[0]:
                _join_wires(nodes, wires, index, indices[position + 1 + other])
            hit = np.nonzero(_touching(foreign, boxes[position]))[0]
            if hit.size:
                other = wires[others[hit[0]]]
                raise SupplyGridError(f"{source}:{wires[index].line}: the {net} wire touches the "
                                      f"{other.net} wire on line {other.line} ({layer})")

    def attach(x, y, layer, line):
        """One node joining every wire of this net and layer whose metal holds (x, y), or None."""
        others, boxes = foreign_boxes[layer]
        hit = np.nonzero(_touching(boxes, (x, y, x, y)))[0]
        if hit.size:
            other = wires[others[hit[0]]]
            raise SupplyGridError(f"{source}:{line}: the {net} connection at ({x:g}, {y:g}) lands on the "
                                  f"{other.net} wire on line {other.line} ({layer})")
        indices = by_layer.get(layer, [])
        if not indices:
            return None
        hit = np.nonzero(_touching(layer_boxes[layer], (x, y, x, y)))[0]
        found = [nodes.at(indices[position], wires[indices[position]].along(x, y)) for position in hit]
        for node in found[1:]:
            nodes.join(found[0], node)
        return found[0] if found else None

    # vias
    via_pairs, via_ohm, via_index = [], [], []
    for number, via in enumerate(geometry.vias):
        if via.net != net:
            continue
        cut = VIAS[via.layer]
        lower, upper = attach(via.x, via.y, cut.lower, via.line), attach(via.x, via.y, cut.upper, via.line)
        for side, node, layer in (("lower", lower, cut.lower), ("upper", upper, cut.upper)):
            if node is None:
                raise SupplyGridError(f"{source}:{via.line}: the via at ({via.x:g}, {via.y:g}) meets no "
                                      f"{net} wire on its {side} metal {layer}")
        via_pairs.append((lower, upper))
        via_ohm.append(cut.cut_ohm[column] / via.cuts)
        via_index.append(number)

    # pins
    pin_nodes = []
    for pin in geometry.pins:
        if pin.net != net:
            continue
        node = attach(pin.x, pin.y, pin.layer, pin.line)
        if node is None:
            raise SupplyGridError(f"{source}:{pin.line}: the pin at ({pin.x:g}, {pin.y:g}) is on no {net} "
                                  f"wire of {pin.layer}")
        pin_nodes.append(node)

    # Loads, each piece on the first horizontal Metal1 wire that holds it. A piece over a wire's end
    # beyond its centre line is drawn at that end, since the network has no resistance there.
    pieces, end_pieces = [], []
    rails = [index for index in by_layer.get("m1", []) if not wires[index].vertical]
    for number, load in enumerate(geometry.loads):
        if load.net != net:
            continue
        under = [index for index in rails
                 if abs(load.y - wires[index].level) <= wires[index].width / 2 + TOLERANCE_UM
                 and wires[index].start - wires[index].width / 2 < load.x1
                 and wires[index].stop + wires[index].width / 2 > load.x0]
        edges = {load.x0, load.x1}
        for index in under:
            wire = wires[index]
            edges |= {wire.start - wire.width / 2, wire.start, wire.stop, wire.stop + wire.width / 2}
        cuts = sorted(min(max(edge, load.x0), load.x1) for edge in edges)
        for low, high in zip(cuts, cuts[1:]):
            if high - low <= TOLERANCE_UM:
                continue
            on_line = [index for index in under
                       if wires[index].start <= low + TOLERANCE_UM and wires[index].stop >= high - TOLERANCE_UM]
            on_end = [index for index in under
                      if wires[index].start - wires[index].width / 2 <= low + TOLERANCE_UM
                      and wires[index].stop + wires[index].width / 2 >= high - TOLERANCE_UM]
            if on_line:
                nodes.at(on_line[0], low)
                nodes.at(on_line[0], high)
                pieces.append((on_line[0], low, high, number))
            elif on_end:
                wire = wires[on_end[0]]
                end = wire.stop if low >= wire.stop - TOLERANCE_UM else wire.start
                end_pieces.append((nodes.at(on_end[0], end), high - low, number))
            else:
                raise SupplyGridError(f"{source}:{load.line}: the load of {load.group} has no {net} Metal1 "
                                      f"wire at y {load.y:g} between x {low:g} and {high:g}")

    # segments between the points along every wire
    segment_ends, segment_ohm, segment_length, segment_wire = [], [], [], []
    first_segment = {}
    for index in mine:
        wire = wires[index]
        keys = sorted(nodes.positions[index])
        first_segment[index] = (len(segment_ends), keys)
        sheet = METALS[wire.layer].sheet_ohm[column] * metal_scale
        for low, high in zip(keys, keys[1:]):
            length = nodes.positions[index][high] - nodes.positions[index][low]
            segment_ends.append((nodes.index[(index, low)], nodes.index[(index, high)]))
            segment_ohm.append(sheet * length / wire.width)
            segment_length.append(length)
            segment_wire.append(index)
    segment_loads = [[] for _ in segment_ends]
    for holder, low, high, number in pieces:
        offset, keys = first_segment[holder]
        begin = bisect_left(keys, round(low / TOLERANCE_UM))
        end = bisect_left(keys, round(high / TOLERANCE_UM))
        for segment in range(offset + begin, offset + end):
            segment_loads[segment].append(number)

    # merged points become the network's nodes
    roots = sorted({nodes.root(node) for node in range(len(nodes.parent))})
    number_of = {root: position for position, root in enumerate(roots)}
    final = np.array([number_of[nodes.root(node)] for node in range(len(nodes.parent))], dtype=np.int64)
    node_xy = np.zeros((len(roots), 2))
    node_wire = np.zeros(len(roots), dtype=np.int64)
    for (index, key), node in nodes.index.items():
        node_xy[final[node]] = wires[index].point(nodes.positions[index][key])
        node_wire[final[node]] = index

    network = Network(
        net=net,
        node_count=len(roots),
        pins=np.unique(final[pin_nodes]) if pin_nodes else np.zeros(0, dtype=np.int64),
        node_xy=node_xy,
        node_wire=node_wire,
        segment_nodes=final[np.array(segment_ends, dtype=np.int64).reshape(-1, 2)],
        segment_ohm=np.array(segment_ohm, dtype=float),
        segment_length=np.array(segment_length, dtype=float),
        segment_wire=np.array(segment_wire, dtype=np.int64),
        segment_loads=segment_loads,
        end_loads=[(int(final[node]), length, number) for node, length, number in end_pieces],
        via_nodes=final[np.array(via_pairs, dtype=np.int64).reshape(-1, 2)],
        via_ohm=np.array(via_ohm, dtype=float),
        via_index=np.array(via_index, dtype=np.int64),
    )
    _check_connected(network, geometry)
    return network


def _check_connected(network, geometry):
    ends = np.vstack([network.segment_nodes, network.via_nodes])
    graph = scipy.sparse.coo_matrix((np.ones(len(ends)), (ends[:, 0], ends[:, 1])),
                                    shape=(network.node_count, network.node_count))
    count, labels = scipy.sparse.csgraph.connected_components(graph, directed=False)
    fed = set(labels[network.pins].tolist())
    for piece in range(count):
        if piece in fed:
            continue
        members = np.nonzero(labels == piece)[0]
        wire = geometry.wires[int(network.node_wire[members].min())]
        place = network.node_xy[members[0]]
        raise SupplyGridError(f"{geometry.source}:{wire.line}: {network.net} is floating there: the {wire.layer} wire "
                              f"on line {wire.line} (row {wire.row}) near ({place[0]:g}, {place[1]:g}) reaches no "
                              f"{network.net} pin")


# solution

@dataclasses.dataclass(kw_only=True)
class Worst:
    """The most loaded wire or via cut of a row, where it lies and what its limit is."""

    current_a: float
    limit_a: float
    layer: str
    line: int
    x: float
    y: float
    net: str

    @property
    def ratio(self):
        return self.current_a / self.limit_a


@dataclasses.dataclass(kw_only=True)
class WireWorst(Worst):
    width_um: float


@dataclasses.dataclass(kw_only=True)
class ViaWorst(Worst):
    cuts: int     # current_a is a cut's


@dataclasses.dataclass
class RowResult:
    row: str
    wire: WireWorst | None = None
    via: ViaWorst | None = None
    drop_v: float | None = None
    drop_net: str = ""
    drop_xy: tuple = (math.nan, math.nan)


@dataclasses.dataclass
class Solution:
    corner: str
    temp: float
    rows: dict            # row -> RowResult, in ROWS order
    totals_a: dict        # net -> current drawn by its loads

    def _worst(self, field):
        found = [getattr(result, field) for result in self.rows.values() if getattr(result, field) is not None]
        return max(found, key=lambda worst: worst.ratio) if found else None

    def worst_wire(self):
        return self._worst("wire")

    def worst_via(self):
        return self._worst("via")

    def worst_drop_v(self):
        drops = [result.drop_v for result in self.rows.values() if result.drop_v is not None]
        return max(drops) if drops else None


def _solve_drops(network, injection):
    """Drop at every node for the currents drawn at them; pins stay at zero."""
    count = network.node_count
    ends = np.vstack([network.segment_nodes, network.via_nodes])
    conductance = 1.0 / np.concatenate([network.segment_ohm, network.via_ohm])
    if not np.all(np.isfinite(conductance)):
        raise SupplyGridError(f"{network.net}: a resistor without a finite conductance")
    first, second = ends[:, 0], ends[:, 1]
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([first, second, second, first])
    values = np.concatenate([conductance, conductance, -conductance, -conductance])
    matrix = scipy.sparse.csr_matrix((values, (rows, columns)), shape=(count, count))

    free = np.ones(count, dtype=bool)
    free[network.pins] = False
    drops = np.zeros(count)
    if free.any():
        reduced = matrix[free][:, free].tocsc()
        with warnings.catch_warnings():
            warnings.simplefilter("error", scipy.sparse.linalg.MatrixRankWarning)
            try:
                solved = scipy.sparse.linalg.spsolve(reduced, injection[free])
            except (scipy.sparse.linalg.MatrixRankWarning, RuntimeError) as error:
                raise SupplyGridError(f"{network.net}: the network has no solution ({error})") from None
        solved = np.atleast_1d(solved)
        if not np.all(np.isfinite(solved)):
            raise SupplyGridError(f"{network.net}: the solution is not finite")
        residual = np.max(np.abs(reduced @ solved - injection[free]))
        scale = abs(reduced).sum(axis=1).max() * np.max(np.abs(solved)) + np.max(np.abs(injection))
        if residual > 1e-9 * scale:
            raise SupplyGridError(f"{network.net}: the solution misses its currents by {residual:.3g} A")
        drops[free] = solved
    return drops


def _densities(geometry, currents):
    """Current a um of every load, from its group's current spread over the group's loads."""
    length = defaultdict(float)
    for load in geometry.loads:
        length[(load.group, load.net)] += load.x1 - load.x0
    drawn = set(length)
    missing = sorted(drawn - set(currents))
    spare = sorted(set(currents) - drawn)
    if missing:
        raise SupplyGridError("no current for " + ", ".join(f"{group} on {net}" for group, net in missing))
    if spare:
        raise SupplyGridError("a current for a load the geometry does not have: "
                              + ", ".join(f"{group} on {net}" for group, net in spare))
    for key, amps in currents.items():
        if not math.isfinite(amps):
            raise SupplyGridError(f"the current of {key[0]} on {key[1]} is not finite")
    return np.array([currents[(load.group, load.net)] / length[(load.group, load.net)] for load in geometry.loads])


def solve(geometry, currents, corner="tt", temp=25.0):
    density = _densities(geometry, currents)
    rows = {row: RowResult(row) for row in ROWS
            if any(item.row == row for item in (*geometry.wires, *geometry.vias, *geometry.loads))}
    totals = {}

    for net in NETS:
        if not any(wire.net == net for wire in geometry.wires):
            if any(load.net == net for load in geometry.loads):
                raise SupplyGridError(f"{geometry.source}: {net} has loads and no wire")
            continue
        network = build_network(geometry, net, corner, temp)
        ohm, length = network.segment_ohm, network.segment_length
        per_um = np.array([sum(density[number] for number in numbers) for numbers in network.segment_loads])
        # A loaded segment draws half its current at either end, which gives the exact drop at the
        # nodes of a uniformly loaded line; between them the drop is the segment's own parabola.
        injection = np.zeros(network.node_count)
        np.add.at(injection, network.segment_nodes[:, 0], per_um * length / 2)
        np.add.at(injection, network.segment_nodes[:, 1], per_um * length / 2)
        for node, covered, number in network.end_loads:
            injection[node] += density[number] * covered
        totals[net] = float(injection.sum())
        drops = _solve_drops(network, injection)

        # a segment's current runs towards its larger drop and falls along it by what its load draws
        start = drops[network.segment_nodes[:, 0]]
        stop = drops[network.segment_nodes[:, 1]]
        entering = (stop - start) / ohm + per_um * length / 2
        leaving = entering - per_um * length
        _wire_worst(rows, geometry, network, entering, leaving)
        _via_worst(rows, geometry, network, drops)
        _drop_worst(rows, geometry, network, drops, start, stop, per_um)

    return Solution(corner, temp, rows, totals)


def _wire_worst(rows, geometry, network, entering, leaving):
    for segment, wire_index in enumerate(network.segment_wire):
        wire = geometry.wires[wire_index]
        first, second = abs(entering[segment]), abs(leaving[segment])
        node = network.segment_nodes[segment, 0 if first >= second else 1]
        limit = METALS[wire.layer].limit_a(wire.width)
        current = max(first, second)
        held = rows[wire.row].wire
        if held is None or current / limit > held.ratio:
            x, y = network.node_xy[node]
            rows[wire.row].wire = WireWorst(current_a=current, limit_a=limit, layer=wire.layer, width_um=wire.width,
                                            line=wire.line, x=x, y=y, net=network.net)


def _via_worst(rows, geometry, network, drops):
    for position, number in enumerate(network.via_index):
        via = geometry.vias[number]
        lower, upper = network.via_nodes[position]
        current = abs(drops[upper] - drops[lower]) / network.via_ohm[position] / via.cuts
        limit = VIAS[via.layer].limit_ma * 1e-3
        held = rows[via.row].via
        if held is None or current / limit > held.ratio:
            rows[via.row].via = ViaWorst(current_a=current, limit_a=limit, layer=via.layer, cuts=via.cuts,
                                          line=via.line, x=via.x, y=via.y, net=network.net)


def _segment_peak(start, stop, ohm, per_um, length):
    """Largest drop along a segment, its parabola's vertex when that lies inside, and where (0..1)."""
    best, where = (start, 0.0) if abs(start) >= abs(stop) else (stop, 1.0)
    curvature = ohm * per_um * length  # r q h^2 = R q h
    if curvature != 0:
        vertex = 0.5 + (stop - start) / curvature
        if 0.0 < vertex < 1.0:
            value = start + (stop - start) * vertex + curvature * vertex * (1 - vertex) / 2
            if abs(value) > abs(best):
                best, where = value, vertex
    return abs(best), where


def _offer_drop(result, value, net, xy):
    if result.drop_v is None or value > result.drop_v:
        result.drop_v, result.drop_net, result.drop_xy = value, net, (float(xy[0]), float(xy[1]))


def _drop_worst(rows, geometry, network, drops, start, stop, per_um):
    """Loaded rows take the drop along their loads; a row without loads (the grid) along its wires."""
    loaded_rows = {load.row for load in geometry.loads}
    for segment, numbers in enumerate(network.segment_loads):
        if not numbers:
            continue
        value, where = _segment_peak(start[segment], stop[segment], network.segment_ohm[segment],
                                     per_um[segment], network.segment_length[segment])
        first, second = network.node_xy[network.segment_nodes[segment]]
        xy = first + (second - first) * where
        for row in {geometry.loads[number].row for number in numbers}:
            _offer_drop(rows[row], value, network.net, xy)
    for node, _, number in network.end_loads:
        _offer_drop(rows[geometry.loads[number].row], abs(drops[node]), network.net, network.node_xy[node])
    for segment, wire_index in enumerate(network.segment_wire):
        row = geometry.wires[wire_index].row
        if row in loaded_rows:
            continue
        for end in network.segment_nodes[segment]:
            _offer_drop(rows[row], abs(drops[end]), network.net, network.node_xy[end])


# report

def table(solution, title):
    heading = ["row", "wire mA", "limit", "ratio", "wire", "at um",
               "via mA/cut", "limit", "ratio", "via", "drop mV", "at um"]
    body = []
    for row, result in solution.rows.items():
        cells = [row]
        wire, via = result.wire, result.via
        if wire is not None:
            cells += [f"{wire.current_a * 1e3:.4f}", f"{wire.limit_a * 1e3:.3f}", f"{wire.ratio:.3f}",
                      f"{wire.net} {wire.layer} {wire.width_um:g} um, line {wire.line}", f"({wire.x:.2f}, {wire.y:.2f})"]
        else:
            cells += ["-"] * 5
        if via is not None:
            cells += [f"{via.current_a * 1e3:.4f}", f"{via.limit_a * 1e3:.2f}", f"{via.ratio:.3f}",
                      f"{via.net} {via.layer} x{via.cuts}, line {via.line}"]
        else:
            cells += ["-"] * 4
        if result.drop_v is not None:
            cells += [f"{result.drop_v * 1e3:.4f}", f"{result.drop_net} ({result.drop_xy[0]:.2f}, {result.drop_xy[1]:.2f})"]
        else:
            cells += ["-"] * 2
        body.append(cells)
    widths = [max(len(line[column]) for line in [heading, *body]) for column in range(len(heading))]
    text = [f"{title}: corner {solution.corner}, {solution.temp:g} C, loads "
            + ", ".join(f"{net} {amps * 1e3:.4g} mA" for net, amps in solution.totals_a.items()), ""]
    numbers = {1, 2, 3, 6, 7, 8, 10}
    for line in [heading, *body]:
        text.append("  ".join(cell.rjust(width) if column in numbers else cell.ljust(width)
                              for column, (cell, width) in enumerate(zip(line, widths))).rstrip())
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pitar.supply_grid", description=__doc__.splitlines()[0])
    parser.add_argument("geometry")
    parser.add_argument("currents")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNER_COLUMN))
    parser.add_argument("--temp", type=float, default=REFERENCE_C, help="C")
    arguments = parser.parse_args(argv)
    try:
        geometry = read_geometry(arguments.geometry)
        solution = solve(geometry, read_currents(arguments.currents), arguments.corner, arguments.temp)
    except SupplyGridError as error:
        print(f"supply_grid: {error}", file=sys.stderr)
        return 1
    print(table(solution, arguments.geometry))
    return 0


if __name__ == "__main__":
    sys.exit(main())
