#!/usr/bin/env python3
"""A converter deck on transistors beside the model at the same inputs, one corner and sample."""

import argparse
import os
import re
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
sys.path.insert(0, str(TB))
import codes  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402
from trim_search import SearchError  # noqa: E402

DECKS = {"transfer": TB / "transfer.sp", "sine": TB / "sine.sp", "trimmed": TB / "trimmed.sp"}
MID_WORD = 16
# a model conversion is paired with the transistor one sampled within this time
PAIRING_S = 20e-9
# the stimulus keeps a point where the input moved by this much, or after this time
STIMULUS_V = 50e-6
STIMULUS_S = 20e-9


class RunError(Exception):
    pass


def transistor_deck(kind, paths, word, finger):
    """The deck's body after the run's models and cells, with its own paths made absolute."""
    body = DECKS[kind].read_text().splitlines()
    title, body = body[0], body[1:]
    lines = [title, f".include {paths['header']}", f".include {paths['netlist']}", f".include {paths['stdcells']}"]
    for line in body:
        # included files are copied in, because d_cosim's library path holds $ROOT
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(f"* from {match.group(1)}")
            lines += (TB / match.group(1)).read_text().replace("$ROOT", str(ROOT)).splitlines()
            continue
        line = line.replace("$ROOT", str(ROOT))
        if kind == "trimmed" and line.startswith(".param trim_word="):
            line = f".param trim_word={word}"
        if line.strip().lower() == ".endc" and finger:
            lines.append(f"show n.xcore.xcomp.{finger}.nsg13_lv_pmos : delvto")
        lines.append(line)
    if kind == "trimmed" and f".param trim_word={word}" not in lines:
        raise RunError(f"{DECKS[kind]} sets no trim_word")
    return "\n".join(lines) + "\n"


def shown_delvto(log):
    """delvto of the device printed by 'show', in mV."""
    match = re.search(r"^\s*delvto\s+(\S+)", log, re.MULTILINE)
    if not match:
        raise RunError("the deck printed no delvto of the input finger")
    try:
        return float(match.group(1)) * 1e3
    except ValueError:
        raise RunError(f"delvto {match.group(1)!r} is not a number") from None


def run_deck(kind, paths, workdir, word, finger):
    deck = workdir / f"{kind}.sp"
    deck.write_text(transistor_deck(kind, paths, word, finger))
    (workdir / ".spiceinit").write_text(model_params.SPICEINIT.format(osdi=paths["osdi"]))
    run, result, log = model_params.run_with_ceilings(deck, workdir)
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.MULTILINE) or "simulation(s) aborted" in log:
        raise RunError(f"ngspice failed on {run}, see {kind}.log")
    return log


def stimulus(table, path):
    """The run's pin voltages as straight segments for the model, thinned where they stand still."""
    time = codes.column(table, "time")
    vinp = codes.column(table, "vinp")
    vinn = codes.column(table, "vinn")
    kept = [0]
    for index in range(1, len(time)):
        last = kept[-1]
        if (time[index] - time[last] >= STIMULUS_S or abs(vinp[index] - vinp[last]) >= STIMULUS_V
                or abs(vinn[index] - vinn[last]) >= STIMULUS_V or index == len(time) - 1):
            if time[index] > time[last]:
                kept.append(index)
    Path(path).write_text("".join(f"{time[i] * 1e9:.4f} {vinp[i]:.9f} {vinn[i]:.9f}\n" for i in kept))


def sample_delay(found, period=250e-9, first_edge=125e-9):
    """Mean delay from the bench's rising clock edge to the sample pin's fall, in s."""
    if not found:
        raise RunError("no conversion to take the sampling delay from")
    delays = [taken - (first_edge + round((taken - first_edge) / period) * period) for taken, _, _ in found]
    if not all(0 <= delay < 20e-9 for delay in delays):
        raise RunError(f"the sample pin fell {min(delays) * 1e9:.2f} to {max(delays) * 1e9:.2f} ns "
                       "after the clock edge, outside 0 to 20 ns")
    return sum(delays) / len(delays)


def paired_difference(transistor, modelled):
    """Largest code difference over conversions sampled at the same moment."""
    if not transistor:
        raise RunError("no transistor conversion to compare")
    worst = 0
    pairs = []
    for taken, _, code in transistor:
        match = [other for moment, _, other in modelled if abs(moment - taken) <= PAIRING_S]
        if len(match) != 1:
            raise RunError(f"no single model conversion sampled at {taken * 1e6:.4f} us")
        pairs.append((taken, code, match[0]))
        worst = max(worst, abs(match[0] - code))
    return worst, pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(DECKS))
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--frequency", type=float)
    args = parser.parse_args(argv)
    if args.kind == "sine" and not args.frequency:
        parser.error("a sine fit needs --frequency")

    paths, workdir, vdd, _ = model_params.environment()
    workdir.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        seed = model.noise_seed()
        params, params_path, vref = model.block_runs(workdir)
        vvp = model.compile_model(workdir)

        # trim task on the model, for the trimmed deck
        word = MID_WORD
        if args.kind == "trimmed":
            printed, _ = model.run_model(vvp, params_path, workdir / "trim_codes.txt", 1, seed, "+trim_task")
            word = printed["trim_word"]
            figures["trim_word"] = word
            figures["model_code"] = printed["trim_code"]

        # transistors
        finger = model_params.finger(paths["netlist"]) if args.kind == "trimmed" else None
        log = run_deck(args.kind, paths, workdir, word, finger)
        table = codes.read_table(workdir / "codes.txt")
        found = codes.conversions(table, vdd)
        figures |= codes.report(args.kind, found, args.frequency, vref, args.conversions)
        if finger:
            deck_delvto = shown_delvto(log)
            block_delvto = params["finger_delvto_mv"]
            figures["finger_delvto_deck_mv"] = deck_delvto
            figures["finger_delvto_block_mv"] = block_delvto
            if abs(deck_delvto - block_delvto) > 1e-6 * max(1.0, abs(block_delvto)):
                raise RunError(f"the comparator drew {deck_delvto} mV in the deck and {block_delvto} mV in the block run")

        # model at the same pin voltages
        stimulus(table, workdir / "stimulus.txt")
        # The bench's controller runs through d_cosim and its bridges, so its
        # sample pin falls some nanoseconds after the clock edge, where the
        # model's RTL has none.
        delay = sample_delay(found)
        figures["sample_delay_ns"] = delay * 1e9
        _, modelled = model.run_model(vvp, params_path, workdir / "model_codes.txt", len(found) + 1, seed,
                                      f"+stimulus={workdir / 'stimulus.txt'}", f"+trim={word}",
                                      f"+kotsar_sample_delay_ns={delay * 1e9:.4f}")
        worst, pairs = paired_difference(found, modelled)
        for taken, code, other in pairs:
            print(f"* sampled at {taken * 1e6:.4f} us: transistors {code}, model {other}")
        if args.kind != "trimmed":
            figures["model_difference_lsb"] = worst
    except (RunError, model.ModelError, codes.BadRun, model_params.BlockRunError, SearchError) as error:
        print(f"{args.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
