#!/usr/bin/env python3
"""Production trim of the Rutlev buffer at one corner, on the transistors or on the fitted model."""

import argparse
import math
import os
import pathlib
import re
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tester import kit  # noqa: E402
from model import blocks, fit, sim  # noqa: E402

LEVELS = (1.9, 2.3, 2.7)
TRIM_VDD = 3.3
TRIM_TEMP = 27.0
CODES = 16
TIE = 0.005
INVALID = 1e9

BENCH = """
VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1
RIN vin inp 1k
X1 vdd 0 inp out out trim0 trim1 trim2 trim3 vdd rutlev
CL out 0 2p
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIM_LINE = re.compile(rf"trim (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})")
CODE_LINE = re.compile(r"code = (-?\d+)")


class TrimError(RuntimeError):
    pass


def spreads(table):
    """Relative standard deviation of each code's bandwidths; a code with any bandwidth <= 0 gets 1e9."""
    result = []
    for row in table:
        if min(row) <= 0:
            result.append(INVALID)
            continue
        mean = sum(row) / len(row)
        variance = sum((value - mean) ** 2 for value in row) / len(row)
        result.append(math.sqrt(variance) / mean)
    return result


def choose(table, tie=TIE):
    """Highest code whose spread is within tie of the least; -1 when no code has all its bandwidths."""
    spread = spreads(table)
    least = min(spread)
    chosen = -1
    for code, value in enumerate(spread):
        if value < INVALID and value <= least + tie:
            chosen = code
    return chosen


def f3db(freqs, gains_db):
    """First falling crossing of -3 dB, interpolated on log frequency; 0 when there is none."""
    points = list(zip(freqs, gains_db))
    for (f_low, g_low), (f_high, g_high) in zip(points, points[1:]):
        if g_low > -3 >= g_high:
            fraction = (g_low + 3) / (g_low - g_high)
            return math.exp(math.log(f_low) + fraction * (math.log(f_high) - math.log(f_low)))
    return 0.0


def parse(output):
    """The 16 rows and the code that the trim printed; anything missing or garbled raises."""
    rows = {}
    printed_spread = {}
    codes = []
    for line in output.splitlines():
        line = line.strip()

        # a failed measure scores 0 by design, any other error stops the trim
        if line.startswith("Error") and "measure" not in line:
            raise TrimError(f"ngspice: {line}")
        if line.startswith("trim failed"):
            continue
        if line.startswith("trim "):
            match = TRIM_LINE.fullmatch(line)
            if not match:
                raise TrimError(f"unparsable trim line: {line!r}")
            code = int(match.group(1))
            if code in rows or code >= CODES:
                raise TrimError(f"unexpected trim line: {line!r}")
            rows[code] = [float(match.group(i)) for i in (2, 3, 4)]
            printed_spread[code] = float(match.group(5))
        elif line.startswith("code ="):
            match = CODE_LINE.fullmatch(line)
            if not match:
                raise TrimError(f"unparsable code line: {line!r}")
            codes.append(int(match.group(1)))
    if len(rows) != CODES:
        raise TrimError(f"ngspice printed {len(rows)} of {CODES} trim lines")
    if len(codes) != 1:
        raise TrimError(f"ngspice printed {len(codes)} code lines, expected one")
    table = [rows[code] for code in range(CODES)]

    # the printed spread must follow the same formula
    for code, value in enumerate(spreads(table)):
        if abs(value - printed_spread[code]) > 1e-4 * max(1.0, value):
            raise TrimError(f"code {code}: ngspice spread {printed_spread[code]:g}, Python {value:g}")
    return table, codes[0]


def deck(header, netlist):
    """One deck: models, the cells, the unity-gain bench and the production trim."""
    text = netlist.read_text()
    lines = ["* rutlev trim", header, f".include {netlist.resolve()}"]

    # a cells-only netlist from sign-off lacks the parent, so take it from the project
    if not re.search(r"^\s*\.subckt\s+rutlev\s", text, re.IGNORECASE | re.MULTILINE):
        lines += kit.parent()
    lines += [BENCH, f".include {ROOT / 'benches' / 'trim.inc'}", ".end", ""]
    return "\n".join(lines)


def report(table, code):
    print(f"{'code':>4}  " + "  ".join(f"{level:.1f} V MHz" for level in LEVELS) + "  spread %")
    for row_code, (row, spread) in enumerate(zip(table, spreads(table))):
        shown = "-" if spread >= INVALID else f"{100 * spread:.3f}"
        print(f"{row_code:>4}  " + "  ".join(f"{value / 1e6:>11.4f}" for value in row) + f"  {shown:>8}")
    print(f"code = {code}")


def gm_limit():
    """The specification's gm ratio at typical, from the locked limits."""
    for row in tomllib.loads(kit.LIMITS.read_text()).get("spec", []):
        if row["name"] == "gm_ratio_typical":
            return float(row["max"])
    raise TrimError(f"no gm_ratio_typical row in {kit.LIMITS.name}")


def trim_model(header, netlist, workdir):
    """Fit the model from block sweeps at the trim conditions, then trim it as the transistors are trimmed."""
    blocks.sweep(header, netlist, workdir)
    values, report = fit.fit_corner(workdir)
    fit_file = pathlib.Path(workdir) / "rutlev_fit.txt"
    fit.write_fit(values, fit_file)
    print("\n".join(report))

    vvp = sim.compile_model(workdir)
    lines = sim.run_model(vvp, workdir, fit_file, "closed", LEVELS, TRIM_VDD, name="model_trim")
    table = sim.closed_bandwidths(lines, LEVELS)
    code = choose(table)
    if code < 0:
        return table, code, values, None
    levels = [TRIM_VDD * step / 66 for step in range(67)]
    lines = sim.run_model(vvp, workdir, fit_file, "gm", levels, TRIM_VDD, code=code, name="model_gm")
    gm = sim.gm_values(lines, levels)
    if min(gm) <= 0:
        raise TrimError(f"the model's gm at code {code} is not positive at every level")
    return table, code, values, max(gm) / min(gm)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"trim: {message}\n")


def model_main(header, netlist, workdir):
    """--model: the trim on the model, its gm ratio at the chosen code, and the verdict against the limit."""
    limit = gm_limit()
    table, code, values, ratio = trim_model(header, netlist, workdir)
    report(table, code)
    if code < 0:
        raise TrimError("trim failed: no code has three bandwidths on the model")
    print(f"spread = {100 * spreads(table)[code]:.3f} %")
    print(f"c_n = {values[f'c_n_{code}']:.4f} V")
    print(f"gm_ratio = {ratio:.3f}")
    if ratio <= limit:
        print(f"verdict: pass, gm ratio {ratio:.3f} at code {code} is within {limit:g}")
        return 0
    print(f"verdict: FAIL, gm ratio {ratio:.3f} at code {code} is above {limit:g}")
    return 1


def main(argv=None):
    parser = Parser(description="Run the production trim at one corner and check its choice.")
    parser.add_argument("--corner", help="process corner: " + ", ".join(kit.PROCESSES) + " (default tt)")
    parser.add_argument("--res", help="resistor corner, with --cap: typical, high or low")
    parser.add_argument("--cap", help="capacitor corner, with --res: typical, high or low")
    parser.add_argument("--temp", type=float, help="corner temperature in C (default 27)")
    parser.add_argument("--vdd", type=float, help="corner supply in V (default 3.3)")
    parser.add_argument("--workdir", help="where the deck and its log go (default $SIGNOFF_DIR or a new temp folder)")
    parser.add_argument("--model", action="store_true",
                        help="trim the real-number model, fitted from block sweeps at 27 C and 3.3 V")
    args = parser.parse_args(argv)

    try:
        header_file = os.environ.get("SIGNOFF_HEADER")
        corner_given = [args.corner, args.res, args.cap, args.temp, args.vdd] != [None] * 5
        if args.model:
            if header_file:
                raise TrimError("--model sweeps the blocks at the trim conditions; give the corner by options")
            if args.temp is not None or args.vdd is not None:
                raise TrimError("--model trims at 27 C and 3.3 V; --temp and --vdd do not apply")
            header = kit.header(args.corner or "tt", args.res or "typical", args.cap or "typical",
                                TRIM_TEMP, TRIM_VDD)
        elif header_file:
            if corner_given:
                raise TrimError("SIGNOFF_HEADER sets the corner; give no corner options with it")
            if not pathlib.Path(header_file).is_file():
                raise TrimError(f"no header file {header_file}")
            header = pathlib.Path(header_file).read_text()
        else:
            header = kit.header(args.corner or "tt", args.res or "typical", args.cap or "typical",
                                27.0 if args.temp is None else args.temp,
                                3.3 if args.vdd is None else args.vdd)

        workdir = args.workdir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rutlev_trim_")
        if os.environ.get("SIGNOFF_NETLIST"):
            netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            view = f"cells from the sign-off netlist {netlist}"
        else:
            netlist = kit.circuit(workdir)
            view = kit.VIEW
        if not netlist.is_file():
            raise TrimError(f"no netlist file {netlist}")
        print(f"netlist: {view}")
        if args.model:
            return model_main(header, netlist, workdir)
        output = kit.run(deck(header, netlist), workdir, name="trim.sp")
        table, code = parse(output)
        expected = choose(table)
        if expected != code:
            raise TrimError(f"ngspice chose code {code}, the same rule in Python gives {expected}")
        report(table, code)
        if code < 0:
            raise TrimError("trim failed: no code has three bandwidths")
    except (TrimError, kit.KitError, fit.FitError, sim.SimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
