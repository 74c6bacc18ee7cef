import math
import os
import pathlib
import subprocess
import sys

import pytest

from tester import kit, trim

ROOT = pathlib.Path(__file__).resolve().parents[1]
CLI = [sys.executable, str(ROOT / "tester" / "trim.py")]
MEAN = 20e6


def row(spread):
    """Three bandwidths around MEAN with the given relative standard deviation."""
    step = spread / math.sqrt(2 / 3)
    return [MEAN * (1 - step), MEAN, MEAN * (1 + step)]


def table(spreads, overrides=None):
    rows = [row(spread) for spread in spreads]
    for code, values in (overrides or {}).items():
        rows[code] = values
    return rows


def flat(rows):
    return [value for values in rows for value in values]


def cli_env(**values):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(values)
    return env


# selection rule

def test_spreads_follow_the_formula():
    spread = trim.spreads(table([0.01 * code for code in range(16)]))
    assert spread == pytest.approx([0.01 * code for code in range(16)], abs=1e-12)


def test_least_spread_at_a_low_code():
    spreads = [0.04] * 16
    spreads[2] = 0.01
    assert trim.choose(table(spreads)) == 2


def test_least_spread_at_a_high_code():
    spreads = [0.04] * 16
    spreads[13] = 0.01
    assert trim.choose(table(spreads)) == 13


def test_tie_goes_to_the_higher_code():
    spreads = [0.05] * 16
    spreads[5] = 0.010
    spreads[9] = 0.014
    assert trim.choose(table(spreads)) == 9


def test_near_tie_just_outside_goes_to_the_least():
    spreads = [0.05] * 16
    spreads[5] = 0.010
    spreads[9] = 0.0151
    assert trim.choose(table(spreads)) == 5


def test_zero_bandwidth_is_never_chosen():
    spreads = [0.05] * 16
    spreads[3] = 0.02
    rows = table(spreads, {7: [MEAN, MEAN, 0.0], 11: [0.0, MEAN, MEAN], 14: [MEAN, -1.0, MEAN]})
    assert trim.spreads(rows)[7] == trim.INVALID
    assert trim.choose(rows) == 3


def test_all_invalid_gives_minus_one():
    rows = [[MEAN, 0.0, MEAN] for _ in range(16)]
    assert trim.choose(rows) == -1


# bandwidth reading

def test_f3db_of_a_first_order_response():
    resistance, capacitance = 1e3, 2e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    freqs = [10 ** (5 + step / 30) for step in range(121)]
    gains = [-10 * math.log10(1 + (f / corner) ** 2) for f in freqs]
    assert trim.f3db(freqs, gains) == pytest.approx(corner, rel=0.01)


def test_f3db_without_a_crossing_is_zero():
    freqs = [10 ** (5 + step / 30) for step in range(121)]
    assert trim.f3db(freqs, [-20.0] * len(freqs)) == 0.0


# parser

def printed(rows, code):
    lines = [f"trim {index} {a:g} {b:g} {c:g} {s:g}"
             for index, ((a, b, c), s) in enumerate(zip(rows, trim.spreads(rows)))]
    return "\n".join(lines + [f"code = {code}"])


def test_parser_reads_a_good_output():
    rows = table([0.01 + 0.001 * code for code in range(16)])
    parsed, code = trim.parse(printed(rows, 0))
    assert code == 0
    assert flat(parsed) == pytest.approx(flat(rows), rel=1e-5)


def test_parser_rejects_a_missing_output():
    with pytest.raises(trim.TrimError):
        trim.parse("")


def test_parser_rejects_a_garbled_output():
    good = printed(table([0.02] * 16), 15)
    with pytest.raises(trim.TrimError):
        trim.parse(good.replace("trim 4 ", "trim 4 x", 1))
    with pytest.raises(trim.TrimError):
        trim.parse(good.replace("trim 6 ", "trim 5 ", 1))
    with pytest.raises(trim.TrimError):
        trim.parse(good.replace("code = 15", ""))
    with pytest.raises(trim.TrimError):
        trim.parse(good + "\nError: no such vector trim_table")


# command line

def test_cli_rejects_an_unknown_corner():
    done = subprocess.run(CLI + ["--corner", "nokit"], env=cli_env(), capture_output=True, text=True)
    assert done.returncode != 0
    assert "nokit" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1


def test_cli_rejects_a_missing_netlist(tmp_path):
    env = cli_env(SIGNOFF_NETLIST=str(tmp_path / "absent.sp"))
    done = subprocess.run(CLI + ["--corner", "tt"], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "absent.sp" in done.stderr


def test_cli_rejects_a_missing_header(tmp_path):
    env = cli_env(SIGNOFF_HEADER=str(tmp_path / "absent.spice"))
    done = subprocess.run(CLI, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "absent.spice" in done.stderr


@pytest.mark.slow
def test_cli_at_tt_with_the_kit_and_with_signoff_files(tmp_path):
    plain = subprocess.run(CLI + ["--corner", "tt", "--workdir", str(tmp_path / "plain")],
                           env=cli_env(), capture_output=True, text=True)
    assert plain.returncode == 0, plain.stderr
    lines = plain.stdout.strip().splitlines()
    assert len(lines) == 19
    assert lines[0] == f"netlist: {kit.VIEW}"
    code = int(lines[-1].removeprefix("code = "))
    assert 0 <= code <= 15

    # sign-off hands over the leaf cells alone, so the parent comes from the project
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt"))
    cells = tmp_path / "cells.spice"
    blocks = [ROOT / "circuits" / f"rutlev_{block}.sp" for block in ("bias", "sum", "out")] + [kit.extracted()]
    cells.write_text("\n".join(block.read_text() for block in blocks))
    env = cli_env(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(tmp_path / "signoff"))
    handed = subprocess.run(CLI, env=env, capture_output=True, text=True)
    assert handed.returncode == 0, handed.stderr
    assert handed.stdout.splitlines()[0] == f"netlist: cells from the sign-off netlist {cells}"
    assert handed.stdout.splitlines()[1:] == plain.stdout.splitlines()[1:]


# ngspice's rule against Python's, on the same tables

def pick_tables():
    unequal = [0.03 + 0.006 * abs(code - 4) for code in range(16)]
    tie = [0.05] * 16
    tie[6], tie[10] = 0.012, 0.0155
    invalid = [0.04] * 16
    invalid[12] = 0.0
    return {
        "unequal": table(unequal),
        "tie": table(tie),
        "invalid": table(invalid, {12: [MEAN, 0.0, MEAN], 2: [MEAN, MEAN, MEAN * 1.01]}),
        "all_invalid": [[0.0, MEAN, MEAN] for _ in range(16)],
    }


@pytest.mark.parametrize("name", sorted(pick_tables()))
def test_trim_pick_agrees_with_python(name, tmp_path):
    rows = [[float(f"{value:.6g}") for value in values] for values in pick_tables()[name]]
    values = " ".join(f"{value:.6g}" for value in flat(rows))

    # batch mode wants a circuit and an analysis, or ngspice exits with an error
    deck = "\n".join([
        f"* trim pick, {name}",
        "Vdummy dummy 0 1",
        "Rdummy dummy 0 1",
        ".control",
        "op",
        f"set trim_bw = ( {values} )",
        ".endc",
        f".include {ROOT / 'benches' / 'trim_pick.inc'}",
        ".control",
        'echo "code = $trim_code"',
        ".endc",
        ".end",
        "",
    ])
    output = kit.run(deck, tmp_path, name="pick.sp")
    parsed, code = trim.parse(output)
    assert flat(parsed) == pytest.approx(flat(rows), rel=1e-6)
    assert code == trim.choose(rows)
    assert ("trim failed" in output) == (code < 0)


def test_pick_tables_have_the_intended_answers():
    answers = {name: trim.choose(rows) for name, rows in pick_tables().items()}
    assert answers == {"unequal": 4, "tie": 10, "invalid": 2, "all_invalid": -1}


# trim.inc end to end on a first-order stand-in

# the slope per code gives code 10 a spread of 0.33 % and code 11 one of 0.65 % at any level spacing
MIDDLE = trim.LEVELS[1]
SPACING = trim.LEVELS[2] - trim.LEVELS[1]
SLOPE = 0.004 / SPACING
DEAD_ABOVE = MIDDLE + SPACING / 2

STAND_IN = f"""
VSUPPLY vdd 0 dc {{vdd}}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {{vdd/2}} ac 1

* code from the trim pins, bandwidth in MHz from the code and the input level
Bcode code 0 V = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / 3.3
Bslope slope 0 V = abs(v(code) - 12) < 0.5 ? 0 : {SLOPE:.6g} * (v(code) - 9)
Bbw bw 0 V = abs(v(code) - 12) < 0.5 && v(vin) > {DEAD_ABOVE:.6g} ? 0.01 : 10 * (1 + v(slope) * (v(vin) - {MIDDLE:.6g}))

* RC low-pass, G = 2 pi C f3db; at DC OUT equals VIN, so AC sees only G
Bload vin out I = 2 * pi * 2e-12 * 1e6 * v(bw) * (v(vin) - v(out))
CL out 0 2p

* 200 uA from the supply, so the stand-in passes trim.inc's operating-point check
RSUPPLY vdd 0 16.5k
"""


def stand_in_bandwidth(code, level):
    """Known f3db in Hz. Code 12 is flat but has no -3 dB point above 100 kHz at the top level."""
    if code == 12:
        return 0.0 if level > DEAD_ABOVE else 10e6
    return 10e6 * (1 + SLOPE * (code - 9) * (level - MIDDLE))


@pytest.mark.slow
def test_trim_inc_on_a_first_order_stand_in(tmp_path):
    deck = "\n".join(["* trim stand-in", kit.header("tt"), STAND_IN,
                      f".include {ROOT / 'benches' / 'trim.inc'}", ".end", ""])
    parsed, code = trim.parse(kit.run(deck, tmp_path, name="stand_in.sp"))
    expected = [[stand_in_bandwidth(row_code, level) for level in trim.LEVELS] for row_code in range(16)]
    for measured, known in zip(parsed, expected):
        assert measured == pytest.approx(known, rel=0.01)

    # 9 is flat, 10 ties with it and wins, 12 would be flat but has a dead level
    assert trim.choose(expected) == 10
    assert code == 10


def test_whole_circuit_needs_the_extracted_stage(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "EXTRACTED", tmp_path / "absent.spice")
    with pytest.raises(kit.KitError, match="make extract"):
        kit.circuit(tmp_path)


# verdict of the trim on the model

GM_LEVELS = [trim.TRIM_VDD * step / 66 for step in range(67)]


def model_trim(monkeypatch, gm, closed=None):
    """trim.py --model with the block sweeps, the fit and the Icarus runs replaced by known printouts."""
    spreads = [0.05] * 16
    spreads[9] = 0.01
    rows = closed or table(spreads)
    values = {f"c_n_{code}": 2.6 - 0.05 * code for code in range(16)}
    monkeypatch.setattr(trim.blocks, "sweep", lambda header, netlist, workdir: None)
    monkeypatch.setattr(trim.fit, "fit_corner", lambda folder: (values, ["fit of a made-up corner"]))
    monkeypatch.setattr(trim.fit, "write_fit", lambda values, path: None)
    monkeypatch.setattr(trim.sim, "compile_model", lambda workdir: pathlib.Path(workdir) / "rutlev_tb.vvp")
    calls = []

    def run_model(vvp, workdir, fit_file, mode, levels, vdd, code=None, name="model"):
        calls.append((mode, code))
        if mode == "closed":
            return [f"closed {row_code} {level:.6f} {freq:.6e} {gain:.8e}"
                    for row_code, row in enumerate(rows) for level, corner in zip(levels, row)
                    for freq, gain in ((0.99 * corner, 0.7107), (1.01 * corner, 0.7036))] + ["rutlev_tb done"]
        return [f"gm {level:.6f} {value:.8e}" for level, value in zip(levels, gm)] + ["rutlev_tb done"]

    monkeypatch.setattr(trim.sim, "run_model", run_model)
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    return calls


def gm_curve(peak, at, floor_at):
    """100 uS at every level but a peak at index at and 95 uS at index floor_at."""
    gm = [100e-6] * len(GM_LEVELS)
    gm[at] = peak
    gm[floor_at] = 95e-6
    return gm


@pytest.mark.parametrize("at, floor_at", [(20, 50), (50, 20)])
def test_model_verdict_passes_just_within_the_limit(monkeypatch, tmp_path, capsys, at, floor_at):
    limit = trim.gm_limit()
    calls = model_trim(monkeypatch, gm_curve(0.99 * limit * 95e-6, at, floor_at))
    assert trim.main(["--model", "--corner", "tt", "--workdir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "code = 9" in printed
    assert f"gm_ratio = {0.99 * limit:.3f}" in printed
    assert "verdict: pass" in printed and "FAIL" not in printed
    assert ("gm", 9) in calls


@pytest.mark.parametrize("at, floor_at", [(20, 50), (50, 20)])
def test_model_verdict_fails_just_above_the_limit(monkeypatch, tmp_path, capsys, at, floor_at):
    limit = trim.gm_limit()
    model_trim(monkeypatch, gm_curve(1.02 * limit * 95e-6, at, floor_at))
    assert trim.main(["--model", "--corner", "tt", "--workdir", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert f"gm_ratio = {1.02 * limit:.3f}" in printed
    assert "verdict: FAIL" in printed


def test_model_limit_is_the_specification_gm_ratio():
    assert trim.gm_limit() == 1.5


@pytest.mark.parametrize("damage", ["missing level", "garbled", "not positive", "no bandwidth"])
def test_model_verdict_with_a_missing_or_garbled_input_fails(monkeypatch, tmp_path, capsys, damage):
    gm = gm_curve(110e-6, 20, 50)
    closed = None
    if damage == "missing level":
        gm = gm[:-1]
    elif damage == "not positive":
        gm[30] = 0.0
    elif damage == "no bandwidth":
        closed = [[MEAN, 0.0, MEAN] for _ in range(16)]
    calls = model_trim(monkeypatch, gm, closed)
    if damage == "garbled":
        run_model = trim.sim.run_model

        def garbled(*args, **kwargs):
            return [line.replace("e-0", "x-0", 1) if line.startswith("gm 1.1") else line
                    for line in run_model(*args, **kwargs)]

        monkeypatch.setattr(trim.sim, "run_model", garbled)
    assert trim.main(["--model", "--corner", "tt", "--workdir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "verdict" not in captured.out
    assert captured.err.startswith("trim: ")
    assert calls


def test_model_verdict_without_the_limit_row_fails(monkeypatch, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gm_ratio_held"\nfigure = "openloop.gm_ratio"\nmax = 2.0\n')
    monkeypatch.setattr(kit, "LIMITS", limits)
    with pytest.raises(trim.TrimError):
        trim.gm_limit()
