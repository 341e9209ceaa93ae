# Design review table

The faults found in the channel's plan before any simulation (DR1..DR9), and the cases of a second
reading of the plan (R2-1..), each with the run that shows it closed or the figure by which it is
still open. "tt" runs are `signoff sim signoff/channel.toml BENCH --corner tt` on the schematic;
the five-corner figures come from the whole `signoff run signoff/channel.toml` that the README's
results table lists (build/signoff/channel/spec/values.csv). Nothing here is extracted layout.

| id | the fault in the plan | what the design does | shown by | state |
|---|---|---|---|---|
| DR1 | the CR-(RC)^2 peak factor is 0.271, not 0.541; the follower gives 0.8: 20 fC gave about 75 mV | g1 = N.Cf/C1 = 1 (5 unit capacitors each), g2 = R2/(Ra+Rb) = 7 (14 rtrim units against 2); follower gain 0.88 | pulse: 151.2 mV for 20 fC at tt (row function_tt, 120..180); linearity: 7.63 mV/fC at tt | closed at tt; 105.5 mV at ss_hot and 194.4 mV at ff_cold are open (A0's spread) |
| DR2 | Mp's source on the CR node made INL 1..3 % | Cp and Mp end on sum1, A1's virtual ground; R1.C1 is the CR; a passive T and A2 the two RCs | linearity: INL 0.22 % at tt, 0.83 % at ss_hot (worst of five corners), 1 nA | closed: the inl row is met at every corner |
| DR3 | an A2 with its input device split in two was no differential input | sh_amp is a folded cascode with a PMOS pair (bulk on the tail) and a tail source; vref2 from a divider between vin_rep and vlo | dc: tails keep 132..183 mV at five corners; v2 within 55 mV of vlo (docs/dc-levels.md) | closed |
| DR4 | a PMOS Mf's gate near 0 V at ss_cold | Mf, Mp and Mfr are NMOS with bulk at vss; the Isat source's Vsd is printed | dc: the Isat source keeps 292..401 mV at five corners (docs/dc-levels.md) | closed |
| DR5 | ff_hot: 50..80 mV short of room above vcsa at 40 fC | M1 500/1 um in 10 um fingers at 1 mA (Vsg 0.50 V at ff_hot); NMOS Mf | dc: MP2 keeps 159 mV (ff_hot) at the 40 fC peak; MN2 keeps 121 mV (ss_hot) below vcsa | closed at ff_hot; vcsa's bottom at ss is the tight side now |
| DR6 | ENC near 1000 e at the hot corners with 240 um2 of input gate | M1 500 um2, 1 mA; the noise bench prints its five largest contributors | noise: 1328 e at tt, 1571 e at ff_hot (M1 36 %, booster pair 11 %, Mf 5 %, RD 4 % at tt) | open: the enc row is pending |
| DR7 | the tail from finite A0 (Ct/(A0.Cf)); Rin loaded vcsa | Rin is gone (DR2); A0 is a booster-regulated folded cascode | stab: csa_a0_db 74.6 dB at tt, 55.9 dB at ss_hot (plan 85 dB); pulse: tail 0.12 % at tt, 1.09 % at ss_hot | open at ss_hot (undershoot row pending) |
| DR8 | CI time | 6 charges 10 us apart; the pulse and linearity benches choose the code from two runs at 27 C; trim sweeps 8 codes | one whole `signoff run` took 705 s of spec checks on 8 cores | closed for now |
| DR9 | baseline sigma near 21 mV if g2 doubles | A1 references its own vref1; 80 um2 pairs | linearity, 30 mismatch samples at tt: 11.3 mV sigma (before the bias filter changes) | open: at ss_cold 5 of 60 runs drift (mc rows pending) |
| R2-1 | 1e5 counts/s: Mf's saturation current Isat must carry leakage, M1's gate current and the random signal current, or vcsa climbs and clips; no row or model shows it | Isat is 8 nA a copy at tt (MPS 33 nA into 4 copies), against 1 nA leakage, M1's 1..2.4 nA gate current (which flows the other way) and a 2 nA mean at 20 fC and 1e5/s | rate bench (project row rate_pileup): a 40 fC charge then four 20 fC charges 5 us apart change the 20 fC amplitude by 0.96 % at tt and 2.32 % at ss_hot | open: row pending; Isat is not yet sized for random arrivals |

Lesser findings of the plan review:
- trim ladder 0.81..1.21 in 7 equal steps: rtrim's base is 0.81 and its step 0.4/7 of the unit;
  trim at tt spans 0.91..1.17 us at 27 C (benches/trim.py).
- phase margin at Cd = 0: 54.9 deg at tt (stab), the lowest of 0, 10 and 40 pF.
- Mp/Mf matching: Mf 1/6 um (6 um2).
- M1's gate current: printed by benches/dc.sp (igate_na) at every corner.
- the leakage's shot noise: added by benches/noise.py from the input transimpedance.
- the degeneration-shorted copy re-biases the sinks (benches/noise.py prints both currents).
