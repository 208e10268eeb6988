# ------------------------------------------------------------------------------
# characterise.py : ngspice jobs of a library, spread over workers
# ------------------------------------------------------------------------------

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from bulqa import catalog
from bulqa.char import benches, logic, spice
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


@dataclass
class Job:
    cell:   catalog.Cell
    corner: Corner
    kind:   str                 # static, or the arc's pin and output with its side state
    folder: Path
    deck:   str
    read:   Callable[[str, str], object]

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
            arcs = logic.arcs(cell) if logic.outputs(cell) else {}
        except logic.LogicError as error:
            raise CharError(str(error)) from None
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


def run_jobs(planned: list[Job], workers: int | None = None,
             advance: Callable[[], None] = lambda: None) -> list[object]:
    """Results in the order of the jobs; the first failure in that order stops all."""
    def one(job: Job):
        try:
            output = spice.run(job.deck, job.folder, job.label)
            result = job.read(output, job.label)
        except (spice.SimulationError, ValueError) as error:
            result = CharError(str(error).splitlines()[0])
        advance()
        return result

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        results = list(pool.map(one, planned))
    for result in results:
        if isinstance(result, CharError):
            raise result
    return results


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
        if job.kind == "static":
            entry.leakage, entry.capacitance = result
        else:
            sides.setdefault((job.cell.name, job.corner.name, result.pin, result.output), []).append(result)
    for (cell_name, corner_name, _, _), group in sides.items():
        data[(cell_name, corner_name)].arcs.append(benches.worst(group))

    return {corner.name: [data[(cell.name, corner.name)] for cell in cells] for corner in corners}
