import shutil
import subprocess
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


def test_logic_bench_passes_the_controller(tree):
    done = run(tree, "logic")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"checked_codes": 72, "failures": 0}
    assert "FAIL" not in done.stdout


def test_logic_bench_counts_valid_after_untracked_conversion(tree):
    # Three resets (power-on and two in mid-conversion), each followed by an
    # untracked conversion that ends in valid: three checks fail for each, and
    # the three codes that the reference never saw make one more.
    patch(tree, CASES / "logic_valid_untracked.patch")
    done = run(tree, "logic")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] == 10
    assert done.stdout.count("valid after a conversion that did not track") == 3
    assert done.stdout.count("FAIL at") == 10


def test_logic_bench_catches_planted_fault(tree):
    patch(tree, ROOT / "tests/faults/ctrl_decision_late.patch")
    done = run(tree, "logic")
    assert done.returncode == 0, done.stderr
    failures = figures(done.stdout)["failures"]
    assert failures > 72
    assert failures == done.stdout.count("FAIL at")


def test_strict_run_stops_on_failures(tree):
    patch(tree, CASES / "logic_valid_untracked.patch")
    assert run(tree, "logic", "rtl", "+strict").returncode != 0
    assert run(tree, "reset", "rtl", "+strict").returncode == 0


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
