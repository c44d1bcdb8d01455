# Guard ring

from ilistack import tech
from ilistack.geometry import check_grid

# The box grows by at most half a cut pitch on each side to hold whole cuts.
GROWTH_LIMIT = tech.LICON_PITCH // 2


def contact_inset(width=tech.RING_WIDTH):
    # Centre the cuts across a side, on the grid.
    return (width - tech.LICON_SIZE) // 2 // tech.GRID * tech.GRID


def draw_ring(layout, inner, tap="p", width=tech.RING_WIDTH):
    """Draw a closed tap ring around the inner box, with li and metal 1 over it.

    Returns the outer and inner boxes. The contact strips stop short of the
    corners, so that the cut arrays of two sides keep ct.2 across them, and
    the inner box grows by less than one cut pitch each way so that every
    strip holds a whole number of cuts from one corner gap to the other.
    """
    if tap not in ("p", "n"):
        raise ValueError(f"tap type must be 'p' or 'n', not {tap!r}")
    x0, y0, x1, y1 = (check_grid(v, "ring box") for v in inner)
    check_grid(width, "ring width")
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"ring around an empty box {inner}")
    if width < tech.LICON_SIZE:
        raise ValueError(f"ring width {width} nm is under licon.1 ({tech.LICON_SIZE} nm)")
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
    inset = contact_inset(width)
    strips = [
        (x0 + stop, oy0 + inset, x1 - stop, oy0 + inset + tech.LICON_SIZE),
        (x0 + stop, oy1 - inset - tech.LICON_SIZE, x1 - stop, oy1 - inset),
        (ox0 + inset, y0 + stop, ox0 + inset + tech.LICON_SIZE, y1 - stop),
        (ox1 - inset - tech.LICON_SIZE, y0 + stop, ox1 - inset, y1 - stop),
    ]
    for strip in strips:
        layout.add(contact, *strip)
        layout.add("viali", *strip)
    return (ox0, oy0, ox1, oy1), (x0, y0, x1, y1)
