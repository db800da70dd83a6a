import numpy as np
import pytest

from pitar.logic_bench import synthetic_parameters
from pitar.model_speed import bits_per_second, main


def test_speed_is_a_positive_rate():
    assert bits_per_second(synthetic_parameters(), calls=2, n_bits=40) > 0


def test_no_calls_is_refused():
    with pytest.raises(ValueError):
        bits_per_second(synthetic_parameters(), calls=0)


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.npz")]) == 1
    assert "error" in capsys.readouterr().err


def test_wrong_archive_fails(tmp_path, capsys):
    path = tmp_path / "other.npz"
    with open(path, "wb") as stream:
        np.savez(stream, something=np.zeros(3))
    assert main([str(path)]) == 1
    assert "lane parameters" in capsys.readouterr().err


def test_prints_bits_a_second(tmp_path, capsys):
    path = tmp_path / "lane.npz"
    synthetic_parameters().save(path)
    assert main([str(path), "--calls", "2", "--bits", "40"]) == 0
    assert "bits/s" in capsys.readouterr().out
