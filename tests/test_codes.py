import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import codes  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "tb" / "codes.py"
VDD = 1.2
PERIOD = 4e-6


def write_run(path, values, inputs, step=1e-9, bits_high=VDD):
    """A waveform as the converter decks write it: one conversion every 4 us, code loaded 10 cycles after sampling."""
    time = np.arange(0, PERIOD * (len(values) + 1), step)
    sample = np.zeros_like(time)
    valid = np.zeros_like(time)
    vin = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    for index, (code, volts) in enumerate(zip(values, inputs)):
        start = index * PERIOD
        sample[(time >= start) & (time < start + 1.5e-6)] = VDD
        vin[(time >= start) & (time < start + PERIOD)] = volts
        loaded = start + PERIOD
        valid[(time >= loaded) & (time < loaded + 250e-9)] = VDD
        for bit in range(10):
            bits[bit, time >= loaded] = bits_high * ((code >> bit) & 1)
    header = ["time", "v(sample)", "v(valid)", "v(vinp)", "v(vinn)"] + [f"v(code{bit})" for bit in range(10)]
    rows = np.column_stack([time, sample, valid, 0.5 + vin / 2, 0.5 - vin / 2, bits.T])
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, rows, fmt="%.9g")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line and not line.startswith("*")}


def test_codes_and_inputs_read_back(tmp_path):
    inputs = [-0.6, -0.2, 0.2, 0.6]
    values = [205, 410, 614, 819]
    found = codes.conversions(codes.read_table(write_run(tmp_path / "run.txt", values, inputs)), VDD)
    assert [code for _, _, code in found] == values
    assert [round(vin, 3) for _, vin, _ in found] == inputs
    assert found[1][0] == pytest.approx(PERIOD + 1.5e-6, abs=2e-9)


def test_line_error_known_answer_both_signs():
    inputs = np.linspace(-0.8, 0.8, 8)
    ideal = 512 + 512 * inputs
    for sign in (1, -1):
        bent = ideal.copy()
        bent[3] += sign * 3
        slope, intercept, worst = codes.line_fit(inputs, bent)
        residual = bent - (slope * inputs + intercept)
        assert worst == pytest.approx(np.max(np.abs(residual)))
        assert 2.0 < worst < 3.0
        assert slope == pytest.approx(512, rel=0.01)


def test_line_error_picks_larger_in_either_order():
    inputs = np.linspace(-0.8, 0.8, 8)
    first = 512 + 512 * inputs
    first[1] += 4
    first[6] -= 1
    second = 512 + 512 * inputs
    second[1] += 1
    second[6] -= 4
    assert codes.line_fit(inputs, first)[2] == pytest.approx(codes.line_fit(inputs, second)[2], rel=0.2)
    assert codes.line_fit(inputs, first)[2] > 2.5 and codes.line_fit(inputs, second)[2] > 2.5


def test_sine_fit_known_answer():
    frequency = 250e3 * 15 / 32
    times = np.arange(8) * PERIOD + 1.3e-6
    clean = 512 + 460 * np.sin(2 * math.pi * frequency * times + 0.4)
    amplitude, offset, worst = codes.sine_fit(times, np.round(clean), frequency)
    assert amplitude == pytest.approx(460, abs=1)
    assert offset == pytest.approx(512, abs=1)
    assert worst <= 0.8
    bent = np.round(clean)
    bent[5] += 6
    assert 3 < codes.sine_fit(times, bent, frequency)[2] < 6


def test_transfer_command_prints_gain_and_error(tmp_path):
    inputs = [-0.875, -0.625, -0.375, -0.125, 0.125, 0.375, 0.625, 0.875]
    values = [round(512 + 500 * volts) for volts in inputs]
    values[7] += 5
    done = run(write_run(tmp_path / "run.txt", values, inputs), "transfer", "--conversions", 8, "--vdd", VDD)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["gain_ratio"] == pytest.approx(500 / 512, rel=0.02)
    assert 2.5 < result["max_error_lsb"] < 5


def test_stuck_or_inverted_code_shows_in_gain(tmp_path):
    inputs = [-0.6, 0.0, 0.6]
    stuck = run(write_run(tmp_path / "stuck.txt", [0, 0, 0], inputs), "system", "--conversions", 3, "--vdd", VDD)
    assert figures(stuck.stdout)["gain_ratio"] == pytest.approx(0, abs=1e-9)
    inverted = run(write_run(tmp_path / "inv.txt", [819, 512, 205], inputs), "system", "--conversions", 3, "--vdd", VDD)
    assert figures(inverted.stdout)["gain_ratio"] < -0.9


def test_too_few_codes_fail(tmp_path):
    done = run(write_run(tmp_path / "run.txt", [300, 500, 700], [-0.4, 0, 0.4]), "transfer", "--conversions", 8, "--vdd", VDD)
    assert done.returncode != 0
    assert "3 codes, 8 expected" in done.stderr


def test_bit_between_rails_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", [300, 500, 700], [-0.4, 0, 0.4], bits_high=VDD / 2)
    done = run(path, "system", "--conversions", 3, "--vdd", VDD)
    assert done.returncode != 0


def test_missing_and_garbled_input_fail(tmp_path):
    assert run(tmp_path / "absent.txt", "transfer", "--conversions", 8, "--vdd", VDD).returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(sample)\n0 1.2\n1e-9 nonsense\n2e-9 0\n")
    assert run(garbled, "transfer", "--conversions", 8, "--vdd", VDD).returncode != 0
    partial = tmp_path / "partial.txt"
    partial.write_text("time v(sample) v(valid)\n0 1.2 0\n1e-9 0 0\n2e-9 0 1.2\n")
    assert "no column" in run(partial, "transfer", "--conversions", 1, "--vdd", VDD).stderr


def test_supply_must_be_known(tmp_path):
    path = write_run(tmp_path / "run.txt", [300, 500, 700], [-0.4, 0, 0.4])
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), "system", "--conversions", "3"],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


def test_trimmed_distance_from_mid_either_side(tmp_path):
    below = run(write_run(tmp_path / "below.txt", [512, 509], [0, 0]), "trimmed", "--conversions", 2, "--vdd", VDD)
    assert figures(below.stdout)["code_from_mid"] == 3
    above = run(write_run(tmp_path / "above.txt", [514, 511], [0, 0]), "trimmed", "--conversions", 2, "--vdd", VDD)
    assert figures(above.stdout)["code_from_mid"] == 2


def test_inner_column_found_once_only():
    table = {"time": np.zeros(3), "v(xdut.sample)": np.ones(3)}
    assert codes.column(table, "sample")[0] == 1
    table["v(xdut.xother.sample)"] = np.ones(3)
    with pytest.raises(codes.BadRun):
        codes.column(table, "sample")


# gain rows

CASES = Path(__file__).resolve().parent / "cases"
GAIN_LIMITS = (0.9, 1.05)


def gain_case(name):
    """Kind, inputs and codes of a case file; a sine case gives its tone and either codes or a gain."""
    fields = {}
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, *values = line.split()
            fields[key] = values
    kind = fields["kind"][0]
    if kind == "transfer":
        inputs = [float(value) for value in fields["inputs"]]
    else:
        frequency = float(fields["frequency"][0])
        amplitude = float(fields["amplitude"][0])
        times = np.arange(8) * PERIOD + 1.5e-6
        inputs = list(amplitude * np.sin(2 * math.pi * frequency * times))
    if "codes" in fields:
        values = [int(value) for value in fields["codes"]]
    else:
        gain = float(fields["gain"][0])
        values = [int(np.clip(round(512 + gain * 512 * volts), 0, 1023)) for volts in inputs]
    return kind, inputs, values, fields


def gain_of(tmp_path, name):
    kind, inputs, values, fields = gain_case(name)
    extra = ["--frequency", fields["frequency"][0]] if kind == "sine" else []
    done = run(write_run(tmp_path / "run.txt", values, inputs), kind, "--conversions", len(values), "--vdd", VDD, *extra)
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)["gain_ratio"]


@pytest.mark.parametrize("kind", ["transfer", "sine"])
def test_parasitic_gain_passes(tmp_path, kind):
    gain = gain_of(tmp_path, f"gain_{kind}_parasitic.txt")
    assert gain == pytest.approx(1.03, abs=0.01)
    assert GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1]


@pytest.mark.parametrize("kind", ["transfer", "sine"])
def test_constant_code_fails_gain(tmp_path, kind):
    gain = gain_of(tmp_path, f"gain_{kind}_constant.txt")
    assert gain == pytest.approx(0, abs=1e-6)
    assert not GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1]


@pytest.mark.parametrize("kind", ["transfer", "sine"])
def test_half_gain_fails_gain(tmp_path, kind):
    gain = gain_of(tmp_path, f"gain_{kind}_half.txt")
    assert gain == pytest.approx(0.5, abs=0.01)
    assert not GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1]


@pytest.mark.parametrize("kind", ["transfer", "sine"])
def test_swapped_inputs_fail_gain(tmp_path, kind):
    gain = gain_of(tmp_path, f"gain_{kind}_swapped.txt")
    assert gain == pytest.approx(-1.03, abs=0.01)
    assert not GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1]


def test_sine_without_tone_fails():
    times = np.arange(8) * PERIOD + 1.5e-6
    with pytest.raises(codes.BadRun):
        codes.sine_gain(times, np.zeros(8), np.full(8, 512.0), 117187.5)


# third harmonic of the fitted cubic

def test_hd3_known_answer():
    inputs = np.linspace(-0.875, 0.875, 8)
    bent = 512 + 497 * inputs - 7.4 * inputs**3
    amplitude = 10 ** (-0.5 / 20) * 512 / 497
    expected = 20 * math.log10(7.4 * amplitude**3 / 4 / (497 * amplitude - 0.75 * 7.4 * amplitude**3))
    assert codes.cubic_hd3(inputs, bent) == pytest.approx(expected, abs=0.01)
    assert -50 < expected < -48
    twice = 512 + 497 * inputs - 14.8 * inputs**3
    assert codes.cubic_hd3(inputs, twice) - expected == pytest.approx(6.0, abs=0.25)


def test_hd3_printed_by_transfer(tmp_path):
    inputs = [-0.875, -0.625, -0.375, -0.125, 0.125, 0.375, 0.625, 0.875]
    values = [round(512 + 497 * volts - 20 * volts**3) for volts in inputs]
    done = run(write_run(tmp_path / "run.txt", values, inputs), "transfer", "--conversions", 8, "--vdd", VDD)
    assert done.returncode == 0, done.stderr
    assert -42 < figures(done.stdout)["hd3_dbc"] < -38


def test_hd3_needs_five_inputs():
    with pytest.raises(codes.BadRun):
        codes.cubic_hd3([-0.5, 0, 0.5, 0.5], [256, 512, 768, 768])
