#!/usr/bin/env python3
"""Operating point of every MOS device of the buffer at the headroom cases, written to doc/headroom.md."""

import argparse
import concurrent.futures
import dataclasses
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sweeps import characterise  # noqa: E402
from tester import kit, trim  # noqa: E402

DOC = ROOT / "doc" / "headroom.md"
WORK = ROOT / "build" / "headroom"
JOBS = 2

# kit transistors: model, label and polarity; each wraps one BSIM4 device named m<model>
MOS = {
    "sky130_fd_pr__nfet_g5v0d10v5": ("nfet", 1),
    "sky130_fd_pr__pfet_g5v0d10v5": ("pfet", -1),
    "sky130_fd_pr__nfet_05v0_nvt": ("native", 1),
}
PASSIVE_PREFIXES = ("sky130_fd_pr__res_", "sky130_fd_pr__cap_")

# bench instance and the nets its ports land on
TOP = "x1"
TOP_NETS = {"vdd": "vdd", "vss": "0", "inp": "inp", "inm": "inm", "out": "out",
            "trim0": "trim0", "trim1": "trim1", "trim2": "trim2", "trim3": "trim3", "en": "vdd"}

# operating-point sanity, as in the openloop bench
OUT_TOLERANCE = 0.01
SERVO_TOLERANCE = 1e-3
IDD_RANGE = (100e-6, 600e-6)
VDD_TOLERANCE = 1e-4

# the model's intrinsic vgs and vds against the node voltages, which differ by under 1 mV of series drop
TERMINAL_TOLERANCE = 0.005
TERMINAL_RELATIVE = 0.01

BOUND = 0.1


@dataclasses.dataclass(frozen=True)
class Case:
    key: str
    number: int
    corner: str
    input_label: str
    input_level: tuple
    target_label: str
    target_level: tuple

    def level(self, vdd):
        return self.input_level[0] * vdd + self.input_level[1]

    def target(self, vdd):
        return self.target_level[0] * vdd + self.target_level[1]


# input levels and OUT targets, as a fraction of VDD plus an offset
ZERO = (0.0, 0.0)
HALF = (0.5, 0.0)
FULL = (1.0, 0.0)
TOP_OF_SWING = (1.0, -0.25)
BOTTOM_OF_SWING = (0.0, 0.2)

LOW_INPUT_CORNERS = ("fast_hot", "ff_hot_low_supply", "slow_cold", "ss_low_passives", "tt")
MID_INPUT_CORNERS = ("fast_hot", "ff_high_passives", "ff_hot_low_supply", "slow_cold", "ss_low_passives", "tt")
BOTTOM_CORNERS = ("fast_hot", "ss_low_passives", "tt")
CASES = tuple(Case(f"low_{corner}", 1, corner, "0 V", ZERO, "VDD/2", HALF) for corner in LOW_INPUT_CORNERS) + (
    Case("high_slow_cold", 2, "slow_cold", "VDD", FULL, "VDD/2", HALF),
    Case("high_ss_low_passives", 2, "ss_low_passives", "VDD", FULL, "VDD/2", HALF),
    Case("swing_fast_hot", 3, "fast_hot", "VDD/2", HALF, "VDD - 0.25 V", TOP_OF_SWING),
) + tuple(Case(f"mid_{corner}", 4, corner, "VDD/2", HALF, "VDD/2", HALF) for corner in MID_INPUT_CORNERS) + tuple(
    Case(f"bottom_{corner}", 5, corner, "0.2 V", BOTTOM_OF_SWING, "0.2 V", BOTTOM_OF_SWING)
    for corner in BOTTOM_CORNERS)
LOW_INPUT = tuple(case.key for case in CASES if case.number == 1)
HIGH_INPUT = tuple(case.key for case in CASES if case.number == 2)
MID_INPUT = tuple(case.key for case in CASES if case.number == 4)
BOTTOM = tuple(case.key for case in CASES if case.number == 5)


@dataclasses.dataclass(frozen=True)
class Select:
    """Devices of one block instance, by name or by kind and gate net."""
    block: str
    names: tuple = ()
    kind: str = ""
    gates: tuple = ()
    drains: tuple = ()

    def matches(self, device):
        if device.instance[0].lower() != self.block.lower():
            return False
        if self.names:
            return device.instance[-1].lower() in {name.lower() for name in self.names}
        if self.drains and not {net.lower() for net in (device.nets[0], device.nets[2])} & {
                drain.lower() for drain in self.drains}:
            return False
        return device.kind == self.kind and device.nets[1].lower() in {gate.lower() for gate in self.gates}


@dataclasses.dataclass(frozen=True)
class Row:
    node: str
    rule: str
    cases: tuple
    select: Select


# headroom rows, each judged on the worst of its devices
ROWS = (
    Row("PD1, PD2", "summing mirror above saturation", LOW_INPUT, Select("XSUM", names=("XN1", "XN2"))),
    Row("PD1, PD2", "P pair above saturation", LOW_INPUT, Select("XIN", kind="pfet", gates=("INP", "INM"))),
    Row("O1", "NMOS cascode above saturation", LOW_INPUT, Select("XSUM", names=("XN3",))),
    Row("N pair", "N pair above saturation", HIGH_INPUT, Select("XIN", kind="nfet", gates=("INP", "INM"))),
    Row("Output load", "PMOS load above saturation", ("swing_fast_hot",), Select("XOUT", names=("XP1",))),
    Row("PS", "P tail above saturation", MID_INPUT, Select("XIN", kind="pfet", gates=("VBPT",), drains=("PS",))),
    Row("OUT", "output driver above saturation", BOTTOM, Select("XOUT", names=("XN1",))),
)


# the power-down devices, which are off or fully on while EN is high
EN_DEVICES = {
    ("rutlev_bias", "XENP"): "EN inverter, at a rail",
    ("rutlev_bias", "XENN"): "EN inverter, at a rail",
    ("rutlev_bias", "XSUE"): "EN switch, triode when on",
    ("rutlev_out", "XSZ"): "EN switch, triode when on",
    ("rutlev_out", "XCLAMP"): "overload clamp, off while O1 runs",
}
EN_CLAMPS = {"rutlev_bias": ("XKBP", "XKPC", "XKCP", "XKBN", "XKCN"), "rutlev_out": ("XKO1", "XKBO")}


def by_design(device):
    """Why a device may sit in triode in normal operation, or None."""
    name = device.instance[-1].upper()
    if device.block == "rutlev_bias" and name in ("XS1", "XS3"):
        return "start-up sense, triode once the bias runs"
    if (device.block, name) in EN_DEVICES:
        return EN_DEVICES[(device.block, name)]
    if name in EN_CLAMPS.get(device.block, ()):
        return "EN clamp, off while EN is high"
    if device.block != "rutlev_input" or device.kind != "nfet":
        return None
    drain, gate, source = (net.upper() for net in device.nets)
    if gate == "VBNT" and "T" in (drain, source):
        return "N tail, triode until the N pair is nearly on"
    if (gate.startswith("TRIM") or gate == "VDD") and "T" in (drain, source):
        return "trim switch, triode when on"
    return None


PARAMETERS = ("id", "vgs", "vds", "vdsat", "vth")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CASE_LINE = re.compile(rf"hr_case (\w+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})")
DEVICE_LINE = re.compile(rf"hr_device (\w+) (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})")
NODE_LINE = re.compile(rf"hr_node (\w+) (\S+) ({NUMBER})")


class HeadroomError(RuntimeError):
    pass


# netlist reading

@dataclasses.dataclass(frozen=True)
class Device:
    instance: tuple
    block: str
    model: str
    width: str
    length: str
    nets: tuple
    nodes: tuple

    @property
    def name(self):
        return ".".join(self.instance)

    @property
    def kind(self):
        return MOS[self.model][0]

    @property
    def polarity(self):
        return MOS[self.model][1]

    @property
    def spice(self):
        return "m." + ".".join((TOP,) + self.instance).lower() + ".m" + self.model


def logical_lines(path, seen=()):
    """Lines of a netlist with continuations joined, comments dropped and includes read in place."""
    path = pathlib.Path(path).resolve()
    if path in seen:
        raise HeadroomError(f"{path} includes itself")
    if not path.is_file():
        raise HeadroomError(f"no netlist file {path}")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(" $ ")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise HeadroomError(f"{path}: continuation without a line")
            lines[-1] += " " + text[1:].strip()
            continue
        lines.append(text.strip())
    result = []
    for line in lines:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("\"'")
            result += logical_lines(path.parent / target, seen + (path,))
        else:
            result.append(line)
    return result


def subcircuits(lines):
    """Every subcircuit's ports and body, by lower-case name."""
    found = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise HeadroomError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if not current:
                raise HeadroomError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(words)
    if current:
        raise HeadroomError(f"subcircuit {current[0]} has no .ends")
    return found


def instance_parts(words):
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return positional[1:-1], positional[-1], params


def walk(found, name, instance, nets):
    """MOS devices under one subcircuit, and its dummies (drain, gate and source on one net)."""
    ports, body = found[name]
    devices, dummies = [], []
    for words in body:
        element = words[0][0].lower()
        if element == "m":
            raise HeadroomError(f"{name}: bare MOS {words[0]}; only kit transistors are read")
        if element != "x":
            continue
        terminals, model, params = instance_parts(words)
        path = instance + (words[0],)
        if model.lower() in found:
            inner_ports = found[model.lower()][0]
            if len(inner_ports) != len(terminals):
                raise HeadroomError(f"{'.'.join(path)}: {len(terminals)} nets for {len(inner_ports)} ports")
            inner = {port.lower(): resolve(net, nets, path[:-1]) for port, net in zip(inner_ports, terminals)}
            more, more_dummies = walk(found, model.lower(), path, inner)
            devices += more
            dummies += more_dummies
        elif model in MOS:
            if len(terminals) != 4 or "w" not in params or "l" not in params:
                raise HeadroomError(f"{'.'.join(path)}: a kit transistor needs d g s b, w and l")
            drain, gate, source = terminals[:3]
            device = Device(path, name, model, params["w"], params["l"], (drain, gate, source),
                            tuple(resolve(net, nets, instance) for net in (drain, gate, source)))
            if drain.lower() == gate.lower() == source.lower():
                dummies.append(device)
            else:
                devices.append(device)
        elif not model.lower().startswith(PASSIVE_PREFIXES):
            raise HeadroomError(f"{'.'.join(path)}: unknown model {model}")
    return devices, dummies


def resolve(net, nets, instance):
    """A block's net as ngspice names it at the top: a port takes its parent's net."""
    net = net.lower()
    if net in nets:
        return nets[net]
    if net == "0":
        return "0"
    return ".".join((TOP,) + tuple(part.lower() for part in instance) + (net,))


def devices(circuit):
    """MOS devices and dummies of the rutlev subcircuit in the written circuit, in netlist order."""
    found = subcircuits(logical_lines(circuit))
    if "rutlev" not in found:
        raise HeadroomError(f"{circuit} has no rutlev subcircuit")
    ports = [port.lower() for port in found["rutlev"][0]]
    if sorted(ports) != sorted(TOP_NETS):
        raise HeadroomError(f"rutlev ports {ports} are not {sorted(TOP_NETS)}")
    mos, dummies = walk(found, "rutlev", (), dict(TOP_NETS))
    if not mos:
        raise HeadroomError(f"{circuit}: no MOS device in rutlev")
    return mos, dummies


# deck and its output

BENCH = """
VSUPPLY vdd 0 dc {{vdd}}
VTRIM0 trim0 0 dc {trim0}
VTRIM1 trim1 0 dc {trim1}
VTRIM2 trim2 0 dc {trim2}
VTRIM3 trim3 0 dc {trim3}
VIN inp 0 dc 0
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev

* bench servo: INM = level + (OUT - target) + correction, a unity DC loop like the openloop bench's
VLEVEL level 0 dc 0
VTARGET target 0 dc 0
VCORRECTION correction 0 dc 0
BSERVO servo 0 V = v(level) + v(out) - v(target) + v(correction)
RSERVO servo inm 1
"""


def readout(key, mos):
    """Control lines that print every device's values and every node it touches."""
    lines = []
    for device in mos:
        lines += [f"let hr_{name} = @{device.spice}[{name}]" for name in PARAMETERS]
        values = " ".join(f"$&hr_{name}" for name in PARAMETERS)
        lines.append(f'echo "hr_device {key} {device.spice} {values}"')
    for node in sorted({node for device in mos for node in device.nodes if node != "0"}):
        lines += [f"let hr_node = v({node})", f'echo "hr_node {key} {node} $&hr_node"']
    return lines


def deck(corner, cases, code, circuit, mos):
    """One run at one corner: both operating points of each case, then every device and node."""
    vdd = kit.corner(corner)["vdd"]
    bits = {f"trim{bit}": vdd * ((code >> bit) & 1) for bit in range(4)}
    lines = [f"* headroom at {corner}, code {code}", kit.corner_header(corner).rstrip("\n"),
             f".include {pathlib.Path(circuit).resolve()}", BENCH.format(**bits), ".control"]
    for case in cases:
        level, target = case.level(vdd), case.target(vdd)
        lines += [f"* {case.key}",
                  f"alter vin dc = {level:.6f}", f"alter vlevel dc = {level:.6f}",
                  f"alter vtarget dc = {target:.6f}", "alter vcorrection dc = 0",
                  "op",
                  f"let hr_correction = v(out) - {target:.6f}",
                  "set hr_correction_value = $&hr_correction",
                  "alter vcorrection dc = $hr_correction_value",
                  "op",
                  "let hr_vdd = v(vdd)", "let hr_out = v(out)", "let hr_inm = v(inm)",
                  "let hr_servo = v(servo)", "let hr_idd = -i(vsupply)",
                  f'echo "hr_case {case.key} $&hr_vdd $&hr_out $&hr_inm $&hr_servo $&hr_idd '
                  '$hr_correction_value"']
        lines += readout(case.key, mos)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(output, cases, mos):
    """Case checks, raw device values and node voltages of every case; anything missing or garbled raises."""
    keys = {case.key for case in cases}
    names = {device.spice for device in mos}
    nodes = {node for device in mos for node in device.nodes if node != "0"}
    result = {key: {"case": None, "devices": {}, "nodes": {}} for key in keys}
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith("hr_"):
            continue
        for pattern, kind in ((CASE_LINE, "case"), (DEVICE_LINE, "devices"), (NODE_LINE, "nodes")):
            match = pattern.fullmatch(line)
            if match:
                break
        else:
            raise HeadroomError(f"unparsable line: {line!r}")
        key = match.group(1)
        if key not in keys:
            raise HeadroomError(f"unexpected case in {line!r}")
        entry = result[key]
        if kind == "case":
            if entry["case"] is not None:
                raise HeadroomError(f"{key}: two case lines")
            values = [float(match.group(index)) for index in range(2, 8)]
            entry["case"] = dict(zip(("vdd", "out", "inm", "servo", "idd", "correction"), values))
            continue
        name = match.group(2)
        if name not in (names if kind == "devices" else nodes):
            raise HeadroomError(f"{key}: unexpected {kind[:-1]} {name}")
        if name in entry[kind]:
            raise HeadroomError(f"{key}: {name} printed twice")
        if kind == "devices":
            entry[kind][name] = tuple(float(match.group(index)) for index in range(3, 8))
        else:
            entry[kind][name] = float(match.group(3))
    for key, entry in result.items():
        if entry["case"] is None:
            raise HeadroomError(f"{key}: no case line")
        for kind, expected in (("devices", names), ("nodes", nodes)):
            missing = sorted(expected - set(entry[kind]))
            if missing:
                raise HeadroomError(f"{key}: no value for {len(missing)} {kind}, first {missing[0]}")
    return result


# checks and margins

def check_case(case, values, vdd):
    """Operating-point sanity: a failed op falls back to a transient in ngspice and lands elsewhere."""
    target = case.target(vdd)
    problems = []
    if abs(values["vdd"] - vdd) > VDD_TOLERANCE:
        problems.append(f"VDD {values['vdd']:.4f} V, corner {vdd:g} V")
    if abs(values["out"] - target) > OUT_TOLERANCE:
        problems.append(f"OUT {values['out']:.4f} V, target {target:.4f} V")
    if abs(values["inm"] - values["servo"]) > SERVO_TOLERANCE:
        problems.append(f"INM {values['inm']:.4f} V, servo {values['servo']:.4f} V")
    if not IDD_RANGE[0] <= values["idd"] <= IDD_RANGE[1]:
        problems.append(f"supply current {1e6 * values['idd']:.1f} uA")
    if problems:
        raise HeadroomError(f"{case.key}: operating point off ({', '.join(problems)})")


def check_terminals(device, raw, nodes):
    """The model's vgs and vds against its node voltages; this also catches a PMOS sign convention change."""
    voltage = {node: nodes.get(node, 0.0) for node in device.nodes}
    drain, gate, source = (voltage[node] for node in device.nodes)
    expected = {"vgs": device.polarity * (gate - source), "vds": device.polarity * (drain - source)}
    for name, value in zip(("vgs", "vds"), raw[1:3]):
        if abs(value - expected[name]) > TERMINAL_TOLERANCE + TERMINAL_RELATIVE * abs(expected[name]):
            raise HeadroomError(f"{device.name}: ngspice {name} {value:.4f} V, nodes give {expected[name]:.4f} V")


@dataclasses.dataclass(frozen=True)
class Point:
    device: Device
    current: float
    vgs: float
    vds: float
    vdsat: float
    vth: float
    margin: float
    swapped: bool


def point(device, raw):
    """Operating point oriented by conduction, in the device's own signs (negative for a PMOS).

    ngspice gives id, vgs, vds and vdsat of a PMOS with the NMOS sign, and vgs and vds from the source as
    written. Magic writes drain and source in either order, so a negative vds means they act the other way.
    """
    current, vgs, vds, vdsat, vth = raw
    swapped = vds < 0
    if swapped:
        vgs, vds = vgs - vds, -vds
    margin = vds - vdsat
    sign = device.polarity
    return Point(device, sign * current, sign * vgs, sign * vds, sign * vdsat, sign * vth, margin, swapped)


def worst(points, select):
    """The selected device with the smallest margin."""
    chosen = [entry for entry in points if select.matches(entry.device)]
    if not chosen:
        raise HeadroomError(f"no device matches {select}")
    return min(chosen, key=lambda entry: entry.margin)


def summary(results, bound=BOUND):
    """One line for each row and case: its worst device, margin and verdict."""
    lines = []
    for row in ROWS:
        for key in row.cases:
            if key not in results:
                raise HeadroomError(f"no results for case {key}")
            entry = worst(results[key]["points"], row.select)
            lines.append({"row": row, "case": results[key]["case"], "point": entry, "met": entry.margin >= bound})
    return lines


# runs

def trimmed_code(corner, folder):
    """The production trim on the transistors at a corner, with tester/trim.py's deck and rule."""
    netlist = kit.circuit(folder)
    output = kit.run(trim.deck(kit.corner_header(corner), netlist), folder, name="trim.sp")
    table, code = trim.parse(output)
    if trim.choose(table) != code:
        raise HeadroomError(f"{corner}: ngspice chose code {code}, the rule gives {trim.choose(table)}")
    if code < 0:
        raise HeadroomError(f"{corner}: the trim found no code")
    return code, trim.spreads(table)[code]


def run_corner(corner, cases, code, folder):
    """The trim unless a code is given, then one run with every case of the corner."""
    folder = pathlib.Path(folder)
    spread = None
    if code is None:
        code, spread = trimmed_code(corner, folder / "trim")
    circuit = kit.circuit(folder)
    mos, dummies = devices(circuit)
    output = kit.run(deck(corner, cases, code, circuit, mos), folder, name="headroom.sp")
    parsed = parse(output, cases, mos)
    vdd = kit.corner(corner)["vdd"]
    results = {}
    for case in cases:
        entry = parsed[case.key]
        check_case(case, entry["case"], vdd)
        points = []
        for device in mos:
            raw = entry["devices"][device.spice]
            check_terminals(device, raw, entry["nodes"])
            points.append(point(device, raw))
        results[case.key] = {"case": case, "values": entry["case"], "points": points}
    return {"corner": corner, "code": code, "spread": spread, "results": results, "dummies": dummies}


# document

def volts(value):
    return f"{value:.4f}"


def condition(corner):
    entry = kit.corner(corner)
    passives = entry.get("res", "typical")
    passives = "typical passives" if passives == "typical" else f"{passives} passives"
    return f"{entry['process']}, {passives}, {entry['temp']:g} °C, {entry['vdd']:g} V"


def case_title(case):
    return f"Case {case.number} at {case.corner}: input {case.input_label}, OUT at {case.target_label}"


def device_label(device):
    if device.block == "rutlev_input":
        return f"{device.name} ({device.nets[0]}, {device.nets[1]}, {device.nets[2]})"
    return device.name


def document(runs, code_given, state):
    commit, dirty = state
    corners = {run["corner"]: run for run in runs}
    results = {key: value for run in runs for key, value in run["results"].items()}
    lines = ["<!-- Generated by sweeps/headroom.py (make headroom) in ngspice, rutlev_input extracted from its "
             "layout, the other blocks schematic with wire loads. Do not edit by hand. -->", "",
             "# Headroom", ""]
    add = lines.append
    add("The summing stage stacks the NMOS mirror and its cascode under O1, which sits only one driver Vgs "
        "above ground, and the P pair's drains PD1 and PD2 sit on the mirror. With the input at 0 V the P pair "
        "carries the whole signal, so this is where the stack has the least room. With the input at VDD/2 the P "
        "tail has the least room that it has while the P pair alone carries the signal, and with OUT at 0.2 V the "
        "output driver has the least room inside the output range. Each row of the summary must "
        f"keep its devices at least {BOUND:g} V above their Vdsat in its cases. We hold OUT at its target with a "
        "bench servo on INM, as the openloop bench does, and read the operating point of every MOS device of "
        "the buffer from ngspice.")
    add("")
    add(f"All figures come from `make headroom` (sweeps/headroom.py) at commit {commit}"
        f"{' with local changes' if dirty else ''}, with rutlev_input extracted from its layout (Magic, "
        "capacitance only) and rutlev_bias, rutlev_sum and rutlev_out as schematic with wire loads.")
    add("")

    add("## Cases")
    add("")
    add("Each case runs at its corner's own process, passives, temperature and supply, with that corner's "
        "trim code. The servo sets INM to the input level plus OUT's error from its target, and a second "
        f"operating point cancels the offset. A case fails the run unless OUT is within {1e3 * OUT_TOLERANCE:g} "
        f"mV of its target and the supply current lies between {1e6 * IDD_RANGE[0]:g} uA and "
        f"{1e6 * IDD_RANGE[1]:g} uA, because ngspice falls back to a transient when an operating point fails.")
    add("")
    add("| Case | Corner | Conditions | Input | OUT target | Code | OUT (V) | Supply current (uA) | INM - INP (mV) |")
    add("|---|---|---|---|---|---|---|---|---|")
    for case in CASES:
        values = results[case.key]["values"]
        vdd = kit.corner(case.corner)["vdd"]
        offset = 1e3 * (values["inm"] - case.level(vdd))
        add(f"| {case.number} | {case.corner} | {condition(case.corner)} | {case.input_label} | "
            f"{case.target_label} ({case.target(vdd):.3f} V) | {corners[case.corner]['code']} | "
            f"{values['out']:.4f} | {1e6 * values['idd']:.1f} | {offset:.2f} |")
    add("")
    if code_given is None:
        levels = ", ".join(f"{level:g} V" for level in trim.LEVELS[:-1]) + f" and {trim.LEVELS[-1]:g} V"
        add("Each code is the production trim's choice on the transistors at that corner: tester/trim.py's deck "
            f"measures the closed-loop bandwidth at {levels} for every code at 27 °C and 3.3 V with "
            f"the corner's process and passives, and keeps the code of least spread, where spreads within "
            f"{trim.TIE:g} of the least count as a tie that goes to the higher code.")
        add("")
        add("| Corner | Code | Spread |")
        add("|---|---|---|")
        for run in runs:
            add(f"| {run['corner']} | {run['code']} | {100 * run['spread']:.3f} % |")
    else:
        add(f"Every case ran at code {code_given}, given with `--code {code_given}`. No trim was run, so the "
            "codes are not the corners' trimmed codes.")
    add("")

    add("## Summary")
    add("")
    add("Each row takes its device with the smallest margin. Devices of the drawn input stage are named by "
        "Magic (X0, X1, ...), so their drain, gate and source nets follow the name.")
    add("")
    add("| Node | Must hold | Case | Device | Margin (V) | Bound (V) | Result |")
    add("|---|---|---|---|---|---|---|")
    verdicts = summary(results)
    for line in verdicts:
        case = line["case"]
        add(f"| {line['row'].node} | {line['row'].rule} | {case.number} at {case.corner} | "
            f"{device_label(line['point'].device)} | {volts(line['point'].margin)} | {BOUND:g} | "
            f"{'met' if line['met'] else 'missed'} |")
    add("")
    missed = sum(not line["met"] for line in verdicts)
    if missed:
        add(f"{missed} of the {len(verdicts)} lines miss the bound.")
    else:
        add(f"All {len(verdicts)} lines meet the bound.")
    add("")
    add("The P tail is degenerated, and it leaves saturation as the input rises toward the crossover. That knee "
        "starts the P pair's hand-over, so the P tail cannot stay saturated up to the N pair's turn-on. Where "
        "the knee falls against the N pair's turn-on at every corner, and what it costs in flatness, is in the "
        "tail knee record (`make tail-knee`). The output driver's row marks where it leaves saturation at the "
        "bottom of the output range, which the datasheet sets by the open-loop gain.")
    add("")

    add("## Reading the tables")
    add("")
    add("The margin is |vds| - |vdsat|, so it is positive in saturation for both polarities. Currents and "
        "voltages carry the device's own sign, negative for a PMOS. vgs and vds are the model's intrinsic "
        "values, checked against the node voltages. Magic writes a device's drain and source in either "
        "order, so where the current flows the other way (marked with *) the two nets are swapped in the "
        "table and vgs and vds are taken from the terminal that acts as the source. W and L are in um, per "
        "device as the netlist gives them. A device that carries no current, such as a trim unit that is "
        "switched out, shows whatever margin its floating nets give it. The note column names the devices "
        "that sit in triode by design: the N tail below the crossover, the trim switches that are on, the "
        "start-up sense devices and the switches of the EN pin, and the EN clamps, which are off.")
    add("")
    dummies = runs[0]["dummies"]
    if dummies:
        groups = {}
        for device in dummies:
            groups.setdefault((device.block, device.kind, device.nets[0]), []).append(device.name)
        parts = [f"{len(names)} {kind} on {net} in {block}" for (block, kind, net), names in groups.items()]
        add("The dummies, whose drain, gate and source share one net, carry no current and are left out: "
            + ", ".join(parts) + ".")
        add("")

    add("## Operating points")
    for case in CASES:
        add("")
        add(f"### {case_title(case)}")
        add("")
        add("| Device | Model | W | L | Drain | Gate | Source | id (uA) | vgs (V) | vth (V) | vds (V) | vdsat (V) "
            "| Margin (V) | Note |")
        add("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
        for entry in results[case.key]["points"]:
            device = entry.device
            drain, gate, source = device.nets
            if entry.swapped:
                drain, source = f"{source} *", f"{drain} *"
            add(f"| {device.name} | {device.kind} | {device.width} | {device.length} | {drain} | {gate} | "
                f"{source} | {1e6 * entry.current:.3f} | {volts(entry.vgs)} | {volts(entry.vth)} | "
                f"{volts(entry.vds)} | {volts(entry.vdsat)} | {volts(entry.margin)} | {by_design(device) or ''} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, choices=range(16), metavar="N",
                        help="use this trim code at every corner and skip the trims")
    parser.add_argument("--strict", action="store_true", help="exit non-zero when a headroom row is missed")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)
    work = pathlib.Path(args.work).resolve()
    started = time.monotonic()

    corners = list(dict.fromkeys(case.corner for case in CASES))
    try:
        state = characterise.git_state()
        print(f"headroom: {kit.VIEW}", flush=True)
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            futures = [pool.submit(run_corner, corner, [case for case in CASES if case.corner == corner],
                                   args.code, work / corner) for corner in corners]
            runs = [future.result() for future in futures]
        for run in runs:
            found = "given" if args.code is not None else f"trimmed, spread {100 * run['spread']:.3f} %"
            print(f"{run['corner']}: code {run['code']} ({found})")
            for key, result in run["results"].items():
                values = result["values"]
                print(f"  {key}: OUT {values['out']:.4f} V, supply {1e6 * values['idd']:.1f} uA, "
                      f"{len(result['points'])} devices")
        lines = summary({key: value for run in runs for key, value in run["results"].items()})
        text = document(runs, args.code, state)
    except (HeadroomError, kit.KitError, trim.TrimError, characterise.CharacteriseError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    missed = 0
    for line in lines:
        entry, case = line["point"], line["case"]
        verdict = "met" if line["met"] else "MISSED"
        missed += not line["met"]
        print(f"{line['row'].node}, {line['row'].rule}, case {case.number} at {case.corner}: "
              f"{device_label(entry.device)} margin {entry.margin:.4f} V, bound {BOUND:g} V, {verdict}")
    pathlib.Path(args.doc).write_text(text)
    print(f"wrote {args.doc} in {time.monotonic() - started:.0f} s; {missed} of {len(lines)} summary lines missed")
    return 1 if missed and args.strict else 0


if __name__ == "__main__":
    sys.exit(main())
