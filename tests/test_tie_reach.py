"""Reach of the substrate ties over every part of N+Activ (latch-up rule LU.b), read by
tools/tie_reach.py under KLayout: known answers on drawn rectangles, then the core."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CORE_GDS = ROOT / "build" / "gds" / "balix_core.gds"


def reach(**inputs):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    arguments = [klayout, "-b", "-r", str(ROOT / "tools" / "tie_reach.py")]
    for key, value in inputs.items():
        arguments += ["-rd", f"{key}={value}"]
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=300)
    worst = re.search(r"^worst distance to a substrate tie: (\S+)", result.stdout, re.M)
    beyond = re.search(r"^parts beyond the limit: (\d+)$", result.stdout, re.M)
    return result, worst and worst.group(1), beyond and int(beyond.group(1))


@pytest.mark.parametrize("name, worst, beyond, code", [
    ("tie_reach_one_end.txt", 51.0, 1, 1),
    ("tie_reach_both_ends.txt", 16.0, 0, 0),
    ("tie_reach_diagonal.txt", 21 * 2 ** 0.5, 1, 1),
    ("tie_reach_nwell.txt", 5.0, 0, 0),
])
def test_known_distances(name, worst, beyond, code):
    result, found_worst, found_beyond = reach(rects=CASES / name)
    assert result.returncode == code, result.stdout + result.stderr
    assert float(found_worst) == pytest.approx(worst, abs=0.01)
    assert found_beyond == beyond


def test_limit_is_read():
    result, found_worst, found_beyond = reach(rects=CASES / "tie_reach_both_ends.txt", limit=15)
    assert result.returncode == 1
    assert "(limit 15.00 um)" in result.stdout
    assert found_beyond == 1


def test_no_tie_fails():
    result, found_worst, found_beyond = reach(rects=CASES / "tie_reach_no_tie.txt")
    assert result.returncode == 1
    assert found_worst == "none,"
    assert found_beyond == 1


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "no N+Activ outside NWell to judge"),
    ("tie_reach_garbled.txt", "line 1 holds a value that is not a number"),
])
def test_nothing_to_judge_fails(name, message):
    result, _, _ = reach(rects=CASES / name)
    assert result.returncode == 2
    assert message in result.stdout


def test_core_ties_reach_every_part():
    assert CORE_GDS.is_file(), f"{CORE_GDS} is missing; make gds builds it"
    result, found_worst, found_beyond = reach(gds=CORE_GDS)
    assert result.returncode == 0, result.stdout + result.stderr
    assert found_beyond == 0
    assert float(found_worst) <= 20.0


def test_planted_tie_gap_is_caught(tmp_path):
    """A copy of the layout without the tie diffusion between TCA rows fails."""
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    with open(CASES / "planted_tie_gap.patch") as patch:
        subprocess.run(["patch", "-p1"], stdin=patch, cwd=tmp_path, check=True, capture_output=True)
    gds = tmp_path / "balix_core.gds"
    magicrc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), "layout/balix_core.tcl"],
                   cwd=tmp_path, env=os.environ | {"BALIX_GDS": str(gds)}, check=True,
                   capture_output=True, timeout=300)
    assert gds.is_file(), "magic wrote no GDS from the planted copy"
    result, found_worst, found_beyond = reach(gds=gds)
    assert result.returncode == 1, result.stdout + result.stderr
    assert float(found_worst) == pytest.approx(20.6, abs=0.01)
    assert found_beyond == 100
