#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the model, and its check against a transistor pulse."""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import clamp_model as model  # noqa: E402
import make_noise  # noqa: E402
from measure import MeasureError, gate_rise, level, measure_pulse, next_crossing  # noqa: E402

PULSE_SOURCE = 5.0
PULSE_RESISTANCE = 50.0
ZAP = 2000.0
RAMP_TOP, RAMP_START, RAMP_TIME = 1.98, 10e-9, 20e-9
NOISE_SWING = 0.3
LOWEST_SUPPLY = 1.62


def ramp():
    """The power-up ramp, 0 to 1.98 V in 20 ns, and 70 ns of the held rail after it."""
    time = np.linspace(0, RAMP_START + RAMP_TIME + 70e-9, 10001)
    return time, np.interp(time, [RAMP_START, RAMP_START + RAMP_TIME], [0, RAMP_TOP])


def noise(vdd):
    """The PRBS7 rail noise of the noise bench, 0.3 V either side of vdd."""
    levels = {make_noise.NOMINAL: vdd, make_noise.HIGH: vdd + NOISE_SWING,
              make_noise.LOW: vdd - NOISE_SWING}
    points = make_noise.pwl_points(make_noise.prbs7(make_noise.SEED, make_noise.BIT_COUNT))
    knots = np.array([picoseconds * 1e-12 for picoseconds, _ in points])
    time = np.arange(0, knots[-1] + 20e-9, 10e-12)
    return time, np.interp(time, knots, [levels[name] for _, name in points])


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise model.ModelError(f"{name} is not set; the bench runs under signoff")
    return value


def transistor_pulse(folder, header, netlist, cdomain, source):
    """On-time and held rail of the whole clamp on the pulse, on transistors."""
    blocks.simulate("pulse", folder, header, netlist, {"cdomain": cdomain, "vpulse": source})
    waves = blocks.plots_of(folder / "pulse.raw")[-1][1]
    figures, notes = measure_pulse(waves)
    if notes:
        raise MeasureError(f"transistor pulse: {notes[0]}")

    time, rail, gate = waves["time"], waves["rail"], waves["gate"]
    rise = gate_rise(time, rail, gate)
    fall = next_crossing(time, gate - rail / 2, 0.0, rising=False, after=rise)
    on = (time > rise) & (time < fall)
    return figures["ontime"] * 1e-9, level(time[on], rail[on])


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    cdomain = os.environ.get("SIGNOFF_CDOMAIN", "10p")
    source = float(os.environ.get("SIGNOFF_VPULSE", PULSE_SOURCE))
    vdd = float(environment("SIGNOFF_VDD"))

    # block simulations
    for name in ("restore", "charge", "settle", "release", "holding", "detector", "gate"):
        blocks.simulate(name, folder, header, netlist)
    restore = blocks.load_restore(folder / "restore.raw")
    charge = blocks.load_charge(folder / "charge.raw")
    settle = blocks.load_settle(folder / "settle.raw")
    release = blocks.load_release(folder / "release.raw")
    holding = blocks.load_holding(folder / "holding.raw")
    tester = blocks.load_tester(blocks.ROOT / "benches" / "hbm_network.spice")
    detector = blocks.load_detector(folder)
    gate = blocks.load_gate(folder)

    # the release, let go at the levels the model finds
    couplings = model.release_couplings(release, charge)
    levels = release.levels(couplings)
    slopes = model.release_slopes(restore, charge, release, levels)
    blocks.simulate("fall", folder, header, netlist, {"cdomain": cdomain},
                    {"levels": levels, "slopes": slopes})
    fall = blocks.load_fall(folder / "fall.raw")
    if not np.allclose(fall.rail, release.held, atol=1e-3):
        raise model.ModelError("the fall deck's held rails are not the release deck's")

    # model
    ontime, vhold = model.pulse_ontime(restore, charge, settle, release, fall, holding, source,
                                       PULSE_RESISTANCE)
    threshold = release.threshold(vhold, couplings)
    time, rail = model.hbm_rail(tester, holding, ZAP, blocks.spice_number(cdomain))
    held = np.linspace(restore.rail[0], restore.rail[-1], 37)
    held = held[(held >= max(settle.rail[0], release.held[0]))
                & (held <= min(settle.rail[-1], release.held[-1]))]
    curve = [model.ontime(restore, charge, settle, release, fall, rail_level)
             for rail_level in held]
    ramp_margin, ramp_channel, *_ = model.rail_response(detector, gate, *ramp(), 0.1e-9,
                                                       LOWEST_SUPPLY)
    noise_margin, noise_channel, *_ = model.rail_response(detector, gate, *noise(vdd), 20e-12,
                                                         LOWEST_SUPPLY)

    # transistors
    transistors, transistor_hold = transistor_pulse(folder, header, netlist, cdomain, source)

    (folder / "model.json").write_text(json.dumps({
        "held": list(held), "ontime": curve,
        "pulse": {"source": source, "model": ontime, "transistors": transistors,
                  "vhold_model": vhold, "vhold": transistor_hold},
        "hbm": {"time": list(time), "rail": list(rail), "vzap": ZAP, "cdomain": cdomain,
                "vpeak": float(rail.max())},
        "ramp": {"ipeak": float(np.max(np.abs(ramp_channel))), "margin": ramp_margin},
        "noise": {"ipeak": float(np.max(np.abs(noise_channel))), "margin": noise_margin},
        "k": float(charge.k(vhold)), "threshold": threshold,
        "fall": fall.at(vhold, threshold),
    }) + "\n")

    print(f"ontime_err = {abs(ontime - transistors) / transistors * 100:.4g}")
    print(f"ontime_model = {ontime * 1e9:.6g}")
    print(f"ontime = {transistors * 1e9:.6g}")
    print(f"vhold_model = {vhold:.6g}")
    print(f"vhold = {transistor_hold:.6g}")
    print(f"hbm_vpeak_model = {rail.max():.6g}")
    print(f"ramp_ipeak_model = {np.max(np.abs(ramp_channel)) * 1e3:.6g}")
    print(f"ramp_margin_model = {ramp_margin:.6g}")
    print(f"noise_ipeak_model = {np.max(np.abs(noise_channel)) * 1e3:.6g}")
    print(f"noise_margin_model = {noise_margin:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
