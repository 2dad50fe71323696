* VIBFA comparator delay with 1 mV in, 12 fine and 5 coarse comparators on the clock buffer
.param vid=1m
.include ../../spice/vibfa_bias.sp
.include ../../spice/vibfa_clock.sp
.include ../../spice/vibfa_comparator.sp
.include comparator_array.inc

Vclk clk_src 0 pulse(0 {dvdd} 2.475n 50p 50p 2.45n 5n)
Vpd pd_src 0 0

* input sign flips every sample, early in reset
Vsign sign 0 pulse(-0.5 0.5 0.5n 20p 20p 4.96n 10n)
Einp inp_src cm_fine sign 0 {vid}
Einn inn_src cm_fine sign 0 {-vid}

* edges of the fifth and sixth samples, after the bias has settled
.meas tran outp_rise_s trig v(clkc) val={dvdd/2} td=21n rise=1 targ v(outp) val={dvdd/2} td=21n rise=1
.meas tran outn_fall_s trig v(clkc) val={dvdd/2} td=21n rise=1 targ v(outn) val={dvdd/2} td=21n fall=1
.meas tran outp_fall_s trig v(clkc) val={dvdd/2} td=26n rise=1 targ v(outp) val={dvdd/2} td=26n fall=1
.meas tran outn_rise_s trig v(clkc) val={dvdd/2} td=26n rise=1 targ v(outn) val={dvdd/2} td=26n rise=1
.meas tran delay_outp_rise_ns param='outp_rise_s*1e9'
.meas tran delay_outp_fall_ns param='outp_fall_s*1e9'
.meas tran delay_outn_rise_ns param='outn_rise_s*1e9'
.meas tran delay_outn_fall_ns param='outn_fall_s*1e9'
.meas tran delay_ns param='max(max(outp_rise_s, outp_fall_s), max(outn_rise_s, outn_fall_s))*1e9'

* the same for a coarse comparator at its common mode
.meas tran coarse_outp_rise_s trig v(clkc) val={dvdd/2} td=21n rise=1 targ v(coarse_outp) val={dvdd/2} td=21n rise=1
.meas tran coarse_outn_fall_s trig v(clkc) val={dvdd/2} td=21n rise=1 targ v(coarse_outn) val={dvdd/2} td=21n fall=1
.meas tran coarse_outp_fall_s trig v(clkc) val={dvdd/2} td=26n rise=1 targ v(coarse_outp) val={dvdd/2} td=26n fall=1
.meas tran coarse_outn_rise_s trig v(clkc) val={dvdd/2} td=26n rise=1 targ v(coarse_outn) val={dvdd/2} td=26n rise=1
.meas tran coarse_delay_ns param='max(max(coarse_outp_rise_s, coarse_outp_fall_s), max(coarse_outn_rise_s, coarse_outn_fall_s))*1e9'

.tran 5p 32.5n
.end
