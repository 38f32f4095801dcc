import itertools
import re
from dataclasses import dataclass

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


# ARCS

def side_states(function, pin, inputs):
    """Every level of the other inputs at which the output follows the pin, in counting order, each as
    (positive_unate or negative_unate, levels)."""
    tree = parse(function)
    others = [name for name in inputs if name != pin]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, bits))
        low = _value(tree, {**values, pin: 0}, function)
        high = _value(tree, {**values, pin: 1}, function)
        if low != high:
            found.append(("positive_unate" if high else "negative_unate", values))
    return found


@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    states: tuple
    when: str = ""
    sdf_cond: str = ""


def arcs(function, pin, inputs):
    """The arcs from one input, each over every side state of its sense. A unate input has one arc with no when, a
    non-unate input a positive and a negative arc, each under the when that holds its states."""
    found = side_states(function, pin, inputs)
    if not found:
        raise FunctionError(f"the function {function!r} never follows {pin}: no levels of "
                            f"{', '.join(name for name in inputs if name != pin) or 'other inputs'} sensitise it")
    senses = list(dict.fromkeys(sense for sense, _ in found))
    if len(senses) == 1:
        return [Arc(pin, senses[0], tuple(values for _, values in found))]
    others = [name for name in inputs if name != pin]
    made = []
    for sense in ("positive_unate", "negative_unate"):
        states = tuple(values for found_sense, values in found if found_sense == sense)
        cubes = _cover(states, others)
        when = "|".join("&".join(name if level else "!" + name for name, level in zip(others, cube) if level is not None)
                        for cube in cubes)
        sdf_cond = " || ".join("(" + " && ".join(f"{name} == 1'b{level}" for name, level in zip(others, cube)
                                                 if level is not None) + ")" for cube in cubes)
        made.append(Arc(pin, sense, states, when, sdf_cond))
    return made


def _order(cube):
    return tuple(2 if level is None else level for level in cube)


def _holds(cube, levels):
    return all(wanted is None or wanted == level for wanted, level in zip(cube, levels))


def _cover(states, names):
    """Products of literals, None where a pin is left out, that together hold exactly the given states: the prime
    products, then the fewest of them by taking the one that holds most of what is left each time."""
    minterms = {tuple(state[name] for name in names) for state in states}
    primes, cubes = set(), set(minterms)
    while cubes:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(cubes, key=_order), 2):
            apart = [k for k, (a, b) in enumerate(zip(first, second)) if a != b]
            if len(apart) == 1 and None not in (first[apart[0]], second[apart[0]]):
                merged.add(first[:apart[0]] + (None,) + first[apart[0] + 1:])
                used.update((first, second))
        primes |= cubes - used
        cubes = merged
    chosen, left = [], set(minterms)
    while left:
        best = max(sorted(primes, key=_order), key=lambda cube: sum(_holds(cube, levels) for levels in left))
        chosen.append(best)
        left = {levels for levels in left if not _holds(best, levels)}
    return sorted(chosen, key=_order)
