import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from balix_meas import MeasurementError, post

TARGET_DBM = -12.0
TOLERANCE_DB = 0.05
SMALL_SIGNAL_V = 0.01
MAX_SEARCH_RUNS = 6
MAX_STEP_DB = 20.0
MAX_AMPLITUDE_V = 1.0
RECORD = "compression.txt"
BODY = Path("benches/compression_body.sp")

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                           r"unable to open input file|no such command", re.I)


@dataclasses.dataclass
class Point:
    if_amplitude_v: float
    gain_db: float
    wanted_dbm: float


def search(measure, target_dbm=TARGET_DBM, tolerance_db=TOLERANCE_DB, small_signal_v=SMALL_SIGNAL_V, max_runs=MAX_SEARCH_RUNS):
    """(small-signal point, point at the target level), measure(amplitude) giving a Point."""
    small = measure(small_signal_v)
    ceiling = 20 * np.log10(MAX_AMPLITUDE_V)

    def step(level, miss, slope):
        return min(level + float(np.clip(-miss / slope, -MAX_STEP_DB, MAX_STEP_DB)), ceiling)

    # First guess assumes 1 dB out per dB in
    level, miss = 20 * np.log10(small_signal_v), small.wanted_dbm - target_dbm
    next_level = step(level, miss, 1.0)

    # SECANT ON DB LEVELS
    tried = []
    for _ in range(max_runs):
        point = measure(10 ** (next_level / 20))
        tried.append(point)
        next_miss = point.wanted_dbm - target_dbm
        if abs(next_miss) <= tolerance_db:
            return small, point
        if next_level == level and level >= ceiling:
            raise MeasurementError(f"even {MAX_AMPLITUDE_V} V IF peak per side gives only {point.wanted_dbm:.3f} dBm")
        if next_level == level:
            break
        slope = (next_miss - miss) / (next_level - level)
        if not slope > 0:
            raise MeasurementError(f"the wanted sideband fell from {miss + target_dbm:.3f} to {point.wanted_dbm:.3f} dBm "
                                   f"as the IF rose to {point.if_amplitude_v:.4g} V, so no level can be searched")
        level, miss = next_level, next_miss
        next_level = step(level, miss, slope)

    steps = ", ".join(f"{point.if_amplitude_v * 1e3:.4g} mV gave {point.wanted_dbm:.3f} dBm" for point in tried)
    raise MeasurementError(f"no IF level reached {target_dbm} +- {tolerance_db} dB in {len(tried)} runs ({steps})")


def deck(body, amplitude, header, netlist, root):
    """The body with its title and .end replaced, and the IF amplitude set last so that it wins."""
    return compose(body, {"if_amplitude": amplitude}, header, netlist, root, f"BALIX compression, IF {amplitude:.6g} V peak per side")


def compose(body, parameters, header, netlist, root, title):
    """The body under a new title with header and netlist included first and the parameters set last."""
    for name in parameters:
        if not re.search(rf"\b{name}\b", body, re.I):
            raise MeasurementError(f"the body never uses {name}")
    lines = [line for line in body.splitlines()[1:] if not re.fullmatch(r"\s*\.end\s*", line, re.I)]
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(line.replace("$ROOT", str(root)) for line in lines),
        *(f".param {name}={value:.9g}" for name, value in parameters.items()),
        ".end",
        "",
    ])


def run(folder, name, text, record_name):
    """Run one deck as folder/NAME.sp and keep its record as folder/NAME.txt.

    With a tuple of record names, every record must be written, each is kept as
    folder/NAME_RECORD, and their paths come back in the same order.
    """
    names = (record_name,) if isinstance(record_name, str) else tuple(record_name)
    path = folder / f"{name}.sp"
    log = path.with_suffix(".log")
    for record in names:
        (folder / record).unlink(missing_ok=True)
    path.write_text(text)

    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    problems = [line.strip() for line in log.read_text(errors="replace").splitlines() if NGSPICE_ERROR.search(line)]
    if done.returncode or problems:
        raise MeasurementError(f"ngspice failed on {path} (exit {done.returncode}): {problems[0] if problems else 'no message'}; see {log}")
    for record in names:
        if not (folder / record).exists():
            raise MeasurementError(f"ngspice ran {path} but wrote no {record}")
    if isinstance(record_name, str):
        return (folder / record_name).rename(folder / f"{name}.txt")
    return [(folder / record).rename(folder / f"{name}_{record}") for record in names]


def simulate(folder, index, text):
    """Run one deck in the folder and measure its record."""
    figures, _ = post.conversion(run(folder, f"compression_{index}", text, RECORD))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balix_meas.compression")
    bench_arguments(parser)
    parser.add_argument("--body", default=str(BODY), help=f"bench body (default {BODY})")
    options = parser.parse_args(argv)

    try:
        folder, header, netlist = bench_paths(options)
        try:
            body = Path(options.body).read_text()
        except OSError as error:
            raise MeasurementError(f"the body {options.body} can't be read: {error}") from None
        root = Path.cwd()
        runs = []

        def measure(amplitude):
            figures = simulate(folder, len(runs) + 1, deck(body, amplitude, header, netlist, root))
            runs.append(figures)
            print(f"run {len(runs)}: IF {amplitude * 1e3:.4g} mV peak, gain {figures['gain_db']:.3f} dB, "
                  f"wanted {figures['wanted_dbm']:.3f} dBm", file=sys.stderr)
            return Point(amplitude, figures["gain_db"], figures["wanted_dbm"])

        small, level = search(measure)
        figures = {
            "gain_deviation_db": abs(small.gain_db - level.gain_db),
            "if_amplitude_v": level.if_amplitude_v,
            "wanted_dbm": level.wanted_dbm,
            "small_signal_gain_db": small.gain_db,
            "gain_at_level_db": level.gain_db,
        }
        post.print_figures(figures)
    except MeasurementError as error:
        print(f"compression failed: {error}", file=sys.stderr)
        return 1
    return 0


def bench_arguments(parser):
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells (default $SIGNOFF_NETLIST)")


def bench_paths(options):
    """(run folder, header, netlist) from the options or signoff's environment."""
    return tuple(given(value, name) for value, name in
                 ((options.dir, "SIGNOFF_DIR"), (options.header, "SIGNOFF_HEADER"), (options.netlist, "SIGNOFF_NETLIST")))


def record_parser(sub, summary, heading):
    """The record subcommand that writes the table of every CORNER/summary into a document."""
    recorder = sub.add_parser("record", help="write the recorded table into a document")
    recorder.add_argument("folder", help=f"folder with one CORNER/{summary} for each corner")
    recorder.add_argument("document")
    recorder.add_argument("--corners", default="tt,ss_3v0_m40,ff_3v6_85")
    recorder.add_argument("--heading", default=heading)
    return recorder


def given(value, variable):
    value = value or os.environ.get(variable)
    if not value:
        raise MeasurementError(f"{variable} is not set")
    return Path(value).resolve()


if __name__ == "__main__":
    sys.exit(main())
