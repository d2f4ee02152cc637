* ring and divider views alone: control held at ${vc} V for ${tstop}, phases loaded as in
* the settling deck; the frequency at the start and at the end of the run, and the lock offset
.include ${ring_view}
.include ${divider_view}
.options method=trap
.param vdd=${vdd}
Vdd vdd 0 {vdd}
Vvcp vcp 0 {${vcm} + ${vc}/2}
Vvcn vcn 0 {${vcm} - ${vc}/2}
Xring vcp vcn ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phi 0 ring_view ${ring_params}
Xdiv phi div_clk vdd 0 divider_view ${div_params}
Cdiv div_clk 0 3f
${loads}
.ic v(phi)=0
.save v(ph0p) v(ph0n) v(div_clk) v(phi)
.tran ${step} ${tstop} 0 ${step}
.control
set filetype=binary
run
write check.raw
echo romsa_run_finished
.endc
.end
