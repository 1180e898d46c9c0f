import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balix_meas import MeasurementError, offset, records

ROOT = Path(__file__).resolve().parents[1]
TIME = np.arange(0, 60e-9 + 1e-15, 5e-12)
WANTED, LO, IF = 2.44e9, 2.42e9, 20e6
GP, GN = offset.GATES


def write_pair(folder, gate_peak, offset_volts, gain=1.0, coupling=0.01):
    # The LO from the offset keeps its sign while the coupling offset flips with the IF.
    for name, sign in (("lo_a.txt", 1), ("lo_b.txt", -1)):
        gates = sign * gate_peak * np.cos(2 * np.pi * IF * TIME)
        output = sign * gain * gate_peak / 2 * np.cos(2 * np.pi * WANTED * TIME)
        output += gain * (offset_volts + sign * coupling) * np.cos(2 * np.pi * LO * TIME + 0.4)
        records.write(folder / name, "time", TIME, {"v(rfp)": 1.8 + output / 2, "v(rfn)": 1.8 - output / 2,
                                                     GP: 2.0 + gates / 2, GN: 2.0 - gates / 2})


def test_planted_offset_reads_its_rejection(tmp_path):
    write_pair(tmp_path, gate_peak=0.03, offset_volts=0.53e-3)
    figures = offset.check(tmp_path, 0.53e-3)
    assert figures["expected_db"] == pytest.approx(20 * np.log10(0.03 / 1.06e-3), abs=1e-6)
    assert figures["error_db"] == pytest.approx(0, abs=0.01)
    assert figures["if_gate_v"] == pytest.approx(0.03, rel=1e-3)


def test_offset_twice_as_large_reads_6_db_less(tmp_path):
    write_pair(tmp_path, gate_peak=0.03, offset_volts=1.06e-3)
    figures = offset.check(tmp_path, 0.53e-3)
    assert figures["error_db"] == pytest.approx(-6.02, abs=0.02)


def test_gm_ratio_moves_the_expectation(tmp_path):
    # The IF sees 0.6 dB more Gm than the offset, so the wanted rises against the LO.
    gain_if = 10 ** (0.6 / 20)
    for name, sign in (("lo_a.txt", 1), ("lo_b.txt", -1)):
        gates = sign * 0.03 * np.cos(2 * np.pi * IF * TIME)
        output = sign * gain_if * 0.03 / 2 * np.cos(2 * np.pi * WANTED * TIME)
        output += 0.53e-3 * np.cos(2 * np.pi * LO * TIME + 0.4)
        records.write(tmp_path / name, "time", TIME, {"v(rfp)": 1.8 + output / 2, "v(rfn)": 1.8 - output / 2,
                                                       GP: 2.0 + gates / 2, GN: 2.0 - gates / 2})
    assert offset.check(tmp_path, 0.53e-3)["error_db"] == pytest.approx(0.6, abs=0.02)
    assert offset.check(tmp_path, 0.53e-3, gm_ratio_db=0.6)["error_db"] == pytest.approx(0, abs=0.02)
    assert offset.check(tmp_path, 0.53e-3, gm_ratio_db=-0.6)["error_db"] == pytest.approx(1.2, abs=0.02)


def run_cli(folder, *extra):
    return subprocess.run([sys.executable, "-m", "balix_meas.offset", str(folder), "--offset", "0.53e-3", *extra],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_fails_outside_half_a_db(tmp_path):
    write_pair(tmp_path, gate_peak=0.03, offset_volts=1.06e-3)
    done = run_cli(tmp_path, "--gm-ratio-db", "0")
    assert done.returncode == 1
    assert "off 20 log10" in done.stderr


def test_cli_passes_inside_half_a_db(tmp_path):
    write_pair(tmp_path, gate_peak=0.03, offset_volts=0.53e-3)
    assert run_cli(tmp_path, "--gm-ratio-db", "0").returncode == 0


def test_cli_needs_the_gm_ratio(tmp_path):
    write_pair(tmp_path, gate_peak=0.03, offset_volts=0.53e-3)
    assert run_cli(tmp_path).returncode == 2


def test_missing_gate_columns(tmp_path):
    records.write(tmp_path / "lo_a.txt", "time", TIME, {"v(rfp)": np.zeros_like(TIME), "v(rfn)": np.zeros_like(TIME)})
    with pytest.raises(MeasurementError):
        offset.gate_amplitude(tmp_path / "lo_a.txt")


# OFFSET SPLIT
CARDS = """.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0
              + l='agauss(l, sg13g2_hv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
              + delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
"""

DECK = """XM1[1] qep gp gnd gnd sg13_hv_nmos w=48u l=11u ng=2 m=1
XM2[0] qen gn gnd gnd sg13_hv_nmos w=48u l=11u ng=2 m=1
XM7 g3p nbias gnd gnd sg13_hv_nmos w=10u l=2u ng=2 m=4
XMQ d1r d1r vcc vcc sg13_hv_pmos w=4u l=4u ng=1 m=54
XR1 a b gnd rppd w=1u l=9u m=1 b=0
"""


def test_scaled_library_keeps_every_draw():
    scaled, count = offset.scaled_library(CARDS)
    assert count == 2
    assert "mm_ok=1 mms=1 " in scaled
    assert "l='(l)+mms*(agauss(l, sg13g2_hv_nmos_dl_mm, 1)-(l))'" in scaled
    assert "delvto='(0)+mms*(agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1)-(0))'" in scaled
    assert "mm_ok != 1" not in scaled


def test_scaled_library_without_draws_fails():
    with pytest.raises(MeasurementError):
        offset.scaled_library(".subckt nokit d g s b\n+ w=1u mm_ok=1\n")


def test_only_turns_off_every_other_mos():
    lines = offset.only(DECK, "M7").splitlines()
    assert lines[0].endswith("mms=0") and lines[1].endswith("mms=0") and lines[3].endswith("mms=0")
    assert lines[2].endswith("m=4")
    assert lines[4].endswith("b=0")
    assert offset.only(DECK, None) == DECK


def test_only_matches_array_units():
    lines = offset.only(DECK, "M1").splitlines()
    assert lines[0].endswith("m=1") and lines[1].endswith("mms=0")


def test_split_table_sums_groups():
    table = offset.split_table({"all": -96e-6, "M1": 53e-6, "M2": -150e-6})
    assert table["sum"] == pytest.approx(-97e-6)
    assert table["rest"] == pytest.approx(1e-6)


def test_split_table_needs_the_full_run():
    with pytest.raises(MeasurementError):
        offset.split_table({"M1": 53e-6, "M2": -150e-6})


def test_read_offset(tmp_path):
    (tmp_path / "good.log").write_text("gm_s = 6.7e-3\nvos_v = -9.6e-05\n")
    assert offset.read_offset(tmp_path / "good.log") == pytest.approx(-9.6e-5)
    (tmp_path / "garbled.log").write_text("vos_v = nan\n")
    with pytest.raises(MeasurementError):
        offset.read_offset(tmp_path / "garbled.log")
    with pytest.raises(MeasurementError):
        offset.read_offset(tmp_path / "missing.log")
