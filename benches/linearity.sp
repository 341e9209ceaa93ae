* linearity: six charges, 2, 5, 10, 20, 30 and 40 fC, 10 us apart, at 1 nA leakage, Cd 40 pF, 2 pF
* load. The trim code is chosen first at 27 C (two runs at codes 3 and 4, as in benches/pulse.sp, with a
* single 20 fC charge), then held at the corner's temperature for the train. benches/linearity_post.py
* fits the six amplitudes (each above its local baseline) and prints gain_mv_fc, inl_pct (% of the
* fitted full scale at 40 fC), lin40_pct (the 40 fC amplitude against its own fit) and baseline_mv.
.include $ROOT/cells/shaper.spice
.include $ROOT/cells/channel.spice
.param ileak=1n
.param tc0=1 tc1=1 tc2=0
.param qtrain=0
vdd vdd 0 {vdd}
* detector strip: 40 pF and its leakage, of the signal's sign (conventional current out of in)
cd in 0 40p
ileak in 0 {ileak}
* test charges: negative steps with 5 ns edges through 50 ohm into a 1 pF test capacitor (1 mV = 1 fC).
* qtrain=0: one 20 fC step for the search; qtrain=1: the train of six.
vstep st 0 pwl(0 0 2u 0 2.005u {-20m*(1-qtrain)-2m*qtrain}
+ 12u {-20m*(1-qtrain)-2m*qtrain} 12.005u {-20m*(1-qtrain)-7m*qtrain}
+ 22u {-20m*(1-qtrain)-7m*qtrain} 22.005u {-20m*(1-qtrain)-17m*qtrain}
+ 32u {-20m*(1-qtrain)-17m*qtrain} 32.005u {-20m*(1-qtrain)-37m*qtrain}
+ 42u {-20m*(1-qtrain)-37m*qtrain} 42.005u {-20m*(1-qtrain)-67m*qtrain}
+ 52u {-20m*(1-qtrain)-67m*qtrain} 52.005u {-20m*(1-qtrain)-107m*qtrain})
rst st st2 50
ctest st2 in 1p
xch in out t0 t1 t2 vdd 0 channel
* static trim bits through 1 kohm
vt0 t0s 0 {vdd*tc0}
rt0 t0s t0 1k
vt1 t1s 0 {vdd*tc1}
rt1 t1s t1 1k
vt2 t2s 0 {vdd*tc2}
rt2 t2s t2 1k
* the output's load
cl out 0 2p
* reads the simulator's temperature for the return from the 27 C search
btc tcel 0 v=temper
rtc tcel 0 1meg
.control
set num_threads=1
save v(out) v(st2) v(tcel)
* trim search: begin
op
set tcv = $&v(tcel)
option temp=27
* search run 1: code 3
alterparam tc0=1
alterparam tc1=1
alterparam tc2=0
reset
tran 10n 5u
meas tran vb find v(out) at=1.95u
meas tran vp max v(out) from=2u to=5u
let lev = vb + 0.995*(vp - vb)
meas tran ta when v(out)=lev rise=1 from=2u
meas tran tb when v(out)=lev fall=1 from=2u
let tp = (ta + tb)/2 - 2.0025u
set tp3 = $&tp
* search run 2: code 4
alterparam tc0=0
alterparam tc1=0
alterparam tc2=1
reset
tran 10n 5u
meas tran vb find v(out) at=1.95u
meas tran vp max v(out) from=2u to=5u
let lev = vb + 0.995*(vp - vb)
meas tran ta when v(out)=lev rise=1 from=2u
meas tran tb when v(out)=lev fall=1 from=2u
let tp = (ta + tb)/2 - 2.0025u
set tp4 = $&tp
* the code nearest 1.0 us on the line through the two, held inside 0..7
let c = floor(3 + (1u - $tp3)/($tp4 - $tp3) + 0.5)
if c < 0
  let c = 0
end
if c > 7
  let c = 7
end
let b2 = floor(c/4)
let b1 = floor((c - 4*b2)/2)
let b0 = c - 4*b2 - 2*b1
set cv = $&c
set b0v = $&b0
set b1v = $&b1
set b2v = $&b2
alterparam tc0=$b0v
alterparam tc1=$b1v
alterparam tc2=$b2v
* trim search: end
option temp=$tcv
alterparam qtrain=1
reset
tran 10n 56u
wrdata linearity.dat v(out) v(st2)
echo "trim_code = $cv"
.endc
.end
