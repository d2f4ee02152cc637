* ring_div16 -- the ring's CMOS tap divided by 16: four TSPC toggle stages, reset by en only.
.subckt ring_div16 clk en out vdd vss
* enb for the stages' reset: en is static, so 1/1 fins drive its 8 gates
Nib enb en vdd vdd pmos_lvt l=20n nfin=1
Nin enb en vss vss nmos_lvt l=20n nfin=1
* ---- stage 1 on clk (up to 12.5 GHz): 9-transistor TSPC, q1 = ~d sampled,
* d = q1, so q1 toggles on every clk rise; sized as div23, which runs there.
* p-latch: two PMOS in series -> 3 fins each, NMOS 2
N1a x1 q1 vdd vdd pmos_lvt l=20n nfin=3
N1b a1 clk x1 vdd pmos_lvt l=20n nfin=3
N1c a1 q1 vss vss nmos_lvt l=20n nfin=2
* precharged while clk low, b1 = ~a1 at the rise: 2 fins, as div23
N1d b1 clk vdd vdd pmos_lvt l=20n nfin=2
N1e b1 a1 y1 vss nmos_lvt l=20n nfin=2
N1f y1 clk vss vss nmos_lvt l=20n nfin=2
* q1 = ~b1 while clk high; enb blocks the pull-up and pulls q1 low, so en low
* leaves every node static (the next stage sits in its precharge phase).
* two PMOS in series get 4 fins so q1 rises as fast as it falls
N1g w1 enb vdd vdd pmos_lvt l=20n nfin=4
N1h q1 b1 w1 vdd pmos_lvt l=20n nfin=4
N1i q1 clk z1 vss nmos_lvt l=20n nfin=2
N1j z1 b1 vss vss nmos_lvt l=20n nfin=2
N1k q1 enb vss vss nmos_lvt l=20n nfin=1
* ---- stages 2 to 4 on q1..q3 (6.25 GHz and below): the same cell at 1 fin,
* 2 for the series PMOS; each q loads its own d (3 fins) and the next clock (6)
N2a x2 q2 vdd vdd pmos_lvt l=20n nfin=2
N2b a2 q1 x2 vdd pmos_lvt l=20n nfin=2
N2c a2 q2 vss vss nmos_lvt l=20n nfin=1
N2d b2 q1 vdd vdd pmos_lvt l=20n nfin=1
N2e b2 a2 y2 vss nmos_lvt l=20n nfin=1
N2f y2 q1 vss vss nmos_lvt l=20n nfin=1
N2g w2 enb vdd vdd pmos_lvt l=20n nfin=2
N2h q2 b2 w2 vdd pmos_lvt l=20n nfin=2
N2i q2 q1 z2 vss nmos_lvt l=20n nfin=1
N2j z2 b2 vss vss nmos_lvt l=20n nfin=1
N2k q2 enb vss vss nmos_lvt l=20n nfin=1
N3a x3 q3 vdd vdd pmos_lvt l=20n nfin=2
N3b a3 q2 x3 vdd pmos_lvt l=20n nfin=2
N3c a3 q3 vss vss nmos_lvt l=20n nfin=1
N3d b3 q2 vdd vdd pmos_lvt l=20n nfin=1
N3e b3 a3 y3 vss nmos_lvt l=20n nfin=1
N3f y3 q2 vss vss nmos_lvt l=20n nfin=1
N3g w3 enb vdd vdd pmos_lvt l=20n nfin=2
N3h q3 b3 w3 vdd pmos_lvt l=20n nfin=2
N3i q3 q2 z3 vss nmos_lvt l=20n nfin=1
N3j z3 b3 vss vss nmos_lvt l=20n nfin=1
N3k q3 enb vss vss nmos_lvt l=20n nfin=1
N4a x4 q4 vdd vdd pmos_lvt l=20n nfin=2
N4b a4 q3 x4 vdd pmos_lvt l=20n nfin=2
N4c a4 q4 vss vss nmos_lvt l=20n nfin=1
N4d b4 q3 vdd vdd pmos_lvt l=20n nfin=1
N4e b4 a4 y4 vss nmos_lvt l=20n nfin=1
N4f y4 q3 vss vss nmos_lvt l=20n nfin=1
N4g w4 enb vdd vdd pmos_lvt l=20n nfin=2
N4h q4 b4 w4 vdd pmos_lvt l=20n nfin=2
N4i q4 q3 z4 vss nmos_lvt l=20n nfin=1
N4j z4 b4 vss vss nmos_lvt l=20n nfin=1
N4k q4 enb vss vss nmos_lvt l=20n nfin=1
* ---- out = q4 through two inverters (1/1, 4/4): the pin runs to the
* logic's clock tree, kept off the toggle loop's node q4
No1 qb q4 vdd vdd pmos_lvt l=20n nfin=1
No2 qb q4 vss vss nmos_lvt l=20n nfin=1
No3 out qb vdd vdd pmos_lvt l=20n nfin=4
No4 out qb vss vss nmos_lvt l=20n nfin=4
* ---- wire loads on every driven net
Cwe enb vss {0.15f*wire_scale*cap_scale}
Cx1 x1 vss {0.15f*wire_scale*cap_scale}
Ca1 a1 vss {0.15f*wire_scale*cap_scale}
Cb1 b1 vss {0.15f*wire_scale*cap_scale}
Cy1 y1 vss {0.15f*wire_scale*cap_scale}
Cw1 w1 vss {0.15f*wire_scale*cap_scale}
Cq1 q1 vss {0.15f*wire_scale*cap_scale}
Cz1 z1 vss {0.15f*wire_scale*cap_scale}
Cx2 x2 vss {0.15f*wire_scale*cap_scale}
Ca2 a2 vss {0.15f*wire_scale*cap_scale}
Cb2 b2 vss {0.15f*wire_scale*cap_scale}
Cy2 y2 vss {0.15f*wire_scale*cap_scale}
Cw2 w2 vss {0.15f*wire_scale*cap_scale}
Cq2 q2 vss {0.15f*wire_scale*cap_scale}
Cz2 z2 vss {0.15f*wire_scale*cap_scale}
Cx3 x3 vss {0.15f*wire_scale*cap_scale}
Ca3 a3 vss {0.15f*wire_scale*cap_scale}
Cb3 b3 vss {0.15f*wire_scale*cap_scale}
Cy3 y3 vss {0.15f*wire_scale*cap_scale}
Cw3 w3 vss {0.15f*wire_scale*cap_scale}
Cq3 q3 vss {0.15f*wire_scale*cap_scale}
Cz3 z3 vss {0.15f*wire_scale*cap_scale}
Cx4 x4 vss {0.15f*wire_scale*cap_scale}
Ca4 a4 vss {0.15f*wire_scale*cap_scale}
Cb4 b4 vss {0.15f*wire_scale*cap_scale}
Cy4 y4 vss {0.15f*wire_scale*cap_scale}
Cw4 w4 vss {0.15f*wire_scale*cap_scale}
Cq4 q4 vss {0.15f*wire_scale*cap_scale}
Cz4 z4 vss {0.15f*wire_scale*cap_scale}
Cqb qb vss {0.15f*wire_scale*cap_scale}
Cout out vss {0.15f*wire_scale*cap_scale}
.ends ring_div16
