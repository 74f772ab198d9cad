"""Trip-point and trim-word searches for the comparator, and parsing of ngspice replies."""

import math
import re

WORD_BITS = 5
WORD_MAX = (1 << WORD_BITS) - 1
MID_WORD = 1 << (WORD_BITS - 1)

# A decision is +1 when outp wins (the input is above the trip point), -1 when outn wins.


class SearchError(RuntimeError):
    pass


def find_trip(decide, guess_mv, width_mv, resolution_mv, limit_mv=40.0, max_runs=40):
    """Differential input (mV) at which decide() flips from -1 to +1.

    We step outward from the guess, doubling the step, until the decision
    flips, then bisect the bracket down to the resolution.
    """
    if width_mv <= 0 or resolution_mv <= 0:
        raise ValueError("width and resolution must be positive")
    runs = 0

    def ask(vin_mv):
        nonlocal runs
        runs += 1
        if runs > max_runs:
            raise SearchError(f"trip search took more than {max_runs} decisions")
        answer = decide(vin_mv)
        if answer not in (1, -1):
            raise SearchError(f"decision at {vin_mv} mV is {answer!r}, not +1 or -1")
        return answer

    first = ask(guess_mv)
    direction = -first
    near = guess_mv
    step = width_mv
    while True:
        far = guess_mv + direction * step
        if abs(far) > limit_mv:
            raise SearchError(f"no flip of the decision within {limit_mv} mV of zero")
        if ask(far) != first:
            break
        near = far
        step *= 2

    low, high = (near, far) if near < far else (far, near)
    while high - low > resolution_mv:
        middle = 0.5 * (low + high)
        if ask(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high), runs


def search_word(sign_at_zero):
    """Binary search on the trim word with the inputs shorted.

    sign_at_zero(word) is the decision at zero input: +1 means the trip point
    lies below zero at that word, so a larger word is needed. The trip point
    rises with the word. Returns the largest word whose trip point is below
    zero, or 0 when none is found.
    """
    word = 0
    for bit in reversed(range(WORD_BITS)):
        candidate = word | (1 << bit)
        answer = sign_at_zero(candidate)
        if answer not in (1, -1):
            raise SearchError(f"decision at word {candidate} is {answer!r}, not +1 or -1")
        if answer > 0:
            word = candidate
    return word


def bracket(word):
    """The two words either side of zero after search_word, clipped to the range."""
    if not 0 <= word <= WORD_MAX:
        raise ValueError(f"word {word} outside 0..{WORD_MAX}")
    return (word, word + 1) if word < WORD_MAX else (WORD_MAX - 1, WORD_MAX)


def nearer(residuals):
    """Word with the smallest |residual| from {word: residual_mv}; the lower word wins a tie."""
    if not residuals:
        raise SearchError("no residual to choose from")
    for word, value in residuals.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"residual at word {word} is {value!r}")
    return min(sorted(residuals), key=lambda word: abs(residuals[word]))


REPLY = re.compile(r"^@@ (\w+) (\S+)\s*$")


def parse_reply(lines, key):
    """Value of the '@@ key value' line that ends an ngspice reply.

    Raises SearchError when the line is missing, repeated or not a finite
    number, or when ngspice reported an error on the way.
    """
    found = []
    for line in lines:
        text = line.strip()
        lowered = text.lower()
        if lowered.startswith("error") or "error:" in lowered or "failed" in lowered \
                or "timestep too small" in lowered:
            raise SearchError(f"ngspice: {text}")
        match = REPLY.match(text)
        if match and match.group(1) == key:
            found.append(match.group(2))
    if len(found) != 1:
        raise SearchError(f"expected one '@@ {key}' line, got {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise SearchError(f"'@@ {key}' carries {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise SearchError(f"'@@ {key}' is {value}")
    return value


def decision_from(difference, vdd):
    """+1 or -1 from v(rb) - v(sb) at the stop; a difference under vdd/4 is no decision."""
    if abs(difference) < 0.25 * vdd:
        raise SearchError(f"no decision: v(rb) - v(sb) = {difference:.3f} V")
    return 1 if difference > 0 else -1
