* Behavioural sampler (loop bring-up only): ideal switches onto 10 fF.
.subckt sampler inp inn pulse pulseb outp outn vdd vss
S1 inp outp pulse vss swm
S2 inn outn pulse vss swm
C1 outp vss 10f
C2 outn vss 10f
.model swm sw(vt=0.35 ron=1k roff=1e14)
.ends
