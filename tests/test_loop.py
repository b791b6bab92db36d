import numpy as np
import pytest

from kemslewmod import loop


def test_dc_input_gives_its_mean():
    for x in (-0.5, 0.1, 0.3, 0.5):
        decisions, _ = loop.run(x, 4096)
        assert np.mean(decisions) == pytest.approx(x, abs=0.002)


def test_decision_sign_follows_input():
    # a positive input must give mostly +1 (the sign chain of the design review)
    decisions, _ = loop.run(0.5, 256)
    assert np.mean(decisions) > 0.4
    decisions, _ = loop.run(-0.5, 256)
    assert np.mean(decisions) < -0.4


def test_window_envelope_from_reset_used_by_the_dc_budget():
    # the DC error budget takes 0.006 of mean from a clean reset
    for center in (0.3, -0.5, 0.5):
        assert loop.window_envelope(center) <= 0.006


def test_arbitrary_state_can_exceed_the_reset_envelope():
    rng = np.random.default_rng(7)
    worst = max(abs(loop.window_error(0.3 + rng.uniform(-0.01, 0.01), 256, 1,
                                      (rng.uniform(-0.5, 0.5), rng.uniform(-0.5, 0.5))))
                for _ in range(300))
    assert worst > 0.008


def test_int1_peak_with_feed_in():
    n = np.arange(40000)
    decisions, int1 = loop.run(0.5 * np.sin(2 * np.pi * n * 5 / 4096), n.size)
    # about 0.88 FS (0.53 V differential) at -6 dBFS with the feed-in
    assert 0.8 < np.max(np.abs(int1)) < 0.95


def test_feed_in_lowers_int1_swing():
    n = np.arange(40000)
    x = 0.5 * np.sin(2 * np.pi * n * 5 / 4096)
    _, with_feed = loop.run(x, n.size)
    _, without = loop.run(x, n.size, coefficients={"c": 0.0})
    assert np.max(np.abs(without)) > 1.2 * np.max(np.abs(with_feed))
