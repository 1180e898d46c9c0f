import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from balix_meas import MeasurementError, post, records, spectrum

GATES = ("v(xdut.xopen.gp)", "v(xdut.xopen.gn)")
TOLERANCE_DB = 0.5


def gate_amplitude(path):
    """Peak differential IF at the TCA gates, where an input-referred offset adds."""
    record = records.read(path)
    start, stop = record.window(post.WINDOW_S)
    gates = record[GATES[0]] - record[GATES[1]]
    return abs(spectrum.phasor(record.scale, gates, post.IF_HZ, start, stop))


def expected_rejection_db(amplitude, offset, gm_ratio_db=0.0):
    """Wanted over LO for an offset alone: each sideband carries half the IF, the LO the whole offset.

    gm_ratio_db is the TCA's Gm at the IF over its Gm at DC, which the IF sees and the
    offset does not.
    """
    return spectrum.db(amplitude / (2 * offset)) + gm_ratio_db


def check(directory, offset, gm_ratio_db=0.0):
    measured = post.lo_leakage(directory)[0]["rejection_db"]
    amplitude = np.mean([gate_amplitude(directory / name) for name in ("lo_a.txt", "lo_b.txt")])
    expected = expected_rejection_db(amplitude, offset, gm_ratio_db)
    return {"rejection_db": measured, "expected_db": expected, "error_db": measured - expected, "if_gate_v": amplitude}


# OFFSET SPLIT
# Instance groups of balix_tca, matched on the instance name in the flattened deck.
GROUPS = {"M1": r"XM1\[", "M2": r"XM2\[", "M3": r"XM3\[", "M4": r"XM4\[",
          "M5": r"XM5\[", "M6": r"XM6\[", "M7": r"XM7$", "M8": r"XM8$"}
MOS_INSTANCE = re.compile(r"^(X\S+) .* sg13_hv_[np]mos .*$", re.M)
AGAUSS = re.compile(r"(\w+)='agauss\((.+?), (.+?), \(mm_ok != 1 \? 0 : 1\)\)'")
VOS = re.compile(r"^vos_v\s*=\s*(\S+)\s*$", re.M)


def scaled_library(text):
    """The kit's hv MOS mismatch cards with each draw multiplied by the instance parameter mms.

    Every draw is still taken, so turning a device's mismatch off with mms=0 leaves the
    random sequence, and so every other device's draw, as it was. mm_ok=0 would skip the
    draw and move all those after it."""
    scaled, count = AGAUSS.subn(lambda m: f"{m[1]}='({m[2]})+mms*(agauss({m[2]}, {m[3]}, 1)-({m[2]}))'", text)
    if count == 0:
        raise MeasurementError("the hv MOS mismatch library holds no agauss draw to scale")
    return re.sub(r"mm_ok=1 ", "mm_ok=1 mms=1 ", scaled), count


def sample_deck(deck, seed, library):
    """A nominal deck from signoff turned into one mismatch sample with the scaled hv MOS cards."""
    lines = []
    for line in deck.split("\n"):
        words = line.split()
        if line.startswith(".lib ") and words[2] == "mos_tt":
            if "cornerMOShv" in words[1]:
                line = f".lib {library} mos_tt_mismatch"
            else:
                line = f"{line}_mismatch"
        elif line.startswith(".lib ") and re.fullmatch(r"(res|cap|hbt)_\w+", words[2]):
            line = f"{line}_mismatch"
        elif line.startswith(".option seed="):
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    return "\n".join(lines)


def only(deck, group):
    """Every hv MOS instance outside the group gets mms=0; group None turns every one on."""
    pattern = re.compile(GROUPS[group]) if group else None
    return MOS_INSTANCE.sub(lambda m: m[0] if pattern is None or pattern.match(m[1]) else f"{m[0]} mms=0", deck)


def read_offset(log):
    text = Path(log).read_text() if Path(log).exists() else ""
    found = VOS.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{log} holds {len(found)} vos_v lines, not one")
    value = records.spice_number(found[0])
    if value is None or not np.isfinite(value):
        raise MeasurementError(f"{log}: vos_v = {found[0]} is not a number")
    return value


def split_table(offsets):
    """Each group's offset, their sum, the offset with every device on, and what the groups leave out."""
    if "all" not in offsets:
        raise MeasurementError("the run with every device on is missing")
    parts = {name: value for name, value in offsets.items() if name != "all"}
    total = sum(parts.values())
    return {**parts, "sum": total, "all": offsets["all"], "rest": offsets["all"] - total}


def split(folder, seed):
    folder = folder.resolve()
    run = folder / "spec" / "tca_offset" / "tt"
    deck = (run / "run.sp").read_text()
    deck = deck.replace(".include cells.spice", (run / "cells.spice").read_text())
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    section = re.search(r"^\.LIB mos_tt_mismatch$(.*?)^\.ENDL", (kit / "cornerMOShv.lib").read_text(), re.S | re.M)[1]
    cards, _ = scaled_library((kit / "sg13g2_moshv_mod_mismatch.lib").read_text())
    work = folder / "split"
    work.mkdir(exist_ok=True)
    (work / "moshv_scaled.lib").write_text(cards)
    section = section.replace("sg13g2_moshv_mod_mismatch.lib", str(work / "moshv_scaled.lib"))
    section = re.sub(r"\.include (sg13g2_\S+)", lambda m: f".include {kit / m[1]}", section)
    (work / "moshv_split.lib").write_text(f".LIB mos_tt_mismatch\n{section}\n.ENDL mos_tt_mismatch\n")
    base = sample_deck(deck, seed, work / "moshv_split.lib")
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder / "spice")}

    offsets = {}
    for group in [None, *GROUPS]:
        name = group or "all"
        (work / f"{name}.sp").write_text(only(base, group))
        with open(work / f"{name}.log", "w") as log:
            subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment)
        offsets[name] = read_offset(work / f"{name}.log")
    return split_table(offsets)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments[:1] == ["split"]:
        return main_split(arguments[1:])
    parser = argparse.ArgumentParser(prog="python -m balix_meas.offset")
    parser.add_argument("folder", help="run folder of the lo_leakage bench")
    parser.add_argument("--offset", type=float, required=True, help="planted input-referred offset in volts")
    parser.add_argument("--gm-ratio-db", type=float, required=True,
                        help="TCA Gm at the IF over Gm at DC, from the tca_dc bench")
    options = parser.parse_args(arguments)
    try:
        figures = check(Path(options.folder), options.offset, options.gm_ratio_db)
    except MeasurementError as error:
        print(f"offset check failed: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    if abs(figures["error_db"]) > TOLERANCE_DB:
        print(f"the rejection is {figures['error_db']:+.2f} dB off 20 log10(Vif/2Vos) and the Gm ratio",
              file=sys.stderr)
        return 1
    return 0


def main_split(arguments):
    parser = argparse.ArgumentParser(prog="python -m balix_meas.offset split")
    parser.add_argument("folder", type=Path, help="output folder of a tca_offset run at tt")
    parser.add_argument("--seed", type=int, required=True, help="mismatch sample to split")
    options = parser.parse_args(arguments)
    try:
        table = split(options.folder, options.seed)
    except MeasurementError as error:
        print(f"offset split failed: {error}", file=sys.stderr)
        return 1
    for name, value in table.items():
        print(f"{name:4s} {value * 1e6:8.1f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
