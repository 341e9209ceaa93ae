import math
import re
from pathlib import Path

import numpy as np
import pytest

from fantail.measure import (
    Q_E,
    MeasureError,
    enc_electrons,
    enc_parts,
    enc_slope,
    integrate_psd,
    linear_fit,
    noise_groups,
    peaking_time_error_pct,
    pulse_figures,
    read_wrdata,
    settle_time,
    step_time,
    train_amplitudes,
)

CASES = Path(__file__).parent / "cases" / "measure"

TAU = 0.5e-6  # shaper time constant: CR-(RC)^2 peaks at 2 tau = 1 us
PEAK_PER_A = 2.0 / math.e ** 2  # peak of A (x^2/2) e^-x, at x = 2


def shaped(t, t0, amp, tau=TAU):
    """CR-(RC)^2 response to a charge step at t0: amp (x^2/2) e^-x, x = (t - t0)/tau."""
    x = np.clip((t - t0) / tau, 0.0, None)
    return amp * 0.5 * x ** 2 * np.exp(-x)


def grid(t_end, dt=5e-9, t_start=0.0):
    return t_start + dt * np.arange(int(round((t_end - t_start) / dt)) + 1)


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


# ---------------------------------------------------------------- step_time


def test_step_time_rising_levels():
    t = grid(3e-6)
    v = 0.3 + 2.0 * np.clip((t - 1.0e-6) / 100e-9, 0.0, 1.0)  # 100 ns ramp
    assert step_time(t, v) == pytest.approx(1.05e-6, abs=1e-15)
    assert step_time(t, v, frac=0.1) == pytest.approx(1.01e-6, abs=1e-15)
    assert step_time(t, v, frac=0.9) == pytest.approx(1.09e-6, abs=1e-15)


def test_step_time_falling_interpolates_between_samples():
    t = grid(10e-6, dt=30e-9)
    v = 1.2 - 1.0 * np.clip((t - 3.0e-6) / 200e-9, 0.0, 1.0)
    assert step_time(t, v) == pytest.approx(3.1e-6, abs=1e-15)
    assert step_time(t, v, frac=0.25) == pytest.approx(3.05e-6, abs=1e-15)


def test_step_time_takes_first_crossing():
    t = grid(10e-6)
    v = np.clip((t - 1.0e-6) / 100e-9, 0.0, 1.0)
    v = v - 0.8 * ((t > 2e-6) & (t < 3e-6))  # dips back below 50 % later
    assert step_time(t, v) == pytest.approx(1.05e-6, abs=1e-15)


def test_step_time_rejects_bad_input():
    t = grid(1e-6)
    with pytest.raises(MeasureError, match="no step"):
        step_time(t, np.full(t.size, 0.6))
    v = np.clip((t - 0.5e-6) / 10e-9, 0.0, 1.0)
    with pytest.raises(MeasureError, match="frac"):
        step_time(t, v, frac=1.0)
    with pytest.raises(MeasureError, match="strictly increasing"):
        step_time(t[::-1], v)
    bad = v.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        step_time(t, bad)
    with pytest.raises(MeasureError, match="differ in length"):
        step_time(t, v[:-1])
    with pytest.raises(MeasureError, match="empty"):
        step_time([], [])


# ---------------------------------------------------------------- pulse_figures


def slow_edge_pulse(amp=1.0, t_end=12e-6):
    """A 100 ns test step and the pulse it starts at its 50 % point (1.05 us).

    The output settles to its 0.9 V baseline at 0.5 us, just before the
    baseline interval [0.55, 1.05] us, so an interval in the wrong place shows.
    """
    t = grid(t_end)
    v_in = np.clip((t - 1.0e-6) / 100e-9, 0.0, 1.0)
    v_out = np.where(t < 0.5e-6, 0.95, 0.9) + shaped(t, 1.05e-6, amp)
    return t, v_in, v_out


def test_pulse_known_answer():
    amp = 1.0
    t, v_in, v_out = slow_edge_pulse(amp)
    t0 = step_time(t, v_in)
    fig = pulse_figures(t, v_out, t0)
    assert fig["baseline"] == pytest.approx(0.9, abs=1e-12)
    assert fig["peak"] == pytest.approx(amp * PEAK_PER_A, rel=1e-3)
    # The edge's 50 % point sits 50 ns (5 % of tpeak) from either end of the
    # ramp, so taking the wrong point of the edge breaks this.
    assert fig["tpeak"] == pytest.approx(2 * TAU, rel=2e-3)
    tail = amp * 0.5 * 12.0 ** 2 * math.exp(-12.0)  # x = 2 + 5 us / tau = 12
    assert fig["tail"] == pytest.approx(tail, rel=1e-2)
    assert fig["tail_pct"] == pytest.approx(100 * tail / (amp * PEAK_PER_A), rel=1e-2)


def test_pulse_tail_from_charge_is_read_at_t0_plus_after():
    t, v_in, v_out = slow_edge_pulse(1.0)
    t0 = step_time(t, v_in)
    fig = pulse_figures(t, v_out, t0, tail_after=5e-6, from_charge=True)
    tail = 0.5 * 10.0 ** 2 * math.exp(-10.0)  # x = 5 us / tau = 10, not 12 as from the peak
    assert fig["tail"] == pytest.approx(tail, rel=1e-2)
    later = pulse_figures(t, v_out, t0, tail_after=6e-6, from_charge=True)["tail"]
    assert later == pytest.approx(0.5 * 12.0 ** 2 * math.exp(-12.0), rel=1e-2)
    assert later < fig["tail"]
    with pytest.raises(MeasureError, match="not after the peak"):
        pulse_figures(t, v_out, t0, tail_after=0.5e-6, from_charge=True)
    with pytest.raises(MeasureError, match="beyond the data"):
        pulse_figures(t, v_out, t0, tail_after=20e-6, from_charge=True)


def test_pulse_half_height_gives_half_peak():
    t, v_in, full = slow_edge_pulse(1.0)
    _, _, half = slow_edge_pulse(0.5)
    t0 = step_time(t, v_in)
    ratio = pulse_figures(t, half, t0)["peak"] / pulse_figures(t, full, t0)["peak"]
    assert ratio == pytest.approx(0.5, rel=1e-9)


def test_pulse_tail_is_signed():
    t, v_in, v_out = slow_edge_pulse(1.0)
    t0 = step_time(t, v_in)
    # An undershoot of -10 mV settled from t0 + 4 us on.
    v_out = v_out - 0.01 * np.clip((t - t0 - 3e-6) / 1e-6, 0.0, 1.0)
    fig = pulse_figures(t, v_out, t0)
    tail = 0.5 * 12.0 ** 2 * math.exp(-12.0) - 0.01
    assert fig["tail"] == pytest.approx(tail, rel=1e-3)
    assert fig["tail"] < 0
    assert fig["tail_pct"] == pytest.approx(100 * abs(tail) / PEAK_PER_A, rel=1e-3)


def test_pulse_peak_is_refined_between_coarse_samples():
    # 100 ns samples with the peak 37 ns from the nearest one: the largest
    # sample alone is 3.7 % off in time and 0.13 % low; the parabola comes
    # within 0.02 % and 0.2 %.
    t = grid(10e-6, dt=100e-9, t_start=37e-9)
    v = 0.2 + shaped(t, 1.0e-6, 1.0)
    fig = pulse_figures(t, v, 1.0e-6)
    assert fig["peak"] == pytest.approx(PEAK_PER_A, rel=5e-4)
    assert fig["tpeak"] == pytest.approx(2 * TAU, rel=5e-3)


def test_pulse_wrong_sign_raises():
    t, v_in, _ = slow_edge_pulse()
    v_out = 0.9 - shaped(t, 1.05e-6, 1.0)
    with pytest.raises(MeasureError, match="wrong sign"):
        pulse_figures(t, v_out, step_time(t, v_in))


def test_pulse_rejects_what_cannot_be_measured():
    t, v_in, v_out = slow_edge_pulse(t_end=6.5e-6)
    t0 = step_time(t, v_in)
    with pytest.raises(MeasureError, match="beyond the data"):
        pulse_figures(t, v_out, t0)  # peak at 2.05 us + 5 us > 6.5 us
    t, v_in, v_out = slow_edge_pulse()
    with pytest.raises(MeasureError, match="baseline interval"):
        pulse_figures(t, v_out, t0, t_base=8e-9)  # 2 samples
    with pytest.raises(MeasureError, match="edge of the peak window"):
        pulse_figures(t, v_out, t0, window=0.5e-6)  # still rising at the window end
    with pytest.raises(MeasureError, match="no pulse"):
        pulse_figures(t, np.full(t.size, 0.9), t0)
    with pytest.raises(MeasureError, match="outside the data"):
        pulse_figures(t, v_out, 20e-6)
    with pytest.raises(MeasureError, match="t0"):
        pulse_figures(t, v_out, float("nan"))


# ---------------------------------------------------------------- train_amplitudes


def pulse_train():
    steps = 2e-6 + 10e-6 * np.arange(6)
    peaks = np.array([0.30, 0.05, 0.20, 0.45, 0.10, 0.25])
    # The baseline moves between pulses, so only a local baseline recovers
    # the amplitudes; residual tails of earlier pulses stay in the sum.
    levels = 0.9 + np.array([0.0, 0.02, -0.015, 0.03, 0.01, -0.02])
    t = grid(62e-6)
    v = np.full(t.size, levels[0])
    for i, ti in enumerate(steps):
        v[t >= ti - 5e-6] = levels[i]
    for ti, pk in zip(steps, peaks):
        v = v + shaped(t, ti, pk / PEAK_PER_A)
    return t, v, steps, peaks, levels


def test_train_amplitudes_known_answer():
    t, v, steps, peaks, levels = pulse_train()
    amps, bases = train_amplitudes(t, v, steps)
    assert amps == pytest.approx(peaks, rel=2e-3)
    assert bases == pytest.approx(levels, abs=1e-5)


def test_train_amplitudes_rejects_bad_windows_and_pulses():
    t, v, steps, _, _ = pulse_train()
    with pytest.raises(MeasureError, match="after the next step"):
        train_amplitudes(t, v, steps, window=11e-6)
    with pytest.raises(MeasureError, match="runs off the data"):
        train_amplitudes(t, v, np.append(steps, 61e-6))
    with pytest.raises(MeasureError, match="runs off the data"):
        train_amplitudes(t, v, steps, t_base=3e-6)
    with pytest.raises(MeasureError, match="previous step"):
        train_amplitudes(t, v, steps[1:], t_base=10.5e-6)
    with pytest.raises(MeasureError, match="strictly increasing"):
        train_amplitudes(t, v, steps[::-1])
    flipped = v - 2 * shaped(t, steps[3], 0.45 / PEAK_PER_A)
    with pytest.raises(MeasureError, match=r"pulse 3 .*wrong sign"):
        train_amplitudes(t, flipped, steps)
    with pytest.raises(MeasureError, match="empty"):
        train_amplitudes(t, v, [])


# ---------------------------------------------------------------- linear_fit

Q_FC = np.array([0.0, 10.0, 20.0, 30.0, 40.0])  # fC
GAIN, OFFSET = 7.5, 2.0  # mV/fC, mV


def test_linear_fit_exact_line():
    fit = linear_fit(Q_FC, GAIN * Q_FC + OFFSET)
    assert fit["gain"] == pytest.approx(GAIN, rel=1e-12)
    assert fit["offset"] == pytest.approx(OFFSET, abs=1e-12)
    assert fit["inl_pct"] == pytest.approx(0.0, abs=1e-12)
    assert fit["lin40_pct"] == pytest.approx(0.0, abs=1e-12)
    assert fit["residuals"] == pytest.approx(np.zeros(5), abs=1e-12)


# A deviation d at one point of q = 0, 10, .., 40 leaves residuals
# d * (e_k - H e_k) with the hat matrix H_ij = 1/5 + (q_i - 20)(q_j - 20)/1000.
# At the largest charge: residuals d*(0.2, 0, -0.2, -0.4, 0.4), slope + 0.02 d,
# offset - 0.2 d, fitted full scale 302 + 0.6 d.
# At the smallest: residuals d*(0.4, -0.4, -0.2, 0, 0.2), slope - 0.02 d,
# offset + 0.6 d, full scale 302 - 0.2 d.
OUTLIER_CASES = {
    "largest": (4, [0.2, 0.0, -0.2, -0.4, 0.4], 0.02, -0.2, 0.6, 0.4),
    "smallest": (0, [0.4, -0.4, -0.2, 0.0, 0.2], -0.02, 0.6, -0.2, 0.2),
}


@pytest.mark.parametrize("where", sorted(OUTLIER_CASES))
@pytest.mark.parametrize("d", [3.0, -3.0])
@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_linear_fit_outlier(where, d, order):
    k, res_unit, dg, dc, dfs, r_top = OUTLIER_CASES[where]
    a = GAIN * Q_FC + OFFSET
    a[k] += d
    perm = {"ascending": [0, 1, 2, 3, 4], "descending": [4, 3, 2, 1, 0],
            "shuffled": [2, 4, 0, 3, 1]}[order]
    fit = linear_fit(Q_FC[perm], a[perm])
    full = GAIN * 40 + OFFSET + dfs * d
    assert fit["gain"] == pytest.approx(GAIN + dg * d, rel=1e-12)
    assert fit["offset"] == pytest.approx(OFFSET + dc * d, rel=1e-12)
    assert fit["inl_pct"] == pytest.approx(100 * 0.4 * abs(d) / full, rel=1e-12)
    assert fit["lin40_pct"] == pytest.approx(100 * r_top * abs(d) / full, rel=1e-12)
    assert fit["residuals"] == pytest.approx(d * np.array(res_unit)[perm], abs=1e-12)


def test_linear_fit_rejects_bad_input():
    with pytest.raises(MeasureError, match="at least 3"):
        linear_fit([1.0, 2.0], [7.5, 15.0])
    with pytest.raises(MeasureError, match="distinct"):
        linear_fit([1.0, 2.0, 2.0], [7.5, 15.0, 15.1])
    with pytest.raises(MeasureError, match="non-finite"):
        linear_fit([1.0, 2.0, 3.0], [7.5, np.nan, 22.5])
    with pytest.raises(MeasureError, match="differ in length"):
        linear_fit([1.0, 2.0, 3.0], [7.5, 15.0])
    with pytest.raises(MeasureError, match="not positive"):
        linear_fit([1.0, 2.0, 3.0], [-7.5, -15.0, -22.5])
    with pytest.raises(MeasureError, match="not numeric"):
        linear_fit(["1", "2", "3"], [7.5, 15.0, 22.5])


# ---------------------------------------------------------------- integrate_psd


def test_integrate_psd_constant_on_log_grid():
    f = np.geomspace(1.0, 1e8, 801)
    assert integrate_psd(f, np.full(f.size, 4e-16)) == pytest.approx(4e-16 * (1e8 - 1.0), rel=1e-9)


def test_integrate_psd_one_over_f():
    # Fine grid: close to the analytic ln(f2/f1).
    f = np.geomspace(10.0, 1e7, 6001)
    assert integrate_psd(f, 1.0 / f) == pytest.approx(math.log(1e6), rel=2e-6)
    # Coarse grid, 10 points a decade: linear-f trapezoid gives n sinh(u) with
    # u = ln(10)/10 per interval, 0.9 % above ln(f2/f1).
    f = np.geomspace(10.0, 1e7, 61)
    u = math.log(10.0) / 10
    assert integrate_psd(f, 1.0 / f) == pytest.approx(60 * math.sinh(u), rel=1e-12)


def test_integrate_psd_rejects_bad_input():
    f = np.geomspace(1.0, 1e6, 61)
    s = np.full(f.size, 1e-16)
    with pytest.raises(MeasureError, match="strictly increasing"):
        integrate_psd(f[::-1], s)
    with pytest.raises(MeasureError, match="strictly increasing"):
        integrate_psd([1.0, 2.0, 2.0], [1.0, 1.0, 1.0])
    bad = s.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        integrate_psd(f, bad)
    bad[10] = -1e-16
    with pytest.raises(MeasureError, match="negative"):
        integrate_psd(f, bad)
    with pytest.raises(MeasureError, match="at least 2"):
        integrate_psd([1.0], [1.0])
    with pytest.raises(MeasureError, match="differ in length"):
        integrate_psd(f, s[:-1])


# ---------------------------------------------------------------- ENC

F1, F2 = 1e3, 1e7
GAIN_V_PER_C = 7.5e-3 / 1e-15  # 7.5 mV/fC
S0 = 2e-7  # V/sqrt(Hz), white at the output


def white_noise():
    f = np.geomspace(F1, F2, 401)
    return f, np.full(f.size, S0)


def test_enc_white_noise_known_answer():
    f, onoise = white_noise()
    expected = S0 * math.sqrt(F2 - F1) / GAIN_V_PER_C / Q_E  # about 526 e
    assert enc_electrons(f, onoise, GAIN_V_PER_C) == pytest.approx(expected, rel=1e-9)
    assert enc_electrons(f, onoise, 2 * GAIN_V_PER_C) == pytest.approx(expected / 2, rel=1e-12)
    parts = enc_parts(f, onoise, GAIN_V_PER_C)
    assert parts["enc_circuit_e"] == pytest.approx(expected, rel=1e-9)
    assert parts["enc_shot_e"] == 0.0


def test_enc_adds_leakage_shot_noise():
    f, onoise = white_noise()
    ileak, h = 1e-9, 2e6  # A, V/A
    f_h = np.geomspace(1e2, 1e8, 61)
    h_i = h * np.exp(-1j * np.arctan(f_h / 1e5))  # flat magnitude, turning phase
    circuit = S0 * math.sqrt(F2 - F1) / GAIN_V_PER_C / Q_E
    shot = math.sqrt(2 * Q_E * ileak * h ** 2 * (F2 - F1)) / GAIN_V_PER_C / Q_E  # about 94 e
    parts = enc_parts(f, onoise, GAIN_V_PER_C, ileak=ileak, f_h=f_h, h_i=h_i)
    assert parts["enc_circuit_e"] == pytest.approx(circuit, rel=1e-9)
    assert parts["enc_shot_e"] == pytest.approx(shot, rel=1e-9)
    assert parts["enc_e"] == pytest.approx(math.hypot(circuit, shot), rel=1e-9)
    assert enc_electrons(f, onoise, GAIN_V_PER_C, ileak, f_h, np.abs(h_i)) == \
        pytest.approx(math.hypot(circuit, shot), rel=1e-9)


def test_enc_interpolates_h_i_log_log():
    # |h_i| = h0 f0 / f given 10 points a decade: exact under log-log
    # interpolation, percents off under linear interpolation.
    f = np.geomspace(F1, F2, 4001)
    onoise = np.zeros(f.size)
    h0, f0, ileak = 1e6, 1e4, 1e-9
    f_h = np.geomspace(F1, F2, 41)
    shot_v2 = 2 * Q_E * ileak * (h0 * f0) ** 2 * (1 / F1 - 1 / F2)
    expected = math.sqrt(shot_v2) / GAIN_V_PER_C / Q_E
    parts = enc_parts(f, onoise, GAIN_V_PER_C, ileak, f_h, h0 * f0 / f_h)
    assert parts["enc_shot_e"] == pytest.approx(expected, rel=1e-5)
    assert parts["enc_circuit_e"] == 0.0


def test_enc_rejects_bad_input():
    f, onoise = white_noise()
    f_h = np.geomspace(1e2, 1e8, 61)
    h_i = np.full(f_h.size, 2e6)
    with pytest.raises(MeasureError, match="needs the transimpedance"):
        enc_electrons(f, onoise, GAIN_V_PER_C, ileak=1e-9)
    with pytest.raises(MeasureError, match="together"):
        enc_electrons(f, onoise, GAIN_V_PER_C, ileak=1e-9, f_h=f_h)
    for gain in (0.0, -GAIN_V_PER_C):
        with pytest.raises(MeasureError, match="gain_v_per_c"):
            enc_electrons(f, onoise, gain)
    with pytest.raises(MeasureError, match="does not cover"):
        enc_electrons(f, onoise, GAIN_V_PER_C, 1e-9, f_h[11:], h_i[11:])
    with pytest.raises(MeasureError, match="ileak"):
        enc_electrons(f, onoise, GAIN_V_PER_C, ileak=-1e-9, f_h=f_h, h_i=h_i)
    bad = onoise.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError, match="onoise"):
        enc_electrons(f, bad, GAIN_V_PER_C)
    with pytest.raises(MeasureError, match="cannot be negative"):
        enc_electrons(f, -onoise, GAIN_V_PER_C)
    with pytest.raises(MeasureError, match="h_i is zero"):
        enc_electrons(f, onoise, GAIN_V_PER_C, 1e-9, f_h, np.zeros(f_h.size))


def test_enc_slope():
    assert enc_slope([1.0, 5.0], [300.0, 500.0]) == pytest.approx(50.0, rel=1e-12)
    assert enc_slope([5.0, 1.0], [500.0, 300.0]) == pytest.approx(50.0, rel=1e-12)
    assert enc_slope([10.0, 0.0, 20.0], [380.0, 250.0, 510.0]) == pytest.approx(13.0, rel=1e-12)
    with pytest.raises(MeasureError, match="at least 2"):
        enc_slope([1.0], [300.0])
    with pytest.raises(MeasureError, match="distinct"):
        enc_slope([2.0, 2.0], [300.0, 310.0])


def test_peaking_time_error_pct():
    assert peaking_time_error_pct(1.05e-6) == pytest.approx(5.0, rel=1e-12)
    assert peaking_time_error_pct(0.97e-6) == pytest.approx(-3.0, rel=1e-12)
    assert peaking_time_error_pct(0.5e-6, target=0.4e-6) == pytest.approx(25.0, rel=1e-12)
    with pytest.raises(MeasureError, match="tpeak"):
        peaking_time_error_pct(float("nan"))
    with pytest.raises(MeasureError, match="target"):
        peaking_time_error_pct(1e-6, target=0.0)


# ---------------------------------------------------------------- read_wrdata


def test_read_wrdata_case_with_names_header():
    x, (out, inp) = read_wrdata(CASES / "tran_two_vectors.txt", 2)
    # The breakpoint at 2 ns is written twice; the last point is kept.
    assert x.tolist() == [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    assert out.tolist() == [0.9, 0.9, 0.901, 0.9125, 0.95]
    assert inp.tolist() == [0.0, 0.0, 1.0, 1.0, 1.0]


def test_read_wrdata_complex_case():
    f, (h,) = read_wrdata(CASES / "ac_complex.txt", 1, complex_=True)
    assert f.tolist() == [1e3, 1e4, 1e5]
    assert h.tolist() == [1 - 0.5j, 0.5 - 0.25j, 0.0625 + 0.125j]


@pytest.mark.parametrize("name, what", [
    ("garbled_non_number.txt", r"line 4: '9\.005OOOOOe-01' is not a number"),
    ("truncated_short_line.txt", r"line 5: 2 columns, expected 4"),
    ("empty.txt", r"no data lines \(empty file\)"),
    ("no_such_file.txt", r"no such file"),
])
def test_read_wrdata_bad_cases_name_the_file(name, what):
    path = CASES / name
    with pytest.raises(MeasureError, match=re.escape(str(path)) + ": " + what):
        read_wrdata(path, 2)


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_wrdata_without_header_and_singlescale(tmp_path):
    path = write(tmp_path, "0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    x, (a, b) = read_wrdata(path, 2)
    assert x.tolist() == [0.0, 1e-9, 2e-9]
    assert a.tolist() == [1.0, 2.0, 3.0] and b.tolist() == [5.0, 6.0, 7.0]
    path = write(tmp_path, " time v(a) v(b)\n0 1 5\n1e-9 2 6\n", "single.txt")
    x, (a, b) = read_wrdata(path, 2, singlescale=True)
    assert x.tolist() == [0.0, 1e-9] and a.tolist() == [1.0, 2.0] and b.tolist() == [5.0, 6.0]


@pytest.mark.parametrize("text, nvec, what", [
    ("0 1\n1 nan\n", 1, r"line 2: non-finite value 'nan'"),
    ("0 1\n1 1e999\n", 1, r"line 2: value out of floating-point range"),
    ("0 1\n2 2\n1 3\n", 1, r"line 3: x goes back from 2 to 1"),
    ("time v(a)\n* comment\n0 1\n", 1, r"line 2: '\*' is not a number"),
    ("0 1\ntime v(a)\n", 1, r"line 2: 'time' is not a number"),
    ("time v(a) v(b)\n0 1\n", 1, r"line 1: header has 3 names, expected 2"),
    ("time v(a)\n", 1, r"no data lines \(only the names header\)"),
    ("0 1 0 5\n1 2 1 6\n", 1, r"line 1: 4 columns, expected 2"),
    ("0 1 0 5\n1 2 1.5 6\n", 2, r"line 2: x column of vector 2"),
    ("0 1_0\n", 1, r"line 1: '1_0' is not a number"),
])
def test_read_wrdata_rejects_garbled_text(tmp_path, text, nvec, what):
    path = write(tmp_path, text)
    with pytest.raises(MeasureError, match=re.escape(str(path)) + ": " + what):
        read_wrdata(path, nvec)


def test_read_wrdata_rejects_bad_nvec_and_binary(tmp_path):
    with pytest.raises(MeasureError, match="nvec"):
        read_wrdata(CASES / "tran_two_vectors.txt", 0)
    path = tmp_path / "binary.dat"
    path.write_bytes(b"\x00\xff\xfe\x80")
    with pytest.raises(MeasureError, match="not a text file"):
        read_wrdata(path, 1)


# ---------------------------------------------------------- loop stability

from fantail.measure import loop_gain_tian, phase_margin  # noqa: E402


def _two_pole(f, a0, p1, p2):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def _probe_runs(t_true, za, zb):
    """Probe readings for a loop whose amplifier side has output impedance za
    and whose network side has input impedance zb, with loop gain t_true:
    the amplifier side is a Thevenin source -a.v(y) behind za, the network a load zb,
    t_true = a.zb/(za + zb)."""
    a = t_true * (za + zb) / zb
    # run 1: v(x) - v(y) = 1, v(x) = -a v(y) - za i, i = v(y)/zb
    vy1 = 1.0 / (-a - za / zb - 1.0)
    vx1 = vy1 + 1.0
    # run 2: 1 A into y, v(x) = v(y); i through the source x->y = iv2:
    # v(x) = -a v(y) - za iv2 and v(y) = zb (1 + iv2)
    iv2 = -zb * (1 + a) / (zb * (1 + a) + za)
    return vx1, vy1, iv2


def test_tian_recovers_a_known_loop_with_loading():
    f = np.logspace(2, 9, 400)
    t_true = _two_pole(f, 1000.0, 1e4, 1e7)
    za = 2e3 * np.ones_like(f)
    zb = 1.0 / (1 / 5e4 + 2j * np.pi * f * 1e-12)
    vx1, vy1, iv2 = _probe_runs(t_true, za, zb)
    t = loop_gain_tian(vx1, vy1, iv2)
    assert np.max(np.abs(t - t_true) / np.abs(t_true)) < 1e-9
    # the voltage ratio alone is wrong under loading: the test would catch using it
    assert np.max(np.abs(-vx1 / vy1 - t_true) / np.abs(t_true)) > 0.01


def test_phase_margin_two_pole_known_answer():
    f = np.logspace(2, 10, 4000)
    a0, p1, p2 = 1000.0, 1e4, 1e7
    pm, fc = phase_margin(f, _two_pole(f, a0, p1, p2))
    # exact crossing of a0/|(1+jf/p1)(1+jf/p2)| = 1, found by bisection
    lo, hi = 1e5, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(_two_pole(np.array([mid]), a0, p1, p2)[0]) > 1:
            lo = mid
        else:
            hi = mid
    pm_true = 180 - math.degrees(math.atan(lo / p1) + math.atan(lo / p2))
    assert abs(fc / lo - 1) < 2e-3
    assert abs(pm - pm_true) < 0.2
    assert 45 < pm < 60  # a factor 2 in the second pole moves it well outside 0.2 deg


def test_phase_margin_single_pole_is_90():
    f = np.logspace(1, 9, 2000)
    s = 2j * np.pi * f
    pm, _ = phase_margin(f, 1e4 / (1 + s / (2 * np.pi * 1e3)))
    assert abs(pm - 90.0) < 0.5


def test_phase_margin_rejects_bad_loops():
    f = np.logspace(2, 6, 50)
    with pytest.raises(MeasureError):
        phase_margin(f, 0.5 * np.ones_like(f))  # never above 1
    with pytest.raises(MeasureError):
        phase_margin(f, 10.0 * np.ones_like(f, dtype=complex))  # never crosses
    with pytest.raises(MeasureError):
        phase_margin(f, -_two_pole(f, 100.0, 1e3, 1e5))  # positive feedback / swapped probe
    with pytest.raises(MeasureError):
        phase_margin(f[::-1], _two_pole(f, 100.0, 1e3, 1e5))
    with pytest.raises(MeasureError):
        loop_gain_tian(np.ones(3), np.zeros(3), np.ones(3))


# ---------------------------------------------------------------- settling


def test_settle_time_exponential_known_answer():
    t = np.linspace(0.0, 5e-3, 50001)
    tau = 200e-6
    v = 0.2 * (1.0 - np.exp(-t / tau))
    # within 1 % of the final value after tau.ln(100)
    assert settle_time(t, v, rel=0.01) == pytest.approx(tau * math.log(100.0), rel=2e-3)


def test_settle_time_from_below_and_above_and_t0():
    t = np.linspace(0.0, 5e-3, 50001)
    tau = 100e-6
    rising = 1.0 - np.exp(-t / tau)
    falling = 1.0 + np.exp(-t / tau)
    expect = tau * math.log(100.0)
    assert settle_time(t, rising) == pytest.approx(expect, rel=2e-3)
    assert settle_time(t, falling) == pytest.approx(expect, rel=2e-3)
    assert settle_time(t, rising, t0=1e-4) == pytest.approx(expect - 1e-4, rel=2e-3)


def test_settle_time_slower_record_reads_longer():
    t = np.linspace(0.0, 5e-3, 50001)
    fast = settle_time(t, 1.0 - np.exp(-t / 50e-6))
    slow = settle_time(t, 1.0 - np.exp(-t / 100e-6))
    assert slow == pytest.approx(2.0 * fast, rel=5e-3)


def test_settle_time_unsettled_record_fails():
    t = np.linspace(0.0, 1e-3, 1001)
    with pytest.raises(MeasureError, match="still moving"):
        settle_time(t, 1.0 - np.exp(-t / 1e-3))


def test_settle_time_garbled_input_fails():
    t = np.linspace(0.0, 1e-3, 11)
    with pytest.raises(MeasureError):
        settle_time(t, np.full(11, np.nan))
    with pytest.raises(MeasureError):
        settle_time(t[:5], np.ones(11))


# ---------------------------------------------------------------- noise groups


def _flat(f, density):
    return np.full(f.size, density)


def test_noise_groups_sums_totals_once_and_splits_parts():
    f = np.linspace(0.0, 1e6, 11)  # 1 MHz wide: power = density^2 * 1e6
    spectra = {
        "onoise_n.xch.xcsa.xm1.nsg13_lv_pmos": _flat(f, 5e-6),
        "onoise_n.xch.xcsa.xm1.nsg13_lv_pmos_flicker": _flat(f, 3e-6),
        "onoise_n.xch.xcsa.xm1.nsg13_lv_pmos_idid": _flat(f, 4e-6),
        "onoise_n.xch.xcsa.xmb1.nsg13_lv_pmos": _flat(f, 1e-6),
        "onoise_n.xch.xcsa.xmb1.nsg13_lv_pmos_idid": _flat(f, 1e-6),
        "onoise_n.xch.xcsa.xmb2.nsg13_lv_pmos": _flat(f, 2e-6),
        "onoise_n.xch.xsf.xmsf.nsg13_lv_nmos": _flat(f, 3e-6),
    }
    groups = [("m1", r"xcsa\.xm1\."), ("booster", r"xcsa\.xmb")]
    split = {"m1": {"m1_flicker": ["flicker"], "m1_channel": ["idid"], "m1_gate": ["igig"]}}
    p = noise_groups(f, spectra, groups, split)
    assert p["m1_flicker"] == pytest.approx(9e-12 * 1e6)
    assert p["m1_channel"] == pytest.approx(16e-12 * 1e6)
    assert p["m1_gate"] == 0.0
    assert "m1" not in p
    assert p["booster"] == pytest.approx(5e-12 * 1e6)  # 1 + 4, each device's total once
    assert p["rest"] == pytest.approx(9e-12 * 1e6)


def test_noise_groups_first_match_wins_in_either_order():
    f = np.linspace(0.0, 1e6, 11)
    spectra = {"onoise_n.xch.xcsa.xmb1.x": _flat(f, 1e-6), "onoise_n.xch.xbias.xm2.x": _flat(f, 2e-6)}
    a = noise_groups(f, spectra, [("booster", r"xmb"), ("csa", r"xcsa")])
    b = noise_groups(f, spectra, [("csa", r"xcsa"), ("booster", r"xmb")])
    assert a["booster"] == pytest.approx(1e-6) and a["csa"] == 0.0
    assert b["csa"] == pytest.approx(1e-6) and b["booster"] == 0.0
    assert a["rest"] == b["rest"] == pytest.approx(4e-6)


def test_noise_groups_missing_or_garbled_input_fails():
    f = np.linspace(0.0, 1e6, 11)
    with pytest.raises(MeasureError):
        noise_groups(f, {}, [("m1", "xm1")])
    with pytest.raises(MeasureError):
        noise_groups(f, {"onoise_a": np.full(11, np.nan)}, [("m1", "xm1")])
    with pytest.raises(MeasureError):
        noise_groups(f, {"onoise_a": np.ones(5)}, [("m1", "xm1")])
    with pytest.raises(MeasureError, match="no part spectra"):
        noise_groups(f, {"onoise_xm1": np.ones(11)}, [("m1", "xm1")], {"m1": {"m1_flicker": ["flicker"]}})


def test_phase_margin_rejects_a_loop_that_winds_round_the_origin():
    f = np.logspace(-3, 9, 2000)
    s = 2j * np.pi * f
    single = 1e4 / (1 + s / (2 * np.pi * 1e3))
    # an all-pass pair at 100 Hz turns the phase up by 360 deg while |T| >> 1
    wound = single * ((1 - s / (2 * np.pi * 100)) / (1 + s / (2 * np.pi * 100))) ** -2
    assert abs(phase_margin(f, single)[0] - 90.0) < 0.5
    with pytest.raises(MeasureError, match="another loop"):
        phase_margin(f, wound)
