import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

import numpy as np

from balix_meas import MeasurementError, compression, post, records, spectrum, worst

# TONES
LO_HZ = 2.42e9
LOW_HZ = LO_HZ + 15e6
HIGH_HZ = LO_HZ + 25e6
PRODUCT_HZ = {"lower": 2 * LOW_HZ - HIGH_HZ, "upper": 2 * HIGH_HZ - LOW_HZ}
RECORD_S = 200e-9
POINTS = 32768
LOAD_OHM = 100.0
STAGES = ("quad", "tia", "load")

# LEVELS
TONE_LEVELS_V = (0.02, 0.028, 0.04)
FLOOR_DBM = -90.0
SLOPE = 3.0
SLOPE_TOLERANCE = 0.75
# The lower product sits 5 MHz from the LO, where what is left of the IF coupling's start-up
# lands, so OIP3 is read from the upper one. Both products are still reported.
OIP3_PRODUCT = "upper"

# OP1DB SWEEP
SMALL_SIGNAL_V = 0.01
FIRST_LEVEL_V = 0.04
STEP_DB = 3.0
COMPRESSION_DB = 1.0
MAX_SWEEP_RUNS = 12

TWO_TONE_RECORD = "im3.txt"
TWO_TONE_BODY = Path("benches/im3_body.sp")
SINGLE_TONE_BODY = Path("benches/compression_body.sp")
SUMMARY = "im3.json"


@dataclasses.dataclass
class TwoTone:
    tone_low: float   # peak magnitude at LO + 15 MHz
    tone_high: float  # peak magnitude at LO + 25 MHz
    lower: float      # peak magnitude at LO + 5 MHz
    upper: float      # peak magnitude at LO + 35 MHz

    @property
    def lower_dbc(self):
        return spectrum.db(self.lower / self.tone_low)

    @property
    def upper_dbc(self):
        return spectrum.db(self.upper / self.tone_high)

    def worst(self):
        """(name, dBc) of the larger product, each against its own neighbouring tone."""
        return worst.highest({"lower": self.lower_dbc, "upper": self.upper_dbc})

    def product_dbc(self, name):
        return {"lower": self.lower_dbc, "upper": self.upper_dbc}[name]

    def tone_for(self, name):
        return {"lower": self.tone_low, "upper": self.tone_high}[name]


def two_tone(time, signal, start, stop):
    """The two wanted tones and the two IM3 products of one signal over [start, stop)."""
    frequencies = [LOW_HZ, HIGH_HZ, PRODUCT_HZ["lower"], PRODUCT_HZ["upper"]]
    magnitudes = np.abs(spectrum.phasors(time, signal, frequencies, start, stop, POINTS))
    if min(magnitudes[:2]) <= 0:
        raise MeasurementError("a wanted tone is missing from the record")
    return TwoTone(*magnitudes)


def stages(path):
    """TwoTone of each stage column of a two-tone record, over its last RECORD_S."""
    record = records.read(path)
    start, stop = record.window(RECORD_S)
    result = {}
    for name in STAGES:
        values = record[name]
        if np.iscomplexobj(values):
            raise MeasurementError(f"{record.path} holds {name} as complex; it must come from a transient analysis")
        result[name] = two_tone(record.scale, values, start, stop)

    # The wanted tones must be of equal size at the load, or the products are not IM3 of one level.
    load = result["load"]
    imbalance = abs(spectrum.db(load.tone_high / load.tone_low))
    if imbalance > 1.0:
        raise MeasurementError(f"the tones at the load differ by {imbalance:.2f} dB")
    return result


def oip3(levels, floor_dbm=FLOOR_DBM, slope=SLOPE, tolerance=SLOPE_TOLERANCE):
    """(OIP3 dBm, slope, index) from (tone dBm, product dBm) pairs in rising order.

    The lowest pair of neighbouring levels whose products clear the floor and rise at
    slope +- tolerance dB per dB is taken, and OIP3 is the mean of P + (P - Pim3)/2 there.
    """
    if len(levels) < 2:
        raise MeasurementError("OIP3 needs at least two levels")
    tones = np.array([tone for tone, _ in levels], float)
    products = np.array([product for _, product in levels], float)
    if not np.all(np.isfinite(tones)) or not np.all(np.isfinite(products)):
        raise MeasurementError("a level is not a number")
    if np.any(np.diff(tones) <= 0):
        raise MeasurementError("the tone levels must rise")

    slopes = np.diff(products) / np.diff(tones)
    for index, rise in enumerate(slopes):
        if min(products[index], products[index + 1]) < floor_dbm:
            continue
        if abs(rise - slope) <= tolerance:
            intercepts = tones[index:index + 2] + (tones[index:index + 2] - products[index:index + 2]) / 2
            return float(np.mean(intercepts)), float(rise), index
    listed = ", ".join(f"{rise:.2f}" for rise in slopes)
    raise MeasurementError(f"no two levels above {floor_dbm} dBm rise on a {slope:g}:1 slope (slopes {listed})")


def op1db(points, compression_db=COMPRESSION_DB):
    """Output level (dBm) where the gain has fallen by compression_db.

    points are (input dB, output dBm) in rising input order, the first one small signal.
    The crossing is interpolated linearly in input dB between the two levels around it.
    """
    if len(points) < 2:
        raise MeasurementError("OP1dB needs a small-signal point and at least one more")
    inputs = np.array([level for level, _ in points], float)
    outputs = np.array([level for _, level in points], float)
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("the input levels must rise")
    loss = (inputs - outputs) - (inputs[0] - outputs[0])
    for index in range(1, len(points)):
        if loss[index] >= compression_db:
            low, high = index - 1, index
            fraction = (compression_db - loss[low]) / (loss[high] - loss[low])
            level = inputs[low] + fraction * (inputs[high] - inputs[low])
            return float(level - (inputs[0] - outputs[0]) - compression_db)
    raise MeasurementError(f"the gain fell by only {loss.max():.2f} dB at the highest level, short of {compression_db} dB")


def sweep(measure, small_signal_v=SMALL_SIGNAL_V, first_v=FIRST_LEVEL_V, step_db=STEP_DB,
          compression_db=COMPRESSION_DB, max_runs=MAX_SWEEP_RUNS):
    """(input dBV, output dBm) points up to compression, measure(amplitude) giving output dBm.

    Levels rise by step_db from first_v until the gain has fallen by compression_db. One
    more run at the interpolated level then narrows the bracket.
    """
    points = [(20 * np.log10(small_signal_v), measure(small_signal_v))]
    level = 20 * np.log10(first_v)
    while len(points) <= max_runs:
        points.append((level, measure(10 ** (level / 20))))
        loss = (points[-1][0] - points[-1][1]) - (points[0][0] - points[0][1])
        if loss >= compression_db:
            break
        level += step_db
    else:
        raise MeasurementError(f"the gain fell by less than {compression_db} dB in {max_runs} runs up to {10 ** (level / 20):.3g} V")

    # Refine once inside the bracket
    crossing = op1db(points, compression_db) + compression_db + (points[0][0] - points[0][1])
    if points[-2][0] < crossing < points[-1][0]:
        points.insert(-1, (crossing, measure(10 ** (crossing / 20))))
    return points


# RUNS

def _run(folder, name, body, parameters, header, netlist, root, record):
    text = compression.compose(body, parameters, header, netlist, root, f"BALIX {name.replace('_', ' run ')}")
    return compression.run(folder, name, text, record)


def measure(folder, header, netlist, root, levels=TONE_LEVELS_V, skip_op1db=False,
            two_tone_body=TWO_TONE_BODY, single_tone_body=SINGLE_TONE_BODY):
    summary = {"levels": []}

    # SINGLE TONE
    if not skip_op1db:
        body = Path(single_tone_body).read_text()
        runs = []

        def single(amplitude):
            path = _run(folder, f"op1db_{len(runs) + 1}", body, {"if_amplitude": amplitude}, header, netlist, root, compression.RECORD)
            figures, _ = post.conversion(path)
            runs.append((amplitude, figures["wanted_dbm"]))
            print(f"single tone {amplitude * 1e3:.4g} mV: wanted {figures['wanted_dbm']:.3f} dBm", file=sys.stderr)
            return figures["wanted_dbm"]

        points = sweep(single)
        summary["op1db_dbm"] = op1db(points)
        summary["single_tone"] = [[10 ** (level / 20), output] for level, output in points]

    # TWO TONES
    body = Path(two_tone_body).read_text()
    for index, amplitude in enumerate(sorted(levels), start=1):
        path = _run(folder, f"im3_{index}", body, {"tone_amplitude": amplitude}, header, netlist, root, TWO_TONE_RECORD)
        result = stages(path)
        load = result["load"]
        entry = {
            "tone_amplitude_v": amplitude,
            "tone_dbm": spectrum.dbm(load.tone_for(OIP3_PRODUCT), LOAD_OHM),
            "product_dbm": spectrum.dbm(getattr(load, OIP3_PRODUCT), LOAD_OHM),
        }
        for stage, tones in result.items():
            name, value = tones.worst()
            entry[stage] = {"lower_dbc": tones.lower_dbc, "upper_dbc": tones.upper_dbc, "worst": name, "worst_dbc": value}
        summary["levels"].append(entry)
        print(f"two tones {amplitude * 1e3:.4g} mV: tone {entry['tone_dbm']:.2f} dBm, IM3 "
              + ", ".join(f"{stage} {entry[stage]['lower_dbc']:.1f}/{entry[stage]['upper_dbc']:.1f} dBc" for stage in STAGES),
              file=sys.stderr)

    if len(levels) >= 2:
        value, rise, index = oip3([(entry["tone_dbm"], entry["product_dbm"]) for entry in summary["levels"]])
        summary.update(oip3_dbm=value, oip3_slope=rise, oip3_levels=[index + 1, index + 2])
    return summary


def figures(summary):
    result = {}
    for key in ("oip3_dbm", "op1db_dbm"):
        if key in summary:
            result[key] = summary[key]
    if "oip3_dbm" in summary and "op1db_dbm" in summary:
        result["oip3_minus_op1db_db"] = summary["oip3_dbm"] - summary["op1db_dbm"]
    if "oip3_slope" in summary:
        result["oip3_slope"] = summary["oip3_slope"]
    for entry in summary["levels"]:
        millivolts = f"{entry['tone_amplitude_v'] * 1e3:.0f}mv"
        result[f"tone_{millivolts}_dbm"] = entry["tone_dbm"]
        for stage in STAGES:
            result[f"im3_{stage}_{millivolts}_dbc"] = entry[stage]["worst_dbc"]
    return result


# RECORDED TABLE

def table(summaries):
    """reStructuredText table of the figures of each corner, summaries as {corner: summary}."""
    corners = list(summaries)
    rows = [("OIP3 (dBm)", lambda s: s.get("oip3_dbm")),
            ("OP1dB (dBm)", lambda s: s.get("op1db_dbm")),
            ("OIP3 - OP1dB (dB)", lambda s: s["oip3_dbm"] - s["op1db_dbm"] if "oip3_dbm" in s and "op1db_dbm" in s else None),
            ("IM3 slope (dB/dB)", lambda s: s.get("oip3_slope"))]
    amplitudes = sorted({entry["tone_amplitude_v"] for summary in summaries.values() for entry in summary["levels"]})
    for amplitude in amplitudes:
        label = f"{amplitude * 1e3:.0f} mV"

        def pick(summary, key, amplitude=amplitude):
            for entry in summary["levels"]:
                if entry["tone_amplitude_v"] == amplitude:
                    return key(entry)
            return None

        rows.append((f"tone at the load, {label} (dBm)", lambda s, pick=pick: pick(s, lambda e: e["tone_dbm"])))
        for stage, title in (("quad", "quad current"), ("tia", "TIA output"), ("load", "load")):
            rows.append((f"IM3 {title}, {label} (dBc)", lambda s, pick=pick, stage=stage: pick(s, lambda e: e[stage]["worst_dbc"])))

    return rst_table(["Figure", *corners], [[label, *(value(summaries[corner]) for corner in corners)] for label, value in rows])


def rst_table(headings, rows, digits=1):
    """A simple reStructuredText table; numbers get `digits` decimals and None stays blank."""
    def text(cell):
        if cell is None:
            return ""
        return cell if isinstance(cell, str) else f"{cell:.{digits}f}"

    cells = [[text(cell) for cell in row] for row in rows]
    widths = [max([len(heading), 7 if index else 0] + [len(row[index]) for row in cells]) for index, heading in enumerate(headings)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{heading:<{width}}" for heading, width in zip(headings, widths)).rstrip(), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in cells]
    lines.append(rule)
    return "\n".join(lines)


def record(folder, corners, document, heading):
    """Replace the table under heading in the document by the summaries found in folder/CORNER."""
    summaries = {}
    for corner in corners:
        path = Path(folder) / corner / SUMMARY
        try:
            summaries[corner] = json.loads(path.read_text())
        except FileNotFoundError:
            summaries[corner] = {"levels": []}
            print(f"{path} is missing, so {corner} is left blank", file=sys.stderr)
        except (OSError, json.JSONDecodeError) as error:
            raise MeasurementError(f"{path} can't be read: {error}") from None

    replace_table(document, heading, table(summaries))
    return summaries


def replace_table(document, heading, new_table):
    """Put new_table in place of the first table under heading, or after its text."""
    text = Path(document).read_text()
    underline = "-" * len(heading)
    match = re.search(rf"^{re.escape(heading)}\n{underline}\n\n(.*?)(?=\n[^\n]+\n-+\n|\Z)", text, re.M | re.S)
    if not match:
        raise MeasurementError(f"{document} has no section {heading!r}")
    body = match[1]
    tables = list(re.finditer(r"^(=+  )+=+\n.*?^(=+  )+=+\n.*?^(=+  )+=+$", body, re.M | re.S))
    if tables:
        body = body[:tables[0].start()] + new_table + body[tables[0].end():]
    else:
        body = body.rstrip("\n") + "\n\n" + new_table + "\n"
    Path(document).write_text(text[:match.start(1)] + body + text[match.end(1):])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balix_meas.im3")
    sub = parser.add_subparsers(dest="action")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--levels", default=",".join(f"{level:g}" for level in TONE_LEVELS_V),
                        help="tone peaks per side in volts, with commas between them")
    parser.add_argument("--skip-op1db", action="store_true", help="two-tone runs only")
    parser.add_argument("--two-tone-body", default=str(TWO_TONE_BODY))
    parser.add_argument("--single-tone-body", default=str(SINGLE_TONE_BODY))
    recorder = sub.add_parser("record", help="write the recorded table into a document")
    recorder.add_argument("folder", help="folder with one CORNER/im3.json for each corner")
    recorder.add_argument("document")
    recorder.add_argument("--corners", default="tt,ss_3v0_m40,ff_3v6_85")
    recorder.add_argument("--heading", default="Two-tone linearity (make im3)")
    options = parser.parse_args(argv)

    try:
        if options.action == "record":
            record(options.folder, options.corners.split(","), options.document, options.heading)
            return 0

        folder, header, netlist = (compression.given(value, name) for value, name in
                                   ((options.dir, "SIGNOFF_DIR"), (options.header, "SIGNOFF_HEADER"), (options.netlist, "SIGNOFF_NETLIST")))
        try:
            levels = [records.spice_number(level) for level in options.levels.split(",")]
        except MeasurementError as error:
            raise MeasurementError(f"--levels: {error}") from None
        summary = measure(folder, header, netlist, Path.cwd(), levels, options.skip_op1db,
                          options.two_tone_body, options.single_tone_body)
        (folder / SUMMARY).write_text(json.dumps(summary, indent=1))
        post.print_figures(figures(summary))
    except (MeasurementError, OSError) as error:
        print(f"im3 failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
