"""Offset tracking by bisection in a window that follows the last offset found."""

import math

from sar10_extract.ngspice import SimulationError

RESOLUTION_V = 40e-6
WIDENINGS = 3


def track_offset(decide, center, half_width, resolution=RESOLUTION_V, widenings=WIDENINGS):
    """Input at which decide() turns from False to True, bisected in a window around center.

    The window's ends are decided only when every step fell to one side, and a window that does not
    bracket moves out by four times its width, at most `widenings` times.
    """
    if not half_width > 0 or not resolution > 0:
        raise ValueError("window and resolution must be positive")
    width = half_width
    low, high = center - width, center + width
    low_known = high_known = False
    for _ in range(widenings + 1):
        a, b = low, high
        for _ in range(max(1, math.ceil(math.log2((high - low) / resolution)))):
            middle = (a + b) / 2
            if decide(middle):
                b = middle
            else:
                a = middle
        if a == low and not low_known:
            if decide(low):
                high, high_known = low, True
                width *= 4
                low = center - width
                continue
        if b == high and not high_known:
            if not decide(high):
                low, low_known = high, True
                width *= 4
                high = center + width
                continue
        return (a + b) / 2
    raise SimulationError(f"offset outside {low * 1e3:+.3f} to {high * 1e3:+.3f} mV after {widenings} widenings")
