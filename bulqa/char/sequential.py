# ------------------------------------------------------------------------------
# sequential.py : tables, leakage and pin energy of sequential cells
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from bulqa import catalog
from bulqa.char import benches, logic, sequence, spice
from bulqa.char.benches import SETTLED, ArcTables, Grid, Netlist
from bulqa.char.corners import Corner
from bulqa.char.sequence import Edge, Sequence


@dataclass
class Passive:
    """Energy of an input's edges while the output holds, per input transition (pJ)."""
    pin:  str
    when: str
    rise: np.ndarray
    fall: np.ndarray


def _pin_cap_point(grid: Grid) -> tuple[int, int]:
    try:
        return grid.slews.index(benches.PIN_CAP_SLEW), grid.loads.index(benches.PIN_CAP_LOAD)
    except ValueError:
        raise spice.SimulationError(
            f"grid holds no point at {benches.PIN_CAP_SLEW} ns and {benches.PIN_CAP_LOAD} pF "
            f"for the pin capacitance") from None


def _arc_tables(points, grid: Grid, rise: str, fall: str) -> dict[str, np.ndarray]:
    shape = (len(grid.slews), len(grid.loads))
    tables = {name: np.zeros(shape) for name in benches.TABLES}
    for (i, j), edges in points.items():
        tables["cell_rise"][i, j] = edges[rise].delay
        tables["cell_fall"][i, j] = edges[fall].delay
        tables["rise_transition"][i, j] = edges[rise].slew
        tables["fall_transition"][i, j] = edges[fall].slew
        tables["rise_power"][i, j] = edges[rise].energy
        tables["fall_power"][i, j] = edges[fall].energy
    return tables


def _capacitance(points, grid: Grid, corner: Corner, rise: str, fall: str, label: str) -> tuple[float, float]:
    edges = points[_pin_cap_point(grid)]
    values = edges[rise].charge / corner.vdd * 1e12, edges[fall].charge / corner.vdd * 1e12
    if min(values) <= 0:
        raise spice.SimulationError(f"{label}: pin capacitance {values[0]:.3g} / {values[1]:.3g} pF")
    return values


# ------------------------------------------------------------------------------
# C-element arcs
# ------------------------------------------------------------------------------

def statetable_sequences(cell: catalog.Cell) -> dict[tuple[str, str], Sequence]:
    """For each input, its rising and falling edge with the others already at the new level.

    The others rise while the output holds low, the input rises and the
    output follows, then the others fall while the output holds high and the
    input falls.
    """
    table = logic.statetable(cell)
    found = {}
    for pin in table.inputs:
        others = [name for name in table.inputs if name != pin]
        edges = [Edge(name, 1, expect=0) for name in others]
        edges += [Edge(pin, 1, table=True, name="rise", moves=True, expect=1)]
        edges += [Edge(name, 0, expect=1) for name in others]
        edges += [Edge(pin, 0, table=True, name="fall", moves=True, expect=0)]
        start = tuple((name, 0) for name in table.inputs)
        found[(pin, table.output)] = Sequence(table.output, start, tuple(edges))
    return found


def statetable_results(output: str, pin: str, sequence_: Sequence, corner: Corner, grid: Grid,
                       label: str) -> tuple[ArcTables, tuple[float, float]]:
    """The arc's tables, and the input's rise and fall capacitance (pF)."""
    points = sequence.results(output, sequence_, corner, grid, label)
    arc = ArcTables(pin, sequence_.output, "positive_unate", _arc_tables(points, grid, "rise", "fall"))
    return arc, _capacitance(points, grid, corner, "rise", "fall", label)


# ------------------------------------------------------------------------------
# Flip-flop clock-to-Q
# ------------------------------------------------------------------------------

def flop_table_sequence(flop: logic.Flop) -> Sequence:
    """From 0 held with D high, Q rising and Q falling on the clock's rising edge."""
    clock, data = flop.clock, flop.data
    edges = (
        Edge(clock, 1, table=True, name="rise", moves=True, expect=1),
        Edge(clock, 0, expect=1),
        Edge(data, 0, expect=1),
        Edge(clock, 1, table=True, name="fall", moves=True, expect=0),
    )
    return Sequence(flop.output, ((data, 1), (clock, 0)), edges, held=0)


def flop_table_deck(netlist: Netlist, cell: catalog.Cell, corner: Corner, grid: Grid) -> str:
    flop = logic.flop(cell)
    sequence_ = flop_table_sequence(flop)
    return sequence.deck(netlist, sequence_, corner, grid, f"{flop.clock} to {flop.output}",
                         start_guesses(cell, sequence_, corner.vdd))


def flop_table_results(output: str, flop: logic.Flop, corner: Corner, grid: Grid, label: str) -> ArcTables:
    points = sequence.results(output, flop_table_sequence(flop), corner, grid, label)
    return ArcTables(flop.clock, flop.output, "non_unate", _arc_tables(points, grid, "rise", "fall"),
                     "rising_edge")


# ------------------------------------------------------------------------------
# Leakage of every state, and the flip-flop's pin energy and capacitance
# ------------------------------------------------------------------------------

# Measured edges of the pin sequence: the pin, the state it is taken in,
# and its rising and falling edge.
PASSIVE = (
    ("data",  "!{clock}",           "d_rise_clock_low",  "d_fall_clock_low"),
    ("data",  "{clock}",            "d_rise_clock_high", "d_fall_clock_high"),
    ("clock", "!{data}&!{output}",  "clock_rise_low",    "clock_fall_low"),
    ("clock", "{data}&{output}",    "clock_rise_high",   "clock_fall_high"),
)


def flop_pin_sequence(flop: logic.Flop) -> Sequence:
    """From 0 held, every edge of D and CLK that leaves Q where it is, in both phases and states."""
    clock, data = flop.clock, flop.data
    edges = (
        Edge(clock, 1, table=True, name="clock_rise_low", expect=0),
        Edge(data, 1, table=True, name="d_rise_clock_high", expect=0),
        Edge(data, 0, table=True, name="d_fall_clock_high", expect=0),
        Edge(clock, 0, table=True, name="clock_fall_low", expect=0),
        Edge(data, 1, table=True, name="d_rise_clock_low", expect=0),
        Edge(clock, 1, moves=True, expect=1),
        Edge(clock, 0, table=True, name="clock_fall_high", expect=1),
        Edge(clock, 1, table=True, name="clock_rise_high", expect=1),
        Edge(clock, 0, expect=1),
        Edge(data, 0, table=True, name="d_fall_clock_low", expect=1),
    )
    return Sequence(flop.output, ((data, 0), (clock, 0)), edges, held=0)


def _pin_grid(grid: Grid) -> Grid:
    return Grid(grid.slews, (benches.PIN_CAP_LOAD,), grid.settle_ns, grid.settle_ns_per_pf)


def _guess_nodes(cell: catalog.Cell) -> tuple[str, ...]:
    if logic.kind(cell) == "flop":
        return tuple(f"xdut.{node}" for node in logic.flop(cell).nodes)
    return (logic.statetable(cell).output,)


def _guesses(cell: catalog.Cell, state: dict[str, int], vdd: float) -> dict[str, float]:
    """Node voltages that lead the operating point into the held state."""
    if logic.kind(cell) == "statetable":
        output = logic.statetable(cell).output
        return {output: state[output] * vdd}
    flop = logic.flop(cell)
    stored = state[flop.output]
    master = state[flop.data] if state[flop.clock] == 0 else stored
    return {f"xdut.{node}": level * vdd for node, level in flop.levels(master, stored).items()}


def start_guesses(cell: catalog.Cell, sequence_: Sequence, vdd: float) -> dict[str, float]:
    return _guesses(cell, {**dict(sequence_.start), sequence_.output: sequence_.held}, vdd)


def static_sequence(cell: catalog.Cell) -> Sequence:
    if logic.kind(cell) == "flop":
        return flop_pin_sequence(logic.flop(cell))
    table = logic.statetable(cell)
    return Sequence(table.output, tuple((name, 0) for name in table.inputs), ())


def static_deck(netlist: Netlist, cell: catalog.Cell, corner: Corner, grid: Grid) -> str:
    """Leakage of every held state by operating point; for a flip-flop, its pin sequence too.

    The held output of a state has two solutions, so each operating point
    starts from a .nodeset of the storage nodes in that state and the output
    is checked afterwards.
    """
    vdd = corner.vdd
    sequence_ = static_sequence(cell)
    nodes = _guess_nodes(cell)
    inputs = logic.inputs(cell)
    output = logic.outputs(cell)[0]
    lines = sequence.head(netlist, sequence_, corner, "leakage and pins", nodes)
    lines += [".control", "set noaskquit"]

    sources = ["vdd"] + [name.lower() for name in inputs]
    for k, state in enumerate(logic.held_states(cell)):
        values = {f"{name}_start": str(state[name]) for name in inputs}
        values.update({f"ns_{node.replace('.', '_')}": f"{level:g}"
                       for node, level in _guesses(cell, state, vdd).items()})
        lines += benches._alter(values)
        lines += ["op"] + [f"let leak_{source} = v{source}#branch" for source in sources]
        lines += [f"let held = v({output.lower()})"]
        lines += [f"echo \"@leak {k} " + " ".join(f"{source}=$&leak_{source}" for source in sources)
                  + " held=$&held\""]

    if sequence_.edges:
        lines += sequence.guess_lines(start_guesses(cell, sequence_, vdd))
        lines += sequence.steps(sequence_, corner, _pin_grid(grid))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_results(output: str, cell: catalog.Cell, corner: Corner, grid: Grid, label: str):
    """Leakage (pW) per held state; for a flip-flop also pin capacitance (pF) and passive energy."""
    vdd = corner.vdd
    inputs = logic.inputs(cell)
    pin_out = logic.outputs(cell)[0]
    states = logic.held_states(cell)
    names = ("vdd",) + tuple(name.lower() for name in inputs) + ("held",)
    leaks = spice.complete_records(output, "leak", names, label,
                                   {(k,) for k in range(len(states))}, "leakage states")
    leakage = []
    for k, state in enumerate(states):
        currents = leaks[(k,)]
        if abs(currents["held"] - state[pin_out] * vdd) > SETTLED * vdd:
            raise spice.SimulationError(f"{label}: {pin_out} at {currents['held']:.3f} V in state "
                                        f"{logic.when(state)}, not held")
        power = -currents["vdd"] * vdd
        power -= sum(currents[name.lower()] * state[name] * vdd for name in inputs)
        leakage.append((state, power * 1e12))

    if logic.kind(cell) != "flop":
        return leakage, {}, []

    flop = logic.flop(cell)
    pin_grid = _pin_grid(grid)
    points = sequence.results(output, flop_pin_sequence(flop), corner, pin_grid, label)
    names = {"data": flop.data, "clock": flop.clock, "output": flop.output}
    passive = []
    for role, when, rise, fall in PASSIVE:
        rises = np.array([points[(i, 0)][rise].energy for i in range(len(pin_grid.slews))])
        falls = np.array([points[(i, 0)][fall].energy for i in range(len(pin_grid.slews))])
        passive.append(Passive(names[role], when.format(**names), rises, falls))
    capacitance = {
        flop.data: _capacitance(points, pin_grid, corner, "d_rise_clock_low", "d_fall_clock_low", label),
        flop.clock: _capacitance(points, pin_grid, corner, "clock_rise_low", "clock_fall_low", label),
    }
    return leakage, capacitance, passive
