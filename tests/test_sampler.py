import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import sampler  # noqa: E402
from codes import BadRun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "sampler.py"
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
LSB = 2 / 1024
TIMING = {"t_step": 4.9e-6, "t_swing": 5.55e-6, "t_bit": 250e-9, "d_first": -0.94, "d_step": 0.188,
          "t_first": 1e-6, "t_period": 600e-9, "t_ron": 300e-9}
INNER = ("gate", "boot_p", "boot_n", "boot_g", "gate_mid", "sample_b", "sample_d", "sample_e", "late_b", "release_b",
         "release", "tie", "kick", "vlow")
KICK = {"p": 0.030, "n": 0.030}
COLUMNS = ["v(srcp)", "v(srcn)", "v(vinp)", "v(vinn)", "v(xcore.topp)", "v(xcore.topn)", "v(xcore.sample_a)", "v(vdd)", "v(vss)"] + [
    f"v(xcore.xsample_{side}.{node})" for side in "pn" for node in INNER
]


def blank(stop, step=1e-9, fine=None):
    time = np.arange(0, stop + step / 2, step)
    if fine:
        time = np.union1d(time, np.arange(*fine))
    table = {name: np.zeros_like(time) for name in COLUMNS}
    table["time"] = time
    table["v(vdd)"] += VDD
    return table


def write(path, table):
    names = ["time"] + COLUMNS
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]), fmt="%.15e")


def kicked(time, opened, end, depth, drift):
    """vlow of one hold: kicked to -depth 20 ns after opening, then moving by drift until end."""
    inside = (time >= opened + 20e-9) & (time < end)
    return np.where(inside, -depth + drift * (time - opened - 20e-9) / (end - opened - 20e-9), 0.0)


def bend_case(residual_lsb=None, gain=1.0, offset=0.0, kick=KICK, drift=0.0):
    """Eleven 400 ns tracking phases every 600 ns from 1 us; the held differential is gain * input + offset.

    vlow of each side is kicked down by kick[side] in every hold and moves by drift over it.
    """
    table = blank(7.7e-6, 2e-9)
    time = table["time"]
    inputs = TIMING["d_first"] + TIMING["d_step"] * np.arange(11)
    held = gain * inputs + offset
    if residual_lsb:
        for index, extra in residual_lsb.items():
            held[index] += extra * LSB
    differential = np.zeros_like(time)
    for index in range(11):
        start = 1e-6 + index * 600e-9
        table["v(xcore.sample_a)"][(time >= start) & (time < start + 400e-9)] = VDD
        differential[time >= start + 400e-9] = held[index]
        end = start + 600e-9 if index < 10 else time[-1] + 1e-9
        for side in ("p", "n"):
            table[f"v(xcore.xsample_{side}.vlow)"] += kicked(time, start + 400e-9, end, kick[side], drift)
    table["v(xcore.topp)"] = 0.5 + differential / 2
    table["v(xcore.topn)"] = 0.5 - differential / 2
    return table


def hold_case(resistance, vdiff=0.0, vafter=None, droop_volts=0.0, cds=0.0, dac_steps=0.0, capacitance=3e-12, overdrive=(1.1, 1.1),
              kick=KICK, drift=0.0):
    """Tracking from 4 to 5.5 us with a 10 mV step at 4.9 us, then a hold of ten bit cycles.

    Each side is a switch of the given resistance into the capacitance, fed through 1 kOhm.
    The held differential moves by droop_volts over the nine bit cycles, by dac_steps at the
    start of each, and by cds over the capacitance times the input's swing at 5.55 us.
    """
    # a fine grid around the step, so the charge integral sees the jump of the current
    table = blank(8.05e-6, fine=(TIMING["t_step"] - 2e-9, TIMING["t_step"] + 40e-9, 0.02e-9))
    time = table["time"]
    opened = 5.5e-6
    table["v(xcore.sample_a)"][(time >= 4e-6) & (time < opened)] = VDD
    after = vdiff if vafter is None else vafter
    rate = droop_volts / (9 * TIMING["t_bit"])
    tracking = time < opened
    for side, sign in (("p", 1), ("n", -1)):
        level = 0.5 + sign * vdiff / 2
        tau = capacitance * (1e3 + resistance[side])
        decay = np.where(time >= TIMING["t_step"], np.exp(-np.maximum(time - TIMING["t_step"], 0) / tau), 0.0)
        current = sign * 10e-3 / (1e3 + resistance[side]) * decay
        top = level + sign * 10e-3 * np.where(time >= TIMING["t_step"], 1 - decay, 0.0)
        source = np.where(time >= TIMING["t_step"], level + sign * 10e-3, level)
        swung = 0.5 + sign * after / 2
        source = np.where(time >= TIMING["t_swing"], swung, source)
        held = top[np.searchsorted(time, opened) - 1]
        hold = held + sign * rate / 2 * (time - opened) + cds / capacitance * (source - source[np.searchsorted(time, TIMING["t_swing"]) - 1]) * (time >= TIMING["t_swing"])
        for bit in range(1, 10):
            hold = hold + sign * dac_steps / 2 * (time >= opened + bit * TIMING["t_bit"] + 5e-9)
        top = np.where(tracking, top, hold)
        pin = np.where(tracking, top + resistance[side] * current, source)
        table[f"v(xcore.top{side})"] = top
        table[f"v(vin{side})"] = pin
        table[f"v(src{side})"] = np.where(tracking, pin + 1e3 * current, source)
        table[f"v(xcore.xsample_{side}.gate)"] = pin + overdrive[0 if side == "p" else 1]
        table[f"v(xcore.xsample_{side}.vlow)"] = kicked(time, opened, time[-1] + 1e-9, kick[side], drift * (time[-1] + 1e-9 - opened - 20e-9) / 2.48e-6)
    table["v(xcore.xsample_p.boot_p)"] += 1.7
    table["v(xcore.xsample_p.boot_n)"] += 0.5
    return table


def sweep_case(resistance, capacitance=3e-12):
    """Eleven tracking phases; in each, vinp steps onto 0.1 V times its index and vinn onto 1 V less that.

    resistance(level, side) gives the switch in ohm. Between steps every node sits at the level
    it starts from, 10 mV toward mid-scale.
    """
    steps = [TIMING["t_first"] + index * TIMING["t_period"] + TIMING["t_ron"] for index in range(11)]
    table = blank(7.7e-6, 2e-9)
    time = np.union1d(table["time"], np.concatenate([np.arange(moment - 2e-9, moment + 40e-9, 0.02e-9) for moment in steps]))
    table = {name: np.interp(time, table["time"], values) for name, values in table.items()}
    for index in range(11):
        start = TIMING["t_first"] + index * TIMING["t_period"]
        table["v(xcore.sample_a)"][(time >= start) & (time < start + 400e-9)] = VDD
    for side in ("p", "n"):
        source, pin, top = (np.full_like(time, 0.5) for _ in range(3))
        for index, moment in enumerate(steps):
            level = index / 10 if side == "p" else 1 - index / 10
            before = level + (10e-3 if level < 0.5 else -10e-3)
            begin = 500e-9 if index == 0 else steps[index - 1] + 260e-9
            end = steps[index + 1] - 40e-9 if index < 10 else np.inf
            waiting = (time >= begin) & (time < moment)
            for wave in (source, pin, top):
                wave[waiting] = before
            stepped = (time >= moment) & (time < end)
            ohms = resistance(level, side)
            decay = np.exp(-(time[stepped] - moment) / (capacitance * (1e3 + ohms)))
            current = (level - before) / (1e3 + ohms) * decay
            top[stepped] = before + (level - before) * (1 - decay)
            pin[stepped] = top[stepped] + ohms * current
            source[stepped] = level
        table[f"v(src{side})"], table[f"v(vin{side})"], table[f"v(xcore.top{side})"] = source, pin, top
    return table


def write_run(folder, cases=None, timing=None):
    folder.mkdir(parents=True, exist_ok=True)
    timing = TIMING if timing is None else timing
    (folder / "sampler_timing.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in timing.items()))
    if cases is None:
        cases = [
            bend_case(),
            hold_case({"p": 300, "n": 300}, droop_volts=0.1 * LSB),
            hold_case({"p": 250, "n": 260}, vdiff=0.95, droop_volts=-0.3 * LSB, dac_steps=0.2),
            hold_case({"p": 250, "n": 260}, vdiff=0.95, vafter=-0.95, droop_volts=2 * LSB, cds=5e-15),
            sweep_case(lambda level, side: 270),
        ]
    for index, table in enumerate(cases):
        write(folder / f"sampler_case{index}.txt", table)
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, cwd=ROOT)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line and not line.startswith("*")}


# bend

@pytest.mark.parametrize("bump", [2.0, -2.0])
def test_bend_known_answer_either_sign(bump):
    # a bump at the middle input moves the fitted line up by a eleventh of it and leaves its slope
    result, residuals = sampler.bend(bend_case({5: bump}, gain=0.97, offset=1e-3), TIMING)
    assert result["bend_lsb"] == pytest.approx(10 / 11 * abs(bump), rel=1e-3)
    assert residuals[5] == pytest.approx(10 / 11 * bump, rel=1e-3)
    assert result["bend_gain"] == pytest.approx(0.97, rel=1e-6)
    assert result["bend_offset_v"] == pytest.approx(1e-3 + bump * LSB / 11, rel=1e-3)


def test_bend_gain_keeps_its_sign():
    result, _ = sampler.bend(bend_case(gain=-1.0), TIMING)
    assert result["bend_gain"] == pytest.approx(-1.0, rel=1e-6)
    assert result["bend_lsb"] < 1e-6


def test_bend_worst_residual_in_either_order():
    first, _ = sampler.bend(bend_case({2: 1.0, 8: -0.4}), TIMING)
    second, _ = sampler.bend(bend_case({2: 0.4, 8: -1.0}), TIMING)
    assert first["bend_lsb"] == pytest.approx(second["bend_lsb"], rel=1e-6)
    assert first["bend_lsb"] > 0.8


def test_bend_without_eleven_samples_fails():
    table = bend_case()
    table["v(xcore.sample_a)"][table["time"] > 5e-6] = 0
    with pytest.raises(BadRun, match="falls"):
        sampler.bend(table, TIMING)


# droop

@pytest.mark.parametrize("volts", [0.5 * LSB, -0.5 * LSB])
def test_droop_known_answer_either_sign(volts):
    table = hold_case({"p": 300, "n": 300}, droop_volts=volts)
    found = sampler.hold_case(table, TIMING)
    assert found["droop"] == pytest.approx(volts, rel=1e-3)


def test_droop_leaves_out_the_dac_steps():
    table = hold_case({"p": 300, "n": 300}, droop_volts=0.2 * LSB, dac_steps=50 * LSB)
    assert sampler.hold_case(table, TIMING)["droop"] == pytest.approx(0.2 * LSB, rel=1e-3)


# on-resistance, boot and overdrive

def test_on_resistance_known_answer_on_each_side():
    table = hold_case({"p": 300, "n": 450})
    assert sampler.on_resistance(table, "p", TIMING["t_step"]) == pytest.approx(300, rel=1e-3)
    assert sampler.on_resistance(table, "n", TIMING["t_step"]) == pytest.approx(450, rel=1e-3)


def test_on_resistance_with_swapped_nodes_fails():
    table = hold_case({"p": 300, "n": 300})
    table["v(vinp)"], table["v(xcore.topp)"] = table["v(xcore.topp)"].copy(), table["v(vinp)"].copy()
    with pytest.raises(BadRun, match="ohm"):
        sampler.on_resistance(table, "p", TIMING["t_step"])


def test_top_capacitance_known_answer():
    table = hold_case({"p": 300, "n": 300}, capacitance=3e-12)
    assert sampler.top_capacitance(table, TIMING["t_step"]) == pytest.approx(3e-12, rel=0.01)


@pytest.mark.parametrize("overdrive", [(1.1, 0.9), (0.9, 1.1)])
def test_overdrive_takes_the_lower_side_in_either_order(overdrive):
    found = sampler.hold_case(hold_case({"p": 300, "n": 300}, overdrive=overdrive), TIMING)
    assert found["overdrive"] == pytest.approx(0.9, abs=1e-9)
    assert found["boot"] == pytest.approx(1.2, abs=1e-9)


# hold drive

@pytest.mark.parametrize("deeper", ["p", "n"])
def test_kick_known_answer_takes_the_shallower_side(deeper):
    # kicked 40 and 30 mV below vss, each side rising by 6 mV over the ten bit cycles
    depths = {"p": 0.030, "n": 0.030, deeper: 0.040}
    table = hold_case({"p": 300, "n": 300}, kick=depths, drift=6e-3)
    depth, drift = sampler.kick([sampler.hold_case(table, TIMING)["vlow"]])
    assert depth == pytest.approx(0.030 - 6e-3 * 40e-9 / 2.48e-6, rel=1e-3)
    assert drift == pytest.approx(6e-3 * (2.48e-6 - 40e-9) / 2.48e-6, rel=1e-3)


def test_kick_of_the_wrong_sign_reads_negative():
    table = hold_case({"p": 300, "n": 300}, kick={"p": -0.03, "n": 0.03})
    depth, _ = sampler.kick([sampler.hold_case(table, TIMING)["vlow"]])
    assert depth == pytest.approx(-0.03, rel=1e-6)


@pytest.mark.parametrize("order", [(2e-3, -9e-3), (-9e-3, 2e-3)])
def test_kick_drift_takes_the_largest_move_in_either_order(order):
    spans = [{"p": (-0.03, -0.03 + order[0]), "n": (-0.03, -0.03)}, {"p": (-0.03, -0.03), "n": (-0.03, -0.03 + order[1])}]
    assert sampler.kick(spans)[1] == pytest.approx(9e-3)


def test_bend_holds_read_every_hold():
    spans = sampler.bend_holds(bend_case(kick={"p": 0.02, "n": 0.03}, drift=4e-3))
    assert len(spans) == 11
    depth, drift = sampler.kick(spans)
    # sample falls through mid-rail 1 ns before each hold starts, so vlow is read 39 ns into its kick;
    # the last hold runs to the end of the run, 280 ns after its kick, and moves furthest
    assert depth == pytest.approx(0.02 - 4e-3 * 39e-9 / 180e-9, rel=1e-3)
    assert drift == pytest.approx(4e-3 * (279e-9 - 39e-9) / 281e-9, rel=1e-2)


def test_without_vlow_fails():
    table = hold_case({"p": 300, "n": 300})
    del table["v(xcore.xsample_n.vlow)"]
    with pytest.raises(BadRun, match="vlow"):
        sampler.hold_case(table, TIMING)


def test_kick_without_holds_fails():
    with pytest.raises(BadRun):
        sampler.kick([])


# stress

def test_stress_picks_the_largest_in_either_order():
    peaks = []
    for high, low in (("p", "n"), ("n", "p")):
        table = blank(10e-9)
        table["v(vdd)"][:] = 0
        table[f"v(xcore.xsample_{high}.boot_g)"][4] = 1.3
        table[f"v(xcore.xsample_{low}.sample_e)"][6] = -0.9
        peaks.append(sampler.stress(table))
    assert peaks[0] == pytest.approx(peaks[1])
    assert peaks[0][0] == pytest.approx(1.3)


def test_stress_of_a_negative_spike():
    table = blank(10e-9)
    table["v(vdd)"][:] = 0
    table["v(xcore.xsample_n.gate_mid)"][3] = -1.25
    assert sampler.stress(table)[0] == pytest.approx(1.25)


def test_stress_and_bulk_kept_apart(monkeypatch):
    monkeypatch.setattr(sampler, "DEVICES", {"MS": ("top", "gate", "vin", "vss")})
    table = blank(10e-9)
    for node in ("v(xcore.topp)", "v(xcore.xsample_p.gate)", "v(vinp)"):
        table[node][:] = 1.0
    table["v(xcore.xsample_p.gate)"][5] = 1.4
    between, bulk = sampler.stress(table)
    assert between == pytest.approx(0.4)
    assert bulk == pytest.approx(1.4)


def test_devices_use_only_nodes_the_deck_writes():
    deck = (ROOT / "tb" / "sampler.sp").read_text()
    inner = set(re.search(r"set inner = \(([^)]*)\)", deck).group(1).split())
    shared = {"top", "vin", "sample", "vdd", "vss"}
    assert {node for nodes in sampler.DEVICES.values() for node in nodes} <= inner | shared


# whole run

def test_whole_run_figures(tmp_path):
    result = run(write_run(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["bend_lsb"] < 1e-6
    assert found["droop_mid_lsb"] == pytest.approx(0.1, rel=1e-3)
    assert found["droop_full_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert found["droop_swing_lsb"] == pytest.approx(2.0, rel=1e-3)
    assert found["ron_ohm"] == pytest.approx(300, rel=1e-3)
    assert found["ron_min_ohm"] == pytest.approx(250, rel=1e-3)
    assert found["ron_variation_pct"] == pytest.approx(20, rel=1e-2)
    assert found["ron_vin_high_ohm"] == pytest.approx(250, rel=1e-3)
    assert found["ron_vin_low_ohm"] == pytest.approx(260, rel=1e-3)
    assert found["cds_ff"] == pytest.approx(5, rel=0.01)
    assert found["stress_ratio"] == pytest.approx(found["stress_v"] / VDD, rel=1e-5)
    assert found["cases_run"] == 5
    assert found["kick_mv"] == pytest.approx(30, rel=1e-6)
    assert found["kick_ratio"] == pytest.approx(0.030 / VDD, rel=1e-6)
    assert found["kick_drift_mv"] == pytest.approx(0, abs=1e-9)
    assert result.stdout.count("* vlow at the start and end of the hold") == 14


def test_on_resistance_extremes_in_either_order(tmp_path):
    spreads = []
    for low, high in ((240, 420), (420, 240)):
        cases = [
            bend_case(),
            hold_case({"p": low, "n": 300}),
            hold_case({"p": 300, "n": high}, vdiff=0.95),
            hold_case({"p": 300, "n": 300}, vdiff=0.95, vafter=-0.95, cds=1e-15),
            sweep_case(lambda level, side: 300),
        ]
        found = figures(run(write_run(tmp_path / f"run{low}", cases)).stdout)
        spreads.append((found["ron_ohm"], found["ron_min_ohm"], found["ron_variation_pct"]))
    assert spreads[0] == pytest.approx(spreads[1], rel=1e-4)
    assert spreads[0][0] == pytest.approx(420, rel=1e-3)
    assert spreads[0][2] == pytest.approx(75, rel=1e-2)


@pytest.mark.parametrize("rising", ["p", "n"])
def test_sweep_known_answer_on_either_side(rising):
    # one side rises from 250 ohm at 0 V to 350 ohm at 1 V, the other holds 300 ohm
    ohms = lambda level, side: 250 + 100 * level if side == rising else 300  # noqa: E731
    found = sampler.sweep(sweep_case(ohms), TIMING)
    assert len(found) == 22
    levels = sorted({round(level, 6) for level, _, _ in found})
    assert levels == pytest.approx([index / 10 for index in range(11)], abs=1e-9)
    for level, side, ron in found:
        assert ron == pytest.approx(ohms(level, side), rel=1e-3)


def test_sweep_extremes_reach_the_figures(tmp_path):
    spreads = []
    for rising in ("p", "n"):
        cases = [
            bend_case(),
            hold_case({"p": 300, "n": 300}),
            hold_case({"p": 300, "n": 300}, vdiff=0.95),
            hold_case({"p": 300, "n": 300}, vdiff=0.95, vafter=-0.95, cds=1e-15),
            sweep_case(lambda level, side: 240 + 200 * level if side == rising else 300),
        ]
        result = run(write_run(tmp_path / f"run{rising}", cases))
        assert result.returncode == 0, result.stderr
        assert result.stdout.count("* on-resistance with") == 22
        found = figures(result.stdout)
        spreads.append((found["ron_ohm"], found["ron_min_ohm"], found["ron_variation_pct"]))
    assert spreads[0] == pytest.approx(spreads[1], rel=1e-4)
    assert spreads[0][0] == pytest.approx(440, rel=1e-3)
    assert spreads[0][1] == pytest.approx(240, rel=1e-3)
    assert spreads[0][2] == pytest.approx(100 * (440 / 240 - 1), rel=1e-3)


def test_sweep_step_outside_tracking_fails():
    table = sweep_case(lambda level, side: 300)
    start = TIMING["t_first"] + 4 * TIMING["t_period"]
    table["v(xcore.sample_a)"][(table["time"] >= start) & (table["time"] < start + 400e-9)] = 0
    with pytest.raises(BadRun, match="not tracking"):
        sampler.sweep(table, TIMING)


# bad runs

def test_missing_case_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "sampler_case4.txt").unlink()
    result = run(folder)
    assert result.returncode != 0
    assert "sampler_case4" in result.stderr


def test_missing_timing_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "sampler_timing.txt").unlink()
    assert run(folder).returncode != 0


def test_garbled_case_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    shutil.copy(CASES / "sampler_case_garbled.txt", folder / "sampler_case1.txt")
    result = run(folder)
    assert result.returncode != 0
    assert "not numbers" in result.stderr


def test_garbled_timing_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    shutil.copy(CASES / "sampler_timing_garbled.txt", folder / "sampler_timing.txt")
    result = run(folder)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_nan_in_a_case_fails(tmp_path):
    table = hold_case({"p": 300, "n": 300})
    table["v(xcore.topp)"][100] = np.nan
    folder = write_run(tmp_path / "run")
    write(folder / "sampler_case1.txt", table)
    assert run(folder).returncode != 0


def test_step_after_the_end_of_the_run_fails(tmp_path):
    timing = dict(TIMING, t_step=9e-6)
    result = run(write_run(tmp_path / "run", timing=timing))
    assert result.returncode != 0
    assert "outside the run" in result.stderr
