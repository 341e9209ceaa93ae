# DC levels over the five corners

Operating point of the whole channel (schematic, every block transistors) from `benches/dc.sp`:
a transient that starts at the DC solution, idle levels at 4.9 us, then one 40 fC charge at 5 us
for the swings' extremes; 1 nA leakage, Cd 40 pF, 2 pF load, trim at the reset code 4. Each column
is the run `signoff sim signoff/channel.toml dc --corner CORNER` (build/signoff/channel.sim.dc/),
made after the last circuit change of this stage. A0's gain at each corner is from the stab bench
(csa_a0_db, `signoff run`): tt 74.6, ss_hot 55.9, ff_hot 67.2 dB; ss_cold and ff_cold gave no
loop value (see signoff/pending).

| node or margin | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| vin (in, DC) | mV | 630.2 | 455.9 | 479.4 | 791.3 | 817.0 |
| vin_rep (replica) | mV | 634.1 | 454.8 | 489.1 | 790.8 | 830.1 |
| vcsa | mV | 630.4 | 458.7 | 481.3 | 789.6 | 813.3 |
| room above vcsa at the 40 fC peak: v(pc) - max vcsa (MP2 Vsd) | mV | 238.4 | 318.1 | 292.2 | 179.6 | 158.6 |
| vcsa - f at idle (MN2 Vds, vcsa's bottom) | mV | 303.6 | 141.1 | 120.6 | 493.2 | 466.4 |
| f - sd (MN1 Vds) | mV | 174.0 | 152.9 | 196.9 | 154.9 | 203.6 |
| degeneration drop (sd) | mV | 152.8 | 164.7 | 163.8 | 141.4 | 143.2 |
| sum1 | mV | 633.3 | 455.2 | 489.0 | 789.2 | 826.9 |
| vref1 | mV | 634.1 | 454.8 | 489.1 | 790.8 | 830.1 |
| v1 | mV | 635.1 | 453.3 | 493.3 | 789.2 | 836.4 |
| v1 room at the 40 fC dip: min v1 - A1 fold node (MNCB Vds) | mV | 376.5 | 203.8 | 245.4 | 524.0 | 574.7 |
| vref2 | mV | 599.4 | 450.0 | 474.3 | 734.1 | 763.7 |
| vlo | mV | 356.1 | 416.9 | 371.2 | 337.0 | 298.6 |
| v2 | mV | 388.6 | 433.1 | 371.0 | 391.8 | 348.3 |
| v2 room at the 40 fC peak: A2 pb - max v2 (MPCB Vsd) | mV | 322.1 | 183.6 | 306.8 | 357.2 | 478.6 |
| out | mV | 184.8 | 158.3 | 171.8 | 192.0 | 218.9 |
| out, 40 fC peak above idle | mV | 314.8 | 313.8 | 230.3 | 393.9 | 290.1 |
| vgf | mV | 854.3 | 731.3 | 679.4 | 1027.7 | 986.8 |
| Isat source Vsd (vdd - vgf) | mV | 345.7 | 348.7 | 400.6 | 292.3 | 333.2 |
| A1 tail Vsd | mV | 140.2 | 146.9 | 146.2 | 134.2 | 131.7 |
| A2 tail Vsd | mV | 168.2 | 151.2 | 156.6 | 183.3 | 178.5 |
| 1 nA less Mf's current: M1's gate current and junction currents into in | nA | 0.97 | 0.39 | 0.47 | 0.47 | -0.43 |
| bias reference current | uA | 5.04 | 3.63 | 5.36 | 4.88 | 7.13 |

Where the plan's risks stand (DR3, DR4, DR5):
- vcsa's bottom: MN2 keeps 121 mV at ss_hot and 141 mV at ss_cold above the folding node, which the
  booster holds at vbnc; A0 falls to 55.9 dB at ss_hot, which is what lowers the gain (5.6 mV/fC)
  and raises the tail there (1.09 %). The folding node's level (vbnc) against vcsa's is the first
  thing to move in the corner stage.
- room above vcsa at the 40 fC peak: 159 mV at ff_hot and 180 mV at ff_cold for MP2's Vsd, so the
  40 fC pulse fits at the fast corners (the plan feared a 50..80 mV shortfall at ff_hot).
- v1 at the 40 fC dip keeps 204 mV (ss_cold) and more above A1's fold node; v2 at its 40 fC peak
  keeps 184 mV (ss_cold) and more below A2's mirror; the tails keep 132..183 mV.
- vgf leaves the Isat source 292..401 mV: the NMOS feedback fits at every corner (DR4).
- vin - vin_rep is 10 mV at ss_hot and 13 mV at ff_hot (4 mV at tt): the replica's offset, which
  moves Isat and Mp's DC current; sum1 follows vin_rep.
- the 1 nA less Mf's current changes sign at ff_hot (-0.43 nA): there the input node's other
  currents exceed the leakage; Isat (8 nA a copy at tt) carries both directions.
