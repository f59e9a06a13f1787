import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "measure.py"


def pwl(time, *corners):
    xs, ys = zip(*corners)
    return np.interp(time, xs, ys)


def nanoseconds(stop, step=0.5):
    return np.arange(round(stop / step) + 1) * step


def waves(time, **vectors):
    """Waveforms on a time axis in ns, stored in seconds as the reader returns them."""
    return {"time": time * 1e-9, **vectors}


def run(bench, folder=None, env=None):
    arguments = [sys.executable, str(SCRIPT), bench] + ([str(folder)] if folder else [])
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env or {})
    return subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        result[name] = float(value)
    return result


def folder_with(tmp_path, **files):
    """Copies cases to the names a bench expects; bytes are written as given."""
    for target, case in files.items():
        path = tmp_path / f"{target}.raw"
        if isinstance(case, bytes):
            path.write_bytes(case)
        else:
            shutil.copy(CASES / case, path)
    return tmp_path


def edited(case, old, new):
    data = (CASES / case).read_bytes()
    assert old in data
    return data.replace(old, new, 1)


def garbled(case):
    return edited(case, b"No. Variables: ", b"No. Variables: x")


# waveform functions

def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 2.0, 0.0])
    assert measure.crossings(time, signal, 0.5, rising=True) == pytest.approx([0.25])
    assert measure.crossings(time, signal, 0.5, rising=False) == pytest.approx([1.75])


def test_crossings_ignore_the_other_edge():
    time = np.array([0.0, 1.0])
    assert measure.crossings(time, np.array([2.0, 0.0]), 1.0, rising=True).size == 0
    assert measure.crossings(time, np.array([0.0, 2.0]), 1.0, rising=False).size == 0


def test_touching_the_level_is_not_a_rise():
    time = np.arange(4.0)
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, signal, 1.0, rising=True).size == 0
    assert measure.crossings(time, signal, 1.0, rising=False) == pytest.approx([2.0])


def test_first_above():
    time = np.arange(5.0)
    signal = np.array([0.0, 2.0, 0.0, 0.0, 2.0])
    assert measure.first_above(time, signal, 1.0) == pytest.approx(0.5)
    assert measure.first_above(time, signal, 1.0, after=1.2) == pytest.approx(1.2)
    assert measure.first_above(time, signal, 1.0, after=2.0) == pytest.approx(3.5)
    assert measure.first_above(time, signal, 3.0) is None


def test_last_fall():
    time = nanoseconds(10)
    # falls through 1.0 at 2 ns and again, for good, at 7 ns
    signal = pwl(time, (0, 2.0), (2, 1.0), (3, 0.0), (5, 2.0), (7, 1.0), (10, 0.0))
    assert measure.last_fall(time, signal, 1.0) == pytest.approx(7.0)
    assert measure.last_fall(time, 2.0 - signal, 1.0) is None
    assert measure.last_fall(time, np.zeros(time.size), 1.0) == time[0]


def test_next_crossing_is_strictly_later():
    time = np.arange(5.0)
    signal = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert measure.next_crossing(time, signal, 1.0, True, after=0.5) == pytest.approx(2.5)
    assert measure.next_crossing(time, signal, 1.0, False, after=3.5) is None


def test_window_interpolates_its_ends():
    times, values = measure.window(np.arange(4.0), np.array([0.0, 1.0, 3.0, 3.0]), 0.5, 1.5)
    assert times == pytest.approx([0.5, 1.0, 1.5])
    assert values == pytest.approx([0.5, 1.0, 2.0])


@pytest.mark.parametrize("signal, expected", [
    ([0, 4, 0, 2, 0], 4),
    ([0, 2, 0, 4, 0], 4),
    ([0, 3, 0, -5, 0], 5),
    ([0, -5, 0, 3, 0], 5),
])
def test_peak_either_order(signal, expected):
    assert measure.peak(np.arange(5.0), np.array(signal, float)) == expected


def test_peak_in_a_window():
    signal = np.array([0.0, 9.0, 0.0, 2.0, 0.0])
    assert measure.peak(np.arange(5.0), signal, start=2.0) == 2.0
    assert measure.peak(np.arange(5.0), signal, stop=0.5) == 4.5


def test_mean_weights_by_time():
    # dense steps where the value is high, so a plain average of samples gives 2.96
    time = np.concatenate(([0.0, 1.0], np.linspace(1.01, 2.0, 100)))
    signal = np.where(time > 1.0, 3.0, 1.0)
    assert np.mean(signal) == pytest.approx(2.96, abs=0.01)
    assert measure.mean(time, signal, 0.0, 2.0) == pytest.approx((1 + 0.02 + 2.97) / 2)
    assert measure.mean(time, signal, 0.5, 1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("rail, expected", [
    ([(0, 0), (1, 2), (5, 2), (7, 1)], 2.0),
    ([(0, 0), (2, 1), (5, 1), (6, -2)], 3.0),
])
def test_slope_either_sign(rail, expected):
    time = nanoseconds(10, 0.1) * 1e-9
    rate = measure.slope(time, pwl(time * 1e9, *rail), 1e-9)
    assert np.max(np.abs(rate)) * 1e-9 == pytest.approx(expected)


def test_slope_from_a_start():
    time = nanoseconds(10, 0.1) * 1e-9
    rail = pwl(time * 1e9, (0, 0), (1, 2), (5, 2), (7, 1))
    rate = measure.slope(time, rail, 1e-9, start=3e-9)
    assert np.max(np.abs(rate)) * 1e-9 == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.slope(time, rail, 1e-9, start=9.5e-9)


# hbm

def hbm_waves(gate, rail=((0, 0), (5, 4.0), (400, 1.8))):
    time = nanoseconds(400)
    return waves(time, rail=pwl(time, *rail), gate=pwl(time, *gate),
                 vhbm=pwl(time, (0, 2000), (400, 0)))


# The gate t - 2 rises through half the rail 0.4 t at 10/3 ns. It falls as
# 2.5 - 0.25 x (x = t - 200 ns) through half the rail 2.0 - 1.1 (195 + x) / 395.
HBM_FALL = 200 + (0.5 + 1.1 * 195 / 395) / (0.25 - 1.1 / 395)
HBM_GATE = [(0, 0), (2, 0), (4.5, 2.5), (200, 2.5), (210, 0), (400, 0)]


def test_hbm_known():
    result, notes = measure.measure_hbm(hbm_waves(HBM_GATE))
    assert result["vpeak"] == pytest.approx(4.0)
    assert result["onset"] == pytest.approx(3.5 - 1.25)
    assert result["hold"] == pytest.approx(HBM_FALL - 10 / 3)
    assert result["vhbm_release"] == pytest.approx(2000 * (1 - HBM_FALL / 400))
    assert notes == []


def test_hbm_gate_before_rail_gives_zero_onset():
    result, _ = measure.measure_hbm(hbm_waves([(0, 0), (0.5, 2.5), (200, 2.5), (210, 0)],
                                              rail=[(0, 0), (10, 4.0), (400, 1.8)]))
    assert result["onset"] == 0.0


def test_hbm_start_noise_is_not_a_rise():
    # the gate sits a hair above a zero rail at the start
    result, _ = measure.measure_hbm(hbm_waves([(0, 1e-6), (2, 1e-6)] + HBM_GATE[2:]))
    assert result["hold"] == pytest.approx(HBM_FALL - 10 / 3, rel=1e-5)


@pytest.mark.parametrize("gate, rail, message", [
    ([(0, 0), (10, 1.4), (400, 1.4)], [(0, 0), (5, 4.0), (400, 1.8)], "1.5 V"),
    ([(0, 0), (10, 1.8), (400, 1.8)], [(0, 0), (5, 4.0), (400, 4.0)], "half the rail"),
    ([(0, 0), (10, 0.9), (400, 0.9)], [(0, 0), (5, 0.9), (400, 0.9)], "1.0 V"),
])
def test_hbm_not_exercised_fails(gate, rail, message):
    with pytest.raises(MeasureError, match=message):
        measure.measure_hbm(hbm_waves(gate, rail))


# pulse

def pulse_waves(gate, rail=((0, 0), (10, 3.0), (2010, 3.0), (2020, 0), (2500, 0)),
                source=((0, 0), (10, 5), (2010, 5), (2020, 0), (2500, 0))):
    time = nanoseconds(2500)
    return waves(time, src=pwl(time, *source), rail=pwl(time, *rail), gate=pwl(time, *gate))


def test_pulse_start_noise_is_not_a_rise():
    # gate a hair above half of a near-zero rail, then the real rise at 100 ns
    result, notes = measure.measure_pulse(pulse_waves(
        [(0, 1e-4), (1, 1e-4), (2, 0), (100, 0), (101, 3.0), (600, 3.0), (601, 0)]))
    # gate 3 (t - 100) meets half the rail 1.5 V at 100.5 ns, falls through it at 600.5 ns
    assert result["ontime"] == pytest.approx(500.0)
    assert notes == []


def test_pulse_swapped_gate_gives_the_later_rise():
    # gate held low during the first 700 ns and high after, the inverse of a clamp
    result, notes = measure.measure_pulse(pulse_waves(
        [(0, 0), (700, 0), (701, 3.0), (2500, 3.0)]))
    assert result["ontime"] == pytest.approx(2010.5 - 700.5)
    assert len(notes) == 1 and "lower bound" in notes[0]


def test_pulse_fall_after_pulse_end_is_a_lower_bound():
    result, notes = measure.measure_pulse(pulse_waves(
        [(0, 0), (100, 0), (101, 3.0), (2030, 3.0), (2031, 0)],
        rail=[(0, 0), (10, 3.0), (2500, 3.0)]))
    assert result["ontime"] == pytest.approx(2010.5 - 100.5)
    assert "lower bound" in notes[0]


def test_pulse_rise_after_the_pulse_fails():
    with pytest.raises(MeasureError, match="before the pulse end"):
        measure.measure_pulse(pulse_waves([(0, 0), (2100, 0), (2101, 3.0), (2500, 3.0)],
                                          rail=[(0, 0), (10, 3.0), (2500, 3.0)]))


def test_pulse_without_an_end_fails():
    with pytest.raises(MeasureError, match="95%"):
        measure.measure_pulse(pulse_waves([(0, 0), (100, 0), (101, 3.0), (600, 3.0), (601, 0)],
                                          source=[(0, 0), (10, 5), (2500, 5)]))


# release

def release_waves(gate, rail=((0, 0), (100, 0), (101, 1.2), (1550, 1.0), (1570, 1.98),
                              (8000, 1.98)),
                  trig=((0, 0), (8000, 0))):
    time = nanoseconds(8000, 1.0)
    return waves(time, src=pwl(time, (0, 0), (100, 0), (101, 1.98), (8000, 1.98)),
                 rail=pwl(time, *rail), gate=pwl(time, *gate), trig=pwl(time, *trig))


def test_release_recovery_starts_after_the_first_peak():
    # a later, larger bump of the gate must not set the recovery level
    gate = [(0, 0), (101, 0), (103, 1.6), (1500, 1.6), (1600, 0.1), (2000, 0.1),
            (2010, 1.9), (2020, 0.1), (8000, 0.1)]
    trig = [(0, 0), (1505, 0), (1506, 0.9), (1507, 0), (1560, 0), (1561, 0.6), (1562, 0),
            (8000, 0)]
    result, notes = measure.measure_release(release_waves(gate, trig=trig))
    # the gate leaves its held 1.6 V through 1.44 V at 1510.7 ns, so the 0.9 V trig blip
    # is before recovery
    assert result["trig"] == pytest.approx(0.6)
    assert result["slope"] == pytest.approx(0.049)
    assert result["tfall"] == pytest.approx((2020 - 0.2 * 10 / 1.8 - 100.01) * 1e-3)
    assert notes == []


def test_release_slope_counts_the_rising_rail_only():
    gate = [(0, 0), (101, 0), (103, 1.6), (1500, 1.6), (1600, 0.1), (8000, 0.1)]
    falling = [(0, 0), (100, 0), (101, 1.2), (1550, 1.0), (1570, 1.98), (3000, 1.98),
               (3001, 1.88), (3010, 1.98), (8000, 1.98)]
    result, _ = measure.measure_release(release_waves(gate, rail=falling))
    # the 0.1 V/ns fall at 3000 ns is a re-fire, not the recovery
    assert result["slope"] == pytest.approx(0.049)


def test_release_slope_takes_the_later_larger_rise():
    gate = [(0, 0), (101, 0), (103, 1.6), (1500, 1.6), (1600, 0.1), (8000, 0.1)]
    rail = [(0, 0), (100, 0), (101, 1.2), (1550, 1.0), (1600, 1.2), (1620, 1.98),
            (8000, 1.98)]
    result, _ = measure.measure_release(release_waves(gate, rail=rail))
    # 0.004 V/ns first, then 0.039 V/ns
    assert result["slope"] == pytest.approx(0.039)


def test_release_recovery_while_the_gate_is_still_high():
    # The gate is held at 0.75 V after a 1.0 V first peak and leaves that level at
    # 2500 ns. The rail recovers at 0.146 V/ns while the gate is still above 0.5 V,
    # and trig blips to 0.2 V there.
    gate = [(0, 0), (101, 0), (103, 1.0), (110, 0.75), (2500, 0.75), (2510, 0.55),
            (2600, 0.1), (8000, 0.1)]
    rail = [(0, 0), (100, 0), (101, 1.25), (2505, 1.25), (2510, 1.98), (8000, 1.98)]
    trig = [(0, 0), (2506, 0), (2507, 0.2), (2508, 0), (8000, 0)]
    result, notes = measure.measure_release(release_waves(gate, rail=rail, trig=trig))
    assert result["slope"] == pytest.approx(0.73 / 5)
    assert result["trig"] == pytest.approx(0.2)
    assert result["tfall"] == pytest.approx((2510 + 0.25 / 0.45 * 90 - 100.01) * 1e-3)
    assert notes == []


def test_release_gate_above_threshold_at_end_is_a_lower_bound():
    gate = [(0, 0), (101, 0), (103, 1.6), (1500, 1.6), (1600, 0.5), (8000, 0.5)]
    result, notes = measure.measure_release(release_waves(gate))
    assert result["tfall"] == pytest.approx((8000 - 100.01) * 1e-3)
    assert "lower bound" in notes[0]


def test_release_never_fired_fails():
    gate = [(0, 0), (101, 0), (103, 0.25), (8000, 0.25)]
    with pytest.raises(MeasureError, match="never fired"):
        measure.measure_release(release_waves(gate))


@pytest.mark.parametrize("gate", [
    [(0, 0), (101, 0), (103, 1.6), (8000, 1.6)],
    [(0, 0), (7000, 0), (7001, 1.6), (8000, 1.6)],
])
def test_release_held_gate_is_a_lower_bound_without_recovery(gate):
    result, notes = measure.measure_release(release_waves(gate))
    assert result == {"tfall": pytest.approx((8000 - 100.01) * 1e-3)}
    assert "never leaves its held level" in notes[0]


# powered zap

ZAP_RAIL = [(0, 0), (1000, 1.8), (3000, 1.8), (3000.5, 3.9), (3002, 1.2), (3040, 1.2),
            (3045, 4.2), (3047, 1.0), (3600, 0.9), (3650, 2.2), (4000, 1.8), (8000, 1.8)]
ZAP_GATE = [(0, 0), (3000.2, 0), (3001, 2.0), (3040, 1.2), (3600, 0.9), (3620, 0), (8000, 0)]


def powered_zap_waves(gate=ZAP_GATE, rail=ZAP_RAIL, relay=((0, 0), (3000, 0), (3001, 2000)),
                      source=((0, 0), (1000, 1.8), (8000, 1.8))):
    time = nanoseconds(8000)
    return waves(time, src=pwl(time, *source), rail=pwl(time, *rail), gate=pwl(time, *gate),
                 relay=pwl(time, *relay, (8000, relay[-1][1])))


# The relay passes 1% of 2000 V at 3000.01 ns. The gate falls through 0.3 V at
# 3613.3 ns, and the rail falls back through 1.89 V at 3650 + 0.31 / 0.4 x 350 ns.
ZAP = 3000.01
ZAP_RAIL_BACK = 3650 + 0.31 / 0.4 * 350


def test_powered_zap_known():
    result, notes = measure.measure_powered_zap(powered_zap_waves())
    assert result["vpeak"] == pytest.approx(4.2)
    assert result["tsettle"] == pytest.approx((ZAP_RAIL_BACK - ZAP) * 1e-3)
    assert notes == []


@pytest.mark.parametrize("bumps, expected", [
    ([(3045, 4.6), (3047, 1.0), (3100, 1.0), (3105, 3.1)], 4.6),
    ([(3045, 3.1), (3047, 1.0), (3100, 1.0), (3105, 4.6)], 4.6),
])
def test_powered_zap_peak_either_order(bumps, expected):
    rail = [(0, 0), (1000, 1.8), (3000, 1.8), (3001, 2.5), (3002, 1.2), (3040, 1.2)] + bumps + [
        (3107, 1.0), (3600, 0.9), (3650, 1.8), (8000, 1.8)]
    result, _ = measure.measure_powered_zap(powered_zap_waves(rail=rail))
    assert result["vpeak"] == pytest.approx(expected)


def test_powered_zap_gate_later_than_rail():
    # rail back at 3650 ns, gate through 0.3 V at 4100 + 0.2 x 100 / 0.5 ns
    rail = [(0, 0), (1000, 1.8), (3000, 1.8), (3001, 3.0), (3002, 1.0), (3600, 1.0),
            (3650, 1.8), (8000, 1.8)]
    gate = [(0, 0), (3000.2, 0), (3001, 1.0), (4100, 0.5), (4200, 0), (8000, 0)]
    result, _ = measure.measure_powered_zap(powered_zap_waves(gate=gate, rail=rail))
    assert result["tsettle"] == pytest.approx((4140 - ZAP) * 1e-3)


def test_powered_zap_rail_later_than_gate():
    # gate through 0.3 V at 3613.3 ns, rail through 1.71 V at 4500 + 0.81 / 0.9 x 100 ns
    rail = [(0, 0), (1000, 1.8), (3000, 1.8), (3001, 3.0), (3002, 0.9), (4500, 0.9),
            (4600, 1.8), (8000, 1.8)]
    result, _ = measure.measure_powered_zap(powered_zap_waves(rail=rail))
    assert result["tsettle"] == pytest.approx((4590 - ZAP) * 1e-3)


def test_powered_zap_refire_gives_the_later_fall():
    # the gate drops below 0.3 V at 3613.3 ns, fires again at 5000 ns and falls at 5510 ns
    gate = ZAP_GATE[:-1] + [(5000, 0), (5010, 1.5), (5500, 0.6), (5520, 0), (8000, 0)]
    result, notes = measure.measure_powered_zap(powered_zap_waves(gate=gate))
    assert result["tsettle"] == pytest.approx((5510 - ZAP) * 1e-3)
    assert notes == []


def test_powered_zap_rail_above_the_supply_is_not_back():
    # the rail overshoots to 2.2 V, so it is back only when it falls through 1.89 V
    gate = [(0, 0), (3000.2, 0), (3001, 2.0), (3040, 0.5), (3050, 0), (8000, 0)]
    rail = [(0, 0), (1000, 1.8), (3000, 1.8), (3001, 3.0), (3040, 2.2), (4000, 2.2),
            (4100, 1.8), (8000, 1.8)]
    result, _ = measure.measure_powered_zap(powered_zap_waves(gate=gate, rail=rail))
    assert result["tsettle"] == pytest.approx((4077.5 - ZAP) * 1e-3)


@pytest.mark.parametrize("gate, rail", [
    ([(0, 0), (3000.2, 0), (3001, 1.0), (8000, 1.0)], ZAP_RAIL),
    (ZAP_GATE, [(0, 0), (1000, 1.8), (3000, 1.8), (3001, 3.0), (3002, 0.3), (8000, 0.3)]),
])
def test_powered_zap_never_quiet_is_a_lower_bound(gate, rail):
    result, notes = measure.measure_powered_zap(powered_zap_waves(gate=gate, rail=rail))
    assert result["tsettle"] == pytest.approx((8000 - ZAP) * 1e-3)
    assert len(notes) == 1 and "lower bound" in notes[0]


@pytest.mark.parametrize("changes, message", [
    ({"gate": [(0, 0), (3000.2, 0), (3001, 0.25), (3600, 0), (8000, 0)]}, "never fired"),
    ({"relay": [(0, 0), (8000, 0)]}, "no zap"),
    ({"gate": [(0, 0), (2000, 0), (2001, 1.0), (8000, 1.0)]}, "before the zap"),
    ({"gate": [(0, 0), (500, 0), (510, 1.0), (520, 0)] + ZAP_GATE[1:]}, "before the zap"),
    ({"rail": [(0, 0), (1000, 1.5), (3000, 1.5), (3001, 3.0), (3002, 1.2), (8000, 1.8)]},
     "not quiet"),
    ({"source": [(0, 0), (8000, 0)]}, "supply is not up"),
])
def test_powered_zap_not_exercised_fails(changes, message):
    with pytest.raises(MeasureError, match=message):
        measure.measure_powered_zap(powered_zap_waves(**changes))


# bond wire

BOND_RAIL = [(0, 0), (1000, 1.8), (3000, 1.8), (3001, 3.0), (3005, 1.75), (3600, 1.75),
             (3650, 1.9), (3700, 1.8), (10000, 1.8)]
BOND_GATE = [(0, 0), (3000.5, 0), (3001, 1.2), (3005, 1.05), (3600, 1.05), (3700, 0.1),
             (10000, 0)]
BOND_ON = [(0, 0), (3001, 0), (3002, 1.75), (3600, 1.75), (3602, 0), (10000, 0)]
BOND_TRIG = [(0, 0), (3000.3, 0), (3000.5, 1.8), (3003, 1.8), (3003.5, 0), (10000, 0)]
BOND_KICK = [(0, 0), (3000, 0), (3001, 0.5), (3002, 0.5), (3003, 0), (10000, 0)]

# The kick passes 1% of 0.5 A at 3000.01 ns, and the gate falls through 0.3 V at
# 3600 + 0.75 / 0.95 x 100 ns.
KICK = 3000.01
BOND_FALL = 3600 + 0.75 / 0.95 * 100


def bondwire_waves(gate=BOND_GATE, rail=BOND_RAIL, on=BOND_ON, trig=BOND_TRIG, kick=BOND_KICK,
                   source=((0, 0), (1000, 1.8), (10000, 1.8)), stop=10000):
    time = nanoseconds(stop)
    return waves(time, src=pwl(time, *source), rail=pwl(time, *rail), gate=pwl(time, *gate),
                 on=pwl(time, *on), trig=pwl(time, *trig), kick=pwl(time, *kick))


def refire(start, peak=1.8):
    """A trig pulse 2 ns wide starting at `start`."""
    return [(start, 0), (start + 0.5, peak), (start + 2, peak), (start + 2.5, 0)]


def test_bondwire_known():
    result, notes = measure.measure_bondwire(bondwire_waves())
    assert result["release"] == pytest.approx((BOND_FALL - KICK) * 1e-3)
    assert result["refires"] == 0
    assert result["vrail_max"] == pytest.approx(1.9)
    assert notes == []


def test_bondwire_kick_of_either_sign():
    negative = [(time, -value) for time, value in BOND_KICK]
    result, _ = measure.measure_bondwire(bondwire_waves(kick=negative))
    assert result["release"] == pytest.approx((BOND_FALL - KICK) * 1e-3)


def test_bondwire_later_fall_after_a_refire():
    # fired again at 4000 ns, gate through 0.3 V at 4500 + 0.7 / 0.9 x 100 ns
    gate = BOND_GATE[:-1] + [(4000, 0.1), (4001, 1.0), (4500, 1.0), (4600, 0.1), (10000, 0)]
    trig = BOND_TRIG[:-1] + refire(4000) + [(10000, 0)]
    result, notes = measure.measure_bondwire(bondwire_waves(gate=gate, trig=trig))
    assert result["release"] == pytest.approx((4500 + 0.7 / 0.9 * 100 - KICK) * 1e-3)
    assert result["refires"] == 1
    assert notes == []


@pytest.mark.parametrize("starts, expected", [
    ([4000, 4010], 1),
    ([4000, 4030], 2),
    ([4000, 4010, 4020, 4030], 1),
    ([3004], 0),
])
def test_bondwire_refires_merge_ringing(starts, expected):
    # Rises within 20 ns of the one before are one firing; trig before the
    # on-time ends at 3601 ns is the kick's own.
    trig = BOND_TRIG[:-1]
    for start in starts:
        trig += refire(start)
    result, _ = measure.measure_bondwire(bondwire_waves(trig=trig + [(10000, 0)]))
    assert result["refires"] == expected


def test_bondwire_refire_below_half_the_rail_is_not_counted():
    trig = BOND_TRIG[:-1] + refire(4000, peak=0.8) + [(10000, 0)]
    result, _ = measure.measure_bondwire(bondwire_waves(trig=trig))
    assert result["refires"] == 0


@pytest.mark.parametrize("bumps, expected", [
    ([(3650, 2.3), (3700, 1.8), (5000, 1.8), (5010, 2.0)], 2.3),
    ([(3650, 2.0), (3700, 1.8), (5000, 1.8), (5010, 2.3)], 2.3),
])
def test_bondwire_rail_peak_either_order(bumps, expected):
    rail = BOND_RAIL[:6] + bumps + [(5020, 1.8), (10000, 1.8)]
    result, _ = measure.measure_bondwire(bondwire_waves(rail=rail))
    assert result["vrail_max"] == pytest.approx(expected)


def test_bondwire_rail_peak_counts_after_the_first_release_only():
    # the kick's own 3.0 V is before the on-time ends
    result, _ = measure.measure_bondwire(bondwire_waves())
    assert result["vrail_max"] < 3.0


def test_bondwire_held_gate_is_a_lower_bound_that_fails_5_us():
    gate = BOND_GATE[:4] + [(10000, 1.05)]
    on = BOND_ON[:3] + [(10000, 1.75)]
    result, notes = measure.measure_bondwire(bondwire_waves(gate=gate, on=on))
    assert result["release"] == pytest.approx((10000 - KICK) * 1e-3)
    assert result["release"] > 5
    assert result["vrail_max"] == pytest.approx(1.8)
    assert any("lower bound" in note for note in notes)
    assert any("never ends" in note for note in notes)


def test_bondwire_fast_path_firing_ends_at_the_gate_fall():
    # on never rises, so the firing ends where the gate falls through 0.3 V at 3010 ns
    gate = [(0, 0), (3000.5, 0), (3001, 1.2), (3005, 1.2), (3015, 0), (10000, 0)]
    rail = BOND_RAIL[:5] + [(3100, 1.75), (3120, 1.95), (3140, 1.8), (10000, 1.8)]
    result, notes = measure.measure_bondwire(
        bondwire_waves(gate=gate, rail=rail, on=[(0, 0), (10000, 0)]))
    assert result["release"] == pytest.approx((3015 - 0.3 / 1.2 * 10 - KICK) * 1e-3)
    assert result["vrail_max"] == pytest.approx(1.95)
    assert notes == []


def test_bondwire_never_fired_reads_zero():
    gate = [(0, 0), (3000.5, 0), (3001, 0.2), (3010, 0), (10000, 0)]
    result, notes = measure.measure_bondwire(bondwire_waves(gate=gate))
    assert result == {"release": 0.0, "refires": 0.0, "vrail_max": pytest.approx(3.0)}
    assert "never fired" in notes[0]


@pytest.mark.parametrize("changes, message", [
    ({"kick": [(0, 0), (10000, 0)]}, "no kick"),
    ({"stop": 8500}, "less than 6 us"),
    ({"source": [(0, 0), (10000, 0)]}, "supply is not up"),
    ({"gate": [(0, 0), (500, 0), (510, 1.0), (520, 0)] + BOND_GATE[1:]}, "before the event"),
])
def test_bondwire_not_exercised_fails(changes, message):
    with pytest.raises(MeasureError, match=message):
        measure.measure_bondwire(bondwire_waves(**changes))


def bondwire_zap_waves(gate=BOND_GATE, rail=BOND_RAIL, relay=((0, 0), (3000, 0), (3001, 2000))):
    time = nanoseconds(10000)
    return waves(time, src=pwl(time, (0, 0), (1000, 1.8), (10000, 1.8)), rail=pwl(time, *rail),
                 gate=pwl(time, *gate), on=pwl(time, *BOND_ON), trig=pwl(time, *BOND_TRIG),
                 relay=pwl(time, *relay, (10000, relay[-1][1])))


def test_bondwire_zap_known():
    # the relay passes 1% of 2000 V at 3000.01 ns
    result, notes = measure.measure_bondwire_zap(bondwire_zap_waves())
    assert result["vpeak"] == pytest.approx(3.0)
    assert result["release"] == pytest.approx((BOND_FALL - 3000.01) * 1e-3)
    assert result["refires"] == 0
    assert notes == []


def test_bondwire_zap_peak_is_after_the_zap():
    rail = [(0, 0), (500, 3.5), (1000, 1.8)] + BOND_RAIL[2:]
    result, _ = measure.measure_bondwire_zap(bondwire_zap_waves(rail=rail))
    assert result["vpeak"] == pytest.approx(3.0)


def test_bondwire_zap_quiet_clamp_passes_on_its_peak():
    gate = [(0, 0), (10000, 0)]
    rail = [(0, 0), (1000, 1.8), (3000, 1.8), (3001, 2.4), (3005, 1.8), (10000, 1.8)]
    result, notes = measure.measure_bondwire_zap(bondwire_zap_waves(gate=gate, rail=rail))
    assert result["vpeak"] == pytest.approx(2.4)
    assert result["release"] == 0
    assert "never fired" in notes[0]


def test_bondwire_zap_without_relay_fails():
    with pytest.raises(MeasureError, match="no zap"):
        measure.measure_bondwire_zap(bondwire_zap_waves(relay=((0, 0), (10000, 0))))


# standby

def test_standby_sign_does_not_matter():
    time = nanoseconds(2000, 10)
    for sign in (1, -1):
        result, _ = measure.measure_standby(waves(time, idd=np.full(time.size, sign * 50e-9)))
        assert result["idd"] == pytest.approx(50)


def test_standby_short_record_fails():
    time = nanoseconds(900, 10)
    with pytest.raises(MeasureError, match="1 us"):
        measure.measure_standby(waves(time, idd=np.full(time.size, 50e-9)))


# vf-TLP

VFTLP_SOURCE = [(0, 0), (0.5, 0), (0.7, 100), (5.5, 100)]
VFTLP_RAIL = [(0, 0), (0.5, 0), (0.625, 4.5), (0.8, 3.6), (4.0, 3.4), (5.5, 3.1)]
VFTLP_CURRENT = [(0, 0), (0.5, 0), (0.7, 1.0), (1.0, 1.9), (4.0, 1.95), (5.5, 1.8)]


def vftlp_waves(rail=VFTLP_RAIL, current=VFTLP_CURRENT, source=VFTLP_SOURCE):
    time = nanoseconds(5.5, 0.0025)
    return waves(time, src=pwl(time, *source), rail=pwl(time, *rail),
                 iclamp=pwl(time, *current))


def test_vftlp_known():
    # The source passes 50 V at 0.6 ns and the record ends at 5.5 ns, so the window is
    # 4.03 to 5.01 ns. Rail and current fall linearly there, so their means are their
    # values at 4.52 ns.
    result, notes = measure.measure_vftlp(vftlp_waves())
    assert result["vpeak"] == pytest.approx(4.5)
    assert result["tpeak"] == pytest.approx(0.025)
    assert result["vqs"] == pytest.approx(3.4 - 0.2 * 0.52)
    assert result["iqs"] == pytest.approx(1.95 - 0.1 * 0.52)
    assert notes == []


def test_vftlp_window_ends_at_the_trailing_edge():
    # the source falls through 50 V at 3.1 ns, so the window is 2.35 to 2.85 ns
    source = [(0, 0), (0.5, 0), (0.7, 100), (3.0, 100), (3.2, 0), (5.5, 0)]
    result, _ = measure.measure_vftlp(vftlp_waves(source=source))
    assert result["vqs"] == pytest.approx(3.6 - 0.2 / 3.2 * 1.8)
    assert result["iqs"] == pytest.approx(1.9 + 0.05 / 3 * 1.6)


@pytest.mark.parametrize("bumps, expected, at", [
    ([(0.625, 4.5), (0.8, 3.6), (2.0, 3.6), (2.1, 4.8)], 4.8, 1.5),
    ([(0.625, 4.8), (0.8, 3.6), (2.0, 3.6), (2.1, 4.5)], 4.8, 0.025),
])
def test_vftlp_peak_either_order(bumps, expected, at):
    rail = [(0, 0), (0.5, 0)] + bumps + [(2.2, 3.5), (4.0, 3.4), (5.5, 3.1)]
    result, _ = measure.measure_vftlp(vftlp_waves(rail=rail))
    assert result["vpeak"] == pytest.approx(expected)
    assert result["tpeak"] == pytest.approx(at)


@pytest.mark.parametrize("changes, message", [
    ({"source": [(0, 100), (0.5, 100), (0.7, 0), (5.5, 0)]}, "never rises"),
    ({"source": [(0, 0), (5.5, 0)]}, "never rises"),
    ({"current": [(x, -y) for x, y in VFTLP_CURRENT]}, "not positive"),
    ({"rail": [(0, 0), (0.5, 0), (0.7, 0.9), (5.5, 0.9)]}, "1.0 V"),
])
def test_vftlp_not_exercised_fails(changes, message):
    with pytest.raises(MeasureError, match=message):
        measure.measure_vftlp(vftlp_waves(**changes))


# linear ramp

LINEAR_SOURCE = [(0, 0), (5, 0), (20, 1.98), (130, 1.98)]


def linear_waves(current, source=LINEAR_SOURCE, stop=130):
    time = nanoseconds(stop, 0.1)
    return waves(time, src=pwl(time, *source), rail=pwl(time, *source),
                 gate=pwl(time, (0, 0), (20, 0.4), (60, 0.1), (stop, 0)),
                 ichan=pwl(time, *current))


def test_linear_known():
    # 10 to 90% of 1.98 V in 12 ns
    result, notes = measure.measure_linear(
        linear_waves([(0, 0), (15, 0.07e-3), (18, 0), (130, 0)]))
    assert result["ipeak"] == pytest.approx(0.07)
    assert result["gate"] == pytest.approx(0.4)
    assert result["slope"] == pytest.approx(0.132)
    assert notes == []


@pytest.mark.parametrize("current", [
    [(0, 0), (15, 0.3), (18, 0), (21, -0.5), (130, -0.1)],
    [(0, 0), (15, -0.5), (18, 0), (21, 0.3), (130, 0.1)],
])
def test_linear_peak_either_order(current):
    result, _ = measure.measure_linear(linear_waves(current))
    assert result["ipeak"] == pytest.approx(500)


def test_linear_slope_of_a_steeper_ramp():
    source = [(0, 0), (5, 0), (10, 1.98), (130, 1.98)]
    result, _ = measure.measure_linear(linear_waves([(0, 0), (130, 0)], source))
    assert result["slope"] == pytest.approx(0.396)


@pytest.mark.parametrize("source, stop, message", [
    ([(0, 1.98), (5, 1.98), (20, 0), (130, 0)], 130, "never rises"),
    ([(0, 0), (130, 0)], 130, "never rises"),
    (LINEAR_SOURCE, 69.5, "less than 50 ns"),
])
def test_linear_not_exercised_fails(source, stop, message):
    with pytest.raises(MeasureError, match=message):
        measure.measure_linear(linear_waves([(0, 0), (stop, 0)], source, stop))


# detect

def sense_waves(on, sweep_name="v-sweep"):
    sweep = np.linspace(0, 1.8, 37)
    return {sweep_name: sweep, "rail": np.full(sweep.size, 1.8), "on": pwl(sweep, *on)}


def detect_waves(hold_n):
    time = nanoseconds(400, 2)
    return waves(time, rail=pwl(time, (0, 0), (10, 1.8), (400, 1.8)),
                 hold_n=pwl(time, *hold_n))


FALLING_SENSE = [(0, 1.8), (0.7, 1.7), (0.9, 0.2), (1.8, 0)]


def test_detect_hold_vector_and_either_polarity():
    fast = detect_waves([(0, 0), (10, 1.6), (20, 0.3), (200, 1.7), (400, 1.8)])
    slow = detect_waves([(0, 0), (10, 1.8), (400, 1.8)])
    rising = [(x, 1.8 - y) for x, y in FALLING_SENSE]
    for sense in (sense_waves(FALLING_SENSE, "hold"), sense_waves(rising)):
        result, _ = measure.measure_detect(fast, slow, sense)
        assert result["threshold"] == pytest.approx(0.7 + 0.8 / 7.5)
        assert result["fire_margin"] == pytest.approx(result["threshold"] - 0.3)
        # the slow hold_n equals the rail, so the margin is worst where the rail passes 0.5 V
        assert result["rest_margin"] == pytest.approx(0.5 - 0.5 * result["threshold"] / 1.8)


@pytest.mark.parametrize("on", [
    [(0, 1.8), (1.8, 1.7)],
    [(0, 1.8), (0.5, 0), (1.0, 1.8), (1.5, 0)],
])
def test_detect_without_one_threshold_fails(on):
    fast = detect_waves([(0, 0), (400, 1.8)])
    with pytest.raises(MeasureError, match="crosses half the rail"):
        measure.measure_detect(fast, fast, sense_waves(on))


def test_detect_sense_without_sweep_fails():
    fast = detect_waves([(0, 0), (400, 1.8)])
    with pytest.raises(MeasureError, match="v-sweep"):
        measure.measure_detect(fast, fast, sense_waves(FALLING_SENSE, "sweep"))


# holding loop

def hold_waves(rail, gate=((0, 0), (20, 0), (30, 0.9), (1000, 0.9)),
               source=((0, 0), (10, 0), (20, 5.5), (400, 5.5), (401, 2.5), (700, 2.5),
                       (701, 5.5), (1000, 5.5))):
    time = nanoseconds(1000, 0.25)
    return waves(time, src=pwl(time, *source), rail=pwl(time, *rail), gate=pwl(time, *gate))


# Down step: 1.6 V to 1.45 V through a dip to 1.40 V, 33% and 2.4 ns.
# Up step: 1.45 V to 1.62 V through a peak of 1.70 V, 47% and 3.3625 ns.
HOLD_DOWN = [(0, 0), (10, 0), (30, 1.6), (400.5, 1.6), (401.5, 1.40), (403.5, 1.45)]
HOLD_UP = [(700.5, 1.45), (701.5, 1.70), (704.5, 1.62), (1000, 1.62)]


def test_hold_step_known():
    result, notes = measure.measure_hold_step(hold_waves(HOLD_DOWN + HOLD_UP))
    assert result["overshoot"] == pytest.approx(0.08 / 0.17 * 100)
    assert result["settle"] == pytest.approx(3.3625)
    assert result["vhold_high"] == pytest.approx(1.6)
    assert result["vhold_low"] == pytest.approx(1.45)
    assert notes == []


def test_hold_step_worst_of_either_step():
    # the down step now dips to 1.30 V (100%) and settles at 403.9 ns (3.4 ns)
    down = [(0, 0), (10, 0), (30, 1.6), (400.5, 1.6), (401.5, 1.30), (404.5, 1.45)]
    result, _ = measure.measure_hold_step(hold_waves(down + HOLD_UP))
    assert result["overshoot"] == pytest.approx(100.0)
    assert result["settle"] == pytest.approx(401.5 + 3 * 0.135 / 0.15 - 400.5)


def test_hold_step_swapped_rail_reads_the_other_way():
    # the rail rises at the down step and falls at the up step, with no overshoot
    rail = [(0, 0), (10, 0), (30, 1.45), (400.5, 1.45), (402.5, 1.6), (700.5, 1.6),
            (702.5, 1.45), (1000, 1.45)]
    result, _ = measure.measure_hold_step(hold_waves(rail))
    assert result["overshoot"] == pytest.approx(0.0)
    assert result["settle"] == pytest.approx(2 * 0.135 / 0.15)
    assert result["vhold_high"] == pytest.approx(1.45)
    assert result["vhold_low"] == pytest.approx(1.6)


def test_hold_step_ringing_is_a_lower_bound():
    up = [(700.5, 1.45), (701.5, 1.70), (710, 1.56), (720, 1.68), (730, 1.57), (745, 1.66),
          (760, 1.62), (1000, 1.62)]
    result, notes = measure.measure_hold_step(hold_waves(HOLD_DOWN + up))
    assert result["settle"] > 40
    assert len(notes) == 1 and "lower bound" in notes[0]


@pytest.mark.parametrize("rail, gate, source, message", [
    (HOLD_DOWN + HOLD_UP, [(0, 0), (500, 0.9), (501, 0.2), (1000, 0.2)], None, "not holding"),
    (HOLD_DOWN + HOLD_UP, None, [(0, 0), (20, 5.5), (1000, 5.5)], "never steps down"),
    (HOLD_DOWN + HOLD_UP, None, [(0, 0), (20, 5.5), (400, 5.5), (401, 2.5), (1000, 2.5)],
     "back up"),
    ([(0, 0), (10, 0), (30, 1.6), (1000, 1.6)], None, None, "less than 1 mV"),
])
def test_hold_step_not_exercised_fails(rail, gate, source, message):
    arguments = {key: value for key, value in (("gate", gate), ("source", source)) if value}
    with pytest.raises(MeasureError, match=message):
        measure.measure_hold_step(hold_waves(rail, **arguments))


# bias divider

def bias_waves(rail, bias, stop=3500):
    time = nanoseconds(stop, 1.0)
    return waves(time, rail=pwl(time, *rail), bias=pwl(time, *bias))


BIAS_RAIL = [(0, 0), (1000, 1.62), (2000, 1.62), (2001, 1.82), (3000, 1.82), (3001, 1.42),
             (3500, 1.42)]


@pytest.mark.parametrize("down_bias, k_down, k", [(0.21, 0.75, 0.75), (0.27, 0.9, 0.8)])
def test_bias_picks_the_smaller_k(down_bias, k_down, k):
    bias = [(0, 0), (1000, 0.27), (2000, 0.27), (2001, 0.31), (3000, 0.31), (3001, down_bias),
            (3500, down_bias)]
    result, _ = measure.measure_bias(bias_waves(BIAS_RAIL, bias))
    assert result["k_up"] == pytest.approx(0.8)
    assert result["k_down"] == pytest.approx(k_down)
    assert result["k"] == pytest.approx(k)


def test_bias_down_step_first():
    rail = [(0, 0), (1000, 1.62), (2000, 1.62), (2001, 1.42), (3000, 1.42), (3001, 1.82),
            (3500, 1.82)]
    bias = [(0, 0), (1000, 0.27), (2000, 0.27), (2001, 0.22), (3000, 0.22), (3001, 0.32),
            (3500, 0.32)]
    result, _ = measure.measure_bias(bias_waves(rail, bias))
    assert result["k_down"] == pytest.approx(0.75)
    assert result["k_up"] == pytest.approx(0.75)


@pytest.mark.parametrize("rail, message", [
    ([(0, 0), (1000, 1.62), (3500, 1.62)], "no step"),
    ([(0, 0), (1000, 1.62), (2000, 1.62), (2001, 1.82), (3500, 1.82)], "1 steps"),
    ([(0, 0), (1000, 1.62), (2000, 1.62), (2001, 1.82), (3000, 1.82), (3001, 2.0),
      (3500, 2.0)], "same way"),
    ([(0, 0), (1000, 1.62), (2000, 1.62), (2001, 1.82), (3000, 1.82), (3400, 1.82),
      (3401, 1.42), (3500, 1.42)], "290 ns after"),
])
def test_bias_without_two_clean_steps_fails(rail, message):
    bias = [(0, 0), (3500, 0.3)]
    with pytest.raises(MeasureError, match=message):
        measure.measure_bias(bias_waves(rail, bias))


# command line

# Each answer follows by hand from the corner points in make_cases.py, for
# example the pulse_falls gate 0.5 (t - 4) meets half the rail 0.15 t at 2 / 0.35 ns.
KNOWN = [
    ("hbm", {"hbm": "hbm.raw"},
     {"vpeak": 4.0, "onset": 2.25, "hold": 20.6 / 0.0975 - 10 / 3,
      "vhbm_release": 2000 * (1 - 20.6 / 0.0975 / 1000)}, False),
    ("hbm", {"hbm": "hbm_stuck.raw"},
     {"vpeak": 4.4, "onset": 2.25, "hold": 600 - 10 / 3, "vhbm_release": 800}, True),
    ("pulse", {"pulse": "pulse_falls.raw"}, {"ontime": 700 + 0.5 / 2.75 - 2 / 0.35}, False),
    ("pulse", {"pulse": "pulse_held.raw"}, {"ontime": 2010.5 - 2 / 0.35}, True),
    ("release", {"release": "release.raw"},
     {"tfall": (1775 - 100.01) * 1e-3, "slope": 0.049, "trig": 0.7}, False),
    ("powered_zap", {"powered_zap": "powered_zap.raw"},
     {"vpeak": 4.2, "tsettle": (3650 + 0.31 / 0.4 * 350 - 3000.001) * 1e-3}, False),
    ("powered_zap", {"powered_zap": "powered_zap_stuck.raw"},
     {"vpeak": 3.9, "tsettle": (8000 - 3000.001) * 1e-3}, True),
    ("bondwire", {"bondwire": "bondwire.raw"},
     {"release": (4500 + 0.7 / 0.9 * 100 - 3000.002) * 1e-3, "refires": 1, "vrail_max": 2.2},
     False),
    ("bondwire", {"bondwire": "bondwire_stuck.raw"},
     {"release": (10000 - 3000.002) * 1e-3, "refires": 11, "vrail_max": 2.9}, True),
    ("bondwire_zap", {"bondwire_zap": "bondwire_zap.raw"},
     {"vpeak": 3.7, "release": (3970 - 3000.0005) * 1e-3, "refires": 0, "vrail_max": 1.95},
     False),
    ("ramp", {"ramp": "ramp.raw"}, {"ipeak": 0.42}, False),
    ("powerup", {"powerup": "ramp.raw"}, {"ipeak": 0.42}, False),
    ("noise", {"noise": "noise.raw"}, {"ipeak": 3.1}, False),
    ("linear", {"linear": "linear.raw"}, {"ipeak": 0.2, "gate": 0.4, "slope": 0.132}, False),
    ("standby", {"standby": "standby.raw"}, {"idd": 200}, False),
    ("vftlp", {"vftlp": "vftlp.raw"},
     {"vpeak": 4.5, "tpeak": 0.025, "vqs": 3.4 - 0.2 * 0.52, "iqs": 1.95 - 0.1 * 0.52}, False),
    ("hold_step", {"hold_step": "hold_step.raw"},
     {"overshoot": 0.08 / 0.17 * 100, "settle": 3.3625, "vhold_high": 1.6, "vhold_low": 1.45},
     False),
    ("bias", {"bias": "bias.raw"}, {"k_up": 0.8, "k_down": 0.75, "k": 0.75}, False),
    ("detect", {"detect_fast": "detect_fast.raw", "detect_slow": "detect_slow.raw",
                "sense": "sense.raw"},
     {"threshold": 0.7 + 0.8 / 7.5, "fire_margin": 0.7 + 0.8 / 7.5 - 0.3,
      "rest_margin": 1.1 - (0.7 + 0.8 / 7.5)}, False),
]


@pytest.mark.parametrize("bench, files, expected, bound", KNOWN,
                         ids=[f"{row[0]}-{list(row[1].values())[0]}" for row in KNOWN])
def test_cli_known(tmp_path, bench, files, expected, bound):
    result = run(bench, folder_with(tmp_path, **files))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-5), name
    notes = result.stderr.splitlines()
    assert len(notes) == (1 if bound else 0)
    assert all("lower bound" in note for note in notes)


def test_cli_pulse_falling_at_700_ns(tmp_path):
    result = run("pulse", folder_with(tmp_path, pulse="pulse_falls.raw"))
    rise = 2 / 0.35
    assert abs(figures(result.stdout)["ontime"] - (700 - rise)) < 1


def test_cli_as_the_signoff_post_command(tmp_path):
    python = shutil.which("python3")
    assert python, "python3 is not on PATH"
    environment = dict(os.environ, SIGNOFF_DIR=str(folder_with(tmp_path, ramp="ramp.raw")))
    result = subprocess.run([python, "benches/measure.py", "ramp"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ipeak = 0.42\n"


def test_cli_reads_signoff_dir(tmp_path):
    result = run("ramp", env={"SIGNOFF_DIR": str(folder_with(tmp_path, ramp="ramp.raw"))})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"ipeak": pytest.approx(0.42)}


@pytest.mark.parametrize("bench, files, message", [
    ("pulse", {"pulse": "pulse_dead.raw"}, "never rises"),
    ("pulse", {"pulse": b""}, "empty"),
    ("pulse", {"pulse": garbled("pulse_falls.raw")}, "no. variables"),
    ("pulse", {"pulse": (CASES / "pulse_falls.raw").read_bytes()[:5000]}, "truncated"),
    ("pulse", {}, "cannot read"),
    ("pulse", {"pulse": edited("pulse_falls.raw", b"v(gate)", b"v(gat)")}, "lacks gate"),
    ("hbm", {"hbm": b""}, "empty"),
    ("hbm", {"hbm": garbled("hbm_stuck.raw")[:-40]}, "no. variables"),
    ("release", {"release": b"Title: x\nPlotname: y\n"}, "data section"),
    ("ramp", {"ramp": b"\xff\xfe\x00\n"}, "not text"),
    ("noise", {"noise": b"garbage\n"}, "unparsed header"),
    ("standby", {"standby": garbled("standby.raw")[:200]}, "no. variables"),
    ("linear", {"linear": b""}, "empty"),
    ("linear", {"linear": garbled("linear.raw")}, "no. variables"),
    ("linear", {"linear": edited("linear.raw", b"v(src)", b"v(sr)")}, "lacks src"),
    ("linear", {"ramp": "ramp.raw"}, "cannot read"),
    ("powerup", {"powerup": b""}, "empty"),
    ("powerup", {"ramp": "ramp.raw"}, "cannot read"),
    ("detect", {"detect_fast": "detect_fast.raw", "detect_slow": "detect_slow.raw"},
     "sense.raw"),
    ("detect", {"detect_fast": "detect_fast.raw", "detect_slow": b"",
                "sense": "sense.raw"}, "empty"),
    ("hold_step", {"hold_step": b""}, "empty"),
    ("hold_step", {"hold_step": garbled("hold_step.raw")}, "no. variables"),
    ("hold_step", {"hold_step": edited("hold_step.raw", b"v(src)", b"v(sr)")}, "lacks src"),
    ("bias", {"bias": b""}, "empty"),
    ("bias", {"bias": garbled("bias.raw")}, "no. variables"),
    ("bias", {}, "cannot read"),
    ("powered_zap", {"powered_zap": b""}, "empty"),
    ("powered_zap", {"powered_zap": garbled("powered_zap.raw")}, "no. variables"),
    ("powered_zap", {}, "cannot read"),
    ("powered_zap", {"powered_zap": edited("powered_zap.raw", b"v(relay)", b"v(relax)")},
     "lacks relay"),
    ("bondwire", {"bondwire": b""}, "empty"),
    ("bondwire", {"bondwire": garbled("bondwire.raw")}, "no. variables"),
    ("bondwire", {"bondwire": edited("bondwire.raw", b"i(kick)", b"i(kik)")}, "lacks kick"),
    ("bondwire", {}, "cannot read"),
    ("bondwire_zap", {"bondwire_zap": b""}, "empty"),
    ("bondwire_zap", {"bondwire_zap": garbled("bondwire_zap_quiet.raw")}, "no. variables"),
    ("bondwire_zap", {"bondwire_zap": edited("bondwire_zap.raw", b"v(on)", b"v(of)")},
     "lacks on"),
    ("vftlp", {"vftlp": b""}, "empty"),
    ("vftlp", {"vftlp": garbled("vftlp.raw")}, "no. variables"),
    ("vftlp", {"vftlp": (CASES / "vftlp.raw").read_bytes()[:3000]}, "truncated"),
    ("vftlp", {"vftlp": edited("vftlp.raw", b"i(iclamp)", b"i(iclam)")}, "lacks iclamp"),
    ("vftlp", {}, "cannot read"),
    ("nosuch", {}, "unknown bench"),
])
def test_cli_broken_input_fails(tmp_path, bench, files, message):
    result = run(bench, folder_with(tmp_path, **files))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message.lower() in result.stderr.lower()


def test_cli_bondwire_zap_quiet_prints_zero(tmp_path):
    result = run("bondwire_zap", folder_with(tmp_path, bondwire_zap="bondwire_zap_quiet.raw"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"vpeak": pytest.approx(2.5), "release": 0,
                                      "refires": 0, "vrail_max": pytest.approx(2.5)}
    assert "never fired" in result.stderr


def test_cli_without_folder_fails():
    result = run("hbm")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
