#!/usr/bin/env python3
"""Comparator offset, trim step and trim-word search for one corner and mismatch sample."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim_search import (MID_WORD, SearchError, bracket, decision_from, find_trip,  # noqa: E402
                         nearer, parse_reply, search_word)

COMMON_MODES = (0.5, 0.25, 0.0)
RESOLUTION_MV = 0.05
STEP_GUESS_MV = 0.9
# the fixture clock stays high for 100 ns, and near the trip point at slow the
# drawn comparator takes longer than 40 ns
STOP_NS = 100
TRIM_STEPS = 15.5

FIXTURE = Path(__file__).resolve().parent / "trim_fixture.sp"

DECK = """* comparator trim search
.include {header}
.include {netlist}
.include {stdcells}
.include {fixture}
.end
"""

SPICEINIT = """set num_threads=1
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
osdi '{osdi}/mosvar.osdi'
"""


class Session:
    """One ngspice process, so the mismatch draw stays the same for every run."""

    def __init__(self, deck, workdir, vdd):
        self.vdd = vdd
        self.runs = 0
        self.log = open(Path(workdir) / "trim.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=workdir, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.word = None
        self.send(["echo \"@@ ready 1\""], "ready")

    def send(self, commands, key):
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            lines.append(line)
            if line.startswith(f"@@ {key} "):
                break
        else:
            raise SearchError("ngspice ended before answering")
        return parse_reply(lines, key)

    def set_word(self, word):
        if word == self.word:
            return
        commands = [f"alter vt{bit} dc = {self.vdd if word >> bit & 1 else 0}" for bit in range(5)]
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.word = word

    # Each run stops as soon as sb or rb falls to vdd/5. The step is held at
    # 0.1 ns because gear with long steps damps the regeneration and can keep
    # the latch at its metastable point for the whole run.
    def decide(self, vin_mv, vcm, word):
        self.set_word(word)
        half = 0.5e-3 * vin_mv
        low = 0.2 * self.vdd
        self.runs += 1
        difference = self.send([
            f"alter vsp dc = {vcm + half:.9f}",
            f"alter vsn dc = {vcm - half:.9f}",
            "delete all",
            f"stop when v(xd.sb) < {low}",
            f"stop when v(xd.rb) < {low}",
            f"tran 0.1n {STOP_NS}n 0 0.1n",
            "let last = length(time) - 1",
            "let difference = v(xd.rb)[last] - v(xd.sb)[last]",
            "echo \"@@ diff $&difference\"",
        ], "diff")
        return decision_from(difference, self.vdd)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"trim: {', '.join(missing)} not set")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    paths = {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "stdcells": kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "osdi": kit / "libs.tech/ngspice/osdi",
        "fixture": FIXTURE,
    }
    for name, path in paths.items():
        if not path.exists():
            raise SystemExit(f"trim: {name} {path} does not exist")
    return paths, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def label(vcm):
    return f"cm{round(vcm * 1000)}"


def measure(decide):
    """Figures of one comparator; decide(vin_mv, vcm, word) returns +1 or -1."""
    figures = {}
    trips = {}

    def trip(word, vcm, guess, width):
        value, _ = find_trip(lambda vin: decide(vin, vcm, word), guess, width, RESOLUTION_MV)
        trips[word, vcm] = value
        return value

    # Words 15 and 16 sit half a step either side of the untrimmed offset, so
    # their mean is the offset and their difference the step.
    previous = None
    for vcm in COMMON_MODES:
        if previous is None:
            upper = trip(MID_WORD, vcm, 0.0, 2.0)
            step = STEP_GUESS_MV
        else:
            upper = trip(MID_WORD, vcm, previous, 0.3)
            step = figures[f"step_{label(COMMON_MODES[0])}_mv"]
        lower = trip(MID_WORD - 1, vcm, upper - step, 0.15)
        figures[f"offset_{label(vcm)}_mv"] = 0.5 * (upper + lower)
        figures[f"step_{label(vcm)}_mv"] = upper - lower
        previous = upper

    # trim search at 0.5 V, then the nearer bracketing word
    vcm = COMMON_MODES[0]
    step = figures[f"step_{label(vcm)}_mv"]
    word = search_word(lambda candidate: decide(0.0, vcm, candidate))
    residuals = {}
    for candidate in bracket(word):
        if (candidate, vcm) not in trips:
            guess = trips[MID_WORD, vcm] + (candidate - MID_WORD) * step
            trip(candidate, vcm, guess, 0.15)
        residuals[candidate] = trips[candidate, vcm]
    chosen = nearer(residuals)

    offsets = [figures[f"offset_{label(v)}_mv"] for v in COMMON_MODES]
    steps = [figures[f"step_{label(v)}_mv"] for v in COMMON_MODES]
    figures["offset_before_mv"] = figures[f"offset_{label(vcm)}_mv"]
    figures["offset_after_mv"] = residuals[chosen]
    figures["trim_word"] = chosen
    figures["offset_cm_shift_mv"] = max(offsets) - min(offsets)
    figures["step_cm_spread_pct"] = 100 * max(abs(s / steps[0] - 1) for s in steps)

    # Words 0 and 31 move the trip 15.5 steps either way from the offset.
    figures["range_mv"] = TRIM_STEPS * step
    figures["range_margin_mv"] = figures["range_mv"] - abs(figures["offset_before_mv"])
    return figures


def main():
    paths, workdir, vdd = environment()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=paths["osdi"]))
    deck = workdir / "trim.sp"
    deck.write_text(DECK.format(**paths))
    session = None
    try:
        session = Session(deck, workdir, vdd)
        figures = measure(session.decide)
        figures["decisions"] = session.runs
    except SearchError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
