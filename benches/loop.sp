* romsa settling run: loop_core in transistors, ring and divider as views fitted at
* the corner (band ${band}), N = 16, trim 9, FLL on from ${t_fll}
.include ${header}
.include ${netlist}
.include ${loop_core}
.include ${ring_view}
.include ${divider_view}
.options method=trap
* the samplers' hold nodes float behind off switches: 1 GOhm to ground from
* every node (0.6 nA on a hold node, common mode) and an .ic on the hold
* nodes give the operating point a solution
.option rshunt=1e9

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* 250 MHz reference through a 200 ohm source, 20 ps edges, first rising edge at ${t_ref}
Vrefs refs 0 PULSE(0 {vdd} ${t_ref} 20p 20p {2n-20p} 4n)
Rref refs ref 200
Vhold hold 0 0
Vvs2 vsel2 0 0
Vvs1 vsel1 0 0
Vvs0 vsel0 0 0
Vfll fll_en 0 PWL(0 0 ${t_fll} 0 ${t_fll_end} {vdd})
${sources}
${core}

* ring and divider views (benches/views/)
Xring vcp vcn ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phi 0 ring_view ${ring_params}
Xdiv phi div_clk vdd 0 divider_view ${div_params}
* the ring's buffers (cml2cmos inputs) on every phase
${loads}

* preset: C1 charged to the control, no current in R; the ring's phase from 0;
* the hold nodes at their inputs' common mode
.ic v(vcp)=${vcp0} v(vcn)=${vcn0} v(${filter_x})=${vcp0} v(phi)=0
+ v(xcore.sp)=${vhold} v(xcore.sn)=${vhold} v(xcore.dsp)={vdd} v(xcore.dsn)={vdd}
.save ${saves}
.tran ${step} ${tstop} 0 ${step}
.end
