"""Coupled RLGC model of the 20 mm package trace, its S21, its in-situ transfer and pulses, and the ladder netlist."""

import io
import math
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel" / "pkg20mm.spice"

# Z0 and flight time are the lossless limits sqrt(L/C) and sqrt(LC). The
# skin branches add internal inductance and the dielectric branches add
# capacitance below their corners, so the line is slower and its impedance
# higher at 1 GHz than these two numbers say.
Z0_OHM = 50.0
FLIGHT_S = 130e-12

# The lane drives the line from the driver's typical output impedance into an
# unterminated receiver: 200 fF of pad and ESD plus 10 fF of slicer inputs and wire.
DRIVER_OHM = 50.0
RX_LOAD_F = 210e-15


@dataclass(frozen=True)
class Rlgc:
    """Per-metre values of three identical coupled lines."""

    length_m: float
    sections: int
    r_dc: float           # ohm/m
    r_skin: float         # ohm/m of skin resistance at 1 GHz, rising as sqrt(f)
    l: float              # H/m, external
    c: float              # F/m, each line to ground and its neighbours, high-frequency
    tan_delta: float
    k_l: float            # mutual over self inductance, adjacent lines
    k_l_outer: float      # the same between the two neighbours, two pitches apart
    k_c: float            # coupling capacitance over c, adjacent lines

    def __post_init__(self):
        if not (isinstance(self.sections, int) and self.sections >= 1):
            raise ValueError(f"sections must be a positive integer, got {self.sections!r}")
        for name in ("length_m", "l", "c"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be finite and positive, got {value!r}")
        for name in ("r_dc", "r_skin", "tan_delta"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be finite and not negative, got {value!r}")
        for name in ("k_l", "k_l_outer", "k_c"):
            value = getattr(self, name)
            if not (math.isfinite(value) and 0 <= value < 0.5):
                raise ValueError(f"{name} must lie in [0, 0.5), got {value!r}")


PKG20MM = Rlgc(
    length_m=20e-3,
    sections=12,
    r_dc=1250.0,
    r_skin=1700.0,
    l=Z0_OHM * FLIGHT_S / 20e-3,
    c=FLIGHT_S / (Z0_OHM * 20e-3),
    tan_delta=0.02,
    k_l=0.15,
    k_l_outer=0.04,
    k_c=0.07,
)

# branch corners, one decade apart over the band the fits cover
SKIN_CORNERS_HZ = (30e6, 300e6, 3e9, 30e9)
DIELECTRIC_CORNERS_HZ = (100e6, 1e9, 10e9)
FIT_BAND_HZ = (50e6, 20e9)


@dataclass(frozen=True)
class Section:
    """Element values of one pi section of one line, in ohm, H and F."""

    r_dc: float
    l: float
    l_mutual: float
    l_mutual_outer: float
    skin_r: tuple         # parallel R-L cells in series with r_dc
    skin_l: tuple
    c_ground_victim: float
    c_ground_outer: float
    c_mutual: float
    dielectric_r: tuple   # series R-C branches to ground
    dielectric_c: tuple


def _check_frequency(freq_hz):
    freq = np.asarray(freq_hz, dtype=float)
    if freq.ndim != 1 or freq.size == 0:
        raise ValueError("frequency must be a non-empty 1-D array")
    if not np.all(np.isfinite(freq)) or np.any(freq < 0):
        raise ValueError("frequency must be finite and not negative")
    return freq


def _check_ends(source_ohm, load_ohm, load_farad):
    if not (math.isfinite(source_ohm) and source_ohm > 0):
        raise ValueError(f"source_ohm must be finite and positive, got {source_ohm!r}")
    if not (load_ohm > 0) or math.isnan(load_ohm):
        raise ValueError(f"load_ohm must be positive, got {load_ohm!r}")
    if not (math.isfinite(load_farad) and load_farad >= 0):
        raise ValueError(f"load_farad must be finite and not negative, got {load_farad!r}")


def _fit_band():
    return np.geomspace(*FIT_BAND_HZ, 200)


def skin_cells(line=PKG20MM):
    """Per-metre R of each parallel R-L cell, fitted to r_skin * sqrt(f / 1 GHz) * (1 + j)."""
    if line.r_skin == 0:
        return np.zeros(len(SKIN_CORNERS_HZ))
    freq = _fit_band()
    target = line.r_skin * np.sqrt(freq / 1e9) * (1 + 1j)
    columns = []
    for corner in SKIN_CORNERS_HZ:
        x = 1j * freq / corner
        columns.append(x / (1 + x) / np.abs(target))
    matrix = np.array(columns).T
    goal = target / np.abs(target)
    weights, _ = nnls(np.vstack([matrix.real, matrix.imag]), np.concatenate([goal.real, goal.imag]))
    return weights


def dielectric_cells(line=PKG20MM):
    """Per-metre C of each series R-C branch, fitted to G = 2 pi f c tan_delta."""
    if line.tan_delta == 0:
        return np.zeros(len(DIELECTRIC_CORNERS_HZ))
    freq = _fit_band()
    target = 2 * np.pi * freq * line.c * line.tan_delta
    columns = []
    for corner in DIELECTRIC_CORNERS_HZ:
        x = freq / corner
        columns.append(2 * np.pi * corner * x**2 / (1 + x**2) / target)
    weights, _ = nnls(np.array(columns).T, np.ones_like(freq))
    return weights


def section_values(line=PKG20MM):
    scale = line.length_m / line.sections
    skin_r, skin_l = [], []
    for r_per_m, corner in zip(skin_cells(line), SKIN_CORNERS_HZ):
        if r_per_m > 0:
            skin_r.append(r_per_m * scale)
            skin_l.append(r_per_m * scale / (2 * np.pi * corner))
    dielectric_r, dielectric_c = [], []
    for c_per_m, corner in zip(dielectric_cells(line), DIELECTRIC_CORNERS_HZ):
        if c_per_m > 0:
            dielectric_c.append(c_per_m * scale)
            dielectric_r.append(1 / (2 * np.pi * corner * c_per_m * scale))
    c_section = line.c * scale
    c_mutual = line.k_c * c_section
    return Section(
        r_dc=line.r_dc * scale,
        l=line.l * scale,
        l_mutual=line.k_l * line.l * scale,
        l_mutual_outer=line.k_l_outer * line.l * scale,
        skin_r=tuple(skin_r),
        skin_l=tuple(skin_l),
        c_ground_victim=c_section - 2 * c_mutual,
        c_ground_outer=c_section - c_mutual,
        c_mutual=c_mutual,
        dielectric_r=tuple(dielectric_r),
        dielectric_c=tuple(dielectric_c),
    )


# ABCD chain

def _series_impedance(freq, values):
    """Series impedance matrix of one section, lines ordered left, victim, right."""
    omega = 2 * np.pi * freq
    self_z = values.r_dc + 1j * omega * values.l
    for r, l in zip(values.skin_r, values.skin_l):
        self_z = self_z + r * 1j * omega * l / (r + 1j * omega * l)
    z = np.zeros((freq.size, 3, 3), dtype=complex)
    for i in range(3):
        z[:, i, i] = self_z
    for i, j in ((0, 1), (1, 2)):
        z[:, i, j] = z[:, j, i] = 1j * omega * values.l_mutual
    z[:, 0, 2] = z[:, 2, 0] = 1j * omega * values.l_mutual_outer
    return z


def _shunt_admittance(freq, values, share):
    """Shunt admittance matrix at one ladder node; share is 1/2 at the two ends."""
    omega = 2 * np.pi * freq
    dielectric = np.zeros(freq.size, dtype=complex)
    for r, c in zip(values.dielectric_r, values.dielectric_c):
        dielectric = dielectric + 1j * omega * c / (1 + 1j * omega * r * c)
    coupling = 1j * omega * values.c_mutual
    y = np.zeros((freq.size, 3, 3), dtype=complex)
    y[:, 0, 0] = y[:, 2, 2] = 1j * omega * values.c_ground_outer + dielectric + coupling
    y[:, 1, 1] = 1j * omega * values.c_ground_victim + dielectric + 2 * coupling
    for i, j in ((0, 1), (1, 2)):
        y[:, i, j] = y[:, j, i] = -coupling
    return share * y


def abcd(freq_hz, line=PKG20MM):
    """6x6 ABCD matrix of the whole ladder at each frequency, [V1; I1] = T [V2; I2]."""
    freq = _check_frequency(freq_hz)
    values = section_values(line)
    eye = np.broadcast_to(np.eye(3), (freq.size, 3, 3))
    zero = np.zeros((freq.size, 3, 3))

    z = _series_impedance(freq, values)
    series = np.block([[eye, z], [zero, eye]])
    shunt_end = np.block([[eye, zero], [_shunt_admittance(freq, values, 0.5), eye]])
    shunt_inner = np.block([[eye, zero], [_shunt_admittance(freq, values, 1.0), eye]])

    chain = shunt_end @ series
    for _ in range(line.sections - 1):
        chain = chain @ shunt_inner @ series
    return chain @ shunt_end


def transfer(freq_hz, line=PKG20MM, source_ohm=50.0, load_ohm=50.0, load_farad=0.0):
    """Far-end voltages per volt of source EMF, H[f, far line, driven line].

    Every line has the same source and load. load_ohm may be math.inf for an open end.
    """
    _check_ends(source_ohm, load_ohm, load_farad)
    freq = _check_frequency(freq_hz)
    chain = abcd(freq, line)
    a, b, c, d = chain[:, :3, :3], chain[:, :3, 3:], chain[:, 3:, :3], chain[:, 3:, 3:]

    # V1 = Vs - Rs I1 and I2 = YL V2 give Vs = [(A + B YL) + Rs (C + D YL)] V2
    y_load = (1 / load_ohm + 2j * np.pi * freq * load_farad)[:, None, None] * np.eye(3)
    m = a + b @ y_load + source_ohm * (c + d @ y_load)
    return np.linalg.inv(m)


def s21(freq_hz, line=PKG20MM):
    """Victim S21 with 50 ohm at both ends of every line."""
    return 2 * transfer(freq_hz, line)[:, 1, 1]


def loss_db(freq_hz, line=PKG20MM):
    return -20 * np.log10(np.abs(s21(freq_hz, line)))


def in_situ(freq_hz, line=PKG20MM, load_farad=RX_LOAD_F):
    """Victim far-end voltage per volt of driver EMF, driver impedance at the near end, open receiver at the far end."""
    return transfer(freq_hz, line, DRIVER_OHM, math.inf, load_farad)[:, 1, 1]


def in_situ_loss_db(freq_hz, line=PKG20MM):
    return -20 * np.log10(np.abs(in_situ(freq_hz, line)))


# pulse response

class PulseResponse(NamedTuple):
    time_ps: np.ndarray
    victim: np.ndarray    # victim far end, pulse on the victim
    left: np.ndarray      # victim far end, pulse on the left neighbour
    right: np.ndarray     # victim far end, pulse on the right neighbour


def pulse_spectrum(freq_hz, ui_ps, rise_ps):
    """Spectrum of a 1 V pulse, ui_ps wide at 50 %, with linear edges of rise_ps from 20 % to 80 %.

    Time zero is the start of the rising edge.
    """
    if not (math.isfinite(ui_ps) and ui_ps > 0):
        raise ValueError(f"ui_ps must be finite and positive, got {ui_ps!r}")
    if not (math.isfinite(rise_ps) and rise_ps > 0):
        raise ValueError(f"rise_ps must be finite and positive, got {rise_ps!r}")
    freq = _check_frequency(freq_hz)
    width = ui_ps * 1e-12
    ramp = rise_ps * 1e-12 / 0.6
    return width * np.sinc(freq * width) * np.sinc(freq * ramp) * np.exp(-1j * np.pi * freq * (width + ramp))


def pulse_response(ui_ps=500.0, dt_ps=1.0, rise_ps=50.0, span_ps=16000.0, line=PKG20MM,
                   source_ohm=50.0, load_ohm=50.0, load_farad=0.0):
    """Victim far-end response to a 1 V source pulse on each line, by inverse FFT of the transfer.

    The FFT window is a power of two of dt_ps at least 4 times span_ps long,
    so the slow tail of the lowest skin and dielectric branches does not wrap.
    """
    if not (math.isfinite(dt_ps) and 0 < dt_ps <= rise_ps / 4):
        raise ValueError(f"dt_ps must be positive and at most a quarter of rise_ps, got {dt_ps!r}")
    if not (math.isfinite(span_ps) and span_ps >= ui_ps + FLIGHT_S * 1e12):
        raise ValueError(f"span_ps must cover the pulse and the flight time, got {span_ps!r}")
    count = 1 << max(12, math.ceil(math.log2(4 * span_ps / dt_ps)))
    dt = dt_ps * 1e-12
    freq = np.fft.rfftfreq(count, dt)
    spectrum = pulse_spectrum(freq, ui_ps, rise_ps)

    # Far above the ladder cutoff the chain's terms overflow, and it passes nothing there anyway.
    values = section_values(line)
    cutoff = 1 / (math.pi * math.sqrt(values.l * (values.c_ground_victim + 2 * values.c_mutual)))
    band = freq <= 4 * cutoff
    h = np.zeros((freq.size, 3, 3), dtype=complex)
    h[band] = transfer(freq[band], line, source_ohm, load_ohm, load_farad)

    keep = int(round(span_ps / dt_ps)) + 1
    waves = [np.fft.irfft(h[:, 1, driven] * spectrum, count)[:keep] / dt for driven in (1, 0, 2)]
    return PulseResponse(np.arange(keep) * dt_ps, *waves)


def in_situ_pulse(ui_ps=500.0, dt_ps=1.0, rise_ps=50.0, span_ps=16000.0, line=PKG20MM):
    return pulse_response(ui_ps, dt_ps, rise_ps, span_ps, line, DRIVER_OHM, math.inf, RX_LOAD_F)


class Cursors(NamedTuple):
    peak: float
    peak_ps: float
    sample_ps: float      # time of the main cursor
    main: float
    pre: float
    post: float
    rest: float           # sum of the magnitudes of all other cursors
    eye: float            # main less the magnitudes of every other cursor


def cursors(time_ps, wave, ui_ps=500.0):
    """Cursors of a pulse response at the sampling phase that leaves the widest worst-case eye.

    The delay line centres the sampling clock on the eye, so the phase is the
    one that maximises the main cursor less the magnitudes of all the others.
    """
    time_ps = np.asarray(time_ps, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time_ps.ndim != 1 or time_ps.shape != wave.shape or time_ps.size < 2:
        raise ValueError("time and wave must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(time_ps)) and np.all(np.isfinite(wave)) and np.all(np.diff(time_ps) > 0)):
        raise ValueError("time must rise and both arrays must be finite")
    if not (math.isfinite(ui_ps) and 0 < ui_ps <= (time_ps[-1] - time_ps[0]) / 3):
        raise ValueError(f"ui_ps must be positive and at most a third of the record, got {ui_ps!r}")

    step = float(np.median(np.diff(time_ps)))
    phases = time_ps[0] + np.arange(0.0, ui_ps, step)
    count = int((time_ps[-1] - phases[-1]) // ui_ps) + 1
    times = phases[:, None] + ui_ps * np.arange(count)[None, :]
    samples = np.interp(times, time_ps, wave)

    index = np.argmax(samples, axis=1)
    rows = np.arange(phases.size)
    main = samples[rows, index]
    eye = 2 * main - np.abs(samples).sum(axis=1)
    best = int(np.argmax(eye))
    k = int(index[best])
    if not 0 < k < count - 1:
        raise ValueError("the record must hold one UI before and after the main cursor")
    row = samples[best]
    peak = int(np.argmax(wave))
    return Cursors(
        peak=float(wave[peak]),
        peak_ps=float(time_ps[peak]),
        sample_ps=float(times[best, k]),
        main=float(row[k]),
        pre=float(row[k - 1]),
        post=float(row[k + 1]),
        rest=float(np.abs(row).sum() - abs(row[k]) - abs(row[k - 1]) - abs(row[k + 1])),
        eye=float(eye[best]),
    )


# ladder netlist

def _node(line_name, index, sections):
    if index == 0:
        return f"in_{line_name}"
    if index == sections:
        return f"out_{line_name}"
    return f"{line_name}{index}"


def netlist(line=PKG20MM):
    values = section_values(line)
    n = line.sections
    skin = "  ".join(f"{r:.4g} ohm || {l:.4g} H" for r, l in zip(values.skin_r, values.skin_l))
    dielectric = "  ".join(f"{r:.4g} ohm + {c:.4g} F" for r, c in zip(values.dielectric_r, values.dielectric_c))
    text = [
        "* Generated by python3 -m pitar.channel write from pitar/channel.py; edit the constants there",
        f"* pkg20mm: three coupled {line.length_m * 1e3:g} mm package lines, victim in the middle, "
        f"{loss_db([1e9], line)[0]:.2f} dB at 1 GHz between 50 ohm ends",
        f"* per metre: R {line.r_dc:g} ohm, skin {line.r_skin:g} ohm at 1 GHz, L {line.l:.4g} H, "
        f"C {line.c:.4g} F, tan delta {line.tan_delta:g}, k_L {line.k_l:g} ({line.k_l_outer:g} outer), k_C {line.k_c:g}",
        f"* {n} pi sections of {line.length_m / n * 1e3:.4g} mm, lossless Z0 {math.sqrt(line.l / line.c):.3g} ohm, "
        f"{math.sqrt(line.l * line.c) * line.length_m / n * 1e12:.3g} ps each",
        f"* skin cells per section: {skin}",
        f"* dielectric branches per section: {dielectric}",
        "",
        ".subckt pkg20mm in_l in_v in_r out_l out_v out_r gnd",
    ]

    for k in range(n + 1):
        share = 0.5 if k in (0, n) else 1.0
        text.append(f"* node {k}")
        for name in "lvr":
            node = _node(name, k, n)
            ground = values.c_ground_victim if name == "v" else values.c_ground_outer
            text.append(f"C{name}{k} {node} gnd {share * ground:.6g}")
            for b, (r, c) in enumerate(zip(values.dielectric_r, values.dielectric_c)):
                text.append(f"Rd{name}{k}_{b} {node} {name}{k}_d{b} {r / share:.6g}")
                text.append(f"Cd{name}{k}_{b} {name}{k}_d{b} gnd {c * share:.6g}")
        text.append(f"Cm{k}_lv {_node('l', k, n)} {_node('v', k, n)} {share * values.c_mutual:.6g}")
        text.append(f"Cm{k}_vr {_node('v', k, n)} {_node('r', k, n)} {share * values.c_mutual:.6g}")

        if k == n:
            break
        text.append(f"* section {k + 1}")
        for name in "lvr":
            start = _node(name, k, n)
            chain = [f"{name}{k + 1}_s{i}" for i in range(len(values.skin_r) + 1)]
            text.append(f"R{name}{k + 1} {start} {chain[0]} {values.r_dc:.6g}")
            for i, (r, l) in enumerate(zip(values.skin_r, values.skin_l)):
                text.append(f"Rs{name}{k + 1}_{i} {chain[i]} {chain[i + 1]} {r:.6g}")
                text.append(f"Ls{name}{k + 1}_{i} {chain[i]} {chain[i + 1]} {l:.6g}")
            text.append(f"L{name}{k + 1} {chain[-1]} {_node(name, k + 1, n)} {values.l:.6g}")
        text.append(f"K{k + 1}_lv Ll{k + 1} Lv{k + 1} {line.k_l:.6g}")
        text.append(f"K{k + 1}_vr Lv{k + 1} Lr{k + 1} {line.k_l:.6g}")
        text.append(f"K{k + 1}_lr Ll{k + 1} Lr{k + 1} {line.k_l_outer:.6g}")

    text.append(".ends pkg20mm")
    return "\n".join(text) + "\n"


def write(path=NETLIST, line=PKG20MM):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(line))
    return path


# ngspice check

def pulse_deck(netlist_path, ui_ps=500.0, rise_ps=50.0, stop_ps=10000.0, step_ps=0.5, driven="v",
               source_ohm=50.0, load_ohm=50.0, load_farad=0.0):
    """Deck with one pulsed line, the same source and load on every line; writes time and the three far ends.

    load_ohm may be math.inf for an open end.
    """
    if driven not in ("l", "v", "r"):
        raise ValueError(f"driven must be l, v or r, got {driven!r}")
    _check_ends(source_ohm, load_ohm, load_farad)

    ramp = rise_ps / 0.6
    pwl = f"0 0 {ramp:g}p 1 {ui_ps:g}p 1 {ui_ps + ramp:g}p 0"
    far_end = "open" if math.isinf(load_ohm) else f"{load_ohm:g} ohm"
    if load_farad > 0:
        far_end += f" and {load_farad * 1e15:g} fF"
    lines = [
        f"pkg20mm pulse response, ideal {source_ohm:g} ohm source, far end {far_end}",
        f".include {Path(netlist_path).resolve()}",
        "X1 src_l src_v src_r far_l far_v far_r 0 pkg20mm",
    ]
    for name in "lvr":
        if name == driven:
            lines.append(f"V{name} emf_{name} 0 PWL({pwl})")
        else:
            lines.append(f"V{name} emf_{name} 0 0")
        lines.append(f"Rs{name} emf_{name} src_{name} {source_ohm:g}")
        if math.isfinite(load_ohm):
            lines.append(f"Rl{name} far_{name} 0 {load_ohm:g}")
        if load_farad > 0:
            lines.append(f"Cl{name} far_{name} 0 {load_farad:.6g}")
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {step_ps:g}p {stop_ps:g}p 0 {step_ps:g}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata far.txt v(far_l) v(far_v) v(far_r)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_pulse(folder, netlist_path=NETLIST, **deck_options):
    """Run pulse_deck in ngspice in folder; returns time in ps and far-end voltages (l, v, r)."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise FileNotFoundError(f"no channel netlist at {netlist_path}")
    folder = Path(folder)
    deck = folder / "pkg20mm_pulse.sp"
    deck.write_text(pulse_deck(netlist_path, **deck_options))
    result = folder / "far.txt"
    result.unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)

    # ngspice skips a line it cannot read with only a warning and still exits 0
    log = run.stdout + run.stderr
    complaints = [text for text in log.splitlines() if "error" in text.lower() or "warning" in text.lower()]
    if run.returncode != 0 or complaints or not result.is_file():
        raise RuntimeError(f"ngspice failed on {deck}:\n" + "\n".join(complaints or log.splitlines()[-20:]))
    data = np.loadtxt(result, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 10:
        raise RuntimeError(f"unexpected ngspice output in {result}")
    return data[:, 0] * 1e12, data[:, 1:].T


# figures and plot

SWING_MV = 1200.0
TABLE_FREQ_HZ = (10e6, 500e6, 1e9)


def figures(line=PKG20MM):
    """Transfers in dB at the table frequencies, and the pulses' cursors and crosstalk in mV for a full swing."""
    freq = np.array(TABLE_FREQ_HZ)
    sweep = np.geomspace(1e6, 5e9, 2000)
    gain = -in_situ_loss_db(sweep, line)
    pulse = in_situ_pulse(line=line)
    marks = cursors(pulse.time_ps, SWING_MV * pulse.victim)
    peak = int(np.argmax(pulse.victim))
    ui = int(round(500.0 / (pulse.time_ps[1] - pulse.time_ps[0])))
    ends = pulse_response(line=line)
    return {
        "s21_db": -loss_db(freq, line),
        "in_situ_db": -in_situ_loss_db(freq, line),
        "in_situ_top_db": float(gain.max()),
        "in_situ_top_hz": float(sweep[np.argmax(gain)]),
        "cursors": marks,
        "at_peak": SWING_MV * pulse.victim[[peak - ui, peak + ui]],
        "crosstalk": SWING_MV * np.abs(pulse.left).max(),
        "crosstalk_ends": 2 * SWING_MV * np.abs(ends.left).max(),
    }


def print_figures(line=PKG20MM):
    values = figures(line)
    marks = values["cursors"]
    print("frequency (MHz)   S21 (dB)   in situ (dB)")
    for freq, a, b in zip(TABLE_FREQ_HZ, values["s21_db"], values["in_situ_db"]):
        print(f"{freq / 1e6:15g} {a:10.2f} {b:14.2f}")
    print(f"in-situ transfer, highest {values['in_situ_top_db']:.2f} dB at {values['in_situ_top_hz'] / 1e6:.0f} MHz")
    print(f"in-situ pulse for a {SWING_MV:g} mV swing, {DRIVER_OHM:g} ohm driver, {RX_LOAD_F * 1e15:g} fF receiver")
    print(f"peak (mV)         {marks.peak:8.1f} at {marks.peak_ps:g} ps")
    print(f"main cursor (mV)  {marks.main:8.1f} at {marks.sample_ps:g} ps")
    print(f"pre cursor (mV)   {marks.pre:8.1f}")
    print(f"post cursor (mV)  {marks.post:8.1f}")
    print(f"all other cursors, sum of magnitudes (mV) {marks.rest:.1f}")
    print(f"worst-case eye (mV) {marks.eye:.1f}")
    print("pre and post cursor one UI either side of the peak (mV) " + ", ".join(f"{v:.1f}" for v in values["at_peak"]))
    print(f"same pulse on one neighbour, largest excursion at the victim (mV) {values['crosstalk']:.1f}")
    print(f"the same between 50 ohm ends, doubled as S21 (mV) {values['crosstalk_ends']:.1f}")


def plot(path, line=PKG20MM):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    freq = np.geomspace(10e6, 5e9, 400)
    s21_db = -loss_db(freq, line)
    in_situ_db = -in_situ_loss_db(freq, line)
    span = 3000.0

    # Both pulses are drawn as transfers of a 1.2 V swing. Into 50 ohm the far
    # end carries half the EMF, so that wave is doubled as S21 is.
    ends = pulse_response(line=line, span_ps=span)
    pulse = in_situ_pulse(line=line, span_ps=span)
    full = in_situ_pulse(line=line)
    marks = cursors(full.time_ps, SWING_MV * full.victim)
    in_situ_ends = {"source_ohm": DRIVER_OHM, "load_ohm": math.inf, "load_farad": RX_LOAD_F}
    with tempfile.TemporaryDirectory() as folder:
        netlist_path = write(Path(folder) / "pkg20mm.spice", line)
        runs = {}
        for name, driven, ends_options in (("s21", "v", {}), ("s21_left", "l", {}),
                                           ("in_situ", "v", in_situ_ends), ("in_situ_left", "l", in_situ_ends)):
            runs[name] = simulate_pulse(folder, netlist_path, stop_ps=span, step_ps=1.0, driven=driven, **ends_options)

    figure, (loss_axis, pulse_axis, crosstalk_axis) = plt.subplots(1, 3, figsize=(12, 4.2), dpi=80)
    loss_axis.semilogx(freq / 1e9, s21_db, color="C0", label="S21, 50 ohm ends")
    loss_axis.semilogx(freq / 1e9, in_situ_db, color="C3", label="in situ, open end and 210 fF")
    for values, color in ((s21_db, "C0"), (in_situ_db, "C3")):
        at_1g = np.interp(1e9, freq, values)
        loss_axis.plot([1.0], [at_1g], "o", color=color)
        loss_axis.annotate(f"{at_1g:.2f} dB", (1.0, at_1g), xytext=(6, 4), textcoords="offset points")
    loss_axis.set_xlabel("frequency (GHz)")
    loss_axis.set_ylabel("victim transfer (dB)")
    loss_axis.set_title("pkg20mm, 50 ohm driver")
    loss_axis.legend(fontsize=8, loc="lower left")
    loss_axis.grid(True, which="both", alpha=0.3)

    # every 4 ps is plenty at this scale
    def trace(axis, time_ps, wave, gain, style, color, label):
        axis.plot(time_ps[::4] / 1000, gain * wave[::4], style, color=color, label=label)

    volts = SWING_MV / 1000
    trace(pulse_axis, ends.time_ps, ends.victim, 2 * volts, "-", "C0", "S21, FFT")
    trace(pulse_axis, runs["s21"][0], runs["s21"][1][1], 2 * volts, "--", "C1", "S21, ngspice")
    trace(pulse_axis, pulse.time_ps, pulse.victim, volts, "-", "C3", "in situ, FFT")
    trace(pulse_axis, runs["in_situ"][0], runs["in_situ"][1][1], volts, "--", "C4", "in situ, ngspice")
    cursor_ps = marks.sample_ps + 500.0 * np.arange(-1, 2)
    pulse_axis.plot(cursor_ps / 1000, np.array([marks.pre, marks.main, marks.post]) / 1000, "o", color="C3",
                    label="in-situ cursors")
    pulse_axis.set_xlabel("time (ns)")
    pulse_axis.set_ylabel("far end (V for a 1.2 V swing)")
    pulse_axis.set_title("1 UI pulse, 500 ps, 50 ps edges")
    pulse_axis.legend(fontsize=8)
    pulse_axis.grid(True, alpha=0.3)

    trace(crosstalk_axis, ends.time_ps, ends.left, 2 * SWING_MV, "-", "C0", "S21 ends, FFT")
    trace(crosstalk_axis, runs["s21_left"][0], runs["s21_left"][1][1], 2 * SWING_MV, "--", "C1", "S21 ends, ngspice")
    trace(crosstalk_axis, pulse.time_ps, pulse.left, SWING_MV, "-", "C3", "in situ, FFT")
    trace(crosstalk_axis, runs["in_situ_left"][0], runs["in_situ_left"][1][1], SWING_MV, "--", "C4", "in situ, ngspice")
    crosstalk_axis.set_xlabel("time (ns)")
    crosstalk_axis.set_ylabel("victim far end (mV)")
    crosstalk_axis.set_title("same pulse on one neighbour")
    crosstalk_axis.legend(fontsize=8)
    crosstalk_axis.grid(True, alpha=0.3)

    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)

    # a 128-colour palette keeps the committed PNG to a third of its size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(128).save(path, optimize=True)
    return Path(path)


def main(argv):
    usage = "usage: python3 -m pitar.channel write [PATH] | plot PATH | figures"
    if not argv or argv[0] not in ("write", "plot", "figures"):
        print(usage, file=sys.stderr)
        return 2
    if argv[0] == "write":
        print(write(argv[1] if len(argv) > 1 else NETLIST))
        return 0
    if argv[0] == "figures":
        if len(argv) != 1:
            print(usage, file=sys.stderr)
            return 2
        print_figures()
        return 0
    if len(argv) != 2:
        print(usage, file=sys.stderr)
        return 2
    print(plot(argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
