# fantail-front

One readout channel of a multichannel gas-detector strip chip in IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, -20 to 85 C). It takes negative charge, 2 to 40 fC, from a 40 pF strip with up to
1 nA of leakage, and gives a positive semi-Gaussian pulse of 6 to 9 mV/fC peaking 1.0 us after the
charge, into 2 pF. The target is at most 1000 electrons rms ENC at 40 pF.

Every block is transistors, csa_core is drawn in Magic and every channel row runs on its extracted
netlist, and the corners and mismatch runs are closed except the rows listed in `signoff/pending`.
A Python noise model checks the transistors' ENC (doc/model.md) and makes spectra and pile-up
(doc/spectra.md); the 3-bit trim register is RTL with its benches and an OpenROAD flow
(doc/trim-register.md); the datasheet is doc/datasheet.md.

## Block diagram

```
 strip 40 pF, 0..1 nA                          csa_core (drawn)                          shaper
 test step -> 1 pF --+--> in -+- M1 (PMOS 2000/0.5, weak inversion, 1 mA) folded into  sum1 (A1's virtual ground)
                              |  a degenerated NMOS sink (150 mV rppd), a booster-     |  A1 + R1 (rtrim) || C1 (4 units)
                              |  regulated cascode, a PMOS cascode load -> vcsa        |  = CR
                              +- Cf 200 fF MIM on vcsa; Mf weak-inversion NMOS from    |  Ra, Cm and Rb, C2 around A2 with
                              |  vx = vcsa + Vsh (the level shift RSH, its current     |  R2 back to m = (RC)^2 (multiple feedback)
                              |  from vin_rep), so vcsa idles at vin - Vsh             |
                              |  replica CSA in unity feedback -> vin_rep, 4 x Mf -> vgf
                              +- Cp = 5 x Cf from vcsa and Mp = 5 x Mf from vx into sum1 ---> v2 -> sf_buf (NMOS follower) -> out, 2 pF
 bias: constant-gm core with start-up, a Vgs/R current, every line but visat filtered below 2 kHz
 trim t2 t1 t0 (static): binary rppd segments of every rtrim unit, switched at the summing-node end
```

| cell | file | what it is |
|---|---|---|
| csa_core | cells/csa_core.sch, layout/csa_core.tcl | A0 with its booster, Cf, Mf, the level shift, the replica CSA with its own booster, Cp, Mp |
| sh_amp | cells/sh_amp.sch | the shaper's amplifier (A1 and A2): two stages, an NMOS input pair and a Miller capacitor |
| rtrim | cells/rtrim.sch | one trimmed rppd unit: 96.4 to 154.1 kohm (tt) in seven equal steps |
| bias | cells/bias.sch | constant-gm core with start-up and every bias line |
| sf_buf | cells/sf_buf.sch | the output follower |
| shaper | cells/shaper.spice | A1, A2, the rtrim units and the MIM capacitors (hand-written SPICE) |
| channel | cells/channel.spice | the four blocks joined (hand-written SPICE) |

The leaves are xschem schematics with the reason for each size beside the device; `make netlists`
writes them to build/cells/. csa_core's layout is one Magic Tcl script with its sizes in a table
(`make layout`, build/layout/csa_core.gds; doc/csa_core-layout.png). Design failures and their
fixes: doc/design-notes.md. The review table: doc/design_review.rst. The operating point over the
five corners: doc/dc-levels.md; the noise by source: doc/noise-budget.md; M1's sweep:
doc/m1-characterisation.md; the crossings of supply, temperature and passives: doc/crossings.md.

## Results

All figures come from the CI run of commit a1bbc7a (`bash .ci/run` in a clean clone, empty HOME,
2024 s on 8 cores), with csa_core's extracted netlist
(Magic, capacitance only) and the other blocks' schematics; the model rows are the Python model
against those transistors, the logic rows RTL and gate level in Icarus and the routed OpenROAD
block. Both configurations end SIGNOFF OPEN: everything that fails is in `signoff/pending`.
"tt" is 1.2 V, 27 C; ss_cold 1.08 V, -20 C; ss_hot 1.08 V, 85 C; ff_cold 1.32 V, -20 C; ff_hot
1.32 V, 85 C.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|---|
| function (20 fC peak), function_tt | 120..180 mV | 150.3 | 137.6 | 123.9 | 175.2 | 163.0 | met |
| gain | 6..9 mV/fC | 7.55 | 7.04 | 6.27 | 8.78 | 8.02 | met |
| enc (Cd 40 pF, 1 nA) | <= 1000 e | 926.7 | 818.4 | 1040.7 | 843.8 | 1049.1 | pending (ss_hot, ff_hot) |
| peaking after trim | 0.92..1.08 us | 1.015 | 1.015 | 1.054 | 0.945 | 0.998 | met |
| inl (2..40 fC, 1 nA) | <= 1 % FS | 0.10 | 0.34 | 0.22 | 0.06 | 0.70 | met |
| undershoot, worst of 0 and 1 nA | <= 1 % | 0.06 | 0.14 | 0.24 | 0.03 | 0.00 | met |
| csa_pm, lowest of Cd 0, 10, 40 pF | >= 45 deg | 72.8 | 71.2 | 76.4 | 73.3 | 75.5 | met |
| shaper1_pm, shaper2_pm | >= 45 deg | 80.6, 72.9 | 76.9, 69.0 | 86.7, 78.7 | 75.4, 68.1 | 85.5, 77.5 | met |
| startup (iref 200 us after a 1 us and a 1 ms ramp) | >= 2.5 uA | 5.04 | 3.63 | 5.36 | 4.88 | 7.13 | met |
| power | <= 3.4 mW | 1.81 | - | - | - | - | met |
| mc_gain, mc_lin40, mc_baseline (30 samples) | 6..9 mV/fC, 1.5 %, 15 mV sigma | - | 30 of 30: 6.89..7.30, 0.29, 4.8 | 30 of 30: 6.15..6.45, 0.27, 5.0 | - | - | met |
| enc_nodegen (project: degeneration shorted) | recorded | 1230.7 | 1110.5 | 1339.4 | 1154.2 | 1355.2 | met |
| csa_a0 (project: A0 at idle) | >= 80 dB | 85.5 | 87.4 | 79.4 | 88.6 | 82.3 | pending (ss_hot) |
| csa_a0_swing (project: A0 at the 40 fC peak) | >= 80 dB | 80.9 | 87.1 | 76.2 | 81.9 | 54.8 | pending (ss_hot, ff_hot) |
| rate_pileup (project, review case R2-1) | <= 1 % | 1.43 | 1.06 | 1.54 | 1.24 | 1.44 | pending |
| enc_stretch, enc_slope (stretch) | 700 e, 15 e/pF | 926.7, 13.1 | 818.4, 11.3 | 1040.7, 15.1 | 843.8, 11.5 | 1049.1, 14.9 | printed |
| csa_core: drc, lvs (signoff/csa_core.toml) | 0, match | - | - | - | - | - | met |
| csa_pm in signoff/csa_core.toml | >= 45 deg | - | - | - | - | - | pending: its bench needs the undrawn leaves |
| model_enc (model against transistors) | <= 15 % | 0.59 | 1.64 | 0.46 | 2.06 | 0.42 | met |
| isat (project: Mf saturation current) | 5..15 nA | 6.37 | 5.11 | 6.51 | 6.77 | 9.86 | met |
| logic_bench, logic_reset (trim register) | 0, 0 | 0, 0 | - | - | - | - | met |
| flow_setup, flow_hold, flow_drc (slow and fast, 5 % derate) | >= 0, >= 0, 0 | 4.885 ns, 0.132 ns, 0 | - | - | - | - | met |

Other figures: the channel takes 1.51 mA at tt; the startup bench's settling to 1 % of the output
baseline and the sink's degeneration drop is 2.8 ms at tt and 4.3 ms at ss_cold after a 1 us ramp;
the untrimmed peaking time (code 4) is 1.015 us at tt, 1.213 us at ss_cold, 1.261 us at ss_hot,
0.811 us at ff_cold, 0.861 us at ff_hot. csa_core's layout is 182.4 x 205.5 um (37409 um2) with
1654 fF of extracted wiring; `make rules` finds LU.b's worst at 10.7 um (limit 20) and no wide-metal
space below its rule. The list of what is open, with reasons, is `signoff/pending`, which CI prints. The faults check
passed all four planted faults (c1_unit_short on function, mfr_one_copy on isat, logic_shift_order
on logic_bench, layout_cf_plate on lvs). CI took 2024 s, over its 30-minute aim (design note 38):
the channel's spec check took 1580 s, its faults 214 s and csa_core's configuration 221 s. The
benches now start each run from one DC solution, and the startup deck steps at 2 us; the run of
e4d6013 before the second of these changes took 1922 s, and the same linearity runs took about
28 % longer in this run than in that one with no change to their path, which points to the
machine's speed varying between the two. The 60 mismatch runs (6921 s of the 12230 s that the spec's runs took
together) and the operating point that each of the stab deck's nine analyses solves anew, in each of its
35 runs, are what is left.
Against the CI run of 604e0ae, ss_hot's figures moved a little after this change: the 20 fC peak 124.1 to 123.9 mV, ENC 1039.4 to 1040.7 e, the undershoot 0.37 to
0.24 %, rate_pileup 1.63 to 1.54 % and model_enc 0.59 to 0.46 %, and the mismatch runs' baseline sigma
went from 4.75 to 4.77 mV at ss_cold and from 5.08 to 5.03 mV at ss_hot; the other corners'
figures are the same to the digits shown.

The last CI run was of commit 080170d. It differs from a1bbc7a only in documentation (this README,
the datasheet and its curves, the design notes, the review table, one docstring) and in
`signoff/pending`, which gained the line ci_time, with new figures in two reasons. It was run the same way and took 1492 s: the channel's spec check took 1155 s,
its faults 169 s and csa_core 159 s. It exited 0 with SIGNOFF OPEN on both configurations. Every
figure in both reports equals the run of a1bbc7a's, and every bench printed the same output except
the flow's own run time. The same code took 2024 s and 1492 s, so the 30-minute aim is met only
when the machine is as fast as it was in the second run. The row ci_time stays in
`signoff/pending`.

`signoff run --release` was run once on each configuration, on commit a1bbc7a in the folder of that
CI run, after it and alone on the machine. Both end SIGNOFF FAIL, which is not a sign-off:
- signoff/channel.toml (exit 1): lock passed, faults passed 3 of 3 in 192 s, and spec passed 22 of
  26 items in 1320 s. The four rows that block it are the ones that `signoff/pending` holds open:
  enc (1049.1 e at ff_hot), rate_pileup (1.537 % at ss_hot), csa_a0 (79.43 dB at ss_hot) and
  csa_a0_swing (54.76 dB at ff_hot). Every figure in its report equals the CI run's, and every
  command bench printed the same output except the flow's own run time (62 s against 68 s).
- signoff/csa_core.toml (exit 1): lock, pex, lvs, drc and faults passed. spec passed 2 of 3 items;
  csa_pm blocks it because sh_amp, rtrim, bias and sf_buf have no layout (it is met on their
  schematics).

The earlier release run on 604e0ae shared the machine with a CI run at low priority. Its pulse and
noise runs at tt timed out after 30 minutes, so its verdict does not count.

## Commands

The project needs the machine's `signoff` command (the sign-off: `signoff help`), ngspice, xschem,
Magic, KLayout and its Python module, Icarus Verilog, Yosys, OpenROAD with the stock flow under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Only the line `SIGNOFF
PASS` at the end of a `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed
is on the pending list.

    make          # set-up, netlists, layout, and signoff run on every configuration (the main job)
    make test     # set-up, the measurement code's tests, the layout rule script, and every signoff run

While designing: `make sim BENCH=pulse CORNER=tt` runs one bench at one corner. Benches: pulse,
linearity, trim, noise, model, rate, dc, stab, logic, flow (command benches), startup, power,
trim_load (decks). `make logic` and `make flow` run the trim register's benches and flow alone;
`make spectra` writes the model's long records; `make datasheet RUN=build/signoff/channel MODEL=1`
draws the datasheet from a whole `signoff run`. `make rules`
measures LU.b and the wide-metal spacing rule on the drawn csa_core; `make crossings` runs each
block's shortest bench at the crossings outside CI. `python3 benches/m1char.py tt ff_hot` is M1's
characterisation sweep. CI (`.ci/run`) installs what the project uses and calls `make test`.

## Layout of the repository

- cells/: the leaf schematics and the two SPICE levels
- layout/: csa_core's Magic Tcl script
- benches/: one bench a file; benches/tb.py holds the fixture, the 27 C trim search and the runner
  that the command benches share
- fantail/: the measurement code (measure.py: peak, peaking time, tail, pulse-train amplitudes,
  linear fit and INL, ENC from .noise and its grouping, settling time, loop gain and phase margin;
  opcheck.py: the operating-point check against the DC table), tested in tests/
- fantail/model.py: the noise model (ENC terms from block runs) with its spectra and pile-up
- rtl/, tb/, flow/: the trim register, its Icarus benches, and its OpenROAD flow script and config
- tools/: netlisting, set-up, the layout rule script and plot, the noise budget's generator, the
  spectra record (`make spectra`), the datasheet's generator (`make datasheet`) and the ideal
  shaper's pile-up on the rate bench's train (tools/pileup_ideal.py; doc/design-notes.md, attempts on rate_pileup)
- signoff/: channel.toml and csa_core.toml (the configurations), their locked limits' copies, and
  pending (what is not met or not built, with reasons); crossings/ holds the configuration that
  `make crossings` runs outside CI
- tests/faults/: the planted faults' patches (c1_unit_short, mfr_one_copy, layout_cf_plate,
  logic_shift_order)
- doc/: the datasheet, design notes, the review table, DC levels, noise budget, the model, spectra,
  the trim register, crossings, M1's sweep, layout plots
