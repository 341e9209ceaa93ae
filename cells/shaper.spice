* The CR: A1 with R1 (5 rtrim units) || C1 (4 units of Cf); the pole-zero copies bring the charge
* into sum1 with g1 = N.Cf/C1 = 1.25, so v1 = vref1 - (g1.Q/Cf).exp(-t/tau_d), tau_d = R1.C1 =
* 4.0 unit.pF. v1's dip at 40 fC (0.25 V) leaves A1's output sink about 0.2 V at ss_cold.
* The (RC)^2: two RC sections around A2 in multiple feedback. Ra (6/5 unit) and Cm (5.8 pF) to
* ground make the first, Rb (1/2 unit) into sum2 with C2 (0.865 pF) from sum2 to v2 the second,
* and R2 (5 units) returns from v2 to m, between them:
*   v2/v1 = -(R2/Ra) / (1 + s C2 (R2 + Rb + R2 Rb/Ra) + s^2 Cm C2 R2 Rb).
* Returning R2 to m (rather than to sum2, which made two real poles) lets the two sections set a
* pair with Q above 0.5: with the rtrim units' switch capacitance it measures tau0 = 3.95 unit.pF
* and Q 0.655 (AC with ideal amplifiers at code 3), tau_d.w0 = 1.01. Two real poles left a slow
* tail that, with the CSA's own after a 40 fC charge, made the rate bench's burst 1.9 % low at
* tt; this pair undershoots by 1.3 % at 3.5 us (transient with ideal amplifiers, code 3) and
* returns through zero near 5 us, where the burst's next charge comes (rate bench 0.39 % at tt,
* make test run of bb6fcf8; design notes 51 to 53).
* g2 = R2/Ra = 25/6 = 4.17, a ratio of identical units, centres the 20 fC peak between ss_hot
* (135 mV) and ff_cold (172 mV) after trim; C2 and Cm put the tt process at code 3, and Cm
* 5.8 pF rather than 6.0 pF keeps the burst at ss_cold 0.82 % high rather than 0.96 % (note 53).
* Every rtrim unit has its switched end (b) towards the summing node (sum1, m, sum2) or m, where
* the voltage is fixed or filtered, and all of them share the static trim code t2 t1 t0, so every
* time constant follows the trim together.
* A1 and A2 take only vbn: vbp, vbpc and vbnc stay unconnected here.
.subckt shaper sum1 vref1 vref2 v1o v1 v2o v2 t0 t1 t2 vbp vbpc vbn vbnc vdd vss
* A1: inverting input sum1, reference vref1, output v1
xa1 sum1 vref1 v1o vbn vdd vss sh_amp

* C1: four 200 fF units (the same unit as Cf and Cp), top plate on the virtual ground
xc1a sum1 v1 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1b sum1 v1 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1c sum1 v1 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1d sum1 v1 cap_cmim w=11.5e-6 l=11.5e-6 m=1

* R1: five units in series, the last one's switched end on sum1
xr1a v1 r1a t0 t1 t2 vdd vss rtrim
xr1b r1a r1b t0 t1 t2 vdd vss rtrim
xr1c r1b r1c t0 t1 t2 vdd vss rtrim
xr1d r1c r1d t0 t1 t2 vdd vss rtrim
xr1e r1d sum1 t0 t1 t2 vdd vss rtrim

* Ra: one unit, then five in parallel (6/5 unit), their switched ends on m
xraa v1 ra1 t0 t1 t2 vdd vss rtrim
xrab ra1 m t0 t1 t2 vdd vss rtrim
xrac ra1 m t0 t1 t2 vdd vss rtrim
xrad ra1 m t0 t1 t2 vdd vss rtrim
xrae ra1 m t0 t1 t2 vdd vss rtrim
xraf ra1 m t0 t1 t2 vdd vss rtrim
* Cm: two 2.9 pF plates (43.93 um square: the 5 pF plate's area scaled by 0.58)
xcma m vss cap_cmim w=43.93e-6 l=43.93e-6 m=1
xcmb m vss cap_cmim w=43.93e-6 l=43.93e-6 m=1
* Rb: two units in parallel (1/2 unit), switched ends on sum2
xrba m sum2 t0 t1 t2 vdd vss rtrim
xrbb m sum2 t0 t1 t2 vdd vss rtrim

* A2: inverting input sum2, reference vref2, output v2
xa2 sum2 vref2 v2o vbn vdd vss sh_amp

* C2: 0.865 pF (23.98 um square: the 1.0 pF plate's area scaled by 0.865)
xc2 sum2 v2 cap_cmim w=23.98e-6 l=23.98e-6 m=1

* R2: five units in series from v2 back to m, the last one's switched end on m
xr2a v2 r2a t0 t1 t2 vdd vss rtrim
xr2b r2a r2b t0 t1 t2 vdd vss rtrim
xr2c r2b r2c t0 t1 t2 vdd vss rtrim
xr2d r2c r2d t0 t1 t2 vdd vss rtrim
xr2e r2d m t0 t1 t2 vdd vss rtrim
.ends shaper
