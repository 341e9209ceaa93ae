# Crossings outside CI

We ran each block's shortest bench once at the crossings of supply, temperature and passives that
the five signoff corners do not pair: slow transistors at 1.32 V and fast ones at 1.08 V, both
temperature ends (wcs and bcs passives with their own process), and slow transistors with bcs
passives, fast ones with wcs passives, at their own supply. The benches are pulse (the whole
channel and its undershoot), stab (csa_core's A0 and loop, A1, A2), startup (the bias) and dc (the
operating point, the follower's level). The run is `make crossings` (crossings/channel.toml, the
same benches and limits as signoff/channel.toml) on the circuit of this stage: csa_core extracted,
the other blocks schematic. Every result is listed, failures too.

| crossing | process, vdd, temp, passives | 20 fC peak (mV) | tail 0 / 1 nA (%) | peak time, pulse bench (us), code | csa_pm min (deg) | A1 / A2 pm (deg) | A0 idle / at 40 fC (dB) | startup iref (uA), settle (ms) |
|---|---|---|---|---|---|---|---|---|
| ss_hv_cold | ss, 1.32 V, -20 C, wcs | 140.3 | 0.04 / 0.10 | 0.974, 1 | 72.4 | 73.7 / 65.5 | 90.1 / 89.8 | 3.75, 4.3 |
| ss_hv_hot | ss, 1.32 V, 85 C, wcs | 129.9 | 0.08 / 0.14 | 1.030, 1 | 73.6 | 84.0 / 75.4 | 84.4 / 76.6 | 5.48, 3.2 |
| ff_lv_cold | ff, 1.08 V, -20 C, bcs | 170.5 | 0.01 / 0.00 | 0.954, 7 | 72.3 | 78.4 / 70.8 | 85.7 / 81.4 | 4.77, 2.1 |
| ff_lv_hot | ff, 1.08 V, 85 C, bcs | 156.1 | 0.02 / 0.04 | 1.009, 7 | 75.3 | 88.5 / 82.5 | 79.8 / 55.4 | 6.99, 1.6 |
| ss_bcs_cold | ss, 1.08 V, -20 C, bcs | no value (0 nA); 170.7 at 1 nA | - / 0.06 | 0.945, 7 (1 nA) | no value | no value | no value | 4.65, 2.2 |
| ss_bcs_hot | ss, 1.08 V, 85 C, bcs | 152.4 | 0.16 / 0.29 | 1.009, 7 | 86.2 | 88.4 / 81.6 | 67.4 / 75.3 | 6.91, 1.7 |
| ff_wcs_cold | ff, 1.32 V, -20 C, wcs | 140.6 | 0.04 / 0.00 | 0.976, 1 | 72.5 | 75.1 / 67.0 | 90.4 / 82.2 | 3.82, 4.1 |
| ff_wcs_hot | ff, 1.32 V, 85 C, wcs | 131.1 | 0.04 / 0.01 | 1.034, 1 | 74.0 | 84.5 / 75.1 | 84.3 / 54.3 | 5.54, 3.0 |

What the crossings show:
- Every run that converged meets the function, undershoot, phase-margin and startup rows.
- ss_bcs_cold (slow transistors, low-resistance passives, 1.08 V, -20 C): with no leakage, the DC
  solution is not found even with the input's starting guess, so pulse at 0 nA and every stab run
  give no value (each bench failed on its fallback check). At 1 nA the pulse bench converges. The
  dc bench converged there and shows MN2 at 114 mV and A1's cascode at 137 mV below their usual
  room. This crossing is listed, not mended. Those runs predate the benches' start from one DC
  solution (design notes 30 and 38). A scratch rerun of the pulse bench alone at ss_bcs_cold, at
  commit f9bc774, gave values at both leakages with no fallback: a 170.74 mV peak at 0.946 us,
  baseline 145.65 mV (0 nA) and 158.69 mV (1 nA), tail 0.03 and 0.06 %, code 7. The table's row
  and the stab deck, which has no such start, were not rerun.
- ss_bcs_hot: MN2 keeps 71 mV at idle (dc bench), and A0 at idle falls to 67.4 dB; the slow
  process with small Cf and R has the lowest folding margin. The undershoot there is 0.29 %.
- The A0 at the 40 fC peak falls to 54 to 55 dB wherever the fast process is hot (ff_lv_hot,
  ff_wcs_hot), as at ff_hot: the room above vcsa is 83 to 97 mV there. The project's row
  csa_a0_swing carries this at the five corners.
- The code chosen at 27 C sits at a ladder end for both processes (1 for ss, 7 for ff with bcs
  passives, 1 for ff with wcs passives).
