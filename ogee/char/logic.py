"""Boolean functions in Liberty's notation, and the side states that sensitise an arc."""

import itertools
import re

from ogee.errors import OgeeError

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|*+()'])")


class LogicError(OgeeError):
    pass


class Function:
    """A function such as "(!S&A0)|(S&A1)" (operators ! ' & * | + and parentheses)."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"function {text!r}: unexpected {self.tokens[self.position]!r}")
        self.names = sorted({token for token in self.tokens if token[0].isalpha() or token[0] == "_"})

    @staticmethod
    def _tokens(text):
        tokens, position = [], 0
        text = text.rstrip()
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                raise LogicError(f"function {text!r}: cannot read {text[position:]!r}")
            tokens.append(match.group(1))
            position = match.end()
        if not tokens:
            raise LogicError("empty function")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise LogicError(f"function {self.text!r}: ends early")
        self.position += 1
        return token

    def _or(self):
        terms = [self._and()]
        while self._peek() in ("|", "+"):
            self._take()
            terms.append(self._and())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def _and(self):
        factors = [self._not()]
        while self._peek() in ("&", "*"):
            self._take()
            factors.append(self._not())
        return ("and", factors) if len(factors) > 1 else factors[0]

    def _not(self):
        if self._peek() == "!":
            self._take()
            node = ("not", self._not())
        else:
            node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise LogicError(f"function {self.text!r}: missing )")
            return node
        if not (token[0].isalpha() or token[0] == "_"):
            raise LogicError(f"function {self.text!r}: unexpected {token!r}")
        return ("name", token)

    def __call__(self, values):
        return self._evaluate(self.tree, values)

    def _evaluate(self, node, values):
        kind, body = node
        if kind == "name":
            if body not in values:
                raise LogicError(f"function {self.text!r}: no value for {body}")
            return bool(values[body])
        if kind == "not":
            return not self._evaluate(body, values)
        results = [self._evaluate(child, values) for child in body]
        return all(results) if kind == "and" else any(results)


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
