#!/usr/bin/env python3
"""Crossover sweep of rutlev_input on rutlev_bias, written to doc/crossover.md and doc/crossover.png."""

import argparse
import concurrent.futures
import pathlib
import sys
import tempfile
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tester import kit  # noqa: E402

VDD = 3.3
STEP = 0.025
DIFF = 0.001
ND_LEVEL = VDD - 0.7
PD_LEVEL = 0.5
TEMPS = (0.0, 27.0, 70.0)
CODES = tuple(range(16))
SHOWN_CODES = (0, 3, 15)
JOBS = 2

RATIO_GOAL = 1.5
HELD_LIMIT = 2.0
DEAD_FRACTION = 0.5
DRIFT_BUDGET = 0.7
FLAT_SPREAD = 0.2

# bias lines outside these mean the beta multiplier did not start
VBN_RANGE = (0.6, 1.5)
VSG_RANGE = (0.8, 1.9)

COLUMNS = ("i(VND1)", "i(VND2)", "i(VPD1)", "i(VPD2)", "v(VBN)", "v(VBP)", "v(XIN.S)", "v(XIN.T)")
EDGES = ("p_full", "p_zero", "n_zero", "n_full")
EDGE_TITLES = ("P_full", "P_zero", "N_zero", "N_full")


class CrossoverError(RuntimeError):
    pass


class Case:
    def __init__(self, key, label, family, process, passives, temps):
        self.key = key
        self.label = label
        self.family = family
        self.process = process
        self.passives = passives
        self.temps = temps

    def condition(self, temp):
        return f"{self.label} at {temp:g} °C"


CASES = (
    Case("ss", "ss", "Slow process", "ss", "typical", TEMPS),
    Case("tt", "tt", "Typical process", "tt", "typical", TEMPS),
    Case("ff", "ff", "Fast process", "ff", "typical", TEMPS),
    Case("tt_high", "tt with res and cap high", "Passive corners", "tt", "high", (27.0,)),
    Case("tt_low", "tt with res and cap low", "Passive corners", "tt", "low", (27.0,)),
)

BENCH = f"""
VSUP VDD 0 {{vdd}}
XBIAS VDD 0 VDD VBN VBP VCN VCP ENB rutlev_bias

* inputs
VCM CM 0 0
VDIFFP INP CM 0
VDIFFM CM INM 0
VTRIM0 TRIM0 0 0
VTRIM1 TRIM1 0 0
VTRIM2 TRIM2 0 0
VTRIM3 TRIM3 0 0

* summing stage levels
VND1 VDD ND1 {VDD - ND_LEVEL:g}
VND2 VDD ND2 {VDD - ND_LEVEL:g}
VPD1 PD1 0 {PD_LEVEL:g}
VPD2 PD2 0 {PD_LEVEL:g}

XIN VDD 0 INP INM VBN VBP TRIM0 TRIM1 TRIM2 TRIM3 ND1 ND2 PD1 PD2 rutlev_input
.save {' '.join(COLUMNS)}
"""


def data_name(temp, code, sign):
    return f"gm_{temp:g}_{code}_{sign}.txt"


def deck(case, codes=CODES):
    lines = [
        f"* rutlev_input crossover sweep, {case.label}",
        kit.header(case.process, case.passives, case.passives, case.temps[0], VDD),
        f".include {ROOT / 'circuits' / 'rutlev_bias.sp'}",
        f".include {kit.EXTRACTED}",
        BENCH,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for temp in case.temps:
        lines.append(f"option temp = {temp:g}")
        for code in codes:
            for bit in range(4):
                lines.append(f"alter VTRIM{bit} dc = {VDD if code >> bit & 1 else 0:g}")
            for sign, half in (("p", DIFF / 2), ("m", -DIFF / 2)):
                lines += [
                    f"alter VDIFFP dc = {half:g}",
                    f"alter VDIFFM dc = {half:g}",
                    f"dc VCM 0 {VDD:g} {STEP:g}",
                    f"wrdata {data_name(temp, code, sign)} {' '.join(COLUMNS)}",
                ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_log(case, output, codes=CODES):
    if "Transient op" in output:
        raise CrossoverError(f"{case.label}: an operating point fell back to a transient")
    for line in output.splitlines():
        if "error" in line.lower():
            raise CrossoverError(f"{case.label}: ngspice reported: {line.strip()}")
    temps = [float(line.split("=")[1].split()[0])
             for line in output.splitlines() if line.startswith("Doing analysis at TEMP")]
    expected = [temp for temp in case.temps for _ in range(2 * len(codes))]
    if temps != expected:
        raise CrossoverError(f"{case.label}: analyses ran at {sorted(set(temps))} °C, "
                             f"{len(temps)} of them, expected {len(expected)} at {list(case.temps)}")


def load(path):
    if not path.is_file():
        raise CrossoverError(f"missing sweep data {path}")
    with path.open() as handle:
        names = handle.readline().split()
    if names != ["v-sweep", *COLUMNS]:
        raise CrossoverError(f"{path}: unexpected columns {names}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise CrossoverError(f"{path}: unreadable sweep data ({error})") from error
    points = round(VDD / STEP) + 1
    if data.shape != (points, len(COLUMNS) + 1):
        raise CrossoverError(f"{path}: {data.shape[0]} rows, expected {points}")
    if not np.allclose(data[:, 0], np.linspace(0.0, VDD, points), atol=1e-9):
        raise CrossoverError(f"{path}: input sweep is not 0 to {VDD} V in {STEP} V steps")
    return data


def crossing(v, g, level, from_top):
    """Input where g first reaches level, scanning up from 0 V or down from VDD."""
    order = range(len(v) - 1, 0, -1) if from_top else range(len(v) - 1)
    for i in order:
        j = i - 1 if from_top else i + 1
        if g[i] < level <= g[j]:
            return v[i] + (level - g[i]) / (g[j] - g[i]) * (v[j] - v[i])
    return None


class Sweep:
    def __init__(self, condition, code, plus, minus):
        self.code = code
        self.v = plus[:, 0]
        for data in (plus, minus):
            vbn, vbp = data[:, 5], data[:, 6]
            if not (VBN_RANGE[0] < vbn.min() and vbn.max() < VBN_RANGE[1]
                    and VSG_RANGE[0] < (VDD - vbp).min() and (VDD - vbp).max() < VSG_RANGE[1]):
                raise CrossoverError(f"{condition}, code {code}: bias lines off "
                                     f"(VBN {vbn.min():.3f} to {vbn.max():.3f} V, "
                                     f"VBP {vbp.min():.3f} to {vbp.max():.3f} V)")

        # the P pair's current difference falls as INP rises, so its sign is turned
        self.gm_n = ((plus[:, 1] - plus[:, 2]) - (minus[:, 1] - minus[:, 2])) / (2 * DIFF)
        self.gm_p = -((plus[:, 3] - plus[:, 4]) - (minus[:, 3] - minus[:, 4])) / (2 * DIFF)
        self.total = self.gm_n + self.gm_p

        points = len(self.v)
        p_window = self.gm_p[: points // 3]
        n_window = self.gm_n[-(points // 6):]
        self.flat_p = p_window.mean()
        self.flat_n = n_window.mean()
        if not (self.flat_p > 0 and p_window.max() - p_window.min() <= FLAT_SPREAD * self.flat_p):
            raise CrossoverError(f"{condition}, code {code}: P pair gm is not flat at low inputs")

        # With few diode units the N pair may not reach full current by VDD. Its edges are then taken
        # against the P pair's flat gm, because both pairs are sized for one gm.
        self.n_full_current = self.flat_n > 0 and n_window.max() - n_window.min() <= FLAT_SPREAD * self.flat_n
        self.reference_n = self.flat_n if self.n_full_current else self.flat_p
        for name, gm, flat in (("N", self.gm_n, self.reference_n), ("P", self.gm_p, self.flat_p)):
            if gm.min() < -0.05 * flat:
                raise CrossoverError(f"{condition}, code {code}: {name} pair gm changes sign")

        self.edges = {
            "p_full": crossing(self.v, self.gm_p, 0.9 * self.flat_p, True),
            "p_zero": crossing(self.v, self.gm_p, 0.1 * self.flat_p, True),
            "n_zero": crossing(self.v, self.gm_n, 0.1 * self.reference_n, False),
            "n_full": crossing(self.v, self.gm_n, 0.9 * self.reference_n, False),
        }
        if self.edges["p_full"] is None or self.edges["p_zero"] is None:
            raise CrossoverError(f"{condition}, code {code}: P pair does not turn off below VDD")

        low = self.total.min()
        self.ratio = self.total.max() / low if low > 0 else float("inf")
        self.lowest = low / (0.5 * (self.flat_p + self.reference_n))
        self.source = plus[:, 7]
        self.tail = plus[:, 8]

    def n_width(self):
        """N_full - N_zero split into the pair's Vgs step, the diode's Vgs step and the tail's rise, in V.

        The input is the pair's Vgs over S, S is the diode's Vgs over T, and T is the tail's drain, so the
        three steps add up to the width. None when the N pair does not reach full current.
        """
        low, high = self.edges["n_zero"], self.edges["n_full"]
        if low is None or high is None:
            return None
        source = np.interp([low, high], self.v, self.source)
        tail = np.interp([low, high], self.v, self.tail)
        width = high - low
        step_s = source[1] - source[0]
        step_t = tail[1] - tail[0]
        return {"width": width, "pair": width - step_s, "diode": step_s - step_t, "tail": step_t}


def simulate(case, workdir, codes=CODES, reuse=False):
    """Sweeps of one case; with reuse, the data and log of an earlier run in workdir are read again."""
    start = time.monotonic()
    folder = workdir / case.key
    if reuse:
        log = folder / "crossover.log"
        if not log.is_file():
            raise CrossoverError(f"{case.label}: no earlier run in {folder}")
        output = log.read_text()
    else:
        print(f"{case.label}: running {len(case.temps) * len(codes) * 2} sweeps", flush=True)
        kit.extracted()
        output = kit.run(deck(case, codes), folder, "crossover.sp")
    check_log(case, output, codes)
    results = {}
    for temp in case.temps:
        condition = case.condition(temp)
        results[temp] = {code: Sweep(condition, code,
                                     load(folder / data_name(temp, code, "p")),
                                     load(folder / data_name(temp, code, "m")))
                         for code in codes}
        best = min(results[temp].values(), key=lambda sweep: sweep.ratio)
        print(f"{condition}: best code {best.code}, gm ratio {best.ratio:.3f}", flush=True)
    print(f"{case.label}: done in {time.monotonic() - start:.0f} s", flush=True)
    return results


def best_code(sweeps):
    return min(sweeps.values(), key=lambda sweep: sweep.ratio).code


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def ratio_text(ratio):
    return "above 1000" if ratio > 1000 else f"{ratio:.3f}"


def edge_text(value):
    return "above VDD" if value is None else f"{value:.3f}"


def drift_text(cold, hot):
    return "n/a" if cold is None or hot is None else f"{(hot - cold) / 70.0 * 1000.0:+.2f}"


def code_text(code):
    return f"{code} (k = {code + 1})"


def own_code(results, case):
    return best_code(results[case.key][27.0])


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def gap_of(sweep):
    if sweep.edges["n_zero"] is None:
        return None
    return sweep.edges["n_zero"] - sweep.edges["p_full"]


def write_doc(results, held, plotted, path):
    tt = results["tt"][27.0]
    out = [
        "<!-- Generated by sweeps/crossover.py (make crossover) in ngspice, rutlev_input extracted from its "
        "layout on the schematic of rutlev_bias, ideal drain sources. Do not edit by hand. -->",
        "",
        "# Crossover sweep",
        "",
        "The input stage hands the signal from the P pair to the N pair as the input rises, and the trim code "
        "sets where the N pair takes over. This sweep shows where each pair's edges fall for every code, how "
        "flat the total gm stays from 0 V to VDD, and how far the crossover moves with process, passives and "
        "temperature. At tt and 27 °C the flattest code is "
        f"{code_text(held)}, with a gm ratio of {tt[held].ratio:.3f}. All figures come from the input stage "
        "extracted from its layout (`signoff extract`), on the schematic of the bias, simulated in ngspice by "
        "sweeps/crossover.py.",
        "",
        "## Testbench",
        "",
        f"The extracted rutlev_input runs on the real rutlev_bias at VDD = 3.3 V. ND1 and ND2 are held at VDD − {VDD - ND_LEVEL:g} V and "
        f"PD1 and PD2 at {PD_LEVEL:g} V by ideal sources, which are the summing stage's DC levels. The input common "
        f"mode is swept from 0 V to VDD in {STEP * 1000:g} mV steps, once with the differential input at "
        f"+{DIFF * 1000:g} mV and once at −{DIFF * 1000:g} mV. The N pair's gm is the change of "
        "I(ND1) − I(ND2) and the P pair's that of I(PD2) − I(PD1), and the total is their sum because both "
        "drive the folded cascode with one sign. The gm ratio is the total's maximum over its minimum.",
        "",
        "The edges are taken at 10 % and 90 % of each pair's flat gm. The P pair's flat gm is its mean over "
        "the lowest third of inputs and the N pair's over the top sixth. P_full and P_zero are where the P "
        "pair's gm falls through 90 % and 10 %, and N_zero and N_full where the N pair's rises through 10 % "
        "and 90 %. When the N pair's gm still varies by more than 20 % over the top sixth, the pair does not "
        "reach full current below VDD. Its edges are then taken against the P pair's flat gm, because both "
        "pairs are sized for one gm, and an edge not reached reads \"above VDD\". A dead zone is counted "
        "where the total gm falls below half the mean of the two flat values. Every case runs all 16 codes, "
        "with k = 1 + code diode units on.",
        "",
    ]
    if plotted:
        out += ["![Total gm against input at tt and 27 °C](crossover.png)", ""]

    out += ["## Edges and gm ratio", ""]
    families = []
    for case in CASES:
        if case.family not in families:
            families.append(case.family)
    for family in families:
        rows = []
        for case in (case for case in CASES if case.family == family):
            for temp in case.temps:
                sweeps = results[case.key][temp]
                best = best_code(sweeps)
                codes = sorted(set(SHOWN_CODES) | {best})
                for code in codes:
                    sweep = sweeps[code]
                    mark = " (best)" if code == best else ""
                    rows.append([case.label, f"{temp:g}", code_text(code) + mark]
                                + [edge_text(sweep.edges[name]) for name in EDGES]
                                + [ratio_text(sweep.ratio)])
        out += [f"### {family}", "",
                table(["Case", "Temp (°C)", "Code"] + [f"{title} (V)" for title in EDGE_TITLES]
                      + ["gm ratio"], rows), ""]

    out += [
        "## Best code per case",
        "",
        f"The tt-held columns keep tt's best code at 27 °C, {code_text(held)}, in every case. The own-held "
        "columns keep the best code at 27 °C of the same process and passives, which is what a part trimmed "
        "at 27 °C does across temperature. The lowest total gm is given as a fraction of the flat value.",
        "",
    ]
    rows = []
    for case in CASES:
        own = own_code(results, case)
        for temp in case.temps:
            sweeps = results[case.key][temp]
            best = best_code(sweeps)
            rows.append([case.label, f"{temp:g}", code_text(best), ratio_text(sweeps[best].ratio),
                         ratio_text(sweeps[held].ratio), f"{sweeps[held].lowest:.2f}",
                         str(own), ratio_text(sweeps[own].ratio), f"{sweeps[own].lowest:.2f}"])
    out += [table(["Case", "Temp (°C)", "Best code", "gm ratio", "tt-held gm ratio", "tt-held lowest gm",
                   "Own code", "Own-held gm ratio", "Own-held lowest gm"], rows), ""]

    out += [
        "## Width of the N transition",
        "",
        "Between N_zero and N_full the input rises by the N pair's own Vgs step (weak to strong inversion, with "
        "its body effect), plus the rise of S, which is the diode's Vgs step (its current grows from I_k to "
        "I_k + I_tail) plus the rise of T, the tail's drain. T rises because the tail sits in triode until the "
        "N pair is nearly on, so the N pair's current there is the tail's triode current less I_k. The table "
        "splits the width into these three steps at 27 °C with each process's own best code, beside the width "
        "of the P pair's transition (P_zero − P_full).",
        "",
    ]
    rows = []
    for case in CASES:
        if 27.0 not in case.temps:
            continue
        sweep = results[case.key][27.0][own_code(results, case)]
        terms = sweep.n_width()
        p_width = sweep.edges["p_zero"] - sweep.edges["p_full"]
        if terms is None:
            rows.append([case.label, code_text(sweep.code), "n/a", "n/a", "n/a", "n/a", f"{p_width * 1000:.0f}"])
            continue
        rows.append([case.label, code_text(sweep.code)]
                    + [f"{terms[name] * 1000:.0f}" for name in ("width", "pair", "diode", "tail")]
                    + [f"{p_width * 1000:.0f}"])
    out += [table(["Case", "Code", "N width (mV)", "Pair Vgs step (mV)", "Diode Vgs step (mV)",
                   "Tail rise (mV)", "P width (mV)"], rows), ""]

    out += [
        "## Temperature drift",
        "",
        "Drift is the change of each edge from 0 °C to 70 °C over 70 K, in mV/K, with the code held. Each "
        "process shows tt's code and its own best code at 27 °C, which is the one a part of that process "
        "keeps after its trim. "
        f"We budget the drift of N_zero − P_full at ±{DRIFT_BUDGET:g} mV/K, which moves the crossover of a held "
        f"code by at most {DRIFT_BUDGET * 70:.0f} mV over 0 °C to 70 °C.",
        "",
    ]
    rows = []
    for process in ("ss", "tt", "ff"):
        cold, hot = results[process][0.0], results[process][70.0]
        own = best_code(results[process][27.0])
        for code in sorted(set(SHOWN_CODES) | {held, own}):
            drift = [drift_text(cold[code].edges[name], hot[code].edges[name]) for name in EDGES]
            gap = drift_text(gap_of(cold[code]), gap_of(hot[code]))
            marks = [name for name, value in (("tt's", held), ("own", own)) if code == value]
            mark = f" ({' and '.join(marks)})" if marks else ""
            rows.append([process, code_text(code) + mark] + drift + [gap])
    out += [table(["Process", "Code"] + [f"{title} (mV/K)" for title in EDGE_TITLES]
                  + ["N_zero − P_full (mV/K)"], rows), ""]

    out += [
        "## Trim range",
        "",
        "The table gives N_zero at 27 °C for codes around tt's best code and at both ends of the range. "
        "Every part is trimmed on its own, so the range must also cover the best code at ss and ff.",
        "",
    ]
    range_codes = sorted({0, 15} | {code for code in (held - 3, held, held + 3) if code in CODES})
    rows = []
    for code in range_codes:
        mark = " (tt best)" if code == held else ""
        rows.append([code_text(code) + mark]
                    + [edge_text(results[process][27.0][code].edges["n_zero"]) for process in ("ss", "tt", "ff")])
    out += [table(["Code", "N_zero ss (V)", "N_zero tt (V)", "N_zero ff (V)"], rows), ""]

    out += ["## Findings", ""]
    conditions = [(case, temp) for case in CASES for temp in case.temps]
    short = [case.condition(temp) for case, temp in conditions
             if min(sweep.ratio for sweep in results[case.key][temp].values()) > RATIO_GOAL]
    if short:
        out.append(f"- No code gives a gm ratio of {RATIO_GOAL:g} or less at {listing(short)}.")
    else:
        out.append(f"- Every case has a code with a gm ratio of {RATIO_GOAL:g} or less.")
    edge_best = [f"{case.condition(temp)} (code {best_code(results[case.key][temp])})"
                 for case, temp in conditions if best_code(results[case.key][temp]) in (CODES[0], CODES[-1])]
    if edge_best:
        out.append(f"- The best code lies at the end of the range at {listing(edge_best)}, so the range may "
                   "not reach the optimum there.")
    else:
        out.append("- The best code lies inside the range in every case.")
    dead_codes = [str(code) for code in CODES if tt[code].lowest < DEAD_FRACTION]
    if dead_codes:
        out.append(f"- At tt and 27 °C, codes {listing(dead_codes)} open a dead zone, so the trim must never "
                   "settle there.")
    for key, temp in (("ss", 0.0), ("ff", 70.0)):
        sweep = results[key][temp][held]
        condition = next(case for case in CASES if case.key == key).condition(temp)
        if sweep.lowest < DEAD_FRACTION:
            out.append(f"- With tt's code held, {condition} has a dead zone. The total gm falls to "
                       f"{sweep.lowest:.2f} of its flat value.")
        else:
            out.append(f"- With tt's code held, {condition} has no dead zone. The total gm falls no lower than "
                       f"{sweep.lowest:.2f} of its flat value.")
    other_dead = [case.condition(temp) for case, temp in conditions
                  if (case.key, temp) not in (("ss", 0.0), ("ff", 70.0))
                  and results[case.key][temp][held].lowest < DEAD_FRACTION]
    if other_dead:
        out.append(f"- With tt's code held, {listing(other_dead)} also have a dead zone.")
    for name, pick in (("tt's code", lambda case: held), ("each case's own 27 °C code", None)):
        over = []
        for case, temp in conditions:
            code = pick(case) if pick else own_code(results, case)
            if results[case.key][temp][code].ratio > HELD_LIMIT:
                over.append(f"{case.condition(temp)} ({ratio_text(results[case.key][temp][code].ratio)})")
        if over:
            out.append(f"- With {name} held, the gm ratio exceeds the specification's {HELD_LIMIT:.1f} at "
                       f"{listing(over)}.")
        else:
            out.append(f"- With {name} held, the gm ratio stays within the specification's {HELD_LIMIT:.1f} "
                       "in every case.")
    own_dead = [case.condition(temp) for case, temp in conditions
                if results[case.key][temp][own_code(results, case)].lowest < DEAD_FRACTION]
    if own_dead:
        out.append(f"- With each case's own 27 °C code held, {listing(own_dead)} have a dead zone.")
    else:
        out.append("- With each case's own 27 °C code held, no case has a dead zone.")
    drifts = []
    for process in ("ss", "tt", "ff"):
        cold, hot = gap_of(results[process][0.0][held]), gap_of(results[process][70.0][held])
        if cold is None or hot is None:
            drifts.append(f"{process} (N_zero not reached)")
        elif abs((hot - cold) / 70.0 * 1000.0) > DRIFT_BUDGET:
            drifts.append(f"{process} ({drift_text(cold, hot)} mV/K)")
    if drifts:
        out.append(f"- With tt's code held, N_zero − P_full drifts by more than ±{DRIFT_BUDGET:g} mV/K at "
                   f"{listing(drifts)}.")
    else:
        out.append(f"- With tt's code held, N_zero − P_full drifts by at most ±{DRIFT_BUDGET:g} mV/K "
                   "at every process.")
    own_drifts = []
    for process in ("ss", "tt", "ff"):
        own = best_code(results[process][27.0])
        own_drifts.append(f"{process} ({drift_text(gap_of(results[process][0.0][own]), gap_of(results[process][70.0][own]))}"
                          f" mV/K with code {own})")
    out.append(f"- With each process's own 27 °C code held, N_zero − P_full drifts {listing(own_drifts)}.")
    out.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out))


def plot(pyplot, sweeps, held, path):
    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    for code in sorted(set(SHOWN_CODES) | {held}):
        sweep = sweeps[code]
        style = "-" if code == held else "--"
        axes.plot(sweep.v, sweep.total * 1e6, style, label=f"total, k = {code + 1}")
    sweep = sweeps[held]
    axes.plot(sweep.v, sweep.gm_n * 1e6, ":", color="tab:gray", label=f"N pair, k = {held + 1}")
    axes.plot(sweep.v, sweep.gm_p * 1e6, "-.", color="tab:gray", label=f"P pair, k = {held + 1}")
    axes.set_xlabel("Input common mode (V)")
    axes.set_ylabel("gm (µS)")
    axes.set_title("rutlev_input, tt, 27 °C, VDD 3.3 V (extracted)")
    axes.set_xlim(0, VDD)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", ncol=2, fontsize="small")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=pathlib.Path, help="folder for the decks and sweep data")
    parser.add_argument("--no-plot", action="store_true", help="skip doc/crossover.png")
    parser.add_argument("--reuse", action="store_true",
                        help="read the sweeps of an earlier run in --workdir again instead of simulating")
    args = parser.parse_args()

    pyplot = None
    if not args.no_plot:
        try:
            import matplotlib
            matplotlib.use("Agg")
            from matplotlib import pyplot
        except ImportError:
            sys.exit("crossover: matplotlib is needed for doc/crossover.png; install it or pass --no-plot")

    if args.reuse and not args.workdir:
        sys.exit("crossover: --reuse needs the --workdir of the earlier run")
    workdir = args.workdir or pathlib.Path(tempfile.mkdtemp(prefix="crossover-"))
    print(f"crossover: decks and data in {workdir}; {kit.VIEW}", flush=True)
    start = time.monotonic()

    # longest runs first so that the two workers finish together
    order = sorted(CASES, key=lambda case: -len(case.temps))
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = {case.key: pool.submit(simulate, case, workdir, CODES, args.reuse) for case in order}
            results = {key: future.result() for key, future in futures.items()}
    except (kit.KitError, CrossoverError) as error:
        sys.exit(f"crossover: {error}")

    held = best_code(results["tt"][27.0])
    write_doc(results, held, pyplot is not None, ROOT / "doc" / "crossover.md")
    print("crossover: wrote doc/crossover.md", flush=True)
    if pyplot is not None:
        plot(pyplot, results["tt"][27.0], held, ROOT / "doc" / "crossover.png")
        print("crossover: wrote doc/crossover.png", flush=True)
    print(f"crossover: finished in {time.monotonic() - start:.0f} s", flush=True)


if __name__ == "__main__":
    main()
