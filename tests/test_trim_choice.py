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


def _fake(times):
    calls = []

    def measure(codes):
        calls.append(list(codes))
        return {c: times[c] for c in codes}
    return measure, calls


RISING = [0.80e-6, 0.86e-6, 0.92e-6, 0.99e-6, 1.05e-6, 1.11e-6, 1.18e-6, 1.24e-6]


def test_local_search_finds_the_sweeps_code_from_any_start():
    for start in range(8):
        measure, calls = _fake(RISING)
        code, tp = tb.local_search(measure, start)
        assert code == tb.nearest_code(dict(enumerate(RISING))) == 3
        assert len(tp) <= 8 and sum(len(c) for c in calls) == len(tp)


def test_local_search_walks_to_either_end():
    low = [1.00e-6 + 0.05e-6 * k for k in range(8)]
    high = [0.65e-6 + 0.05e-6 * k for k in range(8)]
    assert tb.local_search(_fake(low)[0], 4)[0] == 0
    assert tb.local_search(_fake(high)[0], 1)[0] == 7


def test_local_search_measures_few_codes_when_the_start_is_right():
    measure, calls = _fake(RISING)
    code, tp = tb.local_search(measure, 3)
    assert code == 3 and sorted(tp) == [2, 3, 4] and len(calls) == 1


def test_local_search_sweeps_all_when_times_do_not_rise():
    bumpy = [0.80e-6, 0.86e-6, 1.20e-6, 0.99e-6, 1.05e-6, 0.70e-6, 1.18e-6, 1.24e-6]
    measure, calls = _fake(bumpy)
    code, tp = tb.local_search(measure, 3)
    assert sorted(tp) == list(range(8)) and code == tb.nearest_code(dict(enumerate(bumpy)))


def test_local_search_from_an_end_measures_two_codes_when_the_end_is_right():
    low = [1.00e-6 + 0.05e-6 * k for k in range(8)]
    measure, calls = _fake(low)
    code, tp = tb.local_search(measure, 0)
    assert code == 0 and sorted(tp) == [0, 1] and len(calls) == 1
    measure, calls = _fake(low[::-1])
    code, tp = tb.local_search(measure, 7)
    assert sorted(tp) == list(range(8)) and code == 7
