"""Run-time copy of a Liberty file in which one internal-power group applies to a pin at a time.

OpenSTA charges a pin every internal_power group whose condition holds, and
takes a group without a when condition to hold always, although Liberty
makes it the default for the states that no conditional group covers. On a
flip-flop's clock pin that adds the default group's energy to that of the
conditional group of the present state.

RULE
Among the internal_power groups of one pin with the same related_pin and
related_pg_pin, where some have a when condition and one has none, the one
without is given a when condition that holds exactly in the states that none
of the others covers, or is dropped where they cover every state. The
conditions must not overlap, so that each state is charged one group.
"""
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MAX_VARIABLES = 12
HEADER = ("/* Run-time copy of {source}, written by flow/power_groups.py. Among the internal_power\n"
          "   groups of a pin with the same related pins, the group without a when condition is\n"
          "   given the states that no other group covers, or dropped where they cover every\n"
          "   state, so that exactly one group applies in each state. */\n")


class LibertyError(Exception):
    pass


# LIBERTY GROUPS

@dataclass
class Group:
    name: str
    argument: str
    start: int        # first character of the statement
    body: int         # just after the opening brace
    end: int = -1     # just after the closing brace
    attributes: dict = field(default_factory=dict)
    children: list = field(default_factory=list)


def _statement(text, start, stop):
    return text[start:stop].replace("\\\n", " ").strip()


def parse(text):
    """Every group of a Liberty text as a tree under a root group."""
    root = Group("", "", 0, 0)
    stack = [root]
    statement = 0
    position = 0
    length = len(text)
    while position < length:
        char = text[position]
        if text.startswith("/*", position):
            close = text.find("*/", position + 2)
            if close < 0:
                raise LibertyError(f"comment at {position} is never closed")
            position = close + 2
            continue
        if char == '"':
            close = position + 1
            while close < length and text[close] != '"':
                close += 2 if text[close] == "\\" else 1
            if close >= length:
                raise LibertyError(f"string at {position} is never closed")
            position = close + 1
            continue
        if char == "{":
            header = _statement(text, statement, position)
            found = re.fullmatch(r"(\w+)\s*\((.*)\)", _uncommented(header), re.DOTALL)
            if not found:
                raise LibertyError(f"unreadable group header {header[:60]!r} at {statement}")
            group = Group(found.group(1), found.group(2).strip().strip('"'), statement, position + 1)
            stack[-1].children.append(group)
            stack.append(group)
            statement = position + 1
        elif char == "}":
            if len(stack) == 1:
                raise LibertyError(f"closing brace at {position} without a group")
            group = stack.pop()
            group.end = position + 1
            statement = position + 1
        elif char == ";":
            _attribute(stack[-1], _uncommented(_statement(text, statement, position)), statement)
            statement = position + 1
        position += 1
    if len(stack) != 1:
        raise LibertyError(f"group {stack[-1].name} ({stack[-1].argument}) is never closed")
    if text[statement:].strip() and _uncommented(text[statement:]).strip():
        raise LibertyError("text after the last statement")
    return root


def _uncommented(text):
    return re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL).strip()


def _attribute(group, statement, start):
    if not statement:
        return
    simple = re.fullmatch(r"(\w+)\s*:\s*(.*)", statement, re.DOTALL)
    if simple:
        value = simple.group(2).strip()
        if value.startswith('"') and value.endswith('"'):
            value = value[1:-1]
        group.attributes[simple.group(1)] = value
    elif not re.fullmatch(r"\w+\s*\(.*\)", statement, re.DOTALL):
        raise LibertyError(f"unreadable statement {statement[:60]!r} at {start}")


# WHEN CONDITIONS

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*(?:\[\d+\])?)|(?P<constant>[01])|(?P<operator>[!'*&+|^()]))")


def condition(text):
    """A Liberty boolean expression as (function of an assignment, names in order)."""
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found or found.end() == position:
            raise LibertyError(f"unreadable condition {text!r} at {position}")
        tokens.append(next((kind, value) for kind, value in found.groupdict().items() if value is not None))
        position = found.end()
    names = list(dict.fromkeys(value for kind, value in tokens if kind == "name"))
    parser = _Parser(tokens, text)
    function = parser.disjunction()
    if parser.index != len(tokens):
        raise LibertyError(f"unreadable condition {text!r}")
    return function, names


class _Parser:
    def __init__(self, tokens, text):
        self.tokens = tokens
        self.text = text
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, *values):
        kind, value = self.peek()
        if kind == "operator" and value in values:
            self.index += 1
            return value
        return None

    def disjunction(self):
        terms = [self.conjunction()]
        while self.take("+", "|"):
            terms.append(self.conjunction())
        return lambda state: any(term(state) for term in terms)

    def conjunction(self):
        factors = [self.exclusive()]
        while True:
            if self.take("*", "&"):
                factors.append(self.exclusive())
                continue
            kind, value = self.peek()
            if kind in ("name", "constant") or (kind == "operator" and value in "!("):
                factors.append(self.exclusive())
                continue
            return lambda state: all(factor(state) for factor in factors)

    def exclusive(self):
        operands = [self.unary()]
        while self.take("^"):
            operands.append(self.unary())
        return lambda state: sum(operand(state) for operand in operands) % 2 == 1

    def unary(self):
        if self.take("!"):
            inner = self.unary()
            return lambda state: not inner(state)
        function = self.atom()
        while self.take("'"):
            function = (lambda inner: lambda state: not inner(state))(function)
        return function

    def atom(self):
        kind, value = self.peek()
        if kind is None:
            raise LibertyError(f"condition {self.text!r} ends early")
        self.index += 1
        if kind == "name":
            return lambda state: state[value]
        if kind == "constant":
            return lambda state: value == "1"
        if value == "(":
            inner = self.disjunction()
            if not self.take(")"):
                raise LibertyError(f"unbalanced parentheses in condition {self.text!r}")
            return inner
        raise LibertyError(f"unexpected {value!r} in condition {self.text!r}")


def uncovered(conditions):
    """Minterm text of the states that none of the conditions covers ('' where
    they cover all). Fails where two conditions hold in one state."""
    parsed = [condition(text) for text in conditions]
    names = list(dict.fromkeys(name for _, group_names in parsed for name in group_names))
    if len(names) > MAX_VARIABLES:
        raise LibertyError(f"{len(names)} pins in the conditions, more than {MAX_VARIABLES}")
    terms = []
    for values in itertools.product((False, True), repeat=len(names)):
        state = dict(zip(names, values))
        holding = [text for (function, _), text in zip(parsed, conditions) if function(state)]
        if len(holding) > 1:
            raise LibertyError(f"conditions {holding[0]!r} and {holding[1]!r} overlap")
        if not holding:
            terms.append("(" + " * ".join(name if value else f"!{name}" for name, value in state.items()) + ")")
    return " + ".join(terms)


# COPY

def edits(root):
    """(start, end, replacement) for each default group that the rule changes,
    with the cell and pin that it belongs to."""
    changes = []

    def visit(group, cell):
        if group.name == "cell":
            cell = group.argument
        if group.name in ("bus", "bundle") and any(child.name == "pin" for child in group.children):
            raise LibertyError(f"cell {cell}: pins inside a {group.name} are not handled")
        if group.name == "pin":
            changes.extend(_pin_edits(group, cell))
        for child in group.children:
            visit(child, cell)

    visit(root, None)
    return changes


def _pin_edits(pin, cell):
    sets = {}
    for child in pin.children:
        if child.name == "internal_power":
            key = (child.attributes.get("related_pin"), child.attributes.get("related_pg_pin"))
            sets.setdefault(key, []).append(child)
    changes = []
    for key, groups in sets.items():
        defaults = [group for group in groups if "when" not in group.attributes]
        conditional = [group.attributes["when"] for group in groups if "when" in group.attributes]
        if not conditional or not defaults:
            continue
        where = f"cell {cell}, pin {pin.argument}, related pin {key[0]}"
        if len(defaults) > 1:
            raise LibertyError(f"{where}: {len(defaults)} groups without a condition")
        try:
            rest = uncovered(conditional)
        except LibertyError as error:
            raise LibertyError(f"{where}: {error}") from None
        default = defaults[0]
        if rest:
            changes.append((default.body, default.body, f'\n        when : "{rest}";', where, "limited"))
        else:
            changes.append((default.start, default.end, "", where, "dropped"))
    return changes


def copy(text, source):
    changes = sorted(edits(parse(text)), key=lambda change: change[0], reverse=True)
    for start, end, replacement, _, _ in changes:
        text = text[:start] + replacement + text[end:]
    return HEADER.format(source=source) + text, changes


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: power_groups.py LIBERTY COPY")
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise LibertyError(f"{source} is missing")
        text, changes = copy(source.read_text(), source.name)
        if not changes:
            raise LibertyError(f"{source} has no pin with both kinds of internal_power group")
        parse(text)
    except LibertyError as error:
        sys.exit(f"power_groups: {error}")
    target.write_text(text)
    print(f"power_groups_dropped = {sum(1 for change in changes if change[4] == 'dropped')}")
    print(f"power_groups_limited = {sum(1 for change in changes if change[4] == 'limited')}")


if __name__ == "__main__":
    main(sys.argv)
