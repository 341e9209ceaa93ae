# fantail-front

One readout channel of a multichannel gas-detector strip chip in IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, -20 to 85 C). It takes negative charge, 2 to 40 fC, from a 40 pF strip with up to
1 nA of leakage, and gives a positive semi-Gaussian pulse of 6 to 9 mV/fC peaking 1.0 us after the
charge, into 2 pF. The target is at most 1000 electrons rms ENC at 40 pF, on about 1.4 mA.

This is the first cut: every block is transistors and every bench runs, the typical corner meets
its main-function row, and the corners, the layout, the model and the trim logic are still to
come. What is not met is listed in `signoff/pending` and in the results below.

## Block diagram

```
 strip 40 pF, 0..1 nA                          csa_core                                   shaper
 test step -> 1 pF --+--> in -+- M1 (PMOS, 500/1, 1 mA) folded into a degenerated   sum1 (A1's virtual ground)
                              |  NMOS sink (150 mV rppd), booster-regulated cascode,   |  A1 + R1 (4 rtrim) || C1 (5 units)
                              |  PMOS cascode load  -> vcsa                            |  = CR, g1 = 1
                              +- Cf 200 fF MIM, Mf weak-inversion NMOS (Isat 8 nA)     |  passive T: Ra, Cm 8 pF, Rb  = RC
                              |  replica M1R -> vin_rep, 4 x Mf diode -> vgf           |  A2 + R2 (14 rtrim) || C2   = RC, g2 = 7
                              +- Cp = 5 x Cf and Mp = 5 x Mf from vcsa into sum1 ------+-> v2 -> sf_buf (NMOS follower) -> out, 2 pF
 bias: constant-gm core with start-up, a Vgs/R current, every bias voltage, vref1 = vin_rep, vref2, vlo
 trim t2 t1 t0 (static): binary rppd segments of every rtrim unit, switched at the summing-node end
```

| cell | file | what it is |
|---|---|---|
| csa_core | cells/csa_core.sch | A0 with its booster, Cf, Mf, the replica bias (M1R, MFR1..4, MPS), Cp, Mp |
| sh_amp | cells/sh_amp.sch | the shaper's folded cascode with a PMOS pair (A1 and A2) |
| rtrim | cells/rtrim.sch | one trimmed 106 kohm rppd unit: base 0.81 and 1x 2x 4x steps of 0.4/7 |
| bias | cells/bias.sch | constant-gm core with start-up and every bias line; typed out by cells/bias_sch.py from its device table |
| sf_buf | cells/sf_buf.sch | the output follower |
| shaper | cells/shaper.spice | A1, A2, the rtrim units and the MIM capacitors (hand-written SPICE) |
| channel | cells/channel.spice | the four blocks joined (hand-written SPICE) |

The leaves are xschem schematics with the reason for each size beside the device; `make netlists`
writes them to build/cells/. Design failures met so far and their fixes: doc/design-notes.md.
The review of the plan and what closed each finding: doc/design-review.md. The operating point
over the five corners: doc/dc-levels.md.

## Results

All figures are schematic simulations (no layout is extracted yet) from one `signoff run
signoff/channel.toml` of this stage (build/signoff/channel/); "tt" is 1.2 V, 27 C, and the five
corners are tt, ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -20 C) and ff_hot
(1.32 V, 85 C). Model and logic rows are not built yet.

| row | limit | tt | other corners (worst first) | state |
|---|---|---|---|---|
| function_tt: 20 fC output peak | 120..180 mV | 151.2 mV | - | met |
| function | 120..180 mV | 151.2 mV | 105.5 ss_hot, 194.4 ff_cold, 147.5 ff_hot, 151.6 ss_cold | pending |
| enc (Cd 40 pF, 1 nA) | <= 1000 e | 1328 e | 1571 ff_hot, 1525 ss_hot, 1153 ff_cold; ss_cold no value | pending |
| gain | 6..9 mV/fC | 7.63 | 5.56 ss_hot, 9.83 ff_cold, 7.29 ff_hot, 7.69 ss_cold | pending |
| peaking after trim | 0.92..1.08 us | 0.981 us | 1.084 ss_hot (code 0), 0.937 ff_cold, 0.993 ff_hot; ss_cold no value | pending |
| inl (2..40 fC, 1 nA) | <= 1 % FS | 0.22 % | 0.83 ss_hot, 0.45 ff_hot, 0.24 ss_cold, 0.23 ff_cold | met |
| undershoot 5 us after peak, 0 and 1 nA | <= 1 % | 0.12 % | 1.09 ss_hot (1 nA), below 0.1 elsewhere | pending |
| mc_gain, mc_lin40, mc_baseline (30 samples, ss_cold and ss_hot) | 6..9 mV/fC; 1.5 %; 15 mV sigma | - | 5 of 60 runs at ss_cold give no pulse | pending |
| power | <= 3.4 mW | 1.53 mW | - | met |
| csa_pm (Cd 0, 10, 40 pF) | >= 45 deg | 54.9 (Cd 0) .. 85.5 | ss_hot 104, ff_hot 89; ss_cold and ff_cold no value | pending |
| shaper1_pm, shaper2_pm | >= 45 deg | 100.9, 90.0 | >= 94 at ss_hot, ff_hot; ss_cold no value | pending |
| startup (iref 200 us after a 1 us and a 1 ms ramp) | >= 2.5 uA | 5.04 uA | 3.63 ss_cold, 4.88 ff_cold, 5.36 ss_hot, 7.13 ff_hot | met |
| rate_pileup (project row, review case R2-1) | <= 1 % | 0.96 % | 2.32 ss_hot | pending |
| enc_stretch, enc_slope (stretch) | 700 e, 15 e/pF | 1328 e, 18.9 e/pF | - | printed |
| model_enc, logic_bench, logic_reset, flow_setup, flow_hold, flow_drc | | | | not built |

Other figures at tt: A0 74.6 dB at 100 Hz (stab); ENC with the degeneration shorted and the sinks at
the same current 1819 e (noise); the five largest noise contributors M1 36 %, booster pair
(MBB, MBA) 11 %, Mf 5 %, RD 4 % of the output noise power; the trim ladder spans 0.91..1.17 us at
27 C. The full list of what is open, with reasons, is `signoff/pending`, which CI prints.

## Commands

The project needs the machine's `signoff` command (the sign-off: `signoff help`), ngspice, xschem
and the IHP SG13G2 kit under `$PDK_ROOT`. Only the line `SIGNOFF PASS` at the end of a `signoff
run` is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

    make          # set-up, netlists, and the channel's sign-off run (the main job)
    make test     # set-up, the measurement code's tests, and signoff run on every configuration

While designing: `make sim BENCH=pulse CORNER=tt` runs one bench at one corner. Benches:
pulse, linearity, trim, noise, stab, startup, power, rate (command benches and decks in benches/),
and dc (the operating-point table, run by hand: no row uses it). CI (`.ci/run`) installs what the
project uses and calls `make test`.

## Layout of the repository

- cells/: the leaf schematics, the two SPICE levels, and the bias's table script
- benches/: one bench a file; benches/tb.py holds the fixture and the 27 C trim search that the
  command benches share
- fantail/measure.py: the measurement code (peak, peaking time, tail, pulse-train amplitudes,
  linear fit and INL, ENC from .noise, loop gain and phase margin), tested by tests/test_measure.py
- signoff/: channel.toml (the configuration), channel.limits.toml (an equal copy of the lock),
  pending (what is not met or not built, with reasons)
- doc/: design notes, the review table, the DC levels
