"""A reader of Liberty text and the look-ups that the views and datasheets need."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ogee.errors import OgeeError


class LibertyError(OgeeError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    source: str
    line: int
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def __repr__(self):
        return f"Group({self.kind} ({', '.join(self.args)}) at {self.where()})"

    def where(self):
        return f"{self.source}:{self.line}"

    def attribute(self, name, default=None):
        return self.attributes.get(name, default)

    def complex_attribute(self, name):
        """Arguments of the first complex attribute of that name, or None."""
        for attribute_name, args, _ in self.complex:
            if attribute_name == name:
                return args
        return None

    def subgroups(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple

    def entry(self, first, second=0):
        """Value at index_1[first] and index_2[second]; a one-axis table ignores second."""
        if self.index_2:
            return self.values[first][second]
        if self.index_1:
            return self.values[0][first]
        return self.values[0][0]

    def middle(self):
        """The entry at len//2 of every axis that the table has."""
        return self.entry(len(self.index_1) // 2, len(self.index_2) // 2)

    def span(self):
        flat = [value for row in self.values for value in row]
        return min(flat), max(flat)


# Reading

_TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\[ \t]*\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/\[]|\[[^\]\n]*\]|/(?!\*))+)
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)

_CONTINUATION = re.compile(r"\\\r?\n")


def _tokens(text, source):
    """(kind, text, line) for every token, with strings unquoted."""
    tokens = []
    line = 1
    for match in _TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "newline":
            line += 1
            continue
        if kind == "space" or kind == "comment":
            line += value.count("\n")
            continue
        if kind == "other":
            if value == '"':
                raise LibertyError(f"{source}:{line}: unterminated string")
            if value == "/" and text.startswith("/*", match.start()):
                raise LibertyError(f"{source}:{line}: unterminated comment")
            raise LibertyError(f"{source}:{line}: unexpected character {value!r}")
        if kind == "string":
            tokens.append(("string", _CONTINUATION.sub("", value[1:-1]), line))
            line += value.count("\n")
            continue
        tokens.append((value if kind == "punct" else "word", value, line))
    tokens.append(("end", "", line))
    return tokens


class _Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.position = 0

    def fail(self, line, message):
        raise LibertyError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def expect(self, kind, what, line):
        token = self.take()
        if token[0] != kind:
            self.fail(line, f"expected {what}, found {self.describe(token)}")
        return token

    def library(self):
        first = self.peek()
        if first[0] == "end":
            self.fail(1, "empty Liberty file")
        if first[0] != "word":
            self.fail(first[2], f"expected a group, found {first[1]!r}")
        kind, name_line = first[1], first[2]
        self.take()
        if self.peek()[0] != "(":
            self.fail(name_line, f"attribute {kind!r} outside a group")
        args = self.arguments(name_line)
        if self.peek()[0] != "{":
            self.fail(name_line, f"attribute {kind!r} outside a group")
        top = self.group(kind, args, name_line)
        extra = self.peek()
        if extra[0] == "}":
            self.fail(extra[2], "'}' without a matching '{'")
        if extra[0] != "end":
            self.take()
            if self.peek()[0] == ":":
                self.fail(extra[2], f"attribute {extra[1]!r} outside a group")
            self.fail(extra[2], f"{extra[1]!r} after the end of group {kind} ({', '.join(args)})")
        return top

    def arguments(self, line):
        self.take()
        args = []
        if self.peek()[0] == ")":
            self.take()
            return args
        while True:
            token = self.take()
            if token[0] not in ("word", "string"):
                self.fail(line, f"expected an argument, found {self.describe(token)}")
            args.append(token[1])
            separator = self.take()
            if separator[0] == ")":
                return args
            if separator[0] != ",":
                self.fail(line, f"expected ',' or ')' in arguments, found {self.describe(separator)}")

    @staticmethod
    def describe(token):
        return "end of file" if token[0] == "end" else repr(token[1])

    def group(self, kind, args, line):
        self.take()
        group = Group(kind, args, self.source, line)
        while True:
            token = self.take()
            if token[0] == "}":
                return group
            if token[0] == "end":
                self.fail(line, f"group {kind} ({', '.join(args)}) is not closed")
            if token[0] != "word":
                self.fail(token[2], f"unexpected {token[1]!r}")
            name, name_line = token[1], token[2]
            following = self.peek()
            if following[0] == ":":
                self.take()
                value = self.take()
                if value[0] not in ("word", "string"):
                    self.fail(name_line, f"attribute {name!r} has no value")
                self.expect(";", f"';' after attribute {name!r}", name_line)
                group.attributes[name] = value[1]
            elif following[0] == "(":
                arguments = self.arguments(name_line)
                if self.peek()[0] == "{":
                    group.groups.append(self.group(name, arguments, name_line))
                else:
                    self.expect(";", f"';' after attribute {name!r}", name_line)
                    group.complex.append((name, arguments, name_line))
            else:
                self.fail(name_line, f"expected ':' or '(' after {name!r}")


def parse(text, source="<text>"):
    """The library group of Liberty text."""
    return _Parser(_tokens(text, source), source).library()


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: Liberty file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error})") from None
    return parse(text, str(path))


# Look-ups

ANY = object()


def cell(library, name):
    for group in library.groups:
        if group.kind == "cell" and group.name == name:
            return group
    raise LibertyError(f"{library.source}: no cell {name!r} in the Liberty file")


def pins(cell_group):
    """Pin groups of a cell in Liberty order, with a multi-name pin group split per name."""
    found = []
    for group in cell_group.groups:
        if group.kind == "pin":
            found.extend((name, group) for name in group.args)
    return found


def pin(cell_group, name):
    for pin_name, group in pins(cell_group):
        if pin_name == name:
            return group
    raise LibertyError(f"{cell_group.where()}: cell {cell_group.name} has no pin {name!r}")


def timing_type(timing):
    # Liberty takes an arc without timing_type as combinational.
    return timing.attribute("timing_type", "combinational")


def timings(pin_group, related_pin=ANY, type=ANY, when=ANY):
    """Timing groups of a pin; when=None selects the arcs without a when."""
    selected = []
    for timing in pin_group.subgroups("timing"):
        if related_pin is not ANY and related_pin not in timing.attribute("related_pin", "").split():
            continue
        if type is not ANY and timing_type(timing) != type:
            continue
        if when is not ANY and timing.attribute("when") != when:
            continue
        selected.append(timing)
    return selected


def _numbers(text, group, what):
    numbers = []
    for item in text.replace(",", " ").split():
        try:
            numbers.append(float(item))
        except ValueError:
            raise LibertyError(f"{group.where()}: {what} of {group.kind} has a non-numeric entry {item!r}") from None
    return numbers


def _template(library, name):
    for group in library.groups:
        if group.kind.endswith("_template") and group.name == name:
            return group
    return None


def table(library, timing, kind):
    """Table `kind` (for example cell_rise) of a timing group as floats, indices from its template where it gives none."""
    groups = timing.subgroups(kind)
    if not groups:
        raise LibertyError(f"{timing.where()}: timing group has no {kind} table")
    if len(groups) > 1:
        raise LibertyError(f"{groups[1].where()}: timing group has more than one {kind} table")
    group = groups[0]
    template_name = group.name or "scalar"
    template = None if template_name == "scalar" else _template(library, template_name)
    if template_name != "scalar" and template is None:
        raise LibertyError(f"{group.where()}: {kind} names an unknown template {template_name!r}")

    indices = []
    for axis in ("index_1", "index_2"):
        args = group.complex_attribute(axis)
        if args is None and template is not None:
            args = template.complex_attribute(axis)
        indices.append(tuple(_numbers(" ".join(args), group, axis)) if args is not None else ())
    index_1, index_2 = indices
    if index_2 and not index_1:
        raise LibertyError(f"{group.where()}: {kind} has index_2 but no index_1")

    rows_text = group.complex_attribute("values")
    if rows_text is None:
        raise LibertyError(f"{group.where()}: {kind} has no values")
    rows = [tuple(_numbers(text, group, "values")) for text in rows_text]

    if index_2:
        shape_ok = len(rows) == len(index_1) and all(len(row) == len(index_2) for row in rows)
        expected = f"{len(index_1)} rows of {len(index_2)}"
    else:
        flat = tuple(value for row in rows for value in row)
        rows = [flat]
        shape_ok = len(flat) == max(len(index_1), 1)
        expected = f"{max(len(index_1), 1)} values"
    if not shape_ok:
        counts = ", ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{group.where()}: {kind} values do not match its indices (expected {expected}, found rows of {counts})")
    return Table(index_1, index_2, tuple(rows))


# Boolean expressions of function, three_state, when and the ff attributes

_EXPRESSION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<constant>[01])\b|(?P<operator>[!'&*|+^()]))")


def expression(text, where="<text>"):
    """Tree of a Liberty Boolean expression: ("name", N), ("constant", 0 or 1), ("not", x), ("and"|"or"|"xor", a, b).

    Inversion binds first, then XOR, then AND (& * or a space), then OR (| +)."""
    tokens = []
    position = 0
    stripped = text.rstrip()
    while position < len(stripped):
        match = _EXPRESSION_TOKEN.match(stripped, position)
        if not match:
            raise LibertyError(f"{where}: cannot read {text!r} at {stripped[position:].strip()[:10]!r}")
        tokens.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()
    if not tokens:
        raise LibertyError(f"{where}: empty expression")
    tokens.append(("end", ""))
    state = {"position": 0}

    def peek():
        return tokens[state["position"]]

    def take():
        token = tokens[state["position"]]
        state["position"] += 1
        return token

    def fail(message):
        raise LibertyError(f"{where}: {message} in {text!r}")

    def alternatives():
        tree = conjunction()
        while peek()[1] in ("|", "+"):
            take()
            tree = ("or", tree, conjunction())
        return tree

    def starts_factor(token):
        return token[0] in ("name", "constant") or token[1] in ("(", "!")

    def conjunction():
        tree = exclusive()
        while peek()[1] in ("&", "*") or starts_factor(peek()):
            if peek()[1] in ("&", "*"):
                take()
            tree = ("and", tree, exclusive())
        return tree

    def exclusive():
        tree = factor()
        while peek()[1] == "^":
            take()
            tree = ("xor", tree, factor())
        return tree

    def factor():
        token = take()
        if token[1] == "!":
            return ("not", factor())
        if token[0] == "name":
            tree = ("name", token[1])
        elif token[0] == "constant":
            tree = ("constant", int(token[1]))
        elif token[1] == "(":
            tree = alternatives()
            if take()[1] != ")":
                fail("missing ')'")
        else:
            fail("expected a name, a constant or '('" if token[0] != "end" else "unexpected end")
        while peek()[1] == "'":
            take()
            tree = ("not", tree)
        return tree

    tree = alternatives()
    if peek()[0] != "end":
        fail(f"unexpected {peek()[1]!r}")
    return tree


def names(tree):
    """Names in an expression tree, in order of first use."""
    if tree[0] == "name":
        return [tree[1]]
    if tree[0] == "constant":
        return []
    found = []
    for branch in tree[1:]:
        for name in names(branch):
            if name not in found:
                found.append(name)
    return found


def evaluate(tree, values):
    """Value (0 or 1) of an expression tree with values[name] for every name."""
    kind = tree[0]
    if kind == "name":
        return int(values[tree[1]])
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
