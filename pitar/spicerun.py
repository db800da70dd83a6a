"""ngspice runs in a run folder, with loud failure and wrdata waveforms."""

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open|could not find|"
    r"^\s*too (few|many) parameters for subcircuit|ic on non-existent node|unknown subckt|singular matrix|"
    r"could not find a valid modelname|no such vector",
    re.IGNORECASE,
)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!)", re.IGNORECASE)
MEASURE_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")


def continued(words, width=100):
    """Words as SPICE lines of at most width characters, each after the first a '+' continuation."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    return "\n".join(lines + [line])


class SpiceError(RuntimeError):
    """A simulation that failed or left something out."""


@dataclasses.dataclass
class Setting:
    """Where a run gets its models, cells and folder, and the corner it stands for.

    Under signoff every field comes from the SIGNOFF_* environment. Outside it the
    header may be empty (behavioural cells need no models) and the folder is given.
    """

    run_dir: Path
    header: Path | None = None
    netlist: Path | None = None
    corner: str = "tt"
    vdd: float = 1.2
    temp: float = 25.0
    seed: int = 1
    extra_includes: tuple = ()

    @classmethod
    def from_environment(cls, run_dir=None):
        environment = os.environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environment.get(name)]
        if missing and run_dir is None:
            raise SpiceError(f"not run by signoff: {', '.join(missing)} unset, and no run folder was given")
        folder = Path(environment.get("SIGNOFF_DIR") or run_dir)
        header = Path(environment["SIGNOFF_HEADER"]) if environment.get("SIGNOFF_HEADER") else None
        netlist = Path(environment["SIGNOFF_NETLIST"]) if environment.get("SIGNOFF_NETLIST") else None
        for path in (header, netlist):
            if path is not None and not path.is_file():
                raise SpiceError(f"missing file {path}")
        seed_text = environment.get("SIGNOFF_SEED") or "1"
        return cls(
            run_dir=folder,
            header=header,
            netlist=netlist,
            corner=environment.get("SIGNOFF_CORNER", "tt"),
            vdd=float(environment.get("SIGNOFF_VDD", 1.2)),
            temp=float(environment.get("SIGNOFF_TEMP", 25.0)),
            seed=int(seed_text),
        )

    def include_lines(self):
        """The .include lines that every deck of this setting starts with."""
        lines = []
        if self.header is not None:
            lines.append(f'.include "{self.header}"')
        else:
            lines += [f".param vdd={self.vdd}", f".temp {self.temp}", f".option seed={self.seed}"]
        if self.netlist is not None:
            lines.append(f'.include "{self.netlist}"')
        lines += [f'.include "{Path(path).resolve()}"' for path in self.extra_includes]
        return lines


@dataclasses.dataclass
class Run:
    deck: Path
    log: Path
    text: str
    measures: dict


def check_log(text, required=()):
    """Raise on any error line, and on a failed or absent measure that the caller uses."""
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line) and not FAILED_MEASURE.match(line)]
    if errors:
        raise SpiceError("ngspice: " + "; ".join(errors[:3]))
    failed = {(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, text.splitlines()) if match}
    measures = {}
    for line in text.splitlines():
        match = MEASURE_VALUE.match(line)
        if match:
            measures[match[1].lower()] = float(match[2])
    for name in required:
        if name.lower() in failed or name.lower() not in measures or not math.isfinite(measures[name.lower()]):
            raise SpiceError(f"measure {name} failed or is missing")
    return {name: value for name, value in measures.items() if name not in failed}


def run(deck_text, name, run_dir, required=(), outputs=()):
    """Write NAME.sp in run_dir, run ngspice on it there, and check the log and the files it must write."""
    folder = Path(run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    try:
        measures = check_log(text, required)
    except SpiceError as error:
        raise SpiceError(f"{error} (see {log})") from None
    for output in outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise SpiceError(f"ngspice wrote no {output}; see {log}")
    return Run(deck, log, text, measures)


def read_wrdata(path, names):
    """Columns of an ascii wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    The first column is the scale (time). A name that ngspice wrote in another
    case still matches, and a name that is not there raises.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing waveform file {path}")
    with open(path) as handle:
        heading = handle.readline().split()
    if not heading:
        raise SpiceError(f"{path} has no heading line")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: {error}") from None
    if data.shape[1] != len(heading) or data.shape[0] < 2:
        raise SpiceError(f"{path}: {data.shape[1]} columns for {len(heading)} names, {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds a value that is not finite")
    columns = {word.lower(): index for index, word in enumerate(heading)}
    found = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise SpiceError(f"{path} has no vector {name} (it has {', '.join(heading[:12])})")
        found[name] = data[:, columns[key]]
    time = found["time"]
    if np.any(np.diff(time) < 0):
        raise SpiceError(f"{path}: the time scale runs backwards")
    return found
