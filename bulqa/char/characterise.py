# ------------------------------------------------------------------------------
# characterise.py : ngspice jobs of a library, spread over workers
# ------------------------------------------------------------------------------

import os
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from bulqa import catalog
from bulqa.char import benches, constraints, logic, sequence, sequential, spice
from bulqa.char.constraints import ConstraintTable
from bulqa.char.corners import Corner


class CharError(RuntimeError):
    """A characterisation that stopped; the message is one line."""


@dataclass
class CellData:
    name:        str
    corner:      Corner
    leakage:     list[tuple[dict[str, int], float]] = field(default_factory=list)
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)
    arcs:        list[benches.ArcTables] = field(default_factory=list)
    passive:     list[sequential.Passive] = field(default_factory=list)
    constraints: dict[str, ConstraintTable] = field(default_factory=dict)


@dataclass
class Job:
    cell:    catalog.Cell
    corner:  Corner
    kind:    str                # static, or the arc's pin and output with its side state
    folder:  Path
    deck:    str
    read:    Callable[[str, str], object]
    merge:   Callable[["CellData", object], None] | None = None    # else a combinational result
    stepped: Callable[[spice.Session], object] | None = None       # a search fed step by step
    first:   bool = False                                          # long; started ahead of the rest

    @property
    def label(self) -> str:
        return f"{self.cell.name} at {self.corner.name}, {self.kind} (deck {self.folder / 'deck.sp'})"


def jobs(cells: list[catalog.Cell], corners: list[Corner], netlists: Path, work: Path,
         grid: benches.Grid = benches.KIT_GRID) -> list[Job]:
    """One ngspice process per cell, corner and table, plus one for leakage and pins."""
    planned = []
    for cell in cells:
        netlist = benches.read_netlist(netlists / f"{cell.name}.spice", cell.name)
        if sorted(netlist.ports) != sorted(cell.port_names):
            raise CharError(f"{cell.name}: extracted ports {' '.join(netlist.ports)}, "
                            f"catalog ports {' '.join(cell.port_names)}")
        try:
            form = logic.kind(cell)
            arcs = logic.arcs(cell) if form == "combinational" else {}
        except logic.LogicError as error:
            raise CharError(str(error)) from None
        if form in ("statetable", "flop"):
            planned += sequential_jobs(cell, form, netlist, corners, work, grid)
            continue
        for corner in corners:
            folder = work / cell.name / corner.name
            planned.append(Job(
                cell, corner, "static", folder / "static",
                benches.static_deck(netlist, cell, corner),
                lambda output, label, cell=cell, corner=corner:
                    benches.static_results(output, cell, corner, label)))
            for (pin, output_pin), group in arcs.items():
                for number, arc in enumerate(group):
                    name = f"{pin}_{output_pin}_{number}"
                    planned.append(Job(
                        cell, corner, f"table {name}", folder / name,
                        benches.table_deck(netlist, logic.inputs(cell), arc, corner, grid),
                        lambda output, label, arc=arc, corner=corner:
                            benches.table_results(output, arc, corner, grid, label)))
    return planned


def sequential_jobs(cell: catalog.Cell, form: str, netlist: benches.Netlist, corners: list[Corner],
                    work: Path, grid: benches.Grid) -> list[Job]:
    """Leakage and pins, a table per arc, and for a flip-flop a search per constraint table."""
    if form == "flop":
        missing = [node for node in cell.storage_nodes
                   if not netlist_has_net(netlist, node)]
        if missing:
            raise CharError(f"{cell.name}: storage nodes {', '.join(missing)} not in {netlist.path}")
        if len(grid.slews) <= max(constraints.INDICES):
            raise CharError(f"{cell.name}: the grid has no transition at index "
                            f"{max(constraints.INDICES) + 1}")
    planned = []
    for corner in corners:
        folder = work / cell.name / corner.name

        def keep_static(entry, result):
            entry.leakage, capacitance, entry.passive = result
            entry.capacitance.update(capacitance)

        planned.append(Job(
            cell, corner, "static", folder / "static",
            sequential.static_deck(netlist, cell, corner, grid),
            lambda output, label, corner=corner: sequential.static_results(output, cell, corner, grid, label),
            keep_static))

        if form == "statetable":
            for (pin, output_pin), sequence_ in sequential.statetable_sequences(cell).items():

                def keep_arc(entry, result, pin=pin):
                    arc, capacitance = result
                    entry.arcs.append(arc)
                    entry.capacitance[pin] = capacitance

                planned.append(Job(
                    cell, corner, f"table {pin}_{output_pin}", folder / f"{pin}_{output_pin}",
                    sequence.deck(netlist, sequence_, corner, grid, f"{pin} to {output_pin}"),
                    lambda output, label, pin=pin, sequence_=sequence_, corner=corner:
                        sequential.statetable_results(output, pin, sequence_, corner, grid, label),
                    keep_arc))
            continue

        flop = logic.flop(cell)
        planned.append(Job(
            cell, corner, f"table {flop.clock}_{flop.output}", folder / f"{flop.clock}_{flop.output}",
            sequential.flop_table_deck(netlist, cell, corner, grid),
            lambda output, label, corner=corner:
                sequential.flop_table_results(output, flop, corner, grid, label),
            lambda entry, result: entry.arcs.append(result), first=True))
        for kind in constraints.KINDS:

            def keep_constraint(entry, result, kind=kind):
                entry.constraints[kind] = result

            planned.append(Job(
                cell, corner, f"constraint {kind}", folder / kind,
                constraints.deck(netlist, flop, corner, kind.replace("_", " ")),
                lambda output, label: None, keep_constraint,
                lambda session, kind=kind, corner=corner:
                    constraints.table(session, flop, kind, corner, grid)))
    return planned


def netlist_has_net(netlist: benches.Netlist, net: str) -> bool:
    """Whether a net of this name appears inside the cell's .subckt."""
    _, body = spice.subcircuit(netlist.path, netlist.cell)
    return any(net.lower() in (word.lower() for word in line.split()[1:]) for _, line in body)


def run_one(job: Job) -> object:
    """Result of one job; a failure comes back as a CharError of one line."""
    try:
        if job.stepped is not None:
            with spice.Session(job.deck, job.folder, job.label) as session:
                return job.stepped(session)
        output = spice.run(job.deck, job.folder, job.label)
        return job.read(output, job.label)
    except (spice.SimulationError, ValueError) as error:
        return CharError(str(error).splitlines()[0])


def run_jobs(planned: list[Job], workers: int | None = None,
             advance: Callable[[], None] = lambda: None) -> list[object]:
    """Results in the order of the jobs; the first failure in that order stops all.

    Long jobs are started first. After a failure, jobs not started yet are
    dropped.
    """
    def one(job: Job):
        result = run_one(job)
        advance()
        return result

    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0)) or 1) as pool:
        started = {id(job): pool.submit(one, job) for job in sorted(planned, key=lambda job: not job.first)}
        futures = [started[id(job)] for job in planned]
        for done in as_completed(futures):
            if isinstance(done.result(), CharError):
                for future in futures:
                    future.cancel()
                break
    for future in futures:
        if not future.cancelled() and isinstance(future.result(), CharError):
            raise future.result()
    return [future.result() for future in futures]


def characterise(cells: list[catalog.Cell], corners: list[Corner], netlists: Path, work: Path,
                 workers: int | None = None, grid: benches.Grid = benches.KIT_GRID,
                 advance: Callable[[], None] = lambda: None) -> dict[str, list[CellData]]:
    """Data of every cell at every corner, keyed by corner name."""
    planned = jobs(cells, corners, netlists, work, grid)
    results = run_jobs(planned, workers, advance)

    data = {(cell.name, corner.name): CellData(cell.name, corner) for cell in cells for corner in corners}
    sides: dict[tuple[str, str, str, str], list[benches.ArcTables]] = {}
    for job, result in zip(planned, results):
        entry = data[(job.cell.name, job.corner.name)]
        if job.merge is not None:
            job.merge(entry, result)
        elif job.kind == "static":
            entry.leakage, entry.capacitance = result
        else:
            sides.setdefault((job.cell.name, job.corner.name, result.pin, result.output), []).append(result)
    for (cell_name, corner_name, _, _), group in sides.items():
        data[(cell_name, corner_name)].arcs.append(benches.worst(group))

    return {corner.name: [data[(cell.name, corner.name)] for cell in cells] for corner in corners}
