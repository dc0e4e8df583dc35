# ============================================================================
# fit.py             behavioural model parameters from transistor runs
# ============================================================================
import numpy as np
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
T_SOURCE = 290.0
Z_DIFF = 100.0
KNEE = 1.75
LEAST_COMPRESSION_DB = 0.3


class FitError(Exception):
    """Input that cannot give a model parameter."""


# ----------------------------------------------------------------------------
# Port admittances and transfer, differential, 100 ohm reference
# ----------------------------------------------------------------------------
def port_admittance(reflection, z0=Z_DIFF):
    """Admittance that gives a reflection coefficient."""
    return (1 - reflection) / (1 + reflection) / z0


def fit_port(frequency, admittance, port="port", conductance_band=None):
    """Conductance, capacitance and inverse inductance in parallel, least squares.

    The conductance is the mean over conductance_band (low, high) in Hz where
    one is given, and over every frequency otherwise.
    """
    frequency = np.asarray(frequency, float)
    omega = 2 * np.pi * frequency
    admittance = np.asarray(admittance, complex)
    _finite(admittance, "port admittance")
    chosen = np.ones(len(frequency), bool)
    if conductance_band is not None:
        chosen = (frequency >= conductance_band[0] - 1) & (frequency <= conductance_band[1] + 1)
        if not chosen.any():
            raise FitError(f"no frequency of the port fit lies in {conductance_band}")
    conductance = float(np.mean(admittance.real[chosen]))
    columns = np.column_stack([omega, -1 / omega])
    scale = np.abs(columns).max(axis=0)
    solution, *_ = np.linalg.lstsq(columns / scale, admittance.imag, rcond=None)
    capacitance, inverse_inductance = solution / scale
    # A susceptance that falls across the fit band asks for a negative L or
    # C. Neither is a port the transient can run, so the fit stops there.
    _inside(f"g_{port}", conductance, 0, np.inf)
    _inside(f"c_{port}", capacitance, 0, np.inf)
    _inside(f"1/l_{port}", inverse_inductance, 0, np.inf)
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
    for name, value, low, high, active in zip(("gm", "f_band", "q_band"), result.x, *bounds, result.active_mask):
        _inside(name, value if active == 0 else (low if active < 0 else high), low, high)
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
# Noise: series voltage at the port, shunt current, correlated through g_cor
# ----------------------------------------------------------------------------
# With a real source resistance R (differential, Gs = 1/R) the model gives
#   F = 1 + (Gu + Rn (Gs + g_cor)^2) / Gs,  Rn = e^2/4kT,  Gu = i^2/4kT,
# that is F - 1 = (Gu + Rn g_cor^2) R + 2 Rn g_cor + Rn / R. Any linear
# two-port driven from real sources has this form, with three coefficients,
# so NF at fewer than three source resistances leaves the split of e, i and
# g_cor open. A correlation susceptance cannot be told from i with real
# sources, so it is left in i.
LEAST_SOURCE_STEP = 1.1


def noise_factor(r_source, e_noise, i_noise, g_cor):
    r_source = np.asarray(r_source, float)
    source = 4 * BOLTZMANN * T_SOURCE * r_source
    return 1 + (e_noise ** 2 * (1 + r_source * g_cor) ** 2 + i_noise ** 2 * r_source ** 2) / source


def fit_noise(tables):
    """e_noise (V/rtHz), i_noise (A/rtHz) and g_cor (S) from NF at several sources.

    tables is a list of (r_source, nf_db) with r_source the differential
    source resistance in ohm and nf_db the NF across the band.
    """
    try:
        tables = [(float(r_source), np.atleast_1d(np.asarray(nf_db, float))) for r_source, nf_db in tables]
    except (TypeError, ValueError):
        raise FitError("noise tables must be (source resistance, NF in dB) pairs") from None
    resistances = sorted(r_source for r_source, _ in tables)
    if len(resistances) < 3 or not np.all(np.isfinite(resistances)) or resistances[0] <= 0:
        raise FitError(f"NF at {len(resistances)} source resistances ({resistances}); the noise "
                       "sources need at least three, all positive")
    steps = np.array(resistances[1:]) / np.array(resistances[:-1])
    if np.any(steps < LEAST_SOURCE_STEP):
        raise FitError(f"source resistances {resistances} are too close to tell the noise sources apart")

    rows, excess = [], []
    for r_source, nf_db in tables:
        _finite(nf_db, f"noise figure at {r_source:g} ohm")
        factor = 10 ** (nf_db / 10) - 1
        if np.any(factor <= 0):
            raise FitError(f"noise figure at or below 0 dB at {r_source:g} ohm")
        rows.append(np.tile([r_source, 2.0, 1 / r_source], (len(factor), 1)))
        excess.append(factor)
    columns, excess = np.vstack(rows), np.concatenate(excess)
    scale = np.abs(columns).max(axis=0)
    # relative error, so each source and frequency counts alike
    solution, *_ = np.linalg.lstsq(columns / scale / excess[:, None], np.ones_like(excess), rcond=None)
    quadratic, linear, r_noise = solution / scale

    _inside("e_noise as noise resistance Rn", r_noise, 0, np.inf)
    g_cor = linear / r_noise
    g_uncorrelated = quadratic - r_noise * g_cor ** 2
    _inside("i_noise as uncorrelated conductance Gu", g_uncorrelated, 0, np.inf)
    density = 4 * BOLTZMANN * T_SOURCE
    return float(np.sqrt(density * r_noise)), float(np.sqrt(density * g_uncorrelated)), float(g_cor)


def _inside(what, value, low, high):
    """Stop where a fitted value is on or past a bound of its range."""
    if not np.isfinite(value) or not low < value < high:
        raise FitError(f"{what} = {value:.4g} lands on or outside its range ({low:g}, {high:g})")


def _finite(values, what):
    if len(np.atleast_1d(values)) == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{what} is empty or holds nan or inf")
