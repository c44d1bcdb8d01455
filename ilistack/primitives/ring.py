# Guard ring

from ilistack import tech
from ilistack.geometry import check_grid

# The box grows by at most half a cut pitch on each side to hold whole cuts.
GROWTH_LIMIT = tech.LICON_PITCH // 2

# Contact strips keep this margin inside the ring's edges. That centres one
# row of cuts in a ring of the default width, and Magic fills a wider ring
# with as many rows as fit.
CUT_MARGIN = (tech.RING_WIDTH - tech.LICON_SIZE) // 2


def contact_inset(width=tech.RING_WIDTH):
    # Centre the cuts across a side, on the grid.
    return (width - tech.LICON_SIZE) // 2 // tech.GRID * tech.GRID


def draw_ring(layout, inner, tap="p", width=tech.RING_WIDTH, well=None):
    """Draw a closed tap ring around the inner box, with li and metal 1 over it.

    Returns the outer and inner boxes. The contact strips stop short of the
    corners, so that the cut arrays of two sides keep ct.2 across them, and
    the inner box grows by less than one cut pitch each way so that every
    strip holds a whole number of cuts from one corner gap to the other.
    An n-tap ring takes n-well over the ring alone (well="ring") or over the
    whole box (well="box").
    """
    if tap not in ("p", "n"):
        raise ValueError(f"tap type must be 'p' or 'n', not {tap!r}")
    if well not in (None, "ring", "box"):
        raise ValueError(f"well must be None, 'ring' or 'box', not {well!r}")
    if well and tap != "n":
        raise ValueError("only an n-tap ring takes an n-well")
    x0, y0, x1, y1 = (check_grid(v, "ring box") for v in inner)
    check_grid(width, "ring width")
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"ring around an empty box {inner}")
    if width < tech.RING_WIDTH:
        raise ValueError(f"ring width {width} nm is under {tech.RING_WIDTH} nm, two licon.1 widths")
    diffusion, contact = ("psd", "psc") if tap == "p" else ("nsd", "nsc")
    stop = tech.RING_CORNER_GAP

    # Grow the box to a whole number of cut pitches along each side
    def grown(low, high):
        spare = (high - low - 2 * stop - tech.LICON_SIZE) % tech.LICON_PITCH
        extra = (tech.LICON_PITCH - spare) % tech.LICON_PITCH
        before = extra // 2 // tech.GRID * tech.GRID
        return low - before, high + extra - before

    x0, x1 = grown(x0, x1)
    y0, y1 = grown(y0, y1)
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width

    # Draw the four sides
    sides = [
        (ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1),
        (ox0, y0, x0, y1), (x1, y0, ox1, y1),
    ]
    for side in sides:
        layout.add(diffusion, *side)
        layout.add("li", *side)
        layout.add("m1", *side)

    # Contact each side away from the corners
    inset = CUT_MARGIN
    strips = [
        (x0 + stop, oy0 + inset, x1 - stop, y0 - inset),
        (x0 + stop, y1 + inset, x1 - stop, oy1 - inset),
        (ox0 + inset, y0 + stop, x0 - inset, y1 - stop),
        (x1 + inset, y0 + stop, ox1 - inset, y1 - stop),
    ]
    for strip in strips:
        layout.add(contact, *strip)
        layout.add("viali", *strip)

    # Wrap an n-tap ring in its n-well
    if well:
        grow = tech.NWELL_ENCLOSE_NTAP
        outer_well = (ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow)
        if well == "box":
            layout.add("nwell", *outer_well)
        else:
            hole = (x0 + grow, y0 + grow, x1 - grow, y1 - grow)
            if hole[2] - hole[0] < tech.NWELL_SPACING or hole[3] - hole[1] < tech.NWELL_SPACING:
                layout.add("nwell", *outer_well)
            else:
                wx0, wy0, wx1, wy1 = outer_well
                hx0, hy0, hx1, hy1 = hole
                for side in ((wx0, wy0, wx1, hy0), (wx0, hy1, wx1, wy1), (wx0, hy0, hx0, hy1), (hx1, hy0, wx1, hy1)):
                    layout.add("nwell", *side)
    return (ox0, oy0, ox1, oy1), (x0, y0, x1, y1)
