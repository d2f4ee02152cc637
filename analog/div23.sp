* div23 -- Vaucher 2/3 cell in true single-phase clock (TSPC) logic.
.subckt div23 ck p modin rst fo modo modob vdd vss
* ---- flop Q, stage 1: AOI21 p-latch, aq = ~(q | e&p) while ck low.
* three PMOS in series -> 3 fins each; NMOS 2 fins (pull-down only)
Nq1 xq1 q vdd vdd pmos_lvt l=20n nfin=3
Nq2 xq2 modo xq1 vdd pmos_lvt l=20n nfin=3
Nq3 xq2 p xq1 vdd pmos_lvt l=20n nfin=3
Nq4 aq ck xq2 vdd pmos_lvt l=20n nfin=3
Nq5 aq q vss vss nmos_lvt l=20n nfin=2
* the static p sits next to aq: with p = 0 it cuts yq1 off, so yq1 cannot
* share charge into a floating-low aq when e rises while ck is high
Nq6 aq p yq1 vss nmos_lvt l=20n nfin=2
Nq7 yq1 modo vss vss nmos_lvt l=20n nfin=2
* stage 2: precharged while ck low, bq = ~aq at the rising edge
Nq8 bq ck vdd vdd pmos_lvt l=20n nfin=2
Nq9 bq aq zq1 vss nmos_lvt l=20n nfin=2
Nq10 zq1 ck vss vss nmos_lvt l=20n nfin=2
* stage 3: q = ~bq while ck high; rst blocks the pull-up and pulls q low.
* the two PMOS in series get 4 fins so q rises as fast as it falls
Nq11 wq1 rst vdd vdd pmos_lvt l=20n nfin=4
Nq12 q bq wq1 vdd pmos_lvt l=20n nfin=4
Nq13 q ck zq2 vss nmos_lvt l=20n nfin=2
Nq14 zq2 bq vss vss nmos_lvt l=20n nfin=2
Nq15 q rst vss vss nmos_lvt l=20n nfin=1
* ---- flop E, stage 1: NAND2 p-latch, ae = ~(modin & q) while ck low
Ne1 xe1 modin vdd vdd pmos_lvt l=20n nfin=2
Ne2 xe1 q vdd vdd pmos_lvt l=20n nfin=2
Ne3 ae ck xe1 vdd pmos_lvt l=20n nfin=3
Ne4 ae modin ye1 vss nmos_lvt l=20n nfin=2
Ne5 ye1 q vss vss nmos_lvt l=20n nfin=2
* stage 2
Ne6 be ck vdd vdd pmos_lvt l=20n nfin=2
Ne7 be ae ze1 vss nmos_lvt l=20n nfin=2
Ne8 ze1 ck vss vss nmos_lvt l=20n nfin=2
* stage 3: modob = ~be; rst pulls modob low (e = 1)
Ne9 we1 rst vdd vdd pmos_lvt l=20n nfin=4
Ne10 modob be we1 vdd pmos_lvt l=20n nfin=4
Ne11 modob ck ze2 vss nmos_lvt l=20n nfin=2
Ne12 ze2 be vss vss nmos_lvt l=20n nfin=2
Ne13 modob rst vss vss nmos_lvt l=20n nfin=1
* ---- e = ~modob (2/2: drives this cell's flop Q and the previous cell)
Ni1 modo modob vdd vdd pmos_lvt l=20n nfin=2
Ni2 modo modob vss vss nmos_lvt l=20n nfin=2
* ---- fo = q through two inverters (2/2, 4/4): the next cell's clock
* loads ~20 fins, kept off the toggle loop's node q
Ni3 qb q vdd vdd pmos_lvt l=20n nfin=2
Ni4 qb q vss vss nmos_lvt l=20n nfin=2
Ni5 fo qb vdd vdd pmos_lvt l=20n nfin=4
Ni6 fo qb vss vss nmos_lvt l=20n nfin=4
* ---- wire loads on every driven net
Cw1 xq1 vss {0.15f*wire_scale*cap_scale}
Cw2 xq2 vss {0.15f*wire_scale*cap_scale}
Cw3 aq vss {0.15f*wire_scale*cap_scale}
Cw4 yq1 vss {0.15f*wire_scale*cap_scale}
Cw5 bq vss {0.15f*wire_scale*cap_scale}
Cw6 zq1 vss {0.15f*wire_scale*cap_scale}
Cw7 wq1 vss {0.15f*wire_scale*cap_scale}
Cw8 q vss {0.15f*wire_scale*cap_scale}
Cw9 zq2 vss {0.15f*wire_scale*cap_scale}
Cw10 xe1 vss {0.15f*wire_scale*cap_scale}
Cw11 ae vss {0.15f*wire_scale*cap_scale}
Cw12 ye1 vss {0.15f*wire_scale*cap_scale}
Cw13 be vss {0.15f*wire_scale*cap_scale}
Cw14 ze1 vss {0.15f*wire_scale*cap_scale}
Cw15 we1 vss {0.15f*wire_scale*cap_scale}
Cw16 modob vss {0.15f*wire_scale*cap_scale}
Cw17 ze2 vss {0.15f*wire_scale*cap_scale}
Cw18 modo vss {0.15f*wire_scale*cap_scale}
Cw19 qb vss {0.15f*wire_scale*cap_scale}
Cw20 fo vss {0.15f*wire_scale*cap_scale}
.ends div23
