import math

import numpy as np
import pytest

from sweeps import settle_tail

TIME = np.linspace(0.0, 6e-6, 60001)


def tail(amplitude, tau, start=1e-6):
    """A step that ends with an exponential tail of the given amplitude (V) and time constant."""
    return np.where(TIME < start, 0.0, 0.5 + amplitude * np.exp(-(TIME - start) / tau))


def test_exponential_tail_has_its_known_values():
    wave = tail(0.3e-3, 125e-9)
    values = settle_tail.errors(TIME, wave, 1e-6, (100, 200, 400))
    final = 0.3 * math.exp(-980 / 125)
    expected = [0.3 * math.exp(-ns / 125) - final for ns in (100, 200, 400)]
    assert values == pytest.approx(expected, rel=1e-3)


def test_sign_follows_the_tail():
    assert settle_tail.errors(TIME, tail(-0.2e-3, 50e-9), 1e-6, (50,))[0] < 0
    assert settle_tail.errors(TIME, tail(0.2e-3, 50e-9), 1e-6, (50,))[0] > 0


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(settle_tail.TailError, match="missing"):
        settle_tail.load(tmp_path / "wave.txt", 5)


def test_short_or_narrow_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([TIME[:2000], TIME[:2000]] * 5))
    with pytest.raises(settle_tail.TailError, match="ends"):
        settle_tail.load(path, 5)
    np.savetxt(path, np.column_stack([TIME, TIME] * 4))
    with pytest.raises(settle_tail.TailError, match="not 5"):
        settle_tail.load(path, 5)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 x 1e-9 0.2\n")
    with pytest.raises(ValueError):
        settle_tail.load(path, 2)
