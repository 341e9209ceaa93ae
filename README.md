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

All figures come from one `make test` run (the README's test command: set-up, netlists, unit
tests, layout rules and `signoff run` on both configurations) of commit bb6fcf8 in the working
folder, 21 min 6 s on 8 cores, with csa_core's extracted netlist (Magic, capacitance only) and the
other blocks' schematics; the model rows are the Python model against those transistors, the logic
rows RTL and gate level in Icarus and the routed OpenROAD block. Both configurations end SIGNOFF
OPEN: everything that fails is in `signoff/pending`. Commits after bb6fcf8 change documentation,
`signoff/pending`, tools/spectra.py and the rate bench's charge list that it and a new test read
(design note 54), none of what the rows measure. CI (`bash .ci/run` in a clean clone of 5961ec4,
empty HOME) exited 0 in 26 min 31 s on 8 cores with SIGNOFF OPEN on both configurations and
every figure equal to this run's; the channel's spec check took 1257 s there, its faults 264 s.
The commits after 5961ec4 change only this paragraph, doc/datasheet.md's list of open items and
one phrase of the datasheet's text and of its generator. "tt" is 1.2 V, 27 C; ss_cold 1.08 V, -20 C; ss_hot 1.08 V, 85 C;
ff_cold 1.32 V, -20 C; ff_hot 1.32 V, 85 C.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|---|
| function (20 fC peak), function_tt | 120..180 mV | 152.6 | 135.7 | 134.9 | 172.5 | 162.4 | met |
| gain | 6..9 mV/fC | 7.59 | 6.84 | 6.75 | 8.48 | 7.93 | met |
| enc (Cd 40 pF, 1 nA) | <= 1000 e | 746.6 | 696.9 | 817.6 | 693.6 | 816.9 | met |
| peaking after trim | 0.92..1.08 us | 0.999 | 1.038 | 1.010 | 0.968 | 1.000 | met |
| inl (2..40 fC, 1 nA) | <= 1 % FS | 0.13 | 0.12 | 0.04 | 0.41 | 0.50 | met |
| undershoot (20 fC), worst of 0 and 1 nA | <= 1 % | 0.05 | 0.07 | 0.08 | 0.07 | 0.17 | met |
| csa_pm, lowest of Cd 0, 10, 40 pF | >= 45 deg | 66.9 | 66.3 | 73.4 | 65.9 | 68.3 | met |
| shaper1_pm, shaper2_pm | >= 45 deg | 81.2, 65.9 | 86.1, 69.5 | 83.5, 70.3 | 77.5, 60.7 | 77.8, 63.0 | met |
| startup (iref 200 us after a 1 us and a 1 ms ramp) | >= 2.5 uA | 5.02 | 3.66 | 5.37 | 4.83 | 7.05 | met |
| power | <= 3.4 mW | 1.86 | - | - | - | - | met |
| mc_gain, mc_lin40, mc_baseline (30 samples) | 6..9 mV/fC, 1.5 %, 15 mV sigma | - | 30 of 30: 6.66..6.98, 0.48, 5.5 | 30 of 30: 6.62..6.84, 0.20, 4.9 | - | - | met |
| enc_nodegen (project: degeneration shorted) | recorded | 836.1 | 781.2 | 914.2 | 776.2 | 909.0 | met |
| csa_a0 (project: A0 at idle) | >= 80 dB | 90.2 | 92.2 | 83.6 | 92.4 | 87.9 | met |
| csa_a0_swing (project: A0 at the 40 fC peak) | >= 80 dB | 90.7 | 92.5 | 82.6 | 93.8 | 87.7 | met |
| rate_pileup (project, review case R2-1) | <= 1 % | 0.39 | 0.82 | 0.31 | 0.24 | 1.80 | pending (ff_hot) |
| enc_stretch, enc_slope (stretch) | 700 e, 15 e/pF | 746.6, 7.2 | 696.9, 6.1 | 817.6, 9.0 | 693.6, 6.0 | 816.9, 8.9 | printed |
| csa_core: drc, lvs (signoff/csa_core.toml) | 0, match | - | - | - | - | - | met |
| csa_pm in signoff/csa_core.toml | >= 45 deg | - | - | - | - | - | pending: its bench needs the undrawn leaves (65.9 deg or more) |
| model_enc (model against transistors) | <= 15 % | 0.85 | 0.91 | 0.06 | 2.37 | 4.45 | met |
| isat (project: Mf saturation current) | 5..15 nA | 11.27 | 11.18 | 10.85 | 11.53 | 10.88 | met |
| logic_bench, logic_reset (trim register) | 0, 0 | 0, 0 | - | - | - | - | met |
| flow_setup, flow_hold, flow_drc (slow and fast, 5 % derate) | >= 0, >= 0, 0 | 4.885 ns, 0.132 ns, 0 | - | - | - | - | met |

Other figures: the channel takes 1548 uA at tt (1.86 mW), of which the CSA's degenerated sink
takes 1067 uA; the startup bench's settling to 1 % of the output baseline and the sink's
degeneration drop is 2.8 ms at tt and 4.6 ms at ss_cold after a 1 us ramp (4.7 ms after a 1 ms
ramp); the untrimmed peaking time (code 4) is 1.070 us at tt, 1.311 us at ss_cold, 1.309 us at
ss_hot, 0.871 us at ff_cold and 0.899 us at ff_hot, and the code chosen at 27 C is 3 for tt, 0 for
ss and 6 for ff. csa_core's layout is 184.6 x 227.3 um (41961 um2); `make rules` finds LU.b's
worst at 10.7 um (limit 20) and no wide-metal space below its rule. The faults check passed all
four planted faults (c1_unit_short on function, mfr_one_copy on isat, logic_shift_order on
logic_bench, layout_cf_plate on lvs). The channel's spec check took 1046 s, its faults 167 s.

What changed the figures since the previous results (the CI run of a1bbc7a): the level shift in
Mf's path with M1 2000/0.5 um in weak inversion (design notes 39 to 50) met ENC, csa_a0 and
csa_a0_swing at every corner; the shaper's second stage in multiple feedback (notes 51, 52) and
twice the Isat (note 53) took rate_pileup at tt from 1.87 to 0.39 % and ff_hot's from 5.12 to
1.80 %, and the 20 fC tail at ff_hot 5 us after the peak from 1.57 to 0.17 % (the first figures are
scratch runs of 9eceba5), for 50 to 65 e of ENC (683.8 to 746.6 e at tt, 765.4 to 816.9 e at
ff_hot).
The ENC table by source is doc/noise-budget.md and the operating point doc/dc-levels.md, both from
this run's tree; the crossings outside CI are doc/crossings.md (`make crossings` on bb6fcf8).

`signoff run --release` was not run on this circuit. With rate_pileup open at ff_hot and csa_pm
open in csa_core.toml, it would end SIGNOFF FAIL, which is not a sign-off.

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
