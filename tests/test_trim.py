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


def hit_with_tail(tail, rise=0.1e-6, decay=0.5e-6):
    """A falling 0.4 V step at INJECT with a first-order rise and a tail of the given size."""
    from dunlin import channel

    time = np.linspace(0, channel.FINAL + 0.1e-6, 22201)
    t = np.clip(time - channel.INJECT, 0, None)
    shape = 1 - np.exp(-t / rise) + tail * (np.exp(-t / decay) - np.exp(-t / rise))
    return time, 0.64 - 0.4 * shape


def test_criterion_reads_the_tail_four_rise_times_after_the_hit():
    from dunlin import channel

    session = CachedHits({code: hit_with_tail(-0.05) for code in (3, 4)})
    moment = channel.tail_time(session) - channel.INJECT
    # 10 to 90 % of a first-order rise is ln 9 time constants; the undershooting tail slows it a little
    assert 4 * np.log(9) * 0.1e-6 < moment < 1.2 * 4 * np.log(9) * 0.1e-6
    expected = 100 * (np.exp(-moment / 0.1e-6) + 0.05 * (np.exp(-moment / 0.5e-6) - np.exp(-moment / 0.1e-6)))
    assert channel.criterion(session, 3) == pytest.approx(expected, rel=1e-3)


def test_criterion_search_finds_the_matched_code():
    from dunlin import channel

    # Each code adds 3 % of boost and code 5 matches, with a fast rise and with one as slow as the
    # slow corner's, whose residue at 1 us would outweigh the tail
    for rise, decay in ((0.08e-6, 0.36e-6), (0.3e-6, 0.73e-6)):
        session = CachedHits({code: hit_with_tail(0.03 * (code - 5), rise, decay) for code in range(8)})
        best, criteria = trim.search(lambda code: channel.criterion(session, code))
        assert best == 5
        assert all(criteria[a] > criteria[b] for a, b in zip(sorted(criteria), sorted(criteria)[1:]))
        assert channel.residue(session, 5, channel.INJECT + 1e-6) > 1 or rise < 0.1e-6


def test_criterion_refuses_a_dead_output():
    from dunlin import channel
    from dunlin.measure import MeasureError

    time = np.linspace(0, channel.FINAL + 0.1e-6, 1001)
    session = CachedHits({4: (time, np.full_like(time, 0.64))})
    with pytest.raises(MeasureError):
        channel.criterion(session, 4)
