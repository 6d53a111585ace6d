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
