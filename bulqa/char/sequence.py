# ------------------------------------------------------------------------------
# sequence.py : stepped decks of input edges for sequential cells
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from bulqa.char import benches, spice
from bulqa.char.benches import DELAY_THRESHOLD, RAMP_SHARE, SETTLED, SLEW_HIGH, SLEW_LOW, Grid, Netlist
from bulqa.char.corners import Corner

# Edges that are not measured are ramped at the kit grid's second transition.
FIXED_SLEW = benches.PIN_CAP_SLEW


@dataclass(frozen=True)
class Edge:
    pin:    str
    level:  int                 # level after the edge
    table:  bool = False        # ramped at the table's transition, else at FIXED_SLEW
    name:   str = ""            # measured under this name
    moves:  bool = False        # the output may switch, so the wait follows the load
    expect: int | None = None   # output level at the end of the wait, None where unknown


@dataclass(frozen=True)
class Sequence:
    """Input edges, one after the other, each followed by a wait.

    The wait after an edge that may move the output is the grid's settle time
    of the load; after any other edge it is the grid's settle_ns. A sequence
    with a held output starts from the operating point of that state, reached
    from a .nodeset of the storage nodes, and the output is checked just
    before the first edge.
    """
    output: str
    start:  tuple[tuple[str, int], ...]
    edges:  tuple[Edge, ...]
    held:   int | None = None   # output level at the start

    @property
    def measured(self) -> list[tuple[int, Edge]]:
        return [(k, edge) for k, edge in enumerate(self.edges) if edge.name]


def _ramp(edge: Edge, slew: float) -> float:
    return (slew if edge.table else FIXED_SLEW) / RAMP_SHARE


def times(sequence: Sequence, grid: Grid, slew: float, load: float) -> list[float]:
    """Start of every edge, then the end of the last wait (ns)."""
    found = [benches.START_NS]
    for edge in sequence.edges:
        wait = grid.settle(load) if edge.moves else grid.settle_ns
        found.append(found[-1] + _ramp(edge, slew) + wait)
    return found


def record_names(sequence: Sequence) -> tuple[str, ...]:
    names = [] if sequence.held is None else ["out_start"]
    for _, edge in sequence.measured:
        if edge.moves:
            names += [f"{edge.name}_delay", f"{edge.name}_slew"]
        names += [f"{edge.name}_charge", f"{edge.name}_leak", f"{edge.name}_input"]
    names += [f"out_{k}" for k, edge in enumerate(sequence.edges) if edge.expect is not None]
    return tuple(names)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _sources(sequence: Sequence) -> list[str]:
    """PWL inputs that start at {pin}_start, so that an op sees them at any static level."""
    levels = dict(sequence.start)
    lines = []
    for pin in levels:
        level = f"{pin}_start"
        points = [f"0 {{{level}*vdd}}"]
        for k, edge in enumerate(sequence.edges):
            if edge.pin != pin:
                continue
            ramp = "tramp" if edge.table else "tfixed"
            points += [f"{{e{k}}} {{{level}*vdd}}", f"{{e{k}+{ramp}}} {{{edge.level}*vdd}}"]
            level = str(edge.level)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    return lines


def head(netlist: Netlist, sequence: Sequence, corner: Corner, title: str,
         nodes: tuple[str, ...] = ()) -> list[str]:
    """Deck up to its control block; nodes get a .nodeset from the parameters ns_NODE."""
    edge_params = " ".join(f"e{k}={10 * (k + 1)}n" for k in range(len(sequence.edges)))
    starts = " ".join(f"{pin}_start={level}" for pin, level in sequence.start)
    guesses = " ".join(f"ns_{node.replace('.', '_')}=0" for node in nodes)
    lines = spice.char_header(corner, f"{netlist.cell} {title} at {corner.name}")
    fixed = FIXED_SLEW / RAMP_SHARE
    lines += [f".param tramp=1n tfixed={fixed}n cload=0 {edge_params} {starts} {guesses}".rstrip()]
    lines += benches._instance(netlist)
    lines += _sources(sequence)
    lines += [f"cload {sequence.output.lower()} 0 {{cload}}"]
    if nodes:
        guessed = (f"v({node.lower()})={{ns_{node.replace('.', '_')}}}" for node in nodes)
        lines += [".nodeset " + " ".join(guessed)]
    return lines


def steps(sequence: Sequence, corner: Corner, grid: Grid) -> list[str]:
    """Control lines of one transient for each grid point, stepped with alterparam and reset."""
    vdd = corner.vdd
    out = sequence.output.lower()
    half, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    lines = []
    for i, slew in enumerate(grid.slews):
        for j, load in enumerate(grid.loads):
            starts = times(sequence, grid, slew, load)
            ramp = slew / RAMP_SHARE
            values = {f"{pin}_start": str(level) for pin, level in sequence.start}
            values.update({"tramp": f"{ramp}n", "cload": f"{load}p"})
            values.update({f"e{k}": f"{start}n" for k, start in enumerate(starts[:-1])})
            lines += benches._alter(values)
            lines += [spice.tran(starts[-1])]
            for k, edge in sequence.measured:
                pin = edge.pin.lower()
                begin, end = starts[k], starts[k + 1]
                if edge.moves:
                    into = "rise" if edge.level else "fall"
                    outward = "rise" if edge.expect else "fall"
                    start, finish = (low, high) if edge.expect else (high, low)
                    lines += [
                        f"meas tran {edge.name}_delay trig v({pin}) val={half} td={begin}n {into}=1 "
                        f"targ v({out}) val={half} td={begin}n {outward}=1",
                        f"meas tran {edge.name}_slew trig v({out}) val={start} td={begin}n {outward}=1 "
                        f"targ v({out}) val={finish} td={begin}n {outward}=1",
                    ]
                lines += [
                    f"meas tran {edge.name}_charge integ i(vvdd) from={begin}n to={end}n",
                    f"meas tran {edge.name}_leak find i(vvdd) at={end - 0.001}n",
                    f"meas tran {edge.name}_input integ i(v{pin}) from={begin}n to={end}n",
                ]
            if sequence.held is not None:
                lines.append(f"meas tran out_start find v({out}) at={starts[0] - 0.001}n")
            for k, edge in enumerate(sequence.edges):
                if edge.expect is not None:
                    lines.append(f"meas tran out_{k} find v({out}) at={starts[k + 1] - 0.001}n")
            names = record_names(sequence)
            lines.append(f"echo \"@point {i} {j} " + " ".join(f"{name}=$&{name}" for name in names) + "\"")
    return lines


def guess_lines(guesses: dict[str, float]) -> list[str]:
    """Control lines that set the .nodeset of each node (V)."""
    return [f"alterparam ns_{node.replace('.', '_')}={level:g}" for node, level in guesses.items()]


def deck(netlist: Netlist, sequence: Sequence, corner: Corner, grid: Grid, title: str,
         guesses: dict[str, float] | None = None) -> str:
    """Deck of every grid point; guesses lead a sequence with a held output into its state."""
    if sequence.held is not None and not guesses:
        raise ValueError(f"{netlist.cell}: a sequence from a held state needs its storage nodes")
    guesses = guesses or {}
    lines = head(netlist, sequence, corner, title, tuple(guesses))
    lines += [".control", "set noaskquit"] + guess_lines(guesses) + steps(sequence, corner, grid)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class EdgeResult:
    delay:  float | None    # ns
    slew:   float | None    # ns
    energy: float           # pJ, from VDD less leakage, and less the load's CV2 where it charges
    charge: float           # C drawn from the edge's own input source, positive


def results(output: str, sequence: Sequence, corner: Corner, grid: Grid,
            label: str) -> dict[tuple[int, int], dict[str, EdgeResult]]:
    """Measured edges of every grid point, each output checked at its expected rail."""
    names = record_names(sequence)
    expected = {(i, j) for i in range(len(grid.slews)) for j in range(len(grid.loads))}
    points = spice.complete_records(output, "point", names, label, expected, "points")

    vdd = corner.vdd
    found = {}
    for (i, j), values in sorted(points.items()):
        slew, load = grid.slews[i], grid.loads[j]
        starts = times(sequence, grid, slew, load)
        if sequence.held is not None and abs(values["out_start"] - sequence.held * vdd) > SETTLED * vdd:
            raise spice.SimulationError(
                f"{label}: output at {values['out_start']:.3f} V before the first edge, not held at "
                f"{sequence.held * vdd:g} V (point {i} {j})")
        for k, edge in enumerate(sequence.edges):
            if edge.expect is not None and abs(values[f"out_{k}"] - edge.expect * vdd) > SETTLED * vdd:
                raise spice.SimulationError(
                    f"{label}: output at {values[f'out_{k}']:.3f} V, not settled at "
                    f"{edge.expect * vdd:g} V (point {i} {j}, edge {k} {edge.pin} to {edge.level})")
        edges = {}
        for k, edge in sequence.measured:
            duration = (starts[k + 1] - starts[k]) * 1e-9
            charge = -values[f"{edge.name}_charge"]
            leak = -values[f"{edge.name}_leak"] * duration
            energy = vdd * (charge - leak) * 1e12
            if edge.moves and edge.expect:
                energy -= load * vdd * vdd
            delay = slew_time = None
            if edge.moves:
                delay = values[f"{edge.name}_delay"] * 1e9
                slew_time = values[f"{edge.name}_slew"] * 1e9
                if slew_time <= 0:
                    raise spice.SimulationError(
                        f"{label}: {edge.name} slew {slew_time:.4g} ns at point {i} {j}")
            drawn = values[f"{edge.name}_input"]
            edges[edge.name] = EdgeResult(delay, slew_time, energy, -drawn if edge.level else drawn)
        found[(i, j)] = edges
    return found
