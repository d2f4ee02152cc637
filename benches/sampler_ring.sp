* sampler bench: the transistor ring that drives the sampler
* The ring and its tail bias (swing_bias) at one band and a held control,
* loaded as in the loop: ph0 drives the output buffer (30 fF) and the
* sampler, whose pulser takes the reference through the bench's
* two-inverter buffer and whose hold nodes drive the gm; ph1..ph3 drive one
* buffer each (ph2 inverted, as the divider's).  The gm's outputs sit on the
* control sources, as on the loop filter.
* The ring and swing_bias run from vdd, every load from vddl.
* Filled by benches/sampler.py: the pre-run (reference quiet after one early
* pulse), the check run (one more pulse placed on a ring crossing) and a
* charge test on ph0 (the output impedance).
.include @HEADER@
.include @NETLIST@
.include @RING@

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ven en 0 {vdd}

* control: the tune's value for 4 GHz at the common mode the gm's CMFB gives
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

* reference: CMOS edges of 20 ps into the clock tree's last stage, as in the
* lock deck (two inverters, 2/2 then 4/4 fins, ~25 um of route, 5 fF)
Vrefs refs 0 @REF@
Nra_p refa refs vddl vddl pmos_lvt l=20n nfin=2
Nra_n refa refs 0 0 nmos_lvt l=20n nfin=2
Nrb_p ref refa vddl vddl pmos_lvt l=20n nfin=4
Nrb_n ref refa 0 0 nmos_lvt l=20n nfin=4
Nrr_p refr ref vddl vddl pmos_lvt l=20n nfin=1
Nrr_n refr ref 0 0 nmos_lvt l=20n nfin=1
Cwra refa 0 {0.15f*wire_scale*cap_scale}
Cwrb ref 0 {5f*wire_scale*cap_scale}
Cwrr refr 0 {0.15f*wire_scale*cap_scale}

* sampling path on ph0, wired as in loop_core (trim code 9), the gm biased
* by cgm_bias as in the loop: its bias sets the gm's inner nodes, whose
* recovery after tracking couples back into the hold nodes (with the bias
* line open the held value read 5 mV off the lock deck's at tt); the two
* outputs the loop gives the pump and the replica pulser each drive a
* 10-fin diode here
Xcgm en ibias ibias_cpx ibias_pul vddl 0 cgm_bias
Nib_cp ibias_cpx ibias_cpx 0 0 nmos_lvt l=20n nfin=10
Nib_pu ibias_pul ibias_pul 0 0 nmos_lvt l=20n nfin=10
Vt4 trim4 0 0
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 {vdd}
Xpul ref en pulse pulseb vddl 0 pulser
Xsam ph0n ph0p pulse pulseb sp sn vddl 0 sampler
Xgm sp sn trim4 trim3 trim2 trim1 trim0 ibias vcp vcn ibcp vddl 0 gm

* charge test: a differential current pulse into ph0 (+ into ph0p, - out
* of ph0n), 4 ps flat with 1 ps edges; zero in the runs that sample
Iqp 0 ph0p @IQ@
Iqn ph0n 0 @IQ@

@STATE@
.options method=trap
.save v(ph0p) v(ph0n) v(pulse) v(pulseb) v(sp) v(sn)
.control
tran @STEP@ @TSTOP@
set filetype=binary
write @RAW@ v(ph0p) v(ph0n) v(pulse) v(pulseb) v(sp) v(sn)
echo romsa_run_finished
.endc
.end
