import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balix_meas import MeasurementError, post, records, settle

ROOT = Path(__file__).resolve().parents[1]
TIME = np.linspace(0, 20e-6, 40001)
RAMP = 1e-6


def rising(tau, final=100e-6, start=RAMP):
    return final * (1 - np.exp(-np.clip(TIME - start, 0, None) / tau))


def falling(tau, final=100e-6, start=RAMP):
    return final * (1 + np.exp(-np.clip(TIME - start, 0, None) / tau))


def test_rising_edge():
    assert settle.settling_time(TIME, rising(0.5e-6), RAMP) == pytest.approx(0.5e-6 * np.log(50), rel=1e-3)


def test_falling_edge():
    assert settle.settling_time(TIME, falling(0.5e-6), RAMP) == pytest.approx(0.5e-6 * np.log(50), rel=1e-3)


def test_negative_final_value():
    assert settle.settling_time(TIME, -rising(0.2e-6), RAMP) == pytest.approx(0.2e-6 * np.log(50), rel=1e-3)


def test_time_counts_from_the_end_of_the_ramp():
    assert settle.settling_time(TIME, rising(0.5e-6, start=0), 0.5e-6) == pytest.approx(0.5e-6 * (np.log(50) - 1), rel=1e-3)


def test_settled_before_the_ramp_ends():
    assert settle.settling_time(TIME, rising(0.1e-6, start=0), 3e-6) == 0.0


def test_final_value_is_the_tail_mean():
    signal = np.where(TIME > 19.8e-6, 2.0, 1.0)
    assert settle.final_value(TIME, signal) == pytest.approx(1.5, abs=2e-3)


def test_signal_that_never_settles_takes_the_whole_record():
    assert settle.settling_time(TIME, np.where(TIME < 19.99e-6, 1.0, 2.0), RAMP) == pytest.approx(20e-6 - RAMP)


def test_settled_value_is_the_tail_mean():
    assert settle.settled_value(TIME, rising(0.5e-6), RAMP) == pytest.approx(100e-6, rel=1e-6)


def test_settled_value_ignores_the_ramp():
    ramp = np.where(TIME < 15e-6, TIME / 15e-6, 1.0) * 100e-6
    assert settle.settled_value(TIME, ramp, 15e-6) == pytest.approx(100e-6, rel=1e-6)


def test_record_still_moving_at_its_end():
    with pytest.raises(MeasurementError, match="not settled"):
        settle.settled_value(TIME, rising(5e-6), RAMP)


def test_zero_final_value():
    with pytest.raises(MeasurementError, match="final value is 0"):
        settle.settling_time(TIME, np.zeros_like(TIME), RAMP)


@pytest.mark.parametrize("order", [("i(vslow)", "i(vfast)"), ("i(vfast)", "i(vslow)")])
def test_startup_names_the_slowest(tmp_path, order):
    signals = {"i(vslow)": rising(1.5e-6), "i(vfast)": falling(0.3e-6)}
    records.write(tmp_path / "startup.txt", "time", TIME, {name: signals[name] for name in order})
    figures, notes = post.startup(tmp_path / "startup.txt", RAMP)
    assert figures["settle_us"] == pytest.approx(1.5 * np.log(50), rel=1e-3)
    slow = 1 + order.index("i(vslow)")
    assert figures[f"settle_{slow}_us"] == pytest.approx(1.5 * np.log(50), rel=1e-3)
    assert figures[f"settle_{3 - slow}_us"] == pytest.approx(0.3 * np.log(50), rel=1e-3)
    assert "slowest to settle: i(vslow)" in notes


def test_startup_cli_reads_the_ramp(tmp_path):
    records.write(tmp_path / "startup.txt", "time", TIME, {"i(vbias)": rising(0.5e-6)})
    environment = os.environ | {"PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RAMP": "1u"}
    done = subprocess.run([sys.executable, "-m", "balix_meas.post", "startup"], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.splitlines()[0].split(" = ")
    assert name == "settle_us"
    assert float(value) == pytest.approx(0.5 * np.log(50), rel=1e-3)


def test_bias_under_its_floor_never_started(tmp_path):
    stuck = np.full_like(TIME, 3e-6)
    records.write(tmp_path / "startup.txt", "time", TIME, {"bias_current": stuck, "bias_current_floor": np.full_like(TIME, 20e-6)})
    figures, notes = post.startup(tmp_path / "startup.txt", RAMP)
    assert figures["settle_us"] == pytest.approx(19.0, rel=1e-3)


def test_bias_over_its_floor_settles_normally(tmp_path):
    records.write(tmp_path / "startup.txt", "time", TIME, {"bias_current": rising(0.5e-6), "bias_current_floor": np.full_like(TIME, 20e-6)})
    figures, notes = post.startup(tmp_path / "startup.txt", RAMP)
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(50), rel=1e-3)


def test_record_still_moving_at_its_end_has_not_settled(tmp_path):
    records.write(tmp_path / "startup.txt", "time", TIME, {"bias_current": rising(5e-6)})
    figures, notes = post.startup(tmp_path / "startup.txt", RAMP)
    assert figures["settle_us"] == pytest.approx(19.0, rel=1e-3)
