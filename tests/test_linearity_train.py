import numpy as np
import pytest

from benches import linearity

# the train as it was written out by hand with its first charge at 2 us
HAND = ("0 0 2u 0 2.005u -20m 12u -20m 12.005u -22m 22u -22m 22.005u -27m 32u -27m 32.005u -37m "
        "42u -37m 42.005u -67m 52u -67m 52.005u -107m")


def pairs(text):
    scale = {"u": 1e-6, "m": 1e-3, "": 1.0}
    values = [float(w.rstrip("um")) * scale[w[-1] if w[-1] in "um" else ""] for w in text.split()]
    return np.array(values).reshape(-1, 2)


def test_the_typed_train_is_the_hand_written_one():
    times = 2e-6 + 10e-6 * np.arange(6)
    assert np.allclose(pairs(linearity.train(times)), pairs(HAND), rtol=0, atol=1e-12)


def test_the_benchs_train_starts_at_its_lead_in_and_steps_by_each_charge():
    got = pairs(linearity.train())
    assert got[1, 0] == pytest.approx(linearity.LEAD_S) and got[-1, 1] == pytest.approx(-107e-3)
    assert np.allclose(-np.diff(got[1:, 1])[::2], linearity.CHARGES_FC * 1e-3)
    assert linearity.T_STOP == pytest.approx(linearity.STEP_TIMES[-1] + linearity.END_S)


def test_a_garbled_train_fails():
    for times, charges in (([2e-6, 12e-6], [20.0]), ([12e-6, 2e-6], [20.0, 2.0]), ([0.0, 10e-6], [20.0, 2.0])):
        with pytest.raises(ValueError):
            linearity.train(times, charges)
