* C1 = 4 units of Cf and R1 = 5 rtrim units make the CR with g1 = N.Cf/C1 = 1.25; v1's dip at
* 40 fC (0.25 V) leaves A1's output sink about 0.2 V at ss_cold.
* The passive T (Ra = 1/3 unit, Cm 20 pF, Rb = 1/2 unit) gives the first RC pole Cm.(Ra||Rb), and
* A2 with R2 (4 units) || C2 (1.0 pF) the second. The T is the earlier one (2/3 and 1 unit,
* 10 pF) at half the impedance: Rb's, Ra's and R2's noise fall by the square root of 2 at the same
* time constants, and A2's noise gain does not change because R2, Rb and 1/C2 fall together.
* g2 = R2/(Ra+Rb) = 4.8, a ratio of identical units, centres the 20 fC peak between ss_hot and
* ff_cold now that A1 and A2 are two-stage amplifiers and no longer lose gain into the T. Ra below
* Rb keeps Cm.Ra near tau, the factor by which Rb's and A2's noise rise above tau's frequency.
* Every rtrim unit has its switched end (b) towards the summing node (sum1, m, sum2), where the
* voltage is fixed or filtered, and all of them share the static trim code t2 t1 t0.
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

* passive T: Ra three units in parallel (1/3 unit), Cm four 5 pF plates, Rb two in parallel (1/2 unit)
xraa v1 m t0 t1 t2 vdd vss rtrim
xrab v1 m t0 t1 t2 vdd vss rtrim
xrac v1 m t0 t1 t2 vdd vss rtrim
xcma m vss cap_cmim w=57.68e-6 l=57.68e-6 m=1
xcmb m vss cap_cmim w=57.68e-6 l=57.68e-6 m=1
xcmc m vss cap_cmim w=57.68e-6 l=57.68e-6 m=1
xcmd m vss cap_cmim w=57.68e-6 l=57.68e-6 m=1
xrba m sum2 t0 t1 t2 vdd vss rtrim
xrbb m sum2 t0 t1 t2 vdd vss rtrim

* A2: inverting input sum2, reference vref2, output v2
xa2 sum2 vref2 v2o vbn vdd vss sh_amp

* C2: 1.0 pF (25.78 um square), R2.C2 = R1.C1
xc2 sum2 v2 cap_cmim w=25.78e-6 l=25.78e-6 m=1

* R2: four units in series, the last one's switched end on sum2
xr2a v2 r2a t0 t1 t2 vdd vss rtrim
xr2b r2a r2b t0 t1 t2 vdd vss rtrim
xr2c r2b r2c t0 t1 t2 vdd vss rtrim
xr2d r2c sum2 t0 t1 t2 vdd vss rtrim
.ends shaper
