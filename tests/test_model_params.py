import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import model_params as mp  # noqa: E402
from model_params import BlockRunError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 6.3e-15


def lines(name):
    return (CASES / name).read_text().split("\n")


# ngspice output

def test_table_columns():
    sweep, top, vin, current = mp.read_table(CASES / "model_params_table_ok.txt", 4)
    assert list(sweep) == [0.0, 0.1, 0.2]
    assert current[1] == pytest.approx(2.29104682e-11)
    assert vin[2] == pytest.approx(0.19999997)


@pytest.mark.parametrize("name", ["model_params_table_nan.txt", "model_params_table_short.txt",
                                  "model_params_table_empty.txt", "no_such_table.txt"])
def test_bad_table_fails(name):
    with pytest.raises(BlockRunError):
        mp.read_table(CASES / name, 4)


def test_table_with_other_columns_fails():
    with pytest.raises(BlockRunError):
        mp.read_table(CASES / "model_params_table_ok.txt", 3)


def test_shown_delvto():
    assert mp.shown_delvto(lines("model_params_show.txt")) == pytest.approx(2.90389e-3)


def test_missing_device_fails():
    with pytest.raises(BlockRunError):
        mp.shown_delvto(lines("model_params_show_missing.txt"))


def test_two_delvto_lines_fail():
    with pytest.raises(BlockRunError):
        mp.shown_delvto(lines("model_params_show.txt") * 2)


def test_garbled_delvto_fails():
    garbled = [line.replace("0.00290389", "0.0029.0389") for line in lines("model_params_show.txt")]
    with pytest.raises(BlockRunError):
        mp.shown_delvto(garbled)


def test_log_errors_fail():
    with pytest.raises(BlockRunError):
        mp.check_log(lines("model_params_show_missing.txt"), "deck")
    with pytest.raises(BlockRunError):
        mp.check_log(["doAnalyses: TRAN:  Timestep too small; time = 1e-07"], "deck")
    assert mp.check_log(lines("model_params_show.txt"), "deck")


def test_same_draw():
    mp.same_draw("x6", {"core": 2.90389e-3, "comparator": 2.90389e-3})
    for order in ([2.90389e-3, 2.90589e-3], [2.90589e-3, 2.90389e-3]):
        with pytest.raises(BlockRunError):
            mp.same_draw("x6", dict(zip(["core", "comparator"], order)))


def test_finger_is_the_first_pmos_on_inp():
    assert mp.finger(CASES / "model_params_netlist.txt") == "x6"


def test_netlist_without_input_pair_fails():
    with pytest.raises(BlockRunError):
        mp.finger(CASES / "model_params_netlist_no_pair.txt")


def test_dummy_unit():
    assert mp.dummy_unit(CASES / "model_params_netlist.txt") == "xcd"


def test_two_dummies_fail():
    with pytest.raises(BlockRunError):
        mp.dummy_unit(CASES / "model_params_netlist_two_dummies.txt")


# capacitance and gain

def nominal_bits():
    return [UNIT * 2 ** bit for bit in range(mp.BITS)]


def test_weights_without_coupling():
    result = mp.weights(nominal_bits(), UNIT, 3300e-15, 0.0, 3300e-15)
    assert result["cp"] == pytest.approx(3300e-15 - 512 * UNIT)
    assert result["physical_cp"] == pytest.approx(74.4e-15)
    assert result["gain"] == pytest.approx(512 * UNIT / 3300e-15)


def test_coupling_raises_the_parasitic():
    # 33 fF to an opposite plate of 3300 fF takes 1% off every differential step
    result = mp.weights(nominal_bits(), UNIT, 3300e-15, 33e-15, 3300e-15)
    assert result["follow"] == pytest.approx(0.01)
    assert result["cp"] == pytest.approx(3300e-15 / 0.99 - 512 * UNIT)
    assert result["gain"] == pytest.approx(0.99 * 512 * UNIT / 3300e-15)
    assert result["physical_cp"] == pytest.approx(74.4e-15)


def test_weights_need_every_bit():
    with pytest.raises(BlockRunError):
        mp.weights(nominal_bits()[:-1], UNIT, 3300e-15, 0.0, 3300e-15)
    with pytest.raises(BlockRunError):
        mp.weights(nominal_bits(), UNIT, 0.0, 0.0, 3300e-15)


# bend

def bend_inputs():
    return np.array([mp.bend_input(level) for level in range(mp.LEVELS)])


def test_bend_of_an_exact_cubic():
    x = bend_inputs()
    y = 2e-4 + 1.002 * x - 3e-4 * x ** 2 - 1.5e-3 * x ** 3
    coefficients, residual = mp.fit_bend(x, y)
    assert coefficients == pytest.approx([2e-4, 1.002, -3e-4, -1.5e-3], abs=1e-12)
    assert residual < 1e-6


def test_bend_residual_in_lsb():
    # a pattern orthogonal to every cubic is left over exactly
    x = bend_inputs()
    basis, _ = np.linalg.qr(np.vander(x, 4))
    pattern = np.array([1.0, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1])
    pattern -= basis @ (basis.T @ pattern)
    pattern *= 0.5 * mp.LSB / np.abs(pattern).max()
    _, residual = mp.fit_bend(x, x + pattern)
    assert residual == pytest.approx(0.5)


def test_bend_residual_of_either_sign():
    x = bend_inputs()
    basis, _ = np.linalg.qr(np.vander(x, 4))
    pattern = np.linspace(-1, 1, mp.LEVELS) ** 5
    pattern -= basis @ (basis.T @ pattern)
    pattern *= 0.3 * mp.LSB / np.abs(pattern).max()
    assert mp.fit_bend(x, x + pattern)[1] == pytest.approx(0.3)
    assert mp.fit_bend(x, x - pattern)[1] == pytest.approx(0.3)


def test_bend_needs_eleven_points():
    with pytest.raises(BlockRunError):
        mp.fit_bend(bend_inputs()[:10], bend_inputs()[:10])


# on-resistance

def switch_step(resistance, up=True):
    """Source stepped by 10 mV through 1 kOhm into a switch whose plate has not moved yet."""
    step = 0.01 if up else -0.01
    vin = 0.4 + step * resistance / (1e3 + resistance)
    return (0.4, 0.4 + step), (0.4, vin), (0.4, 0.4)


@pytest.mark.parametrize("resistance", [255.0, 425.0])
def test_on_resistance(resistance):
    assert mp.on_resistance(*switch_step(resistance)) == pytest.approx(resistance)
    assert mp.on_resistance(*switch_step(resistance, up=False)) == pytest.approx(resistance)


def test_on_resistance_with_plate_and_input_swapped_fails():
    source, vin, top = switch_step(300.0)
    with pytest.raises(BlockRunError):
        mp.on_resistance(source, top, vin)


def test_on_resistance_without_current_fails():
    with pytest.raises(BlockRunError):
        mp.on_resistance((0.4, 0.4), (0.4, 0.4), (0.4, 0.4))


# sample edges

def test_falling_edges_only():
    t = np.array([0.0, 1, 2, 3, 4, 5, 6])
    y = np.array([0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 0.3])
    assert list(mp.falling(t, y, 0.6)) == pytest.approx([2.5, 5 + 0.6 / 0.9])


# leakage

def sweep(drop=None, repeat=None, shift=0.0):
    top, vin, current = [], [], []
    for t in mp.PLATE_MV:
        for i in range(mp.LEVELS):
            if (t, i) == drop:
                continue
            top.append(1e-3 * t + shift)
            vin.append(0.1 * i + 1e-6)
            current.append(1e-12 * (100 * i - t) + 1e-15 * t)
    if repeat:
        top.append(1e-3 * repeat[0])
        vin.append(0.1 * repeat[1])
        current.append(0.0)
    return top, vin, current


def test_leakage_table():
    table = mp.leakage(*sweep())
    assert len(table) == 29 * 11
    # plate low, input high: current flows into the plate
    assert table[0, 10] == pytest.approx(1000e-12)
    assert table[1000, 0] == pytest.approx(-1000e-12 + 1000e-15)
    assert table[30, 7] == pytest.approx(670e-12 + 30e-15)
    assert table[300, 7] == pytest.approx(400e-12 + 300e-15)


@pytest.mark.parametrize("broken", [{"drop": (40, 9)}, {"repeat": (20, 2)}, {"shift": 0.005}])
def test_broken_sweep_fails(broken):
    with pytest.raises(BlockRunError):
        mp.leakage(*sweep(**broken))


# noise

def test_white_noise_over_the_integration():
    frequency = np.logspace(2, 10, 81)
    density = np.full(81, 25e-9)
    rms = mp.integrated_noise(frequency, density, 10e-9)
    assert rms == pytest.approx(25e-9 * math.sqrt(1 / 20e-9), rel=0.01)
    assert mp.integrated_noise(frequency, density, 40e-9) == pytest.approx(rms / 2, rel=0.01)


def test_flicker_adds_noise():
    frequency = np.logspace(2, 10, 81)
    white = np.full(81, 25e-9)
    flicker = np.sqrt(white ** 2 + (25e-9) ** 2 * 1e6 / frequency)
    assert mp.integrated_noise(frequency, flicker, 10e-9) > \
        1.05 * mp.integrated_noise(frequency, white, 10e-9)


@pytest.mark.parametrize("frequency, density, t_int", [
    ([1e3, 1e2, 1e4], [1e-8, 1e-8, 1e-8], 1e-8),
    ([1e2, 1e3, 1e4], [1e-8, 0.0, 1e-8], 1e-8),
    ([1e2, 1e3, 1e4], [1e-8, 1e-8, 1e-8], 0.0),
])
def test_bad_noise_input_fails(frequency, density, t_int):
    with pytest.raises(BlockRunError):
        mp.integrated_noise(frequency, density, t_int)


# decks

def pwl_points(line):
    fields = line.split("pwl(")[1].rstrip(")").split()
    return [float(value[:-1]) * 1e-9 for value in fields[0::2]], [float(value) for value in fields[1::2]]


def test_transient_sources_rise_in_time():
    sources = [line for line in mp.transient_sources(1.2).split("\n") if "pwl(" in line]
    assert len(sources) == 3
    for line in sources:
        times, _ = pwl_points(line)
        assert all(b > a for a, b in zip(times, times[1:])), line
        assert times[-1] < mp.STOP


def test_levels_in_the_sources():
    line = next(line for line in mp.transient_sources(1.2).split("\n") if line.startswith("vsource_n"))
    _, values = pwl_points(line)

    def present(value):
        return any(abs(value - other) < 1e-6 for other in values)

    for level in range(mp.LEVELS):
        assert present(0.1 * level)
        assert present(0.1 * level + mp.RON_STEP)
        assert present(mp.CM - mp.bend_input(level) / 2)


def test_ramps_cross_the_common_mode_at_the_opening():
    line = next(line for line in mp.transient_sources(1.2).split("\n") if line.startswith("vsource_p"))
    times, values = pwl_points(line)
    for index, direction in enumerate(mp.RAMPS):
        opening = mp.FIRST_CYCLE + (mp.LEVELS + index) * mp.CYCLE + mp.OPEN_AT + mp.EDGE / 2
        level = np.interp(opening, times, values)
        assert level == pytest.approx(mp.CM, abs=1e-9)
        later = np.interp(opening + 10e-9, times, values)
        assert (later - level) * direction == pytest.approx(mp.RAMP_SLOPE * 10e-9 / 2, rel=1e-6)


def ramp_case(delay, gain=1.0015, constant=0.8e-3, slopes=(0.5e6, -0.5e6), crossing=(0.2e-3, -0.1e-3)):
    held = [constant + gain * (c + s * delay) for c, s in zip(crossing, slopes)]
    return held, list(crossing), list(slopes), gain


def test_aperture_known_answer():
    assert mp.aperture(*ramp_case(2.5e-9)) == pytest.approx(2.5e-9, rel=1e-9)
    assert mp.aperture(*ramp_case(-1.0e-9)) == pytest.approx(-1.0e-9, rel=1e-9)
    # the order of the two ramps does not matter
    held, crossing, slope, gain = ramp_case(2.5e-9)
    assert mp.aperture(held[::-1], crossing[::-1], slope[::-1], gain) == pytest.approx(2.5e-9, rel=1e-9)


def test_aperture_without_two_slopes_fails():
    held, crossing, _, gain = ramp_case(2.5e-9)
    with pytest.raises(mp.BlockRunError):
        mp.aperture(held, crossing, [0.5e6, 0.5e6], gain)
    with pytest.raises(mp.BlockRunError):
        mp.aperture(held[:1], crossing[:1], [0.5e6], gain)


# parameter file

def every_parameter():
    return {name: 1e-3 * index - 0.05 for index, name in enumerate(mp.PARAMETER_NAMES)}


def test_file_round_trip(tmp_path):
    values = every_parameter()
    path = tmp_path / "params.txt"
    path.write_text(mp.format_params({**values, "gain_p": 0.98}, ["corner tt"]))
    text = path.read_text()
    assert text.startswith("# corner tt\n")
    assert "gain_p" not in text
    assert mp.read_params(path) == pytest.approx(values, rel=1e-8)
    names = [line.split()[0] for line in text.split("\n") if line and not line.startswith("#")]
    assert names == list(mp.PARAMETER_NAMES)


def test_file_names():
    assert len(mp.PARAMETER_NAMES) == 18 + 4 + 11 + 5 + 29 * 11 + 1 + 6 + 4 + 1 + 2
    for name in ["c_p_8_ff", "c_n_0_ff", "cp_n_ff", "ron_10", "bend_3", "leak_10_0",
                 "offset_mv_cm250", "step_mv_cm0", "noise_density_nv", "finger_delvto_mv"]:
        assert name in mp.PARAMETER_NAMES


def test_missing_parameter_fails():
    values = every_parameter()
    del values["leak_30_7"]
    with pytest.raises(BlockRunError):
        mp.format_params(values)


def test_unmeasured_parameter_fails():
    values = every_parameter()
    values["noise_uv_rms"] = math.nan
    with pytest.raises(BlockRunError):
        mp.format_params(values)


@pytest.mark.parametrize("text", ["ron_0 254.9\nron_0 255\n", "ron_0 2x\n", "ron_0\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(BlockRunError):
        mp.read_params(path)


def test_file_header_names_the_gains():
    figures = {"gain_p": 0.979675, "gain_n": 0.979648, "follow_p_pct": 0.227145,
               "follow_n_pct": 0.22711, "cp_p_physical_ff": 59.63, "cp_n_physical_ff": 59.71,
               "array_p_ff": 3235.92, "array_n_ff": 3235.33}
    text = "\n".join(mp.header(figures, 1.2, 1.0))
    assert "P 0.979675, N 0.979648" in text
    assert "0.227% (P)" in text
    del figures["gain_n"]
    with pytest.raises(KeyError):
        mp.header(figures, 1.2, 1.0)


def test_replies():
    values = mp.replies(lines("model_params_replies.txt"), ["ctop_p", "c_p_8", "done"])
    assert values["ctop_p"] == pytest.approx(3.29555e-12)
    assert values["c_p_8"] == pytest.approx(1.61826e-12)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("@@ c_p_8 1.61826E-12", ""),
    lambda text: text + "@@ c_p_8 1.6E-12\n",
    lambda text: text.replace("@@ c_p_8 1.61826E-12", "@@ c_p_8 "),
    lambda text: text.replace("@@ c_p_8 1.61826E-12", "@@ c_p_8 1.618.26E-12"),
])
def test_broken_replies_fail(change):
    text = change((CASES / "model_params_replies.txt").read_text())
    with pytest.raises(BlockRunError):
        mp.replies(text.split("\n"), ["ctop_p", "c_p_8", "done"])


def test_stepping_that_recovers_is_no_error():
    recovered = ["Warning: Dynamic gmin stepping failed", "Note: Starting source stepping",
                 "Note: Source stepping completed"]
    assert mp.check_log(recovered, "deck")
    with pytest.raises(BlockRunError):
        mp.check_log(recovered + ["doAnalyses: Too many iterations without convergence"], "deck")


# tighter step ceiling for a rerun

def test_ceiling_from_the_print_step():
    assert mp.with_ceiling("tran 10n 3950n", 0.9) == "tran 10n 3950n 0 9e-09"


def test_ceiling_from_the_run_length_when_shorter():
    assert mp.with_ceiling(".tran 1u 20u", 0.5) == ".tran 1u 20u 0 2e-07"


def test_given_ceiling_scaled_and_uic_kept():
    assert mp.with_ceiling("tran 1n 16.8u 0 0.8n uic", 0.8) == "tran 1n 16.8u 0 6.4e-10 uic"


def test_ceiling_factor_one_leaves_the_deck():
    assert mp.with_ceiling("tran 1n 5u", 1.0) == "tran 1n 5u"


@pytest.mark.parametrize("deck", ["tran 1n", "tran 1n 5x", "r1 a b 1k"])
def test_unreadable_or_missing_transient_fails(deck):
    with pytest.raises(BlockRunError):
        mp.with_ceiling(deck, 0.9)


class FakeRun:
    def __init__(self, outputs):
        self.outputs = list(outputs)
        self.decks = []

    def __call__(self, argv, **kwargs):
        self.decks.append(Path(argv[-1]).name)
        text = self.outputs.pop(0)
        return type("Result", (), {"stdout": text, "returncode": 0})()


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 2.7e-06\ntran simulation(s) aborted\n"


def test_stopped_run_is_made_again_with_a_tighter_ceiling(tmp_path, monkeypatch):
    deck = tmp_path / "core.sp"
    deck.write_text("* core\n.control\ntran 10n 3950n\n.endc\n")
    fake = FakeRun([STOPPED, "@@ done 1\n"])
    monkeypatch.setattr(mp.subprocess, "run", fake)
    lines = mp.ngspice(deck, tmp_path)
    assert fake.decks == ["core.sp", "core_ceiling0.9.sp"]
    assert "tran 10n 3950n 0 9e-09" in (tmp_path / "core_ceiling0.9.sp").read_text()
    assert "@@ done 1" in lines
    assert "run again with the step ceiling times 0.9" in (tmp_path / "core.log").read_text()


def test_run_that_stops_at_every_ceiling_fails(tmp_path, monkeypatch):
    deck = tmp_path / "core.sp"
    deck.write_text("tran 10n 3950n\n")
    fake = FakeRun([STOPPED] * 4)
    monkeypatch.setattr(mp.subprocess, "run", fake)
    with pytest.raises(BlockRunError, match="Timestep too small"):
        mp.ngspice(deck, tmp_path)
    assert fake.decks == ["core.sp", "core_ceiling0.9.sp", "core_ceiling0.8.sp", "core_ceiling0.5.sp"]


def test_clean_run_is_made_once(tmp_path, monkeypatch):
    deck = tmp_path / "core.sp"
    deck.write_text("tran 10n 3950n\n")
    fake = FakeRun(["@@ done 1\n"])
    monkeypatch.setattr(mp.subprocess, "run", fake)
    mp.ngspice(deck, tmp_path)
    assert fake.decks == ["core.sp"]
