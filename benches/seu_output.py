# ------------------------------------------------------------------------------
# seu_output.py : output-stage glitch charges beside the kit's slave
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from bulqa import kit
from bulqa.char.spice import SimulationError
from bulqa.seu import bench, nodes
from bulqa.seu.engine import Engine, SeuError
from seu_bench import signoff_settings

KIT = "sg13g2_dfrbp_1"
KIT_NETLIST = Path("build/extracted/sg13g2_dfrbp_1.spice")

# Output stage of each flip-flop, and the name of its figure
STAGES = {
    "GQFF_X1": {"CE": "gqff_ce", "Q": "gqff_q"},
    "DFF_X1":  {"Q": "dff_q"},
    KIT:       {"net1": "kit_net1", "Q": "kit_q"},
}


def main() -> int:
    try:
        corner, header, netlist_path, folder = signoff_settings()
    except (KeyError, ValueError) as error:
        print(f"seu_output: signoff setting missing or unreadable: {error}", file=sys.stderr)
        return 1

    glitches, slave = {}, []
    try:
        for cell, stage in STAGES.items():
            table = nodes.get(cell)
            netlist = nodes.read(KIT_NETLIST if cell == KIT else netlist_path, cell)
            nodes.check(netlist, table)
            if cell != KIT:
                nodes.check_kinds(netlist, table)
            title = f"* output-stage strikes on {cell} at {corner.name}"
            included = without(header, KIT_NETLIST, folder) if cell == KIT else header
            with Engine(netlist, table, corner, folder / cell, header=[title, f".include {included}"],
                        step=bench.STEP) as engine:
                glitches[cell] = bench.bisect(engine, table, tuple(stage), "glitch")
                if cell == KIT:
                    slave = bench.bisect(engine, table, table.slave, "upset")
    except (kit.SetupError, SimulationError, SeuError, ValueError) as error:
        print(f"seu_output at {corner.name}: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1

    for cell, found in glitches.items():
        for entry in found:
            print(f"{cell} {entry.strike.label()}: glitch from {entry.critical.text()}")
    for entry in slave:
        print(f"{KIT} {entry.strike.label()}: upset from {entry.critical.text()}")

    figures = {}
    for cell, found in glitches.items():
        for node, name in STAGES[cell].items():
            figures[f"{name}_glitch_fC"] = bench.least([entry for entry in found if entry.strike.name == node])
    figures["kit_slave_upset_fC"] = bench.greatest(slave)
    for cell, found in glitches.items():
        print(numbered("glitch_fC", bench.least(found)))
    for name, entry in figures.items():
        print(numbered(name, entry))
    gqff, target = figures["gqff_ce_glitch_fC"].critical, figures["kit_slave_upset_fC"].critical
    if gqff.bound == target.bound == "found":
        print(f"gqff_ce_over_kit_slave = {gqff.charge / target.charge:.4g}")
    return 0


def without(header: Path, netlist: Path, folder: Path) -> Path:
    """A copy of signoff's header without its include of netlist, which the
    engine includes itself; the copy is header_kit.spice in folder."""
    if not header.is_file():
        raise SeuError(f"no signoff header {header}")
    kept = [line for line in header.read_text().splitlines()
            if not (line.lower().startswith(".include")
                    and Path(line.split(None, 1)[1].strip().strip('"')).resolve() == netlist.resolve())]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header_kit.spice"
    path.write_text("\n".join(kept) + "\n")
    return path.resolve()


def numbered(name: str, entry: bench.Found) -> str:
    """A figure line, or a remark where the charge lies outside the sweep."""
    if entry.critical.bound != "found":
        return f"{name}: {entry.critical.text()} ({entry.strike.label()})"
    return f"{name} = {entry.critical.charge * 1e15:.4g}"


if __name__ == "__main__":
    sys.exit(main())
