"""End-of-window output of FESCA, with parameters taken from block runs.

    vout(T) = vcm + Vos + Qinj / Cf + (1 / Cf) * integral of (Isense + Ires(vout)) dt - Qsettle / Cf

Ires is the residual leakage that Cf integrates, signed like the sense current
(a current sunk from iin raises vout), and depends on temperature, supply and
vout. Qinj is the charge that the main gate's opening edge leaves on Cf.
Qsettle is the charge that the cancellation loop puts into iin while vrep
settles from its level at the window start to its balance:

    Qsettle = Crep * (Vbal - V0) * (1 - exp(-T / tau)),   tau = Crep / Gloop

The spread of one reading is kT/Cf from the reset and the OTA's noise over the
window, which comes from .noise.

In the second range Cr lies beside Cf behind the iin switch and the y gate:

    vout(T) = vcm + Vos + Qinj / (Cf + Cr) + (1 / (Cf + Cr)) * integral of (Isense + Ires(vout) + Irange(vout)) dt
              - Qsettle / (Cf + Cr) + (Cr / (Cf + Cr))^2 * Isense * R(vout) - Isense * Rlag

Irange is the range path's own current into iin, which the cancellation does not
see. R is the series resistance of the iin switch and the y gate, which delays
Cr's share of the charge. Rlag covers the fall of iin while the OTA follows the
ramp of vout, together with the charge that this fall draws from the sense node.
The fall is left out of the first range, where it is about 20 uV at 50 pA, but
at 5 nA on Cf + Cr it is tenths of a millivolt.
"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(ValueError):
    """A block result is missing, garbled or out of the model's range."""


def _position(axis, x, name, clamp=False):
    """Index and weight of x between two neighbours of a rising axis."""
    axis = np.asarray(axis, dtype=float)
    if axis.size == 1:
        if not math.isclose(x, axis[0], rel_tol=1e-6, abs_tol=1e-9):
            raise ModelError(f"{name} {x:g} is not the one measured, {axis[0]:g}")
        return 0, 0.0
    if clamp:
        x = min(max(x, axis[0]), axis[-1])
    if not axis[0] - 1e-9 <= x <= axis[-1] + 1e-9:
        raise ModelError(f"{name} {x:g} lies outside the measured {axis[0]:g} to {axis[-1]:g}")
    index = int(np.clip(np.searchsorted(axis, x) - 1, 0, axis.size - 2))
    return index, (x - axis[index]) / (axis[index + 1] - axis[index])


@dataclass(frozen=True)
class Table:
    """A figure measured over temperature and supply, linear between the points."""

    temps: tuple
    supplies: tuple
    values: np.ndarray

    def __post_init__(self):
        shape = (len(self.temps), len(self.supplies))
        if np.shape(self.values) != shape or not np.all(np.isfinite(self.values)):
            raise ModelError(f"a table needs {shape} finite values")
        for axis in (self.temps, self.supplies):
            if np.any(np.diff(axis) <= 0):
                raise ModelError("table axes must rise")

    def at(self, temp, vdd):
        i, wi = _position(self.temps, temp, "temperature")
        j, wj = _position(self.supplies, vdd, "supply")
        v = np.asarray(self.values, dtype=float)
        i1 = min(i + 1, v.shape[0] - 1)
        j1 = min(j + 1, v.shape[1] - 1)
        low = v[i, j] * (1 - wj) + v[i, j1] * wj
        high = v[i1, j] * (1 - wj) + v[i1, j1] * wj
        return float(low * (1 - wi) + high * wi)


@dataclass(frozen=True)
class Levels:
    """A figure over temperature and supply at each held vout, linear in vout."""

    levels: tuple
    tables: tuple

    def __post_init__(self):
        if len(self.levels) != len(self.tables) or len(self.levels) < 2:
            raise ModelError("a figure against vout needs a table at two or more levels")
        if np.any(np.diff(self.levels) <= 0):
            raise ModelError("vout levels must rise")

    def at(self, temp, vdd, vout):
        # vout stays between the held levels through a window, bar the first millivolt
        k, w = _position(self.levels, vout, "vout", clamp=True)
        return self.tables[k].at(temp, vdd) * (1 - w) + self.tables[k + 1].at(temp, vdd) * w


@dataclass(frozen=True)
class Injection:
    """Charge left on Cf by the main gate's opening, linear in its edge time and level."""

    charge: float
    edge: float
    level: float
    per_second: float
    per_volt: float

    def at(self, edge, level):
        return self.charge + self.per_second * (edge - self.edge) + self.per_volt * (level - self.level)


@dataclass(frozen=True)
class Range:
    """Cr and the errors of its switches."""

    cr: float
    leakage: Levels
    resistance: Levels
    lag: float

    def __post_init__(self):
        if not self.cr > 0:
            raise ModelError("Cr must be positive")
        if not math.isfinite(self.lag):
            raise ModelError("the lag of the second range must be finite")

    def delay(self, cf, sense, temp, vdd, vout):
        """Rise of vout from the charge that R holds back from Cr."""
        return (self.cr / (cf + self.cr)) ** 2 * sense * self.resistance.at(temp, vdd, vout)


@dataclass(frozen=True)
class Fesca:
    cf: float
    offset: float
    injection: Injection
    leakage: Levels
    balance: Table
    loop_conductance: Table
    vrep_capacitance: Table
    start_error: float
    noise_levels: tuple
    noise_variances: tuple
    second: Range | None = None

    def __post_init__(self):
        if not self.cf > 0:
            raise ModelError("Cf must be positive")
        if len(self.noise_levels) != len(self.noise_variances) or min(self.noise_variances, default=-1) < 0:
            raise ModelError("the window noise needs a variance at each level")

    def settling_charge(self, window, temp, vdd):
        """Charge that the loop puts into iin while vrep settles."""
        capacitance = self.vrep_capacitance.at(temp, vdd)
        conductance = self.loop_conductance.at(temp, vdd)
        if capacitance <= 0 or conductance <= 0:
            raise ModelError("the cancellation loop needs a positive conductance and capacitance")
        tau = capacitance / conductance
        return capacitance * (self.balance.at(temp, vdd) - self.start_error) * (1 - math.exp(-window / tau))

    @staticmethod
    def _integrate(start, current, capacitance, window, steps):
        vout = start
        dt = window / steps
        for _ in range(steps):
            # midpoint step: the leakage follows vout through the window
            middle = vout + 0.5 * dt * current(vout) / capacitance
            vout += dt * current(middle) / capacitance
        return vout

    def end_of_window(self, sense, window, temp, vdd, vcm, edge, steps=400):
        """vout at the end of a window of the given length and sense current."""
        start = vcm + self.offset
        vout = start + self.injection.at(edge, start) / self.cf
        vout = self._integrate(vout, lambda v: sense + self.leakage.at(temp, vdd, v), self.cf, window, steps)
        return vout - self.settling_charge(window, temp, vdd) / self.cf

    def end_of_window_hi(self, sense, window, temp, vdd, vcm, edge, steps=400):
        """vout at the end of a second-range window."""
        if self.second is None:
            raise ModelError("the model has no second range")
        total = self.cf + self.second.cr
        start = vcm + self.offset
        vout = start + self.injection.at(edge, start) / total

        def current(v):
            return sense + self.leakage.at(temp, vdd, v) + self.second.leakage.at(temp, vdd, v)

        vout = self._integrate(vout, current, total, window, steps)
        return (vout - self.settling_charge(window, temp, vdd) / total
                + self.second.delay(self.cf, sense, temp, vdd, vout) - sense * self.second.lag)

    def reset_noise(self, temp):
        """kT/Cf left on the output when the main gate opens, V^2."""
        return BOLTZMANN * (temp + KELVIN) / self.cf

    def window_noise(self, vout):
        """OTA and switch noise of vout(T) - vout(0), V^2, linear in vout between the .noise levels."""
        if len(self.noise_levels) == 1:
            return self.noise_variances[0]
        k, w = _position(self.noise_levels, vout, "vout", clamp=True)
        return self.noise_variances[k] * (1 - w) + self.noise_variances[k + 1] * w

    def spread(self, vout, temp):
        """rms spread of one reading, V."""
        return math.sqrt(self.reset_noise(temp) + self.window_noise(vout))
