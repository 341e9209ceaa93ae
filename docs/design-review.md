# Design review table

The faults found in the channel's plan before any simulation (DR1..DR9), and the cases of a second
reading of the plan (R2-1..), each with the run that shows it closed or the figure by which it is
still open. "tt" runs are `signoff sim signoff/channel.toml BENCH --corner tt` on the schematic;
the five-corner figures come from the whole `signoff run signoff/channel.toml` that the README's
results table lists (build/signoff/channel/spec/values.csv). Nothing here is extracted layout.

| id | the fault in the plan | what the design does | shown by | state |
|---|---|---|---|---|
| DR1 | the CR-(RC)^2 peak factor is 0.271, not 0.541; the follower gives 0.8: 20 fC gave about 75 mV | g1 = N.Cf/C1 = 1 (5 unit capacitors each), g2 = R2/(Ra+Rb) = 7 (14 rtrim units against 2); follower gain 0.88 | pulse: 151 mV for 20 fC at tt (row function_tt, 120..180); linearity: 7.5 mV/fC at tt | closed at tt; corners in the results table |
| DR2 | Mp's source on the CR node made INL 1..3 % | Cp and Mp end on sum1, A1's virtual ground; R1.C1 is the CR; a passive T and A2 the two RCs | linearity: INL 0.20 %, lin40 0.18 % at tt, 1 nA | closed at tt |
| DR3 | an A2 with its input device split in two was no differential input | sh_amp is a folded cascode with a PMOS pair (bulk on the tail) and a tail source; vref2 from a divider between vin_rep and vlo | dc: v2 at vlo within tens of mV, tail Vsd of A1 and A2 (docs/dc-levels.md) | closed at tt; the corners' tail room is in docs/dc-levels.md |
| DR4 | a PMOS Mf's gate near 0 V at ss_cold | Mf, Mp and Mfr are NMOS with bulk at vss; the Isat source's Vsd is printed | dc: isat_vds_mv at five corners (docs/dc-levels.md) | see docs/dc-levels.md |
| DR5 | ff_hot: 50..80 mV short of room above vcsa at 40 fC | M1 500/1 um in 10 um fingers at 1 mA (Vsg 0.50 V at ff_hot); NMOS Mf | dc: room_vcsa_mv at five corners | see docs/dc-levels.md |
| DR6 | ENC near 1000 e at the hot corners with 240 um2 of input gate | M1 500 um2, 1 mA; the noise bench prints its five largest contributors | noise: 1465 e at tt before the last filter and booster changes (M1 30 %, booster pair 17 %, vref2 divider 5 %, Mf 4 %) | open: ENC row pending |
| DR7 | the tail from finite A0 (Ct/(A0.Cf)); Rin loaded vcsa | Rin is gone (DR2); A0 is a booster-regulated folded cascode | stab: csa_a0_db 74.6 dB at tt (plan 85 dB); pulse: tail 0.13 % at tt, 1 nA | the tail row holds at tt; A0 is 10 dB short of the plan's figure |
| DR8 | CI time | 6 charges 10 us apart; the pulse and linearity benches choose the code from two runs at 27 C; trim sweeps 8 codes | the CI log's per-bench times (README) | see README |
| DR9 | baseline sigma near 21 mV if g2 doubles | A1 references its own vref1; 80 um2 pairs | linearity, 30 mismatch samples at tt: 11.3 mV sigma (before the bias filter changes) | the row's corners are ss_cold and ss_hot: results table |
| R2-1 | 1e5 counts/s: Mf's saturation current Isat must carry leakage, M1's gate current and the random signal current, or vcsa climbs and clips; no row or model shows it | Isat is 8 nA a copy at tt (MPS 33 nA into 4 copies), against 1 nA leakage, M1's 1..2.4 nA gate current (which flows the other way) and a 2 nA mean at 20 fC and 1e5/s | not built yet: no bench runs a pulse train at rate; listed in signoff/pending (rate_1e5) | open, listed |

Lesser findings of the plan review:
- trim ladder 0.81..1.21 in 7 equal steps: rtrim's base is 0.81 and its step 0.4/7 of the unit;
  trim at tt spans 0.91..1.17 us at 27 C (benches/trim.py).
- phase margin at Cd = 0: 54.9 deg at tt (stab), the lowest of 0, 10 and 40 pF.
- Mp/Mf matching: Mf 1/6 um (6 um2).
- M1's gate current: printed by benches/dc.sp (igate_na) at every corner.
- the leakage's shot noise: added by benches/noise.py from the input transimpedance.
- the degeneration-shorted copy re-biases the sinks (benches/noise.py prints both currents).
