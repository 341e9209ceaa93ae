* shaper: the CR-(RC)^2 shaper of the channel (hand-written).
* A1 (sh_amp) holds sum1 at vref1. The CSA's pole-zero copies (Cp, Mp in csa_core) inject N.Q into
* sum1; C1 = 5 units of Cf and R1 = 4 rtrim units (4 x 106 kohm) make the CR: v1 = vref1 - (N.Cf/C1).(Q/Cf).
* exp(-t/tau1), tau1 = R1.C1 = 0.42 us, g1 = N.Cf/C1 = 1.
* The passive T (Ra, Cm, Rb) gives the first RC pole: Cm.(Ra||Rb) = 8 pF x 53 kohm = 0.42 us.
* A2 with R2 (14 rtrim units, 1.48 Mohm) || C2 (0.288 pF) gives the second RC pole R2.C2 = 0.42 us and
* the gain g2 = R2/(Ra+Rb) = 7, a ratio of identical units. The three time constants sit 15 % below
* 0.5 us because the CSA's own rise (about 0.1 us) and the amplifiers' finite speed delay the peak:
* the peak falls 1.0 us after the step at the middle trim code (run: benches/pulse.sp at tt).
* Every rtrim unit has its switched end (b) towards the summing node (sum1, m, sum2), where the
* voltage is fixed or filtered, and all of them share the static trim code t2 t1 t0.
* Ports: sum1 (A1 summing node), vref1, vref2 (reference inputs), v1o/v1 and v2o/v2 (each amplifier's
* output and its feedback network's end, joined by the level above so that a bench can open each loop
* there with a probe; v2 is the shaper's output), trim bits, the shaper
* amplifiers' bias voltages (tail, PMOS cascode, NMOS sink, NMOS cascode), supplies.
.subckt shaper sum1 vref1 vref2 v1o v1 v2o v2 t0 t1 t2 vbp vbpc vbn vbnc vdd vss
* A1: inverting input sum1, reference vref1, output v1
xa1 sum1 vref1 v1o vbp vbpc vbn vbnc vdd vss sh_amp
* C1: five 200 fF units (the same unit as Cf and Cp), top plate on the virtual ground
xc1a sum1 v1 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1b sum1 v1 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1c sum1 v1 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1d sum1 v1 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1e sum1 v1 cap_cmim w=11.5e-6 l=11.5e-6 m=1
* R1: four trimmed units in series, the last one's switched end on sum1
xr1a v1 r1a t0 t1 t2 vdd vss rtrim
xr1b r1a r1b t0 t1 t2 vdd vss rtrim
xr1c r1b r1c t0 t1 t2 vdd vss rtrim
xr1d r1c sum1 t0 t1 t2 vdd vss rtrim
* passive T: Ra from v1 to m (switched end at m, which Cm filters), Cm 8 pF, Rb from m to sum2
xra v1 m t0 t1 t2 vdd vss rtrim
xcm m vss cap_cmim w=73e-6 l=73e-6 m=1
xrb m sum2 t0 t1 t2 vdd vss rtrim
* A2: inverting input sum2, reference vref2, output v2
xa2 sum2 vref2 v2o vbp vbpc vbn vbnc vdd vss sh_amp
* C2: 0.288 pF (13.8 um square)
xc2 sum2 v2 cap_cmim w=13.8e-6 l=13.8e-6 m=1
* R2: fourteen trimmed units in series, the last one's switched end on sum2
xr2a v2 r2a t0 t1 t2 vdd vss rtrim
xr2b r2a r2b t0 t1 t2 vdd vss rtrim
xr2c r2b r2c t0 t1 t2 vdd vss rtrim
xr2d r2c r2d t0 t1 t2 vdd vss rtrim
xr2e r2d r2e t0 t1 t2 vdd vss rtrim
xr2f r2e r2f t0 t1 t2 vdd vss rtrim
xr2g r2f r2g t0 t1 t2 vdd vss rtrim
xr2h r2g r2h t0 t1 t2 vdd vss rtrim
xr2i r2h r2i t0 t1 t2 vdd vss rtrim
xr2j r2i r2j t0 t1 t2 vdd vss rtrim
xr2k r2j r2k t0 t1 t2 vdd vss rtrim
xr2l r2k r2l t0 t1 t2 vdd vss rtrim
xr2m r2l r2m t0 t1 t2 vdd vss rtrim
xr2n r2m sum2 t0 t1 t2 vdd vss rtrim
.ends shaper
