* gm_table -- the transconductor's output against its input at every trim
* code, and the pump's currents at that code (model/fit.py).
* The gm is biased as in analog/loop_core.sp: cgm_bias's ibias_gm into the
* gm's own diode, the pump's ibias on the gm's ibcp line (the replica of its
* trimmed stage-2 tail, so the pump follows the code), cgm_bias's other two
* outputs open (as in loop_core).  The gm's outputs are held by a
* floating 0 V source, so their common mode is the gm's own CMFB's, as on
* the loop filter (benches/gmwindow.sp); i(vc) is the circulating output
* current, positive into ioutp (raises Vc).  The pump's outputs sit on two
* sources at that common mode (@CM@ V, from the window sweep at Vc = 0).
* The input is the sampler's held pair at ph0's crossing level, @VIN@ V,
* +- vid/2.  fit.py alters the trim and pump sources and sweeps vid.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

Vid vid 0 0
Eip inp 0 vol='@VIN@ + v(vid)/2'
Ein inn 0 vol='@VIN@ - v(vid)/2'

Xcgm en ibias_gm ibias_cpx ibias_pul vdd 0 cgm_bias
Xgm inp inn trim4 trim3 trim2 trim1 trim0 ibias_gm vcp vcn ibcp vdd 0 gm
Vc vcp vcn 0

* the pump on the gm's ibcp line: up, dn and en from sources, outputs held
Vup up 0 0
Vdn dn 0 0
Vec enc 0 {vdd}
Xcp up dn enc ibcp cpp cpn vdd 0 cp
Vcpp cpp 0 @CM@
Vcpn cpn 0 @CM@

* cgm_bias's operating point at ff (-40 C) needs a hint off its zero-current
* state, and the idle pump's nodes a floor (100 GOhm: 3.5 pA at vdd/2), as
* in benches/pfd_cp.py
.nodeset v(xcgm.ng)=0.3
* the DC sweep at ff stalled inside the sweep at a mid code (a slice's node
* switching) with the default 50 iterations a point; 500 converge.  The floor
* is @RSHUNT@ Ohm: 1e11, or 1e9 where fit.py runs the deck again after an
* operating point that failed (ss at -40 C and 0.665 V, code 10)
.option rshunt=@RSHUNT@ gmin=1e-15 itl2=500
