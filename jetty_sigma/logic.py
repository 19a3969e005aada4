import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit, netlists, spice

POWER = "VDD"
GROUND = "VSS"
POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"

# A DC output level counts as logic 0 or 1 only within this share of VDD of its rail.
RAIL_BAND = 0.1

# 3^n cubes are searched for prime implicants, which is cheap up to this many inputs.
MOST_INPUTS = 8

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class Ports:
    cell: str
    order: tuple
    inputs: tuple
    output: str
    power: str
    ground: str


def _ports(cell, text):
    try:
        header = netlists.subcircuit(text, cell)[0].split()
        devices = netlists.transistors(cell, text)
    except netlists.NetlistError as error:
        raise LogicError(str(error)) from None
    order = []
    for word in header[2:]:
        if "=" in word or word.lower() == "params:":
            break
        order.append(word)
    folded = [name.lower() for name in order]
    if len(set(folded)) != len(folded):
        raise LogicError(f"{cell} lists a port twice in its .subckt line")
    for supply in (POWER, GROUND):
        if supply.lower() not in folded:
            raise LogicError(f"{cell} has no {supply} port")

    # directions from the transistors
    gates = {device.gate.lower() for device in devices}
    channels = {device.drain.lower() for device in devices} | {device.source.lower() for device in devices}
    inputs, outputs, neither = [], [], []
    for name in order:
        if name.lower() in (POWER.lower(), GROUND.lower()):
            continue
        if name.lower() in channels:
            outputs.append(name)
        elif name.lower() in gates:
            inputs.append(name)
        else:
            neither.append(name)
    if neither:
        raise LogicError(f"{cell}: port {', '.join(neither)} is at no gate, drain or source of a transistor")
    if len(outputs) != 1:
        found = f" ({', '.join(outputs)})" if outputs else ""
        raise LogicError(f"{cell} has {len(outputs)} ports at a drain or source{found}, and exactly one output "
                         "is expected")
    if not inputs:
        raise LogicError(f"{cell} has no input port")
    return Ports(cell, tuple(order), tuple(inputs), outputs[0], order[folded.index(POWER.lower())],
                 order[folded.index(GROUND.lower())])


def ports(cell, text):
    """Port order and directions of a single-output cell. A port only at gates is an input, and
    the one port at a drain or source is the output."""
    return _ports(cell, text)


def vector(inputs, index):
    """Input levels of vector index, the first input the most significant bit."""
    inputs = tuple(inputs)
    if not 0 <= index < 2 ** len(inputs):
        raise LogicError(f"vector {index} is outside the {2 ** len(inputs)} vectors of {', '.join(inputs)}")
    return {name: (index >> (len(inputs) - 1 - position)) & 1 for position, name in enumerate(inputs)}


def describe(levels):
    return " ".join(f"{name}={value}" for name, value in levels.items())


def output_vector(index):
    return f"v(out{index})"


def deck_name(cell):
    return f"function_{cell}"


def function_deck(cell, ports, netlist_path):
    if ports.cell != cell:
        raise LogicError(f"the ports given for {cell} are those of {ports.cell}")
    path = Path(netlist_path).resolve()
    if not path.is_file():
        raise LogicError(f"{cell}: the netlist {path} is missing")
    if _ports(cell, path.read_text()) != ports:
        raise LogicError(f"{cell}: the ports given differ from those of the .subckt in {path}")

    # one copy for each input vector
    count = 2 ** len(ports.inputs)
    copies = []
    for index in range(count):
        levels = vector(ports.inputs, index)
        nodes = []
        for name in ports.order:
            if name == ports.output:
                nodes.append(f"out{index}")
            elif name == ports.power:
                nodes.append("vdd")
            elif name == ports.ground:
                nodes.append("0")
            else:
                nodes.append("vdd" if levels[name] else "0")
        copies.append(f"x{index} {' '.join(nodes)} {cell}")
    names = tuple(output_vector(index) for index in range(count))

    fields = {"cell": cell, "count": count, "vdd": spice.number(kit.Corner.vdd), "library": str(kit.mos_lib()),
              "section": kit.Corner.section, "temp": spice.number(kit.Corner.temp), "netlist": str(path),
              "copies": "\n".join(copies), "prints": "\n".join(f"print {name}" for name in names)}
    return spice.Deck(deck_name(cell), spice.template("cell_function.sp").substitute(fields), values=names)


def read_function(result, ports):
    """The truth table of a DC run of function_deck. Every output must sit near a rail."""
    cell = ports.cell
    if result.deck.name != deck_name(cell):
        raise LogicError(f"{cell}: the result is of deck {result.deck.name}, not {deck_name(cell)}")
    count = 2 ** len(ports.inputs)
    names = [output_vector(index) for index in range(count)]
    if len(result.values) != count:
        raise LogicError(f"{cell}: the DC run gave {len(result.values)} output levels for {count} input vectors")
    missing = [name for name in names if name not in result.values]
    if missing:
        raise LogicError(f"{cell}: the DC run gave no {', '.join(missing)}")

    # levels to logic values
    vdd = kit.Corner.vdd
    band = RAIL_BAND * vdd
    table = []
    for index, name in enumerate(names):
        level = float(result.values[name])
        if abs(level) <= band:
            table.append(0)
        elif abs(level - vdd) <= band:
            table.append(1)
        else:
            raise LogicError(f"{cell}: {ports.output} is at {level:.4g} V for {describe(vector(ports.inputs, index))}, "
                             f"more than {band:g} V from either rail")
    function = Function(ports.inputs, tuple(table))

    if len(set(table)) == 1:
        raise LogicError(f"{cell}: {ports.output} is {table[0]} for every input vector")
    pins = {state.pin for state in function.states()}
    idle = [name for name in ports.inputs if name not in pins]
    if idle:
        raise LogicError(f"{cell}: {ports.output} does not depend on {', '.join(idle)}")
    return function


def side_key(pin, side):
    """The key of a pin under side inputs, such as A.B=1."""
    return pin + "".join(f".{name}={value}" for name, value in side)


def side_when(side):
    """A Liberty condition that holds the inputs of side, (name, value) pairs, at their values."""
    return "&".join(name if value else f"!{name}" for name, value in side)


@dataclass(frozen=True)
class ArcState:
    pin: str
    side: tuple
    sense: str

    def __post_init__(self):
        object.__setattr__(self, "side", tuple((name, value) for name, value in self.side))
        if self.sense not in (POSITIVE, NEGATIVE):
            raise LogicError(f"arc state of {self.pin}: sense {self.sense} is neither {POSITIVE} nor {NEGATIVE}")
        names = [name for name, _ in self.side]
        if self.pin in names or len(set(names)) != len(names):
            raise LogicError(f"arc state of {self.pin}: the side inputs {', '.join(names)} repeat a pin")
        if any(value not in (0, 1) for _, value in self.side):
            raise LogicError(f"arc state of {self.pin}: a side input is not 0 or 1")

    @property
    def key(self):
        return side_key(self.pin, self.side)

    @property
    def when(self):
        return side_when(self.side)

    @property
    def sdf_cond(self):
        return " && ".join(f"{name} == 1'b{value}" for name, value in self.side)

    def levels(self, pin_value):
        if pin_value not in (0, 1):
            raise LogicError(f"arc state {self.key}: a pin value of {pin_value!r} is not 0 or 1")
        return {self.pin: int(pin_value), **{name: value for name, value in self.side}}


@dataclass(frozen=True)
class Function:
    inputs: tuple
    table: tuple

    def __post_init__(self):
        object.__setattr__(self, "inputs", tuple(self.inputs))
        object.__setattr__(self, "table", tuple(self.table))
        if not self.inputs:
            raise LogicError("a function needs one input or more")
        if len(set(self.inputs)) != len(self.inputs):
            raise LogicError(f"the inputs {', '.join(self.inputs)} repeat a name")
        if len(self.table) != 2 ** len(self.inputs):
            raise LogicError(f"a table of {len(self.table)} rows does not fit {len(self.inputs)} inputs")
        if any(value not in (0, 1) for value in self.table):
            raise LogicError("a table row is not 0 or 1")

    def value(self, assignment):
        missing = [name for name in self.inputs if name not in assignment]
        unknown = [name for name in assignment if name not in self.inputs]
        if missing or unknown:
            raise LogicError(f"an assignment of {', '.join(self.inputs)} lacks {', '.join(missing) or 'nothing'} "
                             f"and adds {', '.join(unknown) or 'nothing'}")
        index = 0
        for name in self.inputs:
            if assignment[name] not in (0, 1):
                raise LogicError(f"input {name} = {assignment[name]!r} is not 0 or 1")
            index = 2 * index + int(assignment[name])
        return self.table[index]

    def _implicant(self, cube):
        free = [position for position, value in enumerate(cube) if value is None]
        for values in itertools.product((0, 1), repeat=len(free)):
            filled = list(cube)
            for position, value in zip(free, values):
                filled[position] = value
            if not self.table[int("".join(map(str, filled)), 2)]:
                return False
        return True

    def _primes(self):
        implicants = {cube for cube in itertools.product((0, 1, None), repeat=len(self.inputs))
                      if self._implicant(cube)}
        primes = []
        for cube in implicants:
            wider = (cube[:position] + (None,) + cube[position + 1:]
                     for position, value in enumerate(cube) if value is not None)
            if not any(other in implicants for other in wider):
                primes.append(cube)
        return sorted(primes, key=_order)

    def _cover(self):
        """Fewest products, then fewest literals, over the prime implicants."""
        minterms = {index for index, value in enumerate(self.table) if value}
        primes = self._primes()
        covers = {prime: {index for index in minterms if _contains(prime, index, len(self.inputs))}
                  for prime in primes}
        chosen = [prime for prime in primes
                  if any(all(index not in covers[other] for other in primes if other != prime)
                         for index in covers[prime])]
        left = minterms - set().union(*(covers[prime] for prime in chosen))
        if not left:
            return chosen
        optional = [prime for prime in primes if prime not in chosen and covers[prime] & left]
        for size in range(1, len(optional) + 1):
            found = [group for group in itertools.combinations(optional, size)
                     if left <= set().union(*(covers[prime] for prime in group))]
            if found:
                best = min(found, key=lambda group: (sum(_literals(prime) for prime in group),
                                                     [_order(prime) for prime in group]))
                return sorted(chosen + list(best), key=_order)
        raise LogicError("the prime implicants do not cover the function")

    def liberty(self):
        """A minimal sum of products in Liberty syntax."""
        if len(set(self.table)) == 1:
            raise LogicError(f"the function of {', '.join(self.inputs)} is the constant {self.table[0]}")
        if len(self.inputs) > MOST_INPUTS:
            raise LogicError(f"{len(self.inputs)} inputs are more than the {MOST_INPUTS} that are minimised")
        products = []
        for cube in self._cover():
            literals = [name if value else f"!{name}" for name, value in zip(self.inputs, cube) if value is not None]
            products.append(literals[0] if len(literals) == 1 else "(" + "&".join(literals) + ")")
        return "|".join(products)

    def states(self):
        """Arc states in input order, then side vectors in ascending order."""
        found = []
        for position, pin in enumerate(self.inputs):
            others = self.inputs[:position] + self.inputs[position + 1:]
            for index in range(2 ** len(others)):
                side = vector(others, index)
                low = self.value({**side, pin: 0})
                high = self.value({**side, pin: 1})
                if low != high:
                    found.append(ArcState(pin, tuple(side.items()), POSITIVE if high else NEGATIVE))
        return found

    def senses(self):
        states = self.states()
        found = {}
        for pin in self.inputs:
            kinds = {state.sense for state in states if state.pin == pin}
            if not kinds:
                raise LogicError(f"the function does not depend on {pin}, which has no arc state")
            found[pin] = kinds.pop() if len(kinds) == 1 else NON_UNATE
        return found


def _order(cube):
    return tuple((0, value) if value is not None else (1, 0) for value in cube)


def _literals(cube):
    return sum(value is not None for value in cube)


def _contains(cube, index, count):
    return all(value is None or value == (index >> (count - 1 - position)) & 1 for position, value in enumerate(cube))


def evaluate(expression, assignment):
    """The value of a Liberty expression of !, ^, &, | and parentheses under an assignment of 0 and 1.
    As in Liberty, inversion binds first, then exclusive or, then and, then or."""
    tokens = []
    position = 0
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"'{expression}': unparsed text at '{text[position:]}'")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    if not tokens:
        raise LogicError("an empty expression has no value")

    def peek():
        return tokens[0] if tokens else None

    def take(expected=None):
        if not tokens or (expected and tokens[0] != expected):
            raise LogicError(f"'{expression}': expected {expected or 'more'} at '{' '.join(tokens) or 'the end'}'")
        return tokens.pop(0)

    def either():
        value = both()
        while peek() == "|":
            take("|")
            value = both() | value
        return value

    def both():
        value = exclusive()
        while peek() == "&":
            take("&")
            value = exclusive() & value
        return value

    def exclusive():
        value = single()
        while peek() == "^":
            take("^")
            value = single() ^ value
        return value

    def single():
        token = take()
        if token == "!":
            return 1 - single()
        if token == "(":
            value = either()
            take(")")
            return value
        if token in ("&", "|", "^", ")"):
            raise LogicError(f"'{expression}': '{token}' where a pin, ! or ( is expected")
        if token not in assignment:
            raise LogicError(f"'{expression}': pin {token} has no value")
        if assignment[token] not in (0, 1):
            raise LogicError(f"'{expression}': pin {token} = {assignment[token]!r} is not 0 or 1")
        return int(assignment[token])

    value = either()
    if tokens:
        raise LogicError(f"'{expression}': unparsed text at '{' '.join(tokens)}'")
    return value
