import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from balix_meas import MeasurementError, loop, records, settle, spectrum, worst

# TONES AND LOAD
LO_HZ = 2.42e9
IF_HZ = 20e6
WANTED_HZ = LO_HZ + IF_HZ
IMAGE_HZ = LO_HZ - IF_HZ
WINDOW_S = 50e-9
LOAD_OHM = 100.0

# STARTUP
FLOOR = "_floor"

# POWER-UP
VCE = "vce_"

# OUTPUT MATCH
MATCH_HZ = 2.44e9
DRIVE_CURRENT_A = 1.0  # AC into rfp and out of rfn, so Zdd = (v(rfp) - v(rfn)) / DRIVE_CURRENT_A


def conversion(path):
    record = records.read(path)
    start, stop = record.window(WINDOW_S)
    output = _real(record, "v(rfp)") - _real(record, "v(rfn)")
    source = _real(record, "v(ifp)") - _real(record, "v(ifn)")

    wanted, image, lo = np.abs(spectrum.phasors(record.scale, output, [WANTED_HZ, IMAGE_HZ, LO_HZ], start, stop))
    if_in = abs(spectrum.phasor(record.scale, source, IF_HZ, start, stop))

    figures = {
        "gain_db": spectrum.db(wanted / if_in),
        "wanted_dbm": spectrum.dbm(wanted, LOAD_OHM),
        "image_dbc": spectrum.db(image / wanted),
        "lo_dbc": spectrum.db(lo / wanted),
    }
    return figures, []


def lo_leakage(directory):
    wanted, lo = [], []
    for name in ("lo_a.txt", "lo_b.txt"):
        record = records.read(directory / name)
        start, stop = record.window(WINDOW_S)
        output = _real(record, "v(rfp)") - _real(record, "v(rfn)")
        tones = spectrum.phasors(record.scale, output, [WANTED_HZ, LO_HZ], start, stop)
        wanted.append(abs(tones[0]))
        lo.append(tones[1])

    # The LO phasors are averaged as complex numbers, which cancels the IF coupling offset that flips with the IF.
    wanted_peak = np.mean(wanted)
    figures = {
        "rejection_db": spectrum.db(wanted_peak / abs(np.mean(lo))),
        "wanted_dbm": spectrum.dbm(wanted_peak, LOAD_OHM),
    }
    return figures, []


def breakdown(path):
    record = records.read(path)
    if not record.names:
        raise MeasurementError(f"{path} holds no device column")
    peaks = {name: float(np.max(_real(record, name))) for name in record.names}
    return _highest_vce(peaks)


def powerup(path, ramp_s):
    record = records.read(path)
    devices = [name for name in record.names if name.startswith(VCE)]
    if not devices:
        raise MeasurementError(f"{path} holds no {VCE} column")
    after = record.scale >= ramp_s
    if np.count_nonzero(after) < 2:
        raise MeasurementError(f"{path} ends at {record.scale[-1]:.4g} s, before the ramp does at {ramp_s:.4g} s")

    # A device still moving at the end of the record may not have reached its highest Vce.
    peaks, times = {}, {}
    for name in devices:
        vce = _real(record, name)
        try:
            settle.settled_value(record.scale, vce, ramp_s)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
        k = int(np.argmax(vce[after]))
        peaks[name] = float(vce[after][k])
        times[name] = float(record.scale[after][k] - ramp_s)

    figures, notes = _highest_vce(peaks)
    figures["peak_after_ramp_ns"] = times[worst.highest(peaks)[0]] * 1e9
    return figures, notes


def _highest_vce(peaks):
    device, highest = worst.highest(peaks)
    figures = {"vce_max_v": highest}
    notes = []
    for index, (name, peak) in enumerate(peaks.items(), start=1):
        figures[f"vce_{index}"] = peak
        notes.append(f"vce_{index} is {name}")
    notes.append(f"highest Vce {highest:.4f} V on {device}")
    return figures, notes


def power(path, vdd):
    record = records.read(path)
    start, stop = record.window(WINDOW_S)
    current = spectrum.mean(record.scale, _real(record, "i(vvcc)"), start, stop)
    supply_mw = -current * vdd * 1e3
    if supply_mw <= 0:
        raise MeasurementError(f"i(vvcc) averages {current:.4g} A, so the supply takes power in; a delivering source reads negative")
    return {"supply_mw": supply_mw}, []


def output_match(path):
    record = records.read(path)
    zdd = (record["v(rfp)"] - record["v(rfn)"]) / DRIVE_CURRENT_A
    if not np.iscomplexobj(zdd):
        raise MeasurementError(f"{path} holds real vectors; it must come from an AC analysis")
    # scikit-rf takes most of a second to import, so only this bench loads it
    from balix_meas import sparams

    return {"return_loss_db": sparams.return_loss_db(record.scale, zdd, MATCH_HZ)}, []


def loop_margin(voltage_path, current_path, allow_no_crossing=False):
    injected_v = records.read(voltage_path)
    injected_i = records.read(current_path)
    frequency = injected_v.scale
    if len(frequency) != len(injected_i.scale) or not np.allclose(frequency, injected_i.scale, rtol=1e-9):
        raise MeasurementError(f"{voltage_path} and {current_path} are not on the same frequencies")
    for record in (injected_v, injected_i):
        if not np.iscomplexobj(record["vx"]) or not np.iscomplexobj(record["ix"]):
            raise MeasurementError(f"{record.path} holds real vectors; it must come from an AC analysis")

    gain = loop.tian(injected_v["vx"], injected_v["ix"], injected_i["vx"], injected_i["ix"])
    return loop.phase_margin(frequency, gain, allow_no_crossing)


def tia_loop(directory, allow_no_crossing=False):
    margins, notes = {}, []
    for mode in ("dm", "cm"):
        margin = loop_margin(directory / f"loop_{mode}_v.txt", directory / f"loop_{mode}_i.txt", allow_no_crossing)
        if margin is None:
            notes.append(f"the {mode} loop has |T| < 1 at every frequency and no margin")
        else:
            margins[mode] = margin

    if not margins:
        raise MeasurementError("neither TIA loop reaches |T| = 1, so no margin can be printed")
    mode, lowest = worst.lowest({mode: margin.phase_deg for mode, margin in margins.items()})
    figures = {"phase_margin_deg": lowest}
    for name, margin in margins.items():
        figures[f"{name}_phase_margin_deg"] = margin.phase_deg
        figures[f"{name}_unity_gain_ghz"] = margin.unity_hz / 1e9
    notes.append(f"the lower margin is the {mode} loop's")
    return figures, notes


def replica_loop(directory, allow_no_crossing=False):
    margin = loop_margin(directory / "loop_v.txt", directory / "loop_i.txt", allow_no_crossing)
    if margin is None:
        raise MeasurementError("the replica loop has |T| < 1 at every frequency, so no margin can be printed")
    return {"phase_margin_deg": margin.phase_deg, "unity_gain_ghz": margin.unity_hz / 1e9}, []


def startup(path, ramp_s):
    record = records.read(path)
    signals = [name for name in record.names if not name.endswith(FLOOR)]
    if not signals:
        raise MeasurementError(f"{path} holds no signal column")

    # Each signal settles to the end of its own record. A column NAME_floor gives the
    # least final value of a running circuit. A signal that ends under it, or still moves over
    # the last quarter of the record, takes the whole record after the ramp.
    times = {}
    for name in signals:
        signal = _real(record, name)
        floor = name + FLOOR
        after = record.scale >= ramp_s
        if floor in record.names and abs(settle.final_value(record.scale[after], signal[after])) < float(np.max(np.abs(_real(record, floor)))):
            times[name] = (record.scale[-1] - ramp_s) * 1e6
            continue
        try:
            final = settle.settled_value(record.scale, signal, ramp_s)
        except MeasurementError:
            times[name] = (record.scale[-1] - ramp_s) * 1e6
            continue
        times[name] = settle.settling_time(record.scale, signal, ramp_s, final) * 1e6
    signal, slowest = worst.highest(times)

    figures = {"settle_us": slowest}
    notes = []
    for index, (name, value) in enumerate(times.items(), start=1):
        figures[f"settle_{index}_us"] = value
        notes.append(f"settle_{index}_us is {name}")
    notes.append(f"slowest to settle: {signal}")
    return figures, notes


def _real(record, name):
    values = record[name]
    if np.iscomplexobj(values):
        raise MeasurementError(f"{record.path} holds {name} as complex; it must come from a transient analysis")
    return values


def _environment(name):
    try:
        return records.spice_number(os.environ[f"SIGNOFF_{name}"])
    except KeyError:
        raise MeasurementError(f"SIGNOFF_{name} is not set") from None


BENCHES = {
    "function": lambda directory, options: conversion(directory / "function.txt"),
    "conversion": lambda directory, options: conversion(directory / "conversion.txt"),
    "lo_leakage": lambda directory, options: lo_leakage(directory),
    "breakdown": lambda directory, options: breakdown(directory / "breakdown.txt"),
    "power": lambda directory, options: power(directory / "power.txt", _environment("VDD")),
    "output_match": lambda directory, options: output_match(directory / "match.txt"),
    "tia_loop": lambda directory, options: tia_loop(directory, options.allow_no_crossing),
    "replica_loop": lambda directory, options: replica_loop(directory, options.allow_no_crossing),
    "startup": lambda directory, options: startup(directory / "startup.txt", _environment("RAMP")),
    "powerup": lambda directory, options: powerup(directory / "powerup.txt", _environment("RAMP")),
}


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balix_meas.post")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="folder of the records (default $SIGNOFF_DIR)")
    parser.add_argument("--allow-no-crossing", action="store_true", help="a loop with |T| < 1 everywhere is left out instead of failing")
    options = parser.parse_args(argv)

    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no record folder: give --dir or set SIGNOFF_DIR")
        figures, notes = BENCHES[options.bench](Path(folder), options)
        for note in notes:
            print(note, file=sys.stderr)
        print_figures(figures)
    except MeasurementError as error:
        print(f"post {options.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
