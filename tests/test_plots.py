import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from pitar import plots
from pitar.model import CODES
from pitar.prbs import prbs7

SYNTHETIC = Path(__file__).resolve().parent / "cases" / "synthetic_lane.py"
UI_S = 500e-12
RUN = 7


def synthetic_parameters(**changes):
    spec = importlib.util.spec_from_file_location("synthetic_lane", SYNTHETIC)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.synthetic_parameters(**changes)


def nrz_eye(bits, t_first, dt=5e-12, rise=60e-12, low=0.05, high=1.15):
    t = np.arange(0.0, t_first + (bits.size + 2) * UI_S, dt)
    slot = np.floor((t - t_first) / UI_S).astype(int)
    level = np.where((slot >= 0) & (slot < bits.size), bits[np.clip(slot, 0, bits.size - 1)], 0).astype(float)
    width = int(round(rise / dt))
    ramped = np.convolve(level, np.ones(width) / width)[:t.size]
    return t, low + (high - low) * ramped


def far_pad(t, swing, rise):
    return swing * np.clip((t - 1e-9) / rise, 0.0, 1.0)


@pytest.fixture
def folder(tmp_path):
    spec = tmp_path / "spec"

    # model bench: parameters and the delay table at each corner
    for corner, step in (("tt", 12.6), ("ss", 17.0), ("ff", 9.5)):
        codes = np.arange(CODES)
        delay_out = 96.0 + step * codes + 0.8 * np.sin(codes)
        delay_outb = 108.0 + step * codes
        model = spec / "model" / corner
        (model / "dcdl").mkdir(parents=True)
        synthetic_parameters(delay_ps=delay_out, delay_outb_ps=delay_outb).save(model / "lane_parameters.npz")
        lines = [f"{code} {out:.3f} {outb:.3f}" for code, out, outb in zip(codes, delay_out, delay_outb)]
        (model / "dcdl" / "dcdl_table.txt").write_text("\n".join(lines) + "\n")

    # training trace at tt: error bands either side of a run from 30 to 70
    errors = np.zeros(CODES, dtype=int)
    errors[24:30] = [2, 20, 60, 70, 30, 4]
    errors[71:76] = [10, 50, 80, 40, 3]
    train = spec / "model" / "tt" / "train"
    train.mkdir()
    (train / "train.json").write_text(json.dumps(
        {"code": 50, "left": 30, "right": 70, "bad": False, "errors": errors.tolist(), "first_bit": 17}))

    # transistor lane's eye at ss
    bits = prbs7(64)
    t_first = 2e-9
    t, v = nrz_eye(bits, t_first)
    lane = spec / "lane" / "ss"
    lane.mkdir(parents=True)
    np.savez(lane / "lane_eye.npz", t=t, v=v, bits=bits, t_first=t_first, ui=UI_S, threshold=0.6)

    # IBIS bench at tt and ss
    for corner, rise in (("tt", 140e-12), ("ss", 160e-12)):
        ibis = spec / "ibis" / corner
        ibis.mkdir(parents=True)
        t = np.linspace(0.0, 3e-9, 601)
        np.savez(ibis / "far_pad.npz", t=t, v_transistor=far_pad(t, 1.19, rise), v_ibis=far_pad(t, 1.17, rise * 1.1))
    return spec


def test_every_plot_is_written(folder, tmp_path):
    out = tmp_path / "img"
    written, skipped = plots.write_plots(folder, RUN, out)
    assert sorted(path.name for path in written) == sorted(plots.PLOTS)
    assert skipped == []
    for path in written:
        with Image.open(path) as image:
            assert image.format == "PNG"
            width, height = image.size
        assert 380 <= width <= 420 and 240 <= height <= 290
        assert path.stat().st_size < 60_000


def test_command_line(folder, tmp_path, capsys):
    assert plots.main([str(folder), "--run", str(RUN), "--out", str(tmp_path / "img")]) == 0
    assert "wrote" in capsys.readouterr().out
    assert (tmp_path / "img" / "bathtub.png").is_file()


def test_caption_names_the_run_and_source():
    assert plots._caption(68, "model") == "model, run record, run 68"


def test_missing_ibis_fails_that_plot_alone(folder, tmp_path, capsys):
    for corner in ("tt", "ss"):
        (folder / "ibis" / corner / "far_pad.npz").unlink()
    out = tmp_path / "img"
    with pytest.raises(plots.PlotError, match="far_pad.npz") as failure:
        plots.write_plots(folder, RUN, out)
    assert str(failure.value).count("\n") == 0
    assert str(failure.value).startswith("ibis_far_pad.png")
    assert sorted(path.name for path in failure.value.written) == sorted(set(plots.PLOTS) - {"ibis_far_pad.png"})
    assert not (out / "ibis_far_pad.png").exists()

    written, skipped = plots.write_plots(folder, RUN, out, skip_missing=True)
    assert skipped == ["ibis_far_pad.png"] and len(written) == len(plots.PLOTS) - 1

    assert plots.main([str(folder), "--run", str(RUN), "--out", str(out)]) == 1
    assert "far_pad.npz" in capsys.readouterr().err
    assert plots.main([str(folder), "--run", str(RUN), "--out", str(out), "--skip-missing"]) == 0


@pytest.mark.parametrize("draw, relative", [
    (plots.plot_bathtub, "model/ss/lane_parameters.npz"),
    (plots.plot_training, "model/tt/train/train.json"),
    (plots.plot_eye_ss, "lane/ss/lane_eye.npz"),
    (plots.plot_dcdl_steps, "model/ff/dcdl/dcdl_table.txt"),
    (plots.plot_ibis_far_pad, "ibis/tt/far_pad.npz"),
])
def test_missing_input_raises_naming_the_file(folder, tmp_path, draw, relative):
    (folder / relative).unlink()
    with pytest.raises(FileNotFoundError, match=relative):
        draw(folder, RUN, tmp_path / "plot.png")
    assert not (tmp_path / "plot.png").exists()


def garble_bytes(path):
    path.write_bytes(b"PK\x03\x04 not an archive")


def train_text(text):
    return lambda path: path.write_text(text)


def train_with(**changes):
    def garble(path):
        result = json.loads(path.read_text())
        result.update(changes)
        path.write_text(json.dumps(result))
    return garble


def npz_with(**changes):
    def garble(path):
        with np.load(path) as data:
            arrays = {name: data[name] for name in data.files}
        arrays.update(changes)
        np.savez(path, **arrays)
    return garble


def table_line(path):
    lines = path.read_text().splitlines()
    lines[40] = "40 12.0"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("draw, relative, garble", [
    (plots.plot_bathtub, "model/tt/lane_parameters.npz", garble_bytes),
    (plots.plot_bathtub, "model/ff/lane_parameters.npz", lambda path: path.write_text("dt_ps = 5\n")),
    (plots.plot_training, "model/tt/train/train.json", train_text('{"code": 50, "left": ')),
    (plots.plot_training, "model/tt/train/train.json", train_text("[]")),
    (plots.plot_training, "model/tt/train/train.json", train_with(errors=[0] * 127)),
    (plots.plot_training, "model/tt/train/train.json", train_with(errors=[0.5] * CODES)),
    (plots.plot_training, "model/tt/train/train.json", train_with(code=128)),
    (plots.plot_training, "model/tt/train/train.json", train_with(code=20)),
    (plots.plot_eye_ss, "lane/ss/lane_eye.npz", garble_bytes),
    (plots.plot_eye_ss, "lane/ss/lane_eye.npz", npz_with(v=np.full(10, np.nan))),
    (plots.plot_eye_ss, "lane/ss/lane_eye.npz", npz_with(ui=400e-12)),
    (plots.plot_eye_ss, "lane/ss/lane_eye.npz", npz_with(threshold=np.array([0.6, 0.6]))),
    (plots.plot_dcdl_steps, "model/ss/dcdl/dcdl_table.txt", table_line),
    (plots.plot_dcdl_steps, "model/ss/dcdl/dcdl_table.txt", lambda path: path.write_bytes(b"\xff\xfe\x00")),
    (plots.plot_ibis_far_pad, "ibis/tt/far_pad.npz", npz_with(v_ibis=np.zeros(600))),
    (plots.plot_ibis_far_pad, "ibis/ss/far_pad.npz", npz_with(t=np.zeros(601))),
    (plots.plot_ibis_far_pad, "ibis/tt/far_pad.npz", npz_with(v_transistor=np.full(601, np.inf))),
])
def test_malformed_input_raises_naming_the_file(folder, tmp_path, draw, relative, garble):
    garble(folder / relative)
    with pytest.raises(ValueError, match=relative):
        draw(folder, RUN, tmp_path / "plot.png")
    assert not (tmp_path / "plot.png").exists()


def test_bad_run_or_folder_raises(folder, tmp_path):
    with pytest.raises(ValueError):
        plots.write_plots(folder, 0, tmp_path / "img")
    with pytest.raises(FileNotFoundError):
        plots.write_plots(tmp_path / "nowhere", RUN, tmp_path / "img")
