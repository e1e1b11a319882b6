"""Output model of lento-peak"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from lento_peak.measure import MeasureError, integrated_noise

# leg copy MC over the core's M2, three 32/2 um units each
COPY_RATIO = 1.0

KELVIN = 273.15


class DiodeCurves:
    """Gate-source voltage of the leg diode against current, one curve a temperature."""

    def __init__(self, temps_c, currents, vgs):
        self.temps_c = np.asarray(temps_c, dtype=float)
        currents = np.asarray(currents, dtype=float)
        vgs = np.asarray(vgs, dtype=float)
        if vgs.shape != (len(self.temps_c), len(currents)):
            raise MeasureError(f"diode table is {vgs.shape}, expected "
                               f"{len(self.temps_c)} temperatures by {len(currents)} currents")
        if np.any(currents <= 0) or np.any(np.diff(currents) <= 0):
            raise MeasureError("diode currents must be positive and increasing")
        self.low, self.high = currents[0], currents[-1]

        # VGS is close to linear in ln(I) in weak inversion, so interpolate there
        self.splines = {round(temp, 6): CubicSpline(np.log(currents), row)
                        for temp, row in zip(self.temps_c, vgs)}

    def __call__(self, current, temp_c):
        key = round(float(temp_c), 6)
        if key not in self.splines:
            raise MeasureError(f"no diode curve at {temp_c:g} C")
        if not self.low <= current <= self.high:
            raise MeasureError(f"leg current {current:g} A lies outside the diode table "
                               f"({self.low:g} to {self.high:g} A)")
        return float(self.splines[key](math.log(current)))


class Leakage:
    """Currents that reach R1 and the leg diode besides the copy's channel current."""

    # a leakage this large means the leg bench lost its operating point
    LARGEST_SHARE = 0.2

    def __init__(self, copy, string, diode):
        copy, string, diode = (np.asarray(x, dtype=float) for x in (copy, string, diode))
        if not copy.shape == string.shape == diode.shape:
            raise MeasureError(f"leg currents have shapes {copy.shape}, {string.shape} and {diode.shape}")
        if not np.all(np.isfinite([copy, string, diode])):
            raise MeasureError("leg currents hold NaN or infinite values")
        if np.any(copy <= 0):
            raise MeasureError(f"leg copy does not conduct: least channel current {copy.min():g} A")
        self.string = string - copy
        self.diode = diode - copy
        share = max(np.max(np.abs(self.string) / copy), np.max(np.abs(self.diode) / copy))
        if share > self.LARGEST_SHARE:
            raise MeasureError(f"leakage in the leg is {share:.1%} of the copy current")


def leg_current(core_current, ratio=COPY_RATIO):
    return ratio * np.asarray(core_current, dtype=float)


def leg_currents(core_current, leakage=None, ratio=COPY_RATIO):
    """Currents of R1 and of the leg diode, the intended copy of the core plus their leakage."""
    copy = leg_current(core_current, ratio)
    if leakage is None:
        return copy, copy
    if leakage.string.shape != copy.shape:
        raise MeasureError(f"leakage has {leakage.string.shape} points and the core {copy.shape}")
    return copy + leakage.string, copy + leakage.diode


def predict(temps_c, core_current, r1, diode, offset, ratio=COPY_RATIO, leakage=None):
    """vout(T) = VGS_leg(I_diode, T) + I_R1 R1(T) + Vos(T), both currents ratio I_core plus leakage."""
    string, through_diode = leg_currents(core_current, leakage, ratio)
    vgs = np.array([diode(i, t) for i, t in zip(through_diode, temps_c)])
    return vgs + string * np.asarray(r1, dtype=float) + np.asarray(offset, dtype=float)


def fit_abc(temps_c, vout):
    """Least-squares A + B T + C T ln T, with T in kelvin."""
    kelvin = np.asarray(temps_c, dtype=float) + KELVIN
    vout = np.asarray(vout, dtype=float)
    if len(kelvin) < 4:
        raise MeasureError(f"only {len(kelvin)} temperatures to fit three terms")
    basis = np.column_stack([np.ones_like(kelvin), kelvin, kelvin * np.log(kelvin)])
    (a, b, c), *_ = np.linalg.lstsq(basis, vout, rcond=None)
    residual = vout - basis @ np.array([a, b, c])
    return a, b, c, float(np.max(np.abs(residual)))


def evaluate_abc(a, b, c, temps_c):
    kelvin = np.asarray(temps_c, dtype=float) + KELVIN
    return a + b * kelvin + c * kelvin * np.log(kelvin)


def output_density(s_vraw, h_filter, s_filter, h_buffer, s_buffer_in):
    """Output noise density (V/rtHz) from the block densities and transfers.

    The reference's density at vraw passes the filter, the filter adds its own at vfilt, and the
    buffer passes both and adds its input-referred density.
    """
    h_filter = np.abs(np.asarray(h_filter))
    h_buffer = np.abs(np.asarray(h_buffer))
    s_vraw, s_filter, s_buffer_in = (np.asarray(x, dtype=float) for x in (s_vraw, s_filter, s_buffer_in))
    power = h_buffer**2 * ((h_filter * s_vraw)**2 + s_filter**2 + s_buffer_in**2)
    return np.sqrt(power)


def output_noise(frequency, density, low=10.0, high=1e6):
    return integrated_noise(frequency, density, low, high)


def worst_difference(model, circuit):
    model = np.asarray(model, dtype=float)
    circuit = np.asarray(circuit, dtype=float)
    if model.shape != circuit.shape:
        raise MeasureError(f"model has {model.shape} points and the circuit {circuit.shape}")
    return float(np.max(np.abs(model - circuit)))
