import json
import math
import os
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
from benches.rate import BURST_20FC, CHARGES_FC, STEPS  # noqa: E402
from fantail import model  # noqa: E402
from fantail.measure import Q_E, train_amplitudes  # noqa: E402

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
    train = model.Train(times, charges, p, room)
    heights = train.heights(enc, rng)
    # the same charges 1 ms apart: the channel's own response to each, without pile-up
    lone = model.Train(np.arange(counts) * 1e-3, charges, p, room).heights(enc, rng)
    area = float(np.sum(train.h) * train.dt)
    return dict(heights=heights, lone=lone, clipped=train.clipped, times=times, resolving=train.window,
                area=area, mean_charge=float(np.mean(charges)))


# the rate bench's train: a lone 20 fC charge, a lone 40 fC one, then 40 fC and four of 20 fC 5 us apart


def rate_case(data):
    """The rate bench's figure on the model: the largest change of a 20 fC amplitude in the
    burst against the lone one, each measured against its own baseline as that bench does."""
    p = model.check_params(data["params"])
    train = model.Train(STEPS, np.array(CHARGES_FC) * 1e-15, p, data["extras"]["vcsa_room_v"])
    t = np.arange(0.0, STEPS[-1] + 4e-6, 10e-9)
    amp, _ = train_amplitudes(t, train.output(t), STEPS, window=3e-6)
    return max(abs(amp[i] / amp[0] - 1.0) * 100.0 for i in BURST_20FC)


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
    ax.loglog(rates, [f["piled_up_pct"] for _, f in rows], "o-", label="piled up")
    ax.loglog(rates, [f["fwhm_pct"] for _, f in rows], "^-", label="5.9 keV line FWHM")
    ax.loglog(rates, [max(f["clipped_pct"], 1e-3) for _, f in rows], "s-", label="clipped at vcsa's room")
    ax.set_ylim(1e-2, 200)
    ax.set_ylabel("% of counts, % of the line")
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
            fig["rate_bench_pct"] = rate_case(data)
        except (model.ModelError, OSError, KeyError, ValueError) as exc:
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
            rows, lost = [], []
            for rate in RATES:
                try:
                    rows.append((rate, figures(record(data, rate, SWEEP_COUNTS, SEED), rate)))
                except model.ModelError as exc:
                    # a rate whose spectrum has no line left to fit is listed, not dropped silently
                    lost.append((rate, str(exc)))
            if not rows:
                print("spectra tt: no rate of the sweep left a line", file=sys.stderr)
                failed += 1
                continue
            sweep = [n for n in names if n in rows[0][1]]
            print("\n| rate (1/s) | " + " | ".join(sweep) + " |")
            print("|---" * (len(sweep) + 1) + "|")
            for rate, f in rows:
                print(f"| {rate:.0e} | " + " | ".join(f"{f[n]:.2f}" for n in sweep) + " |")
            for rate, why in lost:
                print(f"| {rate:.0e} | " + " | ".join("-" for _ in sweep) + f" |  (no figures: {why})")
            print()
            plot_rates(rows, os.path.join(ROOT, "doc", "pileup-tt.png"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
