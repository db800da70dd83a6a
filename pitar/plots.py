"""The datasheet's plots, drawn from one sign-off run's spec folder."""

import argparse
import contextlib
import io
import json
import sys
import zipfile
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from pitar import measure
from pitar.model import CODES, LaneModel, LaneParameters, read_delay_table

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "C0", "ss": "C3", "ff": "C2"}
FIGSIZE = (5, 3.2)
DPI = 80

BATHTUB_BER = 1e-12
BATHTUB_FLOOR = -16.0
STEP_LIMIT_PS = 25.0


class PlotError(RuntimeError):
    """One or more plots could not be drawn; the message names each and its file."""

    def __init__(self, message, written):
        super().__init__(message)
        self.written = written


# input files

@contextlib.contextmanager
def _reading(path, what):
    # every fault while reading becomes a ValueError that names the file
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file (the {what})")
    try:
        yield
    except (OSError, ValueError, KeyError, TypeError, EOFError, zipfile.BadZipFile) as error:
        if str(path) in str(error):
            raise ValueError(str(error)) from error
        raise ValueError(f"{path}: cannot read the {what} ({error})") from error


def _npz(path, names, what):
    with _reading(path, what):
        data = np.load(path, allow_pickle=False)
        if not isinstance(data, np.lib.npyio.NpzFile):
            raise ValueError(f"{path} is not an .npz archive")
        with data:
            missing = [name for name in names if name not in data.files]
            if missing:
                raise ValueError(f"{path} holds no {', '.join(missing)}")
            return {name: data[name] for name in names}


def _vector(path, name, values, minimum=2):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < minimum or not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{path}: {name} must be a 1-D numeric array of at least {minimum} values")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{path}: {name} holds NaN or infinite values")
    return array


def _scalar(path, name, value):
    array = np.asarray(value)
    if array.shape != () or not np.issubdtype(array.dtype, np.number) or not np.isfinite(array):
        raise ValueError(f"{path}: {name} must be one finite number")
    return float(array)


def load_model(folder, corner):
    path = Path(folder) / "model" / corner / "lane_parameters.npz"
    with _reading(path, f"lane parameters at {corner}"):
        return LaneModel(LaneParameters.load(path))


def load_training(folder, corner="tt"):
    path = Path(folder) / "model" / corner / "train" / "train.json"
    with _reading(path, f"training trace at {corner}"):
        result = json.loads(path.read_text())
        if not isinstance(result, dict):
            raise ValueError(f"{path} does not hold a JSON object")
        missing = [name for name in ("errors", "left", "right", "code", "bad") if name not in result]
        if missing:
            raise ValueError(f"{path} holds no {', '.join(missing)}")
        errors = result["errors"]
        if not isinstance(errors, list) or len(errors) != CODES \
                or not all(isinstance(count, int) and not isinstance(count, bool) and count >= 0 for count in errors):
            raise ValueError(f"{path}: errors must be {CODES} counts of zero or more")
        if not isinstance(result["bad"], bool):
            raise ValueError(f"{path}: bad must be true or false")
        for name in ("left", "right", "code"):
            value = result[name]
            if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < CODES:
                raise ValueError(f"{path}: {name} must be a code from 0 to {CODES - 1}")
        if not result["bad"] and not result["left"] <= result["code"] <= result["right"]:
            raise ValueError(f"{path}: code {result['code']} lies outside its edges "
                             f"{result['left']} and {result['right']}")
        return result


def load_lane_eye(folder, corner="ss"):
    from pitar.lane import UI_PS

    path = Path(folder) / "lane" / corner / "lane_eye.npz"
    data = _npz(path, ("t", "v", "bits", "t_first", "ui", "threshold"), f"transistor lane's eye at {corner}")
    with _reading(path, f"transistor lane's eye at {corner}"):
        t = _vector(path, "t", data["t"])
        v = _vector(path, "v", data["v"])
        t_first = _scalar(path, "t_first", data["t_first"])
        ui = _scalar(path, "ui", data["ui"])
        threshold = _scalar(path, "threshold", data["threshold"])
        # plot_eye folds the waveform at the lane's own UI, whatever the file says
        if not np.isclose(ui, UI_PS * 1e-12, rtol=1e-9, atol=0):
            raise ValueError(f"{path}: ui is {ui:.6g} s, not the lane's {UI_PS * 1e-12:.6g} s")
        found = measure.eye(t, v, data["bits"], t_first, ui, threshold)
        return SimpleNamespace(t=t, v=v, eye_bits=np.asarray(data["bits"]), t_first=t_first,
                               threshold=threshold, eye=found)


def load_delay_table(folder, corner):
    path = Path(folder) / "model" / corner / "dcdl" / "dcdl_table.txt"
    with _reading(path, f"delay table at {corner}"):
        return read_delay_table(path)


def load_far_pad(folder, corner):
    path = Path(folder) / "ibis" / corner / "far_pad.npz"
    data = _npz(path, ("t", "v_transistor", "v_ibis"), f"IBIS bench's far-pad waveforms at {corner}")
    t = _vector(path, "t", data["t"])
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: t must increase strictly")
    waves = {name: _vector(path, name, data[name]) for name in ("v_transistor", "v_ibis")}
    for name, wave in waves.items():
        if wave.size != t.size:
            raise ValueError(f"{path}: {name} holds {wave.size} values for {t.size} times")
    return t, waves["v_transistor"], waves["v_ibis"]


# drawing

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def _figure(**options):
    return _pyplot().subplots(figsize=FIGSIZE, dpi=DPI, **options)


def _caption(run, source):
    return f"{source}, run record, run {run}"


def _write(figure, path):
    from PIL import Image

    # a 128-colour palette keeps each PNG to about a third of its size, as for the channel plot
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    _pyplot().close(figure)
    Image.open(buffer).convert("RGB").quantize(128).save(path, optimize=True)


def _save(figure, path, caption):
    figure.text(0.01, 0.012, caption, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    _write(figure, path)


def plot_bathtub(folder, run, path):
    models = {corner: load_model(folder, corner) for corner in CORNERS}
    phases = np.linspace(-0.5, 1.5, 801)

    figure, axes = _figure()
    for corner, model in models.items():
        curve = np.maximum(model.bathtub_curve(phases), BATHTUB_FLOOR)
        opening = model.bathtub(BATHTUB_BER)
        axes.plot(phases, curve, color=COLOURS[corner], lw=1.2, label=f"{corner}, {opening:.3f} UI at 1e-12")
    axes.axhline(np.log10(BATHTUB_BER), color="gray", lw=0.8, ls="--", label="1e-12")
    axes.set_xlim(phases[0], phases[-1])
    axes.set_ylim(BATHTUB_FLOOR, 0.5)
    axes.set_xlabel("sampling phase (UI)")
    axes.set_ylabel("log10 BER")
    axes.set_title("bathtub of the lane model at tt, ss and ff", fontsize=9)
    axes.legend(fontsize=7, loc="center")
    axes.grid(True, alpha=0.3)
    _save(figure, path, _caption(run, "model"))


def plot_training(folder, run, path, corner="tt"):
    result = load_training(folder, corner)
    errors = np.array(result["errors"])
    codes = np.arange(CODES)

    figure, axes = _figure()
    axes.bar(codes, errors, width=1.0, color="C0", label="errors")
    if result["bad"]:
        axes.set_title(f"phase scan at {corner}, no passing run", fontsize=9)
    else:
        left, right, code = result["left"], result["right"], result["code"]
        axes.axvspan(left - 0.5, right + 0.5, color="C2", alpha=0.15, lw=0, label=f"edges {left} and {right}")
        axes.axvline(code, color="C3", lw=1.2, label=f"centre {code}")
        axes.set_title(f"phase scan at {corner}, trained at code {code}", fontsize=9)
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_ylim(0, max(int(errors.max()), 1) * 1.5)
    axes.set_xlabel("delay line code")
    axes.set_ylabel("errors in the code's window")
    axes.legend(fontsize=7, loc="upper center", ncol=3)
    _save(figure, path, _caption(run, "model driving the RTL scan"))


def plot_eye_ss(folder, run, path, corner="ss"):
    import matplotlib.image
    from pitar.lane import plot_eye

    result = load_lane_eye(folder, corner)

    # plot_eye saves its own figure, so we draw it to memory and put the caption beneath it
    drawn = io.BytesIO()
    plot_eye(result, drawn)
    drawn.seek(0)
    image = matplotlib.image.imread(drawn, format="png")
    strip = 16
    rows = image.shape[0] + strip

    figure = _pyplot().figure(figsize=(image.shape[1] / DPI, rows / DPI), dpi=DPI)
    figure.figimage(image, 0, strip)
    figure.text(0.01, 2 / rows, _caption(run, f"{corner}, schematic with the delay line extracted"),
                fontsize=7, color="0.3", ha="left", va="bottom")
    _write(figure, path)


def plot_dcdl_steps(folder, run, path):
    tables = {corner: load_delay_table(folder, corner) for corner in CORNERS}
    codes = np.arange(1, CODES)

    figure, axes = _figure()
    for corner, (delay_out, delay_outb) in tables.items():
        steps = np.diff(delay_out)
        axes.plot(codes, steps, color=COLOURS[corner], lw=1.0,
                  label=f"{corner}, {steps.min():.1f} to {steps.max():.1f} ps")
        axes.plot(codes, np.diff(delay_outb), color=COLOURS[corner], lw=0.6, ls=":")
    axes.axhline(STEP_LIMIT_PS, color="gray", lw=0.8, ls="--", label=f"limit {STEP_LIMIT_PS:.0f} ps")
    axes.set_xlim(0, CODES)
    axes.set_ylim(0, STEP_LIMIT_PS * 1.2)
    axes.set_xlabel("upper code of the step")
    axes.set_ylabel("delay step (ps)")
    axes.set_title("delay line steps, out solid and outb dotted", fontsize=9)
    axes.legend(fontsize=7, loc="lower center", ncol=2)
    axes.grid(True, alpha=0.3)
    _save(figure, path, _caption(run, "extracted layout"))


def plot_ibis_far_pad(folder, run, path):
    # tt is needed; the other corners get a panel each when the bench ran them
    corners = [corner for corner in CORNERS
               if corner == "tt" or (Path(folder) / "ibis" / corner / "far_pad.npz").is_file()]
    waves = {corner: load_far_pad(folder, corner) for corner in corners}

    figure, axes = _figure(ncols=len(corners), sharey=True, squeeze=False)
    for panel, (corner, (t, v_transistor, v_ibis)) in zip(axes[0], waves.items()):
        time_ns = (t - t[0]) * 1e9
        panel.plot(time_ns, v_transistor, color=COLOURS[corner], lw=1.0, label="transistors")
        panel.plot(time_ns, v_ibis, color="k", lw=0.8, ls="--", label="IBIS")
        worst_mv = np.abs(v_ibis - v_transistor).max() * 1e3
        panel.set_title(f"{corner}, at most {worst_mv:.0f} mV apart", fontsize=8)
        panel.set_xlabel("time (ns)")
        panel.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("far pad (V)")
    axes[0][0].legend(fontsize=7, loc="best")
    _save(figure, path, _caption(run, "IBIS model and schematic driver"))


PLOTS = {
    "bathtub.png": plot_bathtub,
    "training.png": plot_training,
    "eye_ss.png": plot_eye_ss,
    "dcdl_steps.png": plot_dcdl_steps,
    "ibis_far_pad.png": plot_ibis_far_pad,
}


def write_plots(folder, run, out, skip_missing=False):
    """Draw every plot into out; returns the files written and the plots skipped for a missing input.

    A plot whose input is missing or malformed does not stop the others. Once all have been
    tried, PlotError names each that failed, except those left out for a missing input when
    skip_missing is set.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no such spec folder")
    if int(run) != run or run < 1:
        raise ValueError("run must be a positive whole number")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    written, skipped, failures = [], [], []
    for name, draw in PLOTS.items():
        try:
            draw(folder, int(run), out / name)
        except FileNotFoundError as missing:
            if skip_missing:
                skipped.append(name)
            else:
                failures.append(f"{name}: {missing}; give --skip-missing to leave this plot out")
        except ValueError as error:
            failures.append(f"{name}: {error}")
        else:
            written.append(out / name)
    if failures:
        raise PlotError("\n".join(failures), written)
    return written, skipped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pitar.plots", description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the run's spec folder, e.g. build/signoff/pitar/spec")
    parser.add_argument("--run", type=int, required=True, help="the run's number in the run record")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--skip-missing", action="store_true", help="leave out a plot whose input file is missing")
    arguments = parser.parse_args(argv)
    try:
        written, skipped = write_plots(arguments.folder, arguments.run, arguments.out, arguments.skip_missing)
    except PlotError as error:
        for path in error.written:
            print(f"wrote {path}")
        print(error, file=sys.stderr)
        return 1
    except (FileNotFoundError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    for name in skipped:
        print(f"left out {name}, its input is missing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
