"""Speed of the lane model's bit-by-bit receive, in bits a second: a recorded benchmark, never a test."""

import argparse
import sys
import time

from pitar.model import CODES, LaneModel, LaneParameters


def bits_per_second(parameters, calls=200, n_bits=400):
    """Bits a second of receive() over `calls` calls of n_bits each, codes spread over the range."""
    if calls < 1 or n_bits < 1:
        raise ValueError("calls and n_bits must be at least 1")
    model = LaneModel(parameters)
    model.receive(0, n_bits, 0)
    start = time.perf_counter()
    for call in range(calls):
        model.receive(call % CODES, n_bits, n_bits * call)
    return calls * n_bits / (time.perf_counter() - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="lane parameters as an .npz (LaneParameters.save)")
    parser.add_argument("--calls", type=int, default=200)
    parser.add_argument("--bits", type=int, default=400, help="bits a call, as the wake harness asks")
    args = parser.parse_args(argv)
    try:
        parameters = LaneParameters.load(args.parameters)
        speed = bits_per_second(parameters, args.calls, args.bits)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"receive: {speed:.0f} bits/s ({args.calls} calls of {args.bits} bits, jitter as in the file)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
