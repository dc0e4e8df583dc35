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
# Noise: series voltage at the port, shunt current, complex correlation
# ----------------------------------------------------------------------------
# The model puts e in series with the port and i plus Ycor*e across it on
# the source side, with Ycor = g_cor + j(w c_cor - 1/(w l_cor)). From a
# source Zs = R + jX (differential, Ys = 1/Zs) the equivalent source EMF is
# e(1 + Zs Ycor) + Zs i, so
#   F = 1 + (Gu + Rn |Ys + Ycor|^2) / Gs,  Rn = e^2/4kT0,  Gu = i^2/4kT0,
# which the compiled model follows (the model test). Without l_cor and
# times R this is linear in four coefficients:
#   (F - 1) R = Rn + 2 Rn g_cor R - 2 Rn c_cor w X + (Gu + Rn |Ycor|^2) |Zs|^2.
# The last coefficient holds Rn c_cor^2 w^2, which moves by 14% across
# 71-76 GHz. It is taken at a reference frequency and its small spread is
# carried over from the previous solution until the solution stands still.
# That solution seeds a nonlinear least squares in all five terms on the
# NF in dB.
NOISE_COEFFICIENTS = 4
LEAST_SOURCE_DISTANCE = 0.04
LEAST_NOISE_SPAN = 0.01
NOISE_ITERATIONS = 50
# The inverse of l_cor is fitted no lower than 1/(1 H), so where the data
# need no inductive term l_cor rests at 1 H, whose 1/(w l_cor) of a few pS
# is nothing beside a Bcor of mS.
L_COR_NONE = 1.0
# The transistor runs on the extracted core of a45a4ab leave 0.05 to
# 0.25 dB at the four corners, most at 76 GHz from 100 - j100 ohm at
# slow_hot, because their Gu and g_cor rise across the band where the
# model's are white. 0.35 dB is beyond that by a margin for the input
# retuning.
LARGEST_NOISE_RESIDUAL_DB = 0.35


def noise_factor(z_source, frequency, e_noise, i_noise, g_cor, c_cor=0.0, l_cor=np.inf):
    """Noise factor of the model from a differential source impedance."""
    z_source = np.asarray(z_source, complex)
    omega = 2 * np.pi * np.asarray(frequency, float)
    correlation = g_cor + 1j * (omega * c_cor - 1 / (omega * l_cor))
    emf = e_noise ** 2 * np.abs(1 + z_source * correlation) ** 2 + i_noise ** 2 * np.abs(z_source) ** 2
    return 1 + emf / (4 * BOLTZMANN * T_SOURCE * z_source.real)


def fit_noise(tables):
    """e_noise (V/rtHz), i_noise (A/rtHz), g_cor (S), c_cor (F) and l_cor (H) from NF tables.

    tables is a list of (z_source, frequency, nf_db): the differential source
    impedance in ohm (one value, or one a frequency), the frequency grid in
    Hz and the NF in dB on it.
    """
    sources = _noise_tables(tables)
    _distinct_sources(sources)
    impedance = np.concatenate([z for z, _, _ in sources])
    frequency = np.concatenate([f for _, f, _ in sources])
    figure = np.concatenate([nf for _, _, nf in sources])
    if frequency.max() < (1 + LEAST_NOISE_SPAN) * frequency.min():
        raise FitError(f"NF over less than {100 * LEAST_NOISE_SPAN:g}% of frequency cannot tell c_cor from l_cor")

    # seed without l_cor
    r_noise, g_uncorrelated, g_cor, c_cor, reference = _linear_noise(impedance, frequency, figure)

    # five terms on the NF in dB, each scaled to about one
    scale = np.array([Z_DIFF, 1 / Z_DIFF, 1 / Z_DIFF, 1 / (Z_DIFF * reference), reference / Z_DIFF])
    low = np.array([0, 0, -np.inf, -np.inf, 1 / L_COR_NONE]) / scale
    high = np.full(5, np.inf)

    def residual(terms):
        r_noise, g_uncorrelated, g_cor, c_cor, inverse = terms * scale
        e_noise, i_noise = np.sqrt(4 * BOLTZMANN * T_SOURCE * np.array([r_noise, g_uncorrelated]))
        model = noise_factor(impedance, frequency, e_noise, i_noise, g_cor, c_cor, 1 / inverse)
        return 10 * np.log10(model) - figure

    # a seed Gu that is not positive starts just inside its range, so the
    # refusal below comes from the five-term solution
    start = np.array([r_noise, max(g_uncorrelated, 1e-6 / Z_DIFF), g_cor, c_cor, 1 / L_COR_NONE]) / scale
    result = least_squares(residual, start, bounds=(low, high), xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise FitError(f"noise fit did not converge: {result.message}")
    r_noise, g_uncorrelated, g_cor, c_cor, inverse = np.where(result.active_mask < 0, low, result.x) * scale

    _inside("e_noise as noise resistance Rn", r_noise, 0, np.inf)
    _inside("i_noise as uncorrelated conductance Gu", g_uncorrelated, 0, np.inf)
    _inside("g_cor", g_cor, -np.inf, np.inf)
    _inside("c_cor", c_cor, -np.inf, np.inf)
    _inside("l_cor", 1 / inverse, 0, np.inf)
    density = 4 * BOLTZMANN * T_SOURCE
    fitted = (float(np.sqrt(density * r_noise)), float(np.sqrt(density * g_uncorrelated)),
              float(g_cor), float(c_cor), float(1 / inverse))

    residual = noise_residual_db(sources, *fitted)
    if residual > LARGEST_NOISE_RESIDUAL_DB:
        raise FitError(f"the fitted noise misses the data by {residual:.3f} dB, more than "
                       f"{LARGEST_NOISE_RESIDUAL_DB} dB: the model's form does not hold them")
    return fitted


def _linear_noise(impedance, frequency, figure):
    """Rn, Gu, g_cor, c_cor and the reference frequency (rad/s) of the four-coefficient fit."""
    omega = 2 * np.pi * frequency
    excess = 10 ** (figure / 10) - 1
    r, x = impedance.real, impedance.imag
    reference = np.sqrt(np.mean(omega ** 2))
    columns = np.column_stack([1 / r, 2 * np.ones_like(r), -2 * omega * x / r, np.abs(impedance) ** 2 / r])
    spread = (omega ** 2 - reference ** 2) * np.abs(impedance) ** 2 / r
    scale = np.abs(columns).max(axis=0)
    # relative error, so each source and frequency counts alike
    weighted = columns / scale / excess[:, None]

    carried = 0.0
    for _ in range(NOISE_ITERATIONS):
        target = 1 - carried * spread / excess
        solution, *_ = np.linalg.lstsq(weighted, target, rcond=None)
        r_noise, rg, rc, quadratic = solution / scale
        if not r_noise > 0:
            break
        previous, carried = carried, rc * rc / r_noise
        if abs(carried - previous) * reference ** 2 <= 1e-12 * abs(quadratic):
            break
    else:
        raise FitError("the correlation susceptance did not settle")

    _inside("e_noise as noise resistance Rn", r_noise, 0, np.inf)
    g_cor, c_cor = rg / r_noise, rc / r_noise
    _inside("g_cor", g_cor, -np.inf, np.inf)
    _inside("c_cor", c_cor, -np.inf, np.inf)
    g_uncorrelated = quadratic - r_noise * (g_cor ** 2 + (reference * c_cor) ** 2)
    return r_noise, g_uncorrelated, g_cor, c_cor, reference


def noise_residual_db(tables, e_noise, i_noise, g_cor, c_cor, l_cor=np.inf):
    """Largest NF difference in dB between the model and the tables."""
    return float(max(np.max(np.abs(10 * np.log10(noise_factor(z, f, e_noise, i_noise, g_cor, c_cor, l_cor)) - nf))
                     for z, f, nf in _noise_tables(tables, least=1)))


def _noise_tables(tables, least=NOISE_COEFFICIENTS):
    try:
        sources = []
        for z_source, frequency, nf_db in tables:
            frequency = np.atleast_1d(np.asarray(frequency, float))
            nf_db = np.atleast_1d(np.asarray(nf_db, float))
            z_source = np.broadcast_to(np.asarray(z_source, complex), frequency.shape).copy()
            if nf_db.shape != frequency.shape:
                raise ValueError
            sources.append((z_source, frequency, nf_db))
    except (TypeError, ValueError):
        raise FitError("noise tables must be (source impedance, frequencies, NF in dB) with matching lengths") from None
    if len(sources) < least:
        raise FitError(f"NF from {len(sources)} sources; the noise terms need at least {least}")
    for z_source, frequency, nf_db in sources:
        where = f"{z_source[0]:.4g} ohm"
        _finite(frequency, f"frequency grid at {where}")
        _finite(z_source.real, f"source impedance {where}")
        _finite(z_source.imag, f"source impedance {where}")
        _finite(nf_db, f"noise figure at {where}")
        if np.any(frequency <= 0) or np.any(z_source.real <= 0):
            raise FitError(f"source {where}: frequency and resistance must be positive")
        if np.any(nf_db <= 0):
            raise FitError(f"noise figure at or below 0 dB from {where}")
    return sources


def _distinct_sources(sources):
    """Stop on sources that cannot tell the four noise terms apart."""
    middle = np.array([z[len(z) // 2] for z, _, _ in sources])
    if np.all(np.abs(middle.imag) < 1e-9 * middle.real):
        raise FitError("every source is resistive, so the correlation susceptance (Bcor) is unset")
    reflection = (middle - Z_DIFF) / (middle + Z_DIFF)
    for first in range(len(reflection)):
        for second in range(first + 1, len(reflection)):
            if abs(reflection[first] - reflection[second]) < LEAST_SOURCE_DISTANCE:
                raise FitError(f"sources {middle[first]:.4g} and {middle[second]:.4g} ohm are too close "
                               "to tell the noise terms apart")
    # Sources on one circle or line of the impedance plane leave
    # 1, R, X and |Zs|^2 linearly dependent.
    terms = np.column_stack([np.ones(len(middle)), middle.real, middle.imag, np.abs(middle) ** 2])
    terms /= np.abs(terms).max(axis=0)
    singular = np.linalg.svd(terms, compute_uv=False)
    if singular[-1] < 1e-6 * singular[0]:
        raise FitError("the sources lie on one circle or line of the impedance plane, "
                       "so the four noise terms cannot be told apart")


def _inside(what, value, low, high):
    """Stop where a fitted value is on or past a bound of its range."""
    if not np.isfinite(value) or not low < value < high:
        raise FitError(f"{what} = {value:.4g} lands on or outside its range ({low:g}, {high:g})")


def _finite(values, what):
    if len(np.atleast_1d(values)) == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{what} is empty or holds nan or inf")
