#!/usr/bin/env python3
"""Datasheet characterisation of the trimmed buffer on transistors, from the benches and the tester."""

import argparse
import concurrent.futures
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sweeps import crossings  # noqa: E402
from tester import kit  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
TRIM_CORNERS = ("tt", "slow_cold", "fast_hot", "ss_low_passives", "ff_high_passives", "ff_hot_low_supply")
DECKS = ("noise", "rejection", "swing", "slew")
# decks run at every corner of the sign-off configuration
CORNER_DECKS = ("full_step", "kickback", "load", "trim_glitch")
LEVELS = ("low", "high")
WORK = ROOT / "build" / "datasheet"

NOISE_BAND = (10.0, 1e6)
# the closed-loop bandwidth is near 20 MHz, so the ADC sees noise well past 1 MHz
NOISE_WIDE_BAND = (10.0, 1e7)
NOISE_SPOTS = (1e3, 1e4)
SWING_GAIN_DB = 65.0
SLEW_EDGES = {"rise": (1e-6, 2e-6), "fall": (2e-6, 3e-6)}
STEP = (3e-6, 4e-6)
SETTLE_BAND = 0.5e-3
LOAD_MARGIN_DEG = 55.0
FIGURE = re.compile(r"^(\w+) =\s*(.*?)\s*$")

# files whose change makes a characterisation stale
INPUTS = ["circuits/rutlev.sp", "circuits/rutlev_bias.sp", "circuits/rutlev_sum.sp", "circuits/rutlev_out.sp",
          "build/extracted/rutlev_input.spice", "benches/trim.inc", "benches/trim_pick.inc", "benches/idd.sp",
          "tester/trim.py", "tester/kit.py", "sweeps/characterise.py", "sweeps/crossings.py"]
INPUTS += [f"benches/{deck}.sp" for deck in DECKS + CORNER_DECKS]


class CharacteriseError(RuntimeError):
    pass


def sha256(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def input_hashes(root=ROOT):
    missing = [name for name in INPUTS if not (root / name).is_file()]
    if missing:
        raise CharacteriseError(f"missing input files: {', '.join(missing)}")
    return {name: sha256(root / name) for name in INPUTS}


# printed figures

def figures(text):
    """Every `name = number` line of a run; a name printed twice or a value that is no number raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CharacteriseError(f"garbled figure line: {line.strip()!r}") from None
        if name in found:
            raise CharacteriseError(f"{name} printed twice")
        found[name] = number
    return found


def need(found, names, finite=True):
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"missing figures: {', '.join(missing)}")
    if finite:
        bad = [name for name in names if not math.isfinite(found[name])]
        if bad:
            raise CharacteriseError(f"figures not finite: {', '.join(bad)}")
    return [found[name] for name in names]


# noise

def read_raw(path):
    """Variable names and values of an ASCII ngspice raw file with real data."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharacteriseError(f"missing raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        table = np.array(values, dtype=float).reshape(points, count + 1)
    except (StopIteration, ValueError, IndexError) as error:
        raise CharacteriseError(f"{path}: garbled raw file ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise CharacteriseError(f"{path}: point indices out of order")
    return names, table[:, 1:]


def block_nfets(netlist_text, block):
    """The lower-case words of every 5 V NMOS line inside the subcircuit block."""
    inside = False
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == block
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and "sky130_fd_pr__nfet_g5v0d10v5" in words:
            yield words


def switch_names(netlist_text):
    """Instance names of the trim switches (5 V NMOS, W 4, L 0.5) in rutlev_input, lower case."""
    names = {words[0] for words in block_nfets(netlist_text, "rutlev_input") if "w=4" in words and "l=0.5" in words}
    if not names:
        raise CharacteriseError("no trim switch found in the rutlev_input netlist")
    return names


# blocks with an EN port and their instances in rutlev
ENABLE_BLOCKS = {"rutlev_bias": "xbias", "rutlev_out": "xout"}


def enable_switch_names(texts):
    """The NMOS that EN turns on, as block instance and device (xbias.xenn), from the blocks' netlists.

    With EN high these sit at no drain-source voltage, so the kit can make their channel noise negative.
    """
    names = {f"{ENABLE_BLOCKS[block]}.{words[0]}" for block, text in texts.items()
             for words in block_nfets(text, block) if len(words) > 2 and words[2] == "en"}
    if not names:
        raise CharacteriseError("no NMOS with its gate on EN in the bias or output block")
    return names


def _is_switch(name, switches, enable_switches=()):
    match = re.match(r"onoise\.m\.x1\.(\w+)\.(\w+)\.", name)
    if not match:
        return False
    block, device = match.groups()
    return (block == "xin" and device in switches) or f"{block}.{device}" in enable_switches


def noise_split(names, data, switches, enable_switches=()):
    """Output noise as the kit sums it and with the trim switches' channel noise taken as zero.

    Returns frequency, the kit's output and input densities, the stated output density (V/rtHz) and
    the kit's switch channel part (V^2/Hz, negative when the kit makes it negative).
    """
    columns = {name: data[:, index] for index, name in enumerate(names)}
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise CharacteriseError(f"noise raw file has no {name}")
    frequency = columns["frequency"]
    sources = sorted(name for name in columns if name.startswith("onoise") and name != "onoise_spectrum")
    if not sources:
        raise CharacteriseError("noise raw file has no device contributions")

    # a device's components carry its name with a suffix after a dot or an underscore
    parts = {}
    devices = []
    for name in sources:
        owner = next((device for device in reversed(devices)
                      if name.startswith(device + ".") or name.startswith(device + "_")), None)
        if owner is None:
            devices.append(name)
            parts[name] = []
        else:
            parts[owner].append(name)

    stated = np.zeros_like(frequency)
    for device in devices:
        if _is_switch(device, switches, enable_switches):
            # the channel noise of an on switch comes out negative, so it reads nan as a density
            for part in parts[device]:
                values = columns[part]
                if part.endswith(".id") and not np.all(np.isfinite(values)):
                    continue
                if not np.all(np.isfinite(values)):
                    raise CharacteriseError(f"{part} is not finite")
                stated += values ** 2
            continue
        values = columns[device]
        if not np.all(np.isfinite(values)):
            raise CharacteriseError(f"{device} is not finite, and it is no trim switch nor one that EN turns on")
        stated += values ** 2
    kit_out = columns["onoise_spectrum"]
    return frequency, kit_out, columns["inoise_spectrum"], np.sqrt(stated), kit_out ** 2 - stated


def negative_switches(names, data, switches):
    """Trim switches whose channel noise the kit makes negative, which reads nan as a density."""
    found = []
    for index, name in enumerate(names):
        match = re.fullmatch(r"onoise\.m\.x1\.xin\.(\w+)\..*\.id", name)
        if match and match.group(1) in switches and not np.all(np.isfinite(data[:, index])):
            found.append(match.group(1))
    return sorted(found)


def spot(frequency, density, at):
    """Density at one frequency, interpolated on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise CharacteriseError(f"{at:g} Hz lies outside the sweep")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise CharacteriseError("density not positive and finite")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def integrate(frequency, density, low, high):
    """RMS over low to high of a density in units per root hertz, trapezoidal in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise CharacteriseError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                                f"{low:g} to {high:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise CharacteriseError("frequencies not rising")
    if not np.all(np.isfinite(density)):
        raise CharacteriseError("density not finite")
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    # power times frequency against ln f is flat for 1/f noise, so the trapezoid is exact there
    power = density[keep] ** 2 * frequency[keep]
    steps = np.diff(np.log(frequency[keep]))
    return math.sqrt(float(np.sum(steps * (power[1:] + power[:-1]) / 2)))


def load_table(path, what):
    """A whitespace table of numbers; a missing or garbled file raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharacteriseError(f"missing {what} {path}")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CharacteriseError(f"{path}: garbled ({error})") from None


def read_gain(path):
    table = load_table(path, "gain file")
    if table.shape[1] != 2 or table.shape[0] < 10:
        raise CharacteriseError(f"{path}: {table.shape} is not a frequency and a gain")
    return table[:, 0], table[:, 1]


def noise_figures(folder, switches, found, enable_switches=()):
    """Kit and stated noise figures at both input levels of one noise run."""
    result = {}
    for level in LEVELS:
        names, data = read_raw(folder / f"noise_{level}.raw")
        frequency, kit_out, kit_in, stated_out, switch_part = noise_split(names, data, switches, enable_switches)
        negative = negative_switches(names, data, switches)
        gain_frequency, gain = read_gain(folder / f"gain_{level}.txt")
        if len(gain_frequency) != len(frequency) or not np.allclose(gain_frequency, frequency, rtol=1e-6):
            raise CharacteriseError(f"gain_{level}.txt is not on the noise run's frequencies")
        if np.any(gain <= 0):
            raise CharacteriseError(f"gain_{level}.txt has a gain of zero")
        stated_in = stated_out / gain
        kit_1k, kit_10k, kit_total = need(found, [f"noise_{level}_1k_kit_nv", f"noise_{level}_10k_kit_nv",
                                                  f"noise_{level}_total_kit_uv"], finite=False)
        result[level] = {
            "kit_1k_nv": kit_1k,
            "kit_10k_nv": kit_10k,
            "kit_total_uv": kit_total,
            "stated_1k_nv": 1e9 * spot(frequency, stated_in, NOISE_SPOTS[0]),
            "stated_10k_nv": 1e9 * spot(frequency, stated_in, NOISE_SPOTS[1]),
            "stated_total_uv": 1e6 * integrate(frequency, stated_in, *NOISE_BAND),
            "stated_wide_uv": 1e6 * integrate(frequency, stated_in, *NOISE_WIDE_BAND),
            "negative_switches": len(negative),
            # share of the output noise power that the kit's switch channel noise adds, at 1 kHz and 1 MHz
            "switch_share_1k": float(np.interp(3.0, np.log10(frequency), switch_part / stated_out ** 2)),
            "switch_share_1m": float(np.interp(6.0, np.log10(frequency), switch_part / stated_out ** 2)),
        }
    return result


# rejection

def rejection(found, level):
    """PSRR and CMRR in dB, each the differential gain over the other gain, at 1 Hz and 100 kHz."""
    result = {}
    for frequency in ("1hz", "100k"):
        diff, common, supply = need(found, [f"rejection_{level}_{kind}_{frequency}_db"
                                            for kind in ("diff", "cm", "supply")])
        result[f"cmrr_{frequency}_db"] = diff - common
        result[f"psrr_{frequency}_db"] = diff - supply
    return result


# swing

SWING_LINE = re.compile(r"^swing (\S+) (\S+) (\S+)$")


def printed_rows(output, name, prefix, pattern):
    """Tuples of numbers from the lines that start with prefix, less the bench's `name level_v` header;
    a garbled line raises."""
    rows = []
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith(prefix) or line.startswith(f"{name} level_v"):
            continue
        match = pattern.fullmatch(line)
        try:
            rows.append(tuple(float(value) for value in match.groups()))
        except (AttributeError, ValueError):
            raise CharacteriseError(f"garbled {name} line {line!r}") from None
    return rows


def swing_rows(output):
    """(level, OUT, gain in dB) for each level that the swing bench printed; a garbled line raises."""
    return printed_rows(output, "swing", "swing ", SWING_LINE)


def swing(rows, mid, limit=SWING_GAIN_DB):
    """Lowest and highest OUT around mid over which the open-loop gain stays at least limit dB.

    rows are (level, OUT, gain in dB). Each edge is interpolated on OUT between the last level that holds
    the gain and the first that does not; an edge that never falls below the limit is the last OUT reached.
    """
    rows = sorted(rows, key=lambda row: row[1])
    if len(rows) < 5:
        raise CharacteriseError(f"swing has {len(rows)} levels, too few")
    for level, out, gain in rows:
        if not all(math.isfinite(value) for value in (level, out, gain)):
            raise CharacteriseError("swing has a level, OUT or gain that is not finite")
    out = [row[1] for row in rows]
    gain = [row[2] for row in rows]
    centre = min(range(len(rows)), key=lambda i: abs(out[i] - mid))
    if abs(out[centre] - mid) > 0.05:
        raise CharacteriseError(f"swing has no level near {mid:g} V")
    if gain[centre] < limit:
        raise CharacteriseError(f"swing gain at {out[centre]:g} V is {gain[centre]:g} dB, below {limit:g} dB")

    def edge(step):
        i = centre
        while 0 <= i + step < len(rows) and gain[i + step] >= limit:
            i += step
        j = i + step
        if not 0 <= j < len(rows):
            return out[i]
        return out[i] + (out[j] - out[i]) * (gain[i] - limit) / (gain[i] - gain[j])

    return edge(-1), edge(1)


# slew and settling

def _crossing(time, wave, level, rising):
    after = wave >= level if rising else wave <= level
    if not after.any() or after[0]:
        raise CharacteriseError(f"the wave never {'rises' if rising else 'falls'} through {level:g} V")
    index = int(np.argmax(after))
    t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def slew(time, wave, start, stop, rising):
    """Slew rate in V/us between 20 % and 80 % of a step that starts at start and is final at stop."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise CharacteriseError("too few points in the slew window")
    time, wave = time[window], wave[window]
    first, final = wave[0], wave[-1]
    if (final > first) != rising or abs(final - first) < 0.1:
        raise CharacteriseError(f"the step from {first:g} V to {final:g} V is no {'rise' if rising else 'fall'}")
    t20 = _crossing(time, wave, first + 0.2 * (final - first), rising)
    t80 = _crossing(time, wave, first + 0.8 * (final - first), rising)
    return 1e-6 * 0.6 * abs(final - first) / (t80 - t20)


def settling(time, wave, start, stop, band=SETTLE_BAND):
    """Time in ns from start until the wave stays within band of its value at stop."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise CharacteriseError("too few points in the settling window")
    time, wave = time[window], wave[window]
    outside = np.abs(wave - wave[-1]) > band
    if not outside.any():
        raise CharacteriseError("the step never left its band")
    if outside[time >= stop - 0.1 * (stop - start)].any():
        raise CharacteriseError("the step never settled")
    last = np.nonzero(outside)[0][-1]
    return 1e9 * (time[last + 1] - start)


def read_wave(path, columns):
    """Time and the given number of waveforms from a wrdata file."""
    table = load_table(path, "waveform")
    if table.shape[1] != 2 * columns or table.shape[0] < 100:
        raise CharacteriseError(f"{path}: {table.shape} is not {columns} waveforms")
    return table[:, 0], table[:, 1::2]


# load capacitance

LOAD_LINE = re.compile(r"^load (\S+) (\S+) (\S+) (\S+)$")


def load_rows(output):
    """(level, load in pF, UGB in MHz, phase margin) for each line that the load bench printed."""
    return printed_rows(output, "load", "load ", LOAD_LINE)


def largest_load(rows, levels, margin=LOAD_MARGIN_DEG):
    """Largest load in pF at which the phase margin holds margin at every level, with the least margin
    of each load and the level that sets it.

    The load between the last that holds and the first that does not is interpolated on the least margin.
    """
    by_load = {}
    for level, load, ugb, phase in rows:
        if not all(math.isfinite(value) for value in (level, load, ugb, phase)):
            raise CharacteriseError("load has a value that is not finite")
        if ugb <= 0:
            raise CharacteriseError(f"load found no unity-gain frequency at {level:g} V and {load:g} pF")
        by_load.setdefault(load, []).append((phase, level))
    if len(by_load) < 2:
        raise CharacteriseError(f"load has {len(by_load)} loads, too few")
    short = [load for load, entries in by_load.items() if len(entries) != levels]
    if short:
        raise CharacteriseError(f"load has not {levels} levels at {', '.join(f'{load:g} pF' for load in short)}")
    loads = sorted(by_load)
    least = [min(by_load[load]) for load in loads]
    if least[0][0] < margin:
        raise CharacteriseError(f"the phase margin is {least[0][0]:g} deg at {least[0][1]:g} V with the "
                                f"smallest load, below {margin:g} deg")
    index = 0
    while index + 1 < len(loads) and least[index + 1][0] >= margin:
        index += 1
    if index + 1 == len(loads):
        raise CharacteriseError(f"the phase margin holds {margin:g} deg up to the largest load, {loads[-1]:g} pF")
    (held, _), (lost, _) = least[index], least[index + 1]
    found = loads[index] + (loads[index + 1] - loads[index]) * (held - margin) / (held - lost)
    table = [{"load_pf": load, "pm_deg": phase, "level_v": level} for load, (phase, level) in zip(loads, least)]
    return found, table


# trim glitch

GLITCH_LINE = re.compile(r"^glitch at (\S+) V: (\S+) mV$")


def glitch_levels(output):
    """(level, largest glitch in mV) for each level that the trim_glitch bench printed."""
    rows = printed_rows(output, "glitch", "glitch at ", GLITCH_LINE)
    for row in rows:
        if not all(math.isfinite(value) for value in row):
            raise CharacteriseError(f"garbled glitch line: {row[1]:g} mV at {row[0]:g} V is not finite")
    return rows


# runs

def run_deck(deck, corner, work):
    folder = work / deck / corner
    for stale in list(folder.glob("*.raw")) + list(folder.glob("*.txt")):
        stale.unlink()
    text = kit.bench(ROOT / "benches" / f"{deck}.sp", kit.corner_header(corner), kit.corner(corner).get("params"),
                     replace={"../circuits/rutlev.sp": kit.circuit(folder)})
    output = kit.run(text, folder, f"{deck}.sp")
    found = figures(output)
    code = int(need(found, ["code"])[0])
    if code < 0:
        raise CharacteriseError(f"{deck} at {corner}: the trim failed")
    return folder, output, found, code


def measure(deck, corner, work, switches, enable_switches=()):
    folder, output, found, code = run_deck(deck, corner, work)
    result = {"code": code, "run": str(folder.relative_to(ROOT))}
    if deck == "noise":
        result.update(noise_figures(folder, switches, found, enable_switches))
    elif deck == "rejection":
        if "operating point off" in output:
            raise CharacteriseError(f"rejection at {corner}: an operating point failed its check")
        result.update({level: rejection(found, level) for level in LEVELS})
    elif deck == "swing":
        vdd = kit.corner(corner)["vdd"]
        low, high = swing(swing_rows(output), vdd / 2)
        result.update({"out_low_v": low, "out_high_v": high, "vdd": vdd})
    elif deck == "slew":
        time, waves = read_wave(folder / "slew.txt", 2)
        out = waves[:, 1]
        result["rise_vus"] = slew(time, out, *SLEW_EDGES["rise"], rising=True)
        result["fall_vus"] = slew(time, out, *SLEW_EDGES["fall"], rising=False)
        result["settle_ns"] = settling(time, out, *STEP)
        result["wave"] = str((folder / "slew.txt").relative_to(ROOT))
    elif deck == "full_step":
        names = ["full_rise_ns", "full_rise_overshoot_mv", "full_fall_ns", "full_fall_overshoot_mv"]
        result.update(zip(("rise_ns", "rise_overshoot_mv", "fall_ns", "fall_overshoot_mv"), need(found, names)))
    elif deck == "kickback":
        names = ["kick_zero_ns", "kick_zero_dip_v", "kick_vdd_ns", "kick_vdd_bump_v"]
        result.update(zip(("zero_ns", "zero_dip_v", "vdd_ns", "vdd_bump_v"), need(found, names)))
    elif deck == "load":
        if "operating point off" in output:
            raise CharacteriseError(f"load at {corner}: an operating point failed its check")
        levels = int(need(found, ["load_levels"])[0])
        result["max_pf"], result["least_margin"] = largest_load(load_rows(output), levels)
    elif deck == "trim_glitch":
        result.update(zip(("glitch_mv", "shift_mv"), need(found, ["glitch_mv", "glitch_shift_mv"])))
        levels = glitch_levels(output)
        if len(levels) != 5:
            raise CharacteriseError(f"trim_glitch at {corner} printed {len(levels)} levels, not 5")
        level, largest = max(levels, key=lambda row: row[1])
        if abs(largest - result["glitch_mv"]) > 1e-3 * largest:
            raise CharacteriseError(f"trim_glitch at {corner}: its levels give {largest:g} mV, its figure "
                                    f"{result['glitch_mv']:g} mV")
        result["level_v"] = level
    return result


def trim_command(corner, model=False):
    entry = kit.corner(corner)
    command = ["tester/trim.py"] + (["--model"] if model else []) + ["--corner", entry["process"]]
    if entry.get("res", "typical") != "typical":
        command += ["--res", entry["res"], "--cap", entry["cap"]]
    if not model:
        command += ["--temp", str(entry["temp"]), "--vdd", str(entry["vdd"])]
    return command


def run_trim(corner, work, model=False):
    """One tester run, recorded whatever its exit code; the datasheet judges its output."""
    command = trim_command(corner, model)
    folder = work / ("trim_model" if model else "trim") / corner
    folder.mkdir(parents=True, exist_ok=True)
    args = command + ["--workdir", str(folder)]
    done = subprocess.run([sys.executable] + args, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    return {"command": " ".join(command), "exit": done.returncode, "stdout": done.stdout, "stderr": done.stderr}


def corner_idd(corner, work):
    folder, output, found, code = run_deck("idd", corner, work)
    return {"code": code, "idd_ua": need(found, ["idd_ua"])[0], "run": str(folder.relative_to(ROOT))}


def corner_conditions():
    """Process, passives, temperature and supply of every corner, in the form of a crossing."""
    result = []
    for corner in TRIM_CORNERS:
        entry = kit.corner(corner)
        result.append((entry["process"], entry.get("res", "typical"), entry["temp"], entry["vdd"]))
    return result


def run_idd(crossing, work):
    bench, process, passives, temp, vdd, found = crossings.run_one("idd", *crossing, work / "idd")
    if "idd_ua" not in found or "code" not in found:
        raise CharacteriseError(f"idd at {crossing}: printed no idd_ua or no code")
    return {"process": process, "passives": passives, "temp": temp, "vdd": vdd,
            "code": int(found["code"]), "idd_ua": float(found["idd_ua"])}


def git_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CharacteriseError(f"git failed: {error}") from None
    return commit, bool(dirty)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default=str(WORK))
    args = parser.parse_args(argv)
    work = pathlib.Path(args.work).resolve()
    results_path = work / "characterise.json"
    results_path.unlink(missing_ok=True)

    try:
        commit, dirty = git_state()
        hashes = input_hashes()
        switches = switch_names(kit.extracted().read_text())
        enable_switches = enable_switch_names({block: (ROOT / "circuits" / f"{block}.sp").read_text()
                                               for block in ENABLE_BLOCKS})
    except (CharacteriseError, kit.KitError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {kit.VIEW}, commit {commit}{' with local changes' if dirty else ''}", flush=True)

    jobs = {}
    failed = False
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for corner in CORNERS:
            for deck in DECKS:
                jobs[pool.submit(measure, deck, corner, work, switches, enable_switches)] = ("deck", deck, corner)
        for corner in TRIM_CORNERS:
            for deck in CORNER_DECKS:
                jobs[pool.submit(measure, deck, corner, work, switches, enable_switches)] = ("deck", deck, corner)
            jobs[pool.submit(corner_idd, corner, work)] = ("corner_idd", "idd", corner)
        for index, crossing in enumerate(crossings.CROSSINGS):
            if crossing not in corner_conditions():
                jobs[pool.submit(run_idd, crossing, work)] = ("idd", index, crossing)
        for corner in TRIM_CORNERS:
            jobs[pool.submit(run_trim, corner, work)] = ("trim", "transistors", corner)
            jobs[pool.submit(run_trim, corner, work, True)] = ("trim", "model", corner)

        results = {"decks": {}, "idd": {}, "corner_idd": {}, "trim": {"transistors": {}, "model": {}}}
        for future in concurrent.futures.as_completed(jobs):
            kind, name, where = jobs[future]
            try:
                value = future.result()
            except Exception as error:  # noqa: BLE001, every failure is reported and fails the run
                print(f"{kind} {name} {where}: FAILED {type(error).__name__}: {error}", flush=True)
                failed = True
                continue
            if kind == "deck":
                results["decks"].setdefault(name, {})[where] = value
                print(f"{name} at {where}: done, code {value['code']}", flush=True)
            elif kind == "corner_idd":
                results["corner_idd"][where] = value
                print(f"idd at {where}: {value['idd_ua']:.1f} uA, code {value['code']}", flush=True)
            elif kind == "idd":
                results["idd"][str(name)] = value
                print(f"idd at crossing {name} {where}: {value['idd_ua']:.1f} uA, code {value['code']}", flush=True)
            else:
                results["trim"][name][where] = value
                print(f"{value['command']}: exit {value['exit']}", flush=True)

    if failed:
        print("characterise: a run failed, no results written", file=sys.stderr)
        return 1
    results.update({"commit": commit, "dirty": dirty, "view": kit.VIEW, "inputs": hashes,
                    "command": "python3 sweeps/characterise.py (make datasheet)"})
    results_path.write_text(json.dumps(results, indent=1) + "\n")
    print(f"characterise: wrote {results_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
