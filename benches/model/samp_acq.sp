* samp_acq -- the sampler's acquisition of large steps, one pulse at a time
* The ring and its bias at one band and a held control, loaded as in the
* loop (ph0: output buffer and the sampling path; ph1..ph3: a buffer each),
* the pulser clocked by a reference of placed edges: each edge samples ph0
* at a chosen offset from its crossing, so the hold nodes step between held
* values of either sign.  Filled by model/fit.py (measure_acq): the free
* run (one early edge) and the placed run.
.include @HEADER@
.include @NETLIST@
.include @RING@

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ven en 0 {vdd}

* control at the common mode the gm's CMFB gives it, and the band
Vcp vcp 0 @VCP@
Vcn vcn 0 @VCN@
Vb4 band4 0 @BAND4@
Vb3 band3 0 @BAND3@
Vb2 band2 0 @BAND2@
Vb1 band1 0 @BAND1@
Vb0 band0 0 @BAND0@

Xsb en itail vdd 0 swing_bias
Xr vcp vcn band4 band3 band2 band1 band0 itail ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
+ vdd 0 ring

* phase buffers, as in the macro
Xb0 ph0p ph0n clk_out vddl 0 cml2cmos
Cout clk_out 0 30f
Xb1 ph1p ph1n dum1 vddl 0 cml2cmos
Xb2 ph2n ph2p dclk vddl 0 cml2cmos
Xb3 ph3p ph3n dum3 vddl 0 cml2cmos

* reference: placed rising edges of 20 ps through 1 kOhm and 2 fF, as the
* ring tune's (benches/ringtune.sp)
Vrefs refs 0 PWL(@REF@)
Rref refs ref 1k
Cref ref 0 2f

* sampling path on ph0, wired as in loop_core (trim code 9), the gm biased
* by cgm_bias, its outputs on the control sources as on the loop filter;
* the pump's and the pulser's bias outputs each drive a 10-fin diode
Xcgm en ibias ibias_cpx ibias_pul vddl 0 cgm_bias
Nib_cp ibias_cpx ibias_cpx 0 0 nmos_lvt l=20n nfin=10
Nib_pu ibias_pul ibias_pul 0 0 nmos_lvt l=20n nfin=10
.nodeset v(xcgm.ng)=0.3
Vt4 trim4 0 0
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 {vdd}
Xpul ref en pulse pulseb vddl 0 pulser
Xsam ph0n ph0p pulse pulseb sp sn vddl 0 sampler
Xgm sp sn trim4 trim3 trim2 trim1 trim0 ibias vcp vcn ibcp vddl 0 gm

@STATE@
* 1 TOhm on every node (0.7 pA at vdd): the operating point at ff (-40 C)
.option rshunt=1e12
.options method=trap
.save v(ph0p) v(ph0n) v(pulse) v(pulseb) v(sp) v(sn)
.control
tran @STEP@ @TSTOP@
set filetype=binary
write @RAW@ v(ph0p) v(ph0n) v(pulse) v(pulseb) v(sp) v(sn)
echo romsa_run_finished
.endc
.end
