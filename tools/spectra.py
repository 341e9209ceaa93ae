import json
import math
import os
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
from fantail import model  # noqa: E402
from fantail.measure import Q_E  # noqa: E402

RATE = 1e5
COUNTS = 100000
SEED = 20260101
RATES = (1e3, 3e3, 1e4, 3e4, 1e5, 3e5, 1e6)
SWEEP_COUNTS = 20000
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def load(run_dir, corner):
    path = os.path.join(run_dir, corner, "spec", "model", corner, "model.json")
    try:
        with open(path) as fh:
            data = json.load(fh)
    except (OSError, ValueError) as exc:
        raise model.ModelError(f"{path}: no model bench result ({exc})") from None
    for key in ("params", "extras", "gain_v_per_c", "enc_model_e"):
        if key not in data:
            raise model.ModelError(f"{path}: no {key}")
    return data


def record(data, rate, counts, seed):
    """Heights (C) of one train and of the same charges as lone pulses, with the pile-up figures."""
    p = model.check_params(data["params"])
    rng = np.random.default_rng(seed)
    charges = model.gas_charges(counts, rng)
    times = model.poisson_times(rate, counts, rng)
    room = data["extras"]["vcsa_room_v"]
    enc = data["enc_model_e"]
    heights, clipped = model.train_heights(times, charges, p, enc, rng, room)
    lone = charges + rng.normal(0.0, enc * Q_E, counts)
    t, h = model.impulse_response(p)
    tp, peak = model.peak_of(t, h)
    resolving = model.resolving_time(t, h)
    area = float(np.sum(h) * (t[1] - t[0]) / peak)
    return dict(heights=heights, lone=lone, clipped=clipped, times=times, resolving=resolving,
                area=area, mean_charge=float(np.mean(charges)))


def figures(rec, rate):
    lo, hi = 0.0, 2.0 * model.SOURCE["line_ev"] / model.SOURCE["w_ev"] * model.SOURCE["gain"] \
        * model.SOURCE["strip_share"] * Q_E
    pos0, width0 = model.line_figures(rec["lone"], lo, hi)
    pos, width = model.line_figures(rec["heights"], lo, hi)
    return {
        "resolving_us": rec["resolving"] * 1e6,
        "piled_up_pct": 100 * model.piled_fraction(rec["times"], rec["resolving"]),
        "piled_up_poisson_pct": 100 * (1 - math.exp(-2 * rate * rec["resolving"])),
        "line_fc": pos0 * 1e15,
        "line_shift_pct": 100 * (pos - pos0) / pos0,
        "fwhm_lone_pct": 100 * width0 / pos0,
        "fwhm_pct": 100 * width / pos,
        "clipped_pct": 100 * float(np.mean(rec["clipped"])),
        "baseline_shift_fc": rate * rec["mean_charge"] * rec["area"] * 1e15,
    }


def plot_spectra(data, rec, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    gain_mv = data["gain_v_per_c"] * 1e-12
    bins = np.linspace(0, 45 * gain_mv, 226)
    fig, ax = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    ax.hist(rec["lone"] * 1e15 * gain_mv, bins=bins, histtype="step", label="lone pulses")
    ax.hist(rec["heights"] * 1e15 * gain_mv, bins=bins, histtype="step", label=f"{RATE:.0e} counts/s")
    ax.set_xlabel("output pulse height (mV)")
    ax.set_ylabel("counts per bin")
    ax.set_yscale("log")
    ax.set_title("Fe-55 in argon on one strip, tt (model)", fontsize=10)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_rates(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rates = [r for r, _ in rows]
    fig, ax = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    ax.semilogx(rates, [f["piled_up_pct"] for _, f in rows], "o-", label="piled up (%)")
    ax.semilogx(rates, [f["line_shift_pct"] for _, f in rows], "s-", label="5.9 keV line shift (%)")
    ax.semilogx(rates, [f["fwhm_pct"] for _, f in rows], "^-", label="5.9 keV line FWHM (%)")
    ax.set_xlabel("count rate on the strip (1/s)")
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title("Pile-up against rate, tt (model)", fontsize=10)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv):
    if len(argv) != 1:
        print("usage: spectra.py RUN_DIR (the model bench's runs, RUN_DIR/CORNER/spec/model/CORNER)", file=sys.stderr)
        return 2
    run_dir = argv[0]
    failed = 0
    names = None
    for corner in CORNERS:
        try:
            data = load(run_dir, corner)
            rec = record(data, RATE, COUNTS, SEED)
            fig = figures(rec, RATE)
        except model.ModelError as exc:
            print(f"spectra {corner}: {exc}", file=sys.stderr)
            failed += 1
            continue
        if names is None:
            names = list(fig)
            print("| corner | " + " | ".join(names) + " |")
            print("|---" * (len(names) + 1) + "|")
        print(f"| {corner} | " + " | ".join(f"{fig[n]:.2f}" for n in names) + " |", flush=True)
        if corner == "tt":
            plot_spectra(data, rec, os.path.join(ROOT, "doc", "spectra-tt.png"))
            rows = []
            for rate in RATES:
                rows.append((rate, figures(record(data, rate, SWEEP_COUNTS, SEED), rate)))
            print("\n| rate (1/s) | " + " | ".join(names) + " |")
            print("|---" * (len(names) + 1) + "|")
            for rate, f in rows:
                print(f"| {rate:.0e} | " + " | ".join(f"{f[n]:.2f}" for n in names) + " |")
            print()
            plot_rates(rows, os.path.join(ROOT, "doc", "pileup-tt.png"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
