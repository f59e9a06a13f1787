#!/usr/bin/env python3
"""Model against transistors from the runs of make model: on-time against the held rail, HBM rail."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rawfile  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def results(folder, corner):
    found = sorted((folder / "pulse").rglob(f"{corner}_*/model.json"))
    if not found:
        raise SystemExit(f"plot.py: no model.json of {corner} under {folder / 'pulse'}, "
                         f"run make model")
    return [(path, json.loads(path.read_text())) for path in found]


def ontime_plot(folder, output):
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    for corner in CORNERS:
        runs = results(folder, corner)
        colour = COLOURS[corner]
        curve = runs[0][1]
        axes.plot(curve["held"], np.array(curve["ontime"]) * 1e9, color=colour, lw=1.2,
                  label=f"{corner}, model")
        held = [run["pulse"]["vhold"] for _, run in runs]
        transistors = [run["pulse"]["transistors"] * 1e9 for _, run in runs]
        modelled = [run["pulse"]["model"] * 1e9 for _, run in runs]
        axes.plot(held, transistors, "o", color=colour, label=f"{corner}, transistors")
        axes.plot([run["pulse"]["vhold_model"] for _, run in runs], modelled, "x",
                  color=colour, ms=7)
    axes.axhline(400, color="0.4", ls="--", lw=0.8)
    axes.text(1.21, 420, "400 ns, the specification's least on-time", fontsize=7, color="0.3")
    axes.set_xlim(1.2, 1.9)
    axes.set_xlabel("held rail (V)")
    axes.set_ylabel("on-time (ns)")
    axes.set_title("On-time against the held rail: model (line, x) and transistors (o)",
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot.py: wrote {output} from {folder}")


def hbm_plot(folder, output):
    runs = [run for path, run in results(folder, "tt") if run["pulse"]["source"] == 5.0]
    if not runs:
        raise SystemExit("plot.py: no tt run of the model at the 5 V pulse")
    model_hbm = runs[0]["hbm"]
    # the hbm bench's rows also run at 100 pF, and the model's zap is at 10 pF
    raws = [raw for raw in sorted((folder / "hbm").rglob("hbm.raw"))
            if "cdomain" not in raw.parent.name]
    if len(raws) != 1:
        raise SystemExit(f"plot.py: expected one hbm.raw at 10 pF under {folder / 'hbm'}, "
                         f"found {len(raws)}")
    waves = rawfile.read(raws[0])

    figure, panels = plt.subplots(1, 2, figsize=(7, 3.5), dpi=100,
                                  gridspec_kw={"width_ratios": [1, 2]})
    for axes, stop in zip(panels, (3, 200)):
        axes.plot(waves["time"] * 1e9, waves["rail"], color="tab:blue", label="transistors")
        axes.plot(np.array(model_hbm["time"]) * 1e9, model_hbm["rail"], color="tab:orange",
                  ls="--", label="model")
        axes.set_xlim(0, stop)
        axes.set_xlabel("time (ns)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("rail (V)")
    panels[0].set_title("first 3 ns", fontsize=9)
    panels[1].set_title(f"2 kV HBM at tt, {model_hbm['cdomain'].replace('p', ' p')}F "
                        "domain decoupling", fontsize=9)
    panels[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot.py: wrote {output} from {raws[0].parent}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: plot.py FOLDER  (the output of make model)", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    ontime_plot(folder, ROOT / "doc" / "model_ontime.png")
    hbm_plot(folder, ROOT / "doc" / "model_hbm.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
