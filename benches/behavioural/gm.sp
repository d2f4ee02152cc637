* Behavioural transconductor (loop bring-up only): Gm = 2 uS (0.70 + 0.04 code),
* output resistance 12 MOhm differential, common mode held at vdd/2.
.subckt gm inp inn trim3 trim2 trim1 trim0 ibias ioutp ioutn vdd vss
Bcode code vss V = 8*(v(trim3)>0.35) + 4*(v(trim2)>0.35) + 2*(v(trim1)>0.35) + (v(trim0)>0.35)
Bp vss ioutp I = 1e-6*(0.70 + 0.04*v(code))*(v(inp)-v(inn))
Bn ioutn vss I = 1e-6*(0.70 + 0.04*v(code))*(v(inp)-v(inn))
Ecm cm vss vdd vss 0.5
Rp ioutp cm 6meg
Rn ioutn cm 6meg
.ends
