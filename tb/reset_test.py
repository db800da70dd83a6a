#!/usr/bin/env python3
"""Icarus reset test of the TX and RX dies' logic with the forwarded clock stopped."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "reset_bench.sv"
BUILD = ROOT / "build" / "reset"
DONE = "reset bench done"

SAMPLE = re.compile(r"^sample (\S+) (\S+) ([01xzXZ]+)$")


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise FileNotFoundError(f"no RTL under {ROOT / 'rtl'}")
    return sources


def count_unknown(lines):
    """Output bits that are x or z in at least one sample.

    Every sample must show the same outputs at the same widths, and the bench
    must have reached its end, or the count cannot be trusted and this raises.
    """
    samples = {}
    finished = False
    for line in lines:
        line = line.strip()
        if line == DONE:
            finished = True
        match = SAMPLE.match(line)
        if match:
            sample, name, value = match.groups()
            outputs = samples.setdefault(sample, {})
            if name in outputs:
                raise ValueError(f"output {name} printed twice in sample {sample}")
            outputs[name] = value.lower()
    if not finished:
        raise ValueError("the reset bench did not reach its end")
    if not samples:
        raise ValueError("the reset bench printed no sample")

    widths = {name: len(value) for name, value in next(iter(samples.values())).items()}
    unknown = {}
    for sample, outputs in samples.items():
        if {name: len(value) for name, value in outputs.items()} != widths:
            raise ValueError(f"sample {sample} does not show the same outputs as the first")
        for name, value in outputs.items():
            # the printed value has its most significant bit first
            for position, bit in enumerate(value):
                if bit in "xz":
                    unknown.setdefault(name, set()).add(widths[name] - 1 - position)
    return {
        "unknown": sum(len(bits) for bits in unknown.values()),
        "bits": sum(widths.values()),
        "samples": sorted(samples),
        "by_output": {name: sorted(bits) for name, bits in sorted(unknown.items())},
    }


def run(bench=BENCH, sources=None, top="reset_bench", build_dir=BUILD):
    """Compile and run the bench under Icarus and count its unknown output bits."""
    sources = rtl_sources() if sources is None else [Path(source) for source in sources]
    for source in [Path(bench), *sources]:
        if not source.is_file():
            raise FileNotFoundError(f"{source} is missing")
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    program = build_dir / f"{top}.vvp"
    program.unlink(missing_ok=True)

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(program), str(bench), *map(str, sources)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (build_dir / f"{top}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp failed with code {simulated.returncode}:\n{simulated.stderr}")
    return count_unknown(simulated.stdout.splitlines())


def main():
    try:
        result = run()
    except (OSError, RuntimeError, ValueError) as failure:
        print(f"reset test failed: {failure}", file=sys.stderr)
        return 1
    print(f"checked {result['bits']} output bits in samples: {' '.join(result['samples'])}")
    for name, bits in result["by_output"].items():
        print(f"unknown: {name} bits {bits}")
    print(f"unknown_outputs = {result['unknown']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
