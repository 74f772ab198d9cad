import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "tb"))
import linearity  # noqa: E402
import plots  # noqa: E402


def test_printed_figures_known_answer():
    figures = plots.printed_figures(CASES / "plots_decision.log")
    assert figures["time_ns"] == 32.0473
    assert figures["time_neg_ns"] == 30.7712
    assert "vdd" not in figures


def test_garbled_figure_fails():
    with pytest.raises(plots.PlotError, match="32.04.73"):
        plots.printed_figures(CASES / "plots_decision_garbled.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.printed_figures(tmp_path / "post.log")


def test_empty_log_fails(tmp_path):
    (tmp_path / "post.log").write_text("\n")
    with pytest.raises(plots.PlotError, match="empty"):
        plots.printed_figures(tmp_path / "post.log")


def test_transfer_codes_known_answer():
    found = plots.transfer_codes(CASES / "plots_transfer.log")
    assert found == [(-874.99, 54, 55), (-374.992, 315, 313), (624.991, 838, 838)]


def test_garbled_pair_fails():
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.transfer_codes(CASES / "plots_transfer_garbled.log")


def test_pair_without_conversion_fails():
    with pytest.raises(plots.PlotError, match="no conversion line"):
        plots.transfer_codes(CASES / "plots_transfer_unpaired.log")


def test_log_without_pairs_fails():
    with pytest.raises(plots.PlotError, match="pairs no"):
        plots.transfer_codes(CASES / "plots_decision.log")


def test_worst_corner_in_both_orders():
    assert plots.worst_corner({"tt": 60.6, "fast": 58.5}) == "fast"
    assert plots.worst_corner({"fast": 58.5, "tt": 60.6}) == "fast"
    assert plots.worst_corner({"slow": 61.0, "tt": 57.0, "fast": 58.5}) == "tt"


def test_linearity_table_reads_what_linearity_writes(tmp_path):
    dnl = np.linspace(-0.3, 0.3, linearity.CODES - 2)
    inl = -dnl
    path = tmp_path / "linearity.txt"
    linearity.write_table(path, dnl, inl, "model, fast, 65536 conversions, sine, commit 0000000, 2026-12-25")
    header, codes, read_dnl, read_inl = plots.linearity_table(path)
    assert header.startswith("model, fast, 65536 conversions")
    assert codes[0] == 1 and codes[-1] == linearity.CODES - 2
    assert read_dnl[0] == pytest.approx(-0.3, abs=1e-4)
    assert read_inl[0] == pytest.approx(0.3, abs=1e-4)


def test_garbled_linearity_row_fails():
    with pytest.raises(plots.PlotError, match="'3 0.03'"):
        plots.linearity_table(CASES / "plots_linearity_garbled.txt")


def test_settings_follow_the_limits():
    found = plots.settings()
    assert found["corners"] == ["tt", "slow", "fast"]
    assert found["vcm"] == [0.0, 0.25, 0.5]
    assert found["trim_samples"] == 20
    assert found["offset_limits_mv"] == (-1.2, 1.2)


def test_decision_times_and_missing_common_mode(tmp_path):
    folder = tmp_path / "kotsar/spec/decision/slow_vcm_0.5"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_decision.log", folder / "post.log")
    found = plots.decision_times(tmp_path, ["slow"], [0.5])
    assert found == {"slow": [(0.5, 32.0473, 32.0473, 30.7712)]}
    with pytest.raises(plots.PlotError, match="slow_vcm_0.25"):
        plots.decision_times(tmp_path, ["slow"], [0.25, 0.5])


def test_missing_run_draws_nothing(tmp_path, capsys):
    out = tmp_path / "plots"
    status = plots.main(["--run", str(tmp_path / "none"), "--model", str(tmp_path / "none"),
                         "--linearity", str(tmp_path / "none.txt"), "--out", str(out)])
    assert status == 1
    assert "plots:" in capsys.readouterr().err
    assert not out.exists()
