#!/usr/bin/env python3
"""The datasheet's generated sections, from the last whole signoff run of each configuration."""

import hashlib
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "tables"))
import area  # noqa: E402
from datasheet_plots import Run, read_config  # noqa: E402

SIGNOFF = ROOT / "build" / "signoff"
DATASHEET = ROOT / "doc" / "datasheet.rst"
CONFIGS = ["misfire_guard", "trigger"]
ONTIME_ROWS = ("ontime", "ontime_47p", "ontime_100p", "ontime_cold_fast_rc", "ontime_mc",
               "ontime_mc_short")

# what each bench runs on
NETLISTS = {
    "detect": "schematic blocks",
    "bias": "extracted core",
    "model": "model against the extracted core",
    "core": "extracted core",
}
ON_CLAMP = "extracted core, schematic BigFET"


class DatasheetError(Exception):
    pass


def read_json(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, run make signoff first")
    return json.loads(path.read_text())


def run_name(config):
    """The run as the datasheet names it: configuration, verdict, signoff version and a digest
    of the input files that report.json lists."""
    report = read_json(SIGNOFF / config / "report.json")
    if not report.get("verdict") or not report.get("inputs"):
        raise DatasheetError(f"{config}: report.json has no verdict or inputs")
    digest = hashlib.sha256(json.dumps(report["inputs"], sort_keys=True).encode()).hexdigest()
    return (f"`signoff run signoff/{config}.toml` (signoff {report.get('version', '?')}, "
            f"verdict {report['verdict']}, inputs {digest[:12]})")


def spec_rows(config):
    """Each row of a configuration and its included limits, by the words of its table."""
    specs, _ = read_config(ROOT / "signoff" / f"{config}.toml")
    return {row["about"]: row for row in specs.values()}


def table_rows(config):
    table = SIGNOFF / config / "spec" / "table.md"
    if not table.is_file():
        raise DatasheetError(f"{table} is missing, run make signoff first")
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not re.match(r"\|\s*Row\s*\|", lines[0]):
        raise DatasheetError(f"{table} has no row table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    return [dict(zip(header, (cell.strip() for cell in line.strip("|").split("|"))))
            for line in lines[2:]]


def margin(row, worst):
    if worst == "":
        return ""
    worst = float(worst)
    if "max" in row and "min" not in row:
        return f"{row['max'] - worst:.3g}"
    if "min" in row and "max" not in row:
        return f"{worst - row['min']:.3g}"
    return f"{min(worst - row['min'], row['max'] - worst):.3g}"


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def rows_section():
    parts = []
    for config in CONFIGS:
        rows = spec_rows(config)
        body = []
        for entry in table_rows(config):
            row = rows.get(entry["Row"])
            if row is None:
                raise DatasheetError(f"{config}: no row is about '{entry['Row']}'")
            bench = row["figure"].split(".")[0]
            netlist = NETLISTS.get(bench, ON_CLAMP)
            body.append([entry["Row"], entry["Limit"], entry["Worst"], entry["Unit"],
                         entry["Where"], margin(row, entry["Worst"]), netlist, entry["Status"]])
        title = {"misfire_guard": "The clamp", "trigger": "The trigger core alone"}[config]
        parts.append(f"From {run_name(config)}.\n\n" + list_table(
            title, ["Row", "Limit", "Worst", "Unit", "Where", "Margin", "Netlist", "Status"], body,
            [30, 8, 8, 4, 12, 8, 12, 12]))
    return "\n\n".join(parts)


def transistor_figure(run, name, where):
    found = [value for place, value in run.row(name) if place == where]
    if len(found) != 1:
        raise DatasheetError(f"values.csv has {len(found)} values of {name} at '{where}'")
    return found[0]


def model_section(run):
    ontimes, others = [], []
    for name in ("model_ontime", "model_ontime_100p"):
        for where, _ in run.row(name):
            pulse_run = read_json(run.run_folder("model", name, where) / "model.json")
            pulse = pulse_run["pulse"]
            error = abs(pulse["model"] - pulse["transistors"]) / pulse["transistors"] * 100
            ontimes.append([where, f"{pulse['vhold']:.3f}", f"{pulse['vhold_model']:.3f}",
                            f"{pulse['transistors'] * 1e9:.0f}", f"{pulse['model'] * 1e9:.0f}",
                            f"{error:.1f}"])
            if name != "model_ontime":
                continue
            others.append([
                where,
                f"{transistor_figure(run, 'hbm_2kv', f'{where} vzap=2000'):.2f}",
                f"{pulse_run['hbm']['vpeak']:.2f}",
                f"{transistor_figure(run, 'ramp', where) * 1e3:.3g}",
                f"{pulse_run['ramp']['ipeak'] * 1e6:.3g}",
                f"{transistor_figure(run, 'noise', where) * 1e3:.3g}",
                f"{pulse_run['noise']['ipeak'] * 1e6:.3g}",
            ])
    return "\n\n".join([
        f"From {run_name('misfire_guard')}, bench model, and the rows hbm_2kv, ramp and noise "
        "of the same run.",
        list_table("On-time on the 5 V / 50 Ohm pulse, transistors and model",
                   ["Corner", "Held rail (V)", "Model (V)", "On-time (ns)", "Model (ns)",
                    "Error (%)"], ontimes),
        list_table("HBM peak, ramp and noise currents, transistors and model",
                   ["Corner", "2 kV HBM peak (V)", "Model (V)", "Ramp current (uA)",
                    "Model (uA)", "Noise current (uA)", "Model (uA)"], others),
    ])


def area_section(run):
    rows = [(name, where, value) for name in ONTIME_ROWS for where, value in run.row(name)]
    name, where, value = min(rows, key=lambda row: row[2])
    origin = (f"the shortest on-time of any on-time row in {run_name('misfire_guard')}, "
              f"row {name} at {where}")
    return area.area_section(round(value), origin).rstrip()


def replace(text, name, body):
    start = f".. begin {name}: written by make results (doc/datasheet.py)"
    end = f".. end {name}"
    if text.count(start) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{DATASHEET} lacks exactly one pair of '{name}' markers")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return head + start + "\n\n" + body + "\n\n" + end + tail


def main():
    try:
        text = DATASHEET.read_text()
        text = replace(text, "rows", rows_section())
        run = Run(SIGNOFF / "misfire_guard", ROOT / "signoff" / "misfire_guard.toml")
        text = replace(text, "model", model_section(run))
        text = replace(text, "area", area_section(run))
    except (DatasheetError, area.AreaError, OSError) as error:
        raise SystemExit(f"datasheet.py: {error}")
    DATASHEET.write_text(text)
    print(f"wrote the generated sections of {DATASHEET}")


if __name__ == "__main__":
    main()
