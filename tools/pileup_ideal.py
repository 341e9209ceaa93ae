"""Pile-up of an ideal CR-RC-RC shaper on the rate bench's train (doc/design-notes.md, the attempts on rate_pileup).

A step into a CR (tau_d) and a second-order low pass (w0, Q; Q = 0.5 is two equal real poles),
scaled to 1.0 us peaking. The train and the amplitude measure are the rate bench's: a lone
20 fC charge, then 40 fC and four 20 fC charges 5 us apart, each amplitude from the mean over
0.3 us before its charge. Prints the worst burst deviation in %, and the white series noise index
(the integral of the squared slope of the unit-peak pulse, per us) that the shape costs.
Usage: python3 tools/pileup_ideal.py
"""
import numpy as np

DT = 2e-9
T = np.arange(0.0, 60e-6, DT)
TRAIN = [(2e-6, 1.0), (20e-6, 2.0), (25e-6, 1.0), (30e-6, 1.0), (35e-6, 1.0), (40e-6, 1.0)]


def step_response(tau_d, w0, q):
    """Output of CR (tau_d) then w0^2 / (s^2 + s w0/q + w0^2) for a unit step at t = 0."""
    if abs(q - 0.5) < 1e-9:
        # equal real poles: the closed form (the state matrix below is defective there)
        a, b = 1.0 / tau_d, w0
        if abs(a - b) < 1e-9 * b:
            a *= 1.0 + 1e-6
        k = 1.0 / (b - a) ** 2
        return b * b * (k * np.exp(-a * T) - k * np.exp(-b * T) + T * np.exp(-b * T) / (a - b))
    a = np.array([[-1.0 / tau_d, 0.0, 0.0], [0.0, 0.0, 1.0], [-w0 ** 2, -w0 ** 2, -w0 / q]])
    bvec = np.array([1.0 / tau_d, 0.0, w0 ** 2])
    ev, vec = np.linalg.eig(a)
    inv = np.linalg.inv(vec)
    ad = (vec @ np.diag(np.exp(ev * DT)) @ inv).real
    bd = (vec @ np.diag((np.exp(ev * DT) - 1.0) / ev) @ inv @ bvec).real
    x = np.zeros(3)
    out = np.empty(T.size)
    for k in range(T.size):
        out[k] = x[1]
        x = ad @ x + bd
    return out


def pileup_pct(h):
    def shifted(t0):
        k = int(round(t0 / DT))
        o = np.zeros_like(h)
        o[k:] = h[:h.size - k]
        return o
    v = sum(q * shifted(t0) for t0, q in TRAIN)
    amps = []
    for t0, _ in TRAIN:
        base = v[(T > t0 - 0.3e-6) & (T <= t0)].mean()
        amps.append(v[(T > t0) & (T < t0 + 3e-6)].max() - base)
    return max(abs(a / amps[0] - 1.0) for a in amps[2:]) * 100.0


def scaled(ratio, q, tpeak=1e-6):
    """The response with tau_d.w0 = RATIO, its time scale set so that it peaks at TPEAK."""
    lo, hi = 0.1e-6, 3e-6
    for _ in range(30):
        s = 0.5 * (lo + hi)
        if T[np.argmax(step_response(ratio * s, 1.0 / s, q))] > tpeak:
            hi = s
        else:
            lo = s
    return step_response(ratio * s, 1.0 / s, q)


def main():
    for q in (0.5, 0.62, 0.707):
        for ratio in (0.75, 1.0, 1.2, 1.5):
            h = scaled(ratio, q)
            hn = h / h.max()
            series = np.sum(np.diff(hn) ** 2) / DT * 1e-6
            print(f"Q {q:5.3f}  tau_d.w0 {ratio:4.2f}  peak {T[np.argmax(h)] * 1e6:.3f} us  "
                  f"pile-up {pileup_pct(h):5.2f} %  series index {series:.3f} /us")


if __name__ == "__main__":
    main()
