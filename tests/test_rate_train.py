"""The rate bench's train: its charge list agrees with the step source it drives."""
import numpy as np

from benches.rate import BURST_20FC, CHARGES_FC, STEP, STEPS


def pwl_points(text):
    values = text.split()
    t = [float(v.replace("u", "e-6")) for v in values[0::2]]
    v = [float(v.replace("m", "e-3")) for v in values[1::2]]
    return np.array(t), np.array(v)


def test_charges_match_the_step_source():
    # 1 pF test capacitor: a step of -20 mV puts 20 fC into the input
    t, v = pwl_points(STEP)
    before = np.interp(STEPS - 1e-9, t, v)
    after = np.interp(STEPS + 10e-9, t, v)
    steps_fc = -(after - before) * 1e-12 / 1e-15
    assert len(CHARGES_FC) == len(STEPS)
    assert np.allclose(steps_fc, CHARGES_FC, atol=1e-6)


def test_burst_pulses_are_20fc():
    assert all(CHARGES_FC[i] == 20 for i in BURST_20FC)
    assert CHARGES_FC[0] == 20
