import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def tree(tmp_path):
    """The controller, the model and the logic benches, copied so that a case can patch them."""
    for folder in ("rtl", "model", "tb/logic"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def patch(tree, path):
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-s", "-i", str(path)], cwd=tree, check=True)


def run(tree, bench, view="rtl", *plusargs):
    return subprocess.run([str(tree / "tb/logic/run.sh"), bench, view, str(tree / "build"), *plusargs],
                          cwd=tree, capture_output=True, text=True, timeout=120)


def figures(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = int(words[2])
    return found


def failed(text):
    """Failure messages with their numbers and bit patterns masked, counted."""
    found = Counter()
    for line in text.splitlines():
        if line.startswith("FAIL at "):
            message = line.split(": ", 1)[1]
            found[re.sub(r"-?\b[0-9xz][0-9xz.]*\b", "#", message)] += 1
    return found


def test_logic_bench_passes_the_controller(tree):
    done = run(tree, "logic")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"checked_codes": 90, "failures": 0}
    assert "FAIL" not in done.stdout


def test_logic_bench_catches_decisions_kept_through_reset(tree):
    # Five of the twelve resets come with plates switched or unknown:
    # power-on, the one in bit 6 and the three in bit 0. Each gives one
    # failure of the plate watch, two in reset and ten while the first
    # conversion tracks. The stale plates also throw off 65 code checks.
    patch(tree, CASES / "logic_decision_unreset.patch")
    done = run(tree, "logic")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"checked_codes": 90, "failures": 130}
    assert failed(done.stdout) == {
        "plates off vref between reset and the first capture: dp # dn #": 5,
        "in reset: sample # comp_clk # dp # dn # code # valid #": 10,
        "tracking with dp # dn #": 50,
        "after bit # dp # dn #, reference # #": 44,
        "bit # decided #, reference #": 14,
        "code #, reference #": 4,
        "code # at # V, ideal #": 3,
    }

    done = run(tree, "reset")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["unknown_outputs"] == 18
    assert sorted(line.split()[4] for line in done.stdout.splitlines() if line.startswith("FAIL")) == \
        sorted(f"{side}[{index}]" for side in ("dp", "dn") for index in range(9))


def test_logic_bench_catches_valid_before_the_first_conversion(tree):
    # Every one of the twelve resets gives a valid on edge 3 with no
    # comparison and no code checked, which fails four checks. The bench takes
    # that valid for a conversion, so seven DC levels get the wrong code and
    # the totals miss twelve codes.
    patch(tree, CASES / "logic_counter_preset.patch")
    done = run(tree, "logic")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"checked_codes": 78, "failures": 56}
    assert failed(done.stdout) == {
        "first valid after reset on edge #, # expected": 12,
        "valid after a conversion that did not track": 12,
        "valid after # comparisons, # expected": 12,
        "valid with no code checked against the reference": 12,
        "code # at # V, ideal #": 7,
        "# codes checked against the reference, # conversions made": 1,
    }
    assert "first valid after reset on edge 3, 18 expected" in done.stdout

    # The early valid also loads the comparator's output before any comparison.
    done = run(tree, "reset")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["unknown_outputs"] == 1
    assert "code[0] is x after reset" in done.stdout


def test_logic_bench_catches_planted_fault(tree):
    patch(tree, ROOT / "tests/faults/ctrl_decision_late.patch")
    done = run(tree, "logic")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["failures"] > found["checked_codes"] == 90
    assert found["failures"] == done.stdout.count("FAIL at")


def test_strict_run_stops_on_failures(tree):
    for bench in ("logic", "reset"):
        assert run(tree, bench, "rtl", "+strict").returncode == 0
    patch(tree, CASES / "logic_counter_preset.patch")
    for bench in ("logic", "reset"):
        assert run(tree, bench, "rtl", "+strict").returncode != 0


def test_reset_test_passes_the_controller(tree):
    done = run(tree, "reset")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["unknown_outputs"] == 0


def test_reset_test_counts_each_unknown_bit_once(tree):
    patch(tree, CASES / "reset_code_unreset.patch")
    done = run(tree, "reset")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["unknown_outputs"] == 10
    assert sorted(line.split()[4] for line in done.stdout.splitlines() if line.startswith("FAIL")) == \
        sorted(f"code[{index}]" for index in range(10))


def test_missing_parameter_file_fails(tree):
    (tree / "model/params_tt.txt").unlink()
    done = run(tree, "logic")
    assert done.returncode != 0
    assert "failures" not in figures(done.stdout)


def test_controller_that_does_not_compile_fails(tree):
    (tree / "rtl/kotsar_ctrl.sv").write_text("module kotsar_ctrl (\n")
    for bench in ("logic", "reset"):
        done = run(tree, bench)
        assert done.returncode != 0
        assert figures(done.stdout) == {}


def test_routed_view_without_flow_fails(tree):
    # The copy has no Makefile, so make routed cannot build the netlist.
    for bench in ("logic", "reset"):
        done = run(tree, bench, "routed")
        assert done.returncode != 0
        assert "make routed failed" in done.stderr


def test_unknown_bench_or_view_fails(tree):
    assert run(tree, "nobench").returncode != 0
    assert run(tree, "logic", "noview").returncode != 0
