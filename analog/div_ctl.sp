* div_ctl -- the divider's retiming and range-extension logic (TSPC).
.subckt div_ctl clk rst n4 eb1 eb3 modin2 rsto div_clk vdd vss
* clkb for the reset flop (2/2 fins, it clocks one flop)
Nc1 clkb clk vdd vdd pmos_lvt l=20n nfin=2
Nc2 clkb clk vss vss nmos_lvt l=20n nfin=2
* ---- reset flop on clkb: 9-transistor TSPC, rstbo = ~rst sampled
Nr1 xr1 rst vdd vdd pmos_lvt l=20n nfin=2
Nr2 ar clkb xr1 vdd pmos_lvt l=20n nfin=2
Nr3 ar rst vss vss nmos_lvt l=20n nfin=1
Nr4 br clkb vdd vdd pmos_lvt l=20n nfin=2
Nr5 br ar zr1 vss nmos_lvt l=20n nfin=2
Nr6 zr1 clkb vss vss nmos_lvt l=20n nfin=2
Nr7 rstbo br vdd vdd pmos_lvt l=20n nfin=2
Nr8 rstbo clkb zr2 vss nmos_lvt l=20n nfin=2
Nr9 zr2 br vss vss nmos_lvt l=20n nfin=2
* reset buffer: rsto = ~rstbo, 4/4 fins for the 8 reset gates (~24 fins)
Nr10 rsto rstbo vdd vdd pmos_lvt l=20n nfin=4
Nr11 rsto rstbo vss vss nmos_lvt l=20n nfin=4
* ---- range extension NAND2 (static; modin2 has a whole cell-2 cycle)
Nx1 modin2 eb3 vdd vdd pmos_lvt l=20n nfin=2
Nx2 modin2 n4 vdd vdd pmos_lvt l=20n nfin=2
Nx3 modin2 eb3 yx1 vss nmos_lvt l=20n nfin=2
Nx4 yx1 n4 vss vss nmos_lvt l=20n nfin=2
* ---- output flop on clk: 9-transistor TSPC, dq = ~eb1 = e1 sampled
No1 xo1 eb1 vdd vdd pmos_lvt l=20n nfin=2
No2 ao clk xo1 vdd pmos_lvt l=20n nfin=2
No3 ao eb1 vss vss nmos_lvt l=20n nfin=1
No4 bo clk vdd vdd pmos_lvt l=20n nfin=2
No5 bo ao zo1 vss nmos_lvt l=20n nfin=2
No6 zo1 clk vss vss nmos_lvt l=20n nfin=2
No7 dq bo vdd vdd pmos_lvt l=20n nfin=2
No8 dq clk zo2 vss nmos_lvt l=20n nfin=2
No9 zo2 bo vss vss nmos_lvt l=20n nfin=2
* output buffer, two inverters (2/2, 6/6): drives the PFD and the band counter
No10 dqb dq vdd vdd pmos_lvt l=20n nfin=2
No11 dqb dq vss vss nmos_lvt l=20n nfin=2
No12 div_clk dqb vdd vdd pmos_lvt l=20n nfin=6
No13 div_clk dqb vss vss nmos_lvt l=20n nfin=6
* ---- wire loads on every driven net
Cw1 clkb vss {0.15f*wire_scale*cap_scale}
Cw2 xr1 vss {0.15f*wire_scale*cap_scale}
Cw3 ar vss {0.15f*wire_scale*cap_scale}
Cw4 br vss {0.15f*wire_scale*cap_scale}
Cw5 zr1 vss {0.15f*wire_scale*cap_scale}
Cw6 rstbo vss {0.15f*wire_scale*cap_scale}
Cw7 zr2 vss {0.15f*wire_scale*cap_scale}
Cw8 rsto vss {0.15f*wire_scale*cap_scale}
Cw9 modin2 vss {0.15f*wire_scale*cap_scale}
Cw10 yx1 vss {0.15f*wire_scale*cap_scale}
Cw11 xo1 vss {0.15f*wire_scale*cap_scale}
Cw12 ao vss {0.15f*wire_scale*cap_scale}
Cw13 bo vss {0.15f*wire_scale*cap_scale}
Cw14 zo1 vss {0.15f*wire_scale*cap_scale}
Cw15 dq vss {0.15f*wire_scale*cap_scale}
Cw16 zo2 vss {0.15f*wire_scale*cap_scale}
Cw17 dqb vss {0.15f*wire_scale*cap_scale}
Cw18 div_clk vss {0.15f*wire_scale*cap_scale}
.ends div_ctl
