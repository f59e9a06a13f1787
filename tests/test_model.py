"""The clamp model's own arithmetic, on made-up block tables with known answers."""

import numpy as np
import pytest

import blocks
import clamp_model as model
from clamp_model import ModelError

RAILS = np.array([1.2, 1.5, 1.8])
BIASES = np.array([-0.1, 0.0, 0.1])
HOLD_N = np.linspace(-0.1, 2.0, 106)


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


# on-time

def test_ontime_from_given_currents():
    # 20 ns of settling, then 500 fF charged by 100 nA from 0 to 0.8 V: 4 us
    ontime = model.ontime(restore(), charge(), settle(), release(), 1.5)
    assert ontime == pytest.approx(20e-9 + 500e-15 * 0.8 / 100e-9, rel=1e-3)


def test_ontime_scales_with_capacitance():
    short = model.ontime(restore(), charge(c_hold=250e-15), settle(delay=0.0), release(), 1.5)
    long = model.ontime(restore(), charge(c_hold=500e-15), settle(delay=0.0), release(), 1.5)
    assert long / short == pytest.approx(2.0, rel=1e-3)


def test_rail_step_after_release_shifts_bias():
    # bias follows a rail that moves after the release by (1 - k), k = 1 - 80/460
    table = charge()
    assert table.k(1.5) == pytest.approx(1 - 80 / 460)
    restore_table = restore()
    restore_table.i_hold[:] = (1 + 10 * BIASES)[None, :, None] * 100e-9
    restore_table.__post_init__()
    ontime = model.ontime(restore_table, table, settle(delay=0.0), release(), 1.5,
                          rail_at_release=1.4)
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
        model.ontime(restore(), charge(), settle(), release(), 2.5)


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
