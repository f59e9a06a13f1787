import math
import sys
from pathlib import Path

import numpy as np
import pytest

import firing_slope as bench
from firing_slope import FiringError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import firing_slope_table as table  # noqa: E402
from firing_slope_table import TableError  # noqa: E402


def counted(peak):
    """peak_at from a function of the slope, with the slopes it was asked for."""
    asked = []

    def peak_at(slope):
        asked.append(slope)
        return peak(slope)
    return peak_at, asked


# bisection

def test_a_sharp_step_gives_one_bracket():
    peak_at, asked = counted(lambda slope: 0.05 if slope < 0.3 else 250.0)
    rest, fire, peaks = bench.firing_slopes(peak_at)
    assert rest < 0.3 <= fire
    assert fire / rest <= 1 + bench.RESOLUTION
    assert peaks[rest] == 0.05 and peaks[fire] == 250.0
    assert len(asked) == len(set(asked)) <= 2 + bench.STEPS


def test_a_partial_firing_gives_two_brackets():
    peak_at, _ = counted(lambda slope: 0.05 if slope < 0.2 else 10.0 if slope < 0.3 else 250.0)
    rest, fire, _ = bench.firing_slopes(peak_at)
    assert rest == pytest.approx(0.2, rel=bench.RESOLUTION) and rest < 0.2
    assert fire == pytest.approx(0.3, rel=bench.RESOLUTION) and fire >= 0.3


@pytest.mark.parametrize("peak, message", [
    (lambda slope: 5.0, "lower end"),
    (lambda slope: 0.5 if slope < 0.5 else 50.0, "upper end"),
])
def test_an_open_bracket_fails(peak, message):
    with pytest.raises(FiringError, match=message):
        bench.firing_slopes(counted(peak)[0])


def test_a_slope_at_rest_above_one_that_stirs_fails():
    # 0.2 to 0.25 V/ns stirs the clamp and 0.25 to 0.3 V/ns rests, which the fire bisection finds
    def peak(slope):
        return 0.05 if slope < 0.2 else 50.0 if slope < 0.25 else 0.5 if slope < 0.3 else 250.0
    with pytest.raises(FiringError, match="does not grow"):
        bench.firing_slopes(counted(peak)[0])


def test_the_bisection_is_bounded_by_its_steps():
    peak_at, asked = counted(lambda slope: 0.05 if slope < 0.3 else 250.0)
    with pytest.raises(FiringError, match="after 3 runs"):
        bench.bisect(peak_at, {0.05: 0.05, 1.0: 250.0}, lambda peak: peak > 1.0, steps=3)
    assert len(asked) == 3


# shapes and decks

@pytest.mark.parametrize("shape", ["linear", "cosine", "exponential"])
def test_peak_slew_of_each_shape(shape):
    time = np.linspace(0, 200, 200001)
    values = bench.SHAPES[shape](time)
    slew = np.max(np.diff(values) / np.diff(time))
    assert slew == pytest.approx(bench.SLEW_RATIOS[shape] * 1.98 / 20, rel=1e-3)
    assert values[-1] == pytest.approx(1.98, abs=1e-6)


def test_the_exponential_rises_from_10_to_90_percent_in_20_ns():
    level = {fraction: bench.TAU * math.log(1 / (1 - fraction)) for fraction in (0.1, 0.9)}
    values = bench.SHAPES["exponential"](np.array(list(level.values())))
    assert values == pytest.approx([0.198, 1.782])
    assert level[0.9] - level[0.1] == pytest.approx(20)


def test_deck_sets_slope_and_drops_the_cells():
    text = bench.deck(bench.DECK.read_text(), "/h/header.spice", "/h/cells.spice", 0.25)
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert ".include cells/trigger.spice" not in lines
    assert ".include cells/clamp.spice" in lines
    assert [line for line in lines if line.startswith(".param slope")] == [".param slope=0.25"]


def test_deck_with_a_shape_replaces_the_source():
    text = bench.deck(bench.DECK.read_text(), "h", "n", 1.98 / 20, "cosine")
    lines = text.splitlines()
    start = lines.index("Vramp src 0 pwl(0 0")
    body = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body += line[1:].split()
    assert body[-1] == ")"
    times = [float(word[:-1]) for word in body[:-1:2]]
    values = [float(word) for word in body[1:-1:2]]
    assert times[0] == 5 and times[-1] == pytest.approx(125)
    assert np.all(np.diff(times) > 0)
    assert values[times.index(15)] == pytest.approx(0.99, abs=1e-5)
    assert values[-1] == pytest.approx(1.98)


def test_deck_without_its_source_fails():
    template = bench.DECK.read_text().replace("Vramp ", "Vsupply ")
    with pytest.raises(FiringError, match="Vramp"):
        bench.deck(template, "h", "n", 0.2)


# table

FIGURES = {"slope_rest": 0.144, "slope_fire": 0.145, "ipeak_rest": 0.078, "ipeak_fire": 248,
           "slew_cosine_rest": 0.226, "slew_cosine_fire": 0.228, "slew_exponential_rest": 0.317,
           "slew_exponential_fire": 0.319, "ipeak_linear": 0.0604, "ipeak_cosine": 248,
           "ipeak_exponential": 0.0185, "runs": 14}


def write_run(runs, name, corners, folders, exit_code=0, netlist="trigger.schematic.spice"):
    (runs / f"{name}.command").write_text(
        f"signoff sim benches/firing_slope.toml firing_slope --samples 0 --corner {corners} "
        f"--out build/firing-slope/{name}\n")
    (runs / f"{name}.exit").write_text(f"{exit_code}\n")
    (runs / name / "netlists").mkdir(parents=True)
    (runs / name / "netlists" / netlist).write_text("")
    for folder, header, log in folders:
        path = runs / name / "spec" / "firing_slope" / folder
        path.mkdir(parents=True)
        (path / "header.spice").write_text(f"* {header}\n.temp 27\n")
        (path / "command.log").write_text(log)


def figure_log(**changes):
    return "".join(f"{name} = {value}\n" for name, value in {**FIGURES, **changes}.items())


def test_table_rows_in_corner_order_with_failures(tmp_path):
    write_run(tmp_path, "corners", "tt,ff_hot,ff_hot_lowrc", [
        ("ff_hot_lowrc", "ff_hot_lowrc", figure_log(slope_rest=0.256)),
        ("ff_hot", "ff_hot", "firing_slope.py: the clamp is not at rest at the lower end\n"),
        ("tt", "tt", figure_log(slope_rest=0.216)),
    ], exit_code=1)
    write_run(tmp_path, "crossing", "ss_hot", [
        ("ss_hot_temp_-40.0", "ss_hot temp=-40.0", figure_log(slope_rest=0.343))])
    output = tmp_path / "firing_slope.rst"

    assert table.main(tmp_path, output) == 1
    text = output.read_text()
    assert text.splitlines()[0].startswith(".. Generated by ``make firing-slope``")
    assert "SCHEMATIC=1" not in text
    assert "on the schematic trigger core" in text
    assert "--corner tt,ff_hot,ff_hot_lowrc" in text and "--corner ss_hot" in text
    rows = [line.split("* - ")[1] for line in text.splitlines() if "* - " in line]
    assert rows == ["Corner", "tt", "ff_hot_lowrc", "ss_hot at temp=-40"]
    assert "0.216" in text and "0.256" in text and "0.343" in text
    assert "- ff_hot: firing_slope.py: the clamp is not at rest at the lower end" in text
    assert "0.226 / 0.228" in text


def test_table_names_the_schematic_run(tmp_path):
    for name, corner in (("corners", "tt"), ("crossing", "ss_hot")):
        write_run(tmp_path, name, f"{corner} --schematic", [(corner, corner, figure_log())])
    assert table.main(tmp_path, tmp_path / "out.rst") == 0
    text = (tmp_path / "out.rst").read_text()
    assert text.startswith(".. Generated by ``make firing-slope SCHEMATIC=1``")
    assert "on the schematic trigger core" in text


def test_table_names_the_extracted_core(tmp_path):
    for name, corner in (("corners", "tt"), ("crossing", "ss_hot")):
        write_run(tmp_path, name, corner, [(corner, corner, figure_log())],
                  netlist="trigger.spice")
    assert table.main(tmp_path, tmp_path / "out.rst") == 0
    assert "the trigger core extracted from its layout" in (tmp_path / "out.rst").read_text()


@pytest.mark.parametrize("netlists, log, message", [
    (("trigger.spice", "trigger.schematic.spice"), figure_log(), "different netlists"),
    (("trigger.schematic.spice", "trigger.schematic.spice"), figure_log(slope_rest="x"),
     "unparsed line"),
])
def test_table_refuses_mixed_or_garbled_runs(tmp_path, netlists, log, message):
    for (name, corner), netlist in zip((("corners", "tt"), ("crossing", "ss_hot")), netlists):
        write_run(tmp_path, name, corner, [(corner, corner, log)], netlist=netlist)
    with pytest.raises(TableError, match=message):
        table.page([table.run_rows(tmp_path, name) for name in table.ORDER])


def test_table_without_runs_fails(tmp_path, capsys):
    assert table.main(tmp_path, tmp_path / "out.rst") == 1
    assert "make firing-slope" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()
