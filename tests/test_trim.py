import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
from trim_search import (SearchError, bracket, decision_from, find_trip, nearer,  # noqa: E402
                         parse_reply, search_word)

CASES = Path(__file__).resolve().parent / "cases"


def comparator(trip_mv):
    return lambda vin_mv: 1 if vin_mv > trip_mv else -1


def linear_trim(offset_mv, step_mv):
    """Trip point at each word; words 15 and 16 sit half a step either side of the offset."""
    return lambda word: offset_mv + (word - 15.5) * step_mv


# trip search

@pytest.mark.parametrize("trip", [3.37, -3.37, 0.012, -11.9, 27.5])
def test_trip_found_within_resolution(trip):
    value, runs = find_trip(comparator(trip), 0.0, 2.0, 0.05)
    assert abs(value - trip) <= 0.025
    assert runs < 20


def test_trip_from_a_guess_on_either_side():
    above, _ = find_trip(comparator(-0.42), 0.3, 0.25, 0.02)
    below, _ = find_trip(comparator(-0.42), -1.1, 0.25, 0.02)
    assert abs(above + 0.42) <= 0.01
    assert abs(below + 0.42) <= 0.01


@pytest.mark.parametrize("trip", [1.5, -1.5])
def test_trip_of_a_swapped_comparator_fails(trip):
    # a comparator whose outputs are swapped never flips the expected way
    swapped = lambda vin: -1 if vin > trip else 1  # noqa: E731
    with pytest.raises(SearchError):
        find_trip(swapped, 0.0, 2.0, 0.05)


def test_trip_out_of_range_fails():
    with pytest.raises(SearchError):
        find_trip(comparator(55.0), 0.0, 2.0, 0.05)


def test_trip_garbled_decision_fails():
    with pytest.raises(SearchError):
        find_trip(lambda vin: 0, 0.0, 2.0, 0.05)


def test_trip_bad_width_fails():
    with pytest.raises(ValueError):
        find_trip(comparator(0.0), 0.0, 0.0, 0.05)


# word search and bracket choice

@pytest.mark.parametrize("offset, step, expected", [
    (3.5, 0.9, 11),      # trips at 11 and 12: -0.55 and +0.35 mV
    (-3.5, 0.9, 19),     # trips at 19 and 20: -0.35 and +0.55 mV
    (3.5, 0.45, 7),      # half the step, twice the words
    (0.0, 1.0, 15),      # the two middle words sit half a step either side
    (-20.0, 1.0, 31),    # beyond the range: the top word is the nearest
    (20.0, 1.0, 0),
])
def test_word_search_lands_below_zero(offset, step, expected):
    trip = linear_trim(offset, step)
    word = search_word(lambda w: 1 if trip(w) < 0 else -1)
    assert word == expected


def test_nearer_word_of_the_bracket_both_orders():
    trip = linear_trim(3.5, 0.9)
    low, high = bracket(search_word(lambda w: 1 if trip(w) < 0 else -1))
    assert (low, high) == (11, 12)
    assert nearer({low: trip(low), high: trip(high)}) == 12
    assert nearer({high: trip(high), low: trip(low)}) == 12
    assert nearer({11: -0.2, 12: 0.7}) == 11
    assert nearer({12: 0.7, 11: -0.2}) == 11


def test_nearer_tie_takes_the_lower_word():
    assert nearer({16: 0.45, 15: -0.45}) == 15


def test_bracket_at_the_top_of_the_range():
    assert bracket(31) == (30, 31)
    assert bracket(0) == (0, 1)
    with pytest.raises(ValueError):
        bracket(32)


def test_nearer_rejects_missing_or_garbled_residuals():
    with pytest.raises(SearchError):
        nearer({})
    with pytest.raises(SearchError):
        nearer({15: float("nan"), 16: 0.1})
    with pytest.raises(SearchError):
        nearer({15: "0.3", 16: 0.1})


# ngspice replies

def reply(name):
    return (CASES / name).read_text().splitlines()


def test_parse_decision_reply():
    assert parse_reply(reply("trim_reply_ok.txt"), "diff") == pytest.approx(-0.932778, abs=1e-9)
    assert decision_from(-0.93278, 1.2) == -1
    assert decision_from(0.898, 1.2) == 1


def test_parse_rejects_a_garbled_value():
    with pytest.raises(SearchError):
        parse_reply(reply("trim_reply_garbled.txt"), "diff")


def test_parse_rejects_a_missing_value():
    with pytest.raises(SearchError):
        parse_reply(reply("trim_reply_missing.txt"), "diff")


def test_parse_rejects_an_ngspice_error():
    with pytest.raises(SearchError):
        parse_reply(reply("trim_reply_error.txt"), "diff")


def test_small_swing_is_no_decision():
    with pytest.raises(SearchError):
        decision_from(-3.3e-12, 1.2)
    with pytest.raises(SearchError):
        decision_from(0.2, 1.08)


# whole measurement on a comparator with known offset and step

def test_measure_known_comparator():
    import trim

    offsets = {0.5: 3.5, 0.25: 3.8, 0.0: 4.1}
    steps = {0.5: 0.9, 0.25: 0.95, 0.0: 1.0}

    def decide(vin_mv, vcm, word):
        return 1 if vin_mv > offsets[vcm] + (word - 15.5) * steps[vcm] else -1

    figures = trim.measure(decide)
    assert figures["offset_cm500_mv"] == pytest.approx(3.5, abs=0.03)
    assert figures["offset_cm0_mv"] == pytest.approx(4.1, abs=0.03)
    assert figures["step_cm500_mv"] == pytest.approx(0.9, abs=0.05)
    assert figures["step_cm250_mv"] == pytest.approx(0.95, abs=0.05)
    assert figures["offset_before_mv"] == pytest.approx(3.5, abs=0.03)
    assert figures["trim_word"] == 12                  # -0.55 mV at 11, +0.35 mV at 12
    assert figures["offset_after_mv"] == pytest.approx(0.35, abs=0.03)
    assert figures["offset_cm_shift_mv"] == pytest.approx(0.6, abs=0.05)
    assert figures["step_cm_spread_pct"] == pytest.approx(11.1, abs=6)
    assert figures["range_mv"] == pytest.approx(15.5 * 0.9, abs=0.8)
    assert figures["range_margin_mv"] == pytest.approx(15.5 * 0.9 - 3.5, abs=0.8)


def test_measure_negative_offset_picks_the_lower_word():
    import trim

    def decide(vin_mv, vcm, word):
        return 1 if vin_mv > -2.2 + (word - 15.5) * 0.8 else -1

    figures = trim.measure(decide)
    # -0.2 mV at word 18, +0.6 mV at 19
    assert figures["trim_word"] == 18
    assert figures["offset_after_mv"] == pytest.approx(-0.2, abs=0.03)
    assert figures["offset_before_mv"] == pytest.approx(-2.2, abs=0.03)
    assert figures["range_margin_mv"] == pytest.approx(15.5 * 0.8 - 2.2, abs=0.8)


@pytest.mark.parametrize("offset", [-16.0, 16.0])
def test_measure_offset_beyond_the_range_gives_a_negative_margin(offset):
    import trim

    def decide(vin_mv, vcm, word):
        return 1 if vin_mv > offset + (word - 15.5) * 0.9 else -1

    figures = trim.measure(decide)
    assert figures["range_mv"] == pytest.approx(13.95, abs=0.8)
    assert figures["range_margin_mv"] < -1


def test_fixture_deck_is_a_file_of_its_own():
    import trim

    deck = trim.DECK.format(header="h.lib", netlist="n.spice", stdcells="s.spice", fixture=trim.FIXTURE)
    assert f".include {trim.FIXTURE}" in deck
    assert trim.FIXTURE.read_text().startswith("*")
    assert " comparator" in trim.FIXTURE.read_text()


def test_measure_fails_on_a_dead_comparator():
    import trim

    with pytest.raises(SearchError):
        trim.measure(lambda vin_mv, vcm, word: 1)
