#!/usr/bin/env python3
"""Model bench: the model's unity-gain bandwidth and follower output against the transistors'.

At one corner it trims the transistors and measures them open loop (benches/openloop.sp), as a
follower at the trimmed code (model/follower.sp) and on EN rising (benches/enable.sp), sweeps the
blocks, fits the model, and runs the model in Icarus at the trimmed code and the same levels.
"""

import csv
import math
import os
import pathlib
import re
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, fit, sim  # noqa: E402
from tester import kit  # noqa: E402

NUMBER = fit.NUMBER
OPENLOOP_LINE = re.compile(rf"^openloop ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})$")
CODE_LINE = re.compile(r"^code = (-?\d+)$")
EDGE = 0.1
FOLLOW_MARGINS = (0.1, 0.3)


class BenchError(RuntimeError):
    pass


def openloop_rows(output):
    """Every printed code and every row (level, gm, UGB, PM, gain, offset) of the openloop bench's printout."""
    codes, rows = [], []
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("code ="):
            match = CODE_LINE.match(line)
            if not match:
                raise BenchError(f"garbled code line: {line!r}")
            codes.append(int(match.group(1)))
        elif line.startswith("openloop:"):
            raise BenchError(f"the openloop bench failed: {line}")
        elif line.startswith("openloop ") and not line.startswith("openloop level_v"):
            match = OPENLOOP_LINE.match(line)
            if not match:
                raise BenchError(f"garbled openloop line: {line!r}")
            rows.append(tuple(float(value) for value in match.groups()))
    return codes, rows


def read_openloop(output):
    """Trimmed code and {level: UGB in Hz} from the openloop bench's printout."""
    codes, rows = openloop_rows(output)
    if len(codes) != 1 or codes[0] < 0:
        raise BenchError(f"the openloop bench printed codes {codes}, expected one trimmed code")
    ugb = {}
    for level, _, ugb_mhz, *_ in rows:
        if ugb_mhz <= 0:
            raise BenchError(f"no unity-gain crossing on the transistors at {level:g} V")
        ugb[level] = ugb_mhz * 1e6
    if len(ugb) < 20:
        raise BenchError(f"the openloop bench printed {len(ugb)} levels, expected at least 20")
    return codes[0], ugb


def compare(levels, transistor, model, vdd):
    """Table rows, the largest error over all levels and the largest within 0.1 V of a rail."""
    if len(levels) != len(transistor) or len(levels) != len(model):
        raise BenchError(f"{len(levels)} levels, {len(transistor)} transistor and {len(model)} model bandwidths")
    worst = sim.largest_error(list(zip(transistor, model)))
    rows = [(level, t, m, 100 * (m / t - 1)) for level, t, m in zip(levels, transistor, model)]
    edges = [(t, m) for level, t, m in zip(levels, transistor, model) if level <= EDGE + 1e-9
             or level >= vdd - EDGE - 1e-9]
    edge = sim.largest_error(edges)
    return rows, worst, edge


def follow_levels(vdd):
    """Follower levels near each rail, named as the bench prints them: 0.1 V, 0.3 V, VDD - 0.3 V, VDD - 0.1 V."""
    low = [(f"{margin:g}".replace(".", "v"), margin) for margin in FOLLOW_MARGINS]
    high = [(f"vdd_less_{margin:g}".replace(".", "v"), vdd - margin) for margin in reversed(FOLLOW_MARGINS)]
    return low + high


def follow_compare(levels, transistor, model):
    """Rows (level, transistors' OUT - input, model's OUT - input, model less transistors), all in mV
    but the level, and the largest absolute difference."""
    if not levels or len(levels) != len(transistor) or len(levels) != len(model):
        raise BenchError("the follower comparison needs one transistor and one model output a level")
    rows = []
    for level, t, m in zip(levels, transistor, model):
        if not (math.isfinite(t) and math.isfinite(m)):
            raise BenchError(f"follower output at {level:g} V is not a number")
        rows.append((level, 1e3 * (t - level), 1e3 * (m - level), 1e3 * (m - t)))
    return rows, max(abs(row[3]) for row in rows)


def trim_bits(code):
    return {f"trim_bit{bit}": (code >> bit) & 1 for bit in range(4)}


def main():
    header_file = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rutlev_model_"))
    try:
        if not header_file or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
        header = pathlib.Path(header_file).read_text()
        cells = pathlib.Path(netlist)
        if not cells.is_file():
            raise BenchError(f"no netlist file {cells}")
        print(f"netlist: cells from the sign-off netlist {cells}")

        # transistors: production trim, then open loop at every level
        top = workdir / "rutlev_top.sp"
        top.write_text("\n".join([f".include {cells.resolve()}"] + kit.parent()) + "\n")
        deck = kit.bench(ROOT / "benches" / "openloop.sp", header, replace={"../circuits/rutlev.sp": top})
        code, transistor = read_openloop(kit.run(deck, workdir, name="openloop.sp"))
        print(f"code = {code}")

        # transistors: follower at the trimmed code, then EN rising
        deck = kit.bench(ROOT / "model" / "follower.sp", header, params=trim_bits(code),
                         replace={"../circuits/rutlev.sp": top})
        follower = fit.follower(kit.run(deck, workdir, name="follower.sp"))
        deck = kit.bench(ROOT / "benches" / "enable.sp", header, replace={"../circuits/rutlev.sp": top})
        kit.run(deck, workdir, name="enable.sp")

        # blocks at the same corner, then the fit
        blocks.sweep(header, cells, workdir)
        values, report = fit.fit_corner(workdir)
        fit_file = workdir / "rutlev_fit.txt"
        fit.write_fit(values, fit_file)
        print("\n".join(report))
        print(f"trimmed code {code}: c_n {values[f'c_n_{code}']:.4f} V, w_n {1e3 * values[f'w_n_{code}']:.1f} mV, "
              f"g_n {1e6 * values[f'g_n_{code}']:.2f} uS")

        # the model at the same code and levels
        vdd = fit.read_values((workdir / "stages.log").read_text(), ["vdd_v"])["vdd_v"]
        levels = sorted(transistor)
        vvp = sim.compile_model(workdir)
        lines = sim.run_model(vvp, workdir, fit_file, "open", levels, vdd, code=code, name="model_open")
        model = sim.unity_gain_frequencies(lines, levels)

        rows, (worst_index, worst), (_, edge) = compare(levels, [transistor[level] for level in levels], model, vdd)
        with open(workdir / "ugb.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["level_v", "transistor_ugb_mhz", "model_ugb_mhz"])
            for level, t, m, _ in rows:
                writer.writerow([f"{level:.6g}", f"{t / 1e6:.6g}", f"{m / 1e6:.6g}"])
        print(f"{'level V':>8} {'transistors MHz':>16} {'model MHz':>10} {'error %':>8}")
        for level, t, m, error in rows:
            print(f"{level:>8.4f} {t / 1e6:>16.3f} {m / 1e6:>10.3f} {error:>+8.2f}")
        print(f"largest error at {levels[worst_index]:.4f} V")
        print(f"ugb_err_edges_pct = {edge:.4g}")
        print(f"ugb_err_pct = {worst:.4g}")

        # the follower near each rail, model against transistors
        named = follow_levels(vdd)
        follow = [level for _, level in named]
        missing = [level for level in follow if round(level, 6) not in follower]
        if missing:
            raise BenchError(f"the follower run has no level {', '.join(f'{level:g}' for level in missing)} V")
        lines = sim.run_model(vvp, workdir, fit_file, "follow", follow, vdd, code=code, name="model_follow")
        rows, follow_worst = follow_compare(follow, [level + follower[round(level, 6)] for level in follow],
                                            sim.follower_outputs(lines, follow))
        print(f"{'level V':>8} {'transistors mV':>15} {'model mV':>9} {'model less transistors mV':>26}")
        for level, t, m, difference in rows:
            print(f"{level:>8.4f} {t:>+15.4f} {m:>+9.4f} {difference:>+26.4f}")
        for (name, _), row in zip(named, rows):
            print(f"follow_err_{name}_mv = {row[3]:.4g}")
        print(f"follow_err_mv = {follow_worst:.4g}")
    except (BenchError, fit.FitError, sim.SimError, kit.KitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
