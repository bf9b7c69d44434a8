"""Boolean functions in Liberty's notation, and the side states that sensitise an arc."""

import itertools
import re

from ogee import liberty
from ogee.errors import OgeeError

# Liberty reads a space between two terms as AND; the cell descriptions spell every & out,
# so a space there is taken for a typing slip.
IMPLICIT_AND = re.compile(r"[A-Za-z0-9_)']\s+[A-Za-z_(!]")


class LogicError(OgeeError):
    pass


class Function:
    """A function such as "(!S&A0)|(S&A1)", read by the project's Liberty expression reader."""

    def __init__(self, text):
        if IMPLICIT_AND.search(text):
            raise LogicError(f"function {text!r}: write & between terms")
        try:
            self.tree = liberty.expression(text, "function")
        except liberty.LibertyError as error:
            raise LogicError(str(error)) from None
        self.text = text
        self.names = sorted(liberty.names(self.tree))

    def __call__(self, values):
        missing = [name for name in self.names if name not in values]
        if missing:
            raise LogicError(f"function {self.text!r}: no value for {', '.join(missing)}")
        return bool(liberty.evaluate(self.tree, values))


def states(names):
    """Every assignment of the names, in binary order with the first name slowest."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def condition(state):
    """A `when` string for a state, in the kit's notation (!A0&A1)."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def sensitising(function, pin, inputs, enable=None):
    """(side state, sense) for each assignment of the other inputs under which pin moves the output.

    sense is "positive" when the output follows the pin and "negative" when it opposes it.
    With enable (a three_state expression), states that disable the output are left out."""
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        low = function({**side, pin: 0})
        high = function({**side, pin: 1})
        if low == high:
            continue
        if enable is not None and (enable({**side, pin: 0}) or enable({**side, pin: 1})):
            continue
        found.append((side, "positive" if high else "negative"))
    return found


def masked(function, pin, inputs, enable=None):
    """Side states of the other inputs under which pin leaves the output where it is.

    With enable, a state that keeps the output off on both levels of pin counts too, and one
    that turns the output on or off does not."""
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        low, high = {**side, pin: 0}, {**side, pin: 1}
        if enable is not None:
            off_low, off_high = enable(low), enable(high)
            if off_low != off_high:
                continue
            if off_low:
                found.append(side)
                continue
        if function(low) == function(high):
            found.append(side)
    return found


def quiet_states(spec, pin):
    """Side states in which a logic cell's input moves none of its outputs."""
    found = None
    for output, function in spec.function.items():
        sides = masked(function, pin, spec.inputs, spec.three_state.get(output))
        found = sides if found is None else [side for side in found if side in sides]
    return found or []


def held_states(spec, pin):
    """For an enable pin, every level of the data inputs, with the output to be held where they drive it."""
    for output, enable in spec.three_state.items():
        if pin in enable.names:
            data = [name for name in spec.inputs if name != pin]
            return [(side, output, spec.function[output]({**side, pin: 0})) for side in states(data)]
    return []
