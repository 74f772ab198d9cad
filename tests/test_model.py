import math
import subprocess
import sys
from pathlib import Path

import pytest

TB = Path(__file__).resolve().parents[1] / "tb"
sys.path.insert(0, str(TB))
import converter  # noqa: E402
import model  # noqa: E402

UNIT_FF = 6.3
PLATE_MV = tuple(range(0, 200, 10)) + tuple(range(200, 1001, 100))


def ideal_params(**changes):
    params = {}
    for side in "pn":
        for bit in range(9):
            params[f"c_{side}_{bit}_ff"] = UNIT_FF * 2**bit
        params[f"c_{side}_dummy_ff"] = UNIT_FF
        params[f"cp_{side}_ff"] = 0.0
    params |= {f"ron_{index}": 300.0 for index in range(11)}
    params |= {"bend_0": 0.0, "bend_1": 1.0, "bend_2": 0.0, "bend_3": 0.0}
    params |= {f"leak_{top}_{level}": 0.0 for top in PLATE_MV for level in range(11)}
    params |= {"cds_ff": 0.0, "noise_uv_rms": 0.0, "aperture_ns": 2.0}
    for mode in ("cm0", "cm250", "cm500"):
        params[f"offset_mv_{mode}"] = 0.0
        params[f"step_mv_{mode}"] = 0.9
    params |= changes
    return params


def test_gain_known_answer():
    params = ideal_params(cp_p_ff=3225.6 / 3, cp_n_ff=0.0)
    assert model.gain(params, "p") == pytest.approx(0.75)
    assert model.gain(params, "n") == pytest.approx(1.0)
    assert model.full_scale(params, 1.0) == pytest.approx(0.875)


def test_gain_without_parameters_fails():
    params = ideal_params()
    del params["cp_n_ff"]
    with pytest.raises(model.ModelError):
        model.gain(params, "n")


def run_tone(tmp_path, params):
    path = tmp_path / "params.txt"
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))
    vvp = model.compile_model(tmp_path)
    return model.tone(vvp, tmp_path, path, params, 1.0, 1)


def test_ideal_model_reads_ten_bits(tmp_path):
    figures = run_tone(tmp_path, ideal_params())
    assert figures["sndr_db"] == pytest.approx(61.96 - 0.5, abs=0.4)
    assert figures["trim_word"] in (15, 16)


def test_offset_moves_the_trim_word(tmp_path):
    # a trip point 4.5 mV high needs five 0.9 mV steps down from the middle
    offsets = {f"offset_mv_{mode}": 4.5 for mode in ("cm0", "cm250", "cm500")}
    figures = run_tone(tmp_path, ideal_params(**offsets))
    assert figures["trim_word"] == 10
    offsets = {f"offset_mv_{mode}": -4.5 for mode in ("cm0", "cm250", "cm500")}
    figures = run_tone(tmp_path, ideal_params(**offsets))
    assert figures["trim_word"] == 20


def test_wrong_bit_weight_costs_sndr(tmp_path):
    params = ideal_params(c_p_4_ff=0.0, c_p_5_ff=UNIT_FF * 48)
    assert run_tone(tmp_path, params)["sndr_db"] < 50


def test_short_parameter_file_stops_the_model(tmp_path):
    params = ideal_params()
    del params["leak_150_3"]
    with pytest.raises(model.ModelError):
        run_tone(tmp_path, params)


def test_pairing_takes_the_worst_in_both_orders():
    transistor = [(1e-6, 0.0, 500), (5e-6, 0.0, 600)]
    assert converter.paired_difference(transistor, [(1.005e-6, 0.0, 503), (5.002e-6, 0.0, 601)])[0] == 3
    assert converter.paired_difference(transistor, [(1.005e-6, 0.0, 501), (5.002e-6, 0.0, 597)])[0] == 3


def test_pairing_without_a_match_fails():
    with pytest.raises(converter.RunError):
        converter.paired_difference([(1e-6, 0.0, 500)], [(1.5e-6, 0.0, 500)])
    with pytest.raises(converter.RunError):
        converter.paired_difference([], [])


def test_shown_delvto():
    assert converter.shown_delvto("Model ...\n  delvto   -0.00176\n") == pytest.approx(-1.76)
    with pytest.raises(converter.RunError):
        converter.shown_delvto("no such device\n")


def test_sample_delay_from_the_clock_edge():
    found = [(6.127e-6, 0.0, 45), (10.1272e-6, 0.0, 950)]
    assert converter.sample_delay(found) == pytest.approx(2.1e-9, rel=1e-6)
    with pytest.raises(converter.RunError):
        converter.sample_delay([(6.100e-6, 0.0, 45)])
    with pytest.raises(converter.RunError):
        converter.sample_delay([])


# leakage along the plate axis

LEAKAGE_SWEEP = Path(__file__).resolve().parent / "cases" / "model_leakage_sweep_fast.txt"
PROBE = Path(__file__).resolve().parent / "leakage_probe.sv"


def model_leakage(tmp_path, params_path, input_volts=0.5):
    """{plate V: A} of the model's leakage function from 0 to 0.3 V in 5 mV steps."""
    target = tmp_path / "probe.vvp"
    sources = [str(path) for path in model.SOURCES if path.name != "model_bench.sv"] + [str(PROBE)]
    kit = [f"-l{path}" for path in model.kit_models()]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(model.ROOT / "model"), "-o", str(target)] + kit + sources,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(target), f"+kotsar_params={params_path}", f"+input={input_volts}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("leak "):
            _, top, current = line.split()
            found[round(float(top), 4)] = float(current)
    assert len(found) == 61, result.stdout
    return found


def read_sweep(path):
    """[(plate V, A)] of a leakage sweep file; a garbled or short file fails."""
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            top, current = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path} line {number} is garbled") from None
        points.append((round(top, 4), current))
    if len(points) != 21:
        raise ValueError(f"{path} has {len(points)} points, not 21")
    return points


def params_file(tmp_path, params):
    path = tmp_path / "params.txt"
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))
    return path


def test_leakage_matches_the_fine_sweep_at_fast(tmp_path):
    found = model_leakage(tmp_path, model.ROOT / "model" / "params_fast.txt")
    points = read_sweep(LEAKAGE_SWEEP)
    assert [top for top, _ in points] == pytest.approx([0.01 * index for index in range(21)])
    for top, current in points:
        assert found[top] == pytest.approx(current, rel=0.10), f"plate at {top} V"


def test_leakage_reads_an_exponential_exactly(tmp_path):
    # e-fold every 40 mV along the plate; halfway between 0.2 and 0.3 V a linear read is 4.5 times high
    leaks = {f"leak_{top}_{level}": 2e-9 * math.exp(-1e-3 * top / 0.04) for top in PLATE_MV for level in range(11)}
    found = model_leakage(tmp_path, params_file(tmp_path, ideal_params(**leaks)))
    for top in (0.005, 0.055, 0.25, 0.285):
        assert found[top] == pytest.approx(2e-9 * math.exp(-top / 0.04), rel=1e-4), f"plate at {top} V"


def test_leakage_that_changes_sign_is_read_linearly(tmp_path):
    leaks = {f"leak_{top}_{level}": (1e-9 if top < 300 else -1e-9) for top in PLATE_MV for level in range(11)}
    found = model_leakage(tmp_path, params_file(tmp_path, ideal_params(**leaks)))
    assert found[0.25] == pytest.approx(0.0, abs=1e-15)
    assert found[0.22] == pytest.approx(0.6e-9, rel=1e-6)
    assert found[0.15] == pytest.approx(1e-9, rel=1e-6)


def test_garbled_sweep_fails(tmp_path):
    lines = LEAKAGE_SWEEP.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines[:first] + [lines[first] + "x"] + lines[first + 1:]) + "\n")
    with pytest.raises(ValueError, match="garbled"):
        read_sweep(path)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="points"):
        read_sweep(path)
    with pytest.raises(FileNotFoundError):
        read_sweep(tmp_path / "no_sweep.txt")


def test_kit_models_without_the_kit_fail(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(model.ModelError, match="PDK_ROOT"):
        model.kit_models()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(model.ModelError, match="missing"):
        model.kit_models()
