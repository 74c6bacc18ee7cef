"""The model's fit, its readers and the model itself on inputs with known answers."""

import math
import pathlib

import numpy as np
import pytest

from model import bench, fit, sim
from tester import kit

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEVELS = np.linspace(0, 3.3, 67)
KNOWN = {
    "g_p": 105e-6, "c_p": 2.19, "w_p": 0.075, "share_p": 0.94, "share_n": 0.99,
    "r0": 1.1e9, "cc": 0.76e-12, "tz": 2.3e-9, "f2": 120e6, "zeta2": 0.8, "gm2": 1.3e-3,
    "fold_p": 200e6, "fold_n": 140e6,
}


def centre_n(code):
    return 2.6 - 0.05 * code


def write_corner(folder, swap=False):
    """Sweep files and logs of a made-up corner whose model values are KNOWN."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stages.log").write_text("vdd_v = 3.3\nidd_a = 0.000229\nstages done\n")
    steered = ["steered 0.5 0.8 1e-15 -2.04e-05", "steered 0.5 -0.8 -1e-15 2.04e-05",
               "steered 2.8 0.8 1.92e-05 -2e-07", "steered 2.8 -0.8 -1.92e-05 2e-07"]
    (folder / "pairs.log").write_text("\n".join(steered + ["pairs done"]) + "\n")
    for code in range(fit.CODES):
        gm_n = fit.logistic(LEVELS, 110e-6, centre_n(code), 0.12, True)
        gm_p = fit.logistic(LEVELS, KNOWN["g_p"] / KNOWN["share_p"], KNOWN["c_p"], KNOWN["w_p"], False)
        if swap:
            gm_n, gm_p = gm_p, gm_n
        for sign, name in ((1, "plus"), (-1, "minus")):
            vd = sign * fit.DELTA
            rows = ["v-sweep i(vnd1) i(vnd2) i(vpd1) i(vpd2) i(vo1)"]
            for level, n, p in zip(LEVELS, gm_n, gm_p):
                o1 = -(KNOWN["share_n"] * n + KNOWN["share_p"] * p) * vd
                rows.append(f"{level:.6e} {1e-5 + n * vd / 2:.12e} {1e-5 - n * vd / 2:.12e} "
                            f"{1e-5 - p * vd / 2:.12e} {1e-5 + p * vd / 2:.12e} {o1:.12e}")
            (folder / f"pairs_{code}_{name}.dat").write_text("\n".join(rows) + "\n")

    freq = np.logspace(0, 9, 181)
    s = 2j * np.pi * freq
    w2 = 2 * np.pi * KNOWN["f2"]
    z = (-KNOWN["r0"] / (1 + s * KNOWN["r0"] * KNOWN["cc"]) * (1 + s * KNOWN["tz"])
         / (1 + 2 * KNOWN["zeta2"] * s / w2 + (s / w2) ** 2))
    rows = ["frequency v(out) v(out)"] + [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(freq, z)]
    (folder / "transimpedance.dat").write_text("\n".join(rows) + "\n")
    rows = ["frequency i(voutb) i(voutb)"] + [f"{f:.6e} {-KNOWN['gm2']:.10e} 0" for f in (1e3, 3e3, 1e4)]
    (folder / "output_gm.dat").write_text("\n".join(rows) + "\n")
    fold_freq = np.logspace(5, 9, 81)
    for pair, names in (("p", "i(vpd1) i(vpd1) i(vpd2) i(vpd2)"), ("n", "i(vnd1) i(vnd1) i(vnd2) i(vnd2)")):
        delivered = -100e-6 / (1 + 1j * fold_freq / KNOWN[f"fold_{pair}"])
        rows = [f"frequency {names} i(vo1) i(vo1)"] + [
            f"{f:.10e} {-5.6e-5:.10e} 0 {5.6e-5:.10e} 0 {d.real:.10e} {d.imag:.10e}"
            for f, d in zip(fold_freq, delivered)]
        (folder / f"fold_{pair}.dat").write_text("\n".join(rows) + "\n")

    o1 = np.linspace(0, 3.3, 331)
    out = 1.65 - 1.5 * np.tanh((o1 - 0.93) / 0.02)
    rows = ["v-sweep v(outs)"] + [f"{a:.6e} {b:.10e}" for a, b in zip(o1, out)]
    (folder / "swing.dat").write_text("\n".join(rows) + "\n")
    return folder


# fit

@pytest.mark.parametrize("rising, centre, width", [(True, 1.9, 0.12), (False, 2.19, 0.075)])
def test_logistic_fit_recovers_known_curve(rising, centre, width):
    curve = fit.logistic(LEVELS, 110e-6, centre, width, rising)
    gain, fitted_centre, fitted_width = fit.fit_logistic(LEVELS, curve, rising)
    assert gain == pytest.approx(110e-6, rel=1e-3)
    assert fitted_centre == pytest.approx(centre, abs=1e-3)
    assert fitted_width == pytest.approx(width, rel=1e-2)


def test_corner_fit_recovers_each_pair_and_the_stages(tmp_path):
    values, report = fit.fit_corner(write_corner(tmp_path))
    assert values["c_p"] == pytest.approx(KNOWN["c_p"], abs=2e-3)
    assert values["w_p"] == pytest.approx(KNOWN["w_p"], rel=2e-2)
    assert values["g_p"] == pytest.approx(KNOWN["g_p"], rel=1e-2)
    for code in (0, 7, 15):
        assert values[f"c_n_{code}"] == pytest.approx(centre_n(code), abs=2e-3)
        assert values[f"g_n_{code}"] == pytest.approx(110e-6 * KNOWN["share_n"], rel=1e-2)
    assert values["cc"] == pytest.approx(KNOWN["cc"], rel=1e-2)
    assert values["r0"] == pytest.approx(KNOWN["r0"], rel=1e-2)
    assert values["f2"] == pytest.approx(KNOWN["f2"], rel=2e-2)
    assert values["zeta2"] == pytest.approx(KNOWN["zeta2"], rel=2e-2)
    tz = values["cc"] * (values["rz"] - 1 / values["gm2"])
    assert tz == pytest.approx(KNOWN["tz"], rel=2e-2)
    assert values["fold_p"] == pytest.approx(KNOWN["fold_p"], rel=1e-2)
    assert values["fold_n"] == pytest.approx(KNOWN["fold_n"], rel=1e-2)
    assert values["i_p"] == pytest.approx(KNOWN["share_p"] * 20.4e-6, rel=1e-3)
    assert values["i_n"] == pytest.approx(KNOWN["share_n"] * 19.2e-6, rel=1e-3)
    assert 0.1 < values["swing_low"] < 0.3 and 0.1 < values["swing_high"] < 0.3
    assert any("worst misfit" in line for line in report)


def test_swapped_pairs_are_not_fitted(tmp_path):
    # a rising curve read as the P pair has no falling edge
    with pytest.raises(fit.FitError):
        fit.fit_corner(write_corner(tmp_path, swap=True))


@pytest.mark.parametrize("damage", ["missing", "garbled", "header", "short"])
def test_missing_or_garbled_sweep_fails(tmp_path, damage):
    folder = write_corner(tmp_path)
    target = folder / "pairs_7_minus.dat"
    lines = target.read_text().splitlines()
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        lines[20] = lines[20].replace("e", "x", 1)
        target.write_text("\n".join(lines) + "\n")
    elif damage == "header":
        target.write_text("\n".join(["v-sweep i(vnd1)"] + lines[1:]) + "\n")
    else:
        target.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(fit.FitError):
        fit.fit_corner(folder)


def test_missing_steered_points_fail(tmp_path):
    folder = write_corner(tmp_path)
    (folder / "pairs.log").write_text("steered 0.5 0.8 1e-15 -2.04e-05\npairs done\n")
    with pytest.raises(fit.FitError):
        fit.fit_corner(folder)


def test_fit_file_lists_every_value(tmp_path):
    values, _ = fit.fit_corner(write_corner(tmp_path))
    fit.write_fit(values, tmp_path / "fit.txt")
    names = [line.split()[0] for line in (tmp_path / "fit.txt").read_text().splitlines()]
    # 16 scalars, 48 per-code values, the gm table's step and 16 codes of 67 levels
    assert len(names) == 64 + 1 + 16 * 67 == len(set(names))
    assert "wake" not in names
    for name in ("c_n_3", "gm_fix_15_66"):
        short = dict(values)
        del short[name]
        with pytest.raises(fit.FitError):
            fit.write_fit(short, tmp_path / "fit.txt")


def test_gm_table_restores_a_shape_that_the_logistics_miss(tmp_path):
    folder = write_corner(tmp_path)
    for path in folder.glob("pairs_9_*.dat"):
        lines = path.read_text().splitlines()
        rows = [lines[0]]
        for line in lines[1:]:
            fields = [float(field) for field in line.split()]
            # 5 % more current into O1 at 2.0 V only
            if abs(fields[0] - 2.0) < 1e-6:
                fields[5] *= 1.05
            rows.append(" ".join(f"{field:.12e}" for field in fields))
        path.write_text("\n".join(rows) + "\n")
    values, _ = fit.fit_corner(folder)
    assert fit.gm_correction(values, 9, 2.0) == pytest.approx(1.05, rel=2e-3)
    assert fit.gm_correction(values, 9, 2.05) == pytest.approx(1.0, rel=2e-3)
    assert fit.gm_correction(values, 8, 2.0) == pytest.approx(1.0, rel=2e-3)
    # halfway between two sweep levels the factor is their mean
    assert fit.gm_correction(values, 9, 2.025) == pytest.approx(
        (values["gm_fix_9_40"] + values["gm_fix_9_41"]) / 2, rel=1e-12)


# readers

def first_order(freq, gain=1e4, pole=2e3):
    return gain / math.sqrt(1 + (freq / pole) ** 2)


def test_unity_crossing_of_a_first_order_response():
    points = [(f, first_order(f)) for f in (25e6, 10e6, 19.5e6, 20.5e6, 15e6)]
    assert sim.crossing(points, 1.0) == pytest.approx(math.sqrt(1e8 - 1) * 2e3, rel=1e-3)


def test_half_power_crossing_of_a_first_order_response():
    points = [(f, first_order(f, 1.0, 25e6)) for f in (30e6, 20e6, 24e6, 26e6)]
    assert sim.crossing(points, sim.HALF_POWER) == pytest.approx(25e6, rel=2e-3)


def test_crossing_that_is_not_bracketed_fails():
    with pytest.raises(sim.SimError):
        sim.crossing([(f, first_order(f)) for f in (10e6, 15e6)], 1.0)


def test_unity_frequencies_read_from_printed_lines():
    lines = [f"response 0.500000 {f:.6e} {first_order(f):.8e}" for f in (10e6, 19e6, 21e6)]
    assert sim.unity_gain_frequencies(lines + ["rutlev_tb done"], [0.5])[0] == pytest.approx(20e6, rel=2e-3)
    with pytest.raises(sim.SimError):
        sim.unity_gain_frequencies(lines, [0.5, 1.0])
    with pytest.raises(sim.SimError):
        sim.unity_gain_frequencies(["response 0.5 1e7 two"], [0.5])


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_error_is_picked_in_either_order(reverse):
    pairs = [(20e6, 20.4e6), (22e6, 20.0e6), (24e6, 24.6e6), (21e6, 21.0e6)]
    if reverse:
        pairs = pairs[::-1]
    index, error = sim.largest_error(pairs)
    assert pairs[index] == (22e6, 20.0e6)
    assert error == pytest.approx(100 * 2 / 22, rel=1e-9)


def test_openloop_reader():
    good = "code = 5\nopenloop level_v gm_us ugb_mhz pm_deg gain_db vos_mv\n" + "".join(
        f"openloop {0.1 * k:g} 100 22.5 83 100 -0.3\n" for k in range(30))
    code, ugb = bench.read_openloop(good)
    assert code == 5 and len(ugb) == 30 and ugb[0.5] == pytest.approx(22.5e6)
    with pytest.raises(bench.BenchError):
        bench.read_openloop(good.replace("code = 5\n", ""))
    with pytest.raises(bench.BenchError):
        bench.read_openloop(good + "openloop 3.1 100 x 83 100 -0.3\n")
    with pytest.raises(bench.BenchError):
        bench.read_openloop(good + "openloop: no figures, an operating point failed its check\n")


# the model in Icarus

def analytic_unity(values, code, level):
    """|A(f)| = 1 of the model's small-signal equations, by bisection on log frequency."""
    tz = values["cc"] * (values["rz"] - 1 / values["gm2"])
    w2 = 2 * math.pi * values["f2"]

    def gain(freq):
        s = 2j * math.pi * freq
        gm = (fit.logistic(level, values["g_p"], values["c_p"], values["w_p"], False) / (1 + s / (2 * math.pi * values["fold_p"]))
              + fit.logistic(level, values[f"g_n_{code}"], values[f"c_n_{code}"], values[f"w_n_{code}"], True)
              / (1 + s / (2 * math.pi * values["fold_n"])))
        return abs(gm * values["r0"] / (1 + s * values["r0"] * values["cc"]) * (1 + s * tz)
                   / (1 + 2 * values["zeta2"] * s / w2 + (s / w2) ** 2))

    low, high = 1e5, 1e9
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    return low


def test_model_follows_its_equations(tmp_path):
    values, _ = fit.fit_corner(write_corner(tmp_path / "corner"))
    fit.write_fit(values, tmp_path / "fit.txt")
    vvp = sim.compile_model(tmp_path)
    levels = [0.3, 2.0, 2.5, 3.2]

    lines = sim.run_model(vvp, tmp_path, tmp_path / "fit.txt", "gm", levels, 3.3, code=7, name="gm")
    for level, value in zip(levels, sim.gm_values(lines, levels)):
        assert value == pytest.approx(fit.model_gm(values, 7, level), rel=1e-6)

    lines = sim.run_model(vvp, tmp_path, tmp_path / "fit.txt", "open", levels, 3.3, code=7, name="open")
    for level, unity in zip(levels, sim.unity_gain_frequencies(lines, levels)):
        assert unity == pytest.approx(analytic_unity(values, 7, level), rel=5e-3)


def test_model_refuses_a_short_fit_file(tmp_path):
    values, _ = fit.fit_corner(write_corner(tmp_path / "corner"))
    fit.write_fit(values, tmp_path / "fit.txt")
    lines = (tmp_path / "fit.txt").read_text().splitlines()
    (tmp_path / "fit.txt").write_text("\n".join(lines[:-1]) + "\n")
    vvp = sim.compile_model(tmp_path)
    with pytest.raises(sim.SimError):
        sim.run_model(vvp, tmp_path, tmp_path / "fit.txt", "gm", [1.0], 3.3, code=7)


def test_model_steps_a_stiff_output_roll_off(tmp_path):
    # a fit of 1.35 GHz with damping 4.2 once ran an explicit step to nan
    values, _ = fit.fit_corner(write_corner(tmp_path / "corner"))
    values.update(f2=1.35e9, zeta2=4.2)
    fit.write_fit(values, tmp_path / "fit.txt")
    vvp = sim.compile_model(tmp_path)
    levels = [0.3, 2.5]
    lines = sim.run_model(vvp, tmp_path, tmp_path / "fit.txt", "open", levels, 3.3, code=7, name="open")
    for level, unity in zip(levels, sim.unity_gain_frequencies(lines, levels)):
        assert unity == pytest.approx(analytic_unity(values, 7, level), rel=5e-3)


def test_model_refuses_an_unstable_output_roll_off(tmp_path):
    values, _ = fit.fit_corner(write_corner(tmp_path / "corner"))
    values.update(zeta2=-0.1)
    fit.write_fit(values, tmp_path / "fit.txt")
    vvp = sim.compile_model(tmp_path)
    with pytest.raises(sim.SimError):
        sim.run_model(vvp, tmp_path, tmp_path / "fit.txt", "gm", [1.0], 3.3, code=7)
    assert "not stable" in (tmp_path / "model.log").read_text()


def test_first_order_roll_off_is_fitted_as_a_stable_section():
    # nearly first order, as at fast_hot, where the free fit put a2 below zero
    freq = np.logspace(0, 9, 181)
    s = 2j * np.pi * freq
    r0, cc, pole = 1.4e9, 0.68e-12, 150e6
    z = -r0 / (1 + s * r0 * cc) / (1 + s / (2 * np.pi * pole))
    stage, misfit = fit.fit_transimpedance(freq, z)
    assert stage["held"] and stage["f2"] > 0 and stage["zeta2"] > 0
    assert misfit < 0.01
    assert stage["r0"] == pytest.approx(r0, rel=1e-3)


# closed-loop bandwidth table

def closed_bandwidth(code, level):
    return 10e6 * (1 + 0.1 * code) * (1 + 0.2 * level)


def closed_lines(levels, codes=16):
    """Two points of a first-order response 1 % either side of each known -3 dB frequency."""
    lines = []
    for code in range(codes):
        for level in levels:
            corner = closed_bandwidth(code, level)
            for freq in (0.99 * corner, 1.01 * corner):
                lines.append(f"closed {code} {level:.6f} {freq:.6e} {first_order(freq, 1.0, corner):.8e}")
    return lines


@pytest.mark.parametrize("reverse", [False, True])
def test_closed_bandwidths_read_every_code_and_level(reverse):
    levels = [1.9, 2.3, 2.7]
    lines = closed_lines(levels)
    if reverse:
        lines = lines[::-1]
    table = sim.closed_bandwidths(lines + ["rutlev_tb done"], levels)
    assert len(table) == 16 and all(len(row) == 3 for row in table)
    for code, row in enumerate(table):
        for level, value in zip(levels, row):
            assert value == pytest.approx(closed_bandwidth(code, level), rel=1e-3)


@pytest.mark.parametrize("damage", ["code", "level", "garbled", "unbracketed"])
def test_closed_bandwidths_with_a_missing_or_garbled_point_fail(damage):
    levels = [1.9, 2.3, 2.7]
    lines = closed_lines(levels)
    if damage == "code":
        lines = [line for line in lines if not line.startswith("closed 12 ")]
    elif damage == "level":
        lines = [line for line in lines if not line.startswith("closed 3 2.300000 ")]
    elif damage == "garbled":
        lines[40] = lines[40].replace("e", "x", 1)
    else:
        # code 5 at 1.9 V: the point above its corner lifted over half power
        assert lines[31].startswith("closed 5 1.900000 ")
        lines[31] = " ".join(lines[31].split()[:4] + ["0.8"])
    with pytest.raises(sim.SimError):
        sim.closed_bandwidths(lines, levels)


# model bench comparison

EDGE_LEVELS = [0.0, 0.1, 0.15, 1.65, 3.15, 3.2, 3.3]


def edge_case(reverse):
    """UGBs with the largest error overall at 1.65 V, larger errors just outside the edges than at them."""
    transistor = [20e6] * len(EDGE_LEVELS)
    model = [20e6 * (1 + error) for error in (0.01, 0.03, 0.05, 0.08, 0.06, -0.02, 0.0)]
    cases = list(zip(EDGE_LEVELS, transistor, model))
    if reverse:
        cases = cases[::-1]
    return [list(column) for column in zip(*cases)]


@pytest.mark.parametrize("reverse", [False, True])
def test_compare_takes_the_edges_within_a_tenth_of_a_volt_of_each_rail(reverse):
    levels, transistor, model = edge_case(reverse)
    rows, (worst_index, worst), (edge_index, edge) = bench.compare(levels, transistor, model, 3.3)
    assert levels[worst_index] == 1.65
    assert worst == pytest.approx(8.0, rel=1e-9)
    # 0.1 V and VDD - 0.1 V count as edges, 0.15 V and VDD - 0.15 V do not
    assert edge == pytest.approx(3.0, rel=1e-9)
    assert [row[3] for row in rows] == pytest.approx([100 * (m / t - 1) for t, m in zip(transistor, model)])


def test_compare_edge_at_the_top_rail():
    levels, transistor, model = edge_case(False)
    model[5] = 20e6 * 0.96
    _, _, (_, edge) = bench.compare(levels, transistor, model, 3.3)
    assert edge == pytest.approx(4.0, rel=1e-9)


def test_compare_with_a_missing_or_bad_value_fails():
    levels, transistor, model = edge_case(False)
    with pytest.raises(bench.BenchError):
        bench.compare(levels, transistor, model[:-1], 3.3)
    with pytest.raises(sim.SimError):
        bench.compare(levels, transistor[:1] + [0.0] + transistor[2:], model, 3.3)
    with pytest.raises(sim.SimError):
        bench.compare(levels, transistor, model[:1] + [math.nan] + model[2:], 3.3)
    # no level within a tenth of a volt of a rail
    with pytest.raises(sim.SimError):
        bench.compare([1.0, 1.65, 2.0], [20e6] * 3, [21e6] * 3, 3.3)


# follower

def follower_log(errors):
    lines = [f"follow {level:g} {level + error:.6g} {error:.6e}" for level, error in errors.items()]
    return "\n".join(lines + ["follower done"]) + "\n"


FOLLOWER = {0.0: 5.4e-3, 0.1: -4.6e-5, 0.3: -5.2e-5, 1.65: 2e-5, 3.0: -6e-6, 3.2: -6.7e-6, 3.3: -1.8e-4}


def test_follower_swing_is_the_output_with_the_input_at_each_rail():
    errors = fit.follower(follower_log(FOLLOWER))
    assert errors[0.1] == pytest.approx(-4.6e-5)
    low, high = fit.follower_swing(errors, 3.3)
    assert low == pytest.approx(5.4e-3, rel=1e-6)
    assert high == pytest.approx(1.8e-4, rel=1e-4)


@pytest.mark.parametrize("damage", ["unfinished", "garbled", "failed", "no rail", "twice"])
def test_follower_with_a_missing_or_garbled_run_fails(damage):
    text = follower_log(FOLLOWER)
    if damage == "unfinished":
        text = text.replace("follower done\n", "")
    elif damage == "garbled":
        text = text.replace("follow 0.3 ", "follow 0.3 x", 1)
    elif damage == "failed":
        text = "follower: operating point off at 0.1 V\n" + text
    elif damage == "no rail":
        text = text.replace("follow 3.3 ", "follow 3.25 ", 1)
    else:
        text = text.replace("follow 0.3 ", "follow 0.1 ", 1)
    with pytest.raises(fit.FitError):
        fit.follower_swing(fit.follower(text), 3.3)


def test_corner_fit_takes_the_swing_from_the_follower(tmp_path):
    folder = write_corner(tmp_path)
    (folder / "follower.log").write_text(follower_log(FOLLOWER))
    values, report = fit.fit_corner(folder)
    assert values["swing_low"] == pytest.approx(5.4e-3, rel=1e-6)
    assert values["swing_high"] == pytest.approx(1.8e-4, rel=1e-4)
    assert any("swing (follower)" in line for line in report)


@pytest.mark.parametrize("reverse", [False, True])
def test_follower_comparison_takes_the_largest_difference(reverse):
    levels = [0.1, 0.3, 3.0, 3.2]
    transistor = [0.1 - 4e-5, 0.3 - 5e-5, 3.0 - 6e-6, 3.2 - 7e-6]
    model = [0.1 + 1.2e-3, 0.3 + 3e-6, 3.0 - 1.5e-3, 3.2 - 3e-6]
    if reverse:
        levels, transistor, model = levels[::-1], transistor[::-1], model[::-1]
    rows, worst = bench.follow_compare(levels, transistor, model)
    assert worst == pytest.approx(1.494, rel=1e-6)
    for (level, t_mv, m_mv, difference), t, m in zip(rows, transistor, model):
        assert t_mv == pytest.approx(1e3 * (t - level), abs=1e-9)
        assert difference == pytest.approx(1e3 * (m - t), abs=1e-9) == pytest.approx(m_mv - t_mv, abs=1e-9)


def test_follower_comparison_with_a_missing_value_fails():
    with pytest.raises(bench.BenchError):
        bench.follow_compare([0.1, 0.3], [0.1], [0.1, 0.3])
    with pytest.raises(bench.BenchError):
        bench.follow_compare([0.1], [0.1], [math.nan])


def test_follower_levels_are_named_from_each_rail():
    assert bench.follow_levels(3.27) == [("0v1", 0.1), ("0v3", 0.3),
                                         ("vdd_less_0v3", pytest.approx(2.97)), ("vdd_less_0v1", pytest.approx(3.17))]


def test_model_follower_reaches_the_fitted_swing(tmp_path):
    folder = write_corner(tmp_path / "corner")
    (folder / "follower.log").write_text(follower_log(FOLLOWER))
    values, _ = fit.fit_corner(folder)
    fit.write_fit(values, tmp_path / "fit.txt")
    vvp = sim.compile_model(tmp_path)
    levels = [0.0, 0.1, 3.2, 3.3]
    lines = sim.run_model(vvp, tmp_path, tmp_path / "fit.txt", "follow", levels, 3.3, code=7, name="follow")
    out = sim.follower_outputs(lines, levels)
    assert out[0] == pytest.approx(5.4e-3, abs=1e-6)
    assert out[1] == pytest.approx(0.1, abs=1e-4)
    assert out[2] == pytest.approx(3.2, abs=1e-4)
    assert out[3] == pytest.approx(3.3 - 1.8e-4, abs=1e-6)
    with pytest.raises(sim.SimError):
        sim.follower_outputs(lines, levels + [1.0])


# EN

ENABLE_LOG = "wake-up at 0.3 V after 1e-6 s low: 2.2 us, OUT 0.3 V\nwake_us = 2.35\n"


def test_wake_time_from_the_enable_bench():
    assert fit.wake_time(ENABLE_LOG) == pytest.approx(2.35e-6)
    for text in ("", ENABLE_LOG.replace("2.35", "two"), ENABLE_LOG + "wake_us = 3\n",
                 "enable: no figures, a case was not sane\n" + ENABLE_LOG):
        with pytest.raises(fit.FitError):
            fit.wake_time(text)


def enabled_fit(tmp_path, wake):
    folder = write_corner(tmp_path / "corner")
    (folder / "follower.log").write_text(follower_log(FOLLOWER))
    if wake is not None:
        (folder / "enable.log").write_text(f"wake_us = {wake}\n")
    values, _ = fit.fit_corner(folder)
    fit.write_fit(values, tmp_path / "fit.txt")
    return values


def test_model_sleeps_with_en_low_and_wakes_after_the_fitted_time(tmp_path):
    values = enabled_fit(tmp_path, 3.0)
    assert (tmp_path / "fit.txt").read_text().splitlines()[-1] == "wake 3e-06"
    vvp = sim.compile_model(tmp_path)
    lines = sim.run_model(vvp, tmp_path, tmp_path / "fit.txt", "enable", [1.0, 1.01], 3.3, code=7)
    out, idd, wake = sim.wake_up(lines)
    assert idd == 0.0
    assert out == pytest.approx(1.0, abs=1e-4)
    # held for 3 us, then a 10 mV step that settles to 1 mV within a fraction of a microsecond
    assert 3.0e-6 <= wake < 3.3e-6
    assert values["idd"] > 0


def test_model_without_a_wake_time_stops_when_en_rises(tmp_path):
    enabled_fit(tmp_path, None)
    assert "wake" not in (tmp_path / "fit.txt").read_text()
    vvp = sim.compile_model(tmp_path)
    lines = sim.run_model(vvp, tmp_path, tmp_path / "fit.txt", "gm", [1.0], 3.3, code=7, name="awake")
    assert sim.gm_values(lines, [1.0])[0] > 0
    with pytest.raises(sim.SimError):
        sim.run_model(vvp, tmp_path, tmp_path / "fit.txt", "enable", [1.0, 1.01], 3.3, code=7)
    assert "no wake time" in (tmp_path / "model.log").read_text()


def test_enable_readers_refuse_a_missing_line():
    with pytest.raises(sim.SimError):
        sim.wake_up(["asleep 1.01 1.0 0.0"])
    with pytest.raises(sim.SimError):
        sim.wake_up(["asleep 1.01 1.0 0.0", "awake 1.01 soon"])


# follower deck on a stand-in

def run_follower(tmp_path, stand_in, params):
    deck = kit.bench(ROOT / "model" / "follower.sp", kit.header("tt"), {**bench.trim_bits(9), **params},
                     replace={"../circuits/rutlev.sp": ROOT / "tests" / "cases" / f"standin_{stand_in}.sp"})
    return kit.run(deck, tmp_path, "follower.sp")


@pytest.mark.slow
def test_follower_deck_reads_offset_and_limits(tmp_path):
    output = run_follower(tmp_path, "follower",
                          {"fo_offset": 0.4e-3, "fo_low": 6e-3, "fo_high": 2e-3, "fo_rsupply": 16.5e3})
    errors = fit.follower(output)
    assert len(errors) == 31 + 6 + 31
    for level in (0.1, 0.3, 3.0, 3.2):
        assert errors[level] == pytest.approx(0.4e-3, abs=1e-7)
    assert fit.follower_swing(errors, 3.3) == pytest.approx((6e-3, 2e-3), abs=1e-7)


@pytest.mark.slow
def test_follower_deck_fails_on_a_dead_buffer(tmp_path):
    # the dead stand-in draws its current but holds OUT at VSS, so the top limit is the whole supply
    errors = fit.follower(run_follower(tmp_path, "dead", {}))
    assert errors[3.2] == pytest.approx(-3.2, abs=1e-3)
    with pytest.raises(fit.FitError):
        fit.follower_swing(errors, 3.3)


@pytest.mark.slow
def test_follower_deck_refuses_a_supply_current_out_of_range(tmp_path):
    output = run_follower(tmp_path, "follower",
                          {"fo_offset": 0.0, "fo_low": 6e-3, "fo_high": 2e-3, "fo_rsupply": 1e3})
    assert "follower: operating point off" in output
    with pytest.raises(fit.FitError):
        fit.follower(output)
