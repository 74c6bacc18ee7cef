import math

import numpy as np
import pytest

from sweeps import characterise
from sweeps.characterise import CharacteriseError

FREQUENCY = np.logspace(1, 6, 101)
SWITCH = "onoise.m.x1.xin.x61.msky130_fd_pr__nfet_g5v0d10v5"
PAIR = "onoise.m.x1.xin.x5.msky130_fd_pr__pfet_g5v0d10v5"
RESISTOR = "onoise_r.x1.xbias.xr1.r0"


def write_raw(path, columns):
    """An ASCII raw file as ngspice writes it, from a dict of name to values."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.10e}")
        lines += [f"\t{columns[name][point]:.10e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_columns(switch_power=-4e-18):
    """Output densities with known parts: a 1/f pair, a flat resistor and a switch whose channel noise is negative."""
    pair_flicker = np.sqrt(1e-12 / FREQUENCY)
    pair_thermal = np.full_like(FREQUENCY, 3e-8)
    resistor = np.full_like(FREQUENCY, 2e-8)
    switch_flicker = np.full_like(FREQUENCY, 1e-9)
    switch_channel = np.full_like(FREQUENCY, switch_power)
    total = pair_flicker ** 2 + pair_thermal ** 2 + resistor ** 2 + switch_flicker ** 2 + switch_channel
    with np.errstate(invalid="ignore"):
        columns = {
            "frequency": FREQUENCY,
            "inoise_spectrum": np.sqrt(total),
            "onoise_spectrum": np.sqrt(total),
            PAIR: np.sqrt(pair_flicker ** 2 + pair_thermal ** 2),
            PAIR + ".1overf": pair_flicker,
            PAIR + ".id": pair_thermal,
            RESISTOR: resistor,
            RESISTOR + "_thermal": resistor,
            SWITCH: np.sqrt(switch_flicker ** 2 + switch_channel),
            SWITCH + ".1overf": switch_flicker,
            SWITCH + ".id": np.sqrt(switch_channel),
        }
    expected = np.sqrt(pair_flicker ** 2 + pair_thermal ** 2 + resistor ** 2 + switch_flicker ** 2)
    return columns, expected


# figures

def test_figures_are_read():
    found = characterise.figures("code = 5\nnoise_low_1k_kit_nv = 414.4\nsome text\n")
    assert found == {"code": 5.0, "noise_low_1k_kit_nv": 414.4}


@pytest.mark.parametrize("text, message", [
    ("swing_out_at_0v = \n", "garbled"),
    ("swing_out_at_0v = abc\n", "garbled"),
    ("code = 5\ncode = 6\n", "twice"),
])
def test_garbled_figures_fail(text, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.figures(text)


def test_missing_and_nan_figures_fail():
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.need({"a": 1.0}, ["a", "b"])
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.need({"a": float("nan")}, ["a"])
    assert math.isnan(characterise.need({"a": float("nan")}, ["a"], finite=False)[0])


# noise

def test_flat_density_integrates_to_its_bandwidth():
    density = np.full_like(FREQUENCY, 10e-9)
    expected = 10e-9 * math.sqrt(1e6 - 10)
    assert characterise.integrate(FREQUENCY, density, 10, 1e6) == pytest.approx(expected, rel=2e-3)


def test_flicker_density_integrates_to_its_log_span():
    density = np.sqrt(1e-12 / FREQUENCY)
    expected = math.sqrt(1e-12 * math.log(1e5))
    assert characterise.integrate(FREQUENCY, density, 10, 1e6) == pytest.approx(expected, rel=1e-9)


def test_integration_band_must_lie_in_the_sweep():
    with pytest.raises(CharacteriseError, match="does not cover"):
        characterise.integrate(FREQUENCY, np.ones_like(FREQUENCY), 1, 1e6)
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.integrate(FREQUENCY, np.full_like(FREQUENCY, np.nan), 10, 1e6)


def test_spot_interpolates_a_power_law():
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert characterise.spot(FREQUENCY, density, 2000.0) == pytest.approx(1e-6 / math.sqrt(2000), rel=1e-9)
    with pytest.raises(CharacteriseError, match="outside"):
        characterise.spot(FREQUENCY, density, 5.0)


def test_switch_channel_noise_is_taken_as_zero(tmp_path):
    columns, expected = noise_columns()
    names, data = characterise.read_raw(write_raw(tmp_path / "noise.raw", columns))
    frequency, kit_out, kit_in, stated, switch_part = characterise.noise_split(names, data, {"x61"})
    assert stated == pytest.approx(expected, rel=1e-8)
    assert switch_part == pytest.approx(np.full_like(FREQUENCY, -4e-18), rel=1e-4, abs=1e-22)
    assert np.all(kit_out < stated)


def test_positive_switch_channel_noise_is_kept(tmp_path):
    columns, expected = noise_columns(switch_power=4e-18)
    names, data = characterise.read_raw(write_raw(tmp_path / "noise.raw", columns))
    stated = characterise.noise_split(names, data, {"x61"})[3]
    assert stated == pytest.approx(np.sqrt(expected ** 2 + 4e-18), rel=1e-8)


def test_nan_outside_the_switches_fails(tmp_path):
    columns, _ = noise_columns()
    names, data = characterise.read_raw(write_raw(tmp_path / "noise.raw", columns))
    with pytest.raises(CharacteriseError, match="no trim switch"):
        characterise.noise_split(names, data, {"x62"})


def test_enable_switch_channel_noise_is_taken_as_zero(tmp_path):
    columns, expected = noise_columns()
    inverter = "onoise.m.x1.xbias.xenn.msky130_fd_pr__nfet_g5v0d10v5"
    flicker = np.full_like(FREQUENCY, 2e-9)
    with np.errstate(invalid="ignore"):
        columns.update({inverter: np.sqrt(flicker ** 2 - 1e-17), inverter + ".1overf": flicker,
                        inverter + ".id": np.sqrt(np.full_like(FREQUENCY, -1e-17))})
    names, data = characterise.read_raw(write_raw(tmp_path / "noise.raw", columns))
    stated = characterise.noise_split(names, data, {"x61"}, {"xbias.xenn"})[3]
    assert stated == pytest.approx(np.sqrt(expected ** 2 + flicker ** 2), rel=1e-8)

    # the same device in another block is no switch
    with pytest.raises(CharacteriseError, match="xbias.xenn.* no trim switch"):
        characterise.noise_split(names, data, {"x61"}, {"xout.xenn"})


def test_enable_switches_are_the_nmos_on_en():
    bias = """.subckt rutlev_bias VDD VSS EN VBN VBP VCN VCP ENB
XENP ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XENN ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XKBN VBN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends rutlev_bias
XOTHER A EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
"""
    out = """.subckt rutlev_out VDD VSS O1 VBN EN ENB OUT
XSZ ZERO EN RZ VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
.ends rutlev_out
"""
    assert characterise.enable_switch_names({"rutlev_bias": bias, "rutlev_out": out}) == {"xbias.xenn", "xout.xsz"}
    with pytest.raises(CharacteriseError, match="no NMOS with its gate on EN"):
        characterise.enable_switch_names({"rutlev_bias": bias.replace(" EN VSS", " ENB VSS")})


def test_enable_switches_of_the_circuit():
    texts = {block: (characterise.ROOT / "circuits" / f"{block}.sp").read_text()
             for block in characterise.ENABLE_BLOCKS}
    assert {"xbias.xenn", "xout.xsz"} <= characterise.enable_switch_names(texts)


def test_garbled_raw_files_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.read_raw(tmp_path / "none.raw")
    columns, _ = noise_columns()
    path = write_raw(tmp_path / "noise.raw", columns)
    path.write_text(path.read_text().replace("No. Points: 101", "No. Points: 102"))
    with pytest.raises(CharacteriseError, match="garbled"):
        characterise.read_raw(path)


def test_switches_are_found_in_the_input_stage():
    netlist = """.subckt rutlev_input VDD VSS
X0 t TRIM3 n1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.1 pd=4.55 as=2.2 ps=9.1 w=4 l=0.5
X1 s INP t VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=1
.ends
.subckt other A
X2 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends
"""
    assert characterise.switch_names(netlist) == {"x0"}
    with pytest.raises(CharacteriseError, match="no trim switch"):
        characterise.switch_names(".subckt rutlev_input A\n.ends\n")


# rejection

def test_rejection_is_the_differential_gain_over_the_other():
    found = {"rejection_low_diff_1hz_db": 100.0, "rejection_low_cm_1hz_db": 4.0,
             "rejection_low_supply_1hz_db": 10.0, "rejection_low_diff_100k_db": 46.0,
             "rejection_low_cm_100k_db": -45.0, "rejection_low_supply_100k_db": -40.0}
    result = characterise.rejection(found, "low")
    assert result == {"cmrr_1hz_db": 96.0, "psrr_1hz_db": 90.0, "cmrr_100k_db": 91.0, "psrr_100k_db": 86.0}
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.rejection(found, "high")


# swing

def gain_rows(low_knee=0.2, high_knee=3.05, slope=200.0, flat=110.0):
    """Levels as the swing bench runs them, with a flat gain that falls by slope dB a volt past each knee."""
    rows = []
    levels = [0.005, 0.01] + [0.02 * step for step in range(1, 26)] + [1.65]
    levels += [3.3 - 0.02 * step for step in range(25, 0, -1)] + [3.29, 3.295]
    for level in levels:
        fall = slope * (max(0.0, low_knee - level) + max(0.0, level - high_knee))
        rows.append((level, level + 1e-5, flat - fall))
    return rows


def test_swing_has_its_known_edges():
    # 45 dB of fall at 400 dB a volt is 0.1125 V past each knee; OUT sits 10 uV above the level
    low, high = characterise.swing(gain_rows(slope=400.0), 1.65)
    assert low == pytest.approx(0.2 - 45 / 400 + 1e-5, abs=1e-6)
    assert high == pytest.approx(3.05 + 45 / 400 + 1e-5, abs=1e-6)


def test_swing_reads_the_same_in_any_order():
    rows = gain_rows(slope=400.0)
    assert characterise.swing(rows[::-1], 1.65) == characterise.swing(rows, 1.65)


def test_swing_that_never_falls_is_the_last_level():
    assert characterise.swing(gain_rows(slope=0.0), 1.65) == pytest.approx((0.005 + 1e-5, 3.295 + 1e-5))


def test_swing_rows_read_what_the_bench_prints():
    text = "swing level_v out_v gain_db\nswing 0.02 0.0201 42.5\nswing 1.65 1.65 112.25\ncode = 6\n"
    assert characterise.swing_rows(text) == [(0.02, 0.0201, 42.5), (1.65, 1.65, 112.25)]


@pytest.mark.parametrize("text, reason", [
    ("swing 0.02 0.0201\n", "garbled"),
    ("swing 0.02 abc 42\n", "garbled"),
])
def test_garbled_swing_line_fails(text, reason):
    with pytest.raises(CharacteriseError, match=reason):
        characterise.swing_rows(text)


def test_garbled_swing_fails():
    rows = gain_rows(slope=400.0)
    with pytest.raises(CharacteriseError, match="too few"):
        characterise.swing(rows[:3], 1.65)
    broken = list(rows)
    broken[3] = (broken[3][0], broken[3][1], float("nan"))
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.swing(broken, 1.65)
    with pytest.raises(CharacteriseError, match="no level near"):
        characterise.swing([row for row in rows if abs(row[0] - 1.65) > 0.1], 1.65)
    with pytest.raises(CharacteriseError, match="below 65"):
        characterise.swing(gain_rows(flat=60.0, slope=0.0), 1.65)


# slew and settling

TIME = np.linspace(0, 4e-6, 40001)


def ramp(start, first, final, rate):
    """A linear ramp at rate V/us from first to final, starting at start."""
    sign = 1 if final > first else -1
    return np.clip(first + sign * rate * 1e6 * np.clip(TIME - start, 0, None), min(first, final), max(first, final))


def test_slew_of_known_ramps():
    rise = ramp(1.01e-6, 0.3, 3.0, 30.0)
    fall = ramp(1.01e-6, 3.0, 0.3, 20.0)
    assert characterise.slew(TIME, rise, 1e-6, 2e-6, rising=True) == pytest.approx(30.0, rel=1e-3)
    assert characterise.slew(TIME, fall, 1e-6, 2e-6, rising=False) == pytest.approx(20.0, rel=1e-3)


def test_slew_refuses_a_swapped_edge():
    rise = ramp(1.01e-6, 0.3, 3.0, 30.0)
    with pytest.raises(CharacteriseError, match="no fall"):
        characterise.slew(TIME, rise, 1e-6, 2e-6, rising=False)
    with pytest.raises(CharacteriseError, match="no rise"):
        characterise.slew(TIME, np.full_like(TIME, 1.0), 1e-6, 2e-6, rising=True)


def test_settling_of_an_exponential():
    tau = 10e-9
    wave = np.where(TIME < 3e-6, 0.3, 0.8 - 0.5 * np.exp(-(TIME - 3e-6) / tau))
    expected = 1e9 * tau * math.log(0.5 / 0.5e-3)
    assert characterise.settling(TIME, wave, 3e-6, 4e-6) == pytest.approx(expected, abs=0.2)


def test_settling_needs_a_step_that_settles():
    with pytest.raises(CharacteriseError, match="never left"):
        characterise.settling(TIME, np.full_like(TIME, 0.3), 3e-6, 4e-6)
    with pytest.raises(CharacteriseError, match="never settled"):
        characterise.settling(TIME, np.where(TIME < 3e-6, 0.3, 0.3 + 1e6 * (TIME - 3e-6)), 3e-6, 4e-6)


def test_waveform_files_must_be_whole(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.read_wave(tmp_path / "none.txt", 2)
    path = tmp_path / "slew.txt"
    path.write_text("\n".join(f"{t:e} 0.3 {t:e} 0.3" for t in TIME[:200]) + "\n")
    with pytest.raises(CharacteriseError, match="is not 1 waveforms"):
        characterise.read_wave(path, 1)
    path.write_text("0 0.3 0 x\n")
    with pytest.raises(CharacteriseError, match="garbled"):
        characterise.read_wave(path, 2)


# tester commands

def test_trim_commands_follow_the_corner():
    assert characterise.trim_command("slow_cold") == [
        "tester/trim.py", "--corner", "ss", "--res", "high", "--cap", "high", "--temp", "0", "--vdd", "3.27"]
    assert characterise.trim_command("tt", model=True) == ["tester/trim.py", "--model", "--corner", "tt"]


def test_negative_switches_are_counted(tmp_path):
    columns, _ = noise_columns()
    names, data = characterise.read_raw(write_raw(tmp_path / "noise.raw", columns))
    assert characterise.negative_switches(names, data, {"x61", "x62"}) == ["x61"]
    columns, _ = noise_columns(switch_power=4e-18)
    names, data = characterise.read_raw(write_raw(tmp_path / "noise.raw", columns))
    assert characterise.negative_switches(names, data, {"x61"}) == []


def test_crossings_that_are_corners_run_once():
    conditions = characterise.corner_conditions()
    assert ("ss", "low", 27, 3.3) in conditions and ("ff", "typical", 70, 3.27) in conditions
    assert ("sf", "typical", 0, 3.3) not in conditions


# load capacitance

LOADS = (2.0, 3.0, 4.0, 5.0, 6.0)


def load_rows(levels=5, slope=5.0, dip_at=1.7, dip=2.0):
    """Phase margin of 80 deg at 0 pF, falling by slope a pF, and dip deg lower at one level."""
    rows = []
    for load in LOADS:
        for index in range(levels):
            level = dip_at if index == 0 else 0.5 * index
            phase = 80.0 - slope * load - (dip if level == dip_at else 0.0)
            rows.append((level, load, 20.0, phase))
    return rows


def test_largest_load_is_interpolated_on_the_least_margin():
    # 78 - 5 CL = 55 at 4.6 pF, set by the level with the dip
    found, table = characterise.largest_load(load_rows(), 5)
    assert found == pytest.approx(4.6)
    assert [entry["load_pf"] for entry in table] == list(LOADS)
    assert table[0] == {"load_pf": 2.0, "pm_deg": 68.0, "level_v": 1.7}
    assert characterise.largest_load(load_rows()[::-1], 5)[0] == pytest.approx(4.6)


def test_largest_load_must_lie_inside_the_sweep():
    with pytest.raises(CharacteriseError, match="up to the largest load"):
        characterise.largest_load(load_rows(slope=1.0), 5)
    with pytest.raises(CharacteriseError, match="smallest load"):
        characterise.largest_load(load_rows(slope=12.0), 5)


def test_load_rows_must_be_whole():
    with pytest.raises(CharacteriseError, match="not 6 levels"):
        characterise.largest_load(load_rows(), 6)
    rows = load_rows()
    rows[3] = (rows[3][0], rows[3][1], 0.0, rows[3][3])
    with pytest.raises(CharacteriseError, match="no unity-gain frequency"):
        characterise.largest_load(rows, 5)
    rows[3] = (rows[3][0], rows[3][1], 20.0, float("nan"))
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.largest_load(rows, 5)
    with pytest.raises(CharacteriseError, match="too few"):
        characterise.largest_load([row for row in load_rows() if row[1] == 2.0], 5)


def test_load_rows_read_what_the_bench_prints():
    text = "load level_v cl_pf ugb_mhz pm_deg\nload 0.1 2 20.55 72.39\nload_levels = 34\nload 0.1 2.5 20.09 68.9\n"
    assert characterise.load_rows(text) == [(0.1, 2.0, 20.55, 72.39), (0.1, 2.5, 20.09, 68.9)]
    with pytest.raises(CharacteriseError, match="garbled"):
        characterise.load_rows("load 0.1 2 abc 72\n")
    with pytest.raises(CharacteriseError, match="garbled"):
        characterise.load_rows("load 0.1 2 20.55\n")


def test_corner_decks_are_inputs():
    for deck in characterise.CORNER_DECKS:
        assert f"benches/{deck}.sp" in characterise.INPUTS


def test_glitch_levels_read_what_the_bench_prints():
    text = "code = 6\nglitch at 0.5 V: 1.9288 mV\nglitch at 2.8 V: 33.848 mV\nglitch_mv = 33.848\n"
    assert characterise.glitch_levels(text) == [(0.5, 1.9288), (2.8, 33.848)]
    for line in ("glitch at 0.5 V: nan mV\n", "glitch at 0.5 V 1.9 mV\n", "glitch at 0.5 V: x mV\n"):
        with pytest.raises(CharacteriseError, match="garbled"):
            characterise.glitch_levels(line)
