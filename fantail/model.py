import math

import numpy as np

from fantail.measure import Q_E, MeasureError, integrate_psd

K_B = 1.380649e-23  # Boltzmann constant, J/K

# PARAMETERS
# name: what it is; every one is a positive finite number from the model bench's block runs
PARAMS = {
    "temp_k": "temperature",
    "ct_f": "capacitance at the CSA input: strip, test capacitor, M1's Cgg and wiring, Cf excluded",
    "cf_f": "feedback capacitor Cf",
    "cp_f": "pole-zero capacitors Cp, all copies",
    "gf_s": "Mf's conductance at its working point",
    "gp_s": "the Mp copies' conductance, all copies",
    "mf_i_a": "Mf's DC current, the leakage and M1's gate current it carries",
    "mp_i_a": "the Mp copies' DC current, all copies",
    "isat_a": "Mf's saturation current, its forward current at the working point",
    "tau1_s": "A1's time constant, R1 C1",
    "tau23_s": "the sum of the second stage's time constants, tau2 + tau3",
    "tau2tau3_s2": "their product, tau2 tau3 (a pair of complex poles where A2's delay makes one)",
    "gm1_s": "M1's transconductance",
    "m1_white_a2_hz": "M1's white drain-current noise density",
    "m1_kf_v2": "M1's flicker noise referred to its gate, en^2 f^af at 1 Hz",
    "m1_af": "M1's flicker exponent",
    "ig_a": "M1's gate current, magnitude",
    "ileak_a": "strip leakage current",
}

# where a measured noise spectrum enters: a drain current at the folding node (referred to M1's
# gate through gm1), a current into sum1 (referred to the input through the pole-zero copies), or
# the output, scaled to a current into sum1 by the shaper's transimpedance at low frequencies
PLACES = ("fold", "sum1", "out")

# series and parallel terms, in the order the model prints them
TERMS = ("m1_channel", "m1_flicker", "m1_gate", "leak", "mf", "mp")


class ModelError(MeasureError):
    """A parameter or spectrum the model cannot use: missing, garbled or out of range."""


def check_params(params):
    """The parameters as floats; fails on a missing, unknown, non-numeric or non-positive one."""
    if not isinstance(params, dict):
        raise ModelError(f"parameters must be a dict, got {type(params).__name__}")
    missing = sorted(set(PARAMS) - set(params))
    if missing:
        raise ModelError(f"missing model parameter(s): {', '.join(missing)}")
    unknown = sorted(set(params) - set(PARAMS))
    if unknown:
        raise ModelError(f"unknown model parameter(s): {', '.join(unknown)}")
    out = {}
    for name in PARAMS:
        value = params[name]
        if isinstance(value, (bool, str, complex)) or value is None:
            raise ModelError(f"model parameter {name} ({PARAMS[name]}) is not a real number: {value!r}")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"model parameter {name} ({PARAMS[name]}) is not a number: {value!r}") from None
        if not math.isfinite(value) or value <= 0.0:
            raise ModelError(f"model parameter {name} ({PARAMS[name]}) must be positive and finite, "
                             f"got {value!r}")
        out[name] = value
    return out


def check_spectrum(name, f, s):
    """A one-sided noise density (A^2/Hz) on increasing positive frequencies."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise ModelError(f"spectrum {name}: frequency and density must be 1-D of the same length >= 2")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ModelError(f"spectrum {name}: non-finite values")
    if f[0] <= 0.0 or np.any(np.diff(f) <= 0.0):
        raise ModelError(f"spectrum {name}: frequencies must be positive and increasing")
    if np.any(s < 0.0):
        raise ModelError(f"spectrum {name}: a power density cannot be negative")
    return f, s


# TRANSFER FUNCTIONS


def csa(s, p):
    """Current into sum1 per input current: the CSA with Cf || Mf into the copies Cp || Mp."""
    return (s * p["cp_f"] + p["gp_s"]) / (s * p["cf_f"] + p["gf_s"])


def shaper(s, p):
    """The shaper's shape per current into sum1: A1's pole, then A2's two RC sections in multiple
    feedback, whose poles -1/tau2 and -1/tau3 are those of 1 + s (tau2 + tau3) + s^2 tau2 tau3 (gain left out)."""
    return 1.0 / ((1 + s * p["tau1_s"]) * (1 + s * p["tau23_s"] + s * s * p["tau2tau3_s2"]))


def response(f, p):
    """Output per input current (V/A up to the channel's gain), at frequencies f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return csa(s, p) * shaper(s, p)


def shaper_taus(p):
    """The shaper's time scales: tau1, sqrt(tau2 tau3) and (tau2 + tau3) / 2."""
    return [p["tau1_s"], math.sqrt(p["tau2tau3_s2"]), p["tau23_s"] / 2]


def impulse_response(p, dt=None, n=1 << 17, path="input"):
    """(t, h): the output for a unit charge, by the inverse transform: at the input (path
    "input", through the CSA and its copies) or straight into sum1 (path "sum1")."""
    taus = shaper_taus(p)
    if dt is None:
        dt = min(taus) / 50.0
    if n * dt < 20.0 * max(taus):
        raise ModelError(f"impulse response record of {n * dt:.3g} s is shorter than 20 time constants")
    f = np.fft.rfftfreq(n, dt)
    s = 2j * np.pi * f
    shape = response(f, p) if path == "input" else shaper(s, p)
    h = np.fft.irfft(shape, n) / dt
    return np.arange(n) * dt, h


def peak_of(t, h):
    """(time, height) of a pulse's largest value, refined by a parabola through its neighbours."""
    t = np.asarray(t, dtype=float)
    h = np.asarray(h, dtype=float)
    k = int(np.argmax(h))
    if k == 0 or k == h.size - 1:
        raise ModelError("the pulse's largest value sits at the end of its record")
    y0, y1, y2 = h[k - 1], h[k], h[k + 1]
    den = y0 - 2 * y1 + y2
    x = 0.5 * (y0 - y2) / den if den < 0 else 0.0
    return float(t[k] + x * (t[k + 1] - t[k])), float(y1 - 0.25 * (y0 - y2) * x)


def unit_peak(p):
    """Peak output for a unit charge, and its time after the charge."""
    t, h = impulse_response(p)
    tp, hp = peak_of(t, h)
    return hp, tp


# ENC


def frequencies(p, points_per_decade=50):
    """A log grid wide enough for every pole of the channel and for the CSA's decay."""
    taus = shaper_taus(p)
    lo = 1e-3 / (2 * np.pi * max(max(taus), p["cf_f"] / p["gf_s"]))
    hi = 1e3 / (2 * np.pi * min(taus))
    decades = math.log10(hi / lo)
    return np.logspace(math.log10(lo), math.log10(hi), int(decades * points_per_decade) + 1)


def enc_of(f, s_in, p, peak):
    """ENC in electrons of an input-current noise density s_in (A^2/Hz) on f."""
    return math.sqrt(integrate_psd(f, s_in * np.abs(response(f, p)) ** 2)) / peak / Q_E


def on_grid(f, f_s, s):
    """A measured density interpolated log-log onto f, held flat beyond its ends."""
    floor = max(np.max(s) * 1e-30, 1e-60)
    return np.exp(np.interp(np.log(f), np.log(f_s), np.log(np.maximum(s, floor))))


def enc_terms(params, spectra=None):
    """Each term's ENC (e rms) and the total, at the strip capacitance in params.

    ENC^2 = (Ct + Cf)^2 [en_w^2 W_s + Kf W_f] + [2 q (Ileak + Ig) + i_Mf^2 + i_Mp^2 / N^2] W_p
            + the measured spectra, folding-node currents as series and sum1 currents as parallel,

    with every weighting integral W taken numerically over |csa(s) shaper(s)|^2 and the peak
    of the same response for a unit charge. An output spectrum keeps its own shape: the shaper's
    amplifiers add noise above the band where the shaper's three poles describe them. A series voltage en at M1's gate is an input current
    en (s (Ct + Cf) + gf); Mf's forward and reverse currents If and Ir make 2 q (If + Ir) =
    4 k T gf + 2 q I_Mf; the copies' current noise enters sum1 and counts 1/N^2 at the input,
    N = csa(s) at high frequency."""
    p = check_params(params)
    spectra = spectra or {}
    f = frequencies(p)
    w = 2 * np.pi * f
    peak, _ = unit_peak(p)
    kt = K_B * p["temp_k"]
    ctot = p["ct_f"] + p["cf_f"]
    series_to_input = np.abs(1j * w * ctot + p["gf_s"]) ** 2
    n2 = np.abs(csa(1j * w, p)) ** 2

    en2_white = p["m1_white_a2_hz"] / p["gm1_s"] ** 2
    en2_flicker = p["m1_kf_v2"] / f ** p["m1_af"]
    white = np.ones_like(f)
    terms = {
        "m1_channel": enc_of(f, en2_white * series_to_input, p, peak),
        "m1_flicker": enc_of(f, en2_flicker * series_to_input, p, peak),
        "m1_gate": enc_of(f, 2 * Q_E * p["ig_a"] * white, p, peak),
        "leak": enc_of(f, 2 * Q_E * p["ileak_a"] * white, p, peak),
        "mf": enc_of(f, (4 * kt * p["gf_s"] + 2 * Q_E * p["mf_i_a"]) * white, p, peak),
        "mp": enc_of(f, (4 * kt * p["gp_s"] + 2 * Q_E * p["mp_i_a"]) / n2, p, peak),
    }
    for name, (place, f_s, s) in spectra.items():
        if place not in PLACES:
            raise ModelError(f"spectrum {name}: place {place!r} is not one of {PLACES}")
        f_s, s = check_spectrum(name, f_s, s)
        if place == "out":
            terms[name] = math.sqrt(integrate_psd(f_s, s)) / peak / Q_E
            continue
        density = on_grid(f, f_s, s)
        if place == "fold":
            s_in = density / p["gm1_s"] ** 2 * series_to_input
        else:
            s_in = density / n2
        terms[name] = enc_of(f, s_in, p, peak)
    terms["total"] = math.sqrt(sum(e * e for e in terms.values()))
    return terms


def rel_error_pct(model, transistors):
    """|model - transistors| in % of the transistors' figure."""
    if not transistors > 0:
        raise ModelError(f"the transistors' ENC must be positive, got {transistors!r}")
    return 100.0 * abs(model - transistors) / transistors


# FITS TO BLOCK RUNS


def fit_power_law(f, s, f_lo, f_hi):
    """(k, a) of s = k / f^a, least squares in log-log over [f_lo, f_hi]."""
    f, s = check_spectrum("flicker", f, s)
    band = (f >= f_lo) & (f <= f_hi) & (s > 0)
    if np.count_nonzero(band) < 3:
        raise ModelError(f"fewer than 3 points of the flicker spectrum in [{f_lo:g}, {f_hi:g}] Hz")
    slope, icpt = np.polyfit(np.log(f[band]), np.log(s[band]), 1)
    return float(np.exp(icpt)), float(-slope)


def scaled_lstsq(m, a, weight):
    """Weighted least squares with each column scaled to unit norm first: the powers of w span
    decades. A fit on 1/z weighted by |z| minimises the relative error of z."""
    m = m * weight[:, None]
    a = a * weight
    norms = np.linalg.norm(m, axis=0)
    if np.any(norms == 0):
        raise ModelError("fit: a column of zeros")
    x, *_ = np.linalg.lstsq(m / norms, a, rcond=None)
    return x / norms


def fit_first_order(f, z):
    """(r, tau) of z = r / (1 + j w tau) from a complex response on f, least squares on 1/z."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    y = 1.0 / np.asarray(z, dtype=complex)
    a = np.concatenate([np.real(y), np.imag(y)])
    ones, zeros = np.ones_like(w), np.zeros_like(w)
    m = np.column_stack([np.concatenate([ones, zeros]), np.concatenate([zeros, w])])
    g0, c = scaled_lstsq(m, a, np.tile(np.abs(z), 2))
    if not (g0 > 0 and c > 0):
        raise ModelError(f"first-order fit: no positive resistance and time constant ({g0:.3g}, {c:.3g})")
    return float(1.0 / g0), float(c / g0)


def fit_second_order(f, r):
    """(g, tau_a + tau_b, tau_a tau_b) of r = g / ((1 + j w tau_a)(1 + j w tau_b)), least squares
    on 1/r = (1 - w^2 tau_a tau_b + j w (tau_a + tau_b)) / g; the poles may be a complex pair."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    y = 1.0 / np.asarray(r, dtype=complex)
    ones, zeros = np.ones_like(w), np.zeros_like(w)
    m = np.column_stack([np.concatenate([ones, zeros]),
                         np.concatenate([-w ** 2, zeros]),
                         np.concatenate([zeros, w])])
    a0, a2, a1 = scaled_lstsq(m, np.concatenate([np.real(y), np.imag(y)]), np.tile(np.abs(r), 2))
    if not a0 > 0:
        raise ModelError(f"second-order fit: no positive gain (1/g = {a0:.3g})")
    total, product = a1 / a0, a2 / a0
    if not (total > 0 and product > 0):
        raise ModelError(f"second-order fit: poles not in the left half-plane (sum {total:.3g} s, "
                         f"product {product:.3g} s^2)")
    return float(1.0 / a0), float(total), float(product)


def group_spectra(spectra, groups):
    """Each group's output-noise power density (V^2/Hz) from ngspice's per-device spectra
    (onoise_<device> totals, V/sqrt(Hz)); groups: [(group, compiled regex on <device>)], the
    first match wins, the others go to "rest"."""
    names = sorted(n for n in spectra if n.startswith("onoise_") and n != "onoise_spectrum")
    devices = [n for n in names if not any(o != n and n.startswith(o + "_") for o in names)]
    if not devices:
        raise ModelError("no device noise spectra")
    out = {}
    for dev in devices:
        path = dev[len("onoise_"):]
        group = next((g for g, rx in groups if rx.search(path)), "rest")
        out[group] = out.get(group, 0.0) + np.asarray(spectra[dev], dtype=float) ** 2
    return out


def part_spectrum(spectra, parts):
    """The sum of the named parts' power densities over every device (onoise_<device>_<part>)."""
    total = None
    for name, v in spectra.items():
        if name.startswith("onoise_") and name.rsplit("_", 1)[-1] in parts:
            total = v ** 2 if total is None else total + v ** 2
    if total is None:
        raise ModelError(f"no device spectra of the parts {sorted(parts)}")
    return total


# CSA CHARGE ON Cf


def csa_charge_after(q0, t, p):
    """Charge left on Cf (C above its idle level) a time t after it held q0.

    Mf in weak inversion carries Isat (1 - exp(-v/UT)); above its idle level the excess
    discharge current is (Isat - I_Mf) (1 - exp(-x)), x = q / (Cf UT), whose solution is
    exp(x) - 1 = (exp(x0) - 1) exp(-t / tau_f) with tau_f = Cf UT / (Isat - I_Mf) = Cf / gf. A
    large charge first falls linearly at Isat - I_Mf, then exponentially."""
    ut = K_B * p["temp_k"] / Q_E
    x0 = np.maximum(np.asarray(q0, dtype=float) / (p["cf_f"] * ut), 1e-300)
    tau_f = p["cf_f"] / p["gf_s"]
    # in logarithms, so that a charge of many UT neither overflows nor loses its linear fall
    x = np.logaddexp(0.0, x0 - np.asarray(t, dtype=float) / tau_f + np.log(-np.expm1(-x0)))
    return x * p["cf_f"] * ut


# PULSE-HEIGHT SPECTRA AND PILE-UP

# The 5.9 keV line of Fe-55 in argon and its escape peak (the argon K fluorescence of 2.96 keV
# leaving the gap), through an avalanche of Polya statistics, of which the channel's strip takes
# a fixed share. The figures are the textbook's (doc/spectra.md).
SOURCE = {
    "line_ev": 5900.0,
    "escape_ev": 5900.0 - 2960.0,
    "escape_fraction": 0.10,
    "w_ev": 26.0,
    "fano": 0.2,
    "polya_theta": 0.5,
    "gain": 1100.0,
    "strip_share": 0.5,
}


def gas_charges(n, rng, source=SOURCE):
    """Charges (C, positive) on the strip for n absorbed photons.

    Primary electrons: normal with mean E/W and variance F E/W. Each electron's avalanche is a
    Polya (gamma) variable of shape 1 + theta and mean G, so the sum over n0 electrons is gamma
    of shape n0 (1 + theta) and scale G / (1 + theta)."""
    energy = np.where(rng.random(n) < source["escape_fraction"], source["escape_ev"], source["line_ev"])
    mean = energy / source["w_ev"]
    n0 = np.maximum(np.rint(rng.normal(mean, np.sqrt(source["fano"] * mean))), 1.0)
    theta = source["polya_theta"]
    electrons = rng.gamma(n0 * (1 + theta), source["gain"] / (1 + theta))
    return electrons * source["strip_share"] * Q_E


def poisson_times(rate, n, rng):
    """Arrival times (s) of n events at a mean rate, exponential gaps."""
    if not rate > 0:
        raise ModelError(f"rate must be positive, got {rate!r}")
    return np.cumsum(rng.exponential(1.0 / rate, n))


def piled_fraction(times, resolving):
    """Fraction of events with another within the resolving time before or after them."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise ModelError("pile-up needs at least two events")
    gaps = np.diff(times)
    close = np.zeros(times.size, dtype=bool)
    close[1:] |= gaps < resolving
    close[:-1] |= gaps < resolving
    return float(np.mean(close))


def resolving_time(t, h, frac=0.01):
    """The time a pulse stays above frac of its peak: a neighbour within it moves the peak by more."""
    t = np.asarray(t, dtype=float)
    h = np.asarray(h, dtype=float)
    above = np.flatnonzero(h >= frac * np.max(h))
    if above.size == 0 or above[-1] == h.size - 1:
        raise ModelError("the pulse does not fall back below its threshold within its record")
    return float(t[above[-1]] - t[above[0]])


class Train:
    """A train of charges through the channel, its output in units of the input charge.

    The linear part is each charge's own response (the CSA, its copies and the shaper as in
    enc_terms). On top of it, Mf and the copies leave their small-signal range under a large
    charge: with x = (vcsa - idle) / UT the copies put into sum1, beyond N times the input
    current, U (1 - exp(-x)) with U = (gp - N gf) UT, where the linear part has U x. Their
    difference, with x from the charge on Cf (csa_charge_after) and from the linear decay, goes
    through the shaper alone: a charge that outruns Isat stretches the copies' mismatch current
    over Q / Isat, a slow tail under the next pulses. A charge that would lift vcsa above its room
    counts only as far as it fits, and its pulse is flagged as clipped."""

    def __init__(self, times, charges, p, room_v):
        p = check_params(p)
        self.p = p
        self.times = np.asarray(times, dtype=float)
        charges = np.asarray(charges, dtype=float)
        if self.times.shape != charges.shape or self.times.size == 0 or np.any(np.diff(self.times) < 0):
            raise ModelError("a train needs as many charges as times, the times in order")
        self.t, h = impulse_response(p)
        self.tp, peak = peak_of(self.t, h)
        self.h = h / peak
        self.h_sum1 = impulse_response(p, path="sum1")[1] / peak
        self.dt = self.t[1] - self.t[0]
        self.window = resolving_time(self.t, self.h)
        ut = K_B * p["temp_k"] / Q_E
        self.cf_ut = p["cf_f"] * ut
        self.tau_f = p["cf_f"] / p["gf_s"]
        self.u = (p["gp_s"] - p["cp_f"] / p["cf_f"] * p["gf_s"]) * ut
        self.history = max(self.window, 20 * self.tau_f)
        q_room = p["cf_f"] * room_v
        self.eff = np.empty_like(charges)
        self.q_after = np.empty_like(charges)
        q, last = 0.0, self.times[0]
        for i, (ti, qi) in enumerate(zip(self.times, charges)):
            q = float(csa_charge_after(q, ti - last, p))
            last = ti
            self.eff[i] = min(qi, max(q_room - q, 0.0))
            q += qi
            self.q_after[i] = q
        self.clipped = self.eff < charges

    def _span(self, lo, hi):
        return np.searchsorted(self.times, lo, "left"), np.searchsorted(self.times, hi, "right")

    def output(self, at):
        """The output (C, input-charge units, idle baseline 0) at the increasing times AT."""
        at = np.asarray(at, dtype=float)
        out = np.zeros_like(at)
        a, b = self._span(at[0] - self.window, at[-1])
        for j in range(a, b):
            out += self.eff[j] * np.interp(at - self.times[j], self.t, self.h, left=0.0, right=0.0)
        if self.u == 0.0:
            return out
        # the copies' mismatch current, on the response's own grid from a window before AT
        tau = np.arange(at[0] - self.window, at[-1] + self.dt, self.dt)
        a, b = self._span(tau[0] - self.history, tau[-1])
        if a == b:
            return out
        last = np.searchsorted(self.times, tau, "right") - 1
        held = last >= 0
        x_nl = np.zeros_like(tau)
        x_nl[held] = csa_charge_after(self.q_after[last[held]], tau[held] - self.times[last[held]],
                                      self.p) / self.cf_ut
        x_lin = np.zeros_like(tau)
        for j in range(a, b):
            since = tau - self.times[j]
            x_lin += np.where(since >= 0, self.eff[j] / self.cf_ut * np.exp(-np.maximum(since, 0) / self.tau_f), 0.0)
        extra = self.u * (-np.expm1(-x_nl) - x_lin)
        tail = np.convolve(extra, self.h_sum1[:int(self.window / self.dt) + 1])[:tau.size] * self.dt
        return out + np.interp(at, tau, tail)

    def heights(self, enc_e, rng):
        """Each pulse's largest output within [t_i, t_i + 2 tp], plus the ENC as a normal deviate."""
        grid = np.arange(0.0, 2 * self.tp, self.dt)
        heights = np.array([np.max(self.output(ti + grid)) for ti in self.times])
        return heights + rng.normal(0.0, enc_e * Q_E, heights.size)


def line_figures(heights, lo, hi, bins=400):
    """(position, FWHM) of the highest peak of a height histogram within [lo, hi]: the mean of
    the heights within its half height, and its width there, interpolated between bins."""
    counts, edges = np.histogram(heights, bins=bins, range=(lo, hi))
    if counts.max() == 0:
        raise ModelError(f"no heights within [{lo:.3g}, {hi:.3g}]")
    centres = 0.5 * (edges[1:] + edges[:-1])
    smooth = np.convolve(counts, np.ones(5) / 5, mode="same")
    k = int(np.argmax(smooth))
    half = smooth[k] / 2
    left = k
    while left > 0 and smooth[left] > half:
        left -= 1
    right = k
    while right < smooth.size - 1 and smooth[right] > half:
        right += 1
    if smooth[left] > half or smooth[right] > half:
        raise ModelError("the line's half height lies outside the histogram")
    x_left = np.interp(half, [smooth[left], smooth[left + 1]], [centres[left], centres[left + 1]])
    x_right = np.interp(half, [smooth[right], smooth[right - 1]], [centres[right], centres[right - 1]])
    heights = np.asarray(heights, dtype=float)
    inside = heights[(heights >= x_left) & (heights <= x_right)]
    return float(np.mean(inside)), float(x_right - x_left)
