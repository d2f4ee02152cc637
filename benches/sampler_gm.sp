* sampler bench: the gm alone at DC (trim code 9 unless the points change it)
* Its inputs at the held common mode @VCM@ V (the ring's crossing level),
* its outputs held by a floating source at Vc, their common mode the gm's own
* CMFB's; ibias is the current cgm_bias gave in the nominal lock run, so the
* gm sits at its lock operating point.  COPIES holds one gm a copy (the
* nominal cell, or every seed's mismatched copy from EXTRA); POINTS steps
* the input, the trim and Vc and prints each copy's output current.
.include @HEADER@
.include @NETLIST@
@EXTRA@

Vdd vdd 0 {vdd}
Vip inp 0 @VCM@
Vin inn 0 @VCM@
Vt4 trim4 0 0
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 {vdd}
@COPIES@

.option gmin=1e-15
.control
@POINTS@
echo romsa_run_finished
.endc
.end
