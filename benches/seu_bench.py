# ------------------------------------------------------------------------------
# seu_bench.py : strikes at 100 fC on one flip-flop
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from bulqa import kit
from bulqa.char.corners import Corner
from bulqa.char.spice import SimulationError
from bulqa.seu import bench, nodes, plan
from bulqa.seu.engine import SeuError


def signoff_settings() -> tuple[Corner, Path, Path, Path]:
    """Corner, header, netlist and run folder that signoff gives a command."""
    environment = os.environ
    corner = Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                    float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))
    return (corner, Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
            Path(environment["SIGNOFF_DIR"]) / "seu")


def main() -> int:
    parser = argparse.ArgumentParser(prog="seu_bench")
    parser.add_argument("cell")
    parser.add_argument("--kinds", default="storage", help="comma-separated kinds of node to strike")
    parser.add_argument("--glitches", action="store_true",
                        help="count a glitch of Q as an upset, for a cell whose output masks its latches")
    parser.add_argument("--pairs", action="store_true", help="strike the pairs of storage nodes instead")
    arguments = parser.parse_args()
    name = f"seu_bench {arguments.cell}"

    try:
        corner, header, netlist_path, folder = signoff_settings()
    except (KeyError, ValueError) as error:
        print(f"{name}: signoff setting missing or unreadable: {error}", file=sys.stderr)
        return 1

    try:
        table = nodes.get(arguments.cell)
        netlist = nodes.read(netlist_path, arguments.cell)
        nodes.check(netlist, table)
        nodes.check_kinds(netlist, table)
        title = [f"* strikes on {arguments.cell} at {corner.name}", f".include {header}"]
        if arguments.pairs:
            outcomes = bench.strike_all(netlist, table, corner, folder, plan.pairs(table, (0, 1)), title)
        else:
            kinds = tuple(kind.strip() for kind in arguments.kinds.split(","))
            outcomes = bench.sweep(netlist, table, corner, folder, kinds, header=title)
    except (kit.SetupError, SimulationError, SeuError, ValueError) as error:
        print(f"{name} at {os.environ['SIGNOFF_CORNER']}: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1

    for outcome in outcomes:
        print(bench.describe(outcome))
    worst = bench.worst_recovery(outcomes)
    if worst.outcome is not None:
        bound = "at least " if worst.bound else ""
        print(f"longest recovery: {bound}{worst.recovery * 1e9:.4f} ns, {worst.outcome.strike.label()}")
    for figure, value in bench.figures(outcomes, arguments.glitches).items():
        print(f"{figure} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
