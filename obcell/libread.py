import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ObcellError


class LibertyError(ObcellError):
    pass


# TOKENS

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<continuation>\\[ \t]*\r?\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")
  | (?P<open_string>")
  | (?P<mark>[{}();:,])
  | (?P<word>(?:[^\s{}();:,"\\/]|/(?!\*))+)
  | (?P<stray>.)
""", re.VERBOSE | re.DOTALL)


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


def _tokens(text, path):
    tokens, line = [], 1
    for match in TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "open_comment":
            raise LibertyError(f"{path}:{line}: a comment that is never closed")
        if kind == "open_string":
            raise LibertyError(f"{path}:{line}: an unterminated string; a line break comes before its closing quote")
        if kind == "stray":
            raise LibertyError(f"{path}:{line}: cannot read {value!r}")
        if kind == "string":
            tokens.append(Token("string", re.sub(r"\\\r?\n", "\n", value[1:-1]), line))
        elif kind in ("mark", "word"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
    return tokens


# SYNTAX TREE

@dataclass
class Group:
    name: str
    args: list
    line: int
    simple: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def title(self):
        return f"{self.name} ({', '.join(arg.text for arg in self.args)})"

    def first(self, name):
        return next((args for found, args, _ in self.complex if found == name), None)


# Parent groups that each structural group must sit in. A misplaced one
# usually means a brace is missing or extra above it, so we stop there.
PARENTS = {
    "library": {None},
    "cell": {"library"},
    "pin": {"cell", "test_cell", "bus", "bundle"},
    "leakage_power": {"cell"},
    "timing": {"pin", "bus", "bundle"},
    "internal_power": {"pin", "bus", "bundle"},
}


class _Parser:
    def __init__(self, tokens, path):
        self.tokens, self.path, self.index = tokens, path, 0

    def fail(self, line, message):
        raise LibertyError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, what, after):
        token = self.peek()
        if token is None:
            last = self.tokens[-1].line if self.tokens else 1
            self.fail(last, f"the file ends where {what} should follow {after}")
        self.index += 1
        return token

    def expect(self, mark, after):
        token = self.take(f"'{mark}'", after)
        if token.text != mark or token.kind != "mark":
            self.fail(token.line, f"expected '{mark}' after {after}, found {token.text!r}")
        return token

    def library(self):
        if not self.tokens:
            self.fail(1, "no library group")
        top = self.statement(None)
        if not isinstance(top, Group) or top.name != "library":
            self.fail(self.tokens[0].line, "the file must hold one library group")
        extra = self.peek()
        if extra is not None:
            if extra.text == "}":
                self.fail(extra.line, "a closing brace with no group open")
            self.fail(extra.line, f"{extra.text!r} after the library's closing brace")
        return top

    def statement(self, parent):
        name = self.take("a name", "the previous statement")
        if name.kind != "word":
            if name.text == "}" and parent is None:
                self.fail(name.line, "a closing brace with no group open")
            self.fail(name.line, f"expected a name, found {name.text!r}")
        mark = self.take("':' or '('", name.text)
        if mark.text == ":" and mark.kind == "mark":
            value = self.take("a value", f"{name.text} :")
            if value.kind not in ("word", "string"):
                self.fail(value.line, f"expected the value of {name.text}, found {value.text!r}")
            self.expect(";", f"{name.text} : {value.text}")
            return ("simple", name.text, value)
        if mark.text != "(" or mark.kind != "mark":
            self.fail(mark.line, f"expected ':' or '(' after {name.text}, found {mark.text!r}")
        args = self.arguments(name.text)
        after = self.take("'{' or ';'", f"{name.text} (...)")
        if after.text == ";" and after.kind == "mark":
            return ("complex", name.text, args, name.line)
        if after.text != "{" or after.kind != "mark":
            self.fail(after.line, f"expected '{{' or ';' after {name.text} (...), found {after.text!r}")
        return self.group(Group(name.text, args, name.line), parent)

    def arguments(self, name):
        args = []
        while True:
            token = self.take("')'", f"{name} (")
            if token.kind == "mark" and token.text == ")" and not args:
                return args
            if token.kind not in ("word", "string"):
                self.fail(token.line, f"expected a value in {name} (...), found {token.text!r}")
            args.append(token)
            token = self.take("')'", f"{name} (")
            if token.text == ")" and token.kind == "mark":
                return args
            if token.text != "," or token.kind != "mark":
                self.fail(token.line, f"expected ',' or ')' in {name} (...), found {token.text!r}")

    def group(self, group, parent):
        allowed = PARENTS.get(group.name)
        if allowed is not None and parent not in allowed:
            where = f"inside {parent}" if parent else "outside any group"
            self.fail(group.line, f"{group.title()} is {where}; a brace above it is missing or one too many")
        while True:
            token = self.peek()
            if token is None:
                self.fail(group.line, f"{group.title()} opened here is never closed")
            if token.kind == "mark" and token.text == "}":
                self.index += 1
                return group
            item = self.statement(group.name)
            if isinstance(item, Group):
                group.groups.append(item)
            elif item[0] == "simple":
                group.simple[item[1]] = item[2]
            else:
                group.complex.append(item[1:])


def _parse(text, path="<text>"):
    return _Parser(_tokens(text, path), path).library()


# OBJECT MODEL

NUMERIC = {"area", "cell_leakage_power", "value", "capacitance", "rise_capacitance", "fall_capacitance",
           "max_capacitance", "min_capacitance", "max_transition", "max_fanout", "fanout_load",
           "nom_process", "nom_temperature", "nom_voltage", "process", "temperature", "voltage"}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _number(text, path, line, what):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise LibertyError(f"{path}:{line}: {what} {text!r} is not a number")
    return float(text)


def _value(name, token, path):
    if name in NUMERIC:
        return _number(token.text, path, token.line, name)
    if token.kind == "word" and NUMBER.fullmatch(token.text):
        return float(token.text)
    return token.text


def _attributes(group, path):
    return {name: _value(name, token, path) for name, token in group.simple.items()}


def _list(token, path, what):
    numbers, line = [], token.line
    for part in token.text.split(","):
        leading = len(part) - len(part.lstrip())
        if part.strip():
            numbers.append(_number(part, path, line + part[:leading].count("\n"), what))
        line += part.count("\n")
    return numbers


def _index(args, path, what):
    numbers = [number for token in args for number in _list(token, path, what)]
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise LibertyError(f"{path}:{args[0].line}: {what} is not increasing")
    return numbers


@dataclass
class Template:
    name: str
    variables: tuple
    index_1: list
    index_2: list


@dataclass
class Table:
    name: str
    template: str
    variables: tuple
    index_1: list
    index_2: list
    values: list
    where: str

    def at(self, index_1_value=None, index_2_value=None):
        if not self.index_1:
            return self.values[0][0]
        i, t = self._interval(self.index_1, index_1_value, "index_1")
        if not self.index_2:
            row = self.values[0]
            return row[i] if t == 0 else (1 - t) * row[i] + t * row[i + 1]
        j, u = self._interval(self.index_2, index_2_value, "index_2")
        rows = self.values
        low = rows[i][j] if u == 0 else (1 - u) * rows[i][j] + u * rows[i][j + 1]
        if t == 0:
            return low
        high = rows[i + 1][j] if u == 0 else (1 - u) * rows[i + 1][j] + u * rows[i + 1][j + 1]
        return (1 - t) * low + t * high

    def _interval(self, index, value, label):
        if value is None:
            raise LibertyError(f"{self.where}: {self.name} needs a value for {label}")
        if not index[0] <= value <= index[-1]:
            raise LibertyError(f"{self.where}: {value} is outside {label} of {self.name} "
                               f"({index[0]:g} to {index[-1]:g}); tables are not extrapolated")
        if len(index) == 1:
            return 0, 0
        i = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
        return i, (value - index[i]) / (index[i + 1] - index[i])


@dataclass
class Timing:
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str
    attributes: dict
    tables: dict


@dataclass
class InternalPower:
    related_pin: str
    when: str
    attributes: dict
    tables: dict


@dataclass
class Pin:
    name: str
    attributes: dict
    timings: list
    internal_powers: list

    @property
    def direction(self):
        return self.attributes.get("direction")

    @property
    def function(self):
        return self.attributes.get("function")

    @property
    def capacitance(self):
        return self.attributes.get("capacitance")

    @property
    def rise_capacitance(self):
        return self.attributes.get("rise_capacitance")

    @property
    def fall_capacitance(self):
        return self.attributes.get("fall_capacitance")


@dataclass
class Cell:
    name: str
    attributes: dict
    leakage: list
    pins: dict
    where: str
    # The attributes of a latch or ff group, such as enable and data_in, with its state names under "names"
    latch: dict = None
    ff: dict = None

    @property
    def area(self):
        if "area" not in self.attributes:
            raise LibertyError(f"{self.where}: cell {self.name} has no area")
        return self.attributes["area"]

    @property
    def cell_leakage_power(self):
        return self.attributes.get("cell_leakage_power")


@dataclass
class Library:
    name: str
    path: str
    attributes: dict
    complex: dict
    templates: dict
    cells: dict

    def _unit(self, attribute, text, kind):
        match = re.fullmatch(r"\s*(\d+\.?\d*)\s*([munpf]?)" + kind + r"\s*", text, re.IGNORECASE)
        if not match:
            raise LibertyError(f"{self.path}: cannot read {attribute} {text!r}")
        return float(match.group(1)) * PREFIXES[match.group(2).lower()]

    def _simple_unit(self, attribute, kind):
        if attribute not in self.attributes:
            raise LibertyError(f"{self.path}: library {self.name} has no {attribute}")
        value = self.attributes[attribute]
        return self._unit(attribute, value if isinstance(value, str) else f"{value:g}", kind)

    @property
    def time_scale(self):
        """Seconds per time unit."""
        return self._simple_unit("time_unit", "s")

    @property
    def voltage_scale(self):
        """Volts per voltage unit."""
        return self._simple_unit("voltage_unit", "v")

    @property
    def leakage_scale(self):
        """Watts per leakage power unit."""
        return self._simple_unit("leakage_power_unit", "w")

    @property
    def capacitance_scale(self):
        """Farads per capacitive load unit."""
        args = self.complex.get("capacitive_load_unit")
        if not args:
            raise LibertyError(f"{self.path}: library {self.name} has no capacitive_load_unit")
        return self._unit("capacitive_load_unit", "".join(args), "f")


def _name(group, path):
    if len(group.args) != 1:
        raise LibertyError(f"{path}:{group.line}: {group.title()} must have one name")
    return group.args[0].text


def _template(group, path):
    first, second = group.first("index_1"), group.first("index_2")
    variables = tuple(group.simple[key].text for key in ("variable_1", "variable_2", "variable_3") if key in group.simple)
    return Template(_name(group, path), variables,
                    _index(first, path, "index_1") if first else [],
                    _index(second, path, "index_2") if second else [])


def _table(group, templates, path):
    template_name = group.args[0].text if group.args else "scalar"
    template = templates.get(template_name)
    if template is None and template_name != "scalar":
        raise LibertyError(f"{path}:{group.line}: {group.title()} names no template of this library")
    template = template or Template("scalar", (), [], [])
    first, second = group.first("index_1"), group.first("index_2")
    index_1 = _index(first, path, "index_1") if first else template.index_1
    index_2 = _index(second, path, "index_2") if second else template.index_2
    rows_token = group.first("values")
    if not rows_token:
        raise LibertyError(f"{path}:{group.line}: {group.title()} has no values")
    rows = [_list(token, path, "value") for token in rows_token]
    if index_2:
        shape, width = len(index_1), len(index_2)
    else:
        shape, width = 1, len(index_1) or 1
    if len(rows) != shape:
        raise LibertyError(f"{path}:{rows_token[0].line}: {group.name} has {len(rows)} values rows, "
                           f"its index gives {shape}")
    for number, (token, row) in enumerate(zip(rows_token, rows), 1):
        if len(row) != width:
            raise LibertyError(f"{path}:{token.line}: values row {number} of {group.name} has {len(row)} numbers, "
                               f"its index gives {width}")
    return Table(group.name, template_name, template.variables, index_1, index_2, rows, f"{path}:{group.line}")


def _tables(group, templates, path):
    return {sub.name: _table(sub, templates, path) for sub in group.groups if sub.first("values") is not None}


def _text(attributes, name):
    value = attributes.get(name, "")
    return value if isinstance(value, str) else f"{value:g}"


def _pin(group, name, templates, path):
    timings, powers = [], []
    for sub in group.groups:
        attributes = _attributes(sub, path)
        if sub.name == "timing":
            timings.append(Timing(_text(attributes, "related_pin"), _text(attributes, "timing_sense"),
                                  _text(attributes, "timing_type") or "combinational", _text(attributes, "when"),
                                  attributes, _tables(sub, templates, path)))
        elif sub.name == "internal_power":
            powers.append(InternalPower(_text(attributes, "related_pin"), _text(attributes, "when"),
                                        attributes, _tables(sub, templates, path)))
    return Pin(name, _attributes(group, path), timings, powers)


def _cell(group, templates, path):
    name = _name(group, path)
    leakage, pins, states = [], {}, {}
    for sub in group.groups:
        if sub.name in ("latch", "ff"):
            if sub.name in states:
                raise LibertyError(f"{path}:{sub.line}: cell {name} has a second {sub.name} group")
            states[sub.name] = {**_attributes(sub, path), "names": [token.text for token in sub.args]}
        if sub.name == "leakage_power":
            attributes = _attributes(sub, path)
            if "value" not in attributes:
                raise LibertyError(f"{path}:{sub.line}: a leakage_power of {name} has no value")
            leakage.append((_text(attributes, "when"), attributes["value"]))
        elif sub.name == "pin":
            for token in sub.args:
                if token.text in pins:
                    raise LibertyError(f"{path}:{sub.line}: pin {token.text} of {name} is given twice")
                pins[token.text] = _pin(sub, token.text, templates, path)
    return Cell(name, _attributes(group, path), leakage, pins, f"{path}:{group.line}", states.get("latch"),
                states.get("ff"))


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as problem:
        raise LibertyError(f"cannot read the Liberty {path}: {problem.strerror}") from problem
    except UnicodeDecodeError as problem:
        raise LibertyError(f"{path} is not a text file: {problem.reason} at byte {problem.start}") from problem
    top = _parse(text, path)
    templates = {}
    for group in top.groups:
        if group.name in ("lu_table_template", "power_lut_template"):
            template = _template(group, path)
            templates[template.name] = template
    cells = {}
    for group in top.groups:
        if group.name == "cell":
            cell = _cell(group, templates, path)
            if cell.name in cells:
                raise LibertyError(f"{path}:{group.line}: cell {cell.name} is given twice")
            cells[cell.name] = cell
    complex_attributes = {name: [token.text for token in args] for name, args, _ in top.complex}
    return Library(_name(top, path), str(path), _attributes(top, path), complex_attributes, templates, cells)
