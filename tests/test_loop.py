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
    # worst 256-cycle window error from a clean reset, inputs within 0.01 FS
    assert loop.window_envelope(0.3) == pytest.approx(0.006423, abs=2e-6)
    for center in (-0.5, 0.5):
        assert loop.window_envelope(center) == pytest.approx(0.006849, abs=2e-6)


def test_window_envelope_grid_is_fine_enough():
    # a coarse grid misses the narrow teeth of the error
    assert loop.window_envelope(0.3, points=41) < 0.0057
    assert loop.window_envelope(0.3, points=40001) == pytest.approx(loop.window_envelope(0.3), abs=1e-6)


def test_window_envelope_matches_the_loop_run():
    for x in np.linspace(0.29, 0.31, 7):
        for first in (1, -1):
            assert loop.window_errors(np.array([x]), 256, first)[0] == pytest.approx(
                loop.window_error(x, 256, first), abs=1e-12)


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
