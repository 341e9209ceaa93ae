* pulse: 20 fC from the test capacitor into the channel, Cd 40 pF, 2 pF load.
* The trim code is chosen first at 27 C for the corner's process (two runs, codes 3 and 4, and a
* straight-line pick of the code whose peaking time is nearest 1.0 us), then held at the corner's
* temperature for the measured run. benches/pulse_post.py reads pulse.dat and prints peak_mv,
* tpeak_us and tail_pct (deviation from baseline 5 us after the peak, either sign).
.include $ROOT/cells/shaper.spice
.include $ROOT/cells/channel.spice
.param ileak=0
.param tc0=1 tc1=1 tc2=0
vdd vdd 0 {vdd}
* detector strip: 40 pF and its leakage, of the signal's sign (conventional current out of in)
cd in 0 40p
ileak in 0 {ileak}
* test charge: a -20 mV step with a 5 ns edge through 50 ohm into a 1 pF test capacitor: -20 fC
vstep st 0 pwl(0 0 2u 0 2.005u -20m)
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
reset
tran 5n 9u
wrdata pulse.dat v(out) v(st2)
echo "trim_code = $cv"
.endc
.end
