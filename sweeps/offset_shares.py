#!/usr/bin/env python3
"""Input offset sigma at 0.5 V and VDD - 0.5 V at tt, with mismatch on one device group at a time."""

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sweeps import characterise  # noqa: E402
from tester import kit, trim  # noqa: E402

# Device groups. A row picks devices of one subcircuit by instance name, by gate net (the extracted input
# stage names its devices X0, X1, ...) or as the kit resistors in series with a named device's source.
# Every kit device that no row picks falls in the group "rest".
GROUPS = (
    ("pairs", "rutlev_input", "gate", "INP"),
    ("pairs", "rutlev_input", "gate", "INM"),
    ("mirror", "rutlev_sum", "name", "XN1"),
    ("mirror", "rutlev_sum", "name", "XN2"),
    ("mirror", "rutlev_sum", "source", "XN1"),
    ("mirror", "rutlev_sum", "source", "XN2"),
    ("sources", "rutlev_sum", "name", "XP1"),
    ("sources", "rutlev_sum", "name", "XP2"),
    ("sources", "rutlev_sum", "source", "XP1"),
    ("sources", "rutlev_sum", "source", "XP2"),
)
REST = "rest"
TOTAL = "total"
TITLES = {
    "pairs": "Input pairs",
    "mirror": "Summing mirror",
    "sources": "Summing sources",
    REST: "Everything else",
    TOTAL: "Every device",
}

CORNER = "tt"
SAMPLES = 50
JOBS = 2
LEVEL_NAMES = ("low", "high")
KIT_PREFIX = "sky130_fd_pr__"

# sign-off run of signoff/rutlev.toml at commit 61c4b61, extracted input stage, each sample trimmed on its own
SIGNOFF_COMMIT = "61c4b61"
SIGNOFF_SIGMA_MV = {"low": 2.78, "high": 2.31}

# a wrapped netlist with mismatch off against the plain one, and a seed run twice
QUIET_TOLERANCE_MV = 1e-3
REPEAT_TOLERANCE_MV = 1e-6

WORK = ROOT / "build" / "offset_shares"
DOC = ROOT / "doc" / "offset.md"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OFFSET_LINE = re.compile(rf"offset ({NUMBER}) ({NUMBER})")
TOKEN = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")

# the openloop bench's servo holds OUT at VDD/2 with INP at the level; the code is applied, never searched
DECK = """* rutlev input offset, mismatch on {group}, seed {seed}
{header}
.option seed={seed}
.include {netlist}

VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc {trim[0]}
VTRIM1 trim1 0 dc {trim[1]}
VTRIM2 trim2 0 dc {trim[2]}
VTRIM3 trim3 0 dc {trim[3]}
VIN vin 0 dc {vdd_half}
RIN vin inp 1k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
CL out 0 2p

VLEVEL level 0 dc {vdd_half}
VCORRECTION correction 0 dc 0
BERR err 0 V = v(out) - 0.5 * v(vdd)
RSERVO err slow 1e9
CSERVO slow 0 1
BSERVO servo 0 V = v(level) + v(slow) + v(correction)
RSERVOOUT servo inm 1

.control
foreach offset_level {levels}
  alter vin dc = $offset_level
  alter vlevel dc = $offset_level

  * first pass reads the offset, second pass cancels it so OUT sits at VDD/2
  alter vcorrection dc = 0
  op
  let offset_correction = v(out) - {vdd_half}
  alter vcorrection dc = $&offset_correction
  op

  * a failed op falls back to a transient and leaves OUT at a rail
  let offset_out_error = abs(v(out) - {vdd_half})
  let offset_servo_error = abs(v(inm) - v(servo))
  let offset_idd = -i(vsupply)
  let offset_vos = 1000 * (v(inm) - v(inp))
  if offset_out_error > 0.01 | offset_servo_error > 1e-3 | offset_idd < 100e-6 | offset_idd > 600e-6
    echo "offset: operating point off at $offset_level V"
  else
    echo "offset $offset_level $&offset_vos"
  end
  destroy all
end
.endc
.end
"""


class OffsetError(RuntimeError):
    pass


@dataclasses.dataclass
class Device:
    subckt: str
    name: str
    nodes: list
    model: str
    params: list
    line: int

    @property
    def key(self):
        return self.subckt, self.name.lower()

    @property
    def is_fet(self):
        return "fet" in self.model

    @property
    def is_resistor(self):
        return "__res_" in self.model


# netlist reading

def logical_lines(text):
    """Lines with continuations joined and inline comments dropped; comment lines kept as they are."""
    lines = []
    last = None
    for raw in text.splitlines():
        if raw.lstrip().startswith("*"):
            lines.append(raw)
            continue
        body = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        if body.startswith("+"):
            if last is None:
                raise OffsetError(f"continuation with nothing to continue: {raw!r}")
            lines[last] += " " + body[1:].strip()
            continue
        lines.append(body)
        last = len(lines) - 1
    return lines


def tokens(line):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def read_netlist(lines):
    """Kit devices as Device records, and each subcircuit's ports, all names in lower case."""
    devices = []
    ports = {}
    subckt = ""
    for index, line in enumerate(lines):
        words = tokens(line)
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckt = words[1].lower()
            ports[subckt] = {word.lower() for word in words[2:] if "=" not in word}
        elif head.startswith(".ends"):
            subckt = ""
        elif head.startswith("x"):
            named = [position for position, word in enumerate(words) if "=" in word]
            model_at = named[0] - 1 if named else len(words) - 1
            model = words[model_at].lower()
            if not model.startswith(KIT_PREFIX):
                continue
            if model_at < 2:
                raise OffsetError(f"kit device without nodes: {line!r}")
            params = []
            for word in words[model_at + 1:]:
                if "=" not in word:
                    raise OffsetError(f"unparsed parameter {word!r} in {line!r}")
                params.append(tuple(word.split("=", 1)))
            devices.append(Device(subckt, words[0], [node.lower() for node in words[1:model_at]], model,
                                  params, index))
    return devices, ports


def source_resistors(device, devices, ports):
    """Kit resistors in series with a device's source, followed through nets that join only resistors."""
    local = [other for other in devices if other.subckt == device.subckt]
    found = []
    seen = set()
    nets = [device.nodes[2]]
    while nets:
        net = nets.pop()
        if net in seen or net in ports.get(device.subckt, set()):
            continue
        seen.add(net)
        if net != device.nodes[2] and any(other.is_fet and net in other.nodes for other in local):
            continue
        for resistor in local:
            if resistor.is_resistor and net in resistor.nodes[:2] and resistor not in found:
                found.append(resistor)
                nets += [node for node in resistor.nodes[:2] if node != net]
    return found


def assign(devices, ports, groups=GROUPS):
    """Group of every kit device, {(subckt, name): group}; a row that finds nothing it must find raises."""
    chosen = {}

    def take(device, group, row):
        held = chosen.get(device.key)
        if held not in (None, group):
            raise OffsetError(f"{device.subckt} {device.name} is in both {held} and {group} ({row})")
        chosen[device.key] = group

    for row in groups:
        group, subckt, kind, value = row
        subckt, value = subckt.lower(), value.lower()
        if group in (REST, TOTAL):
            raise OffsetError(f"{group} is not a group a row can name")
        if subckt not in ports:
            raise OffsetError(f"no subcircuit {subckt} for {row}")
        local = [device for device in devices if device.subckt == subckt]
        if kind == "name":
            matches = [device for device in local if device.name.lower() == value]
            if not matches:
                raise OffsetError(f"no kit device {value.upper()} in {subckt} for {row}")
        elif kind == "gate":
            matches = [device for device in local if device.is_fet and device.nodes[1] == value]
            if not matches:
                raise OffsetError(f"no transistor with its gate on {value.upper()} in {subckt} for {row}")
        elif kind == "source":
            owners = [device for device in local if device.name.lower() == value and device.is_fet]
            if not owners:
                raise OffsetError(f"no transistor {value.upper()} in {subckt} for {row}")
            matches = source_resistors(owners[0], devices, ports)
        else:
            raise OffsetError(f"unknown selector {kind!r} in {row}")
        for device in matches:
            take(device, group, row)

    return {device.key: chosen.get(device.key, REST) for device in devices}


def group_names(groups=GROUPS):
    names = []
    for group, *_ in groups:
        if group not in names:
            names.append(group)
    return names + [REST]


# netlist rewrite

def wrapper_text(name, model, ports, params, switch):
    nodes = " ".join(f"p{index}" for index in range(1, ports + 1))
    defaults = " ".join(f"{param}=1" for param in params)
    passed = " ".join(f"{param}={{{param}}}" for param in params)
    return [f".subckt {name} {nodes} {defaults}".rstrip(), f".param MC_MM_SWITCH={switch}",
            f"X1 {nodes} {model} {passed}".rstrip(), f".ends {name}"]


def rewrite(text, loud):
    """The netlist with every kit device in a wrapper, with mismatch on for the keys in loud, off elsewhere.

    A device outside any wrapper draws its mismatch in a different order when others are wrapped, so every
    device is wrapped and the same seed gives each device the same draw in every group's run.
    """
    lines = logical_lines(text)
    devices, _ = read_netlist(lines)
    wrappers = {}
    body = list(lines)
    for device in devices:
        switch = 1 if device.key in loud else 0
        names = tuple(param.lower() for param, _ in device.params)
        signature = (switch, device.model, len(device.nodes), names)
        if signature not in wrappers:
            mode = "loud" if switch else "quiet"
            wrappers[signature] = f"{mode}_{device.model[len(KIT_PREFIX):]}_{len(wrappers) + 1}"
        values = " ".join(f"{param}={value}" for param, value in device.params)
        body[device.line] = f"{device.name} {' '.join(device.nodes)} {wrappers[signature]} {values}".rstrip()
    head = ["* mismatch wrappers: loud keeps the kit's mismatch, quiet sets MC_MM_SWITCH to 0"]
    for (switch, model, ports, names), name in wrappers.items():
        head += wrapper_text(name, model, ports, names, switch)
    return "\n".join(head + body) + "\n"


def circuit_text(folder):
    """The whole buffer as kit.circuit writes it, with its block files inlined."""
    lines = []
    for line in kit.circuit(folder).read_text().splitlines():
        if not line.lower().startswith(".include"):
            lines.append(line)
            continue
        path = pathlib.Path(line.split(None, 1)[1].strip().strip('"'))
        if not path.is_file():
            raise OffsetError(f"no netlist file {path}")
        block = path.read_text()
        if re.search(r"^\s*\.(include|lib)\b", block, re.IGNORECASE | re.MULTILINE):
            raise OffsetError(f"{path} includes another file, which the rewrite does not follow")
        lines += [f"* from {path}"] + block.splitlines()
    return "\n".join(lines) + "\n"


# runs and logs

def read_log(path, levels):
    """{level name: offset in mV} from one run's log; a missing, garbled or short log raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise OffsetError(f"missing run log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if line.startswith("offset:"):
            raise OffsetError(f"{path}: {line}")
        if not line.startswith("offset "):
            continue
        match = OFFSET_LINE.fullmatch(line)
        if not match:
            raise OffsetError(f"{path}: garbled line {line!r}")
        level = float(match.group(1))
        names = [name for name, value in levels.items() if abs(value - level) < 1e-6]
        if not names:
            raise OffsetError(f"{path}: offset at {level:g} V, which is not a level of this run")
        if names[0] in found:
            raise OffsetError(f"{path}: offset at {level:g} V printed twice")
        found[names[0]] = float(match.group(2))
    for name, value in levels.items():
        if name not in found:
            raise OffsetError(f"{path}: no offset at {value:g} V")
    return found


def trim_voltages(code, vdd):
    if not 0 <= code < trim.CODES:
        raise OffsetError(f"code {code} is not a trim code")
    return [vdd * ((code >> bit) & 1) for bit in range(4)]


def deck(header, netlist, group, seed, code, vdd, levels):
    return DECK.format(header=header.rstrip("\n"), netlist=netlist, group=group, seed=seed,
                       trim=trim_voltages(code, vdd), vdd=vdd, vdd_half=vdd / 2,
                       levels=" ".join(f"{levels[name]:g}" for name in LEVEL_NAMES))


def mismatch_header(header):
    """The corner's header with the kit's mismatch switched on."""
    if header.count("MC_MM_SWITCH=0") != 1:
        raise OffsetError("the kit header does not set MC_MM_SWITCH=0 exactly once")
    return header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")


def without_mismatch(header):
    """The header with the kit's mismatch scaled to nothing, which the loud wrappers cannot override."""
    if header.count("mismatch_factor=1") != 1:
        raise OffsetError("the kit header does not set mismatch_factor=1 exactly once")
    return header.replace("mismatch_factor=1", "mismatch_factor=0")


def run_one(job):
    header, netlist, group, seed, code, vdd, levels, folder = job
    kit.run(deck(header, netlist, group, seed, code, vdd, levels), folder, name="offset.sp")
    return read_log(pathlib.Path(folder) / "offset.log", levels)


def run_all(jobs, workers):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_one, jobs))


def tt_code(header, folder):
    """The production trim's code on the nominal circuit, as tester/trim.py finds it."""
    netlist = kit.circuit(folder)
    table, code = trim.parse(kit.run(trim.deck(header, netlist), folder, name="trim.sp"))
    if trim.choose(table) != code:
        raise OffsetError(f"ngspice chose code {code}, the rule in tester/trim.py gives {trim.choose(table)}")
    if code < 0:
        raise OffsetError("the trim found no code with three bandwidths")
    return code


# statistics

def sigma(values):
    """Sample standard deviation (n - 1), as sign-off takes it over its samples."""
    if len(values) < 2:
        raise OffsetError(f"a sigma needs two samples or more, not {len(values)}")
    return statistics.stdev(values)


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def summarise(results, groups):
    """Mean and sigma of every group at each level, {group: {level: (mean, sigma)}}; equal samples raise."""
    table = {}
    for group in groups:
        table[group] = {}
        for level in LEVEL_NAMES:
            values = [sample[level] for sample in results[group]]
            if len(set(values)) < len(values):
                raise OffsetError(f"{group} at the {level} level: two samples gave the same offset")
            table[group][level] = (statistics.fmean(values), sigma(values))
    return table


def residual(results, groups, nominal):
    """RMS over the samples of the total's departure from the sum of the groups' departures (mV).

    Departures are taken from the nominal offset, which every group's run holds once.
    """
    out = {}
    for level in LEVEL_NAMES:
        errors = [total[level] - nominal[level]
                  - sum(results[group][index][level] - nominal[level] for group in groups)
                  for index, total in enumerate(results[TOTAL])]
        out[level] = math.sqrt(statistics.fmean(error * error for error in errors))
    return out


# document

def by_block(devices, membership, group):
    """{subcircuit: [instance names]} of one group, in netlist order."""
    blocks = {}
    for device in devices:
        if membership[device.key] == group:
            blocks.setdefault(device.subckt, []).append(device.name)
    return blocks


def describe(devices, membership, group):
    blocks = by_block(devices, membership, group)
    if sum(len(names) for names in blocks.values()) <= 6:
        return "; ".join(f"{', '.join(names)} of {block}" for block, names in blocks.items())
    return ", ".join(f"{len(names)} in {block}" for block, names in blocks.items())


def document(context):
    c = context
    low, high = (f"{c['levels'][name]:g} V" for name in LEVEL_NAMES)
    table = c["table"]
    groups = c["groups"]
    count = c["samples"]
    rss_row = {level: rss([table[group][level][1] for group in groups]) for level in LEVEL_NAMES}
    total = {level: table[TOTAL][level] for level in LEVEL_NAMES}
    signoff = SIGNOFF_SIGMA_MV
    commit = c["commit"] + (" with uncommitted changes" if c["dirty"] else "")
    if c["code_found"]:
        code_source = "the code that the production trim of tester/trim.py chooses for the nominal circuit at tt"
    else:
        code_source = "the code given with --code"
    repeat = ("gives the same offsets to every printed digit" if c["repeat_error"] == 0
              else f"gives offsets within {c['repeat_error']:.1e} mV of the first run")
    lines = [
        f"<!-- Generated by sweeps/offset_shares.py ({c['command']}) in ngspice. Do not edit by hand. -->",
        "",
        "# Input offset by device group",
        "",
        "Rutlev's input offset comes from the threshold mismatch of its transistors and the value mismatch of "
        "its poly resistors. Each group of devices reaches the input with its own weight. A current mismatch in "
        "the summing stage, for example, is divided by the pair's gm on its way to the input. This page gives "
        "the share of each group in the offset sigma of the specification's two stretch rows, offset_sigma_low "
        f"(input {low}) and offset_sigma_high (input VDD − 0.5 V), each of which must stay within 3 mV.",
        "",
        "## Method",
        "",
        f"For each group we run {count} mismatch samples (seeds 1 to {count}) of the whole buffer at tt, "
        f"{c['temp']:g} °C and {c['vdd']:g} V, with mismatch on in that group only, and read the offset as "
        "1000 × (V(INM) − V(INP)) while the openloop bench's servo holds OUT at VDD/2 with INP at the level. "
        "Every kit device is placed in a small wrapper subcircuit whose own MC_MM_SWITCH turns its mismatch on "
        "or off, and because every device is wrapped in every run, a seed gives each device the same draw in "
        f"each group's run. Every sample holds code {c['code']}, {code_source}, whereas sign-off trims each "
        "sample on its own.",
        "",
        f"The figures come from `{c['command']}` at commit {commit}, with {kit.VIEW}.",
        "",
        "## Results",
        "",
        f"| Group | Devices | Sigma at {low} (mV) | Sigma at {high} (mV) | Mean at {low} (mV) "
        f"| Mean at {high} (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for group in groups:
        row = table[group]
        lines.append(f"| {TITLES.get(group, group)} | {describe(c['devices'], c['membership'], group)} "
                     f"| {row['low'][1]:.2f} | {row['high'][1]:.2f} | {row['low'][0]:+.2f} | {row['high'][0]:+.2f} |")
    lines += [
        f"| Root-sum-square of the groups | | {rss_row['low']:.2f} | {rss_row['high']:.2f} | | |",
        f"| {TITLES[TOTAL]} | all {len(c['devices'])} kit devices | {total['low'][1]:.2f} | {total['high'][1]:.2f} "
        f"| {total['low'][0]:+.2f} | {total['high'][0]:+.2f} |",
        "",
        "The groups draw independently, so their variances add and the root-sum-square of their sigmas "
        "estimates the total's. A seed gives the same draws in every run, so each sample's total can also be "
        "set against the sum of its groups, each taken from the nominal offset. The RMS of that difference is "
        f"{c['residual']['low']:.3f} mV at {low} and {c['residual']['high']:.3f} mV at {high}, which is how far "
        "the offset strays from a linear sum of its parts.",
        "",
        f"Without mismatch the buffer's offset is {c['nominal']['low']:+.3f} mV at {low} and "
        f"{c['nominal']['high']:+.3f} mV at {high}. The standard error of a mean over {count} samples is the "
        f"sigma divided by {math.sqrt(count):.2f}, and that of a sigma is about "
        f"{100 / math.sqrt(2 * (count - 1)):.0f} % of it.",
        "",
        "## Against sign-off",
        "",
        f"The sign-off run of signoff/rutlev.toml at commit {SIGNOFF_COMMIT} (input stage extracted, each sample trimmed "
        f"on its own) gave {signoff['low']:.2f} mV at {low} and {signoff['high']:.2f} mV at {high}. The total "
        f"here is {total['low'][1]:.2f} mV and {total['high'][1]:.2f} mV, or "
        f"{100 * total['low'][1] / signoff['low']:.0f} % and {100 * total['high'][1] / signoff['high']:.0f} % "
        "of the sign-off figures. Besides the held code, the draws differ, because the wrappers change the "
        "order in which ngspice hands out a seed's random numbers, so the two runs are separate sets of "
        "samples of one spread.",
        "",
        "## Checks",
        "",
        "Every run of the command checks its own method and stops on a miss:",
        "",
        "- the netlist with every device wrapped and its mismatch off, and the one with every device wrapped "
        "and the kit's mismatch_factor at 0, give the offsets of the plain netlist with the kit's switch off, "
        f"within {c['quiet_error']:.1e} mV at both levels",
        f"- seed 1 of the total, run a second time, {repeat}",
        "- no two samples of a group give the same offset, so every seed reaches the draw",
        "- every sample's operating point holds OUT within 10 mV of VDD/2, the servo within 1 mV, and the "
        "supply current between 100 µA and 600 µA, as the openloop bench checks its own",
        "",
        "## Devices in each group",
        "",
        "The table at the top of sweeps/offset_shares.py sets the groups. It picks devices by instance name in "
        "the schematic, by gate net in the extracted input stage (whose devices are Magic's X0, X1, ...), and "
        "as the kit resistors in series with a named device's source. Every other kit device falls in the last "
        "group.",
        "",
        "| Group | Devices |",
        "|---|---|",
    ]
    for group in groups:
        blocks = by_block(c["devices"], c["membership"], group)
        if group == REST:
            shown = ", ".join(f"{len(names)} in {block}" for block, names in blocks.items())
        else:
            shown = "; ".join(f"{block} {', '.join(names)}" for block, names in blocks.items())
        lines.append(f"| {TITLES.get(group, group)} | {shown} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, help="hold this trim code instead of trimming the nominal circuit")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"seeds 1 to N (default {SAMPLES})")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once, 1 or {JOBS}")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--doc", help=f"where the page goes (default {DOC.relative_to(ROOT)} for a full run, "
                        "the work folder otherwise)")
    args = parser.parse_args(argv)
    work = pathlib.Path(args.work).resolve()
    full = args.code is None and args.samples == SAMPLES
    doc = pathlib.Path(args.doc) if args.doc else (DOC if full else work / "offset.md")

    try:
        if not 1 <= args.jobs <= JOBS:
            raise OffsetError(f"--jobs must be 1 to {JOBS}")
        if args.samples < 2:
            raise OffsetError("--samples must be 2 or more")
        commit, dirty = characterise.git_state()
        entry = kit.corner(CORNER)
        vdd = float(entry["vdd"])
        levels = {"low": 0.5, "high": vdd - 0.5}
        plain_header = kit.corner_header(CORNER)
        header = mismatch_header(plain_header)
        print(f"offset-shares: {kit.VIEW}", flush=True)

        # netlists
        folder = work / "netlists"
        text = circuit_text(folder)
        devices, ports = read_netlist(logical_lines(text))
        membership = assign(devices, ports)
        groups = group_names()
        loud_sets = {group: {key for key, owner in membership.items() if owner == group} for group in groups}
        loud_sets[TOTAL] = set(membership)
        loud_sets["quiet"] = set()
        netlists = {}
        for group, loud in loud_sets.items():
            netlists[group] = folder / f"rutlev_{group}.sp"
            netlists[group].write_text(rewrite(text, loud))
        for group in groups:
            count = sum(1 for owner in membership.values() if owner == group)
            print(f"offset-shares: {group}: {count} kit devices", flush=True)

        # code
        if args.code is None:
            code = tt_code(plain_header, work / "trim")
            print(f"offset-shares: tt trims to code {code}", flush=True)
        else:
            code = args.code
            trim_voltages(code, vdd)
            print(f"offset-shares: code {code} given", flush=True)

        # checks
        checks = [(plain_header, kit.circuit(work / "check_plain"), "nothing, plain netlist", 1, code, vdd,
                   levels, work / "check_plain"),
                  (header, netlists["quiet"], "nothing, every device quiet", 1, code, vdd, levels,
                   work / "check_quiet"),
                  (without_mismatch(header), netlists[TOTAL], "nothing, every device loud with mismatch_factor 0",
                   1, code, vdd, levels, work / "check_loud"),
                  (header, netlists[TOTAL], TOTAL, 1, code, vdd, levels, work / "check_repeat")]
        plain, quiet, loud, repeat = run_all(checks, args.jobs)
        quiet_error = max(abs(run[level] - plain[level]) for run in (quiet, loud) for level in LEVEL_NAMES)
        if quiet_error > QUIET_TOLERANCE_MV:
            raise OffsetError(f"a wrapped netlist with mismatch off is {quiet_error:.3g} mV off the plain one")

        # samples
        seeds = range(1, args.samples + 1)
        jobs = [(header, netlists[group], group, seed, code, vdd, levels, work / group / f"seed_{seed}")
                for group in [TOTAL] + groups for seed in seeds]
        values = run_all(jobs, args.jobs)
        results = {group: values[index * len(seeds):(index + 1) * len(seeds)]
                   for index, group in enumerate([TOTAL] + groups)}
        repeat_error = max(abs(repeat[level] - results[TOTAL][0][level]) for level in LEVEL_NAMES)
        if repeat_error > REPEAT_TOLERANCE_MV:
            raise OffsetError(f"seed 1 gave offsets {repeat_error:.3g} mV apart in two runs")
        table = summarise(results, groups + [TOTAL])
    except (OffsetError, trim.TrimError, characterise.CharacteriseError, kit.KitError, OSError) as error:
        print(f"offset-shares: {error}", file=sys.stderr)
        return 1

    departure = residual(results, groups, plain)
    command = "make offset-shares" if full else "python3 sweeps/offset_shares.py " + " ".join(argv or sys.argv[1:])
    context = {"levels": levels, "table": table, "groups": groups, "samples": args.samples, "code": code,
               "code_found": args.code is None, "temp": float(entry["temp"]), "vdd": vdd, "commit": commit,
               "dirty": dirty, "command": command, "devices": devices, "membership": membership,
               "nominal": plain, "residual": departure, "quiet_error": quiet_error,
               "repeat_error": repeat_error}
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(document(context))

    print(f"{'group':>8}  {'sigma low':>9}  {'sigma high':>10}  {'mean low':>8}  {'mean high':>9}  (mV)")
    for group in groups + [TOTAL]:
        row = table[group]
        print(f"{group:>8}  {row['low'][1]:>9.3f}  {row['high'][1]:>10.3f}  {row['low'][0]:>+8.3f}  "
              f"{row['high'][0]:>+9.3f}")
    print(f"{'rss':>8}  " + "  ".join(f"{rss([table[g][level][1] for g in groups]):>{width}.3f}"
                                      for level, width in (("low", 9), ("high", 10))))
    print(f"{'nominal':>8}  {plain['low']:>9.3f}  {plain['high']:>10.3f}  offset without mismatch")
    print(f"{'linear':>8}  {departure['low']:>9.3f}  {departure['high']:>10.3f}  "
          "RMS of the total less the sum of the groups")
    print(f"offset-shares: sign-off total {SIGNOFF_SIGMA_MV['low']:.2f} and {SIGNOFF_SIGMA_MV['high']:.2f} mV; "
          f"wrote {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
