import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import spectrum  # noqa: E402

COUNT = 1024
BIN = 509


def tone(amplitude_codes, third_dbc=None, phase=0.3):
    angle = 2 * math.pi * BIN * np.arange(COUNT) / COUNT + phase
    wave = amplitude_codes * np.sin(angle)
    if third_dbc is not None:
        wave += amplitude_codes * 10 ** (third_dbc / 20) * np.sin(3 * angle)
    return np.clip(np.floor(512 + wave), 0, 1023)


def write(path, codes):
    path.write_text("".join(f"{index * 4000.0:.3f} 0.0 {int(code)}\n" for index, code in enumerate(codes)))
    return path


# One record's quantization noise moves with the tone's phase by some tenths
# of a dB, so the ideal figure is held on the mean of 16 phases.
def test_ideal_quantizer_at_full_scale():
    readings = [spectrum.spectrum(tone(512, phase=phase), BIN) for phase in np.linspace(0, 1, 16)]
    sndr = [figures["sndr_db"] for figures in readings]
    assert np.mean(sndr) == pytest.approx(61.96, abs=0.1)
    assert max(abs(value - 61.96) for value in sndr) < 0.5
    assert np.mean([figures["enob"] for figures in readings]) == pytest.approx(10.0, abs=0.02)


def test_half_amplitude_is_six_db_lower():
    full = spectrum.spectrum(tone(512), BIN)["sndr_db"]
    half = spectrum.spectrum(tone(256), BIN)["sndr_db"]
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_third_harmonic_sets_sfdr():
    figures = spectrum.spectrum(tone(480, third_dbc=-60), BIN)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.3)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.3)
    assert figures["sndr_db"] < 60.0


def test_file_round_trip(tmp_path):
    codes = spectrum.read_codes(write(tmp_path / "codes.txt", tone(512)))
    assert len(codes) == COUNT
    assert spectrum.spectrum(codes, BIN)["sndr_db"] == pytest.approx(61.96, abs=0.5)


def test_constant_code_fails():
    with pytest.raises(spectrum.BadRecord):
        spectrum.spectrum(np.full(COUNT, 512.0), BIN)


def test_record_that_is_not_coherent_fails():
    with pytest.raises(spectrum.BadRecord):
        spectrum.spectrum(tone(512), 512)
    with pytest.raises(spectrum.BadRecord):
        spectrum.spectrum(tone(512)[:1000], BIN)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.BadRecord):
        spectrum.read_codes(tmp_path / "absent.txt")
    assert spectrum.main([str(tmp_path / "absent.txt"), "--bin", str(BIN)]) == 1


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "codes.txt", tone(512))
    lines = path.read_text().splitlines()
    lines[100] = "4000.000 0.0 5x2"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spectrum.BadRecord):
        spectrum.read_codes(path)
    lines[100] = "4000.000 0.0 1024"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spectrum.BadRecord):
        spectrum.read_codes(path)
