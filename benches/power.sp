* power
.include $ROOT/cells/shaper.spice
.include $ROOT/cells/channel.spice
vdd vdd 0 {vdd}
* a starting guess for the input, which only Mf holds at DC (benches/tb.py)
.nodeset v(in)={vdd-0.6}
cd in 0 40p
ileak in 0 1n
xch in out t0 t1 t2 vdd 0 channel
vt0 t0s 0 0
rt0 t0s t0 1k
vt1 t1s 0 0
rt1 t1s t1 1k
vt2 t2s 0 {vdd}
rt2 t2s t2 1k
cl out 0 2p
.control
set num_threads=1
save i(vdd) v(vdd) @n.xch.xbias.xmref.nsg13_lv_nmos[ids] v(in) v(xch.xcsa.sd)
tran 0.1u 20u
let opc_vin = v(in)[0]*1e3
let opc_degen = v(xch.xcsa.sd)[0]*1e3
echo "opcheck vin_mv = $&opc_vin degen_mv = $&opc_degen"
meas tran idd avg i(vdd) from=10u to=20u
meas tran vsup avg v(vdd) from=10u to=20u
let p = -idd*vsup*1e3
let ia = -idd*1e6
echo "power_mw = $&p"
echo "idd_ua = $&ia"
meas tran iref avg @n.xch.xbias.xmref.nsg13_lv_nmos[ids] from=10u to=20u
let ir = iref*1e6
echo "power_iref_ua = $&ir"
.endc
.end
