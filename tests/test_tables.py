import os
from pathlib import Path

import pytest

import kit
import make_tables

TT_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
            "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
            "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
            "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
            "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
SWITCHES = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1"]


def kit_folder():
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")


def test_corners_come_from_the_lock():
    corners = kit.corners()
    assert list(corners) == ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_lowrc"]
    assert (corners["tt"].res, corners["tt"].cap, corners["tt"].temp) == ("typical", "typical", 27)
    assert (corners["ss_cold"].process, corners["ss_cold"].vdd, corners["ss_cold"].res) == ("ss", 1.62, "high")


def test_header_at_tt_matches_signoff():
    expected = SWITCHES + [f".include {kit_folder() / name}" for name in TT_FILES] + [".temp 27"]
    assert kit.header("tt").splitlines() == expected


def test_header_at_ss_cold_names_slow_models_and_high_passives():
    lines = kit.header("ss_cold").splitlines()
    changed = {"continuous/parameters_fet_tt.spice": "continuous/parameters_fet_ss.spice",
               "continuous/parameters_res_nom.spice": "continuous/parameters_res_high.spice",
               "continuous/parameters_cap_nom.spice": "continuous/parameters_cap_high.spice",
               "corners/tt.spice": "corners/ss.spice",
               "corners/tt/specialized_cells.spice": "corners/ss/specialized_cells.spice",
               "rescap/res_typical__cap_typical.spice": "rescap/res_high__cap_high.spice",
               "rescap/res_typical__cap_typical__lin.spice": "rescap/res_high__cap_high__lin.spice"}
    expected = [f".include {kit_folder() / changed.get(name, name)}" for name in TT_FILES]
    assert [line for line in lines if line.startswith(".include")] == expected
    assert lines[:5] == SWITCHES
    assert lines[-1] == ".temp -40"


def test_header_refuses_a_corner_outside_the_lock():
    with pytest.raises(kit.KitError, match="nokit_corner"):
        kit.header("nokit_corner")


def test_header_refuses_an_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="lacks"):
        kit.header("tt")


def test_header_refuses_a_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.header("tt")


def test_mos_junctions_follow_the_finger_formulas():
    single = kit.mos("a", "nfet_01v8", "d", "g", "s", "b", 2, 0.15)
    assert single.endswith("w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    fingers = kit.mos("b", "pfet_01v8", "d", "g", "s", "b", 25, 0.15, 5)
    assert fingers.endswith("nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74")
    even = kit.mos("c", "pfet_01v8", "d", "g", "s", "b", 20, 0.15, 4)
    assert even.endswith("nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74")


def test_run_returns_the_log_of_a_clean_deck(tmp_path):
    log = kit.run("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n", tmp_path)
    assert "v(b) = 5.000000e-01" in log
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("body", ["x1 a 0 nokit_device", "v1 a 0 1\nr1 a 0 1k\n.control\nop\nnokit_command\n.endc"])
def test_run_raises_on_a_deck_with_an_error(tmp_path, body):
    with pytest.raises(kit.KitError, match="ngspice failed"):
        kit.run(f"* broken\n{body}\n.end\n", tmp_path)


def test_run_raises_on_a_size_without_a_model_bin(tmp_path):
    deck = "* no bin\n" + kit.header("tt") + kit.mos("m", "pfet_01v8", "0", "0", "0", "0", 0.42, 40) + "\n.op\n.end\n"
    with pytest.raises(kit.KitError, match="valid modelname"):
        kit.run(deck, tmp_path)


def test_read_data_refuses_a_missing_file(tmp_path):
    with pytest.raises(kit.KitError):
        kit.read_data(tmp_path / "none.txt")


@pytest.mark.parametrize("name", ["thresholds.md", "gmid_nfet.md", "gmid_pfet.md", "mrest.md", "delay.md"])
def test_tables_are_written_by_the_generator(name):
    text = (make_tables.HERE / name).read_text()
    assert text.split("\n", 1)[0] == make_tables.GENERATED
    assert "|---|" in text
