* Behavioural dead-zone PFD (loop bring-up only): flip-flop PFD with a 20 ps
* reset delay, pulses qualified by 70 ps (dead zone about 50 ps); fll_active
* is high through a ref cycle when a qualified pulse came in the one before.
.subckt pfd_dz ref div en up dn fll_active vdd vss
A1 [ref div en] [refd divd end] adcm
A2 one refd nul rstd uq nuq dffm
A3 one divd nul rstd dq ndq dffm
A4 [uq dq] rstd andr
A6 uq uqd dlym
A7 dq dqd dlym
A8 [uq uqd end] upq andm
A9 [dq dqd end] dnq andm
A10 [upq dnq] anyq orm
A11 one anyq nul rseen seen nseen dffm
A12 refd r1 dly5
A13 r1 r2 dly5
A14 r2 nr2 invm
A15 [r1 nr2] rseen andm
A16 seen refd nul nul fa nfa dffm
A17 [fa end] fll andm
A18 [upq dnq fll] [up dn fll_active] dacm
Aone one pull
Anul nul pulld
.model pull d_pullup
.model pulld d_pulldown
.model adcm adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model dffm d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model andr d_and(rise_delay=20e-12 fall_delay=20e-12)
.model andm d_and(rise_delay=1e-12 fall_delay=1e-12)
.model orm d_or(rise_delay=1e-12 fall_delay=1e-12)
.model invm d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dlym d_buffer(rise_delay=70e-12 fall_delay=1e-12)
.model dly5 d_buffer(rise_delay=5e-12 fall_delay=5e-12)
.model dacm dac_bridge(out_low=0 out_high=0.7 t_rise=2e-12 t_fall=2e-12)
.ends
