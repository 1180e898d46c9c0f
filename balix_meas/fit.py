import numpy as np
from scipy.optimize import brentq, least_squares

from balix_meas import MeasurementError

SOURCE_OHM = 50.0
ANGLES = np.linspace(0, 2 * np.pi, 512, endpoint=False)


def _checked(*arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise MeasurementError("a fit was given an empty or non-finite record")


def _solved(result, what):
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasurementError(f"the {what} fit did not converge: {result.message}")
    return result.x


# TRANSCONDUCTOR

def square(x, knee, reduction):
    """Square law above threshold joined smoothly to zero below it, with mobility reduction."""
    on = 0.5 * (x + np.sqrt(x * x + 4 * knee * knee))
    return on * on / (1 + reduction * on)


def square_slope(x, knee, reduction):
    on = 0.5 * (x + np.sqrt(x * x + 4 * knee * knee))
    d_on = 0.5 * (1 + x / np.sqrt(x * x + 4 * knee * knee))
    return d_on * on * (2 + reduction * on) / (1 + reduction * on) ** 2


def bias_offset(v, shifted, k, vb, a0, knee, reduction):
    """Differential drain current of the bias-offset pair for gate and shifted-gate differences."""
    return k * (square(a0 + vb + v / 2, knee, reduction) - square(a0 + vb - v / 2, knee, reduction)
                - square(a0 + shifted / 2, knee, reduction) + square(a0 - shifted / 2, knee, reduction))


def fit_transconductor(v, current, shifted, span):
    """k, vb, a0, knee, reduction and the follower gain gf from a DC sweep within +-span.

    v is the gate difference, current the differential drain current and shifted the
    difference of the level-shifted gates. gf is the follower's slope at rest. The second
    value returned is the rms misfit in percent of Gm times the span.
    """
    v, current, shifted = (np.asarray(x, float) for x in (v, current, shifted))
    _checked(v, current, shifted)
    inside = np.abs(v) <= span
    if inside.sum() < 10 or v[inside].min() > -0.5 * span or v[inside].max() < 0.5 * span:
        raise MeasurementError(f"the DC sweep does not cover +-{span} V")
    v, current, shifted = v[inside], current[inside], shifted[inside]
    order = np.argsort(v)
    v, current, shifted = v[order], current[order], shifted[order]
    rest = np.argmin(np.abs(v))
    gf = float(np.gradient(shifted, v)[rest])
    gm = float(np.gradient(current, v)[rest])
    if not gf > 0 or not gm > 0:
        raise MeasurementError(f"the DC sweep has no gain at rest (gf {gf:.3g}, Gm {gm:.3g} S)")

    def error(p):
        k, vb, a0, knee, reduction = p
        return (bias_offset(v, gf * v, k, vb, a0, knee, reduction) - current) / (gm * span)

    start = [gm / 1.6, 0.8, 0.15, 0.05, 0.05]
    low, high = [gm / 100, 0.1, -0.5, 1e-3, 0], [gm * 100, 2.0, 1.0, 0.5, 10]
    k, vb, a0, knee, reduction = _solved(least_squares(error, start, bounds=(low, high), x_scale=[gm, 0.1, 0.1, 0.01, 0.1]), "transconductor")
    residual = float(np.sqrt(np.mean(error([k, vb, a0, knee, reduction]) ** 2)))
    return {"k": k, "vb": vb, "a0": a0, "delta": knee, "theta": reduction, "gf": gf}, 100 * residual


def transconductor_gm(parameters, follower):
    """Small-signal Gm of the pair for a level-shift transfer `follower` (complex, gf at DC)."""
    p = parameters
    outer = p["k"] * square_slope(p["a0"] + p["vb"], p["delta"], p["theta"])
    inner = p["k"] * square_slope(p["a0"], p["delta"], p["theta"])
    return outer - inner * follower


# IF COUPLING AND FOLLOWER POLE

def coupling(frequency, cc, cg, rb, rg):
    """Gate over source EMF of the coupling network, from 50 ohm a side."""
    s = 2j * np.pi * np.asarray(frequency, float)
    gate = 1 / (1 / rb + 1 / (rg + 1 / (s * cg)))
    return gate / (SOURCE_OHM + 1 / (s * cc) + gate)


def fit_coupling(frequency, transfer):
    """cc, cg, rb and rg from the complex gate-over-EMF transfer."""
    frequency, transfer = np.asarray(frequency, float), np.asarray(transfer, complex)
    _checked(frequency, transfer)
    peak = np.abs(transfer).max()
    if not peak > 0.1:
        raise MeasurementError(f"the IF coupling passes at most {peak:.3g} of the source")

    def error(p):
        miss = (coupling(frequency, *np.exp(p)) - transfer) / peak
        return np.concatenate([miss.real, miss.imag])

    cc, cg, rb, rg = np.exp(_solved(least_squares(error, np.log([200e-12, 50e-12, 1e3, 1.0])), "IF coupling"))
    return {"cc": cc, "cg": cg, "rb": rb, "rg": rg}


def follower(frequency, gf, tauf, tauz):
    s = 2j * np.pi * np.asarray(frequency, float)
    return gf * (1 + s * tauz) / (1 + s * tauf)


def fit_follower(frequency, transfer, gf):
    """tauf and tauz of the level-shift followers from the shifted-over-gate transfer."""
    frequency, transfer = np.asarray(frequency, float), np.asarray(transfer, complex)
    _checked(frequency, transfer)

    def error(p):
        miss = (follower(frequency, gf, *(np.array(p) * 1e-9)) - transfer) / gf
        return np.concatenate([miss.real, miss.imag])

    tauf, tauz = _solved(least_squares(error, [3.0, 0.1], bounds=([1e-4, 0], [1e3, 1e3])), "follower") * 1e-9
    return {"tauf": tauf, "tauz": tauz}


def fit_pole(frequency, magnitude, reference_hz):
    """Time constant of one pole whose magnitude, relative to reference_hz, fits the given one."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    _checked(frequency, magnitude)
    reference = np.interp(reference_hz, frequency, magnitude)

    def shape(tau, f):
        return 1 / np.sqrt(1 + (2 * np.pi * f * tau) ** 2)

    def error(p):
        tau = p[0] * 1e-12
        return shape(tau, frequency) / shape(tau, reference_hz) - magnitude / reference

    return float(_solved(least_squares(error, [30.0], bounds=([0], [1e5])), "pole")[0] * 1e-12)


# QUAD

def tanh_harmonics(drive, orders=(1, 3)):
    """Fourier sine coefficients of tanh(drive sin x)."""
    wave = np.tanh(drive * np.sin(ANGLES))
    return [2 * np.mean(wave * np.sin(order * ANGLES)) for order in orders]


def switching(peak, third_over_first):
    """vsw of tanh(v / vsw) whose third LO harmonic over its first is the given ratio at this LO peak."""
    if not 0 < third_over_first < 1 / 3:
        raise MeasurementError(f"a third-harmonic ratio of {third_over_first:.4g} can't come from a tanh switch")

    def miss(log_drive):
        first, third = tanh_harmonics(np.exp(log_drive))
        return third / first - third_over_first

    drive = np.exp(brentq(miss, np.log(0.05), np.log(1e4)))
    return peak / drive


# SOFT STAGES
# A stage's output y solves gain x = y + error_scale atanh(y / clip) + cubic y^3, as in the
# model: a feedback stage that clips at `clip`, with a cubic term that sets its small-signal
# IM3 apart from its clip. Past 0.999 of the clip the inverse tanh goes on along a line,
# and past the clip the cube along its tangent, so that the equation has one root.
LAST = 0.999
TONE_ORDERS = (40, 41)      # carrier orders of a two-tone record in one period of its beat


def atanhx(u):
    u = np.asarray(u, float)
    inside = np.arctanh(np.clip(u, -LAST, LAST))
    return inside + np.sign(u) * np.clip(np.abs(u) - LAST, 0, None) / (1 - LAST * LAST)


def cube(y, clip):
    y = np.asarray(y, float)
    return np.where(np.abs(y) < clip, y ** 3, clip * clip * (3 * y - 2 * clip * np.sign(y)))


def lowest_cubic(softness, clip):
    """The most negative cubic that keeps the stage's slope above a tenth of its small-signal slope."""
    return -(softness + 0.9 * (1 + softness)) / (3 * clip * clip)


def cubic_stage(x, gain, error_scale, clip, cubic):
    """The stage's output for inputs x, element by element, by bisection."""
    x = np.asarray(x, float)
    bound = 10 * np.abs(gain * x) + clip
    low, high = -bound, bound.copy()
    for _ in range(80):
        middle = (low + high) / 2
        rest = middle + error_scale * atanhx(middle / clip) + cubic * cube(middle, clip) - gain * x
        low, high = np.where(rest < 0, middle, low), np.where(rest < 0, high, middle)
    return (low + high) / 2


def describing(amplitude, stage):
    """Fundamental amplitude out of stage(x) for sine inputs of these amplitudes."""
    amplitude = np.atleast_1d(np.asarray(amplitude, float))
    return 2 * np.mean(stage(np.outer(amplitude, np.sin(ANGLES))) * np.sin(ANGLES), axis=1)


def two_tone(amplitude, stage):
    """(tone amplitude, upper product over tone in dB) out of stage(x) for two equal tones."""
    low, high = TONE_ORDERS
    angles = np.linspace(0, 2 * np.pi, 2048, endpoint=False)
    output = stage(amplitude * (np.sin(low * angles) + np.sin(high * angles)))
    tone = abs(2 * np.mean(output * np.exp(-1j * high * angles)))
    product = abs(2 * np.mean(output * np.exp(-1j * (2 * high - low) * angles)))
    if not tone > 0 or not product > 0:
        raise MeasurementError("the two-tone output holds no tone or no product")
    return tone, 20 * np.log10(product / tone)


# A stage behind one that clips first (the TIA behind its clamps) may see well under 1 dB
MIN_COMPRESSION_DB = 0.5


def fit_soft_stage(drive, output, tones, im3_dbc, small_signal_gain, before=None):
    """(softness, clip, cubic) of the stage that fits a rising tone and two-tone levels.

    drive and output are the fundamental amplitudes along the rising tone, tones the level
    of each of two tones at every two-tone level and im3_dbc the upper product they give at
    this stage's output. The stage runs behind before(x) where that is given. The fit weighs
    1 dB of IM3 as much as 0.5 dB of compression.
    """
    drive, output = np.asarray(drive, float), np.asarray(output, float)
    tones, im3_dbc = np.atleast_1d(np.asarray(tones, float)), np.atleast_1d(np.asarray(im3_dbc, float))
    _checked(drive, output, tones, im3_dbc, np.array([small_signal_gain]))
    if len(tones) != len(im3_dbc):
        raise MeasurementError(f"{len(tones)} two-tone levels but {len(im3_dbc)} IM3 readings")
    used = drive > 0
    if used.sum() < 5:
        raise MeasurementError("the rising tone has fewer than five driven points")
    drive, output = drive[used], output[used]
    ahead = before or (lambda x: x)
    compression = output / (small_signal_gain * describing(drive, ahead))
    if -20 * np.log10(compression.min()) < MIN_COMPRESSION_DB:
        raise MeasurementError(f"the rising tone compresses by only {-20 * np.log10(compression.min()):.2f} dB, too little to fit a clip")

    def parts(p):
        softness, clip = np.exp(p[:2])
        cubic = lowest_cubic(softness, clip) + np.exp(p[2])
        return softness, clip, cubic

    def error(p):
        softness, clip, cubic = parts(p)
        gain = small_signal_gain * (1 + softness)

        def stage(x):
            return cubic_stage(ahead(x), gain, softness * clip, clip, cubic)

        ramp = 20 * np.log10(describing(drive, stage) / output)
        products = [two_tone(tone, stage)[1] for tone in tones]
        return np.concatenate([ramp / 0.1, (np.array(products) - im3_dbc) / 0.2])

    # Several starts, since the clip and the cubic can trade against each other
    clip = np.pi / 4 * output.max()
    fits = [least_squares(error, [np.log(softness), np.log(clip), np.log(-lowest_cubic(softness, clip))])
            for softness in (0.03, 0.2, 1.0)]
    return parts(_solved(min(fits, key=lambda result: result.cost), "soft stage"))
