import numpy as np
import pytest

from dunlin import trim


def linear(zero):
    return lambda code: 3.0 * (zero - code)


@pytest.mark.parametrize("zero", [-2, 0, 0.4, 2.6, 3.5, 4, 6.2, 7, 9])
def test_search_finds_nearest_code(zero):
    best, residues = trim.search(linear(zero))
    expected = min(range(8), key=lambda code: (abs(zero - code), code))
    assert best == expected
    assert len(residues) <= 5


def test_search_is_not_fooled_by_order_of_ends():
    # 2.8 is nearer 3 than 2, and 3.2 is nearer 3 than 4: both must give 3
    assert trim.search(linear(2.8))[0] == 3
    assert trim.search(linear(3.2))[0] == 3


def test_search_uses_sign_not_size():
    # A steep residue above the zero and a shallow one below it
    best, _ = trim.search(lambda code: 10.0 * (5 - code) if code < 5 else 0.1 * (5 - code))
    assert best == 5


def test_search_passes_errors_on():
    def broken(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        trim.search(broken)


# CRITERION OF THE CHANNEL'S SEARCH

class CachedHits:
    """Stands in for a session whose 40 fC runs are already cached, one per code."""

    def __init__(self, responses):
        self.hits = responses


def hit_with_tail(tail, slow_rise=0.0):
    """A falling 0.4 V step at INJECT with a 0.5 us tail of the given size, plus a slow first-stage rise."""
    from dunlin import channel

    time = np.linspace(0, channel.FINAL + 0.1e-6, 22201)
    t = np.clip(time - channel.INJECT, 0, None)
    shape = 1 + tail * np.exp(-t / 0.5e-6) - slow_rise * np.exp(-t / 0.25e-6)
    return time, 0.64 - 0.4 * np.where(time > channel.INJECT, shape, 0.0)


def test_criterion_adds_the_weighted_early_residue():
    from dunlin import channel

    session = CachedHits({3: hit_with_tail(-0.05)})
    late = 100 * 0.05 * np.exp(-4)
    early = 100 * 0.05 * np.exp(-1)
    assert channel.residue(session, 3) == pytest.approx(late, rel=1e-3)
    assert channel.residue(session, 3, channel.EARLY) == pytest.approx(early, rel=1e-3)
    assert channel.criterion(session, 3) == pytest.approx(late + channel.EARLY_WEIGHT * early, rel=1e-3)


def test_criterion_search_finds_the_matched_code():
    from dunlin import channel

    # Each code adds 3 % of boost, code 5 matches; a slow rise the code cannot remove stays in
    session = CachedHits({code: hit_with_tail(0.03 * (code - 5), slow_rise=0.3) for code in range(8)})
    best, criteria = trim.search(lambda code: channel.criterion(session, code))
    assert best in (5, 6)
    assert all(criteria[a] > criteria[b] for a, b in zip(sorted(criteria), sorted(criteria)[1:]))
    # Without the slow rise the match itself is the zero
    session = CachedHits({code: hit_with_tail(0.03 * (code - 5)) for code in range(8)})
    assert trim.search(lambda code: channel.criterion(session, code))[0] == 5


def test_criterion_refuses_a_dead_output():
    from dunlin import channel
    from dunlin.measure import MeasureError

    time = np.linspace(0, channel.FINAL + 0.1e-6, 1001)
    session = CachedHits({4: (time, np.full_like(time, 0.64))})
    with pytest.raises(MeasureError):
        channel.criterion(session, 4)
