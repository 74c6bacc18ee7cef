import pytest

from sweeps import enable_modes


def printout(cases=enable_modes.CASES, wake=2.3, error=-0.05, done=True):
    lines = ["code = 6"]
    for name in cases:
        for level in (0.3, 3.0):
            lines.append(f"mode {name} {level:g}: wake_us = {wake:g}, out_error_mv = {error:g}, code 6")
    if done:
        lines.append("enable modes done")
    return "\n".join(lines) + "\n"


def result(wake=2.3, error=-0.05, pm=68.0):
    return {"modes": enable_modes.read_modes(printout(wake=wake, error=error)),
            "loops": {"alone": {"pm_deg": 71.0, "ugb_mhz": 19.0}, "neighbour": {"pm_deg": pm, "ugb_mhz": 18.5}}}


def test_modes_are_read_with_their_values():
    cases = enable_modes.read_modes(printout(wake=2.37918, error=-0.0522))
    assert set(cases) == set(enable_modes.CASES)
    assert cases["glitch"] == [(0.3, 2.37918, -0.0522, 6), (3.0, 2.37918, -0.0522, 6)]


def test_garbled_missing_or_unfinished_printout_fails():
    with pytest.raises(enable_modes.ModesError, match="garbled"):
        enable_modes.read_modes(printout().replace("wake_us = 2.3", "wake_us = nan us"))
    with pytest.raises(enable_modes.ModesError, match="trim_off"):
        enable_modes.read_modes(printout(cases=list(enable_modes.CASES)[:-1]))
    with pytest.raises(enable_modes.ModesError, match="did not finish"):
        enable_modes.read_modes(printout(done=False))
    with pytest.raises(enable_modes.ModesError, match="unknown"):
        enable_modes.read_modes(printout() + "mode sleep 0.3: wake_us = 1, out_error_mv = 0, code 6\n")


def test_openloop_figures_must_all_be_printed():
    assert enable_modes.read_figures("pm_deg = 68.67\nugb_mhz = 19.04\n", ("pm_deg", "ugb_mhz")) == {
        "pm_deg": 68.67, "ugb_mhz": 19.04}
    with pytest.raises(enable_modes.ModesError, match="ugb_mhz"):
        enable_modes.read_figures("pm_deg = 68.67\n", ("pm_deg", "ugb_mhz"))


def test_verdict_names_each_miss():
    assert enable_modes.verdict({"tt": result()}) == []
    assert enable_modes.verdict({"tt": result(wake=10.5)}) == [f"{name} at {level:g} V at tt"
                                                              for name in enable_modes.CASES for level in (0.3, 3.0)]
    assert enable_modes.verdict({"tt": result(error=1.5)})[0] == "ramp_1us at 0.3 V at tt"
    assert enable_modes.verdict({"tt": result(error=-1.5)})[0] == "ramp_1us at 0.3 V at tt"
    assert enable_modes.verdict({"fast_hot": result(pm=54.9)}) == ["phase margin beside a disabled neighbour at fast_hot"]
    assert enable_modes.verdict({"tt": result(wake=9.9, error=0.9, pm=55.0)}) == []


def test_neighbour_goes_beside_the_load_of_the_openloop_bench():
    deck = (enable_modes.ROOT / "benches" / "openloop.sp").read_text()
    assert deck.count(enable_modes.NEIGHBOUR) == 1
