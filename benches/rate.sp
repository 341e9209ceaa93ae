* rate
.include $ROOT/cells/shaper.spice
.include $ROOT/cells/channel.spice
vdd vdd 0 {vdd}
* a starting guess for the input, which only Mf holds at DC (benches/tb.py)
.nodeset v(in)={vdd-0.6}
cd in 0 40p
ileak in 0 1n
* steps on a 1 pF test capacitor: 1 mV = 1 fC, negative charge
vstep st 0 pwl(0 0 2u 0 2.005u -20m 20u -20m 20.005u -60m 25u -60m 25.005u -80m
+ 30u -80m 30.005u -100m 35u -100m 35.005u -120m 40u -120m 40.005u -140m)
rst st st2 50
ctest st2 in 1p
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
save v(out) v(st2) v(xch.vcsa) v(in) v(xch.xcsa.sd)
tran 10n 44u
let opc_vin = v(in)[0]*1e3
let opc_degen = v(xch.xcsa.sd)[0]*1e3
echo "opcheck vin_mv = $&opc_vin degen_mv = $&opc_degen"
wrdata rate.dat v(out) v(st2) v(xch.vcsa)
.endc
.end
