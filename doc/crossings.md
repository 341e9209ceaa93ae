# Crossings outside CI

We ran each block's shortest bench once at the crossings of supply, temperature and passives that
the five signoff corners do not pair: slow transistors at 1.32 V and fast ones at 1.08 V, both
temperature ends (wcs and bcs passives with their own process), and slow transistors with bcs
passives, fast ones with wcs passives, at their own supply. The benches are pulse (the whole
channel and its undershoot), stab (csa_core's A0 and loop, A1, A2), startup (the bias) and dc (the
operating point). The run is `make crossings` (crossings/channel.toml, the same benches and limits
as signoff/channel.toml) on commit bb6fcf8, 10 min 53 s on 8 cores: csa_core extracted, the other
blocks schematic. Every result is listed, failures too.

| crossing | process, vdd, temp, passives | 20 fC peak (mV) | tail 0 / 1 nA (%) | peak time, pulse bench (us), code | csa_pm min (deg) | A1 / A2 pm (deg) | A0 idle / at 40 fC (dB) | startup iref (uA), settle (ms) |
|---|---|---|---|---|---|---|---|---|
| ss_hv_cold | ss, 1.32 V, -20 C, wcs | 140.2 | 0.06 / 0.04 | 0.969, 0 | 68.1 | 84.9 / 68.7 | 93.8 / 95.5 | 3.74, 5.1 |
| ss_hv_hot | ss, 1.32 V, 85 C, wcs | 137.3 | 0.08 / 0.08 | 0.991, 0 | 69.8 | 84.4 / 69.9 | 88.8 / 89.5 | 5.45, 1.9 |
| ff_lv_cold | ff, 1.08 V, -20 C, bcs | 172.6 | 0.03 / 0.05 | 0.969, 6 | 64.1 | 77.5 / 61.7 | 90.6 / 90.7 | 4.75, 2.2 |
| ff_lv_hot | ff, 1.08 V, 85 C, bcs | 165.4 | 0.07 / 0.07 | 1.000, 6 | 68.4 | 77.4 / 63.4 | 84.4 / 78.1 | 6.95, 1.0 |
| ss_bcs_cold | ss, 1.08 V, -20 C, bcs | 172.0 | 0.04 / 0.04 | 0.979, 6 | 63.9 | 79.0 / 63.4 | 90.7 / 90.4 | 4.69, 2.2 |
| ss_bcs_hot | ss, 1.08 V, 85 C, bcs | 167.8 | 0.07 / 0.07 | 0.996, 6 | 76.7 | 77.8 / 64.8 | 79.8 / 77.3 | 6.94, 1.5 |
| ff_wcs_cold | ff, 1.32 V, -20 C, wcs | 140.1 | 0.08 / 0.08 | 0.970, 0 | 68.8 | 84.4 / 66.5 | 93.6 / 95.1 | 3.78, 4.9 |
| ff_wcs_hot | ff, 1.32 V, 85 C, wcs | 131.5 | 0.48 / 0.64 | 1.000, 0 | 70.5 | 83.7 / 68.2 | 89.2 / 89.8 | 5.47, 2.3 |

The phase margins are the lowest over Cd 0, 10 and 40 pF; the settling time is the startup
bench's, to 1 % of the output baseline and the sink's degeneration drop, after a 1 us ramp.

What the crossings show:
- Every crossing converged, and every run meets the function, undershoot, phase-margin and startup
  rows. ss_bcs_cold, which found no DC solution at 0 nA in an earlier run of this table, converges
  at both leakages since the benches start from one DC solution (design notes 30 and 38).
- A0 falls below the project's 80 dB (rows csa_a0 and csa_a0_swing, which the five signoff corners
  hold) at two crossings: ss_bcs_hot at idle (79.8 dB) and at the 40 fC peak (77.3 dB), where
  MN2 keeps 104 mV at idle (dc bench), and ff_lv_hot at the 40 fC peak (78.1 dB), where the room
  above vcsa at the peak is 174 mV. These are listed, not mended.
- ff_wcs_hot has the largest tail, 0.64 % at 1 nA: the charge that the CSA's finite gain leaves on
  Cd while vcsa decays, as at ff_hot (design note 53).
- The code chosen at 27 C sits near a ladder end: 0 for the slow process and for the fast one with
  wcs passives, 6 for the fast process and for the slow one with bcs passives.
- vgf leaves the Isat source 115 mV at ff_wcs_cold (dc bench), its smallest room here; about 4 UT
  keeps it saturated.
