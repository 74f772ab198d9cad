import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import decision  # noqa: E402
from decision import BadRun  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "tb" / "decision.py"
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def bisect(trip, lower=-0.004, upper=0.004, steps=9):
    """Trials as the deck writes them for a comparator whose trip point is at trip (V)."""
    trials = []
    for _ in range(steps):
        middle = 0.5 * (lower + upper)
        swing = 0.9 if middle > trip else -0.9
        trials.append((middle, swing))
        if swing > 0:
            upper = middle
        else:
            lower = middle
    return trials


def scalars(out_pos=41.5e-9, out_neg=40e-9):
    return {"vdd": VDD, "clock_pos": 20e-9, "clock_neg": 20e-9, "out_pos": out_pos, "out_neg": out_neg,
            "charge": -3e-13}


# whole script

def test_known_answer():
    result = run(CASES / "decision_ok.txt")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["time_pos_ns"] == pytest.approx(21.5, abs=1e-3)
    assert found["time_neg_ns"] == pytest.approx(20.0, abs=1e-3)
    assert found["time_ns"] == pytest.approx(21.5, abs=1e-3)
    assert found["energy_fj"] == pytest.approx(360.0, rel=1e-4)
    assert found["trip_mv"] == pytest.approx(0.4453125, abs=1e-5)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "decision.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_line_fails():
    result = run(CASES / "decision_garbled.txt")
    assert result.returncode != 0
    assert "line 5" in result.stderr
    assert "time_ns" not in result.stdout


def test_undecided_trial_fails():
    result = run(CASES / "decision_undecided.txt")
    assert result.returncode != 0
    assert "no decision at 0.4688 mV" in result.stderr


# slower sign

@pytest.mark.parametrize("out_pos, out_neg, slower", [(41.5e-9, 40e-9, 21.5), (32e-9, 35e-9, 15.0)])
def test_slower_sign_in_both_orders(out_pos, out_neg, slower):
    positive, negative, worst = decision.decision_times(scalars(out_pos, out_neg))
    assert worst == pytest.approx(slower)
    assert worst == pytest.approx(max(positive, negative))
    assert positive == pytest.approx((out_pos - 20e-9) * 1e9)


def test_output_before_clock_fails():
    with pytest.raises(BadRun, match="negative copy"):
        decision.decision_times(scalars(out_neg=19e-9))


def test_energy_sign():
    assert decision.energy(scalars()) == pytest.approx(360.0)
    with pytest.raises(BadRun):
        decision.energy(scalars() | {"charge": 3e-13})


# trip point

@pytest.mark.parametrize("trip", [0.45e-3, -0.7e-3, 2.9e-3, -3.3e-3])
def test_trip_known_answer_both_signs(trip):
    value = decision.trip_point((-0.004, 0.004), bisect(trip), VDD)
    assert value == pytest.approx(trip * 1e3, abs=8e-3)


def test_trip_takes_the_narrowest_bracket_in_any_order():
    trials = bisect(0.45e-3)
    assert decision.trip_point((-0.004, 0.004), trials[::-1], VDD) == \
        decision.trip_point((-0.004, 0.004), trials, VDD)


def test_trip_outside_the_range_fails():
    with pytest.raises(BadRun, match="outside"):
        decision.trip_point((-0.004, 0.004), bisect(0.0045), VDD)


def test_disordered_decisions_fail():
    with pytest.raises(BadRun, match="do not order"):
        decision.trip_point((-0.004, 0.004), [(0.001, -0.9), (0.0005, 0.9)], VDD)


def test_swing_just_under_a_quarter_of_vdd_is_no_decision():
    with pytest.raises(BadRun, match="no decision"):
        decision.trip_point((-0.004, 0.004), [(0.0, -0.9), (0.002, 0.29)], VDD)
