"""The clamp model's own arithmetic, on made-up block tables with known answers."""

import re

import numpy as np
import pytest

import blocks
import clamp_model as model
from clamp_model import ModelError

RAILS = np.array([1.2, 1.5, 1.8])
BIASES = np.array([-0.1, 0.0, 0.1])
HOLD_N = np.linspace(-0.1, 2.0, 106)
CASES = blocks.ROOT / "tests" / "cases"


def restore(current=100e-9):
    shape = (len(RAILS), len(BIASES), len(HOLD_N))
    return model.Restore(RAILS, BIASES, HOLD_N, np.full(shape, current), np.zeros(shape))


def release(threshold=0.8):
    """Held rails that rise ten times faster than hold_n once it passes threshold."""
    hold_n = np.linspace(0, 1.2, 4801)
    rise = 10 * np.maximum(hold_n - threshold, 0)
    return model.Release(hold_n, RAILS[:, None] + rise[None, :])


def charge(c_hold=500e-15, c_bias=460e-15, c_top=80e-15, share=0.9):
    levels = np.linspace(0.05, 1.35, 14)
    return model.Charge(RAILS, levels, np.full((len(RAILS), len(levels)), c_hold),
                        np.full(len(RAILS), c_bias), np.full(len(RAILS), c_top),
                        np.full(len(RAILS), share * c_hold))


def settle(delay=20e-9, hold_n=0.0, bias=0.0):
    return model.Settle(RAILS, np.full(len(RAILS), delay), np.full(len(RAILS), hold_n),
                        np.full(len(RAILS), bias))


def fall(time=30e-9, level=0.8):
    return model.Fall(RAILS, np.full(len(RAILS), level), np.full(len(RAILS), time))


# on-time

def test_ontime_from_given_currents():
    # 20 ns of settling, 500 fF charged by 100 nA from 0 to about 0.8 V (4 us), then a 30 ns fall
    level = release().threshold(1.5, 0.9)
    assert level == pytest.approx(0.8, abs=0.003)
    ontime = model.ontime(restore(), charge(), settle(), release(), fall(), 1.5)
    assert ontime == pytest.approx(20e-9 + 500e-15 * level / 100e-9 + 30e-9, rel=1e-5)


def test_ontime_scales_with_capacitance():
    short = model.ontime(restore(), charge(c_hold=250e-15), settle(delay=0.0), release(),
                         fall(time=1e-12), 1.5)
    long = model.ontime(restore(), charge(c_hold=500e-15), settle(delay=0.0), release(),
                        fall(time=1e-12), 1.5)
    assert long / short == pytest.approx(2.0, rel=1e-3)


def test_fall_adds_at_the_held_rail():
    # 10 ns at 1.2 V and 70 ns at 1.8 V, so 40 ns halfway
    table = model.Fall(RAILS, np.full(3, 0.8), np.array([10e-9, 40e-9, 70e-9]))
    ontimes = [model.ontime(restore(), charge(), settle(), release(), table, rail)
               for rail in (1.35, 1.65)]
    assert ontimes[1] - ontimes[0] == pytest.approx(30e-9, rel=1e-3)
    assert table.at(1.5, 0.8) == pytest.approx(40e-9)


def test_fall_let_go_elsewhere_fails():
    with pytest.raises(ModelError, match="let go at 0.75"):
        model.ontime(restore(), charge(), settle(), release(), fall(level=0.75), 1.5)


def test_fall_outside_its_table_fails():
    with pytest.raises(ModelError, match="outside the fall table"):
        fall().at(1.9, 0.8)


def test_fall_with_a_missing_row_fails():
    with pytest.raises(ModelError, match="differ in length"):
        model.Fall(RAILS, np.full(2, 0.8), np.full(3, 30e-9))


def test_fall_on_a_rail_between_rows_interpolates_the_level():
    # let go at 0.7 V on 1.2 V and 0.9 V on 1.8 V, so 0.8 V on 1.5 V and not 0.75 V
    table = model.Fall(RAILS, np.array([0.7, 0.8, 0.9]), np.full(3, 30e-9))
    assert table.at(1.5, 0.8) == pytest.approx(30e-9)
    assert table.at(1.35, 0.75) == pytest.approx(30e-9)
    with pytest.raises(ModelError, match="not at the release level"):
        table.at(1.5, 0.75)


def test_fall_with_swapped_columns_fails():
    with pytest.raises(ModelError, match="fall time"):
        model.Fall(RAILS, np.full(3, 30e-9), np.full(3, 0.8))
    with pytest.raises(ModelError, match="fall time"):
        fall(time=-5e-9)


def test_release_levels_take_each_rows_coupling():
    # the rail rises as 10 (hold_n - 0.8)^2, so a coupling a regenerates at 0.8 + 1 / (20 a)
    hold_n = np.linspace(0, 1.2, 4801)
    rise = 10 * np.maximum(hold_n - 0.8, 0) ** 2
    table = model.Release(hold_n, RAILS[:, None] + rise[None, :])
    np.testing.assert_allclose(table.levels([0.5, 1.0, 0.5]), [0.9, 0.85, 0.9], atol=1e-3)
    np.testing.assert_allclose(table.levels([1.0, 0.5, 1.0]), [0.85, 0.9, 0.85], atol=1e-3)
    assert table.threshold(1.35, [0.5, 1.0, 0.5]) == pytest.approx(0.875, abs=1e-3)


def test_release_slope_is_current_over_capacitance():
    # 100 nA into 500 fF: 0.2 V/us at every release level
    slopes = model.release_slopes(restore(), charge(), release(), [0.7, 0.8, 0.9])
    np.testing.assert_allclose(slopes, 0.2e6, rtol=1e-6)
    with pytest.raises(ModelError, match="does not charge"):
        model.release_slopes(restore(current=-1e-9), charge(), release(), [0.7, 0.8, 0.9])


def test_rail_step_after_release_shifts_bias():
    # bias follows a rail that moves after the release by (1 - k), k = 1 - 80/460
    table = charge()
    assert table.k(1.5) == pytest.approx(1 - 80 / 460)
    restore_table = restore()
    restore_table.i_hold[:] = (1 + 10 * BIASES)[None, :, None] * 100e-9
    restore_table.__post_init__()
    ontime = model.ontime(restore_table, table, settle(delay=0.0), release(), fall(time=1e-12),
                          1.5, rail_at_release=1.4)
    bias = (80 / 460) * 0.1
    assert ontime == pytest.approx(500e-15 * 0.8 / ((1 + 10 * bias) * 100e-9), rel=1e-3)


def test_holding_voltage_on_load_line():
    rail = np.linspace(0, 4, 401)
    holding = model.Holding(rail, np.maximum(rail - 1.0, 0) * 0.1)
    # (5 - V) / 50 = 0.1 (V - 1)
    assert holding.voltage(5.0, 50.0) == pytest.approx((5 / 50 + 0.1) / (1 / 50 + 0.1), rel=1e-5)


# rail response

def linear_detector(resistance=30e3, capacitance=130e-15):
    rails = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.linspace(0, 1.5, 151)
    i_x = np.tile(-x / resistance, (len(rails), 1))
    trig = np.tile(np.where(x > 0.6, 1.0, 0.0), (len(rails), 1)) * rails[:, None]
    return model.Detector(rails, x, trig, i_x, np.array([1.0, 2.0]),
                          np.full(2, capacitance), np.full(2, capacitance))


def idle_gate():
    rails = np.array([0.0, 1.0, 2.0, 3.0])
    gate = np.linspace(0, 0.8, 81)
    i_gate = np.tile(-gate / 10e3, (len(rails), 1))
    return model.Gate(rails, gate, i_gate, np.zeros_like(i_gate), np.array([1.0, 2.0]),
                      np.full(2, 2e-12), np.full(2, 0.5e-12))


def test_known_rc_lag():
    # x on a ramp of slope S lags by S tau (1 - exp(-t / tau)) when all of C_x couples to the rail
    slope, tau = 0.1e9, 30e3 * 130e-15
    time = np.linspace(0, 40e-9, 4001)
    rail = slope * time
    _, _, x, _ = model.rail_response(linear_detector(), idle_gate(), time, rail, 0.05e-9, 1.62)
    expected = slope * tau * (1 - np.exp(-time / tau))
    assert np.max(np.abs(x - expected)) < 0.005 * slope * tau


def test_margin_judged_only_in_the_operating_range():
    # the lag passes 0.6 V at 1 V of rail, but only rails from 1.62 V are judged
    time = np.linspace(0, 40e-9, 4001)
    rail = 0.05e9 * time
    margin, *_ = model.rail_response(linear_detector(resistance=200e3), idle_gate(), time,
                                     rail, 0.05e-9, 1.62)
    lag = 0.05e9 * 200e3 * 130e-15 * (1 - np.exp(-time / (200e3 * 130e-15)))
    assert margin == pytest.approx(0.6 - lag[rail >= 1.62].max(), abs=0.01)


# swapped or broken inputs

def test_swapped_current_and_capacitance_fail():
    with pytest.raises(ModelError):
        charge(c_hold=100e-9)
    with pytest.raises(ModelError):
        restore(current=500e-15 * 1e12)


def test_swapped_grid_fails():
    with pytest.raises(ModelError):
        model.Restore(RAILS, BIASES, HOLD_N[::-1], *(np.zeros((3, 3, 106)),) * 2)


def test_swapped_holding_axes_fail():
    rail = np.linspace(0, 4, 401)
    current = np.maximum(rail - 1.0, 0) * 0.1
    with pytest.raises(ModelError):
        model.Holding(current, rail)


def test_release_regenerates_where_the_loop_gain_reaches_one():
    # the rail's slope jumps from 0 to 10 at 0.8 V, so a coupling of 0.9 regenerates there
    assert release().threshold(1.5, 0.9) == pytest.approx(0.8, abs=0.003)


def test_release_that_never_regenerates_fails():
    with pytest.raises(ModelError, match="never regenerates"):
        release(threshold=5.0).threshold(1.5, 0.9)


def test_rail_outside_the_release_table_fails():
    with pytest.raises(ModelError, match="outside the release table"):
        model.ontime(restore(), charge(), settle(), release(), fall(), 2.5)


def test_fall_read_from_its_deck():
    # plots of 1.7 V and 1.5 V, let go at 100.1 ns, half the rail passed 20 and 30 ns later
    table = blocks.load_fall(CASES / "model_fall.raw")
    np.testing.assert_allclose(table.rail, [1.5, 1.7])
    np.testing.assert_allclose(table.time, [30e-9, 20e-9], rtol=1e-6)
    np.testing.assert_allclose(table.level, 0.78 + 0.12e-3, rtol=1e-6)


@pytest.mark.parametrize("case, message", [("model_fall_early.raw", "before the let-go"),
                                           ("model_fall_stuck.raw", "stays above half"),
                                           ("model_fall_twice.raw", "not let go once")])
def test_fall_without_a_fall_after_the_let_go_fails(case, message):
    with pytest.raises(ModelError, match=message):
        blocks.load_fall(CASES / case)


def test_fall_deck_takes_the_benchs_lists():
    lines = (blocks.DECKS / "fall.sp").read_text().splitlines()
    lines = blocks.set_lists(lines, {"levels": [0.765, 0.8], "slopes": [6.8e5, 7e5]})
    assert "set levels = ( 0.765 0.8 )" in lines
    assert "set slopes = ( 680000 700000 )" in lines
    with pytest.raises(ModelError, match="no list rates"):
        blocks.set_lists(lines, {"rates": [1.0]})


def test_fall_and_release_decks_run_the_same_sources():
    release_deck = (blocks.DECKS / "release.sp").read_text()
    fall_deck = (blocks.DECKS / "fall.sp").read_text()
    release_sources = re.search(r"foreach source ([0-9. ]+)\n", release_deck).group(1).split()
    fall_sources = re.search(r"set sources = \( ([0-9. ]+) \)", fall_deck).group(1).split()
    assert release_sources == fall_sources


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        blocks.load_restore(tmp_path / "restore.raw")


def test_garbled_block_file_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_bytes(b"Title: settle\nDate: today\nPlotname: garbled\x00\xff\n")
    with pytest.raises(ModelError):
        blocks.load_settle(path)


def holding_raw(path, second, values):
    """A binary holding.raw of three points of rail and one more vector, with the given data."""
    header = ("Title: holding\nDate: today\nPlotname: DC transfer characteristic\nFlags: real\n"
              "No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\trail\tvoltage\n"
              f"\t1\t{second}\nBinary:\n")
    path.write_bytes(header.encode() + values.tobytes())
    return path


def test_truncated_block_file_fails(tmp_path):
    path = holding_raw(tmp_path / "holding.raw", "i_clamp\tcurrent", np.zeros(4))
    with pytest.raises(ModelError, match="truncated"):
        blocks.load_holding(path)


def test_block_file_without_a_vector_fails(tmp_path):
    path = holding_raw(tmp_path / "holding.raw", "gate\tvoltage", np.arange(6, dtype="<f8"))
    with pytest.raises(ModelError, match="i_clamp"):
        blocks.load_holding(path)


def test_tester_read_from_its_subcircuit(tmp_path):
    tester = blocks.load_tester(blocks.ROOT / "benches" / "hbm_network.spice")
    assert (tester.capacitance, tester.resistance, tester.inductance, tester.stray) == \
        pytest.approx((100e-12, 1.5e3, 5e-6, 2e-12))
    broken = tmp_path / "network.spice"
    broken.write_text("Czap charge body 100p\nRbody body coil 1.5k\n")
    with pytest.raises(ModelError, match="cstray, lseries"):
        blocks.load_tester(broken)
