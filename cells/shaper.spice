* C1 = 4 units of Cf and R1 = 5 rtrim units make the CR with g1 = N.Cf/C1 = 1.25, the most that
* A1's NMOS cascode allows at the 40 fC dip at ss_cold.
* The passive T (Ra = 2/3 unit, Cm 10 pF, Rb = 1 unit) gives the first RC pole Cm.(Ra||Rb), and A2
* with R2 (8.5 units) || C2 (0.471 pF) the second. g2 = R2/(Ra+Rb) = 5.1, a ratio of identical
* units, which centres the 20 fC peak between ss_hot and ff_cold. The bias sets vref2 on a 10:51
* divider between vin_rep and vlo so that v2 sits at vlo. Ra below Rb keeps Cm.Ra near tau, the
* factor by which Rb's and A2's noise rise above tau's frequency; Ra is not lower because A1
* drives it.
* Every rtrim unit has its switched end (b) towards the summing node (sum1, m, sum2), where the
* voltage is fixed or filtered, and all of them share the static trim code t2 t1 t0.
.subckt shaper sum1 vref1 vref2 v1o v1 v2o v2 t0 t1 t2 vbp vbpc vbn vbnc vdd vss
* A1: inverting input sum1, reference vref1, output v1
xa1 sum1 vref1 v1o vbp vbpc vbn vbnc vdd vss sh_amp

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

* passive T: Ra two units in series beside a third (2/3 unit), Cm two 5 pF plates, Rb one unit
xraa v1 ra1 t0 t1 t2 vdd vss rtrim
xrab ra1 m t0 t1 t2 vdd vss rtrim
xrac v1 m t0 t1 t2 vdd vss rtrim
xcma m vss cap_cmim w=57.68e-6 l=57.68e-6 m=1
xcmb m vss cap_cmim w=57.68e-6 l=57.68e-6 m=1
xrb m sum2 t0 t1 t2 vdd vss rtrim

* A2: inverting input sum2, reference vref2, output v2
xa2 sum2 vref2 v2o vbp vbpc vbn vbnc vdd vss sh_amp

* C2: 0.471 pF (17.67 um square)
xc2 sum2 v2 cap_cmim w=17.67e-6 l=17.67e-6 m=1

* R2: eight units in series and two in parallel towards sum2
xr2a v2 r2a t0 t1 t2 vdd vss rtrim
xr2b r2a r2b t0 t1 t2 vdd vss rtrim
xr2c r2b r2c t0 t1 t2 vdd vss rtrim
xr2d r2c r2d t0 t1 t2 vdd vss rtrim
xr2e r2d r2e t0 t1 t2 vdd vss rtrim
xr2f r2e r2f t0 t1 t2 vdd vss rtrim
xr2g r2f r2g t0 t1 t2 vdd vss rtrim
xr2h r2g r2h t0 t1 t2 vdd vss rtrim
xr2i r2h sum2 t0 t1 t2 vdd vss rtrim
xr2j r2h sum2 t0 t1 t2 vdd vss rtrim
.ends shaper
