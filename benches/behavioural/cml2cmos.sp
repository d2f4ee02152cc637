* Behavioural CML to CMOS buffer (loop bring-up only): a limiter with a
* 15 ps delay, in XSPICE digital (an ideal line slows the run badly).
.subckt cml2cmos inp inn out vdd vss
B1 a vss V = v(vdd)*(0.5 + 0.5*tanh(60*(v(inp)-v(inn))))
A1 [a] [ad] adcm
A2 ad bd dly
A3 [bd] [out] dacm
.model adcm adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model dly d_buffer(rise_delay=15e-12 fall_delay=15e-12)
.model dacm dac_bridge(out_low=0 out_high=0.7 t_rise=3e-12 t_fall=3e-12)
.ends
