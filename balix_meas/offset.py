import argparse
import sys
from pathlib import Path

import numpy as np

from balix_meas import MeasurementError, post, records, spectrum

GATES = ("v(xdut.xopen.xcore.gp)", "v(xdut.xopen.xcore.gn)")
TOLERANCE_DB = 0.5


def gate_amplitude(path):
    """Peak differential IF at the TCA gates, where an input-referred offset adds."""
    record = records.read(path)
    start, stop = record.window(post.WINDOW_S)
    gates = record[GATES[0]] - record[GATES[1]]
    return abs(spectrum.phasor(record.scale, gates, post.IF_HZ, start, stop))


def expected_rejection_db(amplitude, offset):
    """Wanted over LO for an offset alone: each sideband carries half the IF, the LO the whole offset."""
    return spectrum.db(amplitude / (2 * offset))


def check(directory, offset):
    measured = post.lo_leakage(directory)[0]["rejection_db"]
    amplitude = np.mean([gate_amplitude(directory / name) for name in ("lo_a.txt", "lo_b.txt")])
    expected = expected_rejection_db(amplitude, offset)
    return {"rejection_db": measured, "expected_db": expected, "error_db": measured - expected, "if_gate_v": amplitude}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balix_meas.offset")
    parser.add_argument("folder", help="run folder of the lo_leakage bench")
    parser.add_argument("--offset", type=float, required=True, help="planted input-referred offset in volts")
    options = parser.parse_args(argv)
    try:
        figures = check(Path(options.folder), options.offset)
    except MeasurementError as error:
        print(f"offset check failed: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    if abs(figures["error_db"]) > TOLERANCE_DB:
        print(f"the rejection is {figures['error_db']:+.2f} dB off 20 log10(Vif/2Vos)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
