import json
from pathlib import Path

import numpy as np
import pytest

from balix_meas import MeasurementError, compression, fit, model, records

CASES = Path(__file__).parent / "cases"
PARAMETERS = {"k": 4.8e-3, "vb": 0.72, "a0": 0.13, "delta": 0.1, "theta": 0.03, "gf": 0.81, "tauf": 3.5e-9, "tauz": 0.19e-9}


def ragged_time(stop, step=2e-12, seed=5):
    steps = step * np.random.default_rng(seed).uniform(0.6, 1.4, int(stop / step * 1.2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# RECORD ANALYSIS

def test_demodulation_follows_a_rising_tone():
    time = ragged_time(120e-9)
    peak = 2.0 * np.clip((time - 80e-9) / 40e-9, 0, 1)
    signal = peak * np.sin(2 * np.pi * model.TONE_LOW_HZ * time)
    centres = model.ramp_centres(*model.RAMP, model.TONE_LOW_HZ)
    found = model.demodulate(time, signal, model.TONE_LOW_HZ, centres)
    # a rising peak leaves a quadrature part of its slope over 4 pi f in each window
    slope = 2.0 / 40e-9
    np.testing.assert_allclose(found, 2.0 * (centres - 80e-9) / 40e-9, atol=slope / (4 * np.pi * model.TONE_LOW_HZ))
    assert centres[0] > model.RAMP[0] and centres[-1] < model.RAMP[1]


def block_tones(time, tone, upper, lower):
    high = model.TONE_HIGH_HZ
    low = model.TONE_LOW_HZ
    return (tone * np.cos(2 * np.pi * low * time) + tone * np.cos(2 * np.pi * high * time + 0.4)
            + upper * np.cos(2 * np.pi * (2 * high - low) * time + 1.0) + lower * np.cos(2 * np.pi * (2 * low - high) * time))


@pytest.mark.parametrize("upper, expected", [(3e-4, -60.0), (6e-4, -53.98)])
def test_block_two_tone_reads_the_upper_product(upper, expected):
    time = ragged_time(45e-9)
    tone, im3 = model.two_tone_ratio(time, block_tones(time, 0.3, upper, 3e-3), model.TONE_WINDOWS[0])
    assert tone == pytest.approx(0.3, rel=1e-3)
    assert im3 == pytest.approx(expected, abs=0.05)


def test_block_two_tone_does_not_read_the_lower_product():
    time = ragged_time(45e-9)
    _, im3 = model.two_tone_ratio(time, block_tones(time, 0.3, 1e-7, 3e-3), model.TONE_WINDOWS[0])
    assert im3 < -80


@pytest.mark.parametrize("ratio", [1.0, 2.0, 0.5])
def test_gain_is_wanted_over_applied(ratio):
    time = ragged_time(160e-9)
    frequency = 40e6
    load = 0.1 * ratio * np.cos(2 * np.pi * (model.LO_HZ + frequency) * time) + 0.1 * np.cos(2 * np.pi * (model.LO_HZ - frequency) * time)
    source = 0.1 * np.cos(2 * np.pi * frequency * time + 0.7)
    assert model.gain_at(time, load, source, frequency, (60e-9, 160e-9)) == pytest.approx(20 * np.log10(ratio), abs=0.01)


@pytest.mark.parametrize("gains", [{10e6: 0.5, 100e6: -0.5, 200e6: 0.2}, {10e6: -0.5, 100e6: 0.5, 200e6: 0.2}])
def test_flatness_is_the_spread_whichever_end_is_low(gains):
    assert model.flatness(gains) == pytest.approx(1.0)


@pytest.mark.parametrize("gains", [{10e6: 0.5}, {10e6: 0.5, 20e6: np.nan}])
def test_flatness_refuses_too_little(gains):
    with pytest.raises(MeasurementError):
        model.flatness(gains)


def test_output_resistance_takes_the_load_away(tmp_path):
    frequency = np.array([2.42e9, 2.44e9, 2.46e9])
    output = 75.6 - 3j
    measured = 1 / (1 / output + 1 / model.load_impedance(frequency))
    records.write(tmp_path / "out.txt", "frequency", frequency, {"load": measured})
    assert model.output_resistance(tmp_path / "out.txt") == pytest.approx(37.8, rel=1e-6)


def test_output_resistance_wants_an_ac_record(tmp_path):
    records.write(tmp_path / "out.txt", "frequency", np.array([2.42e9, 2.44e9, 2.46e9]), {"load": np.array([40.0, 41.0, 42.0])})
    with pytest.raises(MeasurementError, match="AC analysis"):
        model.output_resistance(tmp_path / "out.txt")


@pytest.mark.parametrize("name, message", [("absent.txt", "is missing"), ("garbled_value.txt", "not a number")])
def test_block_fits_fail_on_a_bad_record(name, message):
    with pytest.raises(MeasurementError, match=message):
        model.transconductor(CASES / name)


def quad_record(path, first, third, gate):
    time = ragged_time(60e-9, step=1e-12)
    lo = 2 * np.pi * model.LO_HZ
    intermediate = 2 * np.pi * model.IF_HZ
    current = first * np.cos((lo + intermediate) * time) + first * np.cos((lo - intermediate) * time) + third * np.cos((3 * lo + intermediate) * time)
    records.write(path, "time", time, {"quad": current, "gate": gate * np.cos(intermediate * time)})
    return path


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_quad_conversion_scales_with_the_sideband(tmp_path, scale):
    values, figures = model.quad(quad_record(tmp_path / "quad.txt", 32e-6 * scale, 8.2e-6 * scale, 7.3e-3), PARAMETERS)
    b1 = fit.tanh_harmonics(model.LO_PEAK_V / values["vsw"])[0]
    gm = abs(fit.transconductor_gm(PARAMETERS, fit.follower(model.IF_HZ, PARAMETERS["gf"], PARAMETERS["tauf"], PARAMETERS["tauz"])))
    assert values["alpha"] == pytest.approx(2 * 32e-6 * scale / (b1 * gm * 7.3e-3), rel=1e-3)
    assert figures["quad_third_over_first"] == pytest.approx(8.2 / 32, rel=1e-3)


def level(amplitude, tone, lower, upper, lower_floor=-120.0, upper_floor=-120.0):
    return {"tone_amplitude_v": amplitude, "tones_dbm": {"lower": tone, "upper": tone},
            "products_dbm": {"lower": lower, "upper": upper}, "floors_dbm": {"lower": lower_floor, "upper": upper_floor}}


def test_intercept_skips_pairs_near_the_floor():
    levels = [level(0.001 * 2 ** index, tone, 3 * tone + 10, 3 * tone + 10) for index, tone in enumerate((-40.0, -34.0, -28.0))]
    levels[0]["products_dbm"] = {"lower": -150.0, "upper": -150.0}
    reading = model.intercept(levels)
    assert reading["levels_mv"] == [2.0, 4.0]
    assert reading["slope"] == pytest.approx(3.0)
    assert reading["oip3_dbm"] == pytest.approx(-5.0)


def test_intercept_takes_the_highest_floor():
    levels = [level(0.001, -40.0, -110.0, -110.0, -160.0, -160.0), level(0.002, -34.0, -92.0, -92.0, -90.0, -90.0)]
    with pytest.raises(MeasurementError, match="3:1 slope"):
        model.intercept(levels)


def test_intercept_takes_the_worse_product():
    # the lower product is 4 dB larger, so OIP3 falls by 2 dB
    levels = [level(0.001 * 2 ** index, tone, 3 * tone + 14, 3 * tone + 10) for index, tone in enumerate((-40.0, -34.0))]
    reading = model.intercept(levels)
    assert reading["product"] == "lower"
    assert reading["oip3_dbm"] == pytest.approx(-7.0)


# TIA BLOCK

def block_record(path, tia_stage, follower_stage, rscale_pole, lo_at_load, transimpedance):
    """A TIA block record made by memoryless stages, as the deck drives them."""
    time = np.arange(0, model.RAMP[1], 1e-12)

    def edge(start):
        return np.where(time < start, 0, np.where(time < start + 3e-9, 0.5 * (1 - np.cos(np.pi * (time - start) / 3e-9)), 1))

    first, second = (level / transimpedance for level in model.TONE_OUTPUT_V)
    ramp = model.RAMP_OUTPUT_V / transimpedance * np.clip((time - model.RAMP[0]) / (model.RAMP[1] - model.RAMP[0]), 0, 1)
    current = ((np.sin(2 * np.pi * model.TONE_LOW_HZ * time) + np.sin(2 * np.pi * model.TONE_HIGH_HZ * time))
               * (first * (edge(model.TONE_ON_S) - edge(model.TONE_STEP_S)) + second * (edge(model.TONE_STEP_S) - edge(model.TONE_OFF_S)))
               + ramp * np.sin(2 * np.pi * model.TONE_LOW_HZ * time))
    tia = fit.cubic_stage(rscale_pole * current, *tia_stage)
    load = fit.cubic_stage(tia, *follower_stage[:4]) * follower_stage[4] + lo_at_load * np.cos(2 * np.pi * model.LO_HZ * time)
    records.write(path, "time", time, {"tia": tia, "load": load, "common": 1.2 + 0 * time, "supply": 0.027 + 0 * time})
    return path


def test_tia_block_recovers_the_stages_it_was_made_from(tmp_path):
    p = {"rscale": 1e3, "taut": 28e-12, "rout": 37.9}
    scale = p["rscale"] * model.pole(model.TONE_LOW_HZ, p["taut"])
    p["g0t"], p["g0o"] = 0.61, 0.99
    tia_stage = model.stage_parts(0.61, 0.11, 1.45, 0.016)
    follower_stage = (*model.stage_parts(0.99, 0.48, 0.78, -0.24), model.divider(p["rout"]))
    transimpedance = scale * 0.61
    path = block_record(tmp_path / "tia.txt", tia_stage, follower_stage, scale, 5e-5, transimpedance)
    values, block = model.tia_block(path, p, transimpedance, 0.99 * model.divider(p["rout"]))

    assert values["vocm"] == pytest.approx(1.2)
    assert values["idd"] == pytest.approx(0.027)
    chain = scale * model.pole(model.LO_HZ, p["taut"]) / model.pole(model.TONE_LOW_HZ, p["taut"]) * 0.61 * 0.99 * model.divider(p["rout"], model.LO_HZ)
    assert values["gft"] == pytest.approx(5e-5 / (model.LO_PEAK_V * chain), rel=0.01)

    def chain_out(x, t, o):
        return fit.cubic_stage(fit.cubic_stage(x, *t), *o)

    fitted_t = tuple(values[name] for name in ("gt", "at", "yt", "ct"))
    fitted_o = tuple(values[name] for name in ("go", "ao", "yo", "co"))
    for level in model.TONE_OUTPUT_V:
        tone = level / 0.61
        assert fit.two_tone(tone, lambda x: fit.cubic_stage(x, *fitted_t))[1] == pytest.approx(
            fit.two_tone(tone, lambda x: fit.cubic_stage(x, *tia_stage))[1], abs=0.3)
        assert fit.two_tone(tone, lambda x: chain_out(x, fitted_t, fitted_o))[1] == pytest.approx(
            fit.two_tone(tone, lambda x: chain_out(x, tia_stage, follower_stage[:4]))[1], abs=0.3)
    assert block["tia_block_im3_2_dbc"] > block["tia_block_im3_1_dbc"]


# RUNS

def test_a_deck_with_two_records_keeps_both(tmp_path):
    text = (CASES / "two_records.sp").read_text()
    first, second = compression.run(tmp_path, "pair", text, ("first.txt", "second.txt"))
    assert first.name == "pair_first.txt" and second.name == "pair_second.txt"
    np.testing.assert_allclose(records.read(first)["v(a)"], [1.0, 2.0], rtol=1e-6)


def test_a_deck_that_writes_one_of_two_records_fails(tmp_path):
    text = (CASES / "two_records.sp").read_text()
    with pytest.raises(MeasurementError, match="wrote no third.txt"):
        compression.run(tmp_path, "pair", text, ("first.txt", "third.txt"))


def test_the_model_bench_fails_without_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["--header", "h.spice", "--netlist", "n.spice"]) == 1


def test_model_card_lists_every_parameter():
    text = model.card({"k": 4.8e-3, "vb": 0.72})
    assert text == ".model balix_model balix k=0.0048 vb=0.72\n"


def test_linear_stages_keep_the_small_signal_gain():
    parameters = {"g0t": 0.61, "gt": 0.68, "at": 0.16, "ct": 0.02, "g0o": 0.99, "go": 2.3, "ao": 1.3, "co": -0.5}
    result = model.linear(parameters, ("tia",))
    assert (result["gt"], result["at"], result["ct"]) == (0.61, 0.0, 0.0)
    assert (result["go"], result["ao"], result["co"]) == (2.3, 1.3, -0.5)


def test_recorded_table_names_every_corner(tmp_path):
    for corner, gain in (("tt", 0.7), ("ss_3v0_m40", 3.2)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / model.SUMMARY).write_text(json.dumps({"figures": {"model_gain_db": gain}}))
    table = model.record_table(tmp_path, ["tt", "ss_3v0_m40"])
    row = next(line for line in table.splitlines() if line.startswith("model gain"))
    assert row.split()[-2:] == ["0.700", "3.200"]


def test_recorded_table_refuses_a_missing_corner(tmp_path):
    with pytest.raises(MeasurementError, match="ff_3v6_85"):
        model.record_table(tmp_path, ["ff_3v6_85"])


def test_check_refuses_a_missing_transistor_run(tmp_path):
    with pytest.raises(MeasurementError, match="tt"):
        model.check(tmp_path / "model", tmp_path / "im3", ["tt"], tmp_path)


def test_check_table_marks_the_pair_and_signs_the_difference():
    rows = {"tt": {"op1db": (-3.0, -2.6), "levels": [
        {"millivolts": 10.0, "resolved": True, "tone": (-26.0, -26.2), "lower": (-76.0, -75.0), "upper": (-77.0, -78.5)},
        {"millivolts": 56.0, "resolved": False, "tone": (-12.0, -12.1), "lower": (-44.0, -44.2), "upper": (-45.0, -44.0)}]}}
    lines = model.check_table(rows).splitlines()
    assert any(line.startswith("tt") and "OP1dB (dBm)" in line and line.rstrip().endswith("0.40") for line in lines)
    upper = next(line for line in lines if "10 mV, 3:1 pair, upper IM3" in line)
    assert upper.split()[-1] == "-1.50"
    assert not any("56 mV, 3:1 pair" in line for line in lines)
