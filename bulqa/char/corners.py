# ------------------------------------------------------------------------------
# corners.py : Liberty corners of the library
# ------------------------------------------------------------------------------

from dataclasses import dataclass


class CornerError(ValueError):
    """An unknown corner; the message is one line."""


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float

    @property
    def library(self) -> str:
        return f"bulqa_{self.name}"

    @property
    def mos_section(self) -> str:
        return f"mos_{self.process}"


CORNERS = (
    Corner("typ_1p20V_25C",   "tt", 1.20, 25),
    Corner("slow_1p08V_125C", "ss", 1.08, 125),
    Corner("fast_1p32V_m40C", "ff", 1.32, -40),
)
TYPICAL = CORNERS[0]
SHORT_NAMES = {"typ": CORNERS[0], "slow": CORNERS[1], "fast": CORNERS[2]}
BY_NAME = {corner.name: corner for corner in CORNERS}


def get(name: str) -> Corner:
    corner = SHORT_NAMES.get(name) or BY_NAME.get(name)
    if corner is None:
        known = ", ".join(list(SHORT_NAMES) + list(BY_NAME))
        raise CornerError(f"unknown corner {name!r} (one of {known})")
    return corner
