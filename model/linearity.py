import argparse
import sys

import numpy as np

from spectrum import SpectrumError, check_range, read_codes

MIN_HITS = 8   # mean hits per inner code


def code_density(codes, bits):
    """DNL of every inner code and INL of every inner transition from a slow ramp's histogram.

    The two end codes also collect the ramp's overrange, so they are left out. The INL is the
    end-point deviation of the transition above each inner code but the last, in LSB."""
    codes = np.asarray(codes, dtype=np.int64)
    if codes.size == 0:
        raise SpectrumError("no codes")
    check_range(codes, bits)

    hits = np.bincount(codes, minlength=1 << bits)[1:-1]
    mean = hits.mean()
    if mean < MIN_HITS:
        raise SpectrumError(f"{mean:.1f} hits per code is too few for a code density test")

    dnl = hits / mean - 1.0
    inl = np.cumsum(dnl)[:-1]
    return dnl, inl


def figures(codes, bits):
    dnl, inl = code_density(codes, bits)
    return {
        "dnl_max_lsb": float(dnl.max()),
        "dnl_min_lsb": float(dnl.min()),
        "inl_max_lsb": float(inl.max()),
        "inl_min_lsb": float(inl.min()),
        "missing_codes": int(np.count_nonzero(dnl <= -1.0)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL from the codes of a slow ramp")
    parser.add_argument("codes", help="file with one code per line")
    parser.add_argument("--bits", type=int, default=10)
    options = parser.parse_args(argv)

    try:
        results = figures(read_codes(options.codes), options.bits)
    except SpectrumError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
