#!/usr/bin/env python3
"""Output codes of a whole-converter run, scored against a line, a sine or mid-scale."""

import argparse
import math
import os
import sys

import numpy as np

BITS = 10


class BadRun(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BadRun(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise BadRun(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise BadRun(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BadRun(f"{path} has rows of another width than its header")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    inner = [key for key in table if key.endswith(f".{name})")]
    if len(inner) == 1:
        return table[inner[0]]
    raise BadRun(f"the waveform has no column {name}")


def crossings(time, wave, level, rising):
    """Times where the wave crosses the level in one direction, linearly interpolated."""
    above = wave > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    found = []
    for index in edges:
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(found)


def value_at(time, wave, moment):
    return float(np.interp(moment, time, wave))


def conversions(table, vdd, settle=60e-9):
    """(sampling instant, differential input then, code) for each valid pulse."""
    time = column(table, "time")
    level = vdd / 2
    opened = crossings(time, column(table, "sample"), level, rising=False)
    loaded = crossings(time, column(table, "valid"), level, rising=True)
    if len(loaded) == 0:
        raise BadRun("valid never rose")
    bits = [column(table, f"code{bit}") for bit in range(BITS)]
    vin = column(table, "vinp") - column(table, "vinn")
    found = []
    for moment in loaded:
        before = opened[opened < moment]
        if len(before) == 0:
            raise BadRun(f"valid rose at {moment * 1e6:.3f} us with no sampling edge before it")
        taken = before[-1]
        read = moment + settle
        if read > time[-1]:
            raise BadRun("the run ends before the last code can be read")
        levels = [value_at(time, wave, read) for wave in bits]
        if any(level * 0.2 < volts < level * 1.8 for volts in levels):
            raise BadRun(f"a code bit sits between the rails at {read * 1e6:.3f} us")
        code = sum(int(volts > level) << bit for bit, volts in enumerate(levels))
        found.append((taken, value_at(time, vin, taken), code))
    return found


def line_fit(inputs, codes):
    """Slope, intercept and largest residual of the least-squares line."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    if len(inputs) < 3 or np.ptp(inputs) == 0:
        raise BadRun("a line fit needs three or more distinct inputs")
    slope, intercept = np.polyfit(inputs, codes, 1)
    residual = codes - (slope * inputs + intercept)
    return slope, intercept, float(np.max(np.abs(residual)))


def sine_basis(times, frequency):
    phase = 2 * math.pi * frequency * np.asarray(times, float)
    return np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])


def sine_fit(times, codes, frequency):
    """Three-parameter fit at a known frequency: amplitude, offset and largest residual."""
    times, codes = np.asarray(times, float), np.asarray(codes, float)
    if len(times) < 4:
        raise BadRun("a sine fit needs four or more codes")
    basis = sine_basis(times, frequency)
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ weights
    return float(math.hypot(weights[0], weights[1])), float(weights[2]), float(np.max(np.abs(residual)))


def sine_gain(times, inputs, codes, frequency):
    """Codes per volt of the tone, signed: the code fit projected on the input's phase."""
    basis = sine_basis(times, frequency)
    drive, *_ = np.linalg.lstsq(basis, np.asarray(inputs, float), rcond=None)
    answer, *_ = np.linalg.lstsq(basis, np.asarray(codes, float), rcond=None)
    power = drive[0] ** 2 + drive[1] ** 2
    if power == 0:
        raise BadRun("the input holds no tone at the given frequency")
    return float((answer[0] * drive[0] + answer[1] * drive[1]) / power)


def cubic_hd3(inputs, codes, backoff_db=0.5):
    """Third harmonic in dBc that the fitted cubic gives for a tone backoff_db below full scale.

    Full scale is where the fitted slope spans the 2^BITS codes, so it follows the gain.
    """
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    if len(inputs) < 5 or len(np.unique(inputs)) < 5:
        raise BadRun("a cubic fit needs five or more distinct inputs")
    cubic, _, linear, _ = np.polyfit(inputs, codes, 3)
    if linear == 0:
        raise BadRun("the fitted transfer has no slope")
    amplitude = 10 ** (-backoff_db / 20) * 2 ** (BITS - 1) / abs(linear)
    third = abs(cubic) * amplitude**3 / 4
    fundamental = abs(linear * amplitude + 0.75 * cubic * amplitude**3)
    if third == 0:
        return -math.inf
    return 20 * math.log10(third / fundamental)


def report(kind, found, frequency, vref, expected):
    if len(found) < expected:
        raise BadRun(f"{len(found)} codes, {expected} expected")
    times, inputs, codes = zip(*found)
    nominal = 2**BITS / (2 * vref)
    figures = {"conversions": len(found)}
    if kind == "trimmed":
        figures["code_from_mid"] = max(abs(code - 2 ** (BITS - 1)) for code in codes)
    elif kind == "sine":
        amplitude, offset, worst = sine_fit(times, codes, frequency)
        gain = sine_gain(times, inputs, codes, frequency) / nominal
        figures |= {"fit_error_lsb": worst, "amplitude_codes": amplitude, "offset_codes": offset, "gain_ratio": gain}
    else:
        slope, intercept, worst = line_fit(inputs, codes)
        name = "max_error_lsb" if kind == "transfer" else "code_error_lsb"
        figures |= {name: worst, "gain_ratio": slope / nominal, "offset_lsb": intercept - 2 ** (BITS - 1)}
        if kind == "transfer":
            figures["hd3_dbc"] = cubic_hd3(inputs, codes)
    for index, (taken, vin, code) in enumerate(found):
        print(f"* conversion {index}: sampled at {taken * 1e6:.4f} us, input {vin * 1e3:+.3f} mV, code {code}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("kind", choices=["transfer", "sine", "system", "trimmed"])
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--frequency", type=float)
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vref", type=float, default=os.environ.get("SIGNOFF_VREF", 1.0))
    args = parser.parse_args(argv)
    if args.vdd is None:
        parser.error("the supply is unknown: give --vdd or SIGNOFF_VDD")
    if args.kind == "sine" and not args.frequency:
        parser.error("a sine fit needs --frequency")
    try:
        figures = report(args.kind, conversions(read_table(args.table), float(args.vdd)), args.frequency, float(args.vref), args.conversions)
    except BadRun as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
