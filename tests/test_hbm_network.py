from pathlib import Path

import numpy as np
import pytest

from spice_table import run_table

ROOT = Path(__file__).resolve().parents[1]
NETWORK = ROOT / "benches" / "hbm_network.spice"

CAPACITANCE = 100e-12
RESISTANCE = 1.5e3
INDUCTANCE = 5e-6
RELAY_EDGE = 100e-12
STOP = 400e-9

# short-circuit waveform limits, peak scaled from 2 kV
PEAK_PER_VOLT = (1.20 / 2000, 1.48 / 2000)
RISE_LIMITS = (2e-9, 10e-9)
DECAY_LIMITS = (130e-9, 170e-9)

VECTORS = ["time", "i(v.xhbm.vprobe)", "i(vshort)", "vcap"]


def run_zap(network, vzap, workdir):
    waves = run_table(workdir, f"zap_{vzap}", f"""HBM network into a short, {vzap} V
.include {network}
Xhbm pin 0 hbm_network vzap={vzap}
Vshort pin 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {STOP * 1e9:g}n 0 10p
let vcap = v(xhbm.charge) - v(xhbm.body)
wrdata zap_{vzap}.txt i(v.xhbm.vprobe) i(vshort) vcap
quit
.endc
.end
""", VECTORS)
    assert waves["time"][-1] == pytest.approx(STOP)
    return waves


def crossing(time, current, level, start, rising):
    index = np.searchsorted(time, start)
    above = current[index:] >= level if rising else current[index:] <= level
    hits = np.flatnonzero(above)
    assert hits.size > 0, f"current never crosses {level:.4f} A"
    stop = index + hits[0]
    if stop == 0:
        return time[0]
    before, after = current[stop - 1], current[stop]
    fraction = (level - before) / (after - before)
    return time[stop - 1] + fraction * (time[stop] - time[stop - 1])


def figures(time, current):
    peak_index = int(np.argmax(current))
    peak = current[peak_index]
    peak_time = time[peak_index]
    early = crossing(time, current, 0.1 * peak, time[0], rising=True)
    late = crossing(time, current, 0.9 * peak, time[0], rising=True)
    decay = crossing(time, current, 0.368 * peak, peak_time, rising=False)
    return {"peak": peak, "rise": late - early, "decay": decay - peak_time}


def peak_passes(peak, vzap):
    low, high = (limit * vzap for limit in PEAK_PER_VOLT)
    return low <= peak <= high


def closed_form(time, vzap):
    # series RLC driven by a ramp of RELAY_EDGE, the 2 pF sits across the short
    damping = RESISTANCE / (2 * INDUCTANCE)
    spread = np.sqrt(damping**2 - 1 / (INDUCTANCE * CAPACITANCE))
    slow, fast = -damping + spread, -damping - spread
    ramp = np.minimum(time, RELAY_EDGE)
    total = np.zeros_like(time)
    for root, sign in ((slow, 1), (fast, -1)):
        total += sign * np.exp(root * time) * (1 - np.exp(-root * ramp)) / root
    return vzap * total / (INDUCTANCE * (slow - fast) * RELAY_EDGE)


@pytest.fixture(scope="module")
def zap_2kv(tmp_path_factory):
    return run_zap(NETWORK, 2000, tmp_path_factory.mktemp("zap_2kv"))


@pytest.fixture(scope="module")
def zap_4kv(tmp_path_factory):
    return run_zap(NETWORK, 4000, tmp_path_factory.mktemp("zap_4kv"))


# waveform at 2 kV

def test_peak_2kv(zap_2kv):
    peak = figures(zap_2kv["time"], zap_2kv["i(v.xhbm.vprobe)"])["peak"]
    assert 1.20 <= peak <= 1.48
    assert peak_passes(peak, 2000)


def test_rise_2kv(zap_2kv):
    rise = figures(zap_2kv["time"], zap_2kv["i(v.xhbm.vprobe)"])["rise"]
    assert RISE_LIMITS[0] <= rise <= RISE_LIMITS[1]


def test_decay_2kv(zap_2kv):
    decay = figures(zap_2kv["time"], zap_2kv["i(v.xhbm.vprobe)"])["decay"]
    assert DECAY_LIMITS[0] <= decay <= DECAY_LIMITS[1]


def test_figures_resolved_to_one_percent(zap_2kv):
    simulated = figures(zap_2kv["time"], zap_2kv["i(v.xhbm.vprobe)"])
    fine = np.linspace(0, STOP, 400001)
    exact = figures(fine, closed_form(fine, 2000))
    for name in ("peak", "rise", "decay"):
        assert simulated[name] == pytest.approx(exact[name], rel=0.01), name


# probe paths

def test_probe_current_is_current_into_pin(zap_2kv):
    probe = zap_2kv["i(v.xhbm.vprobe)"]
    short = zap_2kv["i(vshort)"]
    assert np.max(probe) > 1.0
    assert np.allclose(probe, short, rtol=0, atol=1e-6)


def test_capacitor_voltage_is_delivered_charge(zap_2kv):
    time = zap_2kv["time"]
    charge = np.concatenate(([0.0], np.cumsum(
        np.diff(time) * 0.5 * (zap_2kv["i(vshort)"][1:] + zap_2kv["i(vshort)"][:-1]))))
    vcap = zap_2kv["vcap"]
    assert np.max(np.abs(vcap - charge / CAPACITANCE)) < 0.002 * 2000
    assert 1800 < vcap[-1] < 2000


# 4 kV

def test_peak_4kv(zap_2kv, zap_4kv):
    peak = figures(zap_4kv["time"], zap_4kv["i(v.xhbm.vprobe)"])["peak"]
    assert 2.40 <= peak <= 2.96
    assert peak_passes(peak, 4000)
    reference = figures(zap_2kv["time"], zap_2kv["i(v.xhbm.vprobe)"])["peak"]
    assert peak == pytest.approx(2 * reference, rel=1e-3)


# broken network

def test_low_resistance_fails_peak_check(tmp_path):
    text = NETWORK.read_text()
    line = "Rbody body coil 1.5k"
    assert text.count(line) == 1
    broken = tmp_path / "hbm_network_150.spice"
    broken.write_text(text.replace(line, "Rbody body coil 150"))

    zap = run_zap(broken, 2000, tmp_path)
    peak = figures(zap["time"], zap["i(v.xhbm.vprobe)"])["peak"]
    assert not peak_passes(peak, 2000)
