* power: supply power of the whole channel, idle, from a transient after start-up (not from .op,
* which can hide a bias that failed to start). Trim at the reset code 4 through 1 kohm, Cd 40 pF,
* 1 nA leakage, 2 pF load. Prints power_mw and idd_ua, the mean over 40..50 us.
.include $ROOT/cells/shaper.spice
.include $ROOT/cells/channel.spice
vdd vdd 0 pwl(0 0 1u {vdd})
cd in 0 40p
ileak in 0 1n
xch in out t0 t1 t2 vdd 0 channel
vt0 t0s 0 0
rt0 t0s t0 1k
vt1 t1s 0 0
rt1 t1s t1 1k
vt2 t2s 0 pwl(0 0 1u {vdd})
rt2 t2s t2 1k
cl out 0 2p
.control
set num_threads=1
save i(vdd) v(vdd)
tran 50n 50u uic
meas tran idd avg i(vdd) from=40u to=50u
meas tran vsup avg v(vdd) from=40u to=50u
let p = -idd*vsup*1e3
let ia = -idd*1e6
echo "power_mw = $&p"
echo "idd_ua = $&ia"
.endc
.end
