"""IBIS view of the TX driver and the RX pad: corner sweeps, the file, its reader and the bench against transistors."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from pitar.channel import FLIGHT_S
from pitar.lane import Design, LaneError, window_mean
from pitar.measure import crossings
from pitar.spicerun import Setting, SpiceError, continued, read_wrdata, run

ROOT = Path(__file__).resolve().parents[1]
IBIS_FILE = ROOT / "ibis/pitar.ibs"
PADS = ROOT / "bench/ibis_pads.inc"
CHANNEL = ROOT / "channel/pkg20mm.spice"
SWEEP_FILE = "ibis_sweep.json"

# typ, min and max are the tt, ss and ff corners; min is the weak, slow one
COLUMNS = ("typ", "min", "max")
CORNER_OF = {"typ": "tt", "min": "ss", "max": "ff"}
COLUMN_OF = {corner: column for column, corner in CORNER_OF.items()}
TX_MODEL = "pitar_tx"
RX_MODEL = "pitar_rx"

# The I-V tables run from -VDD to 2 VDD of the highest supply (ff, 1.26 V), so that one voltage
# column serves all three corners. Supply-referenced tables read it as VDD less the pad.
VDD_HIGHEST = 1.26
IV_STEP = 0.06
IV_VOLTAGES = np.round(np.arange(-VDD_HIGHEST, 2 * VDD_HIGHEST + IV_STEP / 2, IV_STEP), 6)
C_COMP_HZ = 1e9
# the slicer's 3 sigma offset, from the voltage budget at the slicer (architecture, Budgets)
RX_OFFSET = 0.05

# V-t sweep: each table starts at its 40 ps source edge and lasts WINDOW_NS
R_FIXTURE = 50.0
EDGE_PS = 40.0
RISE_AT_NS = 0.2
FALL_AT_NS = 2.4
WINDOW_NS = 2.0
SWEEP_STOP_NS = 4.6
WAVE_POINTS = 100
# share of the waveform points spread evenly in time; the others follow the edges' slopes
WAVE_EVEN_SHARE = 0.3
IV_DIGITS = 4
WAVE_DIGITS = 5

# channel bench: runs of 8 ns, two rising and two falling edges, each level read over the 2 ns
# before the next edge
RUN_NS = 8.0
FIRST_EDGE_NS = 1.0
EDGES = 4
SETTLED_NS = 2.0
CHANNEL_MAX_STEP_PS = 5.0

# Loads unlike the file's 50 ohm fixtures, driven at the pad: a 35 ohm line with the channel's flight
# time and 50 ohm to VDD/2 at its far end, and 1 pF behind 50 ohm. One rising and one falling edge,
# each judged over the edge window from its source edge against the levels settled before it and
# before the next edge.
UNLIKE_LOADS = ("terminated_line", "series_capacitor")
UNLIKE_LINE_OHM = 35.0
UNLIKE_TERMINATION_OHM = 50.0
UNLIKE_SERIES_OHM = 50.0
UNLIKE_LOAD_F = 1e-12
UNLIKE_BIT_NS = 2.0
UNLIKE_FIRST_EDGE_NS = 1.0
UNLIKE_EDGE_WINDOW_NS = 1.0
UNLIKE_SETTLED_NS = 0.5
UNLIKE_MIN_STEP_V = 0.1
# At the line's near end the pad steps to the incident level and again when the far end's echo
# returns one round trip later. The full step's 80% point lies a few percent from the first plateau,
# where a millivolt moves the crossing by a whole round trip, so the line's 20-80% times are taken
# on the incident step alone. Its level is read over the half round trip before the echo, less a
# guard for the echo's own edge.
ECHO_GUARD_PS = 60.0


class IbisError(RuntimeError):
    """A sweep, file or comparison that cannot give its figures."""


class IbisFormatError(ValueError):
    """An IBIS file that the project's reader refuses."""


# numbers

SUFFIXES = ((1e12, "T"), (1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"),
            (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))
SUFFIX_SCALE = {suffix: scale for scale, suffix in SUFFIXES}
NUMBER = re.compile(r"^([-+]?(?:\d+\.\d+|\d+|\.\d+))([TGMkmunpf]?)$")


def ibis_number(value, digits=IV_DIGITS):
    """A plain number with at most one suffix and never an exponent, which pyibis-ami reads right."""
    value = float(value)
    if not math.isfinite(value):
        raise IbisError(f"{value} cannot be written to an IBIS file")
    if abs(value) < 1e-18:
        return "0"
    for scale, suffix in SUFFIXES:
        if round(abs(value) / scale, digits) >= 1:
            break
    mantissa = value / scale
    decimals = max(0, digits - 1 - int(math.floor(math.log10(abs(mantissa)))))
    text = f"{mantissa:.{decimals}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    if text in ("0", "-0"):
        return "0"
    return text + suffix


def parse_number(text, where=""):
    match = NUMBER.match(text)
    if not match:
        raise IbisFormatError(f"{where}unparsable number '{text}'")
    return float(match[1]) * SUFFIX_SCALE[match[2]]


def as_written(values, digits):
    return np.array([parse_number(ibis_number(value, digits)) for value in np.ravel(values)]).reshape(np.shape(values))


# decks

def _head(title, setting):
    lines = [f"* {title} at {setting.corner}", *setting.include_lines(), *Design(levels=[]).kit_lines(setting)]
    for path in (CHANNEL, PADS):
        if not path.is_file():
            raise IbisError(f"missing file {path}")
        lines.append(f'.include "{path}"')
    return lines + ["", "v_supply vdd 0 {vdd}", ""]


def _pwl_source(name, node, points):
    pairs = [f"{time:.7e} {value:.7g}" for time, value in points]
    return continued([f"{name} {node} 0 pwl({pairs[0]}", *pairs[1:-1], f"{pairs[-1]})"], 100)


def _pwl_words(argument, x, y):
    """A B-source pwl() as words, with the commas between every value that ngspice needs."""
    pairs = [f"{a:.7g},{b:.7g}," for a, b in zip(x, y)]
    pairs[-1] = pairs[-1].rstrip(",") + ")"
    return [f"pwl({argument},", *pairs]


def _source_edges(edges_s, vdd):
    points, level = [(0.0, 0.0)], 0.0
    for time in edges_s:
        new = vdd - level
        points += [(time, level), (time + EDGE_PS * 1e-12, new)]
        level = new
    return points


SWEEP_CURRENTS = ["i(vm_high)", "i(vm_low)", "i(vm_gnd)", "i(vm_gnd_vdd)", "i(vm_gnd_vss)", "i(vm_pwr)",
                  "i(vm_pwr_vdd)", "i(vm_rx_gnd)", "i(vm_rx_gnd_vdd)", "i(vm_rx_pwr_vdd)"]


def sweep_deck(setting):
    edges = [RISE_AT_NS * 1e-9, FALL_AT_NS * 1e-9]
    lines = _head("PITAR IBIS sweep of tx_driver and the pads", setting)
    lines += [
        "* table voltage x: the pad sits at x for ground-referenced tables and at vdd - x for",
        "* supply-referenced ones",
        "vx x 0 dc {vdd/2} ac 1",
        "e_flip xr 0 vdd x 1",
        "",
        "* driver held high, pad at vdd - x",
        "xdrv_high vdd pad_high vdd 0 tx_driver",
        "xesd_high pad_high vdd 0 pad_esd",
        "vm_high xr pad_high 0",
        "",
        "* driver held low, pad at x",
        "xdrv_low 0 pad_low vdd 0 tx_driver",
        "xesd_low pad_low vdd 0 pad_esd",
        "vm_low x pad_low 0",
        "",
        "* the TX pad's clamps alone, at x and at vdd - x, with their currents taken at each rail",
        "xesd_gnd pad_gnd gnd_vdd gnd_vss pad_esd",
        "vm_gnd x pad_gnd 0",
        "vm_gnd_vdd vdd gnd_vdd 0",
        "vm_gnd_vss gnd_vss 0 0",
        "xesd_pwr pad_pwr pwr_vdd 0 pad_esd",
        "vm_pwr xr pad_pwr 0",
        "vm_pwr_vdd vdd pwr_vdd 0",
        "",
        "* receive pad at x and at vdd - x",
        "xrx_gnd rx_gnd vdd rx_gnd_esd 0 ibis_rx_pad",
        "vm_rx_gnd x rx_gnd 0",
        "vm_rx_gnd_vdd vdd rx_gnd_esd 0",
        "xrx_pwr rx_pwr vdd rx_pwr_esd 0 ibis_rx_pad",
        "vm_rx_pwr xr rx_pwr 0",
        "vm_rx_pwr_vdd vdd rx_pwr_esd 0",
        "",
        "* V-t: a rising and a falling source edge through 1 kohm and a kit buffer, as the lane drives",
        "* its neighbours' drivers, into 50 ohm to ground and 50 ohm to vdd",
        _pwl_source("v_edge", "edge", _source_edges(edges, setting.vdd)),
    ]
    for fixture, far in (("gnd", "0"), ("vdd", "vdd")):
        lines += [f"r_edge_{fixture} edge in_{fixture} 1k",
                  f"xbuf_wave_{fixture} drive_{fixture} in_{fixture} vdd 0 sg13g2_buf_2",
                  f"xdrv_wave_{fixture} drive_{fixture} wave_{fixture} vdd 0 tx_driver",
                  f"xesd_wave_{fixture} wave_{fixture} vdd 0 pad_esd",
                  f"r_fixture_{fixture} wave_{fixture} {far} {R_FIXTURE:g}"]
    omega = f"{2 * math.pi * C_COMP_HZ:.10g}"
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "op",
        "let ref_v = v(xrx_gnd.ref)",
        "print ref_v",
        f"ac lin 1 {C_COMP_HZ:g} {C_COMP_HZ:g}",
        f"let c_tx_high = imag(i(vm_high)/v(pad_high))/{omega}",
        f"let c_tx_low = imag(i(vm_low)/v(pad_low))/{omega}",
        f"let c_rx = imag(i(vm_rx_gnd)/v(rx_gnd))/{omega}",
        "print c_tx_high",
        "print c_tx_low",
        "print c_rx",
        f"dc vx {IV_VOLTAGES[0]:.6g} {IV_VOLTAGES[-1]:.6g} {IV_STEP:g}",
        continued(["wrdata", "ibis_iv.txt", *SWEEP_CURRENTS], 100),
        f"tran 1p {SWEEP_STOP_NS:g}n 0 2p",
        "linearize v(wave_gnd) v(wave_vdd)",
        "wrdata ibis_vt.txt v(wave_gnd) v(wave_vdd)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(setting, run_dir):
    """Sweep the driver and both pads at the setting's corner; the tables as a dict for JSON."""
    result = run(sweep_deck(setting), "ibis_sweep", run_dir, required=["ref_v", "c_tx_high", "c_tx_low", "c_rx"],
                 outputs=["ibis_iv.txt", "ibis_vt.txt"])
    iv = read_wrdata(Path(run_dir) / "ibis_iv.txt", SWEEP_CURRENTS)
    if iv["time"].size != IV_VOLTAGES.size or not np.allclose(iv["time"], IV_VOLTAGES, atol=1e-6):
        raise IbisError(f"the DC sweep gave {iv['time'].size} points, not the table's {IV_VOLTAGES.size}")
    if not np.allclose(iv["i(vm_gnd_vss)"] - iv["i(vm_gnd_vdd)"], iv["i(vm_gnd)"], rtol=1e-6, atol=1e-12):
        raise IbisError("the TX pad's rail currents do not add up to its pad current")

    # currents into the pad; the clamp cells' rail currents part the two clamps
    driver = {
        "pulldown": iv["i(vm_low)"] - iv["i(vm_gnd)"],
        "pullup": iv["i(vm_high)"] - iv["i(vm_pwr)"],
        "gnd_clamp": iv["i(vm_gnd_vss)"],
        "power_clamp": -iv["i(vm_pwr_vdd)"],
    }
    receiver = {
        "gnd_clamp": iv["i(vm_rx_gnd)"] + iv["i(vm_rx_gnd_vdd)"],
        "power_clamp": -iv["i(vm_rx_pwr_vdd)"],
    }

    vt = read_wrdata(Path(run_dir) / "ibis_vt.txt", ["v(wave_gnd)", "v(wave_vdd)"])
    waveforms = {}
    for edge, start_ns in (("rising", RISE_AT_NS), ("falling", FALL_AT_NS)):
        t = vt["time"] - start_ns * 1e-9
        inside = (t >= -1e-15) & (t <= WINDOW_NS * 1e-9 + 1e-15)
        if np.count_nonzero(inside) < 10 * WAVE_POINTS:
            raise IbisError(f"the {edge} window holds only {np.count_nonzero(inside)} points")
        waveforms[edge] = {"t": t[inside].tolist(), "gnd": vt["v(wave_gnd)"][inside].tolist(),
                           "vdd": vt["v(wave_vdd)"][inside].tolist()}

    c_high, c_low, c_rx = (result.measures[name] for name in ("c_tx_high", "c_tx_low", "c_rx"))
    if min(c_high, c_low, c_rx) <= 0:
        raise IbisError(f"a pad capacitance is not positive ({c_high:.3g}, {c_low:.3g}, {c_rx:.3g} F)")
    return {
        "corner": setting.corner,
        "vdd": setting.vdd,
        "temp": setting.temp,
        "v": IV_VOLTAGES.tolist(),
        "driver": {name: values.tolist() for name, values in driver.items()}
        | {"c_comp": (c_high + c_low) / 2, "c_comp_high": c_high, "c_comp_low": c_low},
        "receiver": {name: values.tolist() for name, values in receiver.items()}
        | {"c_comp": c_rx, "ref": result.measures["ref_v"]},
        "fixtures": {"gnd": 0.0, "vdd": setting.vdd},
        "waveforms": waveforms,
    }


# writing the file

def wave_grid(edge, sweeps):
    """One edge's time points, common to its columns and fixtures, denser where any waveform moves."""
    fine = np.linspace(0.0, WINDOW_NS * 1e-9, 4001)
    activity = np.zeros_like(fine)
    for data in sweeps.values():
        wave = data["waveforms"][edge]
        for fixture in ("gnd", "vdd"):
            slope = np.abs(np.gradient(np.interp(fine, wave["t"], wave[fixture]), fine))
            activity += slope / max(np.trapezoid(slope, fine), 1e-30)
    density = (1 - WAVE_EVEN_SHARE) * activity / np.trapezoid(activity, fine) + WAVE_EVEN_SHARE / fine[-1]
    cumulative = np.concatenate([[0.0], np.cumsum((density[1:] + density[:-1]) / 2 * np.diff(fine))])
    grid = np.interp(np.linspace(0, cumulative[-1], WAVE_POINTS), cumulative, fine)
    return np.unique(as_written(np.round(grid, 13), WAVE_DIGITS))


def ramp_of(t, v):
    """20% to 80% of a waveform's step from its first to its last value, as (dV, dt)."""
    swing = v[-1] - v[0]
    if abs(swing) < 1e-3:
        raise IbisError("a waveform does not move, so it has no ramp")
    share = (np.asarray(v) - v[0]) / swing
    t20 = crossings(t, share, 0.2)
    t80 = crossings(t, share, 0.8)
    if t20.size == 0 or t80.size == 0 or t80[0] <= t20[0]:
        raise IbisError("a waveform does not pass 20% and 80% of its step in order")
    return 0.6 * abs(swing), float(t80[0] - t20[0])


def _row(first, values, first_digits, digits):
    return f"{ibis_number(first, first_digits):>9}" + "".join(f" {ibis_number(value, digits):>11}" for value in values)


def _typ_min_max(values, digits=IV_DIGITS):
    return "".join(f" {ibis_number(value, digits):>11}" for value in values)


IV_KEYWORDS = {"pulldown": "[Pulldown]", "pullup": "[Pullup]", "gnd_clamp": "[GND Clamp]",
               "power_clamp": "[POWER Clamp]"}
HEADER = """\
| Generated by python3 -m pitar.ibis write (make ibis) from pitar/ibis.py,
| out of the sweeps that python3 -m pitar.ibis bench writes at tt, ss and ff.
| Edit the generator, never this file.
|
[IBIS Ver]      5.1
[File Name]     pitar.ibs
[File Rev]      1.0
[Source]        ngspice sweeps of the PITAR schematics tx_driver, pad_esd,
                slicer and vref_div on IHP SG13G2: typ tt 1.2 V 25 C, min ss
                1.14 V 125 C (res, cap and hbt wcs), max ff 1.26 V -40 C (bcs)
[Notes]         The driver has no high-impedance state, so its clamp tables
                are those of pad_esd swept alone. They are subtracted from the
                pull-up and pull-down tables, which keep the driver's own
                junctions. C_comp is the pad's capacitance at 1 GHz with the
                pad at VDD/2, for the driver the mean of its input held high
                and held low. The receive pad is pad_esd, two slicer inputs
                with their clocks held low, vref_div and 8 fF of wire. Every
                waveform starts at a 40 ps source edge that reaches the
                driver through 1 kohm and a kit buffer (sg13g2_buf_2).
|
[Component]     pitar
[Manufacturer]  PITAR
[Package]
| The package is channel/pkg20mm.spice, so the pins carry none here.
| variable          typ         min         max
R_pkg                 0           0           0
L_pkg                 0           0           0
C_pkg                 0           0           0
[Pin]  signal_name  model_name
tx     TX           pitar_tx
rx     RX           pitar_rx
vdd    VDD          POWER
vss    VSS          GND
|"""


def ibis_text(sweeps):
    """The IBIS file of three corners' sweeps, keyed by column (typ, min, max)."""
    if sorted(sweeps) != sorted(COLUMNS):
        raise IbisError(f"sweeps for {sorted(sweeps)}, not for typ, min and max")
    voltages = np.asarray(sweeps["typ"]["v"])
    for column, data in sweeps.items():
        if data["corner"] != CORNER_OF[column]:
            raise IbisError(f"the {column} column needs the {CORNER_OF[column]} sweep, not {data['corner']}")
        if len(data["v"]) != voltages.size or not np.allclose(data["v"], voltages):
            raise IbisError(f"the {column} sweep has another voltage column")
    vdd = [sweeps[column]["vdd"] for column in COLUMNS]
    temperatures = [sweeps[column]["temp"] for column in COLUMNS]

    def iv_table(part, name):
        currents = np.stack([sweeps[column][part][name] for column in COLUMNS], axis=1)
        reference = "VDD less the pad" if name in ("pullup", "power_clamp") else "the pad"
        return [IV_KEYWORDS[name], f"| voltage ({reference}), then I(typ) I(min) I(max) into the pin",
                *(_row(v, row, IV_DIGITS, IV_DIGITS) for v, row in zip(voltages, currents))]

    lines = HEADER.splitlines()
    lines += [
        f"[Model]         {TX_MODEL}",
        "Model_type      Output",
        "Polarity        Non-Inverting",
        "| variable          typ         min         max",
        "C_comp      " + _typ_min_max([sweeps[column]["driver"]["c_comp"] for column in COLUMNS]),
        "[Voltage Range]" + _typ_min_max(vdd),
        "[Temperature Range]" + _typ_min_max(temperatures),
    ]
    for name in IV_KEYWORDS:
        lines += iv_table("driver", name)

    # waveforms on each edge's own grid, as written, and the ramps taken from them
    grids, tables = {}, {}
    for edge in ("rising", "falling"):
        grids[edge] = wave_grid(edge, sweeps)
        for fixture in ("gnd", "vdd"):
            columns = [np.interp(grids[edge], sweeps[c]["waveforms"][edge]["t"], sweeps[c]["waveforms"][edge][fixture])
                       for c in COLUMNS]
            tables[edge, fixture] = as_written(np.stack(columns, axis=1), WAVE_DIGITS)
    lines += ["[Ramp]", "| rising into 50 ohm to ground, falling into 50 ohm to VDD, 20% to 80%",
              "| variable          typ         min         max"]
    for edge, fixture, label in (("rising", "gnd", "dV/dt_r"), ("falling", "vdd", "dV/dt_f")):
        ramps = [ramp_of(grids[edge], tables[edge, fixture][:, n]) for n in range(len(COLUMNS))]
        lines.append(f"{label:<10}" + "".join(f" {ibis_number(dv)}/{ibis_number(dt)}" for dv, dt in ramps))
    lines.append(f"R_load = {R_FIXTURE:g}")
    for edge, keyword in (("rising", "[Rising Waveform]"), ("falling", "[Falling Waveform]")):
        for fixture in ("gnd", "vdd"):
            levels = [sweeps[column]["fixtures"][fixture] for column in COLUMNS]
            lines += [keyword, f"R_fixture = {R_FIXTURE:g}", f"V_fixture = {ibis_number(levels[0])}",
                      f"V_fixture_min = {ibis_number(levels[1])}", f"V_fixture_max = {ibis_number(levels[2])}",
                      "| time, then V(typ) V(min) V(max)",
                      *(_row(t, row, WAVE_DIGITS, WAVE_DIGITS) for t, row in zip(grids[edge], tables[edge, fixture]))]

    reference = sweeps["typ"]["receiver"]["ref"]
    lines += [
        "|",
        f"[Model]         {RX_MODEL}",
        "Model_type      Input",
        "| thresholds: the slicers' reference at typ, less and plus their 3 sigma offset",
        f"Vinl = {ibis_number(reference - RX_OFFSET)}",
        f"Vinh = {ibis_number(reference + RX_OFFSET)}",
        "| variable          typ         min         max",
        "C_comp      " + _typ_min_max([sweeps[column]["receiver"]["c_comp"] for column in COLUMNS]),
        "[Voltage Range]" + _typ_min_max(vdd),
        "[Temperature Range]" + _typ_min_max(temperatures),
    ]
    for name in ("gnd_clamp", "power_clamp"):
        lines += iv_table("receiver", name)
    lines += ["|", "[End]"]
    return "\n".join(lines) + "\n"


def write(sweep_files, out):
    sweeps = {}
    for path in sweep_files:
        path = Path(path)
        if not path.is_file():
            raise IbisError(f"missing sweep {path}")
        data = json.loads(path.read_text())
        column = COLUMN_OF.get(data.get("corner"))
        if column is None or column in sweeps:
            raise IbisError(f"{path}: corner {data.get('corner')} is not one of tt, ss and ff, or comes twice")
        sweeps[column] = data
    text = ibis_text(sweeps)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    read_ibis(out)
    return text


# reading the file

@dataclasses.dataclass
class Waveform:
    edge: str                  # rising or falling
    r_fixture: float
    v_fixture: np.ndarray      # typ, min, max
    t: np.ndarray
    v: np.ndarray              # one column each for typ, min and max


@dataclasses.dataclass
class Model:
    name: str
    model_type: str
    c_comp: np.ndarray
    voltage_range: np.ndarray
    temperature_range: np.ndarray | None
    tables: dict               # pulldown, pullup, gnd_clamp, power_clamp: (voltages, currents)
    ramp: dict                 # rising, falling: (dV, dt), each typ, min, max
    waveforms: list
    parameters: dict           # the remaining "name = value" and "name value" lines, as text

    def table(self, name, column):
        voltages, currents = self.tables[name]
        return voltages, currents[:, COLUMNS.index(column)]

    def fixture_pair(self, edge):
        found = [wave for wave in self.waveforms if wave.edge == edge]
        if len(found) != 2 or found[0].v_fixture[0] == found[1].v_fixture[0]:
            raise IbisFormatError(f"[Model] {self.name}: {edge} edge needs two waveforms into different fixtures")
        return sorted(found, key=lambda wave: wave.v_fixture[0])


@dataclasses.dataclass
class IbisFile:
    keywords: dict             # top-level keyword: its text
    component: str
    package: dict
    pins: dict                 # pin: (signal, model)
    models: dict


KEYWORD_LINE = re.compile(r"^\[([A-Za-z][A-Za-z _/]*)\]\s*(.*)$")
TOP_KEYWORDS = {"ibis_ver", "file_name", "file_rev", "date", "source", "notes", "disclaimer", "copyright"}
MODEL_KEYWORDS = {"voltage_range", "temperature_range", "pulldown", "pullup", "gnd_clamp", "power_clamp", "ramp",
                  "rising_waveform", "falling_waveform"}
WAVEFORM_PARAMETERS = {"r_fixture", "v_fixture", "v_fixture_min", "v_fixture_max"}
KEYWORD_NAMES = {"voltage_range": "[Voltage Range]", "temperature_range": "[Temperature Range]", "ramp": "[Ramp]",
                 "rising_waveform": "[Rising Waveform]", "falling_waveform": "[Falling Waveform]"} | IV_KEYWORDS
NEEDS = {
    "output": ("pulldown", "pullup", "gnd_clamp", "power_clamp", "ramp"),
    "input": ("gnd_clamp", "power_clamp"),
}


def _blocks(text):
    """Keyword blocks of a file: (keyword, its line's text, [(line number, content line)])."""
    blocks = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("|", 1)[0].rstrip()
        if not line.strip():
            continue
        match = KEYWORD_LINE.match(line)
        if match:
            keyword = re.sub(r"[ _]+", "_", match[1].strip()).lower()
            blocks.append((keyword, match[2].strip(), number, []))
        elif line.startswith("["):
            raise IbisFormatError(f"line {number}: malformed keyword '{line.strip()}'")
        elif not blocks:
            raise IbisFormatError(f"line {number}: text before the first keyword")
        else:
            blocks[-1][3].append((number, line.strip()))
    return blocks


def _numbers(fields, count, where):
    if len(fields) != count:
        raise IbisFormatError(f"{where}{len(fields)} columns, not {count}")
    return [parse_number(field, where) for field in fields]


def _table(rows, where, first="voltage"):
    if len(rows) < 2:
        raise IbisFormatError(f"{where}fewer than two rows")
    values = np.array([_numbers(line.split(), 4, f"{where}line {number}: ") for number, line in rows])
    if np.any(np.diff(values[:, 0]) <= 0):
        raise IbisFormatError(f"{where}the {first} column does not increase")
    return values[:, 0], values[:, 1:]


def _assignment(line):
    match = re.match(r"^([A-Za-z]\w*)\s*=\s*(\S+)$", line)
    return (match[1].lower(), match[2]) if match else None


def _model(name, header_lines, blocks):
    where = f"[Model] {name}: "
    parameters = {}
    for number, line in header_lines:
        assignment = _assignment(line)
        if assignment:
            parameters[assignment[0]] = assignment[1]
            continue
        fields = line.split()
        parameters[fields[0].lower()] = fields[1:]
    model_type = parameters.pop("model_type", None)
    if not model_type or len(model_type) != 1:
        raise IbisFormatError(f"{where}no Model_type")
    model_type = model_type[0].lower()
    if model_type not in NEEDS:
        raise IbisFormatError(f"{where}Model_type {model_type} is not one that this reader takes")
    if "c_comp" not in parameters:
        raise IbisFormatError(f"{where}no C_comp")
    c_comp = np.array(_numbers(parameters.pop("c_comp"), 3, f"{where}C_comp: "))

    tables, ramp, waveforms, ranges = {}, {}, [], {}
    for keyword, argument, number, rows in blocks:
        here = f"{where}{KEYWORD_NAMES.get(keyword, f'[{keyword}]')} at line {number}: "
        if keyword in ("voltage_range", "temperature_range"):
            ranges[keyword] = np.array(_numbers(argument.split(), 3, here))
        elif keyword in IV_KEYWORDS:
            if keyword in tables:
                raise IbisFormatError(f"{here}a second table")
            tables[keyword] = _table(rows, here)
        elif keyword == "ramp":
            for _, line in rows:
                if _assignment(line) and _assignment(line)[0] == "r_load":
                    continue
                fields = line.split()
                if fields[0] not in ("dV/dt_r", "dV/dt_f"):
                    raise IbisFormatError(f"{here}unknown line '{line}'")
                ratios = [field.split("/") for field in fields[1:]]
                if len(ratios) != 3 or any(len(ratio) != 2 for ratio in ratios):
                    raise IbisFormatError(f"{here}{fields[0]} needs three dV/dt ratios")
                values = np.array([[parse_number(part, here) for part in ratio] for ratio in ratios])
                ramp["rising" if fields[0].endswith("r") else "falling"] = (values[:, 0], values[:, 1])
            if sorted(ramp) != ["falling", "rising"]:
                raise IbisFormatError(f"{here}needs dV/dt_r and dV/dt_f")
        elif keyword in ("rising_waveform", "falling_waveform"):
            fixture, table_rows = {}, []
            for row_number, line in rows:
                assignment = _assignment(line)
                if assignment:
                    if assignment[0] not in WAVEFORM_PARAMETERS:
                        raise IbisFormatError(f"{here}{assignment[0]} is not read")
                    fixture[assignment[0]] = parse_number(assignment[1], here)
                else:
                    table_rows.append((row_number, line))
            for needed in ("r_fixture", "v_fixture"):
                if needed not in fixture:
                    raise IbisFormatError(f"{here}no {needed.capitalize()}")
            typ = fixture["v_fixture"]
            levels = np.array([typ, fixture.get("v_fixture_min", typ), fixture.get("v_fixture_max", typ)])
            t, v = _table(table_rows, here, "time")
            waveforms.append(Waveform(keyword.split("_")[0], fixture["r_fixture"], levels, t, v))
        else:
            raise IbisFormatError(f"{here}not a [Model] keyword")

    for needed in NEEDS[model_type]:
        if needed not in tables and not (needed == "ramp" and ramp):
            raise IbisFormatError(f"{where}no {KEYWORD_NAMES[needed]}")
    if "voltage_range" not in ranges:
        raise IbisFormatError(f"{where}no [Voltage Range]")
    model = Model(name, model_type, c_comp, ranges["voltage_range"], ranges.get("temperature_range"), tables,
                  ramp, waveforms, parameters)
    if model_type == "output":
        model.fixture_pair("rising")
        model.fixture_pair("falling")
    return model


def parse_ibis(text):
    blocks = _blocks(text)
    if not blocks or blocks[-1][0] != "end":
        raise IbisFormatError("no [End] at the end of the file")
    keywords, models, package, pins, component = {}, {}, {}, {}, None
    index = 0
    while index < len(blocks):
        keyword, argument, number, rows = blocks[index]
        index += 1
        if keyword in TOP_KEYWORDS:
            keywords[keyword] = " ".join([argument] + [line for _, line in rows]).strip()
        elif keyword == "component":
            component = argument
        elif keyword == "manufacturer":
            keywords[keyword] = argument
        elif keyword == "package":
            for row_number, line in rows:
                fields = line.split()
                package[fields[0].lower()] = _numbers(fields[1:], 3, f"[Package] line {row_number}: ")
        elif keyword == "pin":
            for row_number, line in rows:
                fields = line.split()
                if len(fields) != 3:
                    raise IbisFormatError(f"[Pin] line {row_number}: {len(fields)} columns, not 3")
                if fields[0] != "signal_name":
                    pins[fields[0]] = (fields[1], fields[2])
        elif keyword == "model":
            inner = []
            while index < len(blocks) and blocks[index][0] in MODEL_KEYWORDS:
                inner.append(blocks[index])
                index += 1
            models[argument] = _model(argument, rows, inner)
        elif keyword == "end":
            if index != len(blocks):
                raise IbisFormatError(f"line {number}: keywords after [End]")
        else:
            raise IbisFormatError(f"line {number}: [{keyword}] is not read here")
    for needed in ("ibis_ver", "file_name", "manufacturer"):
        if needed not in keywords:
            raise IbisFormatError(f"no [{needed.replace('_', ' ').title()}]")
    if component is None:
        raise IbisFormatError("no [Component]")
    for needed in ("r_pkg", "l_pkg", "c_pkg"):
        if needed not in package:
            raise IbisFormatError(f"[Package] has no {needed}")
    if not pins:
        raise IbisFormatError("no [Pin] table")
    for pin, (_, model) in pins.items():
        if model.upper() not in ("POWER", "GND", "NC") and model not in models:
            raise IbisFormatError(f"pin {pin} names model {model}, which the file lacks")
    return IbisFile(keywords, component, package, pins, models)


def read_ibis(path):
    path = Path(path)
    if not path.is_file():
        raise IbisFormatError(f"missing IBIS file {path}")
    return parse_ibis(path.read_text())


# behavioural driver

def _interp(table, x):
    voltages, currents = table
    return np.interp(x, voltages, currents)


def edge_weights(model, edge, column):
    """Pull-up and pull-down weights over one edge, solved at each time point from its two waveforms.

    Each fixture gives one equation: the fixture's current into the pin equals the weighted
    pull-up and pull-down currents plus the clamps and C_comp's charging current.
    """
    n = COLUMNS.index(column)
    vdd = model.voltage_range[n]
    first, second = model.fixture_pair(edge)
    t = np.union1d(first.t, second.t)
    rows, rhs = [], []
    for wave in (first, second):
        v = np.interp(t, wave.t, wave.v[:, n])
        pin = (wave.v_fixture[n] - v) / wave.r_fixture
        pin -= _interp(model.table("gnd_clamp", column), v) + _interp(model.table("power_clamp", column), vdd - v)
        pin -= model.c_comp[n] * np.gradient(v, t)
        rows.append((_interp(model.table("pullup", column), vdd - v), _interp(model.table("pulldown", column), v)))
        rhs.append(pin)
    (up_a, down_a), (up_b, down_b) = rows
    determinant = up_a * down_b - up_b * down_a
    scale = np.max(np.abs(up_a * down_b)) + np.max(np.abs(up_b * down_a))
    if np.min(np.abs(determinant)) < 1e-3 * scale:
        raise IbisError(f"the {edge} waveforms leave the weights undetermined")
    up = (rhs[0] * down_b - rhs[1] * down_a) / determinant
    down = (up_a * rhs[1] - up_b * rhs[0]) / determinant
    return t, up, down


def channel_edges():
    return FIRST_EDGE_NS * 1e-9 + np.arange(EDGES) * RUN_NS * 1e-9


def weight_sources(model, column, edges):
    """PWL sources up and down that hold the pull-up and pull-down weights, rising and falling edges in turn."""
    weights = {edge: edge_weights(model, edge, column) for edge in ("rising", "falling")}
    up_points = [(0.0, weights["rising"][1][0])]
    down_points = [(0.0, weights["rising"][2][0])]
    for index, start in enumerate(edges):
        t, up, down = weights["rising" if index % 2 == 0 else "falling"]
        up_points += list(zip(start + t, up))
        down_points += list(zip(start + t, down))
    return [_pwl_source("v_up", "up", up_points), _pwl_source("v_down", "down", down_points)]


def behavioural_driver(pad, model, column, suffix=""):
    """The file's I-V tables under the weights up and down, and C_comp, on one pad."""
    lines = []
    for name, weight, argument in (("pullup", "v(up)*", f"v(vdd)-v({pad})"), ("pulldown", "v(down)*", f"v({pad})"),
                                   ("gnd_clamp", "", f"v({pad})"), ("power_clamp", "", f"v(vdd)-v({pad})")):
        words = _pwl_words(argument, *model.table(name, column))
        words[0] = f"b_{name}{suffix} {pad} 0 i={weight}{words[0]}"
        lines.append(continued(words, 100))
    return lines + [f"c_comp{suffix} {pad} 0 {model.c_comp[COLUMNS.index(column)]:.6g}"]


def channel_deck(setting, model, column):
    """Transistor driver and the file's behavioural driver, each into its own copy of the channel and receive pad."""
    edges = channel_edges()
    stop = edges[-1] + RUN_NS * 1e-9

    lines = _head("PITAR IBIS behavioural driver against tx_driver", setting)
    lines += [
        "* transistors: the same source edges as the V-t sweep, through 1 kohm and a kit buffer",
        _pwl_source("v_bits", "bits", _source_edges(edges, setting.vdd)),
        "r_bits bits bits_in 1k",
        "xbuf bits_drive bits_in vdd 0 sg13g2_buf_2",
        "xdrv bits_drive near_tr vdd 0 tx_driver",
        "xesd near_tr vdd 0 pad_esd",
        "xch_tr near_tr far_tr vdd 0 ibis_channel",
        "xrx_tr far_tr vdd vdd 0 ibis_rx_pad",
        "",
        f"* behavioural driver from the {column} column of the IBIS file: weights in time, I-V tables and C_comp",
        *weight_sources(model, column, edges),
        *behavioural_driver("near_ib", model, column),
    ]
    lines += [
        "xch_ib near_ib far_ib vdd 0 ibis_channel",
        "xrx_ib far_ib vdd vdd 0 ibis_rx_pad",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "save v(near_tr) v(far_tr) v(near_ib) v(far_ib)",
        f"tran 2p {stop * 1e9:g}n 0 {CHANNEL_MAX_STEP_PS:g}p",
        "wrdata ibis_channel.txt v(near_tr) v(far_tr) v(near_ib) v(far_ib)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def far_figures(t, v, edges):
    """Settled swing and mean 20-80% rise and 80-20% fall of a pad over the channel bench's runs."""
    ends = list(edges[1:]) + [t[-1]]
    high = [window_mean(t, v, end - SETTLED_NS * 1e-9, end) for end in ends[0::2]]
    low = [window_mean(t, v, end - SETTLED_NS * 1e-9, end) for end in ends[1::2]]
    bottom, top = float(np.mean(low)), float(np.mean(high))
    swing = top - bottom
    if swing < 0.1:
        raise IbisError(f"the pad swings by {swing * 1e3:.0f} mV only")
    rise = np.mean([transition_time(t, v, start, bottom, top) for start in edges[0::2]])
    fall = np.mean([transition_time(t, v, start, top, bottom) for start in edges[1::2]])
    return swing, float(rise), float(fall)


# loads unlike the fixtures

def unlike_edges():
    return (UNLIKE_FIRST_EDGE_NS + np.arange(2) * UNLIKE_BIT_NS) * 1e-9


def unlike_load(load, near, suffix):
    if load == "terminated_line":
        return [f"t_line{suffix} {near} 0 far{suffix} 0 z0={UNLIKE_LINE_OHM:g} td={FLIGHT_S * 1e12:g}p",
                f"r_termination{suffix} far{suffix} half {UNLIKE_TERMINATION_OHM:g}"]
    if load == "series_capacitor":
        return [f"r_series{suffix} {near} load{suffix} {UNLIKE_SERIES_OHM:g}",
                f"c_load{suffix} load{suffix} 0 {UNLIKE_LOAD_F:g}"]
    raise IbisError(f"no load named {load}")


def unlike_deck(setting, model, column):
    """Transistor driver and the file's behavioural driver side by side into each load unlike the fixtures."""
    edges = unlike_edges()
    stop = edges[-1] + UNLIKE_BIT_NS * 1e-9
    lines = _head("PITAR IBIS behavioural driver against tx_driver into loads unlike the fixtures", setting)
    lines += [
        "v_half half 0 {vdd/2}",
        _pwl_source("v_bits", "bits", _source_edges(edges, setting.vdd)),
        f"* behavioural drivers from the {column} column of the IBIS file",
        *weight_sources(model, column, edges),
    ]
    vectors = []
    for load in UNLIKE_LOADS:
        transistor, behavioural = f"near_tr_{load}", f"near_ib_{load}"
        lines += [
            "",
            f"* {load.replace('_', ' ')}",
            f"r_bits_{load} bits in_{load} 1k",
            f"xbuf_{load} drive_{load} in_{load} vdd 0 sg13g2_buf_2",
            f"xdrv_{load} drive_{load} {transistor} vdd 0 tx_driver",
            f"xesd_{load} {transistor} vdd 0 pad_esd",
            *unlike_load(load, transistor, f"_tr_{load}"),
            *behavioural_driver(behavioural, model, column, f"_{load}"),
            *unlike_load(load, behavioural, f"_ib_{load}"),
        ]
        vectors += [f"v({transistor})", f"v({behavioural})"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "save " + " ".join(vectors),
        f"tran 1p {stop * 1e9:g}n 0 {CHANNEL_MAX_STEP_PS:g}p",
        continued(["wrdata", "ibis_unlike.txt", *vectors], 100),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transition_time(t, v, start, before, after):
    """20-80% time of the first edge after start from level before to level after."""
    rising = after > before
    early = crossings(t, v, before + 0.2 * (after - before), rising=rising)
    early = early[early > start]
    if early.size == 0:
        raise IbisError(f"the pad never passes 20% of its step after {start * 1e9:.2f} ns")
    late = crossings(t, v, before + 0.8 * (after - before), rising=rising)
    late = late[late > early[0]]
    if late.size == 0:
        raise IbisError(f"the pad never passes 80% of its step after {start * 1e9:.2f} ns")
    return float(late[0] - early[0])


def mean_level(t, v, first, last):
    try:
        return window_mean(t, v, first, last)
    except LaneError as error:
        raise IbisError(str(error)) from None


def settled_level(t, v, end):
    return mean_level(t, v, end - UNLIKE_SETTLED_NS * 1e-9, end)


def incident_level(t, v, start, before, after, echo):
    """Level of the step that the pad makes after start, before an echo that returns echo seconds after it."""
    middle = crossings(t, v, (before + after) / 2, rising=after > before)
    middle = middle[middle > start]
    if middle.size == 0:
        raise IbisError(f"the pad never passes half its step after {start * 1e9:.2f} ns")
    first, last = middle[0] + echo / 2, middle[0] + echo - ECHO_GUARD_PS * 1e-12
    if last <= first:
        raise IbisError(f"an echo after {echo * 1e12:.0f} ps leaves no incident level to read")
    return mean_level(t, v, first, last)


def near_end_figures(t, transistor, behavioural, edges, stop, echo=None):
    """Each edge of the behavioural pad against the transistors' pad, keyed rising and falling.

    The wave error is the rms difference over the edge window, in % of the transistors' step; the
    edge error is the difference of the 20-80% times in % of the transistors' time. With an echo
    (its round trip in seconds) the times are those of the incident step.
    """
    t, transistor, behavioural = (np.asarray(values, dtype=float) for values in (t, transistor, behavioural))
    if t.ndim != 1 or t.size < 2 or transistor.shape != t.shape or behavioural.shape != t.shape:
        raise IbisError("the near-end waveforms and their time scale differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(transistor)) and np.all(np.isfinite(behavioural))):
        raise IbisError("a near-end waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise IbisError("the time scale runs backwards")
    marks = [*edges, stop]
    if any(later <= earlier for earlier, later in zip(marks, marks[1:])) or stop > t[-1] + 1e-15:
        raise IbisError("the edges are not in order within the run")

    figures = {}
    for index, start in enumerate(edges):
        levels = {name: (settled_level(t, v, marks[index]), settled_level(t, v, marks[index + 1]))
                  for name, v in (("transistor", transistor), ("behavioural", behavioural))}
        before, after = levels["transistor"]
        step = after - before
        if abs(step) < UNLIKE_MIN_STEP_V:
            raise IbisError(f"the transistors' pad moves by {abs(step) * 1e3:.0f} mV only at {start * 1e9:.2f} ns")
        ibis_step = levels["behavioural"][1] - levels["behavioural"][0]
        if ibis_step * step <= 0 or abs(ibis_step) < UNLIKE_MIN_STEP_V:
            raise IbisError(f"the behavioural pad does not follow the edge at {start * 1e9:.2f} ns")
        edge = "rising" if step > 0 else "falling"
        if edge in figures:
            raise IbisError(f"two {edge} edges, where each edge is judged once")

        window = np.linspace(start, start + UNLIKE_EDGE_WINDOW_NS * 1e-9, 2001)
        if window[-1] > marks[index + 1]:
            raise IbisError("the edge window runs into the next edge")
        difference = np.interp(window, t, behavioural - transistor)
        if echo is not None:
            after = incident_level(t, transistor, start, before, after, echo)
            levels["behavioural"] = (levels["behavioural"][0],
                                     incident_level(t, behavioural, start, *levels["behavioural"], echo))
        time = transition_time(t, transistor, start, before, after)
        ibis_time = transition_time(t, behavioural, start, *levels["behavioural"])
        figures[edge] = {
            "step_mv": abs(step) * 1e3,
            "wave_error_pct": 100 * float(np.sqrt(np.mean(difference ** 2))) / abs(step),
            "ps": time * 1e12,
            "ibis_ps": ibis_time * 1e12,
            "edge_error_pct": 100 * abs(ibis_time - time) / time,
        }
    if sorted(figures) != ["falling", "rising"]:
        raise IbisError("the near-end run needs one rising and one falling edge")
    return figures


def unlike_figures(by_load):
    """Figures to print from near_end_figures of each load, each load's worst edge and the worst of all."""
    if not by_load:
        raise IbisError("no load to judge")
    figures = {}
    for load, edges in by_load.items():
        if sorted(edges) != ["falling", "rising"]:
            raise IbisError(f"the {load} load needs one rising and one falling edge")
        for edge, short in (("rising", "rise"), ("falling", "fall")):
            figures[f"{load}_{short}_ps"] = edges[edge]["ps"]
            figures[f"ibis_{load}_{short}_ps"] = edges[edge]["ibis_ps"]
        figures[f"{load}_step_mv"] = min(edge["step_mv"] for edge in edges.values())
        for kind in ("wave", "edge"):
            figures[f"{load}_{kind}_error_pct"] = max(edge[f"{kind}_error_pct"] for edge in edges.values())
    for kind in ("wave", "edge"):
        figures[f"unlike_{kind}_error_pct"] = max(figures[f"{load}_{kind}_error_pct"] for load in by_load)
    return figures


# bench

def table_error(sweep_data, ibis, column):
    """Worst difference (%) between a fresh sweep and the file's column, each table against its own full scale."""
    n = COLUMNS.index(column)
    voltages = np.asarray(sweep_data["v"])
    errors = {}
    for model_name, part, names in ((TX_MODEL, "driver", IV_KEYWORDS), (RX_MODEL, "receiver", ("gnd_clamp", "power_clamp"))):
        model = ibis.models[model_name]
        for name in names:
            file_v, file_i = model.table(name, column)
            fresh = np.interp(file_v, voltages, sweep_data[part][name])
            errors[f"{model_name} {name}"] = np.max(np.abs(fresh - file_i)) / np.max(np.abs(fresh))
        errors[f"{model_name} C_comp"] = abs(model.c_comp[n] - sweep_data[part]["c_comp"]) / sweep_data[part]["c_comp"]
    model = ibis.models[TX_MODEL]
    for wave in model.waveforms:
        fixture = "vdd" if wave.v_fixture[n] > 0 else "gnd"
        data = sweep_data["waveforms"][wave.edge]
        fresh = np.interp(wave.t, data["t"], data[fixture])
        errors[f"{wave.edge} into {fixture}"] = np.max(np.abs(fresh - wave.v[:, n])) / np.ptp(fresh)
    worst = max(errors, key=errors.get)
    return 100 * errors[worst], worst


def bench(setting):
    run_dir = Path(setting.run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    column = COLUMN_OF.get(setting.corner)
    if column is None:
        raise IbisError(f"corner {setting.corner} has no column in the IBIS file (tt, ss and ff have)")

    # The sweep is written whatever the file holds, so that make ibis can write the file from it.
    try:
        ibis = read_ibis(IBIS_FILE)
        model = ibis.models[TX_MODEL]
        if abs(model.voltage_range[COLUMNS.index(column)] - setting.vdd) > 1e-3:
            raise IbisError(f"the file's {column} supply is not the {setting.corner} corner's {setting.vdd} V")
        file_error = None
    except (IbisFormatError, IbisError, KeyError) as error:
        ibis, file_error = None, error

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        sweep_job = pool.submit(sweep, setting, run_dir / "sweep")
        jobs = []
        if ibis is not None:
            jobs.append(pool.submit(run, channel_deck(setting, model, column), "ibis_channel", run_dir / "channel",
                                    outputs=["ibis_channel.txt"]))
            jobs.append(pool.submit(run, unlike_deck(setting, model, column), "ibis_unlike", run_dir / "unlike",
                                    outputs=["ibis_unlike.txt"]))
        sweep_data = sweep_job.result()
        (run_dir / SWEEP_FILE).write_text(json.dumps(sweep_data))
        for job in jobs:
            job.result()
    if file_error is not None:
        raise IbisError(f"{IBIS_FILE}: {file_error}")

    figures = {}
    figures["table_error_pct"], worst = table_error(sweep_data, ibis, column)
    print(f"ibis: the largest difference from the file is in {worst}", file=sys.stderr)

    vectors = ["v(near_tr)", "v(far_tr)", "v(near_ib)", "v(far_ib)"]
    waves = read_wrdata(run_dir / "channel" / "ibis_channel.txt", vectors)
    t = waves["time"]
    np.savez(run_dir / "far_pad.npz", t=t, v_transistor=waves["v(far_tr)"], v_ibis=waves["v(far_ib)"],
             near_transistor=waves["v(near_tr)"], near_ibis=waves["v(near_ib)"], corner=setting.corner)
    edges = channel_edges()
    swing, rise, fall = far_figures(t, waves["v(far_tr)"], edges)
    ibis_swing, ibis_rise, ibis_fall = far_figures(t, waves["v(far_ib)"], edges)
    figures |= {
        "far_swing_mv": swing * 1e3,
        "ibis_far_swing_mv": ibis_swing * 1e3,
        "swing_error_pct": 100 * abs(ibis_swing - swing) / swing,
        "far_rise_ps": rise * 1e12,
        "ibis_far_rise_ps": ibis_rise * 1e12,
        "rise_error_pct": 100 * abs(ibis_rise - rise) / rise,
        "far_fall_ps": fall * 1e12,
        "ibis_far_fall_ps": ibis_fall * 1e12,
        "fall_error_pct": 100 * abs(ibis_fall - fall) / fall,
        "tx_c_comp_ff": sweep_data["driver"]["c_comp"] * 1e15,
        "rx_c_comp_ff": sweep_data["receiver"]["c_comp"] * 1e15,
    }

    pads = {load: (f"v(near_tr_{load})", f"v(near_ib_{load})") for load in UNLIKE_LOADS}
    waves = read_wrdata(run_dir / "unlike" / "ibis_unlike.txt", [name for pair in pads.values() for name in pair])
    near_edges = unlike_edges()
    stop = near_edges[-1] + UNLIKE_BIT_NS * 1e-9
    echoes = {"terminated_line": 2 * FLIGHT_S}
    by_load = {load: near_end_figures(waves["time"], waves[transistor], waves[behavioural], near_edges, stop,
                                      echoes.get(load))
               for load, (transistor, behavioural) in pads.items()}
    np.savez(run_dir / "unlike_pads.npz", t=waves["time"], corner=setting.corner,
             **{f"{side}_{load}": waves[name] for load, pair in pads.items()
                for side, name in zip(("transistor", "ibis"), pair)})
    figures |= unlike_figures(by_load)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pitar.ibis", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    bench_command = commands.add_parser("bench", help="sweep at signoff's corner and compare with ibis/pitar.ibs")
    bench_command.add_argument("--run-dir", help="run folder when not run by signoff")
    write_command = commands.add_parser("write", help="write the IBIS file from the tt, ss and ff sweeps")
    write_command.add_argument("sweeps", nargs=3, help="ibis_sweep.json of each corner")
    write_command.add_argument("--out", default=str(IBIS_FILE))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "write":
            write(arguments.sweeps, arguments.out)
            return 0
        figures = bench(Setting.from_environment(arguments.run_dir))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)
    except (IbisError, IbisFormatError, SpiceError, ValueError, OSError) as error:
        print(f"ibis: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
