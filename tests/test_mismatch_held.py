import pytest

from sweeps import mismatch_held

GOOD = """trim 0 1.6E+07 1.4E+07 4.2E+06 0.46
code = 3
openloop 0 52.1 12.3 83.0 100.2 -0.5
gm_ratio = 1.36251
gm_ok = 1
pm_deg = 83.2787
"""


def write(tmp_path, text, name="run.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_code_and_ratio(tmp_path):
    assert mismatch_held.read_log(write(tmp_path, GOOD)) == (3, 1.36251)


def test_unique_worst_in_both_orders():
    samples = {1: (3, 1.41), 2: (2, 2.06), 3: (4, 1.87), 4: (3, 1.26)}
    forward = mismatch_held.summary(samples)
    backward = mismatch_held.summary(dict(reversed(list(samples.items()))))
    assert forward == backward == (2, 2.06, 1)


def test_count_is_strictly_above_the_limit():
    samples = {1: (3, 2.0), 2: (3, 2.0001), 3: (3, 1.99)}
    assert mismatch_held.summary(samples)[2] == 1


def test_sample_folders_follow_the_sign_off_layout(tmp_path):
    nominal, logs = mismatch_held.sample_logs(tmp_path, "slow_cold", 3)
    assert nominal == tmp_path / "spec" / "openloop" / "slow_cold" / "run.log"
    assert logs[3] == tmp_path / "spec" / "openloop" / "slow_cold_sample_3" / "run.log"
    assert sorted(logs) == [1, 2, 3]


def test_missing_log_fails(tmp_path):
    with pytest.raises(mismatch_held.MismatchError, match="missing"):
        mismatch_held.read_log(tmp_path / "run.log")


@pytest.mark.parametrize("text, reason", [
    (GOOD.replace("gm_ratio = 1.36251", "gm_ratio = 1.36.2"), "garbled"),
    (GOOD.replace("code = 3\n", ""), "no code"),
    (GOOD.replace("gm_ratio = 1.36251\n", ""), "no gm_ratio"),
    (GOOD + "gm_ratio = 1.4\n", "twice"),
    (GOOD.replace("code = 3", "code = 16"), "not a trim code"),
    (GOOD.replace("gm_ratio = 1.36251", "gm_ratio = 0.5"), "below 1"),
    ("code = 3\nopenloop: no figures, an operating point failed its check\n", "no figures"),
    ("", "no code"),
])
def test_garbled_log_fails(tmp_path, text, reason):
    with pytest.raises(mismatch_held.MismatchError, match=reason):
        mismatch_held.read_log(write(tmp_path, text))


def test_no_samples_fails():
    with pytest.raises(mismatch_held.MismatchError):
        mismatch_held.summary({})
