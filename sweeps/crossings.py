#!/usr/bin/env python3
"""Shortest benches at the crossings that the supply, temperature and passive ranges allow."""

import argparse
import concurrent.futures
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tester import kit  # noqa: E402

# process, passives, temperature, supply
CROSSINGS = [
    ("ss", "low", 27, 3.3),
    ("ff", "high", 27, 3.3),
    ("ff", "typical", 70, 3.27),
    ("ss", "typical", 70, 3.3),
    ("ff", "typical", 0, 3.27),
    ("sf", "typical", 0, 3.3),
    ("sf", "typical", 70, 3.3),
    ("fs", "typical", 0, 3.3),
    ("fs", "typical", 70, 3.3),
    ("tt", "high", 27, 3.3),
    ("tt", "low", 27, 3.3),
]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_one(bench, process, passives, temp, vdd, workroot):
    name = f"{bench}_{process}_{passives}_{temp}C_{vdd}V"
    header = kit.header(process, passives, passives, temp, vdd)
    params = dict(kit.corner("tt")["params"], ramp_us=1)
    folder = pathlib.Path(workroot) / name
    deck = kit.bench(ROOT / "benches" / f"{bench}.sp", header, params,
                     replace={"../circuits/rutlev.sp": kit.circuit(folder)})
    output = kit.run(deck, folder)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return (bench, process, passives, temp, vdd, figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="bench names (default: openloop)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--only", type=int, action="append", help="crossing indices to run")
    args = parser.parse_args()
    benches = args.bench or ["openloop"]
    chosen = [CROSSINGS[i] for i in args.only] if args.only else CROSSINGS
    jobs = [(bench,) + crossing for bench in benches for crossing in chosen]
    print(f"crossings: {kit.VIEW}", flush=True)
    failed = False
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_one, *job, args.work) for job in jobs]
        for future, job in zip(futures, jobs):
            try:
                bench, process, passives, temp, vdd, figures = future.result()
            except kit.KitError as error:
                print(f"{job}: FAILED {error}")
                failed = True
                continue
            shown = ", ".join(f"{k}={v}" for k, v in figures.items())
            print(f"| {bench} | {process} | {passives} | {temp} | {vdd} | {shown} |", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
