# ------------------------------------------------------------------------------
# cli.py : the bulqa command
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import click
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
def build(out: Path) -> None:
    """GDS, LEF and Verilog for every cell built so far."""
    try:
        kit.root()
        kit.layers()
        from bulqa.layout import rowcells
        from bulqa.views import lef, verilog
    except (kit.SetupError, ImportError) as error:
        fail(str(error).splitlines()[0])

    names = [cell.name for cell in catalog.built()]
    flexcell = [name for name in names if catalog.get(name).generator == "flexcell"]
    unknown = sorted(set(names) - set(flexcell))
    if unknown:
        fail(f"no generator yet for {', '.join(unknown)}")

    results = []
    try:
        with Progress(console=console, transient=True) as progress:
            task = progress.add_task("layout", total=len(names) * 3 + 1)
            gds_files = rowcells.write(flexcell, out / "gds")
            progress.advance(task, len(names))
            lef.write_site(out / "lef")
            progress.advance(task)
            for path in gds_files:
                cell = catalog.get(path.stem)
                lef_path = lef.write(path, cell, out / "lef")
                progress.advance(task)
                verilog_path = verilog.write(cell, out / "verilog")
                progress.advance(task)
                results.append((cell.name, path, lef_path, verilog_path))
    except (kit.SetupError, lef.LefError, ValueError) as error:
        fail(str(error).splitlines()[0])

    table = Table(title=f"bulqa cells build: {out}")
    for column in ("cell", "GDS", "LEF", "Verilog"):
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
    """signoff run on one cell at the given corners."""
    try:
        catalog.get(cell_name)
        kit.require_tool("signoff")
    except (KeyError, kit.SetupError) as error:
        fail(str(error).strip("'\""))
    for path in (LIMITS, CONFIG):
        if not path.is_file():
            fail(f"{path} not found; run from the project's root")
    known = [corner["name"] for corner in tomllib.loads(LIMITS.read_text()).get("corner", [])]
    wanted = []
    for name in (part.strip() for part in corners.split(",")):
        name = CORNERS.get(name, name)
        if name not in known:
            fail(f"unknown corner {name!r} (typ, slow, fast or a corner of {LIMITS})")
        wanted.append(name)

    folder = out / cell_name
    folder.mkdir(parents=True, exist_ok=True)
    config = write_check_config(cell_name, wanted, folder)
    command = ["signoff", "run", str(config), "--out", str(folder / "signoff")]
    sys.exit(subprocess.call(command))


def write_check_config(cell_name: str, corners: list[str], folder: Path) -> Path:
    """A one-cell copy of the configuration, limited to the given corners."""
    limits = tomllib.loads(LIMITS.read_text())
    limits["corner"] = [c for c in limits["corner"] if c["name"] in corners]
    for row in limits.get("spec", []):
        if "corners" in row:
            row["corners"] = [name for name in row["corners"] if name in corners]
            if not row["corners"]:
                fail(f"spec row {row['name']} holds at none of {', '.join(corners)}")
    limits_copy = folder / "cells.limits.toml"
    limits_copy.write_text(f"# generated by bulqa cells check from {LIMITS}\n\n" + _toml(limits))

    config_text = CONFIG.read_text()
    config_text = config_text.replace(f'include = "{LIMITS}"', f'include = "{limits_copy}"')
    config_text = _one_cell(config_text, cell_name)
    path = folder / "cells.toml"
    path.write_text(config_text)
    return path


def _toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise TypeError(f"no TOML form for {value!r}")


def _toml(data: dict) -> str:
    """TOML text for scalars, lists and arrays of flat tables."""
    lines = [f"{key} = {_toml_value(value)}" for key, value in data.items()
             if not (isinstance(value, list) and value and isinstance(value[0], dict))]
    for key, value in data.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            for table in value:
                lines += ["", f"[[{key}]]"]
                lines += [f"{name} = {_toml_value(item)}" for name, item in table.items()]
    return "\n".join(lines) + "\n"


def _one_cell(text: str, cell_name: str) -> str:
    """Narrow [library] cells to this cell and the tap it is placed between."""
    tap = tomllib.loads(text)["library"].get("tap", "")
    names = [cell_name] + ([tap] if tap and tap != cell_name else [])
    listed = ", ".join(f'"{name}"' for name in names)
    text, count = re.subn(r"^cells(\s*)= \[.*\]$", rf"cells\1= [{listed}]", text, count=1, flags=re.M)
    if count != 1:
        fail(f"no cells list in {CONFIG}")
    return text


if __name__ == "__main__":
    main()
