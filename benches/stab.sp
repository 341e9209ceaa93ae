* stab
* run by benches/stab.py: once for its DC solution, then with every node's level as its nodeset
.include $ROOT/cells/shaper.spice
.param cd=40p
vdd vdd 0 {vdd}
* a starting guess for the input, which only Mf holds at DC (benches/tb.py), and for fb, which stays at the
* input's level when vp0 lifts vcsa
.nodeset v(in)={vdd-0.6} v(fb)={vdd-0.6}
cdet in 0 {max(cd,1e-18)}
ctest in st2 1p
rst st2 0 50
xcsa in vcsa fb sum1 vin_rep vbp vbpc vbn vbnc visat vdd 0 csa_core
xsh sum1 vref1 vref2 v1o v1 v2o v2 t0 t1 t2 vbps vbpcs vbns vbncs vdd 0 shaper
xsf v2o out vbsf vdd 0 sf_buf
xbias vin_rep vref1 vref2 vlo vbn vbnc vbp vbpc vbps vbpcs vbns vbncs vbsf visat vdd 0 bias
* probes: a voltage source from the amplifier's side to the network's side, a current source into the latter
vp0 vcsa fb dc 0 ac 0
ip0 0 fb dc 0 ac 0
vp1 v1o v1 dc 0 ac 0
ip1 0 v1 dc 0 ac 0
vp2 v2o v2 dc 0 ac 0
ip2 0 v2 dc 0 ac 0
vt0 t0s 0 0
rt0 t0s t0 1k
vt1 t1s 0 0
rt1 t1s t1 1k
vt2 t2s 0 {vdd}
rt2 t2s t2 1k
cl out 0 2p
.control
set num_threads=1
* Every ac analysis solves its operating point from scratch (ngspice keeps no solution between
* analyses), so the deck runs no op of its own: keepopinfo keeps each ac's operating point as a
* plot, and the probes read the first loop's and the swing's from theirs (seven solutions, not nine)
option keepopinfo
alter vp0 ac = 1
ac dec 20 1m 1g
let vx1 = v(vcsa)
let vy1 = v(fb)
let vin1 = v(in)
set pv = $curplot
setplot previous
let iref = @n.xbias.xmref.nsg13_lv_nmos[ids]
echo "stab_iref_ua = $&iref"
let opc_vin = v(in)*1e3
let opc_degen = v(xcsa.sd)*1e3
echo "opcheck vin_mv = $&opc_vin degen_mv = $&opc_degen"
alter vp0 ac = 0
alter ip0 ac = 1
ac dec 20 1m 1g
let iv2 = i(vp0)
wrdata stab_csa.dat {$pv}.vx1 {$pv}.vy1 iv2 {$pv}.vin1
alter ip0 ac = 0
alter vp1 ac = 1
ac dec 20 1m 1g
let vx1 = v(v1o)
let vy1 = v(v1)
set pv = $curplot
alter vp1 ac = 0
alter ip1 ac = 1
ac dec 20 1m 1g
let iv2 = i(vp1)
wrdata stab_sh1.dat {$pv}.vx1 {$pv}.vy1 iv2
alter ip1 ac = 0
alter vp2 ac = 1
ac dec 20 1m 1g
let vx1 = v(v2o)
let vy1 = v(v2)
set pv = $curplot
alter vp2 ac = 0
alter ip2 ac = 1
ac dec 20 1m 1g
let iv2 = i(vp2)
wrdata stab_sh2.dat {$pv}.vx1 {$pv}.vy1 iv2
alter ip2 ac = 0
* A0 AT THE 40 FC PEAK
* vp0's DC value lifts vcsa by the swing while Mf keeps fb at vin
alter vp0 dc = 0.22
alter vp0 ac = 1
ac lin 1 100 100
let a0 = 20*log10(abs(v(vcsa)/v(in)))
echo "csa_a0_swing_db = $&a0"
setplot previous
let opc_vin = v(in)*1e3
let opc_degen = v(xcsa.sd)*1e3
echo "opcheck vin_mv = $&opc_vin degen_mv = $&opc_degen"
.endc
.end
