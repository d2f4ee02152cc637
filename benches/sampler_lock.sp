* sampler bench: lock transient, three copies of pulser -> sampler -> gm
* Each copy is driven by the ring's ph0 as measured at this corner
* (benches/sampler_ring.sp): per side, the ring's output impedance (its
* load resistor and node capacitance, from the charge test) and a Norton
* current that makes the open node follow the measured waveform, a
* harmonic series at the ring's own frequency with its rising crossing at
* the copy's t_x.  The reference reaches each copy's pulser through its own
* clock-tree buffer; the gm outputs are held by a floating source at
* Vc = 0 (mid), +dV (pos) and the lock span's low end (neg), VC_*, their common mode the gm's
* own CMFB's.  Filled by benches/sampler.py (SFX: the cells' suffix, the
* seed's mismatched copies; BIAS: cgm_bias, or ideal currents in the seed
* runs).
.include @HEADER@
.include @NETLIST@
@EXTRA@

.param rop = @ROP@
.param cop = @COP@
.param ron = @RON@
.param con = @CON@

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrefs refs 0 @REF@
Vt4 trim4 0 0
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 {vdd}

@BIAS@

* ---- one copy: ring output, clock-tree buffer, pulser, sampler, gm -----
.subckt ssp_copy refs en ibias trim4 trim3 trim2 trim1 trim0 rp rn hp hn op on pulse pulseb vdd vddk
* ring ph0 (open-circuit waveform from the Norton sources on the top level)
Rop vdd rp {rop}
Cop rp 0 {cop}
Ron vdd rn {ron}
Con rn 0 {con}
* reference buffer: 2/2 fins, then 4/4 fins for the 5 fF route and two
* 1/1-fin pulser inputs (the replica pulser shares it in the loop)
Nra_p refa refs vddk vddk pmos_lvt l=20n nfin=2
Nra_n refa refs 0 0 nmos_lvt l=20n nfin=2
Nrb_p ref refa vddk vddk pmos_lvt l=20n nfin=4
Nrb_n ref refa 0 0 nmos_lvt l=20n nfin=4
Nrr_p refr ref vddk vddk pmos_lvt l=20n nfin=1
Nrr_n refr ref 0 0 nmos_lvt l=20n nfin=1
Cwra refa 0 {0.15f*wire_scale*cap_scale}
* the reference route into the macro, ~25 um (estimate)
Cwrb ref 0 {5f*wire_scale*cap_scale}
Cwrr refr 0 {0.15f*wire_scale*cap_scale}
Xpul ref en pulse pulseb vddk 0 pulser@SFX@
* ph0n into inp, as in loop_core: lock on ph0p - ph0n rising
Xsam rn rp pulse pulseb hp hn vddk 0 sampler@SFX@
Xgm hp hn trim4 trim3 trim2 trim1 trim0 ibias op on ibcp vddk 0 gm@SFX@
.ends ssp_copy

* mid: Vc = 0
Vs_mid vdd_mid 0 {vdd}
Vib_mid ib_mid ibias_mid 0
Xc_mid refs en ibias_mid trim4 trim3 trim2 trim1 trim0 rp_mid rn_mid hp_mid hn_mid op_mid on_mid
+ pulse_mid pulseb_mid vdd vdd_mid ssp_copy
Bp_mid rp_mid 0 I = @IP_MID@
Bn_mid rn_mid 0 I = @IN_MID@
Vc_mid op_mid on_mid @VC_MID@

* pos: Vc = +dV (the filter's trim point)
Vs_pos vdd_pos 0 {vdd}
Vib_pos ib_pos ibias_pos 0
Xc_pos refs en ibias_pos trim4 trim3 trim2 trim1 trim0 rp_pos rn_pos hp_pos hn_pos op_pos on_pos
+ pulse_pos pulseb_pos vdd vdd_pos ssp_copy
Bp_pos rp_pos 0 I = @IP_POS@
Bn_pos rn_pos 0 I = @IN_POS@
Vc_pos op_pos on_pos @VC_POS@

* neg: Vc = -max(one band step, 2 dV)
Vs_neg vdd_neg 0 {vdd}
Vib_neg ib_neg ibias_neg 0
Xc_neg refs en ibias_neg trim4 trim3 trim2 trim1 trim0 rp_neg rn_neg hp_neg hn_neg op_neg on_neg
+ pulse_neg pulseb_neg vdd vdd_neg ssp_copy
Bp_neg rp_neg 0 I = @IP_NEG@
Bn_neg rn_neg 0 I = @IN_NEG@
Vc_neg op_neg on_neg @VC_NEG@

* the hold nodes float through off switches in the operating point: .ic
* (without uic) holds them at the ring's crossing level while it is solved
@IC@
.options method=trap rshunt=1e12
.control
tran @STEP@ @TSTOP@
@MEAS@
echo romsa_run_finished
.endc
.end
