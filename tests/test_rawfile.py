import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawfile
from rawfile import RawFileError

CASES = Path(__file__).parent / "cases"


def edited(tmp_path, case, old, new, count=1):
    data = (CASES / case).read_bytes()
    assert data.count(old) >= count, f"{old!r} not found in {case}"
    path = tmp_path / case
    path.write_bytes(data.replace(old, new, count))
    return path


def binary_start(case):
    data = (CASES / case).read_bytes()
    return data, data.index(b"Binary:\n") + len(b"Binary:\n")


# formats

def test_binary_and_ascii_agree():
    binary = rawfile.read(CASES / "format_binary.raw")
    text = rawfile.read(CASES / "format_ascii.raw")
    assert list(binary) == ["time", "rail", "gate", "ichan"]
    assert list(text) == list(binary)
    for name in binary:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-14, atol=0)


def test_known_values():
    waves = rawfile.read(CASES / "format_binary.raw")
    assert waves["time"].size == 20
    assert waves["time"][1] == pytest.approx(1e-9)
    assert waves["rail"][5] == pytest.approx(1.8)
    assert waves["gate"][4] == pytest.approx(0.3)
    assert waves["ichan"][5] == pytest.approx(-2e-3)


def test_names_are_lowered(tmp_path):
    path = edited(tmp_path, "format_ascii.raw", b"v(gate)", b"V(GATE)")
    assert "gate" in rawfile.read(path)


def test_shared_name_keeps_wrappers(tmp_path):
    path = edited(tmp_path, "format_ascii.raw", b"v(gate)", b"i(rail)")
    assert list(rawfile.read(path)) == ["time", "v(rail)", "i(rail)", "ichan"]


def test_plain_name_strips_one_wrapper():
    assert rawfile.plain_name("v(rail)") == "rail"
    assert rawfile.plain_name("i(ichan)") == "ichan"
    assert rawfile.plain_name("v(v-sweep)") == "v-sweep"
    assert rawfile.plain_name("v(v(x))") == "v(x)"
    assert rawfile.plain_name("Time") == "time"


# plots

def test_last_plot_is_the_default():
    waves = rawfile.read(CASES / "three_plots.raw")
    assert np.all(waves["rail"] == 2.0)


def test_plot_by_name():
    waves = rawfile.read(CASES / "three_plots.raw", plot="DC transfer characteristic")
    assert list(waves) == ["v-sweep", "on"]
    np.testing.assert_allclose(waves["on"], 1.8 - waves["v-sweep"])
    waves = rawfile.read(CASES / "three_plots.raw", plot="transient analysis")
    assert np.all(waves["rail"] == 2.0)


def test_plots_in_file_order():
    plots = rawfile.read_plots(CASES / "three_plots.raw")
    assert [name for name, _ in plots] == [
        "Transient Analysis", "DC transfer characteristic", "Transient Analysis"]
    assert np.all(plots[0][1]["rail"] == 1.0)


def test_unknown_plot_fails():
    with pytest.raises(RawFileError, match="no plot named"):
        rawfile.read(CASES / "three_plots.raw", plot="AC Analysis")


# broken files

def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("content", [b"", b"\n \n"])
def test_empty_file_fails(tmp_path, content):
    path = tmp_path / "empty.raw"
    path.write_bytes(content)
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(path)


@pytest.mark.parametrize("case, old, new, message", [
    ("format_ascii.raw", b"Title:", b"Tilte:", "unparsed header"),
    ("format_ascii.raw", b"Flags: real\n", b"Flags: real\nColour: blue\n", "unknown header"),
    ("format_ascii.raw", b"Flags: real\n", b"Flags real\n", "unparsed header"),
    ("format_ascii.raw", b"No. Points: 20", b"No. Points: twenty", "no. points"),
    ("format_ascii.raw", b"No. Points: 20", b"No. Points: 0", "nothing to read"),
    ("format_ascii.raw", b"\t2\tv(gate)", b"\t7\tv(gate)", "variable line"),
    ("format_ascii.raw", b"v(gate)", b"v(rail)", "same name"),
    ("format_ascii.raw", b"Flags: real", b"Flags: complex", "unsupported flags"),
    ("format_binary.raw", b"Flags: real", b"Flags: real unpadded", "unsupported flags"),
    ("format_binary.raw", b"Plotname: Transient Analysis\n", b"", "plot name"),
    ("format_binary.raw", b"No. Points: 20", b"Dimensions: 4,5\nNo. Points: 20",
     "multi-dimensional"),
])
def test_garbled_header_fails(tmp_path, case, old, new, message):
    with pytest.raises(RawFileError, match=message):
        rawfile.read(edited(tmp_path, case, old, new))


def test_header_without_data_section_fails(tmp_path):
    data = (CASES / "format_ascii.raw").read_bytes()
    path = tmp_path / "header.raw"
    path.write_bytes(data[:data.index(b"Values:")])
    with pytest.raises(RawFileError, match="data section"):
        rawfile.read(path)


def test_binary_point_count_too_high_fails(tmp_path):
    path = edited(tmp_path, "format_binary.raw", b"No. Points: 20", b"No. Points: 21")
    with pytest.raises(RawFileError, match="truncated binary block"):
        rawfile.read(path)


def test_binary_point_count_too_low_fails(tmp_path):
    path = edited(tmp_path, "format_binary.raw", b"No. Points: 20", b"No. Points: 19")
    with pytest.raises(RawFileError, match="point count disagrees"):
        rawfile.read(path)


@pytest.mark.parametrize("points", [b"19", b"21"])
def test_ascii_point_count_disagreeing_fails(tmp_path, points):
    path = edited(tmp_path, "format_ascii.raw", b"No. Points: 20", b"No. Points: " + points)
    with pytest.raises(RawFileError, match="point count disagrees"):
        rawfile.read(path)


def test_truncated_binary_fails(tmp_path):
    data = (CASES / "format_binary.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-5])
    with pytest.raises(RawFileError, match="truncated binary block"):
        rawfile.read(path)


def test_truncated_ascii_fails(tmp_path):
    lines = (CASES / "format_ascii.raw").read_bytes().splitlines(keepends=True)
    path = tmp_path / "cut.raw"
    path.write_bytes(b"".join(lines[:-2]))
    with pytest.raises(RawFileError, match="point count disagrees"):
        rawfile.read(path)


def test_ascii_cut_inside_last_value_fails(tmp_path):
    data = (CASES / "format_ascii.raw").read_bytes()
    assert data.endswith(b"e-04\n\n")
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-3])
    with pytest.raises(RawFileError, match="truncated values section"):
        rawfile.read(path)


def test_garbled_ascii_value_fails(tmp_path):
    data = (CASES / "format_ascii.raw").read_bytes()
    values = data.index(b"Values:")
    path = tmp_path / "garbled.raw"
    path.write_bytes(data[:values] + data[values:].replace(b"e-09", b"x-09", 1))
    with pytest.raises(RawFileError, match="unparsed value"):
        rawfile.read(path)


def test_misnumbered_ascii_point_fails(tmp_path):
    path = edited(tmp_path, "format_ascii.raw", b"\n 3\t", b"\n 4\t")
    with pytest.raises(RawFileError, match="point 3"):
        rawfile.read(path)


def test_nan_in_binary_fails(tmp_path):
    data, start = binary_start("format_binary.raw")
    path = tmp_path / "nan.raw"
    nan = np.array([np.nan], "<f8").tobytes()
    path.write_bytes(data[:start + 8 * 6] + nan + data[start + 8 * 7:])
    with pytest.raises(RawFileError, match=r"NaN or inf in vector 'v\(gate\)'"):
        rawfile.read(path)


def test_inf_in_ascii_fails(tmp_path):
    path = edited(tmp_path, "format_ascii.raw", b"1.800000000000000e+00", b"inf")
    with pytest.raises(RawFileError, match=r"NaN or inf in vector 'v\(rail\)'"):
        rawfile.read(path)


def test_decreasing_time_fails(tmp_path):
    data, start = binary_start("format_binary.raw")
    path = tmp_path / "time.raw"
    late = np.array([5e-9], "<f8").tobytes()
    path.write_bytes(data[:start + 8 * 4 * 3] + late + data[start + 8 * 4 * 3 + 8:])
    with pytest.raises(RawFileError, match="time decreases"):
        rawfile.read(path)


def test_garbage_after_last_plot_fails(tmp_path):
    path = tmp_path / "tail.raw"
    path.write_bytes((CASES / "format_binary.raw").read_bytes() + b"\x01\x02garbage\n")
    with pytest.raises(RawFileError, match="bytes follow"):
        rawfile.read(path)


# ngspice output and generated cases

DECK = """raw reader check
vdd vdd 0 pulse(0 1.8 1n 1n 1n 5n 20n)
vsense vdd a 0
r1 a x 1k
c1 x 0 1p
vh hold 0 0.9
rh hold 0 1k
.control
set num_threads=1
tran 0.1n 10n
let rail = v(vdd)
let ichan = i(vsense)
write written_binary.raw rail ichan
set filetype=ascii
write written_ascii.raw rail ichan
set filetype=binary
dc vh 0 1.8 0.6
let on = v(hold)
set appendwrite
write written_binary.raw on
.endc
.end
"""

BATCH = """raw reader batch check
vdd vdd 0 pulse(0 1.8 1n 1n 1n 5n 20n)
r1 vdd x 1k
c1 x 0 1p
.options num_threads=1 filetype=ascii
.tran 0.1n 10n
.end
"""


def test_ngspice_files(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "write.cir").write_text(DECK)
    (tmp_path / "batch.cir").write_text(BATCH)
    for command in (["ngspice", "-b", "write.cir"],
                    ["ngspice", "-b", "-r", "batch.raw", "batch.cir"]):
        subprocess.run(command, cwd=tmp_path, check=True, capture_output=True, timeout=60)

    binary = rawfile.read(tmp_path / "written_binary.raw", plot="Transient Analysis")
    text = rawfile.read(tmp_path / "written_ascii.raw")
    assert list(binary) == ["time", "rail", "ichan"]
    for name in binary:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-12, atol=1e-30)
    assert binary["rail"].max() == pytest.approx(1.8)
    assert binary["ichan"].min() < 0

    sweep = rawfile.read(tmp_path / "written_binary.raw")
    np.testing.assert_allclose(sweep["v-sweep"], [0, 0.6, 1.2, 1.8])
    np.testing.assert_allclose(sweep["on"], sweep["v-sweep"])

    batch = rawfile.read(tmp_path / "batch.raw")
    assert list(batch) == ["time", "v(vdd)", "x", "i(vdd)"]
    assert batch["v(vdd)"].max() == pytest.approx(1.8)


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)],
                   check=True, capture_output=True, timeout=60)
    generated = sorted(path.name for path in tmp_path.glob("*.raw"))
    committed = sorted(path.name for path in CASES.glob("*.raw"))
    assert generated == committed
    for name in generated:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
        assert (CASES / name).stat().st_size < 50_000, name
