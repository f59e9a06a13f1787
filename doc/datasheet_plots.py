#!/usr/bin/env python3
"""Datasheet plots from the last whole signoff run of the clamp's configuration."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import rawfile  # noqa: E402

CONFIG = ROOT / "signoff" / "misfire_guard.toml"
RUN = ROOT / "build" / "signoff" / "misfire_guard"
OUTPUT = ROOT / "doc"
SIZE, DPI = (6, 3.5), 100
RAIL, GATE, LIMIT = "tab:blue", "tab:orange", "tab:red"
CORNER_COLOURS = ["black", "tab:blue", "tab:green", "tab:orange", "tab:purple", "tab:brown"]
DECOUPLING_COLOURS = ["#08519c", "#4292c6", "#9ecae1", "#deebf7"]
STYLES = ["-", "--"]

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})


def fail(message):
    raise SystemExit(f"datasheet_plots.py: {message}")


def place(where):
    """Corner, sample and parameters of a values.csv place, such as 'ss_hot cdomain=100p vzap=2000'."""
    words = where.split()
    if not words:
        fail("values.csv has a row with no place")
    corner, sample, parameters = words[0], None, {}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = int(rest.pop(0))
        elif "=" in word:
            name, value = word.split("=", 1)
            parameters[name] = value
        else:
            fail(f"values.csv: cannot read the place {where!r}")
    return corner, sample, parameters


def read_config(path):
    """Every [[spec]] and [[bench]] of the configuration and the files it includes."""
    specs, benches, pending = {}, {}, [path]
    while pending:
        file = pending.pop(0)
        if not file.is_file():
            fail(f"{file} is missing")
        with file.open("rb") as handle:
            data = tomllib.load(handle)
        included = data.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        specs.update({spec["name"]: spec for spec in data.get("spec", [])})
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return specs, benches


class Run:
    """The figures and folders of one whole signoff run, and which folders each plot read."""

    def __init__(self, folder, config):
        self.folder, self.spec = folder, folder / "spec"
        report, values = folder / "report.json", self.spec / "values.csv"
        for path in (report, values):
            if not path.is_file():
                fail(f"{path} is missing, run make check first")
        self.report = json.loads(report.read_text())
        verdict = self.report.get("verdict")
        if not verdict or verdict == "PARTIAL":
            fail(f"{report} is not from a whole run (verdict {verdict})")
        self.specs, self.benches = read_config(config)

        self.values = {}
        with values.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                fail(f"{values} lacks the columns row, where and value")
            for line in reader:
                try:
                    value = float(line["value"])
                except ValueError:
                    fail(f"{values}: row {line['row']} at {line['where']} has the value {line['value']!r}")
                self.values.setdefault(line["row"], []).append((line["where"], value))
        self.used = {}

    def row(self, name):
        """(place, value) of every run of a row, in the run's order."""
        if name not in self.specs:
            fail(f"{CONFIG.name} has no row {name}")
        if name not in self.values:
            fail(f"values.csv has no figure of the row {name}")
        return self.values[name]

    def worst(self, name, keep=lambda where: True):
        """Place and value of a row's worst run among those that keep accepts."""
        runs = [(where, value) for where, value in self.row(name) if keep(where)]
        if not runs:
            fail(f"no run of the row {name} fits this plot")
        if "max" in self.specs[name]:
            return max(runs, key=lambda run: run[1])
        return min(runs, key=lambda run: run[1])

    def limit(self, name):
        spec = self.specs[name]
        return spec["max"] if "max" in spec else spec["min"]

    def bench(self, name):
        return self.specs[name]["figure"].split(".")[0]

    def run_folder(self, plot, name, where):
        folder = self.spec / self.bench(name) / re.sub(r"[ =]", "_", where)
        if not folder.is_dir():
            fail(f"{folder} is missing, though values.csv has {name} at {where}")
        self.used.setdefault(plot, []).append(folder)
        return folder

    def waves(self, plot, name, where, vectors):
        folder = self.run_folder(plot, name, where)
        raws = sorted(folder.glob("*.raw"))
        if len(raws) != 1:
            fail(f"{folder} holds {len(raws)} raw files, expected one")
        try:
            waves = rawfile.read(raws[0])
        except rawfile.RawFileError as error:
            fail(str(error))
        missing = [vector for vector in ("time",) + tuple(vectors) if vector not in waves]
        if missing:
            fail(f"{raws[0]} lacks {', '.join(missing)} (has {', '.join(sorted(waves))})")
        return waves

    def stamp(self, figure, plot):
        text = (f"{plot}: signoff run signoff/{CONFIG.name}, verdict {self.report['verdict']}, "
                f"written by make datasheet-plots")
        figure.text(0.995, 0.005, text, ha="right", va="bottom", fontsize=6, color="0.4")


def save(figure, run, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    run.stamp(figure, path.name)
    figure.savefig(path, dpi=DPI, metadata={"Description": f"Generated by make datasheet-plots "
                                                           f"(doc/datasheet_plots.py) from {relative(run.folder)}"})
    plt.close(figure)


def relative(path):
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def corner_label(where):
    corner, sample, _ = place(where)
    return corner if sample is None else f"{corner} sample {sample}"


def plot_hbm(run, path):
    def default_zap(where):
        return place(where)[2] == {"vzap": "2000"}

    runs = [where for where, _ in run.row("hbm_2kv") if default_zap(where) and place(where)[0] == "tt"]
    if not runs:
        fail("the row hbm_2kv has no run at tt with vzap=2000")
    worst, _ = run.worst("hbm_2kv", default_zap)
    places = [runs[0]] + ([worst] if worst != runs[0] else [])
    peaks = dict(run.row("hbm_2kv"))

    figure, (early, whole) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1.2, 1]})
    onset = early.inset_axes([0.42, 0.06, 0.54, 0.4])
    for style, where in zip(STYLES, places):
        waves = run.waves(path.name, "hbm_2kv", where, ("rail", "gate"))
        corner = place(where)[0]
        time = waves["time"]
        for axis, scale, stop in ((early, 1e9, 50e-9), (whole, 1e6, time[-1]), (onset, 1e9, 2e-9)):
            keep = time <= stop
            axis.plot(time[keep] * scale, waves["rail"][keep], style, color=RAIL,
                      label=f"rail, {corner} (peak {peaks[where]:.2f} V)")
            axis.plot(time[keep] * scale, waves["gate"][keep], style, color=GATE, label=f"gate, {corner}")

    early.set_title("2 kV HBM, first 50 ns")
    early.set_xlabel("time (ns)")
    early.set_xlim(0, 50)
    early.set_ylabel("voltage (V)")
    whole.set_title("2 kV HBM, whole record")
    whole.set_xlabel("time (us)")
    whole.set_xlim(0, None)
    top = max(axis.get_ylim()[1] for axis in (early, whole))
    for axis in (early, whole, onset):
        axis.set_ylim(0, top * 1.05)
        axis.grid(alpha=0.3)
    onset.set_xlim(0, 2)
    onset.set_title("first 2 ns, where the rail peaks", fontsize=7, pad=2)
    onset.tick_params(labelsize=6)
    whole.legend(loc="upper right")
    save(figure, run, path)


def plot_pulse_release(run, path):
    short, ontime = run.worst("ontime")
    long, release = run.worst("release")
    pulse = run.waves(path.name, "ontime", short, ("src", "rail", "gate"))
    step = run.waves(path.name, "release", long, ("src", "rail", "gate"))

    # the spans start where the benches' own measurement starts them
    rise = measure.gate_rise(pulse["time"], pulse["rail"], pulse["gate"])
    edge = measure.first_above(step["time"], step["src"], 0.01 * step["src"][-1])
    if rise is None or edge is None:
        fail("the gate never rises on the pulse, or the step never starts")

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    left.axvspan(rise * 1e6, rise * 1e6 + ontime * 1e-3, color=GATE, alpha=0.12, linewidth=0,
                 label=f"on-time {ontime:.0f} ns")
    left.plot(pulse["time"] * 1e6, pulse["rail"], color=RAIL, label="rail")
    left.plot(pulse["time"] * 1e6, pulse["gate"], color=GATE, label="gate")
    left.plot(pulse["time"] * 1e6, pulse["rail"] / 2, ":", color=RAIL, label="half the rail")
    left.set_title(f"5 V / 50 Ohm pulse at {corner_label(short)}, shortest on-time")
    left.set_ylabel("voltage (V)")

    right.axvspan(edge * 1e6, edge * 1e6 + release, color=GATE, alpha=0.12, linewidth=0,
                  label=f"release {release:.2f} us")
    right.plot(step["time"] * 1e6, step["rail"], color=RAIL, label="rail")
    right.plot(step["time"] * 1e6, step["gate"], color=GATE, label="gate")
    right.axhline(0.3, linestyle=":", color=GATE, label="0.3 V")
    right.set_title(f"Held 1.98 V step at {corner_label(long)}, longest release")

    for axis in (left, right):
        axis.set_xlabel("time (us)")
        axis.set_xlim(0, None)
        axis.grid(alpha=0.3)
    left.set_ylim(0, None)
    left.legend(loc="upper center", ncol=2)
    right.legend(loc="upper right", ncol=2)
    save(figure, run, path)


def plot_ramp(run, path):
    runs = run.row("ramp")
    figure, (rail, current) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                           gridspec_kw={"height_ratios": [1, 1.6]})
    for colour, (where, peak) in zip(CORNER_COLOURS, runs):
        waves = run.waves(path.name, "ramp", where, ("rail", "ichan"))
        keep = waves["time"] <= 100e-9
        time = waves["time"][keep] * 1e9
        rail.plot(time, waves["rail"][keep], color=colour)
        # The current starts at exactly zero, so it is clipped to the axis floor for the log scale.
        channel = np.maximum(np.abs(waves["ichan"][keep]) * 1e6, 1e-4)
        current.plot(time, channel, color=colour, label=f"{where} (peak {peak * 1e3:.3g} uA)")

    limit = run.limit("ramp") * 1e3
    current.axhline(limit, color=LIMIT, linestyle="--")
    current.annotate(f"limit {limit:.0f} uA", (99, limit), xytext=(0, -3), textcoords="offset points",
                     ha="right", va="top", color=LIMIT, fontsize=7)
    current.set_yscale("log")
    current.set_ylim(1e-3, limit * 10)
    current.set_ylabel("BigFET channel\ncurrent (uA)")
    current.set_xlabel("time (ns)")
    current.set_xlim(0, 100)
    current.legend(loc="center right", bbox_to_anchor=(1, 0.62), ncol=2, fontsize=6.5,
                   borderpad=0.3, labelspacing=0.2)
    rail.set_ylabel("rail (V)")
    rail.set_title("20 ns power-up ramp to 1.98 V through 1 Ohm, every corner")
    for axis in (rail, current):
        axis.grid(alpha=0.3)
    save(figure, run, path)


def deck_default(run, bench, parameter):
    deck = ROOT / run.benches[bench]["deck"]
    match = re.search(rf"^\.param\s+{parameter}\s*=\s*(\S+)", deck.read_text(), re.MULTILINE)
    if not match:
        fail(f"{deck} has no .param {parameter}")
    return match.group(1)


def picofarads(value):
    match = re.fullmatch(r"([0-9.]+)p", value)
    if not match:
        fail(f"cannot read the capacitance {value!r}")
    return float(match.group(1))


def plot_ontime(run, path):
    # rows of the on-time figure at the corners alone or with another domain decoupling
    default = deck_default(run, "pulse", "cdomain")
    decoupling = {}
    for name, spec in run.specs.items():
        if spec["figure"] != "pulse.ontime" or "samples" in spec or name not in run.values:
            continue
        for where, value in run.row(name):
            corner, _, parameters = place(where)
            if set(parameters) <= {"cdomain"}:
                run.run_folder(path.name, name, where)
                decoupling.setdefault(parameters.get("cdomain", default), {})[corner] = value
    if default not in decoupling:
        fail("the row ontime has no run at the deck's own decoupling")
    corners = list(decoupling[default])

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True,
                                         gridspec_kw={"width_ratios": [1.6, 1]})
    values = sorted(decoupling, key=picofarads)
    for index, value in enumerate(values):
        shift = (index - (len(values) - 1) / 2) * 0.2
        for position, corner in enumerate(corners):
            if corner in decoupling[value]:
                left.bar(position + shift, decoupling[value][corner], width=0.2,
                         color=DECOUPLING_COLOURS[index % len(DECOUPLING_COLOURS)],
                         label=f"{picofarads(value):g} pF" if position == 0 else None)
    left.set_xticks(range(len(corners)), corners, fontsize=7)
    left.set_title("5 V / 50 Ohm pulse over corners and decoupling")
    left.set_ylabel("on-time (ns)")

    samples = sorted(name for name, spec in run.specs.items()
                     if spec["figure"] == "pulse.ontime" and "samples" in spec)
    generator = np.random.default_rng(1)
    for position, name in enumerate(samples):
        runs = run.row(name)
        for where, _ in runs:
            run.run_folder(path.name, name, where)
        times = np.array([value for _, value in runs])
        spread = generator.uniform(-0.15, 0.15, times.size)
        right.plot(position + spread, times, "o", markersize=3, color="0.25", alpha=0.6)
        right.annotate(f"{times.size} samples\n{times.min():.0f} to {times.max():.0f} ns",
                       (position, times.min()), xytext=(0, -8), textcoords="offset points",
                       ha="center", va="top", fontsize=7)
    right.set_xticks(range(len(samples)), [place(run.row(name)[0][0])[0] for name in samples])
    right.set_xlim(-0.6, len(samples) - 0.4)
    right.set_title("Under mismatch")

    limit = run.limit("ontime")
    for axis in (left, right):
        axis.axhline(limit, color=LIMIT, linestyle="--", label=f"limit {limit:.0f} ns" if axis is left else None)
        axis.grid(axis="y", alpha=0.3)
    left.set_ylim(0, max(value for row in decoupling.values() for value in row.values()) * 1.25)
    left.legend(loc="upper left", ncol=2)
    save(figure, run, path)


PLOTS = {"hbm.png": plot_hbm, "pulse_release.png": plot_pulse_release,
         "ramp.png": plot_ramp, "ontime.png": plot_ontime}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="folder of the whole signoff run")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder for the PNG files")
    arguments = parser.parse_args()

    run = Run(arguments.run, CONFIG)
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, draw in PLOTS.items():
        draw(run, arguments.out / name)

    # the run each plot came from, for the datasheet
    gds = run.report.get("inputs", {}).get("build/gds/trigger.gds", "unknown")
    print(f"run {relative(run.folder)}: signoff {run.report.get('version')}, verdict {run.report['verdict']}, "
          f"trigger.gds sha256 {gds[:12]}")
    for name in PLOTS:
        folders = [str(folder.relative_to(run.spec)) for folder in run.used[name]]
        print(f"{name}: {' '.join(dict.fromkeys(folders))}")


if __name__ == "__main__":
    main()
