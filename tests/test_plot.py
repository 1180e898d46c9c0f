import json

import numpy as np
import pytest

from balix_meas import MeasurementError, plot, records

TIME = np.arange(0, 60e-9 + 1e-15, 5e-12)


def test_spectrum_levels(tmp_path):
    output = 0.2 * np.cos(2 * np.pi * 2.44e9 * TIME) + 0.02 * np.cos(2 * np.pi * 2.40e9 * TIME)
    records.write(tmp_path / "function.txt", "time", TIME, {"v(rfp)": output / 2, "v(rfn)": -output / 2})
    frequency, level = plot.output_spectrum(tmp_path / "function.txt")
    assert level[np.argmin(abs(frequency - 2.44e9))] == pytest.approx(10 * np.log10(0.2), abs=0.01)
    assert level[np.argmin(abs(frequency - 2.40e9))] == pytest.approx(10 * np.log10(0.2) - 20, abs=0.01)

    assert plot.main(["spectrum", str(tmp_path), str(tmp_path / "spectrum.png")]) == 0
    assert (tmp_path / "spectrum.png").read_bytes()[:4] == b"\x89PNG"


def test_spectrum_of_a_missing_record(tmp_path, capsys):
    assert plot.main(["spectrum", str(tmp_path), str(tmp_path / "spectrum.png")]) == 1
    assert "function.txt is missing" in capsys.readouterr().err
    with pytest.raises(MeasurementError):
        plot.output_spectrum(tmp_path / "function.txt")


# DATASHEET CURVES

def clipped_model(folder, corner="tt", gain_db=10.0, clip_dbm=0.0):
    """model.json whose output is the IF level in dBV plus gain_db, clipped at clip_dbm."""
    volts = 10 ** (np.arange(-50, -9, 2.0) / 20)
    output = np.minimum(20 * np.log10(volts) + gain_db, clip_dbm)
    summary = {
        "single_tone": [[v, p] for v, p in zip(volts, output)],
        "two_tone": [{"tone_amplitude_v": v, "tone_dbm": p - 6, "upper_dbm": 3 * (p - 6) - 40, "lower_dbm": 3 * (p - 6) - 41}
                     for v, p in zip(volts[:8], output[:8])],
        "flatness": [[f, 1.0 - f / 1e9] for f in (10e6, 100e6, 200e6)],
        "figures": {"op1db_dbm": clip_dbm - 1, "oip3_dbm": 14.0},
    }
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / "model.json").write_text(json.dumps(summary))


def test_linearity(tmp_path):
    clipped_model(tmp_path / "model")
    (tmp_path / "im3" / "tt").mkdir(parents=True)
    transistors = {"levels": [{"tone_amplitude_v": 0.01, "tones_dbm": {"lower": -16.1, "upper": -16.0},
                               "products_dbm": {"lower": -86.0, "upper": -88.0}}], "single_tone": [[0.01, -30.0]]}
    (tmp_path / "im3" / "tt" / "im3.json").write_text(json.dumps(transistors))
    (tmp_path / "im3" / "ss_3v0_m40").mkdir()
    (tmp_path / "im3" / "ss_3v0_m40" / "im3.json").write_text("{")

    curves = plot.model_linearity(tmp_path / "model" / "tt" / "model.json")
    level, output = curves["single_tone"]
    assert level[0] == pytest.approx(-50)
    assert output[0] == pytest.approx(-40)
    assert output[-1] == pytest.approx(0)
    assert plot.model_label("tt", curves) == "tt model: OP1dB -1.0 dBm, OIP3 14.0 dBm"
    measured = plot.transistor_linearity(tmp_path / "im3" / "tt" / "im3.json")
    assert measured["im3"][0] == pytest.approx([-40])
    # the larger of the two products, here the lower one
    assert measured["im3"][1] == pytest.approx([-86.0])
    assert curves["im3"][1][0] == pytest.approx(3 * (output[0] - 6) - 40)

    output = tmp_path / "linearity.png"
    assert plot.main(["linearity", str(tmp_path / "model"), str(tmp_path / "im3"), str(output)]) == 0
    assert output.read_bytes()[:4] == b"\x89PNG"
    assert output.stat().st_size < 150e3


def test_linearity_missing_records(tmp_path, capsys):
    output = str(tmp_path / "linearity.png")
    assert plot.main(["linearity", str(tmp_path / "model"), str(tmp_path / "im3"), output]) == 1
    assert "holds no model.json for any of tt" in capsys.readouterr().err

    clipped_model(tmp_path / "model")
    (tmp_path / "im3" / "tt").mkdir(parents=True)
    (tmp_path / "im3" / "tt" / "im3.json").write_text(json.dumps({"levels": [{"tone_amplitude_v": 0.01}]}))
    assert plot.main(["linearity", str(tmp_path / "model"), str(tmp_path / "im3"), output]) == 1
    assert "has no readable levels" in capsys.readouterr().err
    assert plot.main(["linearity", str(tmp_path / "model"), str(tmp_path / "im3"), output, "--corner", "ff_3v6_85"]) == 1
    assert "ff_3v6_85/im3.json is missing" in capsys.readouterr().err


def test_if_response(tmp_path):
    assert plot.spread_label("tt", [10e6, 20e6, 30e6], [0.5, 2.0, 1.0]) == "tt model, spread 1.50 dB"
    assert plot.spread_label("tt", [10e6, 20e6, 30e6], [1.0, 2.0, 0.5]) == "tt model, spread 1.50 dB"

    clipped_model(tmp_path, "ff_3v6_85")
    frequency, gain = plot.model_flatness(tmp_path / "ff_3v6_85" / "model.json")
    assert gain == pytest.approx([0.99, 0.9, 0.8])
    assert plot.main(["if-response", str(tmp_path), str(tmp_path / "if.png")]) == 0
    assert (tmp_path / "if.png").stat().st_size < 150e3


def write_match(folder, zdd):
    frequency = np.array([2.0e9, 2.44e9, 3.0e9])
    folder.mkdir(parents=True, exist_ok=True)
    zdd = np.full(3, zdd, complex)
    records.write(folder / "match.txt", "frequency", frequency, {"v(rfp)": zdd / 2, "v(rfn)": -zdd / 2})
    return folder / "match.txt"


def test_match_levels(tmp_path):
    _, level = plot.output_match_db(write_match(tmp_path / "tt", 300.0))
    assert level == pytest.approx(np.full(3, 20 * np.log10(0.5)), abs=1e-6)
    _, level = plot.output_match_db(write_match(tmp_path / "ss_3v0_m40", 100.0))
    assert np.all(level < -60)

    assert plot.main(["match", str(tmp_path), str(tmp_path / "match.png")]) == 0
    assert (tmp_path / "match.png").stat().st_size < 150e3


def test_match_of_a_garbled_record(tmp_path, capsys):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "match.txt").write_text("frequency v(rfp) v(rfp) v(rfn) v(rfn)\n2.44e9 50 0 -50 x\n")
    assert plot.main(["match", str(tmp_path), str(tmp_path / "match.png")]) == 1
    assert "not a number" in capsys.readouterr().err

    records.write(tmp_path / "tt" / "match.txt", "time", [0.0, 1e-9], {"v(rfp)": [1.0, 1.0], "v(rfn)": [0.0, 0.0]})
    with pytest.raises(MeasurementError, match="AC analysis"):
        plot.output_match_db(tmp_path / "tt" / "match.txt")
