#!/usr/bin/env python3
"""Parameters of the kotsar model from block runs at one corner and mismatch sample."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import DECK as TRIM_DECK, SPICEINIT, Session, measure  # noqa: E402
from trim_search import MID_WORD, SearchError  # noqa: E402

TB = Path(__file__).resolve().parent
ROOT = TB.parent

BITS = 9
LSB = 2 / 1024
LEVELS = 11
# Plate voltages of the leakage table in mV. The off current falls by e every
# 40 mV or so from 0 V, and the late bits hold their plates there.
PLATE_MV = tuple(range(0, 200, 10)) + tuple(range(200, 1001, 100))
FREQUENCY = 1e5

# analog core transient: eleven cycles of tracking, a small step, the bend input and hold
EDGE = 0.2e-9
FIRST_CYCLE = 50e-9
CYCLE = 300e-9
LEVEL_AT = 2e-9
RON_STEP = 10e-3
RON_AT = 60e-9
BEND_AT = 80e-9
OPEN_AT = 200e-9
READ_AFTER_OPEN = 60e-9
# Two more cycles ramp the input difference through zero at the opening, up
# and then down, for the aperture delay.
RAMP_SLOPE = 0.5e6
RAMPS = (1, -1)
STOP = FIRST_CYCLE + (LEVELS + len(RAMPS)) * CYCLE

# The model's held plates leak from the first decision (bit 9) to the last (bit 0).
HOLD = 9 * 250e-9

BEND_FIRST = -0.94
BEND_STEP = 0.188
CM = 0.5

# comparator noise, from below the 244 Hz bin of a 1024-point record at 250 kS/s
NOISE_START = 100.0
NOISE_STOP = 1e10
NOISE_POINTS = 10

PARAMETER_NAMES = (
    [f"c_p_{bit}_ff" for bit in range(BITS)] + [f"c_n_{bit}_ff" for bit in range(BITS)]
    + ["c_p_dummy_ff", "c_n_dummy_ff", "cp_p_ff", "cp_n_ff"]
    + [f"ron_{level}" for level in range(LEVELS)]
    + [f"bend_{power}" for power in range(4)] + ["bend_residual_lsb"]
    + [f"leak_{top}_{level}" for top in PLATE_MV for level in range(LEVELS)]
    + ["cds_ff"]
    + [f"{kind}_mv_cm{cm}" for cm in (0, 250, 500) for kind in ("offset", "step")]
    + ["noise_uv_rms", "noise_integration_ns", "noise_density_nv", "finger_delvto_mv"]
    + ["aperture_ns", "vlow_p_mv", "vlow_n_mv"])


class BlockRunError(RuntimeError):
    pass


# ngspice output

def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) != columns:
        raise BlockRunError(f"{path.name} has {len(names)} columns, not {columns}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BlockRunError(f"{path.name} line {number} is not numeric") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise BlockRunError(f"{path.name} line {number} is garbled")
        rows.append(values)
    if len(rows) < 2:
        raise BlockRunError(f"{path.name} holds no data")
    return np.array(rows).T


def shown_delvto(lines):
    """delvto of the one device that a `show ... : delvto` printed, in V."""
    found = []
    for line in lines:
        match = re.match(r"^\s*delvto\s+(\S+)\s*$", line)
        if match:
            found.append(match.group(1))
    if len(found) != 1:
        raise BlockRunError(f"expected one delvto line, got {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockRunError(f"delvto reads {found[0]!r}") from None
    if not math.isfinite(value):
        raise BlockRunError(f"delvto reads {value}")
    return value


def finger(netlist):
    """First input-pair device of the comparator as the netlist names it (gate on inp)."""
    inside = False
    for line in Path(netlist).read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "comparator"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xX" and len(fields) > 5 \
                and fields[2] == "inp" and fields[5] == "sg13_lv_pmos":
            return fields[0].lower()
    raise BlockRunError(f"no input-pair device of the comparator in {netlist}")


def dummy_unit(netlist):
    """The cdac's capacitor from the top plate to vss, by instance name."""
    inside = False
    ports = []
    found = []
    for line in Path(netlist).read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "cdac"
            ports = fields[2:]
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xX" and len(fields) > 3 and fields[3] == "cap_cmim" \
                and fields[1:3] == [ports[0], ports[-1]]:
            found.append(fields[0].lower())
    if len(found) != 1:
        raise BlockRunError(f"expected one dummy unit in the cdac, found {len(found)}")
    return found[0]


# arithmetic

def weights(bits, dummy, ctop, coupling, ctop_other):
    """Bit capacitances, dummy, effective parasitic and gain of one side, all in F.

    ctop is the held plate's whole capacitance and coupling the part of it that
    reaches the opposite plate through the comparator's input pair. With the
    opposite plate floating, it follows each step by coupling / ctop_other, so
    the effective parasitic is chosen to make vref * c_k / (sum + dummy + cp)
    the differential step.
    """
    bits = np.asarray(bits, dtype=float)
    if len(bits) != BITS:
        raise BlockRunError(f"{len(bits)} bit capacitances, not {BITS}")
    if ctop <= 0 or ctop_other <= 0:
        raise BlockRunError("top-plate capacitances must be positive")
    follow = coupling / ctop_other
    total = ctop / (1 - follow)
    array = bits.sum() + dummy
    return {"cp": total - array, "gain": array / total, "follow": follow,
            "physical_cp": ctop - array}


def fit_bend(x, y):
    """Cubic through the sampled differential, coefficients from the constant up,
    and the largest residual in LSB."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != LEVELS or len(y) != LEVELS:
        raise BlockRunError(f"{len(x)} bend points, not {LEVELS}")
    coefficients = np.polynomial.polynomial.polyfit(x, y, 3)
    residual = y - np.polynomial.polynomial.polyval(x, coefficients)
    return coefficients, float(np.abs(residual).max() / LSB)


def on_resistance(source, vin, top, resistor=1e3):
    """Switch resistance from the change of source, input and top plate across a
    small step through the source resistor, each a (before, after) pair."""
    current = ((source[1] - source[0]) - (vin[1] - vin[0])) / resistor
    if current == 0:
        raise BlockRunError("the on-resistance step drew no current")
    resistance = ((vin[1] - vin[0]) - (top[1] - top[0])) / current
    if resistance <= 0:
        raise BlockRunError(f"on-resistance reads {resistance:.4g} ohm")
    return resistance


def falling(t, y, level):
    """Times at which y falls through level, linearly interpolated."""
    index = np.where((y[:-1] >= level) & (y[1:] < level))[0]
    return t[index] + (level - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])


def leakage(top, vin, current):
    """{(T mV, I): A} from a DC sweep over the plate at PLATE_MV and the input in 0.1 V steps."""
    table = {}
    for v_top, v_in, value in zip(top, vin, current):
        key = (round(v_top * 1e3), round(v_in / 0.1))
        if key[0] not in PLATE_MV or abs(v_top - 1e-3 * key[0]) > 1e-4 or abs(v_in - 0.1 * key[1]) > 1e-3:
            raise BlockRunError(f"sweep point at {v_top:.4f} V, {v_in:.4f} V is off the grid")
        if key in table:
            raise BlockRunError(f"sweep point {key} appears twice")
        table[key] = value
    missing = [(a, b) for a in PLATE_MV for b in range(LEVELS) if (a, b) not in table]
    if missing:
        raise BlockRunError(f"{len(missing)} sweep points missing, first {missing[0]}")
    return table


def integrated_noise(frequency, density, t_int):
    """rms input noise of an integrator over t_int from a one-sided density (V/rtHz).

    The density is taken log-log between the points of the .noise run and
    weighted by the integrator's |H|^2 = sinc^2(pi f t_int), whose equivalent
    noise bandwidth is 1 / (2 t_int).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise BlockRunError("noise frequencies must rise")
    if np.any(density <= 0) or t_int <= 0:
        raise BlockRunError("noise density and integration time must be positive")
    decades = math.log10(frequency[-1] / frequency[0])
    fine = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]),
                       int(2000 * decades) + 1)
    power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(density ** 2)))
    weighted = power * np.sinc(fine * t_int) ** 2
    return math.sqrt(np.trapezoid(weighted, fine))


# decks

CORE = """* kotsar block runs: {title}
.include {header}
.include {netlist}
.include {stdcells}
.include {core}

* analog core first, so it draws the mismatch of the converter decks
xcore vinp vinn vref sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim_high trim_low trim_low trim_low trim_low comp_p comp_n vdd vss kotsar_core

* supplies, trim word 16 and inputs through 1 kOhm a side
vdd vdd 0 {vdd}
vss vss 0 0
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rinp srcp vinp 1k
rinn srcn vinn 1k
"""

TRANSIENT = """
vref_source vref_in 0 {vref}
rref vref_in vref 100

{sources}

* comparator clock held low, so its input pair loads the top plates in the reset state
vclock comp_clk 0 0
{low_bits}

* The SR latch starts in one of its states, and the floating plates at the common mode.
.ic v(xcore.outp)={vdd} v(xcore.outn)=0 v(xcore.topp)={cm} v(xcore.topn)={cm}

.control
save v(xcore.topp) v(xcore.topn) v(xcore.sample_a) v(srcp) v(srcn) v(vinp) v(vinn) v(xcore.xsample_p.vlow) v(xcore.xsample_n.vlow)
tran 10n {stop}
set wr_singlescale
set wr_vecnames
wrdata core_transient.txt v(xcore.topp) v(xcore.topn) v(xcore.sample_a) v(srcp) v(srcn) v(vinp) v(vinn) v(xcore.xsample_p.vlow) v(xcore.xsample_n.vlow)
show n.xcore.xcomp.{finger}.nsg13_lv_pmos : delvto
.endc
.end
"""

# Sources hold both top plates, so AC reads the current into a plate and the
# DC sweep sets it. sample low keeps the switches off with their gates as in
# hold. vref has no series resistor here, so it stays at AC ground and only the
# bottom plate that is driven moves. The gates' hold level vlow floats on its
# capacitor in hold, so sources set it where the core transient read it, and
# the probe then moves it halfway along its drift over a hold, from the current
# they carry and the capacitance behind them.
HELD = """
vref_source vref 0 {vref}
vsource_p srcp 0 {vin}
vsource_n srcn 0 {cm}
vtop_p xcore.topp 0 {top}
vtop_n xcore.topn 0 {cm}
vhold_p xcore.xsample_p.vlow 0 {vlow_p}
vhold_n xcore.xsample_n.vlow 0 {vlow_n}
vsample sample 0 0
vclock comp_clk 0 0
{low_bits}

* With the clock low the SR latch holds either state, and the operating point
* took source stepping of seconds, or found the latch at its metastable point.
* Sources hold its outputs in one state, away from the top plates. The pair's
* tail floats in reset, and a start value spares most operating points at fast
* their gmin stepping.
vlatch_p xcore.outp 0 {vdd}
vlatch_n xcore.outn 0 0
.nodeset v(xcore.xcomp.tail)={cm}
"""

PROBE = """
{drives}

.control
op
show n.xcore.xcomp.{finger}.nsg13_lv_pmos : delvto
let value = i(vhold_p)
set leak_p = "$&value"
let value = i(vhold_n)
set leak_n = "$&value"

* dummy units, read from the device because their bottom plates sit on vss
let dummy = @c.xcore.xdac_p.{dummy}.c1[capacitance]
echo "@@ dummy_p $&dummy"
let dummy = @c.xcore.xdac_n.{dummy}.c1[capacitance]
echo "@@ dummy_n $&dummy"

* bit capacitances: AC current into bit k's bottom plate on both sides at once
{bit_runs}

* held plates, their coupling through the comparator, and input to plate
alter @vtop_p[acmag] = 1
ac lin 1 {frequency} {frequency}
let value = -imag(i(vtop_p)) / (2 * pi * {frequency})
echo "@@ ctop_p $&value"
let value = imag(i(vtop_n)) / (2 * pi * {frequency})
echo "@@ coupling_p $&value"
alter @vtop_p[acmag] = 0
alter @vtop_n[acmag] = 1
ac lin 1 {frequency} {frequency}
let value = -imag(i(vtop_n)) / (2 * pi * {frequency})
echo "@@ ctop_n $&value"
let value = imag(i(vtop_p)) / (2 * pi * {frequency})
echo "@@ coupling_n $&value"
alter @vtop_n[acmag] = 0
alter @vsource_p[acmag] = 1
ac lin 1 {frequency} {frequency}
let value = imag(i(vtop_p) / v(vinp)) / (2 * pi * {frequency})
echo "@@ cds $&value"
alter @vsource_p[acmag] = 0

* hold level halfway along its drift
alter @vhold_p[acmag] = 1
alter @vhold_n[acmag] = 1
ac lin 1 {frequency} {frequency}
let value = -imag(i(vhold_p)) / (2 * pi * {frequency})
echo "@@ chold_p $&value"
let mid_p = {vlow_p} + $leak_p * {hold} / (2 * value)
let value = -imag(i(vhold_n)) / (2 * pi * {frequency})
echo "@@ chold_n $&value"
let mid_n = {vlow_n} + $leak_n * {hold} / (2 * value)
alter @vhold_p[acmag] = 0
alter @vhold_n[acmag] = 0
echo "@@ leak_vlow_p $leak_p"
echo "@@ leak_vlow_n $leak_n"
echo "@@ vlow_mid_p $&mid_p"
echo "@@ vlow_mid_n $&mid_n"
alter vhold_p dc = $&mid_p
alter vhold_n dc = $&mid_n

* leakage into the held P plate over input and plate voltage, every 10 mV
* below 0.2 V and every 0.1 V above
set wr_singlescale
set wr_vecnames
dc vsource_p 0 1 0.1 vtop_p 0 0.19 0.01
wrdata core_leakage_low.txt v(xcore.topp) v(vinp) i(vtop_p)
dc vsource_p 0 1 0.1 vtop_p 0.2 1 0.1
wrdata core_leakage_high.txt v(xcore.topp) v(vinp) i(vtop_p)
echo "@@ done 1"
.endc
.end
"""

# The held P plate's leakage on a fine grid near 0 V at one input, with the
# switch gates at the hold level of a parameter file, for the model's test.
SWEEP = """
.control
dc vtop_p 0 {stop} {step}
set wr_singlescale
set wr_vecnames
wrdata leakage_sweep.txt v(xcore.topp) v(vinp) i(vtop_p)
echo "@@ done 1"
.endc
.end
"""

SWEEP_STEP = 10e-3
SWEEP_STOP = 0.2

BIT_RUN = """alter @idrive_p{bit}[acmag] = 1
alter @idrive_n{bit}[acmag] = 1
ac lin 1 {frequency} {frequency}
let value = imag(i(vtop_p) / v(xcore.bp{bit})) / (2 * pi * {frequency})
echo "@@ c_p_{bit} $&value"
let value = imag(i(vtop_n) / v(xcore.bn{bit})) / (2 * pi * {frequency})
echo "@@ c_n_{bit} $&value"
alter @idrive_p{bit}[acmag] = 0
alter @idrive_n{bit}[acmag] = 0"""

# The comparator comes first, so it draws the same mismatch as in the trim
# fixture and first in the converter decks. Sources hold fp and fn at their
# level halfway through the integration, so the pair carries its integrating
# current, and the noise is read as the difference of the two currents.
# The latch's sb and rb are held at vdd as precharged, because the operating
# point may otherwise settle in a decided state whose ready logic turns the
# tail off (slow, sample 1: 1.6 mV instead of 0.15 mV).
NOISE = """* kotsar block runs: comparator noise
.include {header}
.include {netlist}
.include {stdcells}

xd inp inn clk t4 t3 t2 t1 t0 outp outn vdd 0 comparator

vdd vdd 0 {vdd}
vdifference difference 0 0 ac 1
vcm cm 0 {cm}
ep inp cm difference 0 0.5
en inn cm difference 0 -0.5

* clock high through a kit buffer, as in the integration phase
vck ck0 0 {vdd}
xck clk ck0 vdd 0 sg13g2_buf_1

* trim word 16
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xlp yp outp vdd 0 sg13g2_buf_1
xln yn outn vdd 0 sg13g2_buf_1

vhold_p xd.fp 0 {first_stage}
vhold_n xd.fn 0 {first_stage}
vprecharge_s xd.sb 0 {vdd}
vprecharge_r xd.rb 0 {vdd}
hsense_p sense_p 0 vhold_p 1
hsense_n sense_n 0 vhold_n 1

.control
op
show n.xd.{finger}.nsg13_lv_pmos : delvto
noise v(sense_p, sense_n) vdifference dec {points} {start} {stop}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata comparator_noise.txt inoise_spectrum
echo "@@ done 1"
.endc
.end
"""

# The trim session's fixture runs one more transient at zero input and word 16:
# the first stage integrates from the clock edge until the second stage pulls
# xa or xb through vdd/2.
INTEGRATION = [
    "alter vsp dc = {cm}",
    "alter vsn dc = {cm}",
    "delete all",
    "tran 0.05n 80n 0 0.05n",
    "meas tran t_clock when v(clk)={half} rise=1",
    "meas tran t_a when v(xd.xa)={half} fall=1",
    "meas tran t_b when v(xd.xb)={half} fall=1",
    "let t_int = (t_a + t_b - abs(t_a - t_b)) / 2 - t_clock",
    "let t_mid = t_clock + t_int / 2",
    "meas tran fp_mid find v(xd.fp) at=$&t_mid",
    "meas tran fn_mid find v(xd.fn) at=$&t_mid",
    "let first_stage = (fp_mid + fn_mid) / 2",
    "echo \"@@ tint $&t_int\"",
]


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.3f}n {v:.6g}" for t, v in points) + ")"


def bend_input(level):
    return BEND_FIRST + level * BEND_STEP


def low_bits():
    return "\n".join(f"vbit_{side}{bit} d{side}{bit} 0 0" for side in "pn" for bit in range(BITS))


def transient_sources(vdd):
    sample = [(0, 0)]
    for level in range(LEVELS + len(RAMPS)):
        start = FIRST_CYCLE + level * CYCLE
        sample += [(start, 0), (start + EDGE, vdd), (start + OPEN_AT, vdd),
                   (start + OPEN_AT + EDGE, 0)]
    lines = ["* eleven short tracking phases and two ramps", f"vsample sample 0 {pwl(sample)}", ""]

    # In each cycle both inputs go to level/10 V as tracking starts and step by
    # 10 mV for the on-resistance, then move to the bend input before opening.
    lines.append("* inputs")
    for sign, side in ((1, "p"), (-1, "n")):
        points = [(0, CM)]
        for level in range(LEVELS):
            start = FIRST_CYCLE + level * CYCLE
            tracking = 0.1 * level
            bend = CM + sign * bend_input(level) / 2
            points += [(start + LEVEL_AT, points[-1][1]), (start + LEVEL_AT + 10e-9, tracking),
                       (start + RON_AT, tracking), (start + RON_AT + 1e-9, tracking + RON_STEP),
                       (start + BEND_AT, tracking + RON_STEP), (start + BEND_AT + 10e-9, bend)]
        for index, direction in enumerate(RAMPS):
            start = FIRST_CYCLE + (LEVELS + index) * CYCLE
            opening = start + OPEN_AT + EDGE / 2
            ramp = [start + LEVEL_AT + 10e-9, start + OPEN_AT + READ_AFTER_OPEN + 20e-9]
            points += [(start + LEVEL_AT, points[-1][1])]
            points += [(moment, CM + sign * direction * RAMP_SLOPE * (moment - opening) / 2) for moment in ramp]
        lines.append(f"vsource_{side} src{side} 0 {pwl(points)}")
    return "\n".join(lines)


# ngspice can stop a transient with "timestep too small" after a NaN on the
# comparator's tail, which floats while the comparator is idle, and a run with
# another step ceiling then goes through. Such a run is made again with a
# tighter ceiling, never a looser one, and the rerun is written in the log.
# With the sampler's hold drive the slow core transient stopped at 1, 0.9 and
# 0.8 of its ceiling as the kick fell, and ran at 0.5.
CEILINGS = (1.0, 0.9, 0.8, 0.5)


def spice_seconds(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise BlockRunError(f"{text!r} is not a time")
    scale = {"": 1.0, "s": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3}
    if match.group(2) not in scale:
        raise BlockRunError(f"{text!r} is not a time")
    return float(match.group(1)) * scale[match.group(2)]


def with_ceiling(text, factor):
    """The deck with each transient's largest step scaled by factor (tstep when none is given)."""
    if factor == 1.0:
        return text
    found = 0
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() in ("tran", ".tran"):
            numbers = [word for word in words[1:] if word.lower() != "uic"]
            if len(numbers) < 2 or len(numbers) > 4:
                raise BlockRunError(f"can't read the transient line {line.strip()!r}")
            step, stop = spice_seconds(numbers[0]), spice_seconds(numbers[1])
            start = numbers[2] if len(numbers) > 2 else "0"
            ceiling = spice_seconds(numbers[3]) if len(numbers) > 3 else min(step, stop / 50)
            line = f"{words[0]} {numbers[0]} {numbers[1]} {start} {ceiling * factor:.6g}"
            line += " uic" * ("uic" in [word.lower() for word in words])
            found += 1
        lines.append(line)
    if not found:
        raise BlockRunError("the deck has no transient to tighten")
    return "\n".join(lines)


def run_with_ceilings(deck, workdir, seconds=None, ceilings=CEILINGS):
    """Batch runs of one deck, made again with a tighter ceiling while ngspice stops with "timestep too small".

    ceilings are the factors tried in turn, (1.0,) for a deck run once.
    Returns the deck run last, its result (both streams in stdout) and the log
    text, which is also written beside the deck with a line for every rerun.
    """
    deck = Path(deck)
    log = Path(workdir) / (deck.stem + ".log")
    text = deck.read_text()
    notes = []
    for factor in ceilings:
        run = deck if factor == 1.0 else deck.with_name(f"{deck.stem}_ceiling{factor:g}.sp")
        if factor != 1.0:
            run.write_text(with_ceiling(text, factor))
        try:
            result = subprocess.run(["ngspice", "-b", str(run)], cwd=workdir, text=True,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=seconds)
        except subprocess.TimeoutExpired:
            raise BlockRunError(f"{run.name} took more than {seconds} s") from None
        log.write_text("".join(notes) + result.stdout)
        if "timestep too small" not in result.stdout.lower() or factor == ceilings[-1]:
            break
        notes.append(f"* {run.name} stopped with timestep too small; run again with the step ceiling "
                     f"times {ceilings[ceilings.index(factor) + 1]:g}\n")
        print(notes[-1].strip("* \n"), file=sys.stderr)
    return run, result, "".join(notes) + result.stdout


def ngspice(deck, workdir, seconds=300):
    """Output lines of a batch run of one deck, which must end cleanly."""
    run, result, _ = run_with_ceilings(deck, workdir, seconds)
    log = Path(deck).stem + ".log"
    if result.returncode != 0:
        raise BlockRunError(f"{run.name}: ngspice exit {result.returncode}, see {log}")
    return check_log(result.stdout.split("\n"), run.name)


# A failed gmin stepping that source stepping then completes is no error.
FATAL = ("error", "timestep too small", "without convergence", "aborted")


def check_log(lines, name):
    for line in lines:
        lowered = line.strip().lower()
        if any(word in lowered for word in FATAL):
            raise BlockRunError(f"{name}: {line.strip()}")
    return lines


def replies(lines, keys):
    """{key: value} from the '@@ key value' lines of a batch run, one line a key."""
    found = {}
    for line in lines:
        match = re.match(r"^@@ (\w+) (\S*)\s*$", line.strip())
        if not match:
            continue
        key, text = match.groups()
        if key in found:
            raise BlockRunError(f"'@@ {key}' appears twice")
        try:
            found[key] = float(text)
        except ValueError:
            raise BlockRunError(f"'@@ {key}' carries {text!r}, not a number") from None
        if not math.isfinite(found[key]):
            raise BlockRunError(f"'@@ {key}' is {text}")
    missing = [key for key in keys if key not in found]
    if missing:
        raise BlockRunError(f"no '@@ {missing[0]}' line")
    return found


# block runs

def core_transient(paths, workdir, vdd, vref, device):
    deck = Path(workdir) / "core_transient.sp"
    deck.write_text(CORE.format(title="on-resistance and bend", vdd=vdd, **paths)
                    + TRANSIENT.format(vref=vref, sources=transient_sources(vdd), low_bits=low_bits(),
                                       vdd=vdd, cm=CM, stop=f"{STOP * 1e9:.0f}n", finger=device))
    lines = ngspice(deck, workdir)
    t, top_p, top_n, sample, source_p, source_n, vin_p, vin_n, vlow_p, vlow_n = \
        read_table(Path(workdir) / "core_transient.txt", 10)
    if t[-1] < STOP * 0.999:
        raise BlockRunError(f"the core transient stopped at {t[-1] * 1e9:.0f} ns")

    def at(y, moment):
        return float(np.interp(moment, t, y))

    resistance = []
    for level in range(LEVELS):
        edge = FIRST_CYCLE + level * CYCLE + RON_AT
        moments = (edge - 1e-9, edge + 6e-9)
        sides = []
        for source, vin, top in ((source_p, vin_p, top_p), (source_n, vin_n, top_n)):
            sides.append(on_resistance([at(source, m) for m in moments],
                                       [at(vin, m) for m in moments],
                                       [at(top, m) for m in moments]))
        resistance.append(sum(sides) / 2)

    openings = falling(t, sample, vdd / 2)
    if len(openings) != LEVELS + len(RAMPS):
        raise BlockRunError(f"sample fell {len(openings)} times, not {LEVELS + len(RAMPS)}")
    reads = openings[:LEVELS] + READ_AFTER_OPEN
    kicked = {side: float(np.mean([at(vlow, m) for m in reads])) for side, vlow in (("p", vlow_p), ("n", vlow_n))}
    x = [at(source_p, m) - at(source_n, m) for m in reads]
    y = [at(top_p, m) - at(top_n, m) for m in reads]
    bend = fit_bend(x, y)

    # ramps, against the moment the sample pin crosses mid-rail
    held, crossing, slope = [], [], []
    for index in range(len(RAMPS)):
        pin = FIRST_CYCLE + (LEVELS + index) * CYCLE + OPEN_AT + EDGE / 2
        held.append(at(top_p, pin + READ_AFTER_OPEN) - at(top_n, pin + READ_AFTER_OPEN))
        crossing.append(at(vin_p, pin) - at(vin_n, pin))
        slope.append((at(vin_p, pin + 5e-9) - at(vin_n, pin + 5e-9)
                      - at(vin_p, pin - 5e-9) + at(vin_n, pin - 5e-9)) / 10e-9)
    return {"ron": resistance, "bend": bend, "delvto": shown_delvto(lines),
            "held_after": aperture(held, crossing, slope, bend[0][1]), "vlow": kicked}


def aperture(held, crossing, slope, gain):
    """Time after the sample pin's edge at which the held difference equals the pin's.

    held, crossing and slope are the held difference, the pins' difference at
    the edge and its slope, for two ramps of opposite sign. Their difference
    removes the bend's constant term.
    """
    if len(held) != 2 or slope[0] == slope[1] or gain == 0:
        raise BlockRunError("the aperture needs two ramps of different slope and a gain")
    return ((held[0] - held[1]) / gain - (crossing[0] - crossing[1])) / (slope[0] - slope[1])


def core_probe(paths, workdir, vdd, vref, device, vlow):
    frequency = f"{FREQUENCY:g}"
    drives = "\n".join(f"idrive_{side}{bit} 0 xcore.b{side}{bit} dc 0 ac 0"
                       for side in "pn" for bit in range(BITS))
    bit_runs = "\n".join(BIT_RUN.format(bit=bit, frequency=frequency) for bit in reversed(range(BITS)))
    deck = Path(workdir) / "core_probe.sp"
    levels = dict(vref=vref, vdd=vdd, cm=CM, low_bits=low_bits(),
                  vlow_p=f"{vlow['p']:.6f}", vlow_n=f"{vlow['n']:.6f}")
    deck.write_text(CORE.format(title="held plates", vdd=vdd, **paths)
                    + HELD.format(vin=CM, top=CM, **levels)
                    + PROBE.format(drives=drives, bit_runs=bit_runs, frequency=frequency, finger=device,
                                   dummy=dummy_unit(paths["netlist"]), hold=f"{HOLD:g}", **levels))
    lines = ngspice(deck, workdir)
    keys = ["dummy_p", "dummy_n", "ctop_p", "ctop_n", "coupling_p", "coupling_n", "cds", "done",
            "chold_p", "chold_n", "leak_vlow_p", "leak_vlow_n", "vlow_mid_p", "vlow_mid_n"]
    bits = [f"c_{side}_{bit}" for side in "pn" for bit in range(BITS)]
    values = replies(lines, keys + bits)
    top, vin, current = (np.concatenate(columns) for columns in zip(
        *(read_table(Path(workdir) / name, 4)[1:] for name in ("core_leakage_low.txt", "core_leakage_high.txt"))))
    result = {key: values[key] for key in keys}
    result.update(leak=leakage(top, vin, current), delvto=shown_delvto(lines))
    for side in "pn":
        result[f"bits_{side}"] = [values[f"c_{side}_{bit}"] for bit in range(BITS)]
    return result


def run_folder(paths, workdir):
    """The folder of a set of block runs, with the kit's OSDI start-up file."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=paths["osdi"]))
    return workdir


def leakage_sweep(paths, workdir, vdd, vref, params, vin=CM):
    """[(plate V, A)] into the held P plate from 0 to 0.2 V in 10 mV steps at one input."""
    workdir = run_folder(paths, workdir)
    deck = workdir / "leakage_sweep.sp"
    deck.write_text(CORE.format(title="leakage near 0 V", vdd=vdd, **paths)
                    + HELD.format(vref=vref, vdd=vdd, cm=CM, vin=vin, top=0, low_bits=low_bits(),
                                  vlow_p=f"{params['vlow_p_mv'] * 1e-3:.6f}",
                                  vlow_n=f"{params['vlow_n_mv'] * 1e-3:.6f}")
                    + SWEEP.format(stop=f"{SWEEP_STOP:g}", step=f"{SWEEP_STEP:g}"))
    replies(ngspice(deck, workdir), ["done"])
    top, _, current = read_table(workdir / "leakage_sweep.txt", 4)[1:]
    if len(top) != round(SWEEP_STOP / SWEEP_STEP) + 1:
        raise BlockRunError(f"the leakage sweep has {len(top)} points")
    return list(zip(top, current))


def comparator_trim(paths, workdir, vdd):
    deck = Path(workdir) / "trim.sp"
    deck.write_text(TRIM_DECK.format(**paths))
    session = Session(deck, workdir, vdd)
    try:
        figures = measure(session.decide)
        session.set_word(MID_WORD)
        half = vdd / 2
        t_int = session.send([command.format(cm=CM, half=half) for command in INTEGRATION], "tint")
        first_stage = session.send(["echo \"@@ level $&first_stage\""], "level")
    finally:
        session.close()
    if not 0 < t_int < 80e-9:
        raise BlockRunError(f"integration time {t_int} s is out of the run")
    figures.update(t_int=t_int, first_stage=first_stage, decisions=session.runs)
    return figures


def comparator_noise(paths, workdir, vdd, first_stage, device):
    deck = Path(workdir) / "comparator_noise.sp"
    deck.write_text(NOISE.format(vdd=vdd, cm=CM, first_stage=f"{first_stage:.6f}", finger=device,
                                 points=NOISE_POINTS, start=f"{NOISE_START:g}",
                                 stop=f"{NOISE_STOP:g}", **paths))
    lines = ngspice(deck, workdir)
    replies(lines, ["done"])
    frequency, density = read_table(Path(workdir) / "comparator_noise.txt", 2)
    return {"frequency": frequency, "density": density, "delvto": shown_delvto(lines)}


def same_draw(device, draws):
    """The finger must show one delvto (V) in every block run, or the runs drew apart."""
    if max(draws.values()) - min(draws.values()) > 1e-9:
        shown = ", ".join(f"{name} {value * 1e3:.6f} mV" for name, value in draws.items())
        raise BlockRunError(f"{device} drew different delvto: {shown}")


def measure_all(paths, workdir, vdd, vref):
    """Every model parameter and the figures printed beside them, with paths as
    environment() returns them."""
    workdir = run_folder(paths, workdir)
    device = finger(paths["netlist"])
    seconds = {}

    def timed(name, run, *arguments):
        start = time.monotonic()
        result = run(*arguments)
        seconds[name] = time.monotonic() - start
        return result

    transient = timed("core_transient", core_transient, paths, workdir, vdd, vref, device)
    probe = timed("core_probe", core_probe, paths, workdir, vdd, vref, device, transient["vlow"])
    trim = timed("trim", comparator_trim, paths, workdir, vdd)
    noise = timed("noise", comparator_noise, paths, workdir, vdd, trim["first_stage"], device)

    same_draw(device, {"core transient": transient["delvto"], "core probe": probe["delvto"],
                       "comparator": noise["delvto"]})

    params = {}
    figures = {}
    for side, other in (("p", "n"), ("n", "p")):
        bits = probe[f"bits_{side}"]
        dummy = probe[f"dummy_{side}"]
        side_weights = weights(bits, dummy, probe[f"ctop_{side}"], probe[f"coupling_{side}"],
                               probe[f"ctop_{other}"])
        for bit in range(BITS):
            params[f"c_{side}_{bit}_ff"] = bits[bit] * 1e15
        params[f"c_{side}_dummy_ff"] = dummy * 1e15
        params[f"cp_{side}_ff"] = side_weights["cp"] * 1e15
        figures[f"gain_{side}"] = side_weights["gain"]
        figures[f"ctop_{side}_ff"] = probe[f"ctop_{side}"] * 1e15
        figures[f"array_{side}_ff"] = (sum(bits) + dummy) * 1e15
        figures[f"follow_{side}_pct"] = 100 * side_weights["follow"]
        figures[f"cp_{side}_physical_ff"] = side_weights["physical_cp"] * 1e15

    for level, value in enumerate(transient["ron"]):
        params[f"ron_{level}"] = value
    coefficients, residual = transient["bend"]
    for power, value in enumerate(coefficients):
        params[f"bend_{power}"] = value
    params["bend_residual_lsb"] = residual
    for (top, level), value in sorted(probe["leak"].items()):
        params[f"leak_{top}_{level}"] = value
    params["cds_ff"] = probe["cds"] * 1e15
    for side in "pn":
        params[f"vlow_{side}_mv"] = probe[f"vlow_mid_{side}"] * 1e3
        figures[f"vlow_kicked_{side}_mv"] = transient["vlow"][side] * 1e3
        figures[f"chold_{side}_pf"] = probe[f"chold_{side}"] * 1e12
        figures[f"leak_vlow_{side}_na"] = probe[f"leak_vlow_{side}"] * 1e9

    for cm in (0, 250, 500):
        params[f"offset_mv_cm{cm}"] = trim[f"offset_cm{cm}_mv"]
        params[f"step_mv_cm{cm}"] = trim[f"step_cm{cm}_mv"]

    rms = integrated_noise(noise["frequency"], noise["density"], trim["t_int"])
    bandwidth = 1 / (2 * trim["t_int"])
    density = math.exp(np.interp(math.log(bandwidth), np.log(noise["frequency"]),
                                 np.log(noise["density"])))
    params["noise_uv_rms"] = rms * 1e6
    params["noise_integration_ns"] = trim["t_int"] * 1e9
    params["noise_density_nv"] = density * 1e9
    params["finger_delvto_mv"] = noise["delvto"] * 1e3

    # The model tracks through ron * ctop itself, so that lag is added back to
    # the delay at which the held value matched the pins.
    lag = transient["ron"][LEVELS // 2] * probe["ctop_p"]
    params["aperture_ns"] = (transient["held_after"] + lag) * 1e9

    ron = [params[f"ron_{level}"] for level in range(LEVELS)]
    leak = list(probe["leak"].values())
    figures.update({
        "ron_max_ohm": max(ron), "ron_min_ohm": min(ron),
        "leak_max_a": max(leak), "leak_min_a": min(leak),
        "noise_first_stage_v": trim["first_stage"], "trim_decisions": trim["decisions"]})
    figures.update({f"seconds_{name}": value for name, value in seconds.items()})
    return {**params, **figures}


# parameter file

NOTES = {
    "c_p_0_ff": "bit capacitances in fF, from the AC current that bit k's bottom plate drives "
                "into the held top plate at 100 kHz",
    "c_p_dummy_ff": "The dummy's bottom plate sits on vss and cannot be driven, so its value is "
                    "read from the device of this draw.",
    "cp_p_ff": "The rest of each held plate, fF. The opposite plate follows each step by "
               "a fraction (header) through the comparator's input pair, and cp carries that "
               "share, so vref * c_k / (sum + dummy + cp) is the differential step.",
    "ron_0": "on-resistance of the sampling switch in ohm at inputs of 0.0 to 1.0 V while "
             "tracking, mean of both sides",
    "bend_0": "sampled differential 60 ns after opening = bend_0 + bend_1 vd + bend_2 vd^2 "
              "+ bend_3 vd^3 (V), fitted over vd of -0.94 to 0.94 V",
    "leak_0_0": "leak_T_I is the DC current in A into the held P plate, positive charging it up, "
                "with the plate at T mV and the input at I/10 V. It includes the off switch, "
                "its junctions and the comparator's input, with the switch gate at vlow_p_mv. "
                "The model interpolates log current along the plate axis.",
    "cds_ff": "capacitance across the off switch from the input to the held plate at 100 kHz, fF",
    "vlow_p_mv": "hold level of each switch gate in mV at which the leakage was taken: the level "
                 "the core transient reads where the held plates are first read, moved by half "
                 "its drift over bit 9 to bit 0, from the current into it and its capacitance",
    "offset_mv_cm0": "untrimmed comparator offset and trim step in mV, from the trim fixture. "
                     "comp_p is high when topp - topn lies above the trip point, which is "
                     "offset + (word - 15.5) * step and rises with the word.",
    "noise_uv_rms": "The comparator noise is an estimate. We take .noise with the clock high and "
                    "fp and fn held at their level halfway through the integration, weight the "
                    "input-referred density by sinc^2(pi f T_int) from 100 Hz to 10 GHz (a "
                    "bandwidth of 1 / (2 T_int)) and read the density at 1 / (2 T_int).",
    "finger_delvto_mv": "delvto of the comparator's first input-pair device, mV",
    "aperture_ns": "delay from the sample pin crossing mid-rail to the opening of the switch, "
                   "ns, from two input ramps, with the lag of ron * ctop at 0.5 V added back",
}


def header(values, vdd, vref):
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    return [
        f"kotsar model parameters, corner {corner}, seed {seed}, vdd {vdd:g} V, vref {vref:g} V",
        f"gain (sum + dummy) / (sum + dummy + cp): P {values['gain_p']:.6f}, "
        f"N {values['gain_n']:.6f}",
        f"opposite plate follows a step by {values['follow_p_pct']:.3f}% (P) and "
        f"{values['follow_n_pct']:.3f}% (N)",
        f"held plate without that share: cp {values['cp_p_physical_ff']:.2f} fF (P) and "
        f"{values['cp_n_physical_ff']:.2f} fF (N), sum + dummy {values['array_p_ff']:.1f} fF (P) "
        f"and {values['array_n_ff']:.1f} fF (N) against 512 x 6.3 fF nominal",
    ]


def format_params(values, header=()):
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise BlockRunError(f"{len(missing)} parameters missing, first {missing[0]}")
    lines = [f"# {line}" for line in header]
    for name in PARAMETER_NAMES:
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockRunError(f"{name} is {value!r}")
        if name in NOTES:
            lines += ["", f"# {NOTES[name]}"]
        lines.append(f"{name} {value:.9g}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """{name: value} of a parameter file, for checks and for other scripts."""
    values = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or fields[0] in values:
            raise BlockRunError(f"{path} line {number} is garbled")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise BlockRunError(f"{path} line {number} is not a number") from None
    return values


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model_params: {', '.join(missing)} not set")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    paths = {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "stdcells": kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "osdi": kit / "libs.tech/ngspice/osdi",
        "fixture": TB / "trim_fixture.sp",
        "core": ROOT / "spice/kotsar.spice",
    }
    for name, path in paths.items():
        if not path.exists():
            raise SystemExit(f"model_params: {name} {path} does not exist")
    return paths, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), \
        float(os.environ["SIGNOFF_VREF"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="parameter file (default $SIGNOFF_DIR/params.txt)")
    parser.add_argument("--sweep", type=Path, metavar="PARAMS",
                        help="instead, the leakage near 0 V at the hold level of this parameter file, into --out")
    arguments = parser.parse_args()
    paths, workdir, vdd, vref = environment()
    if arguments.sweep:
        try:
            found = leakage_sweep(paths, workdir / "sweep", vdd, vref, read_params(arguments.sweep))
        except BlockRunError as error:
            print(f"model_params: {error}", file=sys.stderr)
            return 1
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        text = (f"# generated by make leakage-sweep: current into the held P plate at corner {corner}, "
                f"input {CM:g} V, switch gates at the hold level of {arguments.sweep.name}\n"
                "# plate_v current_a\n" + "".join(f"{top:.4f} {current:.6e}\n" for top, current in found))
        (arguments.out or workdir / "model_leakage_sweep.txt").write_text(text)
        print(text, end="")
        return 0
    out = arguments.out or workdir / "params.txt"
    try:
        values = measure_all(paths, workdir / "blocks", vdd, vref)
        out.write_text(format_params(values, header(values, vdd, vref)))
    except (BlockRunError, SearchError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if name == "noise_uv_rms":
            print("comparator noise below is an estimate from .noise at the integration bias")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
