import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import command_environment
from scipy.optimize import brentq

from balix_meas import MeasurementError, compression, spectrum

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
ANGLE = 2 * np.pi * np.arange(256) / 256


def tanh_upconverter(gain, limit_v):
    """Wanted peak for an IF peak per side, through limit tanh(gain x / limit) and an ideal multiplier."""

    def wanted(amplitude):
        output = limit_v * np.tanh(gain * 2 * amplitude * np.cos(ANGLE) / limit_v)
        # half the fundamental goes to each sideband
        return np.mean(output * np.cos(ANGLE))

    return wanted


class StandIn:
    def __init__(self, gain=1.2, limit_v=0.5):
        self.wanted = tanh_upconverter(gain, limit_v)
        self.calls = []

    def __call__(self, amplitude):
        self.calls.append(amplitude)
        wanted = self.wanted(amplitude)
        return compression.Point(amplitude, spectrum.db(wanted / (2 * amplitude)), spectrum.dbm(wanted))


def level_for(wanted, target_dbm=-12.0):
    peak = np.sqrt(2 * 100 * 10 ** (target_dbm / 10) * 1e-3)
    return brentq(lambda amplitude: wanted(amplitude) - peak, 1e-4, 2.0, xtol=1e-12)


# SEARCH

def test_search_finds_the_level():
    amplifier = StandIn()
    small, point = compression.search(amplifier)
    assert small.if_amplitude_v == 0.01
    assert len(amplifier.calls) <= 1 + compression.MAX_SEARCH_RUNS
    assert point.wanted_dbm == pytest.approx(-12.0, abs=0.05)
    assert point.if_amplitude_v == pytest.approx(level_for(amplifier.wanted), rel=0.01)

    expected = 20 * np.log10(amplifier.wanted(0.01) / 0.02) - 20 * np.log10(amplifier.wanted(point.if_amplitude_v) / (2 * point.if_amplitude_v))
    assert abs(small.gain_db - point.gain_db) == pytest.approx(expected, abs=1e-9)
    assert 0.3 < expected < 2.0


def test_linear_stage_needs_one_search_run():
    amplifier = StandIn(gain=2.0, limit_v=1e3)
    small, point = compression.search(amplifier)
    assert len(amplifier.calls) == 2
    assert abs(small.gain_db - point.gain_db) < 1e-3


def test_level_out_of_reach_fails():
    amplifier = StandIn(limit_v=0.1)
    with pytest.raises(MeasurementError, match="only -16.9"):
        compression.search(amplifier)
    assert len(amplifier.calls) <= 1 + compression.MAX_SEARCH_RUNS


def test_search_stops_after_six_runs():
    amplifier = StandIn()
    with pytest.raises(MeasurementError, match="no IF level reached -12.0 \\+- 0.0 dB in [1-6] runs"):
        compression.search(amplifier, tolerance_db=0.0)
    assert len(amplifier.calls) <= 1 + compression.MAX_SEARCH_RUNS


def test_falling_output_fails():
    def folding(amplitude):
        wanted = 0.3 * amplitude * np.exp(-((amplitude / 0.05) ** 2))
        return compression.Point(amplitude, spectrum.db(wanted / (2 * amplitude)), spectrum.dbm(wanted))

    with pytest.raises(MeasurementError, match="fell"):
        compression.search(folding)


# DECK

def test_deck_sets_the_amplitude_last():
    body = (CASES / "compression_body_ideal.sp").read_text().replace("* IF, its", ".include $ROOT/netlist/balix.spice\n* IF, its")
    text = compression.deck(body, 0.0123, Path("/run/header.spice"), Path("/run/cells.spice"), Path("/project"))
    lines = text.splitlines()
    assert lines[0].startswith("* BALIX compression")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert ".include /project/netlist/balix.spice" in lines
    assert lines[-2:] == [".param if_amplitude=0.0123", ".end"]
    assert "Ideal tanh upconverter" not in text
    assert text.count(".end\n") == 1


def test_deck_needs_the_amplitude():
    with pytest.raises(MeasurementError, match="never uses if_amplitude"):
        compression.deck("* title\nv1 a 0 1\n.end\n", 0.01, Path("h"), Path("n"), Path("."))


# COMMAND WITH NGSPICE

def run_command(folder, body):
    environment = command_environment(folder, ROOT)
    return subprocess.run([sys.executable, "-m", "balix_meas.compression", "--body", str(body)], cwd=folder, env=environment,
                          capture_output=True, text=True)


def test_command_on_an_ideal_upconverter(tmp_path):
    done = run_command(tmp_path, CASES / "compression_body_ideal.sp")
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures["wanted_dbm"] == pytest.approx(-12.0, abs=0.06)

    wanted = tanh_upconverter(1.2, 0.5)
    amplitude = figures["if_amplitude_v"]
    assert amplitude == pytest.approx(level_for(wanted), rel=0.01)
    expected = 20 * np.log10(wanted(0.01) / 0.02) - 20 * np.log10(wanted(amplitude) / (2 * amplitude))
    assert figures["gain_deviation_db"] == pytest.approx(expected, abs=0.02)
    assert figures["small_signal_gain_db"] == pytest.approx(20 * np.log10(0.6), abs=0.02)


def test_command_fails_when_ngspice_does(tmp_path):
    done = run_command(tmp_path, CASES / "compression_body_broken.sp")
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert done.stdout == ""


def test_command_fails_without_a_record(tmp_path):
    done = run_command(tmp_path, CASES / "compression_body_silent.sp")
    assert done.returncode != 0
    assert "wrote no compression.txt" in done.stderr


def test_command_needs_its_inputs(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "balix_meas.compression", "--dir", str(tmp_path)], cwd=tmp_path,
                          env=environment | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr


def test_dead_output_stops_at_the_amplitude_ceiling():
    amplifier = StandIn(gain=1e-4, limit_v=1e3)
    with pytest.raises(MeasurementError, match="even 1.0 V IF peak per side"):
        compression.search(amplifier)
    assert max(amplifier.calls) == compression.MAX_AMPLITUDE_V
    assert len(amplifier.calls) <= 1 + compression.MAX_SEARCH_RUNS
