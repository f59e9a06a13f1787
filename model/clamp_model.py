"""misfire-guard clamp model: on-time at the holding voltage, gate response to the rail, HBM peak."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq


class ModelError(Exception):
    pass


def check_range(name, values, low, high, unit):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} is empty or not finite")
    if np.any(values < low) or np.any(values > high):
        raise ModelError(f"{name} lies outside {low:g} to {high:g} {unit} "
                         f"({values.min():.3g} to {values.max():.3g})")


def check_ascending(name, grid):
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise ModelError(f"{name} must be a rising grid of two points or more")


def bilinear(rows, columns, table, row, column):
    """table[rows, columns] at (row, column), held at the grid's edges."""
    row = min(max(row, rows[0]), rows[-1])
    column = min(max(column, columns[0]), columns[-1])
    i = min(int(np.searchsorted(rows, row)), len(rows) - 1) or 1
    j = min(int(np.searchsorted(columns, column)), len(columns) - 1) or 1
    u = (row - rows[i - 1]) / (rows[i] - rows[i - 1])
    v = (column - columns[j - 1]) / (columns[j] - columns[j - 1])
    return ((1 - u) * (1 - v) * table[i - 1, j - 1] + u * (1 - v) * table[i, j - 1]
            + (1 - u) * v * table[i - 1, j] + u * v * table[i, j])


# block tables

@dataclass
class Restore:
    """Net currents into hold_n and bias on a held rail."""
    rail: np.ndarray      # V, grid
    bias: np.ndarray      # V, grid
    hold_n: np.ndarray    # V, grid
    i_hold: np.ndarray    # A, [rail, bias, hold_n]
    i_bias: np.ndarray    # A, [rail, bias, hold_n]

    def __post_init__(self):
        for name in ("rail", "bias", "hold_n"):
            check_ascending(f"restore {name}", getattr(self, name))
        shape = (len(self.rail), len(self.bias), len(self.hold_n))
        for name in ("i_hold", "i_bias"):
            if np.shape(getattr(self, name)) != shape:
                raise ModelError(f"restore {name} is not a {shape} table")
        check_range("restore current", self.i_hold, -1e-3, 1e-3, "A")
        grid = (self.rail, self.bias, self.hold_n)
        self.hold_current = RegularGridInterpolator(grid, self.i_hold)
        self.bias_current = RegularGridInterpolator(grid, self.i_bias)


@dataclass
class Release:
    """The held-on clamp's rail against a forced hold_n, on sources behind a resistance.

    Once the rail starts to rise with hold_n, C_hold carries the rise back onto hold_n, so the
    release regenerates where the rail's slope against hold_n reaches C_n / C_couple. That
    level, not the sense inverter's own threshold, ends the on-time.
    """
    hold_n: np.ndarray    # V, grid
    rail: np.ndarray      # V, [source, hold_n]

    def __post_init__(self):
        check_ascending("release hold_n", self.hold_n)
        if np.ndim(self.rail) != 2 or np.shape(self.rail)[1] != len(self.hold_n):
            raise ModelError("the release table is not a [source, hold_n] table")
        self.held = self.rail[:, 0]
        check_ascending("release held rail", self.held)

    def levels(self, coupling):
        """hold_n at which the release regenerates, on each row of the table.

        coupling is the share of a rail step that C_hold carries onto hold_n, one for each row
        or one for all.
        """
        couplings = np.broadcast_to(np.asarray(coupling, dtype=float), self.held.shape)
        if np.any(couplings <= 0) or np.any(couplings > 1):
            raise ModelError(f"a coupling of {couplings.min():.3g} to {couplings.max():.3g} "
                             "is not a share of the rail")
        levels = []
        for row, share in zip(self.rail, couplings):
            gain = np.gradient(row, self.hold_n) * share
            above = np.flatnonzero(gain >= 1)
            if above.size == 0 or above[0] == 0:
                raise ModelError(f"the rail held at {row[0]:.3g} V never regenerates")
            k = above[0]
            levels.append(np.interp(1, gain[k - 1:k + 1], self.hold_n[k - 1:k + 1]))
        return np.array(levels)

    def threshold(self, rail, coupling):
        """hold_n at which the release regenerates on a rail held at `rail`."""
        if not self.held[0] <= rail <= self.held[-1]:
            raise ModelError(f"a held rail of {rail:.3g} V lies outside the release table "
                             f"({self.held[0]:.3g} to {self.held[-1]:.3g} V)")
        return float(np.interp(rail, self.held, self.levels(coupling)))


@dataclass
class Fall:
    """Time from hold_n passing the release level to the gate below half the rail.

    The release deck's slow ramp gives the level where the release regenerates, but not how long
    it takes. The sense inverter and stage 1 follow hold_n's slow rise, and the released gate
    drains on a few tens of microamperes, so the rail rises only tens of nanoseconds later.
    """
    rail: np.ndarray      # V, held rail of each source, grid
    level: np.ndarray     # V, hold_n at the let-go
    time: np.ndarray      # s

    def __post_init__(self):
        check_ascending("fall held rail", self.rail)
        if not np.shape(self.rail) == np.shape(self.level) == np.shape(self.time):
            raise ModelError("the fall table's rails, levels and times differ in length")
        check_range("let-go level", self.level, 0, 2, "V")
        check_range("fall time", self.time, 1e-12, 500e-9, "s")

    def at(self, rail, level):
        """Fall time on a rail held at `rail`, let go at the release level `level`."""
        if not self.rail[0] <= rail <= self.rail[-1]:
            raise ModelError(f"a held rail of {rail:.3g} V lies outside the fall table "
                             f"({self.rail[0]:.3g} to {self.rail[-1]:.3g} V)")
        let_go = float(np.interp(rail, self.rail, self.level))
        if abs(let_go - level) > 2e-3:
            raise ModelError(f"the fall deck let go at {let_go:.4g} V, not at the release "
                             f"level of {level:.4g} V")
        return float(np.interp(rail, self.rail, self.time))


@dataclass
class Charge:
    """Capacitance of hold_n against its level, of bias, and the coupling of the rail into bias."""
    rail: np.ndarray      # V, grid
    hold_n: np.ndarray    # V, grid
    c_hold: np.ndarray    # F, [rail, hold_n]
    c_bias: np.ndarray    # F, [rail]
    c_top: np.ndarray     # F, [rail]
    c_couple: np.ndarray  # F, rail to hold_n, [rail]

    def __post_init__(self):
        check_ascending("charge rail", self.rail)
        check_ascending("charge hold_n", self.hold_n)
        check_range("hold_n capacitance", self.c_hold, 1e-15, 1e-10, "F")
        check_range("bias capacitance", self.c_bias, 1e-15, 1e-10, "F")
        check_range("rail to bias capacitance", self.c_top, 0, 1e-10, "F")
        check_range("rail to hold_n capacitance", self.c_couple, 0, 1e-10, "F")
        self.hold_capacitance = RegularGridInterpolator(
            (self.rail, self.hold_n), self.c_hold, bounds_error=False, fill_value=None)

    def coupling(self, rail, hold_n):
        """Share of a rail step that reaches hold_n: C_couple / C_n."""
        return float(np.interp(rail, self.rail, self.c_couple)
                     / self.hold_capacitance([[rail, hold_n]])[0])

    def k(self, rail):
        """Share of a rail step that reaches MREST's V_SG: 1 - C_top / C_bias."""
        return 1 - np.interp(rail, self.rail, self.c_top) / np.interp(rail, self.rail, self.c_bias)


@dataclass
class Settle:
    """Where the settling one-shot leaves hold_n and bias, against the held rail."""
    rail: np.ndarray      # V, grid
    delay: np.ndarray     # s, from the sense output's rise to the one-shot's release
    hold_n: np.ndarray    # V, at the release
    bias: np.ndarray      # V, at the release

    def __post_init__(self):
        check_ascending("settle rail", self.rail)
        check_range("settling time", self.delay, 0, 1e-6, "s")
        check_range("hold_n at the release", self.hold_n, -0.5, 0.5, "V")

    def at(self, rail):
        return tuple(float(np.interp(rail, self.rail, values))
                     for values in (self.delay, self.hold_n, self.bias))


@dataclass
class Holding:
    """Current of the whole clamp, held on, against its rail voltage."""
    rail: np.ndarray      # V, grid
    current: np.ndarray   # A

    def __post_init__(self):
        check_ascending("holding rail", self.rail)
        check_range("holding current", self.current, -1e-3, 100, "A")
        if np.any(np.diff(self.current) < -1e-6):
            raise ModelError("the holding current falls as the rail rises")

    def __call__(self, rail):
        if np.any(np.asarray(rail) > self.rail[-1]):
            raise ModelError(f"the rail passes the holding table's {self.rail[-1]:.3g} V")
        return np.interp(rail, self.rail, self.current)

    def voltage(self, source, resistance):
        """Rail held by the clamp on a source behind a resistance."""
        mismatch = lambda rail: (source - rail) / resistance - self(rail)
        if mismatch(self.rail[0]) <= 0 or mismatch(min(source, self.rail[-1])) >= 0:
            raise ModelError(f"no holding voltage for {source:g} V behind {resistance:g} Ohm")
        return brentq(mismatch, self.rail[0], min(source, self.rail[-1]), xtol=1e-6)


@dataclass
class Detector:
    """The detector's RC node x: its pull and the inverter's output against x and the rail."""
    rail: np.ndarray      # V, grid
    x: np.ndarray         # V, grid
    trig: np.ndarray      # V, [rail, x]
    i_x: np.ndarray       # A into x, [rail, x]
    charge_rail: np.ndarray  # V, grid of the capacitances
    c_x: np.ndarray       # F, x to everything
    c_coupling: np.ndarray   # F, rail to x

    def __post_init__(self):
        check_ascending("detector rail", self.rail)
        check_ascending("detector x", self.x)
        check_ascending("detector capacitance rail", self.charge_rail)
        check_range("x capacitance", self.c_x, 1e-15, 1e-10, "F")
        check_range("rail to x capacitance", self.c_coupling, 0, 1e-10, "F")

    def threshold(self, row):
        """x at which trig rises through half the rail, on the rail of one row of the table."""
        out, half = self.trig[row], self.rail[row] / 2
        above = np.flatnonzero(out > half)
        if above.size == 0 or above[0] == 0:
            return None
        k = above[0]
        return float(np.interp(half, [out[k - 1], out[k]], [self.x[k - 1], self.x[k]]))

    def margin(self, rail, x, lowest):
        """Least distance of x below the inverter's threshold while the rail is above `lowest`.

        Below the operating range trig can pass half the rail without firing the clamp, because
        MSET cannot then sink C_hold's share of the ramp, so those rails are not judged.
        """
        rows = [(self.rail[row], self.threshold(row)) for row in range(len(self.rail))]
        rows = [(volts, level) for volts, level in rows if level is not None]
        if len(rows) < 2:
            raise ModelError("the detector's inverter switches on fewer than two rails")
        volts, levels = np.array(rows).T
        judged = (rail >= max(lowest, volts[0])) & (rail <= volts[-1])
        if not np.any(judged):
            raise ModelError("the rail never reaches a level where the detector can switch")
        return float(np.min(np.interp(rail[judged], volts, levels) - x[judged]))


@dataclass
class Gate:
    """The idle clamp's BigFET gate: the driver's pull, the BigFET's channel, the capacitances."""
    rail: np.ndarray      # V, grid
    gate: np.ndarray      # V, grid
    i_gate: np.ndarray    # A into the gate, [rail, gate]
    i_channel: np.ndarray  # A, BigFET drain current, [drain, gate]
    charge_rail: np.ndarray  # V, grid of the capacitances
    c_gate: np.ndarray    # F, gate to everything
    c_coupling: np.ndarray   # F, rail to gate

    def __post_init__(self):
        check_ascending("gate rail", self.rail)
        check_ascending("gate level", self.gate)
        check_ascending("gate capacitance rail", self.charge_rail)
        check_range("gate capacitance", self.c_gate, 1e-14, 1e-9, "F")
        check_range("rail to gate capacitance", self.c_coupling, 0, 1e-9, "F")


def rail_response(detector, gate, time, rail, max_step, lowest):
    """Detector margin, BigFET channel current, x and the gate for a rail waveform, clamp idle.

    Both nodes follow the rail through their coupling and are pulled back by the circuit:
    C_x dx/dt = C_cx dV/dt + I_x(V, x) and C_g dv_g/dt = C_cg dV/dt + I_g(V, v_g). The clamp
    stays off while x stays below the inverter's threshold on rails above `lowest`, and the
    channel then carries I_D(V, v_g).
    """
    slope = np.gradient(rail, time)

    def slopes(t, state):
        x, gate_level = state
        volts = np.interp(t, time, rail)
        dvdt = np.interp(t, time, slope)
        c_x = np.interp(volts, detector.charge_rail, detector.c_x)
        c_cx = np.interp(volts, detector.charge_rail, detector.c_coupling)
        c_g = np.interp(volts, gate.charge_rail, gate.c_gate)
        c_cg = np.interp(volts, gate.charge_rail, gate.c_coupling)
        i_x = bilinear(detector.rail, detector.x, detector.i_x, volts, x)
        i_g = bilinear(gate.rail, gate.gate, gate.i_gate, volts, gate_level)
        return [(c_cx * dvdt + i_x) / c_x, (c_cg * dvdt + i_g) / c_g]

    solution = solve_ivp(slopes, (time[0], time[-1]), [0.0, 0.0], t_eval=time, method="LSODA",
                         max_step=max_step, rtol=1e-5, atol=[1e-6, 1e-6])
    if not solution.success:
        raise ModelError(f"the rail response did not integrate ({solution.message})")
    x, gate_level = solution.y
    margin = detector.margin(rail, x, lowest)
    channel = np.array([bilinear(gate.rail, gate.gate, gate.i_channel, volts, level)
                        for volts, level in zip(rail, gate_level)])
    return margin, channel, x, gate_level


# on-time

# hold_n near the end of the on-time, where C_hold's share of the rail is taken
RELEASE_LEVEL = 0.7


def hold_time(restore, charge, rail, hold_start, bias_start, threshold):
    """Time for MREST to charge hold_n from hold_start to the sense threshold on a held rail.

    C_hold(v) dv/dt = I_hold(rail, bias, v) and C_bias dbias/dt = I_bias(rail, bias, v),
    integrated until hold_n reaches the threshold.
    """
    c_bias = float(np.interp(rail, charge.rail, charge.c_bias))

    def point(hold_n, bias):
        return [[rail, np.clip(bias, restore.bias[0], restore.bias[-1]),
                 np.clip(hold_n, restore.hold_n[0], restore.hold_n[-1])]]

    def slopes(_, state):
        hold_n, bias = state
        c_hold = charge.hold_capacitance([[rail, hold_n]])[0]
        return [restore.hold_current(point(hold_n, bias))[0] / c_hold,
                restore.bias_current(point(hold_n, bias))[0] / c_bias]

    def reached(_, state):
        return state[0] - threshold
    reached.terminal = True
    reached.direction = 1

    if not restore.bias[0] <= bias_start <= restore.bias[-1]:
        raise ModelError(f"bias starts at {bias_start:.3g} V, outside the restore table")
    if not restore.hold_n[0] <= hold_start <= restore.hold_n[-1]:
        raise ModelError(f"hold_n starts at {hold_start:.3g} V, outside the restore table")
    if restore.hold_current(point(hold_start, bias_start))[0] <= 0:
        raise ModelError("MREST does not charge hold_n at the start of the on-time")
    solution = solve_ivp(slopes, (0, 1e-3), [hold_start, bias_start], events=reached,
                         max_step=20e-9, rtol=1e-6, atol=[1e-6, 1e-6])
    if not solution.t_events[0].size:
        raise ModelError(f"hold_n never reaches the sense threshold on a {rail:.3g} V rail")
    return float(solution.t_events[0][0])


def release_couplings(release, charge):
    """C_hold's share of a rail step near the release, on each rail of the release table."""
    return [charge.coupling(held, RELEASE_LEVEL) for held in release.held]


def release_slopes(restore, charge, release, levels):
    """Rate at which MREST charges hold_n at each row's release level, I_hold / C_n, with
    bias at VSS as the release deck forces it."""
    if release.held[0] < restore.rail[0] or release.held[-1] > restore.rail[-1]:
        raise ModelError("the release table's rails pass the restore table's")
    slopes = np.array([restore.hold_current([[held, 0.0, level]])[0]
                       / charge.hold_capacitance([[held, level]])[0]
                       for held, level in zip(release.held, levels)])
    if np.any(slopes <= 0):
        raise ModelError("MREST does not charge hold_n at a release level")
    return slopes


def ontime(restore, charge, settle, release, fall, rail, rail_at_release=None):
    """On-time on a rail held at `rail`: the settling delay, MREST's charging of C_hold up to
    the release level, and the fall of the released gate below half the rail.

    bias is held at VSS until the one-shot lets go, so if the rail still moves from
    rail_at_release to rail after that, bias follows by (1 - k) of the step, and MREST's
    V_SG becomes k * rail + (1 - k) * rail_at_release.
    """
    rail_at_release = rail if rail_at_release is None else rail_at_release
    delay, hold_start, bias_start = settle.at(rail)
    bias_start += (1 - charge.k(rail)) * (rail - rail_at_release)
    threshold = release.threshold(rail, release_couplings(release, charge))
    if hold_start >= threshold:
        raise ModelError("hold_n starts above the sense threshold")
    return (delay + hold_time(restore, charge, rail, hold_start, bias_start, threshold)
            + fall.at(rail, threshold))


def pulse_ontime(restore, charge, settle, release, fall, holding, source=5.0, resistance=50.0):
    """Model on-time and holding voltage on a pulse source behind a resistance."""
    rail = holding.voltage(source, resistance)
    return ontime(restore, charge, settle, release, fall, rail), rail


# HBM

@dataclass
class Tester:
    capacitance: float    # F, charged to the zap voltage
    resistance: float     # Ohm
    inductance: float     # H
    stray: float          # F, across the pins


def hbm_rail(tester, holding, vzap, cdomain, stop=200e-9):
    """Rail voltage of an HBM zap into the held-on clamp.

    The clamp is taken at its holding I-V from the start, because the fast path turns it
    on within a fraction of a nanosecond while the tester's inductance holds the current back.
    """
    rail_capacitance = tester.stray + cdomain

    def slopes(_, state):
        charged, current, rail = state
        return [-current / tester.capacitance,
                (charged - tester.resistance * current - rail) / tester.inductance,
                (current - holding(max(rail, 0.0))) / rail_capacitance]

    solution = solve_ivp(slopes, (0, stop), [vzap, 0.0, 0.0], method="LSODA",
                         max_step=0.05e-9, rtol=1e-6, atol=[1e-3, 1e-7, 1e-6])
    if not solution.success:
        raise ModelError(f"the HBM network did not integrate ({solution.message})")
    return solution.t, solution.y[2]
