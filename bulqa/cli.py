# ------------------------------------------------------------------------------
# cli.py : the bulqa command
# ------------------------------------------------------------------------------

import multiprocessing
import os
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import click
import tomli_w
from rich.console import Console
from rich.progress import Progress
from rich.table import Table

from bulqa import catalog, kit

console = Console(stderr=True)

CORNERS = {
    "typ":  "typ_1p20V_25C",
    "slow": "slow_1p08V_125C",
    "fast": "fast_1p32V_m40C",
}
LIMITS = Path("signoff/cells.limits.toml")
CONFIG = Path("signoff/cells.toml")
PENDING = Path("signoff/pending")
CHECKS  = "drc,abutment,lvs,pex,lef,original,models"


def fail(reason: str) -> None:
    click.echo(f"bulqa: {reason}", err=True)
    sys.exit(1)


@click.group()
def main() -> None:
    """Upset-hardened flip-flop library for IHP SG13G2."""


@main.group()
def cells() -> None:
    """Build and check the library cells."""


# ------------------------------------------------------------------------------
# cells build
# ------------------------------------------------------------------------------

def _draw(name: str, recipe) -> bytes:
    """GDS of one cell drawn from its recipe; a worker's whole job."""
    from bulqa.layout import generator
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{name}.gds"
        generator.generate(name, recipe).write(str(path))
        return path.read_bytes()


def _draw_all(chosen: dict, workers: int) -> dict[str, bytes]:
    """GDS of each cell of the recipes given, drawn in worker processes, the
    most devices first.

    The router of each cell draws from its own seeded generator, so a cell's
    shapes do not depend on the workers or the order. The first error in the
    order given stops the build, once the cells being drawn are done.
    """
    from bulqa.layout import recipes
    order = sorted(chosen, key=lambda name: -recipes.gate_columns(chosen[name]))
    if workers <= 1 or len(order) <= 1:
        return {name: _draw(name, chosen[name]) for name in order}
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=min(workers, len(order)), mp_context=context) as pool:
        futures = {name: pool.submit(_draw, name, chosen[name]) for name in order}
        return {name: futures[name].result() for name in chosen}


@cells.command("build")
@click.option("--out", type=click.Path(path_type=Path), default=Path("build/lib"),
              show_default=True)
@click.option("--schematics", type=click.Path(path_type=Path), default=Path("cells"),
              show_default=True, help="Folder of the CELL.spice schematics.")
@click.option("--cells", "chosen", default="",
              help="Comma-separated built cells to draw; default every built cell.")
@click.option("--jobs", type=int, default=0, help="Workers; 0 takes the cores this process may run on.")
def build(out: Path, schematics: Path, chosen: str, jobs: int) -> None:
    """GDS, LEF and CDL for every cell built so far, or for the chosen ones."""
    try:
        kit.root()
        kit.layers()
        from bulqa.layout import recipes, rowcells, rules
        from bulqa.views import cdl, lef
    except (kit.SetupError, ImportError) as error:
        fail(str(error).splitlines()[0])

    names = [cell.name for cell in catalog.built()]
    if chosen:
        wanted = [name.strip() for name in chosen.split(",")]
        unknown = [name for name in wanted if name not in names]
        if unknown:
            fail(f"not a built cell: {', '.join(unknown)}")
        names = [name for name in names if name in wanted]
    rows = [name for name in names if name in rowcells.RECIPES]
    drawn = [name for name in names if name in recipes.RECIPES]
    unknown = [name for name in names if name not in rows + drawn]
    if unknown:
        fail(f"no generator yet for {', '.join(unknown)}")

    # Schematics first, so a faulty one stops the build before anything is written.
    try:
        netlists = {name: cdl.netlist(schematics / f"{name}.spice", catalog.get(name)) for name in names}
    except cdl.CdlError as error:
        fail(str(error))

    results = []
    try:
        with Progress(console=console, transient=True) as progress:
            task = progress.add_task("layout", total=len(names) * 3 + 1)
            layouts = rowcells.generate(rows) if rows else {}
            drawings = _draw_all({name: recipes.RECIPES[name] for name in drawn},
                                 jobs or len(os.sched_getaffinity(0)) or 1)
            (out / "gds").mkdir(parents=True, exist_ok=True)
            gds_files = [out / "gds" / f"{name}.gds" for name in names]
            for name, path in zip(names, gds_files):
                if name in drawings:
                    path.write_bytes(drawings[name])
                else:
                    layouts[name].write(str(path))
            progress.advance(task, len(names))
            lef.write_site(out / "lef")
            progress.advance(task)
            for path in gds_files:
                cell = catalog.get(path.stem)
                lef_path = lef.write(path, cell, out / "lef")
                progress.advance(task)
                cdl_path = cdl.write(netlists[cell.name], cell, out / "cdl")
                progress.advance(task)
                results.append((cell.name, path, lef_path, cdl_path))
    except (kit.SetupError, lef.LefError, rules.RuleError, ValueError) as error:
        fail(str(error).splitlines()[0])

    table = Table(title=f"bulqa cells build: {out}")
    for column in ("cell", "GDS", "LEF", "CDL"):
        table.add_column(column)
    for name, *paths in results:
        table.add_row(name, *(path.name for path in paths))
    Console().print(table)


# ------------------------------------------------------------------------------
# cells char
# ------------------------------------------------------------------------------

@cells.command("char")
@click.option("--out", type=click.Path(path_type=Path), default=Path("build/lib"),
              show_default=True, help="Library folder; its gds/ gives the cell areas.")
@click.option("--netlists", type=click.Path(path_type=Path), default=Path("build/extracted"),
              show_default=True, help="Netlists written by signoff extract.")
@click.option("--work", type=click.Path(path_type=Path), default=Path("build/char"),
              show_default=True, help="Run folders, one a ngspice process.")
@click.option("--corners", default="typ,slow,fast", show_default=True)
@click.option("--jobs", type=int, default=0, help="Workers; 0 takes the cores this process may run on.")
@click.option("--cells", "names", default="",
              help="Comma-separated cells of the catalog; default the built ones that have Liberty.")
@click.option("--no-layout", is_flag=True,
              help="Write area 0 for cells with no GDS, for a Liberty from schematic netlists.")
def char(out: Path, netlists: Path, work: Path, corners: str, jobs: int, names: str, no_layout: bool) -> None:
    """Liberty at each corner and Verilog from the typical one.

    Every built cell with Liberty, or each one named in --cells, is simulated with
    ngspice on the netlist that signoff extract wrote. Nothing is written
    unless every run passes. The
    Verilog models are written only when the typical corner is among those
    run, because their specify delays come from its Liberty.
    """
    try:
        kit.root()
        from bulqa.char import characterise, corners as corner_table, spice
        from bulqa.views import lef, liberty, verilog
        chosen = [corner_table.get(name.strip()) for name in corners.split(",")]
        cells_built = ([catalog.get(name.strip()) for name in names.split(",")] if names
                       else list(catalog.characterised()))
    except (kit.SetupError, ImportError, ValueError, KeyError) as error:
        fail(str(error).strip("'\"").splitlines()[0])

    try:
        areas = {}
        for cell in cells_built:
            gds = out / "gds" / f"{cell.name}.gds"
            if no_layout and not gds.is_file():
                areas[cell.name] = 0.0
                continue
            layout, top = lef.read_layout(gds)
            box = lef.boundary(layout, top)
            areas[cell.name] = round(box.width() * box.height() * layout.dbu * layout.dbu, 6)
        planned = characterise.jobs(cells_built, chosen, netlists, work)
    except (kit.SetupError, lef.LefError, spice.SimulationError, characterise.CharError) as error:
        fail(str(error).splitlines()[0])

    try:
        with Progress(console=console, transient=True) as progress:
            task = progress.add_task("ngspice", total=len(planned))
            data = characterise.characterise(
                cells_built, chosen, netlists, work, jobs or None,
                advance=lambda: progress.advance(task))
        texts = {corner.name: liberty.library(corner, cells_built, data[corner.name], areas)
                 for corner in chosen}
        models = {}
        if corner_table.TYPICAL in chosen:
            typical = liberty.parse_liberty(texts[corner_table.TYPICAL.name])
            models = {cell.name: verilog.module(cell, typical) for cell in cells_built}
    except (kit.SetupError, spice.SimulationError, characterise.CharError,
            liberty.LibertyError, ValueError) as error:
        fail(str(error).splitlines()[0])

    table = Table(title=f"bulqa cells char: {out}")
    for column in ("corner", "Liberty", "cells", "ngspice processes"):
        table.add_column(column)
    for corner in chosen:
        path = liberty.write(texts[corner.name], corner, out / "lib")
        count = sum(1 for job in planned if job.corner == corner)
        table.add_row(corner.name, path.name, str(len(cells_built)), str(count))
    for name, text in models.items():
        (out / "verilog").mkdir(parents=True, exist_ok=True)
        (out / "verilog" / f"{name}.v").write_text(text)
    Console().print(table)


# ------------------------------------------------------------------------------
# cells check
# ------------------------------------------------------------------------------

@cells.command("check")
@click.argument("cell_name")
@click.option("--corners", default="typ,slow", show_default=True,
              help="Comma-separated: typ, slow, fast or full corner names.")
@click.option("--out", type=click.Path(path_type=Path), default=Path("build/check"),
              show_default=True)
def check(cell_name: str, corners: str, out: Path) -> None:
    """Drawn and models checks of one cell at the given corners.

    Runs `signoff run` in OUT/CELL on the cell and the tap cell with the drawn
    checks but routed (the routed block is judged with the whole library) and
    the models checks, with the pending rows that name them, and passes its
    output and exit status through. Its verdict is SIGNOFF
    PARTIAL: the specification's rows are judged only by the full run of
    signoff/cells.toml (`make test`).
    """
    try:
        cell = catalog.get(cell_name)
    except KeyError as error:
        fail(str(error).strip("'\""))
    if not cell.built:
        fail(f"{cell_name} is not built yet ({pending_row(f'brief:cell:{cell_name}')})")
    try:
        kit.require_tool("signoff")
    except kit.SetupError as error:
        fail(str(error))
    for path in (LIMITS, CONFIG):
        if not path.is_file():
            fail(f"{path} not found; run from the project's root")

    known = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    wanted = []
    for name in (part.strip() for part in corners.split(",")):
        name = CORNERS.get(name, name)
        if name not in known:
            fail(f"unknown corner {name!r} (typ, slow, fast or a corner of {LIMITS})")
        wanted.append(known[name])

    folder = (out / cell_name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = write_check_config(cell_name, wanted, folder)
    write_check_pending(cell_name, folder)
    command = ["signoff", "run", config.name, "--only", CHECKS, "--out", "run"]
    sys.exit(subprocess.call(command, cwd=folder))


def pending_row(key: str) -> str:
    """The pending row under this key, as 'pending: KEY reason'."""
    if PENDING.is_file():
        for line in PENDING.read_text().splitlines():
            if line.split(None, 1)[:1] == [key]:
                return "pending: " + " ".join(line.split())
    return f"no row {key} in {PENDING}"


def check_cells(cell_name: str) -> list[str]:
    tap = tomllib.loads(CONFIG.read_text())["library"].get("tap", "")
    return [cell_name] + ([tap] if tap and tap != cell_name else [])


def write_check_config(cell_name: str, corners: list[dict], folder: Path) -> Path:
    """A configuration of one cell and its tap at these corners, without spec rows.

    The run starts in folder, so the library's paths are made absolute. Each
    corner's Liberty is narrowed to the same cells, because the liberty
    check wants every cell of a library listed. The benches that stand in for
    cells without logic are left out with the spec rows that bind them.
    """
    limits = tomllib.loads(LIMITS.read_text())
    implementation = tomllib.loads(CONFIG.read_text())
    library = dict(implementation["library"])
    names = check_cells(cell_name)
    library["cells"] = names
    for key in ("layout", "schematic", "verilog"):
        if key in library:
            library[key] = str(Path(library[key]).resolve())
    if "lef" in library:
        library["lef"] = [str(Path(path).resolve()) for path in library["lef"]]

    narrowed = []
    for corner in corners:
        corner = dict(corner)
        if "lib" in corner:
            corner["lib"] = [narrow_liberty(Path(path), names, folder / "lib") for path in corner["lib"]]
        narrowed.append(corner)

    # Same name as the full run, so that signoff/pending keys apply.
    config = {
        "kind":    limits["kind"],
        "kit":     limits["kit"],
        "name":    "cells",
        "corner":  narrowed,
        "library": library,
    }
    path = folder / "cells.toml"
    path.write_text(f"# generated by bulqa cells check from {CONFIG} and {LIMITS}\n"
                    f"# checks {CHECKS} only; no row of the specification\n\n"
                    + tomli_w.dumps(config))
    return path


def narrow_liberty(path: Path, names: list[str], out: Path) -> str:
    """A copy of a built Liberty holding only the named cells; a missing one stays as named."""
    if not path.is_file():
        return str(path.resolve())
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        fail(f"{path}: unreadable Liberty ({str(error).splitlines()[0][:80]})")
    library.groups = [group for group in library.groups
                      if group.group_name != "cell" or group.args[0] in names]
    out.mkdir(parents=True, exist_ok=True)
    copy = out / path.name
    copy.write_text(f"/* {path.name} : generated by bulqa cells check from {path}, "
                    f"cells {' '.join(names)} */\n{library}\n")
    return str(copy)


def write_check_pending(cell_name: str, folder: Path) -> Path:
    """The project's pending rows whose item names a checked cell.

    signoff fails a row under which nothing fails, so the rows of cells
    outside this run are left out.
    """
    names = set(check_cells(cell_name))
    rows = []
    for line in PENDING.read_text().splitlines() if PENDING.is_file() else []:
        key = line.split(None, 1)[:1]
        parts = key[0].split(":") if key and not line.startswith("#") else []
        if len(parts) == 3 and names & set(parts[2].split("/")):
            rows.append(line)
    path = folder / "signoff" / "pending"
    path.parent.mkdir(exist_ok=True)
    path.write_text(f"# generated by bulqa cells check from {PENDING}\n" + "".join(f"{row}\n" for row in rows))
    return path


# ------------------------------------------------------------------------------
# cells nodes
# ------------------------------------------------------------------------------

@cells.command("nodes")
@click.argument("cell_name")
@click.option("--gds", type=click.Path(path_type=Path),
              help="Layout in place of build/lib/gds/CELL.gds.")
@click.option("--netlist", type=click.Path(path_type=Path),
              help="Netlist in place of build/extracted/CELL.spice.")
@click.option("--limit", type=float, default=6.0, show_default=True,
              help="Most wiring allowed on a storage node, in fF.")
def node_report(cell_name: str, gds: Path | None, netlist: Path | None, limit: float) -> None:
    """Drain spacing of same-state pairs and wiring on each storage node.

    Both tables are printed as reStructuredText list-tables. The command
    fails after printing them when a node's wiring is over the limit.
    """
    try:
        catalog.get(cell_name)
        kit.layers()
        from bulqa.char import wiring
        from bulqa.layout import spacing
        rows = spacing.pair_spacing(gds or Path("build/lib/gds") / f"{cell_name}.gds", cell_name)
        totals = wiring.node_wiring(netlist or Path("build/extracted") / f"{cell_name}.spice", cell_name)
    except (kit.SetupError, ImportError, ValueError, KeyError) as error:
        fail(str(error).strip("'\"").splitlines()[0])

    click.echo(spacing.spacing_table(rows, cell_name))
    click.echo(wiring.wiring_table(totals, cell_name))
    over = wiring.over_limit(totals, limit)
    if over:
        fail(f"{cell_name}: wiring over {limit:g} fF on "
             + ", ".join(f"{node} ({load:.3f} fF)" for node, load in over))


# ------------------------------------------------------------------------------
# seu
# ------------------------------------------------------------------------------

@main.command("seu")
@click.argument("cell_name")
@click.option("--state", type=click.Choice(["0", "1"]), help="Strike in this state only; both by default.")
@click.option("--single", is_flag=True, help="Critical charges of each node alone (the default).")
@click.option("--pairs", is_flag=True, help="Critical charges of each pair of storage nodes.")
@click.option("--draw", type=int, default=0, help="This many strikes of drawn node, time and charge.")
@click.option("--seed", type=int, default=1, show_default=True, help="Seed of the draws.")
@click.option("--node", "chosen", multiple=True, help="Strike only this node; may be repeated.")
@click.option("--corner", default="typ", show_default=True,
              help="typ, slow, fast or a corner of signoff/cells.limits.toml.")
@click.option("--netlist", type=click.Path(path_type=Path),
              help="Netlist in place of build/extracted/CELL.spice, such as cells/CELL.spice.")
@click.option("--step", type=float, default=5.0, show_default=True,
              help="Largest time step in ps; the sign-off benches use 20.")
@click.option("--out", type=click.Path(path_type=Path), default=Path("build/seu"), show_default=True)
def seu(cell_name: str, state: str | None, single: bool, pairs: bool, draw: int, seed: int,
        chosen: tuple[str, ...], corner: str, netlist: Path | None, step: float, out: Path) -> None:
    """Critical charges of a flip-flop's nodes under particle strikes.

    Every strike of a run shares one ngspice process. The charge that upsets
    the struck latch, and the one that glitches Q, are bisected between
    0.1 and 1000 fC. Draws print their upsets as a score for reviews. A CSV
    and a plot of the upset of least charge are written to the out folder
    only when every run has passed.
    """
    import shutil
    import tempfile

    try:
        kit.root()
        kit.kit_file("libs.tech/ngspice/.spiceinit")
        from bulqa.char import spice
        from bulqa.seu import engine, nodes, plan, report, search, source, study
        where = study.corner(corner)
        table = nodes.get(cell_name)
        path = netlist or Path("build/extracted") / f"{cell_name}.spice"
        circuit = nodes.read(path, cell_name)
        nodes.check(circuit, table, chosen)
    except (kit.SetupError, ImportError, ValueError, RuntimeError) as error:
        fail(str(error).splitlines()[0])

    if draw < 0:
        fail("--draw takes a count of 0 or more")
    if not 0.1 <= step <= 50:
        fail("--step takes a time step from 0.1 to 50 ps")
    states = (int(state),) if state else (0, 1)
    planned = {}
    if single or not (pairs or draw):
        planned["single"] = plan.single(table, states, chosen)
    if pairs:
        planned["pairs"] = plan.pairs(table, states, chosen)
    if draw:
        planned["draw"] = plan.draws(table, draw, seed, search.LOW, search.HIGH, states, chosen)
    empty = [mode for mode, strikes in planned.items() if not strikes]
    if empty:
        fail(f"no {empty[0]} strike for {cell_name} with the nodes chosen")

    work = Path(tempfile.mkdtemp(prefix="bulqa-seu-"))
    results = {}
    try:
        with Progress(console=console, transient=True) as progress:
            task = progress.add_task("strikes", total=sum(map(len, planned.values())))

            def advance(strike) -> None:
                progress.update(task, advance=1, description=strike.label())

            with engine.Engine(circuit, table, where, work / "ngspice", step=step * 1e-12) as strikes:
                for mode, chosen_strikes in planned.items():
                    if mode == "draw":
                        results[mode] = study.drawn(strikes, chosen_strikes, advance)
                    else:
                        results[mode] = study.critical(strikes, chosen_strikes, advance)
                runs = strikes.runs
        logs = {name: (work / "ngspice" / name).read_text() for name in ("deck.sp", "commands.sp", "run.log")}
    except (kit.SetupError, spice.SimulationError, engine.SeuError, ValueError) as error:
        fail(str(error).splitlines()[0])
    finally:
        shutil.rmtree(work, ignore_errors=True)

    stem = f"{cell_name}_{where.name}"
    (out / f"{stem}_ngspice").mkdir(parents=True, exist_ok=True)
    for name, text in logs.items():
        (out / f"{stem}_ngspice" / name).write_text(text)
    screen = Console()
    for mode, (found, lowest) in results.items():
        title = f"bulqa seu {cell_name} at {where.name}, {mode}"
        if mode == "draw":
            (out / f"{stem}_draw.csv").write_text(report.draw_csv(found, cell_name, where.name))
            screen.print(report.draw_table(found, title + f", seed {seed}"))
            upsets = sum(outcome.upset for outcome in found)
            screen.print(f"upsets: {upsets} of {len(found)} draws (a score for reviews)")
        else:
            (out / f"{stem}_{mode}.csv").write_text(report.critical_csv(found, cell_name, where.name))
            screen.print(report.critical_table(found, title))
        if lowest is None:
            screen.print(f"{mode}: no upset, so no waveform plot")
            continue
        judged = [node for latch in lowest.strike.condition.latches for node in table.latch(latch)]
        plot_path = out / f"{stem}_{mode}.png"
        report.plot(lowest, judged, plot_path,
                    f"{cell_name} {where.name}: {lowest.strike.label()}, {lowest.charge * 1e15:.4g} fC")
        screen.print(f"{mode}: upset of least charge plotted in {plot_path}")
    screen.print(f"{runs} runs in one ngspice process at a largest step of {step:g} ps; pulse "
                 f"{source.TAU_A * 1e12:g} ps / {source.TAU_B * 1e12:g} ps; CSV in {out}")


if __name__ == "__main__":
    main()
