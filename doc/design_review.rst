Design review
=============

The faults found in the channel's plan (DR1 to DR9), in the first circuit (DR10 to DR19), in the
revised direction (DR20 to DR24) in a second reading of the plan (R2-1), in the trim register and the model (R3-1 to R3-3), and in the plan for the hot corners (DR25 to DR29), each with its failing
case, its severity, what the design does about it, and the run that shows where it stands.
Severity: *blocking* where a binding row fails, *major* where a row's margin or a bench's validity
depends on it, *minor* otherwise. "Final run" is the one `signoff run` of each configuration
whose figures the README's results table lists; csa_core is extracted there and the other blocks
are schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 34 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - shown by
   * - DR1
     - 20 fC gave about 75 mV and 3.75 mV/fC: the CR-(RC)^2 peak factor is 0.271 and the follower 0.8
     - blocking
     - g1.g2 = 5.2, with the second stage's complex pair peaking higher than two real poles: g1 = N.Cf/C1 = 1.25 (five Cp units against four C1 units), g2 = R2/Ra = 25/6 (the second stage in multiple feedback, design note 51), both ratios of identical units
     - pulse (function, function_tt) and linearity (gain) at five corners, final run
   * - DR2
     - Mp's drain on the CR node made INL 1 to 3 %
     - blocking
     - Cp and Mp end on sum1, A1's virtual ground; R1.C1 is the CR
     - linearity (inl) at five corners, final run
   * - DR3
     - an A2 with its input device split in two was no differential input
     - blocking
     - sh_amp is a folded cascode with a true PMOS pair and a tail
     - dc bench: tails and v2 at five corners (doc/dc-levels.md)
   * - DR4
     - a PMOS Mf's gate near 0 V at ss_cold
     - blocking
     - Mf, Mp and Mfr are NMOS with bulk at vss
     - dc bench: the Isat source's Vsd at five corners
   * - DR5
     - ff_hot, 40 fC: 50 to 80 mV short of room above vcsa
     - major
     - M1 700/1.25 um at 1 mA keeps Vsg1 at 0.487 V at ff_hot; MP2 160/1 um balances this room against A0 at ss_hot (design note 20)
     - dc bench, room above vcsa at the 40 fC peak; linearity at ff_hot
   * - DR6
     - ENC near 1000 e at the hot corners
     - blocking
     - replaced by the measured budget of DR10
     - noise bench at five corners, final run
   * - DR7
     - tail from finite A0 (Ct/(A0.Cf)); Rin loading vcsa
     - major
     - Rin is gone; A0 is a booster-regulated folded cascode, 79 to 89 dB over the corners
     - stab (csa_a0_db, csa_a0_swing_db) and pulse (undershoot), final run
   * - DR8
     - CI took 25 to 40 min
     - minor
     - six charges 10 us apart, one 27 C sweep of eight 3.5 us runs a bench, each bench a deck or command of its own
     - the final CI's time in the README
   * - DR9
     - baseline sigma about 21 mV if g2 doubles
     - major
     - A1 references its own vref1; g2 stays near 5
     - linearity, 30 mismatch samples at ss_cold and ss_hot (mc_baseline), final run
   * - DR10
     - ENC 1328 e at tt and 1571 e at ff_hot
     - blocking
     - a measured budget per source; the noise bench prints the grouped table (doc/noise-budget.md)
     - noise bench at five corners, final run
   * - DR11
     - M1 alone gave 800 e
     - blocking
     - M1 700/1.25 um in 80 fingers, chosen from the sweep in doc/m1-characterisation.md under Vsg1 >= 0.48 V at ff_hot
     - benches/m1char.py at tt and ff_hot; noise bench
   * - DR12
     - the booster gave 542 e
     - blocking
     - pair 160/2 um at 78 uA a side, long-L mirror, 2 pF on vg2 for the loop's phase (design note 19)
     - noise bench (noise_booster_e); stab (csa_pm)
   * - DR13
     - the bias lines gave 499 e
     - blocking
     - every line but visat filtered by rhigh and MIM below 2 kHz; vref1 and vref2 below 1 kHz (design notes 13, 14)
     - noise bench (noise_bias_e)
   * - DR14
     - the shaper gave 567 e
     - blocking
     - g1 1.25, lower T resistances with Cm 10 pF, 40 uA pairs with quieter loads, 0.5 pF on each output (design notes 24 to 26)
     - noise bench (noise_a1_e, noise_a2_e, noise_shaper_r_e)
   * - DR15
     - Mf gave 288 e; Isat must carry leakage, gate and rate currents
     - major
     - Isat stays near 8 nA a copy at tt; N = 5
     - noise bench (noise_mf_e, noise_mp_e); rate bench
   * - DR16
     - gain 5.56 mV/fC and tail 1.09 % at ss_hot, A0 55.9 dB
     - blocking
     - booster headroom, MN2 240/1 um, MP2 160/1 um (design note 20)
     - stab (csa_a0_db) and pulse, linearity at ss_hot, final run
   * - DR17
     - ss_cold runs fell back to a transient operating point; ff_cold loop gain -3900 at DC
     - blocking
     - the second DC loop through the replica's cascode is gone (design note 17); the ss_cold .op is diagnosed but not fixed (design note 23); every bench fails on a fallback or a DC level off the DC table (fantail/opcheck.py)
     - stab at ff_cold and ss_cold; every bench's log check
   * - DR18
     - power-up of the filtered lines unmeasured
     - major
     - the startup bench records 8 ms and prints the settling time of the output baseline and of the sink's degeneration drop (design note 15)
     - startup bench (settle_us) at five corners
   * - DR19
     - ss_hot peaked at 1.084 us at code 0
     - blocking
     - a ladder of 91.8 to 146.7 kohm in seven equal steps whose ends sit 1 % below 1.0 us at 27 C for the ss and ff processes, a search over all eight codes
     - trim bench at five corners (tpeak_untrimmed_us printed), final run
   * - DR20
     - a lower Vsg1 starves A1's and A2's tails
     - major
     - Vsg1 kept near the first cut's; the tails keep 153 mV or more
     - dc bench (tail1_mv, tail2_mv) at five corners
   * - DR21
     - a weak-inversion M1 leaves no room above vcsa at ff_hot
     - major
     - as DR5
     - dc bench (room_vcsa_mv) at ff_hot
   * - DR22
     - a smaller Isat saturates Mf at ss_cold under rate
     - major
     - Isat about 11 nA at every corner (twice the first level, design note 53)
     - rate bench (rate_pileup) at five corners
   * - DR23
     - a larger M1 raises the gate current's shot noise
     - major
     - gate area from the sweep with the gate current in; the noise bench prints M1's gate part (igs, igd) apart from its induced gate noise
     - benches/m1char.py; noise bench (noise_m1_gate_e)
   * - DR24
     - g1 above 1.3 puts A1's cascode out of saturation at ss_cold
     - major
     - g1 = 1.25; MNCB keeps 193 mV at the 40 fC dip at ss_cold
     - dc bench (room_v1_mv) at ss_cold
   * - R2-1
     - 1e5 counts/s: Mf must carry leakage, gate and signal current or vcsa climbs
     - major
     - Isat about 11 nA over the corners (the project's row isat, 5 to 15 nA); the project's row rate_pileup on a burst: the second stage in multiple feedback (design notes 51, 52) and twice the Isat (note 53) meet it at four corners, and ff_hot stays open (signoff/pending): there the CSA's gain at its decay leaves part of the charge on Cd, and a 40 fC charge's rest decides (doc/design-notes.md, attempts on rate_pileup; tools/pileup_ideal.py for the ideal shapes)
     - rate and model benches at five corners, final run
   * - R3-1
     - the trim register drives 19 rtrim gates per bit (0.19 pF); a loose estimate of 0.45 pF picked a larger buffer, and a t0..t2 edge must not move the shaper while a code is shifted in
     - minor
     - a code register loaded on strobe apart from the shift register; 0.25 pF in the constraints from the trim_load bench; sg13g2_buf_1 drives each bit
     - logic bench (failures, x_after_reset); flow bench (setup, hold, DRC); trim_load deck
   * - R3-2
     - a model fed with design values would pass model_enc whatever the circuit does, and one Mfr copy where four are meant moves Isat by four
     - major
     - every model parameter comes from block runs of the corner's netlist; the project's row isat holds Mf's saturation current, and the fault mfr_one_copy fails it
     - model bench at five corners (model_enc, isat), faults check, final run
   * - R3-3
     - the parallel-noise formula of the ENC budget is low by n when its time constant is read as a stage's
     - minor
     - the model integrates |H|^2 numerically; the closed form is a unit test
     - tests/test_model.py; listed in signoff/pending
   * - DR25
     - at ff_hot the small levers alone reach only about 960 to 990 e: the noise table left out R1, Ra and R2, and MN1 at 800/2 um
     - major
     - the weak-inversion M1 (2000/0.5 um) freed by a level shift in Mf's path; the noise table splits RD, MN1, the vbn filter, R1, Ra, Rb and R2 into rows
     - noise bench at five corners (noise_rd_e, noise_mn1_e, noise_vbn_filter_e, noise_r1_e, noise_ra_e, noise_rb_e, noise_r2_e, noise_shift_e); doc/noise-budget.md from the final run
   * - DR26
     - M1's gate current above the leakage makes Mf's net current run from in to vcsa, so Mf's noise is 2q(2 Isat + abs(I)) and Isat's size is no lever
     - major
     - Isat's spread over the corners flattened; its size later doubled for the tail at ff_hot at about 50 e (design note 53); the dc bench prints M1's gate current and Mf's net current with its sign
     - dc bench at five corners (m1_gate_na, mf_net_na); tests/test_model.py (Mf term for both signs of the net current)
   * - DR27
     - a lower Rb alone moves its noise into A2, and a lower T lowers A1's loop gain
     - major
     - every shaper resistor from whole rtrim units (the T, then the multiple-feedback stage of design note 51), A1's current for its loop gain
     - noise bench at ff_hot; trim bench (peaking after trim) at five corners; stab bench (shaper1_pm)
   * - DR28
     - a vbn filter slow enough for its noise settles in tens of ms at ss_cold, and MN1's gate current flows through it
     - major
     - a power-on bypass across the filter; MN1's gate current printed
     - startup bench at ss_cold; dc bench (mn1_gate_na) at the hot corners
   * - DR29
     - a booster on the PMOS cascode has no room, no current and adds noise at vcsa; the burst's error is only partly the lone pulse's tail
     - major
     - no PMOS booster: the level shift gives MP1 and MP2 their room at the 40 fC peak; the rate bench splits the burst's error into a lone 20 fC and a lone 40 fC pulse's tails
     - stab bench at five corners (csa_a0_db, csa_a0_swing_db); rate bench (tail20_5us_pct, tail40_5us_pct and the 6 us figures)
