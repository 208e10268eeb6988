# ------------------------------------------------------------------------------
# benches.py : table and static decks of one cell and corner
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bulqa.char import logic, spice
from bulqa.char.corners import Corner

# Thresholds as in the kit's Liberty, in share of VDD.
DELAY_THRESHOLD = 0.5
SLEW_LOW        = 0.2
SLEW_HIGH       = 0.8

# Each input edge is a straight ramp whose 20 to 80 % time is the table's
# transition, so the full ramp lasts the transition over 0.6.
RAMP_SHARE = SLEW_HIGH - SLEW_LOW

START_NS     = 0.2
SETTLED      = 0.02      # share of VDD from the rail at the end of a window
PIN_CAP_SLEW = 0.0966    # ns, second index of the kit's grid
PIN_CAP_LOAD = 0.001     # pF

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


@dataclass(frozen=True)
class Grid:
    slews: tuple[float, ...]     # ns
    loads: tuple[float, ...]     # pF
    settle_ns: float = 2.0       # wait after an edge, plus settle_ns_per_pf of load
    settle_ns_per_pf: float = 40.0

    def settle(self, load: float) -> float:
        return self.settle_ns + self.settle_ns_per_pf * load


KIT_GRID = Grid(
    slews=(0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074),
    loads=(0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3),
)


@dataclass
class ArcTables:
    pin:         str
    output:      str
    sense:       str
    tables:      dict[str, np.ndarray] = field(default_factory=dict)
    timing_type: str = "combinational"


@dataclass(frozen=True)
class Netlist:
    cell:  str
    path:  Path
    ports: tuple[str, ...]


def read_netlist(path: Path, cell: str) -> Netlist:
    """The extracted netlist of a cell and its port order."""
    if not path.is_file():
        raise spice.SimulationError(f"{cell}: no extracted netlist {path} (run signoff extract first)")
    try:
        header, _ = spice.subcircuit(path, cell)
    except ValueError as error:
        raise spice.SimulationError(f"{cell}: {error}") from None
    return Netlist(cell, path.resolve(), tuple(word for word in header[2:] if "=" not in word))


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def _instance(netlist: Netlist) -> list[str]:
    nodes = " ".join(port.lower() for port in netlist.ports)
    return [
        f".include {netlist.path}",
        f"xdut {nodes} {netlist.cell}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
    ]


def _source(pin: str) -> str:
    """An input held at {pin}_low, or ramped to {pin}_high and back."""
    low, high = f"{pin}_low", f"{pin}_high"
    node = pin.lower()
    return (f"v{node} {node} 0 pwl(0 {{{low}}} {{t1}} {{{low}}} {{t1+tramp}} {{{high}}} "
            f"{{t2}} {{{high}}} {{t2+tramp}} {{{low}}})")


def _ramp_params(cell_inputs: list[str]) -> str:
    levels = " ".join(f"{pin}_low=0 {pin}_high=0" for pin in cell_inputs)
    return f".param tramp=1n t1={START_NS}n t2=10n cload=0 {levels}".rstrip()


def _alter(values: dict[str, str]) -> list[str]:
    return [f"alterparam {name}={value}" for name, value in values.items()] + ["reset"]


def _levels(pin: str, low: int, high: int, vdd: float) -> dict[str, str]:
    return {f"{pin}_low": f"{low * vdd}", f"{pin}_high": f"{high * vdd}"}


# ------------------------------------------------------------------------------
# Delay, slew and energy tables of one arc and side state
# ------------------------------------------------------------------------------

TABLE_RECORD = ("delay_in_rise", "delay_in_fall", "slew_in_rise", "slew_in_fall",
                "charge_in_rise", "charge_in_fall", "leak_in_rise", "leak_in_fall",
                "out_before", "out_mid", "out_end")


def _windows(grid: Grid, slew: float, load: float) -> tuple[float, float, float, float]:
    ramp = slew / RAMP_SHARE
    t1 = START_NS
    t2 = t1 + ramp + grid.settle(load)
    stop = t2 + ramp + grid.settle(load)
    return ramp, t1, t2, stop


def table_deck(netlist: Netlist, cell_inputs: list[str], arc: logic.Arc, corner: Corner,
               grid: Grid) -> str:
    vdd = corner.vdd
    out = arc.output.lower()
    pin = arc.pin.lower()
    rising_out = arc.sense == "positive_unate"
    first, second = ("rise", "fall") if rising_out else ("fall", "rise")
    half, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd

    lines = spice.char_header(corner, f"{netlist.cell} {arc.pin} to {arc.output} at {corner.name}")
    lines += [_ramp_params(cell_inputs)]
    lines += _instance(netlist)
    lines += [_source(name) for name in cell_inputs]
    lines += [f"cload {out} 0 {{cload}}", ".control", "set noaskquit"]

    side = dict(arc.side)
    fixed = {}
    for name in cell_inputs:
        level = side.get(name)
        fixed.update(_levels(name, 0, 1, vdd) if name == arc.pin else _levels(name, level, level, vdd))

    for i, slew in enumerate(grid.slews):
        for j, load in enumerate(grid.loads):
            ramp, t1, t2, stop = _windows(grid, slew, load)
            lines += _alter({**fixed, "tramp": f"{ramp}n", "t1": f"{t1}n", "t2": f"{t2}n", "cload": f"{load}p"})
            lines += [
                spice.tran(stop),
                f"meas tran delay_in_rise trig v({pin}) val={half} rise=1 targ v({out}) val={half} {first}=1",
                f"meas tran delay_in_fall trig v({pin}) val={half} td={t2}n fall=1 "
                f"targ v({out}) val={half} td={t2}n {second}=1",
                _slew_meas("slew_in_rise", out, first, low, high, 0),
                _slew_meas("slew_in_fall", out, second, low, high, t2),
                f"meas tran charge_in_rise integ i(vvdd) from={t1}n to={t2}n",
                f"meas tran charge_in_fall integ i(vvdd) from={t2}n to={stop}n",
                f"meas tran leak_in_rise find i(vvdd) at={t2 - 0.001}n",
                f"meas tran leak_in_fall find i(vvdd) at={stop - 0.001}n",
                f"meas tran out_before find v({out}) at={t1}n",
                f"meas tran out_mid find v({out}) at={t2 - 0.001}n",
                f"meas tran out_end find v({out}) at={stop - 0.001}n",
                f"echo \"@point {i} {j} " + " ".join(f"{name}=$&{name}" for name in TABLE_RECORD) + "\"",
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _slew_meas(name: str, node: str, edge: str, low: float, high: float, delay: float) -> str:
    start, end = (low, high) if edge == "rise" else (high, low)
    return (f"meas tran {name} trig v({node}) val={start} td={delay}n {edge}=1 "
            f"targ v({node}) val={end} td={delay}n {edge}=1")


def table_results(output: str, arc: logic.Arc, corner: Corner, grid: Grid, label: str) -> ArcTables:
    """Liberty tables (ns, pJ) of one arc and side state from its run's records."""
    expected = {(i, j) for i in range(len(grid.slews)) for j in range(len(grid.loads))}
    points = spice.complete_records(output, "point", TABLE_RECORD, label, expected, "points")

    vdd = corner.vdd
    rising_out = arc.sense == "positive_unate"
    shape = (len(grid.slews), len(grid.loads))
    tables = {name: np.zeros(shape) for name in TABLES}
    for (i, j), values in points.items():
        slew, load = grid.slews[i], grid.loads[j]
        _, t1, t2, stop = _windows(grid, slew, load)
        before, after = (0.0, vdd) if rising_out else (vdd, 0.0)
        for name, rail in (("out_before", before), ("out_mid", after), ("out_end", before)):
            if abs(values[name] - rail) > SETTLED * vdd:
                raise spice.SimulationError(
                    f"{label}: output at {values[name]:.3f} V, not settled at {rail} V "
                    f"(point {i} {j}, {name})")

        # energy from VDD less leakage, and less the load's CV2 on the edge it charges
        energy = {}
        for edge, start, end in (("in_rise", t1, t2), ("in_fall", t2, stop)):
            charge = -values[f"charge_{edge}"]
            leak = -values[f"leak_{edge}"] * (end - start) * 1e-9
            energy[edge] = vdd * (charge - leak) * 1e12
        out_rise, out_fall = ("in_rise", "in_fall") if rising_out else ("in_fall", "in_rise")
        energy[out_rise] -= load * vdd * vdd

        tables["cell_rise"][i, j] = values[f"delay_{out_rise}"] * 1e9
        tables["cell_fall"][i, j] = values[f"delay_{out_fall}"] * 1e9
        tables["rise_transition"][i, j] = values[f"slew_{out_rise}"] * 1e9
        tables["fall_transition"][i, j] = values[f"slew_{out_fall}"] * 1e9
        tables["rise_power"][i, j] = energy[out_rise]
        tables["fall_power"][i, j] = energy[out_fall]

    # A delay may be negative where a slow input meets a light load; a slew may not.
    for name in ("rise_transition", "fall_transition"):
        if (tables[name] <= 0).any():
            raise spice.SimulationError(f"{label}: {name} has a value at or below zero")
    return ArcTables(arc.pin, arc.output, arc.sense, tables)


def worst(results: list[ArcTables]) -> ArcTables:
    """One arc over its side states: the greatest of each table, point by point."""
    if not results:
        raise ValueError("no side state to choose from")
    first = results[0]
    key = (first.pin, first.output, first.sense, first.timing_type)
    if any((r.pin, r.output, r.sense, r.timing_type) != key for r in results):
        raise ValueError("side states of different arcs")
    tables = {name: np.maximum.reduce([r.tables[name] for r in results]) for name in TABLES}
    return ArcTables(first.pin, first.output, first.sense, tables, first.timing_type)


# ------------------------------------------------------------------------------
# Leakage of every state and input pin capacitance
# ------------------------------------------------------------------------------

def static_deck(netlist: Netlist, cell, corner: Corner) -> str:
    vdd = corner.vdd
    cell_inputs = logic.inputs(cell)
    lines = spice.char_header(corner, f"{netlist.cell} leakage and pin capacitance at {corner.name}")
    lines += [_ramp_params(cell_inputs)]
    lines += _instance(netlist)
    lines += [_source(name) for name in cell_inputs]
    lines += [f"cload {name.lower()} 0 {{cload}}" for name in logic.outputs(cell)]
    lines += [".control", "set noaskquit"]

    for k, state in enumerate(logic.states(cell)):
        levels = {}
        for name, level in state.items():
            levels.update(_levels(name, level, level, vdd))
        if levels:
            lines += _alter(levels)
        sources = ["vdd"] + [name.lower() for name in cell_inputs]
        lines += ["op"] + [f"let leak_{source} = v{source}#branch" for source in sources]
        lines += [f"echo \"@leak {k} " + " ".join(f"{source}=$&leak_{source}" for source in sources) + "\""]

    arcs = logic.arcs(cell) if logic.outputs(cell) else {}
    ramp = PIN_CAP_SLEW / RAMP_SHARE
    grid = KIT_GRID
    for k, pin in enumerate(cell_inputs):
        side = dict(next((group[0].side for (name, _), group in arcs.items() if name == pin), ()))
        levels = {}
        for name in cell_inputs:
            level = side.get(name, 0)
            levels.update(_levels(name, 0, 1, vdd) if name == pin else _levels(name, level, level, vdd))
        t1 = START_NS
        t2 = t1 + ramp + grid.settle(PIN_CAP_LOAD)
        stop = t2 + ramp + grid.settle(PIN_CAP_LOAD)
        lines += _alter({**levels, "tramp": f"{ramp}n", "t1": f"{t1}n", "t2": f"{t2}n",
                         "cload": f"{PIN_CAP_LOAD}p"})
        lines += [
            spice.tran(stop),
            f"meas tran charge_rise integ i(v{pin.lower()}) from={t1}n to={t2}n",
            f"meas tran charge_fall integ i(v{pin.lower()}) from={t2}n to={stop}n",
            f"echo \"@pin {k} charge_rise=$&charge_rise charge_fall=$&charge_fall\"",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_results(output: str, cell, corner: Corner, label: str):
    """Leakage (pW) per input state, and rise and fall capacitance (pF) per input.

    Leakage is the power of every source, the inputs' drivers included, because
    gate leakage is drawn from the driving cell's supply.
    """
    vdd = corner.vdd
    cell_states = logic.states(cell)
    cell_inputs = logic.inputs(cell)
    sources = ("vdd",) + tuple(name.lower() for name in cell_inputs)
    leaks = spice.complete_records(output, "leak", sources, label,
                                   {(k,) for k in range(len(cell_states))}, "leakage states")
    leakage = []
    for k, state in enumerate(cell_states):
        currents = leaks[(k,)]
        power = -currents["vdd"] * vdd
        power -= sum(currents[name.lower()] * level * vdd for name, level in state.items())
        leakage.append((state, power * 1e12))

    charges = spice.complete_records(output, "pin", ("charge_rise", "charge_fall"), label,
                                     {(k,) for k in range(len(cell_inputs))}, "input pins")
    capacitance = {}
    for k, pin in enumerate(cell_inputs):
        rise = -charges[(k,)]["charge_rise"] / vdd * 1e12
        fall = charges[(k,)]["charge_fall"] / vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise spice.SimulationError(f"{label}: pin {pin} capacitance {rise:.3g} / {fall:.3g} pF")
        capacitance[pin] = (rise, fall)
    return leakage, capacitance
