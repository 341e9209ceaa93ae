import pytest

from benches import tb


def test_nearest_code_in_either_order_and_ties():
    tp = {0: 0.90e-6, 1: 0.97e-6, 2: 1.04e-6, 3: 1.11e-6}
    assert tb.nearest_code(tp) == 1
    assert tb.nearest_code(dict(reversed(list(tp.items())))) == 1
    assert tb.nearest_code({0: 0.98e-6, 1: 1.02e-6}) == 0  # a tie takes the lower code
    assert tb.nearest_code({4: 1.2e-6, 7: 1.1e-6}) == 7


def test_nearest_code_needs_times():
    with pytest.raises(tb.BenchError):
        tb.nearest_code({})
