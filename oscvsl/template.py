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
PMOS_ACTIVE_TOP = 3.03
NMOS_SIDE_MARGIN = 0.19           # N+ Activ to a side edge (pSD.d against a tap's pSD)
PMOS_SIDE_MARGIN = 0.31           # P+ Activ to a side edge (NW.c, NWell ends at the edge)
SHAPE_SIDE_MARGIN = {"Metal1": 0.09, "Metal2": 0.105, "Metal3": 0.105}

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


def worst_tie_distance(distance, row_offset, tap_width=3 * SITE_WIDTH):
    """Farthest diffusion from a tie of its well in a middle row of the tapcell pattern.

    OpenROAD's tapcell puts taps every 2 * distance in the middle rows, the
    neighbouring rows staggered by distance, and a tap at each row end.  A point
    u from its own row's nearest tap sees the neighbour's tap at
    (distance - u) across and row_offset up; the worst point is where the two
    are equal.  The tap's own width is added because the tie sits inside it.
    """
    if distance <= 0 or row_offset < 0:
        raise ValueError("distance must be positive and row_offset not negative")
    if row_offset >= distance:
        worst = distance
    else:
        worst = (distance ** 2 + row_offset ** 2) / (2 * distance)
    return worst + tap_width


def tapcell_distance(row_offset, limit=LATCHUP_UM, tap_width=3 * SITE_WIDTH):
    """Largest site-multiple tapcell -distance whose worst case stays within limit."""
    if limit <= tap_width:
        raise ValueError("latch-up limit smaller than the tap itself")
    sites = int(2 * limit / SITE_WIDTH) + 1
    while sites > 0:
        distance = sites * SITE_WIDTH
        if worst_tie_distance(distance, row_offset, tap_width) <= limit:
            return round(distance, 3)
        sites -= 1
    raise ValueError("no tap distance meets the latch-up limit")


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


def tap_row_offset():
    """Vertical reach from the farthest device of a row to the neighbour row's tie.

    Rows flip on MX, so the row sharing the NWell mirrors about y = HEIGHT and
    the row sharing VSS mirrors about y = 0.  The worse of the two wells is kept.
    """
    lowest_pmos = NWELL_EDGE + 0.31
    highest_nmos = PSD_EDGE - 0.31
    nwell = (2 * HEIGHT - TIE_NWELL_Y[1]) - lowest_pmos
    substrate = highest_nmos + TIE_SUBSTRATE_Y[0]
    return round(max(nwell, substrate), 3)


TAP_DISTANCE = tapcell_distance(tap_row_offset())
