# ------------------------------------------------------------------------------
# template.py : row template of the hardened library
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Grid and site
# ------------------------------------------------------------------------------

DBU = 0.001

TRACK_PITCH_Y   = 0.42
TRACKS          = 12
CELL_HEIGHT     = round(TRACKS * TRACK_PITCH_Y, 3)
SITE_NAME       = "HardenedSite"
SITE_WIDTH      = 0.48
SITE_SYMMETRY   = "Y"
CELL_SYMMETRY   = "X Y"

# A cell two rows high has VSS at both edges, so a flip about X would put
# it on rows with VDD below; the placer is given Y alone.
STACK_SYMMETRY  = "Y"

# Metal2 tracks cross Metal1 pins at these offsets from the cell origin.
PIN_TRACK_X0    = 0.24
PIN_TRACK_PX    = 0.48
PIN_TRACK_Y0    = 0.0
PIN_TRACK_PY    = TRACK_PITCH_Y

# ------------------------------------------------------------------------------
# Supply rails
# ------------------------------------------------------------------------------

# The rail is drawn inside the cell from its edge, so abutted flipped rows
# share a rail of twice this width. Thinner rails broke Cnt, Act, pSD and LU
# rules in the flexcell rows (0.56 um tried, see doc/template.rst).
RAIL_WIDTH      = 1.12
VSS_RAIL_Y      = 0.0
VDD_RAIL_Y      = CELL_HEIGHT

# ------------------------------------------------------------------------------
# Wells and implants
# ------------------------------------------------------------------------------

NWELL_BOTTOM    = 2.52
NWELL_OVERHANG  = 0.31

# pSD edges as drawn by the first row cells. pSD covers the p-tap row up to
# PSD_TAP_TOP and the PMOS band from PSD_PMOS_BOTTOM to PSD_NTAP_BOTTOM, and
# the n-tap row above it is free of pSD.
PSD_TAP_TOP     = 0.585
PSD_PMOS_BOTTOM = NWELL_BOTTOM
PSD_NTAP_BOTTOM = 4.45

# ------------------------------------------------------------------------------
# Tap rows
# ------------------------------------------------------------------------------

# Each cell ties its own wells with a p-tap row under VSS and an n-tap row
# under VDD, each running to within TAP_INSET of both side edges.
TAP_INSET       = 0.105
TAP_MIN_SITES   = 2


def to_dbu(value: float) -> int:
    return int(round(value / DBU))


def pin_tracks_x(width: float) -> list[float]:
    """Metal2 track positions across a cell of this width."""
    count = int(round(width / PIN_TRACK_PX))
    return [round(PIN_TRACK_X0 + k * PIN_TRACK_PX, 3) for k in range(count)]


def pin_tracks_y(height: float = CELL_HEIGHT) -> list[float]:
    count = int(round(height / PIN_TRACK_PY))
    return [round(PIN_TRACK_Y0 + k * PIN_TRACK_PY, 3) for k in range(count + 1)]


def rail_bands(height: float, reach: float) -> list[tuple[float, float]]:
    """Spans within reach of each rail of a cell one or more rows high."""
    rows = int(round(height / CELL_HEIGHT))
    return [(round(row * CELL_HEIGHT - reach, 3), round(row * CELL_HEIGHT + reach, 3))
            for row in range(rows + 1)]
