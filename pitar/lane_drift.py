"""Transistor lane trained at its corner, then run at the same code after vdd_clk or temperature drift."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from pitar import lane
from pitar.spicerun import Setting, SpiceError, read_wrdata

UI_PS = lane.UI_PS
LANE_LEVEL = "spice/lane.spice"
# the TX die's clock cells, which sit on the lane deck's vdd_clk beside the RX clock path
TX_CLOCK_INSTANCES = ("xdiv", "xtx_clock")
# the RX die's clock path: clk_rx and the spine on the deck's vdd_clk, the delay line on vdd_dcdl
RX_CLOCK_SUPPLIES = ("clk", "dcdl")


class DriftError(RuntimeError):
    """A drift case that cannot be set up or read."""


@dataclasses.dataclass(frozen=True)
class Case:
    """One run at a corner's trained code: the RX clock path's supply moved by clock_mv, or the
    whole lane's temperature by warmer_c (below zero for a lane that cools after its training)."""
    name: str
    corner: str
    clock_mv: float = 0.0
    warmer_c: float = 0.0


CASES = (
    Case("ss_reference", "ss"),
    Case("ss_clock_up30", "ss", clock_mv=30),
    Case("ss_clock_down30", "ss", clock_mv=-30),
    Case("ss_clock_up60", "ss", clock_mv=60),
    Case("tt_reference", "tt"),
    Case("tt_clock_up60", "tt", clock_mv=60),
    Case("tt_clock_down60", "tt", clock_mv=-60),
    Case("tt_warmer60", "tt", warmer_c=60),
    # ss trains at 125 C and ff at -40 C, so each moves 60 C toward the other end of the junction range
    Case("ss_cooler60", "ss", warmer_c=-60),
    Case("ff_reference", "ff"),
    Case("ff_warmer60", "ff", warmer_c=60),
)

COLUMNS = ("case", "corner", "clock_mv", "temp_c", "code", "even_centre_ui", "odd_centre_ui", "errors", "bits",
           "eye_width_ui", "cpu_s")
INTEGER_COLUMNS = {"code", "errors", "bits"}
TEXT_COLUMNS = {"case", "corner"}


# corner settings from a signoff run of the model bench

def header_value(text, pattern, what):
    found = re.findall(pattern, text, flags=re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise DriftError(f"the header gives {what} {len(found)} times, not once")
    return float(found[0])


def check_spiceinit(environment):
    """ngspice's start-up file that signoff wrote for the model bench, which loads the kit's OSDI models."""
    folder = environment.get("SPICE_USERINIT_DIR")
    if not folder:
        raise DriftError("SPICE_USERINIT_DIR is unset; give the model bench's spice folder, which holds its .spiceinit")
    path = Path(folder) / ".spiceinit"
    if not path.is_file() or not re.search(r"(?m)^\s*osdi\s", path.read_text()):
        raise DriftError(f"{path} is missing or loads no OSDI model")
    return path


def corner_setting(model_runs, corner, run_dir):
    """The corner's models and cells as signoff wrote them for the model bench."""
    folder = Path(model_runs) / corner
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise DriftError(f"missing file {path}")
    text = header.read_text()
    return Setting(run_dir=Path(run_dir), header=header.resolve(), netlist=netlist.resolve(), corner=corner,
                   vdd=header_value(text, r"^\s*\.param\s+vdd\s*=\s*([-+\d.eE]+)\s*$", "vdd"),
                   temp=header_value(text, r"^\s*\.temp\s+([-+\d.eE]+)\s*$", "the temperature"),
                   seed=int(header_value(text, r"^\s*\.option\s+seed\s*=\s*(\d+)\s*$", "the seed")))


def warmer_header(header, path, warmer_c):
    """A copy of a corner's header at a temperature warmer_c above its own."""
    lines, changed = [], 0
    for line in Path(header).read_text().splitlines():
        match = re.match(r"(?i)^\s*\.temp\s+([-+\d.eE]+)\s*$", line)
        if match:
            line, changed = f".temp {float(match[1]) + warmer_c:g}", changed + 1
        lines.append(line)
    if changed != 1:
        raise DriftError(f"{header} sets the temperature {changed} times, not once")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def split_clock_lane(source, path):
    """A copy of the lane level with the TX die's clock cells on vdd_aux, so that vdd_clk feeds the RX die alone.

    Both supplies stay at vdd unless a case moves vdd_clk, so the copy changes no run at
    no drift beyond the split of supply current.
    """
    lines = Path(source).read_text().splitlines()
    for instance in TX_CLOCK_INSTANCES:
        rows = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(rows) != 1 or lines[rows[0]].split().count("vdd_clk") != 1:
            raise DriftError(f"{source} has no single {instance} line on vdd_clk")
        words = lines[rows[0]].split()
        lines[rows[0]] = " ".join("vdd_aux" if word == "vdd_clk" else word for word in words)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def drift_design(run_dir):
    design = lane.Design.repository()
    originals = [Path(level) for level in design.levels]
    target = (lane.ROOT / LANE_LEVEL).resolve()
    if [path.resolve() for path in originals].count(target) != 1:
        raise DriftError(f"the lane's levels hold {LANE_LEVEL} not once")
    copy = split_clock_lane(target, Path(run_dir) / "lane_split_clock.spice")
    levels = [copy if path.resolve() == target else path for path in originals]
    return dataclasses.replace(design, levels=levels)


# runs, each in its own worker process so that its ngspice CPU time can be read

def _children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def train_corner(setting):
    """The lane bench's model stage at the corner: trained code, calibration and the model's latency and margin."""
    run_dir = Path(setting.run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    start = _children_cpu_s()
    with lane.stdout_to(run_dir / "model_stdout.log"):
        figures, calibration, model = lane.model_stage(setting, lane.Design.repository(), run_dir, module=False)
    return figures, calibration, model.latency_ps(), _children_cpu_s() - start


def drift_run(case, setting, design, run_dir, code, calibration, latency_ps):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if case.warmer_c:
        header = warmer_header(setting.header, run_dir / "header_warmer.spice", case.warmer_c)
        setting = dataclasses.replace(setting, header=header, temp=setting.temp + case.warmer_c)
    setting = dataclasses.replace(setting, run_dir=run_dir)
    offsets = {supply: case.clock_mv * 1e-3 for supply in RX_CLOCK_SUPPLIES} if case.clock_mv else None
    row = {"case": case.name, "corner": case.corner, "clock_mv": float(case.clock_mv), "temp_c": setting.temp,
           "code": int(code)}
    start = _children_cpu_s()
    try:
        result = lane.run_lane(setting, design, run_dir, code, calibration, calibration.clk_rx_start(),
                               latency_ps=latency_ps, supply_offsets=offsets, place_samples=False)
    except (lane.LaneError, SpiceError) as error:
        return row | {"cpu_s": _children_cpu_s() - start}, [str(error)]
    row |= {"errors": result.errors, "bits": result.bits, "eye_width_ui": result.eye.width_ui,
            "cpu_s": _children_cpu_s() - start}
    np.savez(run_dir / "lane_eye.npz", t=result.t, v=result.v, bits=result.eye_bits, t_first=result.t_first,
             ui=UI_PS * 1e-12, threshold=result.threshold)
    centres, problems = slicer_centres(result, design, setting.vdd, run_dir / "lane.txt")
    return row | {f"{name}_centre_ui": value for name, value in centres.items()}, problems


def slicer_centres(result, design, vdd, waves_file):
    """Each slicer's sampling instant against its own eye's centre, placed one slicer at a time.

    A slicer whose clock edges have drifted across its slot's edge gets no figure, and the
    reason is returned, so that the other slicer and the bit count still stand.
    """
    clocks = {"even": f"v({design.dcdl_out})", "odd": f"v({design.dcdl_outb})"}
    waves = read_wrdata(waves_file, list(clocks.values()))
    centres, problems = {}, []
    for name, vector in clocks.items():
        try:
            placed = lane.sampling_centres(result.t, {name: waves[vector]}, vdd, result.v, result.eye_bits,
                                           result.t_first, UI_PS * 1e-12, result.threshold)
            centres[name] = placed[name]
        except lane.LaneError as error:
            centres[name] = None
            problems.append(f"{name} slicer: {error}")
    return centres, problems


# results table

def format_value(column, value):
    if column in TEXT_COLUMNS:
        text = str(value)
        if not text or any(character.isspace() for character in text):
            raise DriftError(f"{column} {text!r} cannot stand in one column")
        return text
    if value is None:
        return "-"
    if column in INTEGER_COLUMNS:
        return str(int(value))
    return f"{float(value):.6g}"


def write_table(rows, path):
    """One row a case, columns separated by spaces; a figure that a failed run left out is '-'."""
    lines = [" ".join(COLUMNS)]
    for row in rows:
        lines.append(" ".join(format_value(column, row.get(column)) for column in COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"missing file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise DriftError(f"{path} does not start with the heading {' '.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(COLUMNS):
            raise DriftError(f"{path} line {number}: {len(words)} columns, not {len(COLUMNS)}")
        row = {}
        for column, word in zip(COLUMNS, words):
            if column in TEXT_COLUMNS:
                row[column] = word
            elif word == "-":
                row[column] = None
            else:
                try:
                    row[column] = int(word) if column in INTEGER_COLUMNS else float(word)
                except ValueError:
                    raise DriftError(f"{path} line {number}: {column} {word!r} is no number") from None
        rows.append(row)
    if not rows:
        raise DriftError(f"{path} holds no case")
    return rows


def figure_lines(rows):
    """name = number lines for every figure that a case has; a figure left out prints nothing."""
    lines = []
    for row in rows:
        for column in ("code", "even_centre_ui", "odd_centre_ui", "errors", "bits", "eye_width_ui"):
            value = row.get(column)
            if value is None or (isinstance(value, float) and math.isnan(value)):
                continue
            text = str(value) if column in INTEGER_COLUMNS else f"{value:.6g}"
            lines.append(f"{row['case']}_{column} = {text}")
    return lines


def drift_limit_mv(margin_ui, ps_per_mv, ui_ps=UI_PS):
    """vdd_clk drift since training that moves a centred sampling instant across half the margin at 1e-12."""
    if not margin_ui > 0 or not ps_per_mv > 0:
        raise DriftError(f"no drift limit from a margin of {margin_ui} UI and {ps_per_mv} ps/mV")
    return margin_ui * ui_ps / 2 / ps_per_mv


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pitar.lane_drift", description=__doc__.splitlines()[0])
    parser.add_argument("models", help="the model bench's run folders, one a corner (signoff sim's spec/model)")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="lane runs at once")
    parser.add_argument("--case", action="append", choices=[case.name for case in CASES],
                        help="run only these cases (default: all)")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    cases = [case for case in CASES if not arguments.case or case.name in arguments.case]
    corners = sorted({case.corner for case in cases})
    failures = []
    try:
        # ngspice runs in each run folder, so the start-up file's folder must be a whole path
        os.environ["SPICE_USERINIT_DIR"] = str(check_spiceinit(os.environ).parent.resolve())
        design = drift_design(out)
        settings = {corner: corner_setting(arguments.models, corner, out / corner / "model") for corner in corners}
        with concurrent.futures.ProcessPoolExecutor(max(1, arguments.jobs)) as pool:
            trained = {corner: pool.submit(train_corner, setting) for corner, setting in settings.items()}
            trained = {corner: job.result() for corner, job in trained.items()}
            for corner, (figures, _, _, cpu_s) in trained.items():
                print(f"{corner}_trained_code = {figures['trained_code']}")
                print(f"{corner}_lane_margin_ui = {figures['lane_margin_ui']:.6g}")
                print(f"{corner}_model_stage_cpu_s = {cpu_s:.6g}", flush=True)
            jobs = []
            for case in cases:
                figures, calibration, latency_ps, _ = trained[case.corner]
                jobs.append(pool.submit(drift_run, case, settings[case.corner], design, out / case.name,
                                        figures["trained_code"], calibration, latency_ps))
            rows = []
            for case, job in zip(cases, jobs):
                # one case's crash must not lose the others' runs, so it is recorded and the command fails at the end
                try:
                    row, problems = job.result()
                except Exception as error:
                    row, problems = {"case": case.name, "corner": case.corner}, [f"{type(error).__name__}: {error}"]
                rows.append(row)
                failures += [f"{case.name}: {problem}" for problem in problems]
    except (DriftError, lane.LaneError, SpiceError, OSError) as error:
        print(f"lane_drift: {error}", file=sys.stderr)
        return 1

    write_table(rows, out / "lane_drift.txt")
    for line in figure_lines(rows):
        print(line)
    for row in rows:
        if row.get("cpu_s") is not None:
            print(f"{row['case']}_cpu_s = {row['cpu_s']:.6g}")
    for failure in failures:
        print(f"lane_drift: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
