import math

import pytest

from trim import search


def first_order_ratio(corner_hz):
    def gain(frequency):
        return 1 / math.sqrt(1 + (frequency / corner_hz) ** 2)
    return gain(7.5e3) / gain(1e3)


def channel(skew):
    """A channel whose pole moves with the DAC current, off by skew untrimmed."""
    def pole(code):
        return 7.5e3 * skew * (31 + 2 * code) / 63
    return pole


def best_code(pole):
    """Largest code whose ratio is still below target, by trying every code."""
    below = [code for code in range(32) if first_order_ratio(pole(code)) < search.TARGET_RATIO]
    return max(below) if below else 0


def test_known_answer_nominal():
    pole = channel(1.0)
    code, trace = search.search(lambda code: first_order_ratio(pole(code)))
    # the pole at code 16 lies just above the 1 kHz-relative target, so 15
    assert code == 15
    assert [trial for trial, _, _ in trace] == [16, 8, 12, 14, 15]


@pytest.mark.parametrize("skew", [0.62, 0.8, 1.25, 1.6])
def test_both_directions_match_exhaustive(skew):
    pole = channel(skew)
    code, _ = search.search(lambda code: first_order_ratio(pole(code)))
    assert code == best_code(pole)
    if skew < 1:
        assert code > 16
    else:
        assert code < 15


def test_slow_channel_raises_current_and_fast_lowers_it():
    slow, _ = search.search(lambda code: first_order_ratio(channel(0.7)(code)))
    fast, _ = search.search(lambda code: first_order_ratio(channel(1.4)(code)))
    assert slow > fast


@pytest.mark.parametrize("bad", [None, float("nan"), -0.5, 0.0, "0.7"])
def test_missing_or_garbled_measurement_fails(bad):
    with pytest.raises(search.TrimError):
        search.search(lambda code: bad)


def test_corner_known_first_order():
    frequencies = [1e3 * 10 ** (k / 50) for k in range(0, 101)]
    magnitudes = [1000 / math.sqrt(1 + (f / 5e3) ** 2) for f in frequencies]
    exact = 5e3 * math.sqrt(2 * (1 + (1e3 / 5e3) ** 2) - 1)
    assert search.corner(frequencies, magnitudes) == pytest.approx(exact, rel=2e-3)


def test_corner_not_fooled_by_factor_of_two():
    frequencies = [1e3 * 10 ** (k / 50) for k in range(0, 101)]
    magnitudes = [1 / math.sqrt(1 + (f / 10e3) ** 2) for f in frequencies]
    assert search.corner(frequencies, magnitudes) == pytest.approx(10.1e3, rel=0.02)


def test_corner_without_roll_off_fails():
    with pytest.raises(search.TrimError):
        search.corner([1e3, 2e3, 5e3], [1.0, 1.0, 0.9])


def test_corner_garbled_response_fails():
    with pytest.raises(search.TrimError):
        search.corner([1e3, 2e3, 5e3], [1.0, float("nan"), 0.5])
    with pytest.raises(search.TrimError):
        search.corner([1e3, 2e3], [1.0, 0.5, 0.2])
