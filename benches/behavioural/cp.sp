* Behavioural charge pump (loop bring-up only): 50 uA differential.
.subckt cp up dn en ibias vcp vcn vdd vss
Bp vss vcp I = 50u*(v(en)>0.35)*((v(up)>0.35) - (v(dn)>0.35))
Bn vcn vss I = 50u*(v(en)>0.35)*((v(up)>0.35) - (v(dn)>0.35))
.ends
