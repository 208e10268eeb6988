# ------------------------------------------------------------------------------
# logic.py : arcs and states of combinational cells
# ------------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

from bulqa import catalog

OPERATORS = {"!": " not ", "&": " and ", "|": " or ", "^": " != "}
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
    """Value of a catalog function (!, &, |, ^, parentheses, 0 and 1)."""
    if function in ("0", "1"):
        return int(function)
    if not re.fullmatch(r"[A-Za-z0-9_!&|^() ]+", function):
        raise LogicError(f"function {function!r} has characters outside ! & | ^ ( )")
    expression = "".join(OPERATORS.get(char, char) for char in function)
    names = set(re.findall(r"[A-Za-z_]\w*", expression)) - {"not", "and", "or"}
    missing = names - set(levels)
    if missing:
        raise LogicError(f"function {function!r} reads {', '.join(sorted(missing))}, which is no input")
    return int(bool(eval(expression, {"__builtins__": {}}, {name: bool(levels[name]) for name in names})))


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
