#!/usr/bin/env python3
"""SNDR, SFDR and ENOB of a coherent tone from a file of output codes."""

import argparse
import math
import sys

import numpy as np

BITS = 10


class BadRecord(Exception):
    pass


def read_codes(path):
    """Codes from the last column of each line; blank lines and '#' lines are skipped."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise BadRecord(f"cannot read {path}: {error}") from None
    codes = []
    for number, words in enumerate(lines, 1):
        if not words or words[0].startswith("#"):
            continue
        try:
            code = int(words[-1])
        except ValueError:
            raise BadRecord(f"{path}:{number}: {' '.join(words)!r} ends in no code") from None
        if not 0 <= code < 2**BITS:
            raise BadRecord(f"{path}:{number}: code {code} is outside 0..{2**BITS - 1}")
        codes.append(code)
    return np.array(codes, dtype=float)


def spectrum(codes, signal_bin, harmonics=5):
    """Figures of a coherent record taken without a window.

    The tone is one bin wide, so its power is that bin alone. The noise and
    distortion are every other bin but DC.
    """
    count = len(codes)
    if count < 16 or count & (count - 1):
        raise BadRecord(f"{count} codes, a power of two of at least 16 is needed")
    if not 0 < signal_bin < count // 2:
        raise BadRecord(f"bin {signal_bin} is outside 1..{count // 2 - 1}")
    if math.gcd(signal_bin, count) != 1:
        raise BadRecord(f"bin {signal_bin} shares a factor with {count}, so the record is not coherent")
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    power[0] = 0.0
    signal = power[signal_bin]
    rest = np.delete(power, signal_bin)
    noise = float(np.sum(rest))
    if signal == 0 or noise == 0:
        raise BadRecord("the record holds no tone or no noise, as a constant or an ideal code stream would")
    sndr = 10 * math.log10(signal / noise)
    spur = float(np.max(rest))
    figures = {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / spur),
        "enob": (sndr - 1.76) / 6.02,
        "signal_dbfs": 10 * math.log10(signal / (count * 2 ** (BITS - 1) / 2) ** 2),
    }
    for order in range(2, harmonics + 1):
        folded = order * signal_bin % count
        folded = min(folded, count - folded)
        figures[f"hd{order}_dbc"] = 10 * math.log10(max(power[folded], 1e-30) / signal)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes")
    parser.add_argument("--bin", type=int, required=True, help="the tone's bin")
    parser.add_argument("--prefix", default="", help="printed before each name")
    args = parser.parse_args(argv)
    try:
        figures = spectrum(read_codes(args.codes), args.bin)
    except BadRecord as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
