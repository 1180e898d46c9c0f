import argparse
import concurrent.futures
import dataclasses
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from balix_meas import MeasurementError, compression, im3, post, records, worst

# MODEL CARD RANGE
# From the header of sg13g2_hbt_mod.lib: ic < 0.003 Nx A and vce from 0.4 to 2.0 V.
IC_LIMIT_MA_PER_NX = 3.0
VCE_MIN_V = 0.4
VCE_MAX_V = 2.0
DEVICE = "npn13g2"
GROUND = "0"

# RECORDS
STATES = ("rest", "peak")
RECORD = "card.txt"
PROBES = "$PROBES"
PROBES_PER_LINE = 6
REST_SPAN_S = 2e-9
PEAK_SPAN_S = 50e-9
BODY = Path("benches/card_body.sp")
SINGLE_TONE_BODY = Path("benches/compression_body.sp")
SUMMARY = "card.json"

# OP1DB SEARCH
# The first search run goes where the small-signal gain would put the wanted sideband at
# START_DBM, near OP1dB at every corner of this design. From one side of the crossing the
# next level aims at OVERSHOOT times the compression, so that it lands on the far side.
SMALL_SIGNAL_V = 0.01
START_DBM = -3.0
COMPRESSION_DB = 1.0
BRACKET_DB = 1.0
LOSS_TOLERANCE_DB = 0.05
NEAR_BRACKET_DB = 3.0
OVERSHOOT = 1.25
MAX_STEP_DB = 6.0
LEAST_LOSS_DB = 0.02
MAX_SEARCH_RUNS = 5
MAX_AMPLITUDE_V = 1.0

# DEVICE GROUPS
GROUPS = ("quad", "cascode", "level-shift followers", "bias diodes", "TIA pair", "TIA reference", "followers")


@dataclasses.dataclass
class Device:
    path: str
    cell: str
    nx: float
    collector: str
    base: str
    emitter: str
    group: str = ""

    @property
    def current(self):
        return f"@q.{self.path}.q{DEVICE}[ic]"


@dataclasses.dataclass
class Subcircuit:
    ports: list
    instances: list = dataclasses.field(default_factory=list)


# NETLIST

def logical_lines(text):
    """Lines with continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = re.sub(r";.*|\s\$\s.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines and not control:
                lines[-1] += " " + line[1:].strip()
            continue
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control:
            lines.append(line)
    return lines


class Circuit:
    """Subcircuits and top-level instances as ngspice reads them, the first definition of a name winning."""

    def __init__(self):
        self.subcircuits = {}
        self.top = []

    def read(self, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasurementError(f"the netlist {path} can't be read: {error}") from None
        self.read_text(text, path.parent)

    def read_text(self, text, directory):
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0].lower() in (".include", ".inc") and len(words) > 1:
                self.read(Path(directory) / words[1].strip("'\""))
                continue
            tokens = re.sub(r"\s*=\s*", "=", line.lower()).split()
            keyword = tokens[0]
            if keyword == ".subckt":
                if current is not None:
                    raise MeasurementError(f".subckt {tokens[1]} is nested in another subcircuit")
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token == "params:":
                        break
                    ports.append(token)
                current = (tokens[1], Subcircuit(ports))
            elif keyword == ".ends":
                if current is None:
                    raise MeasurementError(f"{line} closes no subcircuit")
                self.subcircuits.setdefault(*current)
                current = None
            elif keyword.startswith("x"):
                (current[1].instances if current else self.top).append(instance(tokens))
        if current is not None:
            raise MeasurementError(f".subckt {current[0]} has no .ends")

    def devices(self):
        """Every npn13G2 under the top-level instances, in netlist order."""
        return list(self._walk(self.top, "", {}, ""))

    def _walk(self, instances, path, ports, cell):
        def net(node):
            if node in ports:
                return ports[node]
            if node == GROUND or (not path and node == "gnd"):
                return GROUND
            return f"{path}.{node}" if path else node

        for name, nodes, target, parameters in instances:
            here = f"{path}.{name}" if path else name
            if target == DEVICE:
                if len(nodes) != 4:
                    raise MeasurementError(f"{here} has {len(nodes)} nodes where an npn13G2 has 4")
                device = Device(here, cell, nx_of(here, parameters), *(net(node) for node in nodes[:3]))
                device.group = group(cell, *nodes[:3])
                yield device
            elif target in self.subcircuits:
                subcircuit = self.subcircuits[target]
                if len(nodes) != len(subcircuit.ports):
                    raise MeasurementError(f"{here} has {len(nodes)} nodes where {target} has {len(subcircuit.ports)} ports")
                yield from self._walk(subcircuit.instances, here, dict(zip(subcircuit.ports, map(net, nodes))), target)


def instance(tokens):
    """(name, nodes, subcircuit, parameters) of a tokenized X line."""
    positional = [token for token in tokens[1:] if "=" not in token]
    if not positional:
        raise MeasurementError(f"{tokens[0]} names no subcircuit")
    parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    return tokens[0], positional[:-1], positional[-1], parameters


def nx_of(path, parameters):
    text = parameters.get("nx", "1").strip("{}'\"")
    try:
        nx = records.spice_number(text)
    except MeasurementError:
        raise MeasurementError(f"{path} has nx={text}, which is not a number") from None
    if nx <= 0:
        raise MeasurementError(f"{path} has nx={text}")
    return nx


def group(cell, collector, base, emitter):
    """Device group from the cell and the nets as written in it.

    The extracted core keeps the schematic's nets under an xquad. prefix, which is
    dropped here so that both netlists give the same groups.
    """
    collector, base, emitter = (node.rsplit(".", 1)[-1] for node in (collector, base, emitter))
    if cell in ("balix_core", "balix_quad"):
        if emitter in ("ep", "en"):
            return "quad"
        if emitter in ("qep", "qen"):
            return "cascode"
        if base in ("tap1", "tap2") or emitter in ("c5", "c8", "c8a"):
            return "level-shift followers"
        return "bias diodes"
    if cell == "balix_tia":
        return "TIA pair" if emitter == "tail" else "TIA reference"
    if cell == "balix_outbuf":
        return "followers"
    return cell


def probes(devices):
    """Vectors that a record must hold: the collector current of each device and the
    collector and emitter voltages.

    Vce is taken from the nets, because the device's own [vbe] and [vbc] are the inner
    junction voltages of the VBIC model, which leave out the drops on its series resistors.
    """
    vectors = [device.current for device in devices]
    for device in devices:
        for node in (device.collector, device.emitter):
            if node != GROUND and f"v({node})" not in vectors:
                vectors.append(f"v({node})")
    return vectors


def insert_probes(text, vectors):
    """The deck with each $PROBES replaced by the vectors, a few to a continuation line."""
    if PROBES not in text:
        raise MeasurementError(f"the body has no {PROBES} to put the device vectors in")
    chunks = [" ".join(vectors[start:start + PROBES_PER_LINE]) for start in range(0, len(vectors), PROBES_PER_LINE)]
    return text.replace(PROBES, "\n+ ".join(chunks))


# RECORDS

def extremes(path, devices, span_s):
    """{path: state} with the collector current (mA) and Vce (V) extremes of each device,
    the current where Vce is lowest and Vce where the current is highest."""
    record = records.read(path)
    span = record.scale[-1] - record.scale[0]
    if span < span_s * (1 - 1e-3):
        raise MeasurementError(f"{record.path} spans {span:.4g} s, shorter than the {span_s:.4g} s needed")

    def real(name):
        values = record[name]
        if np.iscomplexobj(values):
            raise MeasurementError(f"{record.path} holds {name} as complex; it must come from a transient analysis")
        return values

    def voltage(node):
        return 0.0 if node == GROUND else real(f"v({node})")

    states = {}
    for device in devices:
        current = real(device.current) * 1e3
        vce = voltage(device.collector) - voltage(device.emitter)
        states[device.path] = judge(device.nx, {
            "ic_max_ma": float(np.max(current)), "ic_min_ma": float(np.min(current)),
            "vce_min_v": float(np.min(vce)), "vce_max_v": float(np.max(vce)),
            "ic_at_vce_min_ma": float(current[np.argmin(vce)]), "vce_at_ic_max_v": float(vce[np.argmax(current)]),
        })
    return states


def judge(nx, state):
    """The state with its current per Nx, how far it lies outside the card, and whether inside."""
    per_nx = state["ic_max_ma"] / nx
    outside = {}
    if per_nx >= IC_LIMIT_MA_PER_NX:
        outside["ic_per_nx_ma"] = per_nx - IC_LIMIT_MA_PER_NX
    if state["vce_min_v"] < VCE_MIN_V:
        outside["vce_low_v"] = VCE_MIN_V - state["vce_min_v"]
    if state["vce_max_v"] > VCE_MAX_V:
        outside["vce_high_v"] = state["vce_max_v"] - VCE_MAX_V
    return {**state, "ic_per_nx_max_ma": per_nx, "inside": not outside, "outside": outside}


def state_figures(entries, state):
    """Figures of one state over every device entry, and the device behind each."""
    if not entries:
        raise MeasurementError("the circuit holds no npn13G2")
    per_device = {entry["path"]: entry[state] for entry in entries}
    figures, worst_devices = {}, {}
    for key, pick in (("ic_per_nx_max_ma", worst.highest), ("vce_min_v", worst.lowest), ("vce_max_v", worst.highest)):
        device, value = pick({path: values[key] for path, values in per_device.items()})
        figures[f"{state}_{key}"] = value
        worst_devices[f"{state}_{key}"] = device
    figures[f"{state}_outside"] = float(sum(not values["inside"] for values in per_device.values()))
    return figures, worst_devices


def figures(summary):
    result = {"devices": float(len(summary["devices"]))}
    for state in STATES:
        result.update(state_figures(summary["devices"], state)[0])
    result.update(op1db_dbm=summary["op1db_dbm"], op1db_if_amplitude_v=summary["if_amplitude_v"],
                  peak_wanted_dbm=summary["peak_wanted_dbm"])
    return result


# OP1DB SEARCH

def loss_db(points, point):
    return (point[0] - point[1]) - (points[0][0] - points[0][1])


def search(measure, small_signal_v=SMALL_SIGNAL_V, start_dbm=START_DBM, compression_db=COMPRESSION_DB,
           bracket_db=BRACKET_DB, max_runs=MAX_SEARCH_RUNS):
    """(input dBV, output dBm) points in rising input order, the small-signal run first,
    with the crossing of compression_db between two neighbours that are at most
    bracket_db apart, or NEAR_BRACKET_DB where one of them is within LOSS_TOLERANCE_DB
    of the crossing.

    measure(amplitude) gives the wanted output in dBm. Where the crossing is bracketed,
    the next level comes from a secant on the logarithm of the gain loss, held inside the
    bracket; from one side only, from a square law.
    """
    small = (20 * np.log10(small_signal_v), measure(small_signal_v))
    points = [small]
    ceiling = 20 * np.log10(MAX_AMPLITUDE_V)
    level = start_dbm - (small[1] - small[0])

    for _ in range(max_runs):
        level = float(min(max(level, small[0] + 1.0), ceiling))
        points = sorted(points + [(level, measure(10 ** (level / 20)))])
        losses = [loss_db(points, point) for point in points]
        above = next((index for index in range(1, len(points)) if losses[index] >= compression_db), None)

        if above is not None and above > 1:
            low, high = points[above - 1], points[above]
            width = high[0] - low[0]
            nearest = min(compression_db - losses[above - 1], losses[above] - compression_db)
            if width <= bracket_db or (width <= NEAR_BRACKET_DB and nearest <= LOSS_TOLERANCE_DB):
                return points
            low_loss, high_loss = max(losses[above - 1], LEAST_LOSS_DB), losses[above]
            fraction = np.log(compression_db / low_loss) / np.log(high_loss / low_loss)
            level = low[0] + width * float(np.clip(fraction, 0.1, 0.9))
        elif above == 1:
            # Compressed already at the lowest search level: come down towards the target
            step = 10 * np.log10(compression_db / OVERSHOOT / losses[1])
            level = points[1][0] + max(step, -MAX_STEP_DB)
        else:
            if points[-1][0] >= ceiling:
                raise MeasurementError(f"the gain fell by only {losses[-1]:.3f} dB at {MAX_AMPLITUDE_V} V IF peak per side")
            step = MAX_STEP_DB
            if losses[-1] > LEAST_LOSS_DB:
                step = min(10 * np.log10(compression_db * OVERSHOOT / losses[-1]), MAX_STEP_DB)
            level = points[-1][0] + step

    tried = ", ".join(f"{10 ** (point[0] / 20) * 1e3:.4g} mV lost {loss_db(points, point):.3f} dB" for point in points[1:])
    raise MeasurementError(f"no two levels within {bracket_db} dB bracketed {compression_db} dB of compression "
                           f"in {max_runs} runs ({tried})")


def crossing_amplitude(points, compression_db=COMPRESSION_DB):
    """Open-circuit IF peak per side at OP1dB, on the same interpolation as the output level."""
    level = im3.op1db(points, compression_db) + compression_db + (points[0][0] - points[0][1])
    return 10 ** (level / 20)


# RUNS

def run_deck(folder, name, text, record):
    # Runs share the folder, so each writes its record under its own name
    if not re.search(rf"\b{re.escape(record)}\b", text):
        raise MeasurementError(f"the body never writes {record}")
    own = f"{name}.record"
    return compression.run(folder, name, re.sub(rf"\b{re.escape(record)}\b", own, text), own)


def device_entry(device, states):
    return {"path": device.path, "cell": device.cell, "group": device.group, "nx": device.nx,
            "collector": device.collector, "base": device.base, "emitter": device.emitter,
            **{state: values[device.path] for state, values in states.items()}}


def measure(folder, header, netlist, root, body=BODY, single_tone_body=SINGLE_TONE_BODY, jobs=1):
    """Rest run, OP1dB search and the run at the IF of OP1dB, as a summary."""
    try:
        body_text = Path(body).read_text()
        single_tone_text = Path(single_tone_body).read_text()
    except OSError as error:
        raise MeasurementError(f"a body can't be read: {error}") from None

    circuit = Circuit()
    circuit.read(netlist)
    circuit.read_text(body_text.replace("$ROOT", str(root)), folder)
    devices = circuit.devices()
    if not devices:
        raise MeasurementError(f"no npn13G2 is reached from the instances of {body}")
    vectors = probes(devices)

    def card_run(name, amplitude, span_s):
        text = compression.compose(body_text, {"if_amplitude": amplitude}, header, netlist, root, f"BALIX card range, {name}")
        path = run_deck(folder, name, insert_probes(text, vectors), RECORD)
        return path, extremes(path, devices, span_s)

    def single(amplitude):
        text = compression.compose(single_tone_text, {"if_amplitude": amplitude}, header, netlist, root,
                                   f"BALIX card range, OP1dB search at {amplitude * 1e3:.4g} mV")
        path = run_deck(folder, f"op1db_{len(runs) + 1}", text, compression.RECORD)
        wanted = post.conversion(path)[0]["wanted_dbm"]
        runs.append([amplitude, wanted])
        print(f"single tone {amplitude * 1e3:.4g} mV: wanted {wanted:.3f} dBm", file=sys.stderr)
        return wanted

    runs = []
    with concurrent.futures.ThreadPoolExecutor(max(1, min(jobs, 2))) as pool:
        rest = pool.submit(card_run, "rest", 0.0, REST_SPAN_S)
        if jobs < 2:
            rest.result()
        points = search(single)
        _, rest_states = rest.result()

    peak_path, peak_states = card_run("peak", crossing_amplitude(points), PEAK_SPAN_S)
    return summarize(devices, points, runs, rest_states, peak_path, peak_states)


def summarize(devices, points, runs, rest_states, peak_path, peak_states):
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "limits": {"ic_per_nx_ma": IC_LIMIT_MA_PER_NX, "vce_min_v": VCE_MIN_V, "vce_max_v": VCE_MAX_V},
        "op1db_dbm": im3.op1db(points),
        "if_amplitude_v": crossing_amplitude(points),
        "peak_wanted_dbm": post.conversion(peak_path)[0]["wanted_dbm"],
        "single_tone": runs,
        "devices": [device_entry(device, {"rest": rest_states, "peak": peak_states}) for device in devices],
    }


def report(summary):
    """Lines for stderr: the device behind each figure and every device outside the card."""
    lines = []
    for state in STATES:
        _, devices = state_figures(summary["devices"], state)
        lines += [f"{name} is {path}" for name, path in devices.items()]
        for entry in summary["devices"]:
            if not entry[state]["inside"]:
                lines.append(f"{state}: {entry['path']} ({entry['group']}, nx={entry['nx']:g}) is outside the card: "
                             + ", ".join(excess(entry[state])))
    return lines


def excess(state):
    """How far a state lies outside the card, in words."""
    words = []
    outside = state["outside"]
    if "ic_per_nx_ma" in outside:
        words.append(f"ic {outside['ic_per_nx_ma']:.3f} mA per Nx over {IC_LIMIT_MA_PER_NX:g} mA at Vce {state['vce_at_ic_max_v']:.3f} V")
    if "vce_low_v" in outside:
        words.append(f"Vce {outside['vce_low_v'] * 1e3:.1f} mV under {VCE_MIN_V:g} V at ic {state['ic_at_vce_min_ma']:.3f} mA")
    if "vce_high_v" in outside:
        words.append(f"Vce {outside['vce_high_v'] * 1e3:.1f} mV over {VCE_MAX_V:g} V")
    return words


# RECORDED TABLE

def group_rows(summaries):
    """(label, {corner: text}) rows of the recorded table."""
    def devices_of(summary, name):
        return [entry for entry in summary.get("devices", []) if entry["group"] == name]

    def outside_of(summary, name, state):
        """Count of a group's devices outside the card and the worst excess of each kind, or None."""
        entries = [entry for entry in devices_of(summary, name) if entry[state]["outside"]]
        if not entries:
            return None
        amounts = {}
        for entry in entries:
            for key, value in entry[state]["outside"].items():
                amounts[key] = max(value, amounts.get(key, 0.0))
        words = []
        if "ic_per_nx_ma" in amounts:
            words.append(f"ic +{amounts['ic_per_nx_ma']:.3f} mA/Nx")
        if "vce_low_v" in amounts:
            words.append(f"Vce -{amounts['vce_low_v'] * 1e3:.0f} mV")
        if "vce_high_v" in amounts:
            words.append(f"Vce +{amounts['vce_high_v'] * 1e3:.0f} mV")
        return f"{len(entries)}, {', '.join(words)}"

    def number(value, digits):
        return "" if value is None else f"{value:.{digits}f}"

    rows = [("OP1dB (dBm)", lambda s: number(s.get("op1db_dbm"), 2)),
            ("open-circuit IF peak per side at OP1dB (mV)", lambda s: number(s["if_amplitude_v"] * 1e3 if "if_amplitude_v" in s else None, 1)),
            ("wanted in the OP1dB run (dBm)", lambda s: number(s.get("peak_wanted_dbm"), 2))]
    names = [name for name in GROUPS if any(devices_of(summary, name) for summary in summaries.values())]
    names += sorted({entry["group"] for summary in summaries.values() for entry in summary.get("devices", [])} - set(names))
    for name in names:
        for state, label in (("rest", "at rest"), ("peak", "at OP1dB")):
            def highest(summary, name=name, state=state):
                entries = devices_of(summary, name)
                return number(max(entry[state]["ic_per_nx_max_ma"] for entry in entries) if entries else None, 3)

            def vce(summary, name=name, state=state):
                entries = devices_of(summary, name)
                if not entries:
                    return ""
                return (f"{min(entry[state]['vce_min_v'] for entry in entries):.3f} to "
                        f"{max(entry[state]['vce_max_v'] for entry in entries):.3f}")

            rows.append((f"{name}, highest ic per Nx {label} (mA)", highest))
            rows.append((f"{name}, Vce {label} (V)", vce))
    for state, label in (("rest", "at rest"), ("peak", "at OP1dB")):
        rows.append((f"devices outside the card {label}", lambda s, state=state: str(
            sum(bool(entry[state]["outside"]) for entry in s["devices"])) if "devices" in s else ""))
        for name in names:
            if any(outside_of(summary, name, state) for summary in summaries.values()):
                rows.append((f"{name} outside {label}", lambda s, name=name, state=state: outside_of(s, name, state)
                             or ("none" if "devices" in s else "")))
    return [(label, {corner: value(summary) for corner, summary in summaries.items()}) for label, value in rows]


def table(summaries):
    corners = list(summaries)
    rows = [[label, *(values[corner] for corner in corners)] for label, values in group_rows(summaries)]
    return im3.rst_table(["Figure", *corners], rows)


def record(folder, corners, document, heading):
    """Replace the table under heading in the document by the summaries in folder/CORNER."""
    summaries = {}
    for corner in corners:
        path = Path(folder) / corner / SUMMARY
        try:
            summaries[corner] = json.loads(path.read_text())
        except FileNotFoundError:
            summaries[corner] = {}
            print(f"{path} is missing, so {corner} is left blank", file=sys.stderr)
        except (OSError, json.JSONDecodeError) as error:
            raise MeasurementError(f"{path} can't be read: {error}") from None
        if summaries[corner] and not isinstance(summaries[corner].get("devices"), list):
            raise MeasurementError(f"{path} lists no devices")
    im3.replace_table(document, heading, table(summaries))
    return summaries


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balix_meas.card")
    sub = parser.add_subparsers(dest="action")
    compression.bench_arguments(parser)
    parser.add_argument("--body", default=str(BODY))
    parser.add_argument("--single-tone-body", default=str(SINGLE_TONE_BODY))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, at most 2")
    compression.record_parser(sub, "card.json", "npn13G2 card range (make card)")
    options = parser.parse_args(argv)

    try:
        if options.action == "record":
            record(options.folder, options.corners.split(","), options.document, options.heading)
            return 0

        folder, header, netlist = compression.bench_paths(options)
        summary = measure(folder, header, netlist, Path.cwd(), options.body, options.single_tone_body, options.jobs)
        (folder / SUMMARY).write_text(json.dumps(summary, indent=1))
        values = figures(summary)
        for line in report(summary):
            print(line, file=sys.stderr)
        post.print_figures(values)
    except (MeasurementError, OSError) as error:
        print(f"card failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
