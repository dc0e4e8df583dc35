# ============================================================================
# noise_parameters.py  NFmin, Rn and Zopt from NF at several sources
# ============================================================================
import cmath
import math
from dataclasses import dataclass

import numpy as np

from measure import MeasurementError

LEAST_SOURCES = 5
REFERENCE_OHM = 100.0


@dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn_ohm: float
    yopt_s: complex
    residual_db: float

    @property
    def nfmin_db(self):
        return 10 * math.log10(self.fmin)

    @property
    def zopt_ohm(self):
        return 1 / self.yopt_s

    @property
    def gamma_opt(self):
        """Optimum source reflection referred to 100 ohm differential."""
        return (self.zopt_ohm - REFERENCE_OHM) / (self.zopt_ohm + REFERENCE_OHM)

    @property
    def gamma_opt_mag(self):
        return abs(self.gamma_opt)

    @property
    def gamma_opt_deg(self):
        return math.degrees(cmath.phase(self.gamma_opt))

    def noise_factor(self, z_source):
        """F = Fmin + Rn/Gs |Ys - Yopt|^2 at a source impedance."""
        admittance = 1 / np.asarray(z_source, complex)
        return self.fmin + self.rn_ohm / admittance.real * np.abs(admittance - self.yopt_s) ** 2


def fit(z_source, nf_db):
    """Noise parameters from NF (dB) at differential source impedances (ohm).

    Times Gs the noise factor is linear in four coefficients,
      F Gs = (Rn |Yopt|^2) + (Fmin - 2 Rn Gopt) Gs - (2 Rn Bopt) Bs + Rn |Ys|^2,
    solved by least squares on the relative error.
    """
    if z_source is None or nf_db is None:
        raise MeasurementError("noise parameters need source impedances and NF in dB as numbers")
    try:
        impedance = np.atleast_1d(np.asarray(z_source, complex))
        figure = np.atleast_1d(np.asarray(nf_db, float))
    except (TypeError, ValueError):
        raise MeasurementError("noise parameters need source impedances and NF in dB as numbers") from None
    if impedance.ndim != 1 or impedance.shape != figure.shape:
        raise MeasurementError(f"{impedance.size} source impedances against {figure.size} NF values")
    if len(impedance) < LEAST_SOURCES:
        raise MeasurementError(f"NF at {len(impedance)} sources; the noise parameters need at least {LEAST_SOURCES}")
    if not (np.all(np.isfinite(impedance)) and np.all(np.isfinite(figure))):
        raise MeasurementError("source impedances or NF hold nan or inf")
    if np.any(impedance.real <= 0):
        raise MeasurementError("every source needs a positive resistance")
    if np.all(np.abs(impedance.imag) < 1e-9 * impedance.real):
        raise MeasurementError("every source is resistive, so Bopt is unset")

    admittance = 1 / impedance
    conductance, susceptance = admittance.real, admittance.imag
    factor = 10 ** (figure / 10)
    columns = np.column_stack([np.ones_like(conductance), conductance, susceptance, np.abs(admittance) ** 2])
    scale = np.abs(columns).max(axis=0)
    singular = np.linalg.svd(columns / scale, compute_uv=False)
    if singular[-1] < 1e-6 * singular[0]:
        raise MeasurementError("the sources lie on one circle or line of the admittance plane, "
                               "so the noise parameters are unset")
    target = factor * conductance
    solution, *_ = np.linalg.lstsq(columns / scale / target[:, None], np.ones_like(target), rcond=None)
    constant, linear, crossed, r_noise = solution / scale

    if not r_noise > 0:
        raise MeasurementError(f"Rn = {r_noise:.4g} ohm is not positive")
    b_opt = -crossed / (2 * r_noise)
    g_squared = constant / r_noise - b_opt ** 2
    if not g_squared > 0:
        raise MeasurementError(f"Gopt^2 = {g_squared:.4g} S^2 is not positive")
    g_opt = math.sqrt(g_squared)
    fmin = linear + 2 * r_noise * g_opt
    if not fmin >= 1:
        raise MeasurementError(f"Fmin = {fmin:.4g} lies below 1")

    parameters = NoiseParameters(float(fmin), float(r_noise), complex(g_opt, b_opt), 0.0)
    residual = float(np.max(np.abs(10 * np.log10(parameters.noise_factor(impedance)) - figure)))
    return NoiseParameters(parameters.fmin, parameters.rn_ohm, parameters.yopt_s, residual)
