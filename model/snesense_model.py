"""The channel's settled gain, offset, settling and sampled noise, from block figures at one corner."""

import math
import numbers
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23      # J/K
KELVIN_OFFSET = 273.15        # K at 0 C
GAIN_NOMINAL = 8.0            # V/V, 16 Cs units over 2 Cf units
T_CLOCK = 500e-9              # s, 2 MS/s
T_READ_EARLY = 1e-9           # s, the output is read 1 ns before phi2 ends
T_PHI2_LATE = 10e-9           # s, CLK's fall to phi2's rise at most (the phases_dead_max row)


class ModelError(Exception):
    """Parameters that cannot give a figure."""


@dataclass
class Parameters:
    """Block figures at one corner, in SI units; a0_chords maps differential output (V) to chord gain."""
    cs: float                 # F, sampling capacitor a side
    cf: float                 # F, feedback capacitor a side
    cp: float                 # F, the rest of the capacitance at X a side
    cout: float               # F, each output beside Cf
    a0_chords: dict           # V -> V/V: A0 at 0 V and the chords from 0 to +-100 and +-200 mV
    f_cross: float            # Hz, crossover of the differential loop in phi2
    r_s2: float               # Ohm, S2 on-resistance
    r_s6: float               # Ohm, S6 on-resistance
    i_slew: float             # A, each output's current with the input pair fully steered
    temp_c: float             # C
    vos_ota: float = 0.0      # V, the OTA's own offset: V(Xn) - V(Xp) at zero output (model_ota.sp)
    dq_inj: float = 0.0       # C, S3's charge on Xp minus that on Xn when it opens; 0 on a symmetric netlist

    def check(self):
        for f in fields(self):
            value = getattr(self, f.name)
            if f.name != "a0_chords" and not is_number(value):
                raise ModelError(f"{f.name} = {value!r}: not a number")
        for name in ("cs", "cf", "cp", "cout", "f_cross", "i_slew"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0.0):
                raise ModelError(f"{name} = {value}: must be finite and positive")
        for name in ("r_s2", "r_s6"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0.0):
                raise ModelError(f"{name} = {value}: must be finite and not negative")
        for name in ("vos_ota", "dq_inj"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} = {getattr(self, name)}: must be finite")
        if not math.isfinite(self.temp_c) or self.temp_c <= -KELVIN_OFFSET:
            raise ModelError(f"temp_c = {self.temp_c}: not a temperature")
        if not isinstance(self.a0_chords, dict):
            raise ModelError(f"a0_chords = {self.a0_chords!r}: not a map of output (V) to gain")
        for vout, a in self.a0_chords.items():
            if not (is_number(vout) and is_number(a)):
                raise ModelError(f"a0_chords {vout!r}: {a!r}: not a number")
            if not (math.isfinite(vout) and math.isfinite(a) and a > 1.0):
                raise ModelError(f"a0 at {vout} V = {a}: must be finite and above 1")
        points = sorted(self.a0_chords)
        if 0.0 not in self.a0_chords or points[0] >= 0.0 or points[-1] <= 0.0:
            raise ModelError(f"a0_chords at {', '.join(f'{v:g}' for v in points)} V: needs the "
                             "gain at 0 V and chords on both sides")
        return self


def is_number(value):
    """A real number, not a string or a flag."""
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


# settled gain

def charge_gain(p):
    """Cs/Cf: the gain with an ideal OTA."""
    return p.cs / p.cf


def c_total(p):
    """Every capacitance at X a side: Cs + Cf + Cp."""
    return p.cs + p.cf + p.cp


def beta(p):
    """Feedback factor Cf / (Cs + Cf + Cp)."""
    return p.cf / c_total(p)


def ota_input(p, vout):
    """OTA input (V) that holds the differential output vout, offset removed: vout / A(vout).

    vout / A is linear in vout between the chord points and beyond the outer ones.
    """
    points = sorted(p.a0_chords)
    e = [0.0 if v == 0.0 else v / p.a0_chords[v] for v in points]
    vout = np.asarray(vout, dtype=float)
    inner = np.interp(vout, points, e)
    slope_low = (e[1] - e[0]) / (points[1] - points[0])
    slope_high = (e[-1] - e[-2]) / (points[-1] - points[-2])
    low = e[0] + slope_low * (vout - points[0])
    high = e[-1] + slope_high * (vout - points[-1])
    return np.where(vout < points[0], low, np.where(vout > points[-1], high, inner))


def settled_output(p, vin):
    """Settled differential output for differential input vin (V).

    Charge at X: Cs vin = Cf vout + (Cs + Cf + Cp) vout / A(vout).
    """
    vin = np.asarray(vin, dtype=float)
    vout = charge_gain(p) * vin / (1.0 + 1.0 / (p.a0_chords[0.0] * beta(p)))
    for _ in range(50):
        residual = p.cs * vin - p.cf * vout - c_total(p) * ota_input(p, vout)
        step = residual / (p.cf + c_total(p) / p.a0_chords[0.0])
        vout = vout + step
        if np.all(np.abs(step) < 1e-12):
            return vout
    raise ModelError("settled output did not converge")


def a0_effective(p, vin):
    """A0 that the least-squares slope over the inputs vin sees: d vout / d (vout / A)."""
    vout = settled_output(p, vin)
    return slope(ota_input(p, vout), vout)


# settling

def c_load(p):
    """Load on each output in phi2: Cout + Cf in series with Cs + Cp."""
    return p.cout + p.cf * (p.cs + p.cp) / c_total(p)


def tau(p):
    """Time constant of phi2: the loop's 1 / (2 pi f_cross), then S2 in series with Cs, S6 with Cf.

    S2 joins the two bottom plates, so each side sees half of it.
    """
    return 1.0 / (2.0 * math.pi * p.f_cross) + 0.5 * p.r_s2 * p.cs + p.r_s6 * p.cf


def t_settle():
    """Time from phi2's rise to the read, s."""
    return T_CLOCK / 2.0 - T_PHI2_LATE - T_READ_EARLY


def settling_error(p, vout, t=None):
    """Relative error at time t after phi2 starts from zero, for a final differential output vout.

    Each side must reach |vout| / 2 at no more than the slew rate i_slew / C_load: it slews until
    the error left is rate x tau, then settles with tau.
    """
    t = t_settle() if t is None else t
    rate = p.i_slew / c_load(p)
    errors = []
    for side in 0.5 * np.abs(np.atleast_1d(np.asarray(vout, dtype=float))):
        t_slew = max(0.0, side / rate - tau(p))
        if t_slew == 0.0:
            errors.append(math.exp(-t / tau(p)))
        elif t >= t_slew:
            errors.append(rate * tau(p) / side * math.exp(-(t - t_slew) / tau(p)))
        else:
            errors.append(1.0 - rate * t / side)
    return np.array(errors).reshape(np.shape(vout))


def output(p, vin):
    """Differential output read at the end of phi2."""
    vout = settled_output(p, vin)
    return vout * (1.0 - settling_error(p, vout))


# figures

def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float) - np.mean(x)
    y = np.asarray(y, dtype=float) - np.mean(y)
    sxx = float(np.sum(x * x))
    if sxx <= 0.0:
        raise ModelError("the inputs do not vary: no slope")
    return float(np.sum(x * y) / sxx)


def gain(p, vin):
    """Least-squares gain over the inputs vin, as the channel bench takes it."""
    return slope(vin, output(p, vin))


def gain_error_pct(p, vin):
    """(gain / 8 - 1) x 100."""
    return (gain(p, vin) / GAIN_NOMINAL - 1.0) * 100.0


def offset(p):
    """Input-referred offset (V), vos of vout = 8 (vin + vos): -(vos_ota Ctot + dq_inj) / Cs.

    Charge at X, Xp minus Xn, phi1 to phi2: -Cs vin + dq_inj = Ctot (Xp - Xn) - Cf vout, and the
    OTA holds Xp - Xn = -vos_ota - vout / A.
    """
    return -(p.vos_ota * c_total(p) + p.dq_inj) / p.cs


def ktc_rms(cs, cf, cp, temp_c):
    """Input-referred kT/C noise (V rms), differential: sqrt(2 k T (Cs + Cf + Cp)) / Cs.

    S3 leaves kT (Cs + Cf + Cp) of charge variance on each X; phi2 carries it to the output as
    Cs carries the input.
    """
    t_kelvin = temp_c + KELVIN_OFFSET
    return math.sqrt(2.0 * BOLTZMANN * t_kelvin * (cs + cf + cp)) / cs


def noise_rms(p):
    """The model's kT/C term at its corner."""
    return ktc_rms(p.cs, p.cf, p.cp, p.temp_c)
