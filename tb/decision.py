#!/usr/bin/env python3
"""Decision time, energy and trip point of the comparator from the numbers tb/decision.sp writes."""

import argparse
import math
import sys

SCALARS = ("vdd", "clock_pos", "clock_neg", "out_pos", "out_neg", "charge")


class BadRun(Exception):
    pass


def read_raw(path):
    """Scalars, search range and bisection trials (input, latch swing) of one run."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BadRun(f"cannot read {path}: {error}") from None

    scalars = {}
    search = None
    trials = []
    for number, words in enumerate(lines, 1):
        name = words[0]
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BadRun(f"line {number} of {path} is not a name and numbers: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BadRun(f"line {number} of {path} holds a number that is not finite")
        if name in SCALARS and len(values) == 1:
            if name in scalars:
                raise BadRun(f"{name} is given twice in {path}")
            scalars[name] = values[0]
        elif name == "range" and len(values) == 2 and search is None:
            search = tuple(values)
        elif name == "trial" and len(values) == 2:
            trials.append(tuple(values))
        else:
            raise BadRun(f"line {number} of {path} is not understood: {' '.join(words)}")

    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise BadRun(f"{path} lacks {', '.join(missing)}")
    if search is None or search[0] >= search[1]:
        raise BadRun(f"{path} gives no search range")
    if not trials:
        raise BadRun(f"{path} holds no trial of the trip search")
    return scalars, search, trials


def decision_times(scalars):
    """Delays from clock to output of the positive and negative copies, and the slower one, in ns."""
    positive = (scalars["out_pos"] - scalars["clock_pos"]) * 1e9
    negative = (scalars["out_neg"] - scalars["clock_neg"]) * 1e9
    for sign, delay in (("positive", positive), ("negative", negative)):
        if delay <= 0:
            raise BadRun(f"the {sign} copy's output rose {-delay:.3f} ns before its clock")
    return positive, negative, max(positive, negative)


def energy(scalars):
    """Energy per decision in fJ, from the charge the positive copy's supply delivered."""
    value = -scalars["charge"] * scalars["vdd"] * 1e15
    if value <= 0:
        raise BadRun("the positive copy's supply delivered no charge")
    return value


def trip_point(search, trials, vdd):
    """Trip point in mV, the middle of the narrowest bracket the trials leave.

    A swing of rb over sb beyond vdd/4 either way is a decision. Every input
    that decided high must lie above every input that decided low.
    """
    lower, upper = search
    highs = []
    lows = []
    for vin, swing in trials:
        if abs(swing) < vdd / 4:
            raise BadRun(f"no decision at {vin * 1e3:.4f} mV (rb - sb = {swing:.3f} V)")
        (highs if swing > 0 else lows).append(vin)
    if highs and lows and max(lows) >= min(highs):
        raise BadRun("the decisions do not order with the input")
    if not highs or not lows:
        raise BadRun(f"every trial decided the same way, so the trip point lies outside "
                     f"{lower * 1e3:.2f} to {upper * 1e3:.2f} mV")
    lower = max([lower, *lows])
    upper = min([upper, *highs])
    return 500 * (lower + upper)


def figures(scalars, search, trials):
    positive, negative, slower = decision_times(scalars)
    return {
        "time_pos_ns": positive,
        "time_neg_ns": negative,
        "time_ns": slower,
        "energy_fj": energy(scalars),
        "trip_mv": trip_point(search, trials, scalars["vdd"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="the file the deck wrote, decision.txt in the run's folder")
    args = parser.parse_args(argv)
    try:
        found = figures(*read_raw(args.raw))
    except BadRun as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
