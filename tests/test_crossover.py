import math
import pathlib
import types

import numpy as np
import pytest

from sweeps import crossover
from tester import kit

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = crossover.VDD
GRID = np.linspace(0.0, VDD, round(VDD / crossover.STEP) + 1)
LN9 = math.log(9)
STANDING = 10e-6


def ramp(v, start, stop):
    """0 below start, 1 above stop, linear between."""
    return np.clip((np.asarray(v) - start) / (stop - start), 0.0, 1.0)


def logistic(v, center, width):
    return 1 / (1 + np.exp(-(np.asarray(v) - center) / width))


def sweep_data(gm_n, gm_p, vbn=1.0, vsg=1.26, source=None, tail=None):
    """The two DC sweeps that rutlev_input would give for these pair gm curves."""
    source = np.zeros_like(GRID) if source is None else source
    tail = np.zeros_like(GRID) if tail is None else tail
    data = []
    for sign in (1, -1):
        split = sign * crossover.DIFF / 2
        columns = [GRID,
                   STANDING + gm_n * split, STANDING - gm_n * split,
                   STANDING - gm_p * split, STANDING + gm_p * split,
                   np.full_like(GRID, vbn), np.full_like(GRID, VDD - vsg), source, tail]
        data.append(np.column_stack(columns))
    return data


def make_sweep(gm_n, gm_p, **bias):
    plus, minus = sweep_data(gm_n, gm_p, **bias)
    return crossover.Sweep("test", 0, plus, minus)


def test_n_width_splits_into_pair_diode_and_tail():
    # N pair from 2.0 V to 2.5 V; S rises 0.3 V across it, of which T takes 0.1 V
    gm_n = 100e-6 * ramp(GRID, 2.0, 2.5)
    gm_p = 100e-6 * (1 - ramp(GRID, 2.0, 2.4))
    source = 0.9 + 0.6 * ramp(GRID, 2.0, 2.5)
    tail = 0.1 + 0.2 * ramp(GRID, 2.0, 2.5)
    terms = make_sweep(gm_n, gm_p, source=source, tail=tail).n_width()
    width = 0.8 * 0.5
    assert terms["width"] == pytest.approx(width, abs=1e-6)
    assert terms["tail"] == pytest.approx(0.2 * 0.8, abs=1e-6)
    assert terms["diode"] == pytest.approx(0.4 * 0.8, abs=1e-6)
    assert terms["pair"] == pytest.approx(width - 0.6 * 0.8, abs=1e-6)
    assert sum(terms[name] for name in ("pair", "diode", "tail")) == pytest.approx(width)


def test_n_width_of_a_pair_short_of_full_current_is_none():
    gm_p = 100e-6 * (1 - ramp(GRID, 2.0, 2.4))
    assert make_sweep(100e-6 * ramp(GRID, 3.0, 4.0), gm_p).n_width() is None


# crossing

def test_crossing_of_linear_edges_is_exact():
    rising = ramp(GRID, 1.0, 2.0)
    assert crossover.crossing(GRID, rising, 0.3, False) == pytest.approx(1.3, abs=1e-12)
    assert crossover.crossing(GRID, 1 - rising, 0.3, True) == pytest.approx(1.7, abs=1e-12)
    assert crossover.crossing(GRID, 1 - rising, 0.9, True) == pytest.approx(1.1, abs=1e-12)


def test_crossing_of_logistic_edges():
    rising = logistic(GRID, 1.7, 0.06)
    falling = 1 - rising
    assert crossover.crossing(GRID, rising, 0.1, False) == pytest.approx(1.7 - 0.06 * LN9, abs=2e-3)
    assert crossover.crossing(GRID, rising, 0.9, False) == pytest.approx(1.7 + 0.06 * LN9, abs=2e-3)
    assert crossover.crossing(GRID, falling, 0.9, True) == pytest.approx(1.7 - 0.06 * LN9, abs=2e-3)
    assert crossover.crossing(GRID, falling, 0.1, True) == pytest.approx(1.7 + 0.06 * LN9, abs=2e-3)


def test_crossing_takes_the_first_from_its_own_end():
    # up at 0.5 to 1.0 V, down at 1.5 to 2.0 V, up again at 2.5 to 3.0 V
    curve = ramp(GRID, 0.5, 1.0) - ramp(GRID, 1.5, 2.0) + ramp(GRID, 2.5, 3.0)
    assert crossover.crossing(GRID, curve, 0.5, False) == pytest.approx(0.75, abs=1e-12)
    assert crossover.crossing(GRID, curve, 0.5, True) == pytest.approx(1.75, abs=1e-12)

    # the same curve mirrored about VDD/2 gives the mirrored answers
    mirrored = curve[::-1]
    assert crossover.crossing(GRID, mirrored, 0.5, True) == pytest.approx(VDD - 0.75, abs=1e-12)
    assert crossover.crossing(GRID, mirrored, 0.5, False) == pytest.approx(VDD - 1.75, abs=1e-12)


def test_crossing_never_reached_is_none():
    assert crossover.crossing(GRID, 0.5 * ramp(GRID, 1.0, 2.0), 0.9, False) is None
    assert crossover.crossing(GRID, 0.5 * (1 - ramp(GRID, 1.0, 2.0)), 0.9, True) is None


# Sweep on piecewise-linear pairs: breakpoints on the grid make every answer exact

def test_sweep_reads_gm_from_the_current_difference():
    gm_n = 72e-6 * ramp(GRID, 1.8, 2.2)
    gm_p = 60e-6 * (1 - ramp(GRID, 1.5, 1.9))
    sweep = make_sweep(gm_n, gm_p)
    assert np.allclose(sweep.v, GRID)
    assert np.allclose(sweep.gm_n, gm_n, rtol=1e-6, atol=1e-12)
    assert np.allclose(sweep.gm_p, gm_p, rtol=1e-6, atol=1e-12)
    assert np.allclose(sweep.total, gm_n + gm_p, rtol=1e-6, atol=1e-12)


@pytest.mark.parametrize("case", [
    # N flat higher, dip at the foot of the N edge
    {"n": (72e-6, 1.8, 2.2), "p": (60e-6, 1.5, 1.9),
     "edges": {"p_full": 1.54, "p_zero": 1.86, "n_zero": 1.84, "n_full": 2.16},
     "ratio": 72 / 15, "lowest": 15 / 66},
    # P flat higher, dip at the foot of the P edge
    {"n": (50e-6, 1.7, 2.1), "p": (80e-6, 1.6, 2.0),
     "edges": {"p_full": 1.64, "p_zero": 1.96, "n_zero": 1.74, "n_full": 2.06},
     "ratio": 80 / 37.5, "lowest": 37.5 / 65},
], ids=["n_higher", "p_higher"])
def test_sweep_edges_ratio_and_lowest(case):
    n_flat, n_start, n_stop = case["n"]
    p_flat, p_start, p_stop = case["p"]
    sweep = make_sweep(n_flat * ramp(GRID, n_start, n_stop), p_flat * (1 - ramp(GRID, p_start, p_stop)))
    assert sweep.flat_n == pytest.approx(n_flat, rel=1e-6)
    assert sweep.flat_p == pytest.approx(p_flat, rel=1e-6)
    assert sweep.n_full_current
    assert sweep.edges == pytest.approx(case["edges"], abs=1e-6)
    assert sweep.ratio == pytest.approx(case["ratio"], rel=1e-6)
    assert sweep.lowest == pytest.approx(case["lowest"], rel=1e-6)


def test_sweep_with_a_dead_zone():
    sweep = make_sweep(60e-6 * ramp(GRID, 1.8, 2.0), 60e-6 * (1 - ramp(GRID, 1.4, 1.6)))
    assert sweep.ratio == math.inf
    assert sweep.lowest == pytest.approx(0.0, abs=1e-6)
    assert crossover.gap_of(sweep) == pytest.approx(1.82 - 1.42, abs=1e-6)


def test_sweep_n_pair_short_of_full_current_is_taken_against_the_p_pair():
    # the N edge runs to 3.5 V, so the N pair reaches 80 % at VDD
    sweep = make_sweep(60e-6 * ramp(GRID, 2.5, 3.5), 60e-6 * (1 - ramp(GRID, 1.5, 1.9)))
    assert not sweep.n_full_current
    assert sweep.reference_n == pytest.approx(60e-6, rel=1e-6)
    assert sweep.edges["n_zero"] == pytest.approx(2.6, abs=1e-6)
    assert sweep.edges["n_full"] is None
    assert crossover.edge_text(sweep.edges["n_full"]) == "above VDD"


@pytest.mark.parametrize("bias", [{"vbn": 0.3}, {"vbn": 1.7}, {"vsg": 0.5}, {"vsg": 2.2}],
                         ids=["vbn_low", "vbn_high", "vbp_drop_low", "vbp_drop_high"])
def test_sweep_rejects_bias_lines_off(bias):
    with pytest.raises(crossover.CrossoverError, match="bias lines off"):
        make_sweep(60e-6 * ramp(GRID, 1.8, 2.2), 60e-6 * (1 - ramp(GRID, 1.5, 1.9)), **bias)


def test_sweep_rejects_a_p_pair_not_flat_at_low_inputs():
    gm_p = 60e-6 * (1 - ramp(GRID, 1.5, 1.9)) * (0.6 + 0.4 * ramp(GRID, 0.0, 1.1))
    with pytest.raises(crossover.CrossoverError, match="not flat"):
        make_sweep(60e-6 * ramp(GRID, 1.8, 2.2), gm_p)


def test_sweep_rejects_a_gm_that_changes_sign():
    gm_n = 60e-6 * ramp(GRID, 1.8, 2.2) - 6e-6 * (ramp(GRID, 1.0, 1.1) - ramp(GRID, 1.2, 1.3))
    with pytest.raises(crossover.CrossoverError, match="changes sign"):
        make_sweep(gm_n, 60e-6 * (1 - ramp(GRID, 1.5, 1.9)))


def test_sweep_rejects_a_p_pair_that_never_turns_off():
    with pytest.raises(crossover.CrossoverError, match="does not turn off"):
        make_sweep(60e-6 * ramp(GRID, 1.8, 2.2), np.full_like(GRID, 60e-6))


# picks and texts

@pytest.mark.parametrize("best", [2, 13])
def test_best_code_in_both_orders(best):
    sweeps = {code: types.SimpleNamespace(code=code, ratio=1.3 + 0.05 * abs(code - best))
              for code in crossover.CODES}
    assert crossover.best_code(sweeps) == best


def test_drift_text_has_its_sign_and_unit():
    assert crossover.drift_text(1.90, 1.83) == "-1.00"
    assert crossover.drift_text(1.83, 1.90) == "+1.00"
    assert crossover.drift_text(None, 1.90) == "n/a"
    assert crossover.drift_text(1.90, None) == "n/a"


# load

def write_data(path, data, names=None):
    names = names or ["v-sweep", *crossover.COLUMNS]
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def test_load_reads_what_wrdata_writes(tmp_path):
    plus, _ = sweep_data(60e-6 * ramp(GRID, 1.8, 2.2), 60e-6 * (1 - ramp(GRID, 1.5, 1.9)))
    write_data(tmp_path / "good.txt", plus)
    assert np.allclose(crossover.load(tmp_path / "good.txt"), plus, rtol=1e-9, atol=1e-15)


def test_load_rejects_missing_and_garbled_data(tmp_path):
    plus, _ = sweep_data(60e-6 * ramp(GRID, 1.8, 2.2), 60e-6 * (1 - ramp(GRID, 1.5, 1.9)))
    with pytest.raises(crossover.CrossoverError, match="missing"):
        crossover.load(tmp_path / "absent.txt")

    swapped = ["v-sweep", crossover.COLUMNS[1], crossover.COLUMNS[0], *crossover.COLUMNS[2:]]
    write_data(tmp_path / "swapped.txt", plus, swapped)
    with pytest.raises(crossover.CrossoverError, match="columns"):
        crossover.load(tmp_path / "swapped.txt")

    write_data(tmp_path / "short.txt", plus[:-1])
    with pytest.raises(crossover.CrossoverError, match="rows"):
        crossover.load(tmp_path / "short.txt")

    shifted = plus.copy()
    shifted[:, 0] += 0.01
    write_data(tmp_path / "shifted.txt", shifted)
    with pytest.raises(crossover.CrossoverError, match="sweep"):
        crossover.load(tmp_path / "shifted.txt")

    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(crossover.CrossoverError):
        crossover.load(tmp_path / "empty.txt")

    # numpy's own error, which main() does not catch, so the script stops with a traceback
    write_data(tmp_path / "garbled.txt", plus)
    text = (tmp_path / "garbled.txt").read_text().splitlines()
    text[40] = text[40].replace("e-05", "e-0x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(text) + "\n")
    with pytest.raises((crossover.CrossoverError, ValueError)):
        crossover.load(tmp_path / "garbled.txt")


# check_log

CASE = crossover.Case("tt", "tt", "Typical process", "tt", "typical", (0.0, 27.0))


def analysis_log(temps, count=2 * len(crossover.CODES)):
    return "\n".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000"
                     for temp in temps for _ in range(count)) + "\n"


def test_check_log_passes_a_complete_log():
    crossover.check_log(CASE, "Circuit: * rutlev_input crossover sweep, tt\n" + analysis_log((0.0, 27.0)))


@pytest.mark.parametrize("log", [
    analysis_log((0.0, 27.0)) + "Note: Transient op started\n",
    analysis_log((0.0, 27.0)) + "Error: no such vector i(vnd1)\n",
    analysis_log((0.0, 27.0), count=31),
    analysis_log((27.0, 0.0)),
    analysis_log((0.0, 70.0)),
    "",
], ids=["fallback", "error", "short", "order", "temperature", "empty"])
def test_check_log_rejects(log):
    with pytest.raises(crossover.CrossoverError):
        crossover.check_log(CASE, log)


# the script's own deck on stand-in cells, through ngspice

STAND_IN = {"xo_gm_n": 66e-6, "xo_gm_p": 60e-6, "xo_n_at": 1.6, "xo_n_step": 0.03, "xo_p_at": 1.9, "xo_width": 0.06}


def stand_in_gm(code):
    gm_n = STAND_IN["xo_gm_n"] * logistic(GRID, STAND_IN["xo_n_at"] + STAND_IN["xo_n_step"] * code,
                                          STAND_IN["xo_width"])
    gm_p = STAND_IN["xo_gm_p"] * (1 - logistic(GRID, STAND_IN["xo_p_at"], STAND_IN["xo_width"]))
    return gm_n, gm_p


def test_stand_in_best_code_is_where_the_edges_meet():
    ratios = []
    for code in crossover.CODES:
        total = sum(stand_in_gm(code))
        ratios.append(total.max() / total.min())
    assert int(np.argmin(ratios)) == 10
    assert STAND_IN["xo_n_at"] + 10 * STAND_IN["xo_n_step"] == pytest.approx(STAND_IN["xo_p_at"])


@pytest.mark.slow
def test_crossover_deck_on_stand_in_cells(tmp_path):
    case = crossover.Case("tt", "tt", "Typical process", "tt", "typical", (27.0,))
    deck = crossover.deck(case)
    for block, netlist in (("bias", ROOT / "circuits" / "rutlev_bias.sp"), ("input", kit.EXTRACTED)):
        include = f".include {netlist}"
        assert include in deck
        deck = deck.replace(include, f".include {CASES / f'standin_crossover_{block}.sp'}")
    params = " ".join(f"{name}={value}" for name, value in STAND_IN.items())
    deck = deck.replace("\nVSUP ", f"\n.param {params}\nVSUP ", 1)

    output = kit.run(deck, tmp_path, "crossover.sp")
    crossover.check_log(case, output)
    sweeps = {code: crossover.Sweep("stand-in", code,
                                    crossover.load(tmp_path / crossover.data_name(27.0, code, "p")),
                                    crossover.load(tmp_path / crossover.data_name(27.0, code, "m")))
              for code in crossover.CODES}

    edge = STAND_IN["xo_width"] * LN9
    p_at = STAND_IN["xo_p_at"]
    for code, sweep in sweeps.items():
        gm_n, gm_p = stand_in_gm(code)
        n_at = STAND_IN["xo_n_at"] + STAND_IN["xo_n_step"] * code
        edges = {"p_full": p_at - edge, "p_zero": p_at + edge, "n_zero": n_at - edge, "n_full": n_at + edge}
        total = gm_n + gm_p
        assert np.allclose(sweep.gm_n, gm_n, rtol=1e-5, atol=1e-11), f"code {code}"
        assert np.allclose(sweep.gm_p, gm_p, rtol=1e-5, atol=1e-11), f"code {code}"
        assert sweep.ratio == pytest.approx(total.max() / total.min(), rel=1e-4), f"code {code}"
        assert sweep.edges == pytest.approx(edges, abs=2e-3), f"code {code}"
    assert crossover.best_code(sweeps) == 10


def test_reuse_without_an_earlier_run_fails(tmp_path):
    case = crossover.Case("tt", "tt", "Typical process", "tt", "typical", (27.0,))
    with pytest.raises(crossover.CrossoverError, match="no earlier run"):
        crossover.simulate(case, tmp_path, (5,), reuse=True)
