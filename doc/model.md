# Noise model

fantail/model.py gives the channel's ENC as a sum of terms, each an equation whose parameters come
from block runs at the corner. benches/model.py runs those blocks, runs the transistors' own ENC at
the same corner with the noise bench's `run_case`, and prints both (`enc_model_e`,
`enc_transistor_e`) and their difference `enc_err_pct`, which the row model_enc holds to 15 %. The
same module makes the pulse-height spectra and pile-up of doc/spectra.md.

## Equations

A charge is a current impulse into the input node. The CSA holds it on Cf, which Mf discharges,
and the copies Cp and Mp put N = Cp/Cf times the input current into sum1. Per input current,
sum1 receives

    N(s) = (s Cp + gp) / (s Cf + gf)

which is N at every frequency when gp = N gf, and keeps the CSA's own decay (tau_f = Cf/gf) where
the copies do not match. A1 with R1 || C1 makes the CR stage, and A2 with its two RC sections in multiple feedback the
second-order stage:

    S(s) = 1 / ((1 + s tau1) (1 + s (tau2 + tau3) + s^2 tau2 tau3))

The output per input current is H(s) = N(s) S(s), and P is the peak of its impulse response
(the output for a unit charge), found by the inverse transform. With q the electron charge,

    ENC^2 = 1 / (q P)^2 . integral of S_in(f) |H(j 2 pi f)|^2 df

where S_in is each source's density as a current at the input:

| term | S_in (A^2/Hz) |
|---|---|
| M1 channel noise | en_w^2 . w^2 (Ct + Cf)^2, en_w^2 = S_id,white / gm1^2 (idid, ididedge and igig parts) |
| M1 flicker noise | Kf / f^af . w^2 (Ct + Cf)^2 |
| M1 gate current | 2 q Ig |
| leakage | 2 q Ileak |
| Mf | 2 q (If + Ir) = 4 k T gf + 2 q I_Mf |
| Mp copies | (4 k T gp + 2 q I_Mp) / \|N(s)\|^2 |
| sink, load, bias through vbn and vbp | S_fold(f) / gm1^2 . w^2 (Ct + Cf)^2 |

A series density en^2 is an input current en (s (Ct + Cf) + gf), of which the gf part is kept
although it is small. The weighting integrals of the textbook forms (series white 1/tau, flicker
independent of tau, parallel tau) are taken numerically over |H|^2 on a grid from 1e-3 of the
slowest pole to 1e3 times the fastest, not from the coefficients of an ideal CR-RC^n.
Mf is a weak-inversion device near Vds = 0: its forward and reverse currents If and Ir come from
its current and conductance at the working point (the conductance at the higher terminal is that
terminal's current over UT), Isat = If, and gf = Ir/UT. A1's, A2's, the shaper resistors', the
follower's and the shaper-side bias noise are taken as measured at the shaper block's output and
referred through P times the block's transimpedance at low frequencies:

    ENC_k^2 = integral of S_out,k df / (q P R_sh)^2

They keep their own spectral shape there because A2's output noise above its loop's bandwidth
reaches the output without the three poles of S(s). Referred through S(s) as sum1 currents, A2 gave
99 e at tt against 135 e on transistors.

## Parameters and the block runs that give them

Each run is a deck in the bench's run folder. Figures are at tt (run `signoff sim
signoff/channel.toml model --corner tt --samples 0`, extracted csa_core, other blocks schematic).

| parameter | meaning | run | tt |
|---|---|---|---|
| gm1_s | M1's transconductance, from the drain current's AC response at 10 kHz | model_csa (M1's 80 fingers as extracted, gate and drain held at the channel's levels) | 9.00 mS |
| ct_f | strip 40 pF, test capacitor 1 pF, M1's Cgg (AC at 10 kHz) and the extracted wiring at in | model_csa, netlist | 48.2 pF |
| m1_white_a2_hz | M1's white drain-current density, median over 100 kHz to 10 MHz | model_csa, .noise of the drain current | 2.18e-22 A^2/Hz |
| m1_kf_v2, m1_af | M1's flicker part over gm1^2 fitted to Kf/f^af over 1 kHz to 3 MHz | model_csa | 8.28e-13 V^2, 1.00 |
| ig_a | M1's gate current | model_csa, op | 1.38 nA |
| cf_f, cp_f | one cap_cmim unit's capacitance (AC of a loose unit) times the units in the netlist, Cf with its wiring to fb | model_shaper, netlist | 203 fF, 1.00 pF |
| gf_s, mf_i_a, isat_a | Mf's conductance, DC current and forward current | model_channel_op (the channel at Cd 40 pF, 1 nA) | 231 nS, 0.38 nA, 6.37 nA |
| gp_s, mp_i_a | the same for the five Mp copies | model_channel_op | 1.22 uS, 0.72 nA |
| tau1_s | fit of -v1/iin to R1/(1 + s tau1) over 1 kHz to 1 MHz | model_shaper (shaper, bias and follower with copies of Cp and Mp, vin_rep, vcsa and vgf held) | 0.508 us (R1 603 kohm) |
| tau23_s, tau2tau3_s2 | fit of -v2/v1 to g2/(1 + s (tau2 + tau3) + s^2 tau2 tau3) over 1 kHz to 2 MHz | model_shaper | 0.763 us, 0.226 us^2 (g2 4.70) |
| sink, load, bias_csa spectra | the current the load puts into vcsa less the sink's, with both on the bias's vbn and vbp | model_csa | |
| a1, a2, shaper_r, bias, follower spectra | output-noise spectra grouped by block | model_shaper | |
| temp_k, ileak_a | the corner's temperature, the leakage of the noise bench | header, benches/noise.py | |

The second stage's poles are a complex pair at every corner (tau2 + tau3 is less than
2 sqrt(tau2 tau3); with multiple feedback by design, design note 51), so the model keeps their
sum and product rather than two real time constants.

## Figures against the transistors

Runs: `signoff sim signoff/channel.toml model --corner CORNER --samples 0` at each corner, csa_core
extracted, the other blocks schematic. The transistors' figures are the noise bench's `.noise` at
Cd 40 pF and 1 nA (`run_case`) in the same run, grouped by block as the noise bench groups them. The
trim code is searched at 27 C as the noise bench does, and both use it. Each cell is model /
transistors in e rms. Run: the CI run of commit 604e0ae (csa_core extracted, the other blocks
schematic), an earlier circuit: before the level shift, the weak-inversion M1, the
multiple-feedback shaper and the larger Isat (design notes 39 to 53). The table shows how the
model's terms map onto the transistors' groups; it was not regenerated for the present circuit.
For that, the model bench prints every term of both (model_*_e, transistor_*_e) in its run
folder's command.log, and the README's results list model_enc at five corners from the final run.

| source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| M1 channel (with induced gate noise) | 469 / 462 | 416 / 400 | 543 / 525 | 413 / 417 | 535 / 528 |
| M1 flicker | 508 / 503 | 475 / 462 | 580 / 569 | 448 / 446 | 546 / 536 |
| M1 gate current | 100 / 101 | 64 / 63 | 70 / 70 | 124 / 131 | 157 / 169 |
| leakage, 1 nA | 85 / - | 84 / - | 85 / - | 84 / - | 85 / - |
| Mf | 298 / 292 | 262 / 256 | 303 / 300 | 295 / 283 | 353 / 336 |
| Mp copies | 131 / 133 | 119 / 115 | 137 / 136 | 122 / 131 | 148 / 155 |
| degenerated sink | 347 / 348 | 294 / 288 | 400 / 395 | 308 / 314 | 411 / 411 |
| load (transistors: cascodes and load) | 125 / 121 | 99 / 95 | 150 / 143 | 107 / 106 | 160 / 152 |
| booster | - / 119 | - / 104 | - / 142 | - / 104 | - / 133 |
| bias (model: through vbn and vbp, and through the shaper) | 164 / 168 | 140 / 139 | 177 / 179 | 162 / 167 | 222 / 224 |
| A1 | 85 / 89 | 82 / 83 | 107 / 110 | 68 / 76 | 90 / 98 |
| A2 | 129 / 135 | 128 / 128 | 159 / 163 | 104 / 116 | 127 / 137 |
| shaper resistors and switches | 244 / 256 | 243 / 243 | 293 / 300 | 199 / 221 | 245 / 265 |
| follower and the rest | 30 / 50 | 31 / 45 | 41 / 57 | 22 / 48 | 29 / 56 |
| total ENC | 921.3 / 926.7 | 831.9 / 818.4 | 1045.5 / 1039.4 | 826.5 / 843.8 | 1044.8 / 1049.1 |
| enc_err_pct | 0.59 | 1.64 | 0.59 | 2.06 | 0.42 |
| trim code | 4 | 1 | 1 | 7 | 7 |
| model peaking time (us) | 0.991 | 0.961 | 0.999 | 0.956 | 0.983 |

The transistors' leakage share is added to their total by the noise bench but not grouped. The
bias row of the model adds its two paths in quadrature; they come from the same devices, and the
correlation between them is left out.

## What the model leaves out

- The booster (104 to 142 e) and the NMOS cascode MN2. Their noise reaches vcsa through the
  cascode's gate, which needs the folding node's impedance; together with the replica and the
  rest they are 1.5 to 2 % of the total power.
- The correlation between the bias's path through csa_core and its path through the shaper.
- The CSA's rise time and A0's finite gain: the ENC is referred through the shape of S(s), which
  the three fitted poles describe within 8 % of the shaper block's response up to 300 kHz and
  within 13 % up to 3 MHz (tt).
- The peaking time follows from the fitted poles: it is 0.96 to 1.0 us, where the transistors'
  trimmed figure is 1.0 us within 8 %.

## Running it

The bench takes 120 to 170 s of one core per corner on this machine while other jobs ran, of which
the trim search is about 90 s. `MODEL_TRIM=reset` in the environment skips the search and uses
the reset code 4 for both the model and the transistors, for quick runs while designing; signoff
runs search. The bench leaves model.json in its run folder with the parameters, the terms and the
transistors' shares, which tools/spectra.py reads. tests/test_model.py checks the equations
against closed forms without ngspice (`make unit`).
