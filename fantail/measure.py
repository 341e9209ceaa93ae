import math
import re
from pathlib import Path

import numpy as np

Q_E = 1.602176634e-19  # elementary charge, C

PULSE_T_BASE = 0.5e-6  # s, baseline interval before the pulse start
PULSE_WINDOW = 4e-6  # s, peak search window after the pulse start

# Plain decimal or exponent notation only: float() alone would also accept
# "1_0", "nan" and "inf", which are not data ngspice writes.
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\Z")
_NONFINITE = re.compile(r"[+-]?(?:nan|inf|infinity)\Z", re.IGNORECASE)


class MeasureError(ValueError):
    """An input that cannot be measured: missing, garbled or out of range."""


# ---------------------------------------------------------------- checks


def _array(name, x, allow_complex=False):
    """x as a finite, non-empty 1-D float (or complex) array."""
    try:
        arr = np.asarray(x)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: cannot be read as an array ({exc})") from None
    kinds = "iufc" if allow_complex else "iuf"
    if arr.dtype.kind == "c" and not allow_complex:
        raise MeasureError(f"{name}: complex values where real ones are expected")
    if arr.dtype.kind not in kinds:
        raise MeasureError(f"{name}: not numeric data (dtype {arr.dtype})")
    if arr.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {arr.shape}")
    if arr.size == 0:
        raise MeasureError(f"{name}: empty array")
    arr = arr.astype(complex if arr.dtype.kind == "c" else float)
    bad = np.flatnonzero(~np.isfinite(arr))
    if bad.size:
        i = int(bad[0])
        raise MeasureError(f"{name}: non-finite value {arr[i]} at index {i}")
    return arr


def _scalar(name, x):
    """x as a finite float."""
    if isinstance(x, (complex, np.complexfloating)):
        raise MeasureError(f"{name}: complex value {x!r} where a real one is expected")
    try:
        val = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(val):
        raise MeasureError(f"{name}: not finite ({val})")
    return val


def _positive(name, x):
    val = _scalar(name, x)
    if not val > 0.0:
        raise MeasureError(f"{name} must be > 0, got {val:.6g}")
    return val


def _same_length(na, a, nb, b, min_len):
    if a.size != b.size:
        raise MeasureError(f"{na} and {nb} differ in length ({a.size} vs {b.size})")
    if a.size < min_len:
        raise MeasureError(f"{na}: need at least {min_len} points, got {a.size}")


def _strictly_increasing(name, x):
    bad = np.flatnonzero(np.diff(x) <= 0.0)
    if bad.size:
        i = int(bad[0])
        raise MeasureError(
            f"{name} must be strictly increasing: {name}[{i}] = {x[i]:.9g}, "
            f"{name}[{i + 1}] = {x[i + 1]:.9g}")


def _waveform(t, v, min_len=2):
    t = _array("t", t)
    v = _array("v", v)
    _same_length("t", t, "v", v, min_len)
    _strictly_increasing("t", t)
    return t, v


# ---------------------------------------------------------------- reading


def read_wrdata(path, nvec, complex_=False, singlescale=False):
    """Read an ngspice ``wrdata`` text file holding nvec vectors.

    Default layout: one line per point, an "x y" pair per vector (the x
    column repeats), or "x re im" per vector with complex_=True. With
    singlescale=True the file was written under ``set wr_singlescale``: one
    x column, then the values of each vector. A first line of vector names
    (``set wr_vecnames``) is accepted; any other non-numeric line fails.

    Of equal consecutive x values (ngspice writes some breakpoints twice)
    the last point is kept; x going back fails.

    Returns (x, [y1, y2, ...]) as numpy arrays (complex with complex_=True).
    """
    path = Path(path)
    if isinstance(nvec, bool) or not isinstance(nvec, (int, np.integer)) or nvec < 1:
        raise MeasureError(f"{path}: nvec must be a positive integer, got {nvec!r}")
    nvec = int(nvec)
    width = 2 if complex_ else 1  # value columns per vector
    if singlescale:
        ncol = 1 + nvec * width
        layout = f"one x column and {nvec} vector(s) of {width} column(s)"
    else:
        ncol = nvec * (1 + width)
        layout = f"{nvec} vector(s) as {'x re im' if complex_ else 'x y'}"

    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as exc:
        raise MeasureError(f"{path}: cannot be read ({exc.strerror or exc})") from None

    rows, line_of_row = [], []
    header = False
    for n, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        numeric = [bool(_NUMBER.match(tok)) for tok in tokens]
        first = not rows and not header
        if first and not any(numeric) and not any(_NONFINITE.match(tok) for tok in tokens):
            # The names line of wr_vecnames: one name per column.
            if len(tokens) != ncol:
                raise MeasureError(
                    f"{path}: line {n}: header has {len(tokens)} names, expected {ncol} "
                    f"({layout})")
            header = True
            continue
        for tok, ok in zip(tokens, numeric):
            if not ok:
                if _NONFINITE.match(tok):
                    raise MeasureError(f"{path}: line {n}: non-finite value {tok!r}")
                raise MeasureError(f"{path}: line {n}: {tok!r} is not a number")
        if len(tokens) != ncol:
            raise MeasureError(
                f"{path}: line {n}: {len(tokens)} columns, expected {ncol} ({layout})")
        row = [float(tok) for tok in tokens]
        if not all(math.isfinite(val) for val in row):
            raise MeasureError(f"{path}: line {n}: value out of floating-point range")
        rows.append(row)
        line_of_row.append(n)

    if not rows:
        what = "only the names header" if header else "empty file"
        raise MeasureError(f"{path}: no data lines ({what})")

    data = np.array(rows)
    x = data[:, 0]
    ys = []
    for k in range(nvec):
        if singlescale:
            col = 1 + k * width
        else:
            xcol = k * (1 + width)
            col = xcol + 1
            differs = np.flatnonzero(data[:, xcol] != x)
            if differs.size:
                i = int(differs[0])
                raise MeasureError(
                    f"{path}: line {line_of_row[i]}: x column of vector {k + 1} "
                    f"({data[i, xcol]:.9g}) differs from vector 1 ({x[i]:.9g}); "
                    "vectors from different plots?")
        y = data[:, col] + 1j * data[:, col + 1] if complex_ else data[:, col]
        ys.append(y)

    step = np.diff(x)
    back = np.flatnonzero(step < 0.0)
    if back.size:
        i = int(back[0])
        raise MeasureError(
            f"{path}: line {line_of_row[i + 1]}: x goes back from {x[i]:.9g} to {x[i + 1]:.9g}")
    keep = np.append(step != 0.0, True)  # of a run of equal x, the last point
    return x[keep], [y[keep] for y in ys]


# ---------------------------------------------------------------- timing and pulses


def step_time(t, v, frac=0.5):
    """Time at which v first crosses v[0] + frac * (v[-1] - v[0]).

    Linear interpolation between samples; steps of either sign.
    """
    t, v = _waveform(t, v)
    frac = _scalar("frac", frac)
    if not 0.0 < frac < 1.0:
        raise MeasureError(f"frac must lie strictly between 0 and 1, got {frac:.6g}")
    height = v[-1] - v[0]
    if abs(height) < max(1e-12 * float(np.max(np.abs(v))), 1e-15):
        raise MeasureError(
            f"no step: final - initial value = {height:.3g} (initial {v[0]:.6g})")
    # Normalised so that both signs become a rise from -frac to 1 - frac.
    u = (v - v[0]) / height - frac
    i = int(np.argmax(u >= 0.0))  # u[0] < 0 and u[-1] > 0, so 1 <= i
    return float(t[i - 1] + (t[i] - t[i - 1]) * (-u[i - 1]) / (u[i] - u[i - 1]))


def settle_time(t, v, t0=0.0, rel=0.01, hold=0.1):
    """Time from t0 until v enters and stays within rel of its final value.

    The final value is the mean of the record's last `hold` fraction, which must itself stay
    within rel/10 of that mean: a record that has not settled by its end is an error.
    """
    t, v = _waveform(t, v)
    t0 = _scalar("t0", t0)
    rel = _positive("rel", rel)
    tail = t >= t[-1] - _positive("hold", hold) * (t[-1] - t0)
    if np.count_nonzero(tail) < 3:
        raise MeasureError("settle_time: fewer than 3 samples in the record's last part")
    final = float(np.mean(v[tail]))
    band = rel * abs(final)
    if not band > 0.0:
        raise MeasureError("settle_time: the final value is 0, a relative band is undefined")
    if np.max(np.abs(v[tail] - final)) > band / 10.0:
        raise MeasureError(f"settle_time: still moving at the end of the record "
                           f"({np.ptp(v[tail]):.3g} over its last part, final {final:.6g})")
    outside = np.flatnonzero((np.abs(v - final) > band) & (t >= t0))
    if outside.size == 0:
        return 0.0
    i = int(outside[-1])
    if i + 1 >= t.size:
        raise MeasureError("settle_time: the last sample is outside the band")
    # the crossing back into the band, interpolated
    d0 = abs(v[i] - final) - band
    d1 = abs(v[i + 1] - final) - band
    tc = t[i] + (t[i + 1] - t[i]) * d0 / (d0 - d1) if d0 != d1 else t[i + 1]
    return float(tc - t0)


def _samples_in(t, lo, hi):
    return np.flatnonzero((t >= lo) & (t <= hi))


def _baseline(t, v, lo, hi, what):
    idx = _samples_in(t, lo, hi)
    if idx.size < 3:
        raise MeasureError(
            f"{what}: {idx.size} sample(s) in the baseline interval "
            f"[{lo:.6g}, {hi:.6g}] s; need at least 3")
    return float(np.mean(v[idx]))


def _parabola_top(t3, v3):
    """Vertex of the parabola through three samples, the middle one the largest."""
    x1, x3 = t3[0] - t3[1], t3[2] - t3[1]
    d1, d3 = v3[0] - v3[1], v3[2] - v3[1]
    a = (d1 / x1 - d3 / x3) / (x1 - x3)
    b = d1 / x1 - a * x1
    if not a < 0.0:
        return float(t3[1]), float(v3[1])  # flat top: nothing to refine on
    xv = min(max(-b / (2.0 * a), x1), x3)
    return float(t3[1] + xv), float(v3[1] + (a * xv + b) * xv)


def _pulse_peak(t, v, baseline, lo, hi, what):
    """Parabola-refined (time, height above baseline) of a positive pulse in [lo, hi]."""
    idx = _samples_in(t, lo, hi)
    if idx.size < 3:
        raise MeasureError(
            f"{what}: {idx.size} sample(s) in the peak window [{lo:.6g}, {hi:.6g}] s; "
            "need at least 3")
    exc = v[idx] - baseline
    worst = exc[int(np.argmax(np.abs(exc)))]
    # Same floor as step_time, so rounding of a flat trace is not read as a pulse.
    if abs(worst) < max(1e-12 * float(np.max(np.abs(v[idx]))), 1e-15):
        raise MeasureError(f"{what}: no pulse above the baseline in [{lo:.6g}, {hi:.6g}] s")
    if worst < 0.0:
        raise MeasureError(
            f"{what}: the pulse has the wrong sign (largest excursion from the "
            f"baseline is {worst:.4g} V, negative)")
    k = int(np.argmax(exc))
    if k == 0 or k == idx.size - 1:
        raise MeasureError(
            f"{what}: the maximum sits at the edge of the peak window "
            f"[{lo:.6g}, {hi:.6g}] s, so the peak is not inside it")
    m = idx[k]
    tp, vp = _parabola_top(t[m - 1:m + 2], v[m - 1:m + 2])
    return tp, vp - baseline


def pulse_figures(t, v, t0, t_base=None, window=None, tail_after=5e-6, from_charge=False):
    """Baseline, peak, peaking time and tail of a positive pulse starting at t0.

    t0 is the 50 % time of the test step (see step_time). The baseline is the
    mean over [t0 - t_base, t0]; the peak is searched in [t0, t0 + window] and
    refined by a parabola through the largest sample and its neighbours; the
    tail is the signed value at t_peak + tail_after against the baseline, or at
    t0 + tail_after with from_charge (where a train's next charge comes).
    """
    t, v = _waveform(t, v, 3)
    t0 = _scalar("t0", t0)
    t_base = _positive("t_base", PULSE_T_BASE if t_base is None else t_base)
    window = _positive("window", PULSE_WINDOW if window is None else window)
    tail_after = _positive("tail_after", tail_after)
    if not t[0] <= t0 <= t[-1]:
        raise MeasureError(f"t0 = {t0:.6g} s lies outside the data [{t[0]:.6g}, {t[-1]:.6g}] s")
    baseline = _baseline(t, v, t0 - t_base, t0, "pulse")
    t_peak, peak = _pulse_peak(t, v, baseline, t0, t0 + window, "pulse")
    t_tail = (t0 if from_charge else t_peak) + tail_after
    if t_tail <= t_peak:
        raise MeasureError(
            f"tail point t0 + {tail_after:.3g} s = {t_tail:.6g} s is not after the peak "
            f"at {t_peak:.6g} s")
    if t_tail > t[-1]:
        raise MeasureError(
            f"tail point {'t0' if from_charge else 't_peak'} + {tail_after:.3g} s = {t_tail:.6g} s is beyond the data "
            f"(ends at {t[-1]:.6g} s)")
    tail = float(np.interp(t_tail, t, v)) - baseline
    return {
        "baseline": baseline,
        "peak": peak,
        "tpeak": t_peak - t0,
        "tail": tail,
        "tail_pct": 100.0 * abs(tail) / peak,
    }


def train_amplitudes(t, v, t_steps, t_base=0.3e-6, window=3e-6):
    """Amplitudes of a pulse train, one positive pulse after each time in t_steps.

    Each pulse is measured against its own baseline, the mean over
    [ti - t_base, ti], so residual tails of earlier pulses cancel.
    Returns (amplitudes, baselines) as arrays in V.
    """
    t, v = _waveform(t, v, 3)
    steps = _array("t_steps", t_steps)
    _strictly_increasing("t_steps", steps)
    t_base = _positive("t_base", t_base)
    window = _positive("window", window)
    names = [f"pulse {i} (step at {ti:.6g} s)" for i, ti in enumerate(steps)]
    # All intervals are checked before any pulse is measured, so a bad
    # choice of windows is reported as such and not as a bad pulse.
    for i, (ti, what) in enumerate(zip(steps, names)):
        if ti - t_base < t[0] or ti + window > t[-1]:
            raise MeasureError(
                f"{what}: interval [{ti - t_base:.6g}, {ti + window:.6g}] s runs off the "
                f"data [{t[0]:.6g}, {t[-1]:.6g}] s")
        if i > 0 and ti - t_base <= steps[i - 1]:
            raise MeasureError(f"{what}: baseline interval reaches back to the previous step")
        if i + 1 < steps.size and ti + window > steps[i + 1]:
            raise MeasureError(
                f"{what}: peak window ends at {ti + window:.6g} s, after the next step "
                f"at {steps[i + 1]:.6g} s")
    amps, bases = [], []
    for ti, what in zip(steps, names):
        base = _baseline(t, v, ti - t_base, ti, what)
        _, amp = _pulse_peak(t, v, base, ti, ti + window, what)
        amps.append(amp)
        bases.append(base)
    return np.array(amps), np.array(bases)


def peaking_time_error_pct(tpeak, target=1.0e-6):
    """Signed deviation of the peaking time from its target, in %."""
    tpeak = _scalar("tpeak", tpeak)
    target = _positive("target", target)
    return 100.0 * (tpeak - target) / target


# ---------------------------------------------------------------- gain and linearity


def _line(x, y):
    """Least-squares slope and intercept; x sorted first so any input order gives
    the same bits."""
    order = np.argsort(x, kind="stable")
    xs, ys = x[order], y[order]
    xm, ym = np.mean(xs), np.mean(ys)
    sxx = float(np.sum((xs - xm) ** 2))
    if not sxx > 0.0:
        raise MeasureError("all abscissae are equal; no slope can be fitted")
    g = float(np.sum((xs - xm) * (ys - ym)) / sxx)
    return g, float(ym - g * xm)


def linear_fit(q, a):
    """Straight line a = gain * q + offset over all points, and its linearity.

    inl_pct: largest |residual| over the fitted amplitude at the largest charge.
    lin40_pct: |residual| of the largest-charge point over its own fitted value.
    residuals are in the input order.
    """
    q = _array("q", q)
    a = _array("a", a)
    _same_length("q", q, "a", a, 3)
    if np.unique(q).size != q.size:
        raise MeasureError("q has repeated values; the charges must be distinct")
    gain, offset = _line(q, a)
    fit = gain * q + offset
    res = a - fit
    k = int(np.argmax(q))
    full = float(fit[k])
    if not full > 0.0:
        raise MeasureError(
            f"fitted amplitude at the largest charge is {full:.4g}, not positive; "
            "linearity has no full scale to refer to")
    return {
        "gain": gain,
        "offset": offset,
        "inl_pct": 100.0 * float(np.max(np.abs(res))) / full,
        "lin40_pct": 100.0 * abs(float(res[k])) / full,
        "residuals": res,
    }


# ---------------------------------------------------------------- noise


def integrate_psd(f, s):
    """Integral of a one-sided PSD s (unit^2/Hz) over f, trapezoidal in linear f."""
    f = _array("f", f)
    s = _array("s", s)
    _same_length("f", f, "s", s, 2)
    _strictly_increasing("f", f)
    if f[0] < 0.0:
        raise MeasureError(f"f must not be negative, f[0] = {f[0]:.6g}")
    neg = np.flatnonzero(s < 0.0)
    if neg.size:
        i = int(neg[0])
        raise MeasureError(f"s is a power density and cannot be negative: s[{i}] = {s[i]:.6g}")
    return float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))


def _h2_on(f, f_h, h_i):
    """|h_i|^2 interpolated log-log from f_h onto f."""
    fh = _array("f_h", f_h)
    h = _array("h_i", h_i, allow_complex=True)
    _same_length("f_h", fh, "h_i", h, 2)
    _strictly_increasing("f_h", fh)
    if not (fh[0] > 0.0 and f[0] > 0.0):
        raise MeasureError("log-log interpolation of h_i needs positive frequencies in f and f_h")
    mag2 = np.abs(h) ** 2
    zero = np.flatnonzero(mag2 <= 0.0)
    if zero.size:
        raise MeasureError(f"h_i is zero at f_h = {fh[int(zero[0])]:.6g} Hz; "
                           "log-log interpolation needs |h_i| > 0")
    # A relative slack of 1e-9 absorbs rounding when both grids come from one sweep.
    if f[0] < fh[0] * (1.0 - 1e-9) or f[-1] > fh[-1] * (1.0 + 1e-9):
        raise MeasureError(
            f"f_h [{fh[0]:.6g}, {fh[-1]:.6g}] Hz does not cover f [{f[0]:.6g}, {f[-1]:.6g}] Hz")
    return np.exp(np.interp(np.log(f), np.log(fh), np.log(mag2)))


def enc_parts(f, onoise, gain_v_per_c, ileak=0.0, f_h=None, h_i=None):
    """ENC in electrons rms, total and split into circuit and leakage-shot parts.

    onoise: ngspice .noise output density, V/sqrt(Hz). gain_v_per_c: output
    peak per unit input charge, V/C. The shot noise of ileak (A), which the
    simulator does not model, is added as 2 q ileak |h_i|^2 with h_i the
    transimpedance input node -> output (V/A, complex or magnitude) on f_h.
    Returns {"enc_e", "enc_circuit_e", "enc_shot_e"}.
    """
    f = _array("f", f)
    on = _array("onoise", onoise)
    _same_length("f", f, "onoise", on, 2)
    if np.any(on < 0.0):
        raise MeasureError("onoise is an amplitude density in V/sqrt(Hz) and cannot be negative")
    gain = _positive("gain_v_per_c", gain_v_per_c)
    ileak = _scalar("ileak", ileak)
    if ileak < 0.0:
        raise MeasureError(f"ileak must not be negative, got {ileak:.6g} A")
    if (f_h is None) != (h_i is None):
        raise MeasureError("f_h and h_i must be given together")
    v2_circuit = integrate_psd(f, on ** 2)
    v2_shot = 0.0
    if h_i is None:
        if ileak > 0.0:
            raise MeasureError(
                "ileak > 0 needs the transimpedance h_i on frequencies f_h to add its shot noise")
    else:
        v2_shot = integrate_psd(f, 2.0 * Q_E * ileak * _h2_on(f, f_h, h_i))
    to_e = 1.0 / (gain * Q_E)
    return {
        "enc_e": math.sqrt(v2_circuit + v2_shot) * to_e,
        "enc_circuit_e": math.sqrt(v2_circuit) * to_e,
        "enc_shot_e": math.sqrt(v2_shot) * to_e,
    }


def enc_electrons(f, onoise, gain_v_per_c, ileak=0.0, f_h=None, h_i=None):
    """Equivalent noise charge in electrons rms (see enc_parts)."""
    return enc_parts(f, onoise, gain_v_per_c, ileak, f_h, h_i)["enc_e"]


def noise_groups(f, spectra, groups, split=None):
    """Output-noise power (V^2) of each group of devices, from per-device spectra.

    spectra: {name: density in V/sqrt(Hz)} as ngspice's noise1 plot names them, a device's
    total as onoise_<device> and its parts as onoise_<device>_<part>; only totals are summed,
    so no device counts twice. groups: [(group, regex on <device>)], the first match wins, and
    a device that matches none goes to "rest". split: {group: {subgroup: [part, ...]}} sums the
    named parts of that group's devices instead of their totals (parts not named go to
    "<group>_other"). Returns {group: power} with every group present.
    """
    f = _array("f", f)
    if not spectra:
        raise MeasureError("no device noise spectra")
    split = split or {}
    names = sorted(spectra)
    devices = [n for n in names if not any(o != n and n.startswith(o + "_") for o in names)]
    compiled = [(g, re.compile(rx)) for g, rx in groups]
    power = {g: 0.0 for g, _ in groups}
    power["rest"] = 0.0
    for sub in split.values():
        for name in sub:
            power[name] = 0.0
    for g in split:
        power[g + "_other"] = 0.0
    for dev in devices:
        if not dev.startswith("onoise_"):
            raise MeasureError(f"spectrum {dev!r} is not named onoise_<device>")
        path = dev[len("onoise_"):]
        group = next((g for g, rx in compiled if rx.search(path)), "rest")
        if group in split:
            parts = {n[len(dev) + 1:]: n for n in names if n.startswith(dev + "_")}
            if not parts:
                raise MeasureError(f"{path}: no part spectra to split into {sorted(split[group])}")
            used = set()
            for sub, wanted in split[group].items():
                for part in wanted:
                    if part in parts:
                        power[sub] += integrate_psd(f, _array(parts[part], spectra[parts[part]]) ** 2)
                        used.add(part)
            for part, n in parts.items():
                if part not in used:
                    power[group + "_other"] += integrate_psd(f, _array(n, spectra[n]) ** 2)
        else:
            power[group] += integrate_psd(f, _array(dev, spectra[dev]) ** 2)
    for g in split:
        power.pop(g, None)
    return power


def enc_slope(cd, enc):
    """Least-squares slope of ENC (e) against detector capacitance (pF), in e/pF."""
    cd = _array("cd", cd)
    enc = _array("enc", enc)
    _same_length("cd", cd, "enc", enc, 2)
    if np.unique(cd).size < 2:
        raise MeasureError("need at least two distinct detector capacitances")
    return _line(cd, enc)[0]


# ---------------------------------------------------------- loop stability


def loop_gain_tian(vx1, vy1, iv2):
    """Loop gain T(f) from a probe that opens the loop between nodes x and y.

    The probe is a voltage source from x (the amplifier's side) to y (the
    feedback network's side) and a current source that injects into y.
    Run 1 drives the voltage source (AC 1, current source 0): vx1 and vy1 are
    v(x) and v(y). Run 2 drives the current source (AC 1 A into y, voltage
    source 0): iv2 is the current through the voltage source from x to y.
    With Tv = -vx1/vy1 and Ti = -iv2/(1 + iv2), T = (Tv.Ti - 1)/(Tv + Ti + 2)
    (the double-injection result, exact for a linear loop whatever the
    loading on either side). T is positive at low frequency for negative
    feedback.
    """
    vx1 = _array("vx1", vx1, allow_complex=True)
    vy1 = _array("vy1", vy1, allow_complex=True)
    iv2 = _array("iv2", iv2, allow_complex=True)
    if not (vx1.size == vy1.size == iv2.size):
        raise MeasureError("loop probe vectors differ in length")
    if np.any(vy1 == 0) or np.any(1.0 + iv2 == 0):
        raise MeasureError("loop probe: a zero denominator (probe not in the loop?)")
    tv = -vx1 / vy1
    ti = -iv2 / (1.0 + iv2)
    den = tv + ti + 2.0
    if np.any(den == 0):
        raise MeasureError("loop probe: a zero denominator")
    return (tv * ti - 1.0) / den


def phase_margin(f, t_loop):
    """Phase margin (deg) and crossing frequency (Hz) of a loop gain T(f).

    T must exceed 1 in magnitude at the lowest frequency and fall through 1;
    the first crossing counts. The phase is unwrapped from the lowest
    frequency, and PM = 180 + phase(T) at the crossing (log interpolation).
    """
    f = _array("f", f)
    t_loop = _array("T", t_loop, allow_complex=True)
    _same_length("f", f, "T", t_loop, 2)
    _strictly_increasing("f", f)
    if f[0] <= 0:
        raise MeasureError("f must be positive for a phase margin")
    mag = np.abs(t_loop)
    if not mag[0] > 1.0:
        raise MeasureError(f"loop gain is {mag[0]:.3g} at the lowest frequency: no crossing to judge")
    if np.real(t_loop[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency: positive feedback or a swapped probe")
    below = np.flatnonzero(mag <= 1.0)
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1 in the frequency range")
    k = int(below[0])
    phase = np.unwrap(np.angle(t_loop))
    # a phase that turns up through +180 deg while |T| > 1 encircles the origin: a second loop
    # closes outside the probe, and 180 + phase is no margin of a single loop
    if np.max(phase[:k + 1]) > math.pi:
        raise MeasureError(f"loop gain turns through +180 deg (to {math.degrees(np.max(phase[:k + 1])):.0f}) "
                           "before it crosses unity: another loop closes outside the probe")
    lm0, lm1 = math.log(mag[k - 1]), math.log(mag[k])
    w = lm0 / (lm0 - lm1) if lm0 != lm1 else 0.0
    lf = math.log(f[k - 1]) + w * (math.log(f[k]) - math.log(f[k - 1]))
    ph = phase[k - 1] + w * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(ph), math.exp(lf)
