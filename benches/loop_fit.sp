* loop settling run, fit deck: the transistor ring at band ${band} and Vc = ${vc} V,
* loaded as in the loop, its divider path, and one delay cell's output resistance
.include ${header}
.include ${netlist}
.include ${ring}
.include ${divider}
* TSPC nodes float in one clock phase (doc/notes/div-op-rshunt.md)
.option rshunt=1e9
.options method=trap

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vvcp vcp 0 {${vcm} + ${vc}/2}
Vvcn vcn 0 {${vcm} - ${vc}/2}
Vb4 b4 0 {${b4}*vdd}
Vb3 b3 0 {${b3}*vdd}
Vb2 b2 0 {${b2}*vdd}
Vb1 b1 0 {${b1}*vdd}
Vb0 b0 0 {${b0}*vdd}

* ring and its buffers, wired as in analog/romsa_pll.sp
Xsb en itail vdd 0 swing_bias
Xring vcp vcn b4 b3 b2 b1 b0 itail ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vdd 0 ring
Xbout ph0p ph0n clk_out vdd 0 cml2cmos
Cout clk_out 0 {30f*cap_scale}
Xbdiv ph2n ph2p dclk vdd 0 cml2cmos
Xbd1 ph1p ph1n dum1 vdd 0 cml2cmos
Xbd3 ph3p ph3n dum3 vdd 0 cml2cmos

* divider, N = 16, released at ${t_rel}; div_clk into the PFD's input (3 fF estimate)
Vn4 n4 0 {vdd}
Vn3 n3 0 0
Vn2 n2 0 0
Vn1 n1 0 0
Vn0 n0 0 0
Vrst div_rst 0 PWL(0 {vdd} ${t_rel} {vdd} ${t_rel_end} 0)
Xdiv dclk n4 n3 n2 n1 n0 div_rst div_clk vdd 0 divider
Cdiv div_clk 0 {3f*cap_scale}

* sampling path on ph0 as in analog/loop_core.sp: pulser, sampler into the gm
* (trim 9, outputs held at vdd/2), and the replica pulser with its dummy sampler
* whose pulseb rising is the sampling instant
Vrefs refs 0 PULSE(0 {vdd} ${t_ref} 20p 20p {2n-20p} 4n)
Rref refs ref 200
Xpul ref en pulse pulseb vdd 0 pulser
Xsam ph0n ph0p pulse pulseb sp sn vdd 0 sampler
Igm vdd ibias_gm {10u/res_scale}
Vt4 t4 0 0
Vt3 t3 0 {vdd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 {vdd}
Xgm sp sn t4 t3 t2 t1 t0 ibias_gm gop gon ibcp vdd 0 gm
Vgop gop 0 {vdd/2}
Vgon gon 0 {vdd/2}
Xrep ref en pref prefb vdd 0 pulser
Xsrep vdd vdd pref prefb dsp dsn vdd 0 sampler

* output resistance: a cell with both inputs at the crossing, 10 uA into outp
Vcin cin 0 {vdd - 0.125}
Xrc cin cin rop ron vcp vcn b4 b3 b2 b1 b0 itail vdd 0 delay_cell
Irout 0 rop 10u

* kicked start: a snapshot of the ring mode
.ic ${ic}
.save v(ph0p) v(ph0n) v(ph2p) v(ph2n) v(dclk) v(div_clk) v(ref) v(prefb) v(rop) v(ron)
.tran ${step} ${tstop} 0 ${step}
.control
set filetype=binary
run
write loop_fit.raw
echo romsa_run_finished
.endc
.end
