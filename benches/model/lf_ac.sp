* lf_ac -- the loop filter's differential impedance as the loop loads it
* (model/fit.py measure_lf_ac): hold low at vsel 000, the gm and the idle pump on vcp/vcn.
* Wired as in analog/loop_core.sp: cgm_bias's ibias_gm into the gm, the pump
* biased from the gm's ibcp line; every subcircuit carries its own wire loads.
* The gm's inputs are the sampler's held pair at the held sample's level,
* @VIN@ V on both sides (balanced: no differential output current), trim @TRIM@.
* The control's common mode is the gm's own CMFB's, as in the loop.
* The pump has fll_en low and no pulses, as in lock: only its off switches
* and their capacitance sit on vcp/vcn.
* Iprobe: 1 A of AC into vcp, out of vcn, 0 A DC (the operating point is the
* loop's); an ideal current source has no admittance of its own, so
* Zd = v(vcp) - v(vcn) is the network's alone, and a real driver's output
* impedance would only add itself in parallel to what is measured.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* trim code @TRIM@, trim[4:0]
Vt4 trim4 0 @T4@
Vt3 trim3 0 @T3@
Vt2 trim2 0 @T2@
Vt1 trim1 0 @T1@
Vt0 trim0 0 @T0@
* hold low, vsel 000: the filter runs free, the ladder is off
Vhold hold 0 0
Vs2 vsel2 0 0
Vs1 vsel1 0 0
Vs0 vsel0 0 0
* the held sample, both sides at one level
Vsp sp 0 @VIN@
Vsn sn 0 @VIN@
* fll_en low, up and dn low: the pump idles
Vfll fll_en 0 0
Vup up 0 0
Vdn dn 0 0

Xcgm en ibias_gm ibias_cpx ibias_pul vdd 0 cgm_bias
Xgm  sp sn trim4 trim3 trim2 trim1 trim0 ibias_gm vcp vcn ibcp vdd 0 gm
Xlf  vcp vcn hold vsel2 vsel1 vsel0 vdd 0 loop_filter
Xcp  up dn fll_en ibcp vcp vcn vdd 0 cp

Iprobe vcn vcp dc 0 ac 1

* cgm_bias's operating point at ff (-40 C) needs a hint off its zero-current
* state, as in gm_table.sp; the idle pump's nodes a floor (100 GOhm)
.nodeset v(xcgm.ng)=0.3
.option rshunt=1e11 gmin=1e-15 itl1=500

.control
set wr_singlescale
set wr_vecnames
op
let vcm_op = (v(vcp) + v(vcn))/2
let vd_op = v(vcp) - v(vcn)
echo lf_ac_cm = $&vcm_op
echo lf_ac_vd = $&vd_op
ac dec @PPD@ @FSTART@ @FSTOP@
let zr = real(v(vcp) - v(vcn))
let zi = imag(v(vcp) - v(vcn))
wrdata @OUT@ zr zi
echo romsa_run_finished
.endc
.end
