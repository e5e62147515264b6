# Small-signal capacitance and flip charge over a swing

import math
from dataclasses import dataclass

from .. import benches
from ..errors import PadModelsError
from ..spice import Point

# Bias points over the swing, and the fewest that an integration takes
BIASES = 17
FEWEST_BIASES = 9
FREQUENCY = benches.SMALL_SIGNAL_FREQUENCY
# The capacitance at the middle bias must move by less than this share between FREQUENCY and a tenth of it,
# or the admittance holds more than the pin's capacitance (a series resistance, a slow internal pole).
FLAT_SHARE = 0.01
# A core input's Miller capacitance peaks within some tens of millivolts of its trip point, with jumps where the
# operating point changes branch, and an even grid of 9 to 65 points samples that peak by chance
# (sg13g2_IOPadOut4mA c2p at typ read 0.0358, 0.0334, 0.0338 and 0.0355 pF, against 0.0341 pF at 1 mV steps).
# Intervals are therefore halved where the area still moves.
SPLIT_SHARE = 1e-3
NARROWEST = 1 / 1024

# Locating ramp over the swing, and the hold after each ramp and step in locating ramps
RAMP = 100e-9
HOLD_RAMPS = 2
# Edge of a step. At the bench's 20 ps time step a 10 ps edge lost 2% of its charge (sg13g2_IOPadOut4mA c2p at
# typ, 25.54 fC against 26.00 fC at 1 ps steps, run capacitance methods 2026-12-24b), while a 1 ns edge came
# within 0.1%.
STEP_EDGE = 1e-9
# Largest time steps. ngspice caps its step at the print step unless it is given a larger one, and these benches
# hold for hundreds of nanoseconds. The locating ramp keeps a two-thousandth of the ramp, so a trip is placed within
# about a millivolt. A step point keeps the print step, since a linear capacitor's step charge moved by 0.55% of
# its charge at a twentieth of the step's edge.
TRIP_LARGEST_STEP = RAMP / 2000
STEP_LARGEST_STEP = benches.STEP
# Hold after a step. The settling check below fails a pin that has not settled by its end.
STEP_HOLD = RAMP
# Margin of the step window beyond each trip, at most this share of the swing
MARGIN = 10e-3
MARGIN_SHARE = 1 / 20
# Share of a step's charge by which its charges over the last two quarters of the hold may differ
SETTLED_SHARE = 1e-3
# Share by which the charges of the rising and the falling step across the window may differ
CLOSURE_SHARE = 0.01


class SmallSignalError(PadModelsError):
    """A small-signal capacitance that cannot be taken; it never passes."""


def bias_levels(swing, count=BIASES):
    """count DC levels spread evenly from rail to rail of a swing, both rails included."""
    low, high = swing
    if count < FEWEST_BIASES:
        raise SmallSignalError(f"{count} bias points are too few; the integration takes at least {FEWEST_BIASES}")
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        raise SmallSignalError(f"the swing from {low!r} V to {high!r} V is not a rising span")
    return [low + (high - low) * step / (count - 1) for step in range(count)]


def point(name, bias, load, frequency=FREQUENCY):
    """An AC point of the capacitance bench: the pin held at bias, its admittance at one frequency."""
    lines = benches.template("small_signal_point.sp").substitute(load=benches.number(load), bias=benches.number(bias),
                                                                 frequency=benches.number(frequency))
    return Point(name, lines, ("admittance_imag",), analysis="ac", extra={"bias": bias, "frequency": frequency})


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def capacitance(admittance_imag, frequency, where):
    """C = Im(Y) / (2 pi f) in farads; a missing, garbled or zero admittance fails.

    A negative value is kept: a core input with hysteresis reads one in its bistable window, where the operating
    point lies on the regenerating branch."""
    if not _number(admittance_imag) or admittance_imag == 0:
        raise SmallSignalError(f"{where}: the admittance's imaginary part is {admittance_imag!r} S, not a nonzero "
                               "number")
    return admittance_imag / (2 * math.pi * frequency)


def integrate(biases, capacitances):
    """The charge-equivalent capacitance: C(V) integrated over the bias points by the trapezoid rule, over the
    swing that they span."""
    if len(biases) != len(capacitances):
        raise SmallSignalError(f"{len(biases)} bias points against {len(capacitances)} capacitances")
    if len(biases) < FEWEST_BIASES:
        raise SmallSignalError(f"{len(biases)} bias points are too few; the integration takes at least "
                               f"{FEWEST_BIASES}")
    for bias, value in zip(biases, capacitances):
        if not _number(value):
            raise SmallSignalError(f"the capacitance at {bias!r} V is {value!r}, not a number")
    if not all(_number(bias) for bias in biases) or any(not right > left for left, right in zip(biases, biases[1:])):
        raise SmallSignalError(f"the bias points {biases} do not rise")
    charge = sum((right - left) * (first + second) / 2
                 for left, right, first, second in zip(biases, biases[1:], capacitances, capacitances[1:]))
    if not charge > 0:
        raise SmallSignalError(f"the capacitance integrated from {biases[0]:g} to {biases[-1]:g} V is "
                               f"{charge / (biases[-1] - biases[0]):.4g}, not positive")
    return charge / (biases[-1] - biases[0])


def check_flat(first, second, frequencies, where):
    """Share by which a capacitance moves between two frequencies; FLAT_SHARE or more fails."""
    share = abs(second - first) / abs(first)
    if not share < FLAT_SHARE:
        raise SmallSignalError(f"{where}: the capacitance is {first:.5g} F at {frequencies[0]:g} Hz and {second:.5g} F "
                               f"at {frequencies[1]:g} Hz, {share:.2%} apart, so it is not flat there")
    return share


def split(intervals, values, area, narrowest):
    """The halves of each interval whose area moved by more than SPLIT_SHARE of the whole area when its middle was
    added, as long as their own halves stay no narrower than narrowest."""
    halves = []
    for left, right in intervals:
        middle = float(benches.number((left + right) / 2))
        before = (right - left) * (values[left] + values[right]) / 2
        after = ((middle - left) * (values[left] + values[middle])
                 + (right - middle) * (values[middle] + values[right])) / 2
        if abs(after - before) > SPLIT_SHARE * abs(area) and (right - left) / 2 >= 2 * narrowest:
            halves += [(left, middle), (middle, right)]
    return halves


def measure(runner, deck, swing, load, count=BIASES, fixed=()):
    """{bias: farads} at FREQUENCY over the swing, the middle bias's share of change at a tenth of FREQUENCY, and
    the integrated capacitance in farads.

    The levels in fixed join the even grid. Every interval is halved once, and a half is halved again while that
    moves its area by more than SPLIT_SHARE of the whole, down to NARROWEST of the swing."""
    levels = [float(benches.number(bias)) for bias in bias_levels(swing, count)]
    middle = levels[len(levels) // 2]
    for level in fixed:
        if not (_number(level) and swing[0] <= level <= swing[1]):
            raise SmallSignalError(f"the bias {level!r} V lies outside the swing from {swing[0]:g} to {swing[1]:g} V")
    levels = sorted(set(levels) | {float(benches.number(level)) for level in fixed})
    narrowest = NARROWEST * (swing[1] - swing[0])

    # Take each bias's capacitance, refusing a missing or garbled admittance
    def run(wanted):
        points = {(bias, frequency): point(f"bias={benches.number(bias)}" + (
            "" if frequency == FREQUENCY else f" at {benches.number(frequency)} Hz"), bias, load, frequency)
            for bias, frequency in wanted}
        found = runner.run(deck, list(points.values()))
        return {key: capacitance(found.get(item.name, {}).get("admittance_imag"), key[1],
                                 f"{deck.name}, point {item.name}") for key, item in points.items()}

    # Check the frequency at the middle bias
    first = run([(bias, FREQUENCY) for bias in levels] + [(middle, FREQUENCY / 10)])
    values = {bias: first[(bias, FREQUENCY)] for bias in levels}
    share = check_flat(values[middle], first[(middle, FREQUENCY / 10)], (FREQUENCY, FREQUENCY / 10),
                       f"{deck.name}, bias {benches.number(middle)} V")

    # Halve the intervals until the area settles
    intervals = list(zip(levels, levels[1:]))
    while intervals:
        middles = [float(benches.number((left + right) / 2)) for left, right in intervals]
        values.update({bias: farads for (bias, _), farads in run([(bias, FREQUENCY) for bias in middles]).items()})
        biases = sorted(values)
        total = integrate(biases, [values[bias] for bias in biases])
        intervals = split(intervals, values, total * (biases[-1] - biases[0]), narrowest)
    return values, share, total


def relative_error(written, reference, where):
    """|written - reference| / reference of two capacitances; a reference that is not positive fails."""
    for name, value in (("written", written), ("small-signal", reference)):
        if not _number(value) or value <= 0:
            raise SmallSignalError(f"{where}: the {name} capacitance is {value!r}, not a positive number")
    return abs(written - reference) / reference


def worst(errors):
    """The (error, label) pair of the largest error; none fails."""
    if not errors:
        raise SmallSignalError("no capacitance was compared")
    return max(errors, key=lambda pair: pair[0])


# Flip of a regenerative stage

def trip_point(name, swing, load, ramp=RAMP):
    """One slow ramp up and one down over the swing, each held for HOLD_RAMPS ramps, and the time of the largest
    input current on each."""
    low, high = swing
    hold = HOLD_RAMPS * ramp
    start = ramp / 100
    before_down = start + ramp + hold
    stop = float(benches.number(before_down + ramp + hold))
    number = benches.number
    lines = benches.template("trip_point.sp").substitute(
        load=number(load), low=number(low), high=number(high), start=number(start), ramp=number(ramp),
        hold=number(hold), period=number(2 * stop), step=number(benches.STEP), stop=number(stop),
        largest=number(TRIP_LARGEST_STEP), before_down=number(before_down))
    return Point(name, lines, ("peak_up_at", "peak_down_at"), stop,
                 extra={"swing": swing, "start": start, "ramp": ramp, "before_down": before_down})


def trips(point, measured, where):
    """{edge: input level} at the largest input current of each ramp of a trip point; a flip that comes during
    a hold is placed at the rail that its ramp reached."""
    low, high = point.extra["swing"]
    start, ramp, down = point.extra["start"], point.extra["ramp"], point.extra["before_down"]
    slack = 1e-6 * point.stop
    found = {}
    for edge, key, first, last in (("rise", "peak_up_at", start, down), ("fall", "peak_down_at", down, point.stop)):
        at = measured.get(key)
        if not _number(at) or not first - slack <= at <= last + slack:
            raise SmallSignalError(f"{where}: the largest input current of the {edge} ramp is at {at!r} s, not a time "
                                   f"from {first:.4g} to {last:.4g} s")
        share = min(1.0, max(0.0, (at - first) / ramp))
        found[edge] = low + share * (high - low) if edge == "rise" else high - share * (high - low)
    return found


def window(trips, swing, margin=MARGIN):
    """The step window, from margin below the lower trip to margin above the higher one, inside the swing."""
    low, high = swing
    if not (_number(margin) and 0 < margin <= MARGIN_SHARE * (high - low)):
        raise SmallSignalError(f"a margin of {margin!r} V is not above 0 and at most {MARGIN_SHARE:.3g} of the swing "
                               f"from {low:g} to {high:g} V")
    for edge, level in trips.items():
        if not (_number(level) and low <= level <= high):
            raise SmallSignalError(f"the {edge} trip at {level!r} V lies outside the swing from {low:g} to {high:g} V")
    first = max(low, min(trips.values()) - margin)
    last = min(high, max(trips.values()) + margin)
    return float(benches.number(first)), float(benches.number(last))


def step_point(name, first, second, load, hold=STEP_HOLD):
    """The pin at first, stepped to second in STEP_EDGE and held; the charge over the step and hold and over each of
    the last two quarters of the hold, and the input current before the step."""
    start = RAMP / 100
    before, settled = 0.98 * start, start + STEP_EDGE + hold
    number = benches.number
    marks = [float(number(settled - share * hold)) for share in (0.5, 0.25, 0.0)]
    lines = benches.template("step_point.sp").substitute(
        load=number(load), first=number(first), second=number(second), start=number(start), edge=number(STEP_EDGE),
        hold=number(2 * hold), period=number(4 * settled), step=number(benches.STEP), stop=number(marks[2]),
        largest=number(STEP_LARGEST_STEP), before=number(before), half=number(marks[0]), quarter=number(marks[1]))
    return Point(name, lines, ("charge", "third_quarter", "last_quarter", "standing_before"), marks[2],
                 extra={"first": first, "second": second, "start": float(number(start)),
                        "before": float(number(before)), "quarter": marks[2] - marks[1]})


def step_charge(point, measured, where):
    """Charge in coulombs that a step point moves in the direction of its step, less the input's DC current at each
    level; one that is missing, garbled or not positive fails, and so does one whose current still changes between
    the last two quarters of the hold by SETTLED_SHARE of the charge or more."""
    for key in point.measures:
        if not _number(measured.get(key)):
            raise SmallSignalError(f"{where}: {key} is {measured.get(key)!r}, not a number")

    # Take out the DC current, which is no charge of the pin: before the step from the operating point, after it as
    # the mean over the last quarter of the hold. The current at the final time point is not used, because it read
    # -0.24 nA on sg13g2_IOPadTriOut4mA c2p_en at typ while the charge moved by 0.06 aC over the last 100 ns (run
    # capacitance methods 2026-12-24b).
    start, before, quarter = point.extra["start"], point.extra["before"], point.extra["quarter"]
    standing = (measured["standing_before"] * (start - before)
                + measured["last_quarter"] / quarter * (point.stop - start))
    sign = -1 if point.extra["second"] > point.extra["first"] else 1
    moved = sign * (measured["charge"] - standing)
    if not moved > 0:
        raise SmallSignalError(f"{where}: the step moves {moved:.4g} C, not a positive charge")
    share = abs(measured["third_quarter"] - measured["last_quarter"]) / moved
    if not share < SETTLED_SHARE:
        raise SmallSignalError(f"{where}: the charge over the third quarter of the hold differs from that over the "
                               f"last by {100 * share:.3g}% of the step's charge, so the pin has not settled")
    return moved


def span_charge(values, first, last):
    """C(V) integrated from first to last over the bias points by the trapezoid rule, in coulombs; both ends must
    be bias points."""
    for level in (first, last):
        if level not in values:
            raise SmallSignalError(f"{level!r} V is not among the bias points")
    biases = sorted(bias for bias in values if first <= bias <= last)
    return sum((right - left) * (values[left] + values[right]) / 2 for left, right in zip(biases, biases[1:]))


def check_closure(rise, fall, where):
    """Share by which the rising and falling step charges differ; CLOSURE_SHARE or more fails, because then a state
    at an end of the window depends on the edge, and the window does not span the pin's hysteresis."""
    share = abs(rise - fall) / max(rise, fall)
    if not share < CLOSURE_SHARE:
        raise SmallSignalError(f"{where}: the step across the window moves {rise:.5g} C rising and {fall:.5g} C "
                               f"falling, {share:.2%} apart, so the window does not span the pin's hysteresis")
    return share


@dataclass
class SecondMethod:
    """Small-signal integral, flip charges and the second method's capacitance of each edge of a pin, in farads
    and coulombs."""

    values: dict
    share: float
    small_signal: float
    trips: dict
    window: tuple
    steps: dict
    inside: float
    closure: float
    flips: dict
    capacitance: dict


def measure_edges(runner, deck, swing, load, margin=MARGIN):
    """The second method's rise and fall capacitance of a pin: the small-signal integral over the swing, plus the
    charge that it misses at a flip, over the swing."""
    span = swing[1] - swing[0]

    # Locate the trip of each edge on a slow ramp
    point = trip_point("trip", swing, load)
    found = runner.run(deck, [point])
    trip = trips(point, found.get(point.name, {}), f"{deck.name}, point {point.name}")
    first, last = window(trip, swing, margin)

    # Integrate C(V) with the window's ends among the biases
    values, share, small = measure(runner, deck, swing, load, fixed=(first, last))
    outside = sorted(bias for bias, value in values.items() if value < 0 and not first <= bias <= last)
    if outside:
        raise SmallSignalError(f"{deck.name}: the small-signal capacitance is negative at {outside[0]:.4g} V, outside "
                               f"the step window from {first:.4g} to {last:.4g} V, so a stage regenerates where no "
                               "step covers it")

    # A stage that flips regeneratively moves charge as a step in Q(V), which no operating point sees, and within
    # its hysteresis the operating point lands on whichever branch Newton finds. The window from below the
    # falling trip to above the rising trip is therefore crossed by one settled step, whose charge stands in for
    # the small-signal integral there. Both ends lie outside the hysteresis, so that charge does not depend on how
    # fast the step is taken.
    points = {"rise": step_point(f"step {benches.number(first)} to {benches.number(last)} V", first, last, load),
              "fall": step_point(f"step {benches.number(last)} to {benches.number(first)} V", last, first, load)}
    found = runner.run(deck, list(points.values()))
    steps = {edge: step_charge(item, found.get(item.name, {}), f"{deck.name}, point {item.name}")
             for edge, item in points.items()}
    closure = check_closure(steps["rise"], steps["fall"], deck.name)
    inside = span_charge(values, first, last)
    flips = {edge: charge - inside for edge, charge in steps.items()}
    capacitance = {edge: (small * span + flips[edge]) / span for edge in flips}
    return SecondMethod(values, share, small, trip, (first, last), steps, inside, closure, flips, capacitance)
