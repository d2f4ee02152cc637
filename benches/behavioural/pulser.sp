* Behavioural pulser (loop bring-up only): pulse high 60 ps from each ref
* rising edge, after a 20 ps insertion delay, in XSPICE digital.
.subckt pulser ref en pulse pulseb vdd vss
A1 [ref en] [r en_d] adcm
A2 r r1 d20
A3 r1 r2 d60
A4 r2 r2b inv
A5 [r1 r2b en_d] p and3
A6 p pb inv
A7 [p pb] [pulse pulseb] dacm
.model adcm adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model d20 d_buffer(rise_delay=20e-12 fall_delay=20e-12)
.model d60 d_buffer(rise_delay=60e-12 fall_delay=60e-12)
.model inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model and3 d_and(rise_delay=1e-13 fall_delay=1e-13)
.model dacm dac_bridge(out_low=0 out_high=0.7 t_rise=3e-12 t_fall=3e-12)
.ends
