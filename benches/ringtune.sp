* ringtune -- the ring and its bias, loaded as in the loop
* ph0 drives the output buffer (30 fF) and the sampler, whose pulser is
* clocked by the 250 MHz reference and whose hold nodes drive the gm; ph1
* to ph3 drive one buffer each (ph2 inverted, as the divider's).  The
* control is held by two sources at the gm's CMFB common mode +- Vc/2, and
* the gm's outputs sit on them as on the loop filter.  The ring and its
* bias run from vdd, every load from vddl, so i(vdd) is the ring's own.
.include @HEADER@
.include @NETLIST@
.include @RING@

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ven en 0 {vdd}

* control and band, set point by point (the control may step within a run)
Vcp vcp 0 PWL(0 {vdd/2})
Vcn vcn 0 PWL(0 {vdd/2})
Vb4 band4 0 0
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0

Xsb en itail vdd 0 swing_bias
Xr vcp vcn band4 band3 band2 band1 band0 itail ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
+ vdd 0 ring

* phase buffers, as in the macro
Xb0 ph0p ph0n clk_out vddl 0 cml2cmos
Cout clk_out 0 30f
Xb1 ph1p ph1n dum1 vddl 0 cml2cmos
Xb2 ph2n ph2p dclk vddl 0 cml2cmos
Xb3 ph3p ph3n dum3 vddl 0 cml2cmos

* reference: a CMOS clock with 20 ps edges through 1 kOhm (a small on-chip
* driver) and a few fF of route; first rising edge at tref1, then every 4 ns
Vrefs refs 0 PULSE(0 {vdd} {tref1} 20p 20p 1.98n 4n)
Rref refs ref 1k
Cref ref 0 2f

* sampling path on ph0, wired as in loop_core (trim code 9), the gm biased
* by cgm_bias as in the loop.  Its second stage drives the control sources;
* left unbiased, its slices' nodes float between off devices and the
* transient failed at ff (NaN at Vc = -80 mV).  The pump's and the pulser's
* bias outputs each drive a 10-fin diode, as in benches/sampler_ring.sp
Xcgm en ibias ibias_cpx ibias_pul vddl 0 cgm_bias
Nib_cp ibias_cpx ibias_cpx 0 0 nmos_lvt l=20n nfin=10
Nib_pu ibias_pul ibias_pul 0 0 nmos_lvt l=20n nfin=10
* a hint off cgm_bias's zero-current state at ff (-40 C), a nodeset only
.nodeset v(xcgm.ng)=0.3
Vt4 trim4 0 0
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 {vdd}
Xpul ref en pulse pulseb vddl 0 pulser
Xsam ph0n ph0p pulse pulseb sp sn vddl 0 sampler
Xgm sp sn trim4 trim3 trim2 trim1 trim0 ibias vcp vcn ibcp vddl 0 gm

.param tref1 = @TREF1@
.options method=trap
