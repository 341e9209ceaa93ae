.subckt channel in out t0 t1 t2 vdd vss
xcsa in vcsa vcsa sum1 vin_rep vbp vbpc vbn vbnc visat vdd vss csa_core
xsh sum1 vref1 vref2 v1 v1 v2 v2 t0 t1 t2 vbps vbpcs vbns vbncs vdd vss shaper
xsf v2 out vbsf vdd vss sf_buf
xbias vin_rep vref1 vref2 vlo vbn vbnc vbp vbpc vbps vbpcs vbns vbncs vbsf visat vdd vss bias
.ends channel
