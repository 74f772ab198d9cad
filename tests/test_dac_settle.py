import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import dac_settle  # noqa: E402
from codes import BadRun  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "tb" / "dac_settle.py"
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
BAND = 0.1 * 2 / 1024
EDGE = 100e-9


def waveform(step=-0.49, tau=2e-9, delay=1e-9, dips=(), stop=600e-9, drift=0.0):
    """The driver input rises at 100 ns, and delay later the top plate moves by step with time constant tau.

    Each dip is (time, volts), a triangle 4 ns wide added to the plate, and drift
    (V/s) a leakage ramp that starts at the edge.
    """
    time = np.arange(0, stop + 0.05e-9, 0.1e-9)
    d8 = np.clip((time - EDGE) / 0.1e-9 + 0.5, 0, 1) * VDD
    start = time >= EDGE + delay
    top = 0.5 + step * np.where(start, 1 - np.exp(-np.maximum(time - EDGE - delay, 0) / tau), 0)
    top = top + drift * np.maximum(time - EDGE, 0)
    for moment, volts in dips:
        top = top + volts * np.clip(1 - np.abs(time - moment) / 2e-9, 0, None)
    return {"time": time, "v(top)": top, "v(d8)": d8, "v(vdd)": np.full_like(time, VDD)}


def write(path, table):
    names = ["time", "v(top)", "v(d8)", "v(vdd)"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]), fmt="%.15e")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


@pytest.mark.parametrize("step", [-0.49, 0.49])
def test_settling_known_answer_either_direction(step):
    settle, moved, _ = dac_settle.settling(waveform(step=step, tau=2e-9, delay=1e-9))
    expected = 1e-9 + 2e-9 * math.log(0.49 / BAND)
    assert settle == pytest.approx(expected, rel=0.01)
    assert moved == pytest.approx(-step, rel=1e-4)


def test_settling_scales_with_the_time_constant():
    fast, _, _ = dac_settle.settling(waveform(tau=2e-9, delay=0))
    slow, _, _ = dac_settle.settling(waveform(tau=4e-9, delay=0))
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_late_excursion_on_either_side_counts():
    above, _, _ = dac_settle.settling(waveform(dips=[(60e-9 + EDGE, 3 * BAND)]))
    below, _, _ = dac_settle.settling(waveform(dips=[(60e-9 + EDGE, -3 * BAND)]))
    assert above == pytest.approx(below, abs=0.05e-9)
    assert 60e-9 < above < 62e-9


def test_last_excursion_wins_in_either_order():
    first, _, _ = dac_settle.settling(waveform(dips=[(40e-9 + EDGE, 10 * BAND), (80e-9 + EDGE, -2 * BAND)]))
    second, _, _ = dac_settle.settling(waveform(dips=[(40e-9 + EDGE, -2 * BAND), (80e-9 + EDGE, 10 * BAND)]))
    assert 80e-9 < first < 82e-9
    assert 80e-9 < second < 82e-9


@pytest.mark.parametrize("drift", [850.0, -850.0])
def test_leakage_drift_is_not_read_as_settling(drift):
    # 0.85 mV/us is the held plate's drift at fast, 0.4 mV over the run
    settle, moved, slope = dac_settle.settling(waveform(tau=2e-9, delay=1e-9, drift=drift))
    assert settle == pytest.approx(1e-9 + 2e-9 * math.log(0.49 / BAND), rel=0.02)
    assert slope == pytest.approx(drift, rel=0.01)
    assert moved == pytest.approx(0.49, rel=1e-3)


def test_script_prints_both_figures(tmp_path):
    result = run(write(tmp_path / "dac_settle.txt", waveform(tau=2e-9, delay=1e-9)))
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(found["settle_ns"]) == pytest.approx(1 + 2 * math.log(0.49 / BAND), rel=0.01)
    assert float(found["step_v"]) == pytest.approx(0.49, rel=1e-4)
    assert float(found["drift_mv_per_us"]) == pytest.approx(0, abs=1e-6)


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "dac_settle.txt").returncode != 0


def test_garbled_file_fails():
    result = run(CASES / "dac_settle_garbled.txt")
    assert result.returncode != 0
    assert "not numbers" in result.stderr


def test_driver_that_never_rises_fails():
    table = waveform()
    table["v(d8)"][:] = 0
    with pytest.raises(BadRun, match="never rose"):
        dac_settle.settling(table)


def test_plate_that_never_moves_fails():
    with pytest.raises(BadRun, match="never left"):
        dac_settle.settling(waveform(step=0))


def test_plate_still_moving_at_the_end_fails():
    with pytest.raises(BadRun, match="still moving"):
        dac_settle.settling(waveform(tau=200e-9))


def test_late_excursion_in_the_final_course_fails():
    with pytest.raises(BadRun, match="still moving"):
        dac_settle.settling(waveform(dips=[(550e-9, 2 * BAND)]))
