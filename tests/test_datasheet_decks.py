import cmath
import math
import pathlib

import pytest

from sweeps import characterise
from test_benches import figure, figures, table
from tester import kit

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
CIRCUIT = "../circuits/rutlev.sp"
VDD = 3.3
LOAD = 2e-12
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run_bench(bench, stand_in, folder, params=None):
    deck = kit.bench(BENCHES / f"{bench}.sp", kit.header("tt"), {**kit.corner("tt")["params"], **(params or {})},
                     replace={CIRCUIT: CASES / f"standin_{stand_in}.sp"})
    return kit.run(deck, folder, f"{bench}.sp")


def settle_ns(tau, edge, step, band):
    """First-order response to a ramped step: lag at the end of the edge, then exponential decay."""
    lag = step * tau / edge * (1 - math.exp(-edge / tau))
    return 1e9 * (edge + tau * math.log(lag / band))


# full_step

FULL_STEP = 3.1
FULL_BAND = 1.6e-3


@pytest.mark.slow
def test_full_step_known_answers(tmp_path):
    # the settle stand-in's gm on both sides of VDD/2, so each step has one time constant
    rise, fall = 30e-9, 18e-9
    params = {"st_gm_low_rise": LOAD / rise, "st_gm_high_rise": LOAD / rise,
              "st_gm_low_fall": LOAD / fall, "st_gm_high_fall": LOAD / fall}
    output = run_bench("full_step", "settle", tmp_path, params)
    assert figure(output, "full_rise_ns") == pytest.approx(settle_ns(rise, 1e-9, FULL_STEP, FULL_BAND), abs=0.5)
    assert figure(output, "full_fall_ns") == pytest.approx(settle_ns(fall, 1e-9, FULL_STEP, FULL_BAND), abs=0.5)
    assert abs(figure(output, "full_rise_overshoot_mv")) < 0.01
    assert abs(figure(output, "full_fall_overshoot_mv")) < 0.01


@pytest.mark.slow
def test_full_step_dead_buffer_prints_no_figures(tmp_path):
    output = run_bench("full_step", "dead", tmp_path)
    assert "full_step: a step never left or never re-entered its band" in output
    assert not {"full_rise_ns", "full_fall_ns"} & set(figures(output))


# kickback

@pytest.mark.slow
def test_kickback_known_answers(tmp_path):
    # charge sharing from 0.5 pF onto the 2 pF capacitor, then one time constant over both
    cout, sample = 0.5e-12, 2e-12
    tau_high, tau_low = 40e-9, 15e-9
    params = {"kb_cout": cout, "kb_gm_high": (cout + sample) / tau_high, "kb_gm_low": (cout + sample) / tau_low}
    output = run_bench("kickback", "kickback", tmp_path, params)
    step = (VDD - 0.3) * sample / (cout + sample)

    # the buffer wins back up to edge / tau of the step while the switch turns on over its 1 ns edge
    for name, tau in (("zero", tau_high), ("vdd", tau_low)):
        moved = figure(output, "kick_zero_dip_v" if name == "zero" else "kick_vdd_bump_v")
        assert step * (1 - 1e-9 / tau) < moved < step * 1.001
        recovery = 1e9 * tau * math.log(moved / FULL_BAND)
        assert figure(output, f"kick_{name}_ns") == pytest.approx(recovery, abs=1.5)


# trim_glitch

GLITCH_CAPS = (1e-15, 2e-15, 4e-15, 8e-15)


@pytest.mark.slow
def test_trim_glitch_known_answers(tmp_path):
    # each pin's capacitor shares the charge of a 1 ns edge with the load, and the 30 ns loop wins back a little
    tau, edge = 30e-9, 1e-9
    total = LOAD + sum(GLITCH_CAPS)
    params = {"tg_gm": total / tau, **{f"tg_c{bit}": cap for bit, cap in enumerate(GLITCH_CAPS)}}
    output = run_bench("trim_glitch", "glitch", tmp_path, params)
    code = int(figure(output, "code"))
    signs = [-1 if code >> bit & 1 else 1 for bit in range(4)]
    steps = [VDD * cap / total for cap in GLITCH_CAPS]
    steps.append(abs(sum(sign * step for sign, step in zip(signs, steps))))
    kept = tau / edge * (1 - math.exp(-edge / tau))
    assert figure(output, "glitch_mv") == pytest.approx(1e3 * max(steps) * kept, rel=0.01)
    assert figure(output, "glitch_shift_mv") < 0.01


# load

LOAD_ROW = rf"^load ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$"
LOAD_STEPS = (2, 2.5, 3, 3.5, 4, 4.5, 5, 5.5, 6, 7, 8, 10)


def two_pole_loop(gm, gm2, ro, load):
    """UGB in MHz and phase margin of the load stand-in's loop gain."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        return gm * 1.6e8 / (1 + s * 1.6e8 * 1e-12) * gm2 * ro / (1 + s * ro * load)

    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 1e-6 * low, 180 + math.degrees(cmath.phase(gain(low)))


@pytest.mark.slow
def test_load_known_answers(tmp_path):
    gm, gm2, ro = 2 * math.pi * 20e6 * 1e-12, 0.5e-3, 2e3
    output = run_bench("load", "load", tmp_path, {"ld_gm": gm, "ld_gm2": gm2, "ld_ro": ro})
    rows = table(output, LOAD_ROW)
    assert len(rows) == 34 * len(LOAD_STEPS)
    assert [row[1] for row in rows[:len(LOAD_STEPS)]] == pytest.approx(LOAD_STEPS)
    for level, load, ugb, phase in rows:
        known_ugb, known_phase = two_pole_loop(gm, gm2, ro, load * 1e-12)
        assert ugb == pytest.approx(known_ugb, rel=0.01), f"UGB at {level} V and {load} pF"
        assert phase == pytest.approx(known_phase, abs=0.5), f"PM at {level} V and {load} pF"

    # the largest load for 55 deg lies between two loads run, about 3.4 pF here
    found, _ = characterise.largest_load(rows, int(figure(output, "load_levels")))
    known = [(level, load, *two_pole_loop(gm, gm2, ro, load * 1e-12)) for level, load, _, _ in rows]
    assert found == pytest.approx(characterise.largest_load(known, 34)[0], abs=0.02)
    assert 3.0 < found < 4.0
