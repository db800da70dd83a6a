"""Lane flow at one corner: block runs, model and training, then the transistor lane."""

import argparse
import concurrent.futures
import contextlib
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from pitar import measure, prbs
from pitar.measure import crossings
from pitar.spicerun import Setting, SpiceError, continued, read_wrdata, run

ROOT = Path(__file__).resolve().parents[1]
UI_PS = 500.0
WORD_BITS = 8
CODES = 128
LANES_SHARING_CLOCK = 16
NEIGHBOUR_SHIFTS = (42, 85)

# deck timing (ns). Every supply ramps from 0 and the run starts with uic, because the whole
# lane has no operating point that ngspice finds reliably; the PLL clock starts at the ramp's end.
RAMP_NS = 1.0
CLOCK_START_NS = 1.0
TX_RELEASE_NS = 2.2
RX_RELEASE_NS = 4.2
WORD_NS = 4.0
EDGE_PS = 40.0
# the kit flip-flop's clock-to-q, for TX words that the bench drives in its place
WORD_CLOCK_TO_Q_NS = 0.15
# capture window of the kit flip-flop that reads the RX word (slow corner, fast edges)
CAPTURE_SETUP_PS = 200.0
CAPTURE_HOLD_PS = 100.0

# calibration: an even and an odd victim bit, then one bit on each neighbour. The odd bit comes
# 11 bits (5.5 ns) after the even one, so that neither pulse runs into the other's zero level.
PULSE_WORD = 0
PULSE_BIT = 2
PULSE_ODD_WORD = 1
PULSE_ODD_BIT = 5
PULSE_LENGTH_PS = 3500.0
PULSE_DT_PS = 5.0
ZERO_WINDOW_PS = 1000.0
NEIGHBOUR_PULSE_NS = (21.5, 26.5)
CALIBRATION_STOP_NS = 31.0
# clk_rx's running state is read over the calibration's last cycles
RUNNING_WINDOW_NS = 4.0

# transistor lane
LANE_WORDS = 17
LANE_TAIL_NS = 10.0
# clk_rx counts as settled once its duty at the spine, averaged over four cycles to smooth the
# clock neighbours' crosstalk, stays within 1% of a period of its final value
SETTLED_DUTY = 0.01
SETTLED_AVERAGE = 4
# least settled clock edges over which the sampling clock's wander is taken
WANDER_EDGES = 40
# The sampling clock's wander, peak to peak, that the model carries on top of its random jitter.
# The clock neighbours' crosstalk moves the clock pad's edges, and clk_rx passes the movement on
# the slow top of each rising edge, so the line's output wanders about 2.5 times as far as the
# pad's mid-swing crossing. The lane bench's clock_wander row holds the transistors to it.
CLOCK_WANDER_PS = 45.0
# The timing budget's share for vdd_clk ripple below the word rate, as sampling-phase error peak
# to peak: 10 mV at the clock path's design target of 2.7 ps/mV
RIPPLE_BUDGET_PS = 27.0

# The slicer offset that the model carries: the nominal run at the corner, and 3 sigma over runs
# with the kit's mismatch sections and fixed seeds, on whichever side costs the model more margin
SLICER_SAMPLES = 20
# The calibrated neighbour pulses are held to the channel model's crosstalk pulse (the FFT of the same
# line values) from a source edge of this rise, searched over this much lag
CHANNEL_RISE_PS = 50.0
PULSE_LAG_PS = 300.0
# the timing budget's centring term, one step each side of 25 ps
STEP_BUDGET_PS = 25.0

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["spice/tx_ser2.spice", "spice/tx_ser8.spice", "spice/tx_div.spice", "spice/tx_lane.spice",
          "spice/tx_clock_lane.spice", "spice/rx_deser.spice", "spice/rx_lane.spice", "spice/spine.spice",
          "spice/rx_clock.spice", "channel/pkg20mm.spice", "spice/lane.spice"]


class LaneError(RuntimeError):
    """A figure of the lane that cannot be measured."""


@dataclasses.dataclass
class Design:
    """The files of the lane and the inner nodes that the flow probes."""

    levels: list
    kit_cells: Path | None = KIT_CELLS
    dcdl_deck: Path | None = ROOT / "bench/dcdl_table.sp"
    dcdl_table: str = "dcdl_table.txt"
    supply_deck: Path | None = ROOT / "bench/dcdl_vdd.sp"
    slicer_deck: Path | None = ROOT / "bench/slicer.sp"
    max_step_ps: float = 20.0
    # The charge tolerance of whole-lane runs. 1e-13 cuts their time points by 16 to 25%, and at
    # tt it moved the eye by 0.002 UI and the clock offset by 2.3 ps (design notes, CI over its time).
    charge_tolerance: float = 1e-13
    clk_rx_input: str = "xlane.xrx_clock.xclk_rx.bias"
    ref_node: str = "xlane.xrx.ref"
    dcdl_out: str = "xlane.xrx.clk"
    dcdl_outb: str = "xlane.xrx.clkb"

    @classmethod
    def repository(cls):
        return cls(levels=[ROOT / level for level in LEVELS])

    def kit_lines(self, setting):
        """The kit's standard cells, where the cell netlists lack them."""
        if self.kit_cells is None or _defines(setting.netlist, "sg13g2_dfrbpq_1"):
            return []
        if not Path(self.kit_cells).is_file():
            raise LaneError(f"missing file {self.kit_cells}")
        return [f'.include "{self.kit_cells}"']

    def includes(self, setting):
        """Include lines after the setting's own: kit cells, then the levels."""
        files = [Path(level) for level in self.levels]
        missing = [path for path in files if not path.is_file()]
        if missing:
            raise LaneError(f"missing file {missing[0]}")
        return self.kit_lines(setting) + [f'.include "{path.resolve()}"' for path in files]


def _defines(path, subcircuit):
    if path is None:
        return False
    return re.search(rf"(?im)^\.subckt\s+{subcircuit}\s", Path(path).read_text(errors="replace")) is not None


# deck text

def _pwl(levels, times_s, start_level, edge_s):
    """PWL points for a level that changes at the given instants, with a linear edge."""
    points = [(0.0, start_level)]
    level = start_level
    for time, new in zip(times_s, levels):
        if new == level:
            continue
        points += [(time, level), (time + edge_s, new)]
        level = new
    text = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return _wrap(f"pwl({text})")


def _wrap(text, width=100):
    return continued(text.split(" "), width)


def _bit_times(t0_s, count, period_s):
    return t0_s + np.arange(count) * period_s


@dataclasses.dataclass
class Stimulus:
    """What the bench sources send in one lane deck."""

    code: int
    words: np.ndarray              # victim words, bit 0 first on the wire
    word_change_ns: float          # when the first word appears at the serialiser's inputs
    neighbours: dict               # port name -> (bits, time of bit 0's edge at the source in ns)
    stop_ns: float
    clk_rx_ic: float | None = None


def code_levels(code):
    if int(code) != code or not 0 <= code < CODES:
        raise LaneError(f"code {code} is outside 0..{CODES - 1}")
    coarse, fine = divmod(int(code), 8)
    levels = {f"sel{bit}": (coarse >> bit) & 1 for bit in range(4)}
    levels |= {f"fine{bit}": int(bit < fine) for bit in range(7)}
    return levels


def lane_deck(title, setting, design, stimulus, vectors, waves_file, supply_offsets=None):
    """supply_offsets maps a supply (tx, rx, dcdl, clk or aux) to a move from vdd in volts."""
    vdd = setting.vdd
    edge = EDGE_PS * 1e-12
    lines = [f"* {title}", *setting.include_lines(), *design.includes(setting), ""]

    offsets = dict(supply_offsets or {})
    unknown = set(offsets) - {"tx", "rx", "dcdl", "clk", "aux"}
    if unknown:
        raise LaneError(f"no supply {sorted(unknown)[0]} in the lane deck")

    def ramp(supply):
        level = f"{{vdd{offsets[supply]:+.6g}}}" if offsets.get(supply) else "{vdd}"
        return f"pwl(0 0 {RAMP_NS:g}n {level})"

    lines += ["* supplies, split for energy, ramped from 0",
              f"v_tx vdd_tx 0 {ramp('tx')}", f"v_rx vdd_rx 0 {ramp('rx')}", f"v_dcdl vdd_dcdl 0 {ramp('dcdl')}",
              f"v_clk vdd_clk 0 {ramp('clk')}", f"v_aux vdd_aux 0 {ramp('aux')}", ""]

    lines += ["* PLL clock through kit inverters",
              f"v_pll pll_source 0 pulse(0 {vdd:g} {CLOCK_START_NS}n {EDGE_PS:g}p {EDGE_PS:g}p 460p 1n)",
              "r_pll pll_source pll_in 200",
              "x_pll_a pll_mid pll_in vdd_aux 0 sg13g2_inv_2",
              "x_pll_b clk1g pll_mid vdd_aux 0 sg13g2_inv_8", ""]

    lines += ["* resets and enable"]
    for name, release in (("rstb_tx", TX_RELEASE_NS), ("rstb_rx", RX_RELEASE_NS)):
        lines += [f"v_{name} {name}_source 0 " + _pwl([vdd], [release * 1e-9], 0.0, edge),
                  f"r_{name} {name}_source {name}_in 1k",
                  f"x_{name} {name} {name}_in vdd_aux 0 sg13g2_buf_2"]
    lines += ["v_en en_source 0 {vdd}", "r_en en_source en 1k", ""]

    lines += [f"* delay code {stimulus.code}"]
    for name, level in code_levels(stimulus.code).items():
        lines += [f"v_{name} {name}_source 0 {'{vdd}' if level else '0'}", f"r_{name} {name}_source {name} 1k"]
    lines.append("")

    lines += ["* victim words at the serialiser, timed as the word flip-flops would send them"]
    words = np.asarray(stimulus.words, dtype=np.int64)
    changes = (stimulus.word_change_ns + WORD_NS * np.arange(words.size)) * 1e-9
    for bit in range(WORD_BITS):
        levels = [vdd * ((word >> bit) & 1) for word in words]
        lines += [f"v_d{bit} d{bit}_source 0 " + _pwl(levels, changes, 0.0, edge), f"r_d{bit} d{bit}_source d{bit} 1k"]
    lines.append("")

    lines += ["* neighbour bits through kit buffers"]
    for port in ("left", "right", "clock_left", "clock_right"):
        bits, start_ns = stimulus.neighbours.get(port, (np.zeros(1, dtype=np.uint8), 0.0))
        times = _bit_times(start_ns * 1e-9, len(bits), UI_PS * 1e-12)
        levels = [vdd * int(bit) for bit in bits]
        lines += [f"v_{port} {port}_source 0 " + _pwl(levels, times, 0.0, edge),
                  f"r_{port} {port}_source {port}_in 1k",
                  f"x_{port} {port} {port}_in vdd_aux 0 sg13g2_buf_2"]
    lines.append("")

    ports = ("clk1g rstb_tx rstb_rx en d0 d1 d2 d3 d4 d5 d6 d7 left right clock_left clock_right "
             "sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 q0 q1 q2 q3 q4 q5 q6 q7 clkw "
             "vdd_tx vdd_rx vdd_dcdl vdd_clk vdd_aux 0")
    lines += [_wrap(f"xlane {ports} lane"), ""]

    if stimulus.clk_rx_ic is not None:
        # the pad starts at 0, so this also sets the coupling capacitor's charge
        lines += ["* clk_rx starts from its running bias", f".ic v({design.clk_rx_input})={stimulus.clk_rx_ic:.6g}", ""]

    saved = " ".join(vectors)
    lines += [f".options chgtol={design.charge_tolerance:g}", ""]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              _wrap(f"save {saved}"), f"tran 5p {stimulus.stop_ns:g}n 0 {design.max_step_ps:g}p uic",
              _wrap(f"wrdata {waves_file} {saved}"), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# waveforms

def pulse_starts(t, v, level, least_s=0.2e-9):
    """Rising crossings of level after which v stays above it for at least least_s, so glitches are left out."""
    rising = crossings(t, v, level, rising=True)
    falling = crossings(t, v, level, rising=False)
    kept = []
    for start in rising:
        after = falling[falling > start]
        if after.size == 0 or after[0] - start >= least_s:
            kept.append(start)
    return np.array(kept)


def window_mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise LaneError(f"no waveform between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def captured_bits(t, words, clkw, vdd, after_s, setup_s=CAPTURE_SETUP_PS * 1e-12, hold_s=CAPTURE_HOLD_PS * 1e-12):
    """Bits that flip-flops on clkw's rising edges would take from words, q0 first.

    Each bit is read setup_s before the edge. A bit that moves within hold_s after
    the edge is marked in the second array, since a flip-flop could take either value.
    """
    edges = crossings(t, clkw, vdd / 2, rising=True)
    edges = edges[(edges > after_s) & (edges + hold_s < t[-1])]
    if edges.size == 0:
        raise LaneError("clkw never rose after the RX reset was released")
    before = np.stack([np.interp(edges - setup_s, t, word) for word in words], axis=1) > vdd / 2
    after = np.stack([np.interp(edges + hold_s, t, word) for word in words], axis=1) > vdd / 2
    return before.astype(np.uint8).ravel(), (before != after).ravel()


# calibration

@dataclasses.dataclass
class Calibration:
    """What one short run at code 0 tells about the lane."""

    launch_ps: float               # launch of victim bit 0 on the TX pad (extrapolated from the even pulse)
    neighbour_lag_ps: dict         # port -> delay from its source's edge to its TX pad
    pulse_victim: np.ndarray       # even bit, from its launch
    pulse_victim_odd: np.ndarray   # odd bit, from its place on the even bits' grid
    odd_launch_shift_ps: float     # odd bit's launch less its place on that grid
    pulse_left: np.ndarray
    pulse_right: np.ndarray
    v_zero: float
    clock_offset_ps: float
    clock_offset_odd_ps: float     # odd bit's launch to the line input's falling edge
    threshold_v: float
    clock_pad_mean: float          # clk_rx's pad and bias, averaged over the run's last cycles
    clock_bias_mean: float
    clock_bias_drift: float        # change of the bias mean over the window before those cycles (V)
    word_change_ns: float
    coupling_gain: float           # share of a pad step that reaches the bias node
    charge_before_clock: float     # rise of the bias less the pad's coupled share, start to first cycle

    def clk_rx_start(self):
        """The bias node's starting value that puts clk_rx at its running state once the clock arrives.

        The bias node's charge is tracked as its voltage less the pad's coupled share.
        Running, it is the running bias mean less that share of the pad's mean. Before
        the clock reaches the pad, the feedback resistor raises it from its start by
        the amount that the calibration run shows (it starts at 0 there), so the lane
        run starts that much lower.
        """
        running = self.clock_bias_mean - self.coupling_gain * self.clock_pad_mean
        return running - self.charge_before_clock


def _first_word_change_ns():
    # clk250 first rises on the clk1g edge after the TX reset is released. The word
    # flip-flops take a word on its falling edges, half a word clock from the serialiser.
    first_fall = CLOCK_START_NS + math.ceil(TX_RELEASE_NS - CLOCK_START_NS) + WORD_NS / 2
    return first_fall + WORD_CLOCK_TO_Q_NS


def circular_offset(times_ps, period_ps, spread_ps=20.0):
    """Mean of times taken modulo a period, in [0, period), where they may straddle its wrap."""
    angles = np.mod(np.asarray(times_ps, dtype=float), period_ps) / period_ps * 2 * np.pi
    mean = np.angle(np.mean(np.exp(1j * angles)))
    deviation = np.angle(np.exp(1j * (angles - mean))) * period_ps / (2 * np.pi)
    if np.ptp(deviation) > spread_ps:
        raise LaneError(f"clock edges wander by {np.ptp(deviation):.0f} ps against the data")
    return float(np.mod(mean * period_ps / (2 * np.pi), period_ps))


def calibrate(setting, design, run_dir, delay0_ps=None):
    """Pulses, zero level, threshold, clock offsets and clk_rx's running state from one run at code 0.

    The run starts from ramped supplies, so clk_rx settles inside it. With the delay
    line's own delay at code 0 (delay0_ps, from its table) the clock offset is taken
    at the delay line's output in the lane, so that the line's load there counts;
    without it, at the spine. The odd bits' offset adds the spine's duty error.
    """
    waves, stimulus = calibration_run(setting, design, run_dir)
    return analyse_calibration(waves, setting.vdd, design, stimulus, delay0_ps)


def calibration_run(setting, design, run_dir):
    """The calibration's lane run at code 0; returns its waves and stimulus."""
    word_change_ns = _first_word_change_ns()
    words = np.zeros(PULSE_WORD + 4, dtype=np.int64)
    words[PULSE_WORD] |= 1 << PULSE_BIT
    words[PULSE_ODD_WORD] |= 1 << PULSE_ODD_BIT
    # one bit and back to zero, since a source holds its last level and a step's response is no pulse
    single = np.array([1, 0], dtype=np.uint8)
    neighbours = {"left": (single, NEIGHBOUR_PULSE_NS[0]), "right": (single, NEIGHBOUR_PULSE_NS[1])}
    stimulus = Stimulus(0, words, word_change_ns, neighbours, CALIBRATION_STOP_NS)

    vectors = calibration_vectors(design)
    deck = lane_deck("PITAR lane calibration at code 0", setting, design, stimulus, vectors, "calibration.txt")
    run(deck, "calibration", run_dir, outputs=["calibration.txt"])
    return read_wrdata(Path(run_dir) / "calibration.txt", vectors), stimulus


def calibration_vectors(design):
    return ["v(xlane.pad_rx)", "v(xlane.pad_tx)", "v(xlane.pad_left)", "v(xlane.pad_right)", "v(xlane.spine)",
            "v(xlane.pad_clock_rx)", f"v({design.clk_rx_input})", f"v({design.ref_node})", f"v({design.dcdl_out})"]


def analyse_calibration(waves, vdd, design, stimulus, delay0_ps=None):
    word_change_ns, neighbours = stimulus.word_change_ns, stimulus.neighbours
    t = waves["time"]
    t_ps = t * 1e12
    ui = UI_PS * 1e-12

    # A bit's launch is its TX pad crossing a quarter of vdd on the way up. The serialiser's
    # latches start in no set state, so its stray bits are skipped, and they must be over
    # before the victim's zero level is taken.
    launch = {}
    quiet_from = (word_change_ns + WORD_NS) * 1e-9
    for name, node, count in (("victim", "v(xlane.pad_tx)", 2), ("left", "v(xlane.pad_left)", 1),
                              ("right", "v(xlane.pad_right)", 1)):
        found = pulse_starts(t, waves[node], vdd / 4)
        found = found[found > quiet_from]
        if found.size != count:
            raise LaneError(f"calibration: the {name} pad sent {found.size} pulses, not {count}")
        launch[name] = found[0]
        if name == "victim":
            launch["victim_odd"] = found[1]
    lags = {}
    for port, (_, start_ns) in neighbours.items():
        lags[port] = (launch[port] - start_ns * 1e-9) * 1e12

    # Both victim pulses start at their places on the even bits' grid, so that the odd bit's late
    # or early launch by the TX's last 2:1 mux stays in its pulse.
    launch0 = launch["victim"] - (PULSE_WORD * WORD_BITS + PULSE_BIT) * ui
    odd_place = launch0 + (PULSE_ODD_WORD * WORD_BITS + PULSE_ODD_BIT) * ui
    odd_shift = launch["victim_odd"] - odd_place
    if abs(odd_shift) > ui / 4:
        raise LaneError(f"calibration: the odd victim bit left {odd_shift * 1e12:.0f} ps off its place")
    start_at = dict(launch, victim_odd=odd_place)

    order = sorted(launch, key=launch.get)
    for early, late in zip(order, order[1:]):
        if start_at[early] + PULSE_LENGTH_PS * 1e-12 > launch[late] - ZERO_WINDOW_PS * 1e-12:
            raise LaneError(f"calibration: the {early} pulse runs into the {late} pulse's zero level")
    if start_at[order[-1]] + PULSE_LENGTH_PS * 1e-12 > t[-1]:
        raise LaneError(f"calibration: the {order[-1]} pulse runs past the end of the run")

    # zero level and pulses at the slicer input
    pulses, zero = {}, {}
    for name in ("victim", "victim_odd", "left", "right"):
        start, stop = launch[name] - ZERO_WINDOW_PS * 1e-12, launch[name] - 0.2e-9
        if np.ptp(waves["v(xlane.pad_tx)"][(t >= start - 0.5e-9) & (t <= stop)]) > 0.05 * vdd:
            raise LaneError(f"calibration: the victim pad is not quiet before the {name} pulse")
        zero[name] = window_mean(t, waves["v(xlane.pad_rx)"], start, stop)
        grid = start_at[name] * 1e12 + np.arange(int(PULSE_LENGTH_PS / PULSE_DT_PS)) * PULSE_DT_PS
        if grid[-1] > t_ps[-1]:
            raise LaneError(f"calibration: the {name} pulse runs past the end of the run")
        pulses[name] = np.interp(grid, t_ps, waves["v(xlane.pad_rx)"]) - zero[name]
    for name in ("victim", "victim_odd"):
        if pulses[name].max() < 0.1 * vdd:
            raise LaneError(f"calibration: the {name} pulse peaks at only {pulses[name].max() * 1e3:.0f} mV")

    # clock offset: rising clock edges against the launch grid of even bits, from the end of
    # the run, where clk_rx's bias has settled whatever it started from
    def settled_edges(node, rising):
        found = crossings(t, waves[node], vdd / 2, rising=rising)
        found = found[found > t[-1] - 5e-9]
        if found.size < 3:
            raise LaneError(f"calibration: {node} does not toggle at the end of the run")
        return found

    node, delay0 = ("v(xlane.spine)", 0.0) if delay0_ps is None else (f"v({design.dcdl_out})", delay0_ps)
    clock_offset = circular_offset((settled_edges(node, True) - launch0) * 1e12 - delay0, 2 * UI_PS)

    # The table times outb from the line input's falling edge, so odd bits are sampled off the
    # spine's falling edges, whose place against a UI after the rising ones is the spine's duty error.
    rising = circular_offset((settled_edges("v(xlane.spine)", True) - launch0) * 1e12, 2 * UI_PS)
    falling = circular_offset((settled_edges("v(xlane.spine)", False) - launch0 - ui) * 1e12, 2 * UI_PS)
    clock_offset_odd = clock_offset + np.mod(falling - rising + UI_PS, 2 * UI_PS) - UI_PS

    # clk_rx's running state. The coupling gain is taken over the pad's first rising edge after
    # the clock starts, which is too fast for the feedback resistor to move the bias.
    pad = waves["v(xlane.pad_clock_rx)"]
    bias = waves[f"v({design.clk_rx_input})"]
    rises = crossings(t, pad, vdd / 2, rising=True)
    rises = rises[rises > CLOCK_START_NS * 1e-9]
    if rises.size == 0:
        raise LaneError("calibration: the clock pad never rises after the clock starts")
    first_rise = rises[0]
    edge = (t >= first_rise - 0.15e-9) & (t <= first_rise + 0.15e-9)
    gain = float(np.polyfit(pad[edge], bias[edge], 1)[0])
    if not 0.3 < gain <= 1.05:
        raise LaneError(f"calibration: clk_rx's input follows the pad with a gain of {gain:.2f}")
    # the charge that the bias node gains before the clock runs, as the mean over the clock's first cycle
    first_cycle = (first_rise, first_rise + 2 * UI_PS * 1e-12)
    charge = window_mean(t, bias, *first_cycle) - gain * window_mean(t, pad, *first_cycle) - (bias[0] - gain * pad[0])
    window = RUNNING_WINDOW_NS * 1e-9
    pad_mean = window_mean(t, pad, t[-1] - window, t[-1])
    bias_mean = window_mean(t, bias, t[-1] - window, t[-1])
    drift = bias_mean - window_mean(t, bias, t[-1] - 2 * window, t[-1] - window)

    threshold = window_mean(t, waves[f"v({design.ref_node})"], launch["victim"] - 2e-9, launch["victim"] + 2e-9)
    return Calibration(launch_ps=launch0 * 1e12, neighbour_lag_ps=lags, pulse_victim=pulses["victim"],
                       pulse_victim_odd=pulses["victim_odd"], odd_launch_shift_ps=odd_shift * 1e12,
                       pulse_left=pulses["left"], pulse_right=pulses["right"], v_zero=zero["victim"],
                       clock_offset_ps=clock_offset, clock_offset_odd_ps=float(clock_offset_odd),
                       threshold_v=threshold, clock_pad_mean=pad_mean,
                       clock_bias_mean=bias_mean, clock_bias_drift=drift, word_change_ns=word_change_ns,
                       coupling_gain=gain, charge_before_clock=charge)


# delay table

def bench_text(setting, design, deck_path, title, edit=None):
    """A deck of bench/ as one run at this corner: its includes made absolute and the corner's models first.

    edit, where given, maps each line of the deck's body to the line that the run takes.
    """
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise LaneError(f"missing file {deck_path}")
    body = deck_path.read_text().splitlines()[1:]
    kept = []
    for line in body:
        match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)['"]?""", line)
        if match and not Path(match[1]).is_absolute():
            line = f'.include "{(deck_path.parent / match[1]).resolve()}"'
        if re.match(r"(?i)^\s*\.end\s*$", line):
            continue
        kept.append(edit(line) if edit else line)
    # A default vdd in the deck is overridden by the corner's, which must come last to win.
    # ngspice then loses track of one of the later parameters, so spare ones follow it.
    tail = []
    if any(re.match(r"(?i)^\s*\.param\s+vdd\s*=", line) for line in kept):
        tail = [f".param vdd={setting.vdd}", ".param " + " ".join(f"lane_spare{n}=0" for n in range(20))]
    return "\n".join([f"* {title} at {setting.corner}", *setting.include_lines(), *design.kit_lines(setting), *kept,
                      *tail, ".end"])


def delay_table(setting, design, run_dir):
    """Run the delay line's short table deck at this corner and return its delay table file."""
    text = bench_text(setting, design, design.dcdl_deck, f"delay table of {Path(design.dcdl_deck).name}")
    run(text, "dcdl", run_dir, outputs=[design.dcdl_table])
    return Path(run_dir) / design.dcdl_table


SUPPLY_CODES = re.compile(r"(?i)^\s*foreach\s+code(\s+\d+)+\s*$")


def supply_sensitivity(setting, design, run_dir, codes):
    """The clock path's delay change for a move of vdd_clk at held codes (ps/mV), on out and outb.

    The supply deck's list of codes gives way to these codes; its runs move the supply of the
    pad's receiver, the spine and the line 10 mV up and down. Each code maps to its figures from
    the pad (path_out, path_outb) and for the line alone (line_out, line_outb), and to the worse
    edge of each (path, line).
    """
    for code in codes:
        code_levels(code)
    codes = list(dict.fromkeys(int(code) for code in codes))
    if not codes:
        raise LaneError("no code to hold for the supply runs")
    replaced = []

    def held_codes(line):
        if SUPPLY_CODES.match(line):
            replaced.append(line)
            return "foreach code " + " ".join(str(code) for code in codes)
        return line

    text = bench_text(setting, design, design.supply_deck, "clock path supply sensitivity", held_codes)
    if len(replaced) != 1:
        raise LaneError(f"{design.supply_deck} holds {len(replaced)} lists of codes, not one")

    # the deck's names: out's as they always were, outb's beside them
    names = {"path_out": "path_ps_per_mv_{}", "path_outb": "path_outb_ps_per_mv_{}",
             "line_out": "supply_ps_per_mv_{}", "line_outb": "supply_outb_ps_per_mv_{}"}
    required = [name.format(code) for code in codes for name in names.values()]
    measures = run(text, "supply", run_dir, required=required).measures
    figures = {}
    for code in codes:
        figures[code] = {key: measures[name.format(code)] for key, name in names.items()}
        figures[code]["path"] = max(figures[code]["path_out"], figures[code]["path_outb"])
        figures[code]["line"] = max(figures[code]["line_out"], figures[code]["line_outb"])
    return figures


# model and training

# slicer offset

MISMATCH_SECTION = re.compile(r"(?i)^(\s*\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$")


def mismatch_header(header, path, seed):
    """A copy of the corner's header with the kit's mismatch sections and a seed of its own."""
    lines, changed = [], 0
    for line in Path(header).read_text().splitlines():
        match = MISMATCH_SECTION.match(line)
        if match:
            library = Path(match[1].split()[1])
            section = f"{match[2]}_mismatch"
            if not re.search(rf"(?im)^\s*\.lib\s+{section}\s*$", library.read_text(errors="replace")):
                raise LaneError(f"{library} has no section {section}")
            line, changed = f"{match[1]}{section}", changed + 1
        elif re.match(r"(?i)^\s*\.option\s+seed\s*=", line):
            continue
        lines.append(line)
    if changed == 0:
        raise LaneError(f"{header} names no corner section that has a mismatch variant")
    Path(path).write_text("\n".join([*lines, f".option seed={seed}", ""]))
    return Path(path)


def slicer_offset_run(setting, design, folder, name):
    text = bench_text(setting, design, design.slicer_deck, f"slicer offset of {Path(design.slicer_deck).name}")
    return run(text, name, folder, required=["offset_mv"]).measures["offset_mv"]


def slicer_offsets(setting, design, run_dir, samples=SLICER_SAMPLES):
    """The slicer bench's offset (mV) at the corner without mismatch, and its sigma over mismatch samples.

    Without a header (behavioural cells) there is no mismatch to draw, and the sigma is 0.
    """
    folder = Path(run_dir) / "slicer"
    folder.mkdir(parents=True, exist_ok=True)
    nominal = slicer_offset_run(setting, design, folder, "nominal")
    if setting.header is None:
        return nominal, 0.0
    drawn = []
    for seed in range(1, samples + 1):
        header = mismatch_header(setting.header, folder / f"header_{seed}.spice", seed)
        drawn.append(slicer_offset_run(dataclasses.replace(setting, header=header), design, folder, f"sample_{seed}"))
    return nominal, float(np.std(drawn, ddof=1))


def costlier_offset(parameters, nominal_v, sigma_v):
    """nominal_v plus or minus 3 sigma_v, whichever leaves the model the smaller margin at 1e-12."""
    from pitar.model import LaneModel

    candidates = [nominal_v + 3 * sigma_v, nominal_v - 3 * sigma_v]
    margins = [LaneModel(dataclasses.replace(parameters, offset_v=offset)).bathtub(1e-12) for offset in candidates]
    return candidates[int(np.argmin(margins))]


# neighbour pulses against the channel model

def neighbour_pulse_error(calibration, vdd):
    """Worst rms difference of the calibrated neighbour pulses from the channel model's, in % of its peak to peak.

    The channel model's crosstalk pulse at the victim's far end comes from a source of vdd
    behind the driver's nominal impedance into the open receiver, and each calibrated pulse
    is compared at the lag that fits it best, since it starts at its own pad's launch.
    """
    from pitar import channel

    reference = channel.in_situ_pulse(ui_ps=UI_PS, dt_ps=PULSE_DT_PS, rise_ps=CHANNEL_RISE_PS,
                                      span_ps=PULSE_LENGTH_PS + PULSE_LAG_PS + UI_PS)
    worst = 0.0
    for side in ("left", "right"):
        measured = getattr(calibration, f"pulse_{side}")
        model = getattr(reference, side) * vdd
        spread = np.ptp(model)
        if spread <= 0:
            raise LaneError(f"the channel model gives no crosstalk pulse from the {side} neighbour")
        errors = [np.sqrt(np.mean((measured - model[lag:lag + measured.size]) ** 2))
                  for lag in range(int(PULSE_LAG_PS / PULSE_DT_PS) + 1)]
        worst = max(worst, 100 * min(errors) / spread)
    return float(worst)


def read_delay_table(path):
    from pitar.model import read_delay_table as read

    return read(path)


def build_model(calibration, table_file, offset_v=0.0):
    from pitar.model import LaneModel, LaneParameters

    parameters = LaneParameters.from_measurements(
        dt_ps=PULSE_DT_PS, pulse_victim=calibration.pulse_victim, pulse_victim_odd=calibration.pulse_victim_odd,
        pulse_left=calibration.pulse_left, pulse_right=calibration.pulse_right, v_zero=calibration.v_zero,
        delay_table=table_file, clock_offset_ps=calibration.clock_offset_ps,
        clock_offset_odd_ps=calibration.clock_offset_odd_ps, threshold_v=calibration.threshold_v,
        wander_clock_ps=CLOCK_WANDER_PS, offset_v=offset_v)
    return parameters, LaneModel(parameters)


def model_at_ref(model):
    """The same lane model deciding at ref itself, without the slicer's offset, as the transistor eye is measured."""
    from pitar.model import LaneModel

    return LaneModel(dataclasses.replace(model.parameters, offset_v=0.0))


@contextlib.contextmanager
def stdout_to(path):
    """Send this process's stdout, and its children's, to a file, since signoff reads every line of ours."""
    sys.stdout.flush()
    saved = os.dup(1)
    with open(path, "w") as log:
        os.dup2(log.fileno(), 1)
        try:
            yield
        finally:
            sys.stdout.flush()
            os.dup2(saved, 1)
            os.close(saved)


def train_lane(model, setting, run_dir):
    """The RTL scan on the model, checked against the edge rule on both its own and the model's pass maps."""
    from pitar.train import train

    folder = Path(run_dir) / "train"
    folder.mkdir(parents=True, exist_ok=True)
    with stdout_to(folder / "train_stdout.log"):
        result = train(model, seed=setting.seed, out_dir=folder)
    scanned = measure.edges([count == 0 for count in result["errors"]])
    chosen = None if result["bad"] else (result["left"], result["right"], result["code"])
    if chosen != scanned:
        raise LaneError(f"the scan chose {chosen}, while its own error counts give {scanned}")

    # The model's own scan windows differ from the RTL's by the FIFO's fill, so an edge may
    # move by one code where a bit of jitter lands differently.
    own = measure.edges(model.scan_errors(first_bit=result["first_bit"]) == 0)
    if (own is None) != (chosen is None) or chosen and max(abs(a - b) for a, b in zip(own, chosen)) > 1:
        raise LaneError(f"the scan chose {chosen}, while the model's own pass map gives {own}")
    return result


def model_stage(setting, design, run_dir, module=True):
    # The table and the calibration's lane run do not depend on each other, so they run side by
    # side; only the calibration's analysis needs the table's code-0 delay.
    # The slicer's mismatch runs go alongside; without a slicer bench the model's slicer has no offset.
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        table_job = pool.submit(delay_table, setting, design, Path(run_dir) / "dcdl")
        calibration_job = pool.submit(calibration_run, setting, design, run_dir)
        slicer_job = pool.submit(slicer_offsets, setting, design, run_dir) if design.slicer_deck else None
        table = table_job.result()
        waves, stimulus = calibration_job.result()
        nominal_mv, sigma_mv = slicer_job.result() if slicer_job else (0.0, 0.0)
    delay_out, delay_outb = read_delay_table(table)
    calibration = analyse_calibration(waves, setting.vdd, design, stimulus, delay0_ps=delay_out[0])
    parameters, _ = build_model(calibration, table)
    offset_v = costlier_offset(parameters, nominal_mv * 1e-3, sigma_mv * 1e-3)
    parameters, model = build_model(calibration, table, offset_v)
    parameters.save(Path(run_dir) / "lane_parameters.npz")
    steps = np.maximum(np.diff(delay_out), np.diff(delay_outb))
    result = train_lane(model, setting, run_dir)
    if result["bad"]:
        raise LaneError("training found no passing run of codes on the model")
    # The width and the slicers' centres are taken at ref, as the lane bench takes the transistors',
    # and the margins with the slicer's offset, as the module's lanes carry it.
    at_ref = model_at_ref(model)
    centres = at_ref.slicer_centres_ui(result["code"])
    figures = {
        "trained_code": result["code"],
        "left_edge": result["left"],
        "right_edge": result["right"],
        "model_eye_width_ui": at_ref.eye_width_ui(),
        "model_eye_width_offset_ui": model.eye_width_ui(),
        "model_even_centre_ui": centres["even"],
        "model_odd_centre_ui": centres["odd"],
        "odd_launch_shift_ps": calibration.odd_launch_shift_ps,
        "clock_odd_offset_ps": calibration.clock_offset_odd_ps - calibration.clock_offset_ps,
        "lane_margin_ui": model.bathtub(1e-12),
        "lane_code_margin_ui": model.code_margin_ui(result["code"]),
        "clk_rx_bias_drift_mv": calibration.clock_bias_drift * 1e3,
        "neighbour_pulse_error_pct": neighbour_pulse_error(calibration, setting.vdd),
        "slicer_nominal_mv": nominal_mv,
        "slicer_sigma_mv": sigma_mv,
        "slicer_offset_mv": offset_v * 1e3,
        "code_step_max_ps": float(steps.max()),
        "code_step_max_code": int(np.argmax(steps)) + 1,
    }
    if module:
        figures |= module_figures(parameters, result["code"], setting, run_dir)
    return figures, calibration, model


def module_figures(parameters, code, setting, run_dir):
    """Cold wake and quick retrain of 18 lanes on the RTL, and the split-supply margins at the trained code."""
    from pitar.model import split_supply_margins
    from pitar.wake import wake_figures

    folder = Path(run_dir) / "wake"
    folder.mkdir(parents=True, exist_ok=True)
    with stdout_to(folder / "wake_stdout.log"):
        wake = wake_figures(parameters, setting.seed, folder)
    figures = {name: wake[name] for name in ("wake_time_us", "retrain_time_us", "margin_ui", "retrain_fallbacks",
                                             "retrain_pitch_moves", "near_zero_left_edge")}
    for case, margin in split_supply_margins(parameters, code, setting.vdd).items():
        figures[f"split_{case}_mv"] = margin.margin_v * 1e3
    return figures


# transistor lane

@dataclasses.dataclass
class LaneResult:
    errors: int
    bits: int
    latency: int | None
    eye: measure.Eye
    energy_pj_per_bit: float
    t: np.ndarray
    v: np.ndarray
    eye_bits: np.ndarray
    t_first: float
    threshold: float
    clk_rx_settle_ns: float
    capture_violations: int
    wander_ps: dict
    centre_ui: dict | None         # each slicer's sampling instant less its eye's centre, None when closed


def lane_stimulus(code, calibration, clk_rx_ic, words=LANE_WORDS):
    bits = prbs.prbs7(words * WORD_BITS)
    stream = prbs.to_words(bits, WORD_BITS)
    count = words * WORD_BITS + 8
    index = np.arange(count)
    launch_ns = calibration.launch_ps * 1e-3
    neighbours = {}
    for port, shift in (("left", NEIGHBOUR_SHIFTS[0]), ("right", NEIGHBOUR_SHIFTS[1]),
                        ("clock_left", NEIGHBOUR_SHIFTS[0]), ("clock_right", NEIGHBOUR_SHIFTS[1])):
        lag = calibration.neighbour_lag_ps["left" if "left" in port else "right"]
        neighbours[port] = (prbs.prbs7_at(index + shift), launch_ns - lag * 1e-3)
    stop = launch_ns + words * WORD_NS + LANE_TAIL_NS
    return Stimulus(code, stream, calibration.word_change_ns, neighbours, stop, clk_rx_ic), bits


def run_lane(setting, design, run_dir, code, calibration, clk_rx_ic, words=LANE_WORDS, latency_ps=None, least_bits=127,
             supply_offsets=None, place_samples=True):
    """The transistor lane at one code; with place_samples False the slicers' sampling instants are left to the caller."""
    vdd = setting.vdd
    stimulus, sent_stream = lane_stimulus(code, calibration, clk_rx_ic, words)
    outputs = [f"v(q{bit})" for bit in range(WORD_BITS)]
    supplies = {"tx": "i(v_tx)", "rx": "i(v_rx)", "dcdl": "i(v_dcdl)", "clock": "i(v_clk)"}
    clocks = {"pad": "v(xlane.pad_clock_rx)", "spine": "v(xlane.spine)", "line": f"v({design.dcdl_out})"}
    slicer_clocks = {"even": f"v({design.dcdl_out})", "odd": f"v({design.dcdl_outb})"}
    vectors = ["v(xlane.pad_rx)", "v(clkw)", f"v({design.ref_node})", *clocks.values(), slicer_clocks["odd"],
               f"v({design.clk_rx_input})", *outputs, *supplies.values()]
    deck = lane_deck(f"PITAR lane at code {code}", setting, design, stimulus, vectors, "lane.txt", supply_offsets)
    run(deck, "lane", run_dir, outputs=["lane.txt"])
    waves = read_wrdata(Path(run_dir) / "lane.txt", vectors)
    t = waves["time"]
    launch0 = calibration.launch_ps * 1e-12
    ui = UI_PS * 1e-12

    # bits: every victim bit launched well after the RX reset that still reaches the word flip-flops
    received, unsure = captured_bits(t, [waves[name] for name in outputs], waves["v(clkw)"], vdd, RX_RELEASE_NS * 1e-9)
    first = max(0, int(math.ceil((RX_RELEASE_NS * 1e-9 + 4e-9 - launch0) / ui)))
    last = sent_stream.size
    if last - first < least_bits:
        raise LaneError(f"only {last - first} bits can be compared, fewer than {least_bits}")
    sent = sent_stream[first:last]
    if received.size < sent.size:
        raise LaneError(f"{received.size} bits were captured, fewer than the {sent.size} compared")
    errors, compared, latency = measure.compare_bits(sent, received)
    # a bit that moved inside the flip-flop's capture window counts as wrong, even where it was read right
    violations = 0
    if latency is not None:
        window = slice(latency, latency + sent.size)
        violations = int(np.count_nonzero(unsure[window] & (received[window] == sent)))
        errors += violations

    # clk_rx's settling at the spine, from the clock pad's first edge
    pad_edges = crossings(t, waves["v(xlane.pad_clock_rx)"], vdd / 2, rising=True)
    if pad_edges.size == 0:
        raise LaneError("the clock pad never toggles in the lane run")
    settle = measure.settling_time(t, waves["v(xlane.spine)"], vdd / 2, SETTLED_DUTY,
                                   average_cycles=SETTLED_AVERAGE) - pad_edges[0]

    # rising edges' wander at the clock pad, the spine and the line's output, once clk_rx has
    # settled and while the compared bits arrive
    settled = max(pad_edges[0] + settle, launch0 + first * ui)
    wander = {}
    for name, vector in clocks.items():
        rising = crossings(t, waves[vector], vdd / 2, rising=True)
        rising = rising[(rising > settled) & (rising < t[-1] - 1e-9)]
        if rising.size < WANDER_EDGES:
            raise LaneError(f"only {rising.size} settled rising edges at {vector}, fewer than {WANDER_EDGES}")
        peak, rms = measure.wander(rising)
        wander[f"{name}_pp"], wander[f"{name}_rms"] = peak * 1e12, rms * 1e12

    # eye at the slicer input over the same bits
    threshold = float(np.mean(waves[f"v({design.ref_node})"]))
    expected = latency_ps * 1e-12 if latency_ps is not None else 0.25e-9
    start = launch0 + first * ui + expected
    t_first = measure.find_t_first(t, waves["v(xlane.pad_rx)"], sent[:-4], ui, start - ui, start + ui)
    eye = measure.eye(t, waves["v(xlane.pad_rx)"], sent[:-4], t_first, ui, threshold)
    centres = None
    if place_samples and eye.width_ui > 0:
        centres = sampling_centres(t, {name: waves[vector] for name, vector in slicer_clocks.items()}, vdd,
                                   waves["v(xlane.pad_rx)"], sent[:-4], t_first, ui, threshold)

    # energy over whole words in the same span
    t_start = launch0 + first * ui
    span_bits = (last - first - 8) // WORD_BITS * WORD_BITS
    t_stop = t_start + span_bits * ui
    currents = {name: waves[vector] for name, vector in supplies.items()}
    currents["clock"] = currents["clock"] / LANES_SHARING_CLOCK
    energy = measure.energy_per_bit(t, currents, vdd, t_start, t_stop, span_bits)

    return LaneResult(errors, compared, latency, eye, energy, t, waves["v(xlane.pad_rx)"], sent[:-4], t_first, threshold,
                      settle * 1e9, violations, wander, centres)


def sampling_centres(t, clocks, vdd, v, bits, t_first, ui, threshold, least_edges=16):
    """Each slicer's mean sampling instant less the centre of the eye of the bits it takes, in UI.

    clocks maps a slicer to its clock, whose rising mid-swing crossing is taken as the sampling
    instant, as the model takes it. A slicer's bits are those whose slot holds its instants, and
    its eye is the eye of those bits alone at the threshold; a positive figure samples late.
    """
    whole = measure.eye(t, v, bits, t_first, ui, threshold)
    if whole.width_ui <= 0:
        raise LaneError("the eye is closed, so no sampling instant can be placed in it")
    middle = 0.5 * (whole.left_ui + whole.right_ui)
    phases = measure.eye_phases(64)
    index = np.arange(bits.size)
    inside = (t_first + (index + phases[0]) * ui >= t[0]) & (t_first + (index + phases[-1]) * ui <= t[-1])
    centres = {}
    for name, clock in clocks.items():
        position = (crossings(t, clock, vdd / 2, rising=True) - t_first) / ui
        position = position[(position > 1) & (position < bits.size - 2)]
        if position.size < least_edges:
            raise LaneError(f"only {position.size} {name} clock edges fall among the compared bits")
        slot = np.floor(position - middle + 0.5).astype(np.int64)
        parity = int(np.argmax(np.bincount(slot % 2, minlength=2)))
        if np.count_nonzero(slot % 2 != parity):
            raise LaneError(f"the {name} slicer's clock edges fall in slots of both parities")
        mine = inside & (index % 2 == parity)
        times = t_first + (index[mine][None, :] + phases[:, None]) * ui
        found = measure.eye_from_samples(phases, np.interp(times, t, v), bits[mine], threshold)
        if found.width_ui <= 0:
            raise LaneError(f"the {name} slicer's eye is closed")
        centres[name] = float(np.mean(position - slot) - 0.5 * (found.left_ui + found.right_ui))
    return centres


def plot_eye(result, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ui = UI_PS * 1e-12
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    for k in range(result.eye_bits.size - 1):
        start = result.t_first + (k - 0.5) * ui
        inside = (result.t >= start) & (result.t <= start + 2 * ui)
        axes.plot((result.t[inside] - start) / ui - 0.5, result.v[inside], color="tab:blue", lw=0.5, alpha=0.4,
                  rasterized=True)
    axes.axhline(result.threshold, color="gray", lw=0.8, ls="--")
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(f"eye {result.eye.width_ui:.2f} UI, {result.eye.height_v * 1e3:.0f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def lane_stage(setting, design, run_dir, code, calibration, model, plot=None):
    # The supply runs hold the last code, where the clock path is longest and moves most with
    # vdd_clk, so the row does not follow whichever code the scan picks. The trained code runs too.
    held = CODES - 1
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        supply_job = pool.submit(supply_sensitivity, setting, design, Path(run_dir) / "supply", [held, code])
        lane_job = pool.submit(run_lane, setting, design, run_dir, code, calibration, calibration.clk_rx_start(),
                               latency_ps=model.latency_ps())
        result = lane_job.result()
        supply = supply_job.result()
    np.savez(Path(setting.run_dir) / "lane_eye.npz", t=result.t, v=result.v, bits=result.eye_bits, t_first=result.t_first,
             ui=UI_PS * 1e-12, threshold=result.threshold)
    if plot:
        plot_eye(result, plot)
    figures = {
        "prbs_errors": result.errors,
        "prbs_bits": result.bits,
        "eye_width_ui": result.eye.width_ui,
        "eye_height_mv": result.eye.height_v * 1e3,
        "energy_pj_per_bit": result.energy_pj_per_bit,
        "capture_violations": result.capture_violations,
        "clk_rx_settle_ns": result.clk_rx_settle_ns,
        "clock_supply_ps_per_mv": supply[held]["path"],
        "clock_supply_out_ps_per_mv": supply[held]["path_out"],
        "clock_supply_outb_ps_per_mv": supply[held]["path_outb"],
        "line_supply_ps_per_mv": supply[held]["line"],
        "vdd_clk_ripple_mv": RIPPLE_BUDGET_PS / supply[held]["path"],
        "clock_supply_trained_ps_per_mv": supply[int(code)]["path"],
        "vdd_clk_ripple_trained_mv": RIPPLE_BUDGET_PS / supply[int(code)]["path"],
        "pad_clock_wander_pp_ps": result.wander_ps["pad_pp"],
        "spine_wander_pp_ps": result.wander_ps["spine_pp"],
        "clock_wander_pp_ps": result.wander_ps["line_pp"],
        "clock_wander_rms_ps": result.wander_ps["line_rms"],
    }
    if result.eye.width_ui <= 0:
        raise LaneError("the transistor eye is closed, so the model's eye width cannot be compared", figures)
    figures["even_centre_ui"] = result.centre_ui["even"]
    figures["odd_centre_ui"] = result.centre_ui["odd"]
    figures["sample_centre_ui"] = max(abs(value) for value in result.centre_ui.values())
    # The transistor eye is taken at ref, so the model's width, the one the model bench prints as
    # model_eye_width_ui, is taken at ref too, without the slicer's offset. So are its slicers' centres.
    at_ref = model_at_ref(model)
    model_width = at_ref.eye_width_ui()
    figures["model_eye_error_pct"] = 100 * abs(model_width - result.eye.width_ui) / result.eye.width_ui
    centres = at_ref.slicer_centres_ui(code)
    figures["model_centre_error_ui"] = max(abs(centres[name] - result.centre_ui[name]) for name in centres)
    return figures


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pitar.lane", description=__doc__.splitlines()[0])
    parser.add_argument("stage", choices=["model", "lane"])
    parser.add_argument("--plot", help="write a PNG of the transistor eye here")
    parser.add_argument("--run-dir", help="run folder when not run by signoff")
    parser.add_argument("--header", help="models and corner header when not run by signoff")
    parser.add_argument("--netlist", help="leaf cell netlists when not run by signoff")
    arguments = parser.parse_args(argv)

    try:
        setting = Setting.from_environment(arguments.run_dir)
        if arguments.header:
            setting.header = Path(arguments.header)
        if arguments.netlist:
            setting.netlist = Path(arguments.netlist)
        run_dir = setting.run_dir
        run_dir.mkdir(parents=True, exist_ok=True)
        design = Design.repository()
        # the lane bench needs only the trained code, so it leaves out the module's wake
        figures, calibration, model = model_stage(setting, design, run_dir, module=arguments.stage == "model")
        _print(figures)
        if arguments.stage == "lane":
            _print(lane_stage(setting, design, run_dir / "lane", figures["trained_code"], calibration, model,
                              arguments.plot))
    except LaneError as error:
        if len(error.args) > 1:
            _print(error.args[1])
        print(f"lane: {error.args[0]}", file=sys.stderr)
        return 1
    except (SpiceError, ValueError, RuntimeError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
