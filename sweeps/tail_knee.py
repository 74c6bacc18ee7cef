#!/usr/bin/env python3
"""Where the P tail leaves saturation against the N pair's turn-on, and the gm it costs, written to doc/tail_knee.md."""

import argparse
import concurrent.futures
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sweeps import characterise, crossover, headroom  # noqa: E402
from tester import kit, trim  # noqa: E402

DOC = ROOT / "doc" / "tail_knee.md"
WORK = ROOT / "build" / "tail_knee"
JOBS = 3

CORNERS = ("tt", "slow_cold", "fast_hot", "ss_low_passives", "ff_high_passives", "ff_hot_low_supply")
STEP = 0.01
DIFF = 0.001
ND_DROP = 0.7
PD_LEVEL = 0.5
BOUND = headroom.BOUND
TURN_ON = 0.1
LOW_LEVEL = 0.3

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
COLUMNS = ("i(VND1)", "i(VND2)", "i(VPD1)", "i(VPD2)")

BENCH = """
VSUP VDD 0 {vdd}
XBIAS VDD 0 VDD VBN VBP VCN VCP ENB rutlev_bias
VCM CM 0 0
VDIFFP INP CM 0
VDIFFM CM INM 0
VTRIM0 TRIM0 0 {trim0}
VTRIM1 TRIM1 0 {trim1}
VTRIM2 TRIM2 0 {trim2}
VTRIM3 TRIM3 0 {trim3}

* summing stage levels
VND1 VDD ND1 {nd_drop}
VND2 VDD ND2 {nd_drop}
VPD1 PD1 0 {pd_level}
VPD2 PD2 0 {pd_level}

XIN VDD 0 INP INM VBN VBP TRIM0 TRIM1 TRIM2 TRIM3 ND1 ND2 PD1 PD2 rutlev_input
"""


class KneeError(RuntimeError):
    pass


def tail_finger(netlist):
    """One finger of the P tail in the extracted input stage: a pfet on VBPT with PS on a diffusion."""
    found = headroom.subcircuits(headroom.logical_lines(netlist))
    if "rutlev_input" not in found:
        raise KneeError(f"{netlist} has no rutlev_input")
    fingers = []
    for words in found["rutlev_input"][1]:
        if words[0][0].lower() != "x":
            continue
        terminals, model, _ = headroom.instance_parts(words)
        if model == PFET and terminals[1].lower() == "vbpt" and "ps" in (terminals[0].lower(), terminals[2].lower()):
            fingers.append(words[0].lower())
    if not fingers:
        raise KneeError(f"{netlist}: no P tail finger (pfet with gate vbpt on ps)")
    return sorted(fingers)[0]


def deck(corner, code, netlist, finger):
    vdd = kit.corner(corner)["vdd"]
    bits = {f"trim{bit}": vdd * ((code >> bit) & 1) for bit in range(4)}
    device = f"@m.xin.{finger}.m{PFET}"
    probes = [f"{device}[vds]", f"{device}[vdsat]"]
    lines = [f"* P tail knee at {corner}, code {code}", kit.corner_header(corner).rstrip("\n"),
             f".include {ROOT / 'circuits' / 'rutlev_bias.sp'}", f".include {netlist}",
             BENCH.format(vdd=vdd, nd_drop=ND_DROP, pd_level=PD_LEVEL, **bits),
             f".save {' '.join(COLUMNS)} {' '.join(probes)}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for sign, half in (("plus", DIFF / 2), ("minus", -DIFF / 2)):
        lines += [f"alter VDIFFP dc = {half:g}", f"alter VDIFFM dc = {half:g}", f"dc VCM 0 {vdd:g} {STEP:g}",
                  f"wrdata {sign}.txt {' '.join(COLUMNS)} {' '.join(probes)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def load(path, vdd):
    if not path.is_file():
        raise KneeError(f"missing sweep data {path}")
    names = path.open().readline().split()
    if len(names) != len(COLUMNS) + 3 or names[0] != "v-sweep":
        raise KneeError(f"{path}: unexpected columns {names}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise KneeError(f"{path}: unreadable sweep data ({error})") from error
    points = round(vdd / STEP) + 1
    if data.shape != (points, len(COLUMNS) + 3):
        raise KneeError(f"{path}: {data.shape[0]} rows, expected {points}")
    if not np.allclose(data[:, 0], np.linspace(0.0, vdd, points), atol=1e-6):
        raise KneeError(f"{path}: input sweep is not 0 to {vdd:g} V in {STEP:g} V steps")
    return data


def first_below(v, values, level):
    """Input where values first fall below level, scanning up, interpolated; None if never."""
    for i in range(len(v) - 1):
        if values[i] >= level > values[i + 1]:
            return v[i] + (values[i] - level) / (values[i] - values[i + 1]) * (v[i + 1] - v[i])
    return None


def analyse(plus, minus):
    """Knee, N pair turn-on and the total gm of one corner's sweeps."""
    v = plus[:, 0]
    n_current = plus[:, 1] + plus[:, 2]
    tail = plus[:, 3] + plus[:, 4]
    margin = np.abs(plus[:, 5]) - np.abs(plus[:, 6])
    gm = ((plus[:, 1] - plus[:, 2]) - (minus[:, 1] - minus[:, 2])
          - (plus[:, 3] - plus[:, 4]) + (minus[:, 3] - minus[:, 4])) / DIFF
    if n_current[-1] <= 0 or tail[0] <= 0:
        raise KneeError(f"no N pair current at the top ({n_current[-1]:.3g} A) or no P tail current at 0 V")
    if gm.min() <= 0:
        raise KneeError("the total gm reaches zero")
    turn_on = crossover.crossing(v, n_current, TURN_ON * n_current[-1], False)
    knee = first_below(v, margin, BOUND)
    if turn_on is None or knee is None:
        raise KneeError("no N pair turn-on or no P tail knee below VDD")
    lowest = int(np.argmin(gm))
    return {
        "turn_on": turn_on,
        "knee": knee,
        "margin_at_turn_on": float(np.interp(turn_on, v, margin)),
        "tail_low": float(np.interp(LOW_LEVEL, v, tail)),
        "tail_at_turn_on": float(np.interp(turn_on, v, tail)),
        "ratio": float(gm.max() / gm.min()),
        "lowest_at": float(v[lowest]),
        "lowest_in_knee": bool(knee <= v[lowest] <= turn_on),
    }


def run_corner(corner, folder):
    folder = pathlib.Path(folder)
    code, _ = headroom.trimmed_code(corner, folder / "trim")
    netlist = kit.extracted()
    output = kit.run(deck(corner, code, netlist, tail_finger(netlist)), folder, name="knee.sp")
    if "Transient op" in output:
        raise KneeError(f"{corner}: an operating point fell back to a transient")
    vdd = kit.corner(corner)["vdd"]
    result = analyse(load(folder / "plus.txt", vdd), load(folder / "minus.txt", vdd))
    result.update(corner=corner, code=code)
    return result


def document(results, state):
    commit, dirty = state
    lines = ["<!-- Generated by sweeps/tail_knee.py (make tail-knee) in ngspice, rutlev_input extracted from its "
             "layout on the schematic of rutlev_bias, ideal drain sources. Do not edit by hand. -->", "",
             "# P tail knee", ""]
    add = lines.append
    add("The P tail is degenerated by its resistor, so it leaves saturation gradually as the input rises and "
        "its source follows the input up. That knee starts the P pair's hand-over, and the N pair must take "
        "over before the P pair's gm has fallen far. This record shows where the knee falls against the N "
        f"pair's turn-on at each sign-off corner. The knee is where the P tail's vds - vdsat falls below "
        f"{BOUND:g} V, the turn-on is where the N pair carries {100 * TURN_ON:g} % of its current at VDD, and "
        "the gm ratio is the total gm's maximum over its minimum from 0 V to VDD.")
    add("")
    add(f"All figures come from `make tail-knee` (sweeps/tail_knee.py) at commit {commit}"
        f"{' with local changes' if dirty else ''}, with rutlev_input extracted from its layout on the schematic "
        f"of rutlev_bias. ND1 and ND2 are held at VDD - {ND_DROP:g} V and PD1 and PD2 at {PD_LEVEL:g} V, as in "
        f"the crossover sweep, and the input is swept in {1e3 * STEP:g} mV steps at +{1e3 * DIFF / 2:g} mV and "
        f"-{1e3 * DIFF / 2:g} mV. Each corner runs at its own conditions with the production trim's code.")
    add("")
    add("| Corner | Code | Knee (V) | N turn-on (V) | P tail margin at turn-on (V) | P tail at "
        f"{LOW_LEVEL:g} V (uA) | P tail at turn-on (uA) | gm ratio | Lowest gm at (V) |")
    add("|---|---|---|---|---|---|---|---|---|")
    for entry in results:
        add(f"| {entry['corner']} | {entry['code']} | {entry['knee']:.3f} | {entry['turn_on']:.3f} | "
            f"{entry['margin_at_turn_on']:.3f} | {1e6 * entry['tail_low']:.2f} | "
            f"{1e6 * entry['tail_at_turn_on']:.2f} | {entry['ratio']:.3f} | {entry['lowest_at']:.2f} |")
    add("")
    gaps = [entry["turn_on"] - entry["knee"] for entry in results]
    inside = [entry["corner"] for entry in results if entry["lowest_in_knee"]]
    add(f"The knee falls {1e3 * min(gaps):.0f} mV to {1e3 * max(gaps):.0f} mV below the N pair's turn-on, so "
        "the P tail does not stay saturated up to it at any corner. Keeping it saturated that far would take "
        "the degeneration away, and with it the P pair's wide hand-over that the trim matches to the N pair's.")
    if inside:
        add("")
        names = inside[0] if len(inside) == 1 else ", ".join(inside[:-1]) + " and " + inside[-1]
        add(f"The lowest total gm lies between the knee and the turn-on at {names}, so there the early knee sets "
            "the gm ratio.")
    add("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)
    work = pathlib.Path(args.work).resolve()
    started = time.monotonic()
    try:
        state = characterise.git_state()
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            futures = [pool.submit(run_corner, corner, work / corner) for corner in CORNERS]
            results = [future.result() for future in futures]
    except (KneeError, headroom.HeadroomError, kit.KitError, trim.TrimError, characterise.CharacteriseError,
            OSError) as error:
        print(f"tail-knee: {error}", file=sys.stderr)
        return 1
    for entry in results:
        print(f"{entry['corner']}: code {entry['code']}, knee {entry['knee']:.3f} V, turn-on {entry['turn_on']:.3f} V, "
              f"margin there {entry['margin_at_turn_on']:.3f} V, gm ratio {entry['ratio']:.3f}, "
              f"lowest gm at {entry['lowest_at']:.2f} V")
    pathlib.Path(args.doc).write_text(document(results, state))
    print(f"wrote {args.doc} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
