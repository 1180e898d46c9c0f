import argparse
import concurrent.futures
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
# Levels rise 3 dB apart. OIP3 is read on the 3:1 asymptote from the lowest pair whose
# products stand FLOOR_MARGIN_DB over the floor of a single-tone run, which holds nothing
# at the product frequencies but the simulation's own error and what the IF coupling's
# start-up leaves near the LO.
TONE_LEVELS_V = (0.01, 0.014, 0.02, 0.028, 0.04)
FLOOR_MARGIN_DB = 10.0
SLOPE = 3.0
SLOPE_TOLERANCE = 0.5
MAX_ADDED_LEVELS = 2
ADDED_STEP_DB = 3.0
BACKOFF_DB = 10.0
PRODUCTS = ("lower", "upper")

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


class NotResolved(MeasurementError):
    """No pair of levels clears the floor on the 3:1 slope."""


def oip3(levels, floor_dbm, slope=SLOPE, tolerance=SLOPE_TOLERANCE):
    """(OIP3 dBm, slope, index) from (tone dBm, product dBm) pairs in rising order.

    The lowest pair of neighbouring levels whose products clear floor_dbm and rise at
    slope +- tolerance dB per dB is taken, and OIP3 is the mean of P + (P - Pim3)/2 there.
    """
    if len(levels) < 2:
        raise MeasurementError("OIP3 needs at least two levels")
    tones = np.array([tone for tone, _ in levels], float)
    products = np.array([product for _, product in levels], float)
    if not np.all(np.isfinite(tones)) or not np.all(np.isfinite(products)) or not np.isfinite(floor_dbm):
        raise MeasurementError("a level or the floor is not a number")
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
    raise NotResolved(f"no two levels above {floor_dbm:.1f} dBm rise on a {slope:g}:1 slope (slopes {listed})")


def intercept(tone_dbm, product_dbm):
    return tone_dbm + (tone_dbm - product_dbm) / 2


def resolve(levels, floors, margin_db=FLOOR_MARGIN_DB):
    """OIP3 on the 3:1 reading, the worse of the products that resolve.

    levels are summary entries in rising order, floors the floor of each product in dBm.
    Each product is read against its own neighbouring tone and its own floor. Raises
    NotResolved, with the slopes of both products, when neither resolves.
    """
    readings, reasons = {}, []
    for product in PRODUCTS:
        pairs = [(entry["tones_dbm"][product], entry["products_dbm"][product]) for entry in levels]
        try:
            value, rise, index = oip3(pairs, floors[product] + margin_db)
        except NotResolved as error:
            reasons.append(f"{product}: {error}")
            continue
        readings[product] = {"oip3_dbm": value, "slope": rise,
                             "levels_mv": [levels[index]["tone_amplitude_v"] * 1e3, levels[index + 1]["tone_amplitude_v"] * 1e3]}
    if not readings:
        raise NotResolved("; ".join(reasons))
    product, reading = min(readings.items(), key=lambda item: item[1]["oip3_dbm"])
    return {"product": product, **reading, "readings": readings, "unresolved": reasons}


def worst_intercept(entry):
    """OIP3 (dBm) at one level from the larger of its two products."""
    return min(intercept(entry["tones_dbm"][product], entry["products_dbm"][product]) for product in PRODUCTS)


def added_level(levels, floors, margin_db=FLOOR_MARGIN_DB, step_db=ADDED_STEP_DB):
    """A tone peak step_db under the lowest level, where the lowest pair rises steeper than
    3:1 and a product 3 step_db lower would still clear its floor, or None."""
    if len(levels) < 2:
        return None
    low, next_ = levels[0], levels[1]
    for product in PRODUCTS:
        rise = ((next_["products_dbm"][product] - low["products_dbm"][product])
                / (next_["tones_dbm"][product] - low["tones_dbm"][product]))
        clearance = low["products_dbm"][product] - floors[product] - margin_db
        if rise > SLOPE + SLOPE_TOLERANCE and clearance >= SLOPE * step_db:
            return low["tone_amplitude_v"] * 10 ** (-step_db / 20)
    return None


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
    # Runs share the folder, so each writes its record under its own name
    text = compression.compose(body, parameters, header, netlist, root, f"BALIX {name.replace('_', ' run ', 1)}")
    own = f"{name}.record"
    if not re.search(rf"\b{re.escape(record)}\b", text):
        raise MeasurementError(f"the body never writes {record}")
    return compression.run(folder, name, re.sub(rf"\b{re.escape(record)}\b", own, text), own)


def run_name(kind, amplitude):
    return f"{kind}_{amplitude * 1e3:.4g}mv".replace(".", "p")


def level_entry(amplitude, result):
    load = result["load"]
    entry = {
        "tone_amplitude_v": amplitude,
        "tones_dbm": {product: spectrum.dbm(load.tone_for(product), LOAD_OHM) for product in PRODUCTS},
        "products_dbm": {product: spectrum.dbm(getattr(load, product), LOAD_OHM) for product in PRODUCTS},
    }
    for stage, tones in result.items():
        name, value = tones.worst()
        entry[stage] = {"lower_dbc": tones.lower_dbc, "upper_dbc": tones.upper_dbc, "worst": name, "worst_dbc": value}
    entry["oip3_dbm"] = worst_intercept(entry)
    return entry


def floor_levels(path):
    """Level (dBm) at the load at each product frequency of a single-tone record."""
    record = records.read(path)
    start, stop = record.window(RECORD_S)
    values = record["load"]
    if np.iscomplexobj(values):
        raise MeasurementError(f"{record.path} holds the load as complex; it must come from a transient analysis")
    residues = np.abs(spectrum.phasors(record.scale, values, [HIGH_HZ, *(PRODUCT_HZ[product] for product in PRODUCTS)], start, stop, POINTS))
    if residues[0] <= 0:
        raise MeasurementError(f"{record.path} holds no tone at {HIGH_HZ:.6g} Hz")
    return {product: spectrum.dbm(max(residue, 1e-12), LOAD_OHM) for product, residue in zip(PRODUCTS, residues[1:])}


def measure(folder, header, netlist, root, levels=TONE_LEVELS_V, skip_op1db=False,
            two_tone_body=TWO_TONE_BODY, single_tone_body=SINGLE_TONE_BODY, jobs=1):
    """Two-tone runs at each level, single-tone floor runs at the lowest and highest, the
    OP1dB sweep, and one two-tone run BACKOFF_DB under OP1dB a tone; jobs runs at a time."""
    two_tone_text = Path(two_tone_body).read_text()
    single_tone_text = Path(single_tone_body).read_text()
    summary = {"levels": [], "floors": []}

    def two_tone_run(amplitude, name=None):
        name = name or run_name("im3", amplitude)
        path = _run(folder, name, two_tone_text, {"tone_amplitude": amplitude, "low_tone": 1}, header, netlist, root, TWO_TONE_RECORD)
        entry = level_entry(amplitude, stages(path))
        print(f"two tones {amplitude * 1e3:.4g} mV: tone {entry['tones_dbm']['upper']:.2f} dBm, IM3 "
              + ", ".join(f"{stage} {entry[stage]['lower_dbc']:.1f}/{entry[stage]['upper_dbc']:.1f} dBc" for stage in STAGES),
              file=sys.stderr)
        return entry

    def floor_run(amplitude):
        path = _run(folder, run_name("floor", amplitude), two_tone_text, {"tone_amplitude": amplitude, "low_tone": 0},
                    header, netlist, root, TWO_TONE_RECORD)
        floors = floor_levels(path)
        print(f"floor at {amplitude * 1e3:.4g} mV: " + ", ".join(f"{product} {value:.1f} dBm" for product, value in floors.items()),
              file=sys.stderr)
        return {"tone_amplitude_v": amplitude, **floors}

    runs = []

    def single(amplitude):
        path = _run(folder, f"op1db_{len(runs) + 1}", single_tone_text, {"if_amplitude": amplitude}, header, netlist, root, compression.RECORD)
        wanted = post.conversion(path)[0]["wanted_dbm"]
        runs.append(amplitude)
        print(f"single tone {amplitude * 1e3:.4g} mV: wanted {wanted:.3f} dBm", file=sys.stderr)
        return wanted

    levels = sorted(set(levels))
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        sweeping = None if skip_op1db else pool.submit(sweep, single)
        floors = [pool.submit(floor_run, amplitude) for amplitude in sorted({levels[0], levels[-1]})]
        entries = [pool.submit(two_tone_run, amplitude) for amplitude in levels]
        summary["floors"] = [future.result() for future in floors]
        summary["levels"] = [future.result() for future in entries]
        floor = {product: max(run[product] for run in summary["floors"]) for product in PRODUCTS}
        summary["floor_dbm"] = floor

        # Steeper than 3:1 at the bottom: go lower while the products stay clear of the floor
        for _ in range(MAX_ADDED_LEVELS):
            try:
                summary["oip3"] = resolve(summary["levels"], floor)
                break
            except NotResolved:
                amplitude = added_level(summary["levels"], floor)
                if amplitude is None:
                    break
                summary["levels"].insert(0, two_tone_run(amplitude))
        if "oip3" not in summary:
            try:
                summary["oip3"] = resolve(summary["levels"], floor)
            except NotResolved as error:
                summary["not_resolved"] = str(error)

        if sweeping is not None:
            points = sweeping.result()
            summary["op1db_dbm"] = op1db(points)
            summary["single_tone"] = [[10 ** (level / 20), output] for level, output in points]

            # A tone BACKOFF_DB under OP1dB, scaled from the small-signal run
            small_v, small_dbm = summary["single_tone"][0]
            amplitude = small_v * 10 ** ((summary["op1db_dbm"] - BACKOFF_DB - small_dbm) / 20)
            summary["backoff"] = two_tone_run(amplitude, "im3_backoff")
    return summary


def figures(summary):
    result = {}
    reading = summary.get("oip3")
    result["oip3_resolved"] = 1.0 if reading else 0.0
    if reading:
        result.update(oip3_dbm=reading["oip3_dbm"], oip3_slope=reading["slope"], oip3_level_mv=reading["levels_mv"][0])
    if "op1db_dbm" in summary:
        result["op1db_dbm"] = summary["op1db_dbm"]
        if reading:
            result["oip3_minus_op1db_db"] = reading["oip3_dbm"] - summary["op1db_dbm"]
    if "backoff" in summary:
        backoff = summary["backoff"]
        result["backoff_tone_dbm"] = max(backoff["tones_dbm"].values())
        result["backoff_oip3_dbm"] = backoff["oip3_dbm"]
        result["backoff_oip3_minus_op1db_db"] = backoff["oip3_dbm"] - summary["op1db_dbm"]
    for product, value in summary.get("floor_dbm", {}).items():
        result[f"floor_{product}_dbm"] = value
    for entry in summary["levels"]:
        millivolts = f"{entry['tone_amplitude_v'] * 1e3:.4g}mv".replace(".", "p")
        result[f"tone_{millivolts}_dbm"] = entry["tones_dbm"]["upper"]
        result[f"oip3_{millivolts}_dbm"] = entry["oip3_dbm"]
        for stage in STAGES:
            result[f"im3_{stage}_{millivolts}_dbc"] = entry[stage]["worst_dbc"]
    return result


# RECORDED TABLE

def table(summaries):
    """reStructuredText table of the figures of each corner, summaries as {corner: summary}."""
    corners = list(summaries)

    def reading(summary, key):
        if "oip3" in summary:
            return summary["oip3"][key]
        return "not resolved" if "not_resolved" in summary else None

    def difference(summary):
        if "oip3" in summary and "op1db_dbm" in summary:
            return summary["oip3"]["oip3_dbm"] - summary["op1db_dbm"]
        return reading(summary, "oip3_dbm")

    def backoff(key):
        def value(summary):
            if "backoff" not in summary:
                return None
            entry = summary["backoff"]
            return {"tone": max(entry["tones_dbm"].values()), "oip3": entry["oip3_dbm"],
                    "margin": entry["oip3_dbm"] - summary["op1db_dbm"], "im3": entry["load"]["worst_dbc"]}[key]
        return value

    rows = [("OP1dB (dBm)", lambda s: s.get("op1db_dbm")),
            ("OIP3, 3:1 reading (dBm)", lambda s: reading(s, "oip3_dbm")),
            ("OIP3 - OP1dB, 3:1 reading (dB)", difference),
            ("product and slope of the 3:1 reading", lambda s: f"{s['oip3']['product']}, {s['oip3']['slope']:.2f}" if "oip3" in s else reading(s, "slope")),
            ("levels of the 3:1 reading (mV)", lambda s: "{:.4g} and {:.4g}".format(*s["oip3"]["levels_mv"]) if "oip3" in s else reading(s, "levels_mv")),
            ("floor, lower and upper product (dBm)", lambda s: "{:.1f} and {:.1f}".format(s["floor_dbm"]["lower"], s["floor_dbm"]["upper"]) if "floor_dbm" in s else None),
            (f"tone {BACKOFF_DB:g} dB under OP1dB (dBm)", backoff("tone")),
            (f"IM3 at the load there (dBc)", backoff("im3")),
            (f"OIP3 there (dBm)", backoff("oip3")),
            (f"OIP3 - OP1dB there (dB)", backoff("margin"))]
    amplitudes = sorted({entry["tone_amplitude_v"] for summary in summaries.values() for entry in summary["levels"]})
    for amplitude in amplitudes:
        label = f"{amplitude * 1e3:.4g} mV"

        def pick(summary, key, amplitude=amplitude):
            for entry in summary["levels"]:
                if entry["tone_amplitude_v"] == amplitude:
                    return key(entry)
            return None

        rows.append((f"tone at the load, {label} (dBm)", lambda s, pick=pick: pick(s, lambda e: e["tones_dbm"]["upper"])))
        for stage, title in (("quad", "quad current"), ("tia", "TIA output"), ("load", "load")):
            rows.append((f"IM3 {title}, {label} (dBc)", lambda s, pick=pick, stage=stage: pick(s, lambda e: e[stage]["worst_dbc"])))
        rows.append((f"OIP3 from {label} (dBm)", lambda s, pick=pick: pick(s, lambda e: e["oip3_dbm"])))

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
    compression.bench_arguments(parser)
    parser.add_argument("--levels", default=",".join(f"{level:g}" for level in TONE_LEVELS_V),
                        help="tone peaks per side in volts, with commas between them")
    parser.add_argument("--skip-op1db", action="store_true", help="two-tone and floor runs only")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--two-tone-body", default=str(TWO_TONE_BODY))
    parser.add_argument("--single-tone-body", default=str(SINGLE_TONE_BODY))
    compression.record_parser(sub, "im3.json", "Two-tone linearity (make im3)")
    options = parser.parse_args(argv)

    try:
        if options.action == "record":
            record(options.folder, options.corners.split(","), options.document, options.heading)
            return 0

        folder, header, netlist = compression.bench_paths(options)
        try:
            levels = [records.spice_number(level) for level in options.levels.split(",")]
        except MeasurementError as error:
            raise MeasurementError(f"--levels: {error}") from None
        if len(levels) < 2:
            raise MeasurementError("--levels needs at least two levels")
        summary = measure(folder, header, netlist, Path.cwd(), levels, options.skip_op1db,
                          options.two_tone_body, options.single_tone_body, options.jobs)
        (folder / SUMMARY).write_text(json.dumps(summary, indent=1))
        post.print_figures(figures(summary))
        if "not_resolved" in summary:
            raise MeasurementError(f"OIP3 not resolved: {summary['not_resolved']}")
    except (MeasurementError, OSError) as error:
        print(f"im3 failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
