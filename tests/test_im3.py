import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import command_environment
from scipy.optimize import brentq

from balix_meas import MeasurementError, im3, records, spectrum

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LO = 2 * np.pi * im3.LO_HZ


def uneven_time(stop=500e-9, step=4e-12, seed=3):
    """A time axis with ragged steps, as ngspice writes it."""
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / step * 1.1))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def two_tone_signal(time, tone_low, tone_high, lower, upper):
    return (tone_low * np.cos(2 * np.pi * im3.LOW_HZ * time + 0.3)
            + tone_high * np.cos(2 * np.pi * im3.HIGH_HZ * time - 1.1)
            + lower * np.cos(2 * np.pi * im3.PRODUCT_HZ["lower"] * time + 2.0)
            + upper * np.cos(2 * np.pi * im3.PRODUCT_HZ["upper"] * time - 0.4)
            + tone_low * (0.3 * np.cos(LO * time) + np.cos(LO * time - 2 * np.pi * 15e6 * time)))


def tanh_tones(amplitude, gain=1.2, limit_v=0.5, points=4000):
    """Tones and products at the load of the ideal tanh upconverter of tests/cases, in dBm."""
    time = np.arange(points) / points * 200e-9
    drive = 2 * amplitude * (np.sin(2 * np.pi * 15e6 * time) + np.sin(2 * np.pi * 25e6 * time))
    baseband = limit_v * np.tanh(gain * drive / limit_v)
    # each baseband tone reaches the wanted side at half its size
    spectrum_ = np.fft.rfft(baseband) / points
    peak = {frequency: abs(spectrum_[int(round(frequency * 200e-9))]) for frequency in (5e6, 15e6, 25e6, 35e6)}
    return {name: spectrum.dbm(peak[frequency]) for name, frequency in
            (("tone_low", 15e6), ("tone_high", 25e6), ("lower", 5e6), ("upper", 35e6))}


def tanh_wanted(amplitude, gain=1.2, limit_v=0.5):
    angle = 2 * np.pi * np.arange(256) / 256
    return np.mean(limit_v * np.tanh(gain * 2 * amplitude * np.cos(angle) / limit_v) * np.cos(angle))


def tanh_op1db(gain=1.2, limit_v=0.5):
    small = tanh_wanted(1e-4, gain, limit_v) / 1e-4
    amplitude = brentq(lambda a: 20 * np.log10(tanh_wanted(a, gain, limit_v) / a / small) + 1, 1e-3, 1.0, xtol=1e-12)
    return spectrum.dbm(tanh_wanted(amplitude, gain, limit_v))


# TONES AND PRODUCTS

def test_two_tone_reads_each_product_against_its_own_tone():
    time = uneven_time()
    signal = two_tone_signal(time, 0.1, 0.08, 0.1 * 10 ** (-60 / 20), 0.08 * 10 ** (-50 / 20))
    tones = im3.two_tone(time, signal, 300e-9, 500e-9)
    assert tones.tone_low == pytest.approx(0.1, rel=1e-3)
    assert tones.tone_high == pytest.approx(0.08, rel=1e-3)
    assert tones.lower_dbc == pytest.approx(-60.0, abs=0.05)
    assert tones.upper_dbc == pytest.approx(-50.0, abs=0.05)
    assert tones.worst() == ("upper", pytest.approx(-50.0, abs=0.05))


def test_worst_product_in_the_other_order():
    time = uneven_time()
    signal = two_tone_signal(time, 0.1, 0.08, 0.1 * 10 ** (-47 / 20), 0.08 * 10 ** (-58 / 20))
    tones = im3.two_tone(time, signal, 300e-9, 500e-9)
    assert tones.lower_dbc == pytest.approx(-47.0, abs=0.05)
    assert tones.upper_dbc == pytest.approx(-58.0, abs=0.05)
    assert tones.worst() == ("lower", pytest.approx(-47.0, abs=0.05))


def test_two_tone_window_must_be_coherent():
    time = uneven_time()
    signal = two_tone_signal(time, 0.1, 0.1, 1e-4, 1e-4)
    with pytest.raises(MeasurementError, match="not a whole number"):
        im3.two_tone(time, signal, 310e-9, 500e-9)


def write_stages(path, quad, tia, load, stop=500e-9):
    time = uneven_time(stop)
    columns = {"quad": two_tone_signal(time, *quad), "tia": two_tone_signal(time, *tia), "load": two_tone_signal(time, *load)}
    records.write(path, "time", time, columns)


def test_stages_from_a_record(tmp_path):
    path = tmp_path / "im3.txt"
    write_stages(path, (1e-3, 1e-3, 1e-3 * 10 ** (-70 / 20), 1e-3 * 10 ** (-66 / 20)),
                 (0.2, 0.2, 0.2 * 10 ** (-55 / 20), 0.2 * 10 ** (-52 / 20)),
                 (0.1, 0.1, 0.1 * 10 ** (-51 / 20), 0.1 * 10 ** (-54 / 20)))
    result = im3.stages(path)
    assert result["quad"].worst() == ("upper", pytest.approx(-66.0, abs=0.05))
    assert result["tia"].worst() == ("upper", pytest.approx(-52.0, abs=0.05))
    assert result["load"].worst() == ("lower", pytest.approx(-51.0, abs=0.05))
    assert spectrum.dbm(result["load"].tone_high) == pytest.approx(spectrum.dbm(0.1), abs=0.01)


def test_stages_refuse_unequal_tones(tmp_path):
    path = tmp_path / "im3.txt"
    tones = (0.1, 0.1, 1e-5, 1e-5)
    write_stages(path, tones, tones, (0.1, 0.05, 1e-5, 1e-5))
    with pytest.raises(MeasurementError, match="tones at the load differ by 6.0"):
        im3.stages(path)


def test_stages_need_every_column(tmp_path):
    path = tmp_path / "im3.txt"
    time = uneven_time()
    records.write(path, "time", time, {"quad": time, "load": time})
    with pytest.raises(MeasurementError, match="no column tia"):
        im3.stages(path)


def test_stages_need_the_whole_record(tmp_path):
    path = tmp_path / "im3.txt"
    tones = (0.1, 0.1, 1e-5, 1e-5)
    write_stages(path, tones, tones, tones, stop=150e-9)
    with pytest.raises(MeasurementError, match="shorter than"):
        im3.stages(path)


def test_stages_refuse_missing_and_garbled_records(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        im3.stages(tmp_path / "im3.txt")
    with pytest.raises(MeasurementError, match="not a number"):
        im3.stages(CASES / "garbled_value.txt")


# OIP3

def test_oip3_on_the_three_to_one_slope():
    levels = [(tone, 3 * tone - 2 * 10.0) for tone in (-20.0, -17.0, -14.0)]
    value, rise, index = im3.oip3(levels, -90.0)
    assert value == pytest.approx(10.0, abs=1e-9)
    assert rise == pytest.approx(3.0)
    assert index == 0


def test_oip3_skips_levels_under_the_floor():
    # the lowest product sits on the numerical floor and does not rise
    levels = [(-26.0, -95.0), (-20.0, 3 * -20.0 - 2 * 6.0), (-17.0, 3 * -17.0 - 2 * 6.0)]
    value, _, index = im3.oip3(levels, -90.0)
    assert index == 1
    assert value == pytest.approx(6.0, abs=1e-9)


def test_oip3_needs_the_slope():
    levels = [(-20.0, -60.0), (-17.0, -54.0), (-14.0, -48.0)]
    with pytest.raises(im3.NotResolved, match="slopes 2.00, 2.00"):
        im3.oip3(levels, -90.0)


def test_oip3_refuses_bad_levels():
    with pytest.raises(MeasurementError, match="at least two"):
        im3.oip3([(-20.0, -80.0)], -90.0)
    with pytest.raises(MeasurementError, match="must rise"):
        im3.oip3([(-17.0, -71.0), (-20.0, -80.0)], -90.0)
    with pytest.raises(MeasurementError, match="not a number"):
        im3.oip3([(-20.0, float("nan")), (-17.0, -71.0)], -90.0)
    with pytest.raises(MeasurementError, match="not a number"):
        im3.oip3([(-20.0, -80.0), (-17.0, -71.0)], float("nan"))


def test_oip3_slope_within_half_a_db_per_db():
    steep = [(-20.0, -80.0), (-17.0, -80.0 + 3 * 3.6)]
    with pytest.raises(im3.NotResolved, match="slopes 3.60"):
        im3.oip3(steep, -120.0)
    assert im3.oip3([(-20.0, -80.0), (-17.0, -80.0 + 3 * 3.4)], -120.0)[1] == pytest.approx(3.4)


# 3:1 READING OVER BOTH PRODUCTS

def entry(amplitude, tone, lower, upper):
    """A summary level with both tones at tone dBm and the products at lower and upper dBm."""
    return {"tone_amplitude_v": amplitude, "tones_dbm": {"lower": tone, "upper": tone},
            "products_dbm": {"lower": lower, "upper": upper}}


def cubic_levels(lower_oip3, upper_oip3, tones=(-26.0, -23.0, -20.0)):
    return [entry(0.01 * 10 ** (index * 3 / 20), tone, 3 * tone - 2 * lower_oip3, 3 * tone - 2 * upper_oip3)
            for index, tone in enumerate(tones)]


FLOORS = {"lower": -140.0, "upper": -140.0}


def test_resolve_takes_the_worse_product_in_either_order():
    for lower, upper, worse in ((8.0, 12.0, "lower"), (12.0, 8.0, "upper")):
        reading = im3.resolve(cubic_levels(lower, upper), FLOORS)
        assert reading["product"] == worse
        assert reading["oip3_dbm"] == pytest.approx(8.0, abs=1e-9)
        assert reading["levels_mv"] == pytest.approx([10.0, 14.125], abs=0.01)


def test_resolve_reads_each_product_against_its_own_floor():
    # the lower product is the larger one but stands within 10 dB of its own floor
    levels = cubic_levels(8.0, 12.0)
    floors = {"lower": max(level["products_dbm"]["lower"] for level in levels) - 5.0, "upper": -140.0}
    reading = im3.resolve(levels, floors)
    assert reading["product"] == "upper"
    assert reading["oip3_dbm"] == pytest.approx(12.0, abs=1e-9)
    assert reading["unresolved"] and reading["unresolved"][0].startswith("lower")


def test_resolve_not_resolved_lists_the_slopes_of_both_products():
    levels = [entry(0.01, -26.0, -100.0, -100.0), entry(0.014, -23.0, -86.0, -86.0), entry(0.02, -20.0, -72.0, -72.0)]
    with pytest.raises(im3.NotResolved) as caught:
        im3.resolve(levels, FLOORS)
    assert "lower" in str(caught.value) and "upper" in str(caught.value) and "4.67" in str(caught.value)


def test_worst_intercept_in_either_order():
    assert im3.worst_intercept(entry(0.02, -20.0, -80.0, -70.0)) == pytest.approx(5.0)
    assert im3.worst_intercept(entry(0.02, -20.0, -70.0, -80.0)) == pytest.approx(5.0)


def test_added_level_under_a_steep_bottom():
    steep = [entry(0.01, -26.0, -100.0, -100.0), entry(0.014, -23.0, -86.0, -86.0)]
    assert im3.added_level(steep, FLOORS) == pytest.approx(0.01 * 10 ** (-3 / 20), rel=1e-9)
    # 3 dB lower the product would fall within 10 dB of the floor
    assert im3.added_level(steep, {"lower": -115.0, "upper": -115.0}) is None
    assert im3.added_level(cubic_levels(10.0, 10.0), FLOORS) is None


def test_floor_levels_of_a_single_tone_record(tmp_path):
    time = uneven_time()
    load = (0.03 * np.cos(2 * np.pi * im3.HIGH_HZ * time)
            + 1e-5 * np.cos(2 * np.pi * im3.PRODUCT_HZ["lower"] * time + 0.7)
            + 1e-6 * np.cos(2 * np.pi * im3.PRODUCT_HZ["upper"] * time - 0.2))
    path = tmp_path / "floor.txt"
    records.write(path, "time", time, {"quad": load, "tia": load, "load": load})
    floors = im3.floor_levels(path)
    assert floors["lower"] == pytest.approx(spectrum.dbm(1e-5), abs=0.05)
    assert floors["upper"] == pytest.approx(spectrum.dbm(1e-6), abs=0.2)


# OP1DB

def tanh_point(amplitude):
    return 20 * np.log10(amplitude), spectrum.dbm(tanh_wanted(amplitude))


def test_op1db_of_a_tanh_limit():
    points = [tanh_point(amplitude) for amplitude in (0.01, 0.04, 0.06, 0.08, 0.1, 0.12, 0.14, 0.16)]
    assert im3.op1db(points) == pytest.approx(tanh_op1db(), abs=0.05)


def test_op1db_is_an_output_level_not_an_input_level():
    points = [(level, level + 20.0) for level in (-40.0, -30.0)] + [(-20.0, -2.0)]
    # gain 20 dB and 2 dB down at -20 dBV in, so 1 dB down at -25 dBV in
    assert im3.op1db(points) == pytest.approx(-25.0 + 20.0 - 1.0, abs=1e-9)


def test_op1db_needs_compression():
    points = [tanh_point(amplitude) for amplitude in (0.01, 0.02, 0.03)]
    with pytest.raises(MeasurementError, match="fell by only"):
        im3.op1db(points)
    with pytest.raises(MeasurementError, match="small-signal point"):
        im3.op1db(points[:1])


def test_sweep_brackets_and_refines():
    calls = []

    def measure(amplitude):
        calls.append(amplitude)
        return spectrum.dbm(tanh_wanted(amplitude))

    points = im3.sweep(measure)
    assert calls[0] == im3.SMALL_SIGNAL_V
    assert len(calls) <= im3.MAX_SWEEP_RUNS + 2
    assert im3.op1db(points) == pytest.approx(tanh_op1db(), abs=0.03)


def test_sweep_gives_up():
    with pytest.raises(MeasurementError, match="less than 1.0 dB in 4 runs"):
        im3.sweep(lambda amplitude: 20 * np.log10(amplitude), max_runs=4)


# RECORDED TABLE

def summary(oip3, op1db):
    level = entry(0.02, -20.0, -80.0, -80.0)
    level["oip3_dbm"] = 10.0
    for stage in im3.STAGES:
        level[stage] = {"lower_dbc": -70.0, "upper_dbc": -60.0, "worst": "upper", "worst_dbc": -60.0}
    reading = {"oip3_dbm": oip3, "slope": 3.0, "product": "upper", "levels_mv": [20.0, 28.0]}
    return {"oip3": reading, "op1db_dbm": op1db, "floor_dbm": {"lower": -120.0, "upper": -130.0}, "levels": [level]}


def test_record_replaces_the_table(tmp_path):
    for corner, figures in (("tt", (10.0, -5.0)), ("ss", (8.0, -6.5))):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / im3.SUMMARY).write_text(json.dumps(summary(*figures)))
    document = tmp_path / "runs.rst"
    document.write_text("Runs\n====\n\nTwo-tone\n--------\n\nText before.\n\nOld text.\n\nNext\n----\n\nKept.\n")
    im3.record(tmp_path, ["tt", "ss"], document, "Two-tone")
    first = document.read_text()
    assert "Kept." in first and "Text before." in first
    difference = next(line for line in first.splitlines() if line.startswith("OIP3 - OP1dB, 3:1"))
    assert difference.split()[-2:] == ["15.0", "14.5"]

    (tmp_path / "tt" / im3.SUMMARY).write_text(json.dumps(summary(11.0, -5.0)))
    im3.record(tmp_path, ["tt", "ss"], document, "Two-tone")
    second = document.read_text()
    assert second.count("OIP3 - OP1dB, 3:1") == 1
    assert next(line for line in second.splitlines() if line.startswith("OIP3 - OP1dB, 3:1")).split()[-2:] == ["16.0", "14.5"]


def test_record_prints_a_corner_not_resolved(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / corner).mkdir()
    (tmp_path / "tt" / im3.SUMMARY).write_text(json.dumps(summary(10.0, -5.0)))
    unresolved = summary(10.0, -5.0)
    del unresolved["oip3"]
    unresolved["not_resolved"] = "upper: slopes 4.40"
    (tmp_path / "ss" / im3.SUMMARY).write_text(json.dumps(unresolved))
    document = tmp_path / "runs.rst"
    document.write_text("Two-tone\n--------\n\n")
    im3.record(tmp_path, ["tt", "ss"], document, "Two-tone")
    line = next(line for line in document.read_text().splitlines() if line.startswith("OIP3 - OP1dB, 3:1"))
    assert line.split("  ")[-1].strip() == "not resolved" and "15.0" in line


def test_record_needs_its_section(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / im3.SUMMARY).write_text(json.dumps(summary(10.0, -5.0)))
    document = tmp_path / "runs.rst"
    document.write_text("Runs\n====\n")
    with pytest.raises(MeasurementError, match="no section"):
        im3.record(tmp_path, ["tt"], document, "Two-tone")


def test_record_refuses_a_garbled_summary(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / im3.SUMMARY).write_text("{oip3")
    document = tmp_path / "runs.rst"
    document.write_text("Two-tone\n--------\n\n")
    with pytest.raises(MeasurementError, match="can't be read"):
        im3.record(tmp_path, ["tt"], document, "Two-tone")


# COMMAND WITH NGSPICE

def run_command(folder, two_tone_body, single_tone_body=CASES / "compression_body_ideal.sp", *options):
    environment = command_environment(folder, ROOT)
    command = [sys.executable, "-m", "balix_meas.im3", "--two-tone-body", str(two_tone_body),
               "--single-tone-body", str(single_tone_body), *options]
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)


def test_command_on_an_ideal_upconverter(tmp_path):
    done = run_command(tmp_path, CASES / "im3_body_ideal.sp", CASES / "compression_body_ideal.sp", "--jobs", "3")
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}

    expected = {amplitude: tanh_tones(amplitude) for amplitude in im3.TONE_LEVELS_V}
    for amplitude, tones in expected.items():
        millivolts = f"{amplitude * 1e3:.4g}mv"
        assert figures[f"tone_{millivolts}_dbm"] == pytest.approx(tones["tone_high"], abs=0.02)
        assert figures[f"im3_load_{millivolts}_dbc"] == pytest.approx(tones["upper"] - tones["tone_high"], abs=0.1)
        assert figures[f"im3_quad_{millivolts}_dbc"] < -100

    # the lowest pair is on the 3:1 slope, far above a floor that holds only rounding
    first = expected[im3.TONE_LEVELS_V[0]]
    second = expected[im3.TONE_LEVELS_V[1]]
    oip3 = np.mean([first["tone_high"] + (first["tone_high"] - first["upper"]) / 2,
                    second["tone_high"] + (second["tone_high"] - second["upper"]) / 2])
    assert figures["oip3_resolved"] == 1
    assert figures["oip3_dbm"] == pytest.approx(oip3, abs=0.1)
    assert figures["floor_upper_dbm"] < -150 and figures["floor_lower_dbm"] < -150
    assert figures["op1db_dbm"] == pytest.approx(tanh_op1db(), abs=0.1)
    assert figures["oip3_minus_op1db_db"] == pytest.approx(figures["oip3_dbm"] - figures["op1db_dbm"], abs=1e-4)

    # the back-off run sits 10 dB under OP1dB a tone
    assert figures["backoff_tone_dbm"] == pytest.approx(figures["op1db_dbm"] - 10, abs=0.3)
    summary = json.loads((tmp_path / im3.SUMMARY).read_text())
    backoff = tanh_tones(summary["backoff"]["tone_amplitude_v"])
    assert figures["backoff_oip3_dbm"] == pytest.approx(backoff["tone_high"] + (backoff["tone_high"] - backoff["upper"]) / 2, abs=0.1)
    assert summary["oip3"]["levels_mv"] == [10, 14]


def test_command_fails_when_not_resolved(tmp_path):
    # a hard limit whose products rise 5:1 or more at every level
    hard = tmp_path / "hard.sp"
    hard.write_text((CASES / "im3_body_ideal.sp").read_text().replace("tanh(2.4 * (v(ifp) - v(ifn)))",
                                                                         "(2.4 * (v(ifp) - v(ifn)) - 400 * (v(ifp) - v(ifn))**5)"))
    done = run_command(tmp_path, hard, CASES / "compression_body_ideal.sp", "--skip-op1db", "--levels", "0.01,0.014")
    assert done.returncode != 0
    assert "not resolved" in done.stderr
    assert "oip3_resolved = 0" in done.stdout


def test_command_fails_when_ngspice_does(tmp_path):
    done = run_command(tmp_path, CASES / "compression_body_broken.sp", CASES / "compression_body_broken.sp")
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr or "never uses" in done.stderr
    assert done.stdout == ""


def test_command_fails_without_a_record(tmp_path):
    silent = tmp_path / "silent.sp"
    silent.write_text((CASES / "compression_body_silent.sp").read_text().replace("if_amplitude", "tone_amplitude")
                      .replace(".control", ".param low_tone=1\n.control"))
    done = run_command(tmp_path, silent, CASES / "compression_body_ideal.sp", "--skip-op1db")
    assert done.returncode != 0
    assert "never writes im3.txt" in done.stderr

    # a body that names its record and still writes none
    named = tmp_path / "named.sp"
    named.write_text(silent.read_text().replace(".endc", "echo im3.txt is not written\n.endc"))
    done = run_command(tmp_path, named, CASES / "compression_body_ideal.sp", "--skip-op1db")
    assert done.returncode != 0
    assert "but wrote no" in done.stderr and ".record" in done.stderr
    assert done.stdout == ""
