import json
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from balix_meas import MeasurementError, card, compression, im3, records, spectrum

CASES = Path(__file__).parent / "cases"
LO = 2 * np.pi * 2.42e9
IF = 2 * np.pi * 20e6


def circuit_of(text, directory=CASES):
    circuit = card.Circuit()
    circuit.read_text(text, directory)
    return circuit


def pair():
    circuit = card.Circuit()
    circuit.read(CASES / "card_cells.spice")
    circuit.read_text("xdut vcc 0 ifp out pair\n", CASES)
    return circuit.devices()


# NETLIST

def test_nx_from_instance_lines():
    devices = circuit_of("""
.subckt cell vcc gnd a b
XQ1 coll a emitp gnd npn13G2 Nx=8 selft=1
X315 tinn a b gnd npn13g2 nx=1 selft=0
XQ3 vcc a b gnd npn13G2
XQ4 vcc b a gnd npn13G2
+ Nx = 4 selft=1
XM1 b a gnd gnd sg13_hv_nmos w=10u l=2u ng=2 m=75
.ends cell
xdut vcc 0 in out cell
""").devices()
    assert [(device.path, device.nx) for device in devices] == [
        ("xdut.xq1", 8), ("xdut.x315", 1), ("xdut.xq3", 1), ("xdut.xq4", 4)]


def test_nx_must_be_a_number():
    with pytest.raises(MeasurementError, match="xdut.xq1 has nx=two"):
        circuit_of(".subckt cell a\nXQ1 a a 0 0 npn13G2 Nx=two\n.ends\nxdut n cell\n").devices()


def test_walk_maps_ports_and_names_inner_nets():
    devices = pair()
    assert [device.path for device in devices] == ["xdut.xq1", "xdut.xq2"]
    follower, stage = devices
    assert (follower.collector, follower.base, follower.emitter, follower.nx) == ("vcc", "ifp", "xdut.mid", 4)
    assert (stage.collector, stage.base, stage.emitter, stage.nx) == ("out", "xdut.mid", "0", 1)
    assert follower.current == "@q.xdut.xq1.qnpn13g2[ic]"


def test_first_definition_wins():
    # card_cells.spice defines pair twice, and ngspice ignores the second
    assert len(pair()) == 2


def test_walk_follows_includes_and_levels(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt inner c b e\nXQ1 c b e e npn13G2 Nx=2\n.ends inner\n")
    (tmp_path / "outer.spice").write_text(".include inner.spice\n.subckt outer vcc gnd x\n"
                                          "xa vcc x n1 inner\nxb n1 x gnd inner\n.ends outer\n")
    devices = circuit_of(f'.include "{tmp_path}/outer.spice"\nxdut vcc 0 in outer\n', tmp_path).devices()
    assert [(device.path, device.collector, device.emitter) for device in devices] == [
        ("xdut.xa.xq1", "vcc", "xdut.n1"), ("xdut.xb.xq1", "xdut.n1", "0")]


def test_port_count_must_match():
    with pytest.raises(MeasurementError, match="xdut has 2 nodes where cell has 3 ports"):
        circuit_of(".subckt cell a b c\nXQ1 a b c 0 npn13G2\n.ends\nxdut n m cell\n").devices()


def test_groups_of_the_extracted_and_the_drawn_quad():
    assert card.group("balix_core", "tinn", "xquad.basen", "xquad.ep") == "quad"
    assert card.group("balix_quad", "tinp", "basep", "ep") == "quad"
    assert card.group("balix_core", "xquad.en", "xquad.vcasb", "qen") == "cascode"
    assert card.group("balix_core", "xquad.c5", "xquad.tap1", "xquad.fl") == "level-shift followers"
    assert card.group("balix_quad", "vcc", "vcc", "c8a") == "level-shift followers"
    assert card.group("balix_core", "xquad.vlob", "xquad.vlob", "xquad.dl") == "bias diodes"
    assert card.group("balix_tia", "outp", "bp", "tail") == "TIA pair"
    assert card.group("balix_tia", "rq", "rb", "gnd") == "TIA reference"
    assert card.group("balix_outbuf", "coll", "inp", "emitp") == "followers"


def test_probes_leave_out_ground_and_repeats():
    vectors = card.probes(pair())
    assert vectors == ["@q.xdut.xq1.qnpn13g2[ic]", "@q.xdut.xq2.qnpn13g2[ic]", "v(vcc)", "v(xdut.mid)", "v(out)"]


def test_probes_go_on_continuation_lines():
    vectors = [f"v(n{index})" for index in range(8)]
    text = card.insert_probes("save v(a) $PROBES\ntran 1n 2n\nwrdata card.txt $PROBES\n", vectors)
    lines = text.splitlines()
    assert lines[:3] == ["save v(a) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5)", "+ v(n6) v(n7)", "tran 1n 2n"]
    assert lines[3:] == ["wrdata card.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5)", "+ v(n6) v(n7)"]
    with pytest.raises(MeasurementError, match="no \\$PROBES"):
        card.insert_probes("save v(a)\n", vectors)


# RECORDS

def write_record(path, currents_ma, voltages, stop=10e-9, start=4e-9, points=600):
    """A transient record of the pair, each value a constant or a function of time."""
    time = np.linspace(start, stop, points)

    def value(item):
        return item(time) if callable(item) else np.full_like(time, item)

    columns = {f"@q.xdut.{name}.qnpn13g2[ic]": value(current) * 1e-3 for name, current in currents_ma.items()}
    columns |= {f"v({net})": value(level) for net, level in voltages.items()}
    records.write(path, "time", time, columns)
    return path


def pair_record(path, follower_ma=8.0, stage_ma=1.0, out_v=1.0, **options):
    return write_record(path, {"xq1": follower_ma, "xq2": stage_ma},
                        {"vcc": 2.5, "xdut.mid": 0.9, "out": out_v}, **options)


def test_extremes_inside_the_card(tmp_path):
    states = card.extremes(pair_record(tmp_path / "card.txt"), pair(), 5e-9)
    follower, stage = states["xdut.xq1"], states["xdut.xq2"]
    assert follower["ic_per_nx_max_ma"] == pytest.approx(2.0)
    assert follower["vce_min_v"] == pytest.approx(1.6) and follower["vce_max_v"] == pytest.approx(1.6)
    assert stage["vce_min_v"] == pytest.approx(1.0)
    assert follower["inside"] and stage["inside"]


def test_just_over_three_milliamps_per_nx_is_outside(tmp_path):
    # Nx=4: 12.004 mA is 3.001 mA per Nx, 11.996 mA is under
    states = card.extremes(pair_record(tmp_path / "over.txt", follower_ma=12.004), pair(), 5e-9)
    assert not states["xdut.xq1"]["inside"]
    assert states["xdut.xq1"]["outside"]["ic_per_nx_ma"] == pytest.approx(0.001, abs=1e-9)
    states = card.extremes(pair_record(tmp_path / "under.txt", follower_ma=11.996), pair(), 5e-9)
    assert states["xdut.xq1"]["inside"]

    # Nx=1 takes the same limit on 3 mA alone
    states = card.extremes(pair_record(tmp_path / "stage.txt", stage_ma=3.002), pair(), 5e-9)
    assert states["xdut.xq2"]["outside"] == {"ic_per_nx_ma": pytest.approx(0.002, abs=1e-9)}


def test_low_vce_is_outside(tmp_path):
    def dipping(time):
        return 1.0 - 0.65 * np.exp(-((time - 7e-9) / 0.5e-9) ** 2)

    states = card.extremes(pair_record(tmp_path / "card.txt", out_v=dipping, points=6001), pair(), 5e-9)
    stage = states["xdut.xq2"]
    assert stage["vce_min_v"] == pytest.approx(0.35, abs=1e-6)
    assert stage["vce_max_v"] == pytest.approx(1.0, abs=1e-6)
    assert not stage["inside"]
    assert stage["outside"] == {"vce_low_v": pytest.approx(0.05, abs=1e-6)}
    assert stage["ic_at_vce_min_ma"] == pytest.approx(1.0)
    assert card.excess(stage) == ["Vce 50.0 mV under 0.4 V at ic 1.000 mA"]
    assert states["xdut.xq1"]["inside"]


def test_high_vce_is_outside():
    state = card.judge(1, {"ic_max_ma": 1.0, "ic_min_ma": 0.0, "vce_min_v": 1.0, "vce_max_v": 2.1})
    assert state["outside"] == {"vce_high_v": pytest.approx(0.1)}
    assert card.excess(state) == ["Vce 100.0 mV over 2 V"]


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        card.extremes(tmp_path / "card.txt", pair(), 5e-9)


def test_garbled_record_fails(tmp_path):
    path = pair_record(tmp_path / "card.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-03", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 41 holds a value that is not a number"):
        card.extremes(path, pair(), 5e-9)


def test_record_without_a_device_fails(tmp_path):
    path = write_record(tmp_path / "card.txt", {"xq1": 8.0}, {"vcc": 2.5, "xdut.mid": 0.9, "out": 1.0})
    with pytest.raises(MeasurementError, match="no column @q.xdut.xq2.qnpn13g2\\[ic\\]"):
        card.extremes(path, pair(), 5e-9)


def test_short_record_fails(tmp_path):
    path = pair_record(tmp_path / "card.txt", start=8e-9)
    with pytest.raises(MeasurementError, match="shorter than"):
        card.extremes(path, pair(), 5e-9)


# WORST DEVICE

def test_worst_in_either_order():
    states = {"hot": {"ic_max_ma": 3.2, "ic_min_ma": 0.1, "vce_min_v": 0.9, "vce_max_v": 1.1},
              "low": {"ic_max_ma": 0.5, "ic_min_ma": 0.0, "vce_min_v": 0.3, "vce_max_v": 0.8},
              "high": {"ic_max_ma": 1.0, "ic_min_ma": 0.2, "vce_min_v": 1.0, "vce_max_v": 1.7}}
    for order in (["hot", "low", "high"], ["high", "low", "hot"]):
        listed = [{"path": name, "rest": card.judge(1, states[name])} for name in order]
        figures, devices = card.state_figures(listed, "rest")
        assert figures == {"rest_ic_per_nx_max_ma": 3.2, "rest_vce_min_v": 0.3, "rest_vce_max_v": 1.7, "rest_outside": 2}
        assert devices == {"rest_ic_per_nx_max_ma": "hot", "rest_vce_min_v": "low", "rest_vce_max_v": "high"}


def test_no_device_fails():
    with pytest.raises(MeasurementError, match="no npn13G2"):
        card.state_figures([], "rest")


# OP1DB SEARCH

def tanh_wanted(amplitude, gain=1.2, limit_v=0.5):
    angle = 2 * np.pi * np.arange(256) / 256
    return np.mean(limit_v * np.tanh(gain * 2 * amplitude * np.cos(angle) / limit_v) * np.cos(angle))


def tanh_op1db(gain=1.2, limit_v=0.5):
    """(OP1dB in dBm, IF peak per side there) of the ideal tanh upconverter."""
    small = tanh_wanted(1e-4, gain, limit_v) / 1e-4
    amplitude = brentq(lambda a: 20 * np.log10(tanh_wanted(a, gain, limit_v) / a / small) + 1, 1e-3, 1.0, xtol=1e-12)
    return spectrum.dbm(tanh_wanted(amplitude, gain, limit_v)), amplitude


def counted(wanted):
    calls = []

    def measure(amplitude):
        calls.append(amplitude)
        return spectrum.dbm(wanted(amplitude))

    return measure, calls


@pytest.mark.parametrize("start_dbm", [-3.0, -20.0, 5.0])
def test_search_brackets_one_db(start_dbm):
    measure, calls = counted(tanh_wanted)
    points = card.search(measure, start_dbm=start_dbm)
    assert calls[0] == card.SMALL_SIGNAL_V
    assert len(calls) <= 1 + card.MAX_SEARCH_RUNS
    expected_dbm, expected_v = tanh_op1db()
    assert im3.op1db(points) == pytest.approx(expected_dbm, abs=0.03)
    assert card.crossing_amplitude(points) == pytest.approx(expected_v, rel=0.01)

    losses = [card.loss_db(points, point) for point in points]
    above = next(index for index, loss in enumerate(losses) if loss >= 1)
    width = points[above][0] - points[above - 1][0]
    assert width <= card.BRACKET_DB or (width <= card.NEAR_BRACKET_DB
                                        and min(1 - losses[above - 1], losses[above] - 1) <= card.LOSS_TOLERANCE_DB)


def test_search_near_the_crossing_takes_four_runs():
    measure, calls = counted(tanh_wanted)
    card.search(measure, start_dbm=tanh_op1db()[0])
    assert len(calls) <= 4


def test_search_of_a_linear_stage_fails():
    measure, calls = counted(lambda amplitude: 0.6 * amplitude)
    with pytest.raises(MeasurementError, match="fell by only"):
        card.search(measure)
    assert len(calls) <= 1 + card.MAX_SEARCH_RUNS


def test_search_stops_after_its_runs():
    measure, calls = counted(tanh_wanted)
    with pytest.raises(MeasurementError, match="in 2 runs"):
        card.search(measure, start_dbm=-40.0, max_runs=2)
    assert len(calls) == 3


# COMMAND WITHOUT NGSPICE

def stand_in(broken=(), garbled=()):
    """compression.run as the bench calls it, writing the records of the ideal tanh
    upconverter and of the pair of tests/cases/card_cells.spice."""
    def run(folder, name, text, record_name):
        if name in broken:
            raise MeasurementError(f"ngspice failed on {folder / name}.sp (exit 1): Error: on purpose")
        amplitude = float(re.search(r"^\.param if_amplitude=(\S+)$", text, re.M)[1])
        start, stop = (25e-9, 75e-9) if amplitude or name.startswith("op1db") else (4e-9, 10e-9)
        time = np.linspace(start, stop, int(round((stop - start) / 10e-12)) + 1)
        drive = amplitude * np.sin(IF * time)
        wanted = 0.25 * np.tanh(2.4 * 2 * drive) * np.cos(LO * time)
        values = {"v(rfp)": wanted, "v(rfn)": -wanted, "v(ifp)": drive, "v(ifn)": -drive,
                  "@q.xdut.xq1.qnpn13g2[ic]": 8e-3 + 40e-3 * np.abs(drive),
                  "@q.xdut.xq2.qnpn13g2[ic]": np.full_like(time, 1e-3),
                  "v(vcc)": np.full_like(time, 2.5), "v(xdut.mid)": np.full_like(time, 0.9), "v(out)": 1.0 - 5 * np.abs(drive)}
        written = re.search(r"^wrdata (\S+)((?: .*)?(?:\n\+ .*)*)", text, re.M)
        assert written[1] == record_name
        names = written[2].replace("\n+", " ").split()
        records.write(folder / record_name, "time", time, {vector: values[vector] for vector in names})
        if name in garbled:
            (folder / record_name).write_text("time v(rfp)\n1e-9 nan\n")
        return (folder / record_name).rename(folder / f"{name}.txt")
    return run


def run_bench(folder, monkeypatch, capsys, **faults):
    monkeypatch.setattr(compression, "run", stand_in(**faults))
    (folder / "header.spice").write_text("* corner\n")
    status = card.main(["--dir", str(folder), "--header", str(folder / "header.spice"),
                        "--netlist", str(CASES / "card_cells.spice"), "--body", str(CASES / "card_body_ideal.sp"),
                        "--single-tone-body", str(CASES / "compression_body_ideal.sp")])
    output = capsys.readouterr()
    return status, output.out, output.err


def test_command_flags_the_pair_at_op1db(tmp_path, monkeypatch, capsys):
    status, out, err = run_bench(tmp_path, monkeypatch, capsys)
    assert status == 0, err
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    summary = json.loads((tmp_path / card.SUMMARY).read_text())
    amplitude = summary["if_amplitude_v"]
    assert amplitude == pytest.approx(tanh_op1db()[1], rel=0.02)
    assert figures["op1db_dbm"] == pytest.approx(tanh_op1db()[0], abs=0.05)

    assert figures["devices"] == 2
    assert figures["rest_ic_per_nx_max_ma"] == pytest.approx(2.0)
    assert (figures["rest_vce_min_v"], figures["rest_vce_max_v"]) == (pytest.approx(1.0), pytest.approx(1.6))
    assert figures["rest_outside"] == 0
    assert figures["peak_ic_per_nx_max_ma"] == pytest.approx((8 + 40 * amplitude) / 4, rel=1e-3)
    assert figures["peak_vce_min_v"] == pytest.approx(1.0 - 5 * amplitude, rel=1e-3)
    assert figures["peak_outside"] == 2
    assert f"peak: xdut.xq1 (pair, nx=4) is outside the card: ic {figures['peak_ic_per_nx_max_ma'] - 3:.3f} mA per Nx" in err

    devices = {entry["path"]: entry for entry in summary["devices"]}
    assert devices["xdut.xq2"]["rest"]["inside"] and not devices["xdut.xq2"]["peak"]["inside"]
    assert set(devices["xdut.xq2"]["peak"]["outside"]) == {"vce_low_v"}
    assert [run[0] for run in summary["single_tone"]][0] == card.SMALL_SIGNAL_V


def test_command_fails_when_a_run_fails(tmp_path, monkeypatch, capsys):
    status, out, err = run_bench(tmp_path, monkeypatch, capsys, broken=("peak",))
    assert status != 0
    assert "ngspice failed" in err and out == ""
    assert not (tmp_path / card.SUMMARY).exists()


def test_command_fails_on_an_unreadable_record(tmp_path, monkeypatch, capsys):
    status, out, err = run_bench(tmp_path, monkeypatch, capsys, garbled=("rest",))
    assert status != 0
    assert "rest.txt" in err and out == ""


# RECORDED TABLE

def test_record_writes_the_table(tmp_path, monkeypatch, capsys):
    run = tmp_path / "runs"
    (run / "tt").mkdir(parents=True)
    assert run_bench(run / "tt", monkeypatch, capsys)[0] == 0
    document = tmp_path / "runs.rst"
    heading = "npn13G2 card range (make card)"
    document.write_text(f"Runs\n====\n\n{heading}\n{'-' * len(heading)}\n\nText.\n\nNext\n----\n\nMore.\n")
    card.record(run, ["tt", "ss_3v0_m40"], document, heading)
    text = document.read_text()
    assert "ss_3v0_m40" in text and text.index("Text.") < text.index("OP1dB (dBm)") < text.index("Next")
    rows = {cells[0]: cells[1:] for cells in (re.split(r"\s{2,}", line) for line in text.splitlines()) if len(cells) > 1}
    assert rows["devices outside the card at rest"] == ["0"]
    assert rows["devices outside the card at OP1dB"] == ["2"]
    assert re.fullmatch(r"2, ic \+0\.\d{3} mA/Nx, Vce -\d+ mV", rows["pair outside at OP1dB"][0])
    assert "pair outside at rest" not in rows
    assert rows["pair, Vce at rest (V)"] == ["1.000 to 1.600"]


def test_record_refuses_a_garbled_summary(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / card.SUMMARY).write_text("{devices")
    document = tmp_path / "runs.rst"
    document.write_text("npn13G2 card range (make card)\n------------------------------\n\n")
    with pytest.raises(MeasurementError, match="can't be read"):
        card.record(tmp_path, ["tt"], document, "npn13G2 card range (make card)")
