# ============================================================================
# fit.py             behavioural model parameters from transistor runs
# ============================================================================
import numpy as np
from scipy.optimize import brentq, least_squares, lsq_linear

BOLTZMANN = 1.380649e-23
T_SOURCE = 290.0
Z_DIFF = 100.0
KNEE = 1.75
LEAST_COMPRESSION_DB = 0.3
LARGEST_INDUCTANCE = 1e-6


class FitError(Exception):
    """Input that cannot give a model parameter."""


# ----------------------------------------------------------------------------
# Port admittances and transfer, differential, 100 ohm reference
# ----------------------------------------------------------------------------
def port_admittance(reflection, z0=Z_DIFF):
    """Admittance that gives a reflection coefficient."""
    return (1 - reflection) / (1 + reflection) / z0


def fit_port(frequency, admittance):
    """Conductance, capacitance and inverse inductance in parallel, least squares."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    _finite(admittance, "port admittance")
    conductance = max(float(np.mean(admittance.real)), 0.0)
    columns = np.column_stack([omega, -1 / omega])
    scale = np.abs(columns).max(axis=0)
    solution = lsq_linear(columns / scale, admittance.imag, bounds=(0, np.inf))
    capacitance, inverse_inductance = solution.x / scale
    # an inductor the fit leaves out is held at 1 uH, 2 uS at the tone
    inverse_inductance = max(inverse_inductance, 1 / LARGEST_INDUCTANCE)
    return conductance, float(capacitance), float(inverse_inductance)


def port_model(frequency, conductance, capacitance, inverse_inductance):
    omega = 2 * np.pi * np.asarray(frequency, float)
    return conductance + 1j * (omega * capacitance - inverse_inductance / omega)


def transfer_admittance(s21, y11, y22, z0=Z_DIFF):
    """y21 of a unilateral two-port whose y11 and y22 give S21."""
    return -s21 * (1 + y11 * z0) * (1 + y22 * z0) / (2 * z0)


def s21_unilateral(y11, y21, y22, z0=Z_DIFF):
    return -2 * y21 * z0 / ((1 + y11 * z0) * (1 + y22 * z0))


# ----------------------------------------------------------------------------
# Band shape: second-order band pass on |y21|
# ----------------------------------------------------------------------------
def band_pass(frequency, gm, centre, quality):
    ratio = np.asarray(frequency, float) / centre
    return gm / np.sqrt(1 + (quality * (ratio - 1 / ratio)) ** 2)


def fit_band(frequency, magnitude):
    """Peak transconductance, centre and quality factor of |y21|."""
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    _finite(magnitude, "transfer admittance")
    if np.any(magnitude <= 0):
        raise FitError("transfer admittance is zero somewhere in the band")
    start = [magnitude.max(), frequency[magnitude.argmax()], 2.0]

    def residual(p):
        return 20 * np.log10(band_pass(frequency, *p) / magnitude)

    bounds = ([0, frequency.min() / 2, 0.05], [np.inf, frequency.max() * 2, 50])
    result = least_squares(residual, start, bounds=bounds, x_scale=[start[0], start[1], 1])
    if not result.success:
        raise FitError(f"band-pass fit did not converge: {result.message}")
    return tuple(float(value) for value in result.x)


# ----------------------------------------------------------------------------
# Compression: Rapp law, fundamental gain by the describing function
# ----------------------------------------------------------------------------
_ANGLE = np.linspace(0, 2 * np.pi, 2048, endpoint=False)


def limiter(v, v_sat, knee=KNEE):
    return v / (1 + (v * v / (v_sat * v_sat)) ** knee) ** (1 / (2 * knee))


def fundamental_gain(amplitude_ratio, knee=KNEE):
    """Fundamental of the limiter over its small-signal gain, drive a/v_sat."""
    x = float(amplitude_ratio)
    if x <= 0:
        return 1.0
    wave = limiter(x * np.sin(_ANGLE), 1.0, knee)
    return float(2 * np.mean(wave * np.sin(_ANGLE)) / x)


def source_emf(level_dbm, r_source=Z_DIFF):
    """Peak EMF of a source of available power level_dbm."""
    return 2 * np.sqrt(2 * r_source * 1e-3 * 10 ** (np.asarray(level_dbm, float) / 10))


def fit_limit(drive, port_ratio, knee=KNEE):
    """Saturation voltage from two drive points, [(level_dbm, gain_db), ...].

    port_ratio is |V_port / EMF| of the model at the tone. The points may come
    in either order; the lower level is the small-signal reference.
    """
    points = sorted(_drive_points(drive))
    (low_level, low_gain), (high_level, high_gain) = points
    if high_level - low_level < 6:
        raise FitError(f"drive levels {low_level:g} and {high_level:g} dBm are too close")
    drop = low_gain - high_gain
    if drop < LEAST_COMPRESSION_DB:
        raise FitError(f"{drop:.2f} dB of compression at {high_level:g} dBm, "
                       f"less than {LEAST_COMPRESSION_DB} dB: the compression term is unfitted")
    target = 10 ** (-drop / 20)
    if target <= fundamental_gain(1e3, knee):
        raise FitError(f"{drop:.2f} dB of compression is beyond the limiter's range")
    ratio = brentq(lambda x: fundamental_gain(x, knee) - target, 1e-6, 1e3, xtol=1e-12)
    amplitude = float(source_emf(high_level)) * port_ratio
    return amplitude / ratio


def _drive_points(drive):
    try:
        points = [(float(level), float(gain)) for level, gain in drive]
    except (TypeError, ValueError):
        raise FitError(f"drive points must be (level_dbm, gain_db) pairs, got {drive!r}") from None
    if len(points) != 2:
        raise FitError(f"need exactly two drive points, got {len(points)}")
    if not np.all(np.isfinite(points)):
        raise FitError(f"drive points hold nan or inf: {points}")
    return points


def one_db_point(levels, gains):
    """Input level where the gain first falls 1 dB below the lowest level's."""
    levels = np.asarray(levels, float)
    gains = np.asarray(gains, float)
    _finite(gains, "sweep gain")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    drops = gains[0] - gains
    above = np.nonzero(drops >= 1.0)[0]
    if len(above) == 0:
        raise FitError(f"the gain falls only {drops.max():.2f} dB up to {levels[-1]:g} dBm")
    k = above[0]
    if k == 0 or drops[1] > 0.1:
        raise FitError(f"the sweep starts too close to compression ({drops[:2]} dB)")
    return float(np.interp(1.0, drops[k - 1:k + 1], levels[k - 1:k + 1]))


# ----------------------------------------------------------------------------
# Noise: series voltage and shunt current, white, uncorrelated
# ----------------------------------------------------------------------------
def noise_factor(z_in, e_noise, i_noise, r_source=Z_DIFF):
    z_in = np.asarray(z_in, complex)
    source = 4 * BOLTZMANN * T_SOURCE * r_source
    return (1 + e_noise ** 2 * np.abs(z_in + r_source) ** 2 / (np.abs(z_in) ** 2 * source)
            + i_noise ** 2 * r_source ** 2 / source)


def fit_noise(z_in, nf_db, r_source=Z_DIFF):
    """e_noise (V/rtHz) and i_noise (A/rtHz) that give the NF, least squares."""
    z_in = np.asarray(z_in, complex)
    nf_db = np.asarray(nf_db, float)
    _finite(nf_db, "noise figure")
    excess = 10 ** (nf_db / 10) - 1
    if np.any(excess <= 0):
        raise FitError("noise figure at or below 0 dB")
    source = 4 * BOLTZMANN * T_SOURCE * r_source
    columns = np.column_stack([np.abs(z_in + r_source) ** 2 / (np.abs(z_in) ** 2 * source),
                               np.full(len(z_in), r_source ** 2 / source)])
    scale = columns.max(axis=0)
    # relative error, so each frequency counts alike
    solution = lsq_linear(columns / scale / excess[:, None], np.ones_like(excess), bounds=(0, np.inf))
    e_squared, i_squared = solution.x / scale
    return float(np.sqrt(e_squared)), float(np.sqrt(i_squared))


def _finite(values, what):
    if len(np.atleast_1d(values)) == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{what} is empty or holds nan or inf")
