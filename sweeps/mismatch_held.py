#!/usr/bin/env python3
"""Held gm ratio of mismatch samples at the hot and the slow crossings, each sample trimmed at 27 C, 3.3 V."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sweeps import crossover  # noqa: E402
from tester import kit  # noqa: E402

CONFIG = "signoff/rutlev.toml"
CORNERS = ("ff_hot_low_supply", "slow_cold")
HELD_LIMIT = 2.0
NOMINAL_GOAL = 1.5
TRIM_TEMP = 27.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(code|gm_ratio) = ({NUMBER})$")


class MismatchError(RuntimeError):
    pass


def read_log(path):
    """The trimmed code and held gm ratio that one openloop run printed; anything else raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MismatchError(f"missing run log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if line.startswith("openloop: no figures"):
            raise MismatchError(f"{path}: the bench printed no figures")
        name = line.split(" = ", 1)[0]
        if name not in ("code", "gm_ratio"):
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise MismatchError(f"{path}: garbled line {line!r}")
        if name in found:
            raise MismatchError(f"{path}: {name} printed twice")
        found[name] = float(match.group(2))
    for name in ("code", "gm_ratio"):
        if name not in found:
            raise MismatchError(f"{path}: no {name} line")
    code = found["code"]
    if code != int(code) or not 0 <= code <= 15:
        raise MismatchError(f"{path}: code {code:g} is not a trim code")
    if not found["gm_ratio"] >= 1.0:
        raise MismatchError(f"{path}: gm ratio {found['gm_ratio']:g} is below 1")
    return int(code), found["gm_ratio"]


def summary(samples, limit=HELD_LIMIT):
    """Worst sample, its ratio and the count above the limit, from {sample: (code, ratio)}."""
    if not samples:
        raise MismatchError("no samples")
    worst = max(samples, key=lambda sample: (samples[sample][1], -sample))
    above = sum(1 for _, ratio in samples.values() if ratio > limit)
    return worst, samples[worst][1], above


def sample_logs(folder, corner, count):
    """Run logs of the nominal part and of samples 1 to count, as the sign-off tool lays them out."""
    bench = pathlib.Path(folder) / "spec" / "openloop"
    nominal = bench / corner / "run.log"
    samples = {sample: bench / f"{corner}_sample_{sample}" / "run.log" for sample in range(1, count + 1)}
    return nominal, samples


def simulate(corner, count, jobs, out):
    folder = pathlib.Path(out) / corner
    command = ["signoff", "sim", CONFIG, "openloop", "--corner", corner, "--samples", str(count),
               "-j", str(jobs), "--out", str(folder)]
    print("mismatch-held: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (pathlib.Path(out) / f"{corner}.log").write_text(done.stdout + done.stderr)

    # exit 1 also means a row was missed (the 1.6 yield bar, say); every sample's log is read either way
    lines = done.stdout.strip().splitlines()
    if done.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off"):
        raise MismatchError(f"signoff sim exited with {done.returncode} at {corner}; see {out}/{corner}.log")
    return folder


def drift(corner, code, out):
    """N_zero - P_full drift of the nominal stage, code held, from 27 C to the corner's temperature (mV/K)."""
    entry = kit.corner(corner)
    passives = entry.get("res", "typical")
    temp = float(entry["temp"])
    case = crossover.Case(corner, corner, "", entry["process"], passives, (TRIM_TEMP, temp))
    results = crossover.simulate(case, pathlib.Path(out) / "drift", (code,))
    trimmed, held = results[TRIM_TEMP][code], results[temp][code]
    gaps = [crossover.gap_of(sweep) for sweep in (trimmed, held)]
    if None in gaps:
        raise MismatchError(f"{corner}: N_zero is not reached with code {code}")
    return (gaps[1] - gaps[0]) / (temp - TRIM_TEMP) * 1000.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corners of signoff/rutlev.toml (default: "
                        + " and ".join(CORNERS) + ")")
    parser.add_argument("--samples", type=int, default=50)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", default=str(ROOT / "build" / "mismatch_held"))
    args = parser.parse_args(argv)

    print(f"mismatch-held: {kit.VIEW}", flush=True)
    rows = []
    try:
        for corner in args.corner or CORNERS:
            folder = simulate(corner, args.samples, args.jobs, args.out)
            nominal_log, logs = sample_logs(folder, corner, args.samples)
            code, nominal = read_log(nominal_log)
            samples = {sample: read_log(path) for sample, path in logs.items()}
            worst, ratio, above = summary(samples)
            slope = drift(corner, code, args.out)
            print(f"{corner}: nominal code {code}, held gm ratio {nominal:.3f}; worst sample {worst} "
                  f"(code {samples[worst][0]}) {ratio:.3f}; {above} of {len(samples)} above {HELD_LIMIT:g}; "
                  f"N_zero - P_full drift {slope:+.2f} mV/K", flush=True)
            rows.append((corner, code, nominal, worst, samples[worst][0], ratio, above, len(samples), slope))
    except (MismatchError, crossover.CrossoverError, kit.KitError) as error:
        print(f"mismatch-held: {error}", file=sys.stderr)
        return 1

    print()
    print("| Corner | Nominal code | Nominal held gm ratio | Worst sample (code) | Worst held gm ratio "
          f"| Samples above {HELD_LIMIT:g} | N_zero − P_full drift (mV/K) |")
    print("|---|---|---|---|---|---|---|")
    for corner, code, nominal, worst, worst_code, ratio, above, count, slope in rows:
        print(f"| {corner} | {code} | {nominal:.3f} | {worst} ({worst_code}) | {ratio:.3f} | {above} of {count} "
              f"| {slope:+.2f} |")
    missed = [row[0] for row in rows if row[2] > NOMINAL_GOAL or row[6] > row[7] - round(0.96 * row[7])]
    if missed:
        print(f"mismatch-held: short of the aim at {', '.join(missed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
