# ------------------------------------------------------------------------------
# logic.py : arcs and states of the library's cells
# ------------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

from bulqa import catalog

SEQUENTIAL = ("IQ", "statetable")


class LogicError(ValueError):
    """A cell function that cannot be characterised here."""


@dataclass(frozen=True)
class Arc:
    pin:    str
    output: str
    sense:  str                         # positive_unate or negative_unate
    side:   tuple[tuple[str, int], ...]  # other inputs and their levels


def inputs(cell: catalog.Cell) -> list[str]:
    return [port.name for port in cell.signal_ports if port.direction == "INPUT"]


def outputs(cell: catalog.Cell) -> list[str]:
    return [port.name for port in cell.signal_ports if port.direction == "OUTPUT"]


def evaluate(function: str, levels: dict[str, int]) -> int:
    """Value of a catalog function (!, ^, &, |, parentheses, 0 and 1).

    The operators bind as in Liberty, ! before ^ before & before |.
    """
    if not re.fullmatch(r"[A-Za-z0-9_!&|^() ]+", function):
        raise LogicError(f"function {function!r} has characters outside ! & | ^ ( )")
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!&|^()]|\S", function)
    missing = {token for token in tokens if re.fullmatch(r"[A-Za-z_]\w*", token)} - set(levels)
    if missing:
        raise LogicError(f"function {function!r} reads {', '.join(sorted(missing))}, which is no input")
    position = 0

    def peek() -> str:
        return tokens[position] if position < len(tokens) else ""

    def take() -> str:
        nonlocal position
        if position >= len(tokens):
            raise LogicError(f"function {function!r} ends early")
        position += 1
        return tokens[position - 1]

    def chain(operator: str, operand, combine) -> int:
        value = operand()
        while peek() == operator:
            take()
            value = combine(value, operand())
        return value

    def unary() -> int:
        token = take()
        if token == "!":
            return 1 - unary()
        if token == "(":
            value = either()
            if take() != ")":
                raise LogicError(f"function {function!r} has an unclosed parenthesis")
            return value
        if token in ("0", "1"):
            return int(token)
        if token in levels:
            return int(bool(levels[token]))
        raise LogicError(f"function {function!r} has {token!r} where an operand belongs")

    def exclusive() -> int:
        return chain("^", unary, lambda left, right: left ^ right)

    def both() -> int:
        return chain("&", exclusive, lambda left, right: left & right)

    def either() -> int:
        return chain("|", both, lambda left, right: left | right)

    value = either()
    if position != len(tokens):
        raise LogicError(f"function {function!r} has {tokens[position]!r} left over")
    return value


def combinational(cell: catalog.Cell) -> None:
    if cell.function in SEQUENTIAL:
        raise LogicError(f"{cell.name} is sequential ({cell.function}); no combinational arcs")
    if len(outputs(cell)) > 1:
        raise LogicError(f"{cell.name} has more than one output")


def states(cell: catalog.Cell) -> list[dict[str, int]]:
    """Every input vector, in binary order of the inputs."""
    names = inputs(cell)
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def arcs(cell: catalog.Cell) -> dict[tuple[str, str], list[Arc]]:
    """For each input and output, every side state in which the input switches the output."""
    combinational(cell)
    found = {}
    for output in outputs(cell):
        for pin in inputs(cell):
            others = [name for name in inputs(cell) if name != pin]
            sensitised = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                low = evaluate(cell.function, {**side, pin: 0})
                high = evaluate(cell.function, {**side, pin: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    sensitised.append(Arc(pin, output, sense, tuple(side.items())))
            if sensitised:
                senses = {arc.sense for arc in sensitised}
                if len(senses) > 1:
                    raise LogicError(f"{cell.name}: {pin} to {output} is not unate")
                found[(pin, output)] = sensitised
    return found


def when(levels: dict[str, int]) -> str:
    """Liberty condition of an input state, such as A&!B."""
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


# ------------------------------------------------------------------------------
# Sequential cells
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Statetable:
    """A Muller C-element: the output follows the inputs when they agree, else holds."""
    inputs: tuple[str, ...]
    output: str
    node:   str = "IQ"

    def next(self, levels: dict[str, int]) -> int | None:
        values = {levels[name] for name in self.inputs}
        return values.pop() if len(values) == 1 else None

    def rows(self) -> list[tuple[str, str, str]]:
        """Liberty rows (inputs, current state, next state), one per input vector."""
        found = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            following = self.next(dict(zip(self.inputs, bits)))
            found.append((" ".join("H" if bit else "L" for bit in bits), "-",
                          "N" if following is None else "HL"[1 - following]))
        return found


@dataclass(frozen=True)
class Flop:
    """A rising-edge D flip-flop and the storage nodes that hold its state."""
    data:   str
    clock:  str
    output: str
    master: tuple[tuple[str, ...], tuple[str, ...]]   # nodes of D's polarity, then the complements
    slave:  tuple[tuple[str, ...], tuple[str, ...]]   # nodes of Q's polarity, then the complements
    node:   str = "IQ"

    @property
    def nodes(self) -> tuple[str, ...]:
        return tuple(node for latch in (self.master, self.slave) for side in latch for node in side)

    def levels(self, master: int, slave: int) -> dict[str, int]:
        """Level of every storage node with the master holding master and the slave slave."""
        found = {}
        for latch, value in ((self.master, master), (self.slave, slave)):
            found.update({node: value for node in latch[0]})
            found.update({node: 1 - value for node in latch[1]})
        return found


STATETABLES = {
    "MULLERC2_X1": Statetable(("A", "B"), "Y"),
}

FLOPS = {
    "DFF_X1":  Flop("D", "CLK", "Q", (("M",), ("MN",)), (("S",), ("SN",))),
    "GQFF_X1": Flop("D", "CLK", "Q", (("MB", "MD"), ("MA", "MC")), (("SB", "SD"), ("SA", "SC"))),
}


def kind(cell: catalog.Cell) -> str:
    """none, combinational, statetable or flop."""
    if not outputs(cell):
        return "none"
    if cell.function == "statetable":
        statetable(cell)
        return "statetable"
    if cell.function == "IQ":
        flop(cell)
        return "flop"
    return "combinational"


def statetable(cell: catalog.Cell) -> Statetable:
    table = STATETABLES.get(cell.name)
    if table is None:
        raise LogicError(f"{cell.name}: no statetable is known for its function")
    if set(table.inputs) != set(inputs(cell)) or [table.output] != outputs(cell):
        raise LogicError(f"{cell.name}: statetable pins differ from the catalog's")
    return table


def flop(cell: catalog.Cell) -> Flop:
    found = FLOPS.get(cell.name)
    if found is None:
        raise LogicError(f"{cell.name}: no flip-flop description is known for it")
    if {found.data, found.clock} != set(inputs(cell)) or [found.output] != outputs(cell):
        raise LogicError(f"{cell.name}: flip-flop pins differ from the catalog's")
    for latch in (found.master, found.slave):
        if len(latch) != 2 or not all(latch):
            raise LogicError(f"{cell.name}: a latch needs nodes of both polarities")
    if len(set(found.nodes)) != len(found.nodes):
        raise LogicError(f"{cell.name}: a storage node is listed twice")
    missing = [node for node in found.nodes if node not in cell.storage_nodes]
    if missing:
        raise LogicError(f"{cell.name}: storage nodes {', '.join(missing)} are not in the catalog")
    return found


def held_states(cell: catalog.Cell) -> list[dict[str, int]]:
    """Every static state: the input vector, and for a sequential cell the held output."""
    form = kind(cell)
    if form == "statetable":
        table = statetable(cell)
        found = []
        for levels in states(cell):
            following = table.next(levels)
            for level in (0, 1) if following is None else (following,):
                found.append({**levels, table.output: level})
        return found
    if form == "flop":
        found = flop(cell)
        return [{found.data: data, found.clock: clock, found.output: stored}
                for data, clock, stored in itertools.product((0, 1), repeat=3)]
    return states(cell)
