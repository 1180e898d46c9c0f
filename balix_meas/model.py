import argparse
import json
import sys
from pathlib import Path

import numpy as np

from balix_meas import MeasurementError, compression, fit, im3, post, records, spectrum, worst

# FREQUENCIES AND LEVELS
LO_HZ = 2.42e9
IF_HZ = 20e6
LO_PEAK_V = 0.632          # differential LO at the model's port, 0 dBm a side from 50 ohm
SMALL_IF_V = 0.005         # IF peak per side of the conversion runs
LOAD_OHM = 100.0
LOAD_FARAD = 0.2e-12       # a side
RSCALE_OHM = 1e3

# BLOCK RUNS
TCA_BODY = Path("benches/model_tca.sp")
AC_BODY = Path("benches/model_ac.sp")
QUAD_BODY = Path("benches/model_quad.sp")
TIA_BODY = Path("benches/model_tia.sp")
RUN_BODY = Path("benches/model_run.sp")
CARD = "model_card.spice"
SUMMARY = "model.json"
TCA_SPAN_V = 1.2

# TIA block: LO alone, two tones at two levels, then a rising tone; (start, stop) in seconds.
# The 25 ns windows hold whole periods of both tones and of the upper product, and the LO
# feedthrough that falls between their bins is more than 80 dB under the tones.
TONE_LOW_HZ = 2.44e9
TONE_HIGH_HZ = 2.48e9
LO_WINDOW = (2.5e-9, 2.5e-9 + 24 / LO_HZ)
TONE_ON_S = 12.5e-9
TONE_STEP_S = 42.5e-9
TONE_OFF_S = 75e-9
TONE_WINDOWS = ((17.5e-9, 42.5e-9), (50e-9, 75e-9))
RAMP = (80e-9, 120e-9)
TONE_OUTPUT_V = (0.15, 0.30)   # TIA output per tone that sets each two-tone current
RAMP_OUTPUT_V = 2.2            # TIA output that the ramp's last current would give if linear
DEMODULATION_PERIODS = 12

# MODEL RUNS
TWO_TONE_LEVELS_V = (0.005, 0.007, 0.01, 0.014, 0.02, 0.028, 0.04, 0.056)
TWO_TONE_STOP_S = 500e-9
TWO_TONE_ENVELOPE_S = 100e-9
FLATNESS_HZ = tuple(np.arange(10e6, 201e6, 10e6))
FLATNESS_WINDOW_S = 100e-9
FLATNESS_STOP_S = 160e-9
CONVERSION_STOP_S = 60e-9
STAGE_LEVEL_V = 0.02
FLOOR_MARGIN_DB = 10.0
SWEEP_STEP_DB = 1.0
SWEEP_RUNS = 24


# RECORD ANALYSIS

def load_impedance(frequency):
    """Differential load of 100 ohm with 0.2 pF a side."""
    return 1 / (1 / LOAD_OHM + 2j * np.pi * frequency * LOAD_FARAD / 2)


def complex_column(record, name):
    values = record[name]
    if not np.iscomplexobj(values):
        raise MeasurementError(f"{record.path} holds {name} as real; it must come from an AC analysis")
    return values


def real_column(record, name):
    values = record[name]
    if np.iscomplexobj(values):
        raise MeasurementError(f"{record.path} holds {name} as complex; it must come from a transient or DC analysis")
    return values


def at(frequency, values, wanted):
    """Value of an AC column at one frequency, linear between its points."""
    if not frequency[0] <= wanted <= frequency[-1]:
        raise MeasurementError(f"{wanted:.4g} Hz lies outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return np.interp(wanted, frequency, values.real) + 1j * np.interp(wanted, frequency, values.imag)


def demodulate(time, signal, frequency, centres, periods=DEMODULATION_PERIODS):
    """Peak amplitude of the tone over `periods` whole periods about each centre time."""
    length = periods / frequency
    amplitudes = []
    for centre in centres:
        phasor = spectrum.phasor(time, signal, frequency, centre - length / 2, centre + length / 2, 64 * periods)
        amplitudes.append(abs(phasor))
    return np.array(amplitudes)


def ramp_centres(start, stop, frequency, periods=DEMODULATION_PERIODS):
    """Window centres along a ramp, one window apart, none reaching outside it."""
    length = periods / frequency
    return np.arange(start + length, stop - length / 2, length)


def two_tone_ratio(time, signal, window):
    """(tone amplitude, upper product over tone in dB) of one of the block's two-tone windows."""
    tones = spectrum.phasors(time, signal, [TONE_HIGH_HZ, 2 * TONE_HIGH_HZ - TONE_LOW_HZ], *window, 8192)
    if abs(tones[0]) <= 0:
        raise MeasurementError("the block's two-tone window holds no tone")
    return abs(tones[0]), spectrum.db(abs(tones[1]) / abs(tones[0]))


def gain_at(time, load, source, frequency, window):
    """Wanted sideband at LO + frequency over the IF at frequency, in dB."""
    wanted = spectrum.phasor(time, load, LO_HZ + frequency, *window, 32768)
    applied = spectrum.phasor(time, source, frequency, *window, 32768)
    return spectrum.db(abs(wanted) / abs(applied))


def flatness(gains):
    """Spread of the gain over the IF sweep: highest less lowest, in dB."""
    values = np.array(list(gains.values()), float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("flatness needs at least two finite gains")
    return float(values.max() - values.min())


# FITS FROM THE BLOCK RECORDS

def transconductor(path):
    record = records.read(path)
    parameters, residual = fit.fit_transconductor(record.scale, real_column(record, "current"), real_column(record, "shifted"), TCA_SPAN_V)
    return parameters, {"tca_fit_error_pct": residual}


def if_transfer(path, gf):
    record = records.read(path)
    frequency = record.scale
    gate, shifted = complex_column(record, "gate"), complex_column(record, "shifted")
    coupling_range = (frequency >= 1e6) & (frequency <= 1e9)
    follower_range = (frequency >= 1e6) & (frequency <= 300e6)
    parameters = fit.fit_coupling(frequency[coupling_range], gate[coupling_range])
    parameters.update(fit.fit_follower(frequency[follower_range], (shifted / gate)[follower_range], gf))
    return parameters


def tia_transfer(path):
    """taut, and the small-signal transfers of the TIA (per rscale) and of the followers."""
    record = records.read(path)
    frequency = record.scale
    tia, load = complex_column(record, "tia"), complex_column(record, "load")
    band = (frequency >= 2e9) & (frequency <= 8e9)
    taut = fit.fit_pole(frequency[band], np.abs(tia[band]), TONE_LOW_HZ)
    transimpedance = at(frequency, tia, TONE_LOW_HZ)
    followers = at(frequency, load, TONE_LOW_HZ) / transimpedance
    return taut, abs(transimpedance), abs(followers)


def output_resistance(path):
    record = records.read(path)
    frequency = record.scale
    measured = at(frequency, complex_column(record, "load"), TONE_LOW_HZ)
    output = 1 / (1 / measured - 1 / load_impedance(TONE_LOW_HZ))
    if not output.real > 0:
        raise MeasurementError(f"the output impedance {output:.4g} ohm has no positive resistance")
    return output.real / 2


def pole(frequency, tau):
    return 1 / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)


def divider(rout, frequency=TONE_LOW_HZ):
    load = load_impedance(frequency)
    return abs(load / (load + 2 * rout))


def quad(path, parameters):
    """vsw and alpha from the core's held-collector run."""
    record = records.read(path)
    start, stop = record.window(50e-9)
    current = real_column(record, "quad")
    first, third = np.abs(spectrum.phasors(record.scale, current, [LO_HZ + IF_HZ, 3 * LO_HZ + IF_HZ], start, stop, 32768))
    gate = abs(spectrum.phasor(record.scale, real_column(record, "gate"), IF_HZ, start, stop, 32768))
    vsw = fit.switching(LO_PEAK_V, third / first)
    b1 = fit.tanh_harmonics(LO_PEAK_V / vsw)[0]
    gm = abs(fit.transconductor_gm(parameters, fit.follower(IF_HZ, parameters["gf"], parameters["tauf"], parameters["tauz"])))
    alpha = 2 * first / (b1 * gm * gate)
    return {"vsw": vsw, "alpha": alpha}, {"quad_transconductance_ms": first / gate * 1e3, "quad_third_over_first": third / first}


def stage_parts(small_signal_gain, softness, clip, cubic):
    """(gain, error scale, clip, cubic) of the model's soft stage with this small-signal gain."""
    return small_signal_gain * (1 + softness), softness * clip, clip, cubic


def tia_block(path, parameters, transimpedance, followers):
    """LO feedthrough, supply, output level and the soft stages from the TIA block's record."""
    p = parameters
    record = records.read(path)
    time = record.scale
    tia, load = real_column(record, "tia"), real_column(record, "load")
    tone_currents = [level / transimpedance for level in TONE_OUTPUT_V]
    ramp_current = RAMP_OUTPUT_V / transimpedance

    # LO FEEDTHROUGH AND REST
    lo_load = abs(spectrum.phasor(time, load, LO_HZ, *LO_WINDOW, 4096))
    chain = p["rscale"] * pole(LO_HZ, p["taut"]) * p["g0t"] * p["g0o"] * divider(p["rout"], LO_HZ)
    result = {
        "gft": lo_load / (LO_PEAK_V * chain),
        "vocm": spectrum.mean(time, real_column(record, "common"), *LO_WINDOW),
        "idd": spectrum.mean(time, real_column(record, "supply"), *LO_WINDOW),
    }

    # MEASURED STAGES
    tia_tones = [two_tone_ratio(time, tia, window) for window in TONE_WINDOWS]
    load_tones = [two_tone_ratio(time, load, window) for window in TONE_WINDOWS]
    # The drive is demodulated like the outputs, so that the ramp's slope biases both alike.
    centres = ramp_centres(*RAMP, TONE_LOW_HZ)
    rising = ramp_current * np.clip((time - RAMP[0]) / (RAMP[1] - RAMP[0]), 0, 1) * np.sin(2 * np.pi * TONE_LOW_HZ * time)
    drive = demodulate(time, rising, TONE_LOW_HZ, centres)
    tia_ramp = demodulate(time, tia, TONE_LOW_HZ, centres)
    load_ramp = demodulate(time, load, TONE_LOW_HZ, centres)

    # FITS
    scale = p["rscale"] * pole(TONE_LOW_HZ, p["taut"])
    tones = [scale * current for current in tone_currents]
    tia_stage = fit.fit_soft_stage(scale * drive, tia_ramp, tones, [im3 for _, im3 in tia_tones], p["g0t"])
    gain = divider(p["rout"])

    def ahead(x):
        return fit.cubic_stage(x, *stage_parts(p["g0t"], *tia_stage))

    follower_stage = fit.fit_soft_stage(scale * drive, load_ramp / gain, tones, [im3 for _, im3 in load_tones], p["g0o"], ahead)
    result.update(zip(("gt", "at", "yt", "ct"), stage_parts(p["g0t"], *tia_stage)))
    result.update(zip(("go", "ao", "yo", "co"), stage_parts(p["g0o"], *follower_stage)))
    block = {}
    for index, ((tia_tone, tia_im3), (load_tone, load_im3)) in enumerate(zip(tia_tones, load_tones), start=1):
        block.update({f"tia_block_tone_{index}_v": tia_tone, f"tia_block_im3_{index}_dbc": tia_im3,
                      f"load_block_tone_{index}_v": load_tone, f"load_block_im3_{index}_dbc": load_im3})
    block["tia_block_compression_db"] = float(-spectrum.db(tia_ramp[-1] / (transimpedance * drive[-1])))
    block["load_block_compression_db"] = float(-spectrum.db(load_ramp[-1] / (transimpedance * followers * drive[-1])))
    return result, block


# RUNS

def run_deck(folder, name, body, parameters, header, netlist, root, outputs):
    text = compression.compose(Path(body).read_text(), parameters, header, netlist, root, f"BALIX model bench, {name.replace('_', ' ')}")
    return compression.run(folder, name, text, outputs)


def card(parameters, name="balix_model"):
    return f".model {name} balix " + " ".join(f"{key}={value:.9g}" for key, value in sorted(parameters.items())) + "\n"


MODEL_KEYS = ("cc", "cg", "rg", "rb", "k", "vb", "a0", "delta", "theta", "gf", "tauf", "tauz", "rlo", "vsw", "alpha", "gft",
              "rscale", "taut", "gt", "at", "yt", "ct", "go", "ao", "yo", "co", "rout", "vocm", "idd")


def linear(parameters, stages):
    """The parameters with the soft terms of the named stages ("tia", "followers") taken out."""
    result = dict(parameters)
    if "tia" in stages:
        result.update(gt=parameters["g0t"], at=0.0, ct=0.0)
    if "followers" in stages:
        result.update(go=parameters["g0o"], ao=0.0, co=0.0)
    return result


STAGE_CARDS = {"balix_model_tca": ("tia", "followers"), "balix_model_tia": ("followers",), "balix_model_followers": ("tia",)}


def fit_parameters(folder, header, netlist, root):
    """Model parameters and block figures from the block runs at this corner."""
    p = {"rlo": 50.0, "rscale": RSCALE_OHM}
    figures = {}

    def block(name, body, outputs, parameters=None):
        return run_deck(folder, name, body, parameters or {}, header, netlist, root, outputs)

    tca, extra = transconductor(block("model_tca", TCA_BODY, "model_tca.txt"))
    p.update(tca)
    figures.update(extra)

    if_path, tia_path, out_path = block("model_ac", AC_BODY, ("if.txt", "tia.txt", "out.txt"))
    p.update(if_transfer(if_path, p["gf"]))
    p["taut"], transimpedance, followers = tia_transfer(tia_path)
    p["rout"] = output_resistance(out_path)
    p["g0t"] = transimpedance / (p["rscale"] * pole(TONE_LOW_HZ, p["taut"]))
    p["g0o"] = followers / divider(p["rout"])
    figures.update(transimpedance_ohm=transimpedance, follower_gain=followers)

    values, extra = quad(block("model_quad", QUAD_BODY, "model_quad.txt"), p)
    p.update(values)
    figures.update(extra)

    drive = {
        "tone_first": TONE_OUTPUT_V[0] / transimpedance, "tone_second": TONE_OUTPUT_V[1] / transimpedance,
        "tone_low": TONE_LOW_HZ, "tone_high": TONE_HIGH_HZ, "tone_on": TONE_ON_S, "tone_step": TONE_STEP_S, "tone_off": TONE_OFF_S,
        "ramp_current": RAMP_OUTPUT_V / transimpedance, "ramp_start": RAMP[0], "ramp_stop": RAMP[1],
    }
    values, extra = tia_block(block("model_tia", TIA_BODY, "model_tia.txt", drive), p, transimpedance, followers)
    p.update(values)
    figures.update(extra)
    return p, figures


def model_record(folder, name, header, netlist, root, low, f_low, high=0.0, f_high=IF_HZ, stop=CONVERSION_STOP_S,
                 envelope=1e-12, model="balix_model"):
    body = Path(RUN_BODY).read_text()
    if model != "balix_model":
        body = body.replace(" balix_model\n", f" {model}\n")
    parameters = {"if_low": low, "f_low": f_low, "if_high": high, "f_high": f_high, "stop": stop, "envelope_s": envelope}
    text = compression.compose(body, parameters, header, netlist, root, f"BALIX model run, {name.replace('_', ' ')}")
    return compression.run(folder, name, text, "model_run.txt")


def two_tone_levels(folder, header, netlist, root, levels, model="balix_model", prefix="two_tone", floor=True):
    """Tones and products at the load for each tone peak per side, in dBm and dBc.

    With floor, each level also runs the 25 MHz tone alone, whose record holds nothing at
    the product frequencies but the simulation's own error: that level is its floor.
    """
    low, high = im3.LOW_HZ - LO_HZ, im3.HIGH_HZ - LO_HZ
    result = []
    for index, amplitude in enumerate(levels, start=1):
        record = records.read(model_record(folder, f"{prefix}_{index}", header, netlist, root, amplitude, low,
                                           amplitude, high, TWO_TONE_STOP_S, TWO_TONE_ENVELOPE_S, model))
        start, stop = record.window(im3.RECORD_S)
        tones = im3.two_tone(record.scale, record["v(rfp)"] - record["v(rfn)"], start, stop)
        entry = {
            "tone_amplitude_v": amplitude,
            "tone_dbm": spectrum.dbm(tones.tone_high, LOAD_OHM),
            "upper_dbm": spectrum.dbm(tones.upper, LOAD_OHM),
            "lower_dbm": spectrum.dbm(tones.lower, LOAD_OHM),
            "upper_dbc": tones.upper_dbc, "lower_dbc": tones.lower_dbc,
            "tones_dbm": {product: spectrum.dbm(tones.tone_for(product), LOAD_OHM) for product in im3.PRODUCTS},
            "products_dbm": {product: spectrum.dbm(getattr(tones, product), LOAD_OHM) for product in im3.PRODUCTS},
        }
        entry["oip3_dbm"] = im3.worst_intercept(entry)
        if floor:
            record = records.read(model_record(folder, f"{prefix}_{index}_floor", header, netlist, root, 0.0, low,
                                               amplitude, high, TWO_TONE_STOP_S, TWO_TONE_ENVELOPE_S, model))
            start, stop = record.window(im3.RECORD_S)
            residues = spectrum.phasors(record.scale, record["v(rfp)"] - record["v(rfn)"],
                                        [im3.PRODUCT_HZ[product] for product in im3.PRODUCTS], start, stop, im3.POINTS)
            entry["floors_dbm"] = {product: spectrum.dbm(max(abs(residue), 1e-15), LOAD_OHM)
                                   for product, residue in zip(im3.PRODUCTS, residues)}
            entry["floor_dbm"] = max(entry["floors_dbm"].values())
        result.append(entry)
    return result


def intercept(levels, margin_db=FLOOR_MARGIN_DB):
    """The 3:1 reading of the im3 bench: the worse product on the lowest pair of levels whose
    products stand margin_db above that product's highest floor of the sweep."""
    floors = {product: max(entry["floors_dbm"][product] for entry in levels) for product in im3.PRODUCTS}
    return im3.resolve(levels, floors, margin_db)


def measure(folder, header, netlist, root):
    parameters, figures = fit_parameters(folder, header, netlist, root)
    (folder / CARD).write_text(card({key: parameters[key] for key in MODEL_KEYS})
                               + "".join(card({key: value for key, value in linear(parameters, stages).items() if key in MODEL_KEYS}, name)
                                         for name, stages in STAGE_CARDS.items()))
    summary = {"parameters": parameters, "block": dict(figures)}

    # GAIN AGAINST THE TRANSISTORS
    transistor = compression.run(folder, "transistor_conversion",
                                 compression.deck(compression.BODY.read_text(), SMALL_IF_V, header, netlist, root), compression.RECORD)
    model = model_record(folder, "conversion", header, netlist, root, SMALL_IF_V, IF_HZ)
    transistor_gain = post.conversion(transistor)[0]["gain_db"]
    model_gain = post.conversion(model)[0]["gain_db"]
    figures.update(model_gain_db=model_gain, transistor_gain_db=transistor_gain, gain_error_db=abs(model_gain - transistor_gain))

    # OP1DB
    runs = []

    def single(amplitude, model="balix_model"):
        path = model_record(folder, f"single_{len(runs) + 1}", header, netlist, root, amplitude, IF_HZ, model=model)
        runs.append(amplitude)
        return post.conversion(path)[0]["wanted_dbm"]

    points = im3.sweep(single, step_db=SWEEP_STEP_DB, max_runs=SWEEP_RUNS)
    op1db = im3.op1db(points)
    summary["single_tone"] = [[10 ** (level / 20), output] for level, output in points]

    # TWO TONES
    levels = two_tone_levels(folder, header, netlist, root, TWO_TONE_LEVELS_V)
    summary["two_tone"] = levels
    reading = intercept(levels)
    summary["oip3"] = reading
    figures.update(oip3_dbm=reading["oip3_dbm"], op1db_dbm=op1db, oip3_minus_op1db_db=reading["oip3_dbm"] - op1db,
                   oip3_slope=reading["slope"], oip3_level_mv=reading["levels_mv"][0],
                   im3_floor_dbm=max(entry["floor_dbm"] for entry in levels))

    # One level im3.BACKOFF_DB under OP1dB a tone, scaled from the small-signal run
    small_v, small_dbm = summary["single_tone"][0]
    amplitude = small_v * 10 ** ((op1db - im3.BACKOFF_DB - small_dbm) / 20)
    backoff = two_tone_levels(folder, header, netlist, root, [amplitude], prefix="backoff", floor=False)[0]
    summary["backoff"] = backoff
    figures.update(backoff_tone_dbm=max(backoff["tones_dbm"].values()), backoff_oip3_dbm=backoff["oip3_dbm"],
                   backoff_oip3_minus_op1db_db=backoff["oip3_dbm"] - op1db)
    for entry in levels:
        name = f"im3_{entry['tone_amplitude_v'] * 1e3:g}mv_dbc".replace(".", "p")
        figures[name] = worst.highest({"lower": entry["lower_dbc"], "upper": entry["upper_dbc"]})[1]

    # FLATNESS
    gains = {}
    for index, frequency in enumerate(FLATNESS_HZ, start=1):
        record = records.read(model_record(folder, f"flatness_{index}", header, netlist, root, SMALL_IF_V, frequency, stop=FLATNESS_STOP_S))
        start, stop = record.window(FLATNESS_WINDOW_S)
        gains[float(frequency)] = gain_at(record.scale, record["v(rfp)"] - record["v(rfn)"], record["v(ifp)"] - record["v(ifn)"],
                                          frequency, (start, stop))
    summary["flatness"] = [[frequency, gain] for frequency, gain in gains.items()]
    figures["flatness_db"] = flatness(gains)
    figures["gain_10mhz_db"], figures["gain_200mhz_db"] = gains[FLATNESS_HZ[0]], gains[FLATNESS_HZ[-1]]

    # EACH STAGE ALONE
    # Each stage keeps its soft terms while the others are made linear: its IM3 and OIP3 at the
    # load, and its share of the compression at the IF level of OP1dB.
    level = 10 ** ((op1db + 1 - points[0][1] + points[0][0]) / 20)
    small = post.conversion(model_record(folder, "stage_small", header, netlist, root, im3.SMALL_SIGNAL_V, IF_HZ))[0]["gain_db"]
    for name, stage in (("balix_model_tca", "tca"), ("balix_model_tia", "tia"), ("balix_model_followers", "followers")):
        entry = two_tone_levels(folder, header, netlist, root, [STAGE_LEVEL_V], name, f"{stage}_two_tone", floor=False)[0]
        figures[f"{stage}_oip3_dbm"] = entry["tone_dbm"] + (entry["tone_dbm"] - entry["upper_dbm"]) / 2
        gain = post.conversion(model_record(folder, f"{stage}_single", header, netlist, root, level, IF_HZ, model=name))[0]["gain_db"]
        figures[f"{stage}_compression_db"] = small - gain
    summary["figures"] = figures
    return summary


# MODEL AGAINST THE TRANSISTORS

def check(model_folder, im3_folder, corners, root):
    """Rows of the model's IM3 and OP1dB against the im3 bench's two-tone runs at each corner.

    For every level of the transistor runs the model runs again with the card that the
    model bench fitted at that corner, in that corner's model folder.
    """
    rows = {}
    for corner in corners:
        folder = (Path(model_folder) / corner).resolve()
        try:
            transistor = json.loads((Path(im3_folder) / corner / im3.SUMMARY).read_text())
            fitted = json.loads((folder / SUMMARY).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise MeasurementError(f"the records of {corner} can't be read: {error}") from None
        if not transistor.get("levels"):
            raise MeasurementError(f"the im3 run at {corner} holds no two-tone level")
        measured_levels = list(transistor["levels"]) + ([transistor["backoff"]] if "backoff" in transistor else [])
        levels = two_tone_levels(folder, folder / "header.spice", folder / "cells.spice", root,
                                 [entry["tone_amplitude_v"] for entry in measured_levels], prefix="check", floor=False)
        resolved = transistor.get("oip3", {}).get("levels_mv", [])
        result = {"op1db": (transistor.get("op1db_dbm"), fitted["figures"]["op1db_dbm"]), "levels": []}
        for measured, modelled in zip(measured_levels, levels):
            millivolts = measured["tone_amplitude_v"] * 1e3
            result["levels"].append({
                "millivolts": millivolts,
                "resolved": any(abs(millivolts - level) < 1e-6 for level in resolved),
                "tone": (measured["tones_dbm"]["upper"], modelled["tones_dbm"]["upper"]),
                "lower": (measured["load"]["lower_dbc"], modelled["lower_dbc"]),
                "upper": (measured["load"]["upper_dbc"], modelled["upper_dbc"]),
            })
        rows[corner] = result
    return rows


RECORDED = (
    ("transistor gain, 20 MHz (dB)", "transistor_gain_db"), ("model gain, 20 MHz (dB)", "model_gain_db"),
    ("gain error (dB)", "gain_error_db"), ("OP1dB (dBm)", "op1db_dbm"), ("OIP3 (dBm)", "oip3_dbm"),
    ("OIP3 - OP1dB (dB)", "oip3_minus_op1db_db"), ("IM3 slope (dB/dB)", "oip3_slope"),
    ("lower level of the OIP3 pair (mV)", "oip3_level_mv"), ("highest floor (dBm)", "im3_floor_dbm"),
    ("tone 10 dB under OP1dB (dBm)", "backoff_tone_dbm"), ("OIP3 there (dBm)", "backoff_oip3_dbm"),
    ("OIP3 - OP1dB there (dB)", "backoff_oip3_minus_op1db_db"),
    ("IM3 at 20 mV (dBc)", "im3_20mv_dbc"), ("IM3 at 40 mV (dBc)", "im3_40mv_dbc"),
    ("flatness, 10 to 200 MHz (dB)", "flatness_db"), ("gain at 10 MHz (dB)", "gain_10mhz_db"), ("gain at 200 MHz (dB)", "gain_200mhz_db"),
    ("TCA alone, OIP3 (dBm)", "tca_oip3_dbm"), ("TIA alone, OIP3 (dBm)", "tia_oip3_dbm"), ("followers alone, OIP3 (dBm)", "followers_oip3_dbm"),
    ("TCA share of compression at OP1dB (dB)", "tca_compression_db"), ("TIA share (dB)", "tia_compression_db"),
    ("followers share (dB)", "followers_compression_db"),
    ("block: TIA IM3, 0.15 V tones (dBc)", "tia_block_im3_1_dbc"), ("block: TIA IM3, 0.30 V tones (dBc)", "tia_block_im3_2_dbc"),
    ("block: load IM3, 0.15 V tones (dBc)", "load_block_im3_1_dbc"), ("block: load IM3, 0.30 V tones (dBc)", "load_block_im3_2_dbc"),
    ("block: transimpedance at 2.44 GHz (ohm)", "transimpedance_ohm"), ("block: quad transconductance (mS)", "quad_transconductance_ms"),
)


def record_table(folder, corners):
    """Table of the model bench's figures at each corner, from FOLDER/CORNER/model.json."""
    figures = {}
    for corner in corners:
        try:
            figures[corner] = json.loads((Path(folder) / corner / SUMMARY).read_text())["figures"]
        except (OSError, json.JSONDecodeError, KeyError) as error:
            raise MeasurementError(f"the model summary of {corner} can't be read: {error}") from None
    return im3.rst_table(["Figure", *corners], [[label, *(figures[corner].get(key) for corner in corners)] for label, key in RECORDED], digits=3)


def check_table(rows):
    lines = []
    for corner, result in rows.items():
        transistor, modelled = result["op1db"]
        lines.append([corner, "OP1dB (dBm)", transistor, modelled, None if transistor is None else modelled - transistor])
        for level in result["levels"]:
            mark = ", 3:1 pair" if level["resolved"] else ""
            for key, label in (("tone", "tone (dBm)"), ("lower", "lower IM3 (dBc)"), ("upper", "upper IM3 (dBc)")):
                transistor, modelled = level[key]
                lines.append([corner, f"{level['millivolts']:.4g} mV{mark}, {label}", transistor, modelled, modelled - transistor])
    return im3.rst_table(["Corner", "Figure", "Transistors", "Model", "Difference"], lines, digits=2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balix_meas.model")
    sub = parser.add_subparsers(dest="action")
    compression.bench_arguments(parser)
    checker = sub.add_parser("check", help="the model against the im3 bench, written into a document")
    checker.add_argument("model_folder", help="folder with CORNER/model.json and the model's card for each corner")
    checker.add_argument("im3_folder", help="folder with CORNER/im3.json for each corner")
    checker.add_argument("document")
    checker.add_argument("--corners", default="tt,ss_3v0_m40,ff_3v6_85")
    checker.add_argument("--heading", default="Model against transistors (make model-check)")
    recorder = sub.add_parser("record", help="the model bench's figures at each corner, written into a document")
    recorder.add_argument("model_folder", help="folder with CORNER/model.json for each corner")
    recorder.add_argument("document")
    recorder.add_argument("--corners", default="tt,ss_3v0_m40,ff_3v6_85")
    recorder.add_argument("--heading", default="Behavioural model (make model-check)")
    options = parser.parse_args(argv)
    try:
        if options.action == "check":
            table = check_table(check(options.model_folder, options.im3_folder, options.corners.split(","), Path.cwd()))
        elif options.action == "record":
            table = record_table(options.model_folder, options.corners.split(","))
        if options.action:
            im3.replace_table(options.document, options.heading, table)
            print(table)
            return 0
        folder, header, netlist = compression.bench_paths(options)
        summary = measure(folder, header, netlist, Path.cwd())
        (folder / SUMMARY).write_text(json.dumps(summary, indent=1))
        post.print_figures(summary["figures"])
    except (MeasurementError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
