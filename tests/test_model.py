import sys
from pathlib import Path

import pytest

TB = Path(__file__).resolve().parents[1] / "tb"
sys.path.insert(0, str(TB))
import converter  # noqa: E402
import model  # noqa: E402

UNIT_FF = 6.3


def ideal_params(**changes):
    params = {}
    for side in "pn":
        for bit in range(9):
            params[f"c_{side}_{bit}_ff"] = UNIT_FF * 2**bit
        params[f"c_{side}_dummy_ff"] = UNIT_FF
        params[f"cp_{side}_ff"] = 0.0
    params |= {f"ron_{index}": 300.0 for index in range(11)}
    params |= {"bend_0": 0.0, "bend_1": 1.0, "bend_2": 0.0, "bend_3": 0.0}
    params |= {f"leak_{top}_{level}": 0.0 for top in range(11) for level in range(11)}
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
    del params["leak_10_3"]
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
