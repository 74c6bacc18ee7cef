#!/usr/bin/env python3
"""Settling tail of the settle bench's four steps at one corner, and the bias lines that cause it."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tester import kit  # noqa: E402

STEPS = (1e-6, 2e-6, 4e-6, 5e-6)
FINAL_AFTER = 0.98e-6
ERROR_AT_NS = (100, 150, 200, 300, 400, 600, 800)
# the bias lines, then the gate lines that the replicas and the VBO diode hold
LINES = ("x1.xbias.pcascode", "x1.vcp", "x1.vcn", "x1.vbp", "x1.xsum.vbs", "x1.xin.vbpt", "x1.xin.vbnt",
         "x1.xout.vbo")
LINE_AT_NS = (20, 100, 200, 300, 500)


class TailError(RuntimeError):
    pass


def errors(time, wave, start, at_ns):
    """Wave minus its value just before the next step, in mV, at the given times after start."""
    final = np.interp(start + FINAL_AFTER, time, wave)
    return [1e3 * (np.interp(start + ns * 1e-9, time, wave) - final) for ns in at_ns]


def load(path, columns):
    if not path.is_file():
        raise TailError(f"missing waveform {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 100:
        raise TailError(f"{path}: {data.shape} is not {columns} waveforms")
    if data[-1, 0] < STEPS[-1] + FINAL_AFTER:
        raise TailError(f"{path}: the run ends at {data[-1, 0]:g} s")
    return data[:, 0], data[:, 1::2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_cold", help="a corner of signoff/rutlev.toml")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "settle_tail"))
    args = parser.parse_args(argv)

    try:
        folder = pathlib.Path(args.workdir) / args.corner
        deck = kit.bench(ROOT / "benches" / "settle.sp", kit.corner_header(args.corner),
                         kit.corner(args.corner).get("params"),
                         replace={"../circuits/rutlev.sp": kit.circuit(folder)})
        wave = folder / "wave.txt"
        vectors = " ".join(f"v({name})" for name in ("out",) + LINES)
        deck = deck.replace("\n.end\n", f"\n.control\nwrdata {wave} {vectors}\n.endc\n.end\n")
        wave.unlink(missing_ok=True)
        output = kit.run(deck, folder, "settle.sp")
        time, waves = load(wave, 1 + len(LINES))
    except (TailError, kit.KitError, OSError, ValueError) as error:
        print(f"settle-tail: {error}", file=sys.stderr)
        return 1

    print(f"settle-tail: {args.corner}, {kit.VIEW}")
    print(next(line for line in output.splitlines() if line.startswith("t_settle_ns")))
    print("error of OUT in mV, " + ", ".join(f"{ns} ns" for ns in ERROR_AT_NS) + " after the step")
    for start in STEPS:
        print(f"  step at {start * 1e6:g} us: " + " ".join(f"{value:+.3f}" for value in
                                                         errors(time, waves[:, 0], start, ERROR_AT_NS)))
    for start in STEPS:
        print(f"bias and gate lines in mV after the step at {start * 1e6:g} us, "
              + ", ".join(f"{ns} ns" for ns in LINE_AT_NS))
        for index, name in enumerate(LINES, start=1):
            print(f"  {name}: " + " ".join(f"{value:+.2f}" for value in errors(time, waves[:, index], start,
                                                                             LINE_AT_NS)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
