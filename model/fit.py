#!/usr/bin/env python3
"""Fit of the Rutlev model from the block sweeps of model/stages.sp and model/pairs.sp."""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

CODES = 16
POINTS = 67
DELTA = 2e-3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^(\w+) = ({NUMBER})$")
STEERED_LINE = re.compile(rf"^steered ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})$")
FOLLOW_LINE = re.compile(rf"^follow ({NUMBER}) ({NUMBER}) ({NUMBER})$")
PAIR_COLUMNS = ["v-sweep", "i(vnd1)", "i(vnd2)", "i(vpd1)", "i(vpd2)", "i(vo1)"]
SCALARS = ["g_p", "c_p", "w_p", "i_p", "i_n", "fold_p", "fold_n", "r0", "cc", "rz", "gm2", "f2", "zeta2",
           "swing_low", "swing_high", "idd"]


class FitError(RuntimeError):
    pass


def read_table(path, columns):
    """A wrdata table with these column names; a missing, short or garbled file raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"no sweep file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise FitError(f"{path.name}: header is not {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path.name} line {number}: not numbers: {line.strip()!r}") from None
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise FitError(f"{path.name} line {number}: expected {len(columns)} finite numbers")
        rows.append(row)
    if len(rows) < 3:
        raise FitError(f"{path.name}: only {len(rows)} rows")
    return np.array(rows)


def read_values(text, names):
    """The `name = number` lines of a log; each name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise FitError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"log lacks {', '.join(missing)}")
    return found


def logistic(level, gain, centre, width, rising):
    """Gm of one pair: half of gain at centre, rising with level for the N pair, falling for the P pair."""
    x = (level - centre) / width if rising else (centre - level) / width
    return gain / (1.0 + np.exp(-np.clip(x, -60, 60)))


def fit_logistic(level, gm, rising, iterations=200):
    """Least-squares logistic (gain, centre, width) by Levenberg-Marquardt on a curve with one edge."""
    level = np.asarray(level, float)
    gm = np.asarray(gm, float)
    scale = np.max(np.abs(gm))
    if scale <= 0:
        raise FitError("a pair has no gm at any level")
    data = gm / scale
    gain = np.max(data)

    # start at the half-gm level and a tenth of a volt
    order = np.argsort(level)
    above = data[order] >= gain / 2 if rising else data[order] <= gain / 2
    if not above.any() or above.all():
        raise FitError("a pair's gm never crosses half its peak")
    centre = level[order][np.argmax(above)]
    params = np.array([gain, centre, math.log(0.1)])

    # widths are held between a millivolt and two volts so that a curve with no edge cannot run away
    def residual(p):
        return logistic(level, p[0], p[1], math.exp(min(max(p[2], -7.0), 0.7)), rising) - data

    damping = 1e-3
    error = residual(params)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = np.empty((level.size, 3))
        for k in range(3):
            step = np.zeros(3)
            step[k] = 1e-6 * max(1.0, abs(params[k]))
            jacobian[:, k] = (residual(params + step) - error) / step[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        trial = params - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
        trial_error = residual(trial)
        trial_cost = float(trial_error @ trial_error)
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-14 * max(cost, 1e-30)
            params, error, cost = trial, trial_error, trial_cost
            damping = max(damping / 3, 1e-9)
            if converged:
                break
        else:
            damping *= 4
            if damping > 1e8:
                break
    width = math.exp(params[2])
    if not (1.5e-3 < width < 1.5 and level.min() - 1 < params[1] < level.max() + 1 and params[0] > 0):
        raise FitError(f"no logistic edge in a pair's gm (centre {params[1]:.3g} V, width {width:.3g} V)")
    return float(params[0] * scale), float(params[1]), float(width)


def pair_gm(plus, minus, delta=DELTA):
    """Level and gm of the N pair, the P pair and the current into O1, from the +delta and -delta sweeps."""
    if plus.shape != minus.shape or not np.allclose(plus[:, 0], minus[:, 0]):
        raise FitError("the +delta and -delta sweeps have different levels")
    span = 2 * delta
    gm_n = ((plus[:, 1] - plus[:, 2]) - (minus[:, 1] - minus[:, 2])) / span
    gm_p = -((plus[:, 3] - plus[:, 4]) - (minus[:, 3] - minus[:, 4])) / span
    gm_o1 = np.abs(plus[:, 5] - minus[:, 5]) / span
    return plus[:, 0], gm_n, gm_p, gm_o1


def fit_transimpedance(freq, z):
    """R0, Cc, zero time constant, second-order roll-off (f2, zeta2) of O1 to OUT, and the worst misfit.

    Z = -R0 / (1 + s R0 Cc) * (1 + s tz) / (1 + 2 zeta2 s / w2 + s^2 / w2^2). The zero and roll-off are
    fitted by Levy's linear method between 1 MHz and 150 MHz, with w2 held on a grid when the free fit
    is not stable.
    """
    freq = np.asarray(freq, float)
    z = np.asarray(z, complex)
    s = 2j * np.pi * freq
    r0 = float(abs(z[np.argmin(freq)]))
    band = (freq > 2e5) & (freq < 2e6)
    if band.sum() < 3 or freq.min() > 10:
        raise FitError("the transimpedance sweep does not reach from 10 Hz to 2 MHz")
    cc = float(np.median(1 / (2 * np.pi * freq[band] * np.abs(z[band]))))
    roll = z / (-r0 / (1 + s * r0 * cc))

    pick = (freq > 1e6) & (freq < 1.5e8)
    if pick.sum() < 10:
        raise FitError("the transimpedance sweep does not cover 1 MHz to 150 MHz")
    reference = 2 * np.pi * 1e8
    x = s[pick] / reference
    weight = 1 / np.abs(roll[pick])
    # roll * (1 + a1 x + a2 x^2) - b1 x = 1
    columns = np.array([roll[pick] * x, roll[pick] * x ** 2, -x]).T
    target = 1 - roll[pick]
    matrix = np.vstack([columns.real * weight[:, None], columns.imag * weight[:, None]])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    (a1, a2, b1), *_ = np.linalg.lstsq(matrix, vector, rcond=None)

    # At fast_hot the roll-off is nearly first order and the free fit put a2 below zero, so a2 is
    # then held on a grid of roll-off frequencies from 20 MHz to 5 GHz and the best stable fit kept.
    if a2 <= 0 or a1 <= 0:
        def fit_at(square):
            fixed = np.vstack([matrix[:, 0], matrix[:, 2]]).T
            rest = vector - square * matrix[:, 1]
            (linear, zero), *_ = np.linalg.lstsq(fixed, rest, rcond=None)
            error = fixed @ np.array([linear, zero]) - rest
            return float(error @ error), linear, zero

        grid = (reference / (2 * np.pi * np.geomspace(2e7, 5e9, 241))) ** 2
        trials = [(fit_at(square), square) for square in grid]
        stable = [(cost, linear, zero, square) for (cost, linear, zero), square in trials if linear > 0]
        if not stable:
            raise FitError(f"the output roll-off fit is not a stable second-order section (a1 {a1:g}, a2 {a2:g})")
        _, a1, b1, a2 = min(stable)
        held = True
    else:
        held = False
    w2 = reference / math.sqrt(a2)
    zeta2 = a1 / (2 * math.sqrt(a2))
    tz = b1 / reference

    model = (1 + s * tz) / (1 + 2 * zeta2 * s / w2 + (s / w2) ** 2)
    check = (freq > 2e6) & (freq < 6e7)
    misfit = float(np.max(np.abs(np.abs(model[check] / roll[check]) - 1)))
    return {"r0": r0, "cc": cc, "tz": float(tz), "f2": float(w2 / (2 * np.pi)), "zeta2": float(zeta2),
            "held": held}, misfit


def fold_pole(freq, drain, delivered):
    """Pole of a pair's fold path, from the phase of delivered over drain current between 2 and 60 MHz."""
    freq = np.asarray(freq, float)
    ratio = np.asarray(delivered, complex) / np.asarray(drain, complex)
    lag = -np.angle(ratio / ratio[np.argmin(freq)])
    pick = (freq > 2e6) & (freq < 6e7)
    if pick.sum() < 5 or freq.min() > 1e6:
        raise FitError("the fold sweep does not cover 1 MHz to 60 MHz")
    slope = np.tan(lag[pick])
    if np.any(slope <= 0):
        raise FitError("a fold path does not lag")
    # tan(lag) = f / pole, least squares through the origin
    pole = float(np.sum(freq[pick] ** 2) / np.sum(freq[pick] * slope))
    misfit = float(np.max(np.abs(np.degrees(np.arctan(freq[pick] / pole) - lag[pick]))))
    return pole, misfit


def follower(text):
    """{input level: OUT - input} from the follower deck's printout; a failed or garbled run raises."""
    errors = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("follower:"):
            raise FitError(f"the follower run failed: {line}")
        if line.startswith("follow "):
            match = FOLLOW_LINE.match(line)
            if not match:
                raise FitError(f"garbled follower line: {line!r}")
            level, _, error = (float(value) for value in match.groups())
            if round(level, 6) in errors:
                raise FitError(f"follower level {level:g} V printed twice")
            errors[round(level, 6)] = error
    if not re.search(r"^follower done$", text, re.MULTILINE):
        raise FitError("the follower run did not finish")
    if len(errors) < 3:
        raise FitError(f"the follower run printed {len(errors)} levels")
    return errors


def follower_swing(errors, vdd):
    """The follower's output range with its input at each rail; returns (low, VDD - high).

    A buffer in unity gain keeps its loop gain until the output stage is all but out of range, so
    this is the large-signal limit of the whole loop, and it lies far outside the range where the
    output stage alone keeps its gain.
    """
    low, high = min(errors), max(errors)
    if low > 1e-6 or high < vdd - 1e-6:
        raise FitError(f"the follower run spans {low:g} V to {high:g} V, not 0 V to VDD ({vdd:g} V)")
    swing_low = low + errors[low]
    swing_high = vdd - (high + errors[high])
    for name, value in (("low", swing_low), ("high", swing_high)):
        if not -1e-3 < value < 0.5:
            raise FitError(f"the follower's {name} limit is {value:g} V from its rail")
    return max(swing_low, 0.0), max(swing_high, 0.0)


def swing_limits(o1, out, vdd):
    """Output range where the output stage keeps a tenth of its peak gain; returns (low, VDD - high)."""
    gain = np.abs(np.gradient(out, o1))
    keep = gain >= 0.1 * gain.max()
    if keep.sum() < 3:
        raise FitError("the output stage has no range of gain")
    return float(out[keep].min()), float(vdd - out[keep].max())


def steered(text, vdd):
    """Tail currents from the fully steered operating points: (P at 0.5 V, N at VDD - 0.5 V)."""
    low, high = [], []
    for line in text.splitlines():
        match = STEERED_LINE.match(line.strip())
        if match:
            level, _, current_n, current_p = (float(value) for value in match.groups())
            if abs(level - 0.5) < 1e-6:
                low.append(abs(current_p))
            elif abs(level - (vdd - 0.5)) < 1e-6:
                high.append(abs(current_n))
            else:
                raise FitError(f"steered point at an unexpected level: {line.strip()!r}")
    if len(low) != 2 or len(high) != 2:
        raise FitError(f"expected two steered points at each end, read {len(low)} and {len(high)}")
    return float(np.mean(low)), float(np.mean(high))


def fit_corner(folder):
    """Every model value from one corner's block runs in folder; returns (values, report lines)."""
    folder = pathlib.Path(folder)
    for name in ("stages.log", "pairs.log"):
        if not (folder / name).is_file():
            raise FitError(f"no {name} in {folder}")
    stages = (folder / "stages.log").read_text()
    pairs_log = (folder / "pairs.log").read_text()
    scalars = read_values(stages, ["vdd_v", "idd_a"])
    vdd = scalars["vdd_v"]
    report = []

    # input pairs: each pair's share of the current into O1, then one logistic per pair and code
    curves = []
    for code in range(CODES):
        plus = read_table(folder / f"pairs_{code}_plus.dat", PAIR_COLUMNS)
        minus = read_table(folder / f"pairs_{code}_minus.dat", PAIR_COLUMNS)
        curves.append(pair_gm(plus, minus))
    level = curves[0][0]
    stacked_n = np.concatenate([curve[1] for curve in curves])
    stacked_p = np.concatenate([curve[2] for curve in curves])
    stacked_o1 = np.concatenate([curve[3] for curve in curves])
    (share_n, share_p), *_ = np.linalg.lstsq(np.array([stacked_n, stacked_p]).T, stacked_o1, rcond=None)
    if not (0.5 < share_n <= 1.1 and 0.5 < share_p <= 1.1):
        raise FitError(f"pair shares of the O1 current out of range: N {share_n:.3f}, P {share_p:.3f}")
    report.append(f"fold share of each pair's current at O1: N {share_n:.4f}, P {share_p:.4f}")

    values = {}
    g_p, c_p, w_p = fit_logistic(np.tile(level, CODES), share_p * stacked_p, rising=False)
    values.update(g_p=g_p, c_p=c_p, w_p=w_p)
    report.append(f"P pair: gm {g_p * 1e6:.2f} uS, centre {c_p:.4f} V, width {1e3 * w_p:.1f} mV")
    report.append(f"{'code':>4} {'g_n uS':>8} {'c_n V':>8} {'w_n mV':>7} {'rms %':>6} {'max %':>6}")
    corrections = []
    for code, (_, gm_n, gm_p, gm_o1) in enumerate(curves):
        g_n, c_n, w_n = fit_logistic(level, share_n * gm_n, rising=True)
        values[f"g_n_{code}"] = g_n
        values[f"c_n_{code}"] = c_n
        values[f"w_n_{code}"] = w_n
        model = logistic(level, g_p, c_p, w_p, False) + logistic(level, g_n, c_n, w_n, True)
        error = (model - gm_o1) / gm_o1.max()
        corrections.append(gm_o1 / model)
        report.append(f"{code:>4} {g_n * 1e6:>8.2f} {c_n:>8.4f} {w_n * 1e3:>7.1f} "
                      f"{100 * math.sqrt(np.mean(error ** 2)):>6.2f} {100 * np.max(np.abs(error)):>6.2f}")

    # The logistics miss the crossover's shape by up to about 6 %, which is most of the UGB error, so
    # the measured gm over the logistics' sum is kept at every sweep level and code.
    steps = np.diff(level)
    if level.size != POINTS or abs(level[0]) > 1e-9 or np.ptp(steps) > 1e-6 * steps.mean():
        raise FitError(f"the pair sweep is not {POINTS} equal steps from 0 V")
    table = np.array(corrections)
    if not (np.all(np.isfinite(table)) and 0 <= table.min() and table.max() < 100):
        raise FitError(f"gm correction out of range: {table.min():.3f} to {table.max():.3f}")
    values["gm_fix_step"] = float(steps.mean())
    for code in range(CODES):
        values.update({f"gm_fix_{code}_{index}": float(table[code, index]) for index in range(POINTS)})
    report.append(f"gm over the logistics: {table.min():.4f} to {table.max():.4f} in steps of "
                  f"{1e3 * values['gm_fix_step']:.1f} mV")

    # summing and output stages
    table = read_table(folder / "transimpedance.dat", ["frequency", "v(out)", "v(out)"])
    stage, misfit = fit_transimpedance(table[:, 0], table[:, 1] + 1j * table[:, 2])
    gm_table = read_table(folder / "output_gm.dat", ["frequency", "i(voutb)", "i(voutb)"])
    gm2 = float(abs(gm_table[0, 1] + 1j * gm_table[0, 2]))
    rz = stage["tz"] / stage["cc"] + 1 / gm2
    values.update(r0=stage["r0"], cc=stage["cc"], rz=rz, gm2=gm2, f2=stage["f2"], zeta2=stage["zeta2"])
    report.append(f"O1 to OUT: R0 {stage['r0']:.4g} ohm, Cc {stage['cc'] * 1e12:.4f} pF, zero "
                  f"{1e-6 / (2 * math.pi * stage['tz']):.1f} MHz (Rz {rz:.0f} ohm, gm2 {gm2 * 1e3:.3f} mS), "
                  f"roll-off {stage['f2'] * 1e-6:.1f} MHz{' (held on the grid)' if stage['held'] else ''}, "
                  f"zeta {stage['zeta2']:.3f}, "
                  f"worst misfit 2-60 MHz {100 * misfit:.2f} %")

    folds = {}
    for pair, drains in (("p", ["i(vpd1)", "i(vpd1)", "i(vpd2)", "i(vpd2)"]),
                         ("n", ["i(vnd1)", "i(vnd1)", "i(vnd2)", "i(vnd2)"])):
        table = read_table(folder / f"fold_{pair}.dat", ["frequency"] + drains + ["i(vo1)", "i(vo1)"])
        drain = (table[:, 1] + 1j * table[:, 2]) - (table[:, 3] + 1j * table[:, 4])
        folds[pair] = fold_pole(table[:, 0], drain, table[:, 5] + 1j * table[:, 6])
    values.update(fold_p=folds["p"][0], fold_n=folds["n"][0])
    report.append(f"fold poles: P {folds['p'][0] * 1e-6:.1f} MHz, N {folds['n'][0] * 1e-6:.1f} MHz, "
                  f"worst phase misfit 2-60 MHz {max(folds['p'][1], folds['n'][1]):.2f} deg")

    # swing from the trimmed follower when the bench ran it, else from the output stage alone
    if (folder / "follower.log").is_file():
        swing_low, swing_high = follower_swing(follower((folder / "follower.log").read_text()), vdd)
        source = "follower"
    else:
        swing = read_table(folder / "swing.dat", ["v-sweep", "v(outs)"])
        swing_low, swing_high = swing_limits(swing[:, 0], swing[:, 1], vdd)
        source = "output stage alone"
    i_p, i_n = steered(pairs_log, vdd)
    values.update(i_p=share_p * i_p, i_n=share_n * i_n, swing_low=swing_low, swing_high=swing_high,
                  idd=scalars["idd_a"])
    report.append(f"tails at O1: P {share_p * i_p * 1e6:.2f} uA, N {share_n * i_n * 1e6:.2f} uA; "
                  f"swing ({source}) {swing_low:.4f} V to VDD - {swing_high:.4f} V; "
                  f"supply {scalars['idd_a'] * 1e6:.1f} uA")

    # wake-up from the enable bench when it ran; a model without it stops when EN rises
    if (folder / "enable.log").is_file():
        values["wake"] = wake_time((folder / "enable.log").read_text())
        report.append(f"wake-up after EN rises {values['wake'] * 1e6:.3f} us")
    else:
        report.append("wake-up not fitted: no enable run in this folder")
    return values, report


def wake_time(text):
    """Wake-up time in seconds from the enable bench's printout; a failed or missing figure raises."""
    for line in text.splitlines():
        if line.strip().startswith("enable:"):
            raise FitError(f"the enable run failed: {line.strip()}")
    wake = read_values(text, ["wake_us"])["wake_us"]
    if not 0 < wake < 1e3:
        raise FitError(f"wake-up time {wake:g} us is out of range")
    return wake * 1e-6


def write_fit(values, path):
    """The model's fit file: one `name value` line each, scalars, the per-code values, then the wake time if fitted."""
    names = SCALARS + [f"{kind}_{code}" for kind in ("g_n", "c_n", "w_n") for code in range(CODES)]
    names += ["gm_fix_step"] + [f"gm_fix_{code}_{index}" for code in range(CODES) for index in range(POINTS)]
    if "wake" in values:
        names.append("wake")
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"fit lacks {', '.join(missing)}")
    pathlib.Path(path).write_text("".join(f"{name} {values[name]:.10g}\n" for name in names))


def gm_correction(values, code, level):
    """The gm table's factor at one level and code, interpolated as model/rutlev.sv does."""
    place = min(max(level / values["gm_fix_step"], 0.0), POINTS - 1.0)
    index = min(int(place), POINTS - 2)
    fraction = place - index
    return ((1 - fraction) * values[f"gm_fix_{code}_{index}"]
            + fraction * values[f"gm_fix_{code}_{index + 1}"])


def model_gm(values, code, level):
    """The model's input-stage gm at one level and code, as model/rutlev.sv computes it."""
    return gm_correction(values, code, level) * (
        logistic(level, values["g_p"], values["c_p"], values["w_p"], False)
        + logistic(level, values[f"g_n_{code}"], values[f"c_n_{code}"], values[f"w_n_{code}"], True))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder holding the block runs' logs and sweep files")
    parser.add_argument("--out", help="fit file to write (default FOLDER/rutlev_fit.txt)")
    args = parser.parse_args(argv)
    try:
        values, report = fit_corner(args.folder)
        write_fit(values, args.out or pathlib.Path(args.folder) / "rutlev_fit.txt")
    except (FitError, OSError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
