import math
import pathlib
import re

import pytest

from sweeps import offset_shares
from tester import kit

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LEVELS = {"low": 0.5, "high": 2.8}

GOOD = """Circuit: * rutlev input offset, mismatch on pairs, seed 7
offset 0.5 -4.98488
offset 2.8 2.59025
"""


def write(tmp_path, text, name="offset.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def case():
    lines = offset_shares.logical_lines((CASES / "offset_groups.sp").read_text())
    devices, ports = offset_shares.read_netlist(lines)
    return lines, devices, ports


def members(membership, group):
    return sorted(name.upper() for (_, name), owner in membership.items() if owner == group)


# statistics

def test_sigma_is_the_sample_deviation():
    values = [2, 4, 4, 4, 5, 5, 7, 9]
    assert offset_shares.sigma(values) == pytest.approx(math.sqrt(32 / 7), rel=1e-12)


def test_sigma_needs_two_samples():
    with pytest.raises(offset_shares.OffsetError, match="two samples"):
        offset_shares.sigma([1.5])


def test_rss_known_answers():
    assert offset_shares.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert offset_shares.rss([1.0, 2.0, 2.0]) == pytest.approx(3.0)
    assert offset_shares.rss([-3.0, 4.0]) == pytest.approx(5.0)


def test_summary_keeps_sign_and_level():
    results = {"pairs": [{"low": -1.0, "high": 4.0}, {"low": -3.0, "high": 8.0}, {"low": -5.0, "high": 6.0}]}
    table = offset_shares.summarise(results, ["pairs"])
    assert table["pairs"]["low"] == pytest.approx((-3.0, 2.0))
    assert table["pairs"]["high"] == pytest.approx((6.0, 2.0))


def test_equal_samples_fail():
    results = {"mirror": [{"low": 1.0, "high": 2.0}, {"low": 1.0, "high": 3.0}]}
    with pytest.raises(offset_shares.OffsetError, match="same offset"):
        offset_shares.summarise(results, ["mirror"])


def test_residual_is_the_departure_from_a_linear_sum():
    nominal = {"low": 1.0, "high": -2.0}
    parts = {"a": [(0.5, 1.0), (-1.5, 2.0)], "b": [(2.0, -0.5), (1.0, 0.25)]}
    departures = [(0.3, -0.1), (-0.4, 0.2)]
    results = {group: [{"low": nominal["low"] + low, "high": nominal["high"] + high} for low, high in values]
               for group, values in parts.items()}
    results[offset_shares.TOTAL] = [
        {level: nominal[level] + sum(parts[group][index][column] for group in parts) + departures[index][column]
         for column, level in enumerate(("low", "high"))}
        for index in range(2)]
    found = offset_shares.residual(results, ["a", "b"], nominal)
    assert found["low"] == pytest.approx(math.sqrt((0.3 ** 2 + 0.4 ** 2) / 2))
    assert found["high"] == pytest.approx(math.sqrt((0.1 ** 2 + 0.2 ** 2) / 2))


# run logs

def test_reads_both_levels(tmp_path):
    assert offset_shares.read_log(write(tmp_path, GOOD), LEVELS) == {"low": -4.98488, "high": 2.59025}


def test_missing_log_fails(tmp_path):
    with pytest.raises(offset_shares.OffsetError, match="missing"):
        offset_shares.read_log(tmp_path / "offset.log", LEVELS)


@pytest.mark.parametrize("text, reason", [
    (GOOD.replace("-4.98488", "-4.98.488"), "garbled"),
    (GOOD.replace("offset 2.8 2.59025", "offset 2.8"), "garbled"),
    (GOOD.replace("offset 2.8 2.59025\n", ""), "no offset at 2.8"),
    (GOOD.replace("offset 0.5 -4.98488\n", ""), "no offset at 0.5"),
    (GOOD + "offset 0.5 -1.0\n", "twice"),
    (GOOD.replace("offset 2.8", "offset 2.9"), "not a level"),
    (GOOD.replace("offset 0.5 -4.98488", "offset: operating point off at 0.5 V"), "operating point off"),
    ("", "no offset"),
])
def test_bad_log_fails(tmp_path, text, reason):
    with pytest.raises(offset_shares.OffsetError, match=reason):
        offset_shares.read_log(write(tmp_path, text), LEVELS)


# deck pieces

def test_trim_pins_follow_the_code():
    assert offset_shares.trim_voltages(5, 3.3) == [3.3, 0, 3.3, 0]
    assert offset_shares.trim_voltages(10, 3.3) == [0, 3.3, 0, 3.3]
    for code in (-1, 16):
        with pytest.raises(offset_shares.OffsetError, match="not a trim code"):
            offset_shares.trim_voltages(code, 3.3)


def test_header_switches_mismatch_on_once():
    header = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 mismatch_factor=1\n"
    assert offset_shares.mismatch_header(header) == ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 mismatch_factor=1\n"
    assert "mismatch_factor=0" in offset_shares.without_mismatch(header)
    with pytest.raises(offset_shares.OffsetError, match="exactly once"):
        offset_shares.mismatch_header(".param MC_PR_SWITCH=0\n")


# groups

def test_groups_of_the_case():
    _, devices, ports = case()
    membership = offset_shares.assign(devices, ports)
    assert members(membership, "pairs") == ["X0", "X1", "X2", "X3"]
    assert members(membership, "mirror") == ["XN1", "XN2", "XRN1", "XRN2"]
    assert members(membership, "sources") == ["XP1", "XP2", "XRP1", "XRP2A", "XRP2B"]
    assert members(membership, offset_shares.REST) == ["X4", "X5", "X6", "XC1", "XN3", "XNT", "XP3", "XRB", "XRT"]


def test_continued_and_spaced_lines_are_read():
    _, devices, _ = case()
    by_name = {device.name: device for device in devices}
    assert dict(by_name["XN1"].params)["w"] == "12"
    assert by_name["XN1"].nodes == ["pd1", "mirror", "sn1", "vss"]
    assert dict(by_name["XRN1"].params) == {"w": "1", "l": "8"}
    assert "XIN" not in by_name and "C0" not in by_name


@pytest.mark.parametrize("row, reason", [
    (("mirror", "rutlev_sum", "name", "XN9"), "no kit device XN9"),
    (("pairs", "rutlev_input", "gate", "VIN"), "no transistor with its gate on VIN"),
    (("mirror", "rutlev_sum", "source", "XR9"), "no transistor XR9"),
    (("mirror", "rutlev_nokit", "name", "XN1"), "no subcircuit"),
    (("mirror", "rutlev_sum", "drain", "XN1"), "unknown selector"),
    (("sources", "rutlev_sum", "name", "XN1"), "both mirror and sources"),
    (("rest", "rutlev_sum", "name", "XN3"), "not a group"),
])
def test_bad_rows_fail(row, reason):
    _, devices, ports = case()
    with pytest.raises(offset_shares.OffsetError, match=reason):
        offset_shares.assign(devices, ports, offset_shares.GROUPS + (row,))


def test_rewrite_keeps_the_group_loud_and_quiets_every_other_kit_device():
    text = (CASES / "offset_groups.sp").read_text()
    lines, devices, ports = case()
    membership = offset_shares.assign(devices, ports)
    loud = {key for key, owner in membership.items() if owner == "mirror"}
    rewritten = offset_shares.logical_lines(offset_shares.rewrite(text, loud))

    # wrappers and what they call
    wrappers = {}
    for index, line in enumerate(rewritten):
        if line.startswith(".subckt loud_") or line.startswith(".subckt quiet_"):
            name = line.split()[1]
            switch = rewritten[index + 1]
            call = rewritten[index + 2].split()
            wrappers[name] = (switch, call)
    for name, (switch, call) in wrappers.items():
        assert switch == f".param MC_MM_SWITCH={1 if name.startswith('loud_') else 0}"
        assert call[0] == "X1" and call[-1 - len([word for word in call if "=" in word])].startswith(
            offset_shares.KIT_PREFIX)

    # every kit device keeps its nodes and values and calls its own model through a wrapper
    body = rewritten[1 + 4 * len(wrappers):]
    new_devices, _ = offset_shares.read_netlist(body)
    assert not new_devices, "a kit device was left outside its wrapper"
    instances = {line.split()[0]: line.split() for line in body if line[:1] in ("X", "x")}
    assert len(instances) == len(devices) + 2
    for device in devices:
        words = instances[device.name]
        wrapper = words[1 + len(device.nodes)]
        switch, call = wrappers[wrapper]
        assert [word.lower() for word in words[1:1 + len(device.nodes)]] == device.nodes
        assert words[2 + len(device.nodes):] == [f"{name}={value}" for name, value in device.params]
        assert call[1 + len(device.nodes)] == device.model
        assert wrapper.startswith("loud_" if device.key in loud else "quiet_")

    # lines without a kit device are left as they were
    kit_lines = {device.line for device in devices}
    kept = [line for index, line in enumerate(lines) if index not in kit_lines]
    assert all(line in body for line in kept)
    assert any(line.startswith("XSUM VDD VSS ND1") for line in rewritten)


def test_source_trace_stops_at_ports_and_transistors():
    _, devices, ports = case()
    by_name = {device.name: device for device in devices}
    assert [device.name for device in offset_shares.source_resistors(by_name["XN2"], devices, ports)] == ["XRN2"]
    assert offset_shares.source_resistors(by_name["XN3"], devices, ports) == []


# ngspice

STANDIN = {"ol_gm": 60e-6, "ol_width": 0.15, "ol_r1": 1.6e8, "ol_pole2": 25e6, "ol_rsupply": 11e3,
           "ol_vos_low": -1.3e-3, "ol_vos_high": 2.1e-3, "ol_bump1": 0.0, "ol_bump1_at": 1.0,
           "ol_bump2": 0.0, "ol_bump2_at": 1.0, "ol_bump3": 0.0, "ol_bump3_at": 1.0}


@pytest.mark.slow
def test_deck_reads_a_known_offset_at_each_level(tmp_path):
    """The openloop stand-in's offset runs linearly from ol_vos_low at 0.5 V to ol_vos_high at VDD - 0.5 V."""
    header = kit.header("tt") + "".join(f".param {name}={value}\n" for name, value in STANDIN.items())
    text = offset_shares.deck(header, CASES / "standin_openloop.sp", "standin", 1, 5, 3.3, LEVELS)
    kit.run(text, tmp_path, name="offset.sp")
    found = offset_shares.read_log(tmp_path / "offset.log", LEVELS)

    # INM sits one offset from INP, so the stand-in's common mode is half an offset off the level
    def expected(level):
        vos = STANDIN["ol_vos_low"]
        for _ in range(20):
            cm = level + vos / 2
            vos = STANDIN["ol_vos_low"] + (STANDIN["ol_vos_high"] - STANDIN["ol_vos_low"]) * (cm - 0.5) / 2.3
        return 1e3 * vos

    assert found["low"] == pytest.approx(expected(0.5), abs=2e-3)
    assert found["high"] == pytest.approx(expected(2.8), abs=2e-3)


def wrap_currents(tmp_path, name, header, netlist, seed):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cell.sp").write_text(netlist)
    deck = (f"* offset wrappers\n{header}.option seed={seed}\n.include cell.sp\n"
            "VDD vdd 0 1\nVG g 0 1.2\nX1 vdd 0 g cell\n.control\nop\n"
            "echo \"currents $&i(v.x1.vm1) $&i(v.x1.vm2) $&i(v.x1.vm3) $&i(v.x1.vm4)\"\n.endc\n.end\n")
    output = kit.run(deck, folder, name="cell.sp.run")
    match = re.search(r"^currents (\S+) (\S+) (\S+) (\S+)$", output, re.MULTILINE)
    assert match, output[-2000:]
    return [float(value) for value in match.groups()]


@pytest.mark.slow
def test_wrappers_silence_and_keep_draws(tmp_path):
    text = (CASES / "offset_wrap.sp").read_text()
    devices, _ = offset_shares.read_netlist(offset_shares.logical_lines(text))
    keys = {device.name: device.key for device in devices}
    plain_header = kit.header("tt")
    header = offset_shares.mismatch_header(plain_header)

    plain = wrap_currents(tmp_path, "plain", plain_header, text, 1)
    quiet = wrap_currents(tmp_path, "quiet", header, offset_shares.rewrite(text, set()), 1)
    everything = offset_shares.rewrite(text, set(keys.values()))
    scaled = wrap_currents(tmp_path, "scaled", offset_shares.without_mismatch(header), everything, 1)
    assert quiet == pytest.approx(plain, rel=1e-9)
    assert scaled == pytest.approx(plain, rel=1e-9)

    # the three transistors are equal, so mismatch alone parts them
    first = wrap_currents(tmp_path, "first", header, everything, 1)
    again = wrap_currents(tmp_path, "again", header, everything, 1)
    other = wrap_currents(tmp_path, "other", header, everything, 2)
    assert first == again
    assert len(set(first[:3])) == 3
    assert all(abs(a - b) > 1e-6 * abs(a) for a, b in zip(first, other))

    # one device loud keeps its own draw of the seed, the others sit at the plain value
    alone = wrap_currents(tmp_path, "alone", header, offset_shares.rewrite(text, {keys["XM2"]}), 1)
    assert alone[1] == pytest.approx(first[1], rel=1e-9)
    assert [alone[0], alone[2], alone[3]] == pytest.approx([plain[0], plain[2], plain[3]], rel=1e-9)
