import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balix_meas import MeasurementError, post, records

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TIME = np.arange(0, 75e-9 + 1e-15, 2e-12)
COARSE = np.arange(0, 100e-9 + 1e-15, 10e-12)
WANTED, IMAGE, LO, IF = 2.44e9, 2.40e9, 2.42e9, 20e6


def tone(amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * TIME + phase)


def write_conversion(path, wanted=0.2, image=0.02, lo=0.005, if_peak=0.1):
    # the first 25 ns hold a start-up burst that the window must leave out
    burst = np.where(TIME < 25e-9, tone(1.0, WANTED) + tone(0.5, LO) + 0.3, 0.0)
    output = tone(wanted, WANTED, 0.3) + tone(image, IMAGE, -0.8) + tone(lo, LO, 1.9) + burst
    source = tone(if_peak, IF, 0.1) + np.where(TIME < 25e-9, 0.05, 0.0)
    records.write(path, "time", TIME, {"v(rfp)": 1.9 + output / 2, "v(rfn)": 1.9 - output / 2, "v(ifp)": 1.2 + source / 2, "v(ifn)": 1.2 - source / 2})


def run(bench, folder, **environment):
    environment = os.environ | {"PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(folder)} | environment
    return subprocess.run([sys.executable, "-m", "balix_meas.post", bench], cwd=folder, env=environment, capture_output=True, text=True)


def printed(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


# CONVERSION

def test_conversion_figures(tmp_path):
    write_conversion(tmp_path / "conversion.txt")
    figures, _ = post.conversion(tmp_path / "conversion.txt")
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert figures["wanted_dbm"] == pytest.approx(10 * np.log10(0.2), abs=0.01)
    assert figures["image_dbc"] == pytest.approx(-20, abs=0.01)
    assert figures["lo_dbc"] == pytest.approx(20 * np.log10(0.025), abs=0.01)


def test_swapped_sidebands_change_the_answer(tmp_path):
    write_conversion(tmp_path / "conversion.txt", wanted=0.02, image=0.2)
    figures, _ = post.conversion(tmp_path / "conversion.txt")
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.2), abs=0.01)
    assert figures["image_dbc"] == pytest.approx(20, abs=0.01)


def test_function_cli(tmp_path):
    write_conversion(tmp_path / "function.txt", wanted=0.05, image=0.001, lo=0.002, if_peak=0.05)
    done = run("function", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert list(figures) == ["gain_db", "wanted_dbm", "image_dbc", "lo_dbc"]
    assert figures["gain_db"] == pytest.approx(0, abs=0.01)
    assert figures["wanted_dbm"] == pytest.approx(10 * np.log10(0.05**2 / 200 / 1e-3), abs=0.01)
    assert figures["image_dbc"] == pytest.approx(20 * np.log10(0.02), abs=0.01)
    assert figures["lo_dbc"] == pytest.approx(20 * np.log10(0.04), abs=0.01)


# LO LEAKAGE

def write_leakage(folder, wanted=(0.1, 0.12)):
    leak, offset = 0.001 * np.exp(0.5j), 0.004 * np.exp(1.2j)
    for name, sign, level in (("lo_a.txt", 1, wanted[0]), ("lo_b.txt", -1, wanted[1])):
        lo = leak + sign * offset
        output = sign * tone(level, WANTED, 0.3) + tone(abs(lo), LO, np.angle(lo))
        records.write(folder / name, "time", TIME, {"v(rfp)": output / 2, "v(rfn)": -output / 2})


@pytest.mark.parametrize("wanted", [(0.1, 0.12), (0.12, 0.1)])
def test_lo_leakage_averages_phasors(tmp_path, wanted):
    write_leakage(tmp_path, wanted)
    figures, _ = post.lo_leakage(tmp_path)
    assert figures["rejection_db"] == pytest.approx(20 * np.log10(0.11 / 0.001), abs=0.02)
    assert figures["wanted_dbm"] == pytest.approx(10 * np.log10(0.11**2 / 200 / 1e-3), abs=0.01)


# BREAKDOWN

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_breakdown_names_the_highest(tmp_path, order):
    devices = {
        "vce_quad_q1": 0.9 + 0.3 * np.exp(-((COARSE - 20e-9) / 1e-9) ** 2),
        "v(xdut.x1.c,xdut.x1.e)": 1.0 + 0.45 * np.exp(-((COARSE - 70e-9) / 1e-9) ** 2),
        "vce_buf_q1": 1.3 - 0.5 * np.exp(-((COARSE - 40e-9) / 1e-9) ** 2),
    }
    names = [list(devices)[k] for k in order]
    records.write(tmp_path / "breakdown.txt", "time", COARSE, {name: devices[name] for name in names})
    done = run("breakdown", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures["vce_max_v"] == pytest.approx(1.45, abs=1e-6)
    assert [figures[f"vce_{index}"] for index in (1, 2, 3)] == pytest.approx([{0: 1.2, 1: 1.45, 2: 1.3}[k] for k in order], abs=1e-6)
    assert "on v(xdut.x1.c,xdut.x1.e)" in done.stderr


# POWER-UP

RAMP = np.arange(0, 2e-6 + 1e-15, 1e-9)


def bump(rest, height, at, width=5e-9):
    return rest + height * np.exp(-((RAMP - at) / width) ** 2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_powerup_reads_from_the_ramp_end(tmp_path, order):
    # the quad's 2.0 V lies inside the 100 ns ramp and is left out
    devices = {
        "vce_quad_q1": bump(0.65, 1.35, 60e-9) + bump(0, 0.4, 150e-9),
        "vce_level_q5": bump(1.2, 0.25, 400e-9),
    }
    names = [list(devices)[k] for k in order]
    records.write(tmp_path / "powerup.txt", "time", RAMP, {name: devices[name] for name in names} | {"v(vcc)": np.full_like(RAMP, 3.6)})
    done = run("powerup", tmp_path, SIGNOFF_RAMP="100n")
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures["vce_max_v"] == pytest.approx(1.45, abs=1e-3)
    assert figures["peak_after_ramp_ns"] == pytest.approx(300, abs=1)
    assert [figures["vce_1"], figures["vce_2"]] == pytest.approx([[1.05, 1.45][k] for k in order], abs=1e-3)
    assert "on vce_level_q5" in done.stderr


def test_powerup_peak_at_the_ramp_end(tmp_path):
    records.write(tmp_path / "powerup.txt", "time", RAMP, {"vce_quad_q1": np.where(RAMP < 10e-9, RAMP / 10e-9 * 2.7, bump(0.65, 2.05, 10e-9))})
    figures, _ = post.powerup(tmp_path / "powerup.txt", 10e-9)
    assert figures["vce_max_v"] == pytest.approx(2.7, abs=1e-3)
    assert figures["peak_after_ramp_ns"] == pytest.approx(0, abs=0.5)


def test_powerup_unsettled_record_fails(tmp_path):
    records.write(tmp_path / "powerup.txt", "time", RAMP, {"vce_quad_q1": np.full_like(RAMP, 0.65), "vce_tia_q1": 0.8 + 0.1 * RAMP / RAMP[-1]})
    with pytest.raises(MeasurementError, match="vce_tia_q1: the record has not settled"):
        post.powerup(tmp_path / "powerup.txt", 10e-9)


def test_powerup_record_ending_in_the_ramp_fails(tmp_path):
    records.write(tmp_path / "powerup.txt", "time", RAMP, {"vce_quad_q1": np.full_like(RAMP, 0.65)})
    with pytest.raises(MeasurementError, match="before the ramp does"):
        post.powerup(tmp_path / "powerup.txt", 1e-3)


def test_powerup_needs_a_device(tmp_path):
    records.write(tmp_path / "powerup.txt", "time", RAMP, {"v(vcc)": np.full_like(RAMP, 3.6)})
    with pytest.raises(MeasurementError, match="no vce_ column"):
        post.powerup(tmp_path / "powerup.txt", 10e-9)


# POWER

def test_power(tmp_path):
    current = np.where(COARSE < 50e-9, -0.1, -0.02 + 0.005 * np.sin(2 * np.pi * IF * COARSE) + 0.003 * np.cos(2 * np.pi * LO * COARSE))
    records.write(tmp_path / "power.txt", "time", COARSE, {"i(vvcc)": current})
    figures, _ = post.power(tmp_path / "power.txt", 3.3)
    assert figures["supply_mw"] == pytest.approx(66.0, rel=1e-4)
    done = run("power", tmp_path, SIGNOFF_VDD="3.6")
    assert done.returncode == 0, done.stderr
    assert printed(done)["supply_mw"] == pytest.approx(72.0, rel=1e-4)


def test_power_from_a_sinking_supply(tmp_path):
    records.write(tmp_path / "power.txt", "time", COARSE, {"i(vvcc)": np.full_like(COARSE, 0.02)})
    with pytest.raises(MeasurementError, match="takes power in"):
        post.power(tmp_path / "power.txt", 3.3)


def test_power_needs_the_supply_voltage(tmp_path):
    records.write(tmp_path / "power.txt", "time", COARSE, {"i(vvcc)": np.full_like(COARSE, -0.02)})
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_VDD"}
    done = subprocess.run([sys.executable, "-m", "balix_meas.post", "power", "--dir", str(tmp_path)], cwd=tmp_path,
                          env=environment | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_VDD is not set" in done.stderr


# OUTPUT MATCH

def test_output_match(tmp_path):
    frequency = np.linspace(2.24e9, 2.64e9, 41)
    zdd = np.full(41, 150.0 + 0j)
    records.write(tmp_path / "match.txt", "frequency", frequency, {"v(rfp)": 1.0 + zdd / 2, "v(rfn)": 1.0 - zdd / 2})
    done = run("output_match", tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done)["return_loss_db"] == pytest.approx(20 * np.log10(5), abs=1e-4)


def test_output_match_uses_both_sides(tmp_path):
    frequency = np.linspace(2.24e9, 2.64e9, 41)
    records.write(tmp_path / "match.txt", "frequency", frequency, {"v(rfp)": np.full(41, 100 + 50j), "v(rfn)": np.full(41, -20 + 0j)})
    figures, _ = post.output_match(tmp_path / "match.txt")
    assert figures["return_loss_db"] == pytest.approx(-20 * np.log10(abs((20 + 50j) / (220 + 50j))), abs=1e-6)


def test_output_match_from_ngspice(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(CASES / "match_150_ohm.sp")], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    zdd = 150 * 2e6 / (150 + 2e6)
    figures, _ = post.output_match(tmp_path / "match.txt")
    assert figures["return_loss_db"] == pytest.approx(-20 * np.log10((zdd - 100) / (zdd + 100)), abs=1e-4)


def test_output_match_refuses_a_transient(tmp_path):
    records.write(tmp_path / "match.txt", "frequency", np.linspace(2.24e9, 2.64e9, 41), {"v(rfp)": np.ones(41), "v(rfn)": np.zeros(41)})
    with pytest.raises(MeasurementError, match="AC analysis"):
        post.output_match(tmp_path / "match.txt")


# MISSING AND GARBLED RECORDS

FIRST_RECORD = {
    "function": "function.txt",
    "conversion": "conversion.txt",
    "lo_leakage": "lo_a.txt",
    "breakdown": "breakdown.txt",
    "power": "power.txt",
    "output_match": "match.txt",
    "tia_loop": "loop_dm_v.txt",
    "replica_loop": "loop_v.txt",
    "startup": "startup.txt",
    "powerup": "powerup.txt",
}
CORNER = {"SIGNOFF_VDD": "3.3", "SIGNOFF_RAMP": "10n"}


@pytest.mark.parametrize("bench", FIRST_RECORD)
def test_missing_record_fails(tmp_path, bench):
    done = run(bench, tmp_path, **CORNER)
    assert done.returncode != 0
    assert done.stdout == ""
    assert f"{FIRST_RECORD[bench]} is missing" in done.stderr


@pytest.mark.parametrize("bench", FIRST_RECORD)
def test_garbled_record_fails(tmp_path, bench):
    (tmp_path / FIRST_RECORD[bench]).write_text("time v(rfp)\n0 1.2\n1e-12 1.2\n2e-12 1.#QNAN\n")
    done = run(bench, tmp_path, **CORNER)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "line 4 holds a value that is not a number" in done.stderr


def test_record_of_the_wrong_bench_fails(tmp_path):
    records.write(tmp_path / "conversion.txt", "time", COARSE, {"v(rfp)": np.ones_like(COARSE), "v(rfn)": np.zeros_like(COARSE)})
    done = run("conversion", tmp_path)
    assert done.returncode != 0
    assert "has no column v(ifp)" in done.stderr


def test_no_folder_given(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "balix_meas.post", "conversion"], cwd=tmp_path,
                          env=environment | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
