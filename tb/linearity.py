#!/usr/bin/env python3
"""INL and DNL per code from the code density of a long coherent sine, on the model or from a file of codes."""

import argparse
import datetime
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

TB = Path(__file__).resolve().parent
ROOT = TB.parent
sys.path.insert(0, str(TB))
import model  # noqa: E402
import model_params  # noqa: E402

BITS = 10
CODES = 2**BITS
RATE = 250e3

# The sine overdrives the converter's own range so both end codes are hit,
# while each pin stays inside 0 to vref.
OVERDRIVE = 1.015
CYCLES = 7
TONE_STEP_NS = 250
# below this a mid-scale code gets about ten hits
SHORTEST = 2**14


class LinearityError(Exception):
    pass


def histogram(codes):
    codes = np.asarray(codes)
    if len(codes) < SHORTEST:
        raise LinearityError(f"{len(codes)} codes, at least {SHORTEST} are needed for a code density test")
    if codes.min() < 0 or codes.max() >= CODES:
        raise LinearityError(f"a code lies outside 0..{CODES - 1}")
    return np.bincount(codes.astype(int), minlength=CODES)


def code_density(codes):
    """DNL and INL in LSB of codes 1 to 2^BITS - 2 from a sine that overdrives both ends.

    The transition levels come from the cumulative histogram through the
    sine's arccosine, in units of its amplitude. The LSB is the mean width
    between the first and last transitions, so INL is taken against the
    line through the end transitions and gain and offset drop out.
    """
    counts = histogram(codes)
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the record reaches neither or only one end code, so the sine does not overdrive the range")
    below = np.cumsum(counts)[:-1]
    levels = -np.cos(math.pi * below / counts.sum())
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    dnl = np.diff(levels) / lsb - 1
    inl = (levels[:-1] - levels[0]) / lsb - np.arange(CODES - 2)
    return dnl, inl


def peak(values):
    """(code, value) of the largest magnitude; codes start at 1."""
    index = int(np.argmax(np.abs(values)))
    return index + 1, float(values[index])


def write_table(path, dnl, inl, label):
    lines = [f"# {label}", "# code dnl_lsb inl_lsb"]
    lines += [f"{code} {d:.4f} {i:.4f}" for code, d, i in zip(range(1, CODES - 1), dnl, inl)]
    Path(path).write_text("\n".join(lines) + "\n")


def commit():
    """Short commit of the worktree, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return f"{head} with local changes" if changed else head


def run_sine(params_path, workdir, conversions, seed=1):
    """Trim task, then the slow sine on the model; the codes it wrote and the tone's frequency and amplitude."""
    if conversions & (conversions - 1):
        raise LinearityError(f"{conversions} conversions, a power of two is needed for a coherent record")
    params = model_params.read_params(params_path)
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    amplitude = model.full_scale(params, vref) * OVERDRIVE
    if amplitude >= vref:
        raise LinearityError(f"an amplitude of {amplitude:.4f} V would take a pin outside 0 to {vref} V")
    frequency = CYCLES / conversions * RATE
    vvp = model.compile_model(workdir)
    # the record is bounded by its count, so the run is given no time limit
    _, found = model.run_model(vvp, params_path, Path(workdir) / "sine_codes.txt", conversions, seed,
                               "+trim_task", f"+tone_amplitude={amplitude:.9f}", f"+tone_frequency={frequency:.9f}",
                               f"+tone_step_ns={TONE_STEP_NS}", timeout=None)
    return [code for _, _, code in found], frequency, amplitude


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--params", help="run the model with this parameter file")
    source.add_argument("--codes", help="take the codes from the last column of this file")
    parser.add_argument("--conversions", type=int, default=2**18)
    parser.add_argument("--corner", default="", help="named in the table's header")
    parser.add_argument("--out", required=True, help="table of DNL and INL per code")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # taken before the run, which can outlast edits to the worktree
    made = f"commit {commit()}, {datetime.date.today().isoformat()}"
    try:
        if args.params:
            found, frequency, amplitude = run_sine(Path(args.params).resolve(), out.parent, args.conversions)
            stimulus = (f"sine of {amplitude:.4f} V at {frequency:.4f} Hz, {CYCLES} periods, "
                        f"parameters {args.params}")
        else:
            found = model.read_codes(args.codes, args.conversions)
            found = [code for _, _, code in found]
            stimulus = f"codes from {args.codes}"
        dnl, inl = code_density(found)
    except (LinearityError, model.ModelError, model_params.BlockRunError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    label = f"model, {args.corner or 'corner not given'}, {len(found)} conversions, {stimulus}, {made}"
    write_table(out, dnl, inl, label)
    inl_code, inl_peak = peak(inl)
    dnl_code, dnl_peak = peak(dnl)
    print(f"# {label}")
    print(f"conversions = {len(found)}")
    print(f"peak_inl_lsb = {inl_peak:.4f}")
    print(f"peak_inl_code = {inl_code}")
    print(f"peak_dnl_lsb = {dnl_peak:.4f}")
    print(f"peak_dnl_code = {dnl_code}")
    print(f"missing_codes = {int(np.sum(histogram(found)[1:-1] == 0))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
