# DC levels over the five corners

Operating point of the whole channel from the dc bench (benches/dc.py): a transient that starts at
the DC solution, idle levels at 4.9 us, then one 40 fC charge at 5 us for the swings' extremes; 1 nA
leakage, Cd 40 pF, 2 pF load, trim at the reset code 4. csa_core is its extracted layout, the other
blocks are schematic. Each column is the run `signoff sim signoff/channel.toml dc --corner CORNER` on
the circuit of this stage. All figures are in mV.

| node or margin | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vin (in, DC) | 645.9 | 470.7 | 496.4 | 805.8 | 832.9 |
| vin_rep (replica) | 643.8 | 469.6 | 495.9 | 802.4 | 829.9 |
| vcsa | 644.2 | 472.6 | 497.9 | 801.6 | 824.0 |
| room above vcsa at the 40 fC peak: v(pc) - max vcsa (MP2 Vsd) | 182.4 | 275.4 | 216.8 | 132.5 | 81.4 |
| vcsa - f at idle (MN2 Vds, vcsa's bottom) | 309.8 | 151.4 | 126.1 | 498.3 | 459.0 |
| f - sd (MN1 Vds) | 181.4 | 156.4 | 207.6 | 161.6 | 221.1 |
| degeneration drop (sd) | 153.1 | 164.8 | 164.3 | 141.7 | 143.9 |
| sum1 | 643.7 | 470.0 | 496.1 | 801.6 | 828.2 |
| vref1 | 644.2 | 469.9 | 496.1 | 802.5 | 829.7 |
| v1 | 643.2 | 468.0 | 494.6 | 801.7 | 831.8 |
| v1 room at the 40 fC dip: min v1 - A1 fold node (MNCB Vds) | 345.8 | 193.1 | 203.2 | 491.2 | 511.4 |
| vref2 | 597.6 | 461.6 | 476.0 | 726.8 | 743.6 |
| vlo | 356.1 | 417.0 | 371.2 | 336.9 | 298.4 |
| v2 | 381.9 | 431.8 | 390.8 | 364.0 | 323.8 |
| v2 room at the 40 fC peak: A2 pb - max v2 (MPCB Vsd) | 341.7 | 234.0 | 254.2 | 422.0 | 439.9 |
| out | 179.0 | 157.2 | 188.8 | 167.7 | 198.1 |
| out, 40 fC peak above idle | 302.1 | 281.2 | 255.2 | 359.4 | 324.3 |
| vgf | 865.0 | 747.8 | 687.0 | 1040.3 | 986.7 |
| Isat source Vsd (vdd - vgf) | 335.0 | 332.2 | 393.0 | 279.7 | 333.3 |
| A1 tail Vsd | 164.1 | 159.9 | 176.9 | 152.9 | 170.6 |
| A2 tail Vsd | 206.8 | 167.8 | 194.5 | 224.4 | 247.4 |
| bias reference current (uA) | 5.04 | 3.63 | 5.36 | 4.88 | 7.13 |

Where the plan's risks stand:
- vcsa's bottom: MN2 keeps 126 mV at ss_hot and 151 mV at ss_cold above the folding node. With MN2
  at 240/1 um and the booster at 78 uA, A0 is 79.4 dB at ss_hot (stab bench), against 55.9 dB before.
- room above vcsa at the 40 fC peak: 81 mV at ff_hot and 133 mV at ff_cold. At ff_hot MP2 leaves
  saturation near the top of the 40 fC swing, and A0 there falls to 55 dB (csa_a0_swing_db); the INL
  at ff_hot is 0.70 % (linearity bench). Vsg1 at ff_hot is 0.487 V.
- v1 at the 40 fC dip keeps 193 mV (ss_cold) above A1's fold node with g1 = 1.25; v2 at its 40 fC
  peak keeps 234 mV (ss_cold) below A2's mirror; the tails keep 153 mV or more.
- vgf leaves the Isat source 280 mV or more (DR4).
- vin - vin_rep is within 3.4 mV at five corners: the replica at one ratio (design note 21).
- v2 sits 15 to 27 mV above vlo, from A2's offset and the divider's current.
