"""pytest entry: the logic bench stops on a missing input."""

import subprocess
import sys

from pitar.train import ROOT


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "pitar.logic_bench", *arguments], cwd=ROOT,
                          capture_output=True, text=True, check=False)


def test_missing_parameters_stop_the_bench(tmp_path):
    done = run("--parameters", str(tmp_path / "missing.npz"), "--out-dir", str(tmp_path))
    assert done.returncode != 0
    assert "=" not in done.stdout
