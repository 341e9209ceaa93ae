* trim_load
vdd vdd 0 {vdd}
* a and b at the summing nodes' level, t0 and t1 low
va a 0 0.64
vb b 0 0.64
rt0 t0 0 1k
rt1 t1 0 1k
* t2 through 1 kohm, as in the channel's benches
vt2 t2s 0 pulse(0 {vdd} 10n 1n 1n 40n 100n)
rt2 t2s t2 1k
x1 a b t0 t1 t2 vdd 0 rtrim
.control
set num_threads=1
tran 10p 100n
meas tran vhigh find v(t2s) at=40n
meas tran qrise integ i(vt2) from=9n to=45n
meas tran qfall integ i(vt2) from=49n to=95n
let cin_rise_ff = -qrise/vhigh*1e15
let cin_fall_ff = qfall/vhigh*1e15
echo "t_load_rise_ff = $&cin_rise_ff"
echo "t_load_fall_ff = $&cin_fall_ff"
.endc
.end
