* Behavioural divider (loop bring-up only): XSPICE frequency divider by 16,
* rising edge 10 ps after the clock edge; rst is ignored.
.subckt divider clk n4 n3 n2 n1 n0 rst div_clk vdd vss
A1 [clk] [clkd] adcm
A2 clkd divd divm
A3 [divd] [div_clk] dacm
.model adcm adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model divm d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=10e-12 fall_delay=10e-12)
.model dacm dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
.ends
