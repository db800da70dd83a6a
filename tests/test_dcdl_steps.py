import numpy as np
import pytest

from pitar.dcdl_steps import compare, main, read_measured, report, step_extremes
from pitar.dcdl_table import TableError

MEASURED = sorted(set(range(8)) | set(range(64, 72)) | set(range(120, 128))
                  | {8 * k - 1 for k in range(1, 16)} | {8 * k for k in range(1, 16)})


def write_delays(path, delays):
    path.write_text("".join(f"{code} {out} {outb}\n" for code, (out, outb) in enumerate(delays)))
    return path


def write_codes(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def ramp():
    codes = np.arange(128)
    return np.stack([900 + 11.0 * codes, 880 + 11.5 * codes], axis=1)


def files(tmp_path, steps, sweep, measured=MEASURED):
    return (write_delays(tmp_path / "steps.txt", steps), write_codes(tmp_path / "measured.txt", measured),
            write_delays(tmp_path / "sweep.txt", sweep))


def test_known_answer(tmp_path):
    sweep = ramp()
    steps = ramp()
    steps[64, 0] += 1.5
    steps[35, 1] -= 2.25
    result = compare(*files(tmp_path, steps, sweep))
    assert len(MEASURED) == 50
    assert result["measured_count"] == 50 and result["estimated_count"] == 78
    assert result["measured"] == (pytest.approx(1.5), 64, "out")
    assert result["estimated"] == (pytest.approx(2.25), 35, "outb")
    # code 35 on outb falls by 2.25 ps, so its step shrinks and the next one grows
    assert result["step_min"][0] == (pytest.approx(9.25), 35)
    assert result["step_max"][0] == (pytest.approx(13.75), 36)
    assert result["step_min"][1] == (pytest.approx(11.0), 1)
    assert result["step_max"][1] == (pytest.approx(11.5), 1)
    assert result["step_min"][2] == pytest.approx(-1.75)
    assert result["step_max"][2] == pytest.approx(2.25)


@pytest.mark.parametrize("first, second", [((10, 0), (100, 1)), ((100, 1), (10, 0))])
def test_largest_difference_in_either_order(tmp_path, first, second):
    sweep = ramp()
    steps = ramp()
    steps[first] += 3.0
    steps[second] -= 4.0
    result = compare(*files(tmp_path, steps, sweep, measured=range(128)))
    assert result["measured"] == (pytest.approx(4.0), second[0], ("out", "outb")[second[1]])
    assert result["estimated"] is None


@pytest.mark.parametrize("low, high", [((20, 0), (90, 1)), ((90, 1), (20, 0))])
def test_step_extremes_in_either_order(low, high):
    delays = ramp()
    delays[low[0]:, low[1]] -= 4.0
    delays[high[0]:, high[1]] += 6.0
    (smallest, smallest_code), (largest, largest_code) = step_extremes(delays)
    assert (smallest, smallest_code) == (pytest.approx((11.0, 11.5)[low[1]] - 4.0), low[0])
    assert (largest, largest_code) == (pytest.approx((11.0, 11.5)[high[1]] + 6.0), high[0])


def test_report_names_codes(tmp_path):
    steps = ramp()
    steps[100, 1] += 0.5
    text = report(compare(*files(tmp_path, steps, ramp())))
    assert "estimated codes (78): largest difference 0.50 ps at code 100 on outb" in text
    assert "largest step" in text and "smallest step" in text


def test_main_prints_and_passes(tmp_path, capsys):
    assert main([str(path) for path in files(tmp_path, ramp(), ramp())]) == 0
    assert "measured codes (50)" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    steps, measured, _ = files(tmp_path, ramp(), ramp())
    assert main([str(steps), str(measured), str(tmp_path / "absent.txt")]) == 1
    assert "missing file" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "0\n1\nseven\n", "0\n1\n1\n", "0\n128\n", "0\n2.5\n", "0\nnan\n", "0 1\n2 3\n"])
def test_garbled_measured_list_fails(tmp_path, text):
    path = tmp_path / "measured.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        read_measured(path)


def test_garbled_delays_fail(tmp_path, capsys):
    steps, measured, sweep = files(tmp_path, ramp(), ramp())
    steps.write_text(steps.read_text().replace("64 1604.0", "64 x"))
    assert main([str(steps), str(measured), str(sweep)]) == 1
    assert "error" in capsys.readouterr().err


def test_short_delays_fail(tmp_path):
    with pytest.raises(TableError):
        compare(*files(tmp_path, ramp()[:127], ramp()))
