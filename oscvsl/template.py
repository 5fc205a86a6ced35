"""Row template of the oscvsl library: every cell and the tap rule follow from here."""

import math

# ROW
HEIGHT = 3.36
SITE_WIDTH = 0.48
SITE_NAME = "oscvsl_site"
TRACK_PITCH_Y = 0.42
TRACK_OFFSET_Y = 0.21
TRACK_PITCH_X = 0.48
TRACK_OFFSET_X = 0.24
RAIL_WIDTH = 0.30                 # Metal1, centred on y = 0 (VSS) and y = HEIGHT (VDD)

# WELLS AND IMPLANTS
NWELL_EDGE = 1.89                 # NWell and pSD from here to the top edge, full width
PSD_EDGE = 1.89

# DEVICE ROWS
NMOS_ACTIVE_BOTTOM = 0.33
NMOS_ACTIVE_TOP = 1.58            # pSD.j from the pSD edge
PMOS_ACTIVE_BOTTOM = 2.20         # NW.c inside the NWell edge
PMOS_ACTIVE_TOP = 3.03
NMOS_SIDE_MARGIN = 0.19           # N+ Activ to a side edge (pSD.d against a tap's pSD)
PMOS_SIDE_MARGIN = 0.31           # P+ Activ to a side edge (NW.c, NWell ends at the edge)
SHAPE_SIDE_MARGIN = {"GatPoly": 0.09, "Metal1": 0.09, "Metal2": 0.105, "Metal3": 0.105}

# LAYERS OF A CELL
# Wiring is GatPoly and Metal1 in any direction, Metal2 as vertical wires on the
# vertical tracks and Metal3 as horizontal wires on the four middle horizontal
# tracks, each at the kit's minimum width.  Nothing is drawn on Via3 or above.
CELL_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Via1", "Metal2",
               "Via2", "Metal3", "NWell", "pSD", "prBoundary")
LEF_LAYERS = ("Metal1", "Metal2", "Metal3")
METAL2_LANE = 0.20
METAL3_LANE = 0.20
METAL3_TRACKS = (1.05, 1.47, 1.89, 2.31)   # maps onto itself when a row flips
METAL3_CELLS = ("fa_cvsl_1", "fa_lscvsl_1", "fa_mirror_1")
RAIL_KEEPOUT = 0.36               # cell Metal2 and Metal3 from a rail centre: the grid's via stacks land there

# LATCH-UP (kit rules LU.a and LU.b)
LATCHUP_UM = 20.0


def tracks_y():
    """Horizontal tracks that the rails leave free."""
    half_rail = RAIL_WIDTH / 2
    found = []
    k = 0
    while TRACK_OFFSET_Y + k * TRACK_PITCH_Y < HEIGHT:
        y = TRACK_OFFSET_Y + k * TRACK_PITCH_Y
        if y - 0.08 >= half_rail + 0.18 and y + 0.08 <= HEIGHT - half_rail - 0.18:
            found.append(round(y, 3))
        k += 1
    return found


def tracks_x(width):
    count = int(round(width / TRACK_PITCH_X))
    return [round(TRACK_OFFSET_X + k * TRACK_PITCH_X, 3) for k in range(count)]


# TIES IN tap_1
# The N+ tie sits in a closed hole of the pSD band, so that no pSD edge of the
# tap reaches a row boundary where a neighbour row could meet it corner to
# corner.  Three sites leave pSD.a on both sides of the hole.
TAP_WIDTH = 3 * SITE_WIDTH
TIE_X = (0.52, 0.92)
TIE_SUBSTRATE_Y = (0.33, 0.66)    # P+ Activ over PWell, strapped to VSS
TIE_NWELL_Y = (2.54, 2.87)        # N+ Activ in NWell, strapped to VDD
PSD_HOLE = (0.44, 2.46, 1.00, 2.92)   # pSD.l: at least 0.25 um2 enclosed
PSD_TIE_Y = (0.16, 0.70)          # pSD patch over the substrate tie; 0.32 um from the mirrored one


# TAP PATTERN
# OpenROAD's tapcell rounds its pitch down to whole tap widths: tap * floor(d / tap)
# in the first and last rows, tap * floor(2 d / tap) in the rows between.  There
# R0 rows start at half that pitch, rounded down to a site, and MX rows at the
# whole pitch, so the tie columns of two neighbouring rows alternate.  tap_1 also
# stands at both ends of every row.
def _nm(value):
    return int(round(value * 1000))


def tapcell_pitches(distance):
    """Tap pitch of the first and last rows and of the rows between, for a tapcell -distance."""
    if distance <= 0:
        raise ValueError("tap distance must be positive")
    tap = _nm(TAP_WIDTH)
    return tap * (_nm(distance) // tap) / 1000, tap * (2 * _nm(distance) // tap) / 1000


def tie_column_gap(distance):
    """Widest step between neighbouring tie columns of a row and the row beside it."""
    edge, middle = (_nm(pitch) for pitch in tapcell_pitches(distance))
    site = _nm(SITE_WIDTH)
    half = site * (middle // 2 // site)
    return max(edge, half, middle - half) / 1000


def tie_offsets():
    """Height from the farthest diffusion of each well to a tie in its own row and in the row beside it.

    Rows flip on MX, so the row sharing VSS mirrors about y = 0 and the row
    sharing the NWell mirrors about y = HEIGHT.
    """
    return {
        "substrate": (NMOS_ACTIVE_TOP - TIE_SUBSTRATE_Y[1], NMOS_ACTIVE_TOP + TIE_SUBSTRATE_Y[0]),
        "nwell": (TIE_NWELL_Y[0] - PMOS_ACTIVE_BOTTOM, 2 * HEIGHT - TIE_NWELL_Y[1] - PMOS_ACTIVE_BOTTOM),
    }


def worst_tie_distance(distance, offsets):
    """Farthest diffusion from a tie of its own well, the worst of the wells in offsets.

    Between two tie columns a point lies u across from one tie and gap - u from
    the next.  Where the next one sits in the neighbouring row, the farthest
    point is where both are equally far; between two ties of its own row it is
    the middle.
    """
    gap = tie_column_gap(distance) - (TIE_X[1] - TIE_X[0])
    worst = 0.0
    for own, neighbour in offsets.values():
        if own < 0 or neighbour < own:
            raise ValueError(f"tie offsets {own}, {neighbour}: own row must be nearer and not negative")
        across = min(max((gap ** 2 + neighbour ** 2 - own ** 2) / (2 * gap), gap / 2), gap)
        worst = max(worst, math.hypot(across, own))
    return worst


def tapcell_distance(offsets, limit=LATCHUP_UM):
    """Largest site-multiple tapcell -distance whose worst tie distance stays within limit."""
    sites = int((2 * limit + 2 * TAP_WIDTH) / SITE_WIDTH) + 1
    while sites > 0:
        distance = round(sites * SITE_WIDTH, 3)
        if distance >= TAP_WIDTH and worst_tie_distance(distance, offsets) <= limit:
            return distance
        sites -= 1
    raise ValueError("no tap distance meets the latch-up limit")


TAP_DISTANCE = tapcell_distance(tie_offsets())
