import numpy as np
import pytest

from sweeps import crossover, tail_knee

VDD = 3.3
V = np.linspace(0.0, VDD, round(VDD / tail_knee.STEP) + 1)


def sweeps(gm_p, n_current=None, margin=None, tail=20e-6):
    """Plus and minus tables with the bench's columns: N and P drain currents, then the tail's vds and vdsat."""
    if n_current is None:
        n_current = np.clip((V - 2.0) / 1.3, 0.0, 1.0) * 20e-6
    if margin is None:
        margin = 1.0 - 0.5 * V
    vdsat = np.full_like(V, -0.2)
    vds = -(margin + 0.2)
    step = np.asarray(gm_p) * tail_knee.DIFF / 4
    plus = np.column_stack([V, n_current / 2, n_current / 2, tail / 2 - step, tail / 2 + step, vds, vdsat])
    minus = np.column_stack([V, n_current / 2, n_current / 2, tail / 2 + step, tail / 2 - step, vds, vdsat])
    return plus, minus


def test_known_knee_turn_on_and_gm_ratio():
    gm_p = np.full_like(V, 100e-6)
    gm_p[190] = 80e-6
    result = tail_knee.analyse(*sweeps(gm_p))
    assert result["knee"] == pytest.approx(1.8)
    assert result["turn_on"] == pytest.approx(2.13)
    assert result["margin_at_turn_on"] == pytest.approx(1.0 - 0.5 * 2.13)
    assert result["tail_low"] == pytest.approx(20e-6)
    assert result["ratio"] == pytest.approx(1.25)
    assert result["lowest_at"] == pytest.approx(1.9)
    assert result["lowest_in_knee"]


def test_a_dip_outside_the_knee_is_told_apart():
    gm_p = np.full_like(V, 100e-6)
    gm_p[250] = 50e-6
    result = tail_knee.analyse(*sweeps(gm_p))
    assert result["ratio"] == pytest.approx(2.0)
    assert result["lowest_at"] == pytest.approx(2.5)
    assert not result["lowest_in_knee"]


@pytest.mark.parametrize("values, level, expected", [
    ([3.0, 2.0, 1.0, 0.0], 1.5, 1.5),
    ([0.0, 1.0, 2.0, 3.0], 1.5, None),
])
def test_first_below_scans_up(values, level, expected):
    found = tail_knee.first_below(np.arange(4.0), np.asarray(values), level)
    assert found == (pytest.approx(expected) if expected is not None else None)
    if expected is None:
        assert crossover.crossing(np.arange(4.0), np.asarray(values), level, False) == pytest.approx(1.5)


def test_no_turn_on_or_no_knee_fails():
    gm_p = np.full_like(V, 100e-6)
    with pytest.raises(tail_knee.KneeError, match="no N pair current"):
        tail_knee.analyse(*sweeps(gm_p, n_current=np.zeros_like(V)))
    with pytest.raises(tail_knee.KneeError, match="no P tail knee"):
        tail_knee.analyse(*sweeps(gm_p, margin=np.full_like(V, 0.5)))


def test_missing_short_or_garbled_data_fails(tmp_path):
    with pytest.raises(tail_knee.KneeError, match="missing"):
        tail_knee.load(tmp_path / "plus.txt", VDD)
    header = "v-sweep " + " ".join(tail_knee.COLUMNS) + " vds vdsat\n"
    short = tmp_path / "short.txt"
    short.write_text(header + "0 1 2 3 4 5 6\n")
    with pytest.raises(tail_knee.KneeError, match="rows"):
        tail_knee.load(short, VDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(header + "0 1 2 x 4 5 6\n")
    with pytest.raises(tail_knee.KneeError, match="unreadable"):
        tail_knee.load(garbled, VDD)


def test_the_tail_finger_is_found_and_its_replica_is_not(tmp_path):
    netlist = tmp_path / "input.spice"
    netlist.write_text("\n".join([
        ".subckt rutlev_input VDD VSS",
        "X3 vbpt vbpt ptrs VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2",
        "X9 pts vbpt ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2",
        "X7 ps vbpt pts VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2",
        ".ends", ""]))
    assert tail_knee.tail_finger(netlist) == "x7"
    netlist.write_text(".subckt rutlev_input VDD VSS\nX3 vbpt vbpt ptrs VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2\n"
                       ".ends\n")
    with pytest.raises(tail_knee.KneeError, match="no P tail finger"):
        tail_knee.tail_finger(netlist)
