* channel: one readout channel of fantail-front (hand-written).
* in: detector strip (negative charge, leakage of the same sign); out: positive semi-Gaussian
* pulse, 6..9 mV/fC, peak 1.0 us after the charge, into 2 pF. t2 t1 t0: static trim code.
* csa_core (A0, Cf, Mf, replica, pole-zero copies) -> shaper (A1 CR, passive T, A2 RC) -> sf_buf.
* bias: constant-gm reference with start-up and every bias voltage of the three blocks.
.subckt channel in out t0 t1 t2 vdd vss
xcsa in vcsa vcsa sum1 vin_rep vbp vbpc vbn vbnc visat vdd vss csa_core
xsh sum1 vref1 vref2 v1 v1 v2 v2 t0 t1 t2 vbps vbpcs vbns vbncs vdd vss shaper
xsf v2 out vbsf vdd vss sf_buf
xbias vin_rep vref1 vref2 vlo vbn vbnc vbp vbpc vbps vbpcs vbns vbncs vbsf visat vdd vss bias
.ends channel
