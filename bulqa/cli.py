# ------------------------------------------------------------------------------
# cli.py : the bulqa command
# ------------------------------------------------------------------------------

import subprocess
import sys
import tomllib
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

@cells.command("build")
@click.option("--out", type=click.Path(path_type=Path), default=Path("build/lib"),
              show_default=True)
@click.option("--schematics", type=click.Path(path_type=Path), default=Path("cells"),
              show_default=True, help="Folder of the CELL.spice schematics.")
def build(out: Path, schematics: Path) -> None:
    """GDS, LEF, Verilog and CDL for every cell built so far."""
    try:
        kit.root()
        kit.layers()
        from bulqa.layout import rowcells
        from bulqa.views import cdl, lef, verilog
    except (kit.SetupError, ImportError) as error:
        fail(str(error).splitlines()[0])

    names = [cell.name for cell in catalog.built()]
    unknown = [name for name in names if name not in rowcells.RECIPES]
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
            task = progress.add_task("layout", total=len(names) * 4 + 1)
            gds_files = rowcells.write(names, out / "gds")
            progress.advance(task, len(names))
            lef.write_site(out / "lef")
            progress.advance(task)
            for path in gds_files:
                cell = catalog.get(path.stem)
                lef_path = lef.write(path, cell, out / "lef")
                progress.advance(task)
                verilog_path = verilog.write(cell, out / "verilog")
                progress.advance(task)
                cdl_path = cdl.write(netlists[cell.name], cell, out / "cdl")
                progress.advance(task)
                results.append((cell.name, path, lef_path, verilog_path, cdl_path))
    except (kit.SetupError, lef.LefError, ValueError) as error:
        fail(str(error).splitlines()[0])

    table = Table(title=f"bulqa cells build: {out}")
    for column in ("cell", "GDS", "LEF", "Verilog", "CDL"):
        table.add_column(column)
    for name, *paths in results:
        table.add_row(name, *(path.name for path in paths))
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

    Runs `signoff run --only drawn,models` on the cell and the tap cell, and
    passes its output and exit status through. Its verdict is SIGNOFF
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

    folder = out / cell_name
    folder.mkdir(parents=True, exist_ok=True)
    config = write_check_config(cell_name, wanted, folder)
    command = ["signoff", "run", str(config), "--only", "drawn,models",
               "--out", str(folder / "signoff")]
    sys.exit(subprocess.call(command))


def pending_row(key: str) -> str:
    """The pending row under this key, as 'pending: KEY reason'."""
    if PENDING.is_file():
        for line in PENDING.read_text().splitlines():
            if line.split(None, 1)[:1] == [key]:
                return "pending: " + " ".join(line.split())
    return f"no row {key} in {PENDING}"


def write_check_config(cell_name: str, corners: list[dict], folder: Path) -> Path:
    """A configuration of one cell and its tap at these corners, without spec rows."""
    limits = tomllib.loads(LIMITS.read_text())
    library = dict(tomllib.loads(CONFIG.read_text())["library"])
    tap = library.get("tap", "")
    library["cells"] = [cell_name] + ([tap] if tap and tap != cell_name else [])

    # Same name as the full run, so that signoff/pending keys apply.
    config = {
        "kind":    limits["kind"],
        "kit":     limits["kit"],
        "name":    "cells",
        "corner":  corners,
        "library": library,
    }
    path = folder / "cells.toml"
    path.write_text(f"# generated by bulqa cells check from {CONFIG} and {LIMITS}\n"
                    "# drawn and models checks only; no row of the specification\n\n"
                    + tomli_w.dumps(config))
    return path


if __name__ == "__main__":
    main()
