#!/usr/bin/env python3
"""Figures of one bench from its raw files, printed as `name = value` lines."""

import os
import sys
from pathlib import Path

import numpy as np

import rawfile

SIGNED = {"fire_margin", "rest_margin"}


class MeasureError(Exception):
    pass


# waveform functions

def crossings(axis, signal, level, rising=True):
    """Axis values where signal crosses level, by linear interpolation.

    A rising crossing goes from at or below the level to above it, a falling
    one from at or above the level to below it.
    """
    axis = np.asarray(axis, dtype=float)
    before, after = signal[:-1], signal[1:]
    if rising:
        index = np.flatnonzero((before <= level) & (after > level))
    else:
        index = np.flatnonzero((before >= level) & (after < level))
    fraction = (level - before[index]) / (after[index] - before[index])
    return axis[index] + fraction * (axis[index + 1] - axis[index])


def next_crossing(time, signal, level, rising, after):
    """First crossing strictly later than `after`, or None."""
    times = crossings(time, signal, level, rising)
    times = times[times > after]
    return times[0] if times.size else None


def window(time, signal, start=None, stop=None):
    """The waveform between start and stop, with interpolated end points."""
    start = time[0] if start is None else max(start, time[0])
    stop = time[-1] if stop is None else min(stop, time[-1])
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, signal)


def last_fall(time, signal, level):
    """Time after which signal stays below level, or None if it ends at or above it."""
    if signal[-1] >= level:
        return None
    falls = crossings(time, signal, level, rising=False)
    return falls[-1] if falls.size else time[0]


def first_above(time, signal, level, after=None):
    """First time at or after `after` that signal is above level, or None."""
    times, values = window(time, signal, start=after)
    if values[0] > level:
        return times[0]
    found = crossings(times, values, level, rising=True)
    return found[0] if found.size else None


def peak(time, signal, start=None, stop=None):
    """Largest magnitude within the window."""
    return np.max(np.abs(window(time, signal, start, stop)[1]))


def mean(time, signal, start, stop):
    """Time-weighted mean over the window, trapezoidal."""
    times, values = window(time, signal, start, stop)
    return np.trapezoid(values, times) / (times[-1] - times[0])


def level(time, signal):
    """Time-weighted median, the level a signal sits at for most of its record."""
    even = np.linspace(time[0], time[-1], 4001)
    return float(np.median(np.interp(even, time, signal)))


def slope(time, signal, span, start=None):
    """Slope over a `span` wide window, (s(t + span) - s(t)) / span, for every sample t."""
    begin = time[0] if start is None else start
    times = time[(time >= begin) & (time + span <= time[-1])]
    if start is not None and start + span <= time[-1]:
        times = np.concatenate(([start], times))
    if not times.size:
        raise MeasureError(f"less than {span:g} s of record for the slope window")
    return (np.interp(times + span, time, signal) - np.interp(times, time, signal)) / span


def gate_rise(time, rail, gate):
    # The rail must pass 0.5 V first, because at the 0 V start gate and half
    # the rail are both zero and any rounding reads as a rise.
    rail_up = first_above(time, rail, 0.5)
    if rail_up is None:
        raise MeasureError("the rail never passes 0.5 V")
    return first_above(time, gate - rail / 2, 0.0, after=rail_up)


# benches

def measure_hbm(waves):
    time, rail, gate, vhbm = (waves[name] for name in ("time", "rail", "gate", "vhbm"))
    notes = []

    rail_on = first_above(time, rail, 1.0)
    if rail_on is None:
        raise MeasureError("the rail never passes 1.0 V")
    gate_on = first_above(time, gate, 1.5)
    if gate_on is None:
        raise MeasureError("the gate never passes 1.5 V")
    rise = gate_rise(time, rail, gate)
    if rise is None:
        raise MeasureError("the gate never rises above half the rail")

    release = next_crossing(time, gate - rail / 2, 0.0, rising=False, after=rise)
    if release is None:
        release = time[-1]
        notes.append("hold is a lower bound, the gate is above half the rail "
                     "at the end of the record")

    figures = {
        "vpeak": peak(time, rail),
        "onset": max(gate_on - rail_on, 0.0) * 1e9,
        "hold": (release - rise) * 1e9,
        "vhbm_release": abs(np.interp(release, time, vhbm)),
    }
    return figures, notes


def measure_pulse(waves):
    time, source, rail, gate = (waves[name] for name in ("time", "src", "rail", "gate"))
    notes = []

    top = np.argmax(source)
    pulse_end = next_crossing(time, source, 0.95 * source[top], rising=False,
                              after=time[top])
    if pulse_end is None:
        raise MeasureError("the source never falls below 95% of its maximum")

    rise = gate_rise(time, rail, gate)
    if rise is None or rise >= pulse_end:
        raise MeasureError("the gate never rises above half the rail before the pulse end")

    fall = next_crossing(time, gate - rail / 2, 0.0, rising=False, after=rise)
    if fall is None or fall > pulse_end:
        fall = pulse_end
        notes.append("ontime is a lower bound, the gate is above half the rail "
                     "at the pulse end")
    return {"ontime": (fall - rise) * 1e9}, notes


def measure_release(waves):
    time, source, rail, gate, trig = (
        waves[name] for name in ("time", "src", "rail", "gate", "trig"))
    notes = []

    final = source[-1]
    if final <= 0:
        raise MeasureError("the source ends at or below 0 V, there is no step")
    step = first_above(time, source, 0.01 * final)

    # first excursion of the gate above 0.3 V
    fired = first_above(time, gate, 0.3)
    if fired is None:
        raise MeasureError("the gate never goes above 0.3 V, the clamp never fired")
    dropped = next_crossing(time, gate, 0.3, rising=False, after=fired)

    # The recovery starts where the gate leaves its held level for good. The rail
    # comes back while the gate is still well above half its first peak, because the
    # BigFET's current falls steeply with the gate near the holding voltage.
    times, values = window(time, gate, fired, dropped)
    held = level(times, values)
    leaving = crossings(times, values, 0.9 * held, rising=False)
    if dropped is None or not leaving.size:
        # A clamp that never lets go has a release time but no recovery to judge.
        notes.append("tfall is a lower bound, and slope and trig are not measured, "
                     "because the gate never leaves its held level")
        return {"tfall": (time[-1] - step) * 1e6}, notes
    recovery = leaving[-1]

    settled = last_fall(time, gate, 0.3)
    if settled is None:
        settled = time[-1]
        notes.append("tfall is a lower bound, the gate is above 0.3 V at the end "
                     "of the record")

    figures = {
        "tfall": (settled - step) * 1e6,
        "slope": max(np.max(slope(time, rail, 1e-9, start=recovery)), 0.0) * 1e-9,
        "trig": peak(time, trig, start=recovery),
    }
    return figures, notes


def powered_and_quiet(time, source, gate, event, name):
    if np.interp(event, time, source) <= 0:
        raise MeasureError(f"the supply is not up at {name}")
    early = first_above(time, gate, 0.3)
    if early is not None and early < event:
        raise MeasureError(f"the gate passes 0.3 V before {name}, the clamp fired "
                           "during the power-up")


def measure_powered_zap(waves):
    time, source, rail, gate, relay = (
        waves[name] for name in ("time", "src", "rail", "gate", "relay"))
    notes = []

    if np.max(relay) <= 0:
        raise MeasureError("the relay never closes, there is no zap")
    zap = first_above(time, relay, 0.01 * np.max(relay))

    # The clamp is quiet when the gate is below 0.3 V and the rail is within
    # 5% of the source, that is where this excess is negative.
    excess = np.maximum(gate - 0.3, np.abs(rail - source) - 0.05 * np.abs(source))
    powered_and_quiet(time, source, gate, zap, "the zap")
    if np.interp(zap, time, excess) >= 0:
        raise MeasureError("the clamp is not quiet when the zap strikes, the gate is "
                           "above 0.3 V or the rail is not within 5% of the source")
    if first_above(time, gate, 0.3, after=zap) is None:
        raise MeasureError("the gate never goes above 0.3 V after the zap, "
                           "the clamp never fired")

    settled = last_fall(time, excess, 0.0)
    if settled is None:
        settled = time[-1]
        notes.append("tsettle is a lower bound, the gate is above 0.3 V or the rail "
                     "is not back at its supply at the end of the record")

    figures = {
        "vpeak": peak(time, rail, start=zap),
        "tsettle": (settled - zap) * 1e6,
    }
    return figures, notes


# A record must run this long past the kick or zap, so that a clamp still held at
# its end prints a lower bound that fails the 5 us rows.
RECORD_AFTER_EVENT = 6e-6

# Rises of trig closer than this to the one before belong to the same firing, because
# the supply's tank rings for a few ns after each edge.
REFIRE_GAP = 20e-9


def release_after(time, source, rail, gate, trig, on, event):
    """Release, re-fires and the rail's peak after a clamp fired on a powered rail.

    The release is the time from the event until the gate stays below 0.3 V. The
    first on-time ends where on falls through half the rail, and each later rise of
    trig through half the rail is a re-fire.
    """
    notes = []
    if time[-1] - event < RECORD_AFTER_EVENT:
        raise MeasureError(f"the record ends {(time[-1] - event) * 1e6:.3g} us after the "
                           f"event, less than {RECORD_AFTER_EVENT * 1e6:g} us")
    powered_and_quiet(time, source, gate, event, "the event")

    fired = first_above(time, gate, 0.3, after=event)
    if fired is None:
        notes.append("the clamp never fired, so release and refires are 0")
        return {"release": 0.0, "refires": 0.0,
                "vrail_max": peak(time, rail, start=event)}, notes

    ended = next_crossing(time, on - rail / 2, 0.0, rising=False, after=fired)
    if ended is None and first_above(time, on - rail / 2, 0.0, after=event) is None:
        # fired through the fast path alone, so the gate's own fall ends the firing
        ended = next_crossing(time, gate, 0.3, rising=False, after=fired)

    settled = last_fall(time, gate, 0.3)
    if settled is None:
        settled = time[-1]
        notes.append("release is a lower bound, the gate is above 0.3 V at the end "
                     "of the record")

    if ended is None:
        notes.append("the first on-time never ends, so refires is 0 and vrail_max is "
                     "the rail at the end of the record")
        return {"release": (settled - event) * 1e6, "refires": 0.0,
                "vrail_max": abs(rail[-1])}, notes

    rises = crossings(time, trig - rail / 2, 0.0, rising=True)
    refires, last = 0, None
    for rise in rises[rises > ended]:
        if last is None or rise - last >= REFIRE_GAP:
            refires += 1
        last = rise
    figures = {
        "release": (settled - event) * 1e6,
        "refires": float(refires),
        "vrail_max": peak(time, rail, start=ended),
    }
    return figures, notes


def measure_bondwire(waves):
    time, kick = waves["time"], waves["kick"]
    if np.max(np.abs(kick)) < 1e-3:
        raise MeasureError("the kick never passes 1 mA, there is no kick")
    event = first_above(time, np.abs(kick), 0.01 * np.max(np.abs(kick)))
    return release_after(time, *(waves[name] for name in ("src", "rail", "gate", "trig", "on")),
                         event)


def measure_bondwire_zap(waves):
    time, relay = waves["time"], waves["relay"]
    if np.max(relay) <= 0:
        raise MeasureError("the relay never closes, there is no zap")
    event = first_above(time, relay, 0.01 * np.max(relay))
    figures, notes = release_after(
        time, *(waves[name] for name in ("src", "rail", "gate", "trig", "on")), event)
    return {"vpeak": peak(time, waves["rail"], start=event), **figures}, notes


def measure_vftlp(waves):
    time, source, rail, current = (waves[name] for name in ("time", "src", "rail", "iclamp"))

    # The pulse runs from the source's 50% rise to its 50% fall, or to the end of the
    # record, because the deck stops before the trailing edge.
    top = np.max(source)
    if top <= 0 or source[0] >= top / 2:
        raise MeasureError("the source never rises to a pulse")
    start = first_above(time, source, top / 2)
    end = next_crossing(time, source, top / 2, rising=False, after=start)
    if end is None:
        end = time[-1]
    if first_above(time, rail, 1.0, after=start) is None:
        raise MeasureError("the rail never passes 1.0 V during the pulse")

    width = end - start
    early, late = start + 0.7 * width, start + 0.9 * width
    iqs = mean(time, current, early, late)
    if iqs <= 0:
        raise MeasureError("the clamp current over 70 to 90% of the pulse is not positive, "
                           "the probe is reversed or the clamp does not conduct")
    times, values = window(time, rail, start)
    figures = {
        "vpeak": peak(time, rail),
        "tpeak": (times[np.argmax(values)] - start) * 1e9,
        "vqs": mean(time, rail, early, late),
        "iqs": iqs,
    }
    return figures, []


def measure_channel(waves):
    return {"ipeak": peak(waves["time"], waves["ichan"]) * 1e3}, []


# A linear ramp's record must run this long past the source's top, so that a rest row
# would see a firing that comes after the ramp.
RECORD_AFTER_RAMP = 50e-9


def measure_linear(waves):
    time, source, gate, current = (waves[name] for name in ("time", "src", "gate", "ichan"))

    top = np.max(source)
    if top <= 0 or source[0] >= 0.1 * top:
        raise MeasureError("the source never rises")
    low = first_above(time, source, 0.1 * top)
    high = first_above(time, source, 0.9 * top)
    reached = first_above(time, source, 0.99 * top)
    if time[-1] - reached < RECORD_AFTER_RAMP:
        raise MeasureError(f"the record ends {(time[-1] - reached) * 1e9:.3g} ns after the "
                           f"source's top, less than {RECORD_AFTER_RAMP * 1e9:g} ns")

    figures = {
        "ipeak": peak(time, current) * 1e3,
        "gate": peak(time, gate),
        "slope": 0.8 * top / (high - low) * 1e-9,
    }
    return figures, []


def measure_standby(waves):
    time, current = waves["time"], waves["idd"]
    if time[-1] - time[0] < 1e-6:
        raise MeasureError("the record is shorter than 1 us")
    return {"idd": abs(mean(time, current, time[-1] - 1e-6, time[-1])) * 1e9}, []


def measure_hold_step(waves):
    time, source, rail, gate = (waves[name] for name in ("time", "src", "rail", "gate"))
    notes = []

    # the source falls from its top to a lower level, then rises back
    top = np.argmax(source)
    low = np.min(source[top:])
    if source[top] - low < 0.1:
        raise MeasureError("the source never steps down from its top")
    middle = (source[top] + low) / 2
    down = next_crossing(time, source, middle, rising=False, after=time[top])
    up = next_crossing(time, source, middle, rising=True, after=down) if down else None
    if up is None:
        raise MeasureError("the source does not step down and back up")

    # The loop settles within a few ns. Its new level is taken 40 to 60 ns after the step,
    # because over the next hundreds of ns the level drifts as hold_n nears the sense threshold.
    figures = {"overshoot": 0.0, "settle": 0.0}
    levels = {}
    for name, start, stop in (("down", down, up), ("up", up, time[-1])):
        held = np.interp(start, time, gate) > np.interp(start, time, rail) / 2
        if not held:
            raise MeasureError(f"the gate is below half the rail at the {name} step, "
                               "the clamp is not holding")
        if stop - start < 60e-9 or start - 20e-9 < time[0]:
            raise MeasureError(f"less than 20 ns before or 60 ns after the {name} step")
        before = mean(time, rail, start - 20e-9, start)
        final = mean(time, rail, start + 40e-9, start + 60e-9)
        change = final - before
        if abs(change) < 1e-3:
            raise MeasureError(f"the rail moves by less than 1 mV at the {name} step")
        levels[name] = before

        times, values = window(time, rail, start, start + 60e-9)
        beyond = (values - final) * np.sign(change)
        figures["overshoot"] = max(figures["overshoot"], max(np.max(beyond), 0.0) / abs(change) * 100)
        last = last_fall(times, np.abs(values - final) - 0.1 * abs(change), 0.0)
        if last is None:
            last = times[-1]
        if last > start + 40e-9:
            notes.append(f"settle is a lower bound, the rail is still moving 40 ns after "
                         f"the {name} step")
        figures["settle"] = max(figures["settle"], (last - start) * 1e9)

    figures["vhold_high"] = levels["down"]
    figures["vhold_low"] = levels["up"]
    return figures, notes


def measure_bias(waves):
    time, rail, bias = waves["time"], waves["rail"], waves["bias"]

    # rail steps are edges faster than 0.05 V/ns, grouped where they touch
    rate = np.abs(np.diff(rail) / np.diff(time))
    fast = np.flatnonzero(rate > 0.05e9)
    if not fast.size:
        raise MeasureError("the rail has no step")
    breaks = np.flatnonzero(np.diff(fast) > 1) + 1
    edges = [(time[group[0]], time[group[-1] + 1]) for group in np.split(fast, breaks)]
    if len(edges) != 2:
        raise MeasureError(f"the rail has {len(edges)} steps, expected an up and a down step")

    # levels 10 to 100 ns before an edge and 200 to 290 ns after it
    figures = {}
    for start, stop in edges:
        if start - 100e-9 < time[0] or stop + 290e-9 > time[-1]:
            raise MeasureError("less than 100 ns before or 290 ns after a rail step")
        rail_step, bias_step = (mean(time, signal, stop + 200e-9, stop + 290e-9)
                                - mean(time, signal, start - 100e-9, start - 10e-9)
                                for signal in (rail, bias))
        name = "k_up" if rail_step > 0 else "k_down"
        if name in figures:
            raise MeasureError("both rail steps go the same way")
        # MREST sees V_SG = rail - bias, so k is the share of a rail step that reaches V_SG
        figures[name] = 1 - bias_step / rail_step
    figures["k"] = min(figures["k_up"], figures["k_down"])
    return figures, []


def measure_detect(fast, slow, sense):
    sweep = sense.get("hold", sense.get("v-sweep"))
    if sweep is None:
        raise MeasureError("sense.raw has neither a 'hold' nor a 'v-sweep' vector")
    level = sense["on"] - sense["rail"] / 2
    found = np.concatenate((crossings(sweep, level, 0.0, rising=True),
                            crossings(sweep, level, 0.0, rising=False)))
    if found.size != 1:
        raise MeasureError(f"on crosses half the rail {found.size} times in sense.raw, "
                           "expected exactly once")
    threshold = found[0]

    # The sense threshold scales with the rail, so hold_n is held against the
    # same fraction of the rail at every instant of the ramp.
    ratio = threshold / np.mean(sense["rail"])

    lowest = {}
    for name, waves in (("fast", fast), ("slow", slow)):
        time = waves["time"]
        rail_up = first_above(time, waves["rail"], 0.5)
        if rail_up is None:
            raise MeasureError(f"the rail never passes 0.5 V on the {name} ramp")
        below = ratio * waves["rail"] - waves["hold_n"]
        lowest[name] = np.max(window(time, below, start=rail_up)[1])

    # positive when the fast ramp took hold_n below the threshold and the slow one did not
    figures = {"threshold": threshold, "fire_margin": lowest["fast"],
               "rest_margin": -lowest["slow"]}
    return figures, []


BENCHES = {
    "hbm": (measure_hbm, {"hbm.raw": ("rail", "gate", "izap", "vhbm")}),
    "pulse": (measure_pulse, {"pulse.raw": ("src", "rail", "gate")}),
    "release": (measure_release, {"release.raw": ("src", "rail", "gate", "trig")}),
    "powered_zap": (measure_powered_zap, {
        "powered_zap.raw": ("src", "rail", "gate", "relay")}),
    "bondwire": (measure_bondwire, {
        "bondwire.raw": ("src", "rail", "gate", "trig", "on", "kick")}),
    "bondwire_zap": (measure_bondwire_zap, {
        "bondwire_zap.raw": ("src", "rail", "gate", "trig", "on", "relay")}),
    "ramp": (measure_channel, {"ramp.raw": ("rail", "ichan")}),
    "noise": (measure_channel, {"noise.raw": ("rail", "ichan")}),
    "powerup": (measure_channel, {"powerup.raw": ("rail", "ichan")}),
    "linear": (measure_linear, {"linear.raw": ("src", "rail", "gate", "ichan")}),
    "vftlp": (measure_vftlp, {"vftlp.raw": ("src", "rail", "iclamp")}),
    "standby": (measure_standby, {"standby.raw": ("rail", "idd")}),
    "hold_step": (measure_hold_step, {"hold_step.raw": ("src", "rail", "gate")}),
    "bias": (measure_bias, {"bias.raw": ("rail", "bias")}),
    "detect": (measure_detect, {
        "detect_fast.raw": ("rail", "hold_n", "on"),
        "detect_slow.raw": ("rail", "hold_n", "on"),
        "sense.raw": ("rail", "on"),
    }),
}


# command line

def load(folder, name, vectors):
    waves = rawfile.read(Path(folder) / name)
    if name != "sense.raw":
        vectors = ("time",) + vectors
    missing = [vector for vector in vectors if vector not in waves]
    if missing:
        raise MeasureError(f"{name} lacks {', '.join(missing)} "
                           f"(has {', '.join(sorted(waves))})")
    return waves


def measure(bench, folder):
    """Figures and stderr notes of one bench, read from the raw files in folder."""
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench, expected one of {', '.join(BENCHES)}")
    function, files = BENCHES[bench]
    figures, notes = function(*(load(folder, name, vectors) for name, vectors in files.items()))
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return figures, notes


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: measure.py BENCH [FOLDER]  (FOLDER defaults to $SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no folder given and SIGNOFF_DIR is not set")
        figures, notes = measure(bench, folder)
    except Exception as error:
        reason = " ".join(str(error).split()) or type(error).__name__
        print(f"measure.py {bench}: {reason}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"measure.py {bench}: {note}", file=sys.stderr)
    for name, value in figures.items():
        value = value if name in SIGNED else abs(value)
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
