import shutil
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tb" / "flow.py"
CASES = Path(__file__).resolve().parent / "cases" / "flow"
REPORTS = ("5_route_drc.rpt", "drt_antennas.log", "6_corners.rpt", "6_power_typ.rpt")
METRICS = ("5_2_route.json", "6_report.json")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--reports", str(folder), "--logs", str(folder)],
                          capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.fixture
def flow(tmp_path):
    """A copy of the case's reports and metrics, to be edited by a test."""
    for name in REPORTS + METRICS:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def sections(text):
    """The corner report cut at its section headings, heading first in each piece."""
    pieces = []
    for line in text.splitlines(keepends=True):
        if line.startswith("corner "):
            pieces.append("")
        pieces[-1] += line
    return pieces


# known answer

def test_known_answer():
    result = run(CASES)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["drc_violations"] == 3
    assert found["antenna_violations"] == 2
    assert found["violations"] == 5
    assert found["setup_slack_ns"] == pytest.approx(4.055, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.127, abs=1e-6)
    assert found["setup_slack_fast_ns"] == pytest.approx(4.378, abs=1e-6)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.302, abs=1e-6)
    assert found["cells"] == 216
    assert found["cell_area_um2"] == pytest.approx(3530.82, rel=1e-6)
    assert found["die_area_um2"] == pytest.approx(18807.4, rel=1e-6)
    assert found["power_typical_uw"] == pytest.approx(12.80129, rel=1e-5)


def test_clean_reports_give_zero(flow):
    (flow / "5_route_drc.rpt").write_text("")
    (flow / "drt_antennas.log").write_text("")
    edit(flow / "5_2_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0')
    edit(flow / "5_2_route.json", '"detailedroute__antenna__violating__nets": 2',
         '"detailedroute__antenna__violating__nets": 0')
    result = run(flow)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["violations"] == 0


def test_violated_slack_is_negative(flow):
    edit(flow / "6_corners.rpt", "            0.127   slack (MET)", "           -0.085   slack (VIOLATED)")
    result = run(flow)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hold_slack_ns"] == pytest.approx(-0.085, abs=1e-6)


# worst over the corners

def test_worst_in_either_corner_order(flow):
    # the case has the worst setup at slow, listed first, and the worst hold at fast, listed second
    pieces = sections((flow / "6_corners.rpt").read_text())
    assert [piece.splitlines()[0] for piece in pieces] == [
        "corner slow setup", "corner slow hold", "corner fast setup", "corner fast hold"]
    (flow / "6_corners.rpt").write_text("".join(pieces[2:] + pieces[:2]))
    result = run(flow)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["setup_slack_ns"] == pytest.approx(4.055, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.127, abs=1e-6)


def test_worst_setup_at_fast(flow):
    edit(flow / "6_corners.rpt", "            4.378   slack (MET)", "            1.250   slack (MET)")
    result = run(flow)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["setup_slack_ns"] == pytest.approx(1.25, abs=1e-6)


def test_worst_hold_at_slow(flow):
    edit(flow / "6_corners.rpt", "            0.302   slack (MET)", "            0.050   slack (MET)")
    result = run(flow)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hold_slack_ns"] == pytest.approx(0.05, abs=1e-6)


# missing or garbled input

@pytest.mark.parametrize("name", REPORTS + METRICS)
def test_missing_report_fails(flow, name):
    (flow / name).unlink()
    result = run(flow)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_missing_corner_fails(flow):
    pieces = sections((flow / "6_corners.rpt").read_text())
    (flow / "6_corners.rpt").write_text("".join(pieces[:3]))
    result = run(flow)
    assert result.returncode != 0
    assert "no hold path at the fast corner" in result.stderr


def test_section_without_paths_fails(flow):
    pieces = sections((flow / "6_corners.rpt").read_text())
    pieces[1] = "corner slow hold\nNo paths found.\n\n"
    (flow / "6_corners.rpt").write_text("".join(pieces))
    result = run(flow)
    assert result.returncode != 0
    assert "no hold path at the slow corner" in result.stderr


@pytest.mark.parametrize("name, old, new", [
    ("6_corners.rpt", "            4.055   slack (MET)", "            4.0x55   slack (MET)"),
    ("6_corners.rpt", "            4.055   slack (MET)", "           -4.055   slack (MET)"),
    ("6_corners.rpt", "Corner: fast\n\n   Delay", "Corner: slow\n\n   Delay"),
    ("5_route_drc.rpt", "	srcs: net:_031_\n", ""),
    ("5_route_drc.rpt", "on Layer Metal3", "on Layer"),
    ("drt_antennas.log", "      Partial area ratio:   31.02", "      Partial area ratio:   31,02"),
    ("drt_antennas.log", "(Gate area) (VIOLATED)", "(Gate area)"),
    ("6_power_typ.rpt", "Total                1.059487e-05", "Total                1.059487e-0S"),
    ("6_power_typ.rpt", "4.521307e-08 1.280129e-05", "4.521307e-08 2.560258e-05"),
    ("5_2_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0'),
    ("5_2_route.json", '"detailedroute__antenna__violating__nets": 2', '"detailedroute__antenna__violating__nets": 1'),
    ("6_report.json", '"finish__design__die__area": 18807.4,', '"finish__design__die__area": "18807.4",'),
    ("6_report.json", '"finish__design__core__area": 10001,', '"finish__design__core__area": 10001'),
])
def test_garbled_line_fails(flow, name, old, new):
    edit(flow / name, old, new)
    result = run(flow)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert result.stdout == ""
