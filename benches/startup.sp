* startup
.include $ROOT/cells/shaper.spice
.include $ROOT/cells/channel.spice
.param tramp=1u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
cd in 0 40p
ileak in 0 1n
xch in out t0 t1 t2 vdd 0 channel
vt0 t0s 0 0
rt0 t0s t0 1k
vt1 t1s 0 0
rt1 t1s t1 1k
vt2 t2s 0 pwl(0 0 {tramp} {vdd})
rt2 t2s t2 1k
cl out 0 2p
* the record runs 8 ms past the ramp so that the filtered bias lines settle inside it
.tran 2u {tramp+8m} uic
.csparam tsample={tramp+200u}
.control
set num_threads=1
save @n.xch.xbias.xmref.nsg13_lv_nmos[ids] v(xch.xcsa.sd) v(out)
run
meas tran iref find @n.xch.xbias.xmref.nsg13_lv_nmos[ids] at=$&tsample
let x = iref*1e6
echo "iref_ua = $&x"
wrdata startup.dat v(out) v(xch.xcsa.sd)
.endc
.end
