import numpy as np
import pytest

from pitar.dcdl_table import TableError, largest_difference, main, read_delays


def write(path, delays):
    codes = np.arange(len(delays))
    path.write_text("".join(f"{code} {out} {outb}\n" for code, (out, outb) in zip(codes, delays)))
    return path


def ramp(offset=0.0):
    delays = np.stack([800 + 10.0 * np.arange(128), 790 + 10.0 * np.arange(128)], axis=1)
    return delays + offset


def test_equal_files_differ_by_nothing(tmp_path):
    table = write(tmp_path / "table.txt", ramp())
    assert largest_difference(table, table) == (0.0, 0, "out")


def test_difference_names_its_code_and_output(tmp_path):
    sweep = ramp()
    table = ramp()
    table[77, 1] += 3.5
    table[12, 0] -= 1.0
    found = largest_difference(write(tmp_path / "table.txt", table), write(tmp_path / "sweep.txt", sweep))
    assert found == (pytest.approx(3.5), 77, "outb")


def test_missing_file_fails(tmp_path, capsys):
    table = write(tmp_path / "table.txt", ramp())
    assert main([str(table), str(tmp_path / "absent.txt")]) == 1
    assert "missing file" in capsys.readouterr().err


def test_short_file_fails(tmp_path):
    with pytest.raises(TableError):
        read_delays(write(tmp_path / "short.txt", ramp()[:127]))


def test_not_a_number_fails(tmp_path):
    delays = ramp()
    delays[5, 0] = np.nan
    with pytest.raises(TableError):
        read_delays(write(tmp_path / "nan.txt", delays))


def test_main_prints_the_difference(tmp_path, capsys):
    table = write(tmp_path / "table.txt", ramp(0.25))
    sweep = write(tmp_path / "sweep.txt", ramp())
    assert main([str(table), str(sweep)]) == 0
    assert "0.25 ps" in capsys.readouterr().out
