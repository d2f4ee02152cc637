* gmwindow -- the control window the transconductor holds
* The gm (trim code 9, biased by cgm_bias as in the loop) has its outputs
* held by a floating source at the control Vc, so their common mode is its
* own CMFB's, as on the loop filter.  Its inputs are the sampler's held
* levels around ph0's centre; the bench sweeps them for zero output current.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* trim code 9
Vt4 trim4 0 0
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 {vdd}

* held input: common mode vdd - 0.125 V (ph0 swings vdd .. vdd - 0.25 V)
Vid vid 0 0
Eip inp 0 vol='vdd - 0.125 + v(vid)/2'
Ein inn 0 vol='vdd - 0.125 - v(vid)/2'

* bias as in loop_core: cgm_bias's gm output, its pump and pulser outputs
* open.  The pump only copies the gm's bias line by its gates, so it is left
* out: its off outputs leak under 1 nA into the filter, under 0.6 mV at the
* gm's input, and with it this sweep did not converge at ff (-40 C)
Xcgm en ibias_gm ibias_cpx ibias_pul vdd 0 cgm_bias
Xgm inp inn trim4 trim3 trim2 trim1 trim0 ibias_gm vcp vcn ibcp vdd 0 gm

* the filter holding the control: differential only
Vc vcp vcn 0

