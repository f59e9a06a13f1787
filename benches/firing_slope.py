#!/usr/bin/env python3
"""Firing slope of the whole clamp on linear ramps to 1.98 V, and its current on 20 ns power-ups."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngspice_run import SpiceRunError, run  # noqa: E402

DECK = ROOT / "benches" / "linear.sp"

TOP = 1.98
REST_MAX = 1.0
FIRE_MIN = 100.0
LOWEST, HIGHEST = 0.05, 1.0
RESOLUTION = 0.01
STEPS = 12

# power-up shapes of a rise time in ns (10 to 90% for the exponential), times in ns
RISE = 20.0
DELAY = 5.0
STEP = 0.1
SHAPES = {
    "linear": lambda t, rise: TOP * np.clip(t / rise, 0, 1),
    "cosine": lambda t, rise: TOP * (1 - np.cos(np.pi * np.clip(t / rise, 0, 1))) / 2,
    "exponential": lambda t, rise: TOP * (1 - np.exp(-np.maximum(t, 0) * math.log(9) / rise)),
}
# peak slew of each shape against the linear ramp of the same rise
SLEW_RATIOS = {"linear": 1.0, "cosine": math.pi / 2, "exponential": math.log(9)}


class FiringError(Exception):
    pass


# decks

def source_line(shape, rise, stop):
    """PWL source of a power-up shape that starts after DELAY, sampled every STEP ns to stop."""
    times = np.arange(0, stop - DELAY + STEP / 2, STEP)
    values = SHAPES[shape](times, rise)
    points = [f"{DELAY + time:.4g}n {value:.6g}" for time, value in zip(times, values)]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return ["Vramp src 0 pwl(0 0"] + [f"+ {row}" for row in rows] + ["+ )"]


def deck(template, header, netlist, slope, shape=None):
    """The linear deck on signoff's header and netlist, at a slope or with a shape's source.

    A shape rises in the time of the linear ramp of that slope, and the record follows the
    slope parameter as for the ramp.
    """
    lines = template.splitlines()
    own = [line for line in lines if re.match(r"\.include\s+cells/trigger\.spice\s*$", line)]
    slopes = [index for index, line in enumerate(lines) if re.match(r"\.param\s+slope\s*=", line)]
    sources = [index for index, line in enumerate(lines) if line.startswith("Vramp ")]
    if len(own) != 1 or len(slopes) != 1 or len(sources) != 1:
        raise FiringError(f"{DECK.name} lacks its trigger include, its slope or its Vramp line")

    body = list(lines)
    body[slopes[0]] = f".param slope={slope:.6g}"
    if shape:
        stop = DELAY + TOP / slope + 100
        body[sources[0]:sources[0] + 1] = source_line(shape, TOP / slope, stop)
    body = [line for line in body if line not in own]
    return "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:]]) + "\n"


def simulate(folder, text):
    """Runs one deck in its own folder and returns the linear bench's figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "linear.sp").write_text(text)
    run(folder, "linear.sp")
    figures, notes = measure.measure("linear", folder)
    if notes:
        raise FiringError(f"{folder.name}: {notes[0]}")
    return figures


# bisection

def bracket(peaks, fires):
    """Narrowest (highest below, lowest above) of the slopes run, for a test of the peak."""
    below = [slope for slope, peak in peaks.items() if not fires(peak)]
    above = [slope for slope, peak in peaks.items() if fires(peak)]
    if not below or not above:
        raise FiringError("the slopes run do not bracket the firing")
    low, high = max(below), min(above)
    if low > high:
        raise FiringError(f"the peak current does not grow with the slope: "
                          f"{high:.4g} V/ns passes where {low:.4g} V/ns does not")
    return low, high


def bisect(peak_at, peaks, fires, resolution=RESOLUTION, steps=STEPS):
    """Narrows the bracket of `fires` by geometric bisection until it is within resolution.

    peak_at runs one slope and returns its peak; peaks holds every slope run so far, and
    the two bisections share it.
    """
    low, high = bracket(peaks, fires)
    for _ in range(steps):
        if high / low <= 1 + resolution:
            return low, high
        middle = math.sqrt(low * high)
        peaks[middle] = peak_at(middle)
        low, high = bracket(peaks, fires)
    if high / low > 1 + resolution:
        raise FiringError(f"the bracket {low:.4g} to {high:.4g} V/ns is still wider than "
                          f"{resolution:.0%} after {steps} runs")
    return low, high


def firing_slopes(peak_at, lowest=LOWEST, highest=HIGHEST):
    """Highest slope at rest and lowest slope that fires, with the peaks of every slope run."""
    peaks = {lowest: peak_at(lowest), highest: peak_at(highest)}
    if peaks[lowest] > REST_MAX:
        raise FiringError(f"the clamp is not at rest at the lower end, {lowest:g} V/ns "
                          f"({peaks[lowest]:.4g} mA)")
    if peaks[highest] < FIRE_MIN:
        raise FiringError(f"the clamp does not fire at the upper end, {highest:g} V/ns "
                          f"({peaks[highest]:.4g} mA)")
    rest, _ = bisect(peak_at, peaks, lambda peak: peak > REST_MAX)
    _, fire = bisect(peak_at, peaks, lambda peak: peak >= FIRE_MIN)
    # both tests must still hold over every slope that the second bisection added
    bracket(peaks, lambda peak: peak > REST_MAX)
    return rest, fire, peaks


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FiringError(f"{name} is not set; the bench runs under signoff")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    template = DECK.read_text()

    def runner(shape):
        def peak_at(slope):
            text = deck(template, header, netlist, slope, None if shape == "linear" else shape)
            return simulate(folder / f"{shape}_{slope:.6f}", text)["ipeak"]
        return peak_at

    # each shape bisected on its own, at the linear slope of the same rise
    brackets = {shape: firing_slopes(runner(shape)) for shape in SHAPES}
    powerups = {shape: runner(shape)(TOP / RISE) for shape in SHAPES}

    rest, fire, peaks = brackets["linear"]
    print(f"slope_rest = {rest:.5g}")
    print(f"slope_fire = {fire:.5g}")
    print(f"ipeak_rest = {peaks[rest]:.5g}")
    print(f"ipeak_fire = {peaks[fire]:.5g}")
    for shape in ("cosine", "exponential"):
        rest, fire, _ = brackets[shape]
        print(f"slew_{shape}_rest = {SLEW_RATIOS[shape] * rest:.5g}")
        print(f"slew_{shape}_fire = {SLEW_RATIOS[shape] * fire:.5g}")
    for shape, peak in powerups.items():
        print(f"ipeak_{shape} = {peak:.5g}")
    print(f"runs = {sum(len(peaks) for _, _, peaks in brackets.values()) + len(powerups)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FiringError, MeasureError, SpiceRunError, OSError) as error:
        print(f"firing_slope.py: {error}", file=sys.stderr)
        sys.exit(1)
