#!/usr/bin/env python3
"""Datasheet plots from a signoff run folder and the model's tone and linearity runs."""

import argparse
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import model  # noqa: E402
import spectrum  # noqa: E402

LIMITS = ROOT / "signoff/kotsar.limits.toml"
SIZE_IN = (6.0, 3.5)
DPI = 100
LARGEST_PNG = 100_000
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CONVERSION = re.compile(r"^\* conversion (\d+): sampled at (\S+) us, input (\S+) mV, code (\d+)$")
PAIR = re.compile(r"^\* sampled at (\S+) us: transistors (\d+), model (\d+)$")
ROW = re.compile(r"^(\d+) (\S+) (\S+)$")
HEADER = re.compile(r"^model, (\w+), (\d+) conversions, ")


class PlotError(Exception):
    pass


# reading the runs

def read_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise PlotError(f"{path} is empty")
    return text.splitlines()


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}: {line!r} holds no number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {line!r} is not finite")
    return value


def printed_figures(path):
    """{name: value} of the 'name = value' lines a bench printed.

    Other lines are the simulator's own and are passed over, but a line with
    ' = ' that does not read as a name and a number fails.
    """
    figures = {}
    for line in read_lines(path):
        text = line.strip()
        if " = " not in text or text.startswith("#"):
            continue
        match = FIGURE.match(text)
        if not match:
            raise PlotError(f"{path}: {line!r} is not 'name = value'")
        figures[match.group(1)] = number(match.group(2), path, line)
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path} gives no {name}")
    return figures[name]


def transfer_codes(path):
    """(input in mV, transistor code, model code) of each conversion the transfer bench printed, by input."""
    inputs = {}
    pairs = []
    for line in read_lines(path):
        if line.startswith("* conversion"):
            match = CONVERSION.match(line)
            if not match:
                raise PlotError(f"{path}: {line!r} is garbled")
            inputs[match.group(2)] = number(match.group(3), path, line)
        elif line.startswith("* sampled at"):
            match = PAIR.match(line)
            if not match:
                raise PlotError(f"{path}: {line!r} is garbled")
            pairs.append((match.group(1), int(match.group(2)), int(match.group(3))))
    if not pairs:
        raise PlotError(f"{path} pairs no transistor and model codes")
    found = []
    for taken, transistors, modelled in pairs:
        if taken not in inputs:
            raise PlotError(f"{path}: the pair sampled at {taken} us has no conversion line")
        found.append((inputs[taken], transistors, modelled))
    return sorted(found)


def linearity_table(path):
    """The table's header and arrays of code, DNL and INL in LSB."""
    lines = read_lines(path)
    header = lines[0].lstrip("# ").strip()
    if not lines[0].startswith("#") or not HEADER.match(header):
        raise PlotError(f"{path} does not begin with the model run's description")
    rows = []
    for line in lines[1:]:
        if line.startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise PlotError(f"{path}: {line!r} is not 'code dnl inl'")
        rows.append((int(match.group(1)), number(match.group(2), path, line), number(match.group(3), path, line)))
    codes = [row[0] for row in rows]
    if codes != list(range(1, 2**spectrum.BITS - 1)):
        raise PlotError(f"{path} does not hold codes 1 to {2**spectrum.BITS - 2} in order")
    table = np.array(rows)
    return header, table[:, 0], table[:, 1], table[:, 2]


def worst_corner(sndr_by_corner):
    """The corner of the lowest SNDR."""
    if not sndr_by_corner:
        raise PlotError("no model tone to choose a corner from")
    return min(sndr_by_corner, key=sndr_by_corner.get)


def settings(limits_path=LIMITS):
    """Corners, decision common modes, trim samples and their common mode, and the limits drawn."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
        rows = {row["name"]: row for row in limits["spec"]}
        found = {
            "corners": [corner["name"] for corner in limits["corner"]],
            "vcm": [float(value) for value in rows["decision_time"]["at"]["vcm"]],
            "decision_max_ns": float(rows["decision_time"]["max"]),
            "trim_samples": int(rows["offset_trimmed"]["samples"]),
            "trim_vcm": float(rows["offset_trimmed"]["at"]["vcm"]),
            "offset_limits_mv": (float(rows["offset_trimmed"]["min"]), float(rows["offset_trimmed"]["max"])),
        }
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"cannot take the corners and limits from {limits_path}: {error!r}") from None
    return found


def bench_folder(run, bench, name):
    folder = Path(run) / "kotsar" / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"the run has no {folder}")
    return folder


def decision_times(run, corners, vcms):
    """{corner: [(vcm, worst, rising, falling)]} in V and ns."""
    found = {}
    for corner in corners:
        found[corner] = []
        for vcm in vcms:
            path = bench_folder(run, "decision", f"{corner}_vcm_{vcm}") / "post.log"
            figures = printed_figures(path)
            found[corner].append((vcm, *(figure(figures, name, path) for name in ("time_ns", "time_pos_ns", "time_neg_ns"))))
    return found


def trim_offsets(run, corners, samples, vcm):
    """{corner: [(sample, offset before trim, offset after)]} in mV."""
    found = {}
    for corner in corners:
        found[corner] = []
        for sample in range(1, samples + 1):
            path = bench_folder(run, "trim", f"{corner}_vcm_{vcm}_sample_{sample}") / "command.log"
            figures = printed_figures(path)
            found[corner].append((sample, figure(figures, "offset_before_mv", path), figure(figures, "offset_after_mv", path)))
    return found


def model_tones(folder, corners):
    """{corner: (printed figures, codes)} of the model's tone runs, one folder a corner."""
    found = {}
    for corner in corners:
        path = Path(folder) / corner / "tone.txt"
        figures = printed_figures(path)
        figure(figures, "sndr_db", path)
        try:
            taken = model.read_codes(Path(folder) / corner / "tone_codes.txt", model.RECORD)
        except model.ModelError as error:
            raise PlotError(str(error)) from None
        found[corner] = (figures, np.array([code for _, _, code in taken], dtype=float))
    return found


def commit(folder):
    try:
        return subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return ""


def run_name(run):
    made = commit(run)
    return f"signoff run of commit {made}" if made else f"signoff run in {Path(run).resolve()}"


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def finish(plt, fig, path, footnote):
    lines = textwrap.wrap(footnote, 150)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.025 + 0.025 * len(lines), 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > LARGEST_PNG:
        raise PlotError(f"{path} is {size} bytes, more than {LARGEST_PNG}")


def draw_spectrum(plt, path, corner, figures, codes, footnote):
    count = len(codes)
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / (count * 2 ** (spectrum.BITS - 1) / 2) ** 2)
    frequency_khz = np.arange(len(power)) * model.RATE / count / 1e3
    fig, axis = plt.subplots(figsize=SIZE_IN)
    axis.plot(frequency_khz[1:], level[1:], lw=0.6, color=COLOURS.get(corner, "k"))
    axis.set_xlim(0, model.RATE / 2e3)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Power (dBFS)")
    axis.set_title(f"Output spectrum of the model at {corner}, the lowest SNDR of the nominal corners")
    axis.text(0.02, 0.95, f"SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB, "
              f"ENOB {figures['enob']:.2f}\n{count} conversions, tone at bin {model.TONE_BIN}, no window",
              transform=axis.transAxes, va="top", fontsize=7)
    axis.grid(alpha=0.3)
    finish(plt, fig, path, footnote)


def draw_linearity(plt, path, header, codes, dnl, inl, footnote):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    top.plot(codes, dnl, lw=0.5, color="tab:blue")
    top.set_ylabel("DNL (LSB)")
    corner, record = HEADER.match(header).groups()
    top.set_title(f"INL and DNL of the model at {corner}, code density of {int(record)} conversions")
    bottom.plot(codes, inl, lw=0.7, color="tab:red")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("Output code")
    bottom.set_xlim(0, 2**spectrum.BITS)
    for axis, values, name in ((top, dnl, "DNL"), (bottom, inl, "INL")):
        index = int(np.argmax(np.abs(values)))
        axis.text(0.01, 0.9, f"peak {name} {values[index]:+.2f} LSB at code {int(codes[index])}",
                  transform=axis.transAxes, va="top", fontsize=7,
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
        axis.axhline(0, color="0.5", lw=0.5)
        axis.grid(alpha=0.3)
    finish(plt, fig, path, footnote)


def draw_transfer(plt, path, transfers, footnote):
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN)
    shift = {corner: (index - 1) * 20 for index, corner in enumerate(transfers)}
    for corner, found in transfers.items():
        inputs, transistors, modelled = (np.array(column) for column in zip(*found))
        colour = COLOURS.get(corner)
        left.plot(inputs, transistors, "o", mfc="none", color=colour, ms=5, label=f"{corner} transistors")
        left.plot(inputs, modelled, "+", color=colour, ms=7, label=f"{corner} model")
        right.plot(inputs + shift[corner], modelled - transistors, "o", color=colour, ms=4, label=corner)
    left.set_xlabel("Differential input (mV)")
    left.set_ylabel("Output code")
    left.set_title("Transfer, transistors and model")
    left.legend(ncol=1, loc="upper left", fontsize=6)
    right.set_xlabel("Differential input (mV), corners 20 mV apart")
    right.set_ylabel("Model less transistors (LSB)")
    right.set_title("Model less transistors")
    right.set_ylim(-2.5, 2.5)
    right.axhline(0, color="0.5", lw=0.5)
    right.legend(loc="upper left", fontsize=6)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    finish(plt, fig, path, footnote)


def draw_decision(plt, path, times, limit_ns, footnote):
    fig, axis = plt.subplots(figsize=SIZE_IN)
    for corner, rows in times.items():
        vcm, worst, rising, falling = (np.array(column) for column in zip(*rows))
        colour = COLOURS.get(corner)
        axis.fill_between(vcm, np.minimum(rising, falling), worst, color=colour, alpha=0.25, lw=0)
        axis.plot(vcm, worst, "o-", color=colour, label=corner)
    axis.axhline(limit_ns, color="k", ls="--", lw=0.8, label="limit")
    axis.set_xlabel("Input common mode (V)")
    axis.set_ylabel("Decision time (ns)")
    axis.set_ylim(0, limit_ns * 1.2)
    axis.set_title("Decision time at 0.98 mV, extracted comparator (line slower sign, band both)")
    axis.legend(ncol=4, loc="upper left")
    axis.grid(alpha=0.3)
    finish(plt, fig, path, footnote)


def draw_trim(plt, path, offsets, limits_mv, vcm, footnote):
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN, sharex=True)
    for corner, rows in offsets.items():
        sample, before, after = (np.array(column) for column in zip(*rows))
        colour = COLOURS.get(corner)
        left.plot(sample, before, "o", color=colour, ms=4, label=corner)
        right.plot(sample, after, "o", color=colour, ms=4, label=corner)
    for limit in limits_mv:
        right.axhline(limit, color="k", ls="--", lw=0.8)
    left.set_title(f"Offset before trim at {vcm} V, extracted comparator")
    right.set_title("After trim, limits dashed")
    left.set_ylabel("Offset (mV)")
    right.set_ylabel("Offset (mV)")
    for axis in (left, right):
        axis.set_xlabel("Mismatch sample")
        axis.axhline(0, color="0.5", lw=0.5)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    finish(plt, fig, path, footnote)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff's build folder, holding kotsar/spec")
    parser.add_argument("--model", required=True, help="folder of the model's tone runs, one folder a corner")
    parser.add_argument("--linearity", required=True, nargs="+", help="tables written by tb/linearity.py")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    # Every input is read before anything is drawn, so a bad run leaves no plot.
    try:
        found = settings()
        corners = found["corners"]
        source = run_name(args.run)
        transfers = {}
        for corner in corners:
            transfers[corner] = transfer_codes(bench_folder(args.run, "transfer", corner) / "command.log")
        times = decision_times(args.run, corners, found["vcm"])
        offsets = trim_offsets(args.run, corners, found["trim_samples"], found["trim_vcm"])
        tones = model_tones(args.model, corners)
        worst = worst_corner({corner: tone[0]["sndr_db"] for corner, tone in tones.items()})
        tables = [linearity_table(path) for path in args.linearity]
        for name in ("sfdr_db", "enob"):
            figure(tones[worst][0], name, Path(args.model) / worst / "tone.txt")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plt = pyplot()
    made = commit(ROOT) or "outside git"
    try:
        draw_spectrum(plt, out / "model_spectrum.png", worst, *tones[worst],
                      f"tb/model.py with model/params_{worst}.txt, seed 1, commit {made}")
        for header, codes, dnl, inl in tables:
            corner = HEADER.match(header).group(1)
            draw_linearity(plt, out / f"model_linearity_{corner}.png", header, codes, dnl, inl, header)
        draw_transfer(plt, out / "transfer_codes.png", transfers, f"{source}, spec/transfer/CORNER/command.log")
        draw_decision(plt, out / "decision_time.png", times, found["decision_max_ns"],
                      f"{source}, spec/decision/CORNER_vcm_V/post.log")
        draw_trim(plt, out / "trim_offset.png", offsets, found["offset_limits_mv"], found["trim_vcm"],
                  f"{source}, spec/trim/CORNER_vcm_{found['trim_vcm']}_sample_N/command.log")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
