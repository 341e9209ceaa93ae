# fantail-front

One readout channel of a multichannel gas-detector strip chip in IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, -20 to 85 C). It takes negative charge, 2 to 40 fC, from a 40 pF strip with up to
1 nA of leakage, and gives a positive semi-Gaussian pulse of 6 to 9 mV/fC peaking 1.0 us after the
charge, into 2 pF. The target is at most 1000 electrons rms ENC at 40 pF.

Every block is transistors, csa_core is drawn in Magic and every channel row runs on its extracted
netlist, and the corners and mismatch runs are closed except the rows listed in `signoff/pending`.
The noise model, the trim register with its flow, and the datasheet are still to come.

## Block diagram

```
 strip 40 pF, 0..1 nA                          csa_core (drawn)                          shaper
 test step -> 1 pF --+--> in -+- M1 (PMOS 700/1.25, 1 mA) folded into a degenerated  sum1 (A1's virtual ground)
                              |  NMOS sink (150 mV rppd), booster-regulated cascode,  |  A1 + R1 (5 rtrim) || C1 (4 units)
                              |  PMOS cascode load  -> vcsa                           |  = CR, g1 = 1.25
                              +- Cf 200 fF MIM, Mf weak-inversion NMOS (Isat 8 nA)    |  passive T: Ra 2/3, Cm 10 pF, Rb 1 = RC
                              |  replica M1R -> vin_rep (own booster), 4 x Mf -> vgf   |  A2 + R2 (8.5 rtrim) || C2  = RC, g2 = 5.1
                              +- Cp = 5 x Cf and Mp = 5 x Mf from vcsa into sum1 -----+-> v2 -> sf_buf (NMOS follower) -> out, 2 pF
 bias: constant-gm core with start-up, a Vgs/R current, every line but visat filtered below 2 kHz
 trim t2 t1 t0 (static): binary rppd segments of every rtrim unit, switched at the summing-node end
```

| cell | file | what it is |
|---|---|---|
| csa_core | cells/csa_core.sch, layout/csa_core.tcl | A0 with its booster, Cf, Mf, the replica bias with its own booster, Cp, Mp |
| sh_amp | cells/sh_amp.sch | the shaper's folded cascode with a PMOS pair (A1 and A2) |
| rtrim | cells/rtrim.sch | one trimmed rppd unit: 91.8 to 146.7 kohm in seven equal steps |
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

RESULTS_TABLE

## Commands

The project needs the machine's `signoff` command (the sign-off: `signoff help`), ngspice, xschem,
Magic, KLayout's Python module and the IHP SG13G2 kit under `$PDK_ROOT`. Only the line `SIGNOFF
PASS` at the end of a `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed
is on the pending list.

    make          # set-up, netlists, layout, and signoff run on every configuration (the main job)
    make test     # set-up, the measurement code's tests, the layout rule script, and every signoff run

While designing: `make sim BENCH=pulse CORNER=tt` runs one bench at one corner. Benches: pulse,
linearity, trim, noise, rate, dc (command benches), stab, startup, power (decks). `make rules`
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
- tools/: netlisting, set-up, the layout rule script and plot, the noise budget's generator
- signoff/: channel.toml and csa_core.toml (the configurations), their locked limits' copies, and
  pending (what is not met or not built, with reasons); crossings/ holds the configuration that
  `make crossings` runs outside CI
- tests/faults/: the planted faults' patches
- doc/: design notes, the review table, DC levels, noise budget, crossings, M1's sweep, layout plot
