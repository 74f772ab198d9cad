import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "flow.py"
WIRE_SCRIPT = ROOT / "flow" / "wire_caps.py"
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
    assert found["drv_violations"] == 3
    assert found["max_slew_violations"] == 2
    assert found["max_fanout_violations"] == 1
    assert found["setup_slack_ns"] == pytest.approx(4.055, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.127, abs=1e-6)
    assert found["setup_slack_fast_ns"] == pytest.approx(4.378, abs=1e-6)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.302, abs=1e-6)
    assert found["gate_setup_slack_ns"] == pytest.approx(248.561, abs=1e-6)
    assert found["gate_hold_slack_ns"] == pytest.approx(0.186, abs=1e-6)
    assert found["gate_setup_slack_fast_ns"] == pytest.approx(249.433, abs=1e-6)
    assert found["gate_hold_slack_slow_ns"] == pytest.approx(0.468, abs=1e-6)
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
    # the case has the worst setups at slow, listed first, and the worst holds at fast, listed second
    pieces = sections((flow / "6_corners.rpt").read_text())
    assert [piece.splitlines()[0] for piece in pieces] == [
        "corner slow setup", "corner slow hold", "corner slow gate_setup", "corner slow gate_hold",
        "corner fast setup", "corner fast hold", "corner fast gate_setup", "corner fast gate_hold"]
    (flow / "6_corners.rpt").write_text("".join(pieces[4:] + pieces[:4]))
    result = run(flow)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["setup_slack_ns"] == pytest.approx(4.055, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.127, abs=1e-6)
    assert found["gate_setup_slack_ns"] == pytest.approx(248.561, abs=1e-6)
    assert found["gate_hold_slack_ns"] == pytest.approx(0.186, abs=1e-6)


# The case's worst slack of each check is at the other corner, so lowering
# this one's must move the figure.
@pytest.mark.parametrize("figure, case_line, lowered, expected", [
    ("setup_slack_ns", "            4.378   slack (MET)", "            1.250   slack (MET)", 1.25),      # fast
    ("hold_slack_ns", "            0.302   slack (MET)", "            0.050   slack (MET)", 0.05),       # slow
    ("gate_setup_slack_ns", "          249.433   slack (MET)", "          120.250   slack (MET)", 120.25),  # fast
    ("gate_hold_slack_ns", "            0.468   slack (MET)", "            0.050   slack (MET)", 0.05),  # slow
])
def test_worst_slack_at_the_other_corner(flow, figure, case_line, lowered, expected):
    edit(flow / "6_corners.rpt", case_line, lowered)
    result = run(flow)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[figure] == pytest.approx(expected, abs=1e-6)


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
    (flow / "6_corners.rpt").write_text("".join(pieces[:7]))
    result = run(flow)
    assert result.returncode != 0
    assert "no gate_hold path at the fast corner" in result.stderr


def test_missing_gate_section_fails(flow):
    pieces = sections((flow / "6_corners.rpt").read_text())
    (flow / "6_corners.rpt").write_text("".join(pieces[:2] + pieces[3:]))
    result = run(flow)
    assert result.returncode != 0
    assert "no gate_setup path at the slow corner" in result.stderr


def test_gate_section_ending_elsewhere_fails(flow):
    edit(flow / "6_corners.rpt", "   0.000    0.672 ^ gen_bit[6].gate/GATE (sg13g2_lgcp_1)",
         "   0.000    0.672 ^ gen_bit[6].decided$_DFF_PN0_/D (sg13g2_dfrbpq_1)")
    result = run(flow)
    assert result.returncode != 0
    assert "not for the GATE pin of a sg13g2_lgcp_1" in result.stderr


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
    ("6_corners.rpt", "          248.561   slack (MET)", "          248.5x61   slack (MET)"),
    ("6_corners.rpt", "            0.186   slack (MET)", "            0.186   slack"),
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
    ("6_report.json", '"finish__timing__drv__max_fanout": 1', '"finish__timing__drv__max_fanout": null'),
    ("6_report.json", '"finish__timing__drv__max_cap": 0,', ''),
])
def test_garbled_line_fails(flow, name, old, new):
    edit(flow / name, old, new)
    result = run(flow)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert result.stdout == ""


# wire capacitors from the SPEF

WIRE_CASES = ("wire.spef", "wire_nowire.spice")


def add_wire(folder):
    return subprocess.run([sys.executable, str(WIRE_SCRIPT), str(folder / "wire.spef"),
                           str(folder / "wire_nowire.spice"), str(folder / "wire.spice")],
                          capture_output=True, text=True)


@pytest.fixture
def wire(tmp_path):
    for name in WIRE_CASES:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def test_wire_known_answer(wire):
    result = add_wire(wire)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == ("wire capacitance 10.75 fF on 7 nets, clock nets 7.50 fF (69.8%) on 3, "
                                     "of which 1.50 fF on the 1 behind the clock gates")
    lines = (wire / "wire.spice").read_text().splitlines()
    assert lines[0].startswith("* generated by flow/wire_caps.py")
    capacitors = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Cwire")}
    assert capacitors == pytest.approx({
        "clk": 3.5e-15, "ctrl.clknet_0_clk": 2.5e-15, "ctrl.gen_bit_0_.bit_clk": 1.5e-15,
        "ctrl.cycle_1_": 0.75e-15, "ctrl._000_": 1.2e-15, "dp0": 0.5e-15, "ctrl.gen_bit_0_.decided": 0.8e-15})
    assert all(line.split()[2] == "vss" for line in lines if line.startswith("Cwire"))
    ends = lines.index(".ENDS kotsar_ctrl_cells")
    assert all(index < ends for index, line in enumerate(lines) if line.startswith("Cwire"))


@pytest.mark.parametrize("name, old, new, message", [
    ("wire.spef", "*4 cycle\\[1\\]", "*4 cycle\\[2\\]", "has no node ctrl.cycle_2_"),
    ("wire.spef", "clk I\ndp[0] O", "clk I", "has no node ctrl.dp_0_"),
    ("wire.spef", "*D_NET *4 0.00075", "*D_NET *14 0.00075", "which *NAME_MAP does not hold"),
    ("wire.spef", "*D_NET *4 0.00075", "*D_NET *4 0.0007S", "not a readable *D_NET line"),
    ("wire.spef", "*C_UNIT 1 PF", "*C_UNIT 1 XF", "no readable capacitance unit"),
    ("wire.spef", "*C_UNIT 1 PF\n", "", "no *C_UNIT"),
    ("wire.spef", "*I *10:Y O *D sg13g2_nor2_1", "*I *10:Y O", "not a readable instance pin"),
    ("wire.spef", "1 *9:Q *12:A 5.2\n*END\n", "1 *9:Q *12:A 5.2\n", "has no *END"),
    ("wire.spef", "*D_NET *13 0.0008", "*D_NET *6 0.0008", "twice"),
    ("wire_nowire.spice", "X5 dp0 ctrl.gen_bit_0_.decided", "X5 dp0 ctrl.gen_bit_0_.taken",
     "no net for node ctrl.gen_bit_0_.taken"),
    ("wire_nowire.spice", ".ENDS kotsar_ctrl_cells\n", "", "no complete subcircuit"),
])
def test_wire_bad_input_fails(wire, name, old, new, message):
    edit(wire / name, old, new)
    result = add_wire(wire)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert message in result.stderr
    assert not (wire / "wire.spice").exists()


@pytest.mark.parametrize("name", WIRE_CASES)
def test_wire_missing_input_fails(wire, name):
    (wire / name).unlink()
    result = add_wire(wire)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (wire / "wire.spice").exists()


def test_wire_twice_fails(wire):
    assert add_wire(wire).returncode == 0
    (wire / "wire.spice").replace(wire / "wire_nowire.spice")
    result = add_wire(wire)
    assert result.returncode != 0
    assert "already holds wire capacitors" in result.stderr
