import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

NUMBERS = rules.layer_numbers(os.path.expandvars(rules.LAYER_PROPERTIES))


def write(path, shapes):
    """shapes: (layer name, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*NUMBERS[name])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def measure(path):
    layout, top = rules.read_layout(path)
    return rules.tie_distance(layout, top, NUMBERS), rules.wide_space_violations(layout, top, NUMBERS)


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True)


def tie(x1, y1, x2, y2):
    return [("Activ.drawing", x1, y1, x2, y2), ("pSD.drawing", x1, y1, x2, y2)]


N_PLUS = [("Activ.drawing", 0, 0, 1, 1)]


# Tie distance

@pytest.mark.parametrize("edge, expected", [(20.0, 20.0), (20.02, 20.02)])
def test_tie_distance_at_the_limit(tmp_path, edge, expected):
    distance, _ = measure(write(tmp_path / "a.gds", N_PLUS + tie(edge, 0, edge + 1, 1)))
    assert distance == pytest.approx(expected, abs=0.003)
    assert (distance <= rules.TIE_LIMIT_UM) == (edge <= 20.0)


def test_tie_distance_is_euclidean(tmp_path):
    distance, _ = measure(write(tmp_path / "a.gds", N_PLUS + tie(13, 9, 14, 10)))
    assert distance == pytest.approx((13 ** 2 + 9 ** 2) ** 0.5, abs=0.005)


def test_tie_distance_ignores_n_plus_in_nwell(tmp_path):
    shapes = N_PLUS + tie(2, 0, 3, 1) + [("Activ.drawing", 40, 0, 41, 1), ("NWell.drawing", 39, -1, 42, 2)]
    distance, _ = measure(write(tmp_path / "a.gds", shapes))
    assert distance == pytest.approx(2.0, abs=0.003)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_distance_takes_the_farthest_area(tmp_path, order):
    areas = [("Activ.drawing", 5, 0, 6, 1), ("Activ.drawing", -12, 0, -11, 1)][::order]
    distance, _ = measure(write(tmp_path / "a.gds", areas + tie(0, 0, 1, 1)))
    assert distance == pytest.approx(12.0, abs=0.003)


def test_no_tie_fails(tmp_path):
    result = run(write(tmp_path / "a.gds", N_PLUS))
    assert result.returncode != 0
    assert "tie" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "tie_distance_um" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 10)
    result = run(path)
    assert result.returncode != 0
    assert "wide_space_violations" not in result.stdout


def test_figures_printed(tmp_path):
    result = run(write(tmp_path / "a.gds", N_PLUS + tie(3, 0, 4, 1)))
    assert result.returncode == 0
    assert "tie_distance_um = 3.000" in result.stdout
    assert "wide_space_violations = 0" in result.stdout


# Wide-line spacing

def violations(tmp_path, shapes):
    _, counts = measure(write(tmp_path / "a.gds", N_PLUS + tie(2, 0, 3, 1) + shapes))
    return sum(counts.values())


@pytest.mark.parametrize("space, expected", [(0.22, 0), (0.21, 1)])
def test_metal1_wide_space(tmp_path, space, expected):
    shapes = [("Metal1.drawing", 0, 10, 0.31, 15), ("Metal1.drawing", 0.31 + space, 10, 0.6 + space, 12)]
    assert violations(tmp_path, shapes) == expected


def test_metal1_rule_needs_a_wide_line(tmp_path):
    shapes = [("Metal1.drawing", 0, 10, 0.3, 15), ("Metal1.drawing", 0.5, 10, 0.8, 12)]
    assert violations(tmp_path, shapes) == 0


@pytest.mark.parametrize("run_length, expected", [(1.0, 0), (1.05, 1)])
def test_metal1_parallel_run(tmp_path, run_length, expected):
    shapes = [("Metal1.drawing", 0, 10, 0.4, 15), ("Metal1.drawing", 0.6, 10, 0.9, 10 + run_length)]
    assert violations(tmp_path, shapes) == expected


@pytest.mark.parametrize("layer", ["Metal2", "Metal5"])
@pytest.mark.parametrize("space, expected", [(0.24, 0), (0.23, 1)])
def test_upper_metal_wide_space(tmp_path, layer, space, expected):
    shapes = [(f"{layer}.drawing", 0, 10, 0.4, 15), (f"{layer}.drawing", 0.4 + space, 10, 0.7 + space, 12)]
    assert violations(tmp_path, shapes) == expected


@pytest.mark.parametrize("space, expected", [(0.6, 0), (0.55, 1)])
def test_very_wide_metal_space(tmp_path, space, expected):
    shapes = [("Metal3.drawing", 0, 10, 10.5, 21), ("Metal3.drawing", 10.5 + space, 10, 11 + space, 21)]
    assert violations(tmp_path, shapes) == expected


@pytest.mark.parametrize("space, expected", [(5.0, 0), (4.9, 1)])
def test_top_metal2_wide_space(tmp_path, space, expected):
    shapes = [("TopMetal2.drawing", 0, 10, 6, 70), ("TopMetal2.drawing", 6 + space, 10, 8 + space, 70)]
    assert violations(tmp_path, shapes) == expected


def test_netlist_of_another_cell_fails(tmp_path):
    gds = write(tmp_path / "a.gds", N_PLUS + tie(3, 0, 4, 1))
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(gds), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    netlist.write_text("* title\n.subckt top a b\n.ends\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(gds), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode == 0
