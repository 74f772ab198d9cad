#!/usr/bin/env python3
"""Figures of the sampler bench, from the waveforms that tb/sampler.sp writes."""

import argparse
import sys
from pathlib import Path

import numpy as np

from codes import BadRun, crossings, read_table

LSB = 2 / 1024
RSOURCE = 1e3
BEND_INPUTS = 11
SWEEP_INPUTS = 11
BITS = 10
CASES = 5
TIMING = ("t_step", "t_swing", "t_bit", "d_first", "d_step", "t_first", "t_period", "t_ron")
READ_AFTER_OPENING = 60e-9

# drain, gate, source and bulk of each sampler device, as nodes of one side
DEVICES = {
    "MS": ("top", "gate", "vin", "vss"),
    "MP": ("top", "sample_b", "vin", "vdd"),
    "MI": ("vin", "sample_e", "boot_n", "vss"),
    "MJ": ("boot_n", "sample_d", "vin", "vdd"),
    "CB": ("boot_p", "boot_n", "boot_n", "boot_n"),
    "MC": ("boot_p", "gate", "vdd", "boot_p"),
    "MB": ("boot_n", "sample_d", "vss", "vss"),
    "MT": ("gate", "boot_g", "boot_p", "boot_p"),
    "MK": ("boot_g", "gate", "boot_p", "boot_p"),
    "MN1": ("boot_g", "sample", "boot_n", "vss"),
    "MN2": ("boot_g", "gate", "boot_n", "vss"),
    "MR": ("gate", "vdd", "gate_mid", "vss"),
    "MD": ("gate_mid", "sample_b", "vlow", "vss"),
    "MM": ("gate_mid", "sample_b", "vdd", "vdd"),
    "MIP": ("sample_b", "sample", "vdd", "vdd"),
    "MIN": ("sample_b", "sample", "vss", "vss"),
    "MIP2": ("sample_d", "sample", "vdd", "vdd"),
    "MIN2": ("sample_d", "sample", "vss", "vss"),
    "CS": ("sample_d", "vss", "vss", "vss"),
    "MEP": ("sample_e", "sample_d", "vdd", "vdd"),
    "MEN": ("sample_e", "sample_d", "vss", "vss"),
    "CQ": ("sample", "vss", "vss", "vss"),
    "MLP": ("late_b", "sample", "vdd", "vdd"),
    "MLN": ("late_b", "sample", "vss", "vss"),
    "CLATE": ("late_b", "vss", "vss", "vss"),
    "MAP": ("release_b", "late_b", "vdd", "vdd"),
    "MAN": ("release_b", "late_b", "vss", "vss"),
    "MFP": ("release", "release_b", "vdd", "vdd"),
    "MFN": ("release", "release_b", "vss", "vss"),
    "MHP": ("tie", "release", "vdd", "vdd"),
    "MHN": ("tie", "release", "vlow", "vss"),
    "MTIE": ("vss", "tie", "vlow", "vss"),
    "MQP": ("kick", "late_b", "vdd", "vdd"),
    "MQN": ("kick", "late_b", "vss", "vss"),
    "CKICK": ("vlow", "kick", "kick", "kick"),
    "CHOLD": ("vlow", "vss", "vss", "vss"),
    "MKH": ("release", "release", "boot_g", "vss"),
    "MKE": ("late_b", "late_b", "boot_g", "vss"),
}


def read_timing(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BadRun(f"cannot read {path}: {error}") from None
    timing = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        try:
            name, value = words
            timing[name] = float(value)
        except ValueError:
            raise BadRun(f"{path} has a garbled line: {line!r}") from None
    missing = [name for name in TIMING if name not in timing]
    if missing:
        raise BadRun(f"{path} lacks {', '.join(missing)}")
    return timing


def read_case(path):
    table = read_table(path)
    if not all(np.all(np.isfinite(values)) for values in table.values()):
        raise BadRun(f"{path} holds a value that is not finite")
    return table


def wave(table, node, side=None):
    """One node of the bench, by its name in the sampler schematic and the side it sits on."""
    if node in ("vdd", "vss"):
        name = f"v({node})"
    elif node == "sample":
        name = "v(xcore.sample_a)"
    elif node == "top":
        name = f"v(xcore.top{side})"
    elif node in ("vin", "src"):
        name = f"v({node}{side})"
    else:
        name = f"v(xcore.xsample_{side}.{node})"
    if name not in table:
        raise BadRun(f"the waveform has no column {name}")
    return table[name]


def differential(table, node):
    return wave(table, node, "p") - wave(table, node, "n")


def at(time, values, moment):
    """Value at a moment, interpolated as ngspice's find ... at= does."""
    if not time[0] <= moment <= time[-1]:
        raise BadRun(f"{moment * 1e9:.1f} ns lies outside the run")
    return float(np.interp(moment, time, values))


def integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([at(time, values, start)], values[inside], [at(time, values, stop)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def openings(table, count):
    """Times where sample falls through half the supply, the first count of them."""
    time = table["time"]
    half = wave(table, "vdd")[0] / 2
    found = crossings(time, wave(table, "sample"), half, rising=False)
    if len(found) < count:
        raise BadRun(f"sample falls {len(found)} times, {count} expected")
    return found[:count]


def line_residuals(inputs, outputs):
    """Slope, offset and residuals of the least-squares line, residuals in LSB."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) < 3 or np.ptp(inputs) == 0:
        raise BadRun("a line fit needs three or more distinct inputs")
    slope, offset = np.polyfit(inputs, outputs, 1)
    return float(slope), float(offset), (outputs - offset - slope * inputs) / LSB


def bend(table, timing):
    time = table["time"]
    held = differential(table, "top")
    inputs = timing["d_first"] + timing["d_step"] * np.arange(BEND_INPUTS)
    sampled = [at(time, held, moment + READ_AFTER_OPENING) for moment in openings(table, BEND_INPUTS)]
    slope, offset, residuals = line_residuals(inputs, sampled)
    return {"bend_lsb": float(np.max(np.abs(residuals))), "bend_gain": slope, "bend_offset_v": offset}, residuals


def droop(time, held, opened, t_bit):
    """Signed change of the held differential from bit 9 to bit 0, in volts.

    Each bit cycle contributes its rate after the DAC step has settled, times the cycle, so the
    DAC steps themselves do not count.
    """
    total = 0.0
    for bit in range(1, BITS):
        start = opened + bit * t_bit + 30e-9
        stop = opened + (bit + 1) * t_bit - 1e-9
        total += (at(time, held, stop) - at(time, held, start)) / (stop - start) * t_bit
    return total


def on_resistance(table, side, moment):
    """Switch voltage over the current in the source resistor, from the 10 mV step at moment."""
    time = table["time"]
    before, after = moment - 1e-9, moment + 5e-9
    source, pin, top = (wave(table, node, side) for node in ("src", "vin", "top"))
    drop = [at(time, source, t) - at(time, pin, t) for t in (before, after)]
    across = [at(time, pin, t) - at(time, top, t) for t in (before, after)]
    current = (drop[1] - drop[0]) / RSOURCE
    if current == 0:
        raise BadRun(f"no step current on side {side} at {moment * 1e9:.1f} ns")
    resistance = (across[1] - across[0]) / current
    if resistance <= 0:
        raise BadRun(f"side {side} gives {resistance:.4g} ohm at {moment * 1e9:.1f} ns")
    return resistance


def sweep(table, timing):
    """(input, side, on-resistance) at each 10 mV step of the on-resistance sweep."""
    time = table["time"]
    half = wave(table, "vdd")[0] / 2
    found = []
    for index in range(SWEEP_INPUTS):
        moment = timing["t_first"] + index * timing["t_period"] + timing["t_ron"]
        if min(at(time, wave(table, "sample"), t) for t in (moment - 1e-9, moment + 5e-9)) < half:
            raise BadRun(f"the switch is not tracking at the step at {moment * 1e9:.1f} ns")
        for side in ("p", "n"):
            level = at(time, wave(table, "src", side), moment + 5e-9)
            found.append((level, side, on_resistance(table, side, moment)))
    return found


def top_capacitance(table, moment):
    """Charge of the step into the positive top plate over the plate's voltage change.

    This serves the feedthrough estimate only. It reads about 10% low, because the coarse time
    steps of the run miss part of the charging current.
    """
    time = table["time"]
    start, stop = moment - 1e-9, moment + 300e-9
    current = (wave(table, "src", "p") - wave(table, "vin", "p")) / RSOURCE
    charge = integral(time, current, start, stop)
    top = wave(table, "top", "p")
    rise = at(time, top, stop) - at(time, top, start)
    if rise == 0:
        raise BadRun("the top plate did not follow the step")
    return charge / rise


def stress(table):
    """Largest voltage between drain, gate and source of any device, and against the bulk."""
    between, bulk = 0.0, 0.0
    for side in ("p", "n"):
        for nodes in DEVICES.values():
            volts = [wave(table, node, side) for node in nodes]
            for first in range(3):
                for other in range(first + 1, 4):
                    peak = float(np.max(np.abs(volts[first] - volts[other])))
                    if other < 3:
                        between = max(between, peak)
                    else:
                        bulk = max(bulk, peak)
    return between, bulk


def vlow_span(table, opened, end):
    """vlow of each side where the held plates are first read after opening, and at the end of that hold."""
    time = table["time"]
    found = {}
    for side in ("p", "n"):
        vlow = wave(table, "vlow", side)
        found[side] = (at(time, vlow, opened + READ_AFTER_OPENING), at(time, vlow, end))
    return found


def bend_holds(table):
    """vlow spans of the bend sweep's holds, each ending 5 ns before sample rises again or the run ends."""
    time = table["time"]
    half = wave(table, "vdd")[0] / 2
    rises = crossings(time, wave(table, "sample"), half, rising=True)
    spans = []
    for opened in openings(table, BEND_INPUTS):
        later = rises[rises > opened]
        end = later[0] - 5e-9 if len(later) else time[-1] - 1e-9
        spans.append(vlow_span(table, opened, end))
    return spans


def kick(spans):
    """Smallest depth of vlow below vss as a hold starts, and its largest move over a hold, both in V."""
    if not spans:
        raise BadRun("no hold to read vlow in")
    depth = min(-start for span in spans for start, _ in span.values())
    drift = max(abs(end - start) for span in spans for start, end in span.values())
    return depth, drift


def hold_case(table, timing):
    """Droop, boot voltage, gate overdrive, on-resistance and top-plate capacitance of one hold case."""
    time = table["time"]
    opened = openings(table, 1)[0]
    found = {"droop": droop(time, differential(table, "top"), opened, timing["t_bit"])}
    boot = wave(table, "boot_p", "p") - wave(table, "boot_n", "p")
    found["boot"] = at(time, boot, timing["t_step"] - 1e-6)
    found["overdrive"] = min(
        at(time, wave(table, "gate", side) - wave(table, "vin", side), opened - 10e-9) for side in ("p", "n")
    )
    found["ron"] = {side: on_resistance(table, side, timing["t_step"]) for side in ("p", "n")}
    found["ctop"] = top_capacitance(table, timing["t_step"])
    found["vlow"] = vlow_span(table, opened, opened + BITS * timing["t_bit"])
    return found


def feedthrough(table, timing, rate, ctop):
    """Drain-source capacitance from the input swing during hold, with the droop rate taken out."""
    time = table["time"]
    before, after = timing["t_swing"] - 20e-9, timing["t_swing"] + 200e-9
    held, driven = differential(table, "top"), differential(table, "vin")
    moved = at(time, held, after) - at(time, held, before)
    swing = at(time, driven, after) - at(time, driven, before)
    if swing == 0:
        raise BadRun("the input did not swing during hold")
    return ctop * (moved - rate * (after - before)) / swing


def figures(folder):
    folder = Path(folder)
    timing = read_timing(folder / "sampler_timing.txt")
    tables = [read_case(folder / f"sampler_case{case}.txt") for case in range(CASES)]
    supply = wave(tables[0], "vdd")[0]

    result, residuals = bend(tables[0], timing)
    holds = [hold_case(table, timing) for table in tables[1:4]]
    for name, found in zip(("mid", "full", "swing"), holds):
        result[f"droop_{name}_lsb"] = abs(found["droop"]) / LSB

    swept = sweep(tables[4], timing)
    values = [ron for _, _, ron in swept] + [found["ron"][side] for found in holds[:2] for side in ("p", "n")]
    result["ron_ohm"] = max(values)
    result["ron_min_ohm"] = min(values)
    result["ron_variation_pct"] = 100 * (max(values) / min(values) - 1)
    result["ron_vin_0p5_ohm"] = holds[0]["ron"]["p"]
    result["ron_vin_high_ohm"] = holds[1]["ron"]["p"]
    result["ron_vin_low_ohm"] = holds[1]["ron"]["n"]

    swing = holds[2]
    rate = swing["droop"] / ((BITS - 1) * timing["t_bit"])
    result["cds_ff"] = abs(feedthrough(tables[3], timing, rate, swing["ctop"])) * 1e15
    spans = {f"bend input {timing['d_first'] + index * timing['d_step']:+.3f} V": span
             for index, span in enumerate(bend_holds(tables[0]))}
    spans.update({f"droop {name}": found["vlow"] for name, found in zip(("mid", "full", "swing"), holds)})
    depth, drift = kick(list(spans.values()))
    result["kick_mv"] = 1e3 * depth
    result["kick_ratio"] = depth / supply
    result["kick_drift_mv"] = 1e3 * drift
    result["boot_v"] = holds[0]["boot"]
    result["gate_overdrive_v"] = min(holds[0]["overdrive"], holds[1]["overdrive"])

    peaks = [stress(table) for table in tables]
    result["stress_v"] = max(peak for peak, _ in peaks)
    result["stress_ratio"] = result["stress_v"] / supply
    result["junction_v"] = max(peak for _, peak in peaks)
    result["cases_run"] = len(tables)
    return result, residuals, swept, spans


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder that holds sampler_timing.txt and sampler_case*.txt")
    args = parser.parse_args(argv)
    try:
        result, residuals, swept, spans = figures(args.folder)
    except BadRun as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("* sampled differential off its line, LSB, from the lowest input up: " + " ".join(f"{value:.4f}" for value in residuals))
    for name, span in spans.items():
        print(f"* vlow at the start and end of the hold, {name}: "
              + ", ".join(f"{side} {start:+.4f} to {end:+.4f} V" for side, (start, end) in span.items()))
    for level, side, ron in sorted(swept):
        print(f"* on-resistance with vin{side} at {level:.3f} V: {ron:.1f} ohm")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
