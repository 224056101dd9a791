import math
import re
from dataclasses import dataclass
from pathlib import Path

BIN_KEYS = {"lmin", "lmax", "wmin", "wmax"}


class BindingError(Exception):
    pass


_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
_NAME = re.compile(r"[a-z_][a-z0-9_.]*", re.IGNORECASE)
_OPERATORS = ("**", "==", "!=", "<=", ">=", "&&", "||", "+", "-", "*", "/", "^", "(", ")", ",", "<", ">", "?",
              ":", "!", "%")


def number(text):
    """A SPICE number with an optional scale suffix, as ngspice reads it."""
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise BindingError(f"'{text}' is not a number")
    value = float(match.group(1) + (match.group(2) or ""))
    suffix = match.group(3)
    return value * _SUFFIXES[suffix.lower()] if suffix else value


def _tokens(text, where):
    tokens = []
    position = 0
    while position < len(text):
        char = text[position]
        if char.isspace():
            position += 1
            continue
        if char.isdigit() or (char == "." and text[position + 1:position + 2].isdigit()):
            match = _NUMBER.match(text, position)
            tokens.append(("number", number(match.group())))
            position = match.end()
            continue
        match = _NAME.match(text, position)
        if match:
            tokens.append(("name", match.group().lower()))
            position = match.end()
            continue
        for operator in _OPERATORS:
            if text.startswith(operator, position):
                tokens.append(("op", "^" if operator == "**" else operator))
                position += len(operator)
                break
        else:
            raise BindingError(f"{where}: cannot read '{text[position:position + 20]}' in '{text}'")
    return tokens


def _nominal(*values):
    # the random functions give their nominal value: the kit multiplies each of them by a
    # Monte Carlo switch that every process section sets to 0
    return values[0]


_FUNCTIONS = {
    "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "log10": math.log10, "abs": abs,
    "pow": math.pow, "pwr": lambda x, y: math.copysign(abs(x) ** y, x), "min": min, "max": max,
    "sin": math.sin, "cos": math.cos, "tan": math.tan, "atan": math.atan, "sinh": math.sinh, "cosh": math.cosh,
    "tanh": math.tanh, "floor": math.floor, "ceil": math.ceil, "int": lambda x: float(int(x)),
    "nint": lambda x: float(round(x)), "sgn": lambda x: float((x > 0) - (x < 0)),
    "agauss": _nominal, "gauss": _nominal, "aunif": _nominal, "unif": _nominal,
}


class Scope:
    """Parameters of one level (the library's globals, or a wrapper with its instance's values),
    each kept as text and evaluated on first use."""

    def __init__(self, expressions, parent=None, where="parameters"):
        self.expressions = dict(expressions)
        self.parent = parent
        self.where = where
        self.values = {}
        self._busy = set()

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name in self.expressions:
            if name in self._busy:
                raise BindingError(f"{self.where}: parameter {name} depends on itself")
            self._busy.add(name)
            try:
                result = self.evaluate(self.expressions[name])
            finally:
                self._busy.discard(name)
            self.values[name] = result
            return result
        if self.parent is not None:
            return self.parent.value(name)
        raise BindingError(f"{self.where}: parameter {name} is not defined")

    def evaluate(self, text):
        text = text.replace("{", " ").replace("}", " ").replace("'", " ")
        parser = _Parser(_tokens(text, self.where), self, text)
        result = parser.expression()
        if parser.position != len(parser.tokens):
            raise BindingError(f"{self.where}: cannot read the end of '{text.strip()}'")
        return result


class _Parser:
    def __init__(self, tokens, scope, text):
        self.tokens = tokens
        self.position = 0
        self.scope = scope
        self.text = text

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, value=None):
        token = self.peek()
        if token[0] is None or (value is not None and token != ("op", value)):
            raise BindingError(f"{self.scope.where}: expected '{value or 'a value'}' in '{self.text.strip()}'")
        self.position += 1
        return token

    def expression(self):
        condition = self.either()
        if self.peek() == ("op", "?"):
            self.take("?")
            yes = self.expression()
            self.take(":")
            no = self.expression()
            return yes if condition else no
        return condition

    def either(self):
        value = self.both()
        while self.peek() == ("op", "||"):
            self.take()
            right = self.both()
            value = float(bool(value) or bool(right))
        return value

    def both(self):
        value = self.compare()
        while self.peek() == ("op", "&&"):
            self.take()
            right = self.compare()
            value = float(bool(value) and bool(right))
        return value

    def compare(self):
        value = self.sum()
        tests = {"==": float.__eq__, "!=": float.__ne__, "<": float.__lt__, ">": float.__gt__,
                 "<=": float.__le__, ">=": float.__ge__}
        while self.peek()[0] == "op" and self.peek()[1] in tests:
            operator = self.take()[1]
            value = float(tests[operator](float(value), float(self.sum())))
        return value

    def sum(self):
        value = self.product()
        while self.peek() in (("op", "+"), ("op", "-")):
            operator = self.take()[1]
            right = self.product()
            value = value + right if operator == "+" else value - right
        return value

    def product(self):
        value = self.unary()
        while self.peek() in (("op", "*"), ("op", "/"), ("op", "%")):
            operator = self.take()[1]
            right = self.unary()
            if operator == "*":
                value = value * right
            elif right == 0:
                raise BindingError(f"{self.scope.where}: division by zero in '{self.text.strip()}'")
            else:
                value = value / right if operator == "/" else math.fmod(value, right)
        return value

    def unary(self):
        token = self.peek()
        if token == ("op", "-"):
            self.take()
            return -self.unary()
        if token == ("op", "+"):
            self.take()
            return self.unary()
        if token == ("op", "!"):
            self.take()
            return float(not self.unary())
        return self.power()

    def power(self):
        base = self.atom()
        if self.peek() == ("op", "^"):
            self.take()
            return base ** self.unary()
        return base

    def atom(self):
        kind, value = self.take()
        if kind == "number":
            return value
        if kind == "op" and value == "(":
            inner = self.expression()
            self.take(")")
            return inner
        if kind == "name":
            if self.peek() == ("op", "("):
                if value not in _FUNCTIONS:
                    raise BindingError(f"{self.scope.where}: unknown function {value} in '{self.text.strip()}'")
                self.take("(")
                arguments = [self.expression()]
                while self.peek() == ("op", ","):
                    self.take()
                    arguments.append(self.expression())
                self.take(")")
                return float(_FUNCTIONS[value](*arguments))
            return self.scope.value(value)
        raise BindingError(f"{self.scope.where}: unexpected '{value}' in '{self.text.strip()}'")


def _words(text):
    """Tokens of a card or a parameter line: a braced expression is one token and '=' stands alone."""
    words = []
    current = ""
    depth = 0
    for char in text:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if depth == 0 and (char.isspace() or char == "="):
            if current:
                words.append(current)
                current = ""
            if char == "=":
                words.append("=")
            continue
        current += char
    if depth != 0:
        raise BindingError(f"unbalanced braces in '{text[:80]}'")
    if current:
        words.append(current)
    return words


def assignments(text):
    """Name and expression of each 'name = value' of a line; a value runs to the next name."""
    words = [w for w in _words(text) if w not in ("(", ")")]
    pairs = []
    index = 0
    while index < len(words):
        if index + 1 >= len(words) or words[index + 1] != "=":
            raise BindingError(f"'{words[index]}' is not followed by '=' in '{text[:120]}'")
        name = words[index].strip("(").lower()
        end = index + 2
        while end < len(words) and not (end + 1 < len(words) and words[end + 1] == "="):
            end += 1
        value = " ".join(words[index + 2:end])
        # a card in parentheses closes on its last value
        while value.endswith(")") and value.count(")") > value.count("("):
            value = value[:-1]
        if not value:
            raise BindingError(f"{name} has no value in '{text[:120]}'")
        pairs.append((name, value))
        index = end
    return pairs


def _logical_lines(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BindingError(f"{path}: {error.strerror}") from error
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        # inline comments of the kit's files
        for marker in (" $", "\t$", ";"):
            if marker in line:
                line = line.split(marker)[0].rstrip()
        if not line:
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


@dataclass
class Wrapper:
    name: str
    source: str
    lines: list


@dataclass(frozen=True)
class Size:
    """A distinct device of a netlist: the kit's device, W and L in micrometres (the kit's scale)."""
    model: str
    w: float
    l: float

    @property
    def card(self):
        short = self.model.removeprefix("sky130_fd_pr__")
        return f"ixcor_{short}_w{self.w:g}_l{self.l:g}".replace(".", "p")


@dataclass
class Card:
    """A device bound to a top-level model: the card's parameters and the instance parameters
    that the wrapper sets, every expression evaluated."""
    size: Size
    polarity: str
    bin: str
    parameters: list
    instance: list

    def model_text(self):
        lines = [f".model {self.size.card} {self.polarity}"]
        for name, value in self.parameters:
            lines.append(f"+ {name}={value!r}")
        return "\n".join(lines)

    def instance_text(self, multiplier=1.0):
        fields = " ".join(f"{name}={value!r}" for name, value in self.instance)
        return f"{self.size.card} {fields} m={multiplier:g}"


class ModelLibrary:
    """One process section of the kit's combined model library, read at run time."""

    def __init__(self, path, section):
        self.path = Path(path)
        self.section = section.lower()
        self.globals = {}
        self.wrappers = {}
        self.options = []
        if not self.path.is_file():
            raise BindingError(f"{self.path}: no such model library")
        self._read_section(self.path, self.section, [])
        self.scope = Scope(self.globals, where=f"{self.path.name} section {self.section}")
        self._cards = {}
        self.scale = self._scale()

    def _scale(self):
        """The instance scale that the kit's options set; the cards and instance sizes assume it."""
        values = set()
        for line in self.options:
            words = line.split()
            if words[0].lower() == ".option" or (len(words) > 1 and words[1].lower() != "parser"):
                for name, value in assignments(" ".join(words[1:])):
                    if name == "scale":
                        values.add(number(value))
        if len(values) != 1:
            raise BindingError(f"{self.path} section {self.section}: the options set {len(values)} scales")
        return values.pop()

    def _read_section(self, path, section, stack):
        lines = _logical_lines(path)
        inside = False
        found = False
        body = []
        for line in lines:
            head = line.split()[0].lower()
            if head == ".lib" and len(line.split()) == 2 and line.split()[1].lower() == section:
                inside, found = True, True
                continue
            if head == ".endl" and inside:
                inside = False
                continue
            if inside:
                body.append(line)
        if not found:
            raise BindingError(f"{path}: no section '{section}'")
        self._read_lines(body, Path(path).parent, stack + [str(path)])

    def _read_file(self, path, stack):
        if str(path) in stack:
            raise BindingError(f"{path} includes itself")
        self._read_lines(_logical_lines(path), Path(path).parent, stack + [str(path)])

    def _read_lines(self, lines, folder, stack):
        wrapper = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if wrapper is not None:
                if head == ".ends":
                    wrapper = None
                else:
                    wrapper.lines.append(line)
                continue
            if head in (".include", ".inc"):
                self._read_file((folder / words[1].strip("\"'")).resolve(), stack)
            elif head == ".lib" and len(words) == 3:
                self._read_section((folder / words[1].strip("\"'")).resolve(), words[2], stack)
            elif head == ".param":
                for name, value in assignments(line[len(words[0]):]):
                    self.globals[name] = value
            elif head == ".subckt":
                name = words[1].lower()
                wrapper = Wrapper(name, stack[-1], [line])
                self.wrappers[name] = wrapper
            elif head.startswith(".option"):
                self.options.append(line)

    def wrapper(self, model):
        model = model.lower()
        if model not in self.wrappers:
            raise BindingError(f"the kit's {self.path.name} section {self.section} holds no device {model}")
        return self.wrappers[model]

    def bind(self, size):
        """The top-level card of one distinct device, with the bin that its size selects."""
        if size in self._cards:
            return self._cards[size]
        wrapper = self.wrapper(size.model)
        where = f"{size.model} w={size.w:g} l={size.l:g}"
        defaults = []
        # parameters of the .subckt line, then its .param lines, each overridden by the instance
        subckt_words = wrapper.lines[0].split(None, 2)
        rest = subckt_words[2] if len(subckt_words) > 2 else ""
        first_assignment = re.search(r"[a-z_][a-z0-9_]*\s*=", rest, re.IGNORECASE)
        if first_assignment:
            defaults += assignments(rest[first_assignment.start():])
        device_line = None
        models = []
        for line in wrapper.lines[1:]:
            head = line.split()[0].lower()
            if head == ".param":
                defaults += assignments(line[len(line.split()[0]):])
            elif head == ".model":
                models.append(line)
            elif head[0] == "m":
                if device_line is not None:
                    raise BindingError(f"{where}: the wrapper holds more than one device")
                device_line = line
        if device_line is None:
            raise BindingError(f"{where}: the wrapper holds no device")
        expressions = dict(defaults)
        expressions["w"] = repr(size.w)
        expressions["l"] = repr(size.l)
        scope = Scope(expressions, self.scope, where)
        if "nf" in expressions and scope.value("nf") != 1.0:
            raise BindingError(f"{where}: only nf = 1 is bound")

        words = device_line.split(None, 6)
        if len(words) < 7:
            raise BindingError(f"{where}: cannot read the wrapper's device line '{device_line}'")
        base = words[5].lower()
        instance = [(name, scope.evaluate(value)) for name, value in assignments(words[6])]
        length, width = size.l * self.scale, size.w * self.scale
        chosen = []
        for text in models:
            head, _, body = text.partition(" ")
            name, polarity, card_text = (body.split(None, 2) + [""])[:3]
            if name.lower().split(".")[0] != base:
                continue
            card = dict(assignments(card_text))
            bounds = {key: number(card[key]) if key in card else None for key in BIN_KEYS}
            if None in bounds.values():
                raise BindingError(f"{where}: model {name} has no bin limits")
            if bounds["lmin"] <= length < bounds["lmax"] and bounds["wmin"] <= width < bounds["wmax"]:
                chosen.append((name.lower(), polarity.lower(), card))
        if len(chosen) != 1:
            raise BindingError(f"{where}: the kit's {base} has {len(chosen)} bins for this size")
        name, polarity, card = chosen[0]
        parameters = []
        for key, value in card.items():
            if key in BIN_KEYS:
                continue
            try:
                parameters.append((key, scope.evaluate(value)))
            except (ValueError, OverflowError, ZeroDivisionError) as error:
                raise BindingError(f"{where}: {key} = {value}: {error}") from error
        bound = Card(size, polarity, name, parameters, instance)
        self._cards[size] = bound
        return bound


def size_of(device):
    """The distinct device of a netlist device (the kit's model, W and L)."""
    try:
        return Size(device.model.lower(), number(device.params["w"]), number(device.params["l"]))
    except KeyError as error:
        raise BindingError(f"{device.path}: {device.model} has no {error.args[0]}") from None


def bound_lines(devices, library, prefix="M"):
    """MOSFET lines of `devices` on top-level cards, and the cards they use."""
    lines = []
    cards = {}
    for index, device in enumerate(devices):
        card = library.bind(size_of(device))
        cards[card.size] = card
        multiplier = number(device.params.get("m", "1"))
        lines.append(f"{prefix}{index} {' '.join(device.nodes)} {card.instance_text(multiplier)} $ {device.path}")
    return lines, list(cards.values())


def model_text(cards, library):
    """The cards of a deck, after the kit's scale option that the instance sizes assume."""
    blocks = [f"* cards bound from {library.path.name} section {library.section}", f".option scale={library.scale!r}"]
    blocks += [card.model_text() for card in sorted(cards, key=lambda c: c.size.card)]
    return "\n".join(blocks)
