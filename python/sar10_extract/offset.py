"""Comparator offset against common mode, by bisection over noiseless decisions."""

import math
import sys
from pathlib import Path

from sar10_extract import comparator
from sar10_extract.ngspice import SimulationError, environment

START_RANGE_V = 0.02
STEPS = 12
LOCKED_LOW_V = 0.05
LOCKED_HIGH_V = 0.5
STOP_NS = 14
LONG_STOP_NS = 30

# TRACKING OVER COMMON MODE
FIRST_HALF_WIDTH_V = 0.016
HALF_WIDTH_V = 0.5e-3
RESOLUTION_V = 20e-6
WIDENINGS = 3
MAX_STEP_PS = 100  # largest step, against 20 ps from tran's default


def bisect_offset(decide, low=-START_RANGE_V, high=START_RANGE_V, steps=STEPS):
    """Differential input (inp - inn) at which decide() turns from False to True.

    Both ends are decided first, so an offset outside the range raises instead of returning an end.
    """
    if steps < 1 or not low < high:
        raise ValueError("bisection needs low < high and at least one step")
    if decide(low) or not decide(high):
        raise SimulationError(f"offset outside {low * 1e3:+.1f} to {high * 1e3:+.1f} mV")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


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


def offset_change(offsets):
    """Largest minus smallest offset."""
    values = list(offsets)
    if not values:
        raise ValueError("no offsets")
    return max(values) - min(values)


def common_modes():
    """{label: common mode in V}: the locked ends and every decision common mode."""
    points = {"0p05": LOCKED_LOW_V, "0p5": LOCKED_HIGH_V}
    points.update({str(k): cm for k, cm in comparator.decision_common_modes().items()})
    return points


def summarize(offsets):
    """Figures in mV from {label: offset in V} as common_modes() labels them."""
    points = common_modes()
    missing = set(points) - set(offsets)
    if missing:
        raise SimulationError("no offset at " + ", ".join(sorted(missing)))
    locked = [offsets[label] for label, cm in points.items() if LOCKED_LOW_V - 1e-9 <= cm <= LOCKED_HIGH_V + 1e-9]
    decisions = [offsets[str(k)] for k in range(1, 11)]
    figures = {"offset_change_mv": offset_change(locked) * 1e3, "offset_change_all_mv": offset_change(decisions) * 1e3}
    figures.update({f"offset_cm_{label}_mv": offsets[label] * 1e3 for label in points})
    return figures


def decide_with_retry(simulate, vdd):
    """True when outp won. simulate(stop_ns) returns ngspice text for one decision.

    A bisection step can land within microvolts of the offset, where the latch is still resolving at the
    normal stop. That step is rerun to the long stop, which stays inside the 31 ns the converter allows.
    """
    try:
        return comparator.read_decision(simulate(STOP_NS), vdd)
    except comparator.Undecided:
        return comparator.read_decision(simulate(LONG_STOP_NS), vdd)


def track_common_modes(decider, points):
    """{label: offset in V} from decider(cm), a decide() for one common mode, at every point of points.

    Each window opens on the offset of the next higher common mode, which moves by well under a millivolt
    between neighbours, so most common modes cost a short bisection. Labels at one common mode share it.
    """
    order = tracking_order(points)
    offsets = {}
    center, half_width = 0.0, FIRST_HALF_WIDTH_V
    for label in order:
        offsets[label] = track_offset(decider(points[label]), center, half_width)
        center, half_width = offsets[label], HALF_WIDTH_V
    for label, cm in points.items():
        if label not in offsets:
            offsets[label] = next(offsets[other] for other in order if abs(points[other] - cm) < 1e-9)
    return offsets


def tracking_order(points):
    """Labels from the highest common mode down, each label once per common mode."""
    order = []
    for label, cm in sorted(points.items(), key=lambda item: -item[1]):
        if not any(abs(cm - points[other]) < 1e-9 for other in order):
            order.append(label)
    return order


def measure(env):
    vdd = float(env["vdd"])
    deck = comparator.testbench(env, "comparator offset against common mode") + ".end\n"
    session = comparator.Session(deck, Path(env["dir"]) / "offset", "offset")
    try:
        def simulate(cm, differential, stop_ns):
            return session.command([
                f"alter vinp dc={cm + differential / 2:.9f}",
                f"alter vinn dc={cm - differential / 2:.9f}",
                f"tran 20p {stop_ns}n 0 {MAX_STEP_PS}p",
                f"meas tran level_p find v(outp) at={stop_ns - 0.5}n",
                f"meas tran level_n find v(outn) at={stop_ns - 0.5}n",
                "echo decision_levels $&level_p $&level_n",
                "destroy all",
            ])

        def decider(cm):
            return lambda differential: decide_with_retry(lambda stop_ns: simulate(cm, differential, stop_ns), vdd)

        return track_common_modes(decider, common_modes())
    finally:
        session.close()


def main():
    try:
        env = environment()
        offsets = measure(env)
        figures = summarize(offsets)
    except SimulationError as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1
    for label, cm in comparator.decision_common_modes().items():
        print(f"decision_cm_{label}_v = {cm:.6f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
