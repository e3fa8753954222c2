import argparse
import math
import sys

import numpy as np

NEIGHBOURS = 2         # bins each side of the tone that must look like the noise floor
LEAKAGE_LIMIT = 100.0  # largest neighbour bin against the mean of the floor


class SpectrumError(Exception):
    pass


# CODE FILES

def read_codes(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}") from None

    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        word = line.strip()
        try:
            codes.append(int(word))
        except ValueError:
            raise SpectrumError(f"{path}, line {number}: not a code: {word!r}") from None
    if not codes:
        raise SpectrumError(f"{path} holds no codes")
    return np.array(codes, dtype=np.int64)


def check_range(codes, bits):
    low, high = int(np.min(codes)), int(np.max(codes))
    if low < 0 or high >= 1 << bits:
        raise SpectrumError(f"codes from {low} to {high} do not fit {bits} bits")


# SPECTRUM

def power_spectrum(samples):
    """One-sided power per bin from DC to fs/2, scaled so that the bins add up to the variance."""
    points = len(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2 / points ** 2
    power[1:] *= 2.0
    if points % 2 == 0:
        power[-1] /= 2.0
    return power


def analyze(codes, cycles, bits=None):
    samples = np.asarray(codes, dtype=float)
    points = len(samples)
    if points < 16:
        raise SpectrumError(f"a record of {points} codes is too short")
    if not 0 < cycles < points / 2 or math.gcd(cycles, points) != 1:
        raise SpectrumError(f"{cycles} cycles in {points} points is not a coherent record")
    if bits is not None:
        check_range(samples, bits)

    power = power_spectrum(samples)
    power[0] = 0.0
    total = power.sum()
    if total == 0.0:
        raise SpectrumError("the record holds no signal")

    peak = int(np.argmax(power))
    if peak != cycles:
        raise SpectrumError(f"the tone is in bin {peak}, not in bin {cycles}")

    # Leakage test
    # A record that is not coherent spreads the tone into the bins next to it, so those bins must
    # not stand out from the floor.
    near = [cycles + offset for offset in range(-NEIGHBOURS, NEIGHBOURS + 1)
            if offset != 0 and 0 < cycles + offset < len(power)]
    floor = np.delete(power, [0, cycles] + near)
    mean = float(np.mean(floor))
    leakage = float(max(power[near]))
    if leakage > LEAKAGE_LIMIT * mean:
        excess = 10 * math.log10(leakage / mean) if mean > 0 else math.inf
        raise SpectrumError(f"the bins next to the tone stand {excess:.1f} dB above the floor, "
                            "so the record is not coherent")

    signal = power[cycles]
    rest = total - signal
    if rest <= 0.0:
        raise SpectrumError("the record holds no noise, so it cannot be a converter's output")
    spur = float(max(np.delete(power, [0, cycles])))

    sndr = 10 * math.log10(signal / rest)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / spur),
        "enob_bits": (sndr - 1.76) / 6.02,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, SFDR and ENOB of a coherent record of codes")
    parser.add_argument("codes", help="file with one code per line")
    parser.add_argument("--cycles", type=int, required=True, help="input cycles in the record")
    parser.add_argument("--bits", type=int, help="converter resolution, to check the code range")
    options = parser.parse_args(argv)

    try:
        figures = analyze(read_codes(options.codes), options.cycles, options.bits)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
