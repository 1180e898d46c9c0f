import numpy as np
import pytest

from balix_meas import MeasurementError, fit

TRANSCONDUCTOR = {"k": 4.8e-3, "vb": 0.72, "a0": 0.13, "delta": 0.1, "theta": 0.03, "gf": 0.81}


def sweep(parameters=TRANSCONDUCTOR, span=1.6):
    v = np.linspace(-span, span, 321)
    p = parameters
    shifted = p["gf"] * v
    return v, fit.bias_offset(v, shifted, p["k"], p["vb"], p["a0"], p["delta"], p["theta"]), shifted


# TRANSCONDUCTOR

def test_transconductor_fit_recovers_the_square_law():
    found, residual = fit.fit_transconductor(*sweep(), span=1.2)
    for name, value in TRANSCONDUCTOR.items():
        assert found[name] == pytest.approx(value, rel=0.02, abs=2e-3), name
    assert residual < 0.1


def test_transconductor_fit_follows_a_current_of_twice_the_size():
    v, current, shifted = sweep()
    found, _ = fit.fit_transconductor(v, 2 * current, shifted, span=1.2)
    assert found["k"] == pytest.approx(2 * TRANSCONDUCTOR["k"], rel=0.02)


def test_transconductor_fit_takes_the_follower_gain_at_rest():
    v, current, _ = sweep()
    found, _ = fit.fit_transconductor(v, current, 0.5 * v, span=1.2)
    assert found["gf"] == pytest.approx(0.5)


def test_transconductor_gm_is_the_slope_of_the_transfer():
    v, current, _ = sweep()
    slope = np.gradient(current, v)[np.argmin(np.abs(v))]
    assert fit.transconductor_gm(TRANSCONDUCTOR, TRANSCONDUCTOR["gf"]) == pytest.approx(slope, rel=1e-3)


def test_transconductor_fit_refuses_a_short_sweep():
    v, current, shifted = sweep(span=0.3)
    with pytest.raises(MeasurementError, match="does not cover"):
        fit.fit_transconductor(v, current, shifted, span=1.2)


def test_transconductor_fit_refuses_a_sweep_with_no_gain():
    v, current, shifted = sweep()
    with pytest.raises(MeasurementError, match="no gain"):
        fit.fit_transconductor(v, -current, shifted, span=1.2)


def test_transconductor_fit_refuses_a_gap_in_the_record():
    v, current, shifted = sweep()
    current[40] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        fit.fit_transconductor(v, current, shifted, span=1.2)


# IF COUPLING, FOLLOWER AND POLE

def test_coupling_fit_recovers_the_network():
    frequency = np.logspace(6, 9, 61)
    network = {"cc": 210e-12, "cg": 58e-12, "rb": 1170.0, "rg": 1.06}
    found = fit.fit_coupling(frequency, fit.coupling(frequency, **network))
    for name, value in network.items():
        assert found[name] == pytest.approx(value, rel=0.02), name


def test_coupling_fit_refuses_a_blocked_input():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(MeasurementError, match="passes at most"):
        fit.fit_coupling(frequency, 0.01 * fit.coupling(frequency, 210e-12, 58e-12, 1170.0, 1.06))


def test_follower_fit_recovers_pole_and_zero():
    frequency = np.logspace(6, np.log10(3e8), 50)
    found = fit.fit_follower(frequency, fit.follower(frequency, 0.8, 3.3e-9, 0.19e-9), 0.8)
    assert found["tauf"] == pytest.approx(3.3e-9, rel=0.01)
    assert found["tauz"] == pytest.approx(0.19e-9, rel=0.02)


def test_pole_fit_recovers_the_time_constant():
    frequency = np.linspace(2e9, 8e9, 40)
    magnitude = 558 / np.sqrt(1 + (2 * np.pi * frequency * 28e-12) ** 2)
    assert fit.fit_pole(frequency, magnitude, 2.44e9) == pytest.approx(28e-12, rel=0.01)


# QUAD

def test_switching_width_gives_back_its_harmonic_ratio():
    vsw = fit.switching(0.632, 0.257)
    first, third = fit.tanh_harmonics(0.632 / vsw)
    assert third / first == pytest.approx(0.257, rel=1e-4)


def test_hard_switch_has_the_square_wave_coefficients():
    first, third = fit.tanh_harmonics(1e4)
    assert first == pytest.approx(4 / np.pi, rel=1e-3)
    assert third == pytest.approx(4 / (3 * np.pi), rel=1e-2)


@pytest.mark.parametrize("ratio", [0.0, 0.34, -0.1])
def test_switching_refuses_a_ratio_no_tanh_gives(ratio):
    with pytest.raises(MeasurementError, match="tanh switch"):
        fit.switching(0.632, ratio)


# SOFT STAGES

def test_soft_stage_solves_its_equation():
    x = np.linspace(-3, 3, 101)
    y = fit.cubic_stage(x, 1.3, 0.15, 1.4, 0.02)
    rest = y + 0.15 * fit.atanhx(y / 1.4) + 0.02 * fit.cube(y, 1.4) - 1.3 * x
    assert np.max(np.abs(rest)) < 1e-9
    assert np.all(np.diff(y) > 0)


def test_cubic_stage_gives_the_textbook_im3():
    # y = g x - c (g x)^3 to first order, so IM3 = (3/4) c (g A)^2 against each tone
    gain, cubic, amplitude = 0.9, 0.02, 0.1
    tone, im3 = fit.two_tone(amplitude, lambda x: fit.cubic_stage(x, gain, 0.0, 100.0, cubic))
    assert tone == pytest.approx(gain * amplitude, rel=1e-3)
    assert im3 == pytest.approx(20 * np.log10(0.75 * cubic * (gain * amplitude) ** 2), abs=0.05)


def test_describing_function_of_a_linear_stage_is_its_gain():
    assert fit.describing([0.1, 1.0], lambda x: 2 * x) == pytest.approx([0.2, 2.0])


def test_two_tone_reads_a_swapped_product_as_none():
    # an output with its product below the low tone carries nothing above the high one
    angles = np.linspace(0, 2 * np.pi, 2048, endpoint=False)
    low, high = fit.TONE_ORDERS

    def stage(x):
        return x + 1e-3 * np.sin((2 * low - high) * angles) + 1e-9 * np.sin((2 * high - low) * angles)

    assert fit.two_tone(0.5, stage)[1] < -150


TONES = (0.15, 0.3)


def ramp_and_tones(parameters, small_signal_gain, before=None):
    softness, clip, cubic = parameters
    gain = small_signal_gain * (1 + softness)
    ahead = before or (lambda x: x)

    def stage(x):
        return fit.cubic_stage(ahead(x), gain, softness * clip, clip, cubic)

    drive = np.linspace(0.05, 3.0, 40)
    return drive, fit.describing(drive, stage), [fit.two_tone(tone, stage)[1] for tone in TONES]


def test_soft_stage_fit_recovers_clip_and_im3():
    truth = (0.11, 1.45, 0.016)
    drive, output, im3 = ramp_and_tones(truth, 0.61)
    found = fit.fit_soft_stage(drive, output, TONES, im3, 0.61)
    _, fitted, fitted_im3 = ramp_and_tones(found, 0.61)
    assert np.max(np.abs(20 * np.log10(fitted / output))) < 0.05
    assert fitted_im3 == pytest.approx(im3, abs=0.2)


def test_soft_stage_fit_behind_another_stage():
    def before(x):
        return fit.cubic_stage(x, 0.61 * 1.11, 0.11 * 1.45, 1.45, 0.016)

    truth = (0.48, 0.78, -0.24)
    drive, output, im3 = ramp_and_tones(truth, 0.8, before)
    found = fit.fit_soft_stage(drive, output, TONES, im3, 0.8, before)
    _, fitted, fitted_im3 = ramp_and_tones(found, 0.8, before)
    assert np.max(np.abs(20 * np.log10(fitted / output))) < 0.1
    assert fitted_im3 == pytest.approx(im3, abs=0.3)


def test_soft_stage_fit_refuses_unpaired_readings():
    drive = np.linspace(0.05, 3.0, 40)
    with pytest.raises(MeasurementError, match="two-tone levels"):
        fit.fit_soft_stage(drive, np.tanh(drive), TONES, [-60.0], 1.0)


def test_soft_stage_fit_refuses_a_sweep_that_never_compresses():
    drive = np.linspace(0.01, 0.1, 20)
    with pytest.raises(MeasurementError, match="compresses by only"):
        fit.fit_soft_stage(drive, 0.61 * drive, [0.05], [-80.0], 0.61)


def test_soft_stage_fit_of_a_stage_compressing_under_one_db():
    # a stage of the model's own form, driven to about 0.7 dB of compression
    def known(x):
        return fit.cubic_stage(x, 1.2, 0.2 * 0.8, 0.8, 0.0)

    drive = np.linspace(0.02, 0.85, 30)
    output = fit.describing(drive, known)
    assert 0.5 < -20 * np.log10(output[-1] / (drive[-1])) < 1.0
    tones = [0.15, 0.3]
    im3 = [fit.two_tone(tone, known)[1] for tone in tones]
    softness, clip, cubic = fit.fit_soft_stage(drive, output, tones, im3, 1.0)

    def fitted(x):
        return fit.cubic_stage(x, 1 + softness, softness * clip, clip, cubic)

    assert fit.describing([0.85], fitted)[0] == pytest.approx(output[-1], rel=0.01)
    assert fit.two_tone(0.3, fitted)[1] == pytest.approx(im3[1], abs=0.5)


def test_lowest_cubic_keeps_the_stage_rising():
    softness, clip = 0.48, 0.78
    y = np.linspace(-2 * clip, 2 * clip, 2001)
    rest = y + softness * clip * fit.atanhx(y / clip) + fit.lowest_cubic(softness, clip) * fit.cube(y, clip)
    assert np.all(np.diff(rest) > 0)
