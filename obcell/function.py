import itertools
import re

from .errors import ObcellError

VERILOG = {"not": "~", "and": "&", "or": "|", "xor": "^"}
# Tighter binding first: ! and ', then ^, then &, *, or a space, then | and +
PRECEDENCE = {"or": 1, "and": 2, "xor": 3}


class FunctionError(ObcellError):
    pass


def parse(function):
    """A Liberty function as a tree: ("pin", name), ("const", 0 or 1), ("not", a) or (operator, a, b)."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[01]|[!'&*|+^()]|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        tree = both()
        while peek() in ("|", "+"):
            take()
            tree = ("or", tree, both())
        return tree

    def both():
        tree = exclusive()
        while peek() not in (None, "|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            tree = ("and", tree, exclusive())
        return tree

    def exclusive():
        tree = inverted()
        while peek() == "^":
            take()
            tree = ("xor", tree, inverted())
        return tree

    def inverted():
        if peek() == "!":
            take()
            return ("not", inverted())
        tree = operand()
        while peek() == "'":
            take()
            tree = ("not", tree)
        return tree

    def operand():
        token = take() if peek() is not None else None
        if token == "(":
            tree = either()
            if peek() != ")":
                raise FunctionError(f"the function {function!r} has an unclosed parenthesis")
            take()
            return tree
        if token in ("0", "1"):
            return ("const", int(token))
        if token is not None and re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", token):
            return ("pin", token)
        raise FunctionError(f"cannot read {token!r} in the function {function!r}")

    tree = either()
    if position != len(tokens):
        raise FunctionError(f"cannot read {tokens[position]!r} in the function {function!r}")
    return tree


def pins_of(function):
    """Pin names of a function, in order of first use."""
    found = []

    def visit(tree):
        if tree[0] == "pin":
            if tree[1] not in found:
                found.append(tree[1])
        elif tree[0] != "const":
            for branch in tree[1:]:
                visit(branch)

    visit(parse(function))
    return found


def _value(tree, values, function):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for {tree[1]!r} in the function {function!r}")
        return values[tree[1]]
    if kind == "not":
        return 1 - _value(tree[1], values, function)
    first, second = _value(tree[1], values, function), _value(tree[2], values, function)
    return {"and": first & second, "or": first | second, "xor": first ^ second}[kind]


def evaluate(function, values):
    """The value, 0 or 1, of a Liberty function for the given pin values."""
    return _value(parse(function), values, function)


def verilog(function, pins):
    """A Liberty function as a Verilog expression over the given pins."""
    def write(tree, outer):
        kind = tree[0]
        if kind == "const":
            return f"1'b{tree[1]}"
        if kind == "pin":
            if tree[1] not in pins:
                raise FunctionError(f"cannot write {tree[1]!r} of the function {function!r} in Verilog")
            return tree[1]
        if kind == "not":
            return "~" + write(tree[1], 4)
        text = f"{write(tree[1], PRECEDENCE[kind])} {VERILOG[kind]} {write(tree[2], PRECEDENCE[kind] + 1)}"
        return f"({text})" if PRECEDENCE[kind] < outer else text

    return write(parse(function), 0)


def unateness(function, pin, inputs):
    """positive_unate, negative_unate or non_unate of one input; None where the output does not depend on it."""
    tree = parse(function)
    others = [name for name in inputs if name != pin]
    rising = falling = False
    for bits in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, bits))
        low = _value(tree, {**values, pin: 0}, function)
        high = _value(tree, {**values, pin: 1}, function)
        rising |= high > low
        falling |= high < low
    if rising and falling:
        return "non_unate"
    if rising:
        return "positive_unate"
    if falling:
        return "negative_unate"
    return None


def sensitising(function, pin, inputs):
    """Levels of the other inputs, the first in counting order, at which the output follows the pin."""
    tree = parse(function)
    others = [name for name in inputs if name != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, bits))
        if _value(tree, {**values, pin: 0}, function) != _value(tree, {**values, pin: 1}, function):
            return values
    return None
