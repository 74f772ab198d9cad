#!/usr/bin/env python3
"""Settling time of the top plate after the MSB discharge, from the waveform of tb/dac_settle.sp."""

import argparse
import sys

import numpy as np

from codes import BadRun, crossings, read_table

LSB = 2 / 1024
BAND = 0.1 * LSB
MARGIN = 10e-9
TAIL = 200e-9


def column(table, name):
    if name not in table:
        raise BadRun(f"the waveform has no column {name}")
    return table[name]


def read_run(path):
    table = read_table(path)
    if not all(np.all(np.isfinite(values)) for values in table.values()):
        raise BadRun(f"{path} holds a value that is not finite")
    return table


def settling(table):
    """Time from the driver input's edge until the top plate stays within BAND of its final course.

    The final course is a straight line fitted to the last TAIL of the run, so the
    held plate's leakage drift, which the sampler's droop rows judge, is not read
    as settling. The start is taken 10 ns before the edge.
    """
    time, top = column(table, "time"), column(table, "v(top)")
    half = column(table, "v(vdd)")[0] / 2
    edges = crossings(time, column(table, "v(d8)"), half, rising=True)
    if len(edges) == 0:
        raise BadRun("the MSB driver input never rose")
    edge = edges[0]
    if edge - MARGIN < time[0]:
        raise BadRun("the MSB driver input rose at the start of the run")
    start = float(np.interp(edge - MARGIN, time, top))

    # final course
    tail = (time >= time[-1] - TAIL) & (time <= time[-1] - MARGIN)
    if tail.sum() < 3 or time[-1] - TAIL < edge:
        raise BadRun("the run ends too soon after the edge for a final course")
    slope, intercept = np.polyfit(time[tail] - edge, top[tail], 1)
    course = intercept + slope * (time - edge)
    if np.max(np.abs(top[tail] - course[tail])) > BAND / 2:
        raise BadRun("the top plate is still moving at the end of the run")

    error = np.abs(top - course)
    outside = np.flatnonzero((error > BAND) & (time >= edge))
    if len(outside) == 0:
        raise BadRun("the top plate never left the band around its final value")
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] >= time[-1] - TAIL:
        raise BadRun("the top plate is still outside the band at the end of the run")
    t0, t1, e0, e1 = time[last], time[last + 1], error[last], error[last + 1]
    settled = t0 + (e0 - BAND) / (e0 - e1) * (t1 - t0)
    return settled - edge, start - intercept, slope


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="dac_settle.txt of the run")
    args = parser.parse_args(argv)
    try:
        settle, step, drift = settling(read_run(args.table))
    except BadRun as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.6g}")
    print(f"step_v = {step:.6g}")
    print(f"drift_mv_per_us = {drift * 1e3 * 1e-6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
