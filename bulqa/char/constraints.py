# ------------------------------------------------------------------------------
# constraints.py : setup, hold and pulse width of a flip-flop
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import numpy as np

from bulqa.char import benches, logic, search, spice
from bulqa.char.benches import DELAY_THRESHOLD, RAMP_SHARE, SETTLED, Grid, Netlist
from bulqa.char.corners import Corner
from bulqa.char.sequence import FIXED_SLEW

# Constraint tables take the kit grid's transitions at indices 1, 4 and 7.
INDICES = (0, 3, 6)
LOAD    = benches.PIN_CAP_LOAD     # pF on Q in every constraint run

# Seeds and first steps of the searches (ns). The middle point of a table
# starts at FIRST_SEED, every other from the points already found.
FIRST_SEED = 0.0
FIRST_STEP = 0.1
MIN_STEP   = 0.02
STEP_SHARE = 0.2     # first step, as a share of the change expected from the seed's point

# A constraint moves less than in proportion to the transition, so a point
# beyond the middle takes this share of the straight line through the
# middle and the point across it.
EXTRAPOLATION = 0.35

# Form of each table and the level its D edge goes to; widths are taken with
# Q rising and falling, and hold the greater.
KINDS = {
    "setup_rise": ("setup", 1),
    "setup_fall": ("setup", 0),
    "hold_rise":  ("hold", 1),
    "hold_fall":  ("hold", 0),
    "width_high": ("high", None),
    "width_low":  ("low", None),
}

DELAY_MISSING = (re.compile(r"measure\s+delay\b"), re.compile(r"meas tran delay\b.*failed"),
                 re.compile(r"&delay: no such variable"))


@dataclass
class ConstraintTable:
    kind:   str                       # a key of KINDS
    values: np.ndarray                # ns; rows D transition, columns CLK transition (widths: one row)
    tries:  dict[tuple[int, ...], list[search.Try]] = field(default_factory=dict)


@dataclass(frozen=True)
class Plan:
    """One run from a held state: clock edges, data edges, and the end of the last wait."""
    clock_start: int                               # CLK level at the start
    clock:       tuple[tuple[float, float], ...]   # start and ramp (ns) of two CLK edges
    test:        int                               # the rising CLK edge that moves Q
    data:        tuple[int, int, int]              # D level at start, after its first and second edge
    edges:       tuple[tuple[float, float], ...]   # start and ramp (ns) of D's two edges
    stop:        float
    old:         int
    new:         int

    @property
    def master(self) -> int:
        """Level the master holds at the start, D while CLK is low, else the old Q."""
        return self.data[0] if self.clock_start == 0 else self.old


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def plan(kind: str, value: float | None, data_slew: float, clock_slew: float, grid: Grid,
         new: int | None = None) -> Plan:
    """The run of one try; value None gives the reference, with D far from the edge.

    Every run starts from the operating point of a held state with the old Q,
    so no clock pulse is needed to store it. Setup and hold take the new Q
    from their D edge, widths from new.
    """
    form, edge = KINDS[kind]
    late = (1e3, FIXED_SLEW / RAMP_SHARE)
    data_ramp, clock_ramp = data_slew / RAMP_SHARE, clock_slew / RAMP_SHARE
    settle, quiet = grid.settle(LOAD), grid.settle_ns
    ready = benches.START_NS

    if form == "setup":
        new = edge
    elif form == "hold":
        new = 1 - edge
    old = 1 - new

    # Setup from D at the old level, hold with D already at the new one
    if form == "setup":
        margin = data_ramp / 2 + quiet + clock_ramp / 2 if value is None else value
        centre = ready + max(margin + data_ramp / 2, clock_ramp / 2)
        stop = max(centre + clock_ramp / 2, centre - margin + data_ramp / 2) + settle
        edges = ((centre - margin - data_ramp / 2, data_ramp), late)
        clock = ((centre - clock_ramp / 2, clock_ramp), late)
        return Plan(0, clock, 0, (old, new, new), edges, stop, old, new)

    if form == "hold":
        if value is None:
            centre = ready + clock_ramp / 2
            stop = centre + clock_ramp / 2 + settle
            edges = (late, late)
        else:
            centre = ready + max(clock_ramp / 2, data_ramp / 2 - value)
            stop = max(centre + clock_ramp / 2, centre + value + data_ramp / 2) + settle
            edges = ((centre + value - data_ramp / 2, data_ramp), late)
        clock = ((centre - clock_ramp / 2, clock_ramp), late)
        return Plan(0, clock, 0, (new, old, old), edges, stop, old, new)

    # A high pulse from CLK low, a low pulse from CLK high, D at the new level
    width = clock_ramp + settle if value is None else value
    centre = ready + clock_ramp / 2
    stop = centre + width + clock_ramp / 2 + settle
    pulse = ((centre - clock_ramp / 2, clock_ramp), (centre + width - clock_ramp / 2, clock_ramp))
    if form == "high":
        return Plan(0, pulse, 0, (new, new, new), (late, late), stop, old, new)
    return Plan(1, pulse, 1, (new, new, new), (late, late), stop, old, new)


def deck(netlist: Netlist, flop: logic.Flop, corner: Corner, title: str) -> str:
    clock, data = flop.clock.lower(), flop.data.lower()
    lines = spice.char_header(corner, f"{netlist.cell} {title} at {corner.name}")
    guesses = " ".join(f"ns_{node.lower()}=0" for node in flop.nodes)
    lines += [".param k0=0 " + " ".join(f"c{k}={k + 1}n r{k}=0.1n" for k in range(2))
              + " " + " ".join(f"t{k}={k + 5}n s{k}=0.1n" for k in range(2)) + f" d0=0 d1=0 d2=0 {guesses}"]
    lines += benches._instance(netlist)
    lines += [f"v{clock} {clock} 0 pwl(0 {{k0*vdd}} {{c0}} {{k0*vdd}} {{c0+r0}} {{(1-k0)*vdd}} "
              f"{{c1}} {{(1-k0)*vdd}} {{c1+r1}} {{k0*vdd}})"]
    lines += [f"v{data} {data} 0 pwl(0 {{d0*vdd}} {{t0}} {{d0*vdd}} {{t0+s0}} {{d1*vdd}} "
              f"{{t1}} {{d1*vdd}} {{t1+s1}} {{d2*vdd}})"]
    lines += [f"cload {flop.output.lower()} 0 {LOAD}p"]
    lines += [".nodeset " + " ".join(f"v(xdut.{node.lower()})={{ns_{node.lower()}}}" for node in flop.nodes)]
    return "\n".join(lines) + "\n"


def run(session: spice.Session, flop: logic.Flop, corner: Corner, plan_: Plan,
        settled: float | None, value: float | None) -> search.Try:
    """One transient of a plan, judged by the pass rule against the settled delay."""
    vdd = corner.vdd
    clock, out = flop.clock.lower(), flop.output.lower()
    values = {"k0": str(plan_.clock_start)}
    for k, (begin, ramp) in enumerate(plan_.clock):
        values[f"c{k}"], values[f"r{k}"] = f"{begin:.6g}n", f"{ramp:.6g}n"
    for k, (begin, ramp) in enumerate(plan_.edges):
        values[f"t{k}"], values[f"s{k}"] = f"{begin:.6g}n", f"{ramp:.6g}n"
    values.update({f"d{k}": str(level) for k, level in enumerate(plan_.data)})
    levels = flop.levels(plan_.master, plan_.old)
    values.update({f"ns_{node.lower()}": f"{level * vdd:g}" for node, level in levels.items()})

    begin = plan_.clock[plan_.test][0]
    into = "rise" if plan_.new else "fall"
    half = DELAY_THRESHOLD * vdd
    output = session.send(benches._alter(values) + [
        spice.tran(plan_.stop),
        f"meas tran before find v({out}) at={begin - 0.001:.6g}n",
        f"meas tran after find v({out}) at={plan_.stop - 0.001:.6g}n",
        "echo \"@run before=$&before after=$&after\"",
        f"meas tran delay trig v({clock}) val={half} td={begin:.6g}n rise=1 "
        f"targ v({out}) val={half} td={begin:.6g}n {into}=1",
        "echo \"@delay $&delay\"",
    ], allowed=DELAY_MISSING)

    label = session.label
    levels = spice.records(output, "run", ("before", "after"), label)
    delays = re.findall(r"^@delay[ \t]*(\S*)[ \t]*$", output, re.M)
    if list(levels) != [()] or len(delays) != 1:
        raise spice.SimulationError(f"{label}: no record, or one too many, of a run")
    before, after = levels[()]["before"], levels[()]["after"]
    if abs(before - plan_.old * vdd) > SETTLED * vdd:
        raise spice.SimulationError(f"{label}: Q at {before:.3f} V before the edge, "
                                    f"not at {plan_.old * vdd:g} V")
    correct = abs(after - plan_.new * vdd) <= SETTLED * vdd
    try:
        delay = float(delays[0]) * 1e9 if delays[0] else None
    except ValueError:
        raise spice.SimulationError(f"{label}: unreadable delay '{delays[0]}'") from None
    if correct and delay is None:
        raise spice.SimulationError(f"{label}: Q ends at its new rail but its delay was not measured")
    if settled is None:
        if not correct:
            raise spice.SimulationError(f"{label}: reference run leaves Q at {after:.3f} V")
        settled = delay
    return search.Try(value if value is not None else float("nan"), correct, delay, settled)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def order(points: list[tuple[int, ...]]) -> list[tuple[int, ...]]:
    """Middle point first, then those one step from it, then the rest."""
    middle = tuple(len(INDICES) // 2 for _ in points[0])
    return sorted(points, key=lambda point: (sum(abs(a - b) for a, b in zip(point, middle)), point))


def seed(point: tuple[int, ...], found: dict[tuple[int, ...], float], slews: tuple[float, ...],
         floors: dict[tuple[int, ...], float]) -> tuple[float, float]:
    """Seed and first step of a point from the points already found (ns).

    A corner adds its two neighbours' changes from the middle to the middle.
    A point one step from the middle, with the point across the middle found,
    extends the line through them by EXTRAPOLATION of its slope; else it
    starts at the nearest point. Widths are seeded by their excess over
    their floor.
    """
    if not found:
        return FIRST_SEED + floors.get(point, 0.0), FIRST_STEP
    floor = floors.get(point, 0.0)
    middle = tuple(len(INDICES) // 2 for _ in point)
    offsets = [k for k, (a, b) in enumerate(zip(point, middle)) if a != b]
    excess = {key: value - floors.get(key, 0.0) for key, value in found.items()}

    if len(offsets) == 2:
        sides = [tuple(point[k] if k == axis else middle[k] for k in range(len(point))) for axis in offsets]
        if middle in found and all(side in found for side in sides):
            changes = [excess[side] - excess[middle] for side in sides]
            step = max(MIN_STEP, STEP_SHARE * sum(abs(change) for change in changes))
            return excess[middle] + sum(changes) + floor, step

    if len(offsets) == 1:
        axis = offsets[0]
        across = tuple(2 * middle[k] - point[k] if k == axis else point[k] for k in range(len(point)))
        if middle in found and across in found:
            slope = (excess[middle] - excess[across]) / (slews[middle[axis]] - slews[across[axis]])
            shift = EXTRAPOLATION * slope * (slews[point[axis]] - slews[middle[axis]])
            return excess[middle] + shift + floor, max(MIN_STEP, STEP_SHARE * abs(shift))

    nearest = min(found, key=lambda key: (sum(abs(a - b) for a, b in zip(key, point)), key))
    distance = sum(abs(slews[a] - slews[b]) for a, b in zip(point, nearest))
    return excess[nearest] + floor, max(MIN_STEP, STEP_SHARE * distance)


def table(session: spice.Session, flop: logic.Flop, kind: str, corner: Corner,
          grid: Grid) -> ConstraintTable:
    """A constraint table, each point the least passing value of its search."""
    slews = tuple(grid.slews[k] for k in INDICES)
    form, _ = KINDS[kind]
    if form in ("setup", "hold"):
        points = [(i, j) for i in range(len(slews)) for j in range(len(slews))]
        directions, shape, floors = (None,), (len(slews), len(slews)), {}
    else:
        points = [(j,) for j in range(len(slews))]
        directions, shape = (1, 0), (1, len(slews))
        floors = {(j,): slews[j] / RAMP_SHARE for j in range(len(slews))}

    tables, tries = [], {}
    for new in directions:
        references = [plan(kind, None, slews[0], clock_slew, grid, new) for clock_slew in slews]
        settled = [run(session, flop, corner, reference, None, None).delay for reference in references]
        values = np.zeros(shape)
        found = {}
        for point in order(points):
            data_slew = slews[point[0]] if len(point) == 2 else slews[0]
            clock_slew = slews[point[-1]]
            start, step = seed(point, found, slews, floors)

            def trial(value, data_slew=data_slew, clock_slew=clock_slew, settled=settled[point[-1]]):
                return run(session, flop, corner, plan(kind, value, data_slew, clock_slew, grid, new),
                           settled, value)

            try:
                value, tries[point + (() if new is None else (new,))] = search.search(
                    trial, start, step, floors.get(point))
            except search.SearchError as error:
                where = " and ".join(f"{slew:g} ns" for slew in (data_slew, clock_slew)[-len(point):])
                raise spice.SimulationError(f"{session.label}: {kind} at {where}: {error}") from None
            found[point] = value
            values[(0,) + point if len(point) == 1 else point] = value
        tables.append(values)
    write_tries(session.folder / "tries.csv", kind, slews, tries)
    return ConstraintTable(kind, greatest(tables), tries)


def write_tries(path, kind: str, slews: tuple[float, ...],
                tries: dict[tuple[int, ...], list[search.Try]]) -> None:
    """Every try of a table, for review beside its deck and log."""
    widths = KINDS[kind][0] not in ("setup", "hold")
    lines = ["data_slew_ns,clock_slew_ns,new_q,try,value_ns,passed,delay_ns,settled_ns"]
    for key, found in tries.items():
        data_slew, new = ("", str(key[1])) if widths else (f"{slews[key[0]]:g}", "")
        clock_slew = slews[key[0]] if widths else slews[key[1]]
        for k, one in enumerate(found):
            delay = "" if one.delay is None else f"{one.delay:.6g}"
            lines.append(f"{data_slew},{clock_slew:g},{new},{k + 1},{one.value:.6g},"
                         f"{int(one.passed)},{delay},{one.settled:.6g}")
    path.write_text("\n".join(lines) + "\n")


def greatest(tables: list[np.ndarray]) -> np.ndarray:
    """Point by point, the greatest of the tables of one constraint."""
    if not tables:
        raise ValueError("no table to choose from")
    return np.maximum.reduce(tables)
