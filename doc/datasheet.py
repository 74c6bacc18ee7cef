#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the sign-off run, the characterisation and the tester runs."""

import csv
import hashlib
import json
import math
import pathlib
import re
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import bench  # noqa: E402
from tester import trim  # noqa: E402
from sweeps import characterise  # noqa: E402

RUN = ROOT / "build" / "signoff" / "rutlev"
CHARACTERISATION = ROOT / "build" / "datasheet" / "characterise.json"
GDS = ROOT / "build" / "gds" / "rutlev_input.gds"
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "rutlev.limits.toml"
CONFIG = ROOT / "signoff" / "rutlev.toml"
CORNERS = ("tt", "slow_cold", "fast_hot", "ss_low_passives", "ff_high_passives", "ff_hot_low_supply")
PLOT_CORNERS = ("tt", "slow_cold", "fast_hot")
SAMPLES = 50
UGB_HEADER = ["level_v", "transistor_ugb_mhz", "model_ugb_mhz"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODEL_LINES = {
    "code": re.compile(r"^code = (-?\d+)$"),
    "spread_pct": re.compile(rf"^spread = ({NUMBER}) %$"),
    "c_n": re.compile(rf"^c_n = ({NUMBER}) V$"),
    "gm_ratio": re.compile(rf"^gm_ratio = ({NUMBER})$"),
}
VERDICT = re.compile(rf"^verdict: (pass|FAIL), gm ratio ({NUMBER}) at code (\d+) is (within|above) ({NUMBER})$")
EXTRACTED_VIEW = "rutlev_input extracted from its layout, the other blocks schematic with estimated wire loads"
# the project's own rows of the sign-off configuration that the datasheet prints, with the figure of each
PROJECT_ROWS = {
    "enable_off_current": "enable.idd_off_ua",
    "enable_out_leakage": "enable.out_leak_na",
    "enable_out_capacitance": "enable.out_cap_pf",
    "enable_wake_up": "enable.wake_us",
    "overload_recovery": "overload.recovery_low_ns",
    "model_follower_error": "model.follow_err_mv",
}
PLOTS = {"gm": "datasheet_gm.png", "loop": "datasheet_loop.png", "step": "datasheet_step.png",
         "model": "datasheet_model_ugb.png"}


class DatasheetError(RuntimeError):
    pass


def sha256(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not finite")
    return value


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return path.read_text()


# sign-off run

def stale_inputs(inputs, root=ROOT):
    """Files of a run's inputs map that are missing or changed since it ran."""
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError("the run records no inputs")
    changed = []
    for name, digest in inputs.items():
        path = root / name
        if not path.is_file():
            changed.append(f"{name} (missing)")
        elif sha256(path) != digest:
            changed.append(name)
    return changed


def read_report(run=RUN, root=ROOT):
    try:
        report = json.loads(read_text(run / "report.json"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"report.json is garbled: {error}") from None
    for key in ("version", "verdict", "inputs"):
        if key not in report:
            raise DatasheetError(f"report.json has no {key}")
    changed = stale_inputs(report["inputs"], root)
    if changed:
        raise DatasheetError("the sign-off run is stale, these inputs changed since it ran: " + ", ".join(changed))
    return report


def read_values(path):
    """Rows of the sign-off values.csv as (row, where, value, unit)."""
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"values.csv header is {rows[0] if rows else 'missing'}, not {VALUES_HEADER}")
    values = []
    for row in rows[1:]:
        if len(row) != len(VALUES_HEADER):
            raise DatasheetError(f"values.csv: garbled row {row}")
        values.append((row[0], row[1], number(row[2], f"values.csv {row[0]} at {row[1]}"), row[3]))
    if not values:
        raise DatasheetError("values.csv holds no values")
    return values


def read_table(path):
    """Rows of the sign-off table.md as dicts keyed by its header."""
    lines = [line for line in read_text(path).splitlines() if line.startswith("|")]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER:
        raise DatasheetError(f"table.md header is not {TABLE_HEADER}")
    rows = []
    for row in cells[2:]:
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"table.md: garbled row {row}")
        rows.append(dict(zip(TABLE_HEADER, row)))
    return rows


def specs():
    limits = tomllib.loads(read_text(LIMITS))
    return limits["spec"]


def project_specs(path=CONFIG, wanted=PROJECT_ROWS):
    """The project's own rows that the datasheet prints, in the order given. A row that is missing, reads
    another figure or has no limit raises."""
    found = {entry.get("name"): entry for entry in tomllib.loads(read_text(path)).get("spec", [])}
    result = []
    for name, figure in wanted.items():
        if name not in found:
            raise DatasheetError(f"{pathlib.Path(path).name} has no row {name}")
        spec = found[name]
        if spec.get("figure") != figure:
            raise DatasheetError(f"row {name} reads {spec.get('figure')}, not {figure}")
        if ("max" in spec) == ("min" in spec):
            raise DatasheetError(f"row {name} needs exactly one of max and min")
        if "about" not in spec:
            raise DatasheetError(f"row {name} has no about")
        result.append(spec)
    return result


def project_rows(specs, values, report, table_rows):
    """Values by corner of the project's rows. Each must have its figure in the report, equal to the worst of
    its values, and a status in the sign-off table."""
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError("report.json has no figures")
    status = {row["Row"]: row["Status"] for row in table_rows}
    rows = {}
    for spec in specs:
        name = spec["name"]
        if f"spec.{name}" not in figures:
            raise DatasheetError(f"the sign-off report has no figure for {name}")
        worst = number(figures[f"spec.{name}"], f"report.json spec.{name}")
        by_corner = row_values(spec, values)
        least, greatest = extremes(by_corner)
        expected = greatest if "max" in spec else least
        if abs(worst - expected) > 1e-6 * max(abs(worst), abs(expected)):
            raise DatasheetError(f"{name}: the report gives {worst:g}, its values {expected:g}")
        if not status.get(spec["about"]):
            raise DatasheetError(f"the sign-off table has no status for {name}")
        rows[name] = by_corner
    return rows


def corner_entries():
    entries = {}
    for path in (LIMITS, CONFIG):
        for entry in tomllib.loads(read_text(path)).get("corner", []):
            entries[entry["name"]] = entry
    missing = [name for name in CORNERS if name not in entries]
    if missing:
        raise DatasheetError(f"no corner {', '.join(missing)} in the configuration")
    return entries


def place(where):
    """Corner and condition of a values.csv place: 'tt ramp_us=1' gives ('tt', 'ramp_us=1')."""
    head = where.split(",")[0].strip()
    corner, _, condition = head.partition(" ")
    return corner, condition


def row_values(spec, values):
    """A row's values by corner, each a list of (condition, value); every corner it names must be there."""
    by_corner = {}
    for row, where, value, unit in values:
        if row == spec["name"]:
            corner, condition = place(where)
            by_corner.setdefault(corner, []).append((condition, value))
    if not by_corner:
        raise DatasheetError(f"the sign-off run has no value for {spec['name']}")
    # sign-off draws the mismatch samples of a row without corners at its first corner
    expected = spec.get("corners", ["tt"] if "samples" in spec else list(CORNERS))
    missing = [corner for corner in expected if corner not in by_corner]
    if missing:
        raise DatasheetError(f"{spec['name']} has no value at {', '.join(missing)}")
    return by_corner


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return f"at least {spec['min']:g}{unit}"


def extremes(by_corner):
    """Least and greatest value of a row over every corner and condition."""
    every = [value for entries in by_corner.values() for _, value in entries]
    return min(every), max(every)


# openloop logs

def read_openloop(path):
    """Trim code and openloop rows (level, gm, UGB, PM, gain, offset) of one run.log."""
    try:
        codes, rows = bench.openloop_rows(read_text(path))
    except bench.BenchError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if len(codes) != 1:
        raise DatasheetError(f"{path}: {len(codes)} code lines")
    if len(rows) < 67:
        raise DatasheetError(f"{path}: {len(rows)} openloop rows, fewer than the 67 levels")
    return codes[0], rows[:67]


def read_figure(text, name, what):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{what}: {name} printed {len(found)} times")
    return number(found[0], f"{what} {name}")


def offset_samples(run=RUN, count=SAMPLES):
    """Offsets at 0.5 V and VDD - 0.5 V of every mismatch sample at tt, in mV."""
    low, high = [], []
    for sample in range(1, count + 1):
        path = run / "spec" / "openloop" / f"tt_sample_{sample}" / "run.log"
        text = read_text(path)
        low.append(read_figure(text, "vos_lo_mv", f"sample {sample}"))
        high.append(read_figure(text, "vos_hi_mv", f"sample {sample}"))
    return low, high


def sigma(values):
    if len(values) < 2:
        raise DatasheetError("a sigma needs two samples")
    return statistics.stdev(values)


# tester and model

def read_trim(result, corner):
    """Code that tester/trim.py chose on the transistors; a failed run raises."""
    if result["exit"] != 0:
        raise DatasheetError(f"`{result['command']}` exited {result['exit']}: {result['stderr'].strip()[-300:]}")
    codes = re.findall(r"^code = (-?\d+)\s*$", result["stdout"], re.MULTILINE)
    if len(codes) != 1:
        raise DatasheetError(f"`{result['command']}` printed {len(codes)} code lines at {corner}")
    return int(codes[0])


def parse_model_trim(text):
    """Code, spread, N-pair centre, gm ratio and verdict that tester/trim.py --model prints last."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    found = {}
    for name, pattern in MODEL_LINES.items():
        matches = [pattern.match(line) for line in lines if pattern.match(line)]
        if len(matches) != 1:
            raise DatasheetError(f"the model trim printed {len(matches)} {name} lines")
        found[name] = int(matches[0].group(1)) if name == "code" else number(matches[0].group(1), name)
    verdicts = [VERDICT.match(line) for line in lines if line.startswith("verdict")]
    if len(verdicts) != 1 or verdicts[0] is None:
        raise DatasheetError("the model trim printed no verdict line in the expected form")
    verdict = verdicts[0]
    passed = verdict.group(1) == "pass"
    if passed != (verdict.group(4) == "within"):
        raise DatasheetError(f"the model trim's verdict contradicts itself: {verdict.group(0)!r}")
    if int(verdict.group(3)) != found["code"] or abs(float(verdict.group(2)) - found["gm_ratio"]) > 1e-9:
        raise DatasheetError("the model trim's verdict names another code or gm ratio")
    found.update({"passed": passed, "bar": float(verdict.group(5))})
    return found


def read_model_trim(result, corner):
    if result["exit"] not in (0, 1):
        raise DatasheetError(f"`{result['command']}` exited {result['exit']} at {corner}: "
                             f"{result['stderr'].strip()[-300:]}")
    found = parse_model_trim(result["stdout"])
    if found["passed"] != (result["exit"] == 0):
        raise DatasheetError(f"`{result['command']}` exited {result['exit']} on a {'pass' if found['passed'] else 'FAIL'}")
    return found


def read_ugb(path):
    """Input level, transistor UGB and model UGB of a model bench's ugb.csv."""
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != UGB_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(UGB_HEADER)}")
    table = []
    for row in rows[1:]:
        if len(row) != 3:
            raise DatasheetError(f"{path}: garbled row {row}")
        table.append(tuple(number(value, str(path)) for value in row))
    if len(table) < 5:
        raise DatasheetError(f"{path}: {len(table)} rows, too few for a sweep")
    return table


def ugb_error(table):
    """Largest model UGB error against the transistors, in percent."""
    return max(abs(model - transistor) / transistor * 100 for _, transistor, model in table)


# characterisation

def read_characterisation(path=CHARACTERISATION, root=ROOT):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"characterise.json is garbled: {error}") from None
    for key in ("inputs", "commit", "decks", "idd", "corner_idd", "trim"):
        if key not in data:
            raise DatasheetError(f"characterise.json has no {key}")
    changed = stale_inputs(data["inputs"], root)
    if changed:
        raise DatasheetError("the characterisation is stale, these inputs changed since it ran: " + ", ".join(changed))
    for deck, corners in [(deck, PLOT_CORNERS) for deck in characterise.DECKS] + \
            [(deck, CORNERS) for deck in characterise.CORNER_DECKS]:
        missing = [corner for corner in corners if corner not in data["decks"].get(deck, {})]
        if missing:
            raise DatasheetError(f"characterise.json has no {deck} run at {', '.join(missing)}")
    return data


def layout_size(path=GDS):
    """Width and height in um of the top cell's bounding box."""
    import klayout.db as db
    if not pathlib.Path(path).is_file():
        raise DatasheetError(f"missing {path}")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{path} has {len(tops)} top cells")
    box = tops[0].dbbox()
    return box.width(), box.height()


def git_commit():
    try:
        commit, dirty = characterise.git_state()
    except characterise.CharacteriseError as error:
        raise DatasheetError(str(error)) from None
    return commit + (" with local changes" if dirty else "")


# plots

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(plt, figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100, metadata={"Software": None})
    plt.close(figure)


def plot_gm(openloop, names):
    plt = _figure()
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner in PLOT_CORNERS:
        code, rows = openloop[corner]
        axes.plot([row[0] for row in rows], [row[1] for row in rows], label=f"{corner}, code {code}")
    axes.set_xlabel("input level (V)")
    axes.set_ylabel("gm (uS)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    _save(plt, figure, names["gm"])


def plot_loop(openloop, names):
    plt = _figure()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    for corner in PLOT_CORNERS:
        rows = openloop[corner][1]
        levels = [row[0] for row in rows]
        top.plot(levels, [row[2] for row in rows], label=corner)
        bottom.plot(levels, [row[3] for row in rows], label=corner)
    top.set_ylabel("UGB (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("input level (V)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.legend(fontsize=8)
    _save(plt, figure, names["loop"])


def plot_step(path, start, stop, names):
    import numpy as np
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4:
        raise DatasheetError(f"{path}: {table.shape} is not two waveforms")
    time, vin, out = table[:, 0], table[:, 1], table[:, 3]
    window = (time >= start - 20e-9) & (time <= start + 300e-9)
    final = np.interp(stop, time, out)
    plt = _figure()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    nanoseconds = 1e9 * (time[window] - start)
    top.plot(nanoseconds, vin[window], label="input")
    top.plot(nanoseconds, out[window], label="OUT")
    top.set_ylabel("V")
    top.legend(fontsize=8)
    bottom.plot(nanoseconds, 1e3 * (out[window] - final))
    for edge in (-0.5, 0.5):
        bottom.axhline(edge, color="grey", linestyle="--", linewidth=0.8)
    bottom.set_ylim(-5, 5)
    bottom.set_ylabel("OUT error (mV)")
    bottom.set_xlabel("time after the input step (ns)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    _save(plt, figure, names["step"])


def plot_model(ugb, names):
    plt = _figure()
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner in PLOT_CORNERS:
        table = ugb[corner]
        line = axes.plot([row[0] for row in table], [row[1] for row in table], label=f"{corner}, transistors")
        axes.plot([row[0] for row in table], [row[2] for row in table], linestyle="--",
                  color=line[0].get_color(), label=f"{corner}, model")
    axes.set_xlabel("input level (V)")
    axes.set_ylabel("UGB (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    _save(plt, figure, names["model"])


# document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def fmt(value, digits=3):
    """A figure with the given significant digits, without exponent for the usual ranges."""
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(0, digits - 1 - magnitude)
    return f"{value:.{decimals}f}"


def cell(entries):
    """One corner's values of a row: a plain value, or each condition's value."""
    if len(entries) == 1:
        return fmt(entries[0][1], 4)
    return ", ".join(f"{fmt(value, 4)} ({condition or 'nominal'})" for condition, value in entries)


def gather(run=RUN, characterisation=CHARACTERISATION):
    """Every input of the datasheet, read and checked; all failures are reported together."""
    errors = []
    data = {}

    def step(name, function, *args):
        try:
            data[name] = function(*args)
        except DatasheetError as error:
            errors.append(str(error))
        except (OSError, KeyError, ValueError, ImportError, tomllib.TOMLDecodeError) as error:
            errors.append(f"{name}: {type(error).__name__}: {error}")

    step("commit", git_commit)
    step("report", read_report, run)
    step("values", read_values, run / "spec" / "values.csv")
    step("table", read_table, run / "spec" / "table.md")
    step("specs", specs)
    step("project_specs", project_specs)
    step("corners", corner_entries)
    step("characterisation", read_characterisation, characterisation)
    for corner in CORNERS:
        step(f"openloop_{corner}", read_openloop, run / "spec" / "openloop" / corner / "run.log")
    step("offsets", offset_samples, run)
    step("size", layout_size)
    if not (DOC / "rutlev_input_layout.png").is_file():
        errors.append("missing doc/rutlev_input_layout.png (make layout-picture)")

    # rows of the sign-off table, the model row among them
    if "specs" in data and "values" in data:
        rows = {}
        for spec in data["specs"]:
            try:
                rows[spec["name"]] = row_values(spec, data["values"])
            except DatasheetError as error:
                errors.append(str(error))
        data["rows"] = rows
    if all(name in data for name in ("project_specs", "values", "report", "table")):
        step("project_rows", project_rows, data["project_specs"], data["values"], data["report"], data["table"])

    # codes from the tester, on the transistors and on the model
    if "characterisation" in data:
        trims = data["characterisation"]["trim"]
        for corner in CORNERS:
            step(f"trim_{corner}", read_trim, trims["transistors"].get(corner, {"exit": -1, "command": "tester/trim.py",
                                                                                 "stderr": "not run"}), corner)
            step(f"model_trim_{corner}", read_model_trim, trims["model"].get(corner, {
                "exit": -1, "command": "tester/trim.py --model", "stderr": "not run"}), corner)
        for corner in CORNERS:
            if corner not in data["characterisation"]["corner_idd"]:
                errors.append(f"characterise.json has no idd run at {corner}")
    for corner in PLOT_CORNERS:
        step(f"ugb_{corner}", read_ugb, run / "spec" / "model" / corner / "ugb.csv")

    # the sign-off sigma must be what its samples give
    if "offsets" in data and "rows" in data:
        for name, samples in zip(("offset_sigma_low", "offset_sigma_high"), data["offsets"]):
            recorded = data["rows"].get(name, {}).get("tt", [(None, None)])[0][1]
            if recorded is not None and abs(sigma(samples) - recorded) > 1e-6 * max(1.0, recorded):
                errors.append(f"{name}: the samples give {sigma(samples):.6g} mV, the sign-off run {recorded:.6g} mV")
    return data, errors


PINS = [
    ("VDD", "supply", "analog rail, 3.27 V to 3.33 V"),
    ("VSS", "supply", "ground and substrate"),
    ("INP", "input", "non-inverting input, 0 V to VDD"),
    ("INM", "input", "inverting input, tied to OUT on the chip"),
    ("OUT", "output", "buffer output, drives the ADC's 2 pF sampling capacitor"),
    ("TRIM0 to TRIM3", "input", "static trim code, 3.3 V CMOS levels, switching 1, 2, 4 and 8 diode units"),
    ("EN", "input", "enable, 3.3 V CMOS level. High turns the buffer on. Low turns it off, with no supply "
                    "current and OUT at high impedance"),
]


def compose(data, names):
    """The datasheet text from the gathered inputs."""
    commit = data["commit"]
    report = data["report"]
    character = data["characterisation"]
    decks = character["decks"]
    corners = data["corners"]
    signoff_run = (f"sign-off run build/signoff/rutlev (signoff {report['version']}, verdict {report['verdict']}), "
                   f"whose inputs match commit {commit}")
    char_run = (f"`make datasheet` at commit {character['commit']}{' with local changes' if character['dirty'] else ''}, "
                "extracted input stage")
    out = []
    add = out.append

    add("<!-- Generated by doc/datasheet.py (make datasheet). Do not edit by hand. -->")
    add("")
    add("# Rutlev datasheet")
    add("")
    add("Rutlev is a rail-to-rail-input unity-gain buffer for SKY130 that drives the 2 pF sampling capacitor of "
        "the chip's ADC from sensor nodes near either rail. Its input transconductance stays flat over the whole "
        "input range because a native diode under the NMOS pair shifts the level at which that pair turns on, so "
        "that it takes over where the PMOS pair leaves. The diode has 16 equal units, of which 1 + code are "
        "switched in by four static pins, and the code is set once in production.")
    add("")
    add(f"This datasheet is generated by `make datasheet` (doc/datasheet.py) at commit {commit}. Unless a figure "
        f"says otherwise it comes from transistor simulation in ngspice of the whole circuit with {EXTRACTED_VIEW}. "
        "Each section names the run that made its figures.")
    add("")

    add("## Pins")
    add("")
    add(table(["Pin", "Direction", "Function"], PINS))
    add("")
    add("With EN low the buffer draws no supply current and OUT is at high impedance, so two buffers can share "
        "one ADC input. The off-state current, leakage and capacitance of OUT and the wake-up time are rows of "
        "the electrical characteristics below.")
    add("")

    add("## Operating conditions")
    add("")
    add("Rutlev runs from 3.27 V to 3.33 V over 0 °C to 70 °C, on the kit's 5 V devices only, with OUT tied to "
        "INM and a 2 pF load. Every figure is taken after the production trim. The corners are these.")
    add("")
    rows = []
    for name in CORNERS:
        entry = corners[name]
        passives = entry.get("res", "typical")
        rows.append((name, entry["process"], passives, f"{entry['temp']:g}", f"{entry['vdd']:g}"))
    add(table(["Corner", "Process", "Resistors and capacitors", "Temp (°C)", "VDD (V)"], rows))
    add("")

    add("## Electrical characteristics")
    add("")
    add(f"The table gives every row of the Rutlev specification at each corner, from the {signoff_run}. "
        "The last rows are the project's own rows: the enable pin, overload recovery and the model's follower. "
        "The sign-off table labels its rows "
        f"\"schematic\", while its decks held the extracted input stage, so the view given here is {EXTRACTED_VIEW}. "
        "The tt column is the typical value. Mismatch rows give the statistic of 50 fixed-seed samples.")
    add("")
    header = ["Row", "Limit"] + list(CORNERS) + ["Min", "Max", "Status", "View"]
    status = {row["Row"]: row["Status"] for row in data["table"]}
    rows = []
    every_row = {**data["rows"], **data["project_rows"]}
    for spec in data["specs"] + data["project_specs"]:
        by_corner = every_row[spec["name"]]
        least, greatest = extremes(by_corner)
        view = ("model against transistors" if spec["name"] in ("model_agreement", "model_follower_error")
                else "extracted input stage")
        row_status = status.get(spec["about"], "not in the table").replace(" on the schematic", "")
        rows.append([spec["about"], limit_text(spec)] + [cell(by_corner[corner]) if corner in by_corner else ""
                                                         for corner in CORNERS]
                    + [fmt(least, 4), fmt(greatest, 4), row_status, view])
    add(table(header, rows))
    add("")
    add(f"Figures of this table and of the plots of gm, bandwidth and phase margin come from the {signoff_run}.")
    add("")
    add(f"![gm against input level at the trimmed code]({names['gm']})")
    add("")
    add(f"![Unity-gain bandwidth and phase margin against input level]({names['loop']})")
    add("")

    add("## Input and output range")
    add("")
    levels = {corner: data[f"openloop_{corner}"][1] for corner in PLOT_CORNERS}
    spans = []
    for corner in PLOT_CORNERS:
        good = [row[0] for row in levels[corner] if row[2] >= 8 and row[3] >= 55]
        spans.append(f"{fmt(min(good), 3)} V to {fmt(max(good), 3)} V at {corner}")
    add("The input range is the span of input levels at which the open loop keeps at least 8 MHz of unity-gain "
        "bandwidth and 55° of phase margin, read from the sign-off openloop sweep: " + ", ".join(spans) + ".")
    add("")
    add("The output range is the span of OUT over which the open-loop gain at 10 Hz stays at least 65 dB, the "
        "specification's DC gain. A bench servo holds OUT at each level with the input common mode beside it, "
        "as in a follower, from 5 mV to VDD − 5 mV in steps of 20 mV or less near the rails, and each edge is "
        f"interpolated where the gain crosses 65 dB (benches/swing.sp, {char_run}). An edge given as 5 mV "
        "is the last level run, where the gain still holds.")
    add("")
    rows = []
    for corner in PLOT_CORNERS:
        result = decks["swing"][corner]
        rows.append((corner, result["code"], fmt(1e3 * result["out_low_v"], 3),
                     fmt(1e3 * (result["vdd"] - result["out_high_v"]), 3)))
    add(table(["Corner", "Code", "Lowest OUT (mV)", "Highest OUT below VDD (mV)"], rows))
    add("")

    add("## Slew rate and settling")
    add("")
    add("The unity-gain buffer with 2 pF takes a step from 0.3 V to VDD − 0.3 V and back, with 1 ns edges "
        "through the bench's 1 kΩ source. The slew rate is taken between 20 % and 80 % of each step. The settling "
        "time is that of a 0.5 V step from 0.3 V to 0.8 V into a band of 0.5 mV (0.1 % of the step) "
        f"(benches/slew.sp, {char_run}).")
    add("")
    rows = [(corner, decks["slew"][corner]["code"], fmt(decks["slew"][corner]["rise_vus"]),
             fmt(decks["slew"][corner]["fall_vus"]), fmt(decks["slew"][corner]["settle_ns"]))
            for corner in PLOT_CORNERS]
    add(table(["Corner", "Code", "Rising (V/µs)", "Falling (V/µs)", "Settling, 0.5 V step (ns)"], rows))
    add("")
    add(f"![Settling of a 0.5 V step at tt]({names['step']})")
    add("")
    add("A full-range step from 0.1 V to VDD − 0.1 V and back, with the same source and load, drives the output "
        "stage to its limits. The settling time runs from the input edge until OUT stays within 1.6 mV of its "
        "final value, and the overshoot is the excursion of OUT past that value. The peak of the rising step is "
        "given against VDD, because it can reach above the rail "
        f"(benches/full_step.sp, {char_run}).")
    add("")
    rows = []
    for corner in CORNERS:
        result = decks["full_step"][corner]
        # the rising step ends 100 mV below VDD
        peak = result["rise_overshoot_mv"] - 100
        rows.append((corner, result["code"], fmt(result["rise_ns"]), fmt(result["rise_overshoot_mv"]), fmt(peak),
                     fmt(result["fall_ns"]), fmt(result["fall_overshoot_mv"])))
    add(table(["Corner", "Code", "Rising, settling (ns)", "Rising, overshoot (mV)", "Rising, peak above VDD (mV)",
               "Falling, settling (ns)", "Falling, overshoot (mV)"], rows))
    add("")

    add("## Sampling capacitor kick-back")
    add("")
    add("The ADC resets its 2 pF sampling capacitor and then connects it to OUT, which carries no other load. "
        "The bench resets the capacitor to 0 V with the input at VDD − 0.3 V, and to VDD with the input at 0.3 V, "
        "and connects it through a switch that turns on to 10 Ω over 1 ns. Charge sharing moves OUT at once by "
        "the step given below. The "
        "output stage sinks current far more strongly than its load sources it, so OUT recovers faster from a "
        "capacitor reset to VDD. The recovery time runs from the switch closing until OUT stays within 1.6 mV "
        f"of its final value (benches/kickback.sp, {char_run}).")
    add("")
    rows = []
    for corner in CORNERS:
        result = decks["kickback"][corner]
        rows.append((corner, result["code"], fmt(result["zero_dip_v"]), fmt(result["zero_ns"]),
                     fmt(result["vdd_bump_v"]), fmt(result["vdd_ns"])))
    add(table(["Corner", "Code", "Reset to 0 V, dip (V)", "Reset to 0 V, recovery (ns)", "Reset to VDD, rise (V)",
               "Reset to VDD, recovery (ns)"], rows))
    add("")

    add("## Load capacitance")
    add("")
    margin = characterise.LOAD_MARGIN_DEG
    add(f"The phase margin falls as the load grows. The largest load is the one at which the phase margin stays at "
        f"least {margin:g}° at every input level from 0 V to VDD in 34 equal steps, measured open loop with the "
        "output servoed to VDD/2 as the openloop bench does. It is interpolated between the loads run, on the "
        "least margin over the levels. The table gives that least margin at 2 pF and the level where it "
        "falls. With a larger load a small step rings more, so a load beyond the figure of its corner should be "
        f"avoided (benches/load.sp, {char_run}).")
    add("")
    rows = []
    for corner in CORNERS:
        result = decks["load"][corner]
        nominal = [entry for entry in result["least_margin"] if abs(entry["load_pf"] - 2.0) < 1e-9]
        if len(nominal) != 1:
            raise DatasheetError(f"the load run at {corner} has no 2 pF load")
        nominal = nominal[0]
        rows.append((corner, result["code"], fmt(nominal["pm_deg"]), fmt(nominal["level_v"]), fmt(result["max_pf"])))
    add(table(["Corner", "Code", "Least phase margin at 2 pF (°)", "At input (V)",
               f"Largest load for {margin:g}° (pF)"], rows))
    add("")

    add("## Trim pins while running")
    add("")
    add("The trim pins must be static during a conversion. A code change while the buffer runs switches diode "
        "units in or out under the NMOS pair and kicks OUT. The bench starts at the trimmed code and flips each bit "
        "away and back, one at a time and then all four together, with 1 ns edges, at input levels of 0.5 V, "
        "1.9 V, 2.3 V, 2.7 V and VDD − 0.5 V. The glitch is the largest excursion of OUT from its value before "
        "the change. The shift is the largest change of OUT still left 480 ns after a change, so it holds a slow "
        "tail as well as any lasting error at the other code, which the bench does not tell apart "
        f"(benches/trim_glitch.sp, {char_run}).")
    add("")
    rows = []
    for corner in CORNERS:
        result = decks["trim_glitch"][corner]
        rows.append((corner, result["code"], fmt(result["glitch_mv"]), fmt(result["level_v"]),
                     fmt(result["shift_mv"])))
    add(table(["Corner", "Code", "Largest glitch (mV)", "At input (V)", "Largest shift (mV)"], rows))
    add("")

    add("## Noise")
    add("")
    add("Input-referred noise of the unity-gain buffer comes from `.noise` at input levels of 0.5 V (PMOS pair "
        "alone) and VDD − 0.5 V (NMOS pair alone), with the bench's source and loop resistors kept silent. The "
        "output density is divided by the closed-loop gain, and the integrals run from 10 Hz to 1 MHz and to "
        "10 MHz. The closed-loop bandwidth lies near 20 MHz, so the wider band is the one that a sampling "
        f"capacitor sees (benches/noise.sp, {char_run}).")
    add("")
    results = [decks["noise"][corner][level] for corner in PLOT_CORNERS for level in ("low", "high")]
    counts = sorted({result["negative_switches"] for result in results})
    negative = f"{counts[0]}" if len(counts) == 1 else f"{counts[0]} to {counts[-1]}"
    shares = [abs(result[key]) for result in results for key in ("switch_share_1k", "switch_share_1m")]
    largest = max(shares)
    add("The kit gives a 5 V NMOS that is fully on a negative channel noise. The trim switches in rutlev_input are "
        "such devices, and unit 0's switch is always on, so the kit's sum can read low, or nan where the negative "
        "part wins. We read every device's own contributions from the noise run, take the channel noise of "
        "every switch whose contribution is negative as zero, and keep their other sources. An on switch is a "
        "small triode resistance in series with a diode unit of far higher impedance, so its real channel noise "
        "is small. The NMOS switches that EN turns on in the bias block and the output stage (the EN inverter's "
        "NMOS among them) are treated the same way. The stated figures are those, and the kit's own sums stand "
        "beside them.")
    add("")
    if math.isfinite(largest):
        add(f"In these runs {negative} switches had a negative channel noise (unit 0's and those of the units "
            "that the code switches in), and the kit's totals stayed finite. Its total "
            f"output noise power differs from the stated one by at most {largest:.0e} of it at 1 kHz and "
            "1 MHz, so the two columns agree here. The kit's per-device integrals of those switches still read "
            "nan.")
    else:
        add(f"In these runs {negative} switches had a negative channel noise, and the kit's total read nan in at "
            "least one run.")
    add("")
    rows = []
    for corner in PLOT_CORNERS:
        for level, label in (("low", "0.5 V"), ("high", "VDD − 0.5 V")):
            result = decks["noise"][corner][level]
            rows.append((corner, label, fmt(result["stated_1k_nv"]), fmt(result["stated_10k_nv"]),
                         fmt(result["stated_total_uv"]), fmt(result["stated_wide_uv"]), fmt(result["kit_1k_nv"]),
                         fmt(result["kit_10k_nv"]), fmt(result["kit_total_uv"])))
    add(table(["Corner", "Input", "1 kHz (nV/√Hz)", "10 kHz (nV/√Hz)", "10 Hz to 1 MHz (µV rms)",
               "10 Hz to 10 MHz (µV rms)", "Kit, 1 kHz", "Kit, 10 kHz", "Kit, 10 Hz to 10 MHz"], rows))
    add("")

    add("## Supply and common-mode rejection")
    add("")
    add("Both ratios are measured open loop with the output servoed to VDD/2, as the openloop bench does, at "
        "input levels of 0.5 V and VDD − 0.5 V. PSRR is the differential gain over the gain from VDD to OUT, and "
        "CMRR the differential gain over the gain from both inputs driven together to OUT. DC is read at 1 Hz "
        f"(benches/rejection.sp, {char_run}).")
    add("")
    rows = []
    for corner in PLOT_CORNERS:
        for level, label in (("low", "0.5 V"), ("high", "VDD − 0.5 V")):
            result = decks["rejection"][corner][level]
            rows.append((corner, label, fmt(result["psrr_1hz_db"]), fmt(result["psrr_100k_db"]),
                         fmt(result["cmrr_1hz_db"]), fmt(result["cmrr_100k_db"])))
    add(table(["Corner", "Input", "PSRR DC (dB)", "PSRR 100 kHz (dB)", "CMRR DC (dB)", "CMRR 100 kHz (dB)"], rows))
    add("")

    add("## Offset")
    add("")
    low, high = data["offsets"]
    stretch = {spec["name"]: spec["max"] for spec in data["specs"] if spec["name"].startswith("offset_sigma")}
    verdicts = ["meets" if sigma(values) <= stretch[name] else "misses"
                for name, values in (("offset_sigma_low", low), ("offset_sigma_high", high))]
    add(f"Offset is not trimmed. Over the 50 fixed-seed mismatch samples of the {signoff_run}, each trimmed on its "
        f"own, the input offset has a sigma of {fmt(sigma(low))} mV at 0.5 V, which {verdicts[0]} the "
        f"specification's stretch row of {stretch['offset_sigma_low']:g} mV, and {fmt(sigma(high))} mV at "
        f"VDD − 0.5 V, which {verdicts[1]} its row of {stretch['offset_sigma_high']:g} mV. The means are "
        f"{fmt(statistics.mean(low))} mV and {fmt(statistics.mean(high))} mV.")
    add("")

    add("## Supply current and trim code")
    add("")
    add("The supply current is the largest over ten input levels from 0.3 V to VDD − 0.3 V, in unity gain with "
        "2 pF, from the idd bench after the trim. The corners and the crossings that the supply, temperature and "
        "passive ranges allow (sweeps/crossings.py) each trim at 27 °C and 3.3 V at their own process and passives "
        "and then measure at their own conditions. The crossings that are also corners are listed once, as "
        f"corners (benches/idd.sp, {char_run}).")
    add("")
    rows = []
    for corner in CORNERS:
        entry = corners[corner]
        result = character["corner_idd"][corner]
        rows.append((corner, entry["process"], entry.get("res", "typical"), f"{entry['temp']:g}", f"{entry['vdd']:g}",
                     result["code"], fmt(result["idd_ua"], 4)))
    for index in sorted(character["idd"], key=int):
        result = character["idd"][index]
        rows.append(("crossing", result["process"], result["passives"], f"{result['temp']:g}",
                     f"{result['vdd']:g}", result["code"], fmt(result["idd_ua"], 4)))
    add(table(["Case", "Process", "Passives", "Temp (°C)", "VDD (V)", "Code", "Supply current (µA)"], rows))
    add("")

    add("## Trim code on the transistors and on the model")
    add("")
    add("`tester/trim.py` runs the production trim on the transistors, and `tester/trim.py --model` runs it on the "
        "real-number model, whose verdict holds the model's gm ratio at its code to 1.5. Both ran in "
        f"{char_run}. The sign-off column is the code that the sign-off openloop bench chose at the same corner.")
    add("")
    rows = []
    for corner in CORNERS:
        model = data[f"model_trim_{corner}"]
        rows.append((corner, data[f"openloop_{corner}"][0], data[f"trim_{corner}"], model["code"], fmt(model["spread_pct"]),
                     fmt(model["gm_ratio"], 4), "pass" if model["passed"] else "FAIL"))
    add(table(["Corner", "Sign-off code", "Transistor code", "Model code", "Model spread (%)", "Model gm ratio",
               "Model verdict"], rows))
    add("")
    errors = [ugb_error(data[f"ugb_{corner}"]) for corner in PLOT_CORNERS]
    add("The model bench of the sign-off run compares the model's unity-gain bandwidth with the transistors' at "
        "every input level. The largest errors are " + ", ".join(f"{fmt(error)} % at {corner}" for error, corner
                                                                in zip(errors, PLOT_CORNERS)) + ".")
    add("")
    add(f"![Model and transistor UGB against input level]({names['model']})")
    add("")

    add("## Layout")
    add("")
    width, height = data["size"]
    add(f"The input stage is drawn by layout/rutlev_input.py. Its cell measures {width:.2f} µm by {height:.2f} µm "
        f"({width * height:.0f} µm²), read from build/gds/rutlev_input.gds with klayout.db. The other blocks are "
        "not drawn yet.")
    add("")
    add("![rutlev_input layout](rutlev_input_layout.png)")
    add("")

    add("## Production trim")
    add("")
    add("The trim runs once per part at 27 °C and 3.3 V, with the part in its unity-gain connection and 2 pF on "
        "OUT. The code is then held over supply and temperature.")
    add("")
    add("1. Set VDD to 3.3 V and hold the part at 27 °C.")
    add("2. For each code from 0 to 15, drive TRIM0 to TRIM3 with its bits and measure the closed-loop -3 dB "
        f"bandwidth with the input at {trim.LEVELS[0]:g} V, {trim.LEVELS[1]:g} V and {trim.LEVELS[2]:g} V, "
        "the levels that span the crossover.")
    add("3. Take the spread of each code as the relative standard deviation of its three bandwidths.")
    add("4. Keep the code with the least spread. Spreads within 0.005 of the least count as a tie, which goes "
        "to the higher code because a hump in gm is better than a dead zone.")
    add("5. Program the kept code on TRIM0 to TRIM3 (static pins, held for the life of the part).")
    add("")
    add("The tester runs the same procedure in simulation. `python3 tester/trim.py --corner tt` trims the "
        "transistors at one process corner (with `--res` and `--cap` for the passives, `--temp` and `--vdd` for "
        "the conditions after the trim) and prints the 48 bandwidths and `code = N`. `python3 tester/trim.py "
        "--model --corner tt` runs it on the model and prints its code, spread, N-pair centre, gm ratio and "
        "verdict.")
    add("")
    return "\n".join(out)


def main():
    data, errors = gather()
    if errors:
        for error in errors:
            print(f"datasheet: {error}", file=sys.stderr)
        print(f"datasheet: {len(errors)} inputs missing or wrong, nothing written", file=sys.stderr)
        return 1
    openloop = {corner: data[f"openloop_{corner}"] for corner in PLOT_CORNERS}
    ugb = {corner: data[f"ugb_{corner}"] for corner in PLOT_CORNERS}
    try:
        text = compose(data, PLOTS)
        plot_gm(openloop, PLOTS)
        plot_loop(openloop, PLOTS)
        step = data["characterisation"]["decks"]["slew"]["tt"]["wave"]
        plot_step(ROOT / step, *characterise.STEP, PLOTS)
        plot_model(ugb, PLOTS)
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    (DOC / "datasheet.md").write_text(text)
    print("datasheet: wrote doc/datasheet.md and " + ", ".join(f"doc/{name}" for name in PLOTS.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
