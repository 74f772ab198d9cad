import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import system  # noqa: E402

MACRO_LOG = """
power_vdd_uw = 2.75
power_vref_uw = 0.5
"""


def test_power_is_the_analog_and_reference_share_plus_the_routed_controller():
    macro = system.printed(MACRO_LOG, ("power_vdd_uw", "power_vref_uw"), "system.sp")
    figures = system.shares(macro, {"power_uw": 3.25})
    assert figures["power_uw"] == pytest.approx(6.5)
    assert figures["power_analog_uw"] == pytest.approx(2.75)
    assert figures["power_vref_uw"] == pytest.approx(0.5)
    assert figures["power_logic_uw"] == pytest.approx(3.25)


def test_shares_are_not_swapped():
    macro = {"power_vdd_uw": 1.0, "power_vref_uw": 0.25}
    assert system.shares(macro, {"power_uw": 4.0})["power_uw"] == pytest.approx(5.25)
    macro = {"power_vdd_uw": 4.0, "power_vref_uw": 0.25}
    assert system.shares(macro, {"power_uw": 1.0})["power_uw"] == pytest.approx(5.25)


def test_a_missing_figure_fails():
    with pytest.raises(system.RunError, match="power_vref_uw"):
        system.printed("power_vdd_uw = 2.75\n", ("power_vdd_uw", "power_vref_uw"), "system.sp")


def test_a_garbled_figure_fails():
    with pytest.raises(system.RunError, match="not a number"):
        system.printed("power_uw = nan(ind)\n", ("power_uw",), "controller_power.sp")


@pytest.mark.parametrize("value", [0.0, -3.25, float("nan")])
def test_a_supply_that_delivers_nothing_fails(value):
    macro = {"power_vdd_uw": 2.75, "power_vref_uw": 0.5}
    with pytest.raises(system.RunError, match="no power"):
        system.shares(macro, {"power_uw": value})


def test_an_include_that_is_not_built_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include missing.spice\n.end\n")
    paths = {"header": "h", "netlist": "n", "stdcells": "s"}
    with pytest.raises(system.RunError, match="not built"):
        system.assembled(deck, paths)


def test_a_deck_that_stops_fails_with_where(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    log = ("doAnalyses: TRAN:  Timestep too small; time = 4.87537e-06, timestep = 1.375e-21: "
           "trouble with node \"xctrl.ctrl.net72\"\ntran simulation(s) aborted\npower_uw = 5.6\n")

    class Done:
        returncode = 0
        stdout = log

    monkeypatch.setattr(system.model_params.subprocess, "run", lambda *args, **kwargs: Done())
    paths = {"header": "h", "netlist": "n", "stdcells": "s", "osdi": "o"}
    results = {}
    system.run(deck, tmp_path / "run", paths, results, False)
    assert isinstance(results["deck.sp"], system.RunError)
    assert "4.875 us" in str(results["deck.sp"]) and "xctrl.ctrl.net72" in str(results["deck.sp"])


def test_the_macro_deck_is_run_again_at_a_tighter_ceiling(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\ntran 1n 12.8u 0 1n\n.endc\n.end\n")
    stopped = ("doAnalyses: TRAN:  Timestep too small; time = 7.625e-06, timestep = 1.25e-21: "
               "trouble with node \"xcore.xcomp.tail\"\ntran simulation(s) aborted\n")
    logs = [stopped, "power_vdd_uw = 1.8\npower_vref_uw = 0.46\n"]
    decks = []

    class Done:
        returncode = 0

        def __init__(self, stdout):
            self.stdout = stdout

    def fake(command, **kwargs):
        decks.append(Path(command[-1]).read_text())
        return Done(logs[len(decks) - 1])

    monkeypatch.setattr(system.model_params.subprocess, "run", fake)
    paths = {"header": "h", "netlist": "n", "stdcells": "s", "osdi": "o"}
    results = {}
    system.run(deck, tmp_path / "run", paths, results, True)
    assert len(decks) == 2 and "tran 1n 12.8u 0 9e-10" in decks[1]
    assert results["deck.sp"] == logs[1]
    assert "stopped with timestep too small" in (tmp_path / "run" / "deck.log").read_text()


def test_root_is_made_absolute(tmp_path):
    (tmp_path / "part.spice").write_text(".model m d_cosim simulation=\"$ROOT/build/x.so\"\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include part.spice\n.end\n")
    text = system.assembled(deck, {"header": "h", "netlist": "n", "stdcells": "s"})
    assert "$ROOT" not in text and f"{system.ROOT}/build/x.so" in text


def test_the_code_error_is_named_for_the_cosim_controller():
    figures = system.function_figures({"conversions": 3, "code_error_lsb": 0.35, "gain_ratio": 1.02})
    assert figures == {"conversions": 3, "cosim_code_error_lsb": 0.35, "gain_ratio": 1.02}


def test_a_report_without_a_code_error_fails():
    with pytest.raises(system.RunError, match="no code error"):
        system.function_figures({"conversions": 3})
