* startup: the bias reference current 200 us after the supply ramps from 0 V in tramp (1 us and 1 ms
* rows), with the whole channel loaded on the bias. The constant-gm core has a zero-current state;
* its start-up circuit must leave it at every corner. Prints iref_ua from the core's reference
* transistor (MREF in cells/bias.sch) and vlo_mv, v(out) as a check that the chain came up.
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
.tran 0.5u {tramp+200u} uic
.control
set num_threads=1
save @n.xch.xbias.xmref.nsg13_lv_nmos[ids] v(out)
run
let ir = @n.xch.xbias.xmref.nsg13_lv_nmos[ids]
let vo = v(out)
let n = length(ir) - 1
let iref = ir[n]*1e6
let vout = vo[n]*1e3
echo "iref_ua = $&iref"
echo "vout_mv = $&vout"
.endc
.end
