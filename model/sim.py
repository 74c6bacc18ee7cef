"""Runs of the Rutlev model's testbench in Icarus, and the readers of what it prints."""

import math
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "rutlev.sv", ROOT / "model" / "rutlev_tb.sv"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESPONSE = re.compile(rf"^response ({NUMBER}) ({NUMBER}) ({NUMBER})$")
CLOSED = re.compile(rf"^closed (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER})$")
GM = re.compile(rf"^gm ({NUMBER}) ({NUMBER})$")
FOLLOW = re.compile(rf"^follow ({NUMBER}) ({NUMBER})$")
ASLEEP = re.compile(rf"^asleep ({NUMBER}) ({NUMBER}) ({NUMBER})$")
AWAKE = re.compile(rf"^awake ({NUMBER}) ({NUMBER})$")
HALF_POWER = 1 / math.sqrt(2)


class SimError(RuntimeError):
    pass


def crossing(points, target=1.0):
    """Frequency where the gain first falls through target, interpolated on log-log axes.

    points are (frequency, gain) pairs in any order. A gain that never brackets target raises,
    because an extrapolated bandwidth would be a guess.
    """
    points = sorted((float(freq), float(gain)) for freq, gain in points)
    if len(points) < 2:
        raise SimError("fewer than two points to find a crossing")
    for (f_low, g_low), (f_high, g_high) in zip(points, points[1:]):
        if min(f_low, g_low, f_high, g_high) <= 0:
            raise SimError("a frequency or gain is not positive")
        if g_low >= target > g_high:
            fraction = math.log(g_low / target) / math.log(g_low / g_high)
            return math.exp(math.log(f_low) + fraction * math.log(f_high / f_low))
    raise SimError(f"the gain never falls through {target:g} between {points[0][0]:g} and {points[-1][0]:g} Hz")


def largest_error(pairs):
    """(index, error %) of the largest |model / reference - 1| over (reference, model) pairs."""
    worst = None
    for index, (reference, model) in enumerate(pairs):
        if not reference > 0 or not math.isfinite(model):
            raise SimError(f"point {index}: reference {reference!r}, model {model!r}")
        error = 100 * abs(model / reference - 1)
        if worst is None or error > worst[1]:
            worst = (index, error)
    if worst is None:
        raise SimError("no points to compare")
    return worst


def compile_model(workdir):
    """Icarus build of the model and its testbench in workdir; returns the vvp file."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimError("Icarus Verilog (iverilog, vvp) is not installed")
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    target = workdir / "rutlev_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "rutlev_tb", "-o", str(target)]
                          + [str(path) for path in SOURCES], capture_output=True, text=True)
    (workdir / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimError(f"iverilog failed; see {workdir / 'iverilog.log'}")
    return target


def run_model(vvp, workdir, fit, mode, levels, vdd, code=None, name="model", timeout=1800):
    """One testbench run; returns its printed lines. Any error or a missing end line raises."""
    workdir = pathlib.Path(workdir)
    levels_file = workdir / f"{name}_levels.txt"
    levels_file.write_text("".join(f"{level:.6f}\n" for level in levels))
    command = ["vvp", "-n", str(vvp), f"+rutlev_fit={fit}", f"+mode={mode}",
               f"+levels={levels_file}", f"+vdd={vdd:.6f}"]
    if code is not None:
        command.append(f"+code={code}")
    try:
        done = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimError(f"the model run {name} did not finish in {timeout} s") from error
    output = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(output)
    lines = [line.strip() for line in output.splitlines()]
    if done.returncode != 0 or "rutlev_tb done" not in lines:
        raise SimError(f"the model run {name} failed; see {workdir / (name + '.log')}")
    for line in lines:
        if "error" in line.lower() or "fatal" in line.lower():
            raise SimError(f"the model run {name}: {line}")
    return lines


def unity_gain_frequencies(lines, levels):
    """Open-loop unity-gain frequency at each level, from the testbench's response lines."""
    points = {}
    for line in lines:
        if line.startswith("response"):
            match = RESPONSE.match(line)
            if not match:
                raise SimError(f"garbled response line: {line!r}")
            level, freq, gain = (float(value) for value in match.groups())
            points.setdefault(round(level, 6), []).append((freq, gain))
    result = []
    for level in levels:
        key = round(level, 6)
        if key not in points:
            raise SimError(f"no response at {level:g} V")
        result.append(crossing(points[key], 1.0))
    return result


def closed_bandwidths(lines, levels, codes=16):
    """Closed-loop -3 dB frequency for every code and level: a list of rows, one a code."""
    points = {}
    for line in lines:
        if line.startswith("closed"):
            match = CLOSED.match(line)
            if not match:
                raise SimError(f"garbled closed-loop line: {line!r}")
            code = int(match.group(1))
            level, freq, gain = (float(match.group(k)) for k in (2, 3, 4))
            points.setdefault((code, round(level, 6)), []).append((freq, gain))
    table = []
    for code in range(codes):
        row = []
        for level in levels:
            key = (code, round(level, 6))
            if key not in points:
                raise SimError(f"no closed-loop response for code {code} at {level:g} V")
            row.append(crossing(points[key], HALF_POWER))
        table.append(row)
    return table


def level_values(lines, levels, prefix, pattern, what, missing_what):
    """The value that each `prefix level value` line gives, at each of levels; a garbled line or a missing
    level raises."""
    found = {}
    for line in lines:
        if line.startswith(prefix):
            match = pattern.match(line)
            if not match:
                raise SimError(f"garbled {what} line: {line!r}")
            found[round(float(match.group(1)), 6)] = float(match.group(2))
    missing = [level for level in levels if round(level, 6) not in found]
    if missing:
        raise SimError(f"no {missing_what} at {', '.join(f'{level:g}' for level in missing)} V")
    return [found[round(level, 6)] for level in levels]


def gm_values(lines, levels):
    """The model's input-stage gm at each level."""
    return level_values(lines, levels, "gm ", GM, "gm", "gm")


def follower_outputs(lines, levels):
    """The model follower's settled OUT at each level."""
    return level_values(lines, levels, "follow", FOLLOW, "follower", "follower output")


def wake_up(lines):
    """(OUT and supply current while EN was low, time from EN rising until OUT was back) of an enable run."""
    asleep = [ASLEEP.match(line) for line in lines if line.startswith("asleep")]
    awake = [AWAKE.match(line) for line in lines if line.startswith("awake")]
    if len(asleep) != 1 or len(awake) != 1 or not all(asleep + awake):
        raise SimError("an enable run prints one asleep line and one awake line")
    _, out, idd = (float(value) for value in asleep[0].groups())
    return out, idd, float(awake[0].group(2))
