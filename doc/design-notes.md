# Design notes

Each design failure met while building the channel, with its cause and its fix. Figures are
schematic simulations at tt (1.2 V, 27 C) unless a line says otherwise; each names the bench or
deck that showed it. Runs under build/ are not committed; the benches reproduce them.

## 1. One wide finger gave a PMOS five to eighteen times too weak
- Seen: a first characterisation of M1 as a single 3000 um finger needed Vsg 0.73..0.81 V for
  0.7..1 mA, far above the plan's 0.60 V; the same device drawn as 60 fingers of 50 um carried
  5 to 18 times more current at the same Vsg (tt and ff_hot, ss_cold).
- Cause: the kit's PSP model is not meant for single fingers of hundreds of um; its width
  dependence then gives a wrong threshold. A real layout uses fingers of a few um.
- Fix: every device keeps W/ng at or below 10 um. M1 as 50 fingers of 10/1 um needs 0.57 V at
  1 mA (tt), 0.50 V at ff_hot and 0.62 V at ss_cold, close to the plan.

## 2. A0's gain was 45 dB, not 85 dB: the sink in triode, a weak cascode
- Seen: first cut, 20 fC gave 95 mV at the output instead of about 150 mV, and vcsa stepped
  42 mV instead of 100 mV (scratch pulse deck, tt). The operating point showed the 200/1 um sink
  MN1 at Vds 0.13 V with gds 3.4 mS, and the 40/1 um NMOS cascode at gm/gds 24.
- Cause: the kit's NMOS saturates late (about 0.2..0.3 V at a few uA per um) and its intrinsic
  gain is low (about 30 at L = 2 um). With 150 mV of degeneration, the 0.35 V stack under vcsa
  leaves the sink in its linear region.
- Fix: MN1 400/1 um (2.6 uA/um); the folding node is held at 0.34 V by a booster, an
  amplifier with a PMOS pair that drives the 80/2 um cascode's gate (a regulated cascode). The
  bias supplies that level as vbnc. Result: A0 72 dB at 100 Hz (benches/stab.sp, tt). That is
  still short of the plan's 85 dB. The tail row is met all the same, at 0.04 % at tt
  (benches/pulse.sp); A0 at the corners is for the next stage.

## 3. vin and vin_rep differed by 18 mV
- Seen: in 0.634 V and vin_rep 0.616 V at tt (scratch operating point).
- Cause: the replica's sink and load saw Vds other than the main ones (the replica sink's drain
  sat at vin_rep, 0.3 V above the folding node), and in this kit an NMOS copy's current moves
  15..40 % with Vds.
- Fix: replica cascodes MNRC (on the booster's output) and MPRC (on vbpc) put the replica's
  sink and load at the main ones' drain levels. Result: vin - vin_rep is 4 mV or less at tt
  (benches/dc.sp).

## 4. The first shaper peaked late, at 1.14..1.23 us
- Seen: 1.23 us, then 1.14 us at the middle trim code (scratch pulse deck).
- Cause: the CSA's own rise (about 0.1 us to its peak), the amplifiers' finite speed and the
  substrate capacitance of long rppd resistors all delay the peak beyond 2.tau0.
- Fix: the three time constants sit 15 % below 0.5 us: rtrim unit 106 kohm, C2 0.288 pF.
  Result: 0.995 us at code 3 (benches/pulse.sp, tt), and the ladder spans 0.91..1.17 us at
  27 C (benches/trim.py, tt).

## 5. The bias was the channel's largest noise source
- Seen: ENC 2830 e at Cd 40 pF, 1 nA (benches/noise.py, tt). A study that replaced bias outputs
  with ideal sources (scratch, tt): 2118 e with vbn ideal, 1751 e with vbnc ideal, 1354 e with
  all four A0 bias lines ideal, 1286 e with every bias output ideal.
- Cause: the booster holds the folding node at vbnc, so vbnc's noise (its 47 kohm resistor and
  its current sources) reaches vcsa through the output conductance of the sink and of M1; vbn's
  83:1 mirror copies its replica's noise, and its 2 Mohm rppd filter adds its own.
- Fix: vbnc filtered (2 x 5 Mohm rhigh, 10 pF); vbn's filter 2 x 5 Mohm rhigh with 20 pF;
  vbp's 5 Mohm rhigh with 10 pF. Intermediate result with 2 Mohm rppd and 10 pF on vbnc:
  1770 e; with the rhigh filters, 1465 e (benches/noise.py, tt). The filtered lines settle within
  about 1 ms of power-up: a bench that ramps the supply and waits for them (power, dc) took over
  ten minutes a corner, so those two start from the DC solution; benches/startup.sp keeps the
  supply ramps (1 us, 1 ms) for the start-up row.
- Still open: the channel's own noise (1286 e with an ideal bias) is above the 1000 e row; see
  the pending list and the README's results.

## 6. ngspice's per-device noise summary does not add up with the kit's OSDI models
- Seen: the integrated noise summary (noise2) gave device totals that copy input-referred
  figures, and parts that add to 23 times the total output noise.
- Fix: benches/noise.py ranks devices by their own output-noise spectra in the noise1 plot,
  which add up: M1 thermal 2.4 % and M1 flicker 5.1 % of the total at the first cut agree with a
  hand estimate (440 e thermal).

## 7. ngspice numbers its plots on across analyses
- Seen: `setplot noise1` failed after three transients and an operating point: the noise plots
  were named noise3 and noise4.
- Fix: the noise and AC runs of benches/noise.py are a deck of their own, with the trim code
  chosen by the first deck.

## 8. vref1 = vin_rep, not vin_rep + 0.1 V (a change from the plan)
- The plan held sum1 at vin_rep + 0.1 V. Then the pole-zero copies Mp do not see Mf's terminal
  voltages. Their source sits 0.1 V above Mf's, so they carry N x (Isat - leakage) of DC
  current into sum1 instead of N x leakage. At tt that is 5 x 7 nA through R1, and it moves v2's
  baseline by about 0.12 V with Isat's spread. The first shaper stage's PMOS tail also lacks
  headroom at ss_cold with the input 0.1 V higher (1.08 - 0.56 V against Vsg 0.5 V + 0.1 V).
- With vref1 = vin_rep, the copies carry N x leakage. v1 still keeps its room at ss_cold
  (vin 0.46 V less 0.22 V at 40 fC) against A1's 0.2 V NMOS stack; doc/dc-levels.md measures it.

## 9. The sink and load mirrors of the bias sat in this kit's knee
- Seen (bias bench, tt): A0's 80/2 um PMOS load carried 44.5 uA instead of 50 uA at 0.12 V Vsd.
- Fix: RDPC 27 kohm gives the load 0.16 V.

## 10. A temperature change inside one ngspice run left ss transients drifting
- Seen: the trim search at 27 C, done with `option temp=27` and `alterparam`/`reset` in the same run
  as the corner's, gave outputs that fell by 50..90 mV within 2 us for some codes at ss_cold (trim
  bench, ss_cold), while a deck parsed at `.temp 27` found a sound operating point for the same codes.
- Fix: the 27 C search runs in a deck of its own (`.temp 27` after the header, benches/tb.py), and
  codes are changed by altering the trim sources, not by re-reading the netlist. pulse and linearity
  became command benches for this.
- Still open: some ss runs drift all the same (5 of 60 mismatch runs at ss_cold, the trim sweep at
  27 C for the ss process, the noise bench at ss_cold): see item 12.

## 11. The CSA loop's DC gain is negative at ff_cold (stab bench; found in item 17)
- Seen: with no leakage, the probe gives T = -3900 at 1 mHz at ff_cold: a change at fb lowers in
  (vin/v(fb) = -0.15 at DC), though Mf alone would raise it. Transients at ff_cold (pulse, 0 nA)
  behave.
- Not found yet. A suspect: a path from fb to vgf (the gate leakage of the five Mp copies into a
  node of about 1 Mohm) that makes Mf carry more as fb rises, when Mf conducts from in to fb.
  Listed in signoff/pending (csa_pm).
- A second sign of the same path: at tt (Cd 0) the probe's loop gain is about 95 dB below 10 Hz,
  while A0 alone (vcsa/in) is 74.6 dB at 100 Hz; with Mf alone closing the loop at DC the two would
  agree. The crossing (phase margin 54.9 deg at tt, Cd 0) lies far above, where Cf closes the loop.

## 12. Some ss runs leave their operating point (see item 23)
- Seen: at ss_cold (and for the ss process at 27 C) a few transients start at a DC solution and
  the output then falls by tens of mV in microseconds; the stab bench's AC operating point at
  ss_cold has every loop dead (T near 1e-11).
- Not found yet; the DC loops through the replica (vin_rep feeds vgf, vref1 and, through MNRC, the
  booster's output) and the booster's own loop are the first to open in the corner stage. Listed in
  signoff/pending (ss_cold_drift and the rows it hides).

## 13. Every bias line carried noise into the channel
- Seen: with the lines filtered as in item 5, the bias still gave 499 e of the 1328 e at tt
  (noise bench, grouped table). A scratch study at tt put a noiseless ideal low-pass on one bias
  line at a time: vbpc 347 e, vbn 226 e, vbps 148 e, vbns 140 e, vbp 122 e, vbncs 106 e, vbnc 98 e.
  vref1 (200 kohm with 5 pF) and vref2 (the divider with 5 pF) had poles at 160 and 60 kHz, inside
  the shaper's band.
- Cause: A0's load MP1 sits near its knee, so the cascode MP2 passes the noise of vbpc on to vcsa.
  The shaper's tail, sink and cascode lines are not fully common-mode in a folded cascode whose two
  sides see different impedances. The reference inputs reach v2 with gains of about 2 x 7 (vref1)
  and 1 + g2 (vref2).
- Fix: every line but visat (whose noise only moves Isat) filtered by 5 Mohm rhigh units and a MIM
  (to vdd for PMOS gates) with its pole at 0.4 to 1.7 kHz; vbn's capacitor 40 pF, vbnc's and vbp's 20 pF. The bias went from 499 e to 202 e,
  and the channel from 1328 e to 1221 e (noise bench, tt, schematic).

## 14. A resistor's noise below its filter's pole reaches the output
- Seen: after item 13, the four 5 Mohm units of vref1's filter gave 60 e each (tt). Their spectra
  peak between 10 Hz and 1 kHz, below the filter's pole.
- Cause: the shaper passes DC from its reference inputs. vref1 reaches v2 with a gain of about 11
  (A1's noise gain of 1.65 with Mp's DC conductance on sum1, then g2), so a resistor's thermal noise
  below the pole is not shaped away.
- Fix: the same pole from 2 x 5 Mohm and 20 pF, which halves that noise power. The bias came to
  183 e (noise bench, tt, extracted csa_core).

## 15. The filters' power-up time
- Seen: the plan gave vbn's filter as 184 ms. It is 9.2 Mohm x 20 pF = 184 us. The startup bench
  measures 1.2 ms (1 us ramp) and 1.6 ms (1 ms ramp) to 1 % on the output baseline and the sink's
  degeneration drop before item 13's capacitors, 2.6 ms and 3.0 ms after them (tt, schematic).
- Fix: none needed. The startup bench records 8 ms after the ramp (5 ms did not settle at ss_cold) and prints the settling time.

## 16. The extracted netlist renames every device
- Seen: with csa_core's layout key, the pulse bench failed at tt: ngspice had no vector
  @n.xch.xcsa.xmn1.nsg13_lv_nmos[ids]. Magic's netlist names devices X0, X1, and so on, and each
  finger is a device of its own.
- Fix: the benches check the operating point on nodes, which keep their names (vin and the
  degeneration node sd), the noise bench groups csa_core's devices by their terminals, and it sums
  the sink's fingers for its current.

## 17. A DC path through the replica's cascode (the stab bench's DC ratio)
- Seen: at ss_cold (stab bench deck, a 1 mV DC step in the probe source between vcsa and fb), vcsa
  rose by 1 mV while fb moved 0.5 uV, vin_rep 7.4 uV, vgf 8.1 uV and the booster's output vg2
  -38 uV. The loop gain's phase turns through +180 deg near 300 Hz with |T| about 1e4.
- Cause: the replica's cascode MNRC takes its gate from vg2, the booster's output. A change of
  vcsa moves the folding node, the booster answers on vg2, and MNRC passes it on to vin_rep, vgf
  and Mf: a second DC loop around A0 that the probe between vcsa and fb does not open. The replica
  sink MNR also sat in its linear region (89 mV at tt), which made vin_rep follow vcsa by 0.4 % at
  ff_hot. The sign of that path follows Mf's DC current, which changes from corner to corner: this
  is item 11's negative loop gain at ff_cold and the ratios of -0.44 (tt), -2.43 (ff_hot) and
  +3.73 (ss_hot).
- Fix: a small replica booster (MRT, MRA, MRB, MRN1, MRN2) holds MNR's drain at vbnc and drives
  MNRC. v(in)/v(fb) at DC is now +1.04 to +1.14, and the loop gain at ff_cold +6180 (scratch probe
  deck, schematic).

## 18. A start-up slip that the benches cannot see
- Seen: with the start-up injector MSI's gate on vgn instead of st (a planted slip tried as a
  fault), the startup bench still found the core running 200 us after both ramps at tt (6.7 uA,
  startup bench, schematic): the core leaves its zero state on the ramp's own coupling in
  simulation, and MSI then stays on and raises the reference by a third.
- Fix: none in the circuit. The channel's planted circuit fault is aimed at a slip that a row
  shows for certain, and the start-up circuit's worth rests on the startup row at every corner.

## 19. The booster's noise followed its pair's gm, and a fast booster took the loop's phase
- Seen: the booster's input noise reaches vcsa through the folding node's conductance (about
  0.32 mS, 1/26 of M1's gm). With its pair at 2.5, 10 and 78 uA a side it gave 511, 335 and 132 e
  at tt (scratch noise deck). At 10 uA a side the CSA loop's margin at Cd 0 fell to 29 deg: the
  booster's gain peak sat near the loop's 22 MHz crossing.
- Fix: pair 160/2 um at 78 uA a side, mirror 64/8 um (its gm below the pair's), and CB, 2 pF on
  vg2. Booster 139 e at tt, phase margin 76.4 deg at Cd 0 (stab bench, tt, schematic).

## 20. A0 at ss_hot was 56 dB
- Seen: 55.9 dB at ss_hot (stab bench), which cost gain (5.56 mV/fC) and tail (1.09 %).
- Cause: the booster's MBA kept 95 mV under vg2, MN2 (80/2) had 121 mV of Vds against a 163 mV
  Vdsat, and MP1 ran in its linear region at 0.16 V.
- Fix: the booster at 78 uA (more pair Vsg), MN2 240/1 um (lower Vdsat and Vgs), MP2 160/1 um (pc
  lower, so MP1 keeps its Vsd). A0 79.4 dB at ss_hot. MP2 at 240/1 gave 80.2 dB but left 61 mV
  above vcsa at the 40 fC peak at ff_hot: with vbpc fixed against vdd the two bounds meet near
  160 um, which leaves 84 mV there (dc bench, ff_hot).

## 21. The replica must share one ratio
- Seen: with M1 in 70 fingers and the replica's parts at 1/70, 1/40 and 1/4, vin_rep was 19 mV off
  vin at ff_hot.
- Cause: M1R carries the difference of two currents, so each part must be the same fraction of
  its main device.
- Fix: M1R, MNR and MPR all 1/40, M1 in 80 fingers of 8.75 um. vin - vin_rep is within 3.4 mV at
  five corners (scratch operating point).

## 22. M1 is bound by Vsg at ff_hot, the sink by its drop
- Seen: in the M1 sweep (doc/m1-characterisation.md) every device more than about 100 e quieter
  than the first cut has Vsg1 below 0.48 V at ff_hot. RD's share (259 e at tt) has the shape of
  channel noise: its noise current is about sqrt(4kT I/0.15 V), fixed by the drop and the current.
- Fix: M1 700/1.25 um at 1 mA (Vsg1 0.487 V at ff_hot in the channel): M1's share from 786 to
  706 e at tt. The sink stays at 1.07 mA on 150 mV.

## 23. The ss_cold operating point needs the input held
- Seen: gmin stepping fails at ss_cold for every variant tried. Where source stepping fails too,
  ngspice falls back to a transient operating point that never charges the filtered bias lines
  (vbn 0.03 V), so every loop is dead. About 1 Gohm from in to a rail, an ideal source under the
  Mf replica, or one at the bias's vin_rep input each let gmin stepping complete.
- Cause: the input node, held only by Mf, together with the high-impedance paths out of vin_rep,
  defeats the solver's homotopy. The first-cut circuit fell back too, for 2 of 6 trim codes.
- Fix: every bench gives the solver a starting guess for the input's level (.nodeset v(in) =
  vdd - 0.6 V). The stab bench at ss_cold, Cd 0, no leakage, then converges in dynamic gmin
  stepping to vin 0.471 V (scratch copy of the bench, extracted csa_core), and tt, ss_hot, ff_cold
  and ff_hot converge too. A guess on vin_rep as well made it fail again, so only the input gets
  one. The solution is the circuit's own: every bench still fails on a fallback or a DC level off
  the DC table (fantail/opcheck.py).

## 24. The shaper's noise: lower T resistances, more pair current
- Seen: Ra and Rb at 1/5 and 1/3 unit (Cm 32 pF) gave 4.05 mV/fC instead of 7.6 with the first-cut
  sh_amp, and 5.55 with 2.5 times its pair current (scratch decks, tt).
- Cause: A1 is a single stage loaded by Ra at the signal's frequencies; its loop gain there is
  about gm Ra C1/(C1 + Cp + Cin), near 5 at 21 kohm.
- Fix: Ra 1/2 unit and Rb 1 unit with Cm 12 pF, g1 = 1.25 (C1 four units), g2 = 17/3, sh_amp at
  40 uA a side with a 5 uA cascode branch. The shaper's share fell from 567 to 294 e at tt (noise
  bench, schematic). vref2's divider follows g2 at 3:17.

## 25. The trim switches' junctions moved the gain and bent it at ss_cold
- Seen: 20 um switch gates raised the gain from 7.98 to 9.93 mV/fC at tt on every code. With
  8/0.13 NMOS and 2/0.13 PMOS gates the INL at ss_cold was 0.76 % (linearity bench).
- Cause: the junctions load every inner node of R1 and R2, comparable to C1 and C2. At code 0 the
  inner nodes of R2 reach 0.75 V at 40 fC, where an NMOS gate at 1.08 V nearly turns off.
- Fix: 6/0.13 um on both sides, flat at 1.45 kohm from 0.45 to 0.75 V at ss_cold: 7.99 mV/fC at
  tt, INL 0.27 % at ss_cold.

## 26. A2 needed a compensation capacitor
- Seen: with 80 uA tails, A2's loop crossed at 21 MHz with 58.9 deg at tt (stab bench).
- Cause: the crossing reached the pole of the mirror node dm.
- Fix: 0.5 pF MIM on sh_amp's output: 13 MHz and 73.9 deg, and A2's noise 150 to 124 e, since its
  flat noise above tau is band-limited. The ladder's base moved down for the later peak.

## 27. The trim search chose one code high at ss, and the peak drifts with temperature
- Seen: the line through codes 3 and 4 chose code 1 at ss (1.047 us at 27 C) where the full sweep
  chose code 0 (0.990 us). After trim the peak comes 5 % later at 85 C than at 27 C for ss and
  ff, and 3 % earlier at -20 C (trim bench).
- Cause: a step between codes 3 and 4 also changes the number of closed switches, so the ladder
  is not a line. The drift is mostly the amplifiers' speed; rppd's 170 ppm/K explains about 1 %.
- Fix: every bench finds the nearest of the eight codes at 27 C (benches/tb.py). In the CI run of
  commit 1ed0e95 the ss ladder starts at 0.968 us (code 0) and the ff ladder ends at 0.967 us
  (code 7); the chosen codes land at 1.054 us at ss_hot and 0.998 us at ff_hot.

## 28. Mismatch samples at ss_cold without a DC solution
- Seen: in the linearity bench's 30 samples at ss_cold, several transients fell back to a transient
  operating point, and for a few the op with the input's starting guess did too. Powered up from a
  1 us supply ramp for 6 ms, the channel reaches its working point (vin 0.470 V, degeneration
  165 mV, sample 10), and the op solved from those levels converges. For samples 8 and 26 even that op fell
  back (scratch run of the bench, extracted csa_core).
- Cause: as in item 23, the input held only by Mf's nanoamperes; the mismatch moves the solution
  far enough from the homotopy's path.
- Fix: the benches rerun a fallen-back transient from the op's solution, and a fallen-back op from
  a power-up's levels (benches/tb.py). Samples 8 and 26 still fell back (final CI run); item 30 closes them.

## Attempts on the rows still open
Figures are the noise, stab and rate benches' at the corner named, before and after each attempt.

enc (at most 1000 e at every corner):
1. Bias lines filtered below 2 kHz (notes 13, 14): tt 1328 to 1221 e (schematic).
2. csa_core: booster, replica, A0's headroom, M1 700/1.25 um (notes 17, 19 to 22): with the
   filtered bias, tt 1221 to 1045 e (extracted csa_core, first shaper).
3. Shaper: g1 1.25, lower T resistances, 40 uA pairs, output capacitors (notes 24 to 26), and g2
   5.1 to centre the gain: tt 926.7 e, ss_cold 818.4, ff_cold 843.8, ss_hot 1039.4, ff_hot
   1049.1 e (extracted csa_core).
What is left at ff_hot: M1 785 e (bound by Vsg1 >= 0.48 V there, note 22), the sink 411 e (bound
by its 150 mV drop), Mf and its copies 370 e (Isat kept for the rate). MN1 at 800/2 um with its
replica at the same L gave 1044 e at ff_hot in a scratch run (sink 414 to 371 e): not enough alone,
and not applied.
4. The level shift in Mf's path and M1 2000/0.5 um in weak inversion, with the small levers after
   them (notes 39 to 50): met at every corner since, 628 to 765 e in the scratch runs of 9eceba5;
   the final figures are the README's.

csa_a0 (project row, at least 80 dB at idle; stab bench, extracted csa_core, scratch copies of the bias):
1. MN2 240/1, MP2 160/1 and the booster at 78 uA took ss_hot from 55.9 to 79.4 dB; MP2 240/1
   gave 80.2 dB but 61 mV above vcsa at the 40 fC peak at ff_hot (note 20).
2. vbnc 20 mV lower (RDNC 86.2 um), so that MN2 keeps more of the folding node's room at ss_hot:
   79.4 to 79.82 dB at ss_hot; 40 mV lower (80.8 um) gave 78.62 dB, with MN1 then short of room.
   Not applied: it takes 0.5 dB from csa_a0_swing at ss_hot and 20 mV from MN1 at ss_cold.
3. RDPC 25 % shorter (39.2 um), moving pc 40 mV up: ss_hot 78.01 dB, ff_hot 82.3 to 79.62 dB.
   Not applied.
Best figure 79.82 dB at ss_hot (attempt 2). A0 at ss_hot is held by the NMOS side (MN2 near 126 mV)
and the PMOS side (MP1 near its knee) at once, with 0.36 V between vcsa's idle level and vdd for
MP1 and MP2 together: moving either bias line trades one against the other.
4. The level shift (note 39), which moves vcsa's idle level to where both sides have room: met at
   every corner since (83.5 to 92.4 dB in the scratch stab runs of 9eceba5).

csa_a0_swing (project row, at least 80 dB at the 40 fC peak; same runs):
1. RDPC 25 % shorter (pc 40 mV up, for MP2's room at ff_hot): ff_hot 54.8 to 55.73 dB, ss_hot
   76.2 to 75.02 dB. Not applied.
2. vbnc 20 and 40 mV lower: ss_hot 75.66 and 74.77 dB. Not applied.
3. A vbpc that follows vin (pc = vin + Vsg of a PMOS follower), worked by hand from the follower's
   Vsg in a scratch op at three corners and three temperatures (0.28 to 0.48 V for 2.6 uA in
   20/1 to 4/1 um): it leaves MP1 0.11 V at ss_hot or MP2 0.06 V at ff_hot, so it was not built.
4. The level shift (note 39): met at every corner since (82.7 to 93.9 dB in the scratch stab runs
   of 9eceba5).
The room above vcsa at the 40 fC peak is Vsg1 - 0.22 V for MP1 and MP2 together, 0.27 V at ff_hot
(Vsg1 0.487 V, bound there by M1's noise, note 22); the row is out of reach with this stack.

rate_pileup (project row, at most 1 %; rate bench):
1. Isat 1.44 times larger (MDSAT 9 fingers where 13 were): ss_hot 4.90 to 5.25 %. Not applied.
2. The bench ran at the reset code, which at the ss process peaks at 1.26 us: run at the trimmed
   code (as every other bench), ss_hot 4.90 to 1.63 % (scratch run). Applied (note 31).
3. R1 six units where five were (the CR's time constant 20 % longer, g1 unchanged), scratch rate run
   at tt: 1.43 (CI run of 604e0ae) to 1.41 %. Not applied.
The lone 20 fC pulse stands at 0.92 % of its peak 5 us after the charge and 0.44 % 1 us later. An
ideal CR-(RC)^2 of 1.0 us peaking on this bench's train and baseline (tools/pileup_ideal.py, a
step input) gives 1.88 % with equal real time constants, and more at other ratios (2.01 % at
tau_d.w0 0.75, 2.28 % at 1.5). With a complex pair as the shaper has (Q 0.62, note 36) the ideal
shape gives 0.53 % at tau_d.w0 = 1 and 0.12 % at 1.2, for about 4 % more white series noise. The transistors stay at
1.4 % at tt: in attempt 3 the four burst pulses were 165.2, 166.5, 166.8 and 166.8 mV against the
lone 167.6 mV while vcsa climbed from 644 to 828 mV. The CSA takes 40 fC / Isat, 6.7 us at 6 nA,
to clear the 40 fC charge, longer than the 5 us gap, so Mf and its pole-zero copies are still
saturated when the next charge comes: the rest of the shift is the CSA's, not the shaper's tail.
Isat itself is bound by the row isat (at most 15 nA) and by the parallel noise that it carries
(attempt 1). After these three the row stood at 1.06 to 1.54 % (CI run of a1bbc7a; 1.06 to
1.63 % in the CI run of 604e0ae).
After the level shift and the weak-inversion M1 (notes 39 to 50) the rate bench gave 1.87 % at tt
and 5.12 % at ff_hot (scratch runs of 9eceba5):
4. The (RC)^2 in multiple feedback around A2 (notes 51, 52): tt 1.87 to 0.25 %, ss_hot 0.30 %,
   ss_cold 0.70 %, ff_cold 0.77 %, ff_hot 5.12 to 2.66 % (scratch runs). Applied.
5. Isat 1.4 times larger (note 53, for the undershoot row at ff_hot): ff_hot 2.66 % unchanged
   (scratch run). Applied, then replaced by attempt 6.
6. Isat twice as large (note 53): ff_hot 2.66 to 1.74 % (scratch run). Applied.
What is left is ff_hot's: the lone 40 fC pulse stands at 1.21 % of its peak 5 us after its charge
there and the lone 20 fC one at 0.26 %, so the large charge's excess decides. The CSA's gain at
its decay's frequencies is about 3000 at ff_hot, so Cd holds about 6 % of the charge while vcsa
decays (note 53), and a 40 fC charge keeps Mf saturated for longer; a larger Isat shortens both
at about 25 e of ENC a step at ff_hot, and the row isat (at most 15 nA) stops it near 1.3 times
more. The row stays open at ff_hot with its best figure (README, results).

## 29. The final CI run: DC solutions still missing at ss_cold
- Seen: the final CI run (`bash .ci/run` in a fresh clone, 44 min 50 s) ended SIGNOFF FAIL: the
  noise bench at ss_cold found no DC solution for its .noise analysis (cd40_noise.log), and
  mismatch samples 8 and 26 at ss_cold none for their transients; a row whose run gives no value is
  an error that the pending list does not cover. A scratch rerun of that .noise deck with every
  csa_core and bias node given its power-up level as a nodeset still fell back: ngspice's
  analyses other than `op` do not take the nodeset the way `op` does.
- Fix, in part: a transient whose op falls back even from the power-up's levels now starts from
  those levels (benches/tb.py), untested in a whole run. Item 30 replaces both paths.

## 30. A later analysis, or a small change to a deck, loses the ss_cold operating point
- Seen: at ss_cold (noise bench, scratch copies of its deck, extracted csa_core) the first op of
  an ngspice run converges in source stepping to the working point (vin 470.7 mV, degeneration
  164.8 mV), while a second op or an AC or noise analysis in the same run falls back to a
  transient operating point whose short run leaves the filtered bias lines at 0 V (vin 129 mV,
  no sink current); four ideal probe elements added to the deck made even its first analysis fall
  back. In mismatch samples 8 and 26 the op fell back, and so did an op whose nodeset held only
  csa_core's and the bias's powered-up levels; "singular matrix" warnings at the bias's divider
  and filter resistors appear on the way. With every node's level from a 6 ms power-up as its
  nodeset, the op of sample 8 converges in Newton's first attempt (vin 470.6 mV, 165.3 mV).
- Cause: ngspice's homotopy runs on a knife's edge here (item 23): the input held only by Mf,
  the kit's resistor model near its vmax on the way, and shaper nodes started at 0 V.
- Fix: one way to the DC solution for every bench (benches/tb.py, solve_op): an op of its own,
  and where that falls back, a 6 ms power-up from a 1 us supply ramp and an op from every node's
  powered-up level; the solution is checked against the DC table. A deck that fell back reruns
  from that solution (every node's nodeset, and .ic on csa_core and the bias for a transient),
  and the noise bench's noise and AC runs always start from it, each in a run of its own. No
  tolerance changed, and a fallback still fails the bench.

## 31. The rate bench ran untrimmed
- Seen: the rate bench gave 4.90 % at ss_hot and 0.64 % at ff_hot, and ran at the reset code 4,
  where the ss process peaks at 1.26 us and the ff process at 0.86 us.
- Cause: the bench predates the trim search; every other bench picks the code first.
- Fix: the rate bench picks the trim code as the others do: 1.63 % at ss_hot (scratch run).

## 32. The trim register's power grid did not fit the first die
- Seen: the flow stopped at the power grid (PDN-0185, insufficient width on TopMetal1).
- Cause: the platform's rings and TopMetal straps need a core about 55 um wide; the first core was
  41 x 40 um.
- Fix: core 60.5 x 59 um, die 96 x 94.5 um; the cells fill 16 % of it.

## 33. Hold buffers on every input of the trim register
- Seen: the first flow run put four hold delay cells on sdi, strobe and rst_n.
- Cause: the inputs were timed from sck's rising edge with a minimum delay of 0, where the
  controller and the channel ahead change them after the falling edge.
- Fix: input delays given against the falling edge; one delay cell stays on rst_n, for the
  removal check at the falling-edge sdo stage.

## 34. Slow detailed routing with the register's pins side by side
- Seen: with the pins constrained to their sides, detailed routing took 41 s instead of 3 s, from
  Metal3 spacing violations at pins on neighbouring tracks.
- Fix: pins 2 um apart; routing is back to 3 s with no violation.

## 35. The load on t0..t2 was overestimated
- Seen: the load estimated from gate area (0.45 pF) was more than twice the measured one.
- Cause: about 20 fF a unit was assumed; the trim_load bench measures 9.3 to 10.1 fF a unit, so
  19 units make 0.19 pF.
- Fix: 0.25 pF in the register's constraints, wire included; the flow then drives t0..t2 with
  sg13g2_buf_1, whose limit of 0.3 pF leaves a small margin for wire.

## 36. The model's shaper fit found no two real poles
- Seen: the model bench's first run stopped with "second-order fit: no two real poles".
- Cause: the T and A2 give a slightly complex pair (tau2 + tau3 = 0.763 us against
  2 sqrt(tau2 tau3) = 0.951 us at tt), and an unweighted fit let the high frequencies dominate.
- Fix: a weighted fit, and the model keeps the sum and the product of the time constants.

## 37. The model's shaper and bias terms came out low
- Seen: at tt, A1 54 e against 89 e on transistors, A2 99 against 135 e, the bias 84 against 168 e.
- Cause: the shaper block had no DC path at sum1 (the Mp copies' 1.2 uS make A1's noise gain
  1.73), A2's noise above 10 MHz was lost by referring it through the three poles, and the bias's
  path through vbn and vbp into csa_core was missing.
- Fix: Mp copies in the shaper block, shaper sources counted at the output, the sink and load run
  on the bias's own lines. enc_err_pct went from 2.67 to 0.59 % at tt and 4.48 to 2.06 % at ff_cold.


## 38. CI took 2536 s against its 30-minute aim
- Seen: the CI run of 604e0ae took 2536 s on 8 cores. The trim search took 35 to 50 s of every
  run at ss_cold, and ran in about 95 runs (pulse, noise, linearity with its 60 mismatch samples,
  trim, model, rate).
- Cause: every analysis found its own DC solution through ngspice's homotopy, about 6 s at ss_cold,
  and a search at three codes made four of them. A nodeset from a solution at another code did not
  help at first: it also set the trim-driven nodes (t0..t2 and the switches' inverted bits) to the
  old code, and Newton fell back to gmin stepping.
- Fix: each bench solves the channel once at 27 C (tb.solve_27c). Its search runs and its main run
  take every node's level from that solution as a nodeset, with the trim-driven nodes left out
  (tb.TRIM_NODE). The op then takes 0.1 to 0.3 s where it took 6 s, and each search code takes 4 s
  where it took 9 to 15 s. Scratch runs at ss_cold gave the same figures as the CI run
  (linearity: gain 7.0374 mV/fC both times, lin40 0.1421 against 0.1426 %; noise: 818.4 e both
  times) in 71 s and 134 s. Each solution is still the circuit's own: Newton converges from the
  guess with no fallback, and every run is checked against the DC table.
- The first whole run with this (CI run of e4d6013) took 1922 s: the stab and startup decks and
  the corner-temperature ops of the noise and model benches were left. The noise and model
  benches' ops at the corner now start from the 27 C solution too (tb.solve_op's guess; the copy
  with the degeneration shorted keeps the input's guess alone, as its levels differ): a scratch
  model run at ss_cold gave the same figures (enc_err_pct 1.64 %, Isat 5.110 nA) in 75 s where
  it took 101 s. The startup deck's largest step went from 0.5 to 2 us, as in the power-up of
  tb.solve_op: a scratch run at ss_cold gave iref 3.6336 uA and settling 4329 and 4819 us (4330
  and 4821 us before) in 57 s where each ramp took about 150 s.
- The CI run of a1bbc7a took 2024 s: the channel's spec check 1580 s, its faults 214 s (274 s
  before), csa_core 221 s. The startup runs took 616 s together where they took 1599 s, but the
  linearity runs, whose path did not change, took about 28 % longer than in the run of e4d6013, so
  the time is still over the aim and not a measure of the change alone. What is left is the mismatch
  linearity runs (6921 s of 12230 s) and the stab deck, which solves its operating point anew for
  each of its nine analyses in 35 runs; a stab bench that starts every analysis from one solution,
  as the command benches do, is the next step.

## 39. A0 at the 40 fC peak at ss_hot with the first level shift
- Seen: with RSH 0.88 x RSS (86 um) the stab bench gave csa_a0_swing 74.2 dB at ss_hot and 78.8 dB
  at ff_hot (schematic, one corner a run), against 80: vcsa idled 0.55 V at ss_hot and 0.74 V at
  ff_hot, leaving MP2 162 mV and MP1 152 mV at ss_hot's 40 fC peak.
- Cause: the shift grew too slowly with vin (0.09 V at ss_cold to 0.25 V at ff_hot), so vcsa still
  followed Vsg1 up at the fast and hot corners; MN2 had 174 to 374 mV at idle that it did not need.
- Fix: RSH 1.3 x RSS (125 um): the shift runs 0.13 to 0.38 V, vcsa idles at 0.47 to 0.62 V, and
  csa_a0_swing is 82.5 dB at ss_hot, 87.4 at ff_hot, 90.7 at tt; idle A0 83.8 dB at ss_hot (MN2
  148 mV at ss_cold). 1.13 x RSS gave 80.5 dB at ss_hot: too little margin.

## 40. The pole-zero copies saw another Vgs than Mf
- Seen: the rate bench's burst at tt lost 2.14 % after the 40 fC charge (CI run of 6b19846: 1.43
  %), and a lone 40 fC pulse stood at 1.43 % 5 us after its charge where a lone 20 fC one stood at
  0.63 %: the excess grew with the charge.
- Cause: sum1 sat 13 mV below in at tt and 19.5 mV at ff_hot (A1's offset 9.5 and 12.7 mV, the
  diode replica vin_rep 3.6 and 4.8 mV below in, the bias's vref1 2 mV below vin_rep). Mf and its
  copies Mp share vgf, so in weak inversion each Mp carried exp(13 mV / n UT), about 1.3 times, Mf's
  current while Mf was saturated after a large charge: the copies' current no longer cancelled Cp's.
- Check: a scratch rate run at tt with vref1 moved by a frozen correction so that sum1 sat at in
  gave 1.54 % for the burst and 0.65 % for the lone 40 fC tail at 5 us.
- Fix (in part): M1R's drain on rf and its gate on the replica's own output (the replica CSA in
  unity feedback, 4 pF on vin_rep): vin_rep within 0.7 mV of in at ff_hot. A1's offset is the
  shaper's (sh_amp); vref1's 2 mV the bias's.

## 41. A1's reference taken from the CSA's input
- Tried for note 40: A1's non-inverting input on in instead of vref1, so that sum1 follows in
  whatever the replica and the bias do. The rate burst went from 2.14 to 1.95 % at tt, but the
  noise bench at ss_hot went from 895.9 to 922.2 e (bias lines 293 to 329 e, A1 239 to 261 e).
- Cause: A1's input device (160/1 um, near 1 pF of Cgs) hangs on the CSA's input and couples the
  noise of A1's tail node, moved by its tail current and the bias lines, into in as charge.
- Fix: not applied; A1 keeps vref1 and the offsets are removed at their sources (note 40).

## 42. Isat from the C stacks alone
- Seen: visat made only of the two 4-finger C stacks (the bias's C current) gave Isat -4..+8 %
  about tt over the five corners (bias's own scratch runs, schematic), where the aim was flat.
- Cause: the C current rises at ff_cold more than Isat's other terms fall.
- Fix: C less a little P: MPSB 1u/10u on vgp returns 0.11 uA (0.08..0.16) of P to visat, and
  MDSAT takes 14 fingers; Isat 5.32..5.52 nA (-2.4..+1.3 % about tt 5.45, model bench).

## 43. A longer vbn filter resistor instead of a larger capacitor
- Seen: the vbn filter at 20 Mohm with 40 pF gave 77 e at ff_hot (noise bench, schematic), hardly
  better than 10 Mohm with 40 pF (85 e), and MN1's gate current (0.7 nA at ff_hot) dropped
  14 mV across it and took 21 uA from the sink.
- Cause: a rhigh line this long is distributed in the shaper's band, so more R does not lower the
  band's noise as a lumped RC would; the DC drop grows with R.
- Fix: 2 x 5 Mohm and CFN 80 pF (44 e at ff_hot), with a power-on bypass (note 44).

## 44. The power-on bypass's timer
- Seen: (a) a timer of half the delay (about 0.35 ms) left vbn 4 mV low at the end of a 1 ms
  supply ramp; (b) MTD 1u/4u with its source on vss leaked 3.4..5.8 nA at ff_hot against MTC's
  7 nA, and por stalled below the inverter's threshold; (c) MIN 0.5u/1u took 2.4 nA of gate
  current from MTC at ff_hot (startup bench and scratch probes, schematic).
- Cause: (a) the bypass opened before the ramp ended; (b) MTD's off-state leakage at Vgs = 0 is
  of the order of the timer's current at the hot fast corner; (c) the gate leakage of a thin-oxide
  device with vdd on its gate grows with its area.
- Fix: MTC1..4 1u/10u in series into CPOR 10 pF (about 0.7 ms); MTD 1u/10u with its source on sdn
  (Vgs -0.13 V in operation); MIN 0.3u/0.5u (0.9 nA).

## 45. A longer time step for the linearity train
- Tried for CI time: the linearity train's largest step 20 ns and 50 ns in place of 10 ns (tt,
  scratch deck, schematic). The runs took 40 and 19 s in place of 60 s, but the gain moved from
  6.4117 to 6.4151 and 6.4334 mV/fC and the INL from 0.1718 to 0.1737 and 0.1743 % FS.
- Cause: the step cap, not ngspice's own error control, holds the pulse amplitudes.
- Fix: the step stays 10 ns; the train's lead-in is 0.5 us, since the run starts at its DC
  solution.

## 46. The stab bench at ss_cold with no detector
- Seen: at ss_cold and Cd 0 the stab deck's op fell back to a transient operating point (vin
  641 mV, degeneration 57 mV), so the run gave no csa_pm; with the bench solving its op once
  (benches/stab.py), every ss_cold run fell back.
- Cause: the deck's two-node guess (in and fb at vdd - 0.6 V) lets gmin stepping lose the input,
  which only Mf holds at DC (note 23).
- Fix: an op that falls back is solved again from the 27 C solution, as the other benches start
  from theirs (the power-up levels where that falls back too): csa_pm 63.33 deg at ss_cold, Cd 0.

## 47. A1's PMOS pair at the CSA's idle level
- Seen: after the level shift and the weak-inversion M1 (vin 0.787 V at tt), the 20 fC peak at tt
  fell to 128.8 mV from 150.3, and at ss_cold the gain was 5.78 mV/fC (at least 6) with the 20 fC
  amplitude 116.7 mV (at least 120); sum1 moved 22 mV on a 20 fC step and sat 10 mV below vref1
  (pulse and linearity benches and a scratch probe at tt, schematic).
- Cause: A1's PMOS pair sits at vin, and the lower Vsg1 left its tail no room (DR20): its loop gain
  collapsed and the shaper's first stage no longer held its virtual ground.
- Tried: a folded-cascode A1 with an NMOS pair: no room for two devices above A1's output at
  ff_hot or below A2's.
- Fix: sh_amp as two stages with an NMOS pair (80/1, 26 uA a side), PMOS mirror, PMOS output
  160/1 with 2 pF Miller compensation; 20 fC peak 150.0 mV at tt, gain 6.59 mV/fC at ss_cold.

## 48. The trim ladder's step
- Seen: with the T at half its impedance, a ladder of 82.2 to 163.4 kohm in 12.0 kohm steps trimmed
  ss at code 1 and ff at code 6, with the steps about 12.7 % of the peaking time at the slow code:
  a peak after trim could sit 6 % off before the hot drift (trim bench, schematic).
- Cause: the ladder spanned more than the process spread, so each of its eight codes was coarse.
- Fix: base 91.3 kohm in 9.3 kohm steps, then 96.4 kohm in 8.3 kohm steps once the switches
  were widened (note 49).

## 49. The trim switches' resistance at the slow corners
- Seen: with 6/0.13 switches the slow process's three closed switches (about 3.4 kohm each at
  27 C) moved its peaking time by +5.6 % cold and -2.7 % hot (trim bench, schematic).
- Cause: a switch's on-resistance is a share of the 8 kohm step and follows the slow process's
  threshold and the temperature.
- Fix: 12/0.13 in two fingers (+3.1 and -0.9 %), 15.2 fF a unit on t0..t2.

## 50. The bias references' filters and start-up
- Seen: vref1's and vref2's filters at 40 pF (to take the bias noise at ss_hot from 303 to 153 e)
  made the ss_cold start-up settle in 4.3 ms after a 1 us ramp, from 1.9 ms (startup bench,
  schematic).
- Cause: the filters' resistors charge 40 pF from a few microamperes at power-up.
- Fix: MBR1/MBR2 4u/1u across the filters' resistors, on with the power-on bypass: 2.9 ms after a
  1 us ramp and 1.9 ms after a 1 ms ramp at ss_cold, noise unchanged.

## 51. Two real poles left the burst 1.9 % low
- Seen: on the rate bench at tt the four 20 fC pulses after a 40 fC one were 147.18 to 148.87 mV
  against the lone 149.99 mV (rate_pileup 1.87 %); the lone 20 fC pulse still stood at 0.69 % of
  its peak 5 us after its charge and 0.21 % 1 us later (scratch run of 9eceba5, schematic leaves,
  extracted csa_core). An ideal CR-(RC)^2 with equal real poles gives 1.88 % on the same train.
- Cause: a real-pole tail still falls by about 0.5 % of the peak between the 0.3 us baseline
  window before the next charge and that charge's peak 1 us later, and the CSA's own slow rest
  after 40 fC (its decay, 40 fC / Isat) falls the same way.
- Fix: the (RC)^2 became two RC sections in multiple feedback around A2: R2 returns from v2 to m
  (the first section's node) instead of to sum2. The pair then has Q above 0.5, whose small
  undershoot (1.6 % at 3.5 us after the charge, AC and transient with ideal amplifiers) returns
  through zero near 5 us and rises there while the CSA's rest falls. Sized on the transistors
  (note 52): R1 5, Ra 6/5, Rb 1/2 and R2 5 units, Cm 6.0 pF (5.8 pF after note 53), C2 0.865 pF,
  g2 = 25/6. rate_pileup
  0.25 % at tt and 0.30 % at ss_hot, ENC at ff_hot 765.4 to 768.5 e, peaking after trim 1.005 us
  at tt (scratch runs, schematic leaves, extracted csa_core).

## 52. The multiple-feedback pair sized from its formula came out faster and sharper
- Seen: the first cut, sized from the ideal formula for Q 0.61 and tau_d.w0 1.21 (Ra 5/3, R2 6
  and R1 6 units, Cm 6.75 pF, C2 0.78 pF), undershot by 4.8 % at 3 us and made the burst 1.56 %
  low at tt; the trim search put tt at code 1, and ss_hot at code 0 peaked at 1.14 us, outside
  0.92..1.08 us (scratch rate and pulse runs).
- Cause: each rtrim unit carries about 0.1 pF of switch capacitance. With R2 returned to m, R2's
  and Ra's units load m and sum2's feedback path: the measured second-order terms were b1 5.66 and
  b2 19.2 (unit.pF, squared for b2) against 6.47 and 15.8 from the formula (AC with ideal
  amplifiers), so Q was near 0.77 and not 0.61. A longer R1 had moved the whole shape late, and
  the trim, whose range spans the process, moved tt to its low end.
- Fix: the sizes were chosen on the transistor circuit, four candidates a round on the rate
  bench at tt and the pulse bench at ff_cold and ss_hot, for a flat tail at 5 to 6 us, the 20 fC
  peak centred between ss_hot and ff_cold, and tt at code 3: R1 back to 5 units, Ra 6/5 and R2 5
  units, then Cm and C2: 22 runs from 0.22 to 3.19 % at tt; the six with R1 at 6 units put tt at
  code 1 or 2, and the last twelve, with R1 at 5 units, gave 0.22 to 0.72 %.

## 53. A 1.1 to 1.6 % tail 5 us after the peak at ff_hot
- Seen: the pulse bench at ff_hot gave a tail 5 us after the peak of 1.24 % at 0 nA and 1.57 %
  at 1 nA with the real-pole shaper (scratch run of 9eceba5), and 0.83 / 1.11 % with the
  multiple-feedback shaper, against the undershoot row's 1 %. The earlier CI figure (0.00 %) came
  from a circuit before the level shift. With Cd at 1 fF in place of 40 pF the same deck gave
  0.17 % (schematic csa_core, scratch deck).
- Cause: the CSA's input moves by vcsa / A(f), about 3.4e-4 of vcsa during its decay at ff_hot
  (A about 3000 there, against 88 dB at DC), so Cd holds about Cd / (Cf A) = 6 % of the charge
  for as long as vcsa decays. The pole-zero copies carry exactly five times Mf's current (the
  scratch deck measured the ratio within 0.1 % over 6 us), so the stored charge returns into the
  shaper as a slow rest with the CSA's decay, about 2 us at ff_hot, which is still there 6 us
  after the charge.
- Fix: Isat about twice as large (MDSAT 7 fingers where 14 were), so the decay is over sooner.
  First 1.4 times (10 fingers, 8.2 nA at tt, 8.0 nA at ff_hot): 0.39 / 0.56 % at ff_hot, 0.08 %
  at tt, 0.16 % at ss_hot, 0.07 % at ff_cold, but the rate burst at ff_hot was still 2.66 % low
  (5.12 % with the real-pole shaper and 14 fingers); then 7 fingers: 0.14 / 0.19 % at ff_hot and
  the burst 1.74 % (scratch pulse and rate runs). The noise of Mf and its copies rises with the
  square root of Isat: ENC at ff_hot 768.5 e (14 fingers), 792.6 e (10) and 817.6 e (7), at tt
  683.8 e and 713.2 e with 14 and 10 fingers (scratch noise runs), so the stretch row enc_stretch
  (700 e) is now missed at tt too. MDSAT 11 fingers (1.27 times) left 0.79 % at ff_hot and 1 nA
  in the scratch deck.
- Then: with Isat twice as large the rate burst at ss_cold came out 0.96 % high (every burst
  pulse high, 0.5 % even 20 us after the 40 fC charge, so partly the CSA's gain at the burst's
  higher vcsa and not a tail). Cm from 6.0 to 5.8 pF, the best of four candidates (C2 0.865 to
  0.90 pF, Cm 5.8 to 6.0 pF: ss_cold 0.82 to 1.15 %, ff_hot 1.67 to 1.80 %): tt 0.39 %, ss_cold
  0.82 %, ff_hot 1.80 %, ss_hot's 20 fC peak 134.9 mV (scratch rate and pulse runs).

## 54. `make spectra` stopped at every corner
- Seen: tools/spectra.py failed at all five corners with "a train needs as many charges as times"
  (run on the model bench's runs of bb6fcf8), and, once past that, stopped at 10^6 counts/s with
  "the line's half height lies outside the histogram".
- Cause: the rate bench's train gained a lone 40 fC pulse (seven charges), while the script kept
  its own six-charge list; and a rate whose spectrum had no line left raised out of the sweep.
- Fix: the charge list lives beside the train's times in benches/rate.py (CHARGES_FC), with a test
  that it matches the step source (tests/test_rate_train.py); the sweep lists a rate with no line
  and its reason instead of stopping.
