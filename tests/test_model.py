"""The model's fit, its readers and the model itself on inputs with known answers."""

import math
import pathlib

import numpy as np
import pytest

from model import bench, fit, sim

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
    assert len(names) == 64 == len(set(names))
    del values["c_n_3"]
    with pytest.raises(fit.FitError):
        fit.write_fit(values, tmp_path / "fit.txt")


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
