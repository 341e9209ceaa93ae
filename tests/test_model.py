import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches.model import forward_reverse  # noqa: E402
from fantail import model  # noqa: E402
from fantail.measure import Q_E  # noqa: E402

TAU = 0.5e-6
QUIET = 1e-40


def ideal(tau=TAU, **changes):
    """CR-(RC)^2 with three equal time constants, an exact pole-zero and every source silent."""
    p = {
        "temp_k": 300.0, "ct_f": 40e-12, "cf_f": 0.2e-12, "cp_f": 1.0e-12,
        "gf_s": 0.2e-12 / 10e-6, "gp_s": 1.0e-12 / 10e-6, "mf_i_a": QUIET, "mp_i_a": QUIET,
        "isat_a": 8e-9, "tau1_s": tau, "tau23_s": 2 * tau, "tau2tau3_s2": tau * tau,
        "gm1_s": 10e-3, "m1_white_a2_hz": QUIET, "m1_kf_v2": QUIET, "m1_af": 1.0,
        "ig_a": QUIET, "ileak_a": QUIET,
    }
    p.update(changes)
    return p


# CLOSED FORMS
# For a unit charge the ideal response is w(t) = (t/tau)^2 exp(-t/tau) / (4 exp(-2)). With a
# one-sided density, series white noise gives ENC^2 = en^2 C^2 / 2 . int w'^2 dt
# = en^2 C^2 e^4 / (128 tau), parallel white noise ENC^2 = i^2 / 2 . int w^2 dt = 3 e^4 i^2 tau / 128.


def test_series_white_closed_form():
    en2 = (2e-9) ** 2
    gm = 10e-3
    p = ideal(m1_white_a2_hz=en2 * gm * gm)
    c = p["ct_f"] + p["cf_f"]
    expected = math.sqrt(en2 * c * c * math.e ** 4 / (128 * TAU)) / Q_E
    got = model.enc_terms(p)["m1_channel"]
    assert got == pytest.approx(expected, rel=0.01)


def test_parallel_white_closed_form():
    current = 1e-9
    p = ideal(ileak_a=current)
    expected = math.sqrt(3 * math.e ** 4 * 2 * Q_E * current * TAU / 128) / Q_E
    assert model.enc_terms(p)["leak"] == pytest.approx(expected, rel=0.01)


def test_unit_peak_closed_form():
    # the copies pass N = Cp/Cf times the charge: N (t/tau)^2 exp(-t/tau) / (2 tau) peaks at 2 tau
    peak, tp = model.unit_peak(model.check_params(ideal()))
    assert tp == pytest.approx(2 * TAU, rel=0.005)
    assert peak == pytest.approx(5 * 2 * math.exp(-2) / TAU, rel=0.005)


def test_flicker_does_not_move_with_tau():
    p = dict(m1_kf_v2=1e-12, m1_af=1.0)
    short = model.enc_terms(ideal(TAU, **p))["m1_flicker"]
    long_ = model.enc_terms(ideal(3 * TAU, **p))["m1_flicker"]
    assert short > 0
    assert long_ == pytest.approx(short, rel=0.01)
    # and a white term does, as 1/sqrt(tau)
    w = dict(m1_white_a2_hz=1e-22)
    ratio = model.enc_terms(ideal(TAU, **w))["m1_channel"] / model.enc_terms(ideal(3 * TAU, **w))["m1_channel"]
    assert ratio == pytest.approx(math.sqrt(3), rel=0.01)


# PILE-UP


def test_piled_fraction_matches_poisson():
    rng = np.random.default_rng(7)
    rate, resolving = 1e5, 3e-6
    times = model.poisson_times(rate, 200000, rng)
    expected = 1 - math.exp(-2 * rate * resolving)
    assert model.piled_fraction(times, resolving) == pytest.approx(expected, abs=0.005)


def test_lone_pulses_keep_their_height():
    rng = np.random.default_rng(3)
    p = ideal()
    times = np.arange(5) * 1e-3
    charges = np.array([2, 40, 10, 20, 5]) * 1e-15
    train = model.Train(times, charges, p, room_v=1.0)
    heights = train.heights(0.0, rng)
    assert not train.clipped.any()
    assert heights == pytest.approx(charges, rel=1e-3)


def test_charge_beyond_the_room_is_cut():
    p = ideal()
    # 0.1 V of room on 0.2 pF holds 20 fC; the second charge arrives while the first is still on Cf
    times = np.array([0.0, 0.2e-6])
    charges = np.array([15e-15, 15e-15])
    assert list(model.Train(times, charges, p, room_v=0.1).clipped) == [False, True]


def test_copies_tail_follows_their_mismatch():
    # copies that carry more than N times Mf's reverse current: a small charge leaves their
    # mismatch as a tail of the CSA's decay (tau_f), a charge that outruns Isat stretches it over
    # Q / Isat, so that it still stands 6 us later; matched copies leave neither
    at = np.array([6e-6])
    gf = 7e-9 / 0.025852
    matched = ideal(gf_s=gf, gp_s=5 * gf)
    strong = ideal(gf_s=gf, gp_s=5.2 * gf)

    def tail(charge):
        times, charges = np.array([0.0]), np.array([charge])
        return (model.Train(times, charges, strong, 1.0).output(at)[0]
                - model.Train(times, charges, matched, 1.0).output(at)[0]) / charge

    assert tail(40e-15) > 0.005
    assert abs(tail(0.04e-15)) < 0.1 * tail(40e-15)


def test_cf_discharges_linearly_then_exponentially():
    p = model.check_params(ideal(gf_s=(8e-9 - 1e-9) / 0.025852, cf_f=0.2e-12))
    ut = model.K_B * 300.0 / Q_E
    # 40 fC on 0.2 pF is 0.2 V, many UT: it falls at Isat - I_Mf first
    q = model.csa_charge_after(40e-15, 1e-6, p)
    assert 40e-15 - q == pytest.approx(p["gf_s"] * ut * 1e-6, rel=0.02)
    assert model.csa_charge_after(0.01e-15, 1e-6, p) == pytest.approx(
        0.01e-15 * math.exp(-1e-6 * p["gf_s"] / p["cf_f"]), rel=0.01)


# PARAMETERS


def test_missing_parameter_fails_clearly():
    p = ideal()
    del p["gm1_s"]
    with pytest.raises(model.ModelError, match="missing model parameter.*gm1_s"):
        model.enc_terms(p)


@pytest.mark.parametrize("value", ["1e-3", "abc", None, float("nan"), -1.0, 0.0, True, 1j])
def test_garbled_parameter_fails_clearly(value):
    with pytest.raises(model.ModelError, match="ct_f"):
        model.check_params(ideal(ct_f=value))


def test_unknown_parameter_fails():
    with pytest.raises(model.ModelError, match="unknown model parameter.*tau2_s"):
        model.check_params(ideal(tau2_s=1e-6))


def test_garbled_spectrum_fails():
    f = np.logspace(0, 8, 50)
    with pytest.raises(model.ModelError, match="sink"):
        model.enc_terms(ideal(), {"sink": ("fold", f, -np.ones_like(f))})
    with pytest.raises(model.ModelError, match="place"):
        model.enc_terms(ideal(), {"sink": ("gate", f, np.ones_like(f))})


# MAXIMA AND ORDERS


@pytest.mark.parametrize("h", [[0, 1, 3, 2, 0], [0, 2, 3, 1, 0]])
def test_peak_of_takes_the_largest_either_side(h):
    t = np.arange(5.0)
    tp, hp = model.peak_of(t, h)
    assert hp >= 3.0
    assert (tp < 2.0) == (h[1] > h[3])


def test_line_takes_the_higher_peak_in_both_orders():
    rng = np.random.default_rng(1)
    low = rng.normal(10.0, 0.5, 2000)
    high = rng.normal(20.0, 0.5, 6000)
    for a, b, at in ((low, high, 20.0), (rng.normal(10.0, 0.5, 6000), rng.normal(20.0, 0.5, 2000), 10.0)):
        pos, width = model.line_figures(np.concatenate([a, b]), 0.0, 30.0)
        assert pos == pytest.approx(at, abs=0.2)
        assert width == pytest.approx(2.355 * 0.5, rel=0.15)


def test_second_order_fit_either_pole_first():
    f = np.logspace(3, 6, 40)
    s = 2j * np.pi * f
    for ta, tb in ((0.6e-6, 0.3e-6), (0.3e-6, 0.6e-6)):
        g, total, product = model.fit_second_order(f, 4.0 / ((1 + s * ta) * (1 + s * tb)))
        assert (g, total, product) == pytest.approx((4.0, 0.9e-6, 0.18e-12), rel=1e-6)


def test_forward_reverse_either_orientation():
    ut = 0.025852
    i_fwd, i_rev = 8e-9, 7e-9
    # listed drain at the higher terminal: the current is positive, gds is Ir / UT
    assert forward_reverse(i_fwd - i_rev, i_rev / ut, ut) == pytest.approx((i_fwd, i_rev))
    # listed drain at the lower terminal: the current is negative, gds is If / UT
    assert forward_reverse(i_rev - i_fwd, i_fwd / ut, ut) == pytest.approx((i_fwd, i_rev))


@pytest.mark.parametrize("sign", [1, -1])
def test_mf_term_is_the_shot_noise_of_both_components_either_sign(sign):
    # Mf near Vds = 0 with If = 8 nA and Ir = 3 nA: its noise is 2 q (If + Ir) = 2 q . 11 nA,
    # whichever way the net current of 5 nA runs (from in to vx, or the gate current's way back);
    # the bench hands the model gf = Ir / UT and |I|, and taking If for Ir would give 2 q . 21 nA
    temp_k = 300.0
    ut = model.K_B * temp_k / Q_E
    i_fwd, i_rev = 8e-9, 3e-9
    ids = sign * (i_fwd - i_rev)
    gds = (i_rev if sign > 0 else i_fwd) / ut
    fwd, rev = forward_reverse(ids, gds, ut)
    # the copies (N = 5) carry five times Mf's conductance, so the pole-zero stays exact
    p = ideal(temp_k=temp_k, gf_s=rev / ut, gp_s=5 * rev / ut, mf_i_a=abs(ids))
    expected = math.sqrt(3 * math.e ** 4 * 2 * Q_E * (i_fwd + i_rev) * TAU / 128) / Q_E
    assert model.enc_terms(p)["mf"] == pytest.approx(expected, rel=0.01)


def test_output_spectrum_counts_as_measured():
    # an output density flat over a band counts sqrt(S B) over the unit charge's peak, whatever
    # the shaper's poles do there
    p = ideal()
    peak, _ = model.unit_peak(model.check_params(p))
    f = np.linspace(1e6, 1e8, 200)
    s = np.full_like(f, 1e-24)
    got = model.enc_terms(p, {"a2": ("out", f, s)})["a2"]
    assert got == pytest.approx(math.sqrt(1e-24 * (1e8 - 1e6)) / peak / Q_E, rel=1e-6)
