# M1 characterisation

The input transistor's share of the ENC over its width, length and current, to choose M1 under the
bound that the room above vcsa sets: Vsg1 at least 0.48 V at ff_hot (DR21).

## How the figures are made

`python3 benches/m1char.py tt ff_hot` (run by hand, no signoff row; decks and spectra in
build/m1char/). M1 stands alone with its drain held at 0.34 V, the folding node's level, and its gate
driven by a source set for the current. For each point the deck takes the kit's PSP noise parts at the
drain and the noise current at the gate from `.noise`, and weights them with an ideal CR-(RC)^2 at
tau0 = 0.5 us. The input capacitance is Cd 40 pF + Cf 0.2 pF + 0.2 pF of wiring + M1's own Cgg.

- flicker and channel: the drain's flicker and idid parts, as series noise.
- igig: the model puts this part at the drain, about half of idid at every frequency. The noise bench
  lists it as M1's gate-current share, so it is kept apart here.
- gate shot: the noise current of the gate's tunnelling current, as parallel noise (DR23).

## Results (schematic model, runs of benches/m1char.py at tt and ff_hot)

Flicker, channel and igig are at tt, in e rms. The fingers are at most 10 um wide.

| W/L (um) | fingers | I (mA) | Vsg tt / ff_hot (V) | gm/Id at tt (1/V) | Cgg (pF) | flicker | channel | igig | gate shot tt / ff_hot | M1 at tt (e) | M1 at ff_hot (e) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 500/1 | 50 | 1.0 | 0.567 / 0.498 | 8.4 | 4.19 | 625 | 394 | 190 | 93 / 164 | 768 | 853 |
| 500/1 | 50 | 1.3 | 0.600 / 0.535 | 7.5 | 4.27 | 650 | 371 | 175 | 103 / 180 | 775 | 863 |
| 600/1 | 60 | 1.0 | 0.546 / 0.476 | 9.1 | 4.96 | 567 | 383 | 187 | 95 / 170 | 716 | 796 |
| 600/1 | 60 | 1.3 | 0.577 / 0.509 | 8.1 | 5.06 | 588 | 360 | 172 | 105 / 184 | 718 | 801 |
| 700/1.25 | 80 | 1.0 | 0.551 / 0.481 | 8.9 | 7.23 | 499 | 408 | 198 | 115 / 199 | 684 | 772 |
| 700/1.25 | 80 | 1.3 | 0.583 / 0.516 | 7.9 | 7.36 | 518 | 384 | 183 | 127 / 218 | 682 | 772 |
| 800/1.25 | 80 | 1.0 | 0.537 / 0.466 | 9.4 | 8.18 | 468 | 403 | 198 | 118 / 204 | 659 | 746 |
| 800/1.25 | 80 | 1.3 | 0.567 / 0.498 | 8.4 | 8.34 | 485 | 379 | 182 | 129 / 223 | 655 | 744 |
| 1000/1 | 100 | 1.0 | 0.496 / 0.421 | 11.3 | 7.89 | 444 | 358 | 183 | 104 / 192 | 608 | 687 |
| 1000/1 | 100 | 1.3 | 0.520 / 0.447 | 10.1 | 8.10 | 457 | 337 | 168 | 113 / 204 | 603 | 682 |
| 1000/1.5 | 100 | 1.0 | 0.531 / 0.460 | 9.6 | 12.17 | 413 | 431 | 212 | 141 / 240 | 649 | 746 |
| 1000/1.5 | 100 | 1.3 | 0.560 / 0.492 | 8.5 | 12.43 | 428 | 406 | 196 | 155 / 261 | 640 | 740 |
| 1400/2 | 140 | 1.0 | 0.525 / 0.453 | 9.8 | 22.50 | 361 | 509 | 252 | 193 / 312 | 700 | 820 |
| 1400/2 | 140 | 1.3 | 0.553 / 0.484 | 8.7 | 22.99 | 375 | 481 | 233 | 209 / 340 | 685 | 810 |
| 1000/0.5 | 100 | 1.0 | 0.454 / 0.372 | 14.6 | 3.77 | 534 | 279 | 151 | 73 / 156 | 625 | 690 |
| 1000/0.5 | 100 | 1.3 | 0.472 / 0.393 | 13.2 | 3.90 | 546 | 261 | 138 | 77 / 161 | 626 | 688 |
| 2000/0.5 | 200 | 1.0 | 0.411 / 0.325 | 18.5 | 6.80 | 387 | 255 | 146 | 92 / 209 | 494 | 572 |
| 2000/0.5 | 200 | 1.3 | 0.426 / 0.342 | 17.0 | 7.10 | 395 | 238 | 133 | 96 / 213 | 489 | 565 |

## What we take from it

- The Vsg bound decides. Every device that beats the first cut by more than about 100 e at tt has
  Vsg below 0.48 V at ff_hot (1000/1, 1000/0.5, 2000/0.5). These need a level shift in the loop.
- Below the bound, a longer channel buys flicker noise but costs channel noise and Cgg. 700/1.25 um
  at 1.0 mA is the best of the sweep that keeps 0.48 V (0.481 V here, 0.487 V in the channel). It
  gives 684 e at tt and 772 e at ff_hot against the first cut's 768 e and 853 e.
- More current at a fixed device does not help. At 1.3 mA gm/Id falls, and Vsg rises by 30 mV.
- The gate current's shot noise grows with gate area and at ff_hot, where it reaches 340 e at
  1400/2 um (2800 um2). It rules out the long, wide devices.
- Cgg also raises the share of every other series source (booster, sink, load) in proportion to the
  total input capacitance. At 7.2 pF against 4.2 pF that is +7 %, which the choice absorbs.

We use 700/1.25 um at 1.0 mA in csa_core, as 80 fingers of 8.75 um so that the replica M1R is two
whole fingers (1/40). In the channel M1's share fell from 786 to 706 e at tt and to 794 e at ff_hot
(noise bench, schematic, grouped per device).
