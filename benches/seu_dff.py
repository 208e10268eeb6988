# ------------------------------------------------------------------------------
# seu_dff.py : storage-node strikes on DFF_X1 at 100 fC
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from bulqa import kit
from bulqa.char.corners import Corner
from bulqa.char.spice import SimulationError
from bulqa.seu import nodes, plan, source
from bulqa.seu.engine import Engine, SeuError

CELL = "DFF_X1"


def corner_from(environment: dict[str, str]) -> Corner:
    return Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                  float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))


def main() -> int:
    try:
        corner = corner_from(os.environ)
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"]) / "seu"
    except (KeyError, ValueError) as error:
        print(f"seu_dff: signoff setting missing or unreadable: {error}", file=sys.stderr)
        return 1

    # Each storage node once in each state, all in one ngspice process.
    try:
        table = nodes.get(CELL)
        netlist = nodes.read(netlist_path, CELL)
        nodes.check(netlist, table)
        strikes = plan.single(table, (0, 1), kinds=("storage",))
        title = f"* storage-node strikes on {CELL} at {corner.name}"
        with Engine(netlist, table, corner, folder, header=[title, f".include {header}"]) as engine:
            outcomes = [engine.run(strike, source.SPEC_CHARGE, land=True) for strike in strikes]
    except (kit.SetupError, SimulationError, SeuError, ValueError) as error:
        print(f"seu_dff: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1

    for outcome in outcomes:
        verdict = "upset" if outcome.upset else f"recovered in {outcome.recovery * 1e9:.3f} ns"
        print(f"strike {outcome.strike.label()}: {verdict}" + ", Q glitched" * outcome.glitch)
    print(f"upsets = {sum(outcome.upset for outcome in outcomes)}")
    print(f"glitches = {sum(outcome.glitch for outcome in outcomes)}")
    print(f"strikes = {len(outcomes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
