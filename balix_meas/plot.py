import argparse
import json
import sys
from pathlib import Path

import numpy as np

from balix_meas import MeasurementError, im3, model, post, records, spectrum

FLOOR_DBM = -120.0
SPAN_HZ = 8e9

# DATASHEET CURVES
CORNERS = ("tt", "ss_3v0_m40", "ff_3v6_85")
COLOURS = {"tt": "tab:blue", "ss_3v0_m40": "tab:orange", "ff_3v6_85": "tab:green"}
FIGURE_SIZE = (8, 4.5)
DPI = 100
MATCH_RECORD = "match.txt"
RETURN_LOSS_LIMIT_DB = 10.0
MATCH_FLOOR_DB = -80.0


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def output_spectrum(path):
    """(frequency, dBm into 100 ohm) of v(rfp) - v(rfn) over the measurement window."""
    record = records.read(path)
    start, stop = record.window(post.WINDOW_S)
    times, values = spectrum.resample(record.scale, record["v(rfp)"] - record["v(rfn)"], start, stop)
    peaks = 2 * np.abs(np.fft.rfft(values)) / len(values)
    peaks[0] /= 2
    power_w = peaks**2 / (2 * post.LOAD_OHM)
    return np.fft.rfftfreq(len(values), times[1] - times[0]), 10 * np.log10(np.maximum(power_w / 1e-3, 10 ** (FLOOR_DBM / 10)))


def plot_spectrum(path, output):
    plt = _pyplot()
    frequency, level = output_spectrum(path)
    shown = frequency <= SPAN_HZ
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(frequency[shown] / 1e9, level[shown], linewidth=0.8)

    # MARKED TONES
    for name, tone in (("wanted", post.WANTED_HZ), ("image", post.IMAGE_HZ), ("LO", post.LO_HZ)):
        k = int(np.argmin(abs(frequency - tone)))
        axes.annotate(f"{name} {level[k]:.1f} dBm", (frequency[k] / 1e9, level[k]), textcoords="offset points",
                      xytext=(0, 8 + 12 * ["wanted", "image", "LO"].index(name)), ha="center", fontsize=8)

    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("level into 100 ohm (dBm)")
    axes.set_title(f"Output spectrum, last {post.WINDOW_S * 1e9:.0f} ns of {Path(path).name}")
    axes.set_ylim(FLOOR_DBM, max(10.0, level.max() + 10))
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=120)
    plt.close(figure)


# SUMMARIES

def read_summary(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise MeasurementError(f"{path} can't be read: {error}") from None


def per_corner(folder, name, read):
    """{corner: read(folder/CORNER/name)} for the corners that have the file, at least one."""
    found = {corner: read(Path(folder) / corner / name) for corner in CORNERS if (Path(folder) / corner / name).exists()}
    if not found:
        raise MeasurementError(f"{folder} holds no {name} for any of {', '.join(CORNERS)}")
    return found


def columns(path, summary, key, fields):
    """The fields of every row of summary[key] as float arrays, one per field."""
    try:
        rows = summary[key]
        values = np.array([[float(row[field]) for field in fields] for row in rows], float).reshape(-1, len(fields))
    except (KeyError, IndexError, TypeError, ValueError):
        raise MeasurementError(f"{path} has no readable {key} (rows of {', '.join(map(str, fields))})") from None
    if not len(values):
        raise MeasurementError(f"{path}: {key} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: {key} holds nan or inf")
    return values.T


def figure_value(path, figures, key):
    try:
        value = float(figures[key])
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"{path} has no readable figure {key}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{path}: {key} is {value}")
    return value


def dbv(path, volts):
    if np.any(volts <= 0):
        raise MeasurementError(f"{path} holds an IF level of {volts.min():.3g} V, which has no level in dBV")
    return 20 * np.log10(volts)


# LINEARITY

def model_linearity(path):
    """Curves of one model.json against the IF peak per side in dBV, and its OP1dB and OIP3."""
    summary = read_summary(path)
    single_v, single_dbm = columns(path, summary, "single_tone", (0, 1))
    tone_v, tone_dbm, lower_dbm, upper_dbm = columns(path, summary, "two_tone", ("tone_amplitude_v", "tone_dbm", "lower_dbm", "upper_dbm"))
    figures = summary.get("figures")
    return {
        "single_tone": (dbv(path, single_v), single_dbm),
        "tone": (dbv(path, tone_v), tone_dbm),
        "im3": (dbv(path, tone_v), np.maximum(lower_dbm, upper_dbm)),
        "op1db_dbm": figure_value(path, figures, "op1db_dbm"),
        "oip3_dbm": figure_value(path, figures, "oip3_dbm"),
    }


def transistor_linearity(path):
    """Points of one im3.json against the IF peak per side in dBV. The single tone is left out
    by --skip-op1db, so it may be None."""
    summary = read_summary(path)
    try:
        rows = [(level["tone_amplitude_v"], level["tones_dbm"]["upper"], max(level["products_dbm"].values())) for level in summary["levels"]]
    except (KeyError, TypeError, AttributeError, ValueError):
        raise MeasurementError(f"{path} has no readable levels (tone_amplitude_v, tones_dbm, products_dbm)") from None
    tone_v, tone_dbm, product_dbm = columns(path, {"levels": rows}, "levels", (0, 1, 2))
    curves = {"single_tone": None, "tone": (dbv(path, tone_v), tone_dbm), "im3": (dbv(path, tone_v), product_dbm)}
    if "single_tone" in summary:
        single_v, single_dbm = columns(path, summary, "single_tone", (0, 1))
        curves["single_tone"] = (dbv(path, single_v), single_dbm)
    return curves


def model_label(corner, curves):
    return f"{corner} model: OP1dB {curves['op1db_dbm']:.1f} dBm, OIP3 {curves['oip3_dbm']:.1f} dBm"


def plot_linearity(model_folder, im3_folder, output, corner="tt"):
    modelled = per_corner(model_folder, model.SUMMARY, model_linearity)
    measured = transistor_linearity(Path(im3_folder) / corner / im3.SUMMARY)

    plt = _pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    styles = {"single_tone": ("-", "o", "single tone, wanted"), "tone": ("--", "s", "two tones, each tone"),
              "im3": (":", "^", "two tones, larger IM3 product")}

    # MODEL LINES
    for name, curves in modelled.items():
        colour = COLOURS[name]
        for key, (line, _, _) in styles.items():
            level, power = curves[key]
            axes.plot(level, power, line, color=colour, linewidth=1.0,
                      label=model_label(name, curves) if key == "single_tone" else None)

    # TRANSISTOR POINTS
    for key, (_, marker, text) in styles.items():
        if measured[key] is not None:
            axes.plot(*measured[key], marker, color="black", markersize=4, markerfacecolor="none",
                      label=f"{corner} extracted core, {text}")

    # STYLE KEY
    for line, _, text in styles.values():
        axes.plot([], [], line, color="grey", linewidth=1.0, label=f"model, {text}")

    axes.set_xlabel("IF level, peak per side of each tone (dBV)")
    axes.set_ylabel("output into 100 ohm (dBm)")
    axes.set_title(f"Output power and IM3 against IF level: model (lines), extracted-core transistors at {corner} (markers)",
                   fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# IF RESPONSE

def model_flatness(path):
    """(IF frequency, conversion gain in dB) of one model.json, in frequency order."""
    frequency, gain = columns(path, read_summary(path), "flatness", (0, 1))
    order = np.argsort(frequency)
    return frequency[order], gain[order]


def spread_label(corner, frequency, gain):
    return f"{corner} model, spread {model.flatness(dict(zip(frequency, gain))):.2f} dB"


def plot_if_response(model_folder, output):
    responses = per_corner(model_folder, model.SUMMARY, model_flatness)

    plt = _pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, (frequency, gain) in responses.items():
        axes.plot(frequency / 1e6, gain, "-o", color=COLOURS[corner], linewidth=1.0, markersize=3, label=spread_label(corner, frequency, gain))

    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain against IF frequency, model")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# OUTPUT MATCH

def output_match_db(path):
    """(frequency, 20 log10 |Sdd22|) of one AC match record, 100 ohm reference."""
    record = records.read(path)
    zdd = (record["v(rfp)"] - record["v(rfn)"]) / post.DRIVE_CURRENT_A
    if not np.iscomplexobj(zdd):
        raise MeasurementError(f"{path} holds real vectors; it must come from an AC analysis")
    # scikit-rf takes most of a second to import, so only this plot loads it
    from balix_meas import sparams

    reflection = abs(sparams.network(record.scale, zdd).s[:, 0, 0])
    return record.scale, 20 * np.log10(np.maximum(reflection, 10 ** (MATCH_FLOOR_DB / 20)))


def plot_match(folder, output):
    curves = per_corner(folder, MATCH_RECORD, output_match_db)

    plt = _pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, (frequency, level) in curves.items():
        axes.plot(frequency / 1e9, level, color=COLOURS[corner], linewidth=1.0, label=f"{corner} extracted core")
    axes.axhline(-RETURN_LOSS_LIMIT_DB, color="red", linestyle="--", linewidth=0.8,
                 label=f"limit, {RETURN_LOSS_LIMIT_DB:.0f} dB return loss")
    axes.axvline(post.MATCH_HZ / 1e9, color="grey", linestyle=":", linewidth=0.8)

    lowest = min(level.min() for _, level in curves.values())
    highest = max(level.max() for _, level in curves.values())
    axes.set_ylim(max(lowest - 3, -50.0), max(0.0, highest + 2))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|Sdd22| (dB)")
    axes.set_title(f"Output match, 100 ohm differential reference, {post.MATCH_HZ / 1e9:.2f} GHz dotted")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balix_meas.plot")
    kinds = parser.add_subparsers(dest="kind", required=True)
    drawing = kinds.add_parser("spectrum", help="output spectrum of one transient record")
    drawing.add_argument("record", help="a record, or a run folder holding function.txt")
    drawing.add_argument("output", help="PNG to write")
    drawing = kinds.add_parser("linearity", help="output power and IM3 against IF level")
    drawing.add_argument("model_folder", help="folder with CORNER/model.json")
    drawing.add_argument("im3_folder", help="folder with CORNER/im3.json from the transistor runs")
    drawing.add_argument("output", help="PNG to write")
    drawing.add_argument("--corner", default="tt", help="corner of the transistor points (default tt)")
    drawing = kinds.add_parser("if-response", help="conversion gain against IF frequency")
    drawing.add_argument("model_folder", help="folder with CORNER/model.json")
    drawing.add_argument("output", help="PNG to write")
    drawing = kinds.add_parser("match", help="|Sdd22| against frequency")
    drawing.add_argument("folder", help="output_match run folder with CORNER/match.txt")
    drawing.add_argument("output", help="PNG to write")
    options = parser.parse_args(argv)

    try:
        if options.kind == "spectrum":
            record = Path(options.record)
            plot_spectrum(record / "function.txt" if record.is_dir() else record, options.output)
        elif options.kind == "linearity":
            plot_linearity(options.model_folder, options.im3_folder, options.output, options.corner)
        elif options.kind == "if-response":
            plot_if_response(options.model_folder, options.output)
        else:
            plot_match(options.folder, options.output)
    except (MeasurementError, OSError) as error:
        print(f"plot {options.kind} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
