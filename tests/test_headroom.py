import pathlib

import pytest

from sweeps import headroom
from tester import kit

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def device(name, model=NFET, block="XSUM", gate="MIRROR"):
    return headroom.Device((block, name), "rutlev_sum", model, "4", "1", ("D", gate, "S"),
                           ("x1.d", "x1.g", "x1.s"))


def raw(vgs, vds, vdsat, current=10e-6, vth=0.8):
    return (current, vgs, vds, vdsat, vth)


# margin and orientation

def test_nmos_margin_is_vds_minus_vdsat():
    entry = headroom.point(device("XN1"), raw(1.2, 1.0, 0.29, 35e-6))
    assert entry.margin == pytest.approx(0.71)
    assert (entry.current, entry.vgs, entry.vds, entry.vdsat) == pytest.approx((35e-6, 1.2, 1.0, 0.29))
    assert not entry.swapped
    assert headroom.point(device("XN1"), raw(1.2, 0.1, 0.29)).margin == pytest.approx(-0.19)


def test_pmos_margin_is_positive_in_saturation_and_its_values_negative():
    # ngspice gives a PMOS's values with the NMOS sign
    entry = headroom.point(device("XP1", PFET), raw(1.3, 2.3, 0.28, 9.9e-6))
    assert entry.margin == pytest.approx(2.02)
    assert (entry.current, entry.vgs, entry.vds, entry.vdsat) == pytest.approx((-9.9e-6, -1.3, -2.3, -0.28))
    assert headroom.point(device("XP1", PFET), raw(1.3, 0.05, 0.28)).margin == pytest.approx(-0.23)


def test_swapped_drain_and_source_are_turned_around():
    nmos = headroom.point(device("X45"), raw(0.2, -1.0, 0.29))
    assert nmos.swapped
    assert (nmos.vgs, nmos.vds, nmos.margin) == pytest.approx((1.2, 1.0, 0.71))
    pmos = headroom.point(device("X13", PFET), raw(0.3, -0.8, 0.16))
    assert pmos.swapped
    assert (pmos.vgs, pmos.vds, pmos.margin) == pytest.approx((-1.1, -0.8, 0.64))


# worst device of a row

def points(margins):
    return [headroom.point(device(name), raw(1.2, 0.3 + margin, 0.3)) for name, margin in margins]


@pytest.mark.parametrize("margins", [[("XN1", 0.25), ("XN2", 0.05)], [("XN1", 0.05), ("XN2", 0.25)]])
def test_summary_takes_the_smallest_margin_in_either_order(monkeypatch, margins):
    case = headroom.Case("low_tt", 1, "tt", "0 V", headroom.ZERO, "VDD/2", headroom.HALF)
    row = headroom.Row("PD1, PD2", "summing mirror", ("low_tt",), headroom.Select("XSUM", names=("XN1", "XN2")))
    monkeypatch.setattr(headroom, "ROWS", (row,))
    lines = headroom.summary({"low_tt": {"case": case, "points": points(margins)}})
    expected = min(margins, key=lambda item: item[1])[0]
    assert [line["point"].device.name for line in lines] == [f"XSUM.{expected}"]
    assert lines[0]["point"].margin == pytest.approx(0.05)
    assert not lines[0]["met"]
    assert headroom.summary({"low_tt": {"case": case, "points": points(margins)}}, bound=0.04)[0]["met"]


def test_selection_by_kind_and_gate():
    pair = device("X13", PFET, "XIN", "INM")
    tail = device("X7", PFET, "XIN", "VBP")
    select = headroom.Select("XIN", kind="pfet", gates=("INP", "INM"))
    assert select.matches(pair)
    assert not select.matches(tail)
    assert not select.matches(device("X13", NFET, "XIN", "INM"))


def input_device(name, model, nets):
    return headroom.Device(("XIN", name), "rutlev_input", model, "8", "2", nets, ("x1.d", "x1.g", "x1.s"))


def test_selection_by_drain_keeps_the_tail_and_drops_its_replica():
    select = headroom.Select("XIN", kind="pfet", gates=("VBPT",), drains=("PS",))
    assert select.matches(input_device("X7", PFET, ("ps", "vbpt", "pts")))
    assert select.matches(input_device("X8", PFET, ("pts", "vbpt", "ps")))
    assert not select.matches(input_device("X9", PFET, ("vbpt", "vbpt", "ptrs")))


def test_devices_in_triode_by_design_are_named():
    assert "N tail" in headroom.by_design(input_device("X25", NFET, ("t", "vbnt", "VSS")))
    assert "trim switch" in headroom.by_design(input_device("X27", NFET, ("u4", "TRIM2", "t")))
    assert "trim switch" in headroom.by_design(input_device("X103", NFET, ("t", "VDD", "u0")))
    startup = headroom.Device(("XBIAS", "XS1"), "rutlev_bias", NFET, "3", "2", ("SENSE", "VBN", "VSS"),
                              ("x1.d", "x1.g", "x1.s"))
    assert "start-up" in headroom.by_design(startup)
    assert headroom.by_design(input_device("X36", NFET, ("vbnt", "vbnt", "VSS"))) is None
    clamp = headroom.Device(("XOUT", "XKO1"), "rutlev_out", NFET, "1", "0.5", ("O1", "ENB", "VSS"),
                            ("x1.xout.xko1.d", "x1.xout.xko1.g", "x1.xout.xko1.s"))
    assert "EN clamp" in headroom.by_design(clamp)
    switch = headroom.Device(("XOUT", "XSZ"), "rutlev_out", NFET, "8", "0.5", ("ZERO", "EN", "RZ"),
                             ("x1.xout.xsz.d", "x1.xout.xsz.g", "x1.xout.xsz.s"))
    assert "EN switch" in headroom.by_design(switch)
    assert headroom.by_design(input_device("X35", NFET, ("ND1", "INP", "s"))) is None
    assert headroom.by_design(device("XN1")) is None


def test_a_row_without_devices_fails():
    with pytest.raises(headroom.HeadroomError, match="no device"):
        headroom.worst(points([("XN1", 0.2)]), headroom.Select("XOUT", names=("XP1",)))


# ngspice output

KNOWN = headroom.Case("known", 1, "tt", "0 V", headroom.ZERO, "VDD/2", headroom.HALF)
TWO = [device("XN1"), device("XN2")]


def output(lines=None):
    text = ["hr_case known 3.3 1.65 0.0012 0.0012 0.000232 -0.0003"]
    for entry in TWO:
        text.append(f"hr_device known {entry.spice} 3.5E-05 1.14 0.303 0.315 0.72")
    text += [f"hr_node known {node} 0.5" for node in ("x1.d", "x1.g", "x1.s")]
    return "\n".join(lines if lines is not None else text) + "\n"


def test_output_is_read_back():
    parsed = headroom.parse(output(), [KNOWN], TWO)["known"]
    assert parsed["case"]["out"] == pytest.approx(1.65)
    assert parsed["case"]["idd"] == pytest.approx(232e-6)
    assert parsed["devices"][TWO[1].spice] == pytest.approx((35e-6, 1.14, 0.303, 0.315, 0.72))


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1] + lines[2:], "no value"),
    (lambda lines: lines[1:], "no case line"),
    (lambda lines: lines[:-1], "no value"),
    (lambda lines: lines + lines[1:2], "twice"),
    (lambda lines: [lines[0], lines[1].replace("0.303", "0.3.03")] + lines[2:], "unparsable"),
    (lambda lines: [lines[0], lines[1].replace("0.303", "nan")] + lines[2:], "unparsable"),
    (lambda lines: [lines[0], lines[1].rsplit(" ", 1)[0]] + lines[2:], "unparsable"),
    (lambda lines: [lines[0].replace("known", "other")] + lines[1:], "unexpected case"),
])
def test_missing_or_garbled_output_fails(edit, message):
    lines = output().splitlines()
    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.parse(output(edit(lines)), [KNOWN], TWO)


# operating-point checks

GOOD = {"vdd": 3.3, "out": 1.652, "inm": 0.001, "servo": 0.001, "idd": 230e-6, "correction": 0.0}


def test_a_held_operating_point_passes():
    headroom.check_case(KNOWN, GOOD, 3.3)


@pytest.mark.parametrize("change, message", [
    ({"out": 1.665}, "OUT"),
    ({"out": 0.0}, "OUT"),
    ({"idd": 50e-6}, "supply"),
    ({"idd": 900e-6}, "supply"),
    ({"servo": 0.01}, "servo"),
    ({"vdd": 3.27}, "VDD"),
])
def test_an_operating_point_that_is_off_fails(change, message):
    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.check_case(KNOWN, dict(GOOD, **change), 3.3)


def test_out_is_checked_against_its_own_target():
    swing = headroom.Case("swing", 3, "fast_hot", "VDD/2", headroom.HALF, "VDD - 0.25 V", headroom.TOP_OF_SWING)
    headroom.check_case(swing, dict(GOOD, out=3.051), 3.3)
    with pytest.raises(headroom.HeadroomError, match="target 3.0500"):
        headroom.check_case(swing, GOOD, 3.3)


def test_node_voltages_must_agree_with_the_model():
    pmos = headroom.Device(("XOUT", "XP1"), "rutlev_out", PFET, "176", "2", ("OUT", "VBP", "VDD"),
                           ("out", "x1.vbp", "vdd"))
    nodes = {"out": 3.08, "x1.vbp": 2.15, "vdd": 3.33}
    headroom.check_terminals(pmos, raw(1.18, 0.2497, 0.255), nodes)
    with pytest.raises(headroom.HeadroomError, match="vds"):
        headroom.check_terminals(pmos, raw(1.18, -0.2497, -0.255), nodes)
    with pytest.raises(headroom.HeadroomError, match="vgs"):
        headroom.check_terminals(pmos, raw(-1.18, 0.2497, -0.255), nodes)


# netlist reading

def test_devices_are_found_through_blocks_and_includes():
    mos, dummies = headroom.devices(CASES / "headroom_netlist.sp")
    found = {entry.name: entry for entry in mos}
    assert list(found) == ["XB.XP1", "XB.XI1.XM1", "XN2"]
    assert (found["XB.XP1"].kind, found["XB.XP1"].width, found["XB.XP1"].length) == ("pfet", "4", "2")
    assert found["XB.XP1"].nodes == ("x1.net", "inp", "vdd")
    assert found["XB.XI1.XM1"].nodes == ("x1.net", "x1.xb.mid", "0")
    assert found["XB.XI1.XM1"].spice == f"m.x1.xb.xi1.xm1.m{NFET}"
    assert found["XN2"].kind == "native"
    assert [entry.name for entry in dummies] == ["XB.XD1"]


@pytest.mark.parametrize("line, message", [
    ("XQ OUT INP VSS VSS sky130_fd_pr__pfet_01v8 w=1 l=1", "unknown model"),
    ("M1 OUT INP VSS VSS nmos w=1u l=1u", "bare MOS"),
    ("XQ OUT INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1", "d g s b"),
])
def test_an_unreadable_device_fails(tmp_path, line, message):
    path = tmp_path / "circuit.sp"
    path.write_text(f"* case\n.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN\n{line}\n.ends\n")
    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.devices(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(headroom.HeadroomError, match="no netlist"):
        headroom.devices(tmp_path / "circuit.sp")


def test_every_row_finds_its_devices_in_the_buffer(tmp_path):
    mos, dummies = headroom.devices(kit.circuit(tmp_path))
    points = [headroom.point(entry, raw(1.0, 0.5, 0.2)) for entry in mos]
    for row in headroom.ROWS:
        assert headroom.worst(points, row.select)
    blocks = {entry.block for entry in mos}
    assert blocks == {"rutlev_bias", "rutlev_input", "rutlev_sum", "rutlev_out"}
    assert all(entry.block == "rutlev_input" for entry in dummies)


# ngspice

@pytest.mark.slow
def test_ngspice_margins_have_the_known_sign(tmp_path):
    mos, _ = headroom.devices(CASES / "headroom_known.sp")
    deck = "\n".join([
        "* headroom signs", kit.corner_header("tt"), f".include {CASES / 'headroom_known.sp'}",
        "X1 vdd 0 inp inm out trim0 0 0 0 vdd rutlev",
        "VDD vdd 0 3.3", "VINP inp 0 1.2", "VOUT out 0 1.0", "VTRIM0 trim0 0 2.0", "VINM inm 0 3.25",
        ".control", "op", 'echo "hr_case known 3.3 1.65 0 0 0.0002 0"',
        *headroom.readout("known", mos), ".endc", ".end", ""])
    parsed = headroom.parse(kit.run(deck, tmp_path), [KNOWN], mos)["known"]
    found = {}
    for entry in mos:
        headroom.check_terminals(entry, parsed["devices"][entry.spice], parsed["nodes"])
        found[entry.name] = headroom.point(entry, parsed["devices"][entry.spice])
    for name in ("XN", "XNS"):
        assert found[name].margin == pytest.approx(0.71, abs=0.05)
        assert found[name].vds == pytest.approx(1.0, abs=0.005)
        assert found[name].current > 0
    for name in ("XP", "XPS"):
        assert found[name].margin == pytest.approx(-0.23, abs=0.05)
        assert found[name].vds == pytest.approx(-0.05, abs=0.005)
        assert found[name].current < 0
    assert not found["XN"].swapped and found["XNS"].swapped
    assert not found["XP"].swapped and found["XPS"].swapped


@pytest.mark.slow
def test_one_corner_holds_out_and_reads_every_device(tmp_path):
    cases = [case for case in headroom.CASES if case.key == "low_tt"]
    run = headroom.run_corner("tt", cases, 5, tmp_path)
    result = run["results"]["low_tt"]
    assert result["values"]["out"] == pytest.approx(1.65, abs=headroom.OUT_TOLERANCE)
    found = {entry.device.name: entry for entry in result["points"]}
    driver, load = found["XOUT.XN1"], found["XOUT.XP1"]
    assert driver.current > 0 > load.current
    assert driver.current == pytest.approx(-load.current, rel=1e-3)
    assert load.vds < 0 and load.vdsat < 0
    assert load.margin == pytest.approx(abs(load.vds) - abs(load.vdsat))
