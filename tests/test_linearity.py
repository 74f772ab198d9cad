import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import linearity  # noqa: E402

RECORD = 2**18


def quantized(transitions=None, overdrive=1.015, record=RECORD):
    """Codes of a coherent sine through a quantizer with the given transition levels in LSB from the bottom."""
    if transitions is None:
        transitions = np.arange(1, linearity.CODES, dtype=float)
    phase = 2 * np.pi * linearity.CYCLES * np.arange(record) / record
    level = linearity.CODES / 2 * (1 + overdrive * np.sin(phase))
    return np.searchsorted(transitions, level, side="right")


def test_ideal_quantizer_reads_zero():
    dnl, inl = linearity.code_density(quantized())
    assert len(dnl) == len(inl) == linearity.CODES - 2
    assert np.max(np.abs(dnl)) < 0.05
    assert np.max(np.abs(inl)) < 0.05


def test_wide_code_known_answer():
    transitions = np.arange(1, linearity.CODES, dtype=float)
    transitions[599:] += 0.5
    transitions[600:] -= 0.5
    dnl, inl = linearity.code_density(quantized(transitions))
    # code 600 starts 0.5 LSB late and ends on time
    assert dnl[599 - 1] == pytest.approx(0.5, abs=0.05)
    assert dnl[600 - 1] == pytest.approx(-0.5, abs=0.05)
    assert inl[600 - 1] == pytest.approx(0.5, abs=0.05)
    assert abs(inl[601 - 1]) < 0.05


def test_missing_code_reads_minus_one():
    codes = quantized()
    codes[codes == 300] = 301
    dnl, _ = linearity.code_density(codes)
    assert dnl[300 - 1] == pytest.approx(-1.0, abs=0.01)
    assert dnl[301 - 1] == pytest.approx(1.0, abs=0.05)


def test_peak_takes_largest_magnitude_in_both_orders():
    assert linearity.peak(np.array([0.2, -0.7, 0.5])) == (2, -0.7)
    assert linearity.peak(np.array([0.5, 0.7, -0.2])) == (2, 0.7)


def test_constant_record_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(np.full(RECORD, 512))


def test_record_inside_range_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(quantized(overdrive=0.9))


def test_short_record_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(quantized(record=2**12))


def test_code_outside_range_fails():
    codes = quantized()
    codes[5] = linearity.CODES
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(codes)


def test_garbled_codes_file_fails(tmp_path):
    out = tmp_path / "linearity.txt"
    status = linearity.main(["--codes", str(ROOT / "tests/cases/linearity_garbled.txt"), "--conversions", "4",
                             "--out", str(out)])
    assert status == 1
    assert not out.exists()


def test_missing_codes_file_fails(tmp_path):
    out = tmp_path / "linearity.txt"
    status = linearity.main(["--codes", str(tmp_path / "none.txt"), "--conversions", "4", "--out", str(out)])
    assert status == 1
    assert not out.exists()


def test_tone_step_must_divide_the_conversion(tmp_path):
    from test_model import ideal_params

    path = tmp_path / "params.txt"
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in ideal_params().items()))
    vvp = linearity.model.compile_model(tmp_path)
    tone = ["+tone_amplitude=0.9", "+tone_frequency=1000"]
    _, found = linearity.model.run_model(vvp, path, tmp_path / "codes.txt", 4, 1, *tone, "+tone_step_ns=250")
    assert len(found) == 4
    with pytest.raises(linearity.model.ModelError, match="does not divide"):
        linearity.model.run_model(vvp, path, tmp_path / "codes.txt", 4, 1, *tone, "+tone_step_ns=300")
