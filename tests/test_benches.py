import cmath
import dataclasses
import math
import pathlib
import re

import pytest

from tester import kit

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
CIRCUIT = "../circuits/rutlev.sp"
VDD = 3.3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def tt_params():
    return dict(kit.corner("tt")["params"])


def run_bench(bench, stand_in, folder, params=None, stand_in_path=None):
    deck = kit.bench(BENCHES / f"{bench}.sp", kit.header("tt"), {**tt_params(), **(params or {})},
                     replace={CIRCUIT: stand_in_path or CASES / f"standin_{stand_in}.sp"})
    return kit.run(deck, folder, f"{bench}.sp")


def figures(output):
    printed = {}
    for match in re.finditer(rf"^(\w+) = ({NUMBER})\s*$", output, re.MULTILINE):
        printed.setdefault(match.group(1), []).append(float(match.group(2)))
    return printed


def figure(output, name):
    values = figures(output).get(name, [])
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def table(output, pattern):
    return [tuple(float(value) for value in match.groups())
            for match in re.finditer(pattern, output, re.MULTILINE)]


# openloop

OPENLOOP_LEVELS = [step * VDD / 66 for step in range(67)] + [0.1, VDD - 0.1, 0.5, VDD - 0.5]
OPENLOOP_FIGURES = ("gm_ratio", "gm_ok", "pm_deg", "pm_ok", "ugb_mhz", "gain_db", "vos_lo_mv", "vos_hi_mv")
OPENLOOP_FAILURE = "openloop: no figures, an operating point failed its check"
OPENLOOP_ROW = rf"^openloop ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$"
CC = 1e-12


@dataclasses.dataclass
class OpenLoop:
    """Known answers of standin_openloop.sp: gm into R1 || 1 pF, then a second pole."""
    gm: float
    bumps: tuple
    vos_low: float
    vos_high: float
    pole2: float
    r1: float = 1.6e8
    width: float = 0.15
    rsupply: float = 11e3

    def params(self):
        # the stand-in's own Miller capacitor, through which the bench reads gm
        values = {"cc_nominal": CC, "ol_gm": self.gm, "ol_width": self.width, "ol_r1": self.r1, "ol_pole2": self.pole2,
                  "ol_vos_low": self.vos_low, "ol_vos_high": self.vos_high, "ol_rsupply": self.rsupply}
        bumps = list(self.bumps) + [(0.0, 0.0)] * (3 - len(self.bumps))
        for index, (height, center) in enumerate(bumps, start=1):
            values[f"ol_bump{index}"] = height
            values[f"ol_bump{index}_at"] = center
        return values

    def vos(self, cm):
        return self.vos_low + (self.vos_high - self.vos_low) * (cm - 0.5) / (VDD - 1)

    def reading(self, level):
        """What the bench should print at one level: gm_us, ugb_mhz, pm_deg, gain_db, vos_mv."""
        # INM sits one offset away from INP, so the common mode is half an offset off the level
        cm = level + self.vos(level) / 2
        gm = self.gm * (1 + sum(height * math.exp(-((cm - center) / self.width) ** 2)
                                for height, center in self.bumps))
        dominant = 1 / (2 * math.pi * self.r1 * CC)

        def gain(frequency):
            return gm * self.r1 / ((1 + 1j * frequency / dominant) * (1 + 1j * frequency / self.pole2))

        # |A|^2 = 1 is a quadratic in f^2
        a = 1 / (dominant * self.pole2) ** 2
        b = 1 / dominant ** 2 + 1 / self.pole2 ** 2
        c = 1 - (gm * self.r1) ** 2
        ugb = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
        return {
            "gm_us": 1e6 * 2 * math.pi * 1e6 * CC * abs(gain(1e6)),
            "ugb_mhz": 1e-6 * ugb,
            "pm_deg": 180 + math.degrees(cmath.phase(gain(ugb))),
            "gain_db": 20 * math.log10(abs(gain(10))),
            "vos_mv": 1e3 * self.vos(cm),
        }

    def figures(self, gm_bar, pm_bar):
        readings = [self.reading(level) for level in OPENLOOP_LEVELS]
        gm = [reading["gm_us"] for reading in readings]
        ratio = max(gm) / min(gm)
        pm = min(reading["pm_deg"] for reading in readings)
        return {
            "gm_ratio": ratio,
            "gm_ok": float(ratio <= gm_bar),
            "pm_deg": pm,
            "pm_ok": float(pm >= pm_bar),
            "ugb_mhz": min(reading["ugb_mhz"] for reading in readings),
            "gain_db": min(reading["gain_db"] for level, reading in zip(OPENLOOP_LEVELS, readings)
                           if 0.1 - 1e-6 < level < VDD - 0.1 + 1e-6),
            "vos_lo_mv": self.reading(0.5)["vos_mv"],
            "vos_hi_mv": self.reading(VDD - 0.5)["vos_mv"],
        }

    def worst_levels(self):
        readings = {level: self.reading(level) for level in OPENLOOP_LEVELS}
        return {name: min(readings, key=lambda level: readings[level][name])
                for name in ("ugb_mhz", "pm_deg")}


# The first two mirror each other with one gm ratio, and the second one's low second pole fails the
# phase bar. The third has a ratio of 2 and dips at both ends of the range, where the gain figure must not look.
OPENLOOP_CASES = {
    "bump_low_dip_high": OpenLoop(60e-6, ((0.12, 0.5), (-0.2, VDD - 0.5)), -1.3e-3, 2.1e-3, 25e6),
    "bump_high_dip_low": OpenLoop(60e-6, ((0.12, VDD - 0.5), (-0.2, 0.5)), 2.4e-3, -0.7e-3, 6e6),
    "ratio_two_dips_at_ends": OpenLoop(50e-6, ((0.4, 1.65), (-0.25, 0.0), (-0.3, VDD)), 0.8e-3, 0.3e-3, 40e6,
                                       r1=5e8),
}


def test_openloop_cases_have_the_intended_answers():
    bars = tt_params()
    gm_bar, pm_bar = bars["gm_ratio_yield_max"], bars["pm_yield_min_deg"]
    answers = {name: case.figures(gm_bar, pm_bar) for name, case in OPENLOOP_CASES.items()}
    worst = {name: case.worst_levels() for name, case in OPENLOOP_CASES.items()}

    assert answers["bump_low_dip_high"]["gm_ratio"] == pytest.approx(1.4, rel=1e-4)
    assert answers["bump_high_dip_low"]["gm_ratio"] == pytest.approx(1.4, rel=1e-4)
    assert answers["ratio_two_dips_at_ends"]["gm_ratio"] == pytest.approx(2.0, rel=1e-4)
    assert [(answer["gm_ok"], answer["pm_ok"]) for answer in answers.values()] == [(1, 1), (1, 0), (0, 1)]
    assert worst["bump_low_dip_high"] == pytest.approx({"ugb_mhz": VDD - 0.5, "pm_deg": 0.5})
    assert worst["bump_high_dip_low"] == pytest.approx({"ugb_mhz": 0.5, "pm_deg": VDD - 0.5})
    assert worst["ratio_two_dips_at_ends"] == pytest.approx({"ugb_mhz": VDD, "pm_deg": 1.65})

    # with the end levels let in, the gain figure would fall by more than 0.3 dB
    case = OPENLOOP_CASES["ratio_two_dips_at_ends"]
    every_level = min(case.reading(level)["gain_db"] for level in OPENLOOP_LEVELS)
    assert every_level < answers["ratio_two_dips_at_ends"]["gain_db"] - 0.3


@pytest.mark.slow
@pytest.mark.parametrize("name", sorted(OPENLOOP_CASES))
def test_openloop_known_answers(name, tmp_path):
    case = OPENLOOP_CASES[name]
    bars = tt_params()
    output = run_bench("openloop", "openloop", tmp_path, case.params())
    expected = case.figures(bars["gm_ratio_yield_max"], bars["pm_yield_min_deg"])

    assert figure(output, "gm_ratio") == pytest.approx(expected["gm_ratio"], rel=0.005)
    assert figure(output, "gm_ok") == expected["gm_ok"]
    assert figure(output, "pm_deg") == pytest.approx(expected["pm_deg"], abs=0.5)
    assert figure(output, "pm_ok") == expected["pm_ok"]
    assert figure(output, "ugb_mhz") == pytest.approx(expected["ugb_mhz"], rel=0.01)
    assert figure(output, "gain_db") == pytest.approx(expected["gain_db"], abs=0.1)
    assert figure(output, "vos_lo_mv") == pytest.approx(expected["vos_lo_mv"], rel=0.01)
    assert figure(output, "vos_hi_mv") == pytest.approx(expected["vos_hi_mv"], rel=0.01)

    # every level's row, including the absolute gm that the ratio hides
    rows = table(output, OPENLOOP_ROW)
    assert [row[0] for row in rows] == pytest.approx(OPENLOOP_LEVELS, abs=1e-4)
    for level, gm_us, ugb_mhz, pm_deg, gain_db, vos_mv in rows:
        known = case.reading(level)
        assert gm_us == pytest.approx(known["gm_us"], rel=0.01), f"gm at {level} V"
        assert ugb_mhz == pytest.approx(known["ugb_mhz"], rel=0.01), f"UGB at {level} V"
        assert pm_deg == pytest.approx(known["pm_deg"], abs=0.5), f"PM at {level} V"
        assert gain_db == pytest.approx(known["gain_db"], abs=0.1), f"gain at {level} V"
        assert vos_mv == pytest.approx(known["vos_mv"], rel=0.01, abs=0.005), f"offset at {level} V"


def assert_no_openloop_figures(output):
    assert OPENLOOP_FAILURE in [line.strip() for line in output.splitlines()]
    printed = figures(output)
    assert not [name for name in OPENLOOP_FIGURES if name in printed]


@pytest.mark.slow
def test_openloop_dead_buffer_prints_no_figures(tmp_path):
    output = run_bench("openloop", "dead", tmp_path)
    assert_no_openloop_figures(output)


# both pass the trim's 50 uA to 1 mA window and miss the bench's 100 uA to 600 uA
@pytest.mark.slow
@pytest.mark.parametrize("supply_ua", [80, 700])
def test_openloop_supply_current_out_of_range_prints_no_figures(supply_ua, tmp_path):
    case = dataclasses.replace(OPENLOOP_CASES["bump_low_dip_high"], rsupply=VDD / (supply_ua * 1e-6))
    output = run_bench("openloop", "openloop", tmp_path, case.params())
    assert "trim failed" not in output
    assert "openloop: operating point off at" in output
    assert_no_openloop_figures(output)


# settle

SETTLE_STEPS = (1e-6, 2e-6, 4e-6, 5e-6)
SETTLE_GMS = ("st_gm_low_rise", "st_gm_low_fall", "st_gm_high_rise", "st_gm_high_fall")
SETTLE_ROW = rf"^settle step at ({NUMBER}) s: ({NUMBER}) ns\s*$"
SETTLE_FAILURE = "settle: a step never left or never re-entered its band"
LOAD = 2e-12


def settle_ns(tau, edge=2e-9, step=0.5, band=0.5e-3):
    """First-order response to a ramped step: lag at the end of the edge, then exponential decay."""
    lag = step * tau / edge * (1 - math.exp(-edge / tau))
    return 1e9 * (edge + tau * math.log(lag / band))


# time constants of the steps at 1, 2, 4 and 5 us: worst first, then worst last
SETTLE_CASES = {
    "slow_low_rise": (40e-9, 25e-9, 30e-9, 20e-9),
    "slow_high_fall": (20e-9, 30e-9, 25e-9, 40e-9),
}


@pytest.mark.slow
@pytest.mark.parametrize("name", sorted(SETTLE_CASES))
def test_settle_known_answers(name, tmp_path):
    taus = SETTLE_CASES[name]
    params = {gm: LOAD / tau for gm, tau in zip(SETTLE_GMS, taus)}
    output = run_bench("settle", "settle", tmp_path, params)

    expected = [settle_ns(tau) for tau in taus]
    rows = table(output, SETTLE_ROW)
    assert [start for start, _ in rows] == pytest.approx(SETTLE_STEPS, rel=1e-9)
    assert [time for _, time in rows] == pytest.approx(expected, abs=0.5)
    assert figure(output, "t_settle_ns") == pytest.approx(max(expected), abs=0.5)


def test_settle_answers_tell_the_edge_apart():
    # the 2 ns edge and the band each move the answer by more than the 0.5 ns tolerance
    assert settle_ns(20e-9) - settle_ns(20e-9, edge=1e-12) > 1.0
    assert settle_ns(20e-9, band=1e-3) < settle_ns(20e-9) - 10


@pytest.mark.slow
def test_settle_dead_buffer_prints_no_figure(tmp_path):
    output = run_bench("settle", "dead", tmp_path)
    assert SETTLE_FAILURE in output
    assert "t_settle_ns" not in figures(output)


# idd

IDD_LEVELS = (0.3, 0.8, 1.3, 1.7, 1.9, 2.1, 2.3, 2.5, VDD - 1.2, VDD - 0.3)
IDD_ROW = rf"^idd at ({NUMBER}) V: ({NUMBER}) uA, OUT {NUMBER} V\s*$"


def idd_ua(base, peak, center, level):
    return 1e6 * (base + peak * math.exp(-((level - center) / 0.2) ** 2))


# base, peak and its level: the worst at the second level, then at the eighth
IDD_CASES = {
    "peak_low": (200e-6, 150e-6, 0.8),
    "peak_high": (180e-6, 120e-6, 2.5),
}


@pytest.mark.slow
@pytest.mark.parametrize("name", sorted(IDD_CASES))
def test_idd_known_answers(name, tmp_path):
    base, peak, center = IDD_CASES[name]
    output = run_bench("idd", "idd", tmp_path, {"id_base": base, "id_peak": peak, "id_peak_at": center})

    expected = [idd_ua(base, peak, center, level) for level in IDD_LEVELS]
    rows = table(output, IDD_ROW)
    assert [level for level, _ in rows] == pytest.approx(IDD_LEVELS, abs=1e-6)
    assert [current for _, current in rows] == pytest.approx(expected, rel=0.002)
    assert figure(output, "idd_ua") == pytest.approx(max(expected), rel=0.002)
    assert max(expected) == pytest.approx(1e6 * (base + peak))


@pytest.mark.slow
def test_idd_dead_buffer_prints_no_figure(tmp_path):
    output = run_bench("idd", "dead", tmp_path)
    assert "idd_ua" not in figures(output)


# function

FUNCTION_LEVELS = tuple(round(0.3 + 0.2 * step, 6) for step in range(14)) + (VDD - 0.3,)
FUNCTION_ROW = rf"^function step ({NUMBER}): input ({NUMBER}) V, error ({NUMBER}) mV\s*$"


def function_error_mv(offset, peak, center, level):
    return 1e3 * abs(offset + peak * math.exp(-((level - center) / 0.03) ** 2))


# offset, offset peak and its level: flat, worst at the second step, worst at the last step
FUNCTION_CASES = {
    "flat_offset": (-1.7e-3, 0.0, 0.0),
    "peak_low": (0.4e-3, 2.2e-3, 0.5),
    "peak_high": (0.4e-3, -2.9e-3, VDD - 0.3),
}


@pytest.mark.slow
@pytest.mark.parametrize("name", sorted(FUNCTION_CASES))
def test_function_known_answers(name, tmp_path):
    offset, peak, center = FUNCTION_CASES[name]
    output = run_bench("function", "function", tmp_path,
                       {"fn_offset": offset, "fn_peak": peak, "fn_peak_at": center})

    expected = [function_error_mv(offset, peak, center, level) for level in FUNCTION_LEVELS]
    rows = table(output, FUNCTION_ROW)
    assert [step for step, _, _ in rows] == list(range(15))
    assert [level for _, level, _ in rows] == pytest.approx(FUNCTION_LEVELS, abs=1e-6)
    assert [error for _, _, error in rows] == pytest.approx(expected, abs=0.01)
    assert figure(output, "track_err_mv") == pytest.approx(max(expected), abs=0.01)


@pytest.mark.slow
def test_function_dead_buffer_reads_the_whole_input(tmp_path):
    output = run_bench("function", "dead", tmp_path)
    assert figure(output, "track_err_mv") == pytest.approx(1e3 * (VDD - 0.3), rel=1e-3)


# startup

def line_entry(level, tau, ramp, vdd=VDD, stop=30e-6):
    """Last entry into 1 % of the final value of min(supply ramp, level) through an RC filter."""
    slope = vdd / ramp
    knee = ramp * level / vdd

    def wave(time):
        if time <= knee:
            return slope * (time - tau * (1 - math.exp(-time / tau)))
        lag = slope * tau * (1 - math.exp(-knee / tau))
        return level - lag * math.exp(-(time - knee) / tau)

    # the wave rises monotonically, so its entry is where it reaches 99 % of its final value
    goal = 0.99 * wave(ramp + stop)
    low, high = 0.0, ramp + stop
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if wave(middle) < goal else (low, middle)
    return low


def t_start_us(bias, ramp):
    latest = max(line_entry(level, tau, ramp) for level, tau in bias.values())
    return max(0.0, (latest - 0.95 * ramp) / 1e-6)


def startup_params(bias):
    params = {}
    for name, (level, tau) in bias.items():
        params[f"su_{name}"] = level
        params[f"su_tau_{name}"] = tau
    return params


# level and time constant of each line, with VBP and VCP given as their drop from VDD
STARTUP_CASES = {
    "vbn_slowest": {"vbn": (1.0, 2e-6), "vcn": (1.45, 0.5e-6), "vbp": (1.26, 1e-6), "vcp": (1.7, 0.3e-6)},
    "vcp_slowest": {"vbn": (1.0, 0.3e-6), "vcn": (1.45, 0.5e-6), "vbp": (1.26, 0.8e-6), "vcp": (1.7, 1.5e-6)},
}

# VCP's drop close to VDD, so a 1 ms ramp still leaves it settling past the supply's 95 %
STARTUP_SLOW_RAMP = {"vbn": (1.0, 0.3e-6), "vcn": (1.45, 0.3e-6), "vbp": (1.26, 0.3e-6), "vcp": (3.2, 1e-6)}


def test_startup_cases_have_the_intended_answers():
    for name, slowest in (("vbn_slowest", "vbn"), ("vcp_slowest", "vcp")):
        entries = {line: line_entry(level, tau, 1e-6) for line, (level, tau) in STARTUP_CASES[name].items()}
        assert max(entries, key=entries.get) == slowest
        assert 3 < t_start_us(STARTUP_CASES[name], 1e-6) < 10
    assert t_start_us(STARTUP_SLOW_RAMP, 1e-3) == pytest.approx(11.0, abs=0.1)
    assert t_start_us(STARTUP_SLOW_RAMP, 1e-6) < 5


@pytest.mark.slow
@pytest.mark.parametrize("name", sorted(STARTUP_CASES))
def test_startup_known_answers(name, tmp_path):
    bias = STARTUP_CASES[name]
    output = run_bench("startup", "startup", tmp_path, {**startup_params(bias), "ramp_us": 1})
    assert figure(output, "t_start_us") == pytest.approx(t_start_us(bias, 1e-6), abs=0.02)


@pytest.mark.slow
def test_startup_slow_ramp(tmp_path):
    output = run_bench("startup", "startup", tmp_path, {**startup_params(STARTUP_SLOW_RAMP), "ramp_us": 1000})
    assert figure(output, "t_start_us") == pytest.approx(t_start_us(STARTUP_SLOW_RAMP, 1e-3), abs=0.05)


# a dead VBN, and a VBP line well below its running drop
@pytest.mark.slow
@pytest.mark.parametrize("line, level", [("vbn", 0.0), ("vbp", 0.5)])
def test_startup_dead_bias_reads_1000(line, level, tmp_path):
    bias = dict(STARTUP_CASES["vbn_slowest"])
    bias[line] = (level, bias[line][1])
    output = run_bench("startup", "startup", tmp_path, {**startup_params(bias), "ramp_us": 1})
    assert figure(output, "t_start_us") == 1000


# missing and garbled inputs

@pytest.mark.slow
@pytest.mark.parametrize("bench", ["openloop", "settle", "idd", "function", "startup"])
def test_missing_circuit_raises(bench, tmp_path):
    with pytest.raises(kit.KitError):
        run_bench(bench, None, tmp_path, {"ramp_us": 1}, stand_in_path=tmp_path / "absent.sp")


@pytest.mark.slow
def test_stand_in_without_a_port_raises(tmp_path):
    text = (CASES / "standin_settle.sp").read_text()
    short = tmp_path / "standin_short.sp"
    short.write_text(text.replace(" TRIM2 TRIM3 EN\n", " TRIM2 TRIM3\n", 1))
    assert short.read_text() != text
    with pytest.raises(kit.KitError):
        run_bench("settle", None, tmp_path, {gm: 50e-6 for gm in SETTLE_GMS}, stand_in_path=short)


def test_bench_without_the_circuit_include_raises(tmp_path):
    with pytest.raises(kit.KitError):
        kit.bench(BENCHES / "idd.sp", "", {}, replace={"../circuits/other.sp": CASES / "standin_idd.sp"})
    with pytest.raises(kit.KitError):
        kit.bench(tmp_path / "absent.sp", "", {})
