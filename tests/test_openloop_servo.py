import pathlib
import re
import shutil
import subprocess

import pytest

from tester import kit

ROOT = pathlib.Path(__file__).resolve().parents[1]
SERVO_CUT = ROOT / "tests" / "cases" / "openloop_servo_cut.patch"
FAILURE = "openloop: no figures, an operating point failed its check"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run_openloop(folder, patch=None):
    for part in ("circuits", "benches"):
        shutil.copytree(ROOT / part, folder / part)
    if patch:
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr

    deck = kit.bench(folder / "benches" / "openloop.sp", kit.corner_header("tt"), kit.corner("tt").get("params"),
                     replace={"../circuits/rutlev.sp": kit.circuit(folder)})
    return kit.run(deck, folder / "benches", name="openloop_tt.sp")


def figures(output):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(rf"^(\w+) = ({NUMBER})\s*$", output, re.MULTILINE)}


@pytest.mark.slow
def test_servo_cut_is_caught(tmp_path):
    output = run_openloop(tmp_path, SERVO_CUT)
    lines = [line.strip() for line in output.splitlines()]
    assert FAILURE in lines
    assert not any(line.startswith("gm_ratio =") for line in lines)


@pytest.mark.slow
def test_unpatched_bench_prints_its_figures(tmp_path):
    output = run_openloop(tmp_path)
    printed = figures(output)
    for name in ("gm_ratio", "pm_deg", "ugb_mhz", "gain_db"):
        assert name in printed, f"{name} not printed"
    assert FAILURE not in output
