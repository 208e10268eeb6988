# ------------------------------------------------------------------------------
# study.py : critical charges and drawn strikes of one cell and corner
# ------------------------------------------------------------------------------

import dataclasses
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from bulqa.char import corners
from bulqa.char.corners import Corner
from bulqa.seu import source
from bulqa.seu.engine import Engine, Outcome, SeuError
from bulqa.seu.plan import Draw, Strike
from bulqa.seu.search import Critical, Search, glitch, least_charge, monotonic, upset

LIMITS = Path("signoff/cells.limits.toml")


def corner(name: str) -> Corner:
    """A Liberty corner by its short or full name, or another corner of the limits file."""
    try:
        return corners.get(name)
    except corners.CornerError:
        pass
    if LIMITS.is_file():
        for entry in tomllib.loads(LIMITS.read_text()).get("corner", []):
            if entry.get("name") == name:
                return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    raise SeuError(f"unknown corner {name!r} (typ, slow, fast or a corner of {LIMITS})")


@dataclass
class Row:
    strike:    Strike
    upset:     Critical
    glitch:    Critical
    spec:      Outcome       # at the specification's charge and pulse
    reference: Outcome       # at the reference documents' charge and pulse
    runs:      int


def _bare(outcome: Outcome) -> Outcome:
    return dataclasses.replace(outcome, time=None, waves=None)


def critical(engine: Engine, strikes: list[Strike], advance: Callable[[Strike], None] = lambda strike: None
             ) -> tuple[list[Row], Outcome | None]:
    """A row for each strike, and the upset of least charge among all runs, waveforms kept."""
    rows, lowest = [], None
    for strike in strikes:
        before = engine.runs
        search = Search(lambda charge, land: engine.run(strike, charge, land))
        upset_charge = search.bisect(upset)
        glitch_charge = search.bisect(glitch)
        # Only the top of the sweep must land. A strong node such as an
        # output stage may hold at 100 fC, and the row says so.
        spec = engine.run(strike, source.SPEC_CHARGE)
        reference = engine.run(strike, source.REFERENCE_CHARGE,
                               tau=(source.REFERENCE_TAU_A, source.REFERENCE_TAU_B))
        runs = list(search.done.values()) + [spec]
        monotonic(runs, upset, upset_charge, f"{strike.label()} upset")
        monotonic(runs, glitch, glitch_charge, f"{strike.label()} glitch")
        candidates = [outcome for outcome in runs if outcome.upset]
        lowest = least_charge([outcome for outcome in (lowest, least_charge(candidates)) if outcome])
        rows.append(Row(strike, upset_charge, glitch_charge, _bare(spec), _bare(reference), engine.runs - before))
        advance(strike)
    return rows, lowest


def drawn(engine: Engine, draws: list[Draw], advance: Callable[[Strike], None] = lambda strike: None
          ) -> tuple[list[Outcome], Outcome | None]:
    outcomes = []
    for draw in draws:
        outcomes.append(engine.run(draw.strike, draw.charge))
        advance(draw.strike)
    lowest = least_charge([outcome for outcome in outcomes if outcome.upset])
    return [_bare(outcome) for outcome in outcomes], lowest
